// Kimro model photocurrent step

`timescale 1ns / 1fs

module model_step_tb;

    real  photocurrent = 0.0;
    logic rst_n;
    logic pulse;
    real  v_int;
    real  before_a, after_a, step_ns;

    kimro_model model (.photocurrent, .rst_n, .pulse, .v_int);

    initial begin
        rst_n = 1'b0;
        if (!$value$plusargs("before_a=%f", before_a) || !$value$plusargs("after_a=%f", after_a)
                || !$value$plusargs("step_ns=%f", step_ns))
            $fatal(1, "model_step_tb: needs +before_a, +after_a and +step_ns");

        // Release at 1 us, step the current during the first ramp
        photocurrent = before_a;
        #1000 rst_n = 1'b1;
        #(step_ns) photocurrent = after_a;
        #0 $display("step v_int_v=%.12f", v_int);

        @(posedge pulse) $display("pulse time_ns=%.6f", $realtime);
        $finish(0);
    end

endmodule
