// Control logic of the synthesizer, clocked by lclk (REF/2).
module snipe_logic (
    input  logic       lclk,
    input  logic       rst_n,

    // BUS
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    // FROM THE ANALOG TOP
    input  logic       fb4s0,
    input  logic       fb4s1,
    input  logic       near,

    // TO THE ANALOG TOP
    output logic       bias_en,
    output logic       osc_en,
    output logic       cml_en,
    output logic       pump_en,
    output logic [1:0] trim,
    output logic       hold,
    output logic       preset,
    output logic       run,
    output logic       load,
    output logic [2:0] band,
    output logic [1:0] s,
    output logic [2:0] f,
    output logic       fast               // the pump's acquisition boost
);
    logic       reset_n;
    logic       core_clk;
    logic       bus_clk;
    logic       asleep, touched, awake;
    logic       fb_reset_n;
    logic       near_sync;
    logic       missing;
    logic       ref_lost;
    logic [9:0] fb_count;

    logic       enable, standby, override;
    logic [2:0] override_band;
    logic [4:0] channel_n;
    logic [2:0] channel_f;
    logic       channel_written;

    logic       search_start, search_stop, search_busy, search_done, search_failed;
    logic       closed, done_flag, failed_flag;
    logic [1:0] phase;
    logic       locked, lock_lost;
    logic       pump_on, hold_on;
    logic       fast_on;

    // RESETS
    // The fb4 domain is cleared while run is low, because the Johnson pair is forced to 11 then.
    snipe_sync reset_sync (.clk(core_clk), .rst_n(rst_n), .d(1'b1), .q(reset_n));
    assign fb_reset_n = reset_n & run;

    // CLOCK GATING
    // In standby and off every flip-flop stops once the pins have settled. A bus write opens the register bank's
    // gate on its own edge and the core's for the edges after it, and a reset opens both, since it clears the
    // sequencer's rest count.
    assign awake = !asleep || touched;

    sg13g2_lgcp_1 core_gate (.GCLK(core_clk), .CLK(lclk), .GATE(awake));
    sg13g2_lgcp_1 bus_gate (.GCLK(bus_clk), .CLK(lclk), .GATE(awake || we));

    // CROSSINGS
    snipe_sync near_sync_stage (.clk(core_clk), .rst_n(reset_n), .d(near), .q(near_sync));
    snipe_sync ref_sync_stage (.clk(core_clk), .rst_n(reset_n), .d(missing), .q(ref_lost));

    snipe_fb_count counter (
        .lclk(core_clk), .rst_n(reset_n), .fb_rst_n(fb_reset_n), .fb4s0(fb4s0), .fb4s1(fb4s1), .count(fb_count)
    );

    snipe_ref_monitor reference (
        .lclk(core_clk), .rst_n(reset_n), .fb_rst_n(fb_reset_n), .fb4s0(fb4s0), .missing(missing)
    );

    // REGISTERS
    snipe_registers registers (
        .lclk(bus_clk), .rst_n(reset_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .enable(enable), .standby(standby), .override(override), .override_band(override_band),
        .channel_n(channel_n), .channel_f(channel_f), .channel_written(channel_written), .touched(touched),
        .locked(locked), .lock_lost(lock_lost), .search_done(done_flag), .search_failed(failed_flag),
        .ref_lost(ref_lost), .phase(phase), .band(band)
    );

    // SEQUENCE, SEARCH AND LOCK
    snipe_sequencer sequencer (
        .lclk(core_clk), .rst_n(reset_n), .enable(enable), .standby(standby),
        .channel_n(channel_n), .channel_f(channel_f), .channel_written(channel_written),
        .fb_count(fb_count), .ref_lost(ref_lost), .search_done(search_done), .search_failed(search_failed),
        .touched(touched),
        .bias_en(bias_en), .osc_en(osc_en), .cml_en(cml_en), .pump_en(pump_on), .hold(hold_on),
        .preset(preset), .run(run), .load(load), .s(s), .f(f), .trim(trim),
        .search_start(search_start), .search_stop(search_stop), .closed(closed),
        .done_flag(done_flag), .failed_flag(failed_flag), .phase(phase), .asleep(asleep)
    );

    snipe_band_search search (
        .lclk(core_clk), .rst_n(reset_n), .start(search_start), .stop(search_stop), .fb_count(fb_count),
        .override(override), .override_band(override_band), .band(band), .busy(search_busy),
        .done(search_done), .failed(search_failed)
    );

    snipe_lock_detect lock (
        .lclk(core_clk), .rst_n(reset_n), .enable(closed), .near(near_sync), .drop(ref_lost),
        .locked(locked), .lost(lock_lost)
    );

    // ACQUISITION BOOST
    // The boost runs from the cycle after the loop closes until the lock detector has qualified lock, and again
    // after a loss of lock, so the slow tail of each acquisition shortens; a locked loop runs without it.
    always_ff @(posedge core_clk or negedge reset_n)
        if (!reset_n)
            fast_on <= 1'b0;
        else
            fast_on <= closed && pump_on && !locked;

    // REFERENCE LOSS
    // The fb4 flag acts on the pump and the filter switch without waiting for lclk, which has stopped.
    assign pump_en = pump_on & ~missing;
    assign hold = hold_on | missing;
    // gated with the pump and the hold as they are now, so that the boost stops on the edge that opens the loop
    assign fast = fast_on & pump_on & ~hold_on & ~missing;
endmodule
