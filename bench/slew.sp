* ----------------------------------------------------------------------------------------------
* slew.sp - ota1 and ota2 slew rates in their integrating networks
* ----------------------------------------------------------------------------------------------
* ---- Networks (one side; the other mirrored) ----
* ota1, int1's P2 network (as ota1_loop): Cs1 2u, trim caps 32 fF, Cint1 8u; Cs2 2u to VCMI,
* 0.2 pF PM load and 15 fF of wire on each output. Phases static: P2 = vdd, P1 = 0.
* ota2, int2's P1 network (as ota2_loop): Cs2 2u, Cdac2 1u, Cint2 4u; 5 fF comparator gate and
* 10 fF of wire on each output. Phases static: P1 = vdd, P2 = 0.
* ---- Stimulus ----
* The input capacitors' left plates step through 5 kOhm (a DAC switch) with 1 ns edges:
*   ota1: Cs1 plates 0.8 V apart (1.6 V differential) -> u1 from -0.2 to +0.2 V (b1 = 1/4);
*   ota2: Cs2 plates 0.4 V apart (0.8 V differential) -> u2 from -0.2 to +0.2 V (c1 = 1/2).
* Both start at -0.2 V differential (the Cint hold sets it) and step at 0.2 us; the run
* lasts 3 us so that an OTA at a tenth of its current still ends its step.
* ---- Figures ----
* slew1_vus, slew2_vus: steepest rise of the differential output, 5 ns after the edge on (the
* feedthrough of the edge falls, so it is not counted); step1_v, step2_v: the output step;
* slew1_avg_vus, slew2_avg_vus: the mean rate over the transition (below).
* ---- Operating-point apparatus (as the loop decks; bench only, open within the run) ----
* Summing nodes: 1 TOhm to VCMI. Across each Cint: 1 GOhm from (VCM - VCMI) -+ 0.1 V
* (0.8 ms with Cint). CTRL: 0.1 GOhm from OUT_cm - VCM + VBP (about 30 us with its caps).
.include sources.inc
.include ../ip/bias.spice
.param rhold = 1e12
.param rfb = 1e9
.param rctl = 1e8
.param vod0 = -0.2
XBIAS ibias vbp vdd 0 bias

* ---- Phases, static ----
VPH  ph  0 dc {vdd}
VPL  pl  0 dc 0

* ---- Steps on the input plates (5 kOhm, 1 ns edges at 0.2 us) ----
VS1P s1p_s 0 pwl(0 {vcm - 0.4} 0.2u {vcm - 0.4} 0.201u {vcm + 0.4})
VS1N s1n_s 0 pwl(0 {vcm + 0.4} 0.2u {vcm + 0.4} 0.201u {vcm - 0.4})
RS1P s1p_s s1p 5k
RS1N s1n_s s1n 5k
VS2P s2p_s 0 pwl(0 {vcm - 0.2} 0.2u {vcm - 0.2} 0.201u {vcm + 0.2})
VS2N s2n_s 0 pwl(0 {vcm + 0.2} 0.2u {vcm + 0.2} 0.201u {vcm - 0.2})
RS2P s2p_s s2p 5k
RS2N s2n_s s2n 5k

* ---- ota1 in int1's P2 network ----
* chop1 straight (CHOP = 0), as in the modulator: its on-resistance in ota1's loop.
XCH1 x1p x1n a1ip a1in a1op a1on o1p o1n vdd 0 0 vdd vdd 0 vdd 0 chop1
XOTA1 a1ip a1in a1op a1on vcm vbp pl vdd ph 0 vdd 0 ota1
XCS1P1 s1p x1p cap_cmim w=8.1u l=8.1u
XCS1P2 s1p x1p cap_cmim w=8.1u l=8.1u
XCS1N1 s1n x1n cap_cmim w=8.1u l=8.1u
XCS1N2 s1n x1n cap_cmim w=8.1u l=8.1u
XCTP vrefn x1p cap_cmim w=4.5u l=4.5u             ; 15 Ct: 32 fF
XCTN vrefp x1n cap_cmim w=4.5u l=4.5u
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
XW1P o1p 0 cparasitic c=15f
XW1N o1n 0 cparasitic c=15f
RH1P x1p vcmi {rhold}
RH1N x1n vcmi {rhold}
BL1P o1n f1p v = v(vcm) - v(vcmi) - {vod0}/2
BL1N o1p f1n v = v(vcm) - v(vcmi) + {vod0}/2
RF1P f1p x1p {rfb}
RF1N f1n x1n {rfb}
BC1 c1ref 0 v = (v(o1p) + v(o1n))/2 - v(vcm) + v(vbp)
RC1 c1ref xota1.ctrl {rctl}

