* CLK held low through 50 Ohm, for long transients with the test logic held in reset
* (benches/inc/logic_in_reset.inc). There the clock reaches only atalaia_logic's input buffer, whose output
* drives no device, and the bench's supply is an ideal source: a running clock moves no analog node; it
* only forces short time steps at each of its edges (two a microsecond).
VCLK clk_s 0 0
RCLK clk_s CLK 50
