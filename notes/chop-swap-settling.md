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
