* ------------------------------------------------------------------------------------------
* clkgen.sp - clock generator timing window and chop drive, with the comparator's Y
* ------------------------------------------------------------------------------------------
.include sources.inc

* ---- Device under test, on its own supply branch (0 V ammeter) for its power ----
VMEAS vdd   vddc  0
XDUT  clk y rst chop p1 p1b p1d p1db p2 p2b p2d p2db p1dy p1dyb p1dn p1dnb p2dy p2dyb p2dn p2dnb
+     cs csb cx cxb ics icx vddc 0 clkgen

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
XL17  cs    0     cparasitic c=25f   ; chop1: 4 input-chopper NMOS gates, 2 TG NMOS gates, wire
XL18  csb   0     cparasitic c=20f   ; chop1: the output chopper's PMOS gates, wire
XL19  cx    0     cparasitic c=25f
XL20  cxb   0     cparasitic c=20f
XL21  ics   0     cparasitic c=5f    ; chop1: 2 input-chopper NMOS gates, wire
XL22  icx   0     cparasitic c=5f

* ---- RST and CHOP from the start-up logic: VDD-level CMOS through 1 kOhm, 1 ns edges at
* P1 starts (CLK rises at 0.25 + n us) ----
* n = 0: RST = 1; n = 1: RST = 0, CHOP = 0; n = 2, 3, 4: CHOP = 1 (three toggles);
* n = 5, 6: RST = 1 again with CHOP = 1
VRST_S rst_s  0   pwl(0 {vdd} 1.25u {vdd} 1.251u 0 5.25u 0 5.251u {vdd})
RRSTI  rst_s  rst 1k
VCHP_S chop_s 0   pwl(0 0 2.25u 0 2.251u {vdd})
RCHP   chop_s chop 1k

* ---- Y from the comparator, strobed by P1DB (evaluates when P1D falls) ----
XCMP  inp inn p1db rstc y yb vdd 0 comparator
XLY   y     0     cparasitic c=17f   ; Y wire 15 fF plus the DOUT buffer's first gate
*                                    (YB drives nothing in the modulator)
RRST  rstc  0     1k                 ; comparator's RST held low (its clear is not under test)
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
.save v(rst) v(chop) v(cs) v(csb) v(cx) v(cxb) v(ics) v(icx)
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
* ---- Chop drive ----
* Straight conducts while CS is above VDD/4 or CSB below 3/4 VDD; crossed likewise (CX, CXB).
* A drive is settled within 10 % of its rail; an edge starts when it leaves that band.
let vlo = 0.1*vdd_v
let vhi = 0.9*vdd_v
let son = ((v(cs) gt tq) + (v(csb) lt tqh)) gt 0
let xon = ((v(cx) gt tq) + (v(cxb) lt tqh)) gt 0
let chov = son*xon
let chint = -1
meas tran chint integ chov from=0.3u to=6.4u
if chint lt 0
  let nf = nf + 1
end
* State changes at the P1 starts n = 2, 3, 4 (toggles) and 5 (RST): break-before-make gap,
* P2D/P2DB settled to the first chop edge, last chop drive settled to P2's next start.
let bbm   = 1e9
let early = 1e9
let late  = 1e9
let ichord = 1e9
let n = 2
while n < 6
  let tn = 0.25e-6 + n*1e-6
  let tofa = -1
  let tofb = -1
  let tona = -1
  let tonb = -1
  let ts1 = -1
  let ts2 = -1
  let ts3 = -1
  let ts4 = -1
  let te1 = -1
  let te2 = -1
  let te3 = -1
  let te4 = -1
  let tdf = -1
  let tdbr = -1
  let tp2on = -1
  let tp2bon = -1
  meas tran tdf    when v(p2d)=$&vlo  fall=1 td=$&tn
  meas tran tdbr   when v(p2db)=$&vhi rise=1 td=$&tn
  meas tran tp2on  when v(p2)=$&vlo   rise=1 td=$&tn
  meas tran tp2bon when v(p2b)=$&vhi  fall=1 td=$&tn
* even n: straight to crossed (CS, CSB break; CX, CXB make); odd n: crossed to straight
  let tocross = floor(n/2)*2 eq n
  if tocross
    meas tran tofa when v(cs)=$&tq   fall=1 td=$&tn
    meas tran tofb when v(csb)=$&tqh rise=1 td=$&tn
    meas tran tona when v(cx)=$&tq   rise=1 td=$&tn
    meas tran tonb when v(cxb)=$&tqh fall=1 td=$&tn
    meas tran ts1  when v(cs)=$&vhi  fall=1 td=$&tn
    meas tran ts2  when v(csb)=$&vlo rise=1 td=$&tn
    meas tran ts3  when v(cx)=$&vlo  rise=1 td=$&tn
    meas tran ts4  when v(cxb)=$&vhi fall=1 td=$&tn
    meas tran te1  when v(cs)=$&vlo  fall=1 td=$&tn
    meas tran te2  when v(csb)=$&vhi rise=1 td=$&tn
    meas tran te3  when v(cx)=$&vhi  rise=1 td=$&tn
    meas tran te4  when v(cxb)=$&vlo fall=1 td=$&tn
  else
    meas tran tofa when v(cx)=$&tq   fall=1 td=$&tn
    meas tran tofb when v(cxb)=$&tqh rise=1 td=$&tn
    meas tran tona when v(cs)=$&tq   rise=1 td=$&tn
    meas tran tonb when v(csb)=$&tqh fall=1 td=$&tn
    meas tran ts1  when v(cx)=$&vhi  fall=1 td=$&tn
    meas tran ts2  when v(cxb)=$&vlo rise=1 td=$&tn
    meas tran ts3  when v(cs)=$&vlo  rise=1 td=$&tn
    meas tran ts4  when v(csb)=$&vhi fall=1 td=$&tn
    meas tran te1  when v(cx)=$&vlo  fall=1 td=$&tn
    meas tran te2  when v(cxb)=$&vhi rise=1 td=$&tn
    meas tran te3  when v(cs)=$&vhi  rise=1 td=$&tn
    meas tran te4  when v(csb)=$&vlo fall=1 td=$&tn
  end
