* ----------------------------------------------------------------------------------------------
* bias.spice - VBP, the PMOS mirror reference of the OTAs
* ----------------------------------------------------------------------------------------------
* ---- Mirror convention ----
* A PMOS with source at VDD, gate at VBP, l = 2u and w = n x 2u carries n x 1 uA (same L: the
* ratio is W alone); keep its VDS above about 0.2 V (the unit's VDSAT at fast_hot).
* Unit at 1 uA: VSG 0.48 V tt, 0.55 V slow_cold, 0.39 V fast_hot; gm/ID 11.6 /V at tt.
* Current: IBIAS alone (1 uA of a 5 uA budget); forced from outside, so no start-up circuit.
.subckt bias IBIAS VBP VDD VSS
* Diode unit: 2u/2u; 4 um2 of gate keeps the diode-to-mirror VT mismatch at
* 2.2 mV um / 2 um = 1.1 mV sigma, 1.3 % of current at gm/ID 11.6.
XMD IBIAS IBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1
* IBIAS and VBP are two ports of one node: a short rppd strap (0.25 square, about 65 ohm,
* 65 uV at 1 uA) joins the pin to the VBP line that runs to the OTAs.
XRS IBIAS VBP VSS rppd w=2u l=0.5u
* Decoupling VBP to VDD (the mirror gates' own reference): 25u x 25u cap_cmim, about 0.94 pF.
* With 1/gm = 86 kOhm the VBP pole is at 2 MHz; a tail's Cgd kick of 1 fF x 0.1 V moves VBP
* by 0.1 mV and recovers within 0.2 us. Power-up: 1 uA charges it through 0.5 V in 0.5 us.
XCD VBP VDD cap_cmim w=25u l=25u
.ends bias
