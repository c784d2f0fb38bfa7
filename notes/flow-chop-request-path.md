# ------------------------------------------------------------------------------------------
# flow-chop-request-path.md - the CHOP request's reset path missed setup
# ------------------------------------------------------------------------------------------

## ---- Seen ----

The first flow run with the CHOP request (signoff sim signoff/mindal.toml flow, RTL of
790ac67) routed with no violation but gave a setup slack of -0.69 ns at slow, on the path
from the input chop_req to the output chop.

## ---- Cause ----

In reset, chop follows chop_req through a mux (architecture, Modes: the logic latches its
request while held in reset). The path then ran from an input bounded at 100 ns after the
edge to an output bounded at 100 ns before the next one: the whole period went to the two
bounds, and the mux's delay and the 0.2 ns uncertainty made it negative. No edge bears on
that path: while it is used, RST holds the modulator's chop drive straight, and from the
release chop comes from the flop chop_q.

## ---- Fix ----

flow/constraint.sdc bounds chop_req as rst_n (setup and hold timed into chop_q) and excepts
only the reset path from chop_req to the output chop. The rerun at the same RTL: no
violation, setup slack 98.36 ns, hold slack 0.128 ns (worst of slow and fast).
