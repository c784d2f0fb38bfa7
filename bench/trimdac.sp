* ------------------------------------------------------------------------------------------
* trimdac.sp - trim DAC alone: correction sign and range from its charge
* ------------------------------------------------------------------------------------------
.include supply.inc
.include refs.inc

* Bench apparatus: 1 TOhm from every node to ground gives the right plates (both switches open
* before the first phase) a DC operating point; 1 pA against the switches' 20 nA.
.option rshunt=1e12

* ---- Phases: ideal sources, 1 MHz, 1 ns edges, non-overlap as clkgen's (about 7 ns) ----
*            P1 5..490 ns, P1D 7..497 ns; P2 505..990 ns, P2D 507..997 ns of each cycle
VQ1   q1   0  pulse(0 {vdd} 5n   1n 1n 484n 1u)
VQ1B  q1b  0  pulse({vdd} 0 5n   1n 1n 484n 1u)
VQ1D  q1d  0  pulse(0 {vdd} 7n   1n 1n 489n 1u)
VQ1DB q1db 0  pulse({vdd} 0 7n   1n 1n 489n 1u)
VQ2   q2   0  pulse(0 {vdd} 505n 1n 1n 484n 1u)
VQ2B  q2b  0  pulse({vdd} 0 505n 1n 1n 484n 1u)
VQ2D  q2d  0  pulse(0 {vdd} 507n 1n 1n 489n 1u)
VQ2DB q2db 0  pulse({vdd} 0 507n 1n 1n 489n 1u)

* ---- Summing nodes: ideal virtual grounds at VCMI, each through a 0 V ammeter ----
*      i(VAP) > 0: charge drawn out of X1P into the DAC, as an input on INP draws it
VXG   xg   0  {vcmi}
VAP   xg   x1p 0
VAN   xg   x1n 0

* ---- Device under test ----
XDUT  vrefp vrefn vcmi x1p x1n trim0 trim1 trim2 trim3 trim4 q1 q1b q1d q1db q2 q2b q2d q2db
+     vdd 0 trimdac

* ---- Codes from the start-up logic's drivers (1 kOhm, 1 ns edges), changed before a P1 ----
*      cycles 0, 1 code 0; 2, 3 code +15; 4, 5 code -15 (TRIM4 = 1: negative)
VTM   tm_s 0  pwl(0 0 2u 0 2.001u {vdd})
VT4   t4_s 0  pwl(0 0 4u 0 4.001u {vdd})
RT0   tm_s trim0 1k
RT1   tm_s trim1 1k
RT2   tm_s trim2 1k
RT3   tm_s trim3 1k
RT4   t4_s trim4 1k

* ---- Cs1 as drawn in int1 (2 units of cap_cmim 8.1u x 8.1u), its charge for a 0.1 V step ----
VCR   cr_s 0  pwl(0 0.5 0.2u 0.5 0.201u 0.6)
XCR1  xr   cr_s cap_cmim w=8.1u l=8.1u
XCR2  xr   cr_s cap_cmim w=8.1u l=8.1u
VAR   xg   xr 0

.tran 1n 6u
.control
run
* ---- Charges per cycle; correction as an input voltage, Q / Cs1 ----
meas tran qp0  integ i(vap) from=1u to=2u
meas tran qn0  integ i(van) from=1u to=2u
meas tran qp15 integ i(vap) from=3u to=4u
meas tran qn15 integ i(van) from=3u to=4u
meas tran qpm  integ i(vap) from=5u to=6u
meas tran qnm  integ i(van) from=5u to=6u
* a 0.1 V rise on the left plate pushes Cs1 x 0.1 V out of the right plate: i(VAR) < 0
meas tran qcs  integ i(var) from=0.1u to=0.9u
let cs1         = -qcs/0.1
let cs1_ff      = 1e15*cs1
let corr_p15_mv = 1000*((qp15 - qn15) - (qp0 - qn0))/cs1
let corr_m15_mv = 1000*((qpm - qnm) - (qp0 - qn0))/cs1
let range_mv = corr_p15_mv
if -corr_m15_mv < range_mv
  let range_mv = -corr_m15_mv
end
let lsb_mv = (corr_p15_mv - corr_m15_mv)/30
let sign_errors = 0
if corr_p15_mv <= 0
  let sign_errors = sign_errors + 1
end
if corr_m15_mv >= 0
  let sign_errors = sign_errors + 1
end
echo "cs1_ff = $&cs1_ff"
echo "corr_p15_mv = $&corr_p15_mv"
echo "corr_m15_mv = $&corr_m15_mv"
echo "range_mv = $&range_mv"
echo "lsb_mv = $&lsb_mv"
echo "sign_errors = $&sign_errors"
.endc
.end
