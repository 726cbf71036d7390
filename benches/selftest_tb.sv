// Self-test logic testbench
`timescale 1ns/1ps

module selftest_tb;

    localparam int DWELL = 2;
    localparam int SETUP_DWELL = 3;
    localparam int SETTLE = 2;
    localparam int NULL_DWELL = 3;
    localparam real PERIOD = 2.5;
    localparam real V0 = 0.5;
    localparam real UNIT_READING = 0.010;
    // IDLE, the detector's settling, twelve steps, and the cycle in which the last decision lands
    localparam int DONE_CYCLES = 1 + SETTLE + 2 * SETUP_DWELL + 3 * NULL_DWELL + 7 * DWELL + 2;

    logic clk = 1'b0;
    logic rst_n;
    logic test = 1'b0;
    logic [3:0] w_en = 4'b0000;
    logic [3:0] w_sgn = 4'b0000;
    logic cmp = 1'b0;
    logic [3:0] en, sgn;
    logic tone_on, track_zero, track_one, share, autozero, latch, so, done, detector_zero;

    int passed = 0;
    int failed = 0;

    // Planted unit faults, each a mask over units {6, 3, 2, 1}
    logic [3:0] en_stuck_1 = '0;
    logic [3:0] en_stuck_0 = '0;
    logic [3:0] sgn_stuck_1 = '0;
    logic [3:0] sgn_stuck_0 = '0;

    real reading_now, reading, hold_zero, hold_one, threshold;
    logic [16:0] outputs;
    realtime detector_release, zero_sample;

    selftest #(.DWELL(DWELL), .SETUP_DWELL(SETUP_DWELL), .NULL_DWELL(NULL_DWELL), .SETTLE(SETTLE)) dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Detector model, reading grows with the square of the net weight
    function automatic real detector(logic [3:0] e, logic [3:0] s);
        int weights[4] = '{1, 2, 3, 6};
        int net = 0;
        for (int i = 0; i < 4; i++)
            if (e[i]) net += s[i] ? -weights[i] : weights[i];
        return V0 + UNIT_READING * net * net;
    endfunction

    // The steering driver, detector and preamp delay a code by at least 1.5 ns
    always @* reading_now = detector((en | en_stuck_1) & ~en_stuck_0, (sgn | sgn_stuck_1) & ~sgn_stuck_0);
    always @(reading_now) reading <= #1.5 reading_now;

    // Release of the detector's offset storage and the zero sample
    always @(negedge detector_zero) detector_release = $realtime;
    always @(negedge track_zero) zero_sample = $realtime;

    // Sampler model
    always @(posedge clk) begin
        if (track_zero) hold_zero <= reading;
        if (track_one) hold_one <= reading;
    end

    always @(posedge share) threshold = hold_zero + (hold_one - hold_zero) / 4.0;

    // Comparator model, samples as the latch phase starts and decides 1 ns later
    always @(posedge latch) begin
        logic above;
        above = (reading > threshold);
        #1.0;
        cmp = above;
    end

    task automatic check(string name, logic condition);
        if (condition) begin
            passed++;
            $display("  pass  %s", name);
        end else begin
            failed++;
            $display("  FAIL  %s", name);
        end
    endtask

    // Run one self-test, then read PASS with DONE, the ten results and PASS again
    task automatic run_selftest(output logic [11:0] word, output int cycles);
        int count;
        rst_n = 1'b0;
        test = 1'b0;
        repeat (2) @(posedge clk);
        test = 1'b1;
        #(PERIOD / 4);
        rst_n = 1'b1;
        count = 0;
        word = 'x;
        while (!done && count < 200) begin
            @(posedge clk);
            count++;
            #0.1;
        end
        cycles = count;
        word[0] = so;
        for (int i = 1; i < 12; i++) begin
            @(posedge clk);
            #0.1;
            word[i] = so;
            if (!done)
                word[i] = 1'bx;
        end
    endtask

    // Result bits are numbered from the first compare (zero code) to the last (+6 alone)
    task automatic scenario(string name, logic expect_pass, logic [9:0] expect_bits);
        logic [11:0] word;
        int cycles;
        $display("scenario: %s", name);
        run_selftest(word, cycles);
        $display("  DONE after %0d cycles, PASS %b, results %b, then %b", cycles, word[0], word[10:1], word[11]);
        check({name, ": DONE cycle"}, cycles == DONE_CYCLES);
        check({name, ": detector released a cycle or more before the zero sample"},
              zero_sample - detector_release >= PERIOD - 0.01);
        check({name, ": no unknown on SO, DONE held"}, !$isunknown(word));
        check({name, ": PASS with DONE"}, word[0] == expect_pass);
        check({name, ": result bits after DONE"}, word[10:1] == expect_bits);
        check({name, ": PASS after the results"}, word[11] == expect_pass);
        en_stuck_1 = '0;
        en_stuck_0 = '0;
        sgn_stuck_1 = '0;
        sgn_stuck_0 = '0;
    endtask

    initial begin
        $display("selftest_tb: DWELL %0d, %0.1f ns clock", DWELL, PERIOD);

        // Reset state
        #0.1;
        rst_n = 1'b0;
        #1;
        outputs = {en, sgn, tone_on, track_zero, track_one, share, autozero, latch, so, done, detector_zero};
        check("reset: outputs known", !$isunknown(outputs));

        // Mission mode
        $display("scenario: mission mode");
        rst_n = 1'b1;
        w_en = 4'b1010;
        w_sgn = 4'b0110;
        repeat (3) @(posedge clk);
        #0.1;
        check("mission: weight passes through", en == 4'b1010 && sgn == 4'b0110);
        check("mission: tone off, not done", !tone_on && !done && !so);
        check("mission: sampler tracks, comparator and detector autozero",
              track_zero && track_one && autozero && detector_zero && !share && !latch);
        w_en = 4'b0000;
        w_sgn = 4'b0000;

        // Healthy array, then planted faults
        scenario("healthy array", 1'b1, 10'b11_1111_1111);
        en_stuck_1 = 4'b0001;
        scenario("unit 1 stuck on", 1'b0, 10'b11_1001_1111);
        en_stuck_0 = 4'b1000;
        scenario("unit 6 dead", 1'b0, 10'b01_1110_1011);
        sgn_stuck_0 = 4'b0010;
        scenario("unit 2 sign stuck positive", 1'b0, 10'b11_1110_0111);
        sgn_stuck_1 = 4'b0100;
        scenario("unit 3 sign stuck negative", 1'b0, 10'b11_1111_0011);

        // Back to mission mode
        test = 1'b0;
        #0.1;
        check("test low: DONE clears", !done && !tone_on);

        $display("%0d passed, %0d failed", passed, failed);
        $display("failures = %0d", failed);
        $finish;
    end

endmodule
