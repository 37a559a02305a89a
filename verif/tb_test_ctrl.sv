// tb_test_ctrl: self-checking bench of test_ctrl against its reference model (test_ctrl_ref).
//
// The DUT and the model see the same pins: CLK 1 MHz, the serial pins as a tester drives them at 10 MHz
// (SDI set half a bit before each SCLK rising edge, SCSN falling half a bit before the first, rising half
// a bit after the last). Every output of the DUT is compared with the model's at each CLK falling edge and
// 10 ns after each SCLK or SCSN rising edge and each RSTN change; the directed parts also check each field
// against the word written, with no model between:
//   1. normal mode (TEST_EN = 0 with every other bit set), BUF_EN, STEP_EN, SEL for all 8 codes (one-hot);
//   2. the step at DIV 0 and DIV 31 with POL 0 and 1: each half period, high and low, counted in CLK
//      cycles ((DIV + 1) x 16), the first edge two CLK edges plus one half period after the latch, the
//      rising edge on DP for POL 0 and on DN for POL 1, DN the complement of DP;
//   3. SDO read-back: the bits on SDO before each SCLK rising edge are the word last written;
//   4. garbled frames: 5 and 17 SCLK edges, SCSN rising after 6 bits, SCLK edges with SCSN high;
//   5. RSTN low mid-run: every output 0 at once, the word cleared, a new frame runs again;
//   6. 300 random frames (fixed seed): lengths 1 to 20 bits, random words and gaps, model only.
// Prints `failures = N` and `checks = N`, and ends.
`timescale 1ns / 1ps
module tb_test_ctrl;
    localparam real TCLK = 1000.0;      // CLK 1 MHz
    localparam real TBIT = 100.0;       // SCLK 10 MHz: a tester's rate
    localparam int  SEED = 20261225;

    logic clk = 1'b0, rstn = 1'b1, sclk = 1'b0, sdi = 1'b0, scsn = 1'b1;
    wire        sdo, dp, dn, den, ben;
    wire  [6:0] sel;
    wire        m_sdo, m_dp, m_dn, m_den, m_ben, m_def;
    wire  [6:0] m_sel;

    test_ctrl dut (.clk, .rstn, .sclk, .sdi, .scsn, .sdo, .dp, .dn, .den, .ben, .sel);
    test_ctrl_ref ref_model (.clk, .rstn, .sclk, .sdi, .scsn, .sdo(m_sdo), .dp(m_dp), .dn(m_dn), .den(m_den),
                             .ben(m_ben), .sel(m_sel), .step_defined(m_def));

    always #(TCLK / 2) clk = ~clk;

    int failures = 0, checks = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 30) $display("FAIL at %0t: %s", $realtime, what);
    endtask

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) fail(what);
    endtask

    // DUT against model: every output; DP and DN only by their relations while the model leaves the
    // step undefined (DIV changed during a run).
    task automatic compare(input string where);
        logic [11:0] d, m;
        d = {sdo, den, ben, sel, 2'b00};
        m = {m_sdo, m_den, m_ben, m_sel, 2'b00};
        checks++;
        if (d !== m) fail($sformatf("%s: sdo den ben sel = %b, model %b", where, d[11:2], m[11:2]));
        checks++;
        if (m_def) begin
            if ({dp, dn} !== {m_dp, m_dn}) fail($sformatf("%s: dp dn = %b%b, model %b%b", where, dp, dn, m_dp, m_dn));
        end else if (!(den ? (dn === ~dp) : ({dp, dn} === 2'b00)))
            fail($sformatf("%s: dp dn = %b%b with den %b", where, dp, dn, den));
    endtask

    always @(negedge clk) compare("CLK falling");

    // ---- the tester ----------------------------------------------------------------------------------
    logic [11:0] last_word = '0;    // the word last written in a whole frame (read-back)
    logic [31:0] sdo_seen;          // SDO before each SCLK rising edge of the last frame, first bit at [n-1]

    // n bits of w (w[n-1] first) with SCSN low; split > 0 raises SCSN after that many bits, then lowers it.
    task automatic frame(input logic [31:0] w, input int n, input int split = 0);
        scsn = 1'b0;
        for (int i = n - 1; i >= 0; i--) begin
            sdi = w[i];                         // at SCLK falling: half a bit before the rising edge
            #(TBIT / 2) sdo_seen[i] = sdo;
            sclk = 1'b1;
            #10 compare("SCLK rising");
            #(TBIT / 2 - 10) sclk = 1'b0;
            if (split > 0 && i == n - split) begin
                #(TBIT / 2) scsn = 1'b1;
                #10 compare("SCSN rising (split)");
                #(TBIT - 10) scsn = 1'b0;
            end
        end
        #(TBIT / 2) scsn = 1'b1;
        #10 compare("SCSN rising");
        #(TBIT / 2 - 10);
    endtask

    // A whole 12-bit frame; checks that SDO read back the word last written.
    task automatic write(input logic [11:0] w);
        frame({20'b0, w}, 12);
        check(sdo_seen[11:0] === last_word,
              $sformatf("SDO read back %b, last word written %b", sdo_seen[11:0], last_word));
        last_word = w;
    endtask

    function automatic logic [11:0] word(input bit te, be, se, pol, input int code, div);
        return {te, be, se, pol, 3'(code), 5'(div)};
    endfunction

    // The outputs that the word w sets, read against its fields directly.
    task automatic check_fields(input logic [11:0] w, input string what);
        logic [6:0] want;
        want = (w[11] && w[7:5] != 0) ? 7'(1) << (w[7:5] - 1) : 7'b0;
        check(den === (w[11] & w[9]), {what, ": den"});
        check(ben === (w[11] & w[10]), {what, ": ben"});
        check(sel === want, $sformatf("%s: sel %b, want %b", what, sel, want));
        check($countones(sel) <= 1, {what, ": sel not one-hot"});
        check(den ? (dn === ~dp) : ({dp, dn} === 2'b00), {what, ": dp dn against den"});
    endtask

    task automatic wait_clk(input int n);
        repeat (n) @(negedge clk);
    endtask

    // ---- the step's timing, counted in CLK cycles at CLK falling edges -------------------------------------
    // After a frame that starts the step: the first edge after 2 + N CLK rising edges from the latch, then
    // `halves` half periods of N cycles each, high and low; the rising edge on DP for POL 0, DN for POL 1.
    task automatic check_step(input int div, input bit pol, input int halves);
        int n, k, last;
        logic lv0, lv;
        n = (div + 1) * 16;
        // The frame has just latched: count CLK cycles from the next rising edge until the level moves.
        lv0 = pol ? dn : dp;                    // the rising input's level: low before the first edge
        check(lv0 === 1'b0, $sformatf("DIV %0d POL %0d: the rising input starts high", div, pol));
        check((pol ? dp : dn) === 1'b1 || !den, $sformatf("DIV %0d POL %0d: the other input does not start high", div, pol));
        @(posedge clk);                         // the first CLK rising edge after the latch
        k = 0;
        do begin @(negedge clk); k++; end while ((pol ? dn : dp) === lv0 && k < n + 10);
        check(k == n + 2, $sformatf("DIV %0d POL %0d: first edge after %0d CLK cycles, want %0d", div, pol, k, n + 2));
        check((pol ? dn : dp) === 1'b1, $sformatf("DIV %0d POL %0d: the first edge is not a rising one on %s",
                                                 div, pol, pol ? "DN" : "DP"));
        for (int h = 0; h < halves; h++) begin
            lv = dp;
            k = 0;
            do begin @(negedge clk); k++; end while (dp === lv && k < n + 10);
            check(k == n, $sformatf("DIV %0d POL %0d: %s half period %0d CLK cycles, want %0d",
                                    div, pol, lv ? "high" : "low", k, n));
            check(dn === ~dp, "dn is not the complement of dp");
        end
    endtask

    // ---- the run -------------------------------------------------------------------------------------
    integer seed = SEED;

    initial begin
        $timeformat(-9, 0, " ns", 0);
        // Power-on: RSTN pulsed, then the two CLK cycles of its release.
        #100 rstn = 1'b0;
        #10 compare("RSTN low");
        check({sdo, dp, dn, den, ben, sel} === '0, "outputs not 0 in reset");
        #(2 * TCLK) rstn = 1'b1;
        #10 compare("RSTN released");
        wait_clk(3);

        // 1. Each field alone.
        write(word(0, 1, 1, 1, 7, 31));  wait_clk(3); check_fields(last_word, "normal mode");
        check({dp, dn, den, ben, sel} === '0, "TEST_EN = 0: an output is set");
        write(word(1, 1, 0, 0, 0, 0));   wait_clk(3); check_fields(last_word, "BUF_EN");
        write(word(1, 0, 0, 0, 0, 0));   wait_clk(3); check_fields(last_word, "TEST_EN alone");
        write(word(0, 0, 1, 0, 0, 0));   wait_clk(3); check_fields(last_word, "STEP_EN without TEST_EN");
        for (int c = 0; c < 8; c++) begin
            write(word(1, c[0], 0, c[1], c, 0)); wait_clk(2);
            check_fields(last_word, $sformatf("SEL %0d", c));
            write(word(0, 1, 0, 0, c, 0)); wait_clk(2);
            check_fields(last_word, $sformatf("SEL %0d, TEST_EN 0", c));
        end

        // 2. The step: DIV 0 and 31, POL 0 and 1; each started from the step off.
        for (int p = 0; p < 2; p++)
            for (int d = 0; d <= 31; d += 31) begin
                write(word(1, 1, 0, p, 1, d)); wait_clk(4);
                write(word(1, 1, 1, p, 1, d));
                check_fields(last_word, $sformatf("step DIV %0d POL %0d", d, p));
                check_step(d, p, 4);
            end
        write(word(1, 1, 0, 0, 1, 0)); wait_clk(4);
        check({dp, dn, den} === 3'b000, "step off: drivers not off");

        // 3. Read-back is checked by every write(); one more with alternate bits.
        write(12'b1010_1010_1010); write(12'b0101_0101_0101); write(word(0, 0, 0, 0, 0, 0));

        // 4. Garbled frames, each followed by a whole frame that reads back what the register held.
        write(word(1, 1, 0, 1, 5, 3));
        frame(32'b10011, 5);            // too few: 7 old bits then 5 new ones
        wait_clk(2);
        check_fields({last_word[6:0], 5'b10011}, "5-edge frame");
        last_word = {last_word[6:0], 5'b10011};
        write(word(1, 0, 0, 0, 6, 0));
        frame(32'b1_0110_1011_1000_1101, 17);   // too many: the last 12 bits count
        wait_clk(2);
        check_fields(12'b1011_1000_1101, "17-edge frame");
        last_word = 12'b1011_1000_1101;
        write(word(0, 0, 0, 0, 0, 0));
        frame({20'b0, word(1, 1, 0, 0, 2, 9)}, 12, 6);   // SCSN rises after 6 bits, then the other 6
        wait_clk(2);
        check_fields(word(1, 1, 0, 0, 2, 9), "frame split by SCSN");   // the second latch holds all 12
        last_word = word(1, 1, 0, 0, 2, 9);
        // SCLK edges while SCSN is high: ignored.
        for (int i = 0; i < 7; i++) begin
            sdi = i[0]; #(TBIT / 2) sclk = 1'b1; #10 compare("SCLK with SCSN high");
            #(TBIT / 2 - 10) sclk = 1'b0;
        end
        write(word(1, 0, 0, 1, 3, 0)); wait_clk(2); check_fields(last_word, "after SCLK with SCSN high");

        // 5. RSTN low mid-run, between CLK edges.
        write(word(1, 1, 1, 0, 7, 0));
        wait_clk(40);
        #300 rstn = 1'b0;
        #1 check({sdo, dp, dn, den, ben, sel} === '0, "RSTN low mid-run: an output is not 0 at once");
        compare("RSTN low mid-run");
        wait_clk(3);
        rstn = 1'b1;
        wait_clk(3);
        check({sdo, dp, dn, den, ben, sel} === '0, "after the reset: an output is not 0");
        last_word = '0;
        write(word(1, 1, 1, 1, 4, 0));
        check_step(0, 1, 4);

        // 6. Random frames: the model alone judges.
        write(word(0, 0, 0, 0, 0, 0));
        wait_clk(3);
        for (int f = 0; f < 300; f++) begin
            int n, split, gap;
            logic [31:0] w;
            w = $random(seed);
            n = 1 + ($unsigned($random(seed)) % 20);
            split = ($unsigned($random(seed)) % 8 == 0) ? 1 + ($unsigned($random(seed)) % n) : 0;
            if (split == n) split = 0;
            gap = $unsigned($random(seed)) % 120;
            if (($unsigned($random(seed)) % 4) != 0) w[4:2] = 3'b000;   // mostly short half periods
            #25 frame(w, n, split);           // latches 25 ns off the 50 ns grid: never on a CLK edge
            wait_clk(gap);
            if (($unsigned($random(seed)) % 25) == 0) begin
                #($unsigned($random(seed)) % 400 + 10) rstn = 1'b0;   // before the next CLK rising edge
                #1 compare("RSTN low (random)");
                wait_clk(1 + $unsigned($random(seed)) % 3);
                rstn = 1'b1;
                wait_clk(3);
            end
        end
        wait_clk(100);

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end
endmodule
