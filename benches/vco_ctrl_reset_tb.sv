`timescale 1ns / 10ps

module vco_ctrl_reset_tb;

    localparam logic [3:0] RESET_CODE = 4'b1000;
    localparam int COPIES = 4;

    // copies 0 to 3 hold their clocks still at x, 0, 1 and 0 for the whole run. load and b_in stay
    // unknown in the first two copies, and copy 2 has load high.
    logic [COPIES-1:0] clk = 4'b010x;
    logic [COPIES-1:0] load = 4'b01xx;
    logic [3:0] b_in [COPIES] = '{4'bxxxx, 4'bxxxx, 4'b0011, 4'b0101};
    logic [3:0] b [COPIES];
    logic reset_n;

    int unknown = 0;
    int checks = 0;

    for (genvar copy = 0; copy < COPIES; copy++) begin : copies
        vco_ctrl dut (
            .clk(clk[copy]),
            .reset_n(reset_n),
            .load(load[copy]),
            .b_in(b_in[copy]),
            .b(b[copy])
        );
    end

    task automatic check(input string when);
        for (int copy = 0; copy < COPIES; copy++) begin
            checks++;
            for (int bit_index = 0; bit_index < 4; bit_index++)
                if (b[copy][bit_index] !== RESET_CODE[bit_index])
                    unknown++;
            if (b[copy] !== RESET_CODE)
                $display("copy %0d %s: b = %b, expected %b", copy, when, b[copy], RESET_CODE);
        end
    endtask

    initial begin
        #5 reset_n = 1'b0;
        #1 check("just after reset asserted");
        #40 check("with reset held");

        // released with every clock still, so nothing may load
        reset_n = 1'b1;
        #1 check("just after reset released");
        #40 check("after reset released");

        $display("checks = %0d", checks);
        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
