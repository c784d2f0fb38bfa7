MINDAL count bench: ones over the first 64 decisions after the start-up logic's first reset
* ------------------------------------------------------------------------------------------
* count64.sp - first calibration count from a dead circuit (design review R1, S3)
* ------------------------------------------------------------------------------------------
.include supply_ramp.inc
.include refs.inc
.include clock.inc
.include ../ip/mindal.spice

* ---- Inputs at VCM through the sensor's 1 kOhm; CAL disconnects them ----
VINP inp_s 0 {vcm}
RINP inp_s inp 1k
VINN inn_s 0 {vcm}
RINN inn_s inn 1k

* ---- Timeline (start of a P1 = k + 0.25 us) ----
*   0      supply ramps from 0 V (uic); RST and CAL high, TRIM = 0: the logic's power-on state
*   25.25  RST released (rtl/calibration.sv: 2 synchroniser cycles, then 24 of N_PWRUP)
*   26.0   decision 0 read (middle of P2); decisions 0 to 63 counted, the last at 89.0 us
* ---- Controls from the start-up logic's drivers: 1 kOhm ----
VRST rst_s 0 pwl(0 {vdd} 25.25u {vdd} 25.251u 0)
RRST rst_s rst   1k
VCAL cal_s 0 {vdd}
RCAL cal_s cal   1k
RCHP chop  0     1k   ; CHOP low: straight
RT0  trim0 0     1k
RT1  trim1 0     1k
RT2  trim2 0     1k
RT3  trim3 0     1k
RT4  trim4 0     1k
XDUT vdd 0 inp inn vrefp vrefn vcm vcmi ibias clk rst cal chop trim0 trim1 trim2 trim3
+ trim4 dout mindal
CDOUT dout 0 100f
.save v(dout) v(vdd_src)
.tran 20n 89.3u uic
.control
* ---- Tolerance: trtol 3 over the configuration's 1, as the mean bench ----
option trtol=3
run
let tlast = time[length(time)-1]
if tlast < 89.3u*0.999
  echo "the transient stopped at $&tlast s: no figures"
  quit 1
end
* ---- Figures ----
*   ones_tr  ones of DOUT in the 64 decisions (the model side: python/mindal/countbench.py)
meas tran vddv find v(vdd_src) at=2u
let ones_tr = 0
let n = 0
while n < 64
  let ts = 26u + n*1u
  meas tran yv find v(dout) at=$&ts
  if yv > vddv/2
    let ones_tr = ones_tr + 1
  end
  let n = n + 1
end
echo "ones_tr = $&ones_tr"
.endc
.end