* ---- ota2 in int2's P1 network ----
XOTA2 x2p x2n o2p o2n vcm vbp ph 0 pl vdd vdd 0 ota2
XCS2AP1 s2p x2p cap_cmim w=8.1u l=8.1u
XCS2AP2 s2p x2p cap_cmim w=8.1u l=8.1u
XCS2AN1 s2n x2n cap_cmim w=8.1u l=8.1u
XCS2AN2 s2n x2n cap_cmim w=8.1u l=8.1u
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
XG2P o2p 0 cparasitic c=5f
XG2N o2n 0 cparasitic c=5f
XW2P o2p 0 cparasitic c=10f
XW2N o2n 0 cparasitic c=10f
RH2P x2p vcmi {rhold}
RH2N x2n vcmi {rhold}
BL2P o2n f2p v = v(vcm) - v(vcmi) - {vod0}/2
BL2N o2p f2n v = v(vcm) - v(vcmi) + {vod0}/2
RF2P f2p x2p {rfb}
RF2N f2n x2n {rfb}
BC2 c2ref 0 v = (v(o2p) + v(o2n))/2 - v(vcm) + v(vbp)
RC2 c2ref xota2.ctrl {rctl}

.save v(o1p) v(o1n) v(o2p) v(o2n)
.tran 0.5n 3.2u

.control
set noaskquit
tran 0.5n 3.2u
* ---- A transient that stopped early prints no figure ----
let tlast = time[length(time)-1]
if tlast < 3.2u*0.999
  echo "the transient stopped at $&tlast s: no figures"
  quit 1
end
let vod1 = v(o1p) - v(o1n)
let vod2 = v(o2p) - v(o2n)
let d1 = deriv(vod1)
let d2 = deriv(vod2)
meas tran sr1 max d1 from=0.206u to=0.7u
meas tran sr2 max d2 from=0.206u to=0.7u
meas tran v1a find vod1 at=0.19u
meas tran v1b find vod1 at=3.2u
meas tran v2a find vod2 at=0.19u
meas tran v2b find vod2 at=3.2u
* Mean rate from the feedthrough's extreme to 90 % of the step (one side's current source
* carries the last part: about half the steepest rate), printed for comparison.
meas tran v1min min vod1 from=0.2u to=0.3u
meas tran t1min min_at vod1 from=0.2u to=0.3u
meas tran v2min min vod2 from=0.2u to=0.3u
meas tran t2min min_at vod2 from=0.2u to=0.3u
let thr1 = v1a + 0.9*(v1b - v1a)
let thr2 = v2a + 0.9*(v2b - v2a)
meas tran t190 when vod1=$&thr1 rise=1 from=0.2u
meas tran t290 when vod2=$&thr2 rise=1 from=0.2u
let slew1_avg_vus = (thr1 - v1min)/(t190 - t1min)/1e6
let slew2_avg_vus = (thr2 - v2min)/(t290 - t2min)/1e6
let slew1_vus = sr1/1e6
let slew2_vus = sr2/1e6
let step1_v = v1b - v1a
let step2_v = v2b - v2a
echo "slew1_vus = $&slew1_vus"
echo "slew2_vus = $&slew2_vus"
echo "step1_v = $&step1_v"
echo "step2_v = $&step2_v"
echo "slew1_avg_vus = $&slew1_avg_vus"
echo "slew2_avg_vus = $&slew2_avg_vus"
echo "vod1_start_v = $&v1a"
echo "vod2_start_v = $&v2a"
.endc
.end
