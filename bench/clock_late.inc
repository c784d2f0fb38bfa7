* ------------------------------------------------------------------------------------------
* clock_late.inc - the modulator clock, held low until the supply is up
* ------------------------------------------------------------------------------------------
* As clock.inc, with the first P1 at 1.25 us: a power-on sequence gates the clock until the
* supply is good. Used by the offset and trim benches. With the clock running over the ramp
* ngspice stopped (timestep too small) in samples 8, 10 and 37 at slow_cold; held low, those
* ran through and samples 11 and 33 stopped instead: the stop moves, it is not cured
* (notes/sim-timestep-whole-loop.md).
VCLK_S clk_s 0 pulse(0 {vdd} {tclk/4 + 1u} 1n 1n {tclk/2-1n} {tclk})
RCLK   clk_s clk 50
