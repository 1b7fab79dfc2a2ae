// Kimro model frequency sweep

`timescale 1ns / 1fs

module model_sweep_tb;

    real  photocurrent = 0.0;
    logic rst_n;
    logic pulse;
    real  v_int;

    kimro_model model (.photocurrent, .rst_n, .pulse, .v_int);

    string path, line, text, rest;
    int    file, skip, periods, points;
    real   current, cint_f, vrst, vth, limit_ns, first_ns, last_ns;
    bit    seen;

    // Read a model parameter that the time bound needs
    task automatic read_real(input string name, output real value);
        if (!$value$plusargs({name, "=%s"}, text) || $sscanf(text, "%f%s", value, rest) != 1)
            $fatal(1, "model_sweep_tb: plusarg +%s=<value> is missing or unreadable", name);
    endtask

    // Read an optional whole number
    task automatic read_count(input string name, input int fallback, output int value);
        if (!$value$plusargs({name, "=%s"}, text))
            value = fallback;
        else if ($sscanf(text, "%d%s", value, rest) != 1)
            $fatal(1, "model_sweep_tb: plusarg +%s=%s is not a whole number", name, text);
    endtask

    // Wait for the next PULSE rising edge, at most limit_ns
    task automatic wait_pulse(output bit found);
        found = 1'b0;
        fork
            begin @(posedge pulse); found = 1'b1; end
            #(limit_ns);
        join_any
        disable fork;
    endtask

    // Time one current
    task automatic measure(input real current);
        rst_n = 1'b0;
        #1000;
        photocurrent = current;
        rst_n = 1'b1;

        for (int edge_number = 0; edge_number <= skip + periods; edge_number++) begin
            wait_pulse(seen);
            if (!seen) begin
                $display("error: no pulse at current %.6e", current);
                $fatal(1, "model_sweep_tb: no pulse within %g ns", limit_ns);
            end
            if (edge_number == skip)
                first_ns = $realtime;
        end
        last_ns = $realtime;

        $display("point current_a=%.6e frequency_hz=%.9e", current,
                 periods / ((last_ns - first_ns) * 1.0e-9));
        points++;
    endtask

    initial begin
        rst_n = 1'b0;
        read_real("cint_f", cint_f);
        read_real("vrst", vrst);
        read_real("vth", vth);
        if (!$value$plusargs("currents=%s", path))
            $fatal(1, "model_sweep_tb: plusarg +currents=<file> is missing");
        read_count("skip", 2, skip);
        read_count("periods", 10, periods);
        if (skip < 0 || periods < 1)
            $fatal(1, "model_sweep_tb: needs skip >= 0 and periods >= 1");

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_sweep_tb: cannot open %s", path);

        // Sweep the currents of the file
        points = 0;
        while ($fgets(line, file)) begin
            if ($sscanf(line, "%s", text) != 1 || text[0] == "#")
                continue;
            if ($sscanf(line, "%f%s", current, rest) != 1)
                $fatal(1, "model_sweep_tb: unreadable line in %s: %s", path, line);
            if (current <= 0.0)
                $fatal(1, "model_sweep_tb: current %g A in %s is not positive", current, path);
            limit_ns = 1000.0 * cint_f * (vrst - vth) / current * 1.0e9;
            measure(current);
        end
        $fclose(file);

        $display("points = %0d", points);
        $finish(0);
    end

endmodule
