`timescale 1ns/1ps
// cf_model: real-number model of the chopfront analog front end, driven by
// cf_cal's outputs. A fixed step advances the resonator (n2) and the LPF (OUT)
// as second-order state-space sections, discretised exactly for a zero-order
// hold. The modulators switch on clk edges, which fall on step boundaries, so
// the hold is exact for the signal; only the noise is held over a step.
//
// Where it is an estimate: white input noise only (no 1/f, no comparator
// noise); no switching spikes, charge injection or clock coupling; no offset
// but the comparator's residue (its reset cancels the followers' DC); CMFBs,
// followers and LPF settle at once and are linear at any swing; g2, g3, g4
// exactly proportional to the DAC current; the demodulator also runs during
// calibration (the chip opens it, and OUT is not read until it has settled
// afterwards).

package cf_model_pkg;

    // [+-]digits[.digits][(e|E)[+-]digits], at least one mantissa digit
    function automatic bit is_number(input string s);
        int  i;
        int  digits;
        int  exp_digits;
        byte c;
        i = 0;
        digits = 0;
        exp_digits = 0;
        if (s.len() == 0) return 0;
        c = s[0];
        if (c == "+" || c == "-") i++;
        while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin
            i++;
            digits++;
        end
        if (i < s.len() && s[i] == ".") begin
            i++;
            while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin
                i++;
                digits++;
            end
        end
        if (digits == 0) return 0;
        if (i < s.len() && (s[i] == "e" || s[i] == "E")) begin
            i++;
            if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
            while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin
                i++;
                exp_digits++;
            end
            if (exp_digits == 0) return 0;
        end
        return i == s.len();
    endfunction

    // real plusarg +name=value; absent gives the default, garbled stops
    function automatic real plusarg_real(input string name, input real default_value);
        string text;
        if (!$value$plusargs({name, "=%s"}, text)) return default_value;
        if (!is_number(text))
            $fatal(1, "plusarg +%s=%s is not a number", name, text);
        return text.atoreal();
    endfunction

    function automatic bit plusarg_given(input string name);
        string text;
        return $value$plusargs({name, "=%s"}, text);
    endfunction

endpackage

module cf_model (
    input  logic       chop_i,
    input  logic       chop_q,
    input  logic       cal_en,
    input  logic       cmp_clk,
    input  logic [5:0] code,
    input  real        vin,
    output logic       cmp,
    output real        out
);
    import cf_model_pkg::*;

    localparam real PI          = 3.14159265358979323846;
    localparam real CLK_HALF_NS = 6250.0;   // 80 kHz clock
    localparam int  NKEYS       = 17;

    string keys [NKEYS] = '{
        "f0_c0_hz", "f0_c32_hz", "f0_c63_hz",
        "q_c0", "q_c32", "q_c63",
        "gpk_c0", "gpk_c32", "gpk_c63",
        "fol_gain", "lpf_gain", "lpf_f0_hz", "lpf_q",
        "vtest_v", "cmp_offset_v", "en_raw_nv", "temp_c"
    };
    real values [NKEYS];
    bit  seen   [NKEYS];

    // parameters
    real f0_c0, f0_c32, f0_c63, q_c0, q_c32, q_c63, gpk_c0, gpk_c32, gpk_c63;
    real fol_gain, lpf_gain, lpf_f0, lpf_q, vtest, cmp_offset, en_raw, temp_c;
    real k0;                 // DAC offset in LSB: ITUNE ~ (k0 + code)
    real alpha;              // f0 ~ ITUNE^alpha
    bit  power_law;          // else f0 linear between codes 0, 32, 63
    real f0_scale = 1.0;     // test knob, multiplies f0 at every code
    // 50 ns is enough: the hold is exact for the signal, every clk edge falls
    // on a step, and the held noise is flat within 0.1% to 10 f0
    real step_ns  = 50.0;
    real dt;                 // step (s)
    real noise_sigma;        // V per step
    int  seed = 1;
    bit  ready = 0;

    // resonator: n2 and its rate (dn2/dt)/w0, one-step matrices
    real n2 = 0.0, n2_rate = 0.0;
    real res_p11, res_p12, res_p21, res_p22, res_g1, res_g2;
    int  code_tuned = -1;
    real scale_tuned = 0.0;
    real f0_now, q_now, gpk_now;

    // LPF: OUT and its rate, one-step matrices
    real lpf_y = 0.0, lpf_rate = 0.0;
    real lpf_p11, lpf_p12, lpf_p21, lpf_p22, lpf_g1, lpf_g2;

    // OUT average and n2 rms over whole steps, for the benches
    real    out_sum = 0.0;
    longint out_count = 0;
    real    n2_square_sum = 0.0;
    longint n2_count = 0;

    int  unknown_inputs = 0;
    bit  gauss_spare_valid = 0;
    real gauss_spare;

    initial begin
        cmp = 1'b0;
        out = 0.0;
    end

    // ---- parameter file ----

    function automatic int key_index(input string name);
        for (int k = 0; k < NKEYS; k++)
            if (keys[k] == name) return k;
        return -1;
    endfunction

    function automatic string strip_comment(input string line);
        string empty;
        for (int i = 0; i < line.len(); i++)
            if (line[i] == "#") begin
                if (i == 0) return empty;
                return line.substr(0, i - 1);
            end
        return line;
    endfunction

    task automatic read_params(input string file);
        int    fd, n, k, line_no;
        string line, name, value, extra;
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "cf_model: cannot open parameter file '%s'", file);
        line_no = 0;
        while ($fgets(line, fd) > 0) begin
            line_no++;
            line = strip_comment(line);
            n = $sscanf(line, "%s %s %s", name, value, extra);
            if (n <= 0) continue;
            if (n != 2)
                $fatal(1, "cf_model: %s:%0d: expected 'name value', got '%s'",
                       file, line_no, line);
            k = key_index(name);
            if (k < 0) $fatal(1, "cf_model: %s:%0d: unknown key '%s'", file, line_no, name);
            if (seen[k]) $fatal(1, "cf_model: %s:%0d: key '%s' given twice", file, line_no, name);
            if (!is_number(value))
                $fatal(1, "cf_model: %s:%0d: '%s' is not a number (key %s)",
                       file, line_no, value, name);
            values[k] = value.atoreal();
            seen[k] = 1'b1;
        end
        $fclose(fd);
        for (int i = 0; i < NKEYS; i++)
            if (!seen[i]) $fatal(1, "cf_model: %s: key '%s' missing", file, keys[i]);
    endtask

    function automatic real param(input string name);
        return values[key_index(name)];
    endfunction

    task automatic require_positive(input string name);
        if (!(param(name) > 0.0))
            $fatal(1, "cf_model: %s = %g must be positive", name, param(name));
    endtask

    // ---- tuning law ----

    // f0 = f0_c32*((k0 + code)/(k0 + 32))^alpha through the three simulated
    // points: ITUNE ~ k0 + code, and g ~ I^alpha (1 in weak inversion, less
    // as the transconductors leave it)
    function automatic real shape(input real k);
        return $ln((k + 63.0) / (k + 32.0)) / $ln(k / (k + 32.0));
    endfunction

    task automatic fit_tuning;
        real target, lo, hi, mid;
        if (!(f0_c0 < f0_c63))
            $fatal(1, "cf_model: f0 must rise with code (%g, %g, %g Hz at codes 0, 32, 63)",
                   f0_c0, f0_c32, f0_c63);
        power_law = 1'b0;
        if (f0_c0 < f0_c32 && f0_c32 < f0_c63) begin
            target = $ln(f0_c63 / f0_c32) / $ln(f0_c0 / f0_c32);
            lo = 0.5;
            hi = 1.0e5;
            power_law = (shape(lo) - target) * (shape(hi) - target) <= 0.0;
        end
        if (!power_law) begin
            // a DAC or transconductor that breaks the law: follow the points
            $display("cf_model: f0 at codes 0, 32, 63 (%g, %g, %g Hz) fits no power law; linear between them",
                     f0_c0, f0_c32, f0_c63);
            k0 = 0.0;
            alpha = 0.0;
            return;
        end
        repeat (200) begin
            mid = $sqrt(lo * hi);
            if ((shape(lo) - target) * (shape(mid) - target) <= 0.0) hi = mid;
            else lo = mid;
        end
        k0 = $sqrt(lo * hi);
        alpha = $ln(f0_c0 / f0_c32) / $ln(k0 / (k0 + 32.0));
    endtask

    function automatic real f0_at(input int c);
        if (!power_law) return f0_scale * interp(f0_c0, f0_c32, f0_c63, c);
        return f0_scale * f0_c32 * $pow((k0 + c) / (k0 + 32.0), alpha);
    endfunction

    function automatic real interp(input real v0, input real v32, input real v63, input int c);
        if (c <= 32) return v0 + (v32 - v0) * c / 32.0;
        return v32 + (v63 - v32) * (c - 32) / 31.0;
    endfunction

    function automatic real q_at(input int c);
        return interp(q_c0, q_c32, q_c63, c);
    endfunction

    function automatic real gpk_at(input int c);
        return interp(gpk_c0, gpk_c32, gpk_c63, c);
    endfunction

    // ---- exact zero-order-hold step of x' = A x + B u ----
    // phi = exp(A dt), gam = integral_0^dt exp(A s) ds B, by series
    // (|A dt| < 0.05 at a 50 ns step: twelve terms are at rounding)
    task automatic discretise(
        input  real a11, input real a12, input real a21, input real a22,
        input  real b1,  input real b2,
        output real p11, output real p12, output real p21, output real p22,
        output real g1,  output real g2);
        real m11, m12, m21, m22;       // A dt
        real t11, t12, t21, t22;       // (A dt)^k / k!
        real s11, s12, s21, s22;       // sum (A dt)^k / (k+1)!
        real u11, u12, u21, u22;
        m11 = a11 * dt; m12 = a12 * dt; m21 = a21 * dt; m22 = a22 * dt;
        if ($sqrt(m11*m11 + m12*m12 + m21*m21 + m22*m22) > 0.5)
            $fatal(1, "cf_model: step %g ns too long for the series", step_ns);
        t11 = 1.0; t12 = 0.0; t21 = 0.0; t22 = 1.0;
        p11 = 1.0; p12 = 0.0; p21 = 0.0; p22 = 1.0;
        s11 = 1.0; s12 = 0.0; s21 = 0.0; s22 = 1.0;
        for (int k = 1; k <= 12; k++) begin
            u11 = (t11 * m11 + t12 * m21) / k;
            u12 = (t11 * m12 + t12 * m22) / k;
            u21 = (t21 * m11 + t22 * m21) / k;
            u22 = (t21 * m12 + t22 * m22) / k;
            t11 = u11; t12 = u12; t21 = u21; t22 = u22;
            p11 += t11; p12 += t12; p21 += t21; p22 += t22;
            s11 += t11 / (k + 1); s12 += t12 / (k + 1);
            s21 += t21 / (k + 1); s22 += t22 / (k + 1);
        end
        g1 = dt * (s11 * b1 + s12 * b2);
        g2 = dt * (s21 * b1 + s22 * b2);
    endtask

    // low-pass biquad y'' + (w/q) y' + w^2 y = gain w^2 u, states y and y'/w
    task automatic biquad(
        input  real f0, input real q, input real gain,
        output real p11, output real p12, output real p21, output real p22,
        output real g1,  output real g2);
        real w;
        w = 2.0 * PI * f0;
        discretise(0.0, w, -w, -w / q, 0.0, w * gain,
                   p11, p12, p21, p22, g1, g2);
    endtask

    // resonator at a code: H(s) = A0 w0^2/(s^2 + (w0/Q) s + w0^2), A0 = gpk/Q
    task automatic tune(input int c);
        f0_now  = f0_at(c);
        q_now   = q_at(c);
        gpk_now = gpk_at(c);
        biquad(f0_now, q_now, gpk_now / q_now,
               res_p11, res_p12, res_p21, res_p22, res_g1, res_g2);
        code_tuned  = c;
        scale_tuned = f0_scale;
    endtask

    // ---- noise ----

    function automatic real uniform_open;
        int r;
        r = $random(seed);
        return (real'($unsigned(r)) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian;
        real r, phase;
        if (gauss_spare_valid) begin
            gauss_spare_valid = 1'b0;
            return gauss_spare;
        end
        r = $sqrt(-2.0 * $ln(uniform_open()));
        phase = 2.0 * PI * uniform_open();
        gauss_spare = r * $sin(phase);
        gauss_spare_valid = 1'b1;
        return r * $cos(phase);
    endfunction

    // ---- averaging ----

    task automatic average_clear;
        out_sum = 0.0;
        out_count = 0;
    endtask

    function automatic real average_out;
        if (out_count == 0) $fatal(1, "cf_model: OUT average over no steps");
        return out_sum / out_count;
    endfunction

    task automatic rms_clear;
        n2_square_sum = 0.0;
        n2_count = 0;
    endtask

    function automatic real rms_n2;
        if (n2_count == 0) $fatal(1, "cf_model: n2 rms over no steps");
        return $sqrt(n2_square_sum / n2_count);
    endfunction

    // ---- one step ----

    function automatic real polarity(input logic phase);
        if (phase === 1'b1) return 1.0;
        if (phase === 1'b0) return -1.0;
        unknown_inputs++;
        return 0.0;
    endfunction

    task automatic step;
        real selected, u, n2_next, rate_next, demod, y_next, yrate_next;
        if ($isunknown(code) || $isunknown(cal_en))
            unknown_inputs++;
        else if (code != code_tuned || f0_scale != scale_tuned)
            tune(code);

        // input modulator, test input while calibrating
        selected = (cal_en === 1'b1) ? vtest : vin;
        u = polarity(chop_i) * selected;
        // amplifier's own input noise, after the modulator
        if (noise_sigma > 0.0) u += noise_sigma * gaussian();

        // resonator to the end of the step
        n2_next   = res_p11 * n2 + res_p12 * n2_rate + res_g1 * u;
        rate_next = res_p21 * n2 + res_p22 * n2_rate + res_g2 * u;

        // followers and demodulator, n2 averaged over the step
        demod = polarity(chop_q) * fol_gain * 0.5 * (n2 + n2_next);

        // LPF
        y_next     = lpf_p11 * lpf_y + lpf_p12 * lpf_rate + lpf_g1 * demod;
        yrate_next = lpf_p21 * lpf_y + lpf_p22 * lpf_rate + lpf_g2 * demod;

        n2 = n2_next;
        n2_rate = rate_next;
        lpf_y = y_next;
        lpf_rate = yrate_next;
        out = lpf_y;
        out_sum += lpf_y;
        out_count++;
        n2_square_sum += n2 * n2;
        n2_count++;
    endtask

    // comparator on the followers' differential output, AC-coupled: its
    // reset, while calibrating, ends at chop_q's falling edge and holds the
    // followers' output then; the decision at cmp_clk's rising edge sees the
    // change since, plus the residue, and its SR latch holds it
    real n2_held = 0.0;
    always @(negedge chop_q)
        if (cal_en === 1'b1) n2_held = n2;
    always @(posedge cmp_clk)
        cmp <= (fol_gain * (n2 - n2_held) + cmp_offset) > 0.0;

    // ---- set-up and time loop ----

    initial begin
        string file;
        int    halves;
        real   seed_arg;
        if (!$value$plusargs("params=%s", file))
            $fatal(1, "cf_model: no parameter file (+params=FILE)");
        read_params(file);
        f0_c0 = param("f0_c0_hz");   f0_c32 = param("f0_c32_hz");  f0_c63 = param("f0_c63_hz");
        q_c0 = param("q_c0");        q_c32 = param("q_c32");       q_c63 = param("q_c63");
        gpk_c0 = param("gpk_c0");    gpk_c32 = param("gpk_c32");   gpk_c63 = param("gpk_c63");
        fol_gain = param("fol_gain");
        lpf_gain = param("lpf_gain");
        lpf_f0 = param("lpf_f0_hz");
        lpf_q = param("lpf_q");
        vtest = param("vtest_v");
        cmp_offset = param("cmp_offset_v");
        en_raw = param("en_raw_nv") * 1.0e-9;
        temp_c = param("temp_c");
        foreach (keys[k])
            if (keys[k] != "cmp_offset_v" && keys[k] != "en_raw_nv"
                && keys[k] != "temp_c")
                require_positive(keys[k]);
        if (en_raw < 0.0) $fatal(1, "cf_model: en_raw_nv must not be negative");

        cmp_offset = plusarg_real("cmp_offset_v", cmp_offset);
        f0_scale   = plusarg_real("f0_scale", 1.0);
        seed_arg   = plusarg_real("seed", 1.0);
        step_ns    = plusarg_real("step_ns", 50.0);
        if (seed_arg != $rtoi(seed_arg)) $fatal(1, "cf_model: +seed=%g is not an integer", seed_arg);
        seed = $rtoi(seed_arg);
        if (!(f0_scale > 0.0)) $fatal(1, "cf_model: f0_scale must be positive");
        halves = $rtoi(CLK_HALF_NS / step_ns + 0.5);
        if (!(step_ns > 0.0) || halves < 1 || $abs(halves * step_ns - CLK_HALF_NS) > 1.0e-6)
            $fatal(1, "cf_model: step %g ns must divide the clock half period %g ns",
                   step_ns, CLK_HALF_NS);
        dt = step_ns * 1.0e-9;
        // white noise held over a step: one-sided density en_raw up to 1/(2 dt)
        noise_sigma = en_raw * $sqrt(1.0 / (2.0 * dt));

        fit_tuning();
        biquad(lpf_f0, lpf_q, lpf_gain, lpf_p11, lpf_p12, lpf_p21, lpf_p22, lpf_g1, lpf_g2);
        $display("cf_model: %s at %g C, k0 = %.2f LSB, alpha = %.3f, fit f0 at codes 0/63 %.1f/%.1f Hz (given %.1f/%.1f), step %g ns, noise %g nV/rtHz, seed %0d",
                 file, temp_c, k0, alpha, f0_at(0) / f0_scale, f0_at(63) / f0_scale,
                 f0_c0, f0_c63, step_ns, en_raw * 1.0e9, seed);
        ready = 1'b1;

        // a step's inputs are read mid-step, after the edge at its start
        #(step_ns / 2.0);
        forever begin
            step();
            #(step_ns);
        end
    end

endmodule
