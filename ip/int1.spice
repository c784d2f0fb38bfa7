* ----------------------------------------------------------------------------------------------
* int1.spice - first integrator: capacitors, input and DAC switches
* ----------------------------------------------------------------------------------------------
* ---- Sizing ----
* Cs1 = 2u, Cint1 = 8u a side (u = cap_cmim 8.1u x 8.1u, 99.7 fF): a1 = b1 = 1/4.
* cap_cmim MINUS (bottom plate, the larger substrate parasitic) on the driven side.
* Mid-rail switches 1u/0.5u + 1u/0.5u (design review R6): thresholds 0.42 + 0.55 V with body
* at slow_cold, against 0.59 + 0.64 V at L = 0.13u above VDD = 1.08 V. Worst 27 kOhm at
* slow_cold, 19 kOhm at ss 1.08 V 125 C (bench/switches.sp); Cs1 settles to 1e-4 in 420 ns
* below about 245 kOhm.
.subckt int1 INP INN VCM VCMI VREFP VREFN X1P X1N O1P O1N P1 P1B P1D P1DB P2 P2B P2D P2DB
+ P2DY P2DYB P2DN P2DNB RST CAL VDD VSS

* ---- Static logic: RSTB, CALB (minimum devices, PMOS twice the NMOS width for equal edges) ----
XMRSP RSTB RST VDD VDD sg13_lv_pmos w=0.6u l=0.13u   ; RST inverter
XMRSN RSTB RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMCLP CALB CAL VDD VDD sg13_lv_pmos w=0.6u l=0.13u   ; CAL inverter
XMCLN CALB CAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* ---- X1P side: Cs1 left plate LP, right plate RP ----
* CAL multiplexer (static): SELP = INP when CAL = 0, VCM when CAL = 1. Mid-rail (0.4..0.8 V),
* L = 0.5u TGs, 1u/1u: 27 kOhm worst (slow_cold), 19 kOhm (ss_hot). Static: no injection.
XMIPN SELP CALB INP VSS sg13_lv_nmos w=1u l=0.5u
XMIPP SELP CAL  INP VDD sg13_lv_pmos w=1u l=0.5u
XMCPN SELP CAL  VCM VSS sg13_lv_nmos w=1u l=0.5u
XMCPP SELP CALB VCM VDD sg13_lv_pmos w=1u l=0.5u
* Sampling gate SELP -> LP on P1D: the same TG, 27 kOhm worst; the whole path 27k + 27k + 11k
* (right plate) + 1k (source) gives tau = 13 ns on Cs1, 1e-4 in 125 ns.
XMSPN LP P1D  SELP VSS sg13_lv_nmos w=1u l=0.5u
XMSPP LP P1DB SELP VDD sg13_lv_pmos w=1u l=0.5u
* DAC: VREFP (0.8 V) on P2DY through a PMOS: VSG = VDD, 6.2 kOhm at 1u/0.13u slow_cold
* (5.6 kOhm ss_hot); minimum length is fine at 0.8 V.
XMDPP LP P2DYB VREFP VDD sg13_lv_pmos w=1u l=0.13u
* DAC: VREFN (0.4 V) on P2DN through an NMOS: L = 0.5u has the lower threshold (0.42 V with body
* at slow_cold against 0.59 V), 4.7 kOhm at 1u/0.5u slow_cold, 7.1 kOhm ss_hot.
XMDPN LP P2DN VREFN VSS sg13_lv_nmos w=1u l=0.5u
* Right plate to VCMI (0.30 V) on P1 and to X1P (at VCMI) on P2: NMOS with VGS = VDD - 0.3 V,
* 0.5u/0.13u: 11 kOhm worst (0.35 V, slow_cold); small, as the summing-node switches set the
* injected charge (about 0.4 fC, signal-independent; its common part is a few mV of VCMI shift).
XMS1P RP P1 VCMI VSS sg13_lv_nmos w=0.5u l=0.13u
XMS2P RP P2 X1P  VSS sg13_lv_nmos w=0.5u l=0.13u
* Cs1 = 2u, Cint1 = 8u (top plates on the summing-node side).
XCSP1 RP LP cap_cmim w=8.1u l=8.1u
XCSP2 RP LP cap_cmim w=8.1u l=8.1u
XCIP1 X1P O1N cap_cmim w=8.1u l=8.1u
XCIP2 X1P O1N cap_cmim w=8.1u l=8.1u
XCIP3 X1P O1N cap_cmim w=8.1u l=8.1u
XCIP4 X1P O1N cap_cmim w=8.1u l=8.1u
XCIP5 X1P O1N cap_cmim w=8.1u l=8.1u
XCIP6 X1P O1N cap_cmim w=8.1u l=8.1u
XCIP7 X1P O1N cap_cmim w=8.1u l=8.1u
XCIP8 X1P O1N cap_cmim w=8.1u l=8.1u
* RST: X1P to VCMI, 0.3u/0.13u NMOS (20 kOhm worst at slow_cold; charges only the OTA input in
* two cycles); minimum size to keep its leakage and injection small.
XMRXP X1P RST VCMI VSS sg13_lv_nmos w=0.3u l=0.13u

