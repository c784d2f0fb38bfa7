# offset bench: summing-node common mode 0.39 V after a two-cycle reset

Seen: the offset bench with RST high for two cycles printed vx_cm_v = 0.392 V at the first P2
after release, against VCMI +- 20 mV (design review R1), at tt.

Cause: the dynamic CMFBs start where the operating point leaves their control nodes (OTA1's
output common mode at 0.115 V at t = 0) and settle by about 2/3 per cycle (refresh caps half
the sense caps): at a release after two cycles the output common mode was still 0.25 V, Cint1
kept that common-mode charge, and when the CMFB then brought the outputs to VCM the summing
nodes rose with them (0.38 V at 10 us), decaying by 0.8 per cycle as Cs1 is refreshed at VCMI.

Fix: the benches start with a power-on reset of 12 cycles (offset, trim, mean), as the start-up
logic does before its first count; the calibration's resets of two cycles then follow a
settled CMFB. With it, vx_cm_v = 0.304 V at tt. The startup row covers the settling itself.
