* ------------------------------------------------------------------------------------------
* clkgen.sp - clock generator timing window, with the comparator's own Y
* ------------------------------------------------------------------------------------------
.include sources.inc

* ---- Device under test, on its own supply branch (0 V ammeter) for its power ----
VMEAS vdd   vddc  0
XDUT  clk y p1 p1b p1d p1db p2 p2b p2d p2db p1dy p1dyb p1dn p1dnb p2dy p2dyb p2dn p2dnb vddc 0 clkgen

* ---- Loads as in the modulator ----
XL1   p1    0     cparasitic c=60f   ; switch gates plus wire
XL2   p1b   0     cparasitic c=60f
XL3   p1d   0     cparasitic c=60f
XL4   p1db  0     cparasitic c=60f   ; switch gates plus wire; the comparator is below
XL5   p2    0     cparasitic c=60f
XL6   p2b   0     cparasitic c=60f
XL7   p2d   0     cparasitic c=60f
XL8   p2db  0     cparasitic c=60f
XL9   p1dy  0     cparasitic c=20f   ; DAC switch gates plus wire
XL10  p1dyb 0     cparasitic c=20f
XL11  p1dn  0     cparasitic c=20f
XL12  p1dnb 0     cparasitic c=20f
XL13  p2dy  0     cparasitic c=20f
XL14  p2dyb 0     cparasitic c=20f
XL15  p2dn  0     cparasitic c=20f
XL16  p2dnb 0     cparasitic c=20f

* ---- Y from the comparator, strobed by P1DB (evaluates when P1D falls) ----
XCMP  inp inn p1db rst y yb vdd 0 comparator
XLY   y     0     cparasitic c=17f   ; Y wire 15 fF plus the DOUT buffer's first gate
*                                    (YB drives nothing in the modulator)
RRST  rst   0     1k                 ; RST held low
* Input: VCM +- 0.5 mV a side, sign changed at mid-P1 of every cycle: +1 mV at the strobes
* at 0.75, 2.75, 4.75 us, -1 mV at 1.75, 3.75, 5.75 us, so Y toggles every cycle.
* Each half through 10 kOhm into 0.4 pF (OTA2's output with Cint2, as seen by the comparator).
VCMS  cm    0     {vcm}
VDP   inp_s cm    pulse(-0.5m 0.5m 0.5u 1n 1n 999n 2u)
VDN   inn_s cm    pulse(0.5m -0.5m 0.5u 1n 1n 999n 2u)
RSP   inp_s inp   10k
RSN   inn_s inn   10k
CSP   inp   0     0.4p
CSN   inn   0     0.4p

.save v(clk) v(vdd) v(vddc) v(y) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db)
.save v(p1dy) v(p1dyb) v(p1dn) v(p1dnb) v(p2dy) v(p2dyb) v(p2dn) v(p2dnb) i(vmeas)
.tran 0.5n 6.4u

.control
run
let vdd_v = mean(v(vdd))
let th    = vdd_v/2
let tq    = vdd_v/4
let tqh   = vdd_v - tq
let yhi   = 0.9*vdd_v
let ylo   = 0.1*vdd_v
* ---- Timing: four cycles, CLK falls at 2.75 + k us and rises at 3.25 + k us ----
* Each measure is first set to -1, so a failed one is counted and no figure is printed.
* A phase is off when both it and its complement have crossed VDD/2, on when either has.
let nf    = 0
let nomin = 1e9
let no12m = 1e9
let no21m = 1e9
let d1min = 1e9
let d2min = 1e9
let wmin  = 1e9
let sdmax = 0
let ratio = 1e9
let k     = 0
while k < 4
  let tdf = 2.7e-6 + k*1e-6
  let tdr = 3.2e-6 + k*1e-6
  let tp1f = -1
  let tp1br = -1
  let tp1df = -1
  let tp1dbr = -1
  let tp2r = -1
  let tp2bf = -1
  let tp2dr = -1
  let tp2f = -1
  let tp2br = -1
  let tp2df = -1
  let tp2dbr = -1
  let tp1r = -1
  let tp1bf = -1
  let ty = -1
  meas tran tp1f   when v(p1)=$&th   fall=1 td=$&tdf
  meas tran tp1br  when v(p1b)=$&th  rise=1 td=$&tdf
  meas tran tp1df  when v(p1d)=$&th  fall=1 td=$&tdf
  meas tran tp1dbr when v(p1db)=$&th rise=1 td=$&tdf
  meas tran tp2r   when v(p2)=$&th   rise=1 td=$&tdf
  meas tran tp2bf  when v(p2b)=$&th  fall=1 td=$&tdf
  meas tran tp2dr  when v(p2d)=$&th  rise=1 td=$&tdf
  meas tran tp2f   when v(p2)=$&th   fall=1 td=$&tdr
  meas tran tp2br  when v(p2b)=$&th  rise=1 td=$&tdr
  meas tran tp2df  when v(p2d)=$&th  fall=1 td=$&tdr
  meas tran tp2dbr when v(p2db)=$&th rise=1 td=$&tdr
  meas tran tp1r   when v(p1)=$&th   rise=1 td=$&tdr
  meas tran tp1bf  when v(p1b)=$&th  fall=1 td=$&tdr
