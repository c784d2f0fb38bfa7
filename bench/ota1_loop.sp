* ----------------------------------------------------------------------------------------------
* ota1_loop.sp - ota1 loop gain, DC gain, CM loop and latch margin
* ----------------------------------------------------------------------------------------------
* ---- Network (architecture, int1; one side, the other mirrored) ----
* X1P: Cs1 2u to VREFP, 50 fF of trim caps to their taps, Cint1 8u to O1N.
* O1P: Cs2 2u to VCMI (int2 samples u1 in P2), 0.2 pF PM load, 15 fF of wire.
* chop1 between the network and ota1 (architecture, Modes): straight for every row but
* pm_crossed_deg, which a second AC run takes with chop1 crossed.
* Phases static: P2 = vdd, P1 = 0; the CMFB refreshes, so the CM loop runs through Cc_cm.
* ---- Method ----
* Copy 1: ota1 (operating point, gain, differential loop, latch margin, supply current).
* Copy 2: ota1_core and cmfb wired as in ota1, so that the CM loop breaks at CTRL.
* Copy 3: chop1 alone at the loop's levels (on-resistances, straight).
* Tian's double injection: T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)).
* ---- Operating-point apparatus (design review R5; no DC path in the static network) ----
* Summing nodes: 1 TOhm to VCMI. Across each Cint: 1 GOhm from (VCM - VCMI) +- vd/2.
* CTRL: 0.1 GOhm (gate leakage about 20 pA) from OUT_cm - VCM + VBP + voff, the CMFB's
* equilibrium; voff (charge injection) from a short clocked transient of this deck.
* Open above a few Hz (1 GOhm x 0.8 pF); the CTRL hold above about 5 kHz.
* ---- Cells ----
* bias and chop1: their own includes (signoff/ota1.toml lists ota1 alone). ota1_core and cmfb
* for copy 2: from ip/ota1.spice, whose ota1 signoff replaces by the listed (or extracted) cell.
.include sources.inc
.include ../ip/bias.spice
.include ../ip/chop1.spice
.include ../ip/ota1.spice
.param rhold = 1e12
.param rfb = 1e9
.param rctl = 1e8
XBIAS ibias vbp vdd 0 bias

* Phases: static in .op/.ac (P2 = vdd, P1 = 0); in the transient, 1 MHz with 18 ns of
* non-overlap, P2 high first, for the CMFB only.
VP2  p2  0 dc {vdd} pulse({vdd} 0 230n 2n 2n 536n 1u)
VP2B p2b 0 dc 0     pulse(0 {vdd} 230n 2n 2n 536n 1u)
VP1  p1  0 dc 0     pulse(0 {vdd} 250n 2n 2n 496n 1u)
VP1B p1b 0 dc {vdd} pulse({vdd} 0 250n 2n 2n 496n 1u)
* chop1's drives (clkgen's chop drive): static, straight; the crossed AC run alters them.
VCS  cs  0 dc {vdd}
VCSB csb 0 dc 0
VCX  cx  0 dc 0
VCXB cxb 0 dc {vdd}

