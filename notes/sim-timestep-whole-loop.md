# Whole-loop transient: "timestep too small" at the comparator's strobe

Seen: at `method=gear reltol=1e-3` the startup bench (whole modulator, tt) stops with
"Timestep too small; ... timestep = 2.5e-20: trouble with node vrefp": at 3.76008 us with the
RC-delay clock generator, at 6.75426 us with the clock generator of plain gates (14.9 s of CPU;
`signoff sim <copy at reltol 1e-3> startup --corner tt`, schematic, ota1 extracted). Each stop
falls 4 to 12 ns after a CLK edge: at the strobe (P1D falls, the comparator evaluates) or at
the precharge (P1D rises).

## Cause

Two faults of the simulation, not of the circuit, meet at a latch event.

1. One Newton attempt diverges into NaN. A 1 to 3 ns step begins in the quiet part of a clock
   edge (the delay chain's slow ramp, which the truncation error lets the step double across)
   and ends after the strobe, so one backward-Euler solve must switch the clock generator's
   output stages, CKE, and regenerate the StrongARM and the SR latch at once. For a latch,
   C/dt at a ns step is far below its loop gm (C/gm is tens of ps): the Jacobian is indefinite
   and, where an iterate holds the latch balanced, near singular. The kit's MOS (PSP 103,
   compiled to OSDI) limits no voltage between iterations, and ngspice runs at least 100
   iterations per attempt whatever itl4 says. The iterates swing volts past the rails
   (comparator bench: CKE -4.9 V, T -4.8 V, DP -24 V); in the whole loop at 4.26 us an iterate
   with Y = 0.57 V, YB = 0.77 V threw the next to hundreds of volts, and the PSP evaluation
   returned NaN.
2. Every retry starts from that NaN. An OSDI device is evaluated at the previous Newton
   iterate; the built-in SPICE models predict their bias from the accepted points after a
   rejected step (MODEINITPRED), an OSDI model does not. So the cut to dt/8 repeats from NaN
   down to 2.5e-20 s. The node named is the first node of the deck (vrefp; vdd in the
   comparator bench), not the cause.

Evidence (scratch decks; a Verilog-A probe that prints eight node voltages at every
evaluation, compiled with openvaf and loaded into the rerun deck):
- From the same accepted point (3.76008 us), steps of 19 ps and 0.92 ns run through, a
  1.92 ns step fails and so does every shorter retry after it (tstop set past the point).
- In the comparator + clock generator bench at 20 ns maximum step (the bench's 0.5 ns time
  step is what let the comparator alone run through), the StrongARM core alone stopped at the
  first strobe at each of 12 maximum steps (6 to 50 ns); without its cross-coupled pair, at
  none of 12. Attempts that fail without reaching NaN are recovered by the next cut: passing
  runs show 101-iteration attempts and 10 to 50 V iterates at every strobe.
- Not the cause: no node lacks capacitance; the noise node of every PSP instance stays at
  0 V; cap_cmim and rppd replaced by plain C and R (scratch) moved the stop to 4.76 and
  17.76 us.

## Attempts

1. Circuit (scratch, comparator + clock generator bench, StrongARM core, stops in 12 maximum
   steps): 10 fF on T 4, on DP and DN 0, on LN and LP 2 (not tried in the whole loop); without
   the reset gating or the SR latch it stopped at the first strobe; without the DP/DN precharge,
   2 stops in 6 runs. Each moves the stops; none removes the divergence, which any latch solved
   in one long step can start (a precharge stop at 4.26 us began in the SR latch and the
   y-gated drives).
2. Step control, startup bench, tt, reltol 1e-3, a first version of the plain-gate clock
   generator: maximum step 1 ns stopped at 4.26 us (5.1 s of CPU per simulated us), 2 ns at
   8.76 us, trtol 2 at 12.76 us; chgtol 1e-15 ran 40 us at 4.1 s/us, trtol 1 at 3.9 s/us. With
   the committed clock generator and ota1 extracted, trtol 1 stopped at 3.755 us.
