# switches bench: the DC sweep stalled on int1's floating plates

Cause: bench/switches.sp holds three copies of int1 for the Cs1 settling test. Before the phases
start every switch is open, so each Cs1 plate is a node with only capacitors and off-devices on
it; the DC sweep of the on-resistance part fell back to gmin stepping at every one of its 141
points (31 s for a bench that should take 3 s), and its branch currents were not saved
(.save listed only node voltages), so every ron figure failed.

Fix: `.option rshunt=1e12` (1 pA against the 20 nA through each switch under test, and a
0.2 s time constant on Cs1) gives the plates a DC path; the 1 mV sources' currents are saved.
The sweep now converges directly and the whole bench runs in 3 s. Hierarchical differences are
taken with `let` before `meas`, since `v(xs1.lp,xs1.rp)` is not parsed as a difference.
