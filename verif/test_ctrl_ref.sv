// test_ctrl_ref: reference model of the test-mode register and step timer, written from the register's
// description (the block's header and the plan's "Modes and logic"), for the self-checking bench only.
//
//   Serial: while SCSN is low, each SCLK rising edge takes SDI in as the newest bit; the register holds
//   the 12 newest bits (zeros after reset), its oldest bit on SDO. SCSN rising latches them as the word.
//   Word (MSB first): TEST_EN, BUF_EN, STEP_EN, POL, SEL[2:0], DIV[4:0].
//   TEST_EN = 0 or RSTN low: every output 0. DEN = TEST_EN & STEP_EN, BEN = TEST_EN & BUF_EN,
//   SEL one-hot: code k (1..7) drives bit k-1, code 0 none.
//   The run enable TEST_EN & STEP_EN passes two CLK flip-flops: the run is on from the second CLK rising
//   edge after the word asks for it, and off likewise. From that edge the step level holds
//   N = (DIV + 1) x 16 CLK cycles, then toggles every N cycles; while the run is off it is 0. DP = DEN & (level ^ POL), DN = DEN & ~(level ^ POL): with POL = 0 the
//   first rising edge is DP's.
//   Reset: RSTN low clears everything at once; after RSTN rises the block stays cleared until the second
//   CLK rising edge with RSTN high.
//   DIV is meant to change only while the step is off: a change during a run leaves the step's timing
//   undefined until the run ends (step_defined = 0), and the bench checks only DP/DN's relations then.
`timescale 1ns / 1ps
module test_ctrl_ref (
    input  logic       clk,
    input  logic       rstn,
    input  logic       sclk,
    input  logic       sdi,
    input  logic       scsn,
    output logic       sdo,
    output logic       dp,
    output logic       dn,
    output logic       den,
    output logic       ben,
    output logic [6:0] sel,
    output logic       step_defined
);
    bit reg_bits[$];        // the register, oldest bit first
    bit [11:0] word;        // the word last latched
    int released;           // CLK rising edges seen with RSTN high since the reset, up to 2
    bit req_seen;           // the first of the run enable's two flip-flops
    bit run;
    int cycles;             // CLK edges since the run's first edge
    bit level;
    bit defined;

    function automatic bit in_reset();
        return !rstn || released < 2;
    endfunction

    task automatic clear();
        reg_bits.delete();
        repeat (12) reg_bits.push_back(1'b0);
        word = '0;
        req_seen = 0;
        run = 0;
        cycles = 0;
        level = 0;
        defined = 1;
    endtask

    initial begin
        released = 0;
        clear();
        drive();
    end

    always @(negedge rstn) begin
        released = 0;
        clear();
        drive();
    end

    always @(posedge sclk)
        if (!in_reset() && !scsn) begin
            reg_bits.push_back(sdi);
            void'(reg_bits.pop_front());
            drive();
        end

    always @(posedge scsn)
        if (!in_reset()) begin
            bit [11:0] w;
            for (int i = 0; i < 12; i++) w[11 - i] = reg_bits[i];
            if (run && w[4:0] != word[4:0]) defined = 0;
            word = w;
            drive();
        end

    always @(posedge clk) begin
        if (!rstn) begin
            released = 0;
            clear();
        end else if (released < 2) begin
            released++;
            clear();
        end else begin
            // The run and the count as they stood before this edge.
            if (!run) begin
                cycles = 0;
                level = 0;
                defined = 1;
            end else begin
                cycles++;
                if (cycles % ((word[4:0] + 1) * 16) == 0) level = ~level;
            end
            run = req_seen;
            req_seen = word[11] & word[9];
        end
        drive();
    end

    always @(rstn) drive();

    // The outputs, from the state above (called after every change of it).
    task automatic drive();
        bit te, lv;
        te  = rstn && word[11];
        den = te && word[9];
        ben = te && word[10];
        sel = '0;
        if (te && word[7:5] != 3'd0) sel = 7'(1) << (word[7:5] - 3'd1);
        lv  = level ^ word[8];
        dp  = den && lv;
        dn  = den && !lv;
        sdo = rstn && reg_bits[0];
        step_defined = defined;
    endtask
endmodule
