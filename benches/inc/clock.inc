VCLK clk_s 0 pulse(0 {vdd} 0.25u 5n 5n 495n 1u)
RCLK clk_s CLK 50
