// Honquad behavioural model

`include "constants.vams"
`include "disciplines.vams"

module honquad_model(vdd, vss, en, test_en, b0, b1, b2, b3, vtune, outp, outn, div8);
    inout vdd, vss;
    input en, test_en, b0, b1, b2, b3, vtune;
    output outp, outn, div8;
    electrical vdd, vss, en, test_en, b0, b1, b2, b3, vtune, outp, outn, div8;
    electrical x, y;

    // Tank and output, fitted by the model bench on the extracted core at tt
    // (signoff sim of the bench model_fit at --corner tt on commit 3d85f50, by benches/model_defaults.py)
    parameter real l_tank = 1.1e-08 from (0:inf);
    parameter real c_fixed = 1.25829e-12 from (0:inf);
    parameter real c_lsb = 4.25359e-14 from [0:inf);
    parameter real c_var = 2.23722e-13 from [0:inf);
    parameter real v_var = 0.934483;
    parameter real w_var = 0.25942 from (0:inf);
    parameter real amplitude = 0.653646 from [0:inf);
    parameter real fund_rejection_db = 42.2936;

    // Oscillator and edges
    parameter real tau_amp = 2e-9 from (0:inf);
    parameter real t_rise = 100e-12 from (0:inf);
    parameter real v_edge = 10e-3 from (0:inf);

    real supply, enable, test, code, c_tank, f_core, omega, growth, seed;
    real xv, yv, re2, im2, re4, im4, re8, im8, re16, x_edge, lo;

    analog function real logic;
        input v, threshold, width;
        real v, threshold, width;
        logic = 0.5 * (1 + tanh((v - threshold) / width));
    endfunction

    analog begin
        // read the pins against half the supply
        supply = V(vdd, vss);
        enable = logic(V(en, vss), supply / 2, v_edge);
        test = logic(V(test_en, vss), supply / 2, v_edge);
        code = logic(V(b0, vss), supply / 2, v_edge) + 2 * logic(V(b1, vss), supply / 2, v_edge)
            + 4 * logic(V(b2, vss), supply / 2, v_edge) + 8 * logic(V(b3, vss), supply / 2, v_edge);

        // tank
        c_tank = c_fixed + code * c_lsb - c_var / 2 * tanh((V(vtune, vss) - v_var) / w_var);
        f_core = 1 / (2 * `M_PI * sqrt(l_tank * c_tank));
        omega = 2 * `M_PI * f_core / 8;

        // unit circle at f/8
        // A constant seed would only move the rest point, where a transient from the operating point stays. The
        // seed therefore drives the circle at its own frequency while it is near rest, and fades before it can pull
        // the running phase. A low en turns the growth negative, so the circle decays to rest.
        xv = V(x);
        yv = V(y);
        growth = (2 * enable - 1) - (xv * xv + yv * yv);
        seed = 1e-3 * omega * enable * exp(-(xv * xv + yv * yv) / 1e-4) * cos(omega * $abstime);
        I(x) <+ ddt(1e-12 * xv) - 1e-12 * (-omega * yv + growth * xv / tau_amp + seed);
        I(y) <+ ddt(1e-12 * yv) - 1e-12 * (omega * xv + growth * yv / tau_amp);

        // powers of z = x + j y by squaring
        re2 = xv * xv - yv * yv;
        im2 = 2 * xv * yv;
        re4 = re2 * re2 - im2 * im2;
        im4 = 2 * re2 * im2;
        re8 = re4 * re4 - im4 * im4;
        im8 = 2 * re4 * im4;
        re16 = re8 * re8 - im8 * im8;

        // differential output at 2f with the leaked fundamental
        // The output is algebraic in x and y, so its waveform is only as fine as the time step.
        lo = amplitude * (re16 + pow(10, -fund_rejection_db / 20) * re8);
        V(outp, vss) <+ supply + lo / 2;
        V(outn, vss) <+ supply - lo / 2;

        // prescaled output with real edges
        x_edge = omega * t_rise / (2 * atanh(0.8));
        V(div8, vss) <+ supply * enable * test * logic(xv, 0, x_edge);
    end
endmodule
