MINDAL offset bench: untrimmed input-referred offset from first-integrator drift
* Every block but the comparator (openloop.inc); CAL = 1 (Cs1 samples VCM on both sides), TRIM = 0.
* The run starts from a dead circuit (uic: every node at 0 V, the supply ramping to vdd in 1 us): a DC
* operating point of this switched network with its floating CMFB control nodes failed in some
* mismatch samples (notes/op-cmfb-nodeset.md). RST is high from the start as a power-on reset,
* for 12 cycles, so that the dynamic CMFBs bring the output common modes to VCM,
* and is released at the start of a P1 (12.25 us), as the calibration's resets are. y comes from the
* bench and alternates 1, 0 so that the DAC charge cancels over each pair of cycles.
* u1 = v(o1n) - v(o1p) (the loop state: Cint1 runs from X1P to O1N, so O1N rises with INP) then
* drifts by b1 * vos = vos/4 per cycle (architecture: u1[n+1] = u1[n] + b1*x - a1*y + b1*vos/VREF):
* vos = (u1 after 16 more cycles - u1) / (16 * b1), both at the middle of a P1 (u1 held, same y parity).
* Prints offset_mv (signed, input-referred), offset_abs_mv, and vx_cm_v, the summing-node common mode
* at the middle of the first P2 after RST is released (finding R1: VCMI +- 20 mV).
.include supply_ramp.inc
.include refs.inc
.include openloop.inc
.param tydel = 15n
* Inputs at VCM through the sensor's 1 kOhm; CAL disconnects them anyway.
RINP vcm inp 1k
RINN vcm inn 1k
* Digital controls from the start-up logic's drivers (1 kOhm, 1 ns edges); RST released at 12.25 us,
* a CLK rising edge (the start of a P1).
VRST rst_s 0 pwl(0 {vdd} 12.25u {vdd} 12.251u 0)
RRST rst_s rst 1k
VCAL cal_s 0 {vdd}
RCAL cal_s cal 1k
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
VT4 trim4 0 0
* y from the bench: changes 15 ns after CLK falls (after P1D falls, before P2D rises), 1 at the first P2.
VY ybench_s 0 pulse({vdd} 0 {0.75*tclk+tydel} 1n 1n {tclk-1n} {2*tclk})
RY ybench_s ybench 1k
.save v(o1p) v(o1n) v(x1p) v(x1n) v(p1) v(p2) v(p1d) v(p2d)
.tran 20n 30.6u uic
.control
run
let u1 = v(o1n) - v(o1p)
meas tran u1a find u1 at=14.5u
meas tran u1b find u1 at=30.5u
meas tran vxp find v(x1p) at=13.0u
meas tran vxn find v(x1n) at=13.0u
let offset_mv = 1000*(u1b - u1a)/(16*0.25)
let offset_abs_mv = abs(offset_mv)
let vx_cm_v = (vxp + vxn)/2
let u1a_mv = 1000*u1a
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"
echo "vx_cm_v = $&vx_cm_v"
echo "u1_start_mv = $&u1a_mv"
.endc
.end
