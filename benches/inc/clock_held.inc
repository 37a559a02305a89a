* CLK held low: with the logic in reset it drives only atalaia_logic's input buffer, and a running clock
* would only force short time steps at each edge.
VCLK clk_s 0 0
RCLK clk_s CLK 50
