# MINDAL

MINDAL is a second-order, 1-bit, fully differential switched-capacitor delta-sigma modulator
(CIFB) IP for the coulomb counter of a power-management chip. It digitizes the battery-current
sense voltage over an 8 kHz band at a 1 MHz clock (OSR 64), +-0.4 V differential full scale, on
IHP SG13G2 sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 125 C), and trims its own offset
at every power-up (a signed 5-bit capacitive trim DAC; the start-up logic that searches the
code is not built yet). Clock, references and bias current come from the chip.

This is stage 2: every analog block at transistor level, the clock generator from plain gates,
ota1 with its CMFB drawn (DRC clean, LVS matched, simulated extracted in every bench of the
modulator), corners and mismatch closed on the schematic, judged by the sign-off tool. The
real-number model, the start-up logic and its flow, and the datasheet are not built yet
(signoff/pending lists them, with the CI time budget, which is not met).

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

"CI" is the clean-clone run of `bash .ci/run` made at the end of stage 2 (8 cores); "sim" a
recorded `signoff sim` run; "crossings" the runs of doc/crossings.rst. ota1's figures are from
its extracted layout; everything else is schematic. Nothing comes from the model, which is not
built. That CI run ended SIGNOFF FAIL on one row: 3 of its 40 offset samples stopped in ngspice
(notes/sim-timestep-whole-loop.md). The row is now listed in signoff/pending with the worst of
the 37 that ran; the model, calibration, logic and flow rows stay pending. Because make test
stops at the first failing configuration, signoff/ota1.toml did not run in it; its figures
come from an earlier `signoff run signoff/ota1.toml` (SIGNOFF PASS). The planted trim fault was
caught. No clean-clone run of the tree with the pending row added has been made.

| row (specification) | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| ota1 DC gain in its integrator network | >= 50 dB | 56.0 | 55.2 | 54.8 | CI, ota1_loop, extracted |
| ota1 phase margin (Cs2 + 0.2 pF load) | >= 60 deg | 76.8 | 80.9 | 72.6 | CI, ota1_loop, extracted |
| ota1 phase margin, drawn block alone | >= 60 deg | 76.8 | 80.9 | 72.6 | signoff run signoff/ota1.toml, extracted |
| ota1 CM loop phase margin | >= 45 deg | 131.2 | 131.3 | 131.6 | CI, ota1_loop, extracted |
| ota2 phase margin (comparator load) | >= 60 deg | 76.2 | 82.4 | 71.3 | CI, ota2_loop, schematic |
| ota2 CM loop phase margin | >= 45 deg | 133.1 | 133.4 | 129.5 | CI, ota2_loop, schematic |
| untrimmed offset, 40 samples at slow_cold | <= 12 mV | | 4.08 worst of 37; 3 samples stopped | | CI, offset, schematic |
| trim range | >= 15 mV | 16.42 | 16.34 | 16.62 | CI, trim, schematic |
| bitstream mean error, half-scale DC, 256 cycles | <= 2 %FS | 0 | 0 | 0.78 | CI, mean, schematic |
| power, supply and references | <= 90 uW at tt | 24.2 | (22.2) | (27.2) | CI, mean, schematic |
| start-up from 0 V, common modes within 20 mV | <= 20 us | 12.2 | 1.2 | 16.2 | CI, startup, schematic |
| ota1 latch margin, 40 samples (own row) | >= 8 % | | 43.6 worst | | CI, ota1_loop, extracted |
| ota2 latch margin, 40 samples (own row) | >= 8 % | | 42.5 worst | | CI, ota2_loop, schematic |
| clkgen non-overlap (own row, 3 to 40 ns) | 3..40 ns | 6.58 | 7.27 | 6.91 | sim, clkgen, schematic; 4.45 at ff 1.32 V -40 C |
| clkgen P1D fall to P2D rise over strobe-to-Y (own row) | >= 2 | 6.80 | 3.87 | 9.90 | sim, clkgen, schematic |
| calibrated offset, SNDR, model agreement, logic and flow rows | | not built | | | pending |

ota1 is drawn (layout/ota1.py, doc/ota1_layout.png): DRC clean and LVS matched in the sign-off
run of signoff/ota1.toml, with the planted layout fault (the cross-coupled gates swapped)
caught by LVS. Every block's shortest bench met its rows at the five crossings of the ranges
(doc/crossings.rst). The comparator resolves in 0.93 / 1.82 / 0.69 ns with the plain-gate
clkgen (sim); the offset bench's bit weights are 1.08 to 1.16 mV (CI, 37 samples).

## Tools this project needs

- `signoff`, the sign-off command of this machine (`signoff help`). It is the project's
  sign-off: it runs the benches at the corners and mismatch samples of the locked rows
  (signoff/mindal.limits.toml, included by signoff/mindal.toml) and holds each figure to the
  specification. Its last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF
  OPEN means that everything that failed is on the pending list (signoff/pending).
- ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk), KLayout (the kit's
  PCells draw ota1; signoff runs the kit's DRC, Magic and netgen for LVS and extraction),
  Python 3 with venv, GNU make, patch.

## The two commands

    make demo          # the main job: the whole modulator at typical on a half-scale input;
                       # prints the bitstream mean (mean_fs, error_pct) and power_uw
    make test          # all set-up (venv, gm/ID tables, ota1's GDS), the project's tests,
                       # then signoff run on each configuration in signoff/

`bash .ci/run` installs what is missing, calls `make test`, and prints signoff/pending, each
simulation run's time with their total, and the CPU seconds of the whole of make test.
The last clean-clone run took 4,375 s for make test on 8 cores (shared with other runs); its
141 simulation runs took 21,109 s against the plan's 7,200, the mean bench 2,621 to 2,830 s a
corner against 1,200: the CI time budget is not met and stands in signoff/pending (its CPU
total line printed 0, a fault of .ci/run mended after it).

Outside CI: `make latch` (latch margins over 40 samples at both extreme corners), `make -j4
crossings` (each block's shortest bench at the crossings; doc/crossings.rst), `make
cmp-offset` (the comparator's input-referred offset over 40 samples at slow_cold; not run
yet over the samples: its bench gave 0.07 mV at tt and 0.01 mV at slow_cold, nominal, sim).

## Layout of the project

ip/ blocks, bench/ ngspice decks, layout/ the drawing script of ota1, python/mindal/ gm/ID
tables (product code, with tests in tests/), tests/cases/ inputs written here, tests/faults/
planted faults, signoff/ configurations (mindal.toml kind models, ota1.toml kind analog), locked
limits copies and pending list, signoff/records/ the configuration of the recorded runs outside
CI, doc/ the review table (design_review.rst), the crossings record (crossings.rst) and the
layout picture, notes/ design failures with cause and fix. Design starting point: "The design and implementation of Sigma-Delta modulator for audio
band applications" (master's thesis, National Chiao Tung University, Department of
Communication Engineering, 2009): its section 3.3 (system parameters: second-order CIFB, OSR 64,
Cs1 = 0.2 pF) and section 4.2 (transistor-level design of the OTA, comparator and switches).
