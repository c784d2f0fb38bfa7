* ----------------------------------------------------------------------------------------------
* chop1.spice - input and output choppers around ota1
* ----------------------------------------------------------------------------------------------
* ---- Sizing ----
* Input chopper at VCMI = 0.30 V: NMOS, gate at VDD when on. 0.4u/0.13u: 9.8 kOhm at slow_cold, 3.1 at
* fast_hot at the loop's summing nodes (ota1_loop, ron_in_kohm); 14.5 kOhm at 0.35 V slow_cold
* (DC sweep, 1 mV across, schematic). 0.3u gave 19.9 kOhm there against the 20 kOhm limit.
* Output chopper at 0.45..0.75 V, inside ota1's loop: L = 0.5u TGs (design review R6: at
* L = 0.13u the thresholds add up to about 1.3 V at slow_cold, a dead band at mid-rail; at
* L = 0.5u 0.42 + 0.55 V with body, build/gmid). 4u/0.5u + 4u/0.5u: worst over the range
* 6.4 kOhm at slow_cold (near 0.66 V, where the PMOS carries), 1.3 kOhm at fast_hot
* (ota1_loop, ron_out_kohm; limits 8 and 4 kOhm).
* Cost to ota1's phase margin (ota1_loop, extracted ota1): 1.4, 3.4, 1.3 deg at tt, slow_cold,
* fast_hot (budget 5, design review M3).
* ---- Injection and dummies ----
* The input switches come as two mirrored pairs, one a summing node: X1P's pair (to IP on ICS,
* to IN on ICX) and X1N's pair (to IN on ICS, to IP on ICX), all one size and orientation (drain
* on the summing node). At each swap every summing node sees one switch open and one of the
* same size close on the complementary drive, so the closing switch takes back about the charge
* the opening one releases: it is the opening switch's dummy. Half-size dummies would add 4 MOS
* to every whole-loop run for the part that the pair already cancels; none are used.
* The output switches sit inside the loop, driven by ota1; while they are open ota1's inner
* nodes move its floating gates, so the input pair swaps within a gate delay (ICS, ICX).
.subckt chop1 X1P X1N IP IN OP ON O1P O1N CS CSB CX CXB ICS ICX VDD VSS

* ---- Input chopper: two mirrored pairs (NMOS, summing node on the drain) ----
* Gates on ICS/ICX, clkgen's fast pair: the swap takes about a gate delay inside the output
* chopper's break, so ota1's inputs float for no longer (notes/chop-swap-settling.md).
XMSP X1P ICS IP VSS sg13_lv_nmos w=0.4u l=0.13u   ; straight X1P-IP: 9.8 kOhm slow_cold
XMXP X1P ICX IN VSS sg13_lv_nmos w=0.4u l=0.13u   ; crossed X1P-IN: X1P's pair, as XMSP
XMSN X1N ICS IN VSS sg13_lv_nmos w=0.4u l=0.13u   ; straight X1N-IN: mirror of XMSP
XMXN X1N ICX IP VSS sg13_lv_nmos w=0.4u l=0.13u   ; crossed X1N-IP: mirror of XMXP

* ---- Output chopper: L = 0.5u transmission gates (mid-rail) ----
* Feedback (Cint1 joins X1P to O1N): straight, X1P -> INP, OUTN falls -> O1N -> X1P falls;
* crossed, X1P -> INN, OUTP falls -> O1N -> X1P falls. Negative in both states.
XMSPN OP CS  O1P VSS sg13_lv_nmos w=4u l=0.5u    ; straight OP-O1P: 6.4 kOhm slow_cold (<= 8)
XMSPP OP CSB O1P VDD sg13_lv_pmos w=4u l=0.5u    ; PMOS carries near 0.66 V at slow_cold
XMSNN ON CS  O1N VSS sg13_lv_nmos w=4u l=0.5u    ; straight ON-O1N: as XMSPN
XMSNP ON CSB O1N VDD sg13_lv_pmos w=4u l=0.5u
XMXPN OP CX  O1N VSS sg13_lv_nmos w=4u l=0.5u    ; crossed OP-O1N: as XMSPN
XMXPP OP CXB O1N VDD sg13_lv_pmos w=4u l=0.5u
XMXNN ON CX  O1P VSS sg13_lv_nmos w=4u l=0.5u    ; crossed ON-O1P: as XMSPN
XMXNP ON CXB O1P VDD sg13_lv_pmos w=4u l=0.5u
.ends chop1
