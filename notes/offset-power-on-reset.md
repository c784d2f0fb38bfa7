# offset bench: a 6 us power-on reset moved the offset by up to 5 mV

Seen: to save CPU time the offset bench's power-on reset was cut from 10.25 us to 6.25 us
(the startup row settles in about 4 us at slow_cold). In four mismatch samples at slow_cold the
offset moved from 2.37, -1.24, 1.00, 1.95 mV to -2.73, (stopped), -4.60, 1.21 mV, and the
summing-node common mode at the first P2 read 0.309 V against 0.303 V.

Cause: the startup row's 20 mV window is far wider than the drift bench can take. A common
mode still settling after the release moves u1 by a few mV over the 8-cycle drift window,
which reads as millivolts of input offset (u1 moves b1 x vos = vos/4 a cycle).

Fix: the release stays at 10.25 us (signoff sim, offset at slow_cold, samples 1 to 4); the
saving has to come from elsewhere. Runs: scratch configuration copies of the offset bench,
`signoff sim ... offset --corner slow_cold --samples 4`, schematic.
