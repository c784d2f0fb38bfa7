MINDAL offset bench: untrimmed offset and trim bit weights, one run
* ------------------------------------------------------------------------------------------
* offset.sp - untrimmed offset and trim bit weights from u1 drift
* ------------------------------------------------------------------------------------------
.include supply_ramp.inc
.include refs.inc
.include openloop.inc
.include ydiv.inc
.include clock_late.inc

* ---- Inputs: VCM through the sensor's 1 kOhm; CAL disconnects them ----
RINP vcm inp 1k
RINN vcm inn 1k

* ---- Timeline (start of a P1 = k + 0.25 us) ----
*   0      supply ramps from 0 V (uic), RST high: power-on reset; clock low until 1.25 us
*   10.25  RST released (a release at 6.25 left the summing nodes 9 mV high and moved the
*          offset by up to 5 mV: notes/offset-power-on-reset.md)
*   12.5   u1 sampled (middle of a P1), code 0 drifts for 4 cycles
*   16.25  code +1, 18.25 code -2, 20.25 code +4, 22.25 code -8, 2 cycles each, no RST
*   24.25  TRIM 0 (takes effect from the next P2, after the last sample of the codes)
*   24.5   last u1 sample of the codes; RST high over the next two P2s, CHOP high (the chop
*          state held straight by RST)
*   26.25  RST released; the chop state swaps at every P1 start from this one: crossed, then
*          straight at 27.25, crossed at 28.25, straight at 29.25, crossed at 30.25
*   27.2   u1 sampled at the end of each P2 (27.2 to 31.2) and of two P1s (27.74, 28.74):
*          after a swap ota1 settles through the P1 with a slow tail, so the middle of a P1 is
*          no settled point (notes/chop-swap-settling.md)
*   28, 30 y holds for one cycle (YHOLD over the P1DB rises of 28.74 and 30.74): u1 at the
*          P2 ends runs about -100, 0, +100, 0, -100 mV, so that over the window it averages
*          0 mV, as in the loop at zero input, and int1's leak (ota1's gain, the swaps) adds
*          nothing; the loop's lock of its idle y to the chop state is not set up here
*          (notes/chop-swap-settling.md)
* ---- Controls from the start-up logic's drivers: 1 kOhm, 1 ns edges ----
VRST rst_s 0 pwl(0 {vdd} 10.25u {vdd} 10.251u 0 24.5u 0 24.501u {vdd} 26.25u {vdd} 26.251u 0)
RRST rst_s rst   1k
VCAL cal_s 0 {vdd}
RCAL cal_s cal   1k
VCHP chp_s 0 pwl(0 0 24.5u 0 24.501u {vdd})
RCHP chp_s chop  1k
VYH  yh_s  0 pwl(0 0 28.0u 0 28.001u {vdd} 29.0u {vdd} 29.001u 0 30.0u 0 30.001u {vdd} 31.0u {vdd} 31.001u 0)
RYH  yh_s  yhold 1k
*          code:     +1 at 16.25        -2 at 18.25        +4 at 20.25        -8 at 22.25, 0 at 24.25
VT0  t0_s 0 pwl(0 0 16.25u 0 16.251u {vdd} 18.25u {vdd} 18.251u 0)
VT1  t1_s 0 pwl(0 0 18.25u 0 18.251u {vdd} 20.25u {vdd} 20.251u 0)
VT2  t2_s 0 pwl(0 0 20.25u 0 20.251u {vdd} 22.25u {vdd} 22.251u 0)
VT3  t3_s 0 pwl(0 0 22.25u 0 22.251u {vdd} 24.25u {vdd} 24.251u 0)
VT4  t4_s 0 pwl(0 0 18.25u 0 18.251u {vdd} 20.25u {vdd} 20.251u 0 22.25u 0 22.251u {vdd}
+ 24.25u {vdd} 24.251u 0)
RT0  t0_s trim0  1k
RT1  t1_s trim1  1k
RT2  t2_s trim2  1k
RT3  t3_s trim3  1k
RT4  t4_s trim4  1k

.save v(o1p) v(o1n) v(x1p) v(x1n)
.tran 20n 31.3u uic
.control
* ---- Tolerances: the configuration's (trtol 1) through the ramp, trtol 3 after it ----
* Through the ramp trtol 7 stopped 3 of 5 samples; after it, 5 of 40 stopped at trtol 7 on
* the bench flip-flop's clock edges (notes/sim-timestep-whole-loop.md).
stop when time > 3u
run
* A stop on the ramp (a latch solved in one long step) gets one rerun from 0 s at trtol 0.3:
* shorter steps; samples 11 and 33 at slow_cold, which stopped at trtol 1, ran through.
* A stop before the pause ends run, and a resume would start a second run from 0 s.
let tramp = time[length(time)-1]
if tramp < 3u
  echo "the transient stopped at $&tramp s: rerun through the ramp at trtol 0.3"
  delete all
  stop when time > 3u
  option trtol=0.3
  run
  let tramp = time[length(time)-1]
  if tramp < 3u
    echo "the rerun stopped at $&tramp s: no figures"
    quit 1
  end
  echo "ramp_reruns = 1"
else
  echo "ramp_reruns = 0"
end
delete all
option trtol=3
resume
* ---- A transient that stopped early prints no figure ----
let tlast = time[length(time)-1]
if tlast < 31.3u*0.999
  echo "the transient stopped at $&tlast s: no figures"
  quit 1
