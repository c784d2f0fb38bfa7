# MINDAL review table

One line per finding of the design review of the plan (design review, findings R1 to R11):
the test or run that shows it, its result, its status. Every result names its run; all are
schematic simulations (no block is drawn yet). "CI" means the sign-off run of
`bash .ci/run` (signoff run signoff/mindal.toml); "sim" means one
`signoff sim signoff/mindal.toml BENCH --corner C` run made while designing, recorded here.

| # | finding | test or run | result | status |
|---|---|---|---|---|
| R1 | RST shorting each Cint puts the OTA input common mode at VCM | int1 and int2 reset differentially (summing nodes to VCMI, outputs shorted); offset bench prints vx_cm_v at the first P2 after release; startup bench from 0 V | vx_cm_v 0.304 V at tt (sim, reltol 1e-3); 0.3017 to 0.3024 V in all 40 samples at slow_cold (last CI run; an earlier run lost 4 samples to the operating point, notes/op-cmfb-nodeset.md). A two-cycle reset after power-up left 0.392 V: the CMFBs had not settled (notes/offset-cmfb-settle.md); the offset, trim and mean benches now start from 0 V (uic, supply ramp) with a power-on reset of 12 (offset) or 20 cycles (trim, mean) | met at tt; the 40-sample figure and the stage-3 count comparison (transistors against model over 64 cycles) stay open |
| R2 | hard-wired trim capacitors pass no net charge | trimdac: binary switched-capacitor branches on rppd taps; trim bench steps 0, +-1, +-2, +-4, +-8, +-15 in one run | range_mv 16.47 / 16.37 / 16.63, lsb_mv 1.099 / 1.091 / 1.109, weights 1.10, 2.20, 4.39, 8.79 mV at tt / slow_cold / fast_hot, sign_errors 0 (sim, reltol 1e-3) | met on the schematic |
| R3 | calibration residual budget and truncating search | needs the model and the start-up logic | not built | open (stage 3; listed in signoff/pending) |
| R4 | CMFB on the tail is positive feedback | cmfb drives the second-stage PMOS load gates; loop benches print cm_sign and cm_pm_deg; startup bench from 0 V | cm_sign +1 (negative feedback) and cm_pm_deg 131 to 133 deg for both OTAs at the three corners (sim); startup settle_us 12.2 / 4.2 / 15.2 us at tt / slow_cold / fast_hot (sim) | met on the schematic |
| R5 | loop benches have no DC operating point | bench-only apparatus in ota1_loop / ota2_loop: summing nodes held at VCMI through 1 TOhm, 1 GOhm across each Cint, CMFB control through 0.1 GOhm at its transient value | apparatus scaled by 10 at tt: gain +0.085 dB, PM -0.16 deg; ota1's held common modes 8 and 9 mV from the transient's at fast_hot (gate leakage), 0.7 and 0.9 mV at slow_cold (sim); tt not recorded on its own | met; the held-node margin at fast_hot is thin (notes/ota-bench-leakage.md) |
| R6 | minimum-length transmission gates have a dead band at mid-rail | switch lengths from the threshold-against-length table (build/gmid/vth_*.csv): mid-rail gates at L = 0.5 um; switch table bench | worst on-resistance of the input gate 27.5 kOhm at slow_cold, 18.7 kOhm at ss 1.08 V 125 C (scratch copy of the deck); Cs1 settling error 0.67 ppm at slow_cold, 33 ppm at ss 1.08 V 125 C, off-switch leakage (sim) | met on the schematic; mean error 0 %FS at slow_cold (last CI run) |
| R7 | double-tail comparator into a NAND latch gives Q = !Q = 1 | StrongARM precharged high into a NAND latch; y-gated drives NAND plus inverter, changing only while P1D and P2D are low; comparator and clkgen benches | comparator errors 0 of 8 (+-1 mV after -+100 mV) at tt, t_resolve 0.94 ns tt, 1.66 ns slow_cold; clkgen bbm_overlap_ns 0 at the three corners and at ff 1.32 V -40 C, non-overlap 23.8 ns there and 34.8 ns at slow_cold (sim). New: the comparator sat metastable on the zero u2 of every reset; its strobe is now gated by a latched RST (notes/comparator-reset-metastable.md) | met on the schematic |
| R8 | Cdac2 reset at VCM moves OTA2's input common mode | every summing-node plate precharged to VCMI; Cdac2's outer plate to VCM; mean bench prints vx2_cm_v over P1 | vx2_cm_v 0.3005 / 0.3011 / 0.3063 V, largest distance from VCMI 2.1 / 2.5 / 7.3 mV at tt / slow_cold / fast_hot (last CI run) | met on the schematic |
| R9 | the triode nulling resistor nearly turns off at slow_cold | Rz's gate from a replica (1 uA through copies of M2 and MZ) | ota1 pm_deg 68.1 / 72.7 / 63.3 deg at tt / slow_cold / fast_hot, ota2 76.2 / 82.4 / 71.3 (sim); the 65 deg budget is missed at fast_hot for ota1. Crossings (sim, `--at temp`): ota1 pm_deg 70.0 at ss 1.08 V 125 C and 65.6 at ff 1.32 V -40 C, against 62; gain 53.4 and 57.3 dB. The Rz spread against typical was not measured | rows and the crossing PM met; Rz spread open |
| R10 | the cross-coupled load latches in some mismatch samples | gm_x/gm_d = 0.8 by width at equal length; ota1_loop and ota2_loop print latch_margin_pct from the 2x2 conductance matrix; own rows ota1_latch_margin and ota2_latch_margin, 40 samples at slow_cold | least of 40 samples 44.0 % (ota1) and 42.5 % (ota2) at slow_cold (sim; doc/runs/) against 8 %. The plan put the margin in the offset bench; it moved to the loop benches, where the operating point has the DC apparatus it needs | met on the schematic; fast_hot samples (make latch) not run |
| R11 | CI time not budgeted | per-bench wall times printed by .ci/run from the run folders | the whole-loop benches need reltol 1e-4 and trtol 1 (notes/sim-timestep-whole-loop.md). Last CI run: mean 1444 to 1474 s a corner, trim 497 to 541 s, startup 185 to 191 s, an offset sample about 100 s, a loop-bench sample about 5 s; the fault's three trim runs 544 s; make test 2549 s in all (42 minutes) | aim of 25 minutes missed; open |
