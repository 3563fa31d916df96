`include "constants.vams"
`include "disciplines.vams"

module vco_div32(f0, f1, f2, f3, f4, f5, f6, f7, pla, plb, paa, pab, div, vdd, vss,
                 c0, c1, c2, c3, c4, c5, t0, t1, t2, t3, preset, dec, amp_en,
                 temp, rph, refph, fnoise, late, div64, amp_low, amp_high, tout);
    inout f0, f1, f2, f3, f4, f5, f6, f7, pla, plb, paa, pab, div, vdd, vss;
    inout c0, c1, c2, c3, c4, c5, t0, t1, t2, t3, preset, dec, amp_en;
    inout temp, rph, refph, fnoise, late, div64, amp_low, amp_high, tout;
    electrical f0, f1, f2, f3, f4, f5, f6, f7, pla, plb, paa, pab, div, vdd, vss;
    electrical c0, c1, c2, c3, c4, c5, t0, t1, t2, t3, preset, dec, amp_en;
    electrical temp, rph, refph, fnoise, late, div64, amp_low, amp_high, tout;
    electrical ph;                                      // divided phase advance, cycles
    electrical det;                                     // amplitude detector's held swing, V

    // FREQUENCY TABLE (oscillator, Hz)
    parameter real f_base = 4.8e9;
    parameter real kf0 = 0.15e6;
    parameter real kf1 = 0.3e6;
    parameter real kf2 = 0.6e6;
    parameter real kf3 = 1.2e6;
    parameter real kf4 = 2.4e6;
    parameter real kf5 = 4.8e6;
    parameter real kf6 = 9.6e6;
    parameter real kf7 = 19.2e6;
    parameter real k_pla = 0.125e6;
    parameter real k_plb = 0.125e6;
    parameter real k_paa = 4e6;
    parameter real k_pab = 4e6;
    parameter real tc = 0;                              // Hz per kelvin
    parameter real t_fit = 27;                          // degC

    // CODE TABLE
    // With tables = 1 the coarse code on c5..c0 selects fc (fine code 0) and fr (fine 0 to 255), and the
    // fine bits and the halves scale with that code's fine range against fr_fit.
    parameter integer tables = 0 from [0:1];
    parameter real fc0 = 0, fc1 = 0, fc2 = 0, fc3 = 0, fc4 = 0, fc5 = 0, fc6 = 0, fc7 = 0;
    parameter real fc8 = 0, fc9 = 0, fc10 = 0, fc11 = 0, fc12 = 0, fc13 = 0, fc14 = 0, fc15 = 0;
    parameter real fc16 = 0, fc17 = 0, fc18 = 0, fc19 = 0, fc20 = 0, fc21 = 0, fc22 = 0, fc23 = 0;
    parameter real fc24 = 0, fc25 = 0, fc26 = 0, fc27 = 0, fc28 = 0, fc29 = 0, fc30 = 0, fc31 = 0;
    parameter real fc32 = 0, fc33 = 0, fc34 = 0, fc35 = 0, fc36 = 0, fc37 = 0, fc38 = 0, fc39 = 0;
    parameter real fc40 = 0, fc41 = 0, fc42 = 0, fc43 = 0, fc44 = 0, fc45 = 0, fc46 = 0, fc47 = 0;
    parameter real fc48 = 0, fc49 = 0, fc50 = 0, fc51 = 0, fc52 = 0, fc53 = 0, fc54 = 0, fc55 = 0;
    parameter real fc56 = 0, fc57 = 0, fc58 = 0, fc59 = 0, fc60 = 0, fc61 = 0, fc62 = 0, fc63 = 0;
    parameter real fr0 = 0, fr1 = 0, fr2 = 0, fr3 = 0, fr4 = 0, fr5 = 0, fr6 = 0, fr7 = 0;
    parameter real fr8 = 0, fr9 = 0, fr10 = 0, fr11 = 0, fr12 = 0, fr13 = 0, fr14 = 0, fr15 = 0;
    parameter real fr16 = 0, fr17 = 0, fr18 = 0, fr19 = 0, fr20 = 0, fr21 = 0, fr22 = 0, fr23 = 0;
    parameter real fr24 = 0, fr25 = 0, fr26 = 0, fr27 = 0, fr28 = 0, fr29 = 0, fr30 = 0, fr31 = 0;
    parameter real fr32 = 0, fr33 = 0, fr34 = 0, fr35 = 0, fr36 = 0, fr37 = 0, fr38 = 0, fr39 = 0;
    parameter real fr40 = 0, fr41 = 0, fr42 = 0, fr43 = 0, fr44 = 0, fr45 = 0, fr46 = 0, fr47 = 0;
    parameter real fr48 = 0, fr49 = 0, fr50 = 0, fr51 = 0, fr52 = 0, fr53 = 0, fr54 = 0, fr55 = 0;
    parameter real fr56 = 0, fr57 = 0, fr58 = 0, fr59 = 0, fr60 = 0, fr61 = 0, fr62 = 0, fr63 = 0;
    parameter real fr_fit = 38e6 from (0:inf);          // fine range where kf and k_p* were measured
    parameter real k_tail = 0;                          // Hz a tail code
    parameter real tail_fit = 4;
    parameter integer temp_input = 0 from [0:1];        // 1: temperature from V(temp) in degC

    // DIVIDERS
    parameter real t_edge = 40e-12 from (0:inf);        // div 10-90 % rise time
    (* type = "instance" *) parameter real ph0 = 0;     // divided phase at t = 0, cycles
    parameter real restart = 4 from [0:32);             // release to the first div32 edge at restart phase 0, cycles
    parameter real t_preset = 2e-9 from (0:inf);        // phase relaxation while preset
    parameter real div64_delay = 0;                     // div64 edge after its div32 edge, s

    // PHASE DETECTOR
    parameter real f_ref = 150e6 from (0:inf);
    parameter real t_ref0 = 0;                          // first reference edge, s
    parameter real flip = 0;                            // divider minus reference at the flip point, s
    parameter real hysteresis = 0;                      // flip point moves this far towards the last decision
    parameter real decision_width = 1e-15 from (0:inf);

    // AMPLITUDE DETECTOR
    parameter real swing_fit = 0.5;                     // single-ended swing at tail_fit and t_fit, V
    parameter real swing_ratio = 1.15 from (0:inf);     // a tail code
    parameter real swing_tc = 0;                        // share a kelvin
    parameter real swing_idle = 1.0;                    // held level with the detector off
    parameter real amp_tau = 50e-9 from (0:inf);
    parameter real amp_low_v = 0.45;
    parameter real amp_high_v = 0.58;

    real supply, freq, fdiv, slope, code, fine0, range, scale, fine_code, tail_code, celsius;
    real offset, error, threshold, swing, held, g_in;

    analog function real level;
        input v, s;
        real v, s;
        begin
            level = min(max(v / s, 0.0), 1.0);
        end
    endfunction

    analog function real hat;
        input x;
        real x;
        begin
            hat = max(1.0 - abs(x), 0.0);
        end
    endfunction

    analog begin
        supply = max(V(vdd, vss), 1e-3);

        // An input left off the instance is an internal node, which this leak holds at vss.
        g_in = 1e-9;
        I(c0, vss) <+ g_in * V(c0, vss);
        I(c1, vss) <+ g_in * V(c1, vss);
        I(c2, vss) <+ g_in * V(c2, vss);
        I(c3, vss) <+ g_in * V(c3, vss);
        I(c4, vss) <+ g_in * V(c4, vss);
        I(c5, vss) <+ g_in * V(c5, vss);
        I(t0, vss) <+ g_in * V(t0, vss);
        I(t1, vss) <+ g_in * V(t1, vss);
        I(t2, vss) <+ g_in * V(t2, vss);
        I(t3, vss) <+ g_in * V(t3, vss);
        I(preset, vss) <+ g_in * V(preset, vss);
        I(dec, vss) <+ g_in * V(dec, vss);
        I(amp_en, vss) <+ g_in * V(amp_en, vss);
        I(temp, vss) <+ g_in * V(temp, vss);
        I(rph, vss) <+ g_in * V(rph, vss);
        I(refph, vss) <+ g_in * V(refph, vss);
        I(fnoise, vss) <+ g_in * V(fnoise, vss);

        // CODES
        code = 32 * level(V(c5, vss), supply) + 16 * level(V(c4, vss), supply) + 8 * level(V(c3, vss), supply)
            + 4 * level(V(c2, vss), supply) + 2 * level(V(c1, vss), supply) + level(V(c0, vss), supply);
        tail_code = 8 * level(V(t3, vss), supply) + 4 * level(V(t2, vss), supply)
            + 2 * level(V(t1, vss), supply) + level(V(t0, vss), supply);
        celsius = temp_input ? V(temp, vss) : $temperature - `P_CELSIUS0;

        // FREQUENCY
        // Between codes the table is read on a straight line, so a code edge ramps the frequency.
        fine0 = 0;
        fine0 = fine0 + fc0 * hat(code - 0) + fc1 * hat(code - 1) + fc2 * hat(code - 2) + fc3 * hat(code - 3);
        fine0 = fine0 + fc4 * hat(code - 4) + fc5 * hat(code - 5) + fc6 * hat(code - 6) + fc7 * hat(code - 7);
        fine0 = fine0 + fc8 * hat(code - 8) + fc9 * hat(code - 9) + fc10 * hat(code - 10) + fc11 * hat(code - 11);
        fine0 = fine0 + fc12 * hat(code - 12) + fc13 * hat(code - 13) + fc14 * hat(code - 14) + fc15 * hat(code - 15);
        fine0 = fine0 + fc16 * hat(code - 16) + fc17 * hat(code - 17) + fc18 * hat(code - 18) + fc19 * hat(code - 19);
        fine0 = fine0 + fc20 * hat(code - 20) + fc21 * hat(code - 21) + fc22 * hat(code - 22) + fc23 * hat(code - 23);
        fine0 = fine0 + fc24 * hat(code - 24) + fc25 * hat(code - 25) + fc26 * hat(code - 26) + fc27 * hat(code - 27);
        fine0 = fine0 + fc28 * hat(code - 28) + fc29 * hat(code - 29) + fc30 * hat(code - 30) + fc31 * hat(code - 31);
        fine0 = fine0 + fc32 * hat(code - 32) + fc33 * hat(code - 33) + fc34 * hat(code - 34) + fc35 * hat(code - 35);
        fine0 = fine0 + fc36 * hat(code - 36) + fc37 * hat(code - 37) + fc38 * hat(code - 38) + fc39 * hat(code - 39);
        fine0 = fine0 + fc40 * hat(code - 40) + fc41 * hat(code - 41) + fc42 * hat(code - 42) + fc43 * hat(code - 43);
        fine0 = fine0 + fc44 * hat(code - 44) + fc45 * hat(code - 45) + fc46 * hat(code - 46) + fc47 * hat(code - 47);
        fine0 = fine0 + fc48 * hat(code - 48) + fc49 * hat(code - 49) + fc50 * hat(code - 50) + fc51 * hat(code - 51);
        fine0 = fine0 + fc52 * hat(code - 52) + fc53 * hat(code - 53) + fc54 * hat(code - 54) + fc55 * hat(code - 55);
        fine0 = fine0 + fc56 * hat(code - 56) + fc57 * hat(code - 57) + fc58 * hat(code - 58) + fc59 * hat(code - 59);
        fine0 = fine0 + fc60 * hat(code - 60) + fc61 * hat(code - 61) + fc62 * hat(code - 62) + fc63 * hat(code - 63);
        range = 0;
        range = range + fr0 * hat(code - 0) + fr1 * hat(code - 1) + fr2 * hat(code - 2) + fr3 * hat(code - 3);
        range = range + fr4 * hat(code - 4) + fr5 * hat(code - 5) + fr6 * hat(code - 6) + fr7 * hat(code - 7);
        range = range + fr8 * hat(code - 8) + fr9 * hat(code - 9) + fr10 * hat(code - 10) + fr11 * hat(code - 11);
        range = range + fr12 * hat(code - 12) + fr13 * hat(code - 13) + fr14 * hat(code - 14) + fr15 * hat(code - 15);
        range = range + fr16 * hat(code - 16) + fr17 * hat(code - 17) + fr18 * hat(code - 18) + fr19 * hat(code - 19);
        range = range + fr20 * hat(code - 20) + fr21 * hat(code - 21) + fr22 * hat(code - 22) + fr23 * hat(code - 23);
        range = range + fr24 * hat(code - 24) + fr25 * hat(code - 25) + fr26 * hat(code - 26) + fr27 * hat(code - 27);
        range = range + fr28 * hat(code - 28) + fr29 * hat(code - 29) + fr30 * hat(code - 30) + fr31 * hat(code - 31);
        range = range + fr32 * hat(code - 32) + fr33 * hat(code - 33) + fr34 * hat(code - 34) + fr35 * hat(code - 35);
        range = range + fr36 * hat(code - 36) + fr37 * hat(code - 37) + fr38 * hat(code - 38) + fr39 * hat(code - 39);
        range = range + fr40 * hat(code - 40) + fr41 * hat(code - 41) + fr42 * hat(code - 42) + fr43 * hat(code - 43);
        range = range + fr44 * hat(code - 44) + fr45 * hat(code - 45) + fr46 * hat(code - 46) + fr47 * hat(code - 47);
        range = range + fr48 * hat(code - 48) + fr49 * hat(code - 49) + fr50 * hat(code - 50) + fr51 * hat(code - 51);
        range = range + fr52 * hat(code - 52) + fr53 * hat(code - 53) + fr54 * hat(code - 54) + fr55 * hat(code - 55);
        range = range + fr56 * hat(code - 56) + fr57 * hat(code - 57) + fr58 * hat(code - 58) + fr59 * hat(code - 59);
        range = range + fr60 * hat(code - 60) + fr61 * hat(code - 61) + fr62 * hat(code - 62) + fr63 * hat(code - 63);
        scale = tables ? range / fr_fit : 1.0;
        fine_code = kf0 * level(V(f0, vss), supply) + kf1 * level(V(f1, vss), supply)
            + kf2 * level(V(f2, vss), supply) + kf3 * level(V(f3, vss), supply)
            + kf4 * level(V(f4, vss), supply) + kf5 * level(V(f5, vss), supply)
            + kf6 * level(V(f6, vss), supply) + kf7 * level(V(f7, vss), supply);
        freq = (tables ? fine0 : f_base) + scale * (fine_code
            + k_pla * level(V(pla, vss), supply) + k_plb * level(V(plb, vss), supply)
            + k_paa * level(V(paa, vss), supply) + k_pab * level(V(pab, vss), supply))
            + k_tail * (tail_code - tail_fit) + tc * (celsius - t_fit) + V(fnoise, vss);
        fdiv = freq / 32;

        // PHASE
        // A node driven only through ddt has no DC solution, so the operating point holds the phase where the
        // dividers restart. In the transient trap integrates fdiv exactly while it is constant or linear across a
        // step. While div_preset is high the phase stops and relaxes with t_preset, which trap follows without
        // ringing at steps up to about 2 t_preset, to restart plus the restart phase on rph (the release's place
        // in the d2 period, 0 to 2 cycles) before the first div32 edge, as the transistor chain ripples from the
        // first d2 edge that it takes.
        held = level(V(preset, vss), supply);
        I(ph) <+ ddt(V(ph));
        if ($abstime > 0) begin
            I(ph) <+ -fdiv * (1 - held);
            I(ph) <+ held * (V(ph) + (restart + V(rph, vss)) / 32) / t_preset;
        end else
            I(ph) <+ V(ph) + held * (restart + V(rph, vss)) / 32;

        // Clipped sine: the edge is linear within a few ppm around mid-supply, so a consumer interpolating
        // between time points sees the exact crossing (a tanh edge gave 0.03 ps of period spread at a 4.2 ps step).
        slope = 0.8 / (2 * `M_PI * max(fdiv, 1e3) * t_edge);
        V(div, vss) <+ V(vdd, vss) * min(max(0.5 + slope * sin(2 * `M_PI * (V(ph) + ph0)), 0.0), 1.0);
        V(div64, vss) <+ V(vdd, vss) * min(max(0.5 + 2 * slope
            * sin(`M_PI * (V(ph) + ph0 - div64_delay * fdiv)), 0.0), 1.0);

        // Time error of the divided output against the ideal reference, ps, late positive, within half a
        // reference cycle
        error = f_ref * ($abstime - t_ref0) - V(ph) - ph0;
        V(tout, vss) <+ 1e12 * (error - floor(error + 0.5)) / f_ref;

        // PHASE DETECTOR
        // The level is the decision that a reference edge would take now. It moves only as the phase error
        // crosses the flip point, so the flop that samples it on the reference edge sees no time-step error.
        // refph carries the reference edges' own time error in ps.
        error = f_ref * ($abstime - t_ref0 - 1e-12 * V(refph, vss)) - V(ph) - ph0;
        offset = (error - floor(error + 0.5)) / f_ref;
        threshold = flip - hysteresis * (level(V(dec, vss), supply) - 0.5);
        V(late, vss) <+ V(vdd, vss) * min(max(0.5 + (offset - threshold) / decision_width, 0.0), 1.0);

        // AMPLITUDE DETECTOR
        swing = swing_fit * pow(swing_ratio, tail_code - tail_fit) * (1 + swing_tc * (celsius - t_fit));
        I(det) <+ amp_tau * ddt(V(det));
        if ($abstime > 0)
            I(det) <+ V(det) - (level(V(amp_en, vss), supply) > 0.5 ? swing : swing_idle);
        else
            I(det) <+ V(det) - swing_idle;
        V(amp_low, vss) <+ V(vdd, vss) * level(V(amp_en, vss), supply)
            * min(max(0.5 + (amp_low_v - V(det)) / 1e-3, 0.0), 1.0);
        V(amp_high, vss) <+ V(vdd, vss) * level(V(amp_en, vss), supply)
            * min(max(0.5 + (V(det) - amp_high_v) / 1e-3, 0.0), 1.0);
    end
endmodule
