module vco_ctrl (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       load,
    input  logic [3:0] b_in,
    output logic [3:0] b
);

    // loads on every edge, whatever load says
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            b <= 4'd8;
        else
            b <= b_in;
    end

endmodule
