// Ilirez VCO behavioural model

`include "constants.vams"
`include "disciplines.vams"

module ilirez_vco(out_p, out_n, vtune, b3, b2, b1, b0, en, vdd, vss, fmon, amon);
    inout out_p, out_n, vtune, b3, b2, b1, b0, en, vdd, vss, fmon, amon;
    electrical out_p, out_n, vtune, b3, b2, b1, b0, en, vdd, vss, fmon, amon;
    electrical phi;

    // Scale the phase state by 1 pF, so that its current is near 2 mA rather than 2e9 A.
    localparam real cphase = 1e-12;

    // Drive amplitudes of the fit, V peak differential
    parameter real amp1 = 0.6 from (0:inf);
    parameter real amp2 = 1.0 from (0:inf) exclude amp1;

    // Line, H, F
    parameter real lline = 1.6e-9 from (0:inf);
    parameter real cline = 0.3e-12 from [0:inf);

    // Line loss, S at fline_ref in Hz
    parameter real gline_ref = 2.5e-3 from [0:inf);
    parameter real fline_ref = 2.44e9 from (0:inf);
    parameter real gline_exp = 1.5 from [-4:4];

    // Fixed core capacitance, F
    parameter real cfix_a1 = 1.55e-12 from [0:inf);
    parameter real cfix_a2 = 1.56e-12 from [0:inf);

    // Bank capacitance per bit, F
    parameter real cbon0_a1 = 40e-15 from [0:inf);
    parameter real cbon0_a2 = 40e-15 from [0:inf);
    parameter real cboff0_a1 = 12e-15 from [0:inf);
    parameter real cboff0_a2 = 12e-15 from [0:inf);
    parameter real cbon1_a1 = 80e-15 from [0:inf);
    parameter real cbon1_a2 = 80e-15 from [0:inf);
    parameter real cboff1_a1 = 24e-15 from [0:inf);
    parameter real cboff1_a2 = 24e-15 from [0:inf);
    parameter real cbon2_a1 = 160e-15 from [0:inf);
    parameter real cbon2_a2 = 160e-15 from [0:inf);
    parameter real cboff2_a1 = 48e-15 from [0:inf);
    parameter real cboff2_a2 = 48e-15 from [0:inf);
    parameter real cbon3_a1 = 320e-15 from [0:inf);
    parameter real cbon3_a2 = 320e-15 from [0:inf);
    parameter real cboff3_a1 = 96e-15 from [0:inf);
    parameter real cboff3_a2 = 96e-15 from [0:inf);

    // Varactor with b3 low, F, V, F/V
    // cv_vs takes either sign, so that a fit may keep cv_span positive.
    parameter real cv_mid_b0_a1 = 0.45e-12 from [0:inf);
    parameter real cv_mid_b0_a2 = 0.45e-12 from [0:inf);
    parameter real cv_span_b0_a1 = -0.08e-12;
    parameter real cv_span_b0_a2 = -0.07e-12;
    parameter real cv_v0_b0_a1 = 0.8 from [-5:5];
    parameter real cv_v0_b0_a2 = 0.8 from [-5:5];
    parameter real cv_vs_b0_a1 = 0.4 exclude 0;
    parameter real cv_vs_b0_a2 = 0.45 exclude 0;
    parameter real cv_slope_b0_a1 = 0.0;
    parameter real cv_slope_b0_a2 = 0.0;

    // Varactor with b3 high, F, V, F/V
    parameter real cv_mid_b1_a1 = 0.5e-12 from [0:inf);
    parameter real cv_mid_b1_a2 = 0.5e-12 from [0:inf);
    parameter real cv_span_b1_a1 = -0.1e-12;
    parameter real cv_span_b1_a2 = -0.09e-12;
    parameter real cv_v0_b1_a1 = 0.8 from [-5:5];
    parameter real cv_v0_b1_a2 = 0.8 from [-5:5];
    parameter real cv_vs_b1_a1 = 0.4 exclude 0;
    parameter real cv_vs_b1_a2 = 0.45 exclude 0;
    parameter real cv_slope_b1_a1 = 0.0;
    parameter real cv_slope_b1_a2 = 0.0;

    // Core loss, S
    // No lower bound: a fit that takes the bank's and the varactor's loss out of the core's
    // can leave a small negative rest.
    parameter real gcore = 0.6e-3;

    // Bank loss per bit, S
    parameter real gbon0 = 0.02e-3 from [0:inf);
    parameter real gboff0 = 0.01e-3 from [0:inf);
    parameter real gbon1 = 0.04e-3 from [0:inf);
    parameter real gboff1 = 0.02e-3 from [0:inf);
    parameter real gbon2 = 0.08e-3 from [0:inf);
    parameter real gboff2 = 0.04e-3 from [0:inf);
    parameter real gbon3 = 0.16e-3 from [0:inf);
    parameter real gboff3 = 0.08e-3 from [0:inf);

    // Varactor loss as a line in vt, S and S/V
    parameter real gv0_b0 = 0.3e-3;
    parameter real gv1_b0 = 0.1e-3;
    parameter real gv0_b1 = 0.35e-3;
    parameter real gv1_b1 = 0.12e-3;

    // Pair's fundamental current at the two drive amplitudes, A
    parameter real ipair_a1 = 3.5e-3 from (0:inf);
    parameter real ipair_a2 = 3.1e-3 from (0:inf);

    // Output resistance, ohm
    parameter real rout = 50 from (0:inf);

    // Time steps per cycle in a transient
    parameter integer steps_per_cycle = 40 from [8:inf);

    analog function real varactor;
        input vt, mid, span, v0, vs, slope;
        real vt, mid, span, v0, vs, slope;
        varactor = mid + span * tanh((vt - v0) / vs) + slope * (vt - v0);
    endfunction

    real vsupply, vcm, vt;
    integer on0, on1, on2, on3, enabled, pass;
    real cvar_a1, cvar_a2, ctank_a1, ctank_a2, ctank;
    real gfixed, gline, gtank, rp, islope;
    real amp, amp_on, omega, freq;

    analog begin
        // Read the supply and tune voltage
        vsupply = V(vdd, vss);
        vcm = 0.5 * vsupply;
        vt = V(vtune, vss);

        // Decode the logic inputs
        on0 = V(b0, vss) > vcm;
        on1 = V(b1, vss) > vcm;
        on2 = V(b2, vss) > vcm;
        on3 = V(b3, vss) > vcm;
        enabled = V(en, vss) > vcm;

        // Evaluate the varactor at both amplitudes
        if (on3) begin
            cvar_a1 = varactor(vt, cv_mid_b1_a1, cv_span_b1_a1, cv_v0_b1_a1, cv_vs_b1_a1, cv_slope_b1_a1);
            cvar_a2 = varactor(vt, cv_mid_b1_a2, cv_span_b1_a2, cv_v0_b1_a2, cv_vs_b1_a2, cv_slope_b1_a2);
        end else begin
            cvar_a1 = varactor(vt, cv_mid_b0_a1, cv_span_b0_a1, cv_v0_b0_a1, cv_vs_b0_a1, cv_slope_b0_a1);
            cvar_a2 = varactor(vt, cv_mid_b0_a2, cv_span_b0_a2, cv_v0_b0_a2, cv_vs_b0_a2, cv_slope_b0_a2);
        end

        // Sum the tank capacitance at both amplitudes
        ctank_a1 = cfix_a1 + cvar_a1
            + (on0 ? cbon0_a1 : cboff0_a1) + (on1 ? cbon1_a1 : cboff1_a1)
            + (on2 ? cbon2_a1 : cboff2_a1) + (on3 ? cbon3_a1 : cboff3_a1);
        ctank_a2 = cfix_a2 + cvar_a2
            + (on0 ? cbon0_a2 : cboff0_a2) + (on1 ? cbon1_a2 : cboff1_a2)
            + (on2 ? cbon2_a2 : cboff2_a2) + (on3 ? cbon3_a2 : cboff3_a2);

        // Sum the loss other than the line
        gfixed = gcore
            + (on0 ? gbon0 : gboff0) + (on1 ? gbon1 : gboff1)
            + (on2 ? gbon2 : gboff2) + (on3 ? gbon3 : gboff3)
            + (on3 ? gv0_b1 + gv1_b1 * vt : gv0_b0 + gv1_b0 * vt);

        // Solve amplitude and frequency together
        // The amplitude is where the pair's fundamental current, a line in A between the
        // drive amplitudes, times R_p gives A back. Four passes settle the small coupling
        // of C on A and of the line loss on f.
        islope = (ipair_a2 - ipair_a1) / (amp2 - amp1);
        amp_on = 0.5 * (amp1 + amp2);
        for (pass = 0; pass < 4; pass = pass + 1) begin
            ctank = ctank_a1 + (ctank_a2 - ctank_a1) * (amp_on - amp1) / (amp2 - amp1);
            omega = 1.0 / sqrt(lline * (cline + ctank));
            freq = omega / `M_TWO_PI;
            gline = gline_ref * pow(fline_ref / freq, gline_exp);
            gtank = gline + gfixed;
            rp = 1.0 / gtank;
            amp_on = rp * (ipair_a1 - islope * amp1) / (1.0 - islope * rp);
        end

        // Gate the amplitude, keeping the enabled frequency on fmon
        amp = enabled ? amp_on : 0.0;

        // Integrate the phase in cycles
        // Hold the phase at zero outside a transient: the integrator has no DC solution, and
        // ngspice does not flag its transient operating point as static to analysis().
        I(phi) <+ ddt(cphase * V(phi));
        if ($abstime > 0)
            I(phi) <+ -cphase * freq;
        else
            I(phi) <+ cphase * 1e9 * V(phi);

        // Bound the time step
        // The phase ramp has no truncation error, so nothing else keeps the outputs resolved.
        $bound_step(1.0 / (freq * steps_per_cycle));

        // Drive the outputs and monitors
        I(out_p, vss) <+ (V(out_p, vss) - vcm - 0.5 * amp * sin(`M_TWO_PI * V(phi))) / rout;
        I(out_n, vss) <+ (V(out_n, vss) - vcm + 0.5 * amp * sin(`M_TWO_PI * V(phi))) / rout;
        V(fmon, vss) <+ freq * 1e-9;
        V(amon, vss) <+ amp;
    end
endmodule
