.. ------------------------------------------------------------------------------------------
.. datasheet.rst - MINDAL datasheet
.. ------------------------------------------------------------------------------------------

=======================================================================================
MINDAL: second-order switched-capacitor delta-sigma modulator with start-up offset trim
=======================================================================================

1. Description
==============

MINDAL is a second-order, 1-bit, fully differential switched-capacitor delta-sigma modulator
(CIFB) for the coulomb counter of a power-management chip. It digitizes the battery-current
sense voltage over an 8 kHz band at a 1 MHz clock (OSR 64) with +-0.4 V differential full
scale, on IHP SG13G2 sg13_lv devices at 1.2 V. At every power-up its start-up logic shorts the
input and searches the code of a signed 5-bit capacitive trim DAC, so that the offset that a
coulomb counter would integrate for hours is trimmed to within +-1.5 mV. Clock, references and
bias current come from the chip.

Every figure in this datasheet names its run and its source: transistors (schematic, with
ota1 from its extracted layout), or the real-number model (model/mindal_model.sv) with its
parameters from transistor block benches at the same corner. ngspice has no periodic noise
analysis: the model's noise is an estimate from .noise of each phase's static network,
integrated over the band that phase samples.

2. Block diagram
================

The loop and its blocks are drawn below; one block a file in ip/, the top is ip/mindal.spice.

::

              CAL                 TRIM[4:0]
               |                      |
   INP/INN --[int1: Cs1 0.2p, Cint1 0.8p]--ota1--u1--[int2: Cs2 0.2p, Cdac2 0.1p, Cint2 0.4p]--ota2--u2
               ^       ^ trimdac (rppd taps)              ^                                      |
     VREFP/VREFN by y  |                        VREFP/VREFN by y                          comparator
               |       |                                  |                               (StrongARM +
               +-------+------------- y <-----------------+--------------------------------  SR latch)
   CLK --> clkgen: P1, P1D, P2, P2D (non-overlapping, delayed) and the y-gated DAC drives    DOUT = y
   IBIAS --> bias: VBP for the OTA mirrors

   CLK, DOUT --> calibration (rtl/calibration.sv) --> RST, CAL, TRIM[4:0], DONE

Coefficients a1 = b1 = Cs1/Cint1 = 1/4, c1 = Cs2/Cint2 = 1/2, a2 = Cdac2/Cint2 = 1/4, from
0.1 pF cap_cmim units. With x and y in units of VREF = VREFP - VREFN = 0.4 V:

::

   u1[n+1] = u1[n] + b1 x[n] - a1 y[n] + b1 (vos + vtrim)/VREF
   u2[n+1] = u2[n] + c1 u1[n+1] - a2 y[n]
   y[n+1]  = sign(u2[n+1])

3. Pins
=======

The analog core (ip/mindal.spice) has the pins of the first table; the start-up logic
(rtl/calibration.sv) those of the second.

.. list-table::
   :header-rows: 1
   :widths: 18 16 22 44

   * - Pin
     - Kind
     - Level at typical
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V, 0 V
     - one supply for every block
   * - INP, INN
     - analog in
     - VCM +- 0.2 V
     - input; full scale +-0.4 V differential
   * - VREFP, VREFN
     - reference
     - 0.8 V, 0.4 V
     - DAC reference and trim divider
   * - VCM
     - reference
     - 0.6 V
     - input and output common mode
   * - VCMI
     - reference
     - 0.30 V
     - OTA input common mode (PMOS pairs)
   * - IBIAS
     - reference
     - 1 uA drawn out
     - bias current into the diode of bias
   * - CLK
     - digital in
     - 1 MHz, 50 %
     - P1 while high, P2 while low
   * - RST
     - digital in
     - high resets
     - both integrators' differences to 0, summing nodes to VCMI, comparator latch cleared
       (DOUT low); changed only at the start of a P1
   * - CAL
     - digital in
     - high shorts
     - disconnects INP/INN, Cs1 samples VCM on both sides
   * - CHOP
     - digital in
     - static
     - 0: ota1 straight (every row of section 5 is judged so); 1: ota1 chopped at fs/2
       (section 7); changed only with RST high, at the start of a P1
   * - TRIM[4:0]
     - digital in
     - static
     - TRIM4 sign, TRIM3:0 magnitude; input-referred correction
       (-1)^TRIM4 x TRIM[3:0] x about 1.1 mV (a positive code raises the offset)
   * - DOUT
     - digital out
     - CMOS
     - y; changes after P1D falls (CLK fall + about 5 ns), valid through P2 and the next P1

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - Pin
     - Kind
     - Function
   * - clk
     - in
     - the modulator's CLK; every output changes on its rising edge (the start of a P1)
   * - rst_n
     - in
     - power-on reset, asserted asynchronously, released through two synchroniser stages
   * - dout
     - in
     - DOUT, sampled on the rising edge
   * - chop_req
     - in
     - the mode asked for: taken while the logic is held in reset, latched at the release;
       a change later waits for the next reset
   * - rst, cal, trim[4:0]
     - out
     - to RST, CAL and TRIM[4:0]
   * - chop
     - out
     - to CHOP: the latched request, the mode in which the trim code is searched
   * - done
     - out
     - the search has ended; TRIM is held

