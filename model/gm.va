// sabrel transconductor: unbalanced-mirror gain, cubic term, parasitic poles, noise
`include "constants.vams"
`include "disciplines.vams"

module sabrel_gm(inp, inn, outp, outn, vcm, vss);
    inout inp, inn, outp, outn, vcm, vss;
    electrical inp, inn, outp, outn, vcm, vss;
    electrical y, w;

    // gain: gm0 at i_t = 0, mirror master at x_m = (v_p - v_s)/(2 u_t), slope factor n, degradation theta
    parameter real gm0 = 60e-6 from (0:inf);
    parameter real x_m = 0.3;
    parameter real n = 1.3 from [0.5:3];
    parameter real theta = 0 from [0:inf);
    // tune drop r_t * i_t of one code step, and the code in use
    parameter real vt_step = 3e-3 from [0:inf);
    parameter integer code = 0 from [0:63];
    // third-order term of i_od(v_id), 1/v^2
    parameter real a3_a1 = 0;
    // parasitic response (1 + c1 s) / (1 + b1 s + b2 s^2), taken from the core's short-circuit gm
    parameter real c1 = 0;
    parameter real b1 = 0 from [0:inf);
    parameter real b2 = 0 from [0:inf);
    // differential input and output admittances
    parameter real g_in = 0 from [0:inf);
    parameter real c_in = 0 from [0:inf);
    parameter real g_out = 0 from [0:inf);
    parameter real c_out = 0 from [0:inf);
    // output common mode held at vcm, as the cmfb does
    parameter real g_cm = 1e-3 from (0:inf);
    // input-referred noise, v^2/hz: white part and flicker coefficient (s_in = s_white + k_flicker / f)
    parameter real s_white = 0 from [0:inf);
    parameter real k_flicker = 0 from [0:inf);

    // a state scale of 1 ns keeps w near y in size
    localparam real tau = 1e-9;

    real u_t, v_t, gm, v_id, v_lin;

    // EKV transconductance shape, g_m in proportion to ln(1 + e^x) / (1 + e^-x)
    analog function real gm_shape;
        input x;
        real x;
        gm_shape = ln(1 + exp(x)) / (1 + exp(-x));
    endfunction

    analog begin
        u_t = $vt;
        v_t = vt_step * code;
        // the slave's gate sits v_t above the master's: a_i = g_m(slave) / g_m(master)
        gm = gm0 * gm_shape(x_m + v_t / (2 * n * u_t)) / gm_shape(x_m) / (1 + theta * v_t);

        v_id = V(inp, inn);
        v_lin = v_id + a3_a1 * v_id * v_id * v_id;

        // y + b1 y' + b2 y'' = v_lin, with w = tau y'
        I(w) <+ V(w) - tau * ddt(V(y));
        I(y) <+ V(y) + (b1 / tau) * V(w) + (b2 / tau) * ddt(V(w)) - v_lin;

        // i_outp = gm v_id, i_outn = -gm v_id
        I(outn, outp) <+ gm * (V(y) + (c1 / tau) * V(w));
        I(outn, outp) <+ white_noise(gm * gm * s_white, "white");
        I(outn, outp) <+ flicker_noise(gm * gm * k_flicker, 1, "flicker");

        I(inp, inn) <+ g_in * V(inp, inn) + c_in * ddt(V(inp, inn));
        I(outp, outn) <+ g_out * V(outp, outn) + c_out * ddt(V(outp, outn));
        I(outp, vss) <+ g_cm * ((V(outp, vss) + V(outn, vss)) / 2 - V(vcm, vss));
        I(outn, vss) <+ g_cm * ((V(outp, vss) + V(outn, vss)) / 2 - V(vcm, vss));
    end
endmodule
