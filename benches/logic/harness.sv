// Self-checking harness of the synthesizer logic, closed around the loop model.
`timescale 1ps/1ps

`ifndef CASE
`define CASE "cold_29625"
`endif

module logic_harness (
    input  wire [3:0]  in,     // lclk, fb4s0, fb4s1, near
    output reg  [23:0] out     // fast and the other control pins of the top, then ref_stop, osc_shift, freq_step,
                               // phase_pull, finished
);
    string case_name = `CASE;

    // The fb4 registers update this long after fb4s0 moves, as behind a clock tree, while fb4s1 is sampled
    // raw, so that a window edge can fall between the /4 wrap and the count update.
    localparam int CLOCK_DELAY = 100;          // ps
    localparam int WRAP_ZONE = 100;            // ps either side of a wrap that counts as across it

    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] CHANNEL = 3'd1;
    localparam logic [2:0] BAND = 3'd2;
    localparam logic [2:0] STATUS = 3'd3;

    localparam logic [7:0] LOCKED = 8'h01;
    localparam logic [7:0] LOST = 8'h02;
    localparam logic [7:0] DONE = 8'h04;
    localparam logic [7:0] FAILED = 8'h08;
    localparam logic [7:0] REF_LOST = 8'h10;
    localparam logic [7:0] REFUSED = 8'h20;
    localparam logic [7:0] PHASE = 8'hc0;

    localparam logic [7:0] ENABLE = 8'h01;
    localparam logic [7:0] STANDBY = 8'h03;
    localparam logic [7:0] OVERRIDE = 8'h04;

    localparam int TARGET = 384;
    localparam int REACH = 7;
    localparam int CLEAN = 64;
    localparam int FLAGGED = 4;

    localparam real US = 1e6;                  // ps
    localparam real NS = 1e3;
    localparam real COLD_START_LIMIT = 20.0;   // us, bias enable to lock
    localparam real RELOCK_STANDBY_US = 1.0;   // the held filter settles to its droop in this time
`ifndef RELOCK_EIGHTHS
`define RELOCK_EIGHTHS 5
`endif
    // The relock case's channel in eighths above 29, and with RELOCK_BAND the band that it overrides the search
    // with: the relock bench sets the landing with the largest static error.
    localparam int RELOCK_EIGHTHS = `RELOCK_EIGHTHS;

    wire lclk = in[3];
    wire fb4s0 = in[2];
    wire fb4s1 = in[1];
    wire near = in[0];
    wire fb4_clock;

    assign #(CLOCK_DELAY) fb4_clock = fb4s0;

    // LOGIC UNDER TEST
    reg        rst_n = 1'b1;
    reg  [2:0] addr = 3'd0;
    reg  [7:0] wdata = 8'd0;
    reg        we = 1'b0;
    reg        ref_stop = 1'b0;
    reg        osc_shift = 1'b0;
    reg        freq_step = 1'b0;
    reg        phase_pull = 1'b0;
    wire [7:0] rdata;
    wire       bias_en, osc_en, cml_en, pump_en, hold, preset, run, load, fast;
    wire [1:0] trim, s;
    wire [2:0] band, f;

    snipe_logic dut (
        .lclk(lclk), .rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .fb4s0(fb4_clock), .fb4s1(fb4s1), .near(near),
        .bias_en(bias_en), .osc_en(osc_en), .cml_en(cml_en), .pump_en(pump_en), .trim(trim), .hold(hold),
        .preset(preset), .run(run), .load(load), .band(band), .s(s), .f(f), .fast(fast)
    );

    // CHECKS
    integer checks = 0;
    integer failures = 0;
    bit     finished = 1'b0;

    always_comb out = {fast, bias_en, osc_en, cml_en, pump_en, trim, hold, preset, run, load, band, s, f,
                      ref_stop, osc_shift, freq_step, phase_pull, finished};

    task automatic verify(input bit ok, input string what);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            $display("logic_fail %s at %0.3f us: %s", case_name, $realtime / US, what);
        end
    endtask

    task automatic summary;
        if (!finished) begin
            finished = 1'b1;
            $display("logic_case %s checks %0d failures %0d", case_name, checks, failures);
        end
    endtask

    // CHANNEL CODES
    function automatic logic [7:0] channel(input int eighths);
        int n;
        n = 29 + eighths / 8;
        return {5'(n), 3'(eighths % 8)};
    endfunction

    function automatic bit valid(input logic [7:0] code);
        return code[7:3] == 5'd29 || (code[7:3] == 5'd30 && code[2:0] <= 3'd2);
    endfunction

    function automatic logic [1:0] swallow(input logic [7:0] code);
        return 2'(code[7:3] - 5'd28);
    endfunction

    function automatic logic [1:0] trim_of(input logic [7:0] code);
        int eighths;
        eighths = (code[7:3] - 29) * 8 + code[2:0];
        return eighths < 2 ? 2'd3 : eighths < 6 ? 2'd2 : eighths < 10 ? 2'd1 : 2'd0;
    endfunction

    // BUS
    logic [7:0] channel_now = 8'he8;           // last accepted CHANNEL value

    task automatic write_reg(input logic [2:0] where, input logic [7:0] value);
        @(negedge lclk);
        addr = where;
        wdata = value;
        we = 1'b1;
        @(negedge lclk);
        we = 1'b0;
        if (where == CHANNEL && valid(value))
            channel_now = value;
    endtask

    task automatic read_reg(input logic [2:0] where, output logic [7:0] value);
        @(negedge lclk);
        addr = where;
        #(1 * NS);
        value = rdata;
    endtask

    task automatic wait_status(input logic [7:0] mask, input logic [7:0] value, input real limit_us,
                               output bit met);
        real deadline;
        logic [7:0] word;
        deadline = $realtime + limit_us * US;
        met = 1'b0;
        while (!met && $realtime < deadline) begin
            read_reg(STATUS, word);
            met = (word & mask) == value;
        end
    endtask

    // values are read 1 ns after the edge, once the logic has updated
    task automatic cycles(input int count);
        repeat (count) @(posedge lclk);
        #(1 * NS);
    endtask

    // EDGE TIMES
    real t_bias = 0, t_osc = 0, t_run = 0, t_run_low = 0, t_pump = 0, t_pump_low = 0, t_hold_low = 0;

    // the acquisition boost runs only with the pump on and the filter free
    always @(posedge lclk)
        if (fast && (!pump_en || hold))
            verify(1'b0, "the acquisition boost is on with the pump off or the filter held");

    always @(posedge bias_en) t_bias = $realtime;
    always @(posedge osc_en) t_osc = $realtime;
    always @(posedge run) t_run = $realtime;
    always @(negedge run) t_run_low = $realtime;
    always @(posedge pump_en) t_pump = $realtime;
    always @(negedge pump_en) t_pump_low = $realtime;
    always @(negedge hold) t_hold_low = $realtime;

    // FEEDBACK OBSERVER
    // Every fb edge moves exactly one Johnson bit, so counting the moves of the raw bits counts fb cycles.
    integer fb_edges = 0;
    real    t_wrap = -1e12;                    // last rising edge of the raw fb4s0

    always @(fb4s0 or fb4s1) fb_edges = fb_edges + 1;

    // HISTORY OF LCLK EDGES
    // The logic samples its inputs two edges before it uses them, so each strobe is matched with the
    // observer's count and the wrap position of the edge two cycles back.
    integer edge_count [0:2];
    bit     edge_after [0:2];                  // within WRAP_ZONE after a wrap
    bit     edge_before [0:2];                 // within WRAP_ZONE before a wrap
    bit     near_at [0:2];
    real    t_edge = 0;

    initial for (int i = 0; i < 3; i++) begin
        edge_count[i] = 0;
        edge_after[i] = 1'b0;
        edge_before[i] = 1'b0;
        near_at[i] = 1'b0;
    end

    // wraps kept for the steering's fit, cleared when it starts on a window
    real    wrap_times [0:255];
    integer wraps_kept = 0;

    always @(posedge fb4s0) begin
        t_wrap = $realtime;
        if (t_wrap - t_edge < WRAP_ZONE)
            edge_before[0] = 1'b1;
        if (wraps_kept < 256) begin
            wrap_times[wraps_kept] = t_wrap;
            wraps_kept = wraps_kept + 1;
        end
    end

    // SEARCH REFERENCE
    localparam int SEARCH_STATE = 4;           // the sequencer's SEARCH
    integer     windows = 0;                   // windows checked against the observer
    integer     windows_off = 0;               // of which one cycle off
    integer     searches = 0;
    integer     wrap_after = 0;                // window edges just after a wrap
    integer     wrap_before = 0;               // window edges just before a wrap
    integer     trials = 0;
    logic [2:0] trial_band [0:7];
    integer     trial_count [0:7];
    integer     first_edges = 0;
    integer     open_edge = 0;                 // lclk edge that opened the current window
    integer     gap_edge = -1;                 // the last lclk edge before a reference gap
    bit         search_gapped = 1'b0;          // a window of this search held the gap

    function automatic int distance(input int count);
        return count > TARGET ? count - TARGET : TARGET - count;
    endfunction

    task automatic check_search;
        int r, pick, low, high, low_count, high_count;
        bit path_ok;
        r = 0;
        path_ok = trials == 3 || trials == 4;
        for (int i = 0; i < 3 && i < trials; i++) begin
            if (trial_band[i] != 3'(r | (4 >> i)))
                path_ok = 1'b0;
            if (trial_count[i] <= TARGET)
                r = r | (4 >> i);
        end
        if (trials == 4 && (r != 0 || trial_band[3] != 3'd0))
            path_ok = 1'b0;
        if (trials == 3 && r == 0)
            path_ok = 1'b0;
        verify(path_ok, $sformatf("search path of %0d windows follows the bits from code 4", trials));

        low = -1;
        high = 8;
        for (int i = 0; i < trials; i++)
            if (trial_count[i] <= TARGET && int'(trial_band[i]) > low) begin
                low = trial_band[i];
                low_count = trial_count[i];
            end else if (trial_count[i] > TARGET && int'(trial_band[i]) < high) begin
                high = trial_band[i];
                high_count = trial_count[i];
            end
        if (low >= 0 && high <= 7) begin
            verify(high == low + 1, $sformatf("both neighbours %0d and %0d measured", low, high));
            pick = distance(high_count) < distance(low_count) ? high : low;
        end else if (low >= 0)
            pick = low;
        else
            pick = high;
        verify(dut.search.band == 3'(pick),
               $sformatf("search keeps code %0d, the nearer neighbour (kept %0d)", pick, dut.search.band));
        verify(dut.search.failed == (distance(pick == low ? low_count : high_count) > REACH),
               "search failure flag follows the reach of the kept code");
        verify(!search_gapped || int'(dut.sequencer.state) != SEARCH_STATE,
               "a search whose window held a reference gap is not taken");
        searches = searches + 1;
    endtask

    // LOCK REFERENCE
    integer     model_clean = 0;
    logic [15:0] model_history = '0;
    bit         model_locked = 1'b0;
    integer     lock_mismatches = 0;

    task automatic lock_model(input bit sample, input bit closed, input bit drop);
        int flagged;
        flagged = sample;
        for (int i = 0; i < 15; i++)
            flagged = flagged + model_history[i];
        if (!closed) begin
            model_clean = 0;
            model_history = '0;
            model_locked = 1'b0;
        end else if (model_locked && (drop || flagged >= FLAGGED)) begin
            model_clean = 0;
            model_history = '0;
            model_locked = 1'b0;
        end else begin
            model_history = {model_history[14:0], sample};
            if (sample || drop)
                model_clean = 0;
            else if (!model_locked) begin
                model_clean = model_clean + 1;
                if (model_clean == CLEAN)
                    model_locked = 1'b1;
            end
        end
    endtask

    // LOAD PROTOCOL
    integer     loads = 0;
    integer     load_edges = 0;
    logic [4:0] load_codes;
    bit         load_seen = 1'b0;
    bit         load_steady = 1'b1;
    logic [7:0] load_channel;

    // CONTROL PIN RULES
    integer     rule_breaks = 0;
    integer     unknown_cycles = 0;

    // REGISTER MIRROR
    // CHANNEL and CTRL as the bus leaves them, with the lclk edge that took each write. The logic registers its
    // bus, so the pins answer a write from the second edge after the one that takes it.
    localparam int PUMP_LATENCY = 2;           // edges from a CHANNEL write to the pump off
    localparam int STOP_EDGES = 3;             // edges from a standby write to the standby pins, through SLEEP
    localparam logic [7:0] STOPPED = 8'b1000_1000;

    integer     lclk_edges = 0;
    integer     written_edge = -1;             // edge that took the last write
    integer     lock_edge = -1;                // edge where the lock flag last rose
    logic [7:0] channel_reg = 8'he8;
    logic [2:0] ctrl_reg = 3'd0;
    integer     channel_age = 0;               // edges since CHANNEL last changed
    logic [7:0] channel_at [0:2];              // CHANNEL before this edge and the two before it
    integer     standby_age = 0;               // edges since standby was asked with enable
    logic [7:0] pins_before = 8'h08;

    initial for (int i = 0; i < 3; i++)
        channel_at[i] = 8'he8;

    // PIN RULES
    integer     stale_cycles = 0;
    integer     standby_breaks = 0;

    function automatic logic [7:0] pins;
        return {bias_en, osc_en, cml_en, pump_en, hold, preset, run, load};
    endfunction

    function automatic string pin_names(input logic [7:0] bits);
        string names;
        names = "";
        if (bits[7]) names = {names, " bias_en"};
        if (bits[6]) names = {names, " osc_en"};
        if (bits[5]) names = {names, " cml_en"};
        if (bits[4]) names = {names, " pump_en"};
        if (bits[3]) names = {names, " hold"};
        if (bits[2]) names = {names, " preset"};
        if (bits[1]) names = {names, " run"};
        if (bits[0]) names = {names, " load"};
        return names;
    endfunction

    always @(posedge dut.locked) lock_edge = lclk_edges;

    // The pins are read before the edge, so they show what the previous edge made of them.
    task automatic pin_rules;
        logic [7:0] moved_away;
        if (pump_en && channel_age > PUMP_LATENCY
                && {s, f, trim} != {swallow(channel_reg), channel_reg[2:0], trim_of(channel_reg)}) begin
            if (stale_cycles < 4)
                $display("logic_note %s at %0.3f us: pump on with s %0d f %0d trim %0d and CHANNEL %h", case_name,
                         $realtime / US, s, f, trim, channel_reg);
            stale_cycles = stale_cycles + 1;
        end
        if (ctrl_reg[1:0] == 2'b11 && standby_age >= 2) begin
            moved_away = (pins() ^ pins_before) & (pins() ^ STOPPED);
            if (moved_away != 0) begin
                if (standby_breaks < 4)
                    $display("logic_note %s at %0.3f us: %0d edges into standby, away from its level:%s", case_name,
                             $realtime / US, standby_age - 1, pin_names(moved_away));
                standby_breaks = standby_breaks + 1;
            end else if (standby_age > STOP_EDGES && pins() != STOPPED) begin
                if (standby_breaks < 4)
                    $display("logic_note %s at %0.3f us: %0d edges into standby, not at its level:%s", case_name,
                             $realtime / US, standby_age - 1, pin_names(pins() ^ STOPPED));
                standby_breaks = standby_breaks + 1;
            end
        end
    endtask

    task automatic mirror_bus;
        if (we)
            written_edge = lclk_edges;
        if (we && addr == CHANNEL && valid(wdata)) begin
            channel_reg = wdata;
            channel_age = 0;
        end
        if (we && addr == CTRL) begin
            if (wdata[1:0] == 2'b11 && ctrl_reg[1:0] != 2'b11)
                standby_age = 0;
            ctrl_reg = wdata[2:0];
        end
    endtask

    // MONITOR
    always @(posedge lclk) begin
        t_edge = $realtime;
        lclk_edges = lclk_edges + 1;
        for (int i = 2; i > 0; i--) begin
            channel_at[i] = channel_at[i - 1];
            edge_count[i] = edge_count[i - 1];
            edge_after[i] = edge_after[i - 1];
            edge_before[i] = edge_before[i - 1];
            near_at[i] = near_at[i - 1];
        end
        edge_count[0] = fb_edges;
        channel_at[0] = channel_reg;
        edge_after[0] = $realtime - t_wrap < WRAP_ZONE;
        edge_before[0] = 1'b0;
        near_at[0] = near;

        if (rst_n && dut.reset_n) begin
            // windows
            if (dut.search.start && !dut.search.override && !dut.search.stop) begin
                trials = 0;
                search_gapped = 1'b0;
            end
            if (dut.search.opening && !dut.search.stop && !dut.search.start) begin
                first_edges = edge_count[2];
                open_edge = lclk_edges;
                wrap_after = wrap_after + edge_after[2];
                wrap_before = wrap_before + edge_before[2];
            end
            if (dut.search.closing && !dut.search.stop && !dut.search.start) begin
                int counted;
                counted = edge_count[2] - first_edges;
                wrap_after = wrap_after + edge_after[2];
                wrap_before = wrap_before + edge_before[2];
                verify(dut.search.measured >= counted - 1 && dut.search.measured <= counted + 1,
                       $sformatf("window on code %0d counts %0d, %0d fb cycles seen", dut.search.band,
                                 dut.search.measured, counted));
                windows = windows + 1;
                // the window counts the fb edges from two edges before its opening to two before its closing
                if (gap_edge >= 0 && open_edge - 2 <= gap_edge && gap_edge <= lclk_edges - 3)
                    search_gapped = 1'b1;
                if (dut.search.measured != counted)
                    windows_off = windows_off + 1;
                if (trials < 8) begin
                    trial_band[trials] = dut.search.band;
                    trial_count[trials] = dut.search.measured;
                end
                trials = trials + 1;
            end
            if (dut.search.done && !dut.search.override)
                check_search;

            // lock, the value before this edge against the reference's previous step
            if (dut.locked != model_locked) begin
                if (lock_mismatches < 4)
                    $display("logic_note %s at %0.3f us: lock detector %0d, reference %0d", case_name,
                             $realtime / US, dut.locked, model_locked);
                lock_mismatches = lock_mismatches + 1;
            end
            lock_model(near_at[2], dut.closed, dut.ref_lost);

            // load, against CHANNEL on the edge that set s and f, one before load rose
            if (load && !load_seen) begin
                load_seen = 1'b1;
                load_steady = 1'b1;
                load_codes = {s, f};
                load_edges = fb_edges;
                load_channel = channel_at[2];
            end else if (load) begin
                if ({s, f} != load_codes)
                    load_steady = 1'b0;
            end else if (load_seen) begin
                load_seen = 1'b0;
                loads = loads + 1;
                verify(load_steady, "s and f hold still while load is high");
                verify(fb_edges - load_edges >= 1, $sformatf("load covers %0d fb edges",
                                                              fb_edges - load_edges));
                verify(load_codes == {swallow(load_channel), load_channel[2:0]} && trim == trim_of(load_channel),
                       $sformatf("load applies s %0d f %0d trim %0d of channel %h", load_codes[4:3],
                                 load_codes[2:0], trim, load_channel));
            end

            // rules
            if ($isunknown(out))
                unknown_cycles = unknown_cycles + 1;
            if ((pump_en && (hold || preset || !run)) || (run && !(osc_en && cml_en)) || (osc_en && !bias_en)) begin
                if (rule_breaks < 4)
                    $display("logic_note %s at %0.3f us: control pins out of order %b", case_name,
                             $realtime / US, out);
                rule_breaks = rule_breaks + 1;
            end
            channel_age = channel_age + 1;
            standby_age = standby_age + 1;
            pin_rules;
            mirror_bus;
        end else begin
            channel_reg = 8'he8;
            ctrl_reg = 3'd0;
        end
        pins_before = pins();
    end

    // CLOCK GATING
    // Once the sequencer rests in standby, with no bus write in the last few edges, the gated clock must stand still.
    localparam int STANDBY_STATE = 8;          // the sequencer's STANDBY
    localparam int QUIET_EDGES = 5;

    integer core_edges = 0;
    integer core_seen = 0;
    integer resting = 0;                       // falling edges since the sequencer entered standby
    integer stopped_edges = 0;
    integer clock_leaks = 0;

    always @(posedge dut.core_clk) core_edges = core_edges + 1;

    always @(negedge lclk) begin
        resting = int'(dut.sequencer.state) == STANDBY_STATE ? resting + 1 : 0;
        if (rst_n && dut.reset_n && ctrl_reg[1:0] == 2'b11 && resting > QUIET_EDGES
                && lclk_edges - written_edge > QUIET_EDGES) begin
            stopped_edges = stopped_edges + 1;
            if (core_edges != core_seen) begin
                if (clock_leaks < 4)
                    $display("logic_note %s at %0.3f us: the gated clock runs in standby", case_name,
                             $realtime / US);
                clock_leaks = clock_leaks + 1;
            end
        end
        core_seen = core_edges;
    end

    task automatic final_checks;
        $display("logic_note %s windows %0d, one cycle off %0d, edges just after a wrap %0d, just before %0d",
                 case_name, windows, windows_off, wrap_after, wrap_before);
        verify(lock_mismatches == 0, $sformatf("lock detector agrees with the reference (%0d cycles apart)",
                                               lock_mismatches));
        verify(rule_breaks == 0, $sformatf("control pins keep their order (%0d cycles broken)", rule_breaks));
        verify(unknown_cycles == 0, $sformatf("no unknown control pin (%0d cycles)", unknown_cycles));
        verify(stale_cycles == 0, $sformatf("pump on only with the codes of CHANNEL (%0d cycles apart)",
                                            stale_cycles));
        verify(standby_breaks == 0, $sformatf("pins go straight to standby (%0d cycles broken)", standby_breaks));
        verify(clock_leaks == 0, $sformatf("the gated clock stops in standby (%0d of %0d edges ran)", clock_leaks,
                                           stopped_edges));
    endtask

    // SEQUENCES
    task automatic reset_logic;
        rst_n = 1'b0;
        #(200 * NS);
        verify(!bias_en && !osc_en && !cml_en && !pump_en && hold && !preset && !run && !load,
               "control pins at rest in reset");
        rst_n = 1'b1;
        cycles(4);
    endtask

    task automatic verify_closed(input logic [7:0] code);
        verify(pump_en && !hold && !preset && run, "loop closed");
        verify(s == swallow(code) && f == code[2:0] && trim == trim_of(code),
               $sformatf("s %0d f %0d trim %0d for channel %h", s, f, trim, code));
    endtask

    task automatic wait_lock(input real limit_us, input string what);
        bit met;
        wait_status(LOCKED, LOCKED, limit_us, met);
        verify(met, $sformatf("%s locks within %0.1f us", what, limit_us));
        if (met) begin
            repeat (2) @(posedge lclk);
            verify(!fast || !dut.locked, $sformatf("%s: the acquisition boost is off once locked", what));
        end
    endtask

    logic [7:0] ctrl_extra = 8'h00;  // CTRL bits that the start-up and standby writes keep: the relock case's override

    task automatic cold_start(input logic [7:0] code, output bit ok);
        logic [7:0] word;
        bit met;
        int loads_before;
        loads_before = loads;
        write_reg(CHANNEL, code);
        read_reg(CHANNEL, word);
        verify(word == code, $sformatf("CHANNEL reads back %h", word));
        write_reg(CTRL, ENABLE | ctrl_extra);
        cycles(3);
        verify(bias_en && !osc_en && !run, "bias first");
        wait_status(DONE, DONE, 12.0, met);
        verify(met, "search done");
        verify(t_osc - t_bias > 1.49 * US && t_osc - t_bias < 1.53 * US,
               $sformatf("oscillator %0.3f us after bias", (t_osc - t_bias) / US));
        verify(t_run - t_osc > 149 * NS && t_run - t_osc < 161 * NS,
               $sformatf("dividers %0.1f ns after the oscillator", (t_run - t_osc) / NS));
        verify(loads == loads_before + 1, $sformatf("one load strobe before the search (%0d)", loads - loads_before));
        read_reg(STATUS, word);
        ok = met && !(word & FAILED);
        if (ok) begin
            verify_closed(code);
            verify(t_pump > t_run, "pump enabled after the search");
            wait_lock(COLD_START_LIMIT - ($realtime - t_bias) / US, "cold start");
            verify(($realtime - t_bias) / US <= COLD_START_LIMIT,
                   $sformatf("cold start %0.2f us", ($realtime - t_bias) / US));
            $display("logic_note %s cold start %0.2f us", case_name, ($realtime - t_bias) / US);
        end
    endtask

    task automatic change_channel(input logic [7:0] code, input real limit_us);
        logic [7:0] word;
        int loads_before;
        loads_before = loads;
        write_reg(CHANNEL, code);
        cycles(3);
        read_reg(STATUS, word);
        verify(!(word & (LOCKED | DONE | REFUSED)), $sformatf("STATUS %h after a channel write", word));
        verify(!pump_en && hold && preset, "loop opened for the search");
        wait_lock(limit_us, $sformatf("channel %h", code));
        verify(loads == loads_before + 1, "one load strobe for the write");
        verify_closed(code);
    endtask

    task automatic enter_standby;
        logic [7:0] word;
        write_reg(CTRL, STANDBY | ctrl_extra);
        cycles(4);
        verify(!pump_en && hold && !run && !osc_en && !cml_en && bias_en && !load, "standby pins");
        verify(t_pump_low <= t_run_low, "pump off no later than the dividers stop");
        read_reg(STATUS, word);
        verify((word & (PHASE | LOCKED)) == 8'hc0, $sformatf("STATUS %h in standby", word));
    endtask

    // WRAP STEERING
    // The loop model repeats the same phases on every run, so a window edge falls within WRAP_ZONE of a wrap only by
    // chance. The steering fits the wraps of an open window, then pulls the oscillator view by PULL_HZ for the time
    // that moves one wrap to half a WRAP_ZONE before or after the sampling edge of the closing strobe.
    localparam real PULL_HZ = 500e6;           // the deck's pull_hz, a whole fb4 period in about 0.24 us
    localparam int  STEER_LEAD = 32;           // lclk cycles from the fit to the sampling edge

    task automatic steer_window(input bit wrap_follows);
        real t_open, lclk_period, sum_k, sum_t, sum_kk, sum_kt, slope, intercept, goal, advance, ratio, pull_time;
        real t_sample, t_last;
        int edges, n, next;

        // fit of the window's wraps
        do @(posedge lclk);
        while (!(dut.search.opening && !dut.search.stop && !dut.search.start));
        t_open = $realtime;
        wraps_kept = 0;
        edges = 0;
        do begin
            @(posedge lclk);
            edges = edges + 1;
        end while (dut.search.busy && dut.search.timer != 8'(STEER_LEAD + 2));
        n = wraps_kept;
        sum_k = 0;
        sum_t = 0;
        sum_kk = 0;
        sum_kt = 0;
        for (int k = 0; k < n; k++) begin
            sum_k = sum_k + k;
            sum_t = sum_t + (wrap_times[k] - t_open);
            sum_kk = sum_kk + k * k;
            sum_kt = sum_kt + k * (wrap_times[k] - t_open);
        end
        slope = (n * sum_kt - sum_k * sum_t) / (n * sum_kk - sum_k * sum_k);
        intercept = (sum_t - slope * sum_k) / n;
        lclk_period = ($realtime - t_open) / edges;

        // pull that advances the first wrap after the goal onto it
        goal = $realtime - t_open + STEER_LEAD * lclk_period + (wrap_follows ? 0.5 : -0.5) * WRAP_ZONE;
        next = int'($ceil((goal - intercept) / slope));
        advance = intercept + next * slope - goal;
        ratio = channel_now[7:3] + channel_now[2:0] / 8.0;
        pull_time = advance * 4.0 * ratio / (slope * 1e-12) / PULL_HZ;
        verify(dut.search.busy && n >= 16 && pull_time < (STEER_LEAD - 2) * lclk_period,
               $sformatf("steering fits %0d wraps and pulls for %0.1f ns", n, pull_time / NS));
        phase_pull = 1'b1;
        #(pull_time);
        phase_pull = 1'b0;

        // placement reached
        do @(posedge lclk);
        while (dut.search.busy && dut.search.timer != 8'd2);
        t_sample = $realtime;
        t_last = t_wrap;
        @(posedge fb4s0);
        $display("logic_note %s steered edge %0.1f ps after a wrap and %0.1f ps before one, pull %0.2f ns",
                 case_name, t_sample - t_last, $realtime - t_sample, pull_time / NS);
    endtask

    // CASES
    task automatic case_cold(input int eighths);
        bit ok;
        cold_start(channel(eighths), ok);
        cycles(400);
        verify(dut.locked && pump_en, "lock held");
    endtask

    task automatic case_search_fails;
        logic [7:0] word;
        bit met;
        osc_shift = 1'b1;
        write_reg(CHANNEL, channel(5));
        write_reg(CTRL, ENABLE);
        wait_status(DONE, DONE, 12.0, met);
        verify(met, "search ends");
        read_reg(STATUS, word);
        verify((word & (FAILED | LOCKED)) == FAILED, $sformatf("search failed reported, STATUS %h", word));
        verify(!pump_en && hold && preset && run, "loop left open");
        #(2 * US);
        read_reg(STATUS, word);
        verify((word & (FAILED | LOCKED | PHASE)) == (FAILED | 8'h40), $sformatf("still open, STATUS %h", word));
        verify(!pump_en && hold, "pump still off");
    endtask

    task automatic case_channel_moves;
        bit ok;
        cold_start(channel(7), ok);
        change_channel(channel(8), 18.0);
        change_channel(channel(7), 18.0);
    endtask

    task automatic case_refused;
        logic [7:0] word;
        int loads_before;
        bit ok;
        cold_start(channel(5), ok);
        cycles(20);
        loads_before = loads;
        write_reg(CHANNEL, 8'hf3);
        cycles(2);
        read_reg(STATUS, word);
        verify((word & (REFUSED | LOCKED | DONE)) == (REFUSED | LOCKED | DONE),
               $sformatf("30.375 refused, lock kept, STATUS %h", word));
        read_reg(CHANNEL, word);
        verify(word == channel(5), $sformatf("CHANNEL unchanged %h", word));
        write_reg(STATUS, REFUSED);
        read_reg(STATUS, word);
        verify(!(word & REFUSED), "refusal cleared by writing one");
        write_reg(CHANNEL, 8'hf8);
        read_reg(STATUS, word);
        verify((word & REFUSED) != 0, "N = 31 refused");
        write_reg(STATUS, REFUSED);
        write_reg(CHANNEL, 8'he7);
        read_reg(STATUS, word);
        verify((word & REFUSED) != 0, "N = 28 refused");
        #(1 * US);
        verify(loads == loads_before && dut.locked && !preset, "no load and no search after refusals");
        verify(s == swallow(channel(5)) && f == 3'd5, "applied channel unchanged");
        write_reg(STATUS, REFUSED);
        change_channel(channel(10), 18.0);
    endtask

    task automatic case_after_f0;
        bit ok;
        cold_start(channel(8), ok);
        change_channel(channel(1), 18.0);
    endtask

    task automatic case_standby_wake;
        logic [7:0] word;
        int windows_before, loads_before;
        bit ok;
        cold_start(channel(5), ok);
        cycles(50);
        enter_standby;
        windows_before = windows;
        loads_before = loads;
        #(2 * US);
        write_reg(CTRL, ENABLE);
        cycles(2);
        verify(osc_en && cml_en && !run && !pump_en && hold && !preset, "oscillator first at wake");
        cycles(20);
        verify(t_run - t_osc > 149 * NS && t_run - t_osc < 161 * NS,
               $sformatf("release %0.1f ns after the oscillator", (t_run - t_osc) / NS));
        verify(t_pump == t_run && t_hold_low == t_run, "release, pump and filter on one edge");
        wait_lock(3.0, "wake");
        read_reg(STATUS, word);
        verify((word & DONE) != 0, "no search at wake");
        verify(windows == windows_before && loads == loads_before, "no window and no load at wake");
        verify(stopped_edges > 100, $sformatf("the gated clock stood still for %0d edges of standby", stopped_edges));
        verify_closed(channel(5));
    endtask

    task automatic case_standby_search;
        logic [7:0] word;
        int searches_before;
        bit met;
        write_reg(CHANNEL, channel(5));
        write_reg(CTRL, ENABLE);
        wait (windows == 1);
        cycles(60);
        searches_before = searches;
        enter_standby;
        #(1 * US);
        write_reg(CTRL, ENABLE);
        cycles(2);
        verify(osc_en && preset && !run && !pump_en, "preset at wake with a search pending");
        read_reg(STATUS, word);
        verify(!(word & DONE), "search not done at wake");
        wait_status(DONE, DONE, 12.0, met);
        verify(met && searches == searches_before + 1 && trials >= 3, "whole search after wake");
        wait_lock(10.0, "wake after search");
        verify_closed(channel(5));
    endtask

    task automatic case_standby_write;
        logic [7:0] word;
        int loads_before;
        bit ok;
        cold_start(channel(5), ok);
        cycles(50);
        enter_standby;
        loads_before = loads;
        #(0.3 * US);
        verify(stopped_edges > 10, $sformatf("the gated clock stood still for %0d edges before the write",
                                             stopped_edges));
        write_reg(CHANNEL, channel(9));
        read_reg(CHANNEL, word);
        verify(word == channel(9), "CHANNEL taken in standby");
        #(1 * US);
        verify(loads == loads_before && !load && !run, "no load in standby");
        write_reg(CTRL, ENABLE);
        cycles(2);
        verify(preset, "preset at wake after a write");
        wait_lock(18.0, "wake after a write");
        verify(loads == loads_before + 1, "load at wake");
        verify_closed(channel(9));
    endtask

    task automatic case_frequency_step;
        logic [7:0] word;
        int loads_before, searches_before;
        bit met, ok;
        cold_start(channel(5), ok);
        cycles(50);
        loads_before = loads;
        searches_before = searches;
        freq_step = 1'b1;
        wait_status(LOST | LOCKED, LOST, 3.0, met);
        verify(met, "lock lost after the step");
        wait_lock(10.0, "after the step");
        read_reg(STATUS, word);
        verify((word & LOST) != 0, "lock lost kept");
        write_reg(STATUS, LOST);
        read_reg(STATUS, word);
        verify((word & (LOST | LOCKED)) == LOCKED, $sformatf("lock lost cleared, STATUS %h", word));
        verify(loads == loads_before && searches == searches_before, "no search after the step");
    endtask

    task automatic case_reference_stop;
        logic [7:0] word;
        real stopped;
        bit ok;
        cold_start(channel(5), ok);
        cycles(50);
        stopped = $realtime;
        ref_stop = 1'b1;
        #(400 * NS);
        verify(!pump_en && hold, "pump off and filter held without the reference");
        verify(t_pump_low - stopped < 300 * NS, $sformatf("pump off %0.1f ns after the reference stopped",
                                                            (t_pump_low - stopped) / NS));
        $display("logic_note %s pump off %0.1f ns after the reference stopped", case_name,
                 (t_pump_low - stopped) / NS);
        #(2 * US);
        verify(!pump_en && hold, "pump still off");
        ref_stop = 1'b0;
        cycles(20);
        read_reg(STATUS, word);
        verify((word & (REF_LOST | LOST | LOCKED)) == (REF_LOST | LOST), $sformatf("STATUS %h after", word));
        wait_lock(10.0, "after the reference returned");
        write_reg(STATUS, REF_LOST | LOST);
        read_reg(STATUS, word);
        verify((word & (REF_LOST | LOST | LOCKED)) == LOCKED, $sformatf("flags cleared, STATUS %h", word));
    endtask

    task automatic case_reset_mid;
        logic [7:0] word;
        bit ok;
        write_reg(CHANNEL, channel(5));
        write_reg(CTRL, ENABLE);
        wait (windows == 1);
        cycles(50);
        rst_n = 1'b0;
        #(50 * NS);
        verify(!bias_en && !osc_en && !cml_en && !pump_en && hold && !preset && !run && !load,
               "control pins at rest in reset");
        verify(band == 3'd4 && s == 2'd1 && f == 3'd0 && trim == 2'd0, "codes at rest in reset");
        #(150 * NS);
        rst_n = 1'b1;
        channel_now = 8'he8;
        cycles(4);
        read_reg(CTRL, word);
        verify(word == 8'h00, $sformatf("CTRL %h after reset", word));
        read_reg(CHANNEL, word);
        verify(word == 8'he8, $sformatf("CHANNEL %h after reset", word));
        read_reg(BAND, word);
        verify(word == 8'h44, $sformatf("BAND %h after reset", word));
        read_reg(STATUS, word);
        verify(word == 8'h00, $sformatf("STATUS %h after reset", word));
        cold_start(channel(8), ok);
    endtask

    // The pull adds up to four fb cycles to a steered window's count, which can move the search to another code.
    // The next channel write therefore cuts each steered search short, and only the unsteered searches must lock.
    task automatic case_window_wrap;
        bit ok;
        cold_start(channel(0), ok);
        write_reg(CHANNEL, channel(0));
        steer_window(1'b0);
        steer_window(1'b1);
        change_channel(channel(0), 18.0);
        write_reg(CHANNEL, channel(0));
        steer_window(1'b1);
        steer_window(1'b0);
        change_channel(channel(0), 18.0);
        verify(windows >= 9, $sformatf("%0d windows compared", windows));
        verify(wrap_after > 0 && wrap_before > 0,
               $sformatf("window edges across the wrap, %0d just after and %0d just before", wrap_after,
                         wrap_before));
    endtask

    // Relock of the loop model: the deck moves the held filter by the measured droop during the short standby.
    task automatic case_relock;
        bit ok;
`ifdef RELOCK_BAND
        write_reg(BAND, 8'(`RELOCK_BAND));
        ctrl_extra = OVERRIDE;
`endif
        cold_start(channel(RELOCK_EIGHTHS), ok);
`ifdef RELOCK_BAND
        verify(dut.band == 3'(`RELOCK_BAND), $sformatf("band %0d, overridden", dut.band));
`endif
        cycles(50);
        enter_standby;
        #(RELOCK_STANDBY_US * US);
        write_reg(CTRL, ENABLE | ctrl_extra);
        $display("logic_note %s wake %0.4f us", case_name, $realtime / US);
        wait_lock(3.0, "relock");
        #(1.5 * US);
        verify(dut.locked && pump_en, "lock held after wake");
    endtask

    // REFERENCE GAPS
    // A gap case holds the reference low for gap_ns longer than its low phase, in the lclk cycle that ends on the
    // edge +cycle=K after the one that took the enable, and must end locked on a search whose windows held no gap.
    localparam int GAP_EIGHTHS = 5;            // 2.6 counts from the middle between its two bands in the stand-in
    localparam int SAMPLE_GAP_CYCLE = 300;     // inside the first search window
    localparam real SAMPLE_GAP_NS = 40.0;

    function automatic real gap_of(input string name);
        if (name == "gap_sweep_15")
            return 15.0;
        if (name == "gap_sweep_40")
            return 40.0;
        if (name == "gap_sweep_80")
            return 80.0;
        if (name == "gap_sweep_120")
            return 120.0;
        return SAMPLE_GAP_NS;
    endfunction

    // Called on the falling edge after the one that took the enable. The reference rose just before each falling
    // edge of lclk, so it is stopped at once and let go half a reference period after the gap.
    task automatic hold_reference(input int start, input int cycle, input real gap_ns);
        real t_before, stretch;
        repeat (cycle - 1) @(negedge lclk);
        gap_edge = lclk_edges;
        t_before = t_edge;
        ref_stop = 1'b1;
        #((gap_ns + 2.5) * NS);
        ref_stop = 1'b0;
        @(posedge lclk);
        #(1 * NS);
        stretch = t_edge - t_before - 10.0 * NS;
        verify(gap_edge == start + cycle - 1, $sformatf("gap after edge %0d of the start, %0d asked",
                                                        gap_edge - start, cycle - 1));
        verify(stretch > (gap_ns - 0.5) * NS && stretch < (gap_ns + 0.5) * NS,
               $sformatf("an lclk cycle %0.2f ns longer, %0.1f asked", stretch / NS, gap_ns));
    endtask

    task automatic case_gap(input int cycle, input real gap_ns);
        logic [7:0] word;
        int start;
        write_reg(CHANNEL, channel(GAP_EIGHTHS));
        write_reg(CTRL, ENABLE);
        start = lclk_edges;
        if (cycle > 0) begin
            hold_reference(start, cycle, gap_ns);
            wait_lock(COLD_START_LIMIT + 18.0, "lock after a reference gap");
        end else begin
            wait_lock(COLD_START_LIMIT, "cold start");
            report_span(start);
        end
        read_reg(STATUS, word);
        verify((word & (LOCKED | DONE | FAILED)) == (LOCKED | DONE), $sformatf("STATUS %h at lock", word));
        verify_closed(channel(GAP_EIGHTHS));
    endtask

    // SWEEPS
    // A sweep case takes one write on the lclk edge given by +cycle=K, counted from the edge that took the enable or
    // the wake. With K = 0 it runs without that write and reports its span, the edges from there to the lock flag.
    // The samples take fixed timings on which the logic once lost a CHANNEL write or released the dividers.
    localparam int SAMPLE_WRITE_CYCLE = 195;   // its pulse on the edge where the preparation hands over to the search
    localparam int SAMPLE_WAKE_CYCLE = 15;     // its pulse on the last edge of wake
    localparam int SAMPLE_STANDBY_CYCLE = 158; // 55 ns after osc_en rises

    integer sweep_cycle = -1;

    initial if (!$value$plusargs("cycle=%d", sweep_cycle))
        sweep_cycle = -1;

    // Called on the falling edge after the one that took the last write.
    task automatic write_after(input int start, input int cycle, input logic [2:0] where, input logic [7:0] value);
        repeat (cycle - 1) @(negedge lclk);
        addr = where;
        wdata = value;
        we = 1'b1;
        @(negedge lclk);
        we = 1'b0;
        if (where == CHANNEL && valid(value))
            channel_now = value;
        verify(written_edge == start + cycle, $sformatf("write taken %0d edges after the start, %0d asked",
                                                        written_edge - start, cycle));
    endtask

    task automatic report_span(input int start);
        verify(lock_edge > start, "lock flag after the start");
        $display("logic_span %s %0d", case_name, lock_edge - start);
    endtask

    // A write on the edge of lock leaves the old flag up for three edges.
    task automatic lock_after_write(input real limit_us, input string what);
        logic [7:0] word;
        cycles(PUMP_LATENCY + 2);
        wait_lock(limit_us, what);
        read_reg(STATUS, word);
        verify((word & (LOCKED | DONE | FAILED)) == (LOCKED | DONE), $sformatf("STATUS %h at lock", word));
        read_reg(CHANNEL, word);
        verify(word == channel_now, $sformatf("CHANNEL %h at lock", word));
        verify_closed(channel_now);
        cycles(100);
        verify(dut.locked && pump_en, "lock held");
        verify_closed(channel_now);
    endtask

    task automatic case_write_sweep(input int cycle);
        int start;
        write_reg(CHANNEL, channel(0));
        write_reg(CTRL, ENABLE);
        start = lclk_edges;
        if (cycle > 0)
            write_after(start, cycle, CHANNEL, channel(10));
        lock_after_write(COLD_START_LIMIT + 18.0, "write after enable");
        if (cycle == 0)
            report_span(start);
    endtask

    task automatic case_wake_write_sweep(input int cycle, input logic [7:0] code);
        int start;
        enter_standby;
        #(0.5 * US);
        write_reg(CTRL, ENABLE);
        start = lclk_edges;
        if (cycle > 0)
            write_after(start, cycle, CHANNEL, code);
        lock_after_write(18.0, "write after wake");
        if (cycle == 0)
            report_span(start);
    endtask

    task automatic case_standby_sweep(input int cycle);
        logic [7:0] word;
        int start;
        write_reg(CHANNEL, channel(5));
        write_reg(CTRL, ENABLE);
        start = lclk_edges;
        if (cycle == 0) begin
            wait_lock(COLD_START_LIMIT, "cold start");
            report_span(start);
        end else begin
            write_after(start, cycle, CTRL, STANDBY);
            cycles(STOP_EDGES);
            verify(pins() == STOPPED, $sformatf("standby pins three edges after the write, apart:%s",
                                                pin_names(pins() ^ STOPPED)));
            while (lclk_edges < start + 200)
                @(posedge lclk);
            cycles(1);
            read_reg(STATUS, word);
            verify((word & (PHASE | LOCKED)) == 8'hc0, $sformatf("STATUS %h in standby", word));
            #(0.5 * US);
            verify(pins() == STOPPED, "standby pins held");
            write_reg(CTRL, ENABLE);
            wait_lock(18.0, "wake after standby");
        end
        read_reg(STATUS, word);
        verify((word & (LOCKED | DONE | FAILED)) == (LOCKED | DONE), $sformatf("STATUS %h at lock", word));
        verify_closed(channel(5));
    endtask

    task automatic case_write_sweep_sample;
        case_write_sweep(SAMPLE_WRITE_CYCLE);
        case_wake_write_sweep(SAMPLE_WAKE_CYCLE, channel(5));
    endtask

    task automatic check_sweep_cycle;
        verify(sweep_cycle >= 0, $sformatf("sweep edge given as +cycle=K (%0d)", sweep_cycle));
        $display("logic_sweep %s cycle %0d", case_name, sweep_cycle);
    endtask

    // RUN LENGTHS
    // The loop model must run each case this long, in microseconds, for its summary line to appear. Each is the
    // cold-start budget of 16 us, 18 us for every later search and lock, and the case's own waits.
    function automatic real run_length(input string name);
        if (name == "write_sweep_sample" || name == "write_sweep" || name == "wake_write_sweep"
                || name == "standby_sweep")
            return 40.0;
        if (name == "gap_sample" || name.substr(0, 8) == "gap_sweep")
            return 40.0;
        if (name == "window_wrap")
            return 65.0;
        if (name == "channel_moves")
            return 55.0;
        if (name == "write_refused" || name == "after_f0" || name == "standby_write")
            return 40.0;
        if (name == "frequency_step" || name == "reference_stop")
            return 35.0;
        if (name == "standby_wake" || name == "standby_search" || name == "reset_mid")
            return 28.0;
        if (name == "search_fails")
            return 20.0;
        return 25.0;
    endfunction

    initial begin
        #(run_length(case_name) * US - 1 * NS);
        if (!finished) begin
            verify(1'b0, "case ends within its run length");
            final_checks;
            summary;
        end
    end

    // RUN
    initial begin
        reset_logic;
        if (case_name == "cold_29000")
            case_cold(0);
        else if (case_name == "cold_29625")
            case_cold(5);
        else if (case_name == "cold_30250")
            case_cold(10);
        else if (case_name == "search_fails")
            case_search_fails;
        else if (case_name == "channel_moves")
            case_channel_moves;
        else if (case_name == "write_refused")
            case_refused;
        else if (case_name == "after_f0")
            case_after_f0;
        else if (case_name == "standby_wake")
            case_standby_wake;
        else if (case_name == "standby_search")
            case_standby_search;
        else if (case_name == "standby_write")
            case_standby_write;
        else if (case_name == "frequency_step")
            case_frequency_step;
        else if (case_name == "reference_stop")
            case_reference_stop;
        else if (case_name == "reset_mid")
            case_reset_mid;
        else if (case_name == "window_wrap")
            case_window_wrap;
        else if (case_name == "relock")
            case_relock;
        else if (case_name == "write_sweep_sample")
            case_write_sweep_sample;
        else if (case_name == "standby_sweep_sample")
            case_standby_sweep(SAMPLE_STANDBY_CYCLE);
        else if (case_name == "gap_sample")
            case_gap(SAMPLE_GAP_CYCLE, SAMPLE_GAP_NS);
        else if (case_name.substr(0, 8) == "gap_sweep") begin
            check_sweep_cycle;
            case_gap(sweep_cycle, gap_of(case_name));
        end
        else if (case_name == "write_sweep") begin
            check_sweep_cycle;
            case_write_sweep(sweep_cycle);
        end else if (case_name == "wake_write_sweep") begin
            bit ok;
            check_sweep_cycle;
            cold_start(channel(0), ok);
            cycles(50);
            case_wake_write_sweep(sweep_cycle, channel(10));
        end else if (case_name == "standby_sweep") begin
            check_sweep_cycle;
            case_standby_sweep(sweep_cycle);
        end
        else
            verify(1'b0, "known case");
        final_checks;
        summary;
    end
endmodule
