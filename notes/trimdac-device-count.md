# trimdac: the first cut doubled the simulation time of the first integrator

Cause: the first trimdac gated every bit with its own logic: a TRIM4 multiplexer of transmission
gates on P1D/P2D and their complements (16 devices), inverters for TRIM0..TRIM4 (10) and per bit
and side two transmission gates (32): 54 MOS, more than int1 and int2 together (62). Each PSP
device costs about the same per time point whether it switches or not, so int1 + trimdac + int2
with ideal OTAs took 21.2 s for 12.5 cycles at tt against 11.8 s without the trimdac.

Fix: TRIM4 swaps two static taps (TA, TB: 4 NMOS) instead of the phases; the toggles are single
NMOS of L = 1u driven straight by P1D/P1DB and P2D/P2DB; each bit holds VL through a PMOS and
joins the toggle node through an NMOS, both gated by TRIMk itself (no inverters). Single devices
suffice because the loads are at most 32 fF and the taps sit at 0.58..0.63 V, where the L = 1u
NMOS (threshold 0.38 V with body at slow_cold) and the L = 0.5u PMOS conduct (175 and 138 kOhm
worst). 30 MOS; 15.2 s for the same 12.5 cycles; the step is unchanged (1.102 mV at tt).
int1 got the same treatment: the CAL selection became a static multiplexer ahead of the P1D gate
(28 MOS instead of 36).
