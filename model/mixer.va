// ==============================================================================
// mixer.va: RF voltage times LO fundamental, with compression
// ==============================================================================
`include "constants.vams"
`include "disciplines.vams"

module bagnar_mixer(rf, lo, ifout, gnd);
    inout rf, lo, ifout, gnd;
    electrical rf, lo, ifout, gnd;
    branch (rf, gnd) shunt;

    parameter real rrf   = 50    from (0:inf);
    parameter real crf   = 0     from [0:inf);
    parameter real lrf   = 0     from [0:inf);
    parameter real rlo   = 50    from (0:inf);
    parameter real rif   = 50    from (0:inf);
    parameter real kc    = 1     from (0:inf);
    parameter real vsat  = 1     from (0:inf);
    parameter real sharp = 1     from (0:inf);

    real x, y;

    analog begin
        // pumped RF input admittance, rrf in parallel with crf and lrf
        // lrf = 0 leaves the coil out rather than shorting the port.
        I(rf, gnd) <+ V(rf, gnd) / rrf + crf * ddt(V(rf, gnd));
        if (lrf > 0)
            V(shunt) <+ lrf * ddt(I(shunt));
        else
            I(shunt) <+ 0;
        I(lo, gnd) <+ V(lo, gnd) / rlo;

        // RF swing limit, then the product
        // The LO arrives as a pure tone, so V(lo) is its fundamental.
        x = V(rf, gnd);
        y = x / pow(1 + pow(x * x / (vsat * vsat), sharp), 0.5 / sharp);
        I(ifout, gnd) <+ (V(ifout, gnd) - kc * y * V(lo, gnd)) / rif;
    end
endmodule
