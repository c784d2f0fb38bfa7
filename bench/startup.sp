MINDAL startup bench: the whole modulator from a dead supply, every node at 0 V
* ------------------------------------------------------------------------------------------
* startup.sp - the whole modulator from a dead supply
* ------------------------------------------------------------------------------------------
* ---- Bench ----
* The whole mindal (ip/mindal.spice). The supply ramps from 0 to the corner's vdd in 2 us through
* the regulator's 1 ohm (it reaches 90 % at 1.8 us); every node starts at 0 V (uic). References,
* bias current and clock come from the bench and run from t = 0 (refs.inc, clock.inc). The power-on reset
* holds RST high until 3.25 us, the start of a P1; then the modulator converts a zero input
* (INP = INN = VCM through 1 kOhm).
* The common modes of every OTA input (x1, x2) and output (o1, o2) are sampled at the middle of
* each P2 (1.0 us + k * 1 us). Their steady values are the means of the last five samples
* (36 to 40 us). settle_us is the time from the supply's 90 % point to the first sample after
* which every common mode stays within 20 mV of its steady value (the startup row).
* Prints settle_us and the four steady common modes x1_cm_v, o1_cm_v, x2_cm_v, o2_cm_v.
.include refs.inc
.include clock.inc
.include ../ip/mindal.spice
VSUP vdd_src 0 pwl(0 0 2u {vdd})
RSUP vdd_src vdd 1
VINP inp_s 0 {vcm}
RINP inp_s inp 1k
VINN inn_s 0 {vcm}
RINN inn_s inn 1k
VRST rst_s 0 pwl(0 0 2u {vdd} 3.25u {vdd} 3.251u 0)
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
CDOUT dout 0 100f
.save v(xdut.x1p) v(xdut.x1n) v(xdut.o1p) v(xdut.o1n) v(xdut.x2p) v(xdut.x2n) v(xdut.o2p) v(xdut.o2n)
.tran 20n 40.2u uic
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
if tlast < 40.2u*0.999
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
if tlast < 40.2u*0.999
  echo "the transient stopped at $&tlast s: no figures"
  quit 1
end
let cx1 = (v(xdut.x1p) + v(xdut.x1n))/2
let co1 = (v(xdut.o1p) + v(xdut.o1n))/2
let cx2 = (v(xdut.x2p) + v(xdut.x2n))/2
let co2 = (v(xdut.o2p) + v(xdut.o2n))/2
let nsmp = 40
let sx1 = vector(40)
let so1 = vector(40)
let sx2 = vector(40)
let so2 = vector(40)
let k = 0
while k < nsmp
  let ts = 1u + k*1u
  meas tran a find cx1 at=$&ts
  meas tran b find co1 at=$&ts
  meas tran c find cx2 at=$&ts
  meas tran d find co2 at=$&ts
  let sx1[k] = a
  let so1[k] = b
  let sx2[k] = c
  let so2[k] = d
  let k = k + 1
end
let x1_cm_v = mean(sx1[35,39])
let o1_cm_v = mean(so1[35,39])
let x2_cm_v = mean(sx2[35,39])
let o2_cm_v = mean(so2[35,39])
* Last sample outside the 20 mV window of any common mode.
let lastbad = -1
let k = 0
while k < nsmp
  if abs(sx1[k] - x1_cm_v) > 0.02 or abs(so1[k] - o1_cm_v) > 0.02 or abs(sx2[k] - x2_cm_v) > 0.02 or abs(so2[k] - o2_cm_v) > 0.02
    let lastbad = k
  end
  let k = k + 1
end
let settle_us = (1 + (lastbad + 1)*1) - 1.8
if settle_us < 0
  let settle_us = 0
end
echo "x1_cm_v = $&x1_cm_v"
echo "o1_cm_v = $&o1_cm_v"
echo "x2_cm_v = $&x2_cm_v"
echo "o2_cm_v = $&o2_cm_v"
echo "settle_us = $&settle_us"
.endc
.end
