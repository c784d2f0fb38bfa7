* ----------------------------------------------------------------------------------------------
* cmfb.spice - switched-capacitor common-mode feedback of ota1 and ota2
* ----------------------------------------------------------------------------------------------
* ---- Loop ----
* Cc_cm senses OUTP, OUTN onto CTRL, the second-stage PMOS load gates (never the tail: design
* review R4). Cs_cm refreshes to VCM - VREF (VREF = VBP) and transfers: at equilibrium
* OUT_cm - CTRL = VCM - VBP, so the outputs sit at VCM at the loads' nominal current.
* Cs_cm/Cc_cm = 1/2 (>= 1/4): an uncharged CMFB settles to 20 mV within 13 cycles.
* The transfer phase is the one in which the OTA does not integrate, so Cs_cm never loads a
* settling output.
* ---- Switches ----
* Transmission gates l = 1u (design review R6): NMOS 0.38 V, PMOS 0.45..0.53 V with body at
* slow_cold, so one device has 0.1 V of overdrive at VCM and at VBP (0.53..0.93 V). Narrow
* (0.3u/0.5u): their channel charge moves CTRL by a few mV; the halves cancel most of it.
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
