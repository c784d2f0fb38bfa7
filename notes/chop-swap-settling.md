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
