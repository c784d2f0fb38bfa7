# MINDAL

MINDAL is a second-order, 1-bit, fully differential switched-capacitor delta-sigma modulator
(CIFB) IP for the coulomb counter of a power-management chip. It digitizes the battery-current
sense voltage over an 8 kHz band at a 1 MHz clock (OSR 64), +-0.4 V differential full scale, on
IHP SG13G2 sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 125 C), and trims its own offset
at every power-up: synthesisable start-up logic (rtl/calibration.sv) shorts the input and
searches the code of a signed 5-bit capacitive trim DAC. Clock, references and bias current
come from the chip. The datasheet is doc/datasheet.rst.

This is stage 3: every analog block at transistor level, ota1 with its CMFB drawn (DRC clean,
LVS matched, simulated extracted in every bench of the modulator), corners and mismatch judged
on transistors by the sign-off tool; a real-number model of the loop (model/mindal_model.sv)
whose parameters come from transistor block benches at the same corner; the start-up logic
with its bench on the model, its reset test and its OpenROAD flow; the SNDR measurement
(python/mindal/sndr.py). What is not met stands in signoff/pending: the CI time budget and the
whole-loop exit test, both held by an ngspice stop at looser tolerances, and the plan's 1.0 mV
calibration residual, missed by 4.6 uV in one sample of the model's 10 uV offset sweep.

## Block diagram

```
            CAL                 TRIM[4:0]
             |                      |
 INP/INN --[int1: Cs1 0.2p, Cint1 0.8p]--ota1--u1--[int2: Cs2 0.2p, Cdac2 0.1p, Cint2 0.4p]--ota2--u2
             ^       ^ trimdac (rppd taps)              ^                                      |
   VREFP/VREFN by y  |                        VREFP/VREFN by y                          comparator
             |       |                                  |                               (StrongARM +
             +-------+------------- y <-----------------+--------------------------------  SR latch)
 CLK --> clkgen: P1, P1D, P2, P2D (non-overlapping, delayed) and the y-gated DAC drives    DOUT = y
 IBIAS --> bias: VBP for the OTA mirrors
```

a1 = b1 = Cs1/Cint1 = 1/4, c1 = Cs2/Cint2 = 1/2, a2 = Cdac2/Cint2 = 1/4, from 0.1 pF cap_cmim
units. Blocks, one a file in ip/: ota1, ota2 (two-stage Miller, PMOS input pair, NMOS diode
plus cross-coupled load, replica-biased MOS nulling resistor) with cmfb (switched-capacitor CMFB
on the second-stage loads), comparator, clkgen, int1, int2, trimdac, bias; the top is
ip/mindal.spice.

## Results