4. Operating conditions
=======================

The rows of section 5 are judged at three corners; the crossings of these ranges were run
once outside CI (doc/crossings.rst).

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 15 35

   * - Corner
     - Process
     - VDD
     - Temperature
     - Passives (rppd, cap_cmim)
   * - tt
     - typical
     - 1.2 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - worst case
   * - fast_hot
     - ff
     - 1.32 V
     - 125 C
     - best case

Mismatch rows take 40 fixed-seed samples at slow_cold.

5. Characteristics
==================

The table gives every row of the specification and the project's own rows with the figure at
each corner (for mismatch rows the worst of the samples), from the clean-clone CI run of commit
cf5eed4 (`signoff run signoff/mindal.toml`; ota1 extracted, the other blocks schematic, chop1
straight with CHOP = 0 for every row of the specification). The
row's text says whether its figure comes from transistors or from the model. Where a row was not
measured, the reason stands in section 11.

.. include:: datasheet_rows.rst

6. Timing
=========

The phases of one cycle are given in the table below (one side of each integrator; the other is
mirrored). The summing-node switches (P1, P2) open before the left-plate switches (P1D, P2D):
bottom-plate sampling, so their charge injection does not depend on the signal.

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 30

   * - Phase
     - int1
     - int2
     - comparator
   * - P1 (CLK high)
     - Cs1 samples INP (VCM while CAL) on P1D, right plate at VCMI; trim caps on tap B
     - integrates: Cs2 left plate to VCM, Cdac2 to VREFN (y = 1) or VREFP, right plates to
       the summing node
     - precharges; the SR latch holds y
   * - P1D falls
     -
     - summing node floats: u2 frozen
     - strobes u2; DOUT settles before P2D rises
   * - P2 (CLK low)
     - integrates: Cs1 left plate to VREFP (y = 1) or VREFN on P2D, right plate to the
       summing node; trim caps on tap A
     - Cs2 samples u1 on P2D, right plate at VCMI; Cdac2 between VCM and VCMI
     - holds y

RST high holds both summing nodes of each integrator at VCMI and shorts its outputs together,
so each Cint keeps its common-mode charge (VCM - VCMI) and loses its difference.

