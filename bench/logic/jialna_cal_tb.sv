// ------------------------------------------------------------------
// jialna_cal_tb.sv  Self-checking testbench of jialna_cal
// ------------------------------------------------------------------
`timescale 1ns/1ps

module jialna_cal_tb;

    localparam real PERIOD = 50.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       cmp;
    logic [4:0] code;
    logic       rep_en;
    logic       track;
    logic       sample;
    logic       test;
    logic       strobe;
    logic       done;

    logic [4:0] target = 5'd0;
    int         failures = 0;
    int         strobes = 0;
    int         samples = 0;
    real        en_time;
    real        done_time;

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

    // Replica conductance too small while the trial code is at or below the target
    assign cmp = (code <= target);

    real        sample_fall = 0.0;
    real        track_fall = 0.0;
    real        test_rise = 0.0;
    int         code_steps = 0;

    always @(posedge strobe) strobes = strobes + 1;
    always @(posedge sample) samples = samples + 1;
    always @(negedge sample) sample_fall = $realtime;

    // The test current must start well after the sampling switches open
    always @(posedge test) begin
        check("sample low when test rises", sample === 1'b0);
        check("sample fell 20 ns before test", $realtime - sample_fall >= 20.0);
    end
    always @(posedge done) done_time = $realtime;

    // The replica's booster gate tracks its bias while a trial code settles,
    // and is held from before the offset is stored until the decision.
    always @(negedge track) track_fall = $realtime;
    always @(posedge sample) begin
        check("track low when sample rises", track === 1'b0);
        check("track fell 20 ns before sample", $realtime - track_fall >= 20.0);
    end
    always @(posedge test) begin
        test_rise = $realtime;
        check("track low when test rises", track === 1'b0);
    end
    // The steps settle for a whole cycle before the latch is strobed
    always @(posedge strobe) begin
        check("track low when strobe rises", track === 1'b0);
        check("test high when strobe rises", test === 1'b1);
        check("test rose 50 ns before strobe", $realtime - test_rise >= 45.0);
    end
    always @(code) begin
        #1;
        if (rep_en === 1'b1) begin
            code_steps = code_steps + 1;
            check("track high while a trial code settles", track === 1'b1);
        end
    end

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------
    task automatic check(input string what, input logic ok);
        if (ok !== 1'b1) begin
            failures = failures + 1;
            $display("FAIL %0.0f ns  %s  (code %b, rep_en %b, sample %b, test %b, strobe %b, done %b)",
                     $realtime, what, code, rep_en, sample, test, strobe, done);
        end
    endtask

    task automatic check_parked(input string what);
        check({what, ": code at mid"}, code === 5'b10000);
        check({what, ": controls low"},
              {rep_en, track, sample, test, strobe, done} === 6'b000000);
    endtask

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge clk);
        #1;
    endtask

    // Raise en away from the clock edge, as an asynchronous input would be
    task automatic raise_en(input real phase);
        @(posedge clk);
        #(phase);
        en = 1'b1;
        en_time = $realtime;
    endtask

    task automatic calibrate(input logic [4:0] value, input real phase);
        real cycles;
        target = value;
        strobes = 0;
        samples = 0;
        raise_en(phase);
        wait_cycles(4);
        check("start: code at mid", code === 5'b10000);
        check("start: replica on", rep_en === 1'b1);
        check("start: booster gate tracking", track === 1'b1);
        check("start: done cleared", done === 1'b0);
        // done is polled, since under Verilator a fork that disables its
        // own block never joins.
        for (int cycle = 0; cycle < 60 && done !== 1'b1; cycle++) wait_cycles(1);
        check("done within 60 cycles", done === 1'b1);
        cycles = (done_time - en_time) / PERIOD;
        check($sformatf("target %0d: final code %0d", value, code), code === value);
        check($sformatf("target %0d: %0.2f cycles to done", value, cycles),
              cycles > 34.0 && cycles <= 36.0);
        check("done: replica off", rep_en === 1'b0);
        check("done: phases low", {track, sample, test, strobe} === 4'b0000);
        check("five strobes", strobes == 5);
        check("five samples", samples == 5);
    endtask

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------
    // The sequence ends after about 1730 cycles. A run that has not ended by
    // 4000 prints no tally, so the figure is missing rather than zero.
    initial begin
        repeat (4000) @(posedge clk);
        $fatal(1, "jialna_cal_tb did not finish within 4000 cycles");
    end

    initial begin
        #(3.3 * PERIOD);
        check_parked("reset");
        rst_n = 1'b1;
        wait_cycles(4);
        check_parked("idle after reset");

        // Every target, en held low between runs
        for (int value = 0; value < 32; value++) begin
            calibrate(5'(value), 1.0 + 1.5 * value);
            en = 1'b0;
            wait_cycles(8);
            check("en low: code held", code === 5'(value));
            check("en low: done held", done === 1'b1);
            check("en low: replica off", rep_en === 1'b0);
        end

        // Recalibration starts again from mid code
        calibrate(5'd3, 10.0);
        en = 1'b0;
        wait_cycles(3);
        calibrate(5'd29, 20.0);

        // en falling mid-search aborts
        en = 1'b0;
        wait_cycles(3);
        target = 5'd7;
        raise_en(5.0);
        wait_cycles(15);
        en = 1'b0;
        wait_cycles(4);
        check_parked("abort");
        wait_cycles(40);
        check_parked("abort, later");

        // Reset mid-search
        calibrate(5'd12, 7.0);
        en = 1'b0;
        wait_cycles(3);
        raise_en(12.0);
        wait_cycles(18);
        #7;
        rst_n = 1'b0;
        #1;
        check_parked("reset mid-search");
        en = 1'b0;
        wait_cycles(3);
        rst_n = 1'b1;
        wait_cycles(40);
        check_parked("idle after reset mid-search");
        calibrate(5'd21, 3.0);

        $display("trial code steps checked = %0d", code_steps);
        $display("failures = %0d", failures);
        if (failures > 0) $fatal(1, "jialna_cal_tb failed");
        $finish;
    end

endmodule