"CI" is the clean-clone run of `bash .ci/run` at commit 3780c58 (8 cores, empty HOME, a fresh
temporary folder; exit 0): signoff/mindal.toml ended SIGNOFF PASS and signoff/ota1.toml SIGNOFF
PASS. "sim" is a recorded `signoff sim` run, "make X" a recorded target outside CI. Sources:
"transistors" are schematics with ota1 from its extracted layout in every modulator bench
(signoff labels these rows "met on the schematic"); "model" is the loop model with its
parameters from transistor block benches at the same corner (noise estimated from .noise). All
four planted faults were caught: bias_diode_width (the model's settling row),
calibration_sign_reversed (calbench), trim_sign_reversed (the trim DAC bench's sign row) and the
layout fault ota1_cross_gates_swapped (LVS).

| row (specification or own) | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| ota1 DC gain in its integrator network | >= 50 dB | 56.0 | 55.2 | 54.8 | CI, ota1_loop, extracted |
| ota1 phase margin (Cs2 + 0.2 pF) | >= 60 deg | 76.8 | 80.9 | 72.6 | CI, ota1_loop, extracted |
| ota1 CM loop phase margin | >= 45 deg | 131.2 | 131.3 | 131.6 | CI, ota1_loop, extracted |
| ota2 phase margin (comparator load) | >= 60 deg | 76.2 | 82.4 | 71.3 | CI, ota2_loop, schematic |
| ota2 CM loop phase margin | >= 45 deg | 133.1 | 133.4 | 129.5 | CI, ota2_loop, schematic |
| untrimmed offset, 40 samples | <= 12 mV | | 4.09 worst of 40 | | CI, offset, transistors |
| calibrated offset, 40 samples | <= 1.5 mV | | 0.88 worst of 40 | | CI, offset, transistor offset and weights, search on the model |
| trim range | >= 15 mV | 16.42 | 16.34 | 16.62 | CI, trim, transistors |
| trim DAC alone, codes +-15 of the wrong sign (own) | 0 | 0 | 0 | 0 | CI, trimdac, schematic (range 15.86 / 15.94 / 16.31 mV) |
| bitstream mean error, half-scale DC | <= 2 %FS | 0 | 0 | 0.78 | CI, mean, transistors |
| model against transistors, same mean | <= 2 %FS | 0 | 0.78 | 0 | CI, mean, transistors and model |
| power, supply and references | <= 90 uW at tt | 24.2 | | | CI, mean, transistors |
| SNDR at -6 dBFS, bin 33 | >= 60 dB | 66.3 | 65.6 | 64.1 | CI, model |
| SNDR at tt (stretch) | >= 66 dB | 66.3 | | | CI, model |
| dynamic range (stretch) | >= 72 dB | 72.5 | (73.2) | (71.1) | CI, model |
| start-up from 0 V, common modes within 20 mV | <= 20 us | 12.2 | 1.2 | 16.2 | CI, startup, transistors |
| calibration bench failures | 0 | 0 | | | CI, calbench (231 cases, model) |
| unknown outputs after reset | 0 | 0 | | | CI, resettest (Icarus) |
| flow violations; setup, hold slack | 0; >= 0 ns | 0; 98.68; 0.127 | | | CI, flow (ORFS, slow and fast, 5 % derate) |
| ota1 settling error, 0.2 V step (own) | <= 0.1 % | 0.0003 | 0.0001 | 0.0015 | CI, model parameters from the block benches |
| ota1 / ota2 latch margin, 40 samples (own) | >= 8 % | | 43.6 / 42.5 worst | | CI, ota1_loop (extracted), ota2_loop |
| clkgen non-overlap (own) | 3..40 ns | 6.58 | 7.27 | 6.91 | CI, clkgen, schematic; 4.45 at ff 1.32 V -40 C (crossings) |
| clkgen P1D fall to P2D rise over strobe-to-Y (own) | >= 2 | 6.80 | 3.87 | 9.90 | CI, clkgen, schematic |

Recorded outside CI: the first calibration count after the logic's power-on reset, from 0 V at
tt, 32 ones of 64 on transistors and 32 on the model (make r1-count, doc/runs/r1_count_tt.txt);
the start-up search on the model swept from -17 to +17 mV in 10 uV steps (design review R3)
with the weights of the 40 samples of CI run e44a20c (the same circuit and figures as
3780c58): worst residual 1.0046 mV (sample 37, whose TRIM0 weighs 1.2246 mV, at +0.22 mV,
where the search ends on code -1; at +0.21 and +0.23 mV on code 0), next worst 0.9872 mV, no
saturation error (make offset-sweep STEP=0.01, doc/runs/offset_sweep_slow_cold.txt). The
plan's 1.0 mV is missed by 4.6 uV in that sample and stands in signoff/pending; the row's
1.5 mV is met. The comparator's input-referred offset at slow_cold: 6.2 mV sigma over 39 of
40 samples (make cmp-offset, doc/runs/cmp_offset_slow_cold_40.txt). The datasheet
(doc/datasheet.rst) gives every row with its figure at each corner and the main curves.

## Tools this project needs

- `signoff`, the sign-off command of this machine (`signoff help`). It is the project's
  sign-off: it runs the benches at the corners and mismatch samples of the locked rows
  (signoff/mindal.limits.toml, included by signoff/mindal.toml) and holds each figure to the
  specification. Its last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF
  OPEN means that everything that failed is on the pending list (signoff/pending).
- ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk), KLayout (the kit's
  PCells draw ota1; signoff runs the kit's DRC, Magic and netgen for LVS and extraction),
  Icarus Verilog (the model, the logic's benches), Yosys and OpenROAD with
  OpenROAD-flow-scripts in $FLOW_HOME (default /opt/orfs/flow; the logic's flow), Python 3 with
  venv, GNU make, patch.

## The two commands

    make demo          # the main job: the whole modulator at typical on a half-scale input;
                       # prints the bitstream mean (mean_fs, error_pct), power_uw and
                       # the model's mean at the same corner (model_diff_pct)
    make test          # all set-up (venv, gm/ID tables, ota1's GDS), the project's tests,
                       # then signoff run on each configuration in signoff/

`bash .ci/run` installs what is missing, calls `make test`, and prints signoff/pending, each
simulation run's time with their total, and the CPU seconds of the whole of make test. In the CI
run above make test took 1,931 s of wall time on 8 cores; its 172 simulation runs took 9,630 s
(CPU of make test 9,654 s) against the plan's 7,200 s. The mean bench took 1,328 to 1,358 s a
corner against the 1,200 s cap of one run; the 40 offset runs 3,912 s (94 to 111 s each, eight
at a time); startup 166 to 170 s; trim 93 to 94 s; the trim DAC bench 3 s, and the trim fault's
reruns of it 3 s a corner; the model bench 20 to 21 s; the flow 115 s; calbench 42 s. The runs
of commits ae900c7 (the same figures), e44a20c, 5f1fa56 and 031ce11 took 10,906, 12,778, 13,776
and 12,087 s: the time of a run moves with the machine's load. On a 2-core machine 9,630 s would
take about 80 minutes of the 120. The CI time budget is not met and stands in signoff/pending,
with the whole-loop exit test: the whole loop stops in ngspice at looser tolerances
(notes/sim-timestep-whole-loop.md). The commit after 3780c58 changes only documents, the
comments of a record bench (bench/count64.sp) and the pending list's wording and figures; it was
not rerun in CI.

Outside CI: `make latch` (latch margins over 40 samples at both extreme corners), `make -j4
crossings` (doc/crossings.rst), `make cmp-offset`, `make r1-count` and `make offset-sweep`
(records in doc/runs/). `PYTHONPATH=python build/venv/bin/python -m mindal.plots` and
`-m mindal.datasheet` redraw the datasheet's curves and table from a sign-off run's folders.

## Layout of the project

ip/ blocks, bench/ ngspice decks and the SystemVerilog benches, model/ the real-number loop
model, rtl/ the start-up calibration logic, flow/ its OpenROAD flow, layout/ the drawing script
of ota1, python/mindal/ product code (gm/ID tables, the SNDR measurement, the model's
parameters, the command benches, the datasheet's curves; tests in tests/), tests/cases/ inputs written here, tests/faults/
planted faults, signoff/ configurations (mindal.toml kind models, ota1.toml kind analog), locked
limits copies and pending list, signoff/records/ the configuration of the recorded runs outside
CI, doc/ the datasheet (datasheet.rst, its generated row table and curves), the review table
(design_review.rst), the crossings record (crossings.rst), records of
sweeps outside CI (runs/) and the layout picture, notes/ design failures with cause and fix.
Design starting point: "The design and implementation of Sigma-Delta modulator for audio
band applications" (master's thesis, National Chiao Tung University, Department of
Communication Engineering, 2009): its section 3.3 (system parameters: second-order CIFB, OSR 64,
Cs1 = 0.2 pF) and section 4.2 (transistor-level design of the OTA, comparator and switches).