end
* ---- Figures ----
*   u1 = v(o1n) - v(o1p) drifts b1 * (vos + corr(c)) per cycle (b1 = 1/4); y alternates, so
*   the DAC charge cancels over each even count of cycles.
*   offset_mv  = du1(code 0) / (4 b1);  w<k>_mv = (du1(code) / (2 b1) - offset_mv) / code
*   vx_cm_v    = summing-node common mode at the middle of the first P2 after release (R1)
let u1 = v(o1n) - v(o1p)
meas tran u1s0 find u1 at=12.5u
meas tran u1s1 find u1 at=16.5u
meas tran u1s2 find u1 at=18.5u
meas tran u1s3 find u1 at=20.5u
meas tran u1s4 find u1 at=22.5u
meas tran u1s5 find u1 at=24.5u
meas tran u1c1 find u1 at=27.2u
meas tran u1c2 find u1 at=27.74u
meas tran u1c3 find u1 at=28.2u
meas tran u1c4 find u1 at=28.74u
meas tran u1c5 find u1 at=31.2u
let x1 = v(x1p) - v(x1n)
meas tran x1c1 find x1 at=27.2u
meas tran x1c2 find x1 at=27.74u
meas tran x1c3 find x1 at=28.2u
meas tran x1c4 find x1 at=28.74u
meas tran x1s1 find x1 at=14.2u
meas tran x1s2 find x1 at=15.2u
meas tran u1e1 find u1 at=14.2u
meas tran u1e2 find u1 at=15.2u
meas tran vxp  find v(x1p) at=11.0u
meas tran vxn  find v(x1n) at=11.0u
let offset_mv     = 1000*(u1s1 - u1s0)/(4*0.25)
let offset_abs_mv = abs(offset_mv)
let w1_mv = (1000*(u1s2 - u1s1)/(2*0.25) - offset_mv)/1
let w2_mv = (1000*(u1s3 - u1s2)/(2*0.25) - offset_mv)/(-2)
let w4_mv = (1000*(u1s4 - u1s3)/(2*0.25) - offset_mv)/4
let w8_mv = (1000*(u1s5 - u1s4)/(2*0.25) - offset_mv)/(-8)
* ---- Chopped part (CHOP = 1, TRIM = 0; architecture, Modes) ----
*   offset_chop_mv = du1 from the end of a crossed P2 to the end of the crossed P2 four cycles
*                    later (two chop periods, u1 averaging 0 over them) / (4 b1): ota1's offset
*                    cancels, the injection on int1's side stays
*   vos_x_mv       = ota1's straight offset at the summing nodes: x = X1P - X1N at two P2 ends
*                    of code 0 (14.2, 15.2; u1 near 0 and 100 mV), drawn back to u1 = 0 through
*                    the line between them (x moves by about u1 / A)
*   swap_u1_mv, swap_x_mv = u1's and the summing nodes' step from the end of a P2 to the end
*                    of the next P1 at the swap to straight (27.25), the same step at the
*                    swap back (28.25) subtracted, so that the P2-end injection drops out
*   cp_factor      = swap_u1 / swap_x = 1 + Cp/Cint1 (charge kept on the floating summing node)
*   swap_ratio     = swap_u1 / (2 vos_x cp_factor): 1 when the swap reverses ota1's offset
*                    (straight, x = vos; crossed, -vos). The drift's offset_mv is no measure
*                    of it: the trim DAC's plates read x too on every P2 (notes/chop-swap-settling.md)
*   swap_dev       = |swap_ratio - 1| where |vos_x| > 1 mV (design review M5); below, the
*                    same step error over 1 mV
let offset_chop_mv     = 1000*(u1c5 - u1c1)/(4*0.25)
let offset_chop_abs_mv = abs(offset_chop_mv)
let vos_x_mv   = 1000*(x1s1 - u1e1*(x1s2 - x1s1)/(u1e2 - u1e1))
let swap_u1_mv = 1000*((u1c2 - u1c1) - (u1c4 - u1c3))/2
let swap_x_mv  = 1000*((x1c2 - x1c1) - (x1c4 - x1c3))/2
let cp_factor  = swap_u1_mv/swap_x_mv
let swap_ratio = swap_u1_mv/(2*vos_x_mv*cp_factor)
let swap_err_mv = abs(swap_x_mv/2 - vos_x_mv)
let swap_dev = swap_err_mv/abs(vos_x_mv)
if abs(vos_x_mv) < 1
  let swap_dev = swap_err_mv/1
end
let vx_cm_v     = (vxp + vxn)/2
let u1_start_mv = 1000*u1s0
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"
echo "w1_mv = $&w1_mv"
echo "w2_mv = $&w2_mv"
echo "w4_mv = $&w4_mv"
echo "w8_mv = $&w8_mv"
echo "vx_cm_v = $&vx_cm_v"
echo "u1_start_mv = $&u1_start_mv"
echo "offset_chop_mv = $&offset_chop_mv"
echo "offset_chop_abs_mv = $&offset_chop_abs_mv"
echo "vos_x_mv = $&vos_x_mv"
echo "swap_u1_mv = $&swap_u1_mv"
echo "swap_x_mv = $&swap_x_mv"
echo "cp_factor = $&cp_factor"
echo "swap_ratio = $&swap_ratio"
echo "swap_dev = $&swap_dev"
.endc
.end
