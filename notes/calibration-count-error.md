# ------------------------------------------------------------------------------------------
# calibration-count-error.md - the residual budget's half count is not a bound
# ------------------------------------------------------------------------------------------

## ---- Seen ----

calbench on the model with unequal trim weights (1.08, 1.15, 1.12, 1.09 mV), swept in 100 uV
steps (scratch), left a residual of exactly 1.000 mV at +-1.30, +-5.78, +-10.02 and
+-14.50 mV, against the architecture's worst case of 0.97 mV (Budgets that the rows rest
on: calibration residual). With nominal weights the worst was 0.88 mV.

## ---- Cause ----

The budget takes the state u1 left at the end of a count as at most half a count (0.39 mV)
of decision error. In the ideal loop the count's error reached 0.74 of a count (0.58 mV):
the end state and the first decisions after the reset add, and with the rounding's half step
(0.55 mV) the worst residual comes to about 0.58 + 0.55 = 1.1 mV for some weight sets. A set
at the +-5 % extremes gave 1.26 mV in a Python copy of the ideal equations (scratch; not in
Icarus). The row's 1.5 mV holds in every case run.

## ---- What stands ----

The logic is kept as the plan states it (d = ones - 512, symmetric tie rule, rounding by one
more count). make offset-sweep over -17 to +17 mV in 0.1 mV steps with the weights of the 38
samples that ran in an earlier CI run gave 0.978 mV worst. In 10 uV steps (make offset-sweep
STEP=0.01 JOBS=5, the weights of all 40 samples of the clean-clone CI run of e44a20c, about
600 s of Icarus a sample) the worst is 1.0046 mV: sample 37 (TRIM0 weight 1.2246 mV) at
+0.22 mV ends on code -1, while +0.21 and +0.23 mV end on code 0; the next worst sample gives
0.9872 mV; no saturation error (doc/runs/offset_sweep_slow_cold.txt). So the plan's 1.0 mV
(design review R3) is missed by 4.6 uV in one narrow window of one sample; it stands in
signoff/pending. The row's 1.5 mV holds. A count accumulated twice over the same windows cut
the error to 0.003 of a count in the Python copy; it is not built (the specification counts
1024 cycles a bit).
