// Self-test threshold sampler
`include "constants.vams"
`include "disciplines.vams"

module sampler(in, thr, track_zero, track_one, share, gnd);
    inout in, thr, track_zero, track_one, share, gnd;
    electrical in, thr, track_zero, track_one, share, gnd;

    // Unit-1 hold capacitor
    electrical one;

    parameter real c_unit = 97e-15 from (0:inf);
    parameter real r_on = 5e3 from (0:inf);
    parameter real logic_threshold = 0.6;
    parameter real logic_width = 0.03 from (0:inf);
    // Error of the unit-1 sample, which moves the threshold by a quarter of it
    parameter real offset = 0;

    real zero_on, one_on, share_on;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1 + tanh((v - threshold) / width));
    endfunction

    analog begin
        zero_on = level(V(track_zero, gnd), logic_threshold, logic_width);
        one_on = level(V(track_one, gnd), logic_threshold, logic_width);
        share_on = level(V(share, gnd), logic_threshold, logic_width);

        // Switches
        I(in, thr) <+ zero_on * V(in, thr) / r_on;
        I(one, gnd) <+ one_on * (V(one, gnd) - V(in, gnd) - offset) / r_on;
        I(one, thr) <+ share_on * V(one, thr) / r_on;

        // Hold capacitors, C and 3C
        I(one, gnd) <+ ddt(c_unit * V(one, gnd));
        I(thr, gnd) <+ ddt(3 * c_unit * V(thr, gnd));
    end
endmodule
