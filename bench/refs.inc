* ------------------------------------------------------------------------------------------
* refs.inc - references and bias current through real impedances
* ------------------------------------------------------------------------------------------
* MINDAL shared bench sources: references and bias current,
* each through a real source impedance (the clock: clock.inc).
* vrefp, vrefn and vcm come from the corner (signoff); vcmi is the design value
* of the OTA input common mode (architecture: Ports of mindal).
.param vcmi = 0.30
.param fclk = 1e6
.param tclk = {1/fclk}

* References from a reference buffer: 50 ohm each, 100 pF of off-chip decoupling.
VREFP_S vrefp_s 0 {vrefp}
RREFP   vrefp_s vrefp 50
CREFP   vrefp 0 100p
VREFN_S vrefn_s 0 {vrefn}
RREFN   vrefn_s vrefn 50
CREFN   vrefn 0 100p
VCM_S   vcm_s 0 {vcm}
RVCM    vcm_s vcm 50
CVCM    vcm 0 100p
VCMI_S  vcmi_s 0 {vcmi}
RVCMI   vcmi_s vcmi 50
CVCMI   vcmi 0 100p

* Bias: 1 uA drawn out of the IBIAS pin by a current source of 100 MOhm output resistance.
IBIAS_S ibias 0 1u
RIBIAS  ibias 0 100meg

