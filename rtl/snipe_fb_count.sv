// Feedback cycle count in the fb4 domain, handed to lclk as one Gray code.
module snipe_fb_count (
    input  logic       lclk,
    input  logic       rst_n,
    input  logic       fb_rst_n,   // low while the dividers are held
    input  logic       fb4s0,
    input  logic       fb4s1,
    output logic [9:0] count       // fb rising edges since release plus one, modulo 1024
);
    // FB4 DOMAIN
    // The Johnson pair steps q0 on even fb edges and q1 on odd ones, so a Gray counter on the rising edges
    // of fb4s0, a toggle on its falling edges and the raw fb4s1 form the reflected Gray code of the fb count.
    // Every fb edge then changes exactly one of these bits, and a sample taken as the /4 wraps is at most one
    // cycle off, however late the fb4 clock tree updates its registers.
    logic [7:0] rises;
    logic [7:0] rises_gray;
    logic       falls;

    always_ff @(posedge fb4s0 or negedge fb_rst_n)
        if (!fb_rst_n) begin
            rises <= '0;
            rises_gray <= '0;
        end else begin
            rises <= rises + 8'd1;
            rises_gray <= (rises + 8'd1) ^ ((rises + 8'd1) >> 1);
        end

    always_ff @(negedge fb4s0 or negedge fb_rst_n)
        if (!fb_rst_n)
            falls <= 1'b0;
        else
            falls <= ~falls;

    // TRANSFER TO LCLK
    logic [9:0] gray;

    snipe_sync #(.WIDTH(10)) transfer (
        .clk(lclk), .rst_n(rst_n), .d({rises_gray, falls, fb4s1}), .q(gray)
    );

    for (genvar i = 0; i < 10; i++) begin : binary
        assign count[i] = ^gray[9:i];
    end
endmodule
