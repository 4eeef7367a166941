// ==============================================================================
// ifbuf.va: IF buffer with resonant IF response and compression
// ==============================================================================
`include "constants.vams"
`include "disciplines.vams"

module bagnar_ifbuf(in, out, gnd);
    inout in, out, gnd;
    electrical in, out, gnd;
    electrical u, w;

    parameter real rin   = 1e3   from (0:inf);
    parameter real rout  = 50    from (0:inf);
    parameter real gain  = 1     from (0:inf);
    parameter real f0    = 6e9   from (0:inf);
    parameter real q     = 1     from (0:inf);
    parameter real vsat  = 1     from (0:inf);
    parameter real sharp = 1     from (0:inf);

    real w0, x, y;

    analog begin
        w0 = 2 * `M_PI * f0;
        I(in, gnd) <+ V(in, gnd) / rin;

        // resonant low-pass, unity at DC
        // du/dt = w0 (x - w - u/q), dw/dt = w0 u
        I(u, gnd) <+ ddt(V(u, gnd)) / w0 - (V(in, gnd) - V(w, gnd) - V(u, gnd) / q);
        I(w, gnd) <+ ddt(V(w, gnd)) / w0 - V(u, gnd);

        // base swing limit and follower gain
        x = V(w, gnd);
        y = gain * x / pow(1 + pow(x * x / (vsat * vsat), sharp), 0.5 / sharp);
        I(out, gnd) <+ (V(out, gnd) - y) / rout;
    end
endmodule
