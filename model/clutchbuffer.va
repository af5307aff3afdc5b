// Clutchbuffer behavioural model, fitted per corner by benches/model.py
`include "constants.vams"
`include "disciplines.vams"

// Piecewise-linear tables on 16 rising knots, held flat outside them, written as a sum of
// ramps because OpenVAF has neither arrays nor $table_model
`define RAMP(x, a, b) min(max(((x) - (a)) / ((b) - (a)), 0.0), 1.0)
`define KNOTS knot1, knot2, knot3, knot4, knot5, knot6, knot7, knot8, knot9, knot10, \
    knot11, knot12, knot13, knot14, knot15, knot16
`define SOFTPLUS(z, width) (max(z, 0.0) + (width) * ln(1 + exp(-abs(z) / (width))))

module clutchbuffer(in, sense, out, en, pd, vdd, vss);
    inout in, sense, out, en, pd, vdd, vss;
    electrical in, sense, out, en, pd, vdd, vss;
    electrical shift1, shift2, stage1, stage2;

    // Defaults are the fit at tt (3.3 V, 27 C) on the extracted input core.
    // Knots are in volts above VSS: Vcm for the gm tables, V(OUT) for the stage tables.
    parameter real knot1 = 0.1;            parameter real knot2 = 0.2;            parameter real knot3 = 0.3;
    parameter real knot4 = 0.5;            parameter real knot5 = 0.6;            parameter real knot6 = 0.7;
    parameter real knot7 = 0.8;            parameter real knot8 = 0.85;           parameter real knot9 = 0.9;
    parameter real knot10 = 1;             parameter real knot11 = 1.3;           parameter real knot12 = 1.8;
    parameter real knot13 = 2.9;           parameter real knot14 = 3;             parameter real knot15 = 3.1;
    parameter real knot16 = 3.2;

    // n-pair gm (S)
    parameter real gm_n1 = -1.3829e-10;    parameter real gm_n2 = 9.5954e-10;     parameter real gm_n3 = 1.7547e-08;
    parameter real gm_n4 = 4.722e-06;      parameter real gm_n5 = 3.0838e-05;     parameter real gm_n6 = 7.077e-05;
    parameter real gm_n7 = 0.00010395;     parameter real gm_n8 = 0.00011478;     parameter real gm_n9 = 0.00012117;
    parameter real gm_n10 = 0.0001258;     parameter real gm_n11 = 0.00012913;    parameter real gm_n12 = 0.00013204;
    parameter real gm_n13 = 0.00013598;    parameter real gm_n14 = 0.00013624;    parameter real gm_n15 = 0.00013648;
    parameter real gm_n16 = 0.0001367;

    // p-pair gm (S), seen through the shifter
    parameter real gm_p1 = 0.00012915;     parameter real gm_p2 = 0.00012907;     parameter real gm_p3 = 0.0001288;
    parameter real gm_p4 = 0.00012059;     parameter real gm_p5 = 0.00010042;     parameter real gm_p6 = 6.8599e-05;
    parameter real gm_p7 = 3.1627e-05;     parameter real gm_p8 = 1.6175e-05;     parameter real gm_p9 = 6.4092e-06;
    parameter real gm_p10 = 6.1675e-07;    parameter real gm_p11 = -2.0828e-10;   parameter real gm_p12 = -7.2962e-10;
    parameter real gm_p13 = -4.8103e-10;   parameter real gm_p14 = -4.8284e-10;   parameter real gm_p15 = -5.5468e-10;
    parameter real gm_p16 = -1.4533e-09;

    // DC transimpedance of the summing and output stages into the load (ohm)
    parameter real gain1 = 2.3007e+07;     parameter real gain2 = 5.3541e+07;     parameter real gain3 = 5.9586e+07;
    parameter real gain4 = 6.4897e+07;     parameter real gain5 = 8.9602e+07;     parameter real gain6 = 1.827e+08;
    parameter real gain7 = 4.3497e+08;     parameter real gain8 = 6.154e+08;      parameter real gain9 = 7.6761e+08;
    parameter real gain10 = 9.1028e+08;    parameter real gain11 = 1.0507e+09;    parameter real gain12 = 1.191e+09;
    parameter real gain13 = 1.2581e+09;    parameter real gain14 = 1.1973e+09;    parameter real gain15 = 9.8562e+08;
    parameter real gain16 = 3.2222e+08;

    // second pole of the summing and output stages (Hz)
    parameter real pole1 = 2.5594e+07;     parameter real pole2 = 2.516e+07;      parameter real pole3 = 2.5413e+07;
    parameter real pole4 = 2.697e+07;      parameter real pole5 = 3.0289e+07;     parameter real pole6 = 2.8516e+07;
    parameter real pole7 = 2.3642e+07;     parameter real pole8 = 2.1649e+07;     parameter real pole9 = 2.0395e+07;
    parameter real pole10 = 1.9467e+07;    parameter real pole11 = 1.8642e+07;    parameter real pole12 = 1.7448e+07;
    parameter real pole13 = 1.5435e+07;    parameter real pole14 = 1.534e+07;     parameter real pole15 = 1.5307e+07;
    parameter real pole16 = 1.569e+07;

    // time constant of the stages' zero (s), negative for a right-half-plane zero
    parameter real lead1 = 2.4211e-09;     parameter real lead2 = 2.6258e-09;     parameter real lead3 = 2.537e-09;
    parameter real lead4 = 1.9903e-09;     parameter real lead5 = 8.2463e-10;     parameter real lead6 = 2.7582e-10;
    parameter real lead7 = 3.9416e-10;     parameter real lead8 = 5.3668e-10;     parameter real lead9 = 6.5547e-10;
    parameter real lead10 = 7.7222e-10;    parameter real lead11 = 9.4883e-10;    parameter real lead12 = 1.3414e-09;
    parameter real lead13 = 2.3043e-09;    parameter real lead14 = 2.352e-09;     parameter real lead15 = 2.3436e-09;
    parameter real lead16 = 1.8625e-09;

    // Miller capacitance that sets the first pole with the gain (F)
    parameter real miller1 = 3.155e-12;    parameter real miller2 = 3.0738e-12;   parameter real miller3 = 3.0678e-12;
    parameter real miller4 = 3.0588e-12;   parameter real miller5 = 3.0308e-12;   parameter real miller6 = 3.0104e-12;
    parameter real miller7 = 3.0044e-12;   parameter real miller8 = 3.0034e-12;   parameter real miller9 = 3.0029e-12;
    parameter real miller10 = 3.0027e-12;  parameter real miller11 = 3.0027e-12;  parameter real miller12 = 3.0005e-12;
    parameter real miller13 = 2.99e-12;    parameter real miller14 = 2.9932e-12;  parameter real miller15 = 3.01e-12;
    parameter real miller16 = 3.204e-12;

    // gate capacitance of each input
    parameter real input_cap = 2.6225e-13 from [0:inf);

    // shifter response of the p path, two lead-lag sections
    parameter real shifter_pole1 = 1.7008e+06 from (0:inf);
    parameter real shifter_zero1 = 2.0106e+06 from (0:inf);
    parameter real shifter_pole2 = 1.592e+07 from (0:inf);
    parameter real shifter_zero2 = 5.4314e+07 from (0:inf);

    // each pair's output current saturates at its tail current, gm times these voltages
    parameter real saturation_n = 0.19362 from (0:inf);
    parameter real saturation_p = 0.20057 from (0:inf);

    // output swing from each rail into the load, and the output stage
    parameter real swing_low = 0.0013563 from [0:inf);
    parameter real swing_high = 0.00086051 from [0:inf);
    parameter real output_resistance = 10 from (0:inf);
    parameter real off_conductance = 1e-12 from [0:inf);

    // supply current in each mode (A)
    parameter real supply_active = 0.0003443 from [0:inf);
    parameter real supply_standby = 22.1e-6 from [0:inf);
    parameter real supply_off = 0.68e-9 from [0:inf);

    // Trim code on TRIM[3:0], 8 untrimmed. Each code scales the p-pair's gm by
    // trim_gain_step, the trim bench's bandwidth gained per code at 0.3 V at tt.
    parameter integer trim_code = 8 from [0:15];
    parameter real trim_gain_step = 0.0157 from [0:0.1);

    // width of the logic threshold of EN and PD
    parameter real logic_width = 0.05 from (0:inf);

    analog function real lookup;
        input x, k1, k2, k3, k4, k5, k6, k7, k8, k9, k10, k11, k12, k13, k14, k15, k16,
            y1, y2, y3, y4, y5, y6, y7, y8, y9, y10, y11, y12, y13, y14, y15, y16;
        real x, k1, k2, k3, k4, k5, k6, k7, k8, k9, k10, k11, k12, k13, k14, k15, k16,
            y1, y2, y3, y4, y5, y6, y7, y8, y9, y10, y11, y12, y13, y14, y15, y16;
        lookup = y1
            + (y2 - y1) * `RAMP(x, k1, k2) + (y3 - y2) * `RAMP(x, k2, k3)
            + (y4 - y3) * `RAMP(x, k3, k4) + (y5 - y4) * `RAMP(x, k4, k5)
            + (y6 - y5) * `RAMP(x, k5, k6) + (y7 - y6) * `RAMP(x, k6, k7)
            + (y8 - y7) * `RAMP(x, k7, k8) + (y9 - y8) * `RAMP(x, k8, k9)
            + (y10 - y9) * `RAMP(x, k9, k10) + (y11 - y10) * `RAMP(x, k10, k11)
            + (y12 - y11) * `RAMP(x, k11, k12) + (y13 - y12) * `RAMP(x, k12, k13)
            + (y14 - y13) * `RAMP(x, k13, k14) + (y15 - y14) * `RAMP(x, k14, k15)
            + (y16 - y15) * `RAMP(x, k15, k16);
    endfunction

    real supply, enabled, powered, active;
    real common_mode, difference, gm_n, gm_p, drive, limit, current;
    real level, gain, pole, lead, miller, floor_level, target, drive_out, source;

    analog begin
        // modes: PD overrides EN
        supply = V(vdd, vss);
        enabled = 0.5 * (1 + tanh((V(en, vss) - supply / 2) / logic_width));
        powered = 0.5 * (1 + tanh((supply / 2 - V(pd, vss)) / logic_width));
        active = enabled * powered;

        // input pairs
        I(in, vss) <+ input_cap * ddt(V(in, vss));
        I(sense, vss) <+ input_cap * ddt(V(sense, vss));
        common_mode = 0.5 * (V(in, vss) + V(sense, vss));
        difference = V(in, sense);
        gm_n = lookup(common_mode, `KNOTS,
            gm_n1, gm_n2, gm_n3, gm_n4, gm_n5, gm_n6, gm_n7, gm_n8,
            gm_n9, gm_n10, gm_n11, gm_n12, gm_n13, gm_n14, gm_n15, gm_n16);
        gm_p = lookup(common_mode, `KNOTS,
            gm_p1, gm_p2, gm_p3, gm_p4, gm_p5, gm_p6, gm_p7, gm_p8,
            gm_p9, gm_p10, gm_p11, gm_p12, gm_p13, gm_p14, gm_p15, gm_p16)
            * (1 + trim_gain_step * (trim_code - 8));

        // shifter
        I(shift1, vss) <+ V(shift1, vss) - difference
            + ddt(V(shift1, vss)) / (`M_TWO_PI * shifter_pole1)
            - ddt(difference) / (`M_TWO_PI * shifter_zero1);
        I(shift2, vss) <+ V(shift2, vss) - V(shift1, vss)
            + ddt(V(shift2, vss)) / (`M_TWO_PI * shifter_pole2)
            - ddt(V(shift1, vss)) / (`M_TWO_PI * shifter_zero2);

        // slew limit of the summed pair currents
        drive = gm_n * difference + gm_p * V(shift2, vss);
        limit = saturation_n * gm_n + saturation_p * gm_p + 1e-9;
        current = active * limit * tanh(drive / limit);

        // summing and output stages: first pole at the Miller node, then a pole and a zero
        level = V(out, vss);
        gain = lookup(level, `KNOTS,
            gain1, gain2, gain3, gain4, gain5, gain6, gain7, gain8,
            gain9, gain10, gain11, gain12, gain13, gain14, gain15, gain16);
        pole = lookup(level, `KNOTS,
            pole1, pole2, pole3, pole4, pole5, pole6, pole7, pole8,
            pole9, pole10, pole11, pole12, pole13, pole14, pole15, pole16);
        lead = lookup(level, `KNOTS,
            lead1, lead2, lead3, lead4, lead5, lead6, lead7, lead8,
            lead9, lead10, lead11, lead12, lead13, lead14, lead15, lead16);
        miller = lookup(level, `KNOTS,
            miller1, miller2, miller3, miller4, miller5, miller6, miller7, miller8,
            miller9, miller10, miller11, miller12, miller13, miller14, miller15, miller16);
        I(stage1, vss) <+ V(stage1, vss) / gain - current + miller * ddt(V(stage1, vss));
        I(stage2, vss) <+ V(stage2, vss) - V(stage1, vss)
            + ddt(V(stage2, vss)) / (`M_TWO_PI * pole)
            - lead * ddt(V(stage1, vss));

        // output swing, a clip softened over 10 mV so that the Jacobian stays smooth
        floor_level = swing_low + `SOFTPLUS(V(stage2, vss) - swing_low, 0.01);
        target = supply - swing_high - `SOFTPLUS(supply - swing_high - floor_level, 0.01);

        // output current from VDD when sourcing, into VSS when sinking; high-Z unless active
        drive_out = active * (target - V(out, vss)) / output_resistance;
        source = 0.5 * (drive_out + sqrt(drive_out * drive_out + 1e-24));
        I(vdd, out) <+ source;
        I(out, vss) <+ source - drive_out + off_conductance * V(out, vss);

        // supply current of the bias in each mode
        I(vdd, vss) <+ supply_off + powered * (supply_standby - supply_off)
            + active * (supply_active - supply_standby);
    end
endmodule
