* ------------------------------------------------------------------------------------------
* ydiv.inc - bench y toggled on every rising P1DB
* ------------------------------------------------------------------------------------------
* ---- Divide-by-two (design review S4) ----
* A master-slave toggle on P1DB, the comparator's strobe edge: y changes after P1D falls and
* before P2D rises at every corner, and alternates 1, 0. YHOLD high over a P1DB rise skips that
* toggle (y holds for a cycle); each bench drives YHOLD, changing it only inside a P2. Held in
* reset (y = 0) until the supply is up (2 us), so that it does not toggle on the ramp.
* Bench apparatus as behavioural sources: a kit flip-flop here was 34 MOS, an eighth of the
* bench's devices. Kit inverters give P1DB a strobe gate's load and drive y.
* ym, ys: master and slave, 10 fF each, pulled at 1 mS (10 ps) to their targets while open
*   ym open with P1DB below 0.3 VDD: target not ys (ys while YHOLD is high), 0 in reset
*   ys open with P1DB above 0.7 VDD (or in reset): target ym, both through a 20 mV logistic step
.param yk = 0.02
VYR   yrst   0     pwl(0 1.2 2u 1.2 2.001u 0)
BYM   0      ym    i = 1m*((1 - v(yrst)/1.2)*{vdd}*(1 - v(yhold)/{vdd} + (2*v(yhold)/{vdd} - 1)
+                    /(1 + exp(-(v(ys) - {vdd}/2)/yk))) - v(ym))/(1 + exp((v(p1db) - 0.3*{vdd})/yk))
CYM   ym     0     10f
BYS   0      ys    i = 1m*({vdd}/(1 + exp(-(v(ym) - {vdd}/2)/yk)) - v(ys))
+                    *max(1/(1 + exp(-(v(p1db) - 0.7*{vdd})/yk)), v(yrst)/1.2)
CYS   ys     0     10f
BYI   ybi    0     v = {vdd} - v(ys)
XYLD  yld    p1db  vdd 0 sg13g2_inv_1            ; strobe gate's load on P1DB
XYBUF ybench ybi   vdd 0 sg13g2_inv_1            ; y = ys through a kit driver
