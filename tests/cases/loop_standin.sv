// Behavioural stand-in of the analog loop around the logic harness, for fast runs in Icarus.
`timescale 1ps/1ps

`ifndef CASE
`define CASE "cold_29625"
`endif

module loop_standin (
    input  wire [21:0] control,
    output wire [3:0]  sense
);
    localparam real REF_HZ = 200e6;
    localparam real BAND4_HZ = 5.94e9;         // at vmid
    localparam real BAND_STEP_HZ = 110e6;
    localparam real KVCO = 400e6;              // Hz/V
    localparam real VMID = 0.6;
    localparam real VCTRL_LOW = 0.3;
    localparam real VCTRL_HIGH = 0.9;
    localparam real SHIFT_HZ = -800e6;         // out of reach of every band
    localparam real STEP_HZ = 40e6;
    localparam real PULL_HZ = 500e6;
    localparam real NEAR_HZ = 2e6;
    localparam real LOOP_TAU = 0.8e-6;
    localparam real PRESET_TAU = 40e-9;
    localparam real DROOP = 0.4e6;             // V/s with DN held, 75 uA into the 182 pF filter
    localparam real UPDATE = 1e-9;
    localparam int  LCLK_DELAY = 60;           // ps
    localparam int  STATE_DELAY = 50;          // ps, fb to the Johnson bits
    localparam int  LATENCY = 700;             // ps, release to the first fb cycle

    wire       osc_en = control[20];
    wire       pump_en = control[18];
    wire       hold = control[15];
    wire       preset = control[14];
    wire       run = control[13];
    wire       load = control[12];
    wire [2:0] band = control[11:9];
    wire [1:0] s = control[8:7];
    wire [2:0] f = control[6:4];
    wire       ref_stop = control[3];
    wire       osc_shift = control[2];
    wire       freq_step = control[1];
    wire       phase_pull = control[0];

    reg     ref_clock = 1'b0;
    reg     lclk = 1'b0;
    reg     fb = 1'b1;
    reg     q0 = 1'b1;
    reg     q1 = 1'b1;
    reg     near = 1'b1;
    real    vctrl = VMID;
    real    f_osc = 0.0;
    real    pull_hz = 0.0;
    integer applied_s = 1;
    integer applied_f = 0;
    integer accumulator = 0;
    integer carry = 0;

    assign sense = {lclk, q0, q1, near};

    function automatic real target_hz;
        return (28.0 + applied_s + applied_f / 8.0) * REF_HZ;
    endfunction

    function automatic real band_hz(input integer code);
        return BAND4_HZ + (code - 4) * BAND_STEP_HZ + (osc_shift ? SHIFT_HZ : 0.0);
    endfunction

    // REFERENCE
    always #2500 if (ref_stop !== 1'b1 || ref_clock) ref_clock = ~ref_clock;
    always @(posedge ref_clock) lclk <= #(LCLK_DELAY) ~lclk;

    // FILTER AND OSCILLATOR
    real settle_to;

    always #(UPDATE * 1e12) begin
        if (preset)
            vctrl = vctrl + (VMID - vctrl) * UPDATE / PRESET_TAU;
        else if (pump_en && !hold) begin
            if (ref_stop)
                vctrl = vctrl - DROOP * UPDATE;
            else begin
                settle_to = VMID + (target_hz() - band_hz(band) - (freq_step ? STEP_HZ : 0.0)) / KVCO;
                settle_to = settle_to < VCTRL_LOW ? VCTRL_LOW : settle_to > VCTRL_HIGH ? VCTRL_HIGH : settle_to;
                vctrl = vctrl + (settle_to - vctrl) * UPDATE / LOOP_TAU;
            end
        end
        f_osc = osc_en ? band_hz(band) + KVCO * (vctrl - VMID) + (freq_step ? STEP_HZ : 0.0) : 0.0;
    end

    // LOCK WINDOW
    real offset_hz;

    always @(negedge ref_clock) begin
        offset_hz = f_osc + pull_hz - target_hz();
        near <= !pump_en || hold || preset || offset_hz > NEAR_HZ || offset_hz < -NEAR_HZ;
    end

    // DIVIDER, ACCUMULATOR AND JOHNSON PAIR
    // Edge times are kept as reals, so that a frequency offset far below 1 ps a cycle still accumulates. A change of
    // phase_pull rescales the time left to the next edge, as it would the phase of a real oscillator.
    real half;
    real next_edge;
    real scale;
    bit  turning = 1'b0;

    task wait_edge;
        while (next_edge - $realtime > 0.5) begin : pause
            #(next_edge - $realtime);
        end
    endtask

    always @(phase_pull) begin
        scale = (f_osc + pull_hz) / (f_osc + (phase_pull ? PULL_HZ : 0.0));
        pull_hz = phase_pull ? PULL_HZ : 0.0;
        if (turning) begin
            half = half * scale;
            if (next_edge > $realtime)
                next_edge = $realtime + (next_edge - $realtime) * scale;
            disable wait_edge.pause;
        end
    end

    initial forever begin
        wait (run && f_osc > 1e9);
        next_edge = $realtime + LATENCY;
        turning = 1'b1;
        while (run && f_osc > 1e9) begin
            half = 0.5e12 * (28.0 + applied_s + carry) / (f_osc + pull_hz);
            next_edge = next_edge + half;
            wait_edge;
            fb = 1'b0;
            if (!run)
                break;
            next_edge = next_edge + half;
            wait_edge;
            fb = 1'b1;
            if (!run)
                break;
            accumulator = accumulator + applied_f;
            carry = accumulator >= 8;
            accumulator = accumulator % 8;
            if (load) begin
                applied_s = s;
                applied_f = f;
            end
            q0 <= #(STATE_DELAY) ~q1;
            q1 <= #(STATE_DELAY) q0;
        end
        turning = 1'b0;
        fb = 1'b1;
        accumulator = 0;
        carry = 0;
        q0 <= #(STATE_DELAY) 1'b1;
        q1 <= #(STATE_DELAY) 1'b1;
        wait (!run);
    end
endmodule

module standin_top;
    wire [23:0] harness_out;  // the top bit, the acquisition boost, does not move the stand-in
    wire [21:0] control = harness_out[22:1];  // the last bit says the case has finished
    wire [3:0]  sense;

    logic_harness harness (.in(sense), .out(harness_out));
    loop_standin standin (.control(control), .sense(sense));

    // the stand-in's own check that a load reached the accumulator
    always @(negedge control[12])
        harness.verify(standin.applied_s == control[8:7] && standin.applied_f == control[6:4],
                       "the accumulator holds the loaded s and f");

    initial begin
        wait (harness.finished);
        #1000 $finish;
    end
endmodule
