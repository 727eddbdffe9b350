`timescale 1ns/1ps
// cf_system: the front-end model with the real cf_cal. After reset it
// calibrates (or loads +code=N), then holds +vin_uv and -vin_uv at the input
// and reports the chopped gain from OUT averaged over whole chopping periods;
// with +vin_uv=0 it holds zero and reports OUT and the rms of n2 instead.
// Results are `name = value` lines.

module cf_system;
    import cf_model_pkg::*;

    localparam real CLK_HALF_NS     = 6250.0;     // 80 kHz
    localparam real RESET_NS        = 70000.0;    // 20 us VDD ramp, then 50 us
    localparam real CAL_LIMIT_MS    = 10.0;
    localparam int  SETTLE_PERIODS  = 200;        // 10 ms, 9 LPF time constants
    localparam int  AVERAGE_PERIODS = 20;
    localparam real RECORD_SETTLE_MS = 10.0;
    localparam int  RESONATOR_PERIODS = 40;     // 2 ms, 12 resonator time constants
    localparam real F_CHOP          = 20.0e3;
    localparam real PI              = 3.14159265358979323846;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       code_load = 1'b0;
    logic [5:0] code_in = 6'd0;
    logic       chop_i, chop_q, cal_en, cmp_clk, cal_done, cal_fail, cmp;
    logic [5:0] code;
    real        vin = 0.0;
    real        out;

    initial rst_n = 1'b0;               // an edge from X: asynchronous reset at 0
    always #(CLK_HALF_NS) clk = ~clk;

    cf_cal u_cal (
        .clk       (clk),
        .rst_n     (rst_n),
        .cmp       (cmp),
        .code_load (code_load),
        .code_in   (code_in),
        .chop_i    (chop_i),
        .chop_q    (chop_q),
        .cal_en    (cal_en),
        .cmp_clk   (cmp_clk),
        .code      (code),
        .cal_done  (cal_done),
        .cal_fail  (cal_fail)
    );

    cf_model u_model (
        .chop_i  (chop_i),
        .chop_q  (chop_q),
        .cal_en  (cal_en),
        .cmp_clk (cmp_clk),
        .code    (code),
        .vin     (vin),
        .cmp     (cmp),
        .out     (out)
    );

    // OUT at a constant input, averaged over whole chopping periods; n2 rms
    // from the resonator's settling (40 periods) to the end
    task automatic level(input real v, output real average, output real n2_rms);
        vin = v;
        repeat (RESONATOR_PERIODS) @(posedge chop_i);
        u_model.rms_clear();
        repeat (SETTLE_PERIODS - RESONATOR_PERIODS) @(posedge chop_i);
        u_model.average_clear();
        repeat (AVERAGE_PERIODS) @(posedge chop_i);
        average = u_model.average_out();
        n2_rms = u_model.rms_n2();
    endtask

    // the gain at +-vin, or OUT and the n2 rms at zero input
    task automatic report_gain(input real vin_uv);
        real v, out_pos, out_neg, gain, gain_formula, out_vin, n2_rms;
        $display("vin_uv = %g", vin_uv);
        v = vin_uv * 1.0e-6;
        if (v != 0.0) begin
            level(v, out_pos, n2_rms);
            level(-v, out_neg, n2_rms);
            gain = (out_pos - out_neg) / (2.0 * v);
            gain_formula = 8.0 / (PI * PI) * u_model.gpk_at(code) * u_model.fol_gain
                         * u_model.lpf_gain;
            $display("out_pos_v = %.6f", out_pos);
            $display("out_neg_v = %.6f", out_neg);
            $display("gain = %.4f", gain);
            if (gain > 0.0) $display("gain_db = %.4f", 20.0 * $log10(gain));
            else            $display("gain_db = nan");
            $display("gain_formula = %.4f", gain_formula);
            $display("gain_err_pct = %.4f", 100.0 * (gain - gain_formula) / gain_formula);
        end else begin
            level(0.0, out_vin, n2_rms);
            $display("out_v = %.6f", out_vin);
            $display("n2_rms_v = %.6g", n2_rms);
        end
    endtask

    // zero input after the LPF has settled: OUT averaged over each sample
    // interval, one value a line, for the noise records
    task automatic record_out(input string file, input real record_ms, input real sample_us);
        int fd, count;
        vin = 0.0;
        #(RECORD_SETTLE_MS * 1.0e6);
        fd = $fopen(file, "w");
        if (fd == 0) $fatal(1, "cf_system: can't write %s", file);
        count = $rtoi(record_ms * 1.0e3 / sample_us + 0.5);
        for (int i = 0; i < count; i++) begin
            u_model.average_clear();
            #(sample_us * 1.0e3);
            $fdisplay(fd, "%.9e", u_model.average_out());
        end
        $fclose(fd);
        $display("record_samples = %0d", count);
        $display("record_sample_us = %g", sample_us);
    endtask

    initial begin
        real stop_ms;
        wait (u_model.ready);
        stop_ms = plusarg_real("stop_ms", 0.0);
        if (stop_ms > 0.0) begin
            #(stop_ms * 1.0e6);
            $display("cf_system: stopped at %g ms", stop_ms);
            $finish;
        end
    end

    initial begin
        real    code_arg, vin_uv, t_release, t_cal_ms, f0;
        bit     loaded;
        string  record_file;
        wait (u_model.ready);
        vin_uv = plusarg_real("vin_uv", 1000.0);
        loaded = plusarg_given("code");
        if (loaded) begin
            code_arg = plusarg_real("code", 0.0);
            if (code_arg < 0.0 || code_arg > 63.0 || code_arg != $rtoi(code_arg))
                $fatal(1, "cf_system: +code=%g is not a code 0..63", code_arg);
            code_in = $rtoi(code_arg);
            code_load = 1'b1;
        end

        #(RESET_NS) rst_n = 1'b1;
        t_release = $realtime;
        fork : wait_cal
            wait (cal_done === 1'b1);
            begin
                #(CAL_LIMIT_MS * 1.0e6);
                $fatal(1, "cf_system: no cal_done within %g ms of reset release", CAL_LIMIT_MS);
            end
        join_any
        disable wait_cal;
        t_cal_ms = ($realtime - t_release) * 1.0e-6;
        f0 = u_model.f0_at(code);
        $display("code = %0d", code);
        $display("code_load = %0d", loaded);
        $display("cal_fail = %0d", cal_fail);
        $display("t_cal_ms = %.4f", t_cal_ms);
        $display("f0_hz = %.2f", f0);
        $display("f0_err_pct = %.4f", 100.0 * (f0 - F_CHOP) / F_CHOP);

        if ($value$plusargs("record=%s", record_file))
            record_out(record_file, plusarg_real("record_ms", 1000.0), plusarg_real("sample_us", 1000.0));
        else
            report_gain(vin_uv);
        if (u_model.unknown_inputs != 0)
            $fatal(1, "cf_system: model saw %0d unknown digital inputs", u_model.unknown_inputs);
        if (plusarg_real("stop_ms", 0.0) == 0.0) $finish;
    end

endmodule
