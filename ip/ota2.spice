* ----------------------------------------------------------------------------------------------
* ota2.spice - second-integrator OTA: ota1's topology at half its currents
* ----------------------------------------------------------------------------------------------
* ---- Budget (architecture, ota2 row) ----
* <= 6 uA; gain >= 45 dB over +-0.5 V differential; PM >= 65 deg in the P1 network
* (beta about 0.55; load: the comparator and 15 fF of wire).
* Currents: tail 2 uA, second stage 2 x 1.5 uA, Rz replica 0.5 uA: 5.5 uA.
* Common modes: input VCMI = 0.30 V (PMOS pair), output VCM = 0.6 V.
* CMFB: refresh in P1 while ota2 integrates, transfer in P2.
.include cmfb.spice

.subckt ota2 INP INN OUTP OUTN VCM VBP P1 P1B P2 P2B VDD VSS
XCORE INP INN OUTP OUTN CTRL VBP VDD VSS ota2_core
XCMFB OUTP OUTN CTRL VCM VBP P1 P1B P2 P2B VDD VSS cmfb
.ends ota2

.subckt ota2_core INP INN OUTP OUTN CTRL VBP VDD VSS
* Tail: 2 uA = 2 bias units (w = n x 2u, l = 2u). Slew 2 uA / 0.5 pF = 4 V/us.
XMT TS VBP VDD VDD sg13_lv_pmos w=4u l=2u ng=2
* Input pair: l = 1u, 1 uA in 5 um: 0.2 uA/um, gm/ID = 20 /V (pmos_tt, l=1) -> gm1 = 20 uS;
* GBW = gm1/(2 pi Cc) = 6.4 MHz. Bulk on the source (headroom at slow_cold, as ota1).
* dVth = 2.2 mV um / sqrt(5 um2) = 1.0 mV sigma (ota2's offset is divided by ota1's gain).
XM1A DA INP TS TS sg13_lv_pmos w=5u l=1u
XM1B DB INN TS TS sg13_lv_pmos w=5u l=1u
* Load quad: as ota1's at half the width, l = 8u, W_x/W_d = 0.8 (gm_x/gm_d = 0.8, R10);
* 1.1 uA/um, moderate-to-strong inversion (gm/ID about 9 /V), first-stage gain about 17.
* dVth = 3.9 mV um / sqrt(4 um2) = 2 mV (diode), 2.2 mV (cross).
XMDA DA DA VSS VSS sg13_lv_nmos w=0.5u l=8u
XMDB DB DB VSS VSS sg13_lv_nmos w=0.5u l=8u
XMXA DA DB VSS VSS sg13_lv_nmos w=0.4u l=8u
XMXB DB DA VSS VSS sg13_lv_nmos w=0.4u l=8u
* Second stage: NMOS common source, l = 8u as the quad: 1.5 uA by ratio (W 1.2u against
* 0.9u, less the DIBL gain of its higher VDS). gm/gds about 60 at l = 8u.
XM2A OUTP DA VSS VSS sg13_lv_nmos w=1.2u l=8u
XM2B OUTN DB VSS VSS sg13_lv_nmos w=1.2u l=8u
* PMOS loads: 1.5 uA = 1.5 bias units when CTRL = VBP; the CMFB drives their gates (R4).
XM3A OUTP CTRL VDD VDD sg13_lv_pmos w=3u l=2u
XM3B OUTN CTRL VDD VDD sg13_lv_pmos w=3u l=2u
* Miller compensation: Cc = 0.5 pF (18.2u x 18.2u) in series with the triode NMOS MZ.
XCCA CA OUTP cap_cmim w=18.2u l=18.2u
XCCB CB OUTN cap_cmim w=18.2u l=18.2u
* MZ: half of ota1's W/L (w 0.5u, l 3u): twice ota1's Rz for half its gm2 (Rz gm2 about 2,
* the LHP zero near the second pole; l chosen by the PM sweep of ota2_loop).
XMZA DA RZG CA VSS sg13_lv_nmos w=0.5u l=3u
XMZB DB RZG CB VSS sg13_lv_nmos w=0.5u l=3u
* Rz replica (R9): 0.5 uA (w=1u, half a unit) through MR2 (diode, l = 1u) on MR1 (diode, a copy
* of M2 at M2's density, so that RZS sits at V(DA)); as ota1's at half the current and width.
XMPR RZG VBP VDD VDD sg13_lv_pmos w=1u l=2u
XMR2 RZG RZG RZS VSS sg13_lv_nmos w=0.5u l=1u
XMR1 RZS RZS VSS VSS sg13_lv_nmos w=0.4u l=8u
.ends ota2_core
