* ------------------------------------------------------------------------------------------
* comparator.sp - comparator decisions strobed by the real clkgen
* ------------------------------------------------------------------------------------------
* ---- Bench ----
* MINDAL bench: the comparator strobed by the real clkgen (its CLK pin on P1DB, so it evaluates
* when P1D falls), Y driving clkgen's y-gating plus wire, inputs through a real source impedance.
* Input differential sequence, one value per cycle around VCM (0.6 V), changed during P1:
*   -100, +1, -1, +100, -1, +1, -100, +100 mV
* so that every 1 mV decision follows an opposite one (+-100 mV before +-1 mV: the memory test).
* Prints: errors (wrong decisions out of 8), t_resolve_ns (worst strobe -> Y within 10 % of its
*         rail, 1 mV cases), y_held (1 if Y keeps its value through the next precharge, every
*         cycle), power_uw (comparator supply, its Y and YB loads included).
.include sources.inc

* The comparator's own supply branch, through a 0 V ammeter, for its power.
VMEAS vdd vddc 0

XCMP inp inn p1db 0 y yb vddc 0 comparator
XCLK clk y 0 0 p1 p1b p1d p1db p2 p2b p2d p2db p1dy p1dyb p1dn p1dnb p2dy p2dyb p2dn p2dnb
+ cs csb cx cxb ics icx vdd 0 clkgen
* RST and CHOP low; the chop drives loaded as by chop1.
XLC1 cs  0 cparasitic c=25f
XLC2 cx  0 cparasitic c=25f
XLC3 csb 0 cparasitic c=20f
XLC4 cxb 0 cparasitic c=20f

* Phase-line loads as in the modulator (clkgen bench), so that P1DB has realistic edges.
XL1  p1   0 cparasitic c=60f
XL2  p1b  0 cparasitic c=60f
XL3  p1d  0 cparasitic c=60f
XL4  p1db 0 cparasitic c=60f
XL5  p2   0 cparasitic c=60f
XL6  p2b  0 cparasitic c=60f
XL7  p2d  0 cparasitic c=60f
XL8  p2db 0 cparasitic c=60f
XL9  p1dy  0 cparasitic c=20f
XL10 p1dn  0 cparasitic c=20f
XL11 p2dy  0 cparasitic c=20f
XL12 p2dn  0 cparasitic c=20f
* Y and YB wire (and the DOUT buffer's first gate on Y, about 2 fF).
XLY  y  0 cparasitic c=17f
XLYB yb 0 cparasitic c=15f

* Input: VCM plus the differential halves, each through 10 kOhm into 0.4 pF (OTA2's output with
* Cint2 seen from the comparator: a source of a few ns time constant that shows the kickback).
VCMS cm 0 {vcm}
VDP inp_s cm pwl(0 -50m 1400n -50m 1401n 0.5m 2400n 0.5m 2401n -0.5m 3400n -0.5m 3401n 50m 4400n 50m 4401n -0.5m 5400n -0.5m 5401n 0.5m 6400n 0.5m 6401n -50m 7400n -50m 7401n 50m)
VDN inn_s cm pwl(0 50m 1400n 50m 1401n -0.5m 2400n -0.5m 2401n 0.5m 3400n 0.5m 3401n -50m 4400n -50m 4401n 0.5m 5400n 0.5m 5401n -0.5m 6400n -0.5m 6401n 50m 7400n 50m 7401n -50m)
RSP inp_s inp 10k
RSN inn_s inn 10k
CSP inp 0 0.4p
CSN inn 0 0.4p

.save v(vdd) v(vddc) v(p1db) v(y) v(yb) v(inp) v(inn) i(vmeas)
.tran 0.5n 8.3u

.control
run
let vdd_v = mean(v(vdd))
let th = vdd_v/2
let vhi = 0.9*vdd_v
let vlo = 0.1*vdd_v
let vd = v(inp) - v(inn)
let errors = 0
let held = 1
let tres = 0
let nres = 0
let k = 0
let yprev = -1
while k < 8
  let tds = 0.65e-6 + k*1e-6
  let ts = -1
  meas tran ts when v(p1db)=$&th rise=1 td=$&tds
  if ts < 0
    let errors = errors + 1
  else
    let tin = ts - 5e-9
    meas tran vdk find vd at=$&tin
    let want = vdk gt 0
    let tat = ts + 100e-9
    meas tran yk find v(y) at=$&tat
    let got = yk gt th
    if got ne want
      let errors = errors + 1
    end
*   time to settle, when Y must change (always, in this sequence)
    if want ne yprev
      let ty = -1
      if want eq 1
        meas tran ty when v(y)=$&vhi rise=1 td=$&ts
      else
        meas tran ty when v(y)=$&vlo fall=1 td=$&ts
      end
      let dt = (ty - ts)*1e9
      if ty lt 0
        let errors = errors + 1
      else
        if abs(vdk) lt 0.01
          let nres = nres + 1
          if dt gt tres
            let tres = dt
          end
        end
      end
    end
*   held through the next precharge (P1D high again): Y just before the next strobe
    if k lt 7
      let thold = ts + 0.99e-6
      meas tran yh find v(y) at=$&thold
      let goth = yh gt th
      if goth ne got
        let held = 0
      end
    end
    let yprev = got
  end
  let k = k + 1
end
let pw = v(vddc)*i(vmeas)
meas tran pavg avg pw from=1u to=8u
let power = pavg*1e6
echo "errors = $&errors"
if nres eq 4
  echo "t_resolve_ns = $&tres"
end
echo "y_held = $&held"
echo "power_uw = $&power"
.endc
.end
