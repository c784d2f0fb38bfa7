# Whole-loop transient: "timestep too small" at a clock edge

Seen: with the comparator's reset fixed, the mean bench (whole modulator, tt) still stopped
with "timestep too small ... trouble with node vdd" at some clock edge 20 to 60 us into the
run, with the configuration's settings (gear, reltol 1e-3). The stop moved, but stayed, with:
reltol 1e-4 alone; trtol 1 alone; a 0.5 ns or 2 ns maximum step; trapezoidal integration;
itl4 100; gmin 1e-11; rshunt; looser abstol/vntol; KLU; a 1 nF or 100 pF supply capacitor;
rppd resistors replaced by plain ones (scratch only); added wire capacitance on the comparator's
nodes and on the phase lines. The node named moved to vrefp, then vrefn, when the supply and
then VREFP were made ideal (scratch only), so it names the stiffest node, not the cause.
Scratch runs (not committed) showed: the same netlist with ideal clock phases (B-sources from
pulse sources, whose corners are breakpoints) ran through; so did the netlist without the
comparator (bench y); clkgen and comparator alone ran 120 cycles. Only the real clock
generator and the comparator in the whole netlist stopped.

Cause: not found to the device. The stops come at the clock generator's internal edges (P1,
P1D, P2 edges, 5 to 40 ns after a CLK edge, which are no breakpoints of the source), where
Newton no longer converged even at 1e-20 s steps.

The same stop then appeared in the offset bench (no comparator; y from the bench): 8 of 40
mismatch samples at slow_cold stopped at a clock edge with reltol 1e-3. So the comparator only
changes where the stop falls; the clock generator's edges in the whole netlist are the common
part.

What stands: the configuration sets `method=gear reltol=1e-4 trtol=1` for every bench. It ran
the whole loop through at tt (a 120 us scratch run, 4.3 s per simulated us against 0.7 with
ideal phases) and the three failing offset samples that were rerun (slow_cold samples 2, 13,
23; 106 to 117 s for 30.6 us each). reltol 1e-3 was 1.7 times faster on the offset bench, with
the same offset within 2 uV, but stops. Open: the cause, and the CI time it costs (design
review R11; bench wall times in doc/review.md).
