# offset bench: no operating point in 4 of 40 samples at slow_cold

Seen: in the first CI run, 4 of the 40 mismatch samples of the offset bench at slow_cold
(samples 5, 21, 24, 28) gave no figure: gmin stepping, source stepping and ngspice's
transient fallback all failed ("The operating point could not be simulated successfully").
The tool also noted, for the offset and mean benches, that an operating point had converged
only by the transient fallback.

Cause: each OTA's dynamic CMFB drives the second-stage load gates from a node that sees only
capacitors and gates (CTRL inside ota1 and ota2). At DC it has no path at all, so the solver
has to find it from gmin alone, and with some mismatch draws it did not.

Fix: the open-loop core (bench/openloop.inc, for the offset and trim benches) and the mean
bench give `.nodeset` hints of 0.5 V (about VBP, the load gates' working value) on those two
nodes. A nodeset only starts the DC solution there; the solution is the circuit's. The four
samples then ran (offsets -1.71, 1.01, -0.87, 1.62 mV; vx_cm_v 0.302 to 0.304 V). The startup
bench starts from 0 V (uic) and needs no operating point.
