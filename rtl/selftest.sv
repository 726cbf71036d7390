// Self-test sequencer and weight multiplexer
`timescale 1ns/1ps

module selftest #(
    parameter int DWELL = 2,          // cycles a step, at least 2
    parameter int SETUP_DWELL = 3,    // cycles of steps 1 and 3, at least 3
    parameter int NULL_DWELL = 3,     // cycles of the nulls that follow a change of unit 6, steps 5 to 7
    parameter int SETTLE = 2          // cycles from the detector's release to the zero sample, at least 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic [3:0] w_en,
    input  logic [3:0] w_sgn,
    input  logic       cmp,
    output logic [3:0] en,
    output logic [3:0] sgn,
    output logic       tone_on,
    output logic       track_zero,
    output logic       track_one,
    output logic       share,
    output logic       autozero,
    output logic       latch,
    output logic       so,
    output logic       done,
    output logic       detector_zero
);

    localparam int STEPS = 12;
    localparam int FIRST_COMPARE = 3;
    localparam int RESULTS = STEPS - FIRST_COMPARE + 1;
    localparam int SLOWER = SETUP_DWELL > NULL_DWELL ? SETUP_DWELL : NULL_DWELL;
    localparam int LONGEST = SETTLE > SLOWER ? SETTLE : SLOWER;
    localparam int COUNT_BITS = $clog2(LONGEST > DWELL ? LONGEST : DWELL);

    typedef enum logic [2:0] {IDLE, SETTLE_DETECTOR, RUN, LAND, FINISHED} phase_t;

    phase_t phase;
    logic [3:0] step;
    logic [COUNT_BITS-1:0] count;
    logic [3:0] report_index;
    logic [RESULTS-1:0] results;
    logic [3:0] slot;
    logic last_cycle;
    logic idle;

    logic [3:0] code_step;
    logic [3:0] code_en, code_sgn;
    logic expect_above;
    logic track_zero_d, track_one_d, share_d, autozero_d, latch_d, so_d, done_d, detector_zero_d;
    logic [3:0] code_en_q, code_sgn_q;
    logic expect_q, so_q, done_q;

    // Step 1 holds the zero code while autozero ends, and step 3 gives the shared threshold
    // two cycles to settle, so both run longer than the compares. The skew of a change of
    // unit 6 briefly passes the detector a net weight of 6, so the nulls that follow one get
    // a longer step for the detector to recover before their latch.
    always_comb begin
        if (step == 4'd1 || step == 4'd3)
            last_cycle = (count == COUNT_BITS'(SETUP_DWELL - 1));
        else if (step >= 4'd5 && step <= 4'd7)
            last_cycle = (count == COUNT_BITS'(NULL_DWELL - 1));
        else
            last_cycle = (count == COUNT_BITS'(DWELL - 1));
    end

    // Apply each code one cycle ahead, on the edge that starts the previous step's latch phase
    // The latch samples at that edge, while a code takes at least 1.5 ns through the steering
    // driver, the detector and the preamp, so every code settles for a whole step.
    assign code_step = (phase == RUN && last_cycle) ? step + 4'd1 : step;

    // Code table, unit bits {6, 3, 2, 1}, sign bit set for negative
    // Weak codes come first, because a strong code heats the detector's rectifiers
    // and the drift must not reach a null. The nulls run in an order in which the skew
    // between changing lines passes through at most a net weight of 6, where a move
    // between +6-3-2-1 and -3+2+1 would glance through +12.
    always_comb begin
        code_en = 4'b0000;
        code_sgn = 4'b0000;
        if (phase == RUN) begin
            case (code_step)
                4'd2:  code_en = 4'b0001;
                4'd4:  begin code_en = 4'b0111; code_sgn = 4'b0100; end
                4'd5:  begin code_en = 4'b1111; code_sgn = 4'b1000; end
                4'd6:  begin code_en = 4'b0111; code_sgn = 4'b0011; end
                4'd7:  begin code_en = 4'b1111; code_sgn = 4'b0111; end
                // Unit 1 is off with its sign set, so a unit 1 stuck on cancels the residue
                4'd8:  begin code_en = 4'b0110; code_sgn = 4'b0011; end
                4'd9:  code_en = 4'b0001;
                4'd10: code_en = 4'b0010;
                4'd11: code_en = 4'b0100;
                4'd12: code_en = 4'b1000;
                default: ;
            endcase
        end
    end

    // Expected decisions, steps 8 to 12 read above
    assign expect_above = (phase == RUN) && (step >= 4'd8);

    // Sampler and comparator phases
    // Outside a run the sampler tracks and the comparator autozeroes, so the hold capacitors start settled.
    // The zero switch opens as step 1 starts and autozero ends a cycle later, a cycle before the
    // +1 code arrives, so the comparator's delayed output storage opens on a still detector.
    // The unit-1 switch opens as the +1 code leaves, and sharing starts a cycle after it.
    // The detector releases its offset storage SETTLE cycles before the zero sample, so V0 and
    // every reading carry the same release step.
    assign idle = (phase == IDLE) || (phase == SETTLE_DETECTOR);

    always_comb begin
        detector_zero_d = (phase == IDLE);
        track_zero_d = idle;
        autozero_d = idle || ((phase == RUN) && (step == 4'd1) && (count < COUNT_BITS'(SETUP_DWELL - 2)));
        track_one_d = idle || ((phase == RUN) && ((step == 4'd1) || (step == 4'd2 && !last_cycle)));
        share_d = ((phase == RUN) && (step >= 4'(FIRST_COMPARE))) || (phase == LAND) || (phase == FINISHED);
        latch_d = (phase == RUN) && (step >= 4'(FIRST_COMPARE)) && last_cycle;
    end

    // Serial output after the run
    // PASS comes first, with DONE, then the ten results, first compare first, then PASS again.
    always_comb begin
        done_d = (phase == FINISHED);
        so_d = 1'b0;
        if (phase == FINISHED) begin
            if (report_index >= 4'd1 && report_index <= 4'(RESULTS))
                so_d = results[report_index - 4'd1];
            else
                so_d = &results;
        end
    end

    // Sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            step <= 4'd1;
            count <= '0;
            report_index <= '0;
        end else if (!test) begin
            phase <= IDLE;
            step <= 4'd1;
            count <= '0;
            report_index <= '0;
        end else begin
            case (phase)
                IDLE: phase <= SETTLE_DETECTOR;
                SETTLE_DETECTOR: begin
                    count <= count + 1'b1;
                    if (count == COUNT_BITS'(SETTLE - 1)) begin
                        count <= '0;
                        phase <= RUN;
                    end
                end
                RUN: begin
                    count <= last_cycle ? '0 : count + 1'b1;
                    if (last_cycle) begin
                        if (step == 4'(STEPS))
                            phase <= LAND;
                        else
                            step <= step + 4'd1;
                    end
                end
                // The last decision is registered at the end of this cycle
                LAND: phase <= FINISHED;
                FINISHED: begin
                    if (report_index <= 4'(RESULTS))
                        report_index <= report_index + 4'd1;
                end
                default: ;
            endcase
        end
    end

    // Output registers
    // The tracking phases reset high, which is also their state in mission mode
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_en_q <= '0;
            code_sgn_q <= '0;
            expect_q <= 1'b0;
            track_zero <= 1'b1;
            track_one <= 1'b1;
            share <= 1'b0;
            autozero <= 1'b1;
            latch <= 1'b0;
            so_q <= 1'b0;
            done_q <= 1'b0;
            detector_zero <= 1'b1;
        end else begin
            code_en_q <= code_en;
            code_sgn_q <= code_sgn;
            expect_q <= expect_above;
            track_zero <= !test || track_zero_d;
            track_one <= !test || track_one_d;
            share <= test && share_d;
            autozero <= !test || autozero_d;
            latch <= test && latch_d;
            so_q <= test && so_d;
            done_q <= test && done_d;
            detector_zero <= !test || detector_zero_d;
        end
    end

    // Decisions, taken at the edge that ends the latch cycle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            results <= '0;
            slot <= '0;
        end else if (!test) begin
            results <= '0;
            slot <= '0;
        end else if (latch && slot < 4'(RESULTS)) begin
            results[slot] <= (cmp == expect_q);
            slot <= slot + 4'd1;
        end
    end

    // Mission mode passes the weight straight through
    assign en = test ? code_en_q : w_en;
    assign sgn = test ? code_sgn_q : w_sgn;
    assign tone_on = test;
    assign so = test && so_q;
    assign done = test && done_q;

endmodule
