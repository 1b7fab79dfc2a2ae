// Kimro counter reset test

`timescale 1ns / 1fs

module counter_reset_tb;

    localparam real CLOCK_NS = 500.0;
    localparam real CLOCK_PHASE_NS = 0.123457;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [1:0]  win = 2'd0;
    logic        pulse;
    logic [19:0] count;
    logic        valid;
    real         photocurrent = 2.0e-6;
    real         v_int;

    kimro_model model (.photocurrent, .rst_n, .pulse, .v_int);

    kimro_counter counter (.clk, .rst_n, .pulse, .win, .count, .valid);

    int unknown_outputs = 0;
    int checks = 0;
    bit clock_on = 1'b0;

    // Count an X or Z on COUNT or VALID
    // The reduction is used because Icarus 13 takes the branch of
    // if ($isunknown(...)) even when it returns 0.
    task automatic check(input string when);
        checks++;
        if ((^{count, valid}) === 1'bx) begin
            unknown_outputs++;
            $display("unknown output %s at %0.3f us: COUNT %b VALID %b", when, $realtime / 1.0e3, count, valid);
        end
    endtask

    // Clock, once started
    initial begin
        wait (clock_on);
        forever #(CLOCK_NS / 2.0) clk = ~clk;
    end

    // Check 10 ns after every CLK edge
    always @(clk) begin
        #10.0;
        check("after a CLK edge");
    end

    initial begin
        // Assert reset at time zero, CLK stopped
        rst_n = 1'b0;
        #1000.0;
        check("before CLK starts");

        // Start CLK under reset
        #(1000.0 + CLOCK_PHASE_NS);
        clock_on = 1'b1;
        #(10 * CLOCK_NS);
        $display("reset released at %0.3f us", $realtime / 1.0e3);
        rst_n = 1'b1;

        // Assert reset in mid-count, between CLK edges
        #(384 * CLOCK_NS + 137.0);
        $display("reset asserted at %0.3f us, COUNT %0d VALID %b", $realtime / 1.0e3, count, valid);
        rst_n = 1'b0;
        #1.0;
        check("just after reset is asserted");
        #(5 * CLOCK_NS);
        rst_n = 1'b1;

        // Run past the next window end
        #(300 * CLOCK_NS);
        $display("end at %0.3f us, COUNT %0d VALID %b, %0d checks", $realtime / 1.0e3, count, valid, checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
