// ------------------------------------------------------------------
// jialna_cal_reset_tb.sv  Unknown-output test of jialna_cal
// ------------------------------------------------------------------
`timescale 1ns/1ps

module jialna_cal_reset_tb;

    localparam real PERIOD   = 50.0;
    localparam int  CMP_SEED = 20261;

    logic       clk   = 1'b0;
    logic       rst_n = 1'bx;
    logic       en    = 1'bx;
    logic       cmp   = 1'bx;
    logic [4:0] code;
    logic       rep_en;
    logic       track;
    logic       sample;
    logic       test;
    logic       strobe;
    logic       done;

    string      window = "";
    int         unknown_outputs = 0;
    int         edges = 0;
    int         unknown_now;
    int         seed = CMP_SEED;

    jialna_cal dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (en),
        .cmp    (cmp),
        .code   (code),
        .rep_en (rep_en),
        .track  (track),
        .sample (sample),
        .test   (test),
        .strobe (strobe),
        .done   (done)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------
    // Comparator latch
    // ------------------------------------------------------------------
    // The set-reset latch behind the StrongARM powers up in either state,
    // so cmp is unknown until the first strobe. It is unknown again for
    // 5 ns after every strobe edge while the latch resolves, then holds a
    // random decision.
    always @(posedge strobe) begin
        cmp = 1'bx;
        #5;
        cmp = 1'($random(seed));
    end

    // ------------------------------------------------------------------
    // Unknown outputs
    // ------------------------------------------------------------------
    function automatic int unknown_bits();
        logic [10:0] outputs;
        outputs = {code, rep_en, track, sample, test, strobe, done};
        unknown_bits = 0;
        for (int i = 0; i < 11; i++)
            if ($isunknown(outputs[i])) unknown_bits = unknown_bits + 1;
    endfunction

    // Outputs are read 1 ns after both clock edges, once they have settled
    always @(clk) begin
        #1;
        if (window != "") begin
            edges = edges + 1;
            unknown_now = unknown_bits();
            if (unknown_now > 0) begin
                unknown_outputs = unknown_outputs + unknown_now;
                $display("UNKNOWN %0.0f ns  %s  (code %b, rep_en %b, track %b, sample %b, test %b, strobe %b, done %b)",
                         $realtime, window, code, rep_en, track, sample, test, strobe, done);
            end
        end
    end

    // ------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------
    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge clk);
        #1;
    endtask

    task automatic raise_en(input real phase);
        @(posedge clk);
        #(phase);
        en = 1'b1;
    endtask

    task automatic wait_done();
        for (int cycle = 0; cycle < 60 && done !== 1'b1; cycle++) wait_cycles(1);
        $display("%0.0f ns  %s  done %b, code %b", $realtime, window, done, code);
    endtask

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------
    initial begin
        // Power-up with reset asserted, en and cmp unknown
        #(0.3 * PERIOD);
        rst_n  = 1'b0;
        window = "reset at power-up";
        wait_cycles(6);

        // The enable's source leaves its own reset first
        en = 1'b0;
        wait_cycles(2);
        #(0.26 * PERIOD);
        rst_n  = 1'b1;
        window = "after reset";
        wait_cycles(10);

        // Search on random decisions
        window = "search after reset";
        raise_en(7.0);
        wait_done();
        en = 1'b0;
        wait_cycles(8);

        // en low mid-search
        window = "search before abort";
        raise_en(9.0);
        wait_cycles(15);
        en     = 1'b0;
        window = "after abort";
        wait_cycles(12);

        // Reset mid-search, en and cmp unknown while it is asserted
        window = "search before reset";
        raise_en(11.0);
        wait_cycles(18);
        #7;
        rst_n  = 1'b0;
        en     = 1'bx;
        cmp    = 1'bx;
        window = "reset mid-search";
        wait_cycles(4);

        // en tied high, so a search starts as reset is released
        en = 1'b1;
        wait_cycles(2);
        #13;
        rst_n  = 1'b1;
        window = "after reset mid-search";
        wait_done();
        wait_cycles(8);

        $display("clock edges sampled = %0d", edges);
        $display("reset_unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs > 0) $fatal(1, "jialna_cal_reset_tb found unknown outputs");
        $finish;
    end

endmodule
