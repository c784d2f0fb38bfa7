MINDAL ota2_loop: ota2 in int2's integrating (P1) network, loop gain, DC gain, CM loop, latch margin
* ------------------------------------------------------------------------------------------
* ota2_loop.sp - ota2 loop gain, DC gain, CM loop and latch margin
* ------------------------------------------------------------------------------------------
* ---- Network ----
* The network of one side (architecture, int2; the other side mirrored). The node names x1p,
* o1p below are the bench's own (ota2's X2P, O2P):
*   X2P: Cs2 = 2u to its P1 left-plate source (VCM, P1D), Cdac2 = 1u to VREFN (Y = 1, P1DY),
*        both AC grounds; Cint2 = 4u from X2P to O2N;
*   O2P: the comparator's input gate (5 fF) and 10 fF of wire.
* Phases held static: P1 = vdd, P2 = 0 (ota2 integrates). ota2's CMFB then sits in its refresh
* phase (Cs_cm between VCM and VBP), so the CM loop seen here is its continuous part, Cc_cm.
* phase (Cs_cm between VCM and VBP), so the CM loop seen here is its continuous part, Cc_cm.
*
* Two copies of the circuit: copy 1 is ota2 itself (operating point, gain, differential loop
* broken at its outputs, latch margin, supply current); copy 2 is ota2's two halves, ota2_core
* and cmfb, wired as in ota2, so that the CM loop can be broken at CTRL.
* Loop gains by Tian's double injection: T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)), run 1 a
* voltage injection, run 2 a current injection into the loop-forward node of the break.
*
* Bench-only apparatus for the operating point (design review R5; the static network has no
* DC path): each summing node held through 1 TOhm at VCMI; across each Cint 1 GOhm in series
* with the common-mode charge Cint keeps (VCM - VCMI) and the swept differential offset vd/2;
* CTRL held through 0.1 GOhm (1 TOhm loses to the load gates' tunnelling current, about
* 20 pA) at OUT_cm - VCM + VBP + voff, the relation the switched CMFB keeps at equilibrium,
* where voff (the switches' charge injection) comes from a short clocked transient of the same
* deck: the CMFB clocked, the network static. The summing-node and Cint apparatus is open above
* a few Hz (1 GOhm x 0.4 pF: 0.4 ms); the CTRL hold above about 5 kHz, where the CM loop gain is
* still flat.
.include sources.inc
.param rhold = 1e12
.param rfb = 1e9
.param rctl = 1e8
XBIAS ibias vbp vdd 0 bias

* Phases: static in .op/.ac (P1 = vdd, P2 = 0); in the transient, 1 MHz with 18 ns of
* non-overlap, P1 high first, for the CMFB only.
VP1  p1  0 dc {vdd} pulse({vdd} 0 230n 2n 2n 536n 1u)
VP1B p1b 0 dc 0     pulse(0 {vdd} 230n 2n 2n 536n 1u)
VP2  p2  0 dc 0     pulse(0 {vdd} 250n 2n 2n 496n 1u)
VP2B p2b 0 dc {vdd} pulse({vdd} 0 250n 2n 2n 496n 1u)

* int2's P1 network (bench subckt, used by both copies below): cap_cmim units of 0.1 pF,
* each unit its own instance.
.subckt net2 x2p x2n o2p o2n vrefp vrefn vcm
XCS2P1 vcm x2p cap_cmim w=8.1u l=8.1u
XCS2P2 vcm x2p cap_cmim w=8.1u l=8.1u
XCS2N1 vcm x2n cap_cmim w=8.1u l=8.1u
XCS2N2 vcm x2n cap_cmim w=8.1u l=8.1u
XCD2P vrefn x2p cap_cmim w=8.1u l=8.1u
XCD2N vrefp x2n cap_cmim w=8.1u l=8.1u
XCI2P1 x2p o2n cap_cmim w=8.1u l=8.1u
XCI2P2 x2p o2n cap_cmim w=8.1u l=8.1u
XCI2P3 x2p o2n cap_cmim w=8.1u l=8.1u
XCI2P4 x2p o2n cap_cmim w=8.1u l=8.1u
XCI2N1 x2n o2p cap_cmim w=8.1u l=8.1u
XCI2N2 x2n o2p cap_cmim w=8.1u l=8.1u
XCI2N3 x2n o2p cap_cmim w=8.1u l=8.1u
XCI2N4 x2n o2p cap_cmim w=8.1u l=8.1u
XGP o2p 0 cparasitic c=5f
XGN o2n 0 cparasitic c=5f
XWP o2p 0 cparasitic c=10f
XWN o2n 0 cparasitic c=10f
.ends net2

* --- Copy 1: ota2 itself, in its network: operating point, DC gain, differential loop, latch
* margin, supply current (its own VDD source).
VIDD vdd vdda dc 0
XOTA2 x1p x1n o1pa o1na vcm vbp p1 p1b p2 p2b vdda 0 ota2
XNET x1p x1n o1p o1n vrefp vrefn vcm net2
* Differential break at the outputs: + on the network side (o1p), - on the OTA side (o1pa).
VBRP o1p o1pa dc 0 ac 0
VBRN o1n o1na dc 0 ac 0
IINP 0 o1p dc 0 ac 0
IINN 0 o1n dc 0 ac 0
* Latch-margin injections into the first-stage outputs (flattened names of ota2's nodes).
IIDA 0 xota2.xcore.da dc 0 ac 0
IIDB 0 xota2.xcore.db dc 0 ac 0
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
RHC ctlref xota2.ctrl {rctl}

* --- Copy 2: ota2's two halves (ota2_core and cmfb, wired as in ota2) in the same network,
* for the CM loop only, broken at CTRL: + on the load-gate side (cg), - on the CMFB's sense
* node (cs). Same apparatus, its CTRL hold on the CMFB side of the break (it stands for the
* switched caps' average, a sense path in parallel with Cc_cm); its own supply (not counted).
XCORE2 y1p y1n q1pa q1na cg vbp vdd 0 ota2_core
XCMFB2 q1pa q1na cs vcm vbp p1 p1b p2 p2b vdd 0 cmfb
XNET2 y1p y1n q1pa q1na vrefp vrefn vcm net2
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

.save v(x1p) v(x1n) v(o1p) v(o1n) v(o1pa) v(o1na) v(xota2.ctrl) v(cg) v(vbp) v(vcm) v(vcmi) i(vidd)
+ i(vbrp) i(vbrn) i(vbrc) v(xota2.xcore.da) v(xota2.xcore.db)
.tran 5n 12u

.control
set noaskquit
* --- 1. Clocked transient (CMFB switching, network static): the CTRL offset voff that the
* switches' charge injection and the gate leakage leave, against OUT_cm - VCM + VBP.
tran 5n 12u
let vrel = v(xota2.ctrl) - ((v(o1pa) + v(o1na))/2 - v(vcm) + v(vbp))
let ocm = (v(o1pa) + v(o1na))/2
let xcm = (v(x1p) + v(x1n))/2
meas tran voffm avg vrel from=10u to=12u
meas tran vout_cm_tran avg ocm from=10u to=12u
meas tran vx_cm_tran avg xcm from=10u to=12u
set ptr = $curplot
alter voff dc = $&voffm
* --- 2. Operating point with the phases static.
op
set pop = $curplot
let vx_cm = (v(x1p) + v(x1n))/2
let vout_cm = (v(o1p) + v(o1n))/2
let idd_ua = 1e6*i(vidd)
let vctrl = v(xota2.ctrl)
let vbpv = v(vbp)
* --- 3. DC gain: the differential offset vd sets the output at vod = -vd (vd from -0.5 to 0.5 V,
* the loop's range); at each point the OTA's own gain A = vod/vid at 10 Hz (below its dominant
* pole, a few kHz; exact, unlike a difference of two sweep points), the worst one kept.
setplot const
let gmin_lin = 1e12
let gain0 = 0
alter vd acmag = 1
foreach vdv -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5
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
* --- 4. Differential loop gain (Tian): run 1 voltage, run 2 current injection, antiphase.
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
alter iinp acmag = 0
alter iinn acmag = 0
* --- 5. Common-mode loop gain through the CMFB's continuous part (Tian at CTRL, copy 2).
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
* --- 6. Latch margin of the load quad: summing nodes tied to VCMI (loop open), unit AC
* currents into DA and then DB at 1 Hz (Cc open), Z from the node voltages, G = inverse of Z:
* 1 - G12 G21/(G11 G22) = 1 - Zab Zba/(Zaa Zbb).
alter rhp = 1
alter rhn = 1
alter iida acmag = 1
ac lin 1 1 1
set pza = $curplot
let zaa = v(xota2.xcore.da)
let zba = v(xota2.xcore.db)
alter iida acmag = 0
alter iidb acmag = 1
ac lin 1 1 1
let zab = v(xota2.xcore.da)
let zbb = v(xota2.xcore.db)
let lm = 1 - ({$pza}.zba*zab)/({$pza}.zaa*zbb)
let lmr = real(lm)
set plm = $curplot
* --- Figures.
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
