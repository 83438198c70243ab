// azohold_tb: a coherent sine into the azohold model, one held value written per period.
// Clock, input and read instant are those of the transistor full-scale bench: track first,
// the input from t = 0, each held value read 2 ns before clk rises. +pd_from and +pd_to
// raise pd 30 ns into the track of one period and drop it 30 ns into the hold of another,
// and +states names a file for outp, outn and valid at each read instant.

module azohold_tb;
    localparam real DT = 25e-12;
    localparam real PI = 3.14159265358979323846;
    localparam real READ_BEFORE_RISE = 2e-9;

    logic tick = 1'b0;
    logic clk = 1'b1;
    logic pd = 1'b0;
    logic valid;
    real inp, inn, outp, outn;

    azohold_model #(.DT(DT)) dut (.tick(tick), .clk(clk), .pd(pd), .inp(inp), .inn(inn),
                                  .outp(outp), .outn(outn), .valid(valid));

    initial begin
        string out_path, states_path;
        int samples, bin, lead, fd, states_fd, pd_from, pd_to;
        longint pd_rise_step, pd_fall_step;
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
        if (!$value$plusargs("pd_from=%d", pd_from)) pd_from = -1;
        if (!$value$plusargs("pd_to=%d", pd_to)) pd_to = -1;
        if ((pd_from >= 0) != (pd_to >= 0) || (pd_from >= 0 && pd_to < pd_from))
            $fatal(1, "azohold_tb: give both +pd_from=N and +pd_to=M, M not before N");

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
        states_fd = 0;
        if ($value$plusargs("states=%s", states_path)) begin
            states_fd = $fopen(states_path, "w");
            if (states_fd == 0) $fatal(1, "azohold_tb: cannot write %s", states_path);
        end
        pd_rise_step = longint'(pd_from) * steps_per_period + longint'(30e-9 / DT);
        pd_fall_step = longint'(pd_to) * steps_per_period + half_step + longint'(30e-9 / DT);

        last_step = (longint'(lead) + longint'(samples)) * steps_per_period;
        for (step = 1; step <= last_step; step++) begin
            t = real'(step) * DT;
            clk = (step % steps_per_period) < half_step;
            if (pd_from >= 0) pd = step >= pd_rise_step && step < pd_fall_step;
            inp = vcm + amplitude / 2 * $sin(2 * PI * f_in * t);
            inn = vcm - amplitude / 2 * $sin(2 * PI * f_in * t);
            tick = 1'b1;
            #1;
            tick = 1'b0;
            #1;
            if (step % steps_per_period == read_step) begin
                if (step >= longint'(lead) * steps_per_period)
                    $fwrite(fd, "%.17e\n", outp - outn);
                if (states_fd != 0) $fwrite(states_fd, "%.17e %.17e %0d\n", outp, outn, valid);
            end
        end
        $fclose(fd);
        if (states_fd != 0) $fclose(states_fd);
        $finish;
    end
endmodule
