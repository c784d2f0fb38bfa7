* ------------------------------------------------------------------------------------------
* clock.inc - the modulator clock, running from the first P1
* ------------------------------------------------------------------------------------------
* 1 MHz, 50 %, 1 ns edges, from a 50 ohm driver. P1 follows the high half; the first P1
* starts at tclk/4 (0.25 us), while the supply still ramps.
VCLK_S clk_s 0 pulse(0 {vdd} {tclk/4} 1n 1n {tclk/2-1n} {tclk})
RCLK   clk_s clk 50
