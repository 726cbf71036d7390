// oshbeam receive element model
`include "constants.vams"
`include "disciplines.vams"

module oshbeam(rfin, tone, tone_on, en0, en1, en2, en3, sgn0, sgn1, sgn2, sgn3, outp, outn, det, gnd);
    inout rfin, tone, tone_on, en0, en1, en2, en3, sgn0, sgn1, sgn2, sgn3, outp, outn, det, gnd;
    electrical rfin, tone, tone_on, en0, en1, en2, en3, sgn0, sgn1, sgn2, sgn3, outp, outn, det, gnd;

    // Internal signals, each held as a voltage
    electrical vga_in, vga_drive, unit_current, power;

    // Lagging copies of the signals, a quarter period behind at the tone frequency
    electrical rfin_lag, tone_lag, drive_lag, current_lag;

    // Tone frequency at which every gain and phase holds
    parameter real freq = 35e9 from (0:inf);

    // Pins
    parameter real r_in = 50 from (0:inf);
    parameter real r_tone = 50 from (0:inf);
    parameter real r_out = 50 from (0:inf);
    parameter real logic_threshold = 0.6;
    parameter real logic_width = 0.03 from (0:inf);

    // Front end, available pin voltage to VGA input
    parameter real fe_gain = 10 from [0:inf);
    parameter real fe_phase = 0;
    parameter real tone_gain = 1 from [0:inf);
    parameter real tone_phase = 0;
    parameter real fe_sat = 10 from (0:inf);
    parameter real vga_in_sat = 0.2 from (0:inf);

    // Gm units, VGA input to differential output current, per sign
    parameter real unit1_pos_gain = 1e-3 from [0:inf);
    parameter real unit1_pos_phase = 0;
    parameter real unit1_neg_gain = 1e-3 from [0:inf);
    parameter real unit1_neg_phase = 180;
    parameter real unit2_pos_gain = 2e-3 from [0:inf);
    parameter real unit2_pos_phase = 0;
    parameter real unit2_neg_gain = 2e-3 from [0:inf);
    parameter real unit2_neg_phase = 180;
    parameter real unit3_pos_gain = 3e-3 from [0:inf);
    parameter real unit3_pos_phase = 0;
    parameter real unit3_neg_gain = 3e-3 from [0:inf);
    parameter real unit3_neg_phase = 180;
    parameter real unit6_pos_gain = 6e-3 from [0:inf);
    parameter real unit6_pos_phase = 0;
    parameter real unit6_neg_gain = 6e-3 from [0:inf);
    parameter real unit6_neg_phase = 180;

    // Back end, output current to loaded output and to T3's secondary,
    // with every unit off and with all twelve cells on
    parameter real out_gain = 100 from [0:inf);
    parameter real out_phase = 0;
    parameter real out_full_gain = out_gain from [0:inf);
    parameter real out_full_phase = out_phase;
    parameter real out_sat = 0.5 from (0:inf);
    parameter real t3_gain = 100 from [0:inf);
    parameter real t3_phase = 0;
    parameter real t3_full_gain = t3_gain from [0:inf);
    parameter real t3_full_phase = t3_phase;

    // Detector law, output = v0 - span tanh(slope p / span), p the mean square at T3's secondary
    parameter real det_v0 = 0.6;
    parameter real det_slope = 5 from [0:inf);
    parameter real det_span = 0.3 from (0:inf);
    parameter real det_tau = 1e-9 from (0:inf);

    real omega;
    real tone_enable;
    real enable1, enable2, enable3, enable6;
    real negative1, negative2, negative3, negative6;
    real drive, drive_quadrature;
    real current, current_quadrature;
    real rfin_quadrature, tone_quadrature;
    real full, loaded, t3_voltage;

    // A code pin read as a logic level, smooth for the solver
    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1 + tanh((v - threshold) / width));
    endfunction

    // Gain and phase at the tone frequency: g (cos(phi) x - sin(phi) q), where q is
    // x delayed by a quarter period through an all-pass (1 - s/omega) / (1 + s/omega).
    // An all-pass integrates, so trapezoidal steps stay clean, where a ddt of the signal
    // would ring from step to step.
    analog function real rotate;
        input x, quadrature, gain, phase;
        real x, quadrature, gain, phase;
        rotate = gain * (cos(phase * `M_PI / 180) * x - sin(phase * `M_PI / 180) * quadrature);
    endfunction

    // Between the all-off and all-on values, in proportion to the cells on
    analog function real blend;
        input off_value, on_value, share;
        real off_value, on_value, share;
        blend = (1 - share) * off_value + share * on_value;
    endfunction

    analog begin
        omega = 2 * `M_PI * freq;

        // Matched pins
        I(rfin, gnd) <+ V(rfin, gnd) / r_in;
        I(tone, gnd) <+ V(tone, gnd) / r_tone;

        // Code
        tone_enable = level(V(tone_on, gnd), logic_threshold, logic_width);
        enable1 = level(V(en0, gnd), logic_threshold, logic_width);
        enable2 = level(V(en1, gnd), logic_threshold, logic_width);
        enable3 = level(V(en2, gnd), logic_threshold, logic_width);
        enable6 = level(V(en3, gnd), logic_threshold, logic_width);
        negative1 = level(V(sgn0, gnd), logic_threshold, logic_width);
        negative2 = level(V(sgn1, gnd), logic_threshold, logic_width);
        negative3 = level(V(sgn2, gnd), logic_threshold, logic_width);
        negative6 = level(V(sgn3, gnd), logic_threshold, logic_width);

        // Quarter-period lags, each a first-order section with 1 / omega
        I(rfin_lag) <+ V(rfin_lag) - V(rfin, gnd);
        I(rfin_lag) <+ ddt(V(rfin_lag) / omega);
        rfin_quadrature = 2 * V(rfin_lag) - V(rfin, gnd);
        I(tone_lag) <+ V(tone_lag) - V(tone, gnd);
        I(tone_lag) <+ ddt(V(tone_lag) / omega);
        tone_quadrature = 2 * V(tone_lag) - V(tone, gnd);

        // Front end and test tone into the VGA input, compressed by Q1 and the cascode
        V(vga_in) <+ fe_sat * tanh((rotate(V(rfin, gnd), rfin_quadrature, fe_gain, fe_phase)
            + tone_enable * rotate(V(tone, gnd), tone_quadrature, tone_gain, tone_phase)) / fe_sat);

        // Input pair compression
        V(vga_drive) <+ vga_in_sat * tanh(V(vga_in) / vga_in_sat);
        drive = V(vga_drive);
        I(drive_lag) <+ V(drive_lag) - drive;
        I(drive_lag) <+ ddt(V(drive_lag) / omega);
        drive_quadrature = 2 * V(drive_lag) - drive;

        // Gm units, each steered by its enable and sign
        V(unit_current) <+
              enable1 * ((1 - negative1) * rotate(drive, drive_quadrature, unit1_pos_gain, unit1_pos_phase)
                         + negative1 * rotate(drive, drive_quadrature, unit1_neg_gain, unit1_neg_phase))
            + enable2 * ((1 - negative2) * rotate(drive, drive_quadrature, unit2_pos_gain, unit2_pos_phase)
                         + negative2 * rotate(drive, drive_quadrature, unit2_neg_gain, unit2_neg_phase))
            + enable3 * ((1 - negative3) * rotate(drive, drive_quadrature, unit3_pos_gain, unit3_pos_phase)
                         + negative3 * rotate(drive, drive_quadrature, unit3_neg_gain, unit3_neg_phase))
            + enable6 * ((1 - negative6) * rotate(drive, drive_quadrature, unit6_pos_gain, unit6_pos_phase)
                         + negative6 * rotate(drive, drive_quadrature, unit6_neg_gain, unit6_neg_phase));
        current = V(unit_current);
        I(current_lag) <+ V(current_lag) - current;
        I(current_lag) <+ ddt(V(current_lag) / omega);
        current_quadrature = 2 * V(current_lag) - current;

        // An enabled cell puts its steering devices' capacitance on the outputs,
        // which detunes T3 a little, so the back end moves with the cells on.
        full = (enable1 + 2 * enable2 + 3 * enable3 + 6 * enable6) / 12;

        // Buffer into 2 x 50 ohm, compressed at its output
        // Each side is a Thevenin source behind r_out, sized so that 50 ohm loads
        // see half of the differential output each.
        loaded = out_sat * tanh(
            (blend(out_gain * cos(out_phase * `M_PI / 180), out_full_gain * cos(out_full_phase * `M_PI / 180), full) * current
             - blend(out_gain * sin(out_phase * `M_PI / 180), out_full_gain * sin(out_full_phase * `M_PI / 180), full)
               * current_quadrature) / out_sat);
        I(outp, gnd) <+ (V(outp, gnd) - 0.5 * loaded * (r_out + 50) / 50) / r_out;
        I(outn, gnd) <+ (V(outn, gnd) + 0.5 * loaded * (r_out + 50) / 50) / r_out;

        // Detector, square law through its settling, then the gain stages' limiting
        // T3's secondary is taken with the outputs open, as on a DC tester.
        t3_voltage = blend(t3_gain * cos(t3_phase * `M_PI / 180), t3_full_gain * cos(t3_full_phase * `M_PI / 180), full) * current
            - blend(t3_gain * sin(t3_phase * `M_PI / 180), t3_full_gain * sin(t3_full_phase * `M_PI / 180), full)
              * current_quadrature;
        I(power) <+ V(power) - t3_voltage * t3_voltage;
        I(power) <+ ddt(det_tau * V(power));
        V(det, gnd) <+ det_v0 - det_span * tanh(det_slope * V(power) / det_span);
    end
endmodule
