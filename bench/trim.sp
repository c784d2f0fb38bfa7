MINDAL trim bench: trim correction of each code from first-integrator drift
* The open-loop core as in the offset bench (openloop.inc; CAL = 1; y alternates 1, 0 from the
* bench, so the DAC charge cancels over each pair of cycles). One transient steps the trim code
* through 0, +1, -1, +2, -2, +4, -4, +8, -8, +15, -15, one code per 12-cycle segment k:
*   A_k = 18.25 us + 12 us * k   RST rises and the code changes (the start of a P1)
*   R_k = A_k + 2 us             RST falls (start of a P1): two reset cycles per code
*   u1 = v(o1n) - v(o1p) at R_k + 1.25 us and R_k + 9.25 us (middle of a P1, same y parity)
* The run starts from a dead circuit (uic: every node at 0 V, the supply ramping to vdd in 1 us; no DC
* operating point: notes/op-cmfb-nodeset.md). The first reset lasts from 0 to 20.25 us (power-on:
* the startup row allows 20 us for the common modes to settle). vos_k = du1 / (8 * b1) over the 8 cycles, input-referred (b1 = 1/4).
* Code c means TRIM4 = (c < 0), TRIM[3:0] = |c|; the port table promises a correction of
* (-1)^TRIM4 * |c| * step added to the input, so corr(c) = vos(c) - vos(0) must carry the sign of c.
* Prints offset0_mv (code 0), corr_p15_mv, corr_m15_mv, range_mv = min(corr(+15), -corr(-15))
* (negative if the polarity is reversed), lsb_mv = (corr(+15) - corr(-15))/30, the bit weights
* w1..w8_mv (half the difference of +-k), and sign_errors, the codes whose correction has the
* wrong sign (second review, case 1).
.include supply_ramp.inc
.include refs.inc
.include openloop.inc
.param tydel = 15n
RINP vcm inp 1k
RINN vcm inn 1k
VRST rst_s 0 pwl(0 {vdd} 20.25u {vdd} 20.251u 0 30.25u 0 30.251u {vdd} 32.25u {vdd} 32.251u 0
+ 42.25u 0 42.251u {vdd} 44.25u {vdd} 44.251u 0 54.25u 0 54.251u {vdd} 56.25u {vdd} 56.251u 0
+ 66.25u 0 66.251u {vdd} 68.25u {vdd} 68.251u 0 78.25u 0 78.251u {vdd} 80.25u {vdd} 80.251u 0
+ 90.25u 0 90.251u {vdd} 92.25u {vdd} 92.251u 0 102.25u 0 102.251u {vdd} 104.25u {vdd} 104.251u 0
+ 114.25u 0 114.251u {vdd} 116.25u {vdd} 116.251u 0 126.25u 0 126.251u {vdd} 128.25u {vdd} 128.251u 0
+ 138.25u 0 138.251u {vdd} 140.25u {vdd} 140.251u 0)
RRST rst_s rst 1k
VCAL cal_s 0 {vdd}
RCAL cal_s cal 1k
* Trim bits, each changing at the A_k of the codes above (segment k starts at 18.25 + 12 k us):
*   k:     0  1  2  3  4  5  6  7  8  9   10
*   code:  0 +1 -1 +2 -2 +4 -4 +8 -8 +15 -15
VT0 t0_s 0 pwl(0 0 30.25u 0 30.251u {vdd} 54.25u {vdd} 54.251u 0 126.25u 0 126.251u {vdd})
VT1 t1_s 0 pwl(0 0 54.25u 0 54.251u {vdd} 78.25u {vdd} 78.251u 0 126.25u 0 126.251u {vdd})
VT2 t2_s 0 pwl(0 0 78.25u 0 78.251u {vdd} 102.25u {vdd} 102.251u 0 126.25u 0 126.251u {vdd})
VT3 t3_s 0 pwl(0 0 102.25u 0 102.251u {vdd})
VT4 t4_s 0 pwl(0 0 42.25u 0 42.251u {vdd} 54.25u {vdd} 54.251u 0 66.25u 0 66.251u {vdd}
+ 78.25u {vdd} 78.251u 0 90.25u 0 90.251u {vdd} 102.25u {vdd} 102.251u 0 114.25u 0 114.251u {vdd}
+ 126.25u {vdd} 126.251u 0 138.25u 0 138.251u {vdd})
RT0 t0_s trim0 1k
RT1 t1_s trim1 1k
RT2 t2_s trim2 1k
RT3 t3_s trim3 1k
RT4 t4_s trim4 1k
VY ybench_s 0 pulse({vdd} 0 {0.75*tclk+tydel} 1n 1n {tclk-1n} {2*tclk})
RY ybench_s ybench 1k
.save v(o1p) v(o1n)
.tran 20n 149.6u uic
.control
run
let codes = vector(11)
let codes[0] = 0
let codes[1] = 1
let codes[2] = -1
let codes[3] = 2
let codes[4] = -2
let codes[5] = 4
let codes[6] = -4
let codes[7] = 8
let codes[8] = -8
let codes[9] = 15
let codes[10] = -15
let vos = vector(11)
let u1 = v(o1n) - v(o1p)
let i = 0
while i < 11
  let ta = 21.5u + i*12u
  let tb = 29.5u + i*12u
  meas tran u1a find u1 at=$&ta
  meas tran u1b find u1 at=$&tb
  let vos[i] = 1000*(u1b - u1a)/(8*0.25)
  let code = codes[i]
  let vosi = vos[i]
  echo "code $&code vos_mv $&vosi"
  let i = i + 1
end
let corr_p15_mv = vos[9] - vos[0]
let corr_m15_mv = vos[10] - vos[0]
let range_mv = corr_p15_mv
if -corr_m15_mv < range_mv
  let range_mv = -corr_m15_mv
end
let lsb_mv = (corr_p15_mv - corr_m15_mv)/30
let w1_mv = (vos[1] - vos[2])/2
let w2_mv = (vos[3] - vos[4])/2
let w4_mv = (vos[5] - vos[6])/2
let w8_mv = (vos[7] - vos[8])/2
let sign_errors = 0
let k = 1
while k < 11
  let ck = codes[k]
  let dk = vos[k] - vos[0]
  if ck*dk <= 0
    let sign_errors = sign_errors + 1
  end
  let k = k + 1
end
let offset0_mv = vos[0]
echo "offset0_mv = $&offset0_mv"
echo "corr_p15_mv = $&corr_p15_mv"
echo "corr_m15_mv = $&corr_m15_mv"
echo "range_mv = $&range_mv"
echo "lsb_mv = $&lsb_mv"
echo "w1_mv = $&w1_mv"
echo "w2_mv = $&w2_mv"
echo "w4_mv = $&w4_mv"
echo "w8_mv = $&w8_mv"
echo "sign_errors = $&sign_errors"
.endc
.end
