`include "constants.vams"
`include "disciplines.vams"

module vco_div32(f0, f1, f2, f3, f4, f5, f6, f7, pla, plb, paa, pab, div, vdd, vss);
    inout f0, f1, f2, f3, f4, f5, f6, f7, pla, plb, paa, pab, div, vdd, vss;
    electrical f0, f1, f2, f3, f4, f5, f6, f7, pla, plb, paa, pab, div, vdd, vss;
    electrical ph;                                      // divided phase advance since t = 0, cycles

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

    // OUTPUT
    parameter real t_edge = 40e-12 from (0:inf);        // div 10-90 % rise time
    (* type = "instance" *) parameter real ph0 = 0;     // divided phase at t = 0, cycles

    real supply, freq, fdiv, slope;

    analog function real level;
        input v, s;
        real v, s;
        begin
            level = min(max(v / s, 0.0), 1.0);
        end
    endfunction

    analog begin
        supply = max(V(vdd, vss), 1e-3);

        freq = f_base
            + kf0 * level(V(f0, vss), supply) + kf1 * level(V(f1, vss), supply)
            + kf2 * level(V(f2, vss), supply) + kf3 * level(V(f3, vss), supply)
            + kf4 * level(V(f4, vss), supply) + kf5 * level(V(f5, vss), supply)
            + kf6 * level(V(f6, vss), supply) + kf7 * level(V(f7, vss), supply)
            + k_pla * level(V(pla, vss), supply) + k_plb * level(V(plb, vss), supply)
            + k_paa * level(V(paa, vss), supply) + k_pab * level(V(pab, vss), supply)
            + tc * ($temperature - `P_CELSIUS0 - t_fit);
        fdiv = freq / 32;

        // A node driven only through ddt has no DC solution, so the operating
        // point (abstime 0) holds the phase advance at zero. In the transient the
        // node sees only ddt and fdiv, which trap integrates exactly while fdiv is
        // constant or linear across a step.
        I(ph) <+ ddt(V(ph));
        if ($abstime > 0)
            I(ph) <+ -fdiv;
        else
            I(ph) <+ V(ph);

        // Clipped sine: the edge is linear within a few ppm around mid-supply, so
        // a consumer interpolating between time points sees the exact crossing
        // (a tanh edge gave 0.03 ps of period spread at a 4.2 ps step).
        slope = 0.8 / (2 * `M_PI * max(fdiv, 1e3) * t_edge);
        V(div, vss) <+ V(vdd, vss) * min(max(0.5 + slope * sin(2 * `M_PI * (V(ph) + ph0)), 0.0), 1.0);
    end
endmodule
