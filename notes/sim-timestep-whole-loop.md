# Whole-loop transient: "timestep too small" at the comparator's strobe

Seen: at `method=gear reltol=1e-3` the startup bench (whole modulator, tt) stops with
"Timestep too small; ... timestep = 2.5e-20: trouble with node vrefp": at 3.76008 us with the
RC-delay clock generator, at 6.75426 us with the clock generator of plain gates (14.9 s of CPU;
`signoff sim <copy at reltol 1e-3> startup --corner tt`, schematic, ota1 extracted). Each stop
falls 4 to 12 ns after a CLK edge: at the strobe (P1D falls, the comparator evaluates) or at
the precharge (P1D rises).

## Cause

Two faults of the simulation, not of the circuit, meet at a latch event.

1. One Newton attempt diverges into NaN. A 1 to 3 ns step begins in the quiet part of a clock
   edge (the delay chain's slow ramp, which the truncation error lets the step double across)
   and ends after the strobe, so one backward-Euler solve must switch the clock generator's
   output stages, CKE, and regenerate the StrongARM and the SR latch at once. For a latch,
   C/dt at a ns step is far below its loop gm (C/gm is tens of ps): the Jacobian is indefinite
   and, where an iterate holds the latch balanced, near singular. The kit's MOS (PSP 103,
   compiled to OSDI) limits no voltage between iterations, and ngspice runs at least 100
   iterations per attempt whatever itl4 says. The iterates swing volts past the rails
   (comparator bench: CKE -4.9 V, T -4.8 V, DP -24 V); in the whole loop at 4.26 us an iterate
   with Y = 0.57 V, YB = 0.77 V threw the next to hundreds of volts, and the PSP evaluation
   returned NaN.
2. Every retry starts from that NaN. An OSDI device is evaluated at the previous Newton
   iterate; the built-in SPICE models predict their bias from the accepted points after a
   rejected step (MODEINITPRED), an OSDI model does not. So the cut to dt/8 repeats from NaN
   down to 2.5e-20 s. The node named is the first node of the deck (vrefp; vdd in the
   comparator bench), not the cause.

Evidence (scratch decks; a Verilog-A probe that prints eight node voltages at every
evaluation, compiled with openvaf and loaded into the rerun deck):
- From the same accepted point (3.76008 us), steps of 19 ps and 0.92 ns run through, a
  1.92 ns step fails and so does every shorter retry after it (tstop set past the point).
- In the comparator + clock generator bench at 20 ns maximum step (the bench's 0.5 ns time
  step is what let the comparator alone run through), the StrongARM core alone stopped at the
  first strobe at each of 12 maximum steps (6 to 50 ns); without its cross-coupled pair, at
  none of 12. Attempts that fail without reaching NaN are recovered by the next cut: passing
  runs show 101-iteration attempts and 10 to 50 V iterates at every strobe.
- Not the cause: no node lacks capacitance; the noise node of every PSP instance stays at
  0 V; cap_cmim and rppd replaced by plain C and R (scratch) moved the stop to 4.76 and
  17.76 us.

## Attempts

1. Circuit (scratch, comparator + clock generator bench, StrongARM core, stops in 12 maximum
   steps): 10 fF on T 4, on DP and DN 0, on LN and LP 2 (not tried in the whole loop); without
   the reset gating or the SR latch it stopped at the first strobe; without the DP/DN precharge,
   2 stops in 6 runs. Each moves the stops; none removes the divergence, which any latch solved
   in one long step can start (a precharge stop at 4.26 us began in the SR latch and the
   y-gated drives).
2. Step control, startup bench, tt, reltol 1e-3, a first version of the plain-gate clock
   generator: maximum step 1 ns stopped at 4.26 us (5.1 s of CPU per simulated us), 2 ns at
   8.76 us, trtol 2 at 12.76 us; chgtol 1e-15 ran 40 us at 4.1 s/us, trtol 1 at 3.9 s/us. With
   the committed clock generator and ota1 extracted, trtol 1 stopped at 3.755 us.
3. Model (scratch only): the kit's PSP 103 Verilog-A rebuilt with Newton limiting. With fetlim
   on Vgs the comparator bench's core stopped at none of 12 maximum steps (12 of 12 with the
   kit's build); with fetlim on Vgs and Vds the startup bench at reltol 1e-3 ran to 37.76 us at
   2.0 s/us (kit's build: 6.75 us), then stopped by the same path through a balanced latch
   iterate. ngspice's limvds broke even an inverter's operating point.

## What stands

Not removed: the divergence is the solver's on any latch, and the NaN restart is ngspice's.
Fixes outside the project: ngspice to restart a rejected step from the last accepted solution;
the kit's PSP 103 to limit its terminal voltages.

Settings measured on the committed clock generator (schematic, ota1 extracted):

| run | `reltol=1e-3 trtol=0.3` | `reltol=1e-4 trtol=1` (the configuration's) |
|---|---|---|
| startup, 40 us, tt / slow_cold / fast_hot | runs, 596 s for the three (4.9 s/us) | tt: 321 s (8.0 s/us) |
| mean, 120 us scratch copy, tt | 618 s (5.1 s/us), 47 ones in 64 | 914 s (7.6 s/us), 47 ones in 64 |
| same, slow_cold / fast_hot | 612 s (5.1 s/us) / 634 s (5.3 s/us) | not run |
| offset, slow_cold, samples 1 to 6 | 4 stop at 0.42 to 0.47 us | all 6 run, 1540 s (7.0 s/us) |

The offset stops come during the supply ramp, in an 11.8 ns step that diverges first in the
bench's divide-by-two flip-flop (a kit latch), then in the clock generator: the same path.
Offsets of the two samples that ran at both settings agree within 2 uV.

So no setting tried is both faster and stop-free: the configuration keeps
`method=gear reltol=1e-4 trtol=1`. The exit test (reltol 1e-3 at ngspice's trtol, 3 s/us or
less) is not met.

## The offset bench's stops on the supply ramp

Seen: in a clean-clone CI run (reltol 1e-4, trtol 1, slow_cold) 3 of the 40 offset samples
stopped: samples 8 and 37 at 0.46 us (the supply at about 0.5 V, the latches of clkgen and of
the bench's flip-flop resolving for the first time), sample 10 at 2.0003 us (the flip-flop's
reset released). Powering the flip-flop from a supply that is on from t = 0 moved the ramp stop
to sample 3 (scratch).

Cause: the divergence above, at the first resolution of each latch on a slow supply ramp,
where the steps are long.

Tried (scratch, samples 1 to 12 at slow_cold): the flip-flop without a reset, and a source
connected to nothing that puts a breakpoint every 0.5 ns over the first 1.2 us, so that no step
through the ramp is longer than 0.5 ns. Sample 8 then ran through, but sample 11 stopped at
0.41 us: short steps alone do not cure the ramp stop.

What stands: the bench as committed (flip-flop reset until 2 us); the row offset_untrimmed is
listed in signoff/pending with its best figure, the worst of the 37 samples that ran.
