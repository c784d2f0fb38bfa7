* ----------------------------------------------------------------------------------------------
* noise.sp - sampled-noise estimate of int1 and ota1 from .noise
* ----------------------------------------------------------------------------------------------
* ngspice has no periodic noise analysis: each phase's network is held static and its .noise
* spectrum integrated over the band that the phase samples. Every figure is an estimate.
* ---- P1: Cs1 samples the input through int1's switches ----
* int1 with P1 and P1D on, CAL = 0; the input from the sensor's 1 kOhm a side at VCM; the
* summing nodes at VCMI and the outputs at VCM (noiseless sources: the OTA's side is open in P1).
* Output: the differential voltage across Cs1 (left minus right plate, X1P side minus X1N side),
* the charge that P2 moves into Cint1 over Cs1: input-referred as it stands.
* ---- P2: Cs1 and the trim caps give their charge to Cint1 through ota1 ----
* int1 with P2, P2D and P2DY on (y = 1), trimdac with TRIM = 0 in P2 (its rppd taps), ota1 in
* P2 (its CMFB refreshing), each output loaded by Cs2 (2u to VCMI, int2 sampling) and 10 fF.
* Output: the differential voltage across Cint1, (O1N - X1P) - (O1P - X1N): the part of u1 that
* stays when P2 ends (the summing node's share leaves with Cs1). Over b1, input-referred.
* ---- Bands (integrated by the driver) ----
* In band: 183 Hz (1.5 bins of an 8192-point record at 1 MHz) to 7.8125 kHz (fs/2/OSR); above
* the band: 7.8125 kHz to 10 GHz. A source that falls as f^-2 at 1 to 10 kHz is a noise current
* into the summing node, which this static network integrates on Cint without bound: the
* driver counts it by its charge over one cycle instead.
* ---- Operating-point apparatus (bench only, noiseless: VCCS in place of resistors) ----
* P2 summing nodes: 1 TOhm to VCMI. Across each Cint1: 1 GOhm from VCM - VCMI. ota1's CTRL:
* 0.1 GOhm from OUT_cm - VCM + VBP (the CMFB's equilibrium, as ota1_loop).
* ---- rppd check ----
* One kit rppd unit (4.98 kOhm) across 1 pF: its integrated noise must read kT/C (rppd_v2).
* Solver: Sparse, set here (KLU breaks .noise).
.option sparse
.include sources.inc
.include ../ip/bias.spice

* ---- Static phase levels ----
VHI hi 0 dc {vdd}
VLO lo 0 dc 0

* ---- P1 network ----
VINA ina_s 0 dc {vcm} ac 1
RINAP ina_s inap 1k
RINAN ina_s inan 1k
VXA1 xap vcmi dc 0
VXA2 xan vcmi dc 0
VOA1 oap vcm dc 0
VOA2 oan vcm dc 0
* int1: INP INN VCM VCMI VREFP VREFN X1P X1N O1P O1N P1 P1B P1D P1DB P2 P2B P2D P2DB
*       P2DY P2DYB P2DN P2DNB RST CAL VDD VSS
XINTA inap inan vcm vcmi vrefp vrefn xap xan oap oan hi lo hi lo lo hi lo hi
+ lo hi lo hi lo lo vdd 0 int1
EDAP dap 0 xinta.lp xinta.rp 1
EDAN dan 0 xinta.ln xinta.rn 1

* ---- P2 network ----
XBIAS ibias vbp vdd 0 bias
XINTB vcm vcm vcm vcmi vrefp vrefn x1p x1n o1p o1n lo hi lo hi hi lo hi lo
+ hi lo lo hi lo lo vdd 0 int1
* trimdac: VREFP VREFN VCMI X1P X1N TRIM0..TRIM4 P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS
XTRIM vrefp vrefn vcmi x1p x1n lo lo lo lo lo lo hi lo hi hi lo hi lo vdd 0 trimdac
* chop1 straight (CHOP = 0), as in the modulator: its switches' noise too.
XCH1 x1p x1n a1ip a1in a1op a1on o1p o1n hi lo lo hi hi lo vdd 0 chop1
XOTA1 a1ip a1in a1op a1on vcm vbp lo hi hi lo vdd 0 ota1
XCS2P1 o1p vcmi cap_cmim w=8.1u l=8.1u
XCS2P2 o1p vcmi cap_cmim w=8.1u l=8.1u
XCS2N1 o1n vcmi cap_cmim w=8.1u l=8.1u
XCS2N2 o1n vcmi cap_cmim w=8.1u l=8.1u
XWP o1p 0 cparasitic c=10f
XWN o1n 0 cparasitic c=10f
GHP x1p vcmi x1p vcmi 1e-12
GHN x1n vcmi x1n vcmi 1e-12
BLP o1n fbp v = v(vcm) - v(vcmi)
BLN o1p fbn v = v(vcm) - v(vcmi)
GFP fbp x1p fbp x1p 1e-9
GFN fbn x1n fbn x1n 1e-9
BCTL ctlref 0 v = (v(o1p) + v(o1n))/2 - v(vcm) + v(vbp)
GCTL ctlref xota1.ctrl ctlref xota1.ctrl 1e-8
EDBP dbp 0 o1n x1p 1
EDBN dbn 0 o1p x1n 1

* ---- rppd check ----
XRCHK rc 0 0 rppd w=1u l=19u
CRCHK rc 0 1p

.control
set noaskquit
op
let vx1_cm = (v(x1p) + v(x1n))/2
let vo1_cm = (v(o1p) + v(o1n))/2
let vo1_d = v(o1p) - v(o1n)
echo "vx1_cm = $&vx1_cm"
echo "vo1_cm = $&vo1_cm"
echo "vo1_diff = $&vo1_d"
* ---- Spectra, each noise source its own vector, as ASCII raw files ----
* The driver (python/mindal/modelparams.py) sums and integrates them: the spectrum plot is the
* one before the totals plot that noise leaves current.
set filetype = ascii
noise v(dap, dan) vina dec 10 100 10g 1
set pt1 = $curplot
setplot previous
write noise_p1.raw
noise v(dbp, dbn) vina dec 10 100 10g 1
set pt2 = $curplot
setplot previous
write noise_p2.raw
* ---- rppd check: integrated by ngspice ----
noise v(rc) vina dec 20 1 10g
set prc = $curplot
* ---- Totals over 100 Hz .. 10 GHz, every source (V^2; onoise_total is in V rms) ----
setplot const
let p1_all_v2 = {$pt1}.onoise_total^2
let p2_all_v2 = {$pt2}.onoise_total^2
let rppd_v2 = {$prc}.onoise_total^2
echo "p1_all_v2 = $&p1_all_v2"
echo "p2_all_v2 = $&p2_all_v2"
echo "rppd_v2 = $&rppd_v2"
.endc
.end