* int1's P2 network (bench subckt, used by both copies below): cap_cmim units of 0.1 pF,
* each unit its own instance.
.subckt net1 x1p x1n o1p o1n vrefp vrefn vcmi
XCS1P1 vrefp x1p cap_cmim w=8.1u l=8.1u
XCS1P2 vrefp x1p cap_cmim w=8.1u l=8.1u
XCS1N1 vrefn x1n cap_cmim w=8.1u l=8.1u
XCS1N2 vrefn x1n cap_cmim w=8.1u l=8.1u
XCTP vrefn x1p cap_cmim w=5.7u l=5.7u
XCTN vrefp x1n cap_cmim w=5.7u l=5.7u
XCI1P1 x1p o1n cap_cmim w=8.1u l=8.1u
XCI1P2 x1p o1n cap_cmim w=8.1u l=8.1u
XCI1P3 x1p o1n cap_cmim w=8.1u l=8.1u
XCI1P4 x1p o1n cap_cmim w=8.1u l=8.1u
XCI1P5 x1p o1n cap_cmim w=8.1u l=8.1u
XCI1P6 x1p o1n cap_cmim w=8.1u l=8.1u
XCI1P7 x1p o1n cap_cmim w=8.1u l=8.1u
XCI1P8 x1p o1n cap_cmim w=8.1u l=8.1u
XCI1N1 x1n o1p cap_cmim w=8.1u l=8.1u
XCI1N2 x1n o1p cap_cmim w=8.1u l=8.1u
XCI1N3 x1n o1p cap_cmim w=8.1u l=8.1u
XCI1N4 x1n o1p cap_cmim w=8.1u l=8.1u
XCI1N5 x1n o1p cap_cmim w=8.1u l=8.1u
XCI1N6 x1n o1p cap_cmim w=8.1u l=8.1u
XCI1N7 x1n o1p cap_cmim w=8.1u l=8.1u
XCI1N8 x1n o1p cap_cmim w=8.1u l=8.1u
XCS2P1 o1p vcmi cap_cmim w=8.1u l=8.1u
XCS2P2 o1p vcmi cap_cmim w=8.1u l=8.1u
XCS2N1 o1n vcmi cap_cmim w=8.1u l=8.1u
XCS2N2 o1n vcmi cap_cmim w=8.1u l=8.1u
XCLP1 o1p 0 cap_cmim w=8.1u l=8.1u
XCLP2 o1p 0 cap_cmim w=8.1u l=8.1u
XCLN1 o1n 0 cap_cmim w=8.1u l=8.1u
XCLN2 o1n 0 cap_cmim w=8.1u l=8.1u
XWP o1p 0 cparasitic c=15f
XWN o1n 0 cparasitic c=15f
.ends net1

