// Prints the pump trim code that the sequencer gives each channel.
`timescale 1ns/1ps

module trim_table;
    snipe_logic dut (
        .lclk(1'b0), .rst_n(1'b0), .addr(3'd0), .wdata(8'd0), .we(1'b0), .rdata(),
        .fb4s0(1'b1), .fb4s1(1'b1), .near(1'b0),
        .bias_en(), .osc_en(), .cml_en(), .pump_en(), .trim(), .hold(), .preset(), .run(), .load(), .band(),
        .s(), .f(), .fast()
    );

    initial begin
        for (int n = 29; n <= 30; n++)
            for (int f = 0; f < 8; f++)
                $display("trim %0d %0d %0d", n, f, dut.sequencer.trim_code(5'(n), 3'(f)));
        $finish;
    end
endmodule
