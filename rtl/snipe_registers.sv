// Register block of the synthesizer logic: CTRL, CHANNEL, BAND and STATUS.
module snipe_registers (
    input  logic       lclk,
    input  logic       rst_n,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    output logic       enable,
    output logic       standby,
    output logic       override,
    output logic [2:0] override_band,
    output logic [4:0] channel_n,
    output logic [2:0] channel_f,
    output logic       channel_written,   // one-cycle pulse on an accepted write
    output logic       touched,           // one-cycle pulse after any write

    input  logic       locked,
    input  logic       lock_lost,         // one-cycle pulse
    input  logic       search_done,
    input  logic       search_failed,
    input  logic       ref_lost,
    input  logic [1:0] phase,
    input  logic [2:0] band
);
    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] CHANNEL = 3'd1;
    localparam logic [2:0] BAND = 3'd2;
    localparam logic [2:0] STATUS = 3'd3;

    localparam logic [4:0] N_LOW = 5'd29;
    localparam logic [4:0] N_HIGH = 5'd30;
    localparam logic [2:0] F_TOP = 3'd2;  // highest F at N = 30

    logic channel_valid;
    logic lost_flag;
    logic ref_flag;
    logic refused_flag;
    logic clear;

    assign channel_valid = wdata[7:3] == N_LOW || (wdata[7:3] == N_HIGH && wdata[2:0] <= F_TOP);
    assign clear = we && addr == STATUS;

    // WRITES
    always_ff @(posedge lclk or negedge rst_n)
        if (!rst_n) begin
            enable <= 1'b0;
            standby <= 1'b0;
            override <= 1'b0;
            override_band <= 3'd4;
            channel_n <= N_LOW;
            channel_f <= 3'd0;
            channel_written <= 1'b0;
            touched <= 1'b0;
            lost_flag <= 1'b0;
            ref_flag <= 1'b0;
            refused_flag <= 1'b0;
        end else begin
            channel_written <= we && addr == CHANNEL && channel_valid;
            touched <= we;
            if (we && addr == CTRL)
                {override, standby, enable} <= wdata[2:0];
            if (we && addr == CHANNEL && channel_valid)
                {channel_n, channel_f} <= wdata;
            if (we && addr == BAND)
                override_band <= wdata[2:0];

            // STICKY FLAGS
            // The bus has no read strobe, so these are cleared by writing a one to their STATUS bit.
            if (lock_lost)
                lost_flag <= 1'b1;
            else if (clear && wdata[1])
                lost_flag <= 1'b0;
            if (ref_lost)
                ref_flag <= 1'b1;
            else if (clear && wdata[4])
                ref_flag <= 1'b0;
            if (we && addr == CHANNEL && !channel_valid)
                refused_flag <= 1'b1;
            else if (clear && wdata[5])
                refused_flag <= 1'b0;
        end

    // READS
    always_comb
        case (addr)
            CTRL:    rdata = {5'd0, override, standby, enable};
            CHANNEL: rdata = {channel_n, channel_f};
            BAND:    rdata = {1'b0, band, 1'b0, override_band};
            STATUS:  rdata = {phase, refused_flag, ref_flag, search_failed, search_done, lost_flag, locked};
            default: rdata = 8'd0;
        endcase
endmodule
