* MINDAL ota1: first-integrator OTA, two-stage Miller, fully differential, with its SC CMFB.
*
* Budget (architecture, tt 1.2 V): <= 12 uA; gain >= 56 dB over +-0.3 V differential output;
* GBW >= 5 MHz in the P2 network (beta about 0.73); slew >= 2 V/us; PM >= 65 deg.
* Currents: tail 4 uA, second stage 2 x 3 uA, Rz replica 1 uA: 11 uA from VDD.
* Input common mode VCMI = 0.30 V (PMOS pair), output common mode VCM = 0.6 V.
* Polarity: OUTP rises when INP > INN (INP -> M1A -> DA -> M2A -> OUTP).
*
* ota1 = ota1_core + cmfb. The core is its own subckt only so that the loop bench can break
* the common-mode loop at CTRL (between the CMFB and the load gates) with the same devices.
* CMFB phases: refresh (Cs_cm to VCM/VBP) in P2, while ota1 integrates; transfer in P1.
.include cmfb.spice

.subckt ota1 INP INN OUTP OUTN VCM VBP P1 P1B P2 P2B VDD VSS
XCORE INP INN OUTP OUTN CTRL VBP VDD VSS ota1_core
XCMFB OUTP OUTN CTRL VCM VBP P2 P2B P1 P1B VDD VSS cmfb
.ends ota1

.subckt ota1_core INP INN OUTP OUTN CTRL VBP VDD VSS
* Tail: 4 uA = 4 x the bias unit (w = n x 2u, l = 2u). Slew 4 uA / 1 pF = 4 V/us (>= 2).
XMT TS VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=4
* Input pair: l = 1u (>= 0.5u: the 2 nm length spread stays small), 2 uA in 10 um:
* 0.2 uA/um, gm/ID = 20 /V (pmos_tt, l=1) -> gm1 = 40 uS; GBW = gm1/(2 pi Cc) = 6.4 MHz.
* Bulk on the source: no body effect, so VSG = 0.39 V tt / 0.47 V slow_cold and the tail keeps
* 0.3 V at 1.08 V. dVth = 2.2 mV um / sqrt(10) = 0.7 mV sigma.
XM1A DA INP TS TS sg13_lv_pmos w=10u l=1u
XM1B DB INN TS TS sg13_lv_pmos w=10u l=1u
* Load quad: diodes MD in parallel with cross-coupled MX, same l = 8u, W_x/W_d = 0.8, so
* gm_x/gm_d = 0.8 (R10) and the net load is (1 - 0.8) gm_d + gds: first-stage gain about 17.
* 1.1 uA/um at l = 8u: gm/ID below 11 /V (nmos_tt at this density: 14.6 at l=2u, 11.4 at
* l=4u), a small gm_d; l = 8u for gain (l = 4u gave 53 dB in all, notes/ota-gain-l4.md).
* dVth = 3.9 mV um / sqrt(8 um2) = 1.4 mV (diode), 1.5 mV (cross): sigma of the product
* gm_xA gm_xB/(gm_dA gm_dB) about 2 %, against a latch margin of 45 % (ota1_loop, tt).
XMDA DA DA VSS VSS sg13_lv_nmos w=1u l=8u
XMDB DB DB VSS VSS sg13_lv_nmos w=1u l=8u
XMXA DA DB VSS VSS sg13_lv_nmos w=0.8u l=8u
XMXB DB DA VSS VSS sg13_lv_nmos w=0.8u l=8u
* Second stage: NMOS common source, gate on DA, l = 8u as the quad (same VGS, ratio holds over
* corners), W = 2.4u against the quad's 1.8u: 3 uA, the W ratio 1.33 plus the DIBL gain of its
* 0.6 V VDS against the diode's 0.37 V (W 2.7u gave 3.5 uA). gm/gds about 60 at l = 8u.
XM2A OUTP DA VSS VSS sg13_lv_nmos w=2.4u l=8u
XM2B OUTN DB VSS VSS sg13_lv_nmos w=2.4u l=8u
* PMOS loads: 3 uA = 3 bias units when CTRL = VBP; the CMFB drives their gates (R4).
* gm/gds 257 (pmos_tt, l=2): their gds is a tenth of M2's.
XM3A OUTP CTRL VDD VDD sg13_lv_pmos w=6u l=2u ng=3
XM3B OUTN CTRL VDD VDD sg13_lv_pmos w=6u l=2u ng=3
* Miller compensation: Cc = 1.0 pF (25.8u x 25.8u) in series with the triode NMOS MZ.
* MZ w=1u l=3u: Rz about 2/gm2, the LHP zero near the second pole; PM 47/63/68/60/50 deg for
* l = 1/2/3/4/5u at tt (ota1_loop), so l = 3u.
XCCA CA OUTP cap_cmim w=25.8u l=25.8u
XCCB CB OUTN cap_cmim w=25.8u l=25.8u
XMZA DA RZG CA VSS sg13_lv_nmos w=1u l=3u
XMZB DB RZG CB VSS sg13_lv_nmos w=1u l=3u
* Rz replica (R9): 1 uA (w=2u unit) through MR2 (diode, a copy of MZ) stacked on MR1 (diode,
* a copy of M2 at M2's density, so its drain sits at V(DA)). MZ then sees MR2's gate-source
* voltage with MR2's source potential: Rz = 1/(gm_R2 x (W/L)_Z/(W/L)_R2 x k), k = 1 in strong
* and n in weak inversion, and gm_R2 tracks gm2 over corners (same device type, same bias).
* MR1 0.8u/8u carries 1 uA at M2's density (1.25 uA/um), so RZS sits at V(DA).
XMPR RZG VBP VDD VDD sg13_lv_pmos w=2u l=2u   ; 1 uA, one bias unit
XMR2 RZG RZG RZS VSS sg13_lv_nmos w=1u l=1u   ; MZ's width, l=1u: VGS about 0.35 V above RZS
XMR1 RZS RZS VSS VSS sg13_lv_nmos w=0.8u l=8u
.ends ota1_core
