MINDAL switch bench: worst on-resistance of each switch type of int1, int2 and trimdac, and Cs1 settling
* ------------------------------------------------------------------------------------------
* switches.sp - switch on-resistance and Cs1 settling (design review R6)
* ------------------------------------------------------------------------------------------
* ---- Bench ----
* Design review R6. Part 1 (DC): every switch type of the integrators and the trim DAC, sized as in its
* cell, with its gates at the driving levels (NMOS gate at VDD, PMOS gate at VSS) and 1 mV across it; the
* common voltage is swept from 0.2 to 0.9 V and each type's worst resistance is taken over the range its
* switch really sees:
*   ron_in_kohm      TG 1u/0.5u + 1u/0.5u: int1 CAL multiplexer and P1D gate, int2 Cs2 gates   0.4..0.8 V
*   ron_tg05_kohm    TG 0.5u/0.5u + 0.5u/0.5u: int2 Cdac2 to VCM                               0.4..0.8 V
*   ron_rst_kohm     TG 2u/0.5u + 2u/0.5u: RST output shorts O1P-O1N, O2P-O2N                   0.4..0.8 V
*   ron_refp_kohm    PMOS 1u/0.13u to VREFP (int1 DAC)                                          0.8 V
*   ron_refp2_kohm   PMOS 0.5u/0.13u to VREFP (int2 DAC)                                        0.8 V
*   ron_refn_kohm    NMOS 1u/0.5u to VREFN (int1 DAC)                                           0.4 V
*   ron_refn2_kohm   NMOS 0.5u/0.5u to VREFN (int2 DAC)                                         0.4 V
*   ron_cmi_kohm     NMOS 0.5u/0.13u right plates to VCMI / summing node (int1, int2)           0.25..0.35 V
*   ron_cmi_min_kohm NMOS 0.3u/0.13u trim right plates, RST summing-node switches               0.25..0.35 V
*   ron_trimsel_kohm NMOS 0.5u/1u trimdac tap swap, toggles and bit selects (taps VL, VH)      0.55..0.66 V
*   ron_trimhold_kohm PMOS 0.5u/0.5u trimdac hold of an unselected bit at VL (0.58 V)           0.55..0.61 V
* Part 2 (transient): int1 itself (its switches and gating) samples INP/INN onto Cs1 after a P2 in which
* the left plates sat at the opposite reference: INP 0.8 V from VREFN, INP 0.4 V from VREFP, INP 0.65 V
* (the input gates' worst Ron) from VREFP; each side mirrored on INN. The sources have the sensor's
* 1 kOhm, the summing nodes sit at VCMI (the OTA's virtual ground, here from the bench), the outputs at
* VCM. settle_err_ppm is the worst |Vcs1 - (Vin - VCMI)| 420 ns after P1 rises, over the step taken
* (0.4 V; 0.15 and 0.25 V in case 3); settle_step_min_v, the smallest step of cases 1 and 2 (0.4 V), shows
* that the stimulus really moved the plates.
.include sources.inc

* Bench apparatus: 1 TOhm from every node to ground gives the int1 copies' floating plates (all switches
* open before the phases start) a DC operating point; it draws 1 pA, against 20 nA through each switch.
.option rshunt=1e12

* ---- Part 1: on-resistance, common node s swept, 1 mV across each switch ----
VSW s 0 0.6
VA1 a1 s 1m
XA1N a1 vdd s 0 sg13_lv_nmos w=1u l=0.5u
XA1P a1 0 s vdd sg13_lv_pmos w=1u l=0.5u
VA2 a2 s 1m
XA2N a2 vdd s 0 sg13_lv_nmos w=0.5u l=0.5u
XA2P a2 0 s vdd sg13_lv_pmos w=0.5u l=0.5u
VA3 a3 s 1m
XA3N a3 vdd s 0 sg13_lv_nmos w=2u l=0.5u
XA3P a3 0 s vdd sg13_lv_pmos w=2u l=0.5u
VA4 a4 s 1m
XA4P a4 0 s vdd sg13_lv_pmos w=1u l=0.13u
VA5 a5 s 1m
XA5P a5 0 s vdd sg13_lv_pmos w=0.5u l=0.13u
VA6 a6 s 1m
XA6N a6 vdd s 0 sg13_lv_nmos w=1u l=0.5u
VA7 a7 s 1m
XA7N a7 vdd s 0 sg13_lv_nmos w=0.5u l=0.5u
VA8 a8 s 1m
XA8N a8 vdd s 0 sg13_lv_nmos w=0.5u l=0.13u
VA9 a9 s 1m
XA9N a9 vdd s 0 sg13_lv_nmos w=0.3u l=0.13u
VA10 a10 s 1m
XA10N a10 vdd s 0 sg13_lv_nmos w=0.5u l=1u
VA11 a11 s 1m
XA11P a11 0 s vdd sg13_lv_pmos w=0.5u l=0.5u

* ---- Part 2: Cs1 settling through int1's own switches ----
* Phases: P2 (right plates to the summing nodes) 10..290 ns, P2D 12..296 ns; P1 320..800 ns,
* P1D 322..806 ns; settling is read at 740 ns, 420 ns after P1 rises.
VQ2  q2 0   pulse(0 {vdd} 10n 1n 1n 279n 10u)
VQ2B q2b 0  pulse({vdd} 0 10n 1n 1n 279n 10u)
VQ2D q2d 0  pulse(0 {vdd} 12n 1n 1n 283n 10u)
VQ2DB q2db 0 pulse({vdd} 0 12n 1n 1n 283n 10u)
VQ1  q1 0   pulse(0 {vdd} 320n 1n 1n 479n 10u)
VQ1B q1b 0  pulse({vdd} 0 320n 1n 1n 479n 10u)
VQ1D q1d 0  pulse(0 {vdd} 322n 1n 1n 483n 10u)
VQ1DB q1db 0 pulse({vdd} 0 322n 1n 1n 483n 10u)
VLO lo 0 0
* Virtual grounds: the OTA's summing nodes at VCMI, outputs at VCM (bench stand-ins, 1 ohm).
VXV xv 0 {vcmi}
RXV1 xv xg 1
* Case 1: INP 0.8 V after VREFN (y = 0 in P2), INN 0.4 V after VREFP.
VI1P i1p_s 0 0.8
RI1P i1p_s i1p 1k
VI1N i1n_s 0 0.4
RI1N i1n_s i1n 1k
XS1 i1p i1n vcm vcmi vrefp vrefn xg xg vcm vcm q1 q1b q1d q1db q2 q2b q2d q2db lo vdd q2d q2db lo lo vdd 0 int1
* Case 2: INP 0.4 V after VREFP (y = 1 in P2), INN 0.8 V after VREFN.
VI2P i2p_s 0 0.4
RI2P i2p_s i2p 1k
VI2N i2n_s 0 0.8
RI2N i2n_s i2n 1k
XS2 i2p i2n vcm vcmi vrefp vrefn xg xg vcm vcm q1 q1b q1d q1db q2 q2b q2d q2db q2d q2db lo vdd lo lo vdd 0 int1
* Case 3: INP = INN = 0.65 V (the input gates' highest Ron at slow_cold) after VREFP / VREFN.
VI3 i3_s 0 0.65
RI3P i3_s i3p 1k
RI3N i3_s i3n 1k
XS3 i3p i3n vcm vcmi vrefp vrefn xg xg vcm vcm q1 q1b q1d q1db q2 q2b q2d q2db q2d q2db lo vdd lo lo vdd 0 int1

.save i(VA1) i(VA2) i(VA3) i(VA4) i(VA5) i(VA6) i(VA7) i(VA8) i(VA9) i(VA10) i(VA11)
.save v(xs1.lp) v(xs1.rp) v(xs1.ln) v(xs1.rn) v(xs2.lp) v(xs2.rp) v(xs2.ln) v(xs2.rn)
+ v(xs3.lp) v(xs3.rp) v(xs3.ln) v(xs3.rn) v(vcmi)
.control
* Part 1
dc VSW 0.2 0.9 0.005
let r1 = -1m/i(VA1)/1k
let r2 = -1m/i(VA2)/1k
let r3 = -1m/i(VA3)/1k
let r4 = -1m/i(VA4)/1k
let r5 = -1m/i(VA5)/1k
let r6 = -1m/i(VA6)/1k
let r7 = -1m/i(VA7)/1k
let r8 = -1m/i(VA8)/1k
let r9 = -1m/i(VA9)/1k
let r10 = -1m/i(VA10)/1k
let r11 = -1m/i(VA11)/1k
meas dc ron_in_kohm max r1 from=0.4 to=0.8
meas dc ron_tg05_kohm max r2 from=0.4 to=0.8
meas dc ron_rst_kohm max r3 from=0.4 to=0.8
meas dc ron_refp_kohm find r4 at=0.8
meas dc ron_refp2_kohm find r5 at=0.8
meas dc ron_refn_kohm find r6 at=0.4
meas dc ron_refn2_kohm find r7 at=0.4
meas dc ron_cmi_kohm max r8 from=0.25 to=0.35
meas dc ron_cmi_min_kohm max r9 from=0.25 to=0.35
meas dc ron_trimsel_kohm max r10 from=0.55 to=0.66
meas dc ron_trimhold_kohm max r11 from=0.55 to=0.61
echo "ron_in_kohm = $&ron_in_kohm"
echo "ron_tg05_kohm = $&ron_tg05_kohm"
echo "ron_rst_kohm = $&ron_rst_kohm"
echo "ron_refp_kohm = $&ron_refp_kohm"
echo "ron_refp2_kohm = $&ron_refp2_kohm"
echo "ron_refn_kohm = $&ron_refn_kohm"
echo "ron_refn2_kohm = $&ron_refn2_kohm"
echo "ron_cmi_kohm = $&ron_cmi_kohm"
echo "ron_cmi_min_kohm = $&ron_cmi_min_kohm"
echo "ron_trimsel_kohm = $&ron_trimsel_kohm"
echo "ron_trimhold_kohm = $&ron_trimhold_kohm"
* Part 2
tran 0.5n 760n
let d1p = v(xs1.lp) - v(xs1.rp)
meas tran c1p find d1p at=740n
let d1n = v(xs1.ln) - v(xs1.rn)
meas tran c1n find d1n at=740n
let d2p = v(xs2.lp) - v(xs2.rp)
meas tran c2p find d2p at=740n
let d2n = v(xs2.ln) - v(xs2.rn)
meas tran c2n find d2n at=740n
let d3p = v(xs3.lp) - v(xs3.rp)
meas tran c3p find d3p at=740n
let d3n = v(xs3.ln) - v(xs3.rn)
meas tran c3n find d3n at=740n
meas tran vci find v(vcmi) at=740n
* The step really taken: the smallest change of Vcs1 between the end of P2 and the reading.
meas tran s1p find d1p at=280n
meas tran s1n find d1n at=280n
meas tran s2p find d2p at=280n
meas tran s2n find d2n at=280n
let settle_step_min_v = abs(c1p - s1p)
if abs(c1n - s1n) < settle_step_min_v
  let settle_step_min_v = abs(c1n - s1n)
end
if abs(c2p - s2p) < settle_step_min_v
  let settle_step_min_v = abs(c2p - s2p)
end
if abs(c2n - s2n) < settle_step_min_v
  let settle_step_min_v = abs(c2n - s2n)
end
let e1p = abs(c1p - (0.8 - vci))/0.4
let e1n = abs(c1n - (0.4 - vci))/0.4
let e2p = abs(c2p - (0.4 - vci))/0.4
let e2n = abs(c2n - (0.8 - vci))/0.4
let e3p = abs(c3p - (0.65 - vci))/0.15
let e3n = abs(c3n - (0.65 - vci))/0.25
let emax = e1p
if e1n > emax
  let emax = e1n
end
if e2p > emax
  let emax = e2p
end
if e2n > emax
  let emax = e2n
end
if e3p > emax
  let emax = e3p
end
if e3n > emax
  let emax = e3n
end
let settle_err_ppm = 1e6*emax
echo "settle_err_ppm = $&settle_err_ppm"
echo "settle_step_min_v = $&settle_step_min_v"
.endc
.end
