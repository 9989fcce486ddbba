// Start-up, channel-change and standby sequencer of the synthesizer.
module snipe_sequencer (
    input  logic       lclk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       standby,
    input  logic [4:0] channel_n,
    input  logic [2:0] channel_f,
    input  logic       channel_written,
    input  logic [9:0] fb_count,
    input  logic       ref_lost,          // synchronised
    input  logic       search_done,
    input  logic       search_failed,
    input  logic       touched,           // a bus write was taken on the last edge

    output logic       bias_en,
    output logic       osc_en,
    output logic       cml_en,
    output logic       pump_en,
    output logic       hold,
    output logic       preset,
    output logic       run,
    output logic       load,
    output logic [1:0] s,
    output logic [2:0] f,
    output logic [1:0] trim,
    output logic       search_start,
    output logic       search_stop,
    output logic       closed,
    output logic       done_flag,
    output logic       failed_flag,
    output logic [1:0] phase,
    output logic       asleep             // the logic's clock may stop
);
    localparam int BIAS_CYCLES = 150;    // 1.5 us bias settling
    localparam int OSC_CYCLES = 15;      // 150 ns oscillator and CML start
    localparam int PRESET_CYCLES = 30;   // vctrl to vmid with the dividers running
    localparam int LOAD_EDGES = 2;
    localparam int LOAD_LIMIT = 32;
    localparam int GAP_EDGES = 3;        // fb edges in one lclk cycle, at most, with the reference running
    localparam int REST_EDGES = 3;       // edges in standby or off before the clock stops

    typedef enum logic [3:0] {
        OFF, BIAS, START, PREPARE, SEARCH, CLOSED, FAILED, SLEEP, STANDBY, WAKE
    } state_t;

    typedef enum logic [1:0] {LOAD_IDLE, LOAD_OPEN, LOAD_COUNT} load_t;

    state_t     state;
    logic [7:0] timer;
    logic       search_pending;
    logic       load_pending;
    load_t      load_step;
    logic [5:0] load_timer;
    logic [9:0] load_base;
    logic       ref_seen;
    logic       ref_event;
    logic       changed;
    logic       resume;
    logic [9:0] load_edges;
    logic [9:0] count_before;
    logic       gap;
    logic [1:0] rest;

    // A write is acted on from the edge that brings its pulse until its load, whatever the state then.
    assign ref_event = ref_lost && !ref_seen;
    assign changed = channel_written || load_pending;
    assign resume = search_pending || changed || failed_flag;
    assign load_edges = fb_count - load_base;

    // REFERENCE GAP
    // A gap in the reference stretches an lclk cycle while fb runs on, so a search window that holds one counts
    // high. The search's margin is about 2.3 counts, so a cycle in which the count moves by more than the 1 to 3
    // of normal running marks a gap of about 10 ns or longer, which the loss detector's 8 fb4 cycles would miss.
    assign gap = fb_count - count_before > 10'(GAP_EDGES);

    // PUMP TRIM
    // Icp rises by one unit of the pump in each of four steps over the eleven channels, because the oscillator's
    // Kvco / N falls by about 10 % from 29.000 to 30.250; a lower code carries more units.
    function automatic logic [1:0] trim_code(input logic [4:0] n, input logic [2:0] f_code);
        logic [3:0] eighths;
        eighths = {n == 5'd30, f_code};
        if (eighths < 4'd2)
            return 2'd3;
        else if (eighths < 4'd6)
            return 2'd2;
        else if (eighths < 4'd10)
            return 2'd1;
        else
            return 2'd0;
    endfunction

    // STATE
    always_ff @(posedge lclk or negedge rst_n)
        if (!rst_n) begin
            state <= OFF;
            timer <= '0;
            search_pending <= 1'b0;
            load_pending <= 1'b0;
            load_step <= LOAD_IDLE;
            load_timer <= '0;
            load_base <= '0;
            load <= 1'b0;
            s <= 2'd1;
            f <= 3'd0;
            trim <= 2'd0;
            ref_seen <= 1'b0;
            count_before <= '0;
            search_start <= 1'b0;
            search_stop <= 1'b0;
            done_flag <= 1'b0;
            failed_flag <= 1'b0;
        end else begin
            search_start <= 1'b0;
            search_stop <= 1'b0;
            ref_seen <= ref_lost;
            count_before <= fb_count;

            if (!enable) begin
                if (state == SEARCH)
                    search_stop <= 1'b1;
                state <= OFF;
                load <= 1'b0;
                load_step <= LOAD_IDLE;
            end else
                case (state)
                    OFF: begin
                        state <= BIAS;
                        timer <= 8'(BIAS_CYCLES - 1);
                        search_pending <= 1'b1;
                        load_pending <= 1'b1;
                        done_flag <= 1'b0;
                        failed_flag <= 1'b0;
                    end

                    // The bias keeps its full settling time under standby, whose pins it already drives.
                    BIAS:
                        if (timer != 8'd0)
                            timer <= timer - 8'd1;
                        else if (standby)
                            state <= STANDBY;
                        else begin
                            state <= START;
                            timer <= 8'(OSC_CYCLES - 1);
                        end

                    // STANDBY BEFORE THE LOOP CLOSES
                    // The pump is off and the filter held in every start-up state, so standby stops the oscillator
                    // and the dividers at once, without the pass through SLEEP that would release them.
                    START:
                        if (standby)
                            state <= STANDBY;
                        else if (timer != 8'd0)
                            timer <= timer - 8'd1;
                        else begin
                            state <= PREPARE;
                            timer <= 8'(PRESET_CYCLES - 1);
                        end

                    PREPARE:
                        if (standby) begin
                            state <= STANDBY;
                            load <= 1'b0;
                            load_step <= LOAD_IDLE;
                            if (load_step != LOAD_IDLE)
                                load_pending <= 1'b1;
                        end else begin
                            if (timer != 8'd0)
                                timer <= timer - 8'd1;

                            // LOAD STROBE
                            // s and f change one cycle before load rises and hold until it falls, and load falls
                            // only once the fb count has moved on by LOAD_EDGES from its value at the rise.
                            case (load_step)
                                // A search starts only on the channel in CHANNEL, so a write arriving on
                                // this edge holds it back for the load that follows.
                                LOAD_IDLE:
                                    if (load_pending) begin
                                        s <= channel_n == 5'd30 ? 2'd2 : 2'd1;
                                        f <= channel_f;
                                        trim <= trim_code(channel_n, channel_f);
                                        load_pending <= 1'b0;
                                        load_timer <= '0;
                                        load_step <= LOAD_OPEN;
                                    end else if (timer == 8'd0 && !channel_written) begin
                                        state <= SEARCH;
                                        search_start <= 1'b1;
                                        search_pending <= 1'b0;
                                        done_flag <= 1'b0;
                                        failed_flag <= 1'b0;
                                    end
                                LOAD_OPEN: begin
                                    load <= 1'b1;
                                    load_timer <= load_timer + 6'd1;
                                    // fb_count lags the edge where load rose by two cycles
                                    if (load_timer == 6'd2) begin
                                        load_base <= fb_count;
                                        load_step <= LOAD_COUNT;
                                    end
                                end
                                LOAD_COUNT: begin
                                    load_timer <= load_timer + 6'd1;
                                    if (load_edges >= 10'(LOAD_EDGES) || load_timer == 6'(LOAD_LIMIT)) begin
                                        load <= 1'b0;
                                        load_step <= LOAD_IDLE;
                                    end
                                end
                                default: load_step <= LOAD_IDLE;
                            endcase
                        end

                    // A search cut short is owed again, and one that saw a gap or a loss of the reference starts again
                    // from its first bit once the reference is back.
                    SEARCH:
                        if (standby) begin
                            state <= STANDBY;
                            search_stop <= 1'b1;
                            search_pending <= 1'b1;
                        end else if (changed || ref_event || gap) begin
                            state <= PREPARE;
                            timer <= 8'(PRESET_CYCLES - 1);
                            search_stop <= 1'b1;
                            search_pending <= 1'b1;
                        end else if (search_done) begin
                            if (search_failed)
                                state <= FAILED;
                            else
                                state <= CLOSED;
                            done_flag <= 1'b1;
                            failed_flag <= search_failed;
                        end

                    // The pump stops one cycle before the dividers, through SLEEP.
                    CLOSED:
                        if (standby)
                            state <= SLEEP;
                        else if (changed) begin
                            state <= PREPARE;
                            timer <= 8'(PRESET_CYCLES - 1);
                        end

                    FAILED:
                        if (standby)
                            state <= STANDBY;
                        else if (changed) begin
                            state <= PREPARE;
                            timer <= 8'(PRESET_CYCLES - 1);
                        end

                    SLEEP:
                        state <= STANDBY;

                    STANDBY:
                        if (!standby) begin
                            state <= WAKE;
                            timer <= 8'(OSC_CYCLES - 1);
                        end

                    WAKE:
                        if (standby)
                            state <= STANDBY;
                        else if (timer != 8'd0)
                            timer <= timer - 8'd1;
                        else if (resume) begin
                            state <= PREPARE;
                            timer <= 8'(PRESET_CYCLES - 1);
                        end else
                            state <= CLOSED;

                    default:
                        state <= OFF;
                endcase

            // A write in any state is applied at the next load, whatever the state does this cycle.
            if (channel_written) begin
                search_pending <= 1'b1;
                load_pending <= 1'b1;
                done_flag <= 1'b0;
                failed_flag <= 1'b0;
            end
        end

    // CLOCK STOP
    // In standby and off the clock runs for REST_EDGES more edges, so that every pin and flag reaches its resting
    // level, and again after each bus write.
    always_ff @(posedge lclk or negedge rst_n)
        if (!rst_n)
            rest <= '0;
        else if ((state == STANDBY || state == OFF) && !touched) begin
            if (rest != 2'(REST_EDGES))
                rest <= rest + 2'd1;
        end else
            rest <= '0;

    assign asleep = (state == STANDBY || state == OFF) && rest == 2'(REST_EDGES);

    // OUTPUTS
    // Decoded from the state one cycle late, so that every control pin comes straight from a flip-flop. In the
    // cycle before the state follows a standby request, no pin may leave its standby level, so that a state
    // change already under way cannot release the dividers or start the oscillator.
    logic osc_next, run_next, preset_next, hold_next, pump_next;

    always_comb begin
        osc_next = state != OFF && state != BIAS && state != STANDBY;
        run_next = state == PREPARE || state == SEARCH || state == CLOSED || state == FAILED || state == SLEEP;
        preset_next = state == START || state == PREPARE || state == SEARCH || state == FAILED
            || (state == WAKE && resume);
        hold_next = state != CLOSED;
        pump_next = state == CLOSED;
    end

    always_ff @(posedge lclk or negedge rst_n)
        if (!rst_n) begin
            bias_en <= 1'b0;
            osc_en <= 1'b0;
            cml_en <= 1'b0;
            run <= 1'b0;
            preset <= 1'b0;
            hold <= 1'b1;
            pump_en <= 1'b0;
            closed <= 1'b0;
            phase <= 2'd0;
        end else begin
            bias_en <= state != OFF;
            osc_en <= osc_next && (osc_en || !standby);
            cml_en <= osc_next && (cml_en || !standby);
            run <= run_next && (run || !standby);
            preset <= preset_next && (preset || !standby);
            hold <= hold_next || (hold && standby);
            pump_en <= pump_next && (pump_en || !standby);
            closed <= state == CLOSED;
            case (state)
                OFF:                   phase <= 2'd0;
                CLOSED:                phase <= 2'd2;
                SLEEP, STANDBY, WAKE:  phase <= 2'd3;
                default:               phase <= 2'd1;
            endcase
        end
endmodule