Within each 1 us cycle, measured on the schematic by the clkgen bench (rows clkgen_* of
section 5): P1 and P2 never overlap (5.4 to 6.2 ns at the three corners, CI run of cf5eed4;
3.63 ns at ff, 1.32 V, -40 C, the crossings record doc/crossings.rst); P1D and P2D open about 5 ns after P1 and P2 (bottom-plate sampling);
the comparator strobes u2 when P1D falls, and DOUT settles before P2D rises. The first
integrator settles its step within the 420 ns left of a half period (row ota1_settling, from
the model's GBW, feedback factor and slew).

7. Modes
========

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - CHOP
     - chop1 (between int1 and ota1)
     - use
   * - 0
     - straight: X1P-INP, X1N-INN, OUTP-O1P, OUTN-O1N
     - the specification's circuit; every row of section 5
   * - 1
     - swapped at every P1 start after RST falls (crossed first): both pairs crossed
       every second cycle
     - ota1's offset and 1/f noise move to fs/2; what is injected on int1's side stays

chop1 (ip/chop1.spice, 12 MOS, no supply current): the input chopper, four NMOS 0.4u/0.13u in
two mirrored pairs on a fast non-overlapping pair of its own (ICS, ICX), and the output
chopper, four transmission gates 4u/0.5u on the chop drive CS, CSB, CX, CXB, whose makes come
2 ns or more after its breaks (clkgen). The input pair swaps within a gate delay inside the
output chopper's break, so ota1's inputs float for no longer: on the shared, slower drive they
picked up about 2 mV of offset at each chop period (notes/chop-swap-settling.md). The chop
state is reset to straight by RST and held straight by CHOP = 0; every chop edge falls inside
P1, after P2D has fallen, and is done well before P2 rises (rows clkgen_chop_* and
clkgen_ichop_*). The start-up logic searches the trim code in the mode it latched; a code
searched in one mode is wrong in the other by up to the whole untrimmed offset, since the
trim DAC injects on int1's side of the chopper (design review M1).

Chopped offset (offset bench, CHOP = 1 and TRIM = 0 after RST over two P2s, drift of u1 over two
chop periods with the bench's y held once in each, so that u1 averages 0 as in the loop at zero
input; transistors, CI run of cf5eed4, 40 samples at slow_cold): -0.07 mV mean, 0.13 mV spread,
0.39 mV worst (sample 20), 31 of 40 within the own row's 0.15 mV, against up to 4.05 mV
straight. The residual goes with ota1's offset (-0.083 of it, correlation -0.82), which the
circuit's symmetry allows only where the chop drive's swap to straight and swap to crossed
differ; with ideal mirror-image drives one sample read +0.41 mV against -0.64 mV (scratch,
circuit of 7b45caf, whose draws differ from those of section 5). Of the switches on int1's side,
int1's add +0.06 to +0.09 mV, the trim DAC's +-0.05 and chop1's +-0.013 (two samples, the others
ideal; scratch, circuit of 7b45caf; notes/chop-residual-terms.md). At zero input the loop's idle
pattern (y = 1, 0) locks to the chop state, both at fs/2, and the same drive asymmetry then adds
a term whose sign follows the phase of the lock: -0.74 and +0.30 mV for the two phases in one
sample, -1.93 mV in another (scratch, circuit of 7b45caf; design review N10): the chopped mode
is not fit for a coulomb counter's zero-current reading until the drive is made symmetric
(section 11). At each swap the summing nodes step by twice ota1's offset within 1 +- 10 % in
every sample (worst deviation 0.092; row chop_swap); the drift's straight offset reads that
offset times about 1.18, as the trim DAC's plates read it too (design review N9). chop1 costs
ota1 1.4 / 3.4 / 1.3 deg of phase margin at tt / slow_cold / fast_hot (ota1_loop with and
without chop1, extracted ota1, sim), within the plan's 5 deg; crossed, the margin is the same
(row ota1_pm_crossed). The chop drive adds 0.15 uW to clkgen at tt (clkgen bench, CHOP = 1
against 0, sim).

Chopped whole loop against the model (make chop64; doc/runs/chop64_slow_cold.txt,
chop64_ff_cold_high.txt; transistors, schematic with ota1 extracted; mismatch sample 20, the
largest untrimmed offset of the 40 at slow_cold; CHOP = 1, CAL = 1, TRIM = 0): over the first 64
decisions after RST, 32 ones on transistors and 32 on the model at slow_cold and at ff, 1.32 V,
-40 C, the model's offsets from the same sample's offset run (straight 4.05 / 4.17 mV, chopped
-0.39 / -0.13 mV). chop1 is crossed in the first P2 after the release and swaps in each of the 63
following cycles. A chopper stuck in either state reads 32 or 31 on the model; its count falls
two counts away only from 18 mV of ota1's offset, so the count cannot tell a stuck chopper at
this circuit's offsets; chop_swap can.

8. Start-up calibration
=======================

rtl/calibration.sv runs once after its power-on reset, clocked by CLK:

1. CAL = 1, RST = 1, TRIM = 0 for 26 cycles after the reset's release (two synchroniser
   cycles and 24 more; the common-mode loops settle from power-up, and at least 20 are needed).
2. Sign: RST falls, the ones of DOUT are counted over 1024 cycles, d = ones - 512. d > 0 (a
   positive offset) sets TRIM4 = 1, a negative correction.
3. Magnitude, TRIM3 to TRIM0: for each bit the trial code is set with RST high for 2 cycles,
   then 1024 cycles are counted; the bit is kept while the correction has not overshot (d
   seen from the sign found is >= 0; a tie keeps the bit).
4. Rounding: one more count of the next code; the code with the smaller ``|d|`` is kept (a tie
   takes the next code). The code saturates at +-15 and never wraps.
5. CAL = 0 and RST high for 2 cycles, then RST = 0 and DONE = 1; TRIM is held.

The trim DAC alone, on ideal virtual grounds with ideal phases (trimdac bench, schematic, CI
run of cf5eed4), corrects +15.86 / +15.94 / +16.31 mV at code +15 and -16.28 / -16.11 /
-16.53 mV at code -15 at tt / slow_cold / fast_hot, as an input over Cs1; in the modulator
(trim bench) the range is 16.41 / 16.36 / 16.53 mV. Over the 40 mismatch samples at slow_cold
each bit's correction over its weight is 1.149 to 1.260 mV (TRIM0), 1.129 to 1.215 mV (TRIM1),
1.110 to 1.143 mV (TRIM2) and 1.083 to 1.122 mV (TRIM3) (offset bench, same run).

