// Oscillator view of the loop model: a quadrature pair whose frequency follows the tuning curve of one band.
`include "disciplines.vams"
`include "constants.vams"

module oscillator(vctrl, x, y);
    input vctrl;
    inout x, y;
    electrical vctrl, x, y;

    // TUNING CURVE
    // f = f0 + k1 (v - v0) + k2 (v - v0)^2 + k3 (v - v0)^3, fitted to the transistor oscillator at the corner
    parameter real f0 = 5.9e9;
    parameter real v0 = 0.6;
    parameter real k1 = 4e8;
    parameter real k2 = 0;
    parameter real k3 = 0;

    // Trapezoidal integration turns a rotation of w h a step into 2 atan(w h / 2), so at a fixed step h the
    // pair is driven at (2 / h) tan(w h / 2) to run at w. h = 0 leaves the frequency uncorrected.
    parameter real step = 0;

    parameter real settle = 2e-9;  // amplitude time constant
    parameter real cnode = 1e-12;

    real dv, f, w, r2;

    analog begin
        dv = V(vctrl) - v0;
        f = f0 + dv * (k1 + dv * (k2 + dv * k3));
        w = 2 * `M_PI * f;
        if (step > 0)
            w = 2 / step * tan(w * step / 2);
        r2 = V(x) * V(x) + V(y) * V(y);
        I(x) <+ cnode * (ddt(V(x)) + w * V(y) - (1 - r2) * V(x) / settle);
        I(y) <+ cnode * (ddt(V(y)) - w * V(x) - (1 - r2) * V(y) / settle);
    end
endmodule
