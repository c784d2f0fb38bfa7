* ----------------------------------------------------------------------------------------------
* ota1.spice - first-integrator OTA, two-stage Miller, with its CMFB
* ----------------------------------------------------------------------------------------------
* Budget (architecture, ota1 row): <= 12 uA; gain >= 56 dB; GBW >= 5 MHz; PM >= 65 deg.
* Currents: tail 4 uA, second stage 2 x 3 uA, Rz replica 1 uA: 11 uA from VDD.
* Common modes: input VCMI = 0.30 V (PMOS pair), output VCM = 0.6 V.
* Polarity: OUTP rises when INP > INN (INP -> M1A -> DA -> M2A -> OUTP).
.include cmfb.spice

* ---- ota1: core and CMFB ----
* The core is its own subckt so that the loop bench can break the CM loop at CTRL.
* CMFB phases: refresh (Cs_cm to VCM/VBP) in P2, while ota1 integrates; transfer in P1.
.subckt ota1 INP INN OUTP OUTN VCM VBP P1 P1B P2 P2B VDD VSS
XCORE INP INN OUTP OUTN CTRL VBP VDD VSS ota1_core
XCMFB OUTP OUTN CTRL VCM VBP P2 P2B P1 P1B VDD VSS cmfb
.ends ota1

.subckt ota1_core INP INN OUTP OUTN CTRL VBP VDD VSS
* ---- Tail and input pair ----
XMT  TS   VBP  VDD VDD sg13_lv_pmos w=8u   l=2u ng=4  ; 4 bias units: 4 uA, slew 4 V/us into Cc
XM1A DA   INP  TS  TS  sg13_lv_pmos w=10u  l=1u       ; l >= 0.5u (2 nm spread); gm/ID 20: 40 uS
XM1B DB   INN  TS  TS  sg13_lv_pmos w=10u  l=1u       ; bulk on source: tail keeps 0.3 V at 1.08 V
* ---- Load quad: diodes MD, cross-coupled MX ----
* W_x/W_d = 0.8 at one l: gm_x/gm_d = 0.8 (R10), net load (1 - 0.8) gm_d + gds, stage gain 15.
* l = 6u, not 8u: DA's gate area falls to 0.56 x for 0.4 dB of gain (PM 68 -> 79 deg tt,
* 63 -> 75 deg fast_hot); l = 4u lost 3 dB (notes/ota-gain-l4.md), l = 5u 0.7 dB.
XMDA DA   DA   VSS VSS sg13_lv_nmos w=0.75u l=6u      ; 1.1 uA at 1.5 uA/um; dVth 1.8 mV sigma
XMDB DB   DB   VSS VSS sg13_lv_nmos w=0.75u l=6u
XMXA DA   DB   VSS VSS sg13_lv_nmos w=0.6u  l=6u      ; 0.8 x MD; latch margin 45 % tt (>= 8 %)
XMXB DB   DA   VSS VSS sg13_lv_nmos w=0.6u  l=6u
* ---- Second stage ----
XM2A OUTP DA   VSS VSS sg13_lv_nmos w=1.8u  l=6u      ; quad's l: ratio holds over corners; 3 uA
XM2B OUTN DB   VSS VSS sg13_lv_nmos w=1.8u  l=6u      ; W 1.33 x the quad's plus DIBL (0.6 V VDS)
XM3A OUTP CTRL VDD VDD sg13_lv_pmos w=6u   l=2u ng=3  ; 3 bias units at CTRL = VBP (CMFB, R4)
XM3B OUTN CTRL VDD VDD sg13_lv_pmos w=6u   l=2u ng=3  ; gm/gds 257: a third of M2's gds
* ---- Miller compensation ----
* Cc = 1.0 pF in series with the triode MZ, Rz about 2/gm2: the LHP zero near the second pole.
* MZ l swept at quad l = 6u: 2.5/3/3.25/3.5u gave PM 77/80/79/78 deg tt, 74/76/75/73 fast_hot,
* GBW 4.6/5.6/6.1/6.6 MHz fast_hot (ota1_loop): l = 3.25u for GBW headroom.
XCCA CA   OUTP cap_cmim w=25.8u l=25.8u               ; 1.0 pF: GBW = gm1/(2 pi Cc) 6.4 MHz
XCCB CB   OUTN cap_cmim w=25.8u l=25.8u
XMZA DA   RZG  CA  VSS sg13_lv_nmos w=1u    l=3.25u
XMZB DB   RZG  CB  VSS sg13_lv_nmos w=1u    l=3.25u
* ---- Rz replica (R9) ----
* 1 uA through MR2 (diode, MZ's width) on MR1 (diode at M2's density: RZS sits at V(DA)).
* MZ sees MR2's VGS from MR2's source potential, so Rz tracks 1/gm2 over corners.
XMPR RZG  VBP  VDD VDD sg13_lv_pmos w=2u   l=2u       ; 1 uA, one bias unit
XMR2 RZG  RZG  RZS VSS sg13_lv_nmos w=1u    l=1u      ; VGS about 0.35 V above RZS
XMR1 RZS  RZS  VSS VSS sg13_lv_nmos w=0.6u  l=6u      ; 1.7 uA/um, M2 at 1.6: RZS near V(DA)
.ends ota1_core
