// Biessa behavioural model, fitted at one corner by measure/model.py

`include "disciplines.vams"
`include "constants.vams"

// OUT = vout_dc + limit(Zt(s) * i_core), i_core being the current that passes
// r_in and l_in into the core, with
//   Zt(s) = zt0 * w2^2 / (s^2 + s*w2/q_pair + w2^2) / (1 + s/wd) * (1 - s*tau/2) / (1 + s*tau/2)
// The first pole pair is not in here: the bondwire and the photodiode form it
// with the input impedance (r_in + s*l_in) || c_in. Referred to the photocurrent,
// en_white behind a photodiode of Cpd || Rsh gives en^2 * (1/Rsh^2 + (2*pi*f*Cpd)^2),
// so the input noise is in_white^2 plus that white and f-squared part, plus the
// bias network's share, a shunt current at IN of
//   in_lf^2 / (1 + (f / f_lf)^2) + in_lf2^2 / (1 + (f / f_lf2)^2).
module biessa(in, out, vcc, gnd);
    inout in, out, vcc, gnd;
    electrical in, out, vcc, gnd;

    // states, held in volts at the output's scale
    electrical sense, pair, pair_rate, driver, delayed;

    // low-frequency noise shapes, held in volts at unit density
    electrical lf_shape, lf2_shape;

    // input
    parameter real vin_dc = 0.3 from (-10:10);
    parameter real r_in = 75 from (0:inf);
    parameter real l_in = 0 from [0:inf);
    parameter real c_in = 17e-15 from [0:inf);

    // transimpedance, pole pair, driver pole and excess delay
    parameter real zt0 = 1300 exclude 0;
    parameter real f_pair = 19e9 from (0:inf);
    parameter real q_pair = 0.75 from (0:inf);
    parameter real f_driver = 29e9 from (0:inf);
    parameter real delay = 7e-12 from [0:inf);

    // output level, swing and source resistance
    parameter real vout_dc = 1.3 from (-10:10);
    parameter real swing = 0.33 from (0:inf);
    parameter real knee = 6 from [1:inf);
    parameter real r_out = 38 from (0:inf);
    parameter real i_supply = 15e-3 from [0:inf);

    // input noise, series voltage and shunt current
    parameter real en_white = 1e-9 from [0:inf);
    parameter real in_white = 10e-12 from [0:inf);

    // low-frequency input noise, two shunt currents with a first-order corner each
    parameter real in_lf = 0 from [0:inf);
    parameter real f_lf = 30e6 from (0:inf);
    parameter real in_lf2 = 0 from [0:inf);
    parameter real f_lf2 = 100e6 from (0:inf);

    real w_pair, w_driver, w_lf, w_lf2, i_core, ideal;

    analog begin
        w_pair = 2 * `M_PI * f_pair;
        w_driver = 2 * `M_PI * f_driver;
        w_lf = 2 * `M_PI * f_lf;
        w_lf2 = 2 * `M_PI * f_lf2;

        // input impedance and the core current, held as sense = zt0 * i_core
        i_core = V(sense) / zt0;
        I(in, gnd) <+ c_in * ddt(V(in, gnd)) + i_core;
        I(sense) <+ (V(in, gnd) - vin_dc - r_in * i_core - l_in * ddt(i_core)) / zt0;

        // input noise
        I(sense) <+ white_noise(en_white * en_white / (zt0 * zt0), "series");
        I(in, gnd) <+ white_noise(in_white * in_white, "shunt");

        // low-frequency noise, unit white noise through a pole at f_lf and another at
        // f_lf2. Each node is tied to gnd because against the implicit ground, with no
        // terminal in its equation, it lost its pole in ngspice's .noise and came out flat.
        I(lf_shape, gnd) <+ ddt(V(lf_shape, gnd)) / w_lf + V(lf_shape, gnd);
        I(lf_shape, gnd) <+ white_noise(1, "lf_shape");
        I(in, gnd) <+ in_lf * V(lf_shape, gnd);

        I(lf2_shape, gnd) <+ ddt(V(lf2_shape, gnd)) / w_lf2 + V(lf2_shape, gnd);
        I(lf2_shape, gnd) <+ white_noise(1, "lf2_shape");
        I(in, gnd) <+ in_lf2 * V(lf2_shape, gnd);

        // shunt-feedback pole pair
        I(pair) <+ ddt(V(pair)) / w_pair - V(pair_rate);
        I(pair_rate) <+ ddt(V(pair_rate)) / w_pair - (V(sense) - V(pair) - V(pair_rate) / q_pair);

        // driver pole
        I(driver) <+ ddt(V(driver)) / w_driver + V(driver) - V(pair);

        // excess delay as a first-order all-pass, 2 * lowpass - input
        I(delayed) <+ ddt(V(delayed)) * delay / 2 + V(delayed) - V(driver);
        ideal = 2 * V(delayed) - V(driver);

        // output level and swing
        I(out, gnd) <+ (V(out, gnd) - vout_dc - ideal / pow(1 + pow(abs(ideal / swing), knee), 1 / knee)) / r_out;
        I(vcc, gnd) <+ i_supply;
    end
endmodule
