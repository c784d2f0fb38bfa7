MINDAL trim bench: full-scale trim correction of both signs
* ------------------------------------------------------------------------------------------
* trim.sp - trim range and polarity from u1 drift
* ------------------------------------------------------------------------------------------
.include supply_ramp.inc
.include refs.inc
.include openloop.inc
.include ydiv.inc
.include clock_late.inc
RYH  yhold 0 1k    ; bench y toggles every cycle

* ---- Inputs: VCM through the sensor's 1 kOhm; CAL disconnects them ----
RINP vcm inp 1k
RINN vcm inn 1k

* ---- Timeline (start of a P1 = k + 0.25 us) ----
*   0      supply ramps from 0 V (uic), RST high: power-on reset; clock low until 1.25 us
*   10.25  RST released (notes/offset-power-on-reset.md)
*   12.5   u1 sampled; code 0 for 4 cycles, 16.25 code +15, 20.25 code -15, no RST
*   24.5   last u1 sample
* ---- Controls from the start-up logic's drivers: 1 kOhm, 1 ns edges ----
VRST rst_s 0 pwl(0 {vdd} 10.25u {vdd} 10.251u 0)
RRST rst_s rst   1k
VCAL cal_s 0 {vdd}
RCAL cal_s cal   1k
RCHP chop  0     1k   ; CHOP low: straight
*          magnitude 15 from 16.25; sign from 20.25
VTM  tm_s 0 pwl(0 0 16.25u 0 16.251u {vdd})
VT4  t4_s 0 pwl(0 0 20.25u 0 20.251u {vdd})
RT0  tm_s trim0  1k
RT1  tm_s trim1  1k
RT2  tm_s trim2  1k
RT3  tm_s trim3  1k
RT4  t4_s trim4  1k

.save v(o1p) v(o1n)
.tran 20n 24.6u uic
.control
* ---- Tolerances: the configuration's (trtol 1) through the ramp, trtol 3 after it ----
* As the offset bench (notes/sim-timestep-whole-loop.md).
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
if tlast < 24.6u*0.999
  echo "the transient stopped at $&tlast s: no figures"
  quit 1
end
* ---- Figures ----
*   u1 = v(o1n) - v(o1p) drifts b1 * (vos + corr(c)) per cycle (b1 = 1/4; y alternates).
*   corr(c)  = du1(c)/(4 b1) - du1(0)/(4 b1): the port table promises the sign of c
*   range_mv = min(corr(+15), -corr(-15)), negative when the polarity is reversed
*   lsb_mv   = (corr(+15) - corr(-15)) / 30;  sign_errors: codes whose corr has the wrong sign
*   The single bits' weights come from the offset bench (codes +1, -2, +4, -8).
let u1 = v(o1n) - v(o1p)
meas tran u1s0 find u1 at=12.5u
meas tran u1s1 find u1 at=16.5u
meas tran u1s2 find u1 at=20.5u
meas tran u1s3 find u1 at=24.5u
let offset0_mv  = 1000*(u1s1 - u1s0)/(4*0.25)
let corr_p15_mv = 1000*(u1s2 - u1s1)/(4*0.25) - offset0_mv
let corr_m15_mv = 1000*(u1s3 - u1s2)/(4*0.25) - offset0_mv
let range_mv = corr_p15_mv
if -corr_m15_mv < range_mv
  let range_mv = -corr_m15_mv
end
let lsb_mv = (corr_p15_mv - corr_m15_mv)/30
let sign_errors = 0
if corr_p15_mv <= 0
  let sign_errors = sign_errors + 1
end
if corr_m15_mv >= 0
  let sign_errors = sign_errors + 1
end
echo "offset0_mv = $&offset0_mv"
echo "corr_p15_mv = $&corr_p15_mv"
echo "corr_m15_mv = $&corr_m15_mv"
echo "range_mv = $&range_mv"
echo "lsb_mv = $&lsb_mv"
echo "sign_errors = $&sign_errors"
.endc
.end
