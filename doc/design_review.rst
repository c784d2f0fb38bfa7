MINDAL: cases of the second review that held for the plan
=========================================================

The second review of the plan found the cases below by reading; each was then checked on the
circuit here. Only the cases that held against the plan as written are entered. The project's
review table of the first review is doc/review.md.

1. Trim polarity
----------------

The plan wrote the trim step as 2*Ct*(VA - VB)/Cs1 with tap B taken on P1D and tap A on P2D.
In int1 the voltage on a sampling capacitor's left plate in P1 enters the integrator with a
plus sign and the one in P2 with a minus sign (that is how the input x and the DAC y enter), so
a branch on the X1P side adds 2*Ct*(VB - VA)/Cs1 to the input-referred offset: the plan's sign
was the opposite of the port table's correction = (-1)^TRIM4 * TRIM[3:0] * step. With the
plan's taps the logic would pick the wrong sign, keep every bit and end near 21.5 mV for a
+5 mV offset, and a trim range taken as the smaller of two magnitudes would still read 16.5 mV.

What was built: the X1P-side branches take the higher tap VH on P1D and VL on P2D for
TRIM4 = 0 (the X1N side and TRIM4 = 1 swap), so the step is 2*Ct*(VH - VL)/Cs1 > 0. The trim
bench takes each code's correction with its sign, prints sign_errors (codes whose correction
has the wrong sign) and a range_mv that is negative when the polarity is reversed; a planted
fault (tests/faults/trim_sign_reversed.patch) reverses the polarity and must fail the
trim_range row.

2. OTA2 never simulated with mismatch
-------------------------------------

The plan ran mismatch only in the offset bench, on OTA1, and printed OTA1's latch margin alone,
gating nothing. OTA2 has the same cross-coupled load at about half the current; near weak
inversion at -40 C a combined threshold error of about 12 mV removes its margin, and no row
would see it.

What was built: both loop benches (ota1_loop, ota2_loop) print latch_margin_pct, from the 2x2
small-signal conductance matrix at the two first-stage output nodes, found by two current
injections at the operating point. The project's configuration adds two rows,
ota1_latch_margin and ota2_latch_margin, at least 8 % in each of 40 fixed-seed mismatch samples
at slow_cold.
