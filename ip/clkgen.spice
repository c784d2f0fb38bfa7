* MINDAL clkgen: two-phase non-overlapping clock with delayed (bottom-plate) phases and the
* y-gated DAC drives, from CLK, on IHP SG13G2 sg13_lv devices.
*
* Ports: CLK Y P1 P1B P1D P1DB P2 P2B P2D P2DB P1DY P1DYB P1DN P1DNB P2DY P2DYB P2DN P2DNB VDD VSS
*
* Topology: cross-coupled NAND non-overlap generator. Branch 1: X1 = NAND(CLK, F2), active low
* (P1 = !X1). Its feedback F1 is X1 delayed by two RC stages DA (tap A1 gives P1D) and DB, and
* enables branch 2: X2 = NAND(CLKB, F1). Branch 2 is the mirror image. So, after CLK falls:
*   P1 falls -> (DA) P1D falls -> (DB) P2 rises -> (DA) P2D rises,
* non-overlap = DA + DB + gate delays, P1-to-P1D delay = DA + two gate delays.
* Each delay is an inverter driving an rppd resistor into a cap_cmim capacitor, received by a
* long-channel inverter: the delay is about 0.69*R*C (the inverter switches near VDD/2 because
* its N and P devices move together over the corners), so it spreads by the resistor and
* capacitor corners (about +-10 % each), not by the MOS corners. A chain of logic gates would
* spread by the drive-current ratio, estimated 1.6 to 1.8 times between ff 1.32 V -40 C and
* ss 1.08 V -40 C, which leaves no margin in a 20..40 ns window.
* Design values: DA = 0.69 x 57k x 0.2p = 8 ns, DB = 0.69 x 94k x 0.2p = 13 ns.
* Measured (bench/clkgen.sp): non-overlap 29.6 ns tt, 34.8 ns slow_cold, 24.9 ns fast_hot,
* 23.8 ns ff 1.32 V -40 C, 36.9 ns ss 1.08 V 125 C; P1 fall to P1D fall 11.8 ns tt (9.4 to 14.9);
* 2.6 uW at tt with the loads below (4.0 uW fast_hot). 68 MOS, 4 rppd, 4 cap_cmim.
*
* DAC drives: P1DY = P1D.Y, P1DN = P1D.!Y, P2DY = P2D.Y, P2DN = P2D.!Y, each a NAND plus an
* inverter. Y changes only after P1D falls (the comparator strobes then) and settles within the
* non-overlap, while P1D and P2D are both low: the drives are break-before-make by timing.
*
* Loads (architecture): P1, P1B, P2, P2B, P1D, P1DB, P2D, P2DB about 60 fF each (switch gates
* plus wire); P1DY..P2DNB about 20 fF each.
* Sizes: logic gates are minimum-length, NMOS 0.3u / PMOS 0.6u (PMOS twice as wide for about
* equal rise and fall: 104 against 225 uA/um on current at slow_cold, nmos/pmos_slow_cold.csv).
* Phase drivers NMOS 0.6u / PMOS 1.2u: 135 uA on current at slow_cold, 60 fF x 1.08 V / 135 uA
* = 0.5 ns edges. A phase and its complement differ by one small inverter (0.1 to 0.2 ns skew):
* the complement is driven from the RC driver's output, which has the phase's polarity.
*
.subckt clkgen CLK Y P1 P1B P1D P1DB P2 P2B P2D P2DB P1DY P1DYB P1DN P1DNB P2DY P2DYB P2DN P2DNB VDD VSS

