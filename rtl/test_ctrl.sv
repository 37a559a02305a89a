// Test-mode register, step timer and mux select of one atalaia-ppg channel.
`timescale 1ns / 1ps
module test_ctrl (
    input  logic       clk,     // bench clock, 1 MHz
    input  logic       rstn,    // asynchronous reset, low active
    input  logic       sclk,
    input  logic       sdi,
    input  logic       scsn,
    output logic       sdo,
    output logic       dp,      // drive INP's step driver high (0 whenever the drivers are off)
    output logic       dn,      // drive INN's step driver high: the complement of dp while den, else 0
    output logic       den,     // step drivers enabled
    output logic       ben,     // mux and buffer enabled
    output logic [6:0] sel      // one-hot mux select: bit 0 OUTP ... bit 6 Y
);
    // RESET
    // Asserted with RSTN and released on the second CLK edge, so a frame may start two CLK cycles after
    // RSTN rises. The flip-flops also clear on each CLK edge while RSTN is low, and every output is gated
    // by RSTN, because a reset held low from power-up gives an event simulator no falling edge.
    logic [1:0] rst_sync;
    wire        rst_n = rst_sync[1];

    always_ff @(posedge clk or negedge rstn)
        if (!rstn) rst_sync <= '0;
        else       rst_sync <= {rst_sync[0], 1'b1};

    // SERIAL REGISTER
    // SDO is the shift register's MSB, so a frame reads back the word last written.
    logic [11:0] shift_q;
    logic [11:0] word_q;

    always_ff @(posedge sclk or negedge rst_n)
        if (!rst_n)     shift_q <= '0;
        else if (!scsn) shift_q <= {shift_q[10:0], sdi};

    always_ff @(posedge scsn or negedge rst_n)
        if (!rst_n) word_q <= '0;
        else        word_q <= shift_q;

    assign sdo = rstn & shift_q[11];

    wire       test_en = word_q[11];
    wire       buf_en  = word_q[10];
    wire       step_en = word_q[9];
    wire       pol     = word_q[8];
    wire [2:0] sel_code = word_q[7:5];
    wire [4:0] div     = word_q[4:0];

    // STEP TIMER
    // Only the run enable crosses into CLK through two flip-flops. DIV and POL are read without a
    // synchroniser, so a tester changes them only while the step is off.
    logic [1:0] run_sync;
    logic [8:0] count;      // counts CLK cycles of one half period, up to 32 x 16 - 1
    logic       step_q;
    wire        run = run_sync[1];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) run_sync <= '0;
        else       run_sync <= {run_sync[0], test_en & step_en};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            count  <= '0;
            step_q <= 1'b0;
        end else if (!run) begin
            count  <= '0;
            step_q <= 1'b0;
        end else if (count == {div, 4'b1111}) begin
            count  <= '0;
            step_q <= ~step_q;
        end else begin
            count <= count + 9'd1;
        end

    // OUTPUTS
    // Every output is 0 in normal mode: d_cosim starts its outputs at 0 and the drivers stay off.
    assign den = rstn & test_en & step_en;
    assign ben = rstn & test_en & buf_en;
    wire level = step_q ^ pol;
    assign dp  = den & level;
    assign dn  = den & ~level;

    always_comb begin
        sel = '0;
        if (rstn && test_en && sel_code != 3'd0) sel[sel_code - 3'd1] = 1'b1;
    end
endmodule
