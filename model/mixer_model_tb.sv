// the model's parameters, which model/model.tcl sets with iverilog -P
module mixer_model_tb #(
    parameter real g_c = 0.0,
    parameter real a3 = 0.0,
    parameter real z_t = 0.0,
    parameter real f_p = 0.0,
    parameter real f_p2 = 0.0,
    parameter real b3 = 0.0,
    parameter real isolation_db = 0.0
);
    localparam real pi = 3.14159265358979323846;
    localparam int most_tones = 8;

    logic sample = 0;
    real dt, v, lo, v_if, rf_lo;

    mixer_model #(.g_c(g_c), .a3(a3), .z_t(z_t), .f_p(f_p), .f_p2(f_p2), .b3(b3),
        .isolation_db(isolation_db)) dut (.sample, .dt, .v, .lo, .v_if, .rf_lo);

    // whole samples in a span, or a fatal stop when the span falls between samples
    function automatic int samples(string what, real span);
        int count = $rtoi(span / dt + 0.5);
        if (span <= 0.0 || (count * dt - span > 1e-6 * dt) || (span - count * dt > 1e-6 * dt))
            $fatal(1, "mixer_model_tb: %s %g s is not a whole number of %g s steps", what, span, dt);
        return count;
    endfunction

    initial begin
        string path, name;
        real f_lo, settle, window, cycles;
        real f[most_tones], amplitude[most_tones];
        int steps, sign, tones, first, last, file, n, k;

        // an image built without -P would run on the defaults, which give no gain and no pole
        if (g_c == 0.0 || !(z_t > 0.0 && f_p > 0.0 && f_p2 > 0.0))
            $fatal(1, "mixer_model_tb: the model's parameters were not set at elaboration");

        // stimulus
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "mixer_model_tb: no +out=FILE given");
        if (!$value$plusargs("f_lo=%f", f_lo) || !(f_lo > 0.0))
            $fatal(1, "mixer_model_tb: no positive +f_lo=HZ given");
        if (!$value$plusargs("steps=%d", steps) || steps < 8)
            $fatal(1, "mixer_model_tb: +steps=N must give at least 8 samples per LO period");
        if (!$value$plusargs("settle=%f", settle) || !$value$plusargs("window=%f", window))
            $fatal(1, "mixer_model_tb: +settle=S and +window=S must both be given");
        if (!$value$plusargs("sign=%d", sign) || (sign != 1 && sign != -1))
            $fatal(1, "mixer_model_tb: +sign must be 1 or -1");
        if (!$value$plusargs("tones=%d", tones) || tones < 1 || tones > most_tones)
            $fatal(1, "mixer_model_tb: +tones=N must lie from 1 to %0d", most_tones);
        for (k = 0; k < tones; k++) begin
            real f_hz, p_dbm;
            name = $sformatf("f_%0d=%%f", k + 1);
            if (!$value$plusargs(name, f_hz) || !(f_hz > 0.0))
                $fatal(1, "mixer_model_tb: no positive +f_%0d=HZ given", k + 1);
            name = $sformatf("p_%0d=%%f", k + 1);
            if (!$value$plusargs(name, p_dbm))
                $fatal(1, "mixer_model_tb: no +p_%0d=DBM given", k + 1);
            f[k] = f_hz;
            amplitude[k] = $sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** (p_dbm / 10.0));
        end

        dt = 1.0 / (f_lo * steps);
        first = samples("settle", settle);
        last = first + samples("window", window);

        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "mixer_model_tb: cannot write %s", path);
        $fdisplay(file, "time v_if rf_lo");

        // one sample a step, the window's end included
        for (n = 0; n <= last; n++) begin
            v = 0.0;
            for (k = 0; k < tones; k++) begin
                cycles = f[k] * n * dt;
                v += amplitude[k] * $cos(2.0 * pi * (cycles - $floor(cycles)));
            end
            v = sign * v;
            lo = $cos(2.0 * pi * (n % steps) / steps);

            #1 sample = 1;
            #1 sample = 0;
            if (n >= first)
                $fdisplay(file, "%.12e %.12e %.12e", n * dt, v_if, rf_lo);
        end

        $fclose(file);
        $display("mixer_model_tb: %0d samples written to %s", last - first + 1, path);
        $finish;
    end
endmodule
