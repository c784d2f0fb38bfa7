# ota loop benches: 1 TOhm holds lose to gate tunnelling current

Cause: the first ota1_loop held CTRL (the load gates) through 1 TOhm, as the summing nodes.
The kit's thin-oxide PMOS loads draw about 20 pA of gate current at tt (more at 125 C), and
20 pA x 1 TOhm is volts: the operating point put CTRL 0.12 V above VBP, the loads off and the
outputs at 12 mV.

Fix: CTRL held through 0.1 GOhm (2 mV of leakage error) at the relation the switched CMFB keeps,
OUT_cm - VCM + VBP + voff, with voff from a short clocked transient. The summing nodes keep
1 TOhm to VCMI, but the 1 GOhm across Cint (with the VCM - VCMI level shift) sets their DC;
its leakage error (about 5 mV, 25 mV at 10 GOhm) shows in vx_cm.
