* MINDAL cmfb: switched-capacitor common-mode feedback for the two-stage OTAs (ota1, ota2).
*
* Sense caps Cc_cm from OUTP and from OUTN to CTRL, the gate node of the second-stage PMOS
* loads (never the tail: design review R4). Refresh caps Cs_cm, one a side:
*   phase A (PA high): Cs_cm between VCM (top plate) and VREF (bottom plate), VREF = VBP,
*                      the gate voltage at which a w = n x 2u, l = 2u load carries n x 1 uA;
*   phase B (PB high): Cs_cm top plate to OUTP (OUTN), bottom plate to CTRL.
* At equilibrium no charge moves in phase B, so OUT_cm - CTRL = VCM - VBP: the outputs sit
* at VCM when the loads carry their nominal current (the second-stage NMOS current, set by
* the first stage, equals n x 1 uA by ratio). Cs_cm/Cc_cm = 1/2 (>= 1/4): an uncharged
* CMFB settles to 20 mV in well under 13 cycles.
* Each OTA puts phase B where its outputs are not integrating (ota1: PA = P2, PB = P1;
* ota2: PA = P1, PB = P2), so Cs_cm never loads the settling output.
*
* Switches: transmission gates, l = 1u (design review R6): at slow_cold an l = 1u NMOS has
* vth 0.38 V with VSB = 0.54 V and a PMOS 0.45..0.53 V (vth_slow_cold.csv), so a gate at
* VCM = 0.6 V or at VBP (0.53..0.93 V over corners) keeps one device on with 0.1 V or more
* overdrive. Narrow (0.3u/0.5u) so that their channel charge (a few fF V) moves CTRL, and so
* the output common mode, by a few mV only; the complementary halves cancel most of it.
*
* Ports: OUTP OUTN sensed outputs, CTRL load gates, VCM target, VREF load-gate reference (VBP),
*        PA PAB refresh phase and complement, PB PBB transfer phase and complement.
.subckt cmfb OUTP OUTN CTRL VCM VREF PA PAB PB PBB VDD VSS
* Sense caps: 0.1 pF each (one cap_cmim unit). With the two load gates (about 0.1..0.2 pF)
* on CTRL, the sense divider passes about half of the output common mode to CTRL.
XCCP OUTP CTRL cap_cmim w=8.1u l=8.1u
XCCN OUTN CTRL cap_cmim w=8.1u l=8.1u
* Refresh caps: 5.7u x 5.7u = 49 fF + 1 fF edge, Cs_cm = Cc_cm/2.
XCSP TP BP cap_cmim w=5.7u l=5.7u
XCSN TN BN cap_cmim w=5.7u l=5.7u
* Phase A: top plates to VCM, bottom plates to VREF.
XNAP1 TP PA VCM VSS sg13_lv_nmos w=0.3u l=1u    ; VCM side: l=1u, vth 0.38 V at slow_cold (R6)
XPAP1 TP PAB VCM VDD sg13_lv_pmos w=0.5u l=1u   ; PMOS half of the VCM gate
XNAN1 TN PA VCM VSS sg13_lv_nmos w=0.3u l=1u
XPAN1 TN PAB VCM VDD sg13_lv_pmos w=0.5u l=1u
XNAP2 BP PA VREF VSS sg13_lv_nmos w=0.3u l=1u   ; VREF = VBP: NMOS on at slow_cold (VBP 0.53 V)
XPAP2 BP PAB VREF VDD sg13_lv_pmos w=0.5u l=1u  ; PMOS on at fast_hot (VBP 0.93 V)
XNAN2 BN PA VREF VSS sg13_lv_nmos w=0.3u l=1u
XPAN2 BN PAB VREF VDD sg13_lv_pmos w=0.5u l=1u
* Phase B: top plates to the outputs (0.35..0.85 V), bottom plates to CTRL.
XNBP1 TP PB OUTP VSS sg13_lv_nmos w=0.3u l=1u   ; output side: TG covers the whole swing
XPBP1 TP PBB OUTP VDD sg13_lv_pmos w=0.5u l=1u
XNBN1 TN PB OUTN VSS sg13_lv_nmos w=0.3u l=1u
XPBN1 TN PBB OUTN VDD sg13_lv_pmos w=0.5u l=1u
XNBP2 BP PB CTRL VSS sg13_lv_nmos w=0.3u l=1u   ; CTRL side: same size as the VREF side,
XPBP2 BP PBB CTRL VDD sg13_lv_pmos w=0.5u l=1u  ; so the injected charges match
XNBN2 BN PB CTRL VSS sg13_lv_nmos w=0.3u l=1u
XPBN2 BN PBB CTRL VDD sg13_lv_pmos w=0.5u l=1u
.ends cmfb
