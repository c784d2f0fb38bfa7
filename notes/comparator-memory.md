# comparator: 1 mV decisions followed the previous decision (memory)

Symptom: bench/comparator.sp at tt, first cut: errors = 2 of 8. The two wrong decisions were
+1 mV after -100 mV and -1 mV after +100 mV: each kept the previous Y. The 1 mV decisions that
followed a decision of the same sign were right, so it was memory, not a static offset.

Cause: the NAND SR latch hung directly on the StrongARM outputs LN and LP. The load each output
sees depends on the state the latch holds: the NAND transistor it drives has its stack either
conducting to ground (channel charge and gate-to-channel capacitance) or floating, and the
Miller capacitance to the NAND output differs with the output's level. The StrongARM converts
a load imbalance into offset during its common-mode discharge phase, and the sign of that
imbalance follows the previous decision: a hysteresis of more than 1 mV.

Fix: two equal minimum inverters on each output (LN -> LNB -> SN, LP -> LPB -> SP), the NAND
latch on SN/SP. At every strobe both buffers start in the same state (LN, LP precharged high),
so LN and LP see equal loads whatever Y is; SN/SP rest high during precharge, so the NAND latch
still holds. Result at tt: errors = 0, t_resolve 0.82 ns, power 0.08 uW.
