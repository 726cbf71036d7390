// Autozeroed latched comparator
`include "constants.vams"
`include "disciplines.vams"

module comparator(inp, inn, autozero, latch, out, gnd);
    inout inp, inn, autozero, latch, out, gnd;
    electrical inp, inn, autozero, latch, out, gnd;

    // Autozero storage, sampled difference and held decision
    electrical stored, sample, decision;

    parameter real vdd = 1.2 from (0:inf);
    parameter real c_hold = 10e-15 from (0:inf);
    parameter real r_on = 5e3 from (0:inf);
    parameter real logic_threshold = 0.6;
    parameter real logic_width = 0.03 from (0:inf);
    // Input offset before autozero
    parameter real offset = 0;

    real difference, autozero_on, latch_on, target;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1 + tanh((v - threshold) / width));
    endfunction

    analog begin
        autozero_on = level(V(autozero, gnd), logic_threshold, logic_width);
        latch_on = level(V(latch, gnd), logic_threshold, logic_width);
        difference = V(inp, gnd) - V(inn, gnd) + offset;

        // Store the difference during autozero
        I(stored, gnd) <+ autozero_on * (V(stored, gnd) - difference) / r_on;
        I(stored, gnd) <+ ddt(c_hold * V(stored, gnd));

        // Track the corrected difference until latch rises
        I(sample, gnd) <+ (1 - latch_on) * (V(sample, gnd) - difference + V(stored, gnd)) / r_on;
        I(sample, gnd) <+ ddt(c_hold * V(sample, gnd));

        // Decide while latch is high, hold while it is low
        // The decision is a hard test, so that an exact tie (a dead unit 1 gives one) still
        // gives a clean level on CMP. A tie reads low.
        if (V(sample, gnd) > 0)
            target = vdd;
        else
            target = 0;
        I(decision, gnd) <+ latch_on * (V(decision, gnd) - target) / r_on;
        I(decision, gnd) <+ ddt(c_hold * V(decision, gnd));

        V(out, gnd) <+ V(decision, gnd);
    end
endmodule
