`include "constants.vams"
`include "disciplines.vams"

module muldiv(I1, I2, I3, I4, IBIAS, TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, VDD, VSS);
    inout I1, I2, I3, I4, IBIAS, TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, VDD, VSS;
    electrical I1, I2, I3, I4, IBIAS, TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, VDD, VSS;
    electrical response;

    // The defaults are figures of the extracted cell at the typical corner, 3.3 V and 27 C, from
    // signoff sim of the transfer, ac and bias benches and operating points of the same netlist.

    // transfer law and trim
    parameter real scale = 1.0 from (0:inf);
    parameter real fixed_segment = 0.8 from (0:inf);
    parameter real trim_step = 0.00625 from [0:inf);
    parameter real trim_width = 0.05 from (0:inf);

    // diode sides of the input and bias mirrors
    parameter real pin_current = 1.414e-6 from (0:inf);
    parameter real pin_threshold = 0.6332;
    parameter real pin_slope = 1.4435 from (0:inf);
    parameter real bias_current = 3.67e-7 from (0:inf);

    // output
    parameter real bandwidth = 7.51e6 from (0:inf);
    parameter real output_limit = 668e-6 from (0:inf);
    parameter real output_knee = 0.62;
    parameter real output_width = 0.04 from (0:inf);

    // supply
    parameter real bias_nominal = 5e-6 from (0:inf);
    parameter real supply_current = 43.57e-6 from [0:inf);
    parameter real supply_fixed = 2.46e-6 from [0:inf);

    parameter real input_floor = 1e-12 from (0:inf);
    parameter real leakage = 1e-12 from [0:inf);

    real thermal, i1, i2, i3, ibias, code, copy, ideal, limit, held, fall;

    // Return x itself above 40, where ln(1 + exp(x)) equals it in double precision, because exp()
    // overflows past 709.
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40.0)
                softplus = x;
            else
                softplus = ln(1.0 + exp(x));
        end
    endfunction

    analog function real diode;
        input vsg, specific, threshold, slope, thermal;
        real vsg, specific, threshold, slope, thermal, level;
        begin
            level = softplus((vsg - threshold) / (2.0 * slope * thermal));
            diode = specific * level * level;
        end
    endfunction

    analog function real bit;
        input level, half, width;
        real level, half, width;
        bit = 0.5 * (1.0 + tanh((level - half) / width));
    endfunction

    analog begin
        // The mirror law was fitted at 27 C, so it keeps that thermal voltage at every temperature.
        thermal = `P_K * 300.15 / `P_Q;

        // input currents out of their pins
        i1 = diode(V(VDD, I1), pin_current, pin_threshold, pin_slope, thermal);
        i2 = diode(V(VDD, I2), pin_current, pin_threshold, pin_slope, thermal);
        i3 = diode(V(VDD, I3), pin_current, pin_threshold, pin_slope, thermal);
        ibias = diode(V(VDD, IBIAS), bias_current, pin_threshold, pin_slope, thermal);
        I(VDD, I1) <+ i1 + leakage * V(VDD, I1);
        I(VDD, I2) <+ i2 + leakage * V(VDD, I2);
        I(VDD, I3) <+ i3 + leakage * V(VDD, I3);
        I(VDD, IBIAS) <+ ibias + leakage * V(VDD, IBIAS);

        // trim code
        code = 32.0 * bit(V(TRIM5, VSS), V(VDD, VSS) / 2.0, trim_width)
             + 16.0 * bit(V(TRIM4, VSS), V(VDD, VSS) / 2.0, trim_width)
             + 8.0 * bit(V(TRIM3, VSS), V(VDD, VSS) / 2.0, trim_width)
             + 4.0 * bit(V(TRIM2, VSS), V(VDD, VSS) / 2.0, trim_width)
             + 2.0 * bit(V(TRIM1, VSS), V(VDD, VSS) / 2.0, trim_width)
             + bit(V(TRIM0, VSS), V(VDD, VSS) / 2.0, trim_width);
        copy = fixed_segment + trim_step * code;
        I(TRIM5, VSS) <+ leakage * V(TRIM5, VSS);
        I(TRIM4, VSS) <+ leakage * V(TRIM4, VSS);
        I(TRIM3, VSS) <+ leakage * V(TRIM3, VSS);
        I(TRIM2, VSS) <+ leakage * V(TRIM2, VSS);
        I(TRIM1, VSS) <+ leakage * V(TRIM1, VSS);
        I(TRIM0, VSS) <+ leakage * V(TRIM0, VSS);

        // transfer law
        ideal = scale * i1 * i2 / (copy * (i3 + input_floor));

        // tail limit, which follows IBIAS
        limit = output_limit * (ibias + input_floor) / bias_nominal;
        held = ideal / pow(1.0 + pow(ideal / limit, 8.0), 0.125);

        // Keep I4 in microamperes on the pole's node, so that the node's voltage tolerance is 1 pA.
        I(response) <+ V(response) - 1e6 * held;
        I(response) <+ ddt(V(response)) / (2.0 * `M_PI * bandwidth);

        // output compliance
        fall = 0.5 * (1.0 + tanh((V(I4, VSS) - output_knee) / output_width));
        I(I4, VSS) <+ 1e-6 * V(response) * fall + leakage * V(I4, VSS);

        // supply: the bias copies, and the copies of I1, I2 and I3 into the loop
        I(VDD, VSS) <+ supply_fixed + (supply_current - supply_fixed) * ibias / bias_nominal - ibias
                       + i1 + i2 + copy * i3;
    end
endmodule
