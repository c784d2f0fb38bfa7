* ------------------------------------------------------------------------------------------
* supply_ramp.inc - the bench regulator ramping from 0 V
* ------------------------------------------------------------------------------------------
* MINDAL bench supply for the benches that start from a dead circuit (uic): the regulator of
* supply.inc (1 ohm), its output ramping from 0 to the corner's vdd in 1 us. A supply that is
* simply on at t = 0 makes a step on every node at once, which ngspice could not take at the
* initial time point (notes/op-cmfb-nodeset.md).
VSUP vdd_src 0 pwl(0 0 1u {vdd})
RSUP vdd_src vdd 1
