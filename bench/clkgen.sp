* MINDAL bench: clkgen alone, driven by the shared 1 MHz clock (50 ohm, 1 ns edges), with its
* phase lines loaded as in the modulator and Y from a bench driver that changes while P1D is low.
* Prints: nonoverlap_ns (min of P1 fall -> P2 rise and P2 fall -> P1 rise, VDD/2 crossings),
*         delay_ns (min of P1 fall -> P1D fall and P2 fall -> P2D fall),
*         bbm_overlap_ns (time both P1DY and P1DN, or both P2DY and P2DN, are above VDD/4, summed
*                         over two cycles with Y = 1 then 0; 0 if none),
*         y_slack_ns (P1D fall -> P2D rise: the time the comparator has to settle Y),
*         skew_ns (worst time between a phase and its complement crossing VDD/2, both edges),
*         power_uw (supply power over two whole cycles, loads included).
.include sources.inc

XDUT clk y p1 p1b p1d p1db p2 p2b p2d p2db p1dy p1dyb p1dn p1dnb p2dy p2dyb p2dn p2dnb vdd 0 clkgen

* Loads: switch gates plus wire on each phase line (architecture estimate).
XL1  p1   0 cparasitic c=60f
XL2  p1b  0 cparasitic c=60f
XL3  p1d  0 cparasitic c=60f
XL4  p1db 0 cparasitic c=60f
XL5  p2   0 cparasitic c=60f
XL6  p2b  0 cparasitic c=60f
XL7  p2d  0 cparasitic c=60f
XL8  p2db 0 cparasitic c=60f
* DAC drives: about 20 fF each.
XL9  p1dy  0 cparasitic c=20f
XL10 p1dyb 0 cparasitic c=20f
XL11 p1dn  0 cparasitic c=20f
XL12 p1dnb 0 cparasitic c=20f
XL13 p2dy  0 cparasitic c=20f
XL14 p2dyb 0 cparasitic c=20f
XL15 p2dn  0 cparasitic c=20f
XL16 p2dnb 0 cparasitic c=20f
* Y: the comparator's decision, 15 ns after CLK falls (inside the non-overlap, after P1D falls),
* toggling every cycle (1 in the cycle from 1.765 us, 0 from 2.765 us), 1 kOhm source.
VY_S y_s 0 pulse(0 {vdd} 765n 1n 1n 999n 2u)
RY   y_s y 1k
XLY  y 0 cparasitic c=15f

.save v(clk) v(vdd) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(p1dy) v(p1dn) v(p2dy) v(p2dn) i(vsup)
.tran 0.5n 4.3u

.control
run
let vdd_v = mean(v(vdd))
let th = vdd_v/2
let tq = vdd_v/4
* CLK falls at 2.75 us and rises at 3.25 us (cycle 3; cycles 1 and 2 settle the feedback).
meas tran tp1f when v(p1)=$&th fall=1 td=2.6u
meas tran tp2r when v(p2)=$&th rise=1 td=2.6u
meas tran tp1df when v(p1d)=$&th fall=1 td=2.6u
meas tran tp2dr when v(p2d)=$&th rise=1 td=2.6u
meas tran tp2f when v(p2)=$&th fall=1 td=3.1u
meas tran tp1r when v(p1)=$&th rise=1 td=3.1u
meas tran tp2df when v(p2d)=$&th fall=1 td=3.1u
let no12 = (tp2r - tp1f)*1e9
let no21 = (tp1r - tp2f)*1e9
let nonoverlap = no12
if no21 < no12
  let nonoverlap = no21
end
let d1 = (tp1df - tp1f)*1e9
let d2 = (tp2df - tp2f)*1e9
let delay = d1
if d2 < d1
  let delay = d2
end
let yslack = (tp2dr - tp1df)*1e9
* Complement skew: each of P1, P1D, P2, P2D against its complement, at the edges measured above.
meas tran tp1bf when v(p1b)=$&th fall=1 td=3.1u
meas tran tp1br when v(p1b)=$&th rise=1 td=2.6u
meas tran tp1dbr when v(p1db)=$&th rise=1 td=2.6u
meas tran tp2bf when v(p2b)=$&th fall=1 td=2.6u
meas tran tp2br when v(p2b)=$&th rise=1 td=3.1u
meas tran tp2dbf when v(p2db)=$&th fall=1 td=2.6u
meas tran tp2dbr when v(p2db)=$&th rise=1 td=3.1u
let sk = vector(7)
let sk[0] = abs(tp1bf - tp1r)
let sk[1] = abs(tp1br - tp1f)
let sk[2] = abs(tp1dbr - tp1df)
let sk[3] = abs(tp2bf - tp2r)
let sk[4] = abs(tp2br - tp2f)
let sk[5] = abs(tp2dbf - tp2dr)
let sk[6] = abs(tp2dbr - tp2df)
let skew = vecmax(sk)*1e9
* Break-before-make: both drives of a pair above VDD/4 at once; Y is 1 in cycle 2 and 0 in 3.
let ov1 = (v(p1dy) gt tq) * (v(p1dn) gt tq)
let ov2 = (v(p2dy) gt tq) * (v(p2dn) gt tq)
let ovs = ov1 + ov2
meas tran ovint integ ovs from=1.7u to=3.7u
let bbm = ovint*1e9
let pw = -v(vdd)*i(vsup)
meas tran pavg avg pw from=1.75u to=3.75u
let power = pavg*1e6
echo "nonoverlap_ns = $&nonoverlap"
echo "nonoverlap_p1p2_ns = $&no12"
echo "nonoverlap_p2p1_ns = $&no21"
echo "delay_ns = $&delay"
echo "y_slack_ns = $&yslack"
echo "bbm_overlap_ns = $&bbm"
echo "skew_ns = $&skew"
echo "power_uw = $&power"
.endc
.end
