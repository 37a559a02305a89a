* CLK: the 1 MHz test clock, 5 ns edges, through 50 Ohm (benches that run the test logic, and the
* channel's own benches that keep it running).
VCLK clk_s 0 pulse(0 {vdd} 0.25u 5n 5n 495n 1u)
RCLK clk_s CLK 50
