// Pocwake chain model

`include "disciplines.vams"
`include "constants.vams"

// LNA: input match, gain with compression, a pole for each of its two stages
module pocwake_lna(rf_in, lna_out, vssa);
    inout rf_in, lna_out, vssa;
    electrical rf_in, lna_out, vssa;
    electrical first, second, flux;

    parameter real rin = 50 from (0:inf);
    parameter real cin = 0 from [0:inf);
    parameter real lin = 0 from [0:inf);
    parameter real gain = 10 from (0:inf);
    parameter real pole = 1e9 from (0:inf);
    parameter real vsat = 0.3 from (0:inf);

    analog begin
        // Input admittance
        I(rf_in, vssa) <+ V(rf_in, vssa) / rin + cin * ddt(V(rf_in, vssa));

        // The shunt-feedback input can look inductive at the carrier. V(flux) is that inductor's current.
        if (lin > 0) begin
            I(flux, vssa) <+ lin * ddt(V(flux, vssa)) - V(rf_in, vssa);
            I(rf_in, vssa) <+ V(flux, vssa);
        end else
            I(flux, vssa) <+ V(flux, vssa);

        // Compress, then roll off
        I(first, vssa) <+ V(first, vssa) - vsat * tanh(gain * V(rf_in, vssa) / vsat);
        I(first, vssa) <+ ddt(V(first, vssa)) / (`M_TWO_PI * pole);
        I(second, vssa) <+ V(second, vssa) - V(first, vssa);
        I(second, vssa) <+ ddt(V(second, vssa)) / (`M_TWO_PI * pole);

        V(lna_out, vssa) <+ V(second, vssa);
    end
endmodule

// Detector pair: EKV diode law held by its bias current, then the two-section filter
module pocwake_detector(lna_out, det_out, rep_out, vssa);
    inout lna_out, det_out, rep_out, vssa;
    electrical lna_out, det_out, rep_out, vssa;
    electrical det_node, det_mid, rep_node, rep_mid;

    parameter real bias = 3e-6 from (0:inf);
    parameter real slope = 1.3 from (0:inf);
    parameter real threshold = 0.3;
    parameter real specific = 1e-6 from (0:inf);
    parameter real coupling = 0.33e-12 from (0:inf);
    parameter real node = 0.05e-12 from [0:inf);
    parameter real r1 = 18e3 from (0:inf);
    parameter real c1 = 0.4e-12 from (0:inf);
    parameter real r2 = 2e3 from (0:inf);
    parameter real c2 = 1e-12 from (0:inf);
    parameter real noise = 0 from [0:inf);

    real ut, forward, reverse, det_diode, rep_diode;

    // ln(1 + exp(x)), which is x itself to double precision above 35
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 35)
                softplus = x;
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    analog function real ekv;
        input v, ut, slope, threshold, specific;
        real v, ut, slope, threshold, specific;
        real forward, reverse;
        begin
            forward = softplus((v - threshold) / (2 * slope * ut));
            reverse = softplus(((v - threshold) / slope - v) / (2 * ut));
            ekv = specific * (forward * forward - reverse * reverse);
        end
    endfunction

    analog begin
        ut = $vt;
        det_diode = ekv(V(det_node, vssa), ut, slope, threshold, specific);
        rep_diode = ekv(V(rep_node, vssa), ut, slope, threshold, specific);

        // Carrier coupled onto the detector's diode, the replica's held quiet
        I(lna_out, det_node) <+ coupling * ddt(V(lna_out, det_node));
        I(rep_node, vssa) <+ coupling * ddt(V(rep_node, vssa));

        // Diode nodes
        I(det_node, vssa) <+ det_diode - bias + node * ddt(V(det_node, vssa));
        I(rep_node, vssa) <+ rep_diode - bias + node * ddt(V(rep_node, vssa));

        // Carrier filters
        I(det_node, det_mid) <+ V(det_node, det_mid) / r1;
        I(det_mid, vssa) <+ c1 * ddt(V(det_mid, vssa));
        I(det_mid, det_out) <+ V(det_mid, det_out) / r2;
        I(det_out, vssa) <+ c2 * ddt(V(det_out, vssa));
        I(rep_node, rep_mid) <+ V(rep_node, rep_mid) / r1;
        I(rep_mid, vssa) <+ c1 * ddt(V(rep_mid, vssa));
        I(rep_mid, rep_out) <+ V(rep_mid, rep_out) / r2;
        I(rep_out, vssa) <+ c2 * ddt(V(rep_out, vssa));

        // Pair noise, as a current at the detector's diode node
        I(det_node, vssa) <+ white_noise(noise * noise, "pair");
    end
