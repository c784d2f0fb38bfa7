# ota1: 53 dB of DC gain with an l = 4u load quad and second stage

Cause: at l = 4u, 1.1 uA/um the NMOS quad has gm/ID 11.4 and gm/gds 50 (nmos_tt), so the
first stage gave 12 (21.6 dB: net load (1 - 0.8) gm_d + gds = 3.3 uS against gm1 = 39 uS) and
the second 40 (32 dB, M2's gds four times the PMOS load's): 53.3 dB against the 56 dB budget.
M2 also drew 3.5 uA instead of 3 (DIBL: VDS 0.58 V against the diode's 0.37 V), idd 12.0 uA.

Fix: quad, M2 and the replica MR1 at l = 8u (same widths, M2 2.4u): 56.3 dB worst over
+-0.3 V, idd 10.9 uA. The longer gates raised the first-stage node capacitance, and the PM fell
to 47 deg with MZ at l = 1u; MZ l swept 1..5u gave 47/63/68/60/50 deg, so l = 3u (68 deg).
