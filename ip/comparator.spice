* MINDAL comparator: StrongARM latch into a NAND SR latch, on IHP SG13G2 sg13_lv devices.
*
* Ports: INP INN CLK Y YB VDD VSS
*   CLK low : precharge. LP, LN (latch outputs) and DP, DN (input-pair drains) to VDD; tail off;
*             both SR-latch inputs high, so the SR latch holds Y.
*   CLK high: evaluate (the modulator drives CLK with P1DB, so it strobes when P1D falls).
*             INP > INN pulls DP, hence LN, down first: LN low (SN low) sets Y = 1, YB = 0.
* After the decision the StrongARM draws no static current (the low side's PMOS is off, the high
* side's NMOS is off), so the cell's power is switched charge only: about 60 fF x VDD^2 x f
* = 0.1 uW with the Y load, against a 1 uW budget.
* Offset: the input pair, NMOS 3.9 mV um / sqrt(2u x 0.5u) = 3.9 mV sigma, plus the latch pair
* referred through the pair's gain, a few mV in all against VREF*a2 = 100 mV (shaped by the loop).
* Measured (bench/comparator.sp, strobed by clkgen): +-1 mV after -+100 mV decided right at tt,
* slow_cold and fast_hot (and +-0.1 mV at tt: memory below 0.1 mV); strobe to Y settled 0.83 ns
* tt, 1.67 ns slow_cold, 0.60 ns fast_hot; power 0.08 uW tt, 0.06 slow_cold, 0.22 fast_hot.
*
.subckt comparator INP INN CLK Y YB VDD VSS
* Tail switch: only a switch (the input pair limits the current); minimum length.
XMT  T   CLK VSS VSS sg13_lv_nmos w=1u l=0.13u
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
XM7  LN  CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XM8  LP  CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XM9  DP  CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XM10 DN  CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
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
* NAND SR latch: Y = NAND(SN, YB), YB = NAND(SP, Y). Inputs rest high during precharge (hold).
* Sized to drive Y and YB into about 30 fF (clkgen gating, DOUT buffer and 15 fF of wire) in
* about 1 ns at slow_cold.
XM11 Y   SN  VDD VDD sg13_lv_pmos w=1u l=0.13u
XM12 Y   YB  VDD VDD sg13_lv_pmos w=1u l=0.13u
XM13 Y   SN  NY  VSS sg13_lv_nmos w=1u l=0.13u
XM14 NY  YB  VSS VSS sg13_lv_nmos w=1u l=0.13u
XM15 YB  SP  VDD VDD sg13_lv_pmos w=1u l=0.13u
XM16 YB  Y   VDD VDD sg13_lv_pmos w=1u l=0.13u
XM17 YB  SP  NYB VSS sg13_lv_nmos w=1u l=0.13u
XM18 NYB Y   VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends comparator
