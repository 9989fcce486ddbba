// Oscillator view of the loop model: a quadrature pair that turns once every feedback period.
`include "disciplines.vams"
`include "constants.vams"

module oscillator(vctrl, band, detune, ratio, run, x, y);
    input vctrl, band, detune, ratio, run;
    inout x, y;
    electrical vctrl, band, detune, ratio, run, x, y;

    // TUNING CURVES
    // f = f0 + k1 (v - v0) + k2 (v - v0)^2 + k3 (v - v0)^3 for each band, fitted to the transistor oscillator at
    // the corner. band carries the band code in volts.
    parameter real v0 = 0.6;
    parameter real f0_0 = 5.5e9;
    parameter real k1_0 = 4e8;
    parameter real k2_0 = 0;
    parameter real k3_0 = 0;
    parameter real f0_1 = 5.6e9;
    parameter real k1_1 = 4e8;
    parameter real k2_1 = 0;
    parameter real k3_1 = 0;
    parameter real f0_2 = 5.7e9;
    parameter real k1_2 = 4e8;
    parameter real k2_2 = 0;
    parameter real k3_2 = 0;
    parameter real f0_3 = 5.8e9;
    parameter real k1_3 = 4e8;
    parameter real k2_3 = 0;
    parameter real k3_3 = 0;
    parameter real f0_4 = 5.9e9;
    parameter real k1_4 = 4e8;
    parameter real k2_4 = 0;
    parameter real k3_4 = 0;
    parameter real f0_5 = 6.0e9;
    parameter real k1_5 = 4e8;
    parameter real k2_5 = 0;
    parameter real k3_5 = 0;
    parameter real f0_6 = 6.1e9;
    parameter real k1_6 = 4e8;
    parameter real k2_6 = 0;
    parameter real k3_6 = 0;
    parameter real f0_7 = 6.2e9;
    parameter real k1_7 = 4e8;
    parameter real k2_7 = 0;
    parameter real k3_7 = 0;
    parameter real hz_per_volt = 1e9;  // detune input, a test knob of the logic bench

    // Trapezoidal integration turns a rotation of w h a step into 2 atan(w h / 2), so at a fixed step h the
    // pair is driven at (2 / h) tan(w h / 2) to run at w. h = 0 leaves the frequency uncorrected.
    parameter real step = 0;

    // While run is low the pair rests just past the feedback edge at y = 0, so the first edge after release
    // comes one whole period later.
    parameter real rest = 0.01;
    parameter real hold_time = 1e-9;

    parameter real settle = 2e-9;  // amplitude time constant
    parameter real cnode = 1e-12;

    real dv, f, f0, k1, k2, k3, w, r2, turning, pull;
    integer code;

    analog begin
        code = floor(V(band) + 0.5);
        case (code)
            0: begin f0 = f0_0; k1 = k1_0; k2 = k2_0; k3 = k3_0; end
            1: begin f0 = f0_1; k1 = k1_1; k2 = k2_1; k3 = k3_1; end
            2: begin f0 = f0_2; k1 = k1_2; k2 = k2_2; k3 = k3_2; end
            3: begin f0 = f0_3; k1 = k1_3; k2 = k2_3; k3 = k3_3; end
            4: begin f0 = f0_4; k1 = k1_4; k2 = k2_4; k3 = k3_4; end
            5: begin f0 = f0_5; k1 = k1_5; k2 = k2_5; k3 = k3_5; end
            6: begin f0 = f0_6; k1 = k1_6; k2 = k2_6; k3 = k3_6; end
            default: begin f0 = f0_7; k1 = k1_7; k2 = k2_7; k3 = k3_7; end
        endcase
        dv = V(vctrl) - v0;
        f = f0 + dv * (k1 + dv * (k2 + dv * k3)) + hz_per_volt * V(detune);
        w = 2 * `M_PI * f / V(ratio);
        if (step > 0)
            w = 2 / step * tan(w * step / 2);
        turning = min(max(V(run), 0), 1);
        pull = (1 - turning) / hold_time;
        r2 = V(x) * V(x) + V(y) * V(y);
        I(x) <+ cnode * (ddt(V(x)) + turning * w * V(y) - (1 - r2) * V(x) / settle + pull * (V(x) - cos(rest)));
        I(y) <+ cnode * (ddt(V(y)) - turning * w * V(x) - (1 - r2) * V(y) / settle + pull * (V(y) - sin(rest)));
    end
endmodule
