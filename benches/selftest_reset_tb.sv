// Self-test logic reset testbench
`timescale 1ns/1ps

module selftest_reset_tb;

    localparam real PERIOD = 2.5;
    localparam int OUTPUT_BITS = 17;

    logic clk = 1'b0;
    logic clock_running = 1'b0;
    logic rst_n = 1'b1;
    logic test = 1'b0;
    logic [3:0] w_en = 4'b1010;
    logic [3:0] w_sgn = 4'b0110;
    logic cmp = 1'b0;
    logic [3:0] en, sgn;
    logic tone_on, track_zero, track_one, share, autozero, latch, so, done, detector_zero;

    int checks = 0;
    int unknown_outputs = 0;

    selftest dut (
        .clk(clk),
        .rst_n(rst_n),
        .test(test),
        .w_en(w_en),
        .w_sgn(w_sgn),
        .cmp(cmp),
        .en(en),
        .sgn(sgn),
        .tone_on(tone_on),
        .track_zero(track_zero),
        .track_one(track_one),
        .share(share),
        .autozero(autozero),
        .latch(latch),
        .so(so),
        .done(done),
        .detector_zero(detector_zero)
    );

    always #(PERIOD / 2) if (clock_running) clk = ~clk;

    function automatic logic [OUTPUT_BITS-1:0] outputs();
        return {en, sgn, tone_on, track_zero, track_one, share, autozero, latch, so, done, detector_zero};
    endfunction

    function automatic int count_unknown(logic [OUTPUT_BITS-1:0] bits);
        int count = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if ($isunknown(bits[i])) count++;
        return count;
    endfunction

    // Count and name the unknown output bits
    task automatic check(string name);
        int count;
        count = count_unknown(outputs());
        checks++;
        unknown_outputs += count;
        if (count == 0) begin
            $display("  pass  %s", name);
        end else begin
            $display("  FAIL  %s: %0d unknown", name, count);
            if ($isunknown(en)) $display("        en = %b", en);
            if ($isunknown(sgn)) $display("        sgn = %b", sgn);
            if ($isunknown(tone_on)) $display("        tone_on = %b", tone_on);
            if ($isunknown(track_zero)) $display("        track_zero = %b", track_zero);
            if ($isunknown(track_one)) $display("        track_one = %b", track_one);
            if ($isunknown(share)) $display("        share = %b", share);
            if ($isunknown(autozero)) $display("        autozero = %b", autozero);
            if ($isunknown(latch)) $display("        latch = %b", latch);
            if ($isunknown(so)) $display("        so = %b", so);
            if ($isunknown(done)) $display("        done = %b", done);
            if ($isunknown(detector_zero)) $display("        detector_zero = %b", detector_zero);
        end
    endtask

    // Check with test low, then high, with no clock edge in between
    task automatic check_both_modes(string name);
        test = 1'b0;
        #0.2;
        check({name, ", test low"});
        test = 1'b1;
        #0.2;
        check({name, ", test high"});
        test = 1'b0;
        #0.2;
    endtask

    initial begin
        $display("selftest_reset_tb: %0.1f ns clock, default parameters", PERIOD);

        // Before reset every register is unknown
        #0.5;
        $display("before reset: %0d output bits unknown", count_unknown(outputs()));

        // Assert reset with the clock stopped
        $display("reset asserted, no clock edge");
        rst_n = 1'b0;
        #0.5;
        check_both_modes("reset, no clock edge");

        // Run the clock in reset
        $display("reset held for 3 clock edges");
        clock_running = 1'b1;
        repeat (3) @(posedge clk);
        @(negedge clk);
        check_both_modes("reset, after 3 clock edges");

        // Release reset with test low
        $display("reset released, test low");
        rst_n = 1'b1;
        for (int cycle = 1; cycle <= 4; cycle++) begin
            @(negedge clk);
            check($sformatf("test low, cycle %0d", cycle));
        end

        // Start the self-test
        $display("test high");
        test = 1'b1;
        for (int cycle = 1; cycle <= 8; cycle++) begin
            @(negedge clk);
            check($sformatf("test high, cycle %0d", cycle));
        end

        $display("%0d checks of %0d output bits", checks, OUTPUT_BITS);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Stop a hung run without a count
    initial begin
        #1000;
        $fatal(1, "selftest_reset_tb: time-out");
    end

endmodule
