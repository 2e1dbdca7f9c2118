module vco_ctrl (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       load,
    input  logic [3:0] b_in,
    output logic [3:0] b
);

    // no reset, so b powers up unknown and stays so until a load
    always_ff @(posedge clk) begin
        if (load)
            b <= b_in;
    end

endmodule
