// Reset test of the synthesizer logic: no output and no register read may be unknown after reset.
`timescale 1ps/1ps

module reset_test;
    reg        lclk = 1'b0;
    reg        rst_n = 1'b1;
    reg  [2:0] addr = 3'd0;
    reg  [7:0] wdata = 8'd0;
    reg        we = 1'b0;
    reg        fb4s0 = 1'b1;
    reg        fb4s1 = 1'b1;
    reg        near = 1'b1;
    wire [7:0] rdata;
    wire       bias_en, osc_en, cml_en, pump_en, hold, preset, run, load, fast;
    wire [1:0] trim, s;
    wire [2:0] band, f;

    snipe_logic dut (
        .lclk(lclk), .rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .fb4s0(fb4s0), .fb4s1(fb4s1), .near(near),
        .bias_en(bias_en), .osc_en(osc_en), .cml_en(cml_en), .pump_en(pump_en), .trim(trim), .hold(hold),
        .preset(preset), .run(run), .load(load), .band(band), .s(s), .f(f), .fast(fast)
    );

    always #5000 lclk = ~lclk;

    integer outputs = 0;
    integer unknown = 0;

    task automatic look(input bit bad, input string name);
        outputs = outputs + 1;
        if (bad) begin
            unknown = unknown + 1;
            $display("reset_unknown %s at %0t ps", name, $time);
        end
    endtask

    task automatic look_all;
        look($isunknown(bias_en), "bias_en");
        look($isunknown(osc_en), "osc_en");
        look($isunknown(cml_en), "cml_en");
        look($isunknown(pump_en), "pump_en");
        look($isunknown(trim), "trim");
        look($isunknown(hold), "hold");
        look($isunknown(preset), "preset");
        look($isunknown(run), "run");
        look($isunknown(load), "load");
        look($isunknown(band), "band");
        look($isunknown(s), "s");
        look($isunknown(f), "f");
        look($isunknown(fast), "fast");
        for (int a = 0; a < 8; a++) begin
            addr = 3'(a);
            #1;
            look($isunknown(rdata), $sformatf("rdata at address %0d", a));
        end
    endtask

    // The reset is asserted after the clock has run unreset, and every pin is read while it is held
    // and again once it is released.
    initial begin
        #(23000);
        rst_n = 1'b0;
        #(2000);
        look_all;
        #(50000);
        rst_n = 1'b1;
        #(100000);
        look_all;
        $display("reset_test outputs %0d unknown %0d", outputs, unknown);
        $finish;
    end
endmodule
