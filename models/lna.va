// Behavioural two-port of the dual-band LNA, one parameter set a band

`include "constants.vams"
`include "disciplines.vams"

module lna(rfin, rfout, gnd);
    inout rfin, rfout, gnd;
    electrical rfin, rfout, gnd;
    electrical mid, gate_noise, p, q, lag;

    // band = 0 picks GNSS, 1 picks BLE, as the BAND pin does
    (*type="instance"*) parameter integer band = 0 from [0:1];
    parameter real z0 = 50.0 from (0:inf);

    // GNSS mode, from the block runs at one corner
    parameter real fc_gnss = 1.575e9 from (0:inf);
    parameter real gain_gnss_db = 20.0;
    parameter real phase_gnss_deg = 0.0;
    parameter real ftank_gnss = 1.575e9 from (0:inf);
    parameter real qtank_gnss = 5.0 from (0:inf);
    parameter real rin_gnss = 50.0 from (0:inf);
    parameter real lin_gnss = 5e-9 from (0:inf);
    parameter real cin_gnss = 2e-12 from (0:inf);
    parameter real nf_gnss_db = 3.0 from [0:inf);
    parameter real a3_gnss = 0.0;

    // BLE mode
    parameter real fc_ble = 2.45e9 from (0:inf);
    parameter real gain_ble_db = 20.0;
    parameter real phase_ble_deg = 0.0;
    parameter real ftank_ble = 2.45e9 from (0:inf);
    parameter real qtank_ble = 5.0 from (0:inf);
    parameter real rin_ble = 50.0 from (0:inf);
    parameter real lin_ble = 5e-9 from (0:inf);
    parameter real cin_ble = 1e-12 from (0:inf);
    parameter real nf_ble_db = 3.0 from [0:inf);
    parameter real a3_ble = 0.0;

    real fc, gain_db, phase, ftank, qtank, rin, lin, cin, nf_db, a3;
    real w, xl, xc, tr_re, tr_im, den, ratio_re, ratio_im;
    real nu, hp_re, hp_im, target_re, target_im, z_re, z_im, scale, shift, sign, tau;
    real t_mag2, noise_density, x, x_top, y;

    analog begin
        // the band's parameters
        if (band == 0) begin
            fc = fc_gnss; gain_db = gain_gnss_db; phase = phase_gnss_deg * `M_PI / 180.0;
            ftank = ftank_gnss; qtank = qtank_gnss;
            rin = rin_gnss; lin = lin_gnss; cin = cin_gnss;
            nf_db = nf_gnss_db; a3 = a3_gnss;
        end else begin
            fc = fc_ble; gain_db = gain_ble_db; phase = phase_ble_deg * `M_PI / 180.0;
            ftank = ftank_ble; qtank = qtank_ble;
            rin = rin_ble; lin = lin_ble; cin = cin_ble;
            nf_db = nf_ble_db; a3 = a3_ble;
        end

        // Input transfer at the centre, T = v(mid) / a = 2 Zc / (z0 + Zin), where a is the
        // incident wave, half the EMF of a z0 source.
        w = 2.0 * `M_PI * fc;
        xl = w * lin;
        xc = -1.0 / (w * cin);
        den = (z0 + rin) * (z0 + rin) + (xl + xc) * (xl + xc);
        tr_re = 2.0 * xc * (xl + xc) / den;
        tr_im = 2.0 * xc * (z0 + rin) / den;
        t_mag2 = tr_re * tr_re + tr_im * tr_im;

        // tank response at the centre, Hp = (s / Q) / (s^2 + s / Q + 1), s = j nu
        nu = fc / ftank;
        den = (1.0 - nu * nu) * (1.0 - nu * nu) + nu * nu / (qtank * qtank);
        hp_re = nu * nu / (qtank * qtank) / den;
        hp_im = nu / qtank * (1.0 - nu * nu) / den;

        // What is left at the centre after T and Hp, Z = S21 / (T Hp), is taken by a gain,
        // a sign and a first-order all-pass (1 - s tau) / (1 + s tau), whose phase runs from
        // 0 to -180 degrees. The all-pass keeps the tank's skirts, where a quadrature tap
        // of the tank would leave a flat floor far from the band.
        target_re = pow(10.0, gain_db / 20.0) * cos(phase);
        target_im = pow(10.0, gain_db / 20.0) * sin(phase);
        ratio_re = tr_re * hp_re - tr_im * hp_im;
        ratio_im = tr_re * hp_im + tr_im * hp_re;
        den = ratio_re * ratio_re + ratio_im * ratio_im;
        z_re = (target_re * ratio_re + target_im * ratio_im) / den;
        z_im = (target_im * ratio_re - target_re * ratio_im) / den;
        scale = sqrt(z_re * z_re + z_im * z_im);
        shift = atan2(z_im, z_re);
        if (shift > 0.0) begin
            sign = -1.0;
            shift = shift - `M_PI;
        end else
            sign = 1.0;
        tau = tan(-shift / 2.0) / w;

        // input match, series R, L and C, with v(mid) standing for the gate
        V(rfin, mid) <+ rin * I(rfin, mid) + lin * ddt(I(rfin, mid));
        I(mid, gnd) <+ cin * ddt(V(mid, gnd));

        // Input-referred noise at the gate, sized so that a z0 source sees F at the centre:
        // F = 1 + S / (k T0 z0 |T|^2). It sits on a 1 ohm branch of its own.
        noise_density = (pow(10.0, nf_db / 10.0) - 1.0) * `P_K * 290.0 * z0 * t_mag2;
        I(gate_noise, gnd) <+ V(gate_noise, gnd) + white_noise(noise_density, "input");

        // Memoryless cubic ahead of the gain. For compression (a3 < 0) the curve is held
        // flat past its peak, because a bare cubic folds back and would read a large input
        // as a small one.
        x = V(mid, gnd) + V(gate_noise, gnd);
        y = x + a3 * x * x * x;
        if (a3 < 0.0) begin
            x_top = sqrt(-1.0 / (3.0 * a3));
            if (x > x_top)
                y = 2.0 * x_top / 3.0;
            else if (x < -x_top)
                y = -2.0 * x_top / 3.0;
        end

        // tank, a second-order band-pass, with q the integral of p
        I(p, gnd) <+ ddt(V(p, gnd)) / (2.0 * `M_PI * ftank) + (V(p, gnd) - y) / qtank + V(q, gnd);
        I(q, gnd) <+ ddt(V(q, gnd)) / (2.0 * `M_PI * ftank) - V(p, gnd);

        // all-pass, 2 / (1 + s tau) - 1, from a first-order lag
        I(lag, gnd) <+ tau * ddt(V(lag, gnd)) + V(lag, gnd) - V(p, gnd);

        // matched z0 output, whose open-circuit voltage is twice the outgoing wave
        I(rfout, gnd) <+ (V(rfout, gnd)
            - 2.0 * sign * scale * (2.0 * V(lag, gnd) - V(p, gnd))) / z0;
    end
endmodule
