# trim bench with the planted sign fault: the transient stopped at a divider joint

Seen: in the first CI run the planted fault (trim sign reversed) was not caught: its trim run
at slow_cold stopped at 13.25 us with "timestep too small; trouble with node xtrim.db12"
(a rerun with a 5 ns step: at 15.25 us, at an internal node of one rppd of the divider), so
the row gave no value there instead of failing. The unfaulted trim runs had passed.

Cause: the joints of the 31-unit rppd divider had no capacitance but the resistor model's own
charge; no wire load had been estimated for them.

Fix: a cparasitic of 2 fF on each joint (about 20 um of Metal1 with the resistor heads). With
it the faulted run went through (range_mv -16.37, sign_errors 10) and the unfaulted one gave
16.36 mV, as before (scratch reruns of the CI decks at slow_cold).