* ---- CLK input inverter: CLKB for branch 2 (the bench drives CLK through 50 ohm) ----
XMI0P CLKB CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u   ; logic size, 2:1 for equal edges
XMI0N CLKB CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* ================= branch 1 (P1 while CLK high) =================
* X1 = NAND(CLK, F2): low (P1 active) when CLK is high and branch 2 has finished (F2 high).
XMA1P X1 CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u     ; parallel PMOS, logic size
XMA2P X1 F2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMA1N X1 CLK NA1 VSS sg13_lv_nmos w=0.6u l=0.13u     ; series NMOS twice as wide: stack of two
XMA2N NA1 F2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* Delay DA: inverter -> rppd -> cap_cmim -> long-channel inverter. A1 = X1 delayed by DA.
* The RC driver's output D1A (= !X1, P1 polarity) also pre-drives P1B.
XM14P D1A X1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u     ; RC driver: on-resistance about 5 kOhm << R
XM14N D1A X1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* P1 = !X1, P1B = !D1A (phase drivers, 60 fF each)
XM11P P1 X1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u      ; phase driver: 0.5 ns edge into 60 fF
XM11N P1 X1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XM13P P1B D1A VDD VDD sg13_lv_pmos w=1.2u l=0.13u    ; phase driver
XM13N P1B D1A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XR1A D1A R1A VSS rppd w=0.5u l=110u                  ; 110/0.5 sq x 260 ohm = 57 kOhm (+ heads)
XC1A R1A VSS cap_cmim w=11.5u l=11.5u                ; 0.2 pF: 0.69 x 57k x 0.2p = 8 ns
XM15P A1 R1A VDD VDD sg13_lv_pmos w=0.6u l=0.5u      ; long channel: limits crowbar on the slow
XM15N A1 R1A VSS VSS sg13_lv_nmos w=0.3u l=0.5u      ;  RC ramp (vth 0.36 N / 0.46 P slow_cold)
* Delay DB: F1 = A1 delayed by DB; F1 high enables branch 2. The RC driver's output D1B
* (= !A1, P1D polarity) also pre-drives P1DB and the y-gated NANDs.
XM19P D1B A1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u     ; RC driver
XM19N D1B A1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* P1D = !A1, P1DB = !D1B
XM16P P1D A1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u     ; phase driver
XM16N P1D A1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XM18P P1DB D1B VDD VDD sg13_lv_pmos w=1.2u l=0.13u   ; phase driver (also the comparator clock)
XM18N P1DB D1B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XR1B D1B R1B VSS rppd w=0.5u l=180u                  ; 94 kOhm
XC1B R1B VSS cap_cmim w=11.5u l=11.5u                ; 0.2 pF: 0.69 x 94k x 0.2p = 13 ns
XM1AP F1 R1B VDD VDD sg13_lv_pmos w=0.6u l=0.5u      ; long-channel receiver
XM1AN F1 R1B VSS VSS sg13_lv_nmos w=0.3u l=0.5u
* The receivers invert once and the drivers once, so A1 and F1 have X1's polarity.

* ================= branch 2 (P2 while CLK low) =================
XMB1P X2 CLKB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMB2P X2 F1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMB1N X2 CLKB NB1 VSS sg13_lv_nmos w=0.6u l=0.13u
XMB2N NB1 F1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XM24P D2A X2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XM24N D2A X2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM21P P2 X2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XM21N P2 X2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XM23P P2B D2A VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XM23N P2B D2A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XR2A D2A R2A VSS rppd w=0.5u l=110u
XC2A R2A VSS cap_cmim w=11.5u l=11.5u
XM25P A2 R2A VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XM25N A2 R2A VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XM29P D2B A2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XM29N D2B A2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM26P P2D A2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XM26N P2D A2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XM28P P2DB D2B VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XM28N P2DB D2B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XR2B D2B R2B VSS rppd w=0.5u l=180u
XC2B R2B VSS cap_cmim w=11.5u l=11.5u
XM2AP F2 R2B VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XM2AN F2 R2B VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* ================= y-gated DAC drives (20 fF each) =================
XMY0P YI Y VDD VDD sg13_lv_pmos w=0.6u l=0.13u       ; !Y, logic size (Y also drives the
XMY0N YI Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u       ;  DOUT buffer: keep its load small)
* P1DYB = NAND(P1D, Y), P1DY = !P1DYB
XMG1P P1DYB D1B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; NAND: 20 fF load, 1 ns edges
XMG2P P1DYB Y VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMG1N P1DYB D1B NG1 VSS sg13_lv_nmos w=0.6u l=0.13u ; series pair twice as wide
XMG2N NG1 Y VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMG3P P1DY P1DYB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; inverter into 20 fF: 0.4 ns edge
XMG3N P1DY P1DYB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* P1DNB = NAND(P1D, !Y), P1DN = !P1DNB
XMH1P P1DNB D1B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMH2P P1DNB YI VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMH1N P1DNB D1B NH1 VSS sg13_lv_nmos w=0.6u l=0.13u
XMH2N NH1 YI VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMH3P P1DN P1DNB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMH3N P1DN P1DNB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* P2DYB = NAND(P2D, Y), P2DY = !P2DYB
XMJ1P P2DYB D2B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMJ2P P2DYB Y VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMJ1N P2DYB D2B NJ1 VSS sg13_lv_nmos w=0.6u l=0.13u
XMJ2N NJ1 Y VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMJ3P P2DY P2DYB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMJ3N P2DY P2DYB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* P2DNB = NAND(P2D, !Y), P2DN = !P2DNB
XMK1P P2DNB D2B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMK2P P2DNB YI VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMK1N P2DNB D2B NK1 VSS sg13_lv_nmos w=0.6u l=0.13u
XMK2N NK1 YI VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMK3P P2DN P2DNB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMK3N P2DN P2DNB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends clkgen
