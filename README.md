# MINDAL

MINDAL is a second-order, 1-bit, fully differential switched-capacitor delta-sigma modulator
(CIFB) IP for the coulomb counter of a power-management chip. It digitizes the battery-current
sense voltage over an 8 kHz band at a 1 MHz clock (OSR 64), +-0.4 V differential full scale, on
IHP SG13G2 sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 125 C), and trims its own offset
at every power-up (a signed 5-bit capacitive trim DAC; the start-up logic that searches the
code is not built yet). Clock, references and bias current come from the chip.

This is the first cut: every analog block at transistor level, the whole modulator working at
typical, judged by the sign-off tool. The drawn ota1, the real-number model, the start-up logic
and its flow, and the datasheet are not built yet (signoff/pending lists them).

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

All figures are schematic simulations (no block is drawn yet); none comes from the model,
which is not built. "CI" is the sign-off run of `bash .ci/run`; "sim" is a recorded
`signoff sim signoff/mindal.toml BENCH --corner C` run (doc/review.md lists them).

RESULTS_TABLE

## Tools this project needs

- `signoff`, the sign-off command of this machine (`signoff help`). It is the project's
  sign-off: it runs the benches at the corners and mismatch samples of the locked rows
  (signoff/mindal.limits.toml, included by signoff/mindal.toml) and holds each figure to the
  specification. Its last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF
  OPEN means that everything that failed is on the pending list (signoff/pending).
- ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk), Python 3 with venv,
  GNU make, patch.

## The two commands

    make demo          # the main job: the whole modulator at typical on a half-scale input;
                       # prints the bitstream mean (mean_fs, error_pct) and power_uw
    make test          # all set-up (venv, gm/ID tables), the project's tests, then
                       # signoff run on each configuration in signoff/

`bash .ci/run` installs what is missing, calls `make test` and prints signoff/pending.

## Layout of the project

ip/ blocks, bench/ ngspice decks, python/mindal/ gm/ID tables (product code, with tests in
tests/), tests/cases/ inputs written here, tests/faults/ planted faults, signoff/ configuration,
locked limits copy and pending list, doc/ review tables, notes/ design failures with cause and
fix. Design starting point: "The design and implementation of Sigma-Delta modulator for audio
band applications" (master's thesis, National Chiao Tung University, Department of
Communication Engineering, 2009): its section 3.3 (system parameters: second-order CIFB, OSR 64,
Cs1 = 0.2 pF) and section 4.2 (transistor-level design of the OTA, comparator and switches).
