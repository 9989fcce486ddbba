// Lock qualification and loss-of-lock detection from the lock window's near flag.
module snipe_lock_detect (
    input  logic lclk,
    input  logic rst_n,
    input  logic enable,    // loop closed
    input  logic near,      // synchronised
    input  logic drop,      // reference lost
    output logic locked,
    output logic lost       // one-cycle pulse
);
    localparam int CLEAN = 64;
    localparam int FLAGGED = 4;

    logic [6:0]  clean;     // consecutive cycles without a flag
    logic [15:0] history;   // flags of the last sixteen cycles
    logic [4:0]  flagged;   // ones in history
    logic [4:0]  next_flagged;

    assign next_flagged = flagged + {4'd0, near} - {4'd0, history[15]};

    always_ff @(posedge lclk or negedge rst_n)
        if (!rst_n) begin
            clean <= '0;
            history <= '0;
            flagged <= '0;
            locked <= 1'b0;
            lost <= 1'b0;
        end else if (!enable) begin
            clean <= '0;
            history <= '0;
            flagged <= '0;
            locked <= 1'b0;
            lost <= 1'b0;
        end else if (locked && (drop || next_flagged >= 5'(FLAGGED))) begin
            clean <= '0;
            history <= '0;
            flagged <= '0;
            locked <= 1'b0;
            lost <= 1'b1;
        end else begin
            history <= {history[14:0], near};
            flagged <= next_flagged;
            lost <= 1'b0;
            if (near || drop)
                clean <= '0;
            else if (!locked) begin
                clean <= clean + 7'd1;
                if (clean == 7'(CLEAN - 1))
                    locked <= 1'b1;
            end
        end
endmodule
