module vco_ctrl (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       load,
    input  logic [3:0] b_in,
    output logic [3:0] b
);

    localparam logic [3:0] RESET_CODE = 4'd8;

    // one register for the whole code, so every bit changes on the same edge
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            b <= RESET_CODE;
        else if (load)
            b <= b_in;
    end

endmodule
