# Chopped whole loop: "timestep too small" at slow_cold at trtol 3 and at trtol 1

Seen: the first form of the chop64 bench (whole modulator at CHOP = 1, slow_cold, mismatch
sample 27, schematic with ota1 extracted; `make chop64`) stopped with "Timestep too small; ...
trouble with node vdd" at 41.26 us at trtol 3 and, rerun from 0 s at trtol 1 as the mean
bench does, at 31.25 us: 9.6 ns after a CLK rise, and at one. At ff, 1.32 V, -40 C the same
sample ran through at trtol 3. The count64 bench (CHOP = 0, tt), which had no rerun, stopped
at 46.26 us at trtol 3 with the stage 4 clkgen, 12 ns after a CLK rise.

Cause: not found in the circuit here. The stops fall at the clock edges where the whole loop's
earlier stops fell (a failed Newton attempt at a latch event that every retry restarts from;
notes/sim-timestep-whole-loop.md), and they move with the deck: with the bench's lines moved
into bench/count64.inc (the same circuit and sources, in another order) slow_cold ran through
at trtol 3 and ff, 1.32 V, -40 C stopped at 33.76 us at trtol 3 and ran through at trtol 1.

Fix (of the benches): count64 and chop64 share bench/count64.inc, which reruns from 0 s at
trtol 1 after a stop and then at trtol 0.3, and prints reruns = 0, 1 or 2. Two scratch copies
of the first stopped run ran through, at trtol 0.3 (590 s of CPU) and at trtol 3 with 5 ns
steps at most (stopped at 55.26 us, through at trtol 1 with 5 ns steps): at slow_cold the 64
decisions were the same, bit for bit, in all four runs that went through (sim, schematic). At
ff, 1.32 V, -40 C the trtol 1 run's decisions 22 to 27 differ from the trtol 3 run's in
order, not in number (32 ones in both).
