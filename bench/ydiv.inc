* ------------------------------------------------------------------------------------------
* ydiv.inc - bench y from a kit flip-flop dividing P1DB by two
* ------------------------------------------------------------------------------------------
* ---- Divide-by-two (design review S4) ----
* A kit D flip-flop (sg13g2_dfrbp_1, from the [spice] include of the configuration) toggles
* on every rising P1DB, the comparator's strobe edge, so y changes after P1D falls and before
* P2D rises with the comparator's timing at every corner, and alternates 1, 0.
* Its clock pin stands in for the comparator's load on P1DB. Held in reset until the supply is
* up (2 us), so that it does not toggle on the ramp; released during a P2.
VYRB ybrb_s 0   pwl(0 0 2u 0 2.001u {vdd})
RYRB ybrb_s ybrb 1k
XYDIV ybench ybq p1db ybq ybrb vdd 0 sg13g2_dfrbp_1
