# offset bench: no operating point in 4 of 40 samples at slow_cold

Seen: in the first CI run, 4 of the 40 mismatch samples of the offset bench at slow_cold
(samples 5, 21, 24, 28) gave no figure: gmin stepping, source stepping and ngspice's
transient fallback all failed ("The operating point could not be simulated successfully").
The tool also noted, for the offset and mean benches, that an operating point had converged
only by the transient fallback.

Cause: each OTA's dynamic CMFB drives the second-stage load gates from a node that sees only
capacitors and gates (CTRL inside ota1 and ota2). At DC it has no path at all, so the solver
has to find it from gmin alone, and with some mismatch draws it did not.

First fix, not enough: `.nodeset` hints of 0.5 V (about VBP) on those two nodes. In scratch
reruns of the four decks it worked; in the next CI run, with the trim divider's wire loads
added, the operating point failed again in samples 5 and 7, and now in the mean bench at
slow_cold too (it had converged there before): the DC solution of this network is fragile.

Fix: no DC operating point at all. The offset, trim and mean benches start from a dead circuit
(`uic`: every node at 0 V; the supply ramps from 0 to vdd in 1 us, bench/supply_ramp.inc, as
the startup bench's does in 2 us; a supply simply on at t = 0 stopped the mean bench at its
initial time point),
and their power-on reset lasts long enough for the common modes to settle: 12.25 us in the
offset bench (run at slow_cold, where the startup row settles in 4.2 us) and 20.25 us in the
trim and mean benches (run at every corner; the startup row allows 20 us). A scratch rerun of
sample 5 this way gave offset_mv 1.013 (1.013 with the nodeset) and vx_cm_v 0.3026 V.
