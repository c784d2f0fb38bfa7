..
   ------------------------------------------------------------------------------------------
   crossings.rst: MINDAL blocks at the crossings of the ranges
   ------------------------------------------------------------------------------------------

MINDAL at the crossings of its ranges
=====================================

1. Runs
-------

Each block's shortest bench ran once at each crossing that the specification's ranges allow,
outside CI, by `make -j4 crossings` (signoff sim on signoff/records/records.toml, one bench at
one corner a run; logs in build/crossings/, not committed). All figures are schematic
simulations as signoff sim reports them, at the configuration's `method=gear reltol=1e-4
trtol=1`, with the blocks of commit d229b73 (plain-gate clkgen, ota1 at l = 6 um). The loop
benches ran their 40 fixed-seed mismatch samples too, because the latch-margin rows carry
samples; the nominal run is given first, the worst sample in brackets.

The crossings are these corners.

================  =======  =======  =======  ==================  ================================
corner            MOS      VDD (V)  T (C)    resistors, caps     crossing
================  =======  =======  =======  ==================  ================================
ff_hot_low        ff       1.08     125      bcs                 fast and hot at low supply
ss_hot_low        ss       1.08     125      wcs                 slow and hot at low supply
ff_cold_high      ff       1.32     -40      bcs                 fast and cold at high supply
ss_passives_bcs   ss       1.08     -40      bcs                 slow MOS against fast passives
ff_passives_wcs   ff       1.32     125      wcs                 fast MOS against slow passives
================  =======  =======  =======  ==================  ================================

2. Results
----------

Every row that the benches feed was met at every crossing; no block stopped working. The
figures follow, one table a bench.

2.1 ota1_loop (rows ota1_gain >= 50 dB, ota1_pm >= 60 deg, ota1_cm_pm >= 45 deg, own row
ota1_latch_margin >= 8 %; plan: PM >= 62 deg at the crossings, GBW >= 5 MHz)

================  ===========  ===============  ===========  ============  ==================
corner            gain (dB)    PM (deg)         GBW (MHz)    CM PM (deg)   latch margin (%)
================  ===========  ===============  ===========  ============  ==================
ff_hot_low        53.5         72.5 [67.2]      5.94         131.7         51.8 [50.1]
ss_hot_low        52.8         78.7 [74.5]      4.87         131.0         51.6 [49.8]
ff_cold_high      57.2         74.4 [66.3]      9.03         127.6         44.1 [41.0]
ss_passives_bcs   55.2         77.0 [70.5]      8.73         128.9         46.7 [43.6]
ff_passives_wcs   54.9         76.6 [71.5]      5.07         130.6         52.1 [50.4]
================  ===========  ===============  ===========  ============  ==================

The plan's GBW budget of 5 MHz is missed at ss_hot_low (4.87 MHz, nominal); it is a budget of
the plan, not a row, and the settling it serves is shown by the switch bench and by the mean
bench's error at the corners.

2.2 ota2_loop (rows ota2_pm >= 60 deg, ota2_cm_pm >= 45 deg, own row ota2_latch_margin >= 8 %)

================  ===========  ===============  ===========  ============  ==================
corner            gain (dB)    PM (deg)         GBW (MHz)    CM PM (deg)   latch margin (%)
================  ===========  ===============  ===========  ============  ==================
ff_hot_low        51.3         71.5 [69.1]      4.81         129.9         48.2 [45.7]
ss_hot_low        49.3         80.4 [78.3]      4.20         125.2         50.0 [47.3]
ff_cold_high      57.9         71.0 [67.2]      7.28         137.3         42.5 [38.5]
ss_passives_bcs   54.3         78.4 [75.6]      7.81         135.8         46.5 [42.5]
ff_passives_wcs   55.1         75.3 [72.6]      4.03         127.3         48.4 [46.0]
================  ===========  ===============  ===========  ============  ==================

One mismatch sample at ss_passives_bcs printed an ota2 gain of 24.9 dB against 54.3 dB
nominal. The cause was the bench: one ac of its gain sweep started from the previous point's
solution and found a wrong operating point (review table, finding N3). With an op before each
ac the 40 samples give 53.5 to 55.3 dB (signoff sim on signoff/records/records.toml, after
commit 1cd3185).

2.3 clkgen (own rows: non-overlap 3 to 40 ns, P1 to P1D and P2 to P2D >= 2 ns, window ratio
>= 2, drive overlap 0, power <= 6 uW at tt; the chop drive's break >= 1 ns, edges inside P1,
the input chopper's pair below 0.5 V together and making before the output chopper)

The clkgen of stage 4 (92 MOS: the DB delay chains removed, the chop drive and the input
chopper's pair added, each y-gated gate with its own Y device), `signoff sim
signoff/records/records.toml clkgen --corner C`, schematic, rerun for this record after commit
ba20ec5:

================  =======  =======  =======  ========  =====  =====  ======  ======  ========
corner            non-ov.  P1-P1D   P1D-P2D  strobe-Y  ratio  power  chop    chop    ICS/ICX
                  ns       ns       ns       ns               uW     break   early   ahead
                                                                     ns      ns      ns
================  =======  =======  =======  ========  =====  =====  ======  ======  ========
ff_hot_low        7.19     6.86     9.77     1.27      7.70   1.32   3.73    0.54    3.93
ss_hot_low        9.28     8.63     12.49    2.19      5.69   1.08   5.78    1.00    6.17
ff_cold_high      3.63     3.41     5.26     0.82      6.39   1.49   1.79    0.37    1.96
ss_passives_bcs   6.02     5.44     8.73     2.28      3.83   0.93   2.67    1.01    2.99
ff_passives_wcs   6.08     5.82     7.99     1.01      7.93   2.35   3.56    0.38    3.83
================  =======  =======  =======  ========  =====  =====  ======  ======  ========

The y-gated drives never overlapped (0 ns at every crossing); no timing measure failed; the
input chopper's gates were at most 0.29 V together. Against the 90-MOS clkgen with one Y
device shared by the P1D and P2D gates (commit 89dca36), Y drives two gates more: the
strobe-to-Y time is 0.01 to 0.02 ns longer and the window ratio 1 to 2 % lower; the other
columns agree within 0.01. The stage 3 clkgen (100 MOS, commit d229b73) gave non-overlap 8.42 /
10.69 / 4.45 / 7.28 / 6.91 ns and ratio 9.14 / 6.82 / 7.07 / 3.99 / 9.66 at the same crossings;
the thinnest margins now are the non-overlap at ff_cold_high (3.63 ns against 3) and the chop
drive's early edge (0.37 ns after P2D has fallen, at ff).

2.4 comparator (0 errors at +-1 mV after -+100 mV; Y held through the next precharge)

================  ========  ===============  ==========
corner            errors    resolve (ns)     power (uW)
================  ========  ===============  ==========
ff_hot_low        0         0.91             0.22
ss_hot_low        0         1.54             0.09
ff_cold_high      0         0.60             0.13
ss_passives_bcs   0         1.74             0.08
ff_passives_wcs   0         0.72             0.33
================  ========  ===============  ==========

2.5 switches (design review R6: settling error <= 100 ppm within 420 ns)

================  ==============  ===============  ===============  ==================
corner            input TG kOhm   trim select      trim hold kOhm   settling (ppm)
                                  kOhm
================  ==============  ===============  ===============  ==================
ff_hot_low        11.0            45.2             61.0             20.7
ss_hot_low        18.7            98.1             122.7            33.3
ff_cold_high      4.67            11.2             91.2             1.75
ss_passives_bcs   27.5            288.1            238.6            0.67
ff_passives_wcs   5.84            20.4             75.2             22.7
================  ==============  ===============  ===============  ==================

2.6 trim (row trim_range >= 15 mV, codes 0, +15, -15)

================  ==========  ==========  ============
corner            range mV    LSB mV      sign errors
================  ==========  ==========  ============
ff_hot_low        16.53       1.110       0
ss_hot_low        16.37       1.094       0
ff_cold_high      16.42       1.110       0
ss_passives_bcs   16.57       1.109       0
ff_passives_wcs   16.37       1.093       0
================  ==========  ==========  ============

2.7 startup (row startup <= 20 us, the whole modulator from 0 V)

================  ============  ==========  ==========  ==========  ==========
corner            settle (us)   x1 cm (V)   o1 cm (V)   x2 cm (V)   o2 cm (V)
================  ============  ==========  ==========  ==========  ==========
ff_hot_low        14.2          0.301       0.609       0.300       0.613
ss_hot_low        7.2           0.301       0.607       0.296       0.606
ff_cold_high      14.2          0.302       0.600       0.309       0.608
ss_passives_bcs   7.2           0.301       0.601       0.298       0.598
ff_passives_wcs   16.2          0.302       0.606       0.307       0.613
================  ============  ==========  ==========  ==========  ==========

3. Not run
----------

The mean bench (308 us of the whole modulator, about 2,100 s of CPU a corner) was not run at
the crossings; the startup bench is the whole-circuit run there. No crossing is kept as a row
of the project's configuration, since no block failed one.
