# Chopped offset: ota1 settles a swap through P1 with a slow tail

Seen: the first chopped part of the offset bench (slow_cold, sample 1, schematic with ota1
extracted; `signoff sim signoff/mindal.toml offset --corner slow_cold --samples 2`) read u1 in
the middle of each P1, as the straight drift does, and gave an offset with CHOP = 1 of
-2.74 mV against -2.67 mV straight: chopping seemed to remove nothing. A scratch copy with the
RST release one cycle later (the bench's y then has the other phase against the chop state)
gave +0.62 mV.

Cause: at each swap ota1's own output reverses by 2 |u1| (architecture, Modes), and in that
bench u1 sits near 0 at one swap and near -100 mV at the next (the DAC moves u1 by a1 VREF a
cycle and y alternates). ota1 settles the kick through P1 with a slow tail: the summing-node
difference went from 13.1 mV 30 ns after the swap to 4.2, 3.0, 2.6 and 2.43 mV at 150, 230,
310 and 470 ns (scratch copy, u1 and X1P - X1N printed every 40 ns); u1 follows it by
1 + Cp/Cint1. The middle of a P1 after a swap is no settled point, and the two swaps of a chop
period, of unequal size, leave unequal unsettled parts: the drift between two middles of P1
then reads the tails, not the charge.

Fix: the chopped part reads u1 where ota1 has settled, at the ends of P2 (28.2, 29.2 and
30.2 us), and the swap steps from the end of a P2 to the end of the next P1; the bench runs to
30.3 us. The settled figure is in the CI run (offset_chopped, chop_swap).

## Second pass: ota1's inputs float through the chop drive's break

Seen: read at the ends of P2, the chopped offset was still 1.97 and 2.35 mV in slow_cold
samples 1 and 2 (straight 1.08 and 0.49 mV) and 1.60 mV at tt without mismatch (sim and a
scratch copy, schematic, ota1 extracted): chopping added about 2 mV of its own.

Cause: chop1's input and output switches shared the drives CS and CX, whose break-before-make
is about 3 ns (slow makes by design). Through the break ota1's inputs float, and while its
output chopper is open its outputs and inner nodes move (a1op - a1on fell from 98 to 74 mV
in that time at slow_cold), which couples into its gates: ain moved from +1.0 to -7.6 mV
before the input switches made (scratch copy, printed every 0.5 ns). At the make each gate's
charge joins the other summing node: about 60 fF x 8 mV, 0.5 fC, or 0.6 mV of u1, of the same
sign at both swaps, so it adds up instead of cancelling.

Tried (scratch, tt, no mismatch): the input switches driven by a separate pair that swaps in
about 1 ns inside the output chopper's break (ideal sources gated by the chop state): chopped
offset 0.070 mV against 1.60 mV.

Fix: clkgen makes a fast non-overlapping pair for the input chopper alone, ICS = NOR(S, ICX)
and ICX = NOR(SB, ICS) from the chop state S (10 MOS): the inputs swap within a gate delay
of S, where the output chopper breaks, 2 to 3.4 ns before it makes (clkgen bench,
ichop_order_ns 3.24 / 3.40 / 3.32 ns at tt / slow_cold / fast_hot, 1.96 ns at ff, 1.32 V,
-40 C). The break-before-make of at least 1 ns that the plan asks of the chop drive stays on
the output chopper; on the input chopper a long break is the fault, so the plan is changed
there. Chopped offset then 0.64 and 0.35 mV in slow_cold samples 1 and 2 (straight 2.76 and
0.43 mV; sim): better, still above 0.15 mV. Not tried yet: what is left (the output chopper's
own break still moves ota1's gates a little, the unequal swaps of a u1 that sits near 0 and
-100 mV in this bench, injection mismatch).

In the clean-clone CI run of 89dca36 (40 samples at slow_cold, transistors): chopped offset
mean -0.36 mV, spread 0.19 mV, worst 0.90 mV, 4 of 40 within 0.15 mV; the straight offsets
reach 4.57 mV. A mean that large against its spread points at a systematic term, the output
chopper's break or the swaps' unequal size in this bench, before mismatch: the next attempt.

## Third pass: the bench's y is locked to the chop state

Sample numbers in this pass and the two sections after it are those of the circuit of
7b45caf: clkgen's two added Y devices (ba20ec5) come before ota1 in the netlists and move
every later mismatch draw, so the same seeds draw other samples since.

Seen: in tt sample 1 (scratch copies of the offset deck of dd81352, schematic with ota1
extracted) the chopped figure read -0.179 mV, and +0.319 mV with the bench's y one cycle later
(its flip-flop's reset released at 3 us): 0.50 mV apart. The straight offset moved too, from
2.828 to 2.578 mV. In the clean-clone CI run of 89dca36 the chopped figures had a mean of
-0.36 mV against a spread of 0.19 mV.

Cause: the bench's y alternates, and so does the chop state: over a chop period u1 at the P2
ends sits at about 0 and +100 mV (or 0 and -100 mV with the other phase of y), a mean of
+-50 mV, where the loop at zero input has a mean of 0. int1 leaks with u1: the summing nodes
hold x = +-vos + u1 / A (A about 600: at the ends of crossed P2s -2.456 mV at u1 = +99 mV and
-2.125 mV at -99 mV), and each swap moves u1 by a further -0.0009 u1 (the steps to straight at
u1 = +99 and -99 mV were 4.485 and 4.772 mV against 1.0065 times the summing nodes' 4.524 and
4.631 mV). Both go with u1, not with u1 times the chop state: exchanging ota1's inputs and
outputs maps the swap to straight onto the swap to crossed at the same u1, so in the loop,
where u1 averages 0, they add no offset (they are int1's leak, a gain term). In the bench they
read -0.25 mV chopped and +-0.125 mV straight at tt.

Fix: the chopped window is two chop periods (27.2 to 31.2 us) and the bench's y holds for one
cycle twice (YHOLD high over the P1DB rises of 28.74 and 30.74 us): u1 at the P2 ends runs
-100, 0, +100, 0, -100 mV and the swaps see -100, 0, +100 and 0 mV, so both leak terms cancel.
RST now rises at 24.5 us, over the next two P2s, so the bench runs to 31.3 us (30.3 before).
The bench's kit flip-flop (34 MOS, an eighth of the bench's devices; the hold would have added
a kit XOR) became a behavioural master-slave toggle (bench/ydiv.inc): against the flip-flop
with the hold, slow_cold sample 1 gave the same offset and chopped figures within 0.2 uV
(2.76238 against 2.76246 mV; -0.22043 against -0.22058 mV), w1 7 uV apart, in 10 % less CPU
time (75.6 against 84.3 s, the two runs side by side).

Left, and not removed: the two mirror images of the window differ. With y's holds one cycle
later (u1 at the P2 ends +100, 0, -100, 0, +100 mV) slow_cold samples 1 and 2 read -0.086 and
+0.166 mV; the bench as built reads -0.221 and +0.021 mV: 0.135 and 0.145 mV apart, the same
in both samples. A swap's settling tail reaches two cycles on (ota1 settles a 2 |u1| kick with
a slow part), and the window cuts it at its end: the swap at +-100 mV two cycles before the end
is counted without its later part. In the loop nothing is cut; the bench's figure carries about
+-0.07 mV of this.

## chop_swap: against the summing nodes' offset

Seen: chop_swap in the CI run of 89dca36 read 0.73 to 1.02 of twice the straight offset in the
samples above 1 mV; tt sample 1 read 0.807, and 0.892 with the other phase of y.

Cause: the straight drift reads ota1's offset times 1 + C / Cs1, where C is what else moves
between VCMI and the summing nodes on each P2: the trim DAC's 15 Ct a side (32 fF against
Cs1's 199 fF) and the plates' parasitics; 2.70 mV of drift (the two phases of y averaged)
against 2.29 mV at the summing nodes in tt sample 1, a factor 1.18. The bench's leak adds its
+-0.125 mV to that. The swap moves u1 by twice the summing nodes' offset times 1 + Cp / Cint1
only, so a working chopper read 0.85, not 1: the plan's reference (design review M5) was the
wrong quantity.

Fix: the row takes ota1's straight offset where the swap sees it: x at two P2 ends of code 0
(14.2 and 15.2 us, u1 near 0 and 100 mV), drawn back to u1 = 0 along the line between them
(vos_x_mv). Slow_cold samples 1 and 2: swap_ratio 1.003 and 0.885 (swap_dev 0.003, and 0.065 mV
of step error against 1 mV in sample 2, whose offset is 0.57 mV).

## The loop's idle pattern: a term with the phase of y against the chop

Seen: the loop at zero input runs y = 1, 0, 1, 0 (its idle pattern, at fs/2), in step with the
chop state (also fs/2), and u1 at the P2 ends about +-50 mV. Scratch copies of slow_cold
sample 1 set that pattern in the bench (CAL = 0 from 24.5 us, the input stepped by 0.2 V over
the P1 of 26.25 us to move u1 by 50 mV, no holds, the drift over the two cycles from 27.2 us):
-0.738 mV with u1 = -50 mV at the swap to straight, +0.298 mV with the other phase (y held
once before the window, the input step reversed). Their mean, -0.220 mV, is the bench's
figure with the holds (-0.2204 mV; CAL = 0 there: -0.2202 mV). Sample 15: -1.933 mV with the
first phase, -0.635 mV with the holds.

Cause: a term that goes with u1 times the chop state: +-0.52 mV at u1 = +-50 mV in sample 1
(ota1's offset 2.27 mV at the summing nodes) and about 1.3 mV in sample 15 (2.96 mV). It
needs the two swap directions to differ (ota1's own waveform is the same at every swap of
this pattern); the difference is in the drive. Sample 15 with chop1 on ideal drives, mirror
images at the two swaps (the output pair breaks 2 ns into P1, the input pair swaps 0.5 to
2.5 ns later, the output pair makes at 3 to 4 ns; scratch): +0.425 mV with the loop's
pattern and +0.412 mV with the holds. The term with the phase is gone; what is left changed
sign. Exchanging ota1's inputs and outputs maps one swap onto the other with ota1's offset
reversed, so with mirror-image drives the residual is even in ota1's offset; the part that
goes with the offset (-0.096 of it over the 40 samples) and the term with the phase come from
the drive's two swaps not being mirror images.

What it means: chopping at fs/2 locks to the loop's idle pattern at fs/2, and the phase of
the lock sets the sign of this term. The bench's offset_chopped (with the holds) reads the
part that does not depend on that phase; the term itself is not in any row. The lead for the
next stage: a chop rate that the idle pattern cannot lock to (the chop state held for two
cycles: over a chop period u1 then alternates in both states, and the term cancels), or drives
whose two swaps are mirror images. Recorded in signoff/pending (chop_idle_lock).
