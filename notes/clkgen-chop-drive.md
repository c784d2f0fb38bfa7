# ------------------------------------------------------------------------------------------
# clkgen-chop-drive.md - chop drive and the 80-MOS clock generator: failures and fixes
# ------------------------------------------------------------------------------------------

Runs named here are scratch copies of the clock bench deck (bench/clkgen.sp as committed, the
clock generator swapped in, its inner nodes saved), schematic, unless a `signoff sim` is named.

## ---- 1. Two delay stages of 1.2u and 3.6u: kick and short delay ----

Seen: with the DB chains removed and DA cut to two stages after P1B (L = 1.2u, then 3.6u at
minimum width), SA12 swung 0.38 V above VDD and 0.45 V below VSS at tt; non-overlap 4.22 ns
and window ratio 2.94 at tt, which scale to about 2.9 ns at ff, 1.32 V, -40 C.

Cause: the 3.6u stage's gate is seven times the P1D driver's gate that loads its drain, so
its own channel and overlap charge moves its output past the rails (clkgen-plain-gates,
section 2); and two stages give about two thirds of the old four-stage delay.

Fix: two L = 2.5u stages, the second three times as wide (0.9u/0.45u), so that the first
drives a gate three times its own: non-overlap 3.63 ns at ff, 1.32 V, -40 C; worst kick over
the eight corners 0.22 V (SA21 above VDD at fast_hot; 0.20 V at ff, 1.32 V, -40 C). A three-stage chain (1.2u, 2.5u, 2.5u, 84 MOS) met the rows too (0.22 V,
3.45 ns) with four devices more.

## ---- 2. Break-before-make 0.42 ns with an L = 3u NMOS ----

Seen: straight to crossed gave a 0.42 ns gap at ff, 1.32 V, -40 C (crossed to straight:
1.31 ns) with the weak devices at 0.15u/1.5u (PMOS, CS rising) and 0.15u/3u (NMOS, CXB
falling).

Cause: the gap is the time a weak device takes to move its 20 to 25 fF drive from the rail to
the conducting level (a quarter of VDD), and an NMOS carries about four times a PMOS's current
at the same size.

Fix: PMOS 0.15u/2u, NMOS 0.15u/8u: 1.79 ns (straight to crossed) and 1.79 ns (crossed to
straight) at ff, 1.32 V, -40 C; worst kick of the four drives 0.19 V below VSS (CXB, same
corner), from the 8u channel's charge when it turns off.

## ---- Not taken ----

- The master's keeper fed from the slave's NOR (it equals NOT M while RST = 0) would save
  two MOS, but fights the master's gate through every P2D while RST = 1 and CHOP = 1.
- Break-before-make from a cross-coupled pair (as the phases), the pair also holding the
  state: 16 MOS before the RST gate, against 12 for the slave latch and the four drives.

## ---- Cost ----

Clock bench deck (clkgen and comparator, 6.4 us, tt), the commit before (9c50c38, 100 MOS)
and this circuit (80 MOS, the chop drive toggling in four cycles) run side by side, scratch,
with `rusage all`: 31.3 s and 24.4 s of analysis, 18,005 and 16,967 accepted time points,
51,734 and 46,389 Newton iterations. With CHOP = 0 (as in the mean bench) the chop drive does
not switch. Chop drive power at tt: 1.248 uW with CHOP = 1 against 1.099 uW with CHOP held at
0 (scratch), so 0.15 uW; the whole generator was 1.153 uW before.
