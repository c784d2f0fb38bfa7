# ota1: phase margin 63 deg at fast_hot against the 65 deg budget

Seen: ota1_loop on the first cut (schematic) gave pm_deg 68.1 tt, 72.7 slow_cold, 63.3
fast_hot, and 70.0 / 65.6 at the crossings ss 1.08 V 125 C and ff 1.32 V -40 C. The budget
(architecture, ota1 row; design review R9) is 65 deg at every corner.

Cause: the second pole. At l = 8u the second stage M2 runs at gm/ID 8 (23 uS tt, 17 uS
fast_hot, against gm1 = 39 and 32 uS), and the first-stage node DA carries about 0.3 pF of gate
(M2 145 fF, the diode 61 fF, the cross device 49 fF, MZ 27 fF). The pole gm2/C sat below the
crossover, and 1/(Rz C_DA) close above it, so the replica-biased zero could not buy more; MZ's
length sweep peaked at l = 3u. Longer Rz raised the crossover more than the phase.

Fix: the quad, M2 and the replica MR1 at l = 6u with the same W/L (quad 0.75u/0.6u, M2 1.8u,
MR1 0.6u): the node's gate area falls to 0.56 times, for 0.4 dB of DC gain. With MZ at
l = 3.25u (GBW headroom at fast_hot) the schematic gives PM 79.3 tt, 83.3 slow_cold,
74.8 fast_hot, 81.0 / 77.0 at the crossings; gain 55.8 / 55.0 / 54.9 dB; GBW 6.8 / 7.4 /
6.1 MHz; latch margin 43.6 % worst of 40 samples at slow_cold. l = 5u gave 82 to 88 deg but
0.7 dB less gain; l = 4u loses 3 dB (ota-gain-l4.md).
