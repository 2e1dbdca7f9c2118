`timescale 1ns / 10ps

module vco_ctrl_tb;

    localparam logic [3:0] RESET_CODE = 4'd8;
    localparam int HALF_PERIOD = 10;
    localparam int RANDOM_CYCLES = 600;
    localparam int MAX_REPORTS = 20;

    logic clk = 1'b0;
    logic reset_n = 1'b1;
    logic load = 1'b0;
    logic [3:0] b_in = 4'd0;
    logic [3:0] b;

    integer seed = 32'd2440;
    int failures = 0;
    int checks = 0;
    int resets = 0;
    bit started = 1'b0;
    bit [15:0] seen = '0;

    vco_ctrl dut (
        .clk(clk),
        .reset_n(reset_n),
        .load(load),
        .b_in(b_in),
        .b(b)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // reference model
    logic [3:0] model;
    realtime last_allowed_change = -1.0;

    always @(negedge reset_n) begin
        model = RESET_CODE;
        last_allowed_change = $realtime;
        started = 1'b1;
        resets++;
    end

    always @(posedge clk)
        if (reset_n && load) begin
            model = b_in;
            last_allowed_change = $realtime;
        end

    // checks
    task automatic fail(input string what);
        failures++;
        if (failures <= MAX_REPORTS)
            $display("%0.2f ns: %s (b = %b, model %b)", $realtime, what, b, model);
    endtask

    task automatic check(input string where);
        if (!started)
            return;
        checks++;
        if (b !== model)
            fail({"mismatch ", where});
        else
            seen[b] = 1'b1;
    endtask

    // checks sit off the integer grid on which the stimulus and the reset move, so they never race an edge
    always @(posedge clk) #0.5 check("after the rising edge");
    always @(negedge clk) #0.5 check("between edges");
    always @(negedge reset_n) #0.25 check("after reset asserted");
    always @(posedge reset_n) #0.25 check("after reset released");

    // b moves only in the time step of a loading edge or of reset, every bit at once
    always @(b)
        if (started && $realtime != last_allowed_change)
            fail("b changed without load or reset");

    // stimulus
    task automatic drive(input logic next_load, input logic [3:0] next_code);
        @(negedge clk);
        load = next_load;
        b_in = next_code;
    endtask

    // assert reset a given time after a rising edge, hold it across some rising edges, release it a given
    // time after the last one (or after the first when it spans none)
    task automatic pulse_reset(input int assert_at, input int edges, input int release_at);
        @(posedge clk);
        #(assert_at) reset_n = 1'b0;
        if (edges == 0) begin
            #(release_at - assert_at) reset_n = 1'b1;
        end
        else begin
            repeat (edges) @(posedge clk);
            #(release_at) reset_n = 1'b1;
        end
    endtask

    function automatic int below(input int limit);
        return ($random(seed) & 32'h7fffffff) % limit;
    endfunction

    function automatic logic [3:0] random_code();
        return 4'(below(16));
    endfunction

    int assert_at;
    int edges;
    int release_at;

    initial begin
        // first reset before the first edge, held across two edges with load high, released mid-cycle
        #3 reset_n = 1'b0;
        load = 1'b1;
        b_in = 4'd3;
        repeat (2) @(posedge clk);
        #7 reset_n = 1'b1;
        drive(1'b1, 4'd5);
        drive(1'b0, 4'd5);

        // every code, each loaded and then held while b_in moves
        for (int code = 0; code < 16; code++) begin
            drive(1'b1, 4'(code));
            repeat (3) drive(1'b0, random_code());
        end

        // load held high, b_in changing every cycle, with every bit flipping at once
        drive(1'b1, 4'b0111);
        drive(1'b1, 4'b1000);
        drive(1'b1, 4'b0000);
        drive(1'b1, 4'b1111);
        drive(1'b1, 4'b0101);
        drive(1'b1, 4'b1010);
        drive(1'b0, 4'b0011);
        drive(1'b0, 4'b1100);

        // asserted just before an edge with load high and released just after the next one
        drive(1'b1, 4'd1);
        pulse_reset(19, 1, 1);
        drive(1'b1, 4'd2);

        // short pulse between edges with load low, so the reset code must hold
        drive(1'b0, 4'd6);
        pulse_reset(4, 0, 8);
        repeat (3) drive(1'b0, random_code());

        // released just before an edge with load high, so that edge loads
        drive(1'b1, 4'd12);
        pulse_reset(5, 2, 19);
        drive(1'b0, 4'd13);

        // asserted while the register already holds the reset code
        drive(1'b1, RESET_CODE);
        drive(1'b0, 4'd0);
        pulse_reset(9, 1, 12);

        // random traffic with resets at random points in the cycle
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            drive(below(4) == 0, random_code());
            if (below(25) == 0) begin
                assert_at = 1 + below(19);
                edges = below(4);
                if (edges == 0 && assert_at == 19)
                    edges = 1;
                if (edges == 0)
                    release_at = assert_at + 1 + below(19 - assert_at);
                else
                    release_at = 1 + below(19);
                pulse_reset(assert_at, edges, release_at);
            end
        end

        repeat (2) @(posedge clk);
        #1;

        // every code must have been held and checked at least once
        for (int code = 0; code < 16; code++)
            if (!seen[code]) begin
                failures++;
                $display("code %0d was never held on b", code);
            end

        $display("resets = %0d", resets);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
