// tb_reset: the reset test of test_ctrl in Icarus. Fails on any unknown output.
//
// Three copies of the controller, each reset its own way, with the 1 MHz CLK running from time 0 and the
// serial pins idle (SCLK low, SCSN high):
//   u_por: RSTN low from time 0 by its declaration (a chip's power-on reset): Icarus sees no negedge.
//   u_pls: RSTN high, then a falling edge at 100 ns (as the transistor benches drive it).
//   u_mid: RSTN pulsed low while a step runs (TEST_EN, BUF_EN, STEP_EN, SEL = Y, DIV 0).
// Every output bit of each copy is sampled with $isunknown: while RSTN is held low (from 1 ns, at every
// CLK half period), and after its release until just before the next frame. Prints
// `unknown_outputs = N` (output bits found unknown, over all samples) and `samples = N`.
`timescale 1ns / 1ps
module tb_reset;
    localparam real TCLK = 1000.0;    // CLK 1 MHz
    localparam real TSCK = 100.0;     // SCLK 10 MHz

    logic clk = 1'b0;
    // Declaration values: set before any process runs, so none of them is an event.
    logic rstn_por = 1'b0;
    logic rstn_pls = 1'b1;
    logic rstn_mid = 1'b1;
    logic sclk = 1'b0, sdi = 1'b0, scsn = 1'b1;
    logic sclk_m = 1'b0, sdi_m = 1'b0, scsn_m = 1'b1;

    wire [11:0] o_por, o_pls, o_mid;    // {sdo, dp, dn, den, ben, sel[6:0]}

    test_ctrl u_por (.clk, .rstn(rstn_por), .sclk, .sdi, .scsn, .sdo(o_por[11]), .dp(o_por[10]),
                     .dn(o_por[9]), .den(o_por[8]), .ben(o_por[7]), .sel(o_por[6:0]));
    test_ctrl u_pls (.clk, .rstn(rstn_pls), .sclk, .sdi, .scsn, .sdo(o_pls[11]), .dp(o_pls[10]),
                     .dn(o_pls[9]), .den(o_pls[8]), .ben(o_pls[7]), .sel(o_pls[6:0]));
    test_ctrl u_mid (.clk, .rstn(rstn_mid), .sclk(sclk_m), .sdi(sdi_m), .scsn(scsn_m), .sdo(o_mid[11]),
                     .dp(o_mid[10]), .dn(o_mid[9]), .den(o_mid[8]), .ben(o_mid[7]), .sel(o_mid[6:0]));

    always #(TCLK / 2) clk = ~clk;

    int unknown = 0, samples = 0;

    task automatic sample(input string who, input logic [11:0] o);
        samples++;
        for (int i = 0; i < 12; i++)
            if ($isunknown(o[i])) begin
                unknown++;
                if (unknown <= 20) $display("unknown: %s output bit %0d at %0t", who, i, $realtime);
            end
    endtask

    // A 12-bit frame on the u_mid copy's serial pins, MSB first.
    task automatic frame_m(input logic [11:0] w);
        #(TSCK / 2) scsn_m = 1'b0;
        for (int i = 11; i >= 0; i--) begin
            #(TSCK / 2) sdi_m = w[i];
            #(TSCK / 2) sclk_m = 1'b1;
            #(TSCK / 2) sclk_m = 1'b0;
        end
        #(TSCK / 2) scsn_m = 1'b1;
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        fork
            por_and_pulse();
            mid_run();
        join
        $display("unknown_outputs = %0d", unknown);
        $display("samples = %0d", samples);
        $finish;
    end

    task automatic por_and_pulse;
        // Reset held: RSTN of u_por low from time 0; u_pls falls at 100 ns. Sampled for 8 CLK cycles.
        #1 sample("u_por", o_por);
        #99 rstn_pls = 1'b0;
        #1 sample("u_pls", o_pls);
        repeat (16) begin
            #(TCLK / 2);
            sample("u_por", o_por);
            sample("u_pls", o_pls);
        end
        // Released (away from a CLK edge); sampled for 8 CLK cycles with the serial pins idle.
        #(TCLK / 4) rstn_por = 1'b1; rstn_pls = 1'b1;
        repeat (16) begin
            #(TCLK / 2);
            sample("u_por", o_por);
            sample("u_pls", o_pls);
        end
    endtask

    // u_mid: a pulse at power-up, a frame that starts the step, then RSTN low for 3 CLK cycles mid-run.
    task automatic mid_run;
        #50 rstn_mid = 1'b0;
        #(3 * TCLK) rstn_mid = 1'b1;
        #(3 * TCLK);
        frame_m(12'b1111_111_00000);          // TEST_EN BUF_EN STEP_EN POL, SEL = 7, DIV = 0
        #(40 * TCLK + 300) rstn_mid = 1'b0;   // mid-run, between CLK edges
        #1 sample("u_mid", o_mid);
        repeat (6) begin #(TCLK / 2); sample("u_mid", o_mid); end
        rstn_mid = 1'b1;
        repeat (10) begin #(TCLK / 2); sample("u_mid", o_mid); end
    endtask
endmodule
