* ------------------------------------------------------------------------------------------
* openloop.inc - the modulator without its comparator, y from the bench
* ------------------------------------------------------------------------------------------
* MINDAL open-loop core for the offset and trim benches: every block of the modulator but the
* comparator, wired as in ip/mindal.spice, with y from the bench (node ybench) instead of the
* quantizer, so that the first integrator's drift shows the input-referred offset.
* int2 and ota2 stay in as the first integrator's real load (Cs2 sampling u1).
XBIAS ibias vbp vdd 0 bias
XCLK clk ybench rst chop p1 p1b p1d p1db p2 p2b p2d p2db p1dy p1dyb p1dn p1dnb p2dy p2dyb p2dn
+ p2dnb cs csb cx cxb ics icx vdd 0 clkgen
XINT1 inp inn vcm vcmi vrefp vrefn x1p x1n o1p o1n p1 p1b p1d p1db p2 p2b p2d p2db p2dy p2dyb p2dn p2dnb rst cal vdd 0 int1
XTRIM vrefp vrefn vcmi x1p x1n trim0 trim1 trim2 trim3 trim4 p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 trimdac
XCH1 x1p x1n a1ip a1in a1op a1on o1p o1n cs csb cx cxb ics icx vdd 0 chop1
XOTA1 a1ip a1in a1op a1on vcm vbp p1 p1b p2 p2b vdd 0 ota1
XINT2 o1p o1n vcm vcmi vrefp vrefn x2p x2n o2p o2n p1 p1b p1d p1db p2 p2b p2d p2db p1dy p1dyb p1dn p1dnb rst vdd 0 int2
XOTA2 x2p x2n o2p o2n vcm vbp p1 p1b p2 p2b vdd 0 ota2
* The wire loads of the top (ip/mindal.spice), the comparator's input as a gate load on u2.
XW1P o1p 0 cparasitic c=10f
XW1N o1n 0 cparasitic c=10f
XW2P o2p 0 cparasitic c=30f
XW2N o2n 0 cparasitic c=30f
XWBP vbp 0 cparasitic c=20f
