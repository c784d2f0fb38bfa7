# Chopped residual: each term's share (design review M4)

Design review M4 budgets the chopped residual as the root-sum of int1's summing-node switches,
the trim DAC's and chop1's. Each share below comes from a run with the other two groups ideal.

Runs: scratch copies of the offset deck, slow_cold samples 1 and 2 of the circuit of 7b45caf
(schematic with ota1 extracted; clkgen's later two Y devices move the draws of these seeds), the chopped window of two chop periods with u1 averaging 0 (the third pass of
notes/chop-swap-settling.md; this set had y's holds one cycle later than the bench as built,
so each figure carries the window's edge term of about +0.07 mV). An ideal switch here: the
MOS stays in place with its gate at VSS (so the sample's mismatch draws and its junctions stay
as they are; the kit's mm_ok = 0 instead moves every later draw and changes the sample) and a
3 kOhm ideal switch on the same drive sits beside it. The groups:

| group | devices | size |
|---|---|---|
| int1 | right-plate switches to VCMI (P1) and to X1P/X1N (P2), RST switches | 0.5u/0.13u, 0.3u/0.13u |
| trim DAC | right-plate switches to VCMI (P1) and to X1P/X1N (P2) | 0.3u/0.13u |
| chop1 | the four input switches | 0.4u/0.13u |

Chopped offset in mV (offset_chop_mv):

| run | sample 1 | sample 2 |
|---|---|---|
| all switches real | -0.086 | +0.166 |
| all three groups ideal (the rest) | -0.154 | +0.060 |
| only chop1 real | -0.141 | +0.047 |
| only int1 real | -0.062 | +0.122 |
| only the trim DAC real | -0.199 | +0.109 |

Shares (a group real, less all ideal): chop1 +0.013 and -0.013 mV; int1 +0.092 and
+0.062 mV; trim DAC -0.045 and +0.049 mV. The shares and the rest add to -0.094 and
+0.158 mV against -0.086 and +0.166 mV with all real: the terms add within 8 uV.

Reading: chop1's input switches add about 0.01 mV (their mirrored pairs take back what the
opening switch gives); int1's switches are the largest switch term and of one sign in both
samples; the trim DAC's about 0.05 mV. The largest part is none of the three: with all of them
ideal, 0.154 mV in sample 1 (ota1's offset 2.27 mV at the summing nodes) and 0.060 mV in
sample 2 (0.57 mV), which holds the window's edge term and what ota1's own settling after
each swap leaves.

Not done: design review M4's remedy, int1's summing-node switches shrunk or given half-size
dummies, was not tried in this pass; with the rest as large as it is, it would not bring
slow_cold sample 1 within 0.15 mV.
