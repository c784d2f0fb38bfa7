* ----------------------------------------------------------------------------------------------
* ota1_loop.sp - ota1 loop gain, DC gain, CM loop and latch margin
* ----------------------------------------------------------------------------------------------
* ---- Network (architecture, int1; one side, the other mirrored) ----
* X1P: Cs1 2u to VREFP, 50 fF of trim caps to their taps, Cint1 8u to O1N.
* O1P: Cs2 2u to VCMI (int2 samples u1 in P2), 0.2 pF PM load, 15 fF of wire.
* Phases static: P2 = vdd, P1 = 0; the CMFB refreshes, so the CM loop runs through Cc_cm.
* ---- Method ----
* Copy 1: ota1 (operating point, gain, differential loop, latch margin, supply current).
* Copy 2: ota1_core and cmfb wired as in ota1, so that the CM loop breaks at CTRL.
* Tian's double injection: T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)).
* ---- Operating-point apparatus (design review R5; no DC path in the static network) ----
* Summing nodes: 1 TOhm to VCMI. Across each Cint: 1 GOhm from (VCM - VCMI) +- vd/2.
* CTRL: 0.1 GOhm (gate leakage about 20 pA) from OUT_cm - VCM + VBP + voff, the CMFB's
* equilibrium; voff (charge injection) from a short clocked transient of this deck.
* Open above a few Hz (1 GOhm x 0.8 pF); the CTRL hold above about 5 kHz.
* ---- Cells ----
* bias: its own include (signoff/ota1.toml lists ota1 alone). ota1_core and cmfb for copy 2:
* from ip/ota1.spice, whose ota1 signoff replaces by the listed (or extracted) cell.
.include sources.inc
.include ../ip/bias.spice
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

* ---- Copy 1: ota1 in its network, on its own VDD source ----
VIDD vdd vdda dc 0
XOTA1 x1p x1n o1pa o1na vcm vbp p1 p1b p2 p2b vdda 0 ota1
XNET x1p x1n o1p o1n vrefp vrefn vcmi net1
* Differential break at the outputs: + on the network side (o1p), - on the OTA side (o1pa).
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
BCTL ctlref 0 v = (v(o1pa) + v(o1na))/2 - v(vcm) + v(vbp) + v(voff)
RHC ctlref xota1.ctrl {rctl}

* ---- Copy 2: ota1_core and cmfb, CM loop broken at CTRL ----
* + on the load-gate side (cg), - on the CMFB's sense node (cs). Same apparatus; the CTRL hold
* on the CMFB side (the switched caps' average, in parallel with Cc_cm). Own supply, not counted.
XCORE2 y1p y1n q1pa q1na cg vbp vdd 0 ota1_core
XCMFB2 q1pa q1na cs vcm vbp p2 p2b p1 p1b vdd 0 cmfb
XNET2 y1p y1n q1pa q1na vrefp vrefn vcmi net1
VBRC cg cs dc 0 ac 0
IINC 0 cg dc 0 ac 0
RHP2 y1p vcmi {rhold}
RHN2 y1n vcmi {rhold}
BLSP2 q1na fbp2 v = v(vcm) - v(vcmi)
BLSN2 q1pa fbn2 v = v(vcm) - v(vcmi)
RFP2 fbp2 y1p {rfb}
RFN2 fbn2 y1n {rfb}
BCTL2 ctlref2 0 v = (v(q1pa) + v(q1na))/2 - v(vcm) + v(vbp) + v(voff)
RHC2 ctlref2 cs {rctl}

.save v(x1p) v(x1n) v(o1p) v(o1n) v(o1pa) v(o1na) v(xota1.ctrl) v(cg) v(vbp) v(vcm) v(vcmi) i(vidd)
+ i(vbrp) i(vbrn) i(vbrc) v(xota1.xcore.da) v(xota1.xcore.db)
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
let pm_deg = 180 + {$pdm}.phc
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
.endc
.end
