// Reference-loss detector clocked by fb4, which keeps running when the reference and lclk stop.
module snipe_ref_monitor (
    input  logic lclk,
    input  logic rst_n,
    input  logic fb_rst_n,
    input  logic fb4s0,
    output logic missing    // fb4 domain, a flip-flop output
);
    // LCLK TOGGLE
    // The toggle changes every four lclk cycles (40 ns), so that fb4 at 40 to 55 MHz sees every level at least
    // once and the synchronised toggle moves every two or three fb4 cycles.
    logic [2:0] divide;

    always_ff @(posedge lclk or negedge rst_n)
        if (!rst_n)
            divide <= '0;
        else
            divide <= divide + 3'd1;

    // FB4 DOMAIN
    logic [2:0] seen;
    logic [3:0] quiet;      // fb4 cycles since the last toggle, held at 8

    always_ff @(posedge fb4s0 or negedge fb_rst_n)
        if (!fb_rst_n) begin
            seen <= '0;
            quiet <= '0;
        end else begin
            seen <= {seen[1:0], divide[2]};
            if (seen[2] != seen[1])
                quiet <= '0;
            else if (!quiet[3])
                quiet <= quiet + 4'd1;
        end

    assign missing = quiet[3];
endmodule
