MINDAL count bench: ones over the first 64 decisions after the start-up logic's first reset
* ------------------------------------------------------------------------------------------
* count64.sp - first calibration count from a dead circuit (design review R1, S3)
* ------------------------------------------------------------------------------------------
.include supply_ramp.inc
.include refs.inc
.include clock.inc
.include ../ip/mindal.spice

* ---- CHOP low: straight ----
RCHP chop  0     1k
.include count64.inc
.end
