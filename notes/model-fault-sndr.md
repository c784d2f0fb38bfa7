# ------------------------------------------------------------------------------------------
# model-fault-sndr.md - a starved bias did not move the model's SNDR
# ------------------------------------------------------------------------------------------

## ---- Seen ----

The model-moving fault was first aimed at the SNDR row. A bias diode ten times too wide
(w=20u for 2u: every VBP mirror at about a tenth of its current) gave ota1 a GBW of 1.55 MHz
against 6.79 MHz and a slew of 2.65 V/us against 7.16, and the model bench still read
64.72 dB at tt against 66.35 (row: 60 dB). A diode of l=0.2u for 2u (currents about a third)
read 64.93 dB at tt and 63.79 dB at fast_hot. Neither fault was caught.
(`signoff sim signoff/mindal.toml model --corner tt` on a patched work tree, scratch.)

## ---- Cause ----

The model's SNDR is set by its sampled noise (noise_v about 0.5 mV a cycle, input-referred)
and by quantization, not by the OTAs. Sweeping one parameter of the tt set on the model
alone: ota1 or ota2 gain down to 10 V/V read 62.0 to 65.3 dB; ota1 GBW 1 MHz 66.1 dB,
0.5 MHz 62.5 dB, 0.3 MHz 60.0 dB; slew 0.3 V/us 63.4 dB; noise_v 1 mV 62.3 dB. A loop with
a1 = b1 = 1/4 takes small steps (u1 moves about 0.1 V a cycle), and incomplete linear
settling only scales its coefficients, which a 1-bit loop tolerates.

## ---- Fix ----

The fault is caught by what the budget really rests on: the settling of the first
integrator (architecture, Budgets: Settling: a 0.2 V differential step to 0.1 % within the
420 ns half period). The model bench prints settle1_pct from the model's own settling law
and its extracted GBW, feedback factor and slew; own row ota1_settling (at most 0.1 %) holds
it at every corner: 0.0003 % at tt, 5.1 % with the starved bias. The planted fault
bias_diode_width fails that row.

## ---- The fault's first CI run: no figure at fast_hot ----

Seen: in the CI run of 4dd2e87 the fault gave no value at fast_hot, so it counted as not
caught: the model bench stopped with "step1_v = 0.355 outside 0.36..0.44". Cause: the slew
deck ran 1.2 us, and the starved ota1 had not ended its 0.4 V step by then; the range check
(the step must reach 0.4 V, else the OTA saturated) is right. Fix: the slew deck runs 3.2 us,
so that an OTA at a tenth of its current ends its step (7.53 % settling error at fast_hot in
a scratch run; caught in the CI runs of 7be15ca and 031ce11); the check stays.
