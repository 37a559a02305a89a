# test_ctrl: timing constraints (times in ns, loads in pF as in sky130_fd_sc_hd's Liberty).
# Read by the stock flow at every step and by flow/sta.tcl on the routed design, one corner at a time.
current_design test_ctrl

# ---- clocks ------------------------------------------------------------------------------------
# CLK: the 1 MHz bench clock of the step timer.
create_clock -name CLK -period 1000 [get_ports clk]
# SCLK: the tester's serial clock, 10 MHz (a production tester's rate; the transistor benches run it
# at 1 MHz). SDI changes at SCLK falling, half a bit before the rising edge that shifts it in.
create_clock -name SCLK -period 100 -waveform {0 50} [get_ports sclk]
# SCSN latches the word on its rising edge: a clock. The tester draws it on SCLK's time base: it falls
# half a bit before the first SCLK rising edge and rises a whole bit after the last one. Drawn in phase
# with SCLK, its rising edge meets the launching SCLK edge (hold, pessimistic: a whole bit in fact) and
# the next one (setup: the whole bit); its falling edge comes half a bit before an SCLK rising edge,
# as the shift enable must.
create_clock -name SCSN -period 100 -waveform {0 50} [get_ports scsn]

# ---- crossings (the RTL's header) ------------------------------------------------------------------
# The word into the CLK domain: TEST_EN & STEP_EN passes the two flip-flops of run_sync; DIV and POL are
# read without a synchroniser and change only while the step is off, so no path from SCSN to CLK is timed.
set_false_path -from [get_clocks SCSN] -to [get_clocks CLK]
# CLK into the serial domains: only the synchronised reset (rst_n) reaches the serial flip-flops' reset
# pins, and it is released two CLK cycles after RSTN rises, before the tester's first SCLK edge.
set_false_path -from [get_clocks CLK] -to [get_clocks {SCLK SCSN}]
# RSTN: asynchronous; it resets the synchroniser's flip-flops and gates the outputs.
set_false_path -from [get_ports rstn]

# ---- ports -----------------------------------------------------------------------------------------
# Inputs come through the chip's pin buffers; outputs drive the analog block's drivers and switches.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
# SDI: set by the tester at SCLK falling, within 5 ns.
set_input_delay -clock SCLK -clock_fall -max 5 [get_ports sdi]
set_input_delay -clock SCLK -clock_fall -min 0 [get_ports sdi]
# SDO: the tester samples it at the next SCLK rising edge, with 20 ns of its own setup.
set_output_delay -clock SCLK -max 20 [get_ports sdo]
set_output_delay -clock SCLK -min 0 [get_ports sdo]
# The step drivers settle within half a CLK cycle of the edge that moves them; the enables and the mux
# select within half a bit of the latch.
set_output_delay -clock CLK -max 500 [get_ports {dp dn}]
set_output_delay -clock CLK -min 0 [get_ports {dp dn}]
set_output_delay -clock SCSN -max 50 -add_delay [get_ports {dp dn den ben sel[*]}]
set_output_delay -clock SCSN -min 0 -add_delay [get_ports {dp dn den ben sel[*]}]

# ---- margins ---------------------------------------------------------------------------------------
# The project's 5 % on-chip variation derate, at each corner.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
