* ------------------------------------------------------------------------------------------
* supply.inc - the bench regulator at the corner's vdd
* ------------------------------------------------------------------------------------------
* MINDAL bench supply: a regulator of 1 ohm output resistance, at the corner's vdd.
* (The startup bench ramps its own supply instead.)
VSUP vdd_src 0 {vdd}
RSUP vdd_src vdd 1

