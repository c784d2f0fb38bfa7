# ------------------------------------------------------------------------------------------
# clkgen-plain-gates.md - clock delays from gates: failures, fixes and the stage 4 cut
# ------------------------------------------------------------------------------------------

## ---- 1. Resistor-capacitor delays where the specification asks for plain gates ----

Seen: the first cut made each delay with an rppd resistor into a cap_cmim capacitor (chosen
because gate delays spread with drive current over the corners). The specification's first
stage says the clock is built from plain gates.

Cause: the gate spread was estimated, not measured, and set against the 20 to 40 ns window.
The real window (architecture, Blocks, clkgen row) is 3 ns at ff, 1.32 V, -40 C to 40 ns at
slow_cold. The corner spread of long-channel inverter chains was measured at 2.4 times (ff,
1.32 V, -40 C to ss, 1.08 V, 125 C), which fits that window.

Fix: each delay is a chain of inverters whose slow stages are long-channel (section 2). Clock
bench, schematic, scratch copy of the configuration with the two crossing corners added:
non-overlap 4.4 ns (ff, 1.32 V, -40 C) to 10.7 ns (ss, 1.08 V, 125 C), 7.3 ns at slow_cold.

## ---- 2. Long-channel stages driven by fast edges kick their outputs past the rails ----

Seen: the first gate version (two L = 3 um stages per delay after a minimum-length inverter)
met the timing rows, but its slow nodes swung from -0.45 V to 1.69 V at tt (0.49 V above
VDD), forward-biasing drain junctions on every clock edge.

Cause: a long device switched by a fast edge moves half its channel charge, and its overlap
charge, into its drain. The drain's only load is the next stage's gate, of about the same
size, so the kick is near a third of VDD. Stacking the long device (four devices of L/4)
cut it by only 40 %; a short device at the output left the stack's inner nodes floating.

Fix: the lengths taper up from logic and back down: 0.4, 1.2, 2.5, 2.5 um (delay DA) and
0.4, 1, 1.5, 1 um (delay DB), each stage at most three times the length of the one before.
Worst kick 0.24 V at ff, 1.32 V, -40 C and slow_cold, 0.22 V at tt (a minimum-length chain
gives about 0.1 V). Scratch runs of the clock bench with the slow nodes saved.

## ---- Simulation cost of the variants ----

Time points of the whole-modulator startup bench (40 us, tt, gear, reltol 1e-4, trtol 1,
schematic, scratch runs): resistor-capacitor delays 31,420; two L = 3 um stages 33,333;
ten tapered stages 37,833; the eight tapered stages kept 35,083 (12 % above the first cut).
Each slow node adds time points at every edge, so the chains are kept short.

## ---- At reltol 1e-3 the whole circuit still stops ----

The startup bench at gear, reltol 1e-3 without trtol stops with "timestep too small" with
every clock generator tried, at a clock generator edge: resistor-capacitor delays at 18.76
us, minimum-length chains at 12.75 us, two L = 3 um stages at 12.76 us, the kept design at
18.26 us (tt, during delay DA before P1D rises) and 0.89 us (slow_cold, supply ramp); it runs
through at fast_hot. So the stop does not come from the long-channel stages; the cause is
still open (whole-loop timestep note).

## ---- Stage 4: the DB delays removed, 100 MOS to 80 with the chop drive ----

Each MOS costs every whole-loop run about the same per time point (whole-loop timestep note,
second pass), so the clock generator was cut for stage 4:
- The NAND feedback now comes from the other branch's delayed phase driver (P2DB into the
  NAND of branch 1, P1D into a NOR that replaces branch 2's NAND and CLK inverter), so the
  non-overlap is DA plus three gates and the DB chains (20 MOS) are gone.
- DA is two L = 2.5u stages after the phase complement (P1B, P2B) instead of four after a
  logic copy of the phase; the logic copies N1, N2, D1, D2 are gone (their drivers' outputs
  feed the next stages).
- The y-gated drives share the Y device of each NAND pair (foot) and NOR pair (head) and use
  a NOR on PxDB for the !y drives, so no inverted Y is needed (22 MOS against 26).
- The chop drive (26 MOS) is added (clkgen-chop-drive note).
The kick rule stands as its limit (no node more than 0.25 V past a rail); the taper of
section 2 was one way to meet it, the load on the first long stage is the other: SA11 (L =
2.5u right after a phase driver) drives a gate three times its own; the worst kick over the
eight corners is 0.22 V (SA21, fast_hot; scratch runs of the clock bench with the inner nodes
saved). The non-overlap at
that corner went from 4.45 to 3.63 ns (the row asks 3 ns).