One count of ones is 0.78 mV at the input. DONE rises 6,188 cycles after the reset's release
(6.19 ms at 1 MHz), or 5,161 cycles when the code saturates (no rounding count): Icarus runs of
the logic on the model (calbench, scratch runs).

9. Typical curves
=================

The curves are drawn by python/mindal/plots.py from the folders of the CI run of commit
cf5eed4 (section 5).

.. figure:: spectrum_model_tt.png

   Output spectrum at -6 dBFS, tone in bin 33 (4.03 kHz), 8192-point Hann window; model at tt.

.. figure:: sndr_level_model.png

   SNDR against input level; model at the three corners.

.. figure:: offset_samples.png

   Input-referred offset over the 40 mismatch samples at slow_cold: before trim (transistors),
   after the start-up search (model, with each sample's offset and trim weights) and with
   CHOP = 1 and TRIM = 0 (transistors), CI run of cf5eed4.

.. figure:: offset_temperature.png

   Offset against temperature of samples 1, 15 and 16 at ss, 1.08 V and ff, 1.32 V: untrimmed
   and with CHOP = 1, TRIM = 0 (transistors), and trimmed with the code found at 27 C, held
   (search on the model); make offset-temp OTSAMPLES=16 on the circuit of a37f0ce,
   doc/runs/offset_temperature.txt.

.. figure:: ota1_loop_gain.png

   ota1 loop gain in its integrating-phase network, extracted layout, three corners.

10. Layout
==========

ota1 with its CMFB is drawn by layout/ota1.py on the kit's PCells: the input pair as a
common-centroid array with dummies, the load quad interdigitated, the Miller and CMFB
capacitors mirrored about the axis, guard rings. It is DRC clean and LVS matched in
signoff/ota1.toml, and every bench of the modulator simulates its extraction. The other blocks
are not drawn.

.. figure:: ota1_layout.png

   ota1 with its CMFB.

11. Open items
==============

What the run of section 5 did not meet or did not measure is listed below; signoff/pending
holds the same list for CI.

- Chopped offset (row offset_chopped): see section 7; not met after three recorded attempts.
  The chop drive's two swaps are not mirror images: the residual goes with ota1's offset, and at
  zero input the loop's idle pattern locks to the chop state with a term whose sign follows the
  phase of the lock (design review N10). int1's summing-node switches were not shrunk (design
  review M4).
- Chopped whole loop against the model (make chop64, section 7): the 64-decision count cannot
  tell a stuck chopper at this circuit's offsets; chop_swap does.
- Offset against temperature (section 9): samples 1, 15 and 16 of the circuit of a37f0ce;
  the draws of the present circuit differ (clkgen's two added devices move them).
- CI time: 7,952 CPU seconds of make test, within the 12,000 s cap, against the plan's 7,200
  (CI, cf5eed4); the mean bench 1,034 to 1,054 s a corner, within the 1,200 s cap of one run,
  with no rerun; side by side with stage 3 the mean bench at tt took 0.79 of its CPU seconds
  (aim 0.8), the offset sample 0.85 (aim 0.9).
  The whole-loop exit test (reltol 1e-3, at most 3 s per simulated microsecond) is not met:
  ngspice stops with "timestep too small" at looser tolerances, where a long Newton step
  through a resolving latch diverges (the kit's PSP 103 has no voltage limiting) and ngspice
  retries from the diverged iterate.
- Calibration residual on the model over -17 to +17 mV in 10 uV steps with the 40 samples'
  weights (make offset-sweep, CI run e44a20c's weights): worst 1.0046 mV in sample 37 at
  +0.22 mV, against the plan's 1.0 mV (design review R3); the row's 1.5 mV is met. The count
  of 1024 cycles errs by up to 0.74 of a count, not the half count the plan budgets.
- Not run: the SNDR comparison against an independent package (the deltasigma package does not
  import on this Python); any layout but ota1's.
- The model's noise is an estimate from .noise (no periodic noise analysis in ngspice); its
  settling window is the plan's 420 ns at every corner, not measured from clkgen.

12. Reference
=============

The design started from the master's thesis "The design and implementation of Sigma-Delta
modulator for audio band applications" (National Chiao Tung University, Department of
Communication Engineering, 2009), section 3.3 (system parameters) and section 4.2 (OTA,
comparator and switches).
