# Chopped whole loop: "timestep too small" at slow_cold at trtol 3 and at trtol 1

Seen: the chop64 bench (whole modulator at CHOP = 1, slow_cold, mismatch sample 27, schematic
with ota1 extracted; `make chop64`) stopped with "Timestep too small; ... trouble with node
vdd" at 41.26 us at trtol 3 and, rerun from 0 s at trtol 1 as the mean bench does, at
31.25 us: 9.6 ns after a CLK rise, and at one. At ff, 1.32 V, -40 C the same sample ran
through at trtol 3.

Cause: not found in the circuit here. Both stops fall at the clock edges where the whole loop's
earlier stops fell (the failed Newton attempt at a latch event that every retry restarts
from; notes/sim-timestep-whole-loop.md), and such a stop moves with every change of the
tolerance or the circuit. The node named is the first node of the deck, not the cause.

Fix (of the bench): a second rerun from 0 s at trtol 0.3, as the offset and trim benches do
on the supply ramp. Two scratch copies of the run ran through: trtol 0.3 (590 s of CPU) and
trtol 3 with 5 ns steps at most (stopped at 55.26 us, then through at trtol 1 with 5 ns steps);
both gave the same 64 decisions, bit for bit (sim, schematic). The bench prints reruns = 0,
1 or 2.
