// Successive-approximation search of the oscillator band against the reference.
module snipe_band_search (
    input  logic       lclk,
    input  logic       rst_n,
    input  logic       start,          // begins again from the first bit
    input  logic       stop,
    input  logic [9:0] fb_count,
    input  logic       override,
    input  logic [2:0] override_band,
    output logic [2:0] band,
    output logic       busy,
    output logic       done,           // one-cycle pulse
    output logic       failed          // valid with done
);
    localparam int WINDOW = 192;       // lclk cycles, 384 reference cycles
    localparam int SETTLE = 4;         // lclk cycles after a band change
    localparam logic [9:0] TARGET = 10'd384;
    localparam logic [9:0] REACH = 10'd7;  // half a band, about 1.8 % of the target

    typedef enum logic [1:0] {IDLE, SETTLING, MEASURING} phase_t;

    phase_t     phase;
    logic [7:0] timer;
    logic [2:0] mask;                  // bit under trial, zero for the extra window at code 0
    logic [2:0] result;                // highest code so far whose count is at or below the target
    logic [9:0] first;
    logic [9:0] below_count;           // count of result
    logic [9:0] above_count;           // count of result + 1
    logic       below_seen;
    logic       above_seen;

    // WINDOW STROBES
    logic       opening;
    logic       closing;
    logic [9:0] measured;

    assign opening = phase == SETTLING && timer == 8'd0;
    assign closing = phase == MEASURING && timer == 8'd0;
    assign measured = fb_count - first;
    assign busy = phase != IDLE;

    // CHOICE BETWEEN THE NEIGHBOURS
    function automatic logic [9:0] distance(input logic [9:0] count);
        return count > TARGET ? count - TARGET : TARGET - count;
    endfunction

    logic [9:0] below_next, above_next;
    logic       below_seen_next, above_seen_next;
    logic [2:0] result_next;
    logic       keep_high;
    logic [9:0] error;

    always_comb begin
        below_next = below_count;
        above_next = above_count;
        below_seen_next = below_seen;
        above_seen_next = above_seen;
        result_next = result;
        if (mask == 3'd0 || measured <= TARGET) begin
            below_next = measured;
            below_seen_next = 1'b1;
            result_next = band;
        end else begin
            above_next = measured;
            above_seen_next = 1'b1;
        end
        keep_high = !below_seen_next || (above_seen_next && distance(above_next) < distance(below_next));
        error = keep_high ? distance(above_next) : distance(below_next);
    end

    // SEQUENCE
    always_ff @(posedge lclk or negedge rst_n)
        if (!rst_n) begin
            phase <= IDLE;
            timer <= '0;
            mask <= '0;
            result <= '0;
            band <= 3'd4;
            first <= '0;
            below_count <= '0;
            above_count <= '0;
            below_seen <= 1'b0;
            above_seen <= 1'b0;
            done <= 1'b0;
            failed <= 1'b0;
        end else begin
            done <= 1'b0;
            if (stop) begin
                phase <= IDLE;
            end else if (start && override) begin
                phase <= IDLE;
                band <= override_band;
                done <= 1'b1;
                failed <= 1'b0;
            end else if (start) begin
                phase <= SETTLING;
                timer <= 8'(SETTLE - 1);
                mask <= 3'b100;
                result <= '0;
                band <= 3'b100;
                below_seen <= 1'b0;
                above_seen <= 1'b0;
                failed <= 1'b0;
            end else begin
                case (phase)
                    SETTLING:
                        if (opening) begin
                            first <= fb_count;
                            timer <= 8'(WINDOW - 1);
                            phase <= MEASURING;
                        end else
                            timer <= timer - 8'd1;
                    MEASURING:
                        if (closing) begin
                            below_count <= below_next;
                            above_count <= above_next;
                            below_seen <= below_seen_next;
                            above_seen <= above_seen_next;
                            result <= result_next;
                            if (mask > 3'b001) begin
                                mask <= mask >> 1;
                                band <= result_next | (mask >> 1);
                                timer <= 8'(SETTLE - 1);
                                phase <= SETTLING;
                            end else if (mask == 3'b001 && !below_seen_next) begin
                                // Every trial came out above the target, so code 0 takes one more window.
                                mask <= 3'b000;
                                band <= 3'd0;
                                timer <= 8'(SETTLE - 1);
                                phase <= SETTLING;
                            end else begin
                                band <= keep_high ? result_next + 3'd1 : result_next;
                                failed <= error > REACH;
                                done <= 1'b1;
                                phase <= IDLE;
                            end
                        end else
                            timer <= timer - 8'd1;
                    default: ;
                endcase
            end
        end
endmodule
