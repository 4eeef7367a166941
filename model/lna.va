// ==============================================================================
// lna.va: two-resonator LNA with input noise, compression and output tank
// ==============================================================================
`include "constants.vams"
`include "disciplines.vams"

module bagnar_lna(in, out, gnd);
    inout in, out, gnd;
    electrical in, out, gnd;
    electrical port, u1, w1, u2, w2;
    branch (out, gnd) shunt;

    parameter real rin   = 50    from (0:inf);
    parameter real rout  = 50    from (0:inf);
    parameter real cout  = 0     from [0:inf);
    parameter real lout  = 0     from [0:inf);
    parameter real gain  = 10    from (0:inf);
    parameter real f1    = 55e9  from (0:inf);
    parameter real q1    = 2     from (0:inf);
    parameter real f2    = 62e9  from (0:inf);
    parameter real q2    = 2     from (0:inf);
    parameter real vsat  = 1     from (0:inf);
    parameter real sharp = 1     from (0:inf);
    parameter real nf    = 1     from [1:inf);

    real wa, wb, x, y;

    analog begin
        wa = 2 * `M_PI * f1;
        wb = 2 * `M_PI * f2;

        // series input noise
        // It sits in series with the source, so F = 1 + en^2 / (4 k T0 50)
        // whatever rin is.
        V(in, port) <+ white_noise(4 * `P_K * 290 * 50 * (nf - 1), "input");
        I(port, gnd) <+ V(port, gnd) / rin;

        // one band-pass a stage, unity at its centre
        // du/dt = w0 ((x - u)/q - w), dw/dt = w0 u
        I(u1, gnd) <+ ddt(V(u1, gnd)) / wa - ((V(port, gnd) - V(u1, gnd)) / q1 - V(w1, gnd));
        I(w1, gnd) <+ ddt(V(w1, gnd)) / wa - V(u1, gnd);
        I(u2, gnd) <+ ddt(V(u2, gnd)) / wb - ((V(u1, gnd) - V(u2, gnd)) / q2 - V(w2, gnd));
        I(w2, gnd) <+ ddt(V(w2, gnd)) / wb - V(u2, gnd);

        // output swing limit
        x = gain * V(u2, gnd);
        y = x / pow(1 + pow(x * x / (vsat * vsat), sharp), 0.5 / sharp);

        // output admittance, rout in parallel with cout and lout
        // lout = 0 leaves the coil out rather than shorting the output.
        I(out, gnd) <+ (V(out, gnd) - y) / rout + cout * ddt(V(out, gnd));
        if (lout > 0)
            V(shunt) <+ lout * ddt(I(shunt));
        else
            I(shunt) <+ 0;
    end
endmodule
