* ------------------------------------------------------------------------------------------
* sources.inc - supply, references, bias and clock of the benches
* ------------------------------------------------------------------------------------------
* MINDAL shared bench sources: the supply (supply.inc) and the references, bias current and
* clock (refs.inc), each through a real source impedance and with real edges.
.include supply.inc
.include refs.inc
.include clock.inc
