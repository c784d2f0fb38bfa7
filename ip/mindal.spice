* ----------------------------------------------------------------------------------------------
* mindal.spice - the modulator's top: blocks, DOUT buffer and wire loads
* ----------------------------------------------------------------------------------------------
* ---- Coefficients ----
* a1 = b1 = Cs1/Cint1 = 1/4, c1 = Cs2/Cint2 = 1/2, a2 = Cdac2/Cint2 = 1/4.
* The leaf blocks come from ip/<block>.spice (supplied by the sign-off tool); cparasitic
* stands for the nets that run between blocks.
.subckt mindal VDD VSS INP INN VREFP VREFN VCM VCMI IBIAS CLK RST CAL CHOP TRIM0 TRIM1 TRIM2 TRIM3
+ TRIM4 DOUT

* Bias: the PMOS diode voltage for every OTA mirror.
XBIAS IBIAS VBP VDD VSS bias

* Clock phases, the y-gated DAC drives and the chop drive (straight CS, crossed CX).
XCLK CLK Y RST CHOP P1 P1B P1D P1DB P2 P2B P2D P2DB P1DY P1DYB P1DN P1DNB P2DY P2DYB P2DN P2DNB
+ CS CSB CX CXB ICS ICX VDD VSS clkgen

* First integrator: Cs1 (2u), Cint1 (8u), input, DAC, CAL and RST switches, OTA1 with its CMFB.
XINT1 INP INN VCM VCMI VREFP VREFN X1P X1N O1P O1N P1 P1B P1D P1DB P2 P2B P2D P2DB P2DY P2DYB P2DN P2DNB RST CAL VDD VSS int1
XTRIM VREFP VREFN VCMI X1P X1N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS trimdac
* chop1 between the summing nodes and ota1's inputs, and between ota1's outputs and u1:
* straight while CHOP = 0 (the specification's circuit), swapped each cycle while CHOP = 1.
XCH1  X1P X1N A1IP A1IN A1OP A1ON O1P O1N CS CSB CX CXB ICS ICX VDD VSS chop1
XOTA1 A1IP A1IN A1OP A1ON VCM VBP P1 P1B P2 P2B VDD VSS ota1

* Second integrator: Cs2 (2u), Cdac2 (1u), Cint2 (4u), switches, OTA2 with its CMFB.
XINT2 O1P O1N VCM VCMI VREFP VREFN X2P X2N O2P O2N P1 P1B P1D P1DB P2 P2B P2D P2DB P1DY P1DYB P1DN P1DNB RST VDD VSS int2
XOTA2 X2P X2N O2P O2N VCM VBP P1 P1B P2 P2B VDD VSS ota2

* Quantizer: StrongARM strobed when P1D falls (its clock is P1DB), NAND SR latch.
XCMP O2P O2N P1DB RST Y YB VDD VSS comparator

* DOUT buffer: two inverters, the second sized for about 100 fF of pad-side wiring.
XMDP1 DB Y VDD VDD sg13_lv_pmos w=0.6u l=0.13u   ; small first stage: a light load on Y
XMDN1 DB Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMDP2 DOUT DB VDD VDD sg13_lv_pmos w=2u l=0.13u  ; 2 um PMOS: about 5 ns into 100 fF
XMDN2 DOUT DB VSS VSS sg13_lv_nmos w=1u l=0.13u

* Wire loads between blocks (estimates for a 200 um x 150 um core): about 0.1 fF/um on Metal2.
XW1P O1P VSS cparasitic c=10f   ; u1 from the drawn ota1's edge to int2, about 100 um
XW1N O1N VSS cparasitic c=10f   ;  (the CMFB's share is in ota1's extraction)
XW2P O2P VSS cparasitic c=10f   ; u2 to the comparator, about 100 um
XW2N O2N VSS cparasitic c=10f
XWY  Y   VSS cparasitic c=15f   ; y from the comparator to clkgen and the DOUT buffer
XWBP VBP VSS cparasitic c=20f   ; bias line from bias to the edges of both OTAs
.ends mindal
