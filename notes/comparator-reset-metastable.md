# comparator: metastable on the balanced u2 of every reset, and a whole-loop run that stopped

Seen: the mean bench (whole modulator, tt) stopped with "timestep too small" a few cycles into
the run, while RST was high. At the stop the StrongARM sat at LN = LP = 0.61 V, SN = SP near
0, with its crowbar current on, half a period after the strobe. A scratch deck of the
comparator alone at 0.6 V common mode stayed at that point for a whole evaluation with 0 and
30 uV of input and resolved from 0.3 mV up (gear, reltol 1e-3).

Cause: RST shorts OTA2's outputs, so u2 is zero within tens of uV during every reset, and a
noiseless simulation never leaves the balanced point of the latch. A first fix that gated the
strobe with a plain CLK AND NOT RST moved the stop to the RST release itself: RST falls at the
start of a P1, while CLK (= P1DB) is still high, so the comparator strobed at once on the
balanced u2.

Fix (ip/comparator.spice): RST passes a latch that is transparent only while the comparator
precharges (CLK low) and holds while it evaluates; the strobe is CKE = CLK AND NOT RSTL, so no
evaluation happens during RST and the first one after a release is the next P1D fall. RST also
clears the SR latch directly (Y = 0; RST rises at a P1 start, while P1D is low), which gives
the model a defined first decision after every reset. The first gated version used a weak NOR
for CKE; its slow edges let the tail and the precharge devices conduct together, doubled the
comparator's power and memory, and were replaced by a NAND and a strong inverter.
