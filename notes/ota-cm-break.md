# ota loop benches: the CM loop measured through a DC zero

Cause: in the first CM-loop run the CTRL hold (0.1 GOhm from a source that follows the output
common mode) sat on the load-gate side of the Tian break. It is a second, unbroken CM path
into that node, so the measured loop gain rose at +20 dB/decade up to about 50 kHz and never
exceeded 12: cm_pm_deg and the DC sign were read on a wrong curve. (A second fault of the
same run: a bench that does not instantiate the cell itself, here ota1_core + cmfb only, is
not a bench "about ota1" for signoff, which then neither inlines ip/ota1.spice nor judges
the rows.)

Fix: the hold moved to the CMFB side of the break, in parallel with Cc_cm (it stands for the
switched caps' average): the loop gain is flat (28 dB) from a few kHz up and cm_sign is read
at 10 kHz. The bench keeps ota1 itself as copy 1 for every other figure, and uses ota1's two
halves (ota1_core and cmfb, as ota1 wires them) as copy 2 for the CM loop only.
