# offset bench: stops after the ramp at the record corners off CI's

Seen: in make offset-temp OTSAMPLES=16 (signoff sim, offset bench, samples 1 to 16 at each
corner, schematic with ota1 extracted, circuit of dd81352), 12 of the 96 runs stopped with
"timestep too small" after the supply ramp, at trtol 3, and printed no figures:

| corner       | stopped | samples         |
|--------------|---------|-----------------|
| slow_cold    | 0 of 16 |                 |
| ss_room_low  | 2 of 16 | 1, 14           |
| ss_hot_low   | 0 of 16 | (9 reran the ramp at trtol 0.3 and ran through) |
| ff_cold_high | 5 of 16 | 1, 4, 6, 10, 13 |
| ff_room_high | 3 of 16 | 7, 10, 14       |
| fast_hot     | 2 of 16 | 7, 11           |

Every stop came 8 to 16 ns after a clock edge (6.2582 to 28.7625 us), with "trouble with node
vdd": the diverging step at a latch's decision of notes/sim-timestep-whole-loop.md. The bench
reruns a stop on the ramp at trtol 0.3, but not a stop after it, so a sample that stops there
has no figures at that corner. CI runs the offset bench at slow_cold only, where none stopped.

Cause: trtol 3 after the ramp, most often at ff, 1.32 V; a numerical stop, not a circuit
fault: sample 1, stopped at ss_room_low and ff_cold_high, ran through 0.1 C away at both.

Fix: the record reruns each corner where one of its picked samples stopped once, 0.1 C inside
-40..125 C (`--at temp`, other time steps), and says so in its temp_c column: samples 1 at
ss_room_low (27.1 C) and ff_cold_high (-39.9 C) both ran through. A bench that reruns a stop
after the ramp (as it does on the ramp) would remove the need; bench/offset.sp is not changed
here.