* Y settled: within 10 % of the rail it goes to (1 after +1 mV, even k; 0 after -1 mV)
* and decided right: Y 100 ns after the strobe must be that value, else no figure is printed
  let want = floor(k/2)*2 eq k
  if want
    meas tran ty when v(y)=$&yhi rise=1 td=$&tp1df
  else
    meas tran ty when v(y)=$&ylo fall=1 td=$&tp1df
  end
  let tchk = tp1df + 100e-9
  let ychk = -1
  meas tran ychk find v(y) at=$&tchk
  if ychk lt 0
    let ty = -1
  end
  if (ychk gt th) ne want
    let ty = -1
  end
  let tv = vector(14)
  let tv[0] = tp1f
  let tv[1] = tp1br
  let tv[2] = tp1df
  let tv[3] = tp1dbr
  let tv[4] = tp2r
  let tv[5] = tp2bf
  let tv[6] = tp2dr
  let tv[7] = tp2f
  let tv[8] = tp2br
  let tv[9] = tp2df
  let tv[10] = tp2dbr
  let tv[11] = tp1r
  let tv[12] = tp1bf
  let tv[13] = ty
  if vecmin(tv) lt 0
    let nf = nf + 1
  else
    let p1off = tp1f
    if tp1br gt p1off
      let p1off = tp1br
    end
    let p2on = tp2r
    if tp2bf lt p2on
      let p2on = tp2bf
    end
    let p1don = tp1df
    if tp1dbr lt p1don
      let p1don = tp1dbr
    end
    let p2off = tp2f
    if tp2br gt p2off
      let p2off = tp2br
    end
    let p1on = tp1r
    if tp1bf lt p1on
      let p1on = tp1bf
    end
    let p2doff = tp2df
    if tp2dbr lt p2doff
      let p2doff = tp2dbr
    end
    let no12 = (p2on - p1off)*1e9
    let no21 = (p1on - p2off)*1e9
    let d1   = (p1don - p1off)*1e9
    let d2   = (p2doff - p2off)*1e9
*   window: P1D fall to P2D rise; strobe to drive: P1D fall to Y settled (both VDD/2 on P1D)
    let w    = (tp2dr - tp1df)*1e9
    let sd   = (ty - tp1df)*1e9
    if no12 lt no12m
      let no12m = no12
    end
    if no21 lt no21m
      let no21m = no21
    end
    if d1 lt d1min
      let d1min = d1
    end
    if d2 lt d2min
      let d2min = d2
    end
    if w lt wmin
      let wmin = w
    end
    if sd gt sdmax
      let sdmax = sd
    end
    if w/sd lt ratio
      let ratio = w/sd
    end
  end
  let k = k + 1
end
let nomin = no12m
if no21m lt nomin
  let nomin = no21m
end
* ---- DAC drives: a drive conducts while it is above VDD/4 or its complement below 3/4 ----
let on1y = ((v(p1dy) gt tq) + (v(p1dyb) lt tqh)) gt 0
let on1n = ((v(p1dn) gt tq) + (v(p1dnb) lt tqh)) gt 0
let on2y = ((v(p2dy) gt tq) + (v(p2dyb) lt tqh)) gt 0
let on2n = ((v(p2dn) gt tq) + (v(p2dnb) lt tqh)) gt 0
let ovs  = on1y*on1n + on2y*on2n
let ovint = -1
meas tran ovint integ ovs from=2.5u to=6.35u
let dacov = ovint*1e9
* ---- Power of clkgen, loads included, over four whole cycles ----
let pw = v(vddc)*i(vmeas)
let pavg = -1
meas tran pavg avg pw from=2.25u to=6.25u
let power = pavg*1e6
if ovint lt 0
  let nf = nf + 1
end
if pavg lt 0
  let nf = nf + 1
end
* meas_failures: cycles with a failed timing measure or a wrong decision, plus failed
* overlap and power measures; the figures are printed only when it is 0
echo "meas_failures = $&nf"
if nf eq 0
  echo "nonoverlap_ns = $&nomin"
  echo "nonoverlap_p1p2_ns = $&no12m"
  echo "nonoverlap_p2p1_ns = $&no21m"
  echo "p1_p1d_ns = $&d1min"
  echo "p2_p2d_ns = $&d2min"
  echo "p1d_p2d_ns = $&wmin"
  echo "strobe_drive_ns = $&sdmax"
  echo "window_ratio = $&ratio"
  echo "dac_overlap_ns = $&dacov"
  echo "power_uw = $&power"
end
.endc
.end
