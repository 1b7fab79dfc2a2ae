// Kimro counter bench

`timescale 1ns / 1fs

module counter_tb;

    localparam real CLOCK_NS = 500.0;
    localparam real PULSE_NS = 20.0;
    localparam real LIMIT_NS = 700.0e6;
    localparam int  MAX_TALLY = 20'hfffff;

    // Offset CLK from the 10 ns grid on which the model's pulses fall with
    // round parameters, so that a PULSE edge never coincides with a CLK edge.
    localparam real CLOCK_PHASE_NS = 0.123457;

    // Directed pulses come this close to a CLK edge, before or after it
    function automatic real close_to_edge_ns(int index);
        case (index % 4)
            0: return 1.0e-6;
            1: return 1.0e-3;
            2: return 0.1;
            default: return 2.0;
        endcase
    endfunction

    logic        clk = 1'b0;
    logic        rst_n;
    logic [1:0]  win;
    logic        model_pulse;
    logic        directed = 1'b0;
    logic        pulse;
    logic [19:0] count;
    logic        valid;
    real         photocurrent = 0.0;
    real         v_int;

    kimro_model model (.photocurrent, .rst_n, .pulse(model_pulse), .v_int);

    assign pulse = model_pulse | directed;

    kimro_counter counter (.clk, .rst_n, .pulse, .win, .count, .valid);

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("failure at %0.3f us: %s", $realtime / 1.0e3, message);
    endtask

    // Clock
    initial begin
        #(CLOCK_PHASE_NS);
        forever #(CLOCK_NS / 2.0) clk = ~clk;
    end

    // Bench view of PULSE, the counter's toggle flop
    bit      parity;
    realtime pulse_edge_ns = -1.0;
    realtime clock_edge_ns = -1.0;

    always @(posedge pulse) begin
        pulse_edge_ns = $realtime;
        if (pulse_edge_ns == clock_edge_ns)
            fail("PULSE rises on a CLK edge, so the expected count is undecided");
        if (rst_n === 1'b1)
            parity = !parity;
    end

    // Expected count, one CLK edge at a time
    // The CLK domain leaves reset on the second edge after rst_n rises. A
    // toggle sampled on edge n is counted on edge n + 2, after the three
    // flops of the synchroniser.
    int       epoch = 0;
    int       released_edges = 0;
    int       domain_edge = 0;
    bit [2:0] history = 3'b000;
    int       position = 0;
    int       tally = 0;
    int       window_length = 256;
    int       window_win = 0;
    int       windows = 0;
    realtime  window_first_ns = 0.0;
    int       expected_count = 0;
    bit       expected_valid = 1'b0;
    event     window_start, window_end;

    int       ended_length = 0;
    int       ended_win = 0;
    bit       end_pending = 1'b0;
    int       previous_count = 0;
    bit       previous_valid = 1'b0;

    always @(negedge rst_n) begin
        epoch++;
        parity = 1'b0;
        released_edges = 0;
        domain_edge = 0;
        history = 3'b000;
        position = 0;
        tally = 0;
        expected_count = 0;
        expected_valid = 1'b0;
        end_pending = 1'b0;
    end

    task automatic step_reference();
        bit seen;
        seen = history[2] ^ history[1];
        history = {history[1:0], parity};
        domain_edge++;

        // Take WIN on the first edge of a window
        if (position == 0) begin
            window_win = win;
            window_length = 1 << (8 + 4 * win);
            window_first_ns = $realtime;
            windows++;
            -> window_start;
        end

        if (seen && tally < MAX_TALLY)
            tally++;

        if (position == window_length - 1) begin
            previous_count = expected_count;
            previous_valid = expected_valid;
            expected_count = tally;
            expected_valid = 1'b1;
            ended_length = window_length;
            ended_win = window_win;
            end_pending = 1'b1;
            tally = 0;
            position = 0;
            -> window_end;
        end else
            position++;
    endtask

    always @(posedge clk) begin
        clock_edge_ns = $realtime;
        if (clock_edge_ns == pulse_edge_ns)
            fail("PULSE rises on a CLK edge, so the expected count is undecided");
        if (rst_n !== 1'b1)
            released_edges = 0;
        else if (released_edges < 2)
            released_edges++;
        else
            step_reference();
    end

    // Compare COUNT and VALID half a cycle after every edge
    // A window's length is measured between the edges at which the counter's
    // outputs change, where both its own end and the one before it change them.
    int          rtl_last_change = 0;
    int          rtl_previous_change = 0;
    logic [19:0] last_count = 20'd0;
    logic        last_valid = 1'b0;
    bit          previous_end_visible = 1'b1;
    bit          inside_reported = 1'b0;
    int          checked [4] = '{0, 0, 0, 0};
    int          measured [4] = '{0, 0, 0, 0};

    always @(negedge rst_n) begin
        rtl_last_change = 0;
        last_count = 20'd0;
        last_valid = 1'b0;
        previous_end_visible = 1'b1;
        inside_reported = 1'b0;
    end

    always @(negedge clk) begin
        bit visible;
        if (count !== last_count || valid !== last_valid) begin
            rtl_previous_change = rtl_last_change;
            rtl_last_change = domain_edge;
        end
        last_count = count;
        last_valid = valid;

        if (end_pending) begin
            end_pending = 1'b0;
            checked[ended_win]++;
            $display("window %0d: WIN %0d, %0d cycles, COUNT %0d, expected %0d", windows, ended_win,
                     ended_length, count, expected_count);
            if (count !== expected_count || valid !== expected_valid)
                fail($sformatf("window end at cycle %0d (WIN %0d): COUNT %0d VALID %b, expected %0d %b",
                               domain_edge, ended_win, count, valid, expected_count, expected_valid));

            // Measure the window between two visible ends
            visible = expected_count != previous_count || expected_valid != previous_valid;
            if (visible && previous_end_visible) begin
                measured[ended_win]++;
                if (rtl_last_change - rtl_previous_change != ended_length)
                    fail($sformatf("window of WIN %0d measured %0d cycles, expected %0d", ended_win,
                                   rtl_last_change - rtl_previous_change, ended_length));
            end
            previous_end_visible = visible;
            inside_reported = 1'b0;
        end else if ((count !== expected_count || valid !== expected_valid) && !inside_reported) begin
            fail($sformatf("COUNT %0d VALID %b at cycle %0d inside a window, expected %0d %b", count, valid,
                           domain_edge, expected_count, expected_valid));
            inside_reported = 1'b1;
        end
    end

    // Directed pulses at the window boundary
    // One is counted in the window's last cycle and one in the next window's
    // first cycle, each close to a CLK edge. Every second window
    // gets two more in its middle, so that consecutive counts differ.
    task automatic send_pulse(input int at_epoch, input realtime at_ns);
        if (at_ns <= $realtime)
            return;
        #(at_ns - $realtime);
        if (epoch != at_epoch || rst_n !== 1'b1)
            return;
        directed = 1'b1;
        #(PULSE_NS) directed = 1'b0;
    endtask

    always @(window_start) begin
        realtime last_edge_ns, middle_ns, close_ns;
        last_edge_ns = window_first_ns + (window_length - 1) * CLOCK_NS;
        close_ns = close_to_edge_ns(windows / 2);

        // Sample on edges last - 2 and last - 1, from before or after them
        if (windows % 2) begin
            fork
                send_pulse(epoch, last_edge_ns - 2 * CLOCK_NS - close_ns);
                send_pulse(epoch, last_edge_ns - CLOCK_NS - close_ns);
            join_none
        end else begin
            fork
                send_pulse(epoch, last_edge_ns - 3 * CLOCK_NS + close_ns);
                send_pulse(epoch, last_edge_ns - 2 * CLOCK_NS + close_ns);
            join_none
            middle_ns = window_first_ns + (window_length / 2) * CLOCK_NS;
            fork
                send_pulse(epoch, middle_ns + 100.0);
                send_pulse(epoch, middle_ns + CLOCK_NS + 100.0);
            join_none
        end
    end

    // Wait for window ends, then into the first cycle of the next window
    task automatic after_windows(input int number);
        repeat (number) @(window_end);
        @(window_start);
        #(CLOCK_NS / 2.0 + 37.0);
    endtask

    task automatic into_window(input real fraction);
        #(fraction * window_length * CLOCK_NS);
    endtask

    task automatic reset_and_release(input logic [1:0] new_win, input real current);
        rst_n = 1'b0;
        #2300.0;
        win = new_win;
        photocurrent = current;
        #1000.0;
        rst_n = 1'b1;
    endtask

    // Stimulus
    initial begin
        rst_n = 1'b0;
        win = 2'd0;
        photocurrent = 1.0e-6;
        #3137.0;
        rst_n = 1'b1;
        $display("WIN 0 at 1 uA");
        after_windows(4);

        $display("WIN 0 to 1 in mid-window, 2 uA");
        into_window(0.5);
        photocurrent = 2.0e-6;
        win = 2'd1;
        after_windows(1);
        into_window(0.3);
        win = 2'd0;
        after_windows(4);

        $display("reset in mid-window, WIN 1 at 100 nA");
        into_window(0.4);
        reset_and_release(2'd1, 100.0e-9);
        after_windows(3);

        $display("reset, WIN 2 at 10 nA, then WIN 3 at 1 uA");
        reset_and_release(2'd2, 10.0e-9);
        after_windows(1);
        into_window(0.6);
        win = 2'd3;
        after_windows(1);
        photocurrent = 1.0e-6;
        into_window(0.5);
        win = 2'd0;
        after_windows(1);
        photocurrent = 2.0e-6;
        after_windows(3);

        // Every WIN must have been checked and measured
        for (int w = 0; w < 4; w++) begin
            $display("WIN %0d: %0d windows of %0d cycles checked, %0d lengths measured", w, checked[w],
                     1 << (8 + 4 * w), measured[w]);
            if (checked[w] == 0 || measured[w] == 0)
                fail($sformatf("WIN %0d has no window checked or measured", w));
        end
        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        #(LIMIT_NS);
        $fatal(1, "counter_tb: no end after %0.0f ms of simulation", LIMIT_NS / 1.0e6);
    end

endmodule
