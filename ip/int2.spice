* ----------------------------------------------------------------------------------------------
* int2.spice - second integrator: capacitors, sampling and DAC switches
* ----------------------------------------------------------------------------------------------
* ---- Sizing ----
* Cs2 = 2u, Cdac2 = 1u, Cint2 = 4u a side (u = cap_cmim 8.1u x 8.1u): c1 = 1/2, a2 = 1/4.
* Cs2 and Cdac2 share their right-plate node and switches; every plate that meets X2P is
* precharged to VCMI (design review R8).
* cap_cmim PLUS (top plate) on the summing-node side, MINUS on the driven side.
* Mid-rail switches: L = 0.5u transmission gates (design review R6), 27 kOhm worst at
* slow_cold (bench/switches.sp): Cs2 settles with tau = 7 ns, far inside 420 ns.
.subckt int2 O1P O1N VCM VCMI VREFP VREFN X2P X2N O2P O2N P1 P1B P1D P1DB P2 P2B P2D P2DB
+ P1DY P1DYB P1DN P1DNB RST VDD VSS

* RST inverter: minimum logic devices (PMOS twice the NMOS width); drives one TG's PMOS gate.
XMRSP RSTB RST VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMRSN RSTB RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* ---- X2P side: Cs2 left plate SLP, Cdac2 left plate DLP, shared right plate RP ----
* Cs2 samples O1P on P2D: mid-rail L = 0.5u TG 1u/1u, 27 kOhm worst (slow_cold), 19k (ss_hot).
XMSPN SLP P2D  O1P VSS sg13_lv_nmos w=1u l=0.5u
XMSPP SLP P2DB O1P VDD sg13_lv_pmos w=1u l=0.5u
* Cs2 left plate to VCM on P1D: same TG, 26 kOhm at 0.6 V slow_cold.
XMVPN SLP P1D  VCM VSS sg13_lv_nmos w=1u l=0.5u
XMVPP SLP P1DB VCM VDD sg13_lv_pmos w=1u l=0.5u
* Cdac2 left plate to VREFN (0.4 V) on P1DY: NMOS, L = 0.5u for the lower threshold,
* 0.5u/0.5u: 10 kOhm worst at slow_cold (Cdac2 is 0.1 pF: tau 1 ns).
XMDPN DLP P1DY VREFN VSS sg13_lv_nmos w=0.5u l=0.5u
* Cdac2 left plate to VREFP (0.8 V) on P1DN: PMOS 0.5u/0.13u, 12.8 kOhm worst at slow_cold.
XMDPP DLP P1DNB VREFP VDD sg13_lv_pmos w=0.5u l=0.13u
* Cdac2 left plate to VCM on P2D: mid-rail TG 0.5u/0.5u, 55 kOhm worst (tau 5.5 ns on 0.1 pF).
XMCPN DLP P2D  VCM VSS sg13_lv_nmos w=0.5u l=0.5u
XMCPP DLP P2DB VCM VDD sg13_lv_pmos w=0.5u l=0.5u
* Right plates (Cs2 + Cdac2 = 0.3 pF) to VCMI on P2 and to X2P on P1: NMOS at 0.3 V,
* 0.5u/0.13u: 11 kOhm worst at slow_cold; small for small, signal-independent injection.
XMS1P RP P2 VCMI VSS sg13_lv_nmos w=0.5u l=0.13u
XMS2P RP P1 X2P  VSS sg13_lv_nmos w=0.5u l=0.13u
* Cs2 = 2u, Cdac2 = 1u, Cint2 = 4u.
XCSP1 RP SLP cap_cmim w=8.1u l=8.1u
XCSP2 RP SLP cap_cmim w=8.1u l=8.1u
XCDP1 RP DLP cap_cmim w=8.1u l=8.1u
XCIP1 X2P O2N cap_cmim w=8.1u l=8.1u
XCIP2 X2P O2N cap_cmim w=8.1u l=8.1u
XCIP3 X2P O2N cap_cmim w=8.1u l=8.1u
XCIP4 X2P O2N cap_cmim w=8.1u l=8.1u
* RST: X2P to VCMI, minimum NMOS 0.3u/0.13u (20 kOhm worst at slow_cold).
XMRXP X2P RST VCMI VSS sg13_lv_nmos w=0.3u l=0.13u

* ---- X2N side: mirrored (O1N; VREFP on P1DY, VREFN on P1DN) ----
XMSNN SLN P2D  O1N VSS sg13_lv_nmos w=1u l=0.5u         ; as XMSPN
XMSNP SLN P2DB O1N VDD sg13_lv_pmos w=1u l=0.5u         ; as XMSPP
XMVNN SLN P1D  VCM VSS sg13_lv_nmos w=1u l=0.5u         ; as XMVPN
XMVNP SLN P1DB VCM VDD sg13_lv_pmos w=1u l=0.5u         ; as XMVPP
XMDNP DLN P1DYB VREFP VDD sg13_lv_pmos w=0.5u l=0.13u   ; as XMDPP, VREFP when y = 1
XMDNN DLN P1DN VREFN VSS sg13_lv_nmos w=0.5u l=0.5u     ; as XMDPN, VREFN when y = 0
XMCNN DLN P2D  VCM VSS sg13_lv_nmos w=0.5u l=0.5u       ; as XMCPN
XMCNP DLN P2DB VCM VDD sg13_lv_pmos w=0.5u l=0.5u       ; as XMCPP
XMS1N RN P2 VCMI VSS sg13_lv_nmos w=0.5u l=0.13u        ; as XMS1P
XMS2N RN P1 X2N  VSS sg13_lv_nmos w=0.5u l=0.13u        ; as XMS2P
XCSN1 RN SLN cap_cmim w=8.1u l=8.1u
XCSN2 RN SLN cap_cmim w=8.1u l=8.1u
XCDN1 RN DLN cap_cmim w=8.1u l=8.1u
XCIN1 X2N O2P cap_cmim w=8.1u l=8.1u
XCIN2 X2N O2P cap_cmim w=8.1u l=8.1u
XCIN3 X2N O2P cap_cmim w=8.1u l=8.1u
XCIN4 X2N O2P cap_cmim w=8.1u l=8.1u
XMRXN X2N RST VCMI VSS sg13_lv_nmos w=0.3u l=0.13u      ; as XMRXP

* ---- RST output short O2P <-> O2N: mid-rail L = 0.5u TG 2u/2u, 13.5 kOhm worst at slow_cold ----
XMROP O2P RST  O2N VSS sg13_lv_nmos w=2u l=0.5u
XMROQ O2P RSTB O2N VDD sg13_lv_pmos w=2u l=0.5u
.ends int2
