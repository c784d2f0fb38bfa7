* ----------------------------------------------------------------------------------------------
* trimdac.spice - signed 5-bit capacitive offset trim on rppd taps
* ----------------------------------------------------------------------------------------------
* ---- Capacitors ----
* Bit k: 2^k units Ct = cap_cmim 1.14u x 1.14u (minimum side), 2.13 fF with edge; 15 Ct =
* 32 fF a summing node (budget 50 fF). Each bit a switched branch like Cs1 (design review R2).
* Step = 2 Ct (VH - VL)/Cs1 = 2 x 2.132 fF x 51.6 mV / 199.4 fF = 1.104 mV at the input.
* Sign (second review, case 1): TRIM4 = 0 puts VH on P1D and VL on P2D on the X1P side.
* ---- Taps ----
* rppd divider of 31 equal units (w = 1u, l = 19u, 4.98 kOhm): 13, VH, 4, VL, 14 units.
* VH - VL = 0.4 V x 4/31 = 51.6 mV; VH = 0.632 V, VL = 0.581 V; 154 kOhm: 2.6 uA typical,
* 2.9 uA at bcs (budget 3 uA); tap impedance 38 kOhm, no decoupling needed.
* ---- Switches (design review R6) ----
* NMOS L = 1u (0.38 V with body at slow_cold), PMOS L = 0.5u (0.55 V). Worst at slow_cold:
* NMOS 0.5u/1u 175 kOhm, PMOS 0.5u/0.5u 138 kOhm; worst path 38k + 3 x 175k into 49 fF:
* tau 25 ns, 1e-3 in 175 ns, inside the 420 ns phase. Static bit switches gated by TRIMk
* itself (no inverters); only the toggles and right-plate switches move in conversion.
.subckt trimdac VREFP VREFN VCMI X1P X1N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 P1 P1B P1D P1DB P2 P2B P2D P2DB
+ VDD VSS

* ---- Tap divider: 31 units of 4.98 kOhm (substrate terminal to VSS) ----
XRD01 VREFP DT1 VSS rppd w=1u l=19u
XRD02 DT1 DT2 VSS rppd w=1u l=19u
XRD03 DT2 DT3 VSS rppd w=1u l=19u
XRD04 DT3 DT4 VSS rppd w=1u l=19u
XRD05 DT4 DT5 VSS rppd w=1u l=19u
XRD06 DT5 DT6 VSS rppd w=1u l=19u
XRD07 DT6 DT7 VSS rppd w=1u l=19u
XRD08 DT7 DT8 VSS rppd w=1u l=19u
XRD09 DT8 DT9 VSS rppd w=1u l=19u
XRD10 DT9 DT10 VSS rppd w=1u l=19u
XRD11 DT10 DT11 VSS rppd w=1u l=19u
XRD12 DT11 DT12 VSS rppd w=1u l=19u
XRD13 DT12 VH VSS rppd w=1u l=19u
XRD14 VH DM1 VSS rppd w=1u l=19u
XRD15 DM1 DM2 VSS rppd w=1u l=19u
XRD16 DM2 DM3 VSS rppd w=1u l=19u
XRD17 DM3 VL VSS rppd w=1u l=19u
XRD18 VL DB1 VSS rppd w=1u l=19u
XRD19 DB1 DB2 VSS rppd w=1u l=19u
XRD20 DB2 DB3 VSS rppd w=1u l=19u
XRD21 DB3 DB4 VSS rppd w=1u l=19u
XRD22 DB4 DB5 VSS rppd w=1u l=19u
XRD23 DB5 DB6 VSS rppd w=1u l=19u
XRD24 DB6 DB7 VSS rppd w=1u l=19u
XRD25 DB7 DB8 VSS rppd w=1u l=19u
XRD26 DB8 DB9 VSS rppd w=1u l=19u
XRD27 DB9 DB10 VSS rppd w=1u l=19u
XRD28 DB10 DB11 VSS rppd w=1u l=19u
XRD29 DB11 DB12 VSS rppd w=1u l=19u
XRD30 DB12 DB13 VSS rppd w=1u l=19u
XRD31 DB13 VREFN VSS rppd w=1u l=19u

