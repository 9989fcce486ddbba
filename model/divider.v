// Divider view of the loop model: prescaler, swallow and program counters and accumulator as one counter of oscillator cycles.
`timescale 1ps/1ps

module divider(
    input  wire [6:0] in,   // osc, run, s1, s0, f2, f1, f0
    output reg  [0:0] out   // fb
);
    localparam PROGRAM = 7;

    wire       osc = in[6];
    wire       run = in[5];
    wire [1:0] s = in[4:3];
    wire [2:0] f = in[2:0];

    reg [4:0] count;
    reg [4:0] ratio;
    reg [2:0] acc;

    // RATIO OF THE NEXT PERIOD
    // The accumulator adds f on each fb edge. As in the transistor counters, the period that starts at an fb edge
    // takes N + 1 when the sum that this edge makes overflows.
    function [4:0] next_ratio(input [2:0] acc_now);
        next_ratio = 4 * PROGRAM + s + ((acc_now + f) >= 8 ? 1 : 0);
    endfunction

    initial out = 0;

    // run is sampled on the oscillator's edges, which keep running while the divider is held
    always @(posedge osc) begin
        if (!run) begin
            count <= 0;
            acc <= 0;
            ratio <= next_ratio(3'd0);
            out <= 0;
        end else if (count == ratio - 1) begin
            count <= 0;
            acc <= acc + f;
            ratio <= next_ratio(acc);
            out <= 1;
        end else begin
            count <= count + 1;
            if (count == ratio / 2)
                out <= 0;
        end
    end
endmodule
