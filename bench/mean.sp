MINDAL mean bench: bitstream mean of the whole modulator at half-scale DC input
* ------------------------------------------------------------------------------------------
* mean.sp - bitstream mean, power and model agreement at half scale
* ------------------------------------------------------------------------------------------
* ---- Bench ----
* The whole mindal (ip/mindal.spice, every block as transistors) with INP - INN = +0.2 V
* (half of the +-0.4 V differential full scale) through the sensor's 1 kOhm per side.
* The run starts from a dead circuit (uic: every node at 0 V, the supply ramping to vdd in 1 us; no DC
* operating point, which failed at slow_cold: notes/op-cmfb-nodeset.md). RST is high from the
* start for 20 cycles (power-on reset: the startup row allows 20 us for the common modes to
* settle), released at the start of a P1 (20.25 us); then 32 settling cycles and 256 counted
* cycles. DOUT is sampled at the middle of each P2 (y is valid through P2 and the next P1), so
* decision n after release is read at 21.0 us + n * 1 us; the counted ones are n = 32..287.
* Prints:
*   ones           count of ones in the 256 counted decisions
*   mean_fs        bitstream mean 2*ones/256 - 1 (in units of full scale; ideal 0.5)
*   error_pct      100 * |mean_fs - 0.5|, the error in % of full scale
*   power_uw       average power delivered by the supply and the four references over the
*                  counted cycles, each source's average taken as a magnitude (a source that
*                  sinks is counted as drawing; the bias current source and the clock driver
*                  are bench apparatus and not counted)
*   u1_swing_v, u2_swing_v   largest |u1| = |v(o1n) - v(o1p)| and |u2| = |v(o2p) - v(o2n)|
*                  over the counted cycles (differential volts)
*   vx2_cm_v       OTA2's summing-node common mode at the middle of P1, averaged over 8 cycles
*                  of the counted window (finding R8: 0.30 +- 0.02 V)
*   vx2_cm_dev_mv  the largest distance of those 8 samples from VCMI
.include supply_ramp.inc
.include refs.inc
.include clock.inc
.include ../ip/mindal.spice
* Input: +0.2 V differential about VCM, 1 kOhm per side, 100 ps-free DC.
VINP inp_s 0 {vcm + 0.1}
RINP inp_s inp 1k
VINN inn_s 0 {vcm - 0.1}
RINN inn_s inn 1k
* Controls from the start-up logic's drivers (1 kOhm).
VRST rst_s 0 pwl(0 {vdd} 20.25u {vdd} 20.251u 0)
RRST rst_s rst 1k
RCAL cal 0 1k
RCHP chop 0 1k   ; CHOP low: straight, the specification's circuit
RT0 trim0 0 1k
RT1 trim1 0 1k
RT2 trim2 0 1k
RT3 trim3 0 1k
RT4 trim4 0 1k
XDUT vdd 0 inp inn vrefp vrefn vcm vcmi ibias clk rst cal chop trim0 trim1 trim2 trim3
+ trim4 dout mindal
* DOUT drives about 100 fF of wiring to the counter.
CDOUT dout 0 100f
* ---- Step bound at P1D's rise (notes/sim-timestep-whole-loop.md, fifth pass) ----
* Bench apparatus on a node of its own: a corner every 1 ns from 6 to 20 ns after each CLK
* rise. ngspice lands on each corner and starts the next step at a tenth, so no step there
* grows to the 0.9 to 1.1 ns that carried DA1's slow ramp through P1D's rise and the gates it
* drives in one solve, and diverged at trtol 3 (0.76 ns at most, scratch, tt).
VSTEP step 0 pwl(0 0 6n 0 7n 1m 8n 0 9n 1m 10n 0 11n 1m 12n 0 13n 1m
+ 14n 0 15n 1m 16n 0 17n 1m 18n 0 19n 1m 20n 0 {tclk} 0) r=0 td={tclk/4}
RSTEP step 0 1k
.save v(dout) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.x2p) v(xdut.x2n)
+ i(vsup) i(vrefp_s) i(vrefn_s) i(vcm_s) i(vcmi_s) v(vdd_src) v(vrefp_s) v(vrefn_s) v(vcm_s) v(vcmi_s)
.tran 20n 308.3u uic
.control
* ---- Tolerance: trtol 3 over the configuration's 1 (notes/sim-timestep-whole-loop.md) ----
* 1.4 times faster; the same figures at tt, slow_cold and fast_hot (trtol 7 stopped at the
* strobe, CLK fall + 4.7 ns).
option trtol=3
run
* ---- One rerun at the configuration's trtol 1 after a stop (notes/sim-timestep-whole-loop.md) ----
* A stop is the solver's divergence at a latch, which moves with every change of the circuit;
* the rerun starts again from 0 s with shorter steps. Its figures replace the stopped run's.
let tlast = time[length(time)-1]
if tlast < 308.3u*0.999
  echo "the transient stopped at $&tlast s: rerun from 0 s at trtol 1"
  delete all
  option trtol=1
  run
  echo "reruns = 1"
