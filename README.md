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

"CI" figures come from the last clean-clone run of `bash .ci/run`. Its verdict is not SIGNOFF
PASS: the model, the calibration logic and its flow are not built (signoff/pending).

| row (specification) | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| ota1 DC gain in its integrator network | >= 50 dB | 56.3 | 55.5 | 55.2 | CI, ota1_loop, schematic |
| ota1 phase margin (Cs2 + 0.2 pF load) | >= 60 deg | 68.1 | 72.7 | 63.3 | CI, ota1_loop, schematic |
| ota1 CM loop phase margin | >= 45 deg | 131.5 | 131.3 | 132.3 | CI, ota1_loop, schematic |
| ota2 phase margin (comparator load) | >= 60 deg | 76.2 | 82.4 | 71.3 | CI, ota2_loop, schematic |
| ota2 CM loop phase margin | >= 45 deg | 133.1 | 133.4 | 129.5 | CI, ota2_loop, schematic |
| untrimmed offset, 40 samples at slow_cold | <= 12 mV | | 3.51 worst of 40 (sigma 1.33) | | CI, offset, schematic |
| trim range | >= 15 mV | 16.45 | 16.36 | 16.62 | CI, trim, schematic |
| bitstream mean error, half-scale DC, 256 cycles | <= 2 %FS | 0.78 (191 ones) | 0 (192) | 0 (192) | CI, mean, schematic |
| power, supply and references | <= 90 uW at tt | 25.8 | (23.3) | (29.6) | CI, mean, schematic |
| start-up from 0 V to all common modes within 20 mV | <= 20 us | 12.2 | 4.2 | 15.2 | CI, startup, schematic |
| ota1 latch margin, 40 samples at slow_cold (own row) | >= 8 % | | 44.0 worst | | CI, ota1_loop, schematic |
| ota2 latch margin, 40 samples at slow_cold (own row) | >= 8 % | | 42.5 worst | | CI, ota2_loop, schematic |
| calibrated offset, SNDR, model agreement, logic and flow rows | | not built | | | pending |

Other figures of the same CI run (schematic): trim LSB 1.097 / 1.091 / 1.110 mV, sign errors
0 at every corner; u1 and u2 swings 0.22 V and 0.22 to 0.245 V differential; OTA2's summing
node common mode over P1 0.300 / 0.301 / 0.306 V (VCMI 0.30); ota1 10.9 uA, ota2 5.3 uA at
tt. From design-time runs (signoff sim, schematic; doc/review.md): clkgen non-overlap 29.6 ns
at tt, 23.8 ns at ff 1.32 V -40 C, 34.8 ns at slow_cold, 2.6 uW; comparator 0 errors at
+-1 mV, 0.94 ns to resolve at tt, 0.11 uW.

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

`bash .ci/run` installs what is missing, calls `make test` and prints signoff/pending and each
bench's wall time. The last clean-clone run ended SIGNOFF OPEN in 42 minutes (make test 2549 s),
the planted fault caught.

## Layout of the project

ip/ blocks, bench/ ngspice decks, python/mindal/ gm/ID tables (product code, with tests in
tests/), tests/cases/ inputs written here, tests/faults/ planted faults, signoff/ configuration,
locked limits copy and pending list, doc/ review tables, notes/ design failures with cause and
fix. Design starting point: "The design and implementation of Sigma-Delta modulator for audio
band applications" (master's thesis, National Chiao Tung University, Department of
Communication Engineering, 2009): its section 3.3 (system parameters: second-order CIFB, OSR 64,
Cs1 = 0.2 pF) and section 4.2 (transistor-level design of the OTA, comparator and switches).
