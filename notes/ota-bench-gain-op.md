# OTA loop benches: one mismatch sample printed a gain 30 dB low

Seen: at the crossing of slow MOS with fast passives (ss, 1.08 V, -40 C, bcs), one of 40
samples of ota2_loop printed gain_db 24.9 dB against 53.5 to 55.3 dB for the others (design
review N3; the first cut of ota1 showed the same once at slow_cold, -10.3 dB). Its latch margin
was 44 %, its DC output 0.600 V: nothing else was wrong.

Cause: the bench, not the OTA. The DC gain is the worst of eleven `ac lin 1 10 10` runs, one
at each differential offset from -0.5 to 0.5 V, and each ac found its operating point starting
from the previous point's solution. In that sample the point at -0.4 V landed on a wrong
solution: the gain read 17.6 there between 551 at -0.5 V and 657 at -0.3 V. With an `op` at
the same point first, the ac found 615.8.

Fix: both loop benches run `op` before each ac of the gain sweep. Runs (`signoff sim`,
schematic for ota2, ota1 extracted, 40 samples): ota2 at ss_passives_bcs 53.5 to 55.3 dB,
ota1 at slow_cold 54.2 to 55.9 dB (as before the fix).
