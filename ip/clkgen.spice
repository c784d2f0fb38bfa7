* ------------------------------------------------------------------------------------------
* clkgen.spice - non-overlapping clock phases and DAC drives from plain gates
* ------------------------------------------------------------------------------------------
* Cross-coupled NAND pair; each delay is an inverter chain whose lengths taper up and down.
* Per branch: X = NAND(CLK, F of the other branch); N -> SAx1..SAx4 -> A (DA, P1 to P1D);
* D -> SBx1..SBx4 -> F (DB). Non-overlap = DA + DB + gate delays.
*
.subckt clkgen CLK Y P1 P1B P1D P1DB P2 P2B P2D P2DB P1DY P1DYB P1DN P1DNB P2DY P2DYB P2DN P2DNB VDD VSS

* ---- CLK input ----
XMI0P  CLKB  CLK   VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ; logic size, 2:1 for equal edges
XMI0N  CLKB  CLK   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u

* ---- Branch 1: P1 while CLK is high ----
XMA1P  X1    CLK   VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ; NAND(CLK, F2): parallel PMOS
XMA2P  X1    F2    VDD VDD sg13_lv_pmos w=0.6u  l=0.13u
XMA1N  X1    CLK   NA1 VSS sg13_lv_nmos w=0.6u  l=0.13u ; series pair twice as wide
XMA2N  NA1   F2    VSS VSS sg13_lv_nmos w=0.6u  l=0.13u
XM11P  P1    X1    VDD VDD sg13_lv_pmos w=1.2u  l=0.13u ; phase driver
XM11N  P1    X1    VSS VSS sg13_lv_nmos w=0.6u  l=0.13u
XM12P  N1    X1    VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ; logic: P1 polarity, feeds P1B and DA
XM12N  N1    X1    VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
XM13P  P1B   N1    VDD VDD sg13_lv_pmos w=1.2u  l=0.13u ; phase driver
XM13N  P1B   N1    VSS VSS sg13_lv_nmos w=0.6u  l=0.13u
* Delay DA: four stages, each at most three times the length of the one before, so that
* no node is kicked more than 0.25 V past a rail through gate capacitance
* (notes/clkgen-plain-gates.md)
XM1A1P SA11  N1    VDD VDD sg13_lv_pmos w=0.3u  l=0.4u  ; taper up from logic: small first step
XM1A1N SA11  N1    VSS VSS sg13_lv_nmos w=0.15u l=0.4u  ; minimum width: least charge
XM1A2P SA12  SA11  VDD VDD sg13_lv_pmos w=0.3u  l=1.2u  ; PMOS twice as wide: closer edges
XM1A2N SA12  SA11  VSS VSS sg13_lv_nmos w=0.15u l=1.2u
XM1A3P SA13  SA12  VDD VDD sg13_lv_pmos w=0.3u  l=2.5u  ; slowest pair: most of DA
XM1A3N SA13  SA12  VSS VSS sg13_lv_nmos w=0.15u l=2.5u
XM1A4P SA14  SA13  VDD VDD sg13_lv_pmos w=0.3u  l=2.5u
XM1A4N SA14  SA13  VSS VSS sg13_lv_nmos w=0.15u l=2.5u
XM16P  A1    SA14  VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ; restores the slow edge
XM16N  A1    SA14  VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
XM17P  P1D   A1    VDD VDD sg13_lv_pmos w=1.2u  l=0.13u ; phase driver
XM17N  P1D   A1    VSS VSS sg13_lv_nmos w=0.6u  l=0.13u
XM18P  D1    A1    VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ; logic: P1D polarity, feeds P1DB, DB
XM18N  D1    A1    VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ;  and the y-gating NANDs
XM19P  P1DB  D1    VDD VDD sg13_lv_pmos w=1.2u  l=0.13u ; phase driver (comparator strobe)
XM19N  P1DB  D1    VSS VSS sg13_lv_nmos w=0.6u  l=0.13u
* Delay DB: four stages, tapered as DA, about 0.4 x DA
XM1B1P SB11  D1    VDD VDD sg13_lv_pmos w=0.3u  l=0.4u  ; taper up from logic
XM1B1N SB11  D1    VSS VSS sg13_lv_nmos w=0.15u l=0.4u
XM1B2P SB12  SB11  VDD VDD sg13_lv_pmos w=0.3u  l=1u
XM1B2N SB12  SB11  VSS VSS sg13_lv_nmos w=0.15u l=1u
XM1B3P SB13  SB12  VDD VDD sg13_lv_pmos w=0.3u  l=1.5u  ; slowest stage of DB
XM1B3N SB13  SB12  VSS VSS sg13_lv_nmos w=0.15u l=1.5u
XM1B4P SB14  SB13  VDD VDD sg13_lv_pmos w=0.3u  l=1u    ; taper down into the restorer
XM1B4N SB14  SB13  VSS VSS sg13_lv_nmos w=0.15u l=1u
XM1RP  F1    SB14  VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ; restores the slow edge
XM1RN  F1    SB14  VSS VSS sg13_lv_nmos w=0.3u  l=0.13u

