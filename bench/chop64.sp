MINDAL chop64 bench: ones over the first 64 decisions after RST with CHOP = 1
* ------------------------------------------------------------------------------------------
* chop64.sp - the chopped whole loop's first 64 decisions (design review M5)
* ------------------------------------------------------------------------------------------
.include supply_ramp.inc
.include refs.inc
.include clock.inc
.include ../ip/mindal.spice

* ---- CHOP high from power-up: the start-up logic's latched request, through 1 kOhm ----
VCHP chp_s 0 {vdd}
RCHP chp_s chop  1k
.include count64.inc
.end