* ---- X1N side: mirrored (INN; VREFN on P2DY, VREFP on P2DN) ----
XMINN SELN CALB INN VSS sg13_lv_nmos w=1u l=0.5u     ; as XMIPN
XMINP SELN CAL  INN VDD sg13_lv_pmos w=1u l=0.5u     ; as XMIPP
XMCNN SELN CAL  VCM VSS sg13_lv_nmos w=1u l=0.5u     ; as XMCPN
XMCNP SELN CALB VCM VDD sg13_lv_pmos w=1u l=0.5u     ; as XMCPP
XMSNN LN P1D  SELN VSS sg13_lv_nmos w=1u l=0.5u      ; as XMSPN
XMSNP LN P1DB SELN VDD sg13_lv_pmos w=1u l=0.5u      ; as XMSPP
XMDNP LN P2DNB VREFP VDD sg13_lv_pmos w=1u l=0.13u    ; as XMDPP, VREFP when y = 0
XMDNN LN P2DY VREFN VSS sg13_lv_nmos w=1u l=0.5u      ; as XMDPN, VREFN when y = 1
XMS1N RN P1 VCMI VSS sg13_lv_nmos w=0.5u l=0.13u      ; as XMS1P
XMS2N RN P2 X1N  VSS sg13_lv_nmos w=0.5u l=0.13u      ; as XMS2P
XCSN1 RN LN cap_cmim w=8.1u l=8.1u
XCSN2 RN LN cap_cmim w=8.1u l=8.1u
XCIN1 X1N O1P cap_cmim w=8.1u l=8.1u
XCIN2 X1N O1P cap_cmim w=8.1u l=8.1u
XCIN3 X1N O1P cap_cmim w=8.1u l=8.1u
XCIN4 X1N O1P cap_cmim w=8.1u l=8.1u
XCIN5 X1N O1P cap_cmim w=8.1u l=8.1u
XCIN6 X1N O1P cap_cmim w=8.1u l=8.1u
XCIN7 X1N O1P cap_cmim w=8.1u l=8.1u
XCIN8 X1N O1P cap_cmim w=8.1u l=8.1u
XMRXN X1N RST VCMI VSS sg13_lv_nmos w=0.3u l=0.13u    ; as XMRXP

* ---- RST output short O1P <-> O1N: mid-rail (0.6 V +- swing), L = 0.5u TG, 2u/2u: 13.5 kOhm
* worst at slow_cold, well below the OTA's output resistance, so u1 falls to a few mV. ----
XMROP O1P RST  O1N VSS sg13_lv_nmos w=2u l=0.5u
XMROQ O1P RSTB O1N VDD sg13_lv_pmos w=2u l=0.5u
.ends int1