* ---- Copy 1: ota1 in its network through chop1, on its own VDD source ----
* ota1's gates g1p/g1n and outputs oap/oan; chop1 (its bodies on vdda) joins them to x1p/x1n
* and to o1pa/o1na.
VIDD vdd vdda dc 0
XOTA1 g1p g1n oap oan vcm vbp p1 p1b p2 p2b vdda 0 ota1
XCH1 x1p x1n g1p g1n oap oan o1pa o1na cs csb cx cxb cs cx vdda 0 chop1
XNET x1p x1n o1p o1n vrefp vrefn vcmi net1
* Differential break at the outputs: + on the network side (o1p), - on chop1's side (o1pa).
VBRP o1p o1pa dc 0 ac 0
VBRN o1n o1na dc 0 ac 0
IINP 0 o1p dc 0 ac 0
IINN 0 o1n dc 0 ac 0
* Latch-margin injections into the first-stage outputs (flattened names of ota1's nodes).
IIDA 0 xota1.xcore.da dc 0 ac 0
IIDB 0 xota1.xcore.db dc 0 ac 0
* Apparatus (bench only).
RHP x1p vcmi {rhold}
RHN x1n vcmi {rhold}
VD vd 0 dc 0 ac 0
BLSP o1n fbp v = v(vcm) - v(vcmi) + v(vd)/2
BLSN o1p fbn v = v(vcm) - v(vcmi) - v(vd)/2
RFP fbp x1p {rfb}
RFN fbn x1n {rfb}
VOFF voff 0 dc 0
BCTL ctlref 0 v = (v(oap) + v(oan))/2 - v(vcm) + v(vbp) + v(voff)
RHC ctlref xota1.ctrl {rctl}

* ---- Copy 2: ota1_core and cmfb, CM loop broken at CTRL ----
* + on the load-gate side (cg), - on the CMFB's sense node (cs). Same apparatus; the CTRL hold
* on the CMFB side (the switched caps' average, in parallel with Cc_cm). Own supply, not counted.
XCORE2 h1p h1n qap qan cg vbp vdd 0 ota1_core
XCMFB2 qap qan csn vcm vbp p2 p2b p1 p1b vdd 0 cmfb
XCH2 y1p y1n h1p h1n qap qan q1pa q1na cs csb cx cxb cs cx vdd 0 chop1
XNET2 y1p y1n q1pa q1na vrefp vrefn vcmi net1
VBRC cg csn dc 0 ac 0
IINC 0 cg dc 0 ac 0
RHP2 y1p vcmi {rhold}
RHN2 y1n vcmi {rhold}
BLSP2 q1na fbp2 v = v(vcm) - v(vcmi)
BLSN2 q1pa fbn2 v = v(vcm) - v(vcmi)
RFP2 fbp2 y1p {rfb}
RFN2 fbn2 y1n {rfb}
BCTL2 ctlref2 0 v = (v(qap) + v(qan))/2 - v(vcm) + v(vbp) + v(voff)
RHC2 ctlref2 csn {rctl}

* ---- Copy 3: chop1 alone, straight, 1 mV across each conducting pair ----
* Input side at the loop's summing-node voltage (set from the operating point), output side
* swept over the loop's 0.45..0.75 V. Own supply, not counted.
VRI ri 0 dc 0.3
VRO ro 0 dc 0.6
VR1P r1p ri dc 1m
VR1N r1n ri dc 1m
VROP rop ro dc 1m
VRON ron ro dc 1m
XCH3 r1p r1n ri ri rop ron ro ro cs csb cx cxb cs cx vdd 0 chop1

.save v(x1p) v(x1n) v(o1p) v(o1n) v(o1pa) v(o1na) v(xota1.ctrl) v(cg) v(vbp) v(vcm) v(vcmi) i(vidd)
+ i(vbrp) i(vbrn) i(vbrc) v(xota1.xcore.da) v(xota1.xcore.db) v(oap) v(oan)
+ i(vr1p) i(vr1n) i(vrop) i(vron) v(cs)
.tran 5n 12u

.control
set noaskquit
* ---- 1. Clocked transient: voff ----
* CMFB switching, network static: the CTRL offset left by charge injection and gate leakage.
tran 5n 12u
let vrel = v(xota1.ctrl) - ((v(o1pa) + v(o1na))/2 - v(vcm) + v(vbp))
let ocm = (v(o1pa) + v(o1na))/2
let xcm = (v(x1p) + v(x1n))/2
meas tran voffm avg vrel from=10u to=12u
meas tran vout_cm_tran avg ocm from=10u to=12u
meas tran vx_cm_tran avg xcm from=10u to=12u
set ptr = $curplot
alter voff dc = $&voffm
* ---- 2. Operating point, phases static ----
op
set pop = $curplot
let vx_cm = (v(x1p) + v(x1n))/2
let vout_cm = (v(o1p) + v(o1n))/2
let idd_ua = 1e6*i(vidd)
let vctrl = v(xota1.ctrl)
let vbpv = v(vbp)
let vdrv = v(cs)
setplot const
let vdrv = {$pop}.vdrv
setplot $pop
* ---- 2a. chop1's on-resistances, straight: input at the loop's vx_cm, output 0.45..0.75 V ----
alter vri dc = $&vx_cm
dc vro 0.45 0.75 0.01
let rs1p = -1m/i(vr1p)/1k
let rs1n = -1m/i(vr1n)/1k
let rsop = -1m/i(vrop)/1k
let rson = -1m/i(vron)/1k
* A failed measure leaves -1, and the figure then reads -1 (fails).
let rinp = -1
let rinn = -1
let routp = -1
let routn = -1
meas dc rinp max rs1p from=0.45 to=0.75
meas dc rinn max rs1n from=0.45 to=0.75
meas dc routp max rsop from=0.45 to=0.75
meas dc routn max rson from=0.45 to=0.75
let ron_in = rinp
if rinn gt ron_in
  let ron_in = rinn
end
if rinn lt 0
  let ron_in = -1
end
if rinp lt 0
  let ron_in = -1
end
let ron_out = routp
if routn gt ron_out
  let ron_out = routn
end
if routn lt 0
  let ron_out = -1
end
if routp lt 0
  let ron_out = -1
end
set prn = $curplot
* ---- 3. DC gain ----
* vd sets vod = -vd over -0.3..0.3 V (the loop's range); at each point A = vod/vid at 10 Hz
* (below the dominant pole, about 10 kHz); the worst kept.
setplot const
let gmin_lin = 1e12
let gain0 = 0
alter vd acmag = 1
foreach vdv -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3
  alter vd dc = $vdv
  * Operating point first: an ac that starts from the previous point's solution landed on
  * a wrong one in one sample (gain 17.6 at one point between 551 and 657; review N3).
  op
  ac lin 1 10 10
  let ga = abs((v(o1p) - v(o1n))/(v(x1p) - v(x1n)))
  set cp = $curplot
  setplot const
  let gnew = {$cp}.ga
  if gnew < gmin_lin
    let gmin_lin = gnew
  end
  if $vdv = 0
    let gain0 = gnew
  end
end
alter vd acmag = 0
alter vd dc = 0
* ---- 4. Differential loop gain (Tian): voltage, then current injection, antiphase ----
alter vbrp acmag = 1
alter vbrn acmag = -1
ac dec 40 10 1g
set pv = $curplot
let v1 = (v(o1p) - v(o1n))/2
let i1 = (i(vbrp) - i(vbrn))/2
let bet = abs(v(x1p) - v(x1n))/abs(v(o1p) - v(o1n))
alter vbrp acmag = 0
alter vbrn acmag = 0
alter iinp acmag = 1
alter iinn acmag = -1
ac dec 40 10 1g
let v2 = (v(o1p) - v(o1n))/2
let i2 = (i(vbrp) - i(vbrn))/2
let tdm = -1/(1 - 1/(2*({$pv}.i1*v2 - {$pv}.v1*i2) + {$pv}.v1 + i2))
let tdm_mag = abs(tdm)
let tdm_ph = 180/pi*cph(tdm)
let betv = {$pv}.bet
meas ac fc when tdm_mag=1 fall=1
meas ac phc find tdm_ph at=fc
meas ac betc find betv at=fc
set pdm = $curplot
* loop gain for the datasheet's curve (doc/plots.py): frequency, |T|, phase of T in degrees
wrdata ota1_loop_gain.txt tdm_mag tdm_ph
alter iinp acmag = 0
alter iinn acmag = 0
* ---- 4a. The same with chop1 crossed (a guard of the crossed wiring) ----
alter vcs dc = 0
alter vcsb dc = $&vdrv
alter vcx dc = $&vdrv
alter vcxb dc = 0
alter vbrp acmag = 1
alter vbrn acmag = -1
ac dec 40 10 1g
set pvx = $curplot
let v1 = (v(o1p) - v(o1n))/2
let i1 = (i(vbrp) - i(vbrn))/2
alter vbrp acmag = 0
alter vbrn acmag = 0
alter iinp acmag = 1
alter iinn acmag = -1
ac dec 40 10 1g
let v2 = (v(o1p) - v(o1n))/2
let i2 = (i(vbrp) - i(vbrn))/2
let tdx = -1/(1 - 1/(2*({$pvx}.i1*v2 - {$pvx}.v1*i2) + {$pvx}.v1 + i2))
let tdx_mag = abs(tdx)
let tdx_ph = 180/pi*cph(tdx)
* A failed measure leaves -1 (checked below); the loop's sign from Re T at 10 Hz.
let fcx = -1
let phcx = 0
meas ac fcx when tdx_mag=1 fall=1
meas ac phcx find tdx_ph at=fcx
let tdx_re = real(tdx)
let lfx = tdx_re[0]
set pdx = $curplot
alter iinp acmag = 0
alter iinn acmag = 0
alter vcs dc = $&vdrv
alter vcsb dc = 0
alter vcx dc = 0
alter vcxb dc = $&vdrv
* ---- 5. CM loop gain through the CMFB's continuous part (Tian at CTRL, copy 2) ----
alter vbrc acmag = 1
ac dec 40 10 1g
set pv3 = $curplot
let v3 = v(cg)
let i3 = i(vbrc)
alter vbrc acmag = 0
alter iinc acmag = 1
ac dec 40 10 1g
let v4 = v(cg)
let i4 = i(vbrc)
let tcm = -1/(1 - 1/(2*({$pv3}.i3*v4 - {$pv3}.v3*i4) + {$pv3}.v3 + i4))
let tcm_mag = abs(tcm)
let tcm_ph = 180/pi*cph(tcm)
let tcm_re = real(tcm)
meas ac fcm when tcm_mag=1 fall=1
meas ac phcm find tcm_ph at=fcm
meas ac tcm_re10k find tcm_re at=10k
meas ac tcm_mag10k find tcm_mag at=10k
set pcm = $curplot
alter iinc acmag = 0
* ---- 6. Latch margin of the load quad ----
* Summing nodes to VCMI (loop open); 1 A into DA, then DB, at 1 Hz (Cc open); G = inverse of Z:
* 1 - G12 G21/(G11 G22) = 1 - Zab Zba/(Zaa Zbb).
alter rhp = 1
alter rhn = 1
alter iida acmag = 1
ac lin 1 1 1
set pza = $curplot
let zaa = v(xota1.xcore.da)
let zba = v(xota1.xcore.db)
alter iida acmag = 0
alter iidb acmag = 1
ac lin 1 1 1
let zab = v(xota1.xcore.da)
let zbb = v(xota1.xcore.db)
let lm = 1 - ({$pza}.zba*zab)/({$pza}.zaa*zbb)
let lmr = real(lm)
set plm = $curplot
* ---- Figures ----
setplot const
let gain_db = 20*log10(gmin_lin)
let gain0_db = 20*log10(gain0)
* Phase at crossover as a lag in (-360, 0] before adding 180 deg, so that a loop of the wrong
* sign (Re T < 0 at 10 Hz, phase near 180 deg there) reads a negative margin
* (notes/ota1-loop-crossed-sign.md); a right loop reads as before.
let phs = {$pdm}.phc
while phs gt 0
  let phs = phs - 360
end
while phs le -360
  let phs = phs + 360
end
let pm_deg = 180 + phs
* Crossed: the same; -180 if a measure failed.
let pm_crossed_deg = -180
let ugf_crossed_mhz = -1
let sign_crossed = 1
let lfx = {$pdx}.lfx
let fcx = {$pdx}.fcx
let phw = {$pdx}.phcx
if lfx lt 0
  let sign_crossed = -1
end
if fcx gt 0
  while phw gt 0
    let phw = phw - 360
  end
  while phw le -360
    let phw = phw + 360
  end
  let pm_crossed_deg = 180 + phw
  let ugf_crossed_mhz = fcx/1e6
end
let ron_in_kohm = {$prn}.ron_in
let ron_out_kohm = {$prn}.ron_out
let ugf_mhz = {$pdm}.fc/1e6
let beta = {$pdm}.betc
let gbw_mhz = {$pdm}.fc/{$pdm}.betc/1e6
let cm_pm_deg = 180 + {$pcm}.phcm
let cm_ugf_mhz = {$pcm}.fcm/1e6
let tre10k = {$pcm}.tcm_re10k
let cm_sign = 1
if tre10k < 0
  let cm_sign = -1
end
let cm_lf_db = 20*log10({$pcm}.tcm_mag10k)
let vx_cm = {$pop}.vx_cm
let vout_cm = {$pop}.vout_cm
let vx_cm_tran = {$ptr}.vx_cm_tran
let vout_cm_tran = {$ptr}.vout_cm_tran
let voff_mv = 1000*{$ptr}.voffm
let vctrl = {$pop}.vctrl
let vbp = {$pop}.vbpv
let latch_margin_pct = 100*{$plm}.lmr
let idd_ua = {$pop}.idd_ua
echo "gain_db = $&gain_db"
echo "pm_deg = $&pm_deg"
echo "gbw_mhz = $&gbw_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
echo "pm_crossed_deg = $&pm_crossed_deg"
echo "ron_in_kohm = $&ron_in_kohm"
echo "ron_out_kohm = $&ron_out_kohm"
echo "cm_sign = $&cm_sign"
echo "vx_cm = $&vx_cm"
echo "vout_cm = $&vout_cm"
echo "latch_margin_pct = $&latch_margin_pct"
echo "idd_ua = $&idd_ua"
echo "gain0_db = $&gain0_db"
echo "ugf_mhz = $&ugf_mhz"
echo "beta = $&beta"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_lf_db = $&cm_lf_db"
echo "vx_cm_tran = $&vx_cm_tran"
echo "vout_cm_tran = $&vout_cm_tran"
echo "voff_mv = $&voff_mv"
echo "vctrl = $&vctrl"
echo "vbp = $&vbp"
echo "ugf_crossed_mhz = $&ugf_crossed_mhz"
echo "sign_crossed = $&sign_crossed"
.endc
.end
