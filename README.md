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

"CI" is the clean-clone run of `bash .ci/run` at commit b86d6e8 (8 cores, empty HOME; it ended
SIGNOFF OPEN for signoff/mindal.toml and SIGNOFF PASS for signoff/ota1.toml, exit 0); "sim" a
recorded `signoff sim` run; "crossings" the runs of doc/crossings.rst. ota1's figures, and every
modulator bench's ota1, are from its extracted layout (signoff labels the rows "met on the
schematic" because the other blocks are schematics); everything else is schematic. Nothing
comes from the model, which is not built. The one transistor row not met is the untrimmed
offset: 2 of its 40 samples stop in ngspice (notes/sim-timestep-whole-loop.md); it stands in
signoff/pending with the worst of the 38 that ran, as do the model, calibration, logic and
flow rows. The planted trim fault was caught (120 s).

| row (specification) | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| ota1 DC gain in its integrator network | >= 50 dB | 56.0 | 55.2 | 54.8 | CI, ota1_loop, extracted |
| ota1 phase margin (Cs2 + 0.2 pF load) | >= 60 deg | 76.8 | 80.9 | 72.6 | CI, ota1_loop, extracted |
| ota1 phase margin, drawn block alone | >= 60 deg | 76.8 | 80.9 | 72.6 | CI, signoff/ota1.toml, extracted |
| ota1 CM loop phase margin | >= 45 deg | 131.2 | 131.3 | 131.6 | CI, ota1_loop, extracted |
| ota2 phase margin (comparator load) | >= 60 deg | 76.2 | 82.4 | 71.3 | CI, ota2_loop, schematic |
| ota2 CM loop phase margin | >= 45 deg | 133.1 | 133.4 | 129.5 | CI, ota2_loop, schematic |
| untrimmed offset, 40 samples at slow_cold | <= 12 mV | | 4.09 worst of 38; samples 11 and 33 stopped | | CI, offset, schematic with ota1 extracted |
| trim range | >= 15 mV | 16.42 | 16.34 | 16.62 | CI, trim, schematic with ota1 extracted |
| bitstream mean error, half-scale DC, 256 cycles | <= 2 %FS | 0 | 0 | 0.78 | CI, mean, schematic with ota1 extracted |
| power, supply and references | <= 90 uW at tt | 24.2 | (22.2) | (27.2) | CI, mean, schematic with ota1 extracted |
| start-up from 0 V, common modes within 20 mV | <= 20 us | 12.2 | 1.2 | 16.2 | CI, startup, schematic with ota1 extracted |
| ota1 latch margin, 40 samples (own row) | >= 8 % | | 43.6 worst | | CI, ota1_loop, extracted |
| ota2 latch margin, 40 samples (own row) | >= 8 % | | 42.5 worst | | CI, ota2_loop, schematic |
| clkgen non-overlap (own row, 3 to 40 ns) | 3..40 ns | 6.58 | 7.27 | 6.91 | CI, clkgen, schematic; 4.45 at ff 1.32 V -40 C (crossings) |
| clkgen P1D fall to P2D rise over strobe-to-Y (own row) | >= 2 | 6.80 | 3.87 | 9.90 | CI, clkgen, schematic |
| calibrated offset, SNDR, model agreement, logic and flow rows | | not built | | | pending |

ota1 is drawn (layout/ota1.py, doc/ota1_layout.png): DRC clean and LVS matched in CI, with the
planted layout fault (the cross-coupled gates swapped) caught by LVS. Every block's shortest
bench met its rows at the five crossings of the ranges (doc/crossings.rst). In CI the offset
bench's bit weights were 1.08 to 1.22 mV over the 38 samples, and the summing-node common mode
after release 0.3028 to 0.3036 V; the OTA gains over 40 samples at slow_cold 54.2 to 55.9 dB
(ota1) and 53.5 to 55.3 dB (ota2). The comparator's input-referred offset at slow_cold is
6.2 mV sigma, -17.2 to +15.5 mV over 39 of 40 samples (one stopped; make cmp-offset,
doc/runs/cmp_offset_slow_cold_40.txt); the loop shapes it, and no row uses it.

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
In the CI run above make test took 2,274 s of wall time on 8 cores; its 144 simulation runs
took 11,057 s (the CPU total of make test: 11,085 s) against the plan's 7,200 s, and the mean
bench 1,489 to 1,508 s a corner against the 1,200 s cap of one run (offset: 40 runs, 4,686 s;
startup 192 to 200 s; trim 119 to 120 s and the fault's three reruns 343 s). The run before it,
at commit 254ccbb with the same figures, took 12,666 s; the last one of the first pass 21,109 s.
On a 2-core machine these 11,057 s alone would take about 92 minutes of the 120. The CI time
budget is not met and stands in signoff/pending, with the whole-loop exit test
(notes/sim-timestep-whole-loop.md).

Outside CI: `make latch` (latch margins over 40 samples at both extreme corners), `make -j4
crossings` (each block's shortest bench at the crossings; doc/crossings.rst), `make
cmp-offset` (the comparator's input-referred offset over 40 samples at slow_cold; its
record is doc/runs/cmp_offset_slow_cold_40.txt).

## Layout of the project

ip/ blocks, bench/ ngspice decks, layout/ the drawing script of ota1, python/mindal/ gm/ID
tables (product code, with tests in tests/), tests/cases/ inputs written here, tests/faults/
planted faults, signoff/ configurations (mindal.toml kind models, ota1.toml kind analog), locked
limits copies and pending list, signoff/records/ the configuration of the recorded runs outside
CI, doc/ the review table (design_review.rst), the crossings record (crossings.rst), records of
sweeps outside CI (runs/) and the layout picture, notes/ design failures with cause and fix.
Design starting point: "The design and implementation of Sigma-Delta modulator for audio
band applications" (master's thesis, National Chiao Tung University, Department of
Communication Engineering, 2009): its section 3.3 (system parameters: second-order CIFB, OSR 64,
Cs1 = 0.2 pF) and section 4.2 (transistor-level design of the OTA, comparator and switches).
