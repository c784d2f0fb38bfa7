# offset and trim benches: u1 read with the wrong sign

Seen: a scratch sign test of int1 and int2 (ideal amplifiers in place of the OTAs, not
committed) found that bench/offset.sp and bench/trim.sp took u1
as v(o1p) - v(o1n). The loop state is u1 = v(o1n) - v(o1p): Cint1 runs from X1P (OTA1's INP)
to O1N, so O1N rises with INP. The offset's sign would have been reversed (its magnitude was
right), and the trim bench would have printed sign_errors = 10 and a negative range_mv for a
correct trim DAC.

Fix: both benches take u1 = v(o1n) - v(o1p) through a vector (`let u1 = ...`); the form
v(o1n,o1p) inside meas was refused by ngspice ("no such vector"). At tt the trim bench then
prints sign_errors = 0 and range_mv = 16.47.
