MINDAL chop64 bench: ones over the first 64 decisions after RST with CHOP = 1
* ------------------------------------------------------------------------------------------
* chop64.sp - the chopped whole loop's first 64 decisions (design review M5)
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

* ---- Timeline (start of a P1 = k + 0.25 us), as bench/count64.sp ----
*   0      supply ramps from 0 V (uic); RST and CAL high, CHOP high (the start-up logic's
*          latched request), TRIM = 0
*   25.25  RST released: clkgen's chop state goes crossed in this P1, so the first P2 after
*          the release is crossed, the next straight, and so on
*   26.0   decision 0 read (middle of P2); decisions 0 to 63 counted, the last at 89.0 us
* ---- Controls from the start-up logic's drivers: 1 kOhm ----
VRST rst_s 0 pwl(0 {vdd} 25.25u {vdd} 25.251u 0)
RRST rst_s rst   1k
VCAL cal_s 0 {vdd}
RCAL cal_s cal   1k
VCHP chp_s 0 {vdd}
RCHP chp_s chop  1k   ; CHOP high: chopped
RT0  trim0 0     1k   ; TRIM = 0: chop1 alone cancels ota1's offset
RT1  trim1 0     1k
RT2  trim2 0     1k
RT3  trim3 0     1k
RT4  trim4 0     1k
XDUT vdd 0 inp inn vrefp vrefn vcm vcmi ibias clk rst cal chop trim0 trim1 trim2 trim3
+ trim4 dout mindal
CDOUT dout 0 100f
.save v(dout) v(vdd_src) v(xdut.cs)
.tran 20n 89.3u uic
.control
* ---- Tolerance: trtol 3; after a stop a rerun from 0 s at trtol 1, as the mean bench ----
* At slow_cold, sample 27, CHOP = 1 the loop stopped at 41.26 us at trtol 3 and at 31.25 us at
* trtol 1 (10 ns after a CLK rise, and at one), and ran through at trtol 0.3 with the same 64
* decisions as trtol 3 with 5 ns steps (sim, scratch copies): a second rerun at trtol 0.3.
option trtol=3
run
let reruns = 0
let tlast = time[length(time)-1]
if tlast < 89.3u*0.999
  echo "the transient stopped at $&tlast s: rerun from 0 s at trtol 1"
  delete all
  option trtol=1
  run
  let reruns = 1
  let tlast = time[length(time)-1]
  if tlast < 89.3u*0.999
    echo "the transient stopped at $&tlast s: rerun from 0 s at trtol 0.3"
    delete all
    option trtol=0.3
    run
    let reruns = 2
  end
end
echo "reruns = $&reruns"
let tlast = time[length(time)-1]
if tlast < 89.3u*0.999
  echo "the transient stopped at $&tlast s: no figures"
  quit 1
end
* ---- Figures ----
*   ones_tr        ones of DOUT in the 64 decisions (the model side: python/mindal/countbench.py)
*   crossed_tr     P2s of the 64 with chop1 crossed (CS low at the middle of P2)
*   swaps_tr       changes of chop1's state between consecutive counted P2s (63 when chopping)
*   first_crossed  1 when the first P2 after the release is crossed
*   decision N B   each decision, for the comparison with the model
meas tran vddv find v(vdd_src) at=2u
let ones_tr = 0
let crossed_tr = 0
let swaps_tr = 0
let first_crossed = 0
let last = -1
let n = 0
while n < 64
  let ts = 26u + n*1u
  meas tran yv find v(dout) at=$&ts
  meas tran csx find v(xdut.cs) at=$&ts
  let b = 0
  if yv > vddv/2
    let b = 1
    let ones_tr = ones_tr + 1
  end
  let c = 0
  if csx < vddv/2
    let c = 1
    let crossed_tr = crossed_tr + 1
  end
  if n eq 0
    let first_crossed = c
  end
  if last >= 0
    if c ne last
      let swaps_tr = swaps_tr + 1
    end
  end
  let last = c
  echo "decision $&n $&b"
  let n = n + 1
end
echo "ones_tr = $&ones_tr"
echo "crossed_tr = $&crossed_tr"
echo "swaps_tr = $&swaps_tr"
echo "first_crossed = $&first_crossed"
.endc
.end
