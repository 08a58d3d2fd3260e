// Behavioural model of ota_ls, the symmetrical OTA of the biquad core
// Every parameter is fitted per corner by benches/model.py, from ota_ls alone and from the OTAs in the drawn core.

`include "constants.vams"
`include "disciplines.vams"

module ota_ls_model(vdd, vss, inp, inn, out, ntail);
    inout vdd, vss, inp, inn, out, ntail;
    electrical vdd, vss, inp, inn, out, ntail;
    electrical pole, doublet;

    // tail units: ln(itail / itail_ref) = dv / vtail_slope + vtail_curv dv^2, dv = v(ntail) - vtail_ref,
    // the curvature held beyond 0.1 V and the current continued as a straight line above e^2 itail_ref,
    // so that solver excursions neither fold it back nor overflow
    parameter real itail_ref = 20e-6 from (0:inf);
    parameter real vtail_ref = 0.45;
    parameter real vtail_slope = 0.04 from (0:inf);
    parameter real vtail_curv = 0.0;

    // Every other current-dependent term follows itail as value = value_ref exp(exp ln r + curv (ln r)^2),
    // r = itail / itail_ref, with the curvature held at its value for ln r = +-1, well beyond the codes.

    // transconductance at itail_ref and the input common mode vcm_ref
    parameter real gm_ref = 180e-6 from (0:inf);
    parameter real gm_exp = 1.0;
    parameter real gm_curv = 0.0;
    parameter real vcm_ref = 0.6;

    // large signal: i = gm vlin tanh(u / vlin), u = vd + k2 vd^2, so the cubic term of i(vd) is -gm / (3 vlin^2)
    parameter real vlin_ref = 0.05 from (0:inf);
    parameter real vlin_exp = 0.0;
    parameter real vlin_curv = 0.0;
    parameter real k2 = 0.0;

    // input common mode: gm (1 + g1 dv + g2 dv^2 + g3 dv^3) and a current ic0 + ic1 dv + ic2 dv^2 + ic3 dv^3
    // at vd = 0, dv = vcm - vcm_ref held to the fitted range, currents at itail_ref and scaled with itail.
    // With a large difference the tail node follows the higher input, so vcm moves from the mean of the
    // inputs towards the higher one as vd grows past vlin; the gm factor is kept from going below zero.
    parameter real g1 = 0.0;
    parameter real g2 = 0.0;
    parameter real g3 = 0.0;
    parameter real ic0 = 0.0;
    parameter real ic1 = 0.0;
    parameter real ic2 = 0.0;
    parameter real ic3 = 0.0;
    parameter real vcm_min = 0.3;
    parameter real vcm_max = 0.9;

    // dynamics of gm: (1 + s/wz) / ((1 + s/wd) (1 + s/wp)), a mirror doublet and one equivalent pole
    parameter real fp_ref = 50e6 from (0:inf);
    parameter real fp_exp = 0.5;
    parameter real fp_curv = 0.0;
    parameter real fd_ref = 3e6 from (0:inf);
    parameter real fd_exp = 0.5;
    parameter real fd_curv = 0.0;
    parameter real fz_ref = 3e6 from (0:inf);
    parameter real fz_exp = 0.5;
    parameter real fz_curv = 0.0;

    // output conductance about vout_ref
    parameter real go_ref = 1e-6 from [0:inf);
    parameter real go_exp = 1.0;
    parameter real go_curv = 0.0;
    parameter real vout_ref = 0.6;

    // output compliance: beyond [vout_min, vout_max] the output devices leave saturation, drawn as
    // a conductance of gm that sets in over vout_soft and holds the output near the edge. The edge is
    // kept sharp so that the conductance is nil a few tens of mV inside the range.
    parameter real vout_min = 0.15;
    parameter real vout_max = 1.05;
    parameter real vout_soft = 0.01 from (0:inf);

    // input capacitance to vss as seen in common mode, the pair's gate-source capacitance between
    // the inputs, and output capacitance to vss
    parameter real cinp = 0.0 from [0:inf);
    parameter real cinn = 0.0 from [0:inf);
    parameter real cdiff = 0.0 from [0:inf);
    parameter real cout = 0.0 from [0:inf);

    // common mode to output at high frequency, through the tail capacitance and the unequal
    // paths of the two mirrors, as a capacitance from vcm into out
    parameter real ccm = 0.0;

    // input-referred noise: white density and the 1/f corner
    parameter real vn_white = 20e-9 from [0:inf);
    parameter real f_corner = 0.0 from [0:inf);

    real dvt, e, itail, lr, lc, gm, vlin, fp, fd, fz, go, vd, u, vcm, dv, gpoly, gcm, icm, xh, xl, clamp, iout;

    analog begin
        dvt = V(ntail, vss) - vtail_ref;
        e = dvt / vtail_slope + vtail_curv * pow(min(max(dvt, -0.1), 0.1), 2);
        if (e < 2.0)
            itail = itail_ref * exp(max(e, -40.0));
        else
            itail = itail_ref * exp(2.0) * (e - 1.0);
        lr = ln(itail / itail_ref);
        lc = min(max(lr, -1.0), 1.0);
        gm = gm_ref * exp(gm_exp * lr + gm_curv * lc * lc);
        vlin = vlin_ref * exp(vlin_exp * lr + vlin_curv * lc * lc);
        fp = fp_ref * exp(fp_exp * lr + fp_curv * lc * lc);
        fd = fd_ref * exp(fd_exp * lr + fd_curv * lc * lc);
        fz = fz_ref * exp(fz_exp * lr + fz_curv * lc * lc);
        go = go_ref * exp(go_exp * lr + go_curv * lc * lc);

        // common mode
        vd = V(inp, inn);
        vcm = 0.5 * (V(inp, vss) + V(inn, vss)) + 0.5 * vd * tanh(vd / (2 * vlin));
        dv = min(max(vcm, vcm_min), vcm_max) - vcm_ref;
        gpoly = 1.0 + g1 * dv + g2 * dv * dv + g3 * dv * dv * dv;
        gcm = 0.5 * (gpoly + sqrt(gpoly * gpoly + 1e-4));
        icm = itail / itail_ref * (ic0 + ic1 * dv + ic2 * dv * dv + ic3 * dv * dv * dv);

        // differential drive through the pole and the doublet, each on a unit-conductance node
        u = vd + k2 * vd * vd;
        I(pole) <+ V(pole) - u;
        I(pole) <+ ddt(V(pole)) / (2 * `M_PI * fp);
        I(doublet) <+ V(doublet) + ddt(V(doublet)) / (2 * `M_PI * fd);
        I(doublet) <+ -V(pole) - ddt(V(pole)) / (2 * `M_PI * fz);

        // current into the out node
        xh = (V(out, vss) - vout_max) / vout_soft;
        xl = (vout_min - V(out, vss)) / vout_soft;
        clamp = gm * vout_soft * ((xh > 0 ? xh + ln(1 + exp(-xh)) : ln(1 + exp(xh)))
                                  - (xl > 0 ? xl + ln(1 + exp(-xl)) : ln(1 + exp(xl))));
        iout = gm * gcm * vlin * tanh(V(doublet) / vlin) + icm - go * (V(out, vss) - vout_ref) - clamp;
        I(out, vss) <+ -iout;
        I(out, vss) <+ ddt(cout * V(out, vss));
        I(inp, vss) <+ ddt(cinp * V(inp, vss));
        I(inn, vss) <+ ddt(cinn * V(inn, vss));
        I(inp, inn) <+ ddt(cdiff * V(inp, inn));
        I(out, vss) <+ -ccm * ddt(0.5 * (V(inp, vss) + V(inn, vss)));

        // output current noise, gm times the input-referred density
        I(out, vss) <+ white_noise(pow(gm * vn_white, 2), "thermal");
        I(out, vss) <+ flicker_noise(pow(gm * vn_white, 2) * f_corner, 1.0, "flicker");
    end
endmodule