else
  echo "reruns = 0"
end
* ---- A transient that stopped early prints no figure ----
let tlast = time[length(time)-1]
if tlast < 308.3u*0.999
  echo "the transient stopped at $&tlast s: no figures"
  quit 1
end
meas tran vddv find v(vdd_src) at=1u
meas tran vcmiv find v(vcmi_s) at=1u
let ones = 0
let n = 0
while n < 256
  let ts = 53u + n*1u
  meas tran yv find v(dout) at=$&ts
  if yv > vddv/2
    let ones = ones + 1
  end
  let n = n + 1
end
let mean_fs = 2*ones/256 - 1
let error_pct = 100*abs(mean_fs - 0.5)
* Power delivered by each source: its terminal voltage times the current out of its + node.
let psup = -v(vdd_src)*i(vsup)
let prefp = -v(vrefp_s)*i(vrefp_s)
let prefn = -v(vrefn_s)*i(vrefn_s)
let pcm = -v(vcm_s)*i(vcm_s)
let pcmi = -v(vcmi_s)*i(vcmi_s)
meas tran psupa avg psup from=52.25u to=308.25u
meas tran prefpa avg prefp from=52.25u to=308.25u
meas tran prefna avg prefn from=52.25u to=308.25u
meas tran pcma avg pcm from=52.25u to=308.25u
meas tran pcmia avg pcmi from=52.25u to=308.25u
let power_uw = 1e6*(abs(psupa) + abs(prefpa) + abs(prefna) + abs(pcma) + abs(pcmia))
let u1 = v(xdut.o1n) - v(xdut.o1p)
let u2 = v(xdut.o2p) - v(xdut.o2n)
meas tran u1max max u1 from=52.25u to=308.25u
meas tran u1min min u1 from=52.25u to=308.25u
meas tran u2max max u2 from=52.25u to=308.25u
meas tran u2min min u2 from=52.25u to=308.25u
let u1_swing_v = abs(u1max)
if abs(u1min) > u1_swing_v
  let u1_swing_v = abs(u1min)
end
let u2_swing_v = abs(u2max)
if abs(u2min) > u2_swing_v
  let u2_swing_v = abs(u2min)
end
let vx2 = (v(xdut.x2p) + v(xdut.x2n))/2
let acc = 0
let dev = 0
let k = 0
while k < 8
  let tp = 58.5u + k*30u
  meas tran vk find vx2 at=$&tp
  let acc = acc + vk
  if abs(vk - vcmiv) > dev
    let dev = abs(vk - vcmiv)
  end
  let k = k + 1
end
let vx2_cm_v = acc/8
let vx2_cm_dev_mv = 1000*dev
echo "ones = $&ones"
echo "mean_fs = $&mean_fs"
echo "error_pct = $&error_pct"
echo "power_uw = $&power_uw"
echo "u1_swing_v = $&u1_swing_v"
echo "u2_swing_v = $&u2_swing_v"
echo "vx2_cm_v = $&vx2_cm_v"
echo "vx2_cm_dev_mv = $&vx2_cm_dev_mv"
.endc
.end