* ---- TRIM4: inverter (minimum logic devices, PMOS twice the NMOS width) and the static tap swap
* (NMOS 0.5u/1u, 175 kOhm worst at VH, slow_cold) ----
XMT4P T4B TRIM4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMT4N T4B TRIM4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMAH TA T4B   VH VSS sg13_lv_nmos w=0.5u l=1u
XMAL TA TRIM4 VL VSS sg13_lv_nmos w=0.5u l=1u
XMBL TB T4B   VL VSS sg13_lv_nmos w=0.5u l=1u
XMBH TB TRIM4 VH VSS sg13_lv_nmos w=0.5u l=1u

* ---- Toggles: SWP = TA on P1D, TB on P1DB; SWN = TA on P2D, TB on P2DB (NMOS 0.5u/1u, 175 kOhm
* worst; the short overlap at the edges joins VH to VL through 350 kOhm for about a nanosecond) ----
XMPA SWP P1D  TA VSS sg13_lv_nmos w=0.5u l=1u
XMPB SWP P1DB TB VSS sg13_lv_nmos w=0.5u l=1u
XMNA SWN P2D  TA VSS sg13_lv_nmos w=0.5u l=1u
XMNB SWN P2DB TB VSS sg13_lv_nmos w=0.5u l=1u

* ---- Right plates RP (X1P side), RN (X1N side): VCMI on P1, summing node on P2. NMOS at 0.3 V,
* 0.3u/0.13u: 20 kOhm worst at slow_cold on 32 fF (tau 0.7 ns); minimum size for the least
* (signal-independent) injection into X1P/X1N. ----
XMR1P RP P1 VCMI VSS sg13_lv_nmos w=0.3u l=0.13u
XMR2P RP P2 X1P  VSS sg13_lv_nmos w=0.3u l=0.13u
XMR1N RN P1 VCMI VSS sg13_lv_nmos w=0.3u l=0.13u
XMR2N RN P2 X1N  VSS sg13_lv_nmos w=0.3u l=0.13u

* ---- Bit 0: 1 Ct per side; left plates B0P, B0N to SW when TRIM0 (NMOS 0.5u/1u), else to VL (PMOS 0.5u/0.5u) ----
XMS0P B0P TRIM0 SWP VSS sg13_lv_nmos w=0.5u l=1u
XMH0P B0P TRIM0 VL  VDD sg13_lv_pmos w=0.5u l=0.5u
XC0P01 RP B0P cap_cmim w=1.14u l=1.14u
XMS0N B0N TRIM0 SWN VSS sg13_lv_nmos w=0.5u l=1u
XMH0N B0N TRIM0 VL  VDD sg13_lv_pmos w=0.5u l=0.5u
XC0N01 RN B0N cap_cmim w=1.14u l=1.14u

* ---- Bit 1: 2 Ct per side; left plates B1P, B1N to SW when TRIM1 (NMOS 0.5u/1u), else to VL (PMOS 0.5u/0.5u) ----
XMS1P B1P TRIM1 SWP VSS sg13_lv_nmos w=0.5u l=1u
XMH1P B1P TRIM1 VL  VDD sg13_lv_pmos w=0.5u l=0.5u
XC1P01 RP B1P cap_cmim w=1.14u l=1.14u
XC1P02 RP B1P cap_cmim w=1.14u l=1.14u
XMS1N B1N TRIM1 SWN VSS sg13_lv_nmos w=0.5u l=1u
XMH1N B1N TRIM1 VL  VDD sg13_lv_pmos w=0.5u l=0.5u
XC1N01 RN B1N cap_cmim w=1.14u l=1.14u
XC1N02 RN B1N cap_cmim w=1.14u l=1.14u

* ---- Bit 2: 4 Ct per side; left plates B2P, B2N to SW when TRIM2 (NMOS 0.5u/1u), else to VL (PMOS 0.5u/0.5u) ----
XMS2P B2P TRIM2 SWP VSS sg13_lv_nmos w=0.5u l=1u
XMH2P B2P TRIM2 VL  VDD sg13_lv_pmos w=0.5u l=0.5u
XC2P01 RP B2P cap_cmim w=1.14u l=1.14u
XC2P02 RP B2P cap_cmim w=1.14u l=1.14u
XC2P03 RP B2P cap_cmim w=1.14u l=1.14u
XC2P04 RP B2P cap_cmim w=1.14u l=1.14u
XMS2N B2N TRIM2 SWN VSS sg13_lv_nmos w=0.5u l=1u
XMH2N B2N TRIM2 VL  VDD sg13_lv_pmos w=0.5u l=0.5u
XC2N01 RN B2N cap_cmim w=1.14u l=1.14u
XC2N02 RN B2N cap_cmim w=1.14u l=1.14u
XC2N03 RN B2N cap_cmim w=1.14u l=1.14u
XC2N04 RN B2N cap_cmim w=1.14u l=1.14u

