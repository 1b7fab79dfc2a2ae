// Kimro conversion model

`timescale 1ns / 1fs

module kimro_model (
    input  real  photocurrent,  // current into the IN pin (A)
    input  logic rst_n,         // low holds INT at VRST and PULSE low
    output logic pulse,         // reset pulse, to the counter
    output real  v_int          // integrator voltage (V)
);

    // A trip further away than this is treated as none, because Icarus keeps
    // time as 64-bit femtoseconds, which overflow after about 5 hours.
    localparam real LONGEST_S = 1.0e3;

    // Below this relative curvature the ramp is taken as linear, where the
    // logarithm would lose more digits than the linear form is off.
    localparam real LINEAR_LIMIT = 1.0e-8;

    typedef enum {HOLD, RAMP, TRIPPED, RESET} phase_t;

    real gain, offset_a, leak_a, leak_a_per_v, vth, hyst_v;
    real dead_s, pulse_s, cint_f, vrst, restart_v;
    real trip_v;

    phase_t  phase = HOLD;
    real     ramp_v0;
    real     segment_a;
    realtime ramp_t0;
    int      token = 0;
    int      wake = 0;

    // Read one parameter, or stop
    task automatic read_parameter(input string name, output real value);
        string text, rest;
        if (!$value$plusargs({name, "=%s"}, text) || $sscanf(text, "%f%s", value, rest) != 1)
            $fatal(1, "kimro_model: plusarg +%s=<value> is missing or unreadable", name);
    endtask

    // Current drawn from INT at voltage v, with the segment's photocurrent
    function automatic real net_current(real v);
        return segment_a + leak_a_per_v * (vrst - v);
    endfunction

    // INT after elapsed_s of the present ramp segment
    // With u = net current, du/dt = k u / C, so u grows as exp(k t / C).
    function automatic real ramp_voltage(real elapsed_s);
        real u0, x;
        u0 = net_current(ramp_v0);
        x = leak_a_per_v * elapsed_s / cint_f;
        if ($abs(x) < LINEAR_LIMIT)
            return ramp_v0 - u0 * elapsed_s / cint_f;
        return ramp_v0 - u0 * ($exp(x) - 1.0) / leak_a_per_v;
    endfunction

    // Time from the segment start to the falling trip level, or -1 for none
    function automatic real time_to_trip();
        real u0, u_trip, x, t;
        u0 = net_current(ramp_v0);
        u_trip = net_current(trip_v);
        if (ramp_v0 <= trip_v)
            return 0.0;
        if (u0 <= 0.0 || u_trip <= 0.0)
            return -1.0;
        x = leak_a_per_v * (ramp_v0 - trip_v) / u0;
        if ($abs(x) < LINEAR_LIMIT)
            t = cint_f * (ramp_v0 - trip_v) / u0;
        else
            t = cint_f / leak_a_per_v * $ln(u_trip / u0);
        return (t > LONGEST_S) ? -1.0 : t;
    endfunction

    // Schedule the next step, dropping any step already scheduled
    task automatic schedule(real delay_s);
        token++;
        wake <= #(delay_s * 1.0e9) token;
    endtask

    task automatic cancel();
        token++;
    endtask

    // Start a ramp segment from the present INT
    task automatic start_segment();
        real t;
        ramp_v0 = v_int;
        ramp_t0 = $realtime;
        segment_a = gain * photocurrent + offset_a + leak_a;
        t = time_to_trip();
        if (t < 0.0)
            cancel();
        else
            schedule(t);
    endtask

    task automatic start_ramp();
        phase = RAMP;
        pulse = 1'b0;
        v_int = vrst - restart_v;
        start_segment();
    endtask

    task automatic hold();
        cancel();
        phase = HOLD;
        pulse = 1'b0;
        v_int = vrst;
    endtask

    // Read the parameters, then follow rst_n
    initial begin
        read_parameter("gain", gain);
        read_parameter("offset_a", offset_a);
        read_parameter("leak_a", leak_a);
        read_parameter("leak_a_per_v", leak_a_per_v);
        read_parameter("vth", vth);
        read_parameter("hyst_v", hyst_v);
        read_parameter("dead_s", dead_s);
        read_parameter("pulse_s", pulse_s);
        read_parameter("cint_f", cint_f);
        read_parameter("vrst", vrst);
        read_parameter("restart_v", restart_v);

        if (cint_f <= 0.0 || hyst_v < 0.0 || pulse_s <= 0.0 || dead_s < pulse_s)
            $fatal(1, "kimro_model: needs cint_f > 0, hyst_v >= 0 and 0 < pulse_s <= dead_s");
        if (vrst - restart_v <= vth + hyst_v / 2.0)
            $fatal(1, "kimro_model: restart level %g V is not above the release level %g V",
                   vrst - restart_v, vth + hyst_v / 2.0);
        trip_v = vth - hyst_v / 2.0;

        forever begin
            if (rst_n === 1'b1)
                start_ramp();
            else
                hold();
            @(rst_n);
        end
    end

    // Move INT to its present value and reschedule
    always @(photocurrent)
        if (phase == RAMP) begin
            v_int = ramp_voltage(($realtime - ramp_t0) * 1.0e-9);
            start_segment();
        end

    // Trip, then PULSE, then the switch opens
    always @(wake)
        if (wake == token)
            case (phase)
                RAMP: begin
                    v_int = trip_v;
                    phase = TRIPPED;
                    schedule(dead_s - pulse_s);
                end
                TRIPPED: begin
                    pulse = 1'b1;
                    v_int = vrst;
                    phase = RESET;
                    schedule(pulse_s);
                end
                RESET:
                    start_ramp();
                default: ;
            endcase

endmodule