* ---- Branch 2: P2 while CLK is low (mirror of branch 1) ----
XMB1P  X2    CLKB  VDD VDD sg13_lv_pmos w=0.6u  l=0.13u
XMB2P  X2    F1    VDD VDD sg13_lv_pmos w=0.6u  l=0.13u
XMB1N  X2    CLKB  NB1 VSS sg13_lv_nmos w=0.6u  l=0.13u
XMB2N  NB1   F1    VSS VSS sg13_lv_nmos w=0.6u  l=0.13u
XM21P  P2    X2    VDD VDD sg13_lv_pmos w=1.2u  l=0.13u
XM21N  P2    X2    VSS VSS sg13_lv_nmos w=0.6u  l=0.13u
XM22P  N2    X2    VDD VDD sg13_lv_pmos w=0.6u  l=0.13u
XM22N  N2    X2    VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
XM23P  P2B   N2    VDD VDD sg13_lv_pmos w=1.2u  l=0.13u
XM23N  P2B   N2    VSS VSS sg13_lv_nmos w=0.6u  l=0.13u
XM2A1P SA21  N2    VDD VDD sg13_lv_pmos w=0.3u  l=0.4u
XM2A1N SA21  N2    VSS VSS sg13_lv_nmos w=0.15u l=0.4u
XM2A2P SA22  SA21  VDD VDD sg13_lv_pmos w=0.3u  l=1.2u
XM2A2N SA22  SA21  VSS VSS sg13_lv_nmos w=0.15u l=1.2u
XM2A3P SA23  SA22  VDD VDD sg13_lv_pmos w=0.3u  l=2.5u
XM2A3N SA23  SA22  VSS VSS sg13_lv_nmos w=0.15u l=2.5u
XM2A4P SA24  SA23  VDD VDD sg13_lv_pmos w=0.3u  l=2.5u
XM2A4N SA24  SA23  VSS VSS sg13_lv_nmos w=0.15u l=2.5u
XM26P  A2    SA24  VDD VDD sg13_lv_pmos w=0.6u  l=0.13u
XM26N  A2    SA24  VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
XM27P  P2D   A2    VDD VDD sg13_lv_pmos w=1.2u  l=0.13u
XM27N  P2D   A2    VSS VSS sg13_lv_nmos w=0.6u  l=0.13u
XM28P  D2    A2    VDD VDD sg13_lv_pmos w=0.6u  l=0.13u
XM28N  D2    A2    VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
XM29P  P2DB  D2    VDD VDD sg13_lv_pmos w=1.2u  l=0.13u
XM29N  P2DB  D2    VSS VSS sg13_lv_nmos w=0.6u  l=0.13u
XM2B1P SB21  D2    VDD VDD sg13_lv_pmos w=0.3u  l=0.4u
XM2B1N SB21  D2    VSS VSS sg13_lv_nmos w=0.15u l=0.4u
XM2B2P SB22  SB21  VDD VDD sg13_lv_pmos w=0.3u  l=1u
XM2B2N SB22  SB21  VSS VSS sg13_lv_nmos w=0.15u l=1u
XM2B3P SB23  SB22  VDD VDD sg13_lv_pmos w=0.3u  l=1.5u
XM2B3N SB23  SB22  VSS VSS sg13_lv_nmos w=0.15u l=1.5u
XM2B4P SB24  SB23  VDD VDD sg13_lv_pmos w=0.3u  l=1u
XM2B4N SB24  SB23  VSS VSS sg13_lv_nmos w=0.15u l=1u
XM2RP  F2    SB24  VDD VDD sg13_lv_pmos w=0.6u  l=0.13u
XM2RN  F2    SB24  VSS VSS sg13_lv_nmos w=0.3u  l=0.13u