* the input chopper's make (ICS or ICX at VDD/2) against the output chopper's make above
  let ti = -1
  if tocross
    meas tran ti when v(icx)=$&th rise=1 td=$&tn
  else
    meas tran ti when v(ics)=$&th rise=1 td=$&tn
  end
  if ti lt 0
    let nf = nf + 1
  end
  let cv = vector(16)
  let cv[0] = tofa
  let cv[1] = tofb
  let cv[2] = tona
  let cv[3] = tonb
  let cv[4] = ts1
  let cv[5] = ts2
  let cv[6] = ts3
  let cv[7] = ts4
  let cv[8] = te1
  let cv[9] = te2
  let cv[10] = te3
  let cv[11] = te4
  let cv[12] = tdf
  let cv[13] = tdbr
  let cv[14] = tp2on
  let cv[15] = tp2bon
  if vecmin(cv) lt 0
    let nf = nf + 1
  else
    let toff = tofa
    if tofb gt toff
      let toff = tofb
    end
    let ton = tona
    if tonb lt ton
      let ton = tonb
    end
    let tfirst = vecmin(cv[4,7])
    let tlast  = vecmax(cv[8,11])
    let tp2d = tdf
    if tdbr gt tp2d
      let tp2d = tdbr
    end
    let tp2 = tp2on
    if tp2bon lt tp2
      let tp2 = tp2bon
    end
    let g = (ton - toff)*1e9
    let o = (ton - ti)*1e9
    if o lt ichord
      let ichord = o
    end
    let e = (tfirst - tp2d)*1e9
    let l = (tp2 - tlast)*1e9
    if g lt bbm
      let bbm = g
    end
    if e lt early
      let early = e
    end
    if l lt late
      let late = l
    end
  end
  let n = n + 1
end
* an overlap anywhere in the run counts against the gap
if chint gt 0
  let bbm = -chint*1e9
end
* ---- Chop state, sampled late in each P1 and each P2 ----
* state 0: straight, all four drives settled; 1: crossed, settled; -1: neither.
* n = 0, 1, 5, 6 (RST = 1 or CHOP = 0) must read straight; n = 2, 3, 4 must each change it.
let sts = vector(7)
let stp = vector(7)
let n = 0
while n < 7
  let sts[n] = -1
  let stp[n] = -1
  let tsam = 0.25e-6 + n*1e-6 + 0.45e-6
  if n eq 6
    let tsam = 6.39e-6
  end
  let k = 0
  while k < 2
    let a1 = -1
    let a2 = -1
    let a3 = -1
    let a4 = -1
    meas tran a1 find v(cs)  at=$&tsam
    meas tran a2 find v(csb) at=$&tsam
    meas tran a3 find v(cx)  at=$&tsam
    meas tran a4 find v(cxb) at=$&tsam
    let st = -1
    if (a1 gt vhi) & (a2 lt vlo) & (a3 lt vlo) & (a4 gt vhi)
      let st = 0
    end
    if (a1 lt vlo) & (a2 gt vhi) & (a3 gt vhi) & (a4 lt vlo)
      let st = 1
    end
    if k eq 0
      let sts[n] = st
    else
      let stp[n] = st
    end
    let k = k + 1
    let tsam = tsam + 0.5e-6
    if tsam gt 6.395e-6
      let k = 2
    end
  end
  let n = n + 1
end
let stp[6] = sts[6]
let rsterr = 0
let n = 0
while n < 7
  let ctl = (n lt 2) + (n gt 4)
  if ctl
    if sts[n] ne 0
      let rsterr = rsterr + 1
    end
    if stp[n] ne 0
      let rsterr = rsterr + 1
    end
  end
  let n = n + 1
end
let togs = 0
let n = 2
while n < 5
  if (sts[n] ge 0) & (sts[n-1] ge 0) & (sts[n] ne sts[n-1]) & (stp[n] eq sts[n])
    let togs = togs + 1
  end
  let n = n + 1
end
* ---- Power of clkgen, loads included, over four whole cycles (the chop drive toggling) ----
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
* overlap, chop and power measures; the figures are printed only when it is 0
* ichop_overlap_v: the higher of the two input-chopper gates at any time, at its worst
let ichlo = (v(ics) + v(icx) - abs(v(ics) - v(icx)))/2
meas tran ichov max ichlo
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
  echo "chop_bbm_ns = $&bbm"
  echo "chop_early_ns = $&early"
  echo "chop_late_ns = $&late"
  echo "chop_toggles = $&togs"
  echo "chop_reset_errors = $&rsterr"
  echo "ichop_overlap_v = $&ichov"
  echo "ichop_order_ns = $&ichord"
end
.endc
.end
