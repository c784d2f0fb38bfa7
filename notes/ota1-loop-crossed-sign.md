# ota1_loop: a crossed loop of the wrong sign read a passing phase margin

Seen: on a scratch copy with the planted fault chop1_crossed_output_straight (chop1's crossed
output pair wired straight), ota1_loop's crossed AC run measured the loop gain's phase at
crossover as +75.4 deg at tt and +77.4 deg at slow_cold, -288.7 deg at fast_hot
(`signoff sim signoff/mindal.toml ota1_loop --corner C --samples 0`; extracted ota1,
schematic chop1). The straight run's formula, 180 deg plus that phase, gives 255.4 and
257.4 deg at tt and slow_cold: the 60 deg row would have been met by a loop with positive
feedback, and failed only at fast_hot.

Cause: cph unwraps the phase from the first point at 10 Hz. A loop of the wrong sign starts
near +180 or -180 deg there, and the sign of that point's small imaginary part picks which;
180 + phase assumes a loop that starts near 0 deg.

Fix: both phase margins take the phase at crossover as a lag in (-360, 0] before adding
180 deg, and the deck prints sign_crossed (the sign of Re T at 10 Hz). A loop of the right
sign reads as before (pm_deg 75.4 / 77.4 / 71.3 deg at tt / slow_cold / fast_hot with
chop1 straight, pm_crossed_deg the same); the fault copy reads pm_crossed_deg -104.6 /
-102.6 / -108.7 deg and sign_crossed -1 at the three corners.
