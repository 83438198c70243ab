// Real-number model of azohold, one equation for each block, stepped every DT by tick.
// In track each bottom plate follows its input through the source and the bootstrapped
// switch, whose Ron depends on the plate's level and on how far the input has moved since
// the track began. The sample is taken t_sample after clk falls, and from t_hold after clk
// falls the OTA drives the held value, pedestal and static transfer applied, from the reset
// output with its slew rate and bandwidth. pd is taken at rising clk edges by two
// flip-flops, as in the clock generator: in power-down both outputs sit at vdd, and after pd
// falls valid stays low until wake_s has passed and a held value is out. The parameters are
// measured by the model bench at one corner and read from the file named by +params; +noise
// adds seeded track and hold noise.

module azohold_model #(
    parameter real DT = 25e-12      // model time step (s), one step per rising edge of tick
) (
    input  logic tick,
    input  logic clk,               // high = track, low = hold
    input  logic pd,                // high = powered down
    input  real  inp,
    input  real  inn,
    output real  outp,
    output real  outn,
    output logic valid              // the held value is valid
);
    localparam int MAX_ORDER = 9;
    localparam real PI = 3.14159265358979323846;

    // parameters
    real par[string];
    real vcm, r_source, c_sample, t_sample, t_hold, slew, f_unity, noise_track, noise_hold;
    real vdd, t_wake;
    real ron_c[MAX_ORDER + 1], ron_g_c[MAX_ORDER + 1], ron_h_c[MAX_ORDER + 1];
    real ped_c[MAX_ORDER + 1], tf_c[MAX_ORDER + 1];
    int ron_order, ron_g_order, ron_h_order, ped_order, tf_order;
    bit noise_on;
    longint unsigned rng_state;

    function automatic bit is_finite(input real x);
        return (x == x) && (x < 1e300) && (x > -1e300);
    endfunction

    function automatic real need(input string path, input string name);
        if (!par.exists(name)) $fatal(1, "azohold model: %s has no parameter %s", path, name);
        return par[name];
    endfunction

    task automatic read_polynomial(input string path, input string name, output int order,
                                   output real c[MAX_ORDER + 1]);
        real value = need(path, {name, "_order"});
        order = int'(value);
        if (real'(order) != value || order < 0 || order > MAX_ORDER)
            $fatal(1, "azohold model: %s: %s_order is %g, not a whole number from 0 to %0d",
                   path, name, value, MAX_ORDER);
        for (int k = 0; k <= MAX_ORDER; k++)
            c[k] = k <= order ? need(path, $sformatf("%s_c%0d", name, k)) : 0.0;
    endtask

    function automatic bit known(input string name);
        string names[$] = '{"vcm", "r_source_ohm", "c_sample_f", "t_sample_s", "t_hold_s",
                            "slew_v_per_s", "f_unity_hz", "noise_track_v", "noise_hold_v",
                            "vdd_v", "wake_s", "ron_order", "ron_g_order", "ron_h_order",
                            "ped_order", "tf_order"};
        foreach (names[i]) if (name == names[i]) return 1;
        // polynomial coefficients: ron_c3, ron_g_c1, ped_c0, tf_c7 ...
        for (int k = 0; k <= MAX_ORDER; k++)
            if (name == $sformatf("ron_c%0d", k) || name == $sformatf("ron_g_c%0d", k)
                || name == $sformatf("ron_h_c%0d", k) || name == $sformatf("ped_c%0d", k)
                || name == $sformatf("tf_c%0d", k)) return 1;
        return 0;
    endfunction

    // words of a line, split at spaces and tabs; a '#' starts a comment
    function automatic void split(input string line, output string words[$]);
        string word = "";
        words = {};
        for (int i = 0; i < line.len(); i++) begin
            byte c = line.getc(i);
            if (c == "#") break;
            if (c == " " || c == "\t" || c == "\n" || c == "\r") begin
                if (word.len() > 0) words.push_back(word);
                word = "";
            end else word = {word, string'(c)};
        end
        if (word.len() > 0) words.push_back(word);
    endfunction

    // a decimal number such as 4e-12 or -0.25, and nothing else
    function automatic bit number(input string word, output real value);
        for (int i = 0; i < word.len(); i++)
            if (!(word.getc(i) inside {"0", "1", "2", "3", "4", "5", "6", "7", "8", "9", "+",
                                       "-", ".", "e", "E"})) return 0;
        return $sscanf(word, "%f", value) == 1 && is_finite(value);
    endfunction

    // One 'name number' a line, '#' starting a comment. Anything else, and any name missing,
    // unknown or repeated, stops the run, so a model never runs on a half-read file.
    task automatic load(input string path);
        int fd, line_number;
        string line, words[$];
        real value;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "azohold model: cannot open the parameter file %s", path);
        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            split(line, words);
            if (words.size() == 0) continue;
            if (words.size() != 2 || !number(words[1], value))
                $fatal(1, "azohold model: %s line %0d is not 'name number': %s", path,
                       line_number, line);
            if (!known(words[0]))
                $fatal(1, "azohold model: %s line %0d: unknown parameter %s", path,
                       line_number, words[0]);
            if (par.exists(words[0]))
                $fatal(1, "azohold model: %s line %0d: %s is given twice", path, line_number,
                       words[0]);
            par[words[0]] = value;
        end
        $fclose(fd);

        vcm = need(path, "vcm");
        r_source = need(path, "r_source_ohm");
        c_sample = need(path, "c_sample_f");
        t_sample = need(path, "t_sample_s");
        t_hold = need(path, "t_hold_s");
        slew = need(path, "slew_v_per_s");
        f_unity = need(path, "f_unity_hz");
        noise_track = need(path, "noise_track_v");
        noise_hold = need(path, "noise_hold_v");
        vdd = need(path, "vdd_v");
        t_wake = need(path, "wake_s");
        read_polynomial(path, "ron", ron_order, ron_c);
        read_polynomial(path, "ron_g", ron_g_order, ron_g_c);
        read_polynomial(path, "ron_h", ron_h_order, ron_h_c);
        read_polynomial(path, "ped", ped_order, ped_c);
        read_polynomial(path, "tf", tf_order, tf_c);
        if (c_sample <= 0 || slew <= 0 || f_unity <= 0 || noise_track < 0 || noise_hold < 0
            || t_sample < 0 || t_hold <= t_sample || vdd <= 0 || t_wake < 0)
            $fatal(1, "azohold model: %s: c_sample_f, slew_v_per_s, f_unity_hz and vdd_v must be positive, the noise and wake_s not negative, and 0 <= t_sample_s < t_hold_s",
                   path);
    endtask

    function automatic real polynomial(input real c[MAX_ORDER + 1], input int order, input real x);
        real sum = 0.0;
        for (int k = order; k >= 0; k--) sum = sum * x + c[k];
        return sum;
    endfunction

    // block equations

    // bootswitch: Ron(v, m) = ron(v) + g(v) m + h(v) m^2, each a polynomial in v - vcm
    // The boosted gate's charge is set as the track begins, so Vgs follows m, the input's
    // change since then, as well as the plate's level v.
    function automatic real ron(input real v, input real m);
        real x = v - vcm;
        return polynomial(ron_c, ron_order, x) + polynomial(ron_g_c, ron_g_order, x) * m
               + polynomial(ron_h_c, ron_h_order, x) * m * m;
    endfunction

    // track: Cs dv/dt = (vin - v) / (Rsource + Ron(v, vin - vin at track start))
    function automatic real track_rate(input real vin, input real start, input real v);
        return (vin - v) / ((r_source + ron(v, vin - start)) * c_sample);
    endfunction

    // top plate: charge left as p1e opens, ped(vs) = sum ped_c[k] vs^k
    function automatic real pedestal(input real vs);
        return polynomial(ped_c, ped_order, vs);
    endfunction

    // ota in hold: settled output y = sum tf_c[k] vs^k
    function automatic real transfer(input real vs);
        return polynomial(tf_c, tf_order, vs);
    endfunction

    // ota in hold: from y = 0 at p2, slew at SR until within SR tau of y_inf, then
    // exp(-t / tau) with tau = 1 / (2 pi f_unity)
    function automatic real settle(input real y_inf, input real t);
        real tau = 1.0 / (2.0 * PI * f_unity);
        real span = y_inf < 0 ? -y_inf : y_inf;
        real sign = y_inf < 0 ? -1.0 : 1.0;
        real t_slew;
        if (t <= 0) return 0.0;
        if (span <= slew * tau) return y_inf * (1.0 - $exp(-t / tau));
        t_slew = (span - slew * tau) / slew;
        if (t <= t_slew) return sign * slew * t;
        return y_inf - sign * slew * tau * $exp(-(t - t_slew) / tau);
    endfunction

    // noise: Gaussian samples from xorshift64* and Box-Muller
    function automatic real uniform();
        rng_state ^= rng_state >> 12;
        rng_state ^= rng_state << 25;
        rng_state ^= rng_state >> 27;
        return (real'((rng_state * 64'd2685821657736338717) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real u1 = uniform();
        real u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    // time
    typedef enum logic [1:0] {TRACK, SAMPLED, HOLD, DOWN} phase_t;
    phase_t phase;
    // time is counted in whole steps since clk last fell, so every sample falls on the same step
    longint since_fall, sample_step, since_wake, wake_step;
    real vp, vn, inp_last, inn_last, inp_start, inn_start, y, y_inf, n_hold;
    logic clk_last, pd_last, pd_first, pd_second, awake;

    initial begin
        string path;
        longint seed;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "azohold model: no parameter file, give +params=FILE");
        load(path);
        noise_on = $test$plusargs("noise");
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        rng_state = 64'h9E3779B97F4A7C15 ^ longint'(seed);
        if (rng_state == 0) rng_state = 1;
        // the sampling instant falls on the first step at or after t_sample
        sample_step = longint'($ceil(t_sample / DT - 1e-6));
        since_fall = 0;
        phase = TRACK;
        vp = vcm;
        vn = vcm;
        inp_last = vcm;
        inn_last = vcm;
        inp_start = vcm;
        inn_start = vcm;
        y = 0.0;
        clk_last = 1'b1;
        pd_last = 1'b0;
        pd_first = 1'b0;
        pd_second = 1'b0;
        awake = 1'b1;
        wake_step = longint'($ceil(t_wake / DT - 1e-6));
        since_wake = 0;
        outp = vcm;
        outn = vcm;
        valid = 1'b1;
    end

    // one model step of DT, with the clock and inputs at its end
    task automatic advance();
        real kp1, kn1, kp2, kn2, vs;
        // pd falling starts the wake-up count, which the first held value must outlast
        if (!pd && pd_last) begin
            since_wake = 0;
            awake = 1'b0;
        end
        if (!awake) begin
            since_wake++;
            if (since_wake >= wake_step) awake = 1'b1;
        end
        pd_last = pd;

        if (clk && !clk_last) begin
            pd_second = pd_first;
            pd_first = pd;
        end
        if (pd_first || pd_second) begin
            // power-down: phases stopped, bottom plates at vss, outputs at vdd
            phase = DOWN;
            vp = 0.0;
            vn = 0.0;
            y = 0.0;
            clk_last = clk;
            inp_last = inp;
            inn_last = inn;
            outp = vdd;
            outn = vdd;
            valid = 1'b0;
            return;
        end

        if (clk && !clk_last) begin
            // p2 opens, then p1 joins each bottom plate to its input: from its output, or
            // from vss after power-down
            if (phase != DOWN) begin
                vp = vcm + y / 2;
                vn = vcm - y / 2;
            end
            phase = TRACK;
            y = 0.0;
            inp_start = inp_last;
            inn_start = inn_last;
        end else if (!clk && clk_last) begin
            since_fall = -1;
        end
        if (!clk) since_fall++;
        clk_last = clk;

        if (phase == TRACK) begin
            // Heun's step over the last DT, the input taken at both ends
            kp1 = track_rate(inp_last, inp_start, vp);
            kn1 = track_rate(inn_last, inn_start, vn);
            kp2 = track_rate(inp, inp_start, vp + DT * kp1);
            kn2 = track_rate(inn, inn_start, vn + DT * kn1);
            vp = vp + DT * (kp1 + kp2) / 2;
            vn = vn + DT * (kn1 + kn2) / 2;
            if (!clk && since_fall >= sample_step) begin
                vs = vp - vn;
                if (noise_on) vs = vs + noise_track * gaussian();
                y_inf = transfer(vs + pedestal(vs));
                n_hold = noise_on ? noise_hold * gaussian() : 0.0;
                phase = SAMPLED;
            end
        end
        if (phase == SAMPLED && real'(since_fall) * DT >= t_hold) phase = HOLD;
        valid = phase == HOLD && awake;
        y = phase == HOLD ? settle(y_inf, real'(since_fall) * DT - t_hold) + n_hold : 0.0;
        inp_last = inp;
        inn_last = inn;
        outp = vcm + y / 2;
        outn = vcm - y / 2;
    endtask

    always @(posedge tick) advance();
endmodule
