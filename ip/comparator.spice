* ----------------------------------------------------------------------------------------------
* comparator.spice - StrongARM latch into a NAND SR latch
* ----------------------------------------------------------------------------------------------
* ---- Budget ----
* Power: switched charge only, about 60 fF x VDD^2 x f = 0.1 uW with the Y load (1 uW budget).
* Offset: input pair NMOS 3.9 mV um / sqrt(2u x 0.5u) = 3.9 mV sigma plus the latch pair,
*   against VREF*a2 = 100 mV and shaped by the loop; 6.2 mV sigma at slow_cold, -17.2 to
*   +15.5 mV over 39 of 40 samples (make cmp-offset).
* Measured (bench/comparator.sp, sim): +-1 mV after -+100 mV decided right at the three
*   corners; strobe to Y 0.93 / 1.82 / 0.69 ns; 0.11 / 0.08 / 0.32 uW (tt / slow_cold / fast_hot).
.subckt comparator INP INN CLK RST Y YB VDD VSS
* Reset gating (notes/comparator-reset-metastable.md). While RST is high the int2 outputs are
* shorted, u2 is zero within tens of uV, and a StrongARM strobed on a balanced input sits
* metastable for the whole evaluation with its crowbar current on (a noiseless simulation never
* leaves that point). So evaluation is disabled during RST and the SR latch is cleared (Y = 0, a
* defined first decision for the model after every reset). RST changes at the start of a P1,
* while CLK (= P1DB) is still high; a plain AND would then strobe at once on the balanced u2.
* So RST is first taken by a latch that is transparent only while the comparator precharges
* (CLK low, P1D high) and holds while it evaluates: RSTL. The strobe is CKE = CLK AND NOT RSTL,
* and the first evaluation after a release is the next P1D fall. Two gate delays, about 0.1 ns,
* on the strobe edge; the CKE inverter is as strong as a clkgen phase driver so that the tail
* and the precharge devices never conduct together for long.
XMCIP CLKI CLK  VDD VDD sg13_lv_pmos w=0.6u l=0.13u  ; CLK inverted, for the latch's gates
XMCIN CLKI CLK  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMT1N RST  CLKI LI  VSS sg13_lv_nmos w=0.3u l=0.13u  ; latch input gate: on while CLK is low
XMT1P RST  CLK  LI  VDD sg13_lv_pmos w=0.3u l=0.13u  ; transmission gate: RST is a static level, so minimum devices
XMI1P RLB  LI   VDD VDD sg13_lv_pmos w=0.6u l=0.13u  ; RLB = NOT RSTL
XMI1N RLB  LI   VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; logic size
XMI2P LF   RLB  VDD VDD sg13_lv_pmos w=0.3u l=0.13u  ; weak feedback inverter
XMI2N LF   RLB  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; weak, so the input gate overrides it
XMT2N LF   CLK  LI  VSS sg13_lv_nmos w=0.3u l=0.13u  ; feedback gate: on while CLK is high
XMT2P LF   CLKI LI  VDD sg13_lv_pmos w=0.3u l=0.13u  ; minimum: it only holds LI
XMKP1 CKN  CLK  VDD VDD sg13_lv_pmos w=0.6u l=0.13u  ; NAND2(CLK, RLB), logic size
XMKP2 CKN  RLB  VDD VDD sg13_lv_pmos w=0.6u l=0.13u  ; logic size
XMKN1 CKN  CLK  KN  VSS sg13_lv_nmos w=0.6u l=0.13u  ; series NMOS twice as wide
XMKN2 KN   RLB  VSS VSS sg13_lv_nmos w=0.6u l=0.13u  ; as XMKN1
XMKIP CKE  CKN  VDD VDD sg13_lv_pmos w=1.2u l=0.13u  ; CKE driver: sub-ns edges into about 5 fF
XMKIN CKE  CKN  VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMRP  RSTB RST  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; RSTB clears the SR latch directly:
* RST rises at a P1 start, while P1D is low, so Y never changes under a closed DAC drive.
XMRN  RSTB RST  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; logic size
* Tail switch: only a switch (the input pair limits the current); minimum length.
XMT  T   CKE VSS VSS sg13_lv_nmos w=1u l=0.13u
* Input pair at 0.6 V common mode: L = 0.5u for vth 0.36 V at slow_cold (0.54 V at L = 0.13u
* would leave 60 mV of overdrive), vth_slow_cold.csv; 2u x 0.5u for 3.9 mV offset sigma.
XM1  DP  INP T   VSS sg13_lv_nmos w=2u l=0.5u
XM2  DN  INN T   VSS sg13_lv_nmos w=2u l=0.5u
* Cross-coupled pair: minimum length for fast regeneration (tau = C/gm, a few 100 ps).
XM3  LN  LP  DP  VSS sg13_lv_nmos w=1u l=0.13u
XM4  LP  LN  DN  VSS sg13_lv_nmos w=1u l=0.13u
XM5  LN  LP  VDD VDD sg13_lv_pmos w=1u l=0.13u
XM6  LP  LN  VDD VDD sg13_lv_pmos w=1u l=0.13u
* Precharge switches: restore 10 fF nodes to VDD within the 400 ns precharge; small, so they
* add little capacitance to the regenerating nodes.
XM7  LN  CKE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XM8  LP  CKE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XM9  DP  CKE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XM10 DN  CKE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* Output buffers, two equal inverters a side: the StrongARM outputs then see the same gate load
* whatever state the SR latch holds (both buffers start each evaluation in the same state, LN and
* LP high). A NAND latch on LN/LP directly loads them by its state (Miller and channel charge of
* the on/off stack) and gave a memory error larger than 1 mV (notes/comparator-memory.md).
XM19 LNB LN  VDD VDD sg13_lv_pmos w=0.6u l=0.13u    ; small: about 1.5 fF on LN
XM20 LNB LN  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM21 SN  LNB VDD VDD sg13_lv_pmos w=0.6u l=0.13u    ; SN: LN restored, drives the latch
XM22 SN  LNB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM23 LPB LP  VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XM24 LPB LP  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM25 SP  LPB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XM26 SP  LPB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* NAND SR latch: Y = NAND(SN, YB), YB = NAND(SP, Y, RSTB). Inputs rest high during precharge
* (hold); RSTB low clears it (YB = 1, and with SN high Y = 0).
* Sized to drive Y and YB into about 30 fF (clkgen gating, DOUT buffer and 15 fF of wire) in
* about 1 ns at slow_cold.
XM11 Y   SN  VDD VDD sg13_lv_pmos w=1u l=0.13u
XM12 Y   YB  VDD VDD sg13_lv_pmos w=1u l=0.13u
XM13 Y   SN  NY  VSS sg13_lv_nmos w=1u l=0.13u
XM14 NY  YB  VSS VSS sg13_lv_nmos w=1u l=0.13u
XM15 YB  SP  VDD VDD sg13_lv_pmos w=1u l=0.13u
XM16 YB  Y   VDD VDD sg13_lv_pmos w=1u l=0.13u
XM16R YB RSTB VDD VDD sg13_lv_pmos w=1u l=0.13u   ; third PMOS of the NAND3, as XM15/XM16
XM17 YB  SP  NYB VSS sg13_lv_nmos w=1u l=0.13u
XM18 NYB Y   NYR VSS sg13_lv_nmos w=1u l=0.13u     ; NAND3 stack, as XM17
XM18R NYR RSTB VSS VSS sg13_lv_nmos w=1u l=0.13u   ; third NMOS of the NAND3 stack
.ends comparator