endmodule

// Gain stage: high-pass, gain, low-pass, clipping about the reference
module pocwake_gain(inp, inn, out, ref, vssa);
    inout inp, inn, out, ref, vssa;
    electrical inp, inn, out, ref, vssa;
    electrical low, band, inp_held, inn_held;

    parameter real gain = 6 from (0:inf);
    parameter real sign = 1 from [-1:1];
    parameter real high_pass = 100e3 from (0:inf);
    parameter real low_pass = 10e6 from (0:inf);
    parameter real swing_up = 0.5 from (0:inf);
    parameter real swing_down = 0.5 from (0:inf);
    parameter real cin = 1e-12 from [0:inf);
    parameter real gin = 0;

    real difference, filtered, linear;

    analog begin
        // Input admittance on each side. The conductance acts on the signal alone, above 10 kHz, and may be
        // negative, because the feedback bootstraps the input capacitors. The bootstrap ends where the output
        // clips, so the conductance only acts over the input's linear range.
        linear = min(swing_up, swing_down) / gain;
        I(inp, vssa) <+ cin * ddt(V(inp, vssa));
        I(inn, vssa) <+ cin * ddt(V(inn, vssa));
        I(inp_held, vssa) <+ V(inp_held, vssa) - V(inp, vssa) + ddt(V(inp_held, vssa)) / (`M_TWO_PI * 10e3);
        I(inn_held, vssa) <+ V(inn_held, vssa) - V(inn, vssa) + ddt(V(inn_held, vssa)) / (`M_TWO_PI * 10e3);
        I(inp, vssa) <+ gin * linear * tanh((V(inp, vssa) - V(inp_held, vssa)) / linear);
        I(inn, vssa) <+ gin * linear * tanh((V(inn, vssa) - V(inn_held, vssa)) / linear);
        difference = V(inp, vssa) - V(inn, vssa);

        // High-pass by subtracting the low-passed input
        I(low, vssa) <+ V(low, vssa) - difference + ddt(V(low, vssa)) / (`M_TWO_PI * high_pass);

        // Amplify and roll off
        I(band, vssa) <+ V(band, vssa) - sign * gain * (difference - V(low, vssa)) + ddt(V(band, vssa)) / (`M_TWO_PI * low_pass);

        // Clip softly, each side to its own swing
        filtered = V(band, vssa);
        if (filtered > 0)
            V(out, ref) <+ swing_up * tanh(filtered / swing_up);
        else
            V(out, ref) <+ swing_down * tanh(filtered / swing_down);
    end
endmodule

// Slicer: a continuous Schmitt trigger
module pocwake_slicer(in, ref, flag, vssa);
    inout in, ref, flag, vssa;
    electrical in, ref, flag, vssa;
    electrical state;

    parameter real rise = 0.07;
    parameter real fall = 0.03;
    parameter real delay = 20e-9 from (0:inf);
    parameter real loop = 10 from (1:inf);
    parameter real vdd = 1.8 from (0:inf);

    real fold, drive;

    analog begin
        // Scale the input so that each branch folds exactly at its threshold
        fold = sqrt(1 - 1 / loop);
        fold = fold - atanh(fold) / loop;
        drive = fold * (V(in, ref) - (rise + fall) / 2) / ((rise - fall) / 2);

        // State between -1 and 1, held by positive feedback
        I(state, vssa) <+ V(state, vssa) - tanh(loop * (drive + V(state, vssa))) + delay * ddt(V(state, vssa));

        V(flag, vssa) <+ vdd * (1 + V(state, vssa)) / 2;
    end
endmodule

// Bias: the quiet reference of the gain stages and slicer
module pocwake_bias(vcm_q, vssa);
    inout vcm_q, vssa;
    electrical vcm_q, vssa;

    parameter real level = 0.5 from (0:inf);
    parameter real resistance = 1e3 from (0:inf);

    analog begin
        I(vcm_q, vssa) <+ (V(vcm_q, vssa) - level) / resistance;
    end
endmodule
