// CCCDTA behavioural model

`include "disciplines.vams"
`include "constants.vams"

module cccdta(p, n, z, ref, o1, o2, o3, o4);
    inout p, n, z, ref, o1, o2, o3, o4;
    electrical p, n, z, ref, o1, o2, o3, o4;

    // normalised states: port branches, differencer paths and output poles
    electrical up, un, xp, xn, x1, x2, x3, x4;

    // ports, each a branch of rp and lsp in series with cp across
    parameter real rp = 3.2e3 from (0:inf);
    parameter real rn = 3.2e3 from (0:inf);
    parameter real lsp = 0 from [0:inf);
    parameter real lsn = 0 from [0:inf);
    parameter real cp = 0 from [0:inf);
    parameter real cn = 0 from [0:inf);

    // differencer
    parameter real alphap = 1;
    parameter real alphan = 1;
    parameter real taup = 0 from [0:inf);
    parameter real taun = 0 from [0:inf);

    // z node
    parameter real cz = 0 from [0:inf);
    parameter real gz = 0 from [0:inf);

    // OTA tail and output copies
    parameter real ib = 24e-6 from (0:inf);
    parameter real beta1 = 0;
    parameter real beta2 = 0;
    parameter real beta3 = 0;
    parameter real beta4 = 0;
    parameter real tau1 = 0 from [0:inf);
    parameter real tau2 = 0 from [0:inf);
    parameter real tau3 = 0 from [0:inf);
    parameter real tau4 = 0 from [0:inf);

    real ip, in, t;

    analog begin
        // port branches, rp ip + lsp dip/dt = v, with ip = ib V(up)
        I(up) <+ V(up) - V(p) / (rp * ib);
        I(up) <+ (lsp / rp) * ddt(V(up));
        I(un) <+ V(un) - V(n) / (rn * ib);
        I(un) <+ (lsn / rn) * ddt(V(un));
        ip = ib * V(up);
        in = ib * V(un);
        I(p) <+ ip + cp * ddt(V(p));
        I(n) <+ in + cn * ddt(V(n));

        // differencer into z, alphap ip - alphan in, one pole on each path
        I(xp) <+ V(xp) - alphap * V(up);
        I(xp) <+ taup * ddt(V(xp));
        I(xn) <+ V(xn) - alphan * V(un);
        I(xn) <+ taun * ddt(V(xn));
        I(z) <+ -ib * (V(xp) - V(xn));

        // z node
        I(z) <+ gz * V(z) + cz * ddt(V(z));

        // OTA outputs, i_k = beta_k ib tanh(vzd / 2VT), each through one pole
        t = tanh((V(z) - V(ref)) / (2 * $vt));
        I(x1) <+ V(x1) - beta1 * t;
        I(x1) <+ tau1 * ddt(V(x1));
        I(x2) <+ V(x2) - beta2 * t;
        I(x2) <+ tau2 * ddt(V(x2));
        I(x3) <+ V(x3) - beta3 * t;
        I(x3) <+ tau3 * ddt(V(x3));
        I(x4) <+ V(x4) - beta4 * t;
        I(x4) <+ tau4 * ddt(V(x4));
        I(o1) <+ -ib * V(x1);
        I(o2) <+ -ib * V(x2);
        I(o3) <+ -ib * V(x3);
        I(o4) <+ -ib * V(x4);
    end
endmodule