3. Model (scratch only): the kit's PSP 103 Verilog-A rebuilt with Newton limiting. With fetlim
   on Vgs the comparator bench's core stopped at none of 12 maximum steps (12 of 12 with the
   kit's build); with fetlim on Vgs and Vds the startup bench at reltol 1e-3 ran to 37.76 us at
   2.0 s/us (kit's build: 6.75 us), then stopped by the same path through a balanced latch
   iterate. ngspice's limvds broke even an inverter's operating point.

## What stands

Not removed: the divergence is the solver's on any latch, and the NaN restart is ngspice's.
Fixes outside the project: ngspice to restart a rejected step from the last accepted solution;
the kit's PSP 103 to limit its terminal voltages.

Settings measured on the committed clock generator (schematic, ota1 extracted):

| run | `reltol=1e-3 trtol=0.3` | `reltol=1e-4 trtol=1` (the configuration's) |
|---|---|---|
| startup, 40 us, tt / slow_cold / fast_hot | runs, 596 s for the three (4.9 s/us) | tt: 321 s (8.0 s/us) |
| mean, 120 us scratch copy, tt | 618 s (5.1 s/us), 47 ones in 64 | 914 s (7.6 s/us), 47 ones in 64 |
| same, slow_cold / fast_hot | 612 s (5.1 s/us) / 634 s (5.3 s/us) | not run |
| offset, slow_cold, samples 1 to 6 | 4 stop at 0.42 to 0.47 us | all 6 run, 1540 s (7.0 s/us) |

The offset stops come during the supply ramp, in an 11.8 ns step that diverges first in the
bench's divide-by-two flip-flop (a kit latch), then in the clock generator: the same path.
Offsets of the two samples that ran at both settings agree within 2 uV.

So no setting tried is both faster and stop-free: the configuration keeps
`method=gear reltol=1e-4 trtol=1`. The exit test (reltol 1e-3 at ngspice's trtol, 3 s/us or
less) is not met.

## The offset bench's stops on the supply ramp

Seen: in a clean-clone CI run (reltol 1e-4, trtol 1, slow_cold) 3 of the 40 offset samples
stopped: samples 8 and 37 at 0.46 us (the supply at about 0.5 V, the latches of clkgen and of
the bench's flip-flop resolving for the first time), sample 10 at 2.0003 us (the flip-flop's
reset released). Powering the flip-flop from a supply that is on from t = 0 moved the ramp stop
to sample 3 (scratch).

Cause: the divergence above, at the first resolution of each latch on a slow supply ramp,
where the steps are long.

Tried (scratch, samples 1 to 12 at slow_cold): the flip-flop without a reset, and a source
connected to nothing that puts a breakpoint every 0.5 ns over the first 1.2 us, so that no step
through the ramp is longer than 0.5 ns. Sample 8 then ran through, but sample 11 stopped at
0.41 us: short steps alone do not cure the ramp stop.

What stands: the bench as committed (flip-flop reset until 2 us); the row offset_untrimmed is
listed in signoff/pending with its best figure, the worst of the 37 samples that ran.

## Second pass: where the time goes, and the tolerance levers

Profile (mean deck at tt, first 30 us, `rusage all`, scratch copy, schematic with ota1
extracted, `reltol=1e-4 trtol=1`): 1,396 equations, 24,791 accepted and 9,780 rejected time
points, 120,231 Newton iterations, 209 s. Device loading took 186 s (89 %: about 1.5 ms an
iteration, most of it the 315 PSP 103 instances), factorisation 14 s; KLU instead of Sparse
1.3 saved 6 % (not taken). 90 % of the accepted points fall within 20 ns after a CLK edge, in
three clusters (0.5 to 1, 5 to 7.5 and 11.5 to 13.5 ns: the clock generator's edges, the
strobe and the DAC drives). So the cost is set by the points per edge, that is by the
truncation tolerance, and by the device count; the matrix does not matter.

Tolerances tried on the mean deck at tt from t = 0 (45 us unless said; the stops fall at the
strobe, CLK fall + 4.7 ns, from the first cycles after RST is released at 20.25 us):

| options | result | CPU per simulated us |
|---|---|---|
| `reltol=1e-4 trtol=1` (the configuration's) | 30 us through | 7.0 |
| `reltol=1e-4` (trtol 7) | 30 us through; the 308 us bench stopped at 40.75 us (tt) and 57.26 us (fast_hot) | 3.8 |
| `reltol=1e-4 trtol=3` | 45 us through | 5.3 (machine loaded) |
| `method=trap reltol=1e-4 trtol=1` | 30 us through | 4.9 |
| `reltol=1e-3` (trtol 7) | stopped at 20.75 us | 1.9 |
| `reltol=1e-3 trtol=1` | stopped at 25.75 us | |
| `reltol=1e-4`, maximum step 2 ns / 5 ns | stopped at 20.75 / 22.75 us | |
| `reltol=1e-3`, maximum step 1 ns | stopped at 31.75 us | |

The comparator alone (cmp_offset bench, slow_cold, 40 samples, 20 ns maximum step) stopped in
9 samples, each on the first step after a strobe edge began: the step before was 20 ns long
and the one that failed 0.1 ns, with the latch precharged and quiet. A 1 ns maximum step ran
the first of them (sample 1) through; trtol 7, maxord 1 and reltol 1e-5 did not. The record
bench keeps the 1 ns maximum step.

The offset and trim benches have no comparator, only the clock generator's NAND pair and the
bench's flip-flop. On them:
- trtol 7 after a ramp at trtol 1: 5 of 40 samples stopped, each on a flip-flop clock edge
  (P1DB rising, CLK fall + 5.5 ns, or falling, CLK rise + 12.6 ns);
- trtol 7 from 0 s with the clock held low over the ramp: samples 2 and 3 stopped at 0.44 us
  (the supply at 0.47 V), sample 4 at 2.26 us; so the ramp stop is not the clock's;
- trtol 1 over the ramp, then trtol 3, with the clock held low until 1.25 us: 38 of 40 ran
  through; sample 11 stopped at 0.41 us (the ramp) and sample 33 at 2.0003 us (the flip-flop's
  reset released). With the clock running over the ramp, samples 8, 10 and 37 had stopped
  instead; held low, those three ran through. A stopped sample moves, it does not go away.
- offsets from the shortened bench (4 cycles of code 0, 2 cycles a code; 24.6 us) agree with
  the 36.6 us bench (run at trtol 7 after the ramp) within 17 uV in five samples (2, 3, 8,
  10, 37), the weight w8 within 3 uV; in samples 2 and 3 the weights w1 and w2 differ by up to
  34 uV (2 cycles a code against 4: the code change's first cycle counts twice as much), 3 %
  of a step;
- trtol 3 from 0 s (clock held low): 7 of the first 27 samples stopped on the ramp, at 0.42
  to 0.45 us. The ramp needs trtol 1.
- ngspice trap: a stop before the `stop when` pause ends `run`, and the `resume` after it
  starts a second transient from 0 s at the new tolerance; in samples 11 and 33 that second
  run went through and printed figures. The benches now check the time reached before they
  resume, and a stop there ends the run without figures.

The whole loop at `reltol=1e-4 trtol=3` (scratch configuration, `signoff sim ... mean`, the
full 308 us, schematic, ota1 extracted): tt, slow_cold and fast_hot ran through with the
figures of trtol 1 to the last digit printed (192 / 192 / 193 ones, 24.22 / 22.16 / 27.22 uW,
vx2_cm 0.2994 / 0.3003 / 0.3009 V), in 1,921 / 1,951 / 1,989 s with up to 11 runs on the 8
cores, against 2,621 to 2,830 s at trtol 1 in the last CI run. The startup bench at trtol 3:
12.2 / 1.2 / 16.2 us as before, 436 to 458 s. `method=trap` with trtol 3 (1.4 times faster than
gear at trtol 1 in the profile) stopped the startup bench at tt at 28.75 us; not taken.
In the clean-clone CI runs of commits 254ccbb and b86d6e8 the mean bench took 1,737 to 1,795
and 1,489 to 1,508 s a corner, and all 144 simulation runs 12,666 and 11,057 s, against 21,109 s
in the last run of the first pass.

What stands: the configuration keeps `method=gear reltol=1e-4 trtol=1`; the mean and startup
benches set trtol 3; the offset and trim benches hold the clock low over the ramp, run it at
trtol 1 and go on at trtol 3 (trim: 16.42 / 16.34 / 16.62 mV as before, 115 s a corner against
250). The exit test (reltol 1e-3 at ngspice's trtol, 3 s per simulated us) is not met, and the
mean bench stays above the 1,200 s cap of one run: a CPU-time fix needs ngspice to restart a
rejected step from the last accepted point, or the kit's PSP 103 to limit its voltages.

## Third pass: one rerun of a sample that stops on the ramp

Seen: the two offset samples that stop at trtol 1 (11 at 0.413 us on the ramp, 33 at
2.0003 us at the flip-flop's reset release; `signoff sim signoff/mindal.toml offset --corner
slow_cold --samples 33`, schematic, ota1 extracted) stop in the same place on every run: the
stop is repeatable, not a matter of load.

Tried (scratch copies of the two sample decks, each run to the end): the first 3 us at
reltol 1e-5, at trtol 0.3, and at both, then the bench's trtol 3. All six runs went through;
the offsets agree within 0.2 uV across the three settings (sample 11: 1.98168 to 1.98184 mV;
sample 33: -1.38782 to -1.38785 mV), 98 to 124 s a run with 7 runs on the 8 cores.

Fix: the offset and trim benches rerun a transient that stops before the 3 us pause once from
0 s at trtol 0.3 (shorter steps, so no step spans a latch's first resolution), then go on at
trtol 3 as before. They print ramp_reruns (0 or 1); a rerun that stops too ends the run without
figures. Samples 11 and 33 then gave 1.9818 and -1.3878 mV, codes -2 and +1, residuals 0.335
and 0.275 mV; sample 1, which needs no rerun, gave its figures to the last digit. This cures
the stop of a sample, not the solver's divergence: a sample can still stop on its rerun.

In the clean-clone CI runs of e44a20c, ae900c7 and 3780c58 samples 11 and 33 were rerun
(ramp_reruns = 1) and all 40 samples gave figures: untrimmed at most 4.09 mV, calibrated at
most 0.88 mV; the other 38 needed no rerun.

## Fourth pass: the charge tolerance and breakpoints (stage 4, M2)

Tried (scratch copies of the mean deck of the stage 3 circuit, schematic with ota1 extracted,
the first 50 us from t = 0, each run alone on a core, CPU seconds from `time`):

| options after the power-up (the configuration's gear, reltol 1e-4) | 50 us at tt | CPU |
|---|---|---|
| trtol 3 (the bench's) | through | 176 s (3.5 s per us) |
| trtol 1, method trap | through | 179 s |
| trtol 3, KLU | through | 173 s |
| trtol 3, chgtol 1e-13 | stopped at 20.75 us (first strobe after RST) | |
| trtol 3, chgtol 1e-12 | stopped at 27.76 us (0.8 s per us until then) | |
| chgtol 1e-12, breakpoints every 0.5 ns over 20 ns after each CLK edge | stopped at 23.76 us | |
| chgtol 1e-12, breakpoints every 0.5 ns over 12 ns | through, 75 s (1.5 s per us) | |
| chgtol 1e-12, breakpoints every 0.25 ns over 16 ns | through, 144 s | |
| chgtol 1e-13, breakpoints every 0.5 ns over 20 ns | through, 130 s | |

The charge tolerance sets most of the time points (the small charges of the logic's gates sit
below the default chgtol of 1e-14 C, which then sets their truncation bound), so raising it is
the one lever found that is several times faster; but it lets the step grow into a latch's
decision, and the stop of the first pass comes back. The setting that ran the 50 us through at
tt (chgtol 1e-12, 0.5 ns breakpoints over 12 ns) stopped in the full 308 us run at slow_cold
at 33.26 us and at fast_hot at 49.26 us, each 5 to 6 ns after a CLK edge, inside the
breakpoint window: short steps near the strobe do not prevent the divergence. Not taken; the
benches keep their tolerances. trap and KLU save 0 to 2 %.

With the stage 4 clkgen (90 MOS, chop drive in, CHOP = 0) the mean bench at trtol 3 stopped at
tt at 162.26 us (the 84-MOS first cut: ran through, 950 s) and at 192.26 us (90 MOS, sim and
the clean-clone CI run of 89dca36), at fast_hot at 182.26 us (CI), each 12 ns after a CLK rise,
where P1D rises (the comparator's precharge and int2's y-gated drives); slow_cold ran through.
trtol 2.5 stopped at tt at 38.26 us, at the same point of a cycle (scratch copy). The mean and
startup benches now rerun once from 0 s at the configuration's trtol 1 after a stop (print
reruns); the rerun costs the stopped part plus a run about 1.4 times longer. The cause in the
circuit, if any, is not found: the new y-gating shares one Y device between the P1D and P2D
gates, which leaves a node floating when Y is low; not tried without it.

## Fifth pass: the stop at P1D's rise; own Y devices and a step bound (stage 4, M2)

Runs: `signoff sim signoff/mindal.toml mean --corner C` (the full 308 us, trtol 3, schematic
with ota1 extracted), CPU seconds from `/usr/bin/time -v` of the whole command (transistors and
model); scratch copies of the mean deck (first 40 to 200 us, every node saved near the end,
CPU from `time`). The clkgen of stage 4 has 90 MOS (records before this pass said 88).

Seen at the last accepted point of each stop (scratch, tt at trtol 2.5 at 38.2622 us with the
committed clkgen; fast_hot at trtol 3 at 120.263 us with the one below): every node sits at its
rail except DA1's two delay nodes. SA12, kicked above VDD by P1B's edge (1.27 V at tt, 1.40 V at
fast_hot), has ramped down for 4 to 5 ns to 1.0 to 1.1 V, just short of the P1D driver's
threshold; over that quiet ramp the steps have grown to 0.9 to 1.1 ns. The next step, as long,
must take SA12 through the driver's threshold and raise P1D, drop P1DB (the comparator's
precharge), switch one y-gated pair and int1's and int2's P1D switches in one solve: the
divergence of the first pass, with NaN on every cut after it. Where a run went on at the same
point (the other circuit), that attempt was rejected without NaN and the next accepted step was
an eighth of it (0.11 to 0.14 ns).

The shared Y devices (scratch at tt, the cycle before the stop): with Y high the shared head
NH of the two NOR gates was pulled to 0.23 V through the P2D gate's stack in P2 (to P2DN = 0),
kicked to 0.49 V when P2DB rose, and floated there with its three PMOS off when the P1D gate
switched; with Y low the shared foot NG floated at 0.95 to 0.99 V, charged through both NAND
stacks. The P1D gate's edge met the charge that the P2D gate had left. Changed: each of the
four gates has its own Y device (NAND feet NG1, NG2; NOR heads NH1, NH2), 92 MOS; each stack
node now floats only in its own gate's off state, as in any two-input gate and in the stage 3
gating (one Y or !Y device in each of four NANDs). Y drives two gates more (1.8 um of gate);
the clkgen rows are met at tt, slow_cold, fast_hot and the five crossings (crossings record,
section 2.3). Against the shared devices (clkgen bench, both circuits run here): window ratio
6.07 / 3.70 / 8.51 to 5.99 / 3.66 / 8.38 at tt / slow_cold / fast_hot (strobe-to-Y 0.01 to
0.02 ns longer), input-chopper overlap at tt 0.34 to 0.24 V, power at fast_hot 2.107 to
2.110 uW; every other row within 0.001.

| run (trtol) | shared Y (90 MOS) | own Y devices (92 MOS) |
|---|---|---|
| scratch, tt, 2.5 | stopped at 38.26 us (127 s) | 40 us through (131 s); to 200 us: stopped at 57.26 us |
| mean, tt, 3 | stopped at 192.26 us, rerun at trtol 1 | through, reruns 0: 193 ones, 0.78 %FS, 24.17 uW; 1,045 s |
| mean, slow_cold, 3 | through | through, reruns 0: 192 ones, 0 %FS, 22.11 uW; 977 s |
| mean, fast_hot, 3 | stopped at 182.26 us (CI) | stopped at 120.263 us; its rerun at trtol 1 ended by hand for the runs below |
| scratch, fast_hot, 3, to 121 us | through (376 s) | stopped at 120.263 us (368 s) |
| startup, tt / slow_cold / fast_hot, 3 | through | through, reruns 0: 12.2 / 2.2 / 16.2 us; 138 / 126 / 140 s |

So the own Y devices do not remove the cause: they move the stops, as any change does (at tt
at trtol 2.5 from 38.26 to 57.26 us; at fast_hot from 182.26 to 120.263 us, a point the old
circuit runs through). The run-through at tt and slow_cold is the luck of this circuit at these
corners and will move with the next change to any block in the loop. The cause is the solver's
(first pass) on the long step that the delay chain's quiet ramp lets grow just before the phase
with the largest fan-out; the same shape was in the stage 3 generator (its L = 2.5u stages
before a restorer), which ran through. A scratch copy with 1 MOhm from each of the clkgen's ten
stack nodes to its rail (diagnostic only) ran fast_hot past 120.263 us (401 s), which tells as
little.

Trap found on the way: `.tran 20n T TSTART` with T - TSTART under 1 us shortens ngspice's
default maximum step, (T - TSTART)/50, below the bench's 20 ns; a scratch copy saving only its
last 0.4 us (8 ns maximum step) ran past the fast_hot stop that the same copy with a 1 us window
repeats. Scratch copies keep T - TSTART at 1 us or more.

Then a bound on the step where the stops fall, in the mean bench (bench apparatus, a source on
a node of its own): a corner every 1 ns from 6 to 20 ns after each CLK rise. ngspice lands on
each corner and starts the next step at a tenth, so the steps there stay under the 0.9 to
1.1 ns that diverged. Scratch, own Y devices, corners 6 to 18 ns: tt at trtol 2.5 ran 80 us
through (the stop at 57.26 us gone; longest step in the window 0.76 ns) at 3.07 s per
simulated us against 3.02 without; fast_hot at trtol 3 ran past 120.263 us, 367 s against
368 s. The fourth pass's breakpoints (0.5 ns, with chgtol 1e-12) did not prevent stops at the
strobe, where the StrongARM regenerates within tens of ps; at P1D's rise no latch
regenerates, a chain of gates switches, which steps under 1 ns resolve.

| full mean bench, own Y devices, with the step bound (trtol 3) | result | CPU |
|---|---|---|
| tt | through, reruns 0: 193 ones, 0.78 %FS, 24.17 uW | 959 s |
| slow_cold | through, reruns 0: 192 ones, 0 %FS, 22.11 uW | 881 s |
| fast_hot | through, reruns 0: 193 ones, 0.78 %FS, 27.11 uW | 985 s |

The figures are those of the trtol 1 rerun of 89dca36 at tt (193, 0.78 %FS, 24.17 uW) and of
its CI run at slow_cold and fast_hot (error 0 and 0.78 %FS). The startup bench keeps its
tolerance without the bound (it ran through at the three corners above).

Side by side (the record of stage 4's cost), each time with a second clone of the stage 3
commit 9c50c38 started at the same moment on the shared machine: the mean bench at tt took
1,044.7 CPU s against 1,327.2 s without the step bound, 958.9 against 1,217.6 s with it: 0.79
both times, against the aim of 0.8.

What stands: clkgen's own Y devices (a node no longer shared by the P1D and P2D gates; not the
cure) and the mean bench's step bound at P1D's rise, which keeps the steps there under the
length that diverged; the one rerun at trtol 1 after a stop stays as the fallback. Not
removed: the divergence itself (first pass), which a later change can move to another edge
(the strobe, where short steps did not help in the fourth pass).