* ---- Bit 3: 8 Ct per side; left plates B3P, B3N to SW when TRIM3 (NMOS 0.5u/1u), else to VL (PMOS 0.5u/0.5u) ----
XMS3P B3P TRIM3 SWP VSS sg13_lv_nmos w=0.5u l=1u
XMH3P B3P TRIM3 VL  VDD sg13_lv_pmos w=0.5u l=0.5u
XC3P01 RP B3P cap_cmim w=1.14u l=1.14u
XC3P02 RP B3P cap_cmim w=1.14u l=1.14u
XC3P03 RP B3P cap_cmim w=1.14u l=1.14u
XC3P04 RP B3P cap_cmim w=1.14u l=1.14u
XC3P05 RP B3P cap_cmim w=1.14u l=1.14u
XC3P06 RP B3P cap_cmim w=1.14u l=1.14u
XC3P07 RP B3P cap_cmim w=1.14u l=1.14u
XC3P08 RP B3P cap_cmim w=1.14u l=1.14u
XMS3N B3N TRIM3 SWN VSS sg13_lv_nmos w=0.5u l=1u
XMH3N B3N TRIM3 VL  VDD sg13_lv_pmos w=0.5u l=0.5u
XC3N01 RN B3N cap_cmim w=1.14u l=1.14u
XC3N02 RN B3N cap_cmim w=1.14u l=1.14u
XC3N03 RN B3N cap_cmim w=1.14u l=1.14u
XC3N04 RN B3N cap_cmim w=1.14u l=1.14u
XC3N05 RN B3N cap_cmim w=1.14u l=1.14u
XC3N06 RN B3N cap_cmim w=1.14u l=1.14u
XC3N07 RN B3N cap_cmim w=1.14u l=1.14u
XC3N08 RN B3N cap_cmim w=1.14u l=1.14u

* Wire loads of the divider: each joint between two unit resistors has about 20 um of Metal1
* and the resistors' heads, an estimated 2 fF (at 0.1 fF/um). Without them the joints had only
* the resistor model's own charge, and a transient stopped there (notes/trimdac-divider-joints.md).
XWDT1 DT1 VSS cparasitic c=2f
XWDT2 DT2 VSS cparasitic c=2f
XWDT3 DT3 VSS cparasitic c=2f
XWDT4 DT4 VSS cparasitic c=2f
XWDT5 DT5 VSS cparasitic c=2f
XWDT6 DT6 VSS cparasitic c=2f
XWDT7 DT7 VSS cparasitic c=2f
XWDT8 DT8 VSS cparasitic c=2f
XWDT9 DT9 VSS cparasitic c=2f
XWDT10 DT10 VSS cparasitic c=2f
XWDT11 DT11 VSS cparasitic c=2f
XWDT12 DT12 VSS cparasitic c=2f
XWVH VH VSS cparasitic c=2f
XWDM1 DM1 VSS cparasitic c=2f
XWDM2 DM2 VSS cparasitic c=2f
XWDM3 DM3 VSS cparasitic c=2f
XWVL VL VSS cparasitic c=2f
XWDB1 DB1 VSS cparasitic c=2f
XWDB2 DB2 VSS cparasitic c=2f
XWDB3 DB3 VSS cparasitic c=2f
XWDB4 DB4 VSS cparasitic c=2f
XWDB5 DB5 VSS cparasitic c=2f
XWDB6 DB6 VSS cparasitic c=2f
XWDB7 DB7 VSS cparasitic c=2f
XWDB8 DB8 VSS cparasitic c=2f
XWDB9 DB9 VSS cparasitic c=2f
XWDB10 DB10 VSS cparasitic c=2f
XWDB11 DB11 VSS cparasitic c=2f
XWDB12 DB12 VSS cparasitic c=2f
XWDB13 DB13 VSS cparasitic c=2f
.ends trimdac
