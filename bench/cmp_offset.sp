MINDAL comparator offset bench: input-referred trip point, ramped both ways
* ------------------------------------------------------------------------------------------
* cmp_offset.sp - comparator input-referred offset (a record, run by make)
* ------------------------------------------------------------------------------------------
* ---- Stimulus ----
*   comparator strobed by a bench clock on its CLK pin (2 MHz, 1 ns edges, 50 ohm), the
*   strobe edge rising as P1DB's; Y and YB loaded as in the modulator.
*   u2 ramps from -20 mV to +20 mV over 100 strobes (0.4 mV a strobe), then back down.
*   vtrip_up_mv / vtrip_dn_mv: u2 where Y first turns to 1 / back to 0
*   offset_mv = their mean (hysteresis cancels); hyst_mv = their difference
.include supply.inc
.param vcmi = 0.30

XCMP inp inn strb 0 y yb vdd 0 comparator

* ---- Strobe and loads ----
VSTB strb_s 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
RSTB strb_s strb 50
XLY  y     0 cparasitic c=25f
XLYB yb    0 cparasitic c=25f

* ---- Input: OTA2's output seen as 10 kOhm into 0.4 pF a side ----
VCMS cm    0 {vcm}
VDP  inp_s cm pwl(0 -10m 2u -10m 52u 10m 54u 10m 104u -10m)
VDN  inn_s cm pwl(0  10m 2u  10m 52u -10m 54u -10m 104u 10m)
RSP  inp_s inp 10k
RSN  inn_s inn 10k
CSP  inp   0   0.4p
CSN  inn   0   0.4p

.save v(y) v(inp) v(inn) v(vdd)
* Maximum step 1 ns: at the 20 ns default, 9 of 40 samples at slow_cold stopped (timestep too
* small) on the step after a strobe edge began; at 1 ns, 1 of 40 (sample 3, at 8.75 us)
* (notes/sim-timestep-whole-loop.md).
.tran 20n 104u 0 1n

.control
run
* ---- A transient that stopped early prints no figure ----
let tlast = time[length(time)-1]
if tlast < 104u*0.999
  echo "the transient stopped at $&tlast s: no figures"
  quit 1
end
let th = mean(v(vdd))/2
let ud = v(inp) - v(inn)
meas tran tup when v(y)=$&th rise=1 from=2.5u
meas tran tdn when v(y)=$&th fall=1 from=53u
meas tran vup find ud at=$&tup
meas tran vdn find ud at=$&tdn
let vtrip_up_mv = 1000*vup
let vtrip_dn_mv = 1000*vdn
let offset_mv   = (vtrip_up_mv + vtrip_dn_mv)/2
let hyst_mv     = vtrip_up_mv - vtrip_dn_mv
echo "vtrip_up_mv = $&vtrip_up_mv"
echo "vtrip_dn_mv = $&vtrip_dn_mv"
echo "offset_mv = $&offset_mv"
echo "hyst_mv = $&hyst_mv"
.endc
.end