* ---- y-gated DAC drives (20 fF each) ----
XMY0P  YI    Y     VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ; !Y; logic size keeps Y's load small
XMY0N  YI    Y     VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
* P1DYB = NAND(P1D, Y), P1DY = !P1DYB
XMG1P  P1DYB D1    VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ; NAND: parallel PMOS
XMG2P  P1DYB Y     VDD VDD sg13_lv_pmos w=0.6u  l=0.13u
XMG1N  P1DYB D1    NG1 VSS sg13_lv_nmos w=0.6u  l=0.13u ; series pair twice as wide
XMG2N  NG1   Y     VSS VSS sg13_lv_nmos w=0.6u  l=0.13u
XMG3P  P1DY  P1DYB VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ; 0.4 ns edge into 20 fF
XMG3N  P1DY  P1DYB VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
* P1DNB = NAND(P1D, !Y), P1DN = !P1DNB
XMH1P  P1DNB D1    VDD VDD sg13_lv_pmos w=0.6u  l=0.13u
XMH2P  P1DNB YI    VDD VDD sg13_lv_pmos w=0.6u  l=0.13u
XMH1N  P1DNB D1    NH1 VSS sg13_lv_nmos w=0.6u  l=0.13u
XMH2N  NH1   YI    VSS VSS sg13_lv_nmos w=0.6u  l=0.13u
XMH3P  P1DN  P1DNB VDD VDD sg13_lv_pmos w=0.6u  l=0.13u
XMH3N  P1DN  P1DNB VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
* P2DYB = NAND(P2D, Y), P2DY = !P2DYB
XMJ1P  P2DYB D2    VDD VDD sg13_lv_pmos w=0.6u  l=0.13u
XMJ2P  P2DYB Y     VDD VDD sg13_lv_pmos w=0.6u  l=0.13u
XMJ1N  P2DYB D2    NJ1 VSS sg13_lv_nmos w=0.6u  l=0.13u
XMJ2N  NJ1   Y     VSS VSS sg13_lv_nmos w=0.6u  l=0.13u
XMJ3P  P2DY  P2DYB VDD VDD sg13_lv_pmos w=0.6u  l=0.13u
XMJ3N  P2DY  P2DYB VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
* P2DNB = NAND(P2D, !Y), P2DN = !P2DNB
XMK1P  P2DNB D2    VDD VDD sg13_lv_pmos w=0.6u  l=0.13u
XMK2P  P2DNB YI    VDD VDD sg13_lv_pmos w=0.6u  l=0.13u
XMK1N  P2DNB D2    NK1 VSS sg13_lv_nmos w=0.6u  l=0.13u
XMK2N  NK1   YI    VSS VSS sg13_lv_nmos w=0.6u  l=0.13u
XMK3P  P2DN  P2DNB VDD VDD sg13_lv_pmos w=0.6u  l=0.13u
XMK3N  P2DN  P2DNB VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
.ends clkgen
