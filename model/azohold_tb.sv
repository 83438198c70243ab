// azohold_tb: a coherent sine into the azohold model, one held value written per period.
// Clock, input and read instant are those of the transistor full-scale bench: track first,
// the input from t = 0, each held value read 2 ns before clk rises.

module azohold_tb;
    localparam real DT = 25e-12;
    localparam real PI = 3.14159265358979323846;
    localparam real READ_BEFORE_RISE = 2e-9;

    logic tick = 1'b0;
    logic clk = 1'b1;
    real inp, inn, outp, outn;

    azohold_model #(.DT(DT)) dut (.tick(tick), .clk(clk), .inp(inp), .inn(inn), .outp(outp),
                                  .outn(outn));

    initial begin
        string out_path;
        int samples, bin, lead, fd;
        real amplitude, vcm, tclk, f_in, t;
        longint steps_per_period, read_step, half_step, step, last_step;

        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "azohold_tb: give +out=FILE");
        if (!$value$plusargs("samples=%d", samples) || samples < 1)
            $fatal(1, "azohold_tb: give +samples=N, N at least 1");
        if (!$value$plusargs("bin=%d", bin) || bin < 1)
            $fatal(1, "azohold_tb: give +bin=K, K at least 1");
        if (!$value$plusargs("amplitude=%f", amplitude) || !(amplitude > 0))
            $fatal(1, "azohold_tb: give +amplitude=A, A above 0");
        if (!$value$plusargs("vcm=%f", vcm)) $fatal(1, "azohold_tb: give +vcm=V");
        if (!$value$plusargs("lead=%d", lead)) lead = 2;
        if (!$value$plusargs("tclk=%f", tclk)) tclk = 200e-9;

        steps_per_period = longint'(tclk / DT);
        if (steps_per_period < 8 || steps_per_period % 2 != 0
            || (real'(steps_per_period) * DT - tclk) > 1e-3 * DT
            || (tclk - real'(steps_per_period) * DT) > 1e-3 * DT)
            $fatal(1, "azohold_tb: tclk %g s is not an even number of %g s steps", tclk, DT);
        half_step = steps_per_period / 2;
        read_step = steps_per_period - longint'(READ_BEFORE_RISE / DT);
        f_in = real'(bin) / (real'(samples) * tclk);

        fd = $fopen(out_path, "w");
        if (fd == 0) $fatal(1, "azohold_tb: cannot write %s", out_path);

        last_step = (longint'(lead) + longint'(samples)) * steps_per_period;
        for (step = 1; step <= last_step; step++) begin
            t = real'(step) * DT;
            clk = (step % steps_per_period) < half_step;
            inp = vcm + amplitude / 2 * $sin(2 * PI * f_in * t);
            inn = vcm - amplitude / 2 * $sin(2 * PI * f_in * t);
            tick = 1'b1;
            #1;
            tick = 1'b0;
            #1;
            if (step >= longint'(lead) * steps_per_period && step % steps_per_period == read_step)
                $fwrite(fd, "%.17e\n", outp - outn);
        end
        $fclose(fd);
        $finish;
    end
endmodule
