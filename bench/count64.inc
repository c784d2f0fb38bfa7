* ------------------------------------------------------------------------------------------
* count64.inc - the whole loop's first 64 decisions after RST, its run and figures
* ------------------------------------------------------------------------------------------
* ---- Inputs at VCM through the sensor's 1 kOhm; CAL disconnects them ----
VINP inp_s 0 {vcm}
RINP inp_s inp 1k
VINN inn_s 0 {vcm}
RINN inn_s inn 1k

* ---- Timeline (start of a P1 = k + 0.25 us) ----
*   0      supply ramps from 0 V (uic); RST and CAL high, TRIM = 0: the logic's power-on state
*   25.25  RST released (rtl/calibration.sv: 2 synchroniser cycles, then 24 of N_PWRUP); with
*          CHOP high clkgen's chop state goes crossed in this P1: the first P2 after the
*          release is crossed, the next straight, and so on
*   26.0   decision 0 read (middle of P2); decisions 0 to 63 counted, the last at 89.0 us
* ---- Controls from the start-up logic's drivers: 1 kOhm (CHOP from the deck) ----
VRST rst_s 0 pwl(0 {vdd} 25.25u {vdd} 25.251u 0)
RRST rst_s rst   1k
VCAL cal_s 0 {vdd}
RCAL cal_s cal   1k
RT0  trim0 0     1k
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
* ---- Tolerance: trtol 3; after a stop a rerun from 0 s at trtol 1, then at trtol 0.3 ----
* The stops move with the deck (notes/chop64-timestep.md): CHOP = 1, sample 27, slow_cold
* stopped at trtol 3 and at trtol 1 and ran through at trtol 0.3 in one form of this deck, and
* ran through at trtol 3 in this one, with the same 64 decisions.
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
