`timescale 1ns/1ps
// tb_logic: self-checking bench of the real cf_cal around the front-end model.
// Calibrations across the tuning range must land within one LSB of the code
// whose model f0 is closest to 20 kHz; the other cases cover the fail flag,
// code_load at any time, a reset during calibration and the vote rule (a
// scripted comparator, since a settled resonator gives four equal decisions).

module tb_logic;
    import cf_model_pkg::*;

    localparam real CLK_HALF_NS  = 6250.0;
    localparam real F_CHOP       = 20.0e3;
    localparam real T_CAL_MAX_NS = 8.0e6;
    localparam real WAIT_MAX_NS  = 10.0e6;
    localparam real HOLD_NS      = 50000.0;     // a load is stored on clk edges
    localparam logic [5:0] CODE_START = 6'b100000;
    localparam logic F0_LOW_LEVEL = 1'b0;       // cf_cal's comparator convention

    logic       clk = 1'b0;
    logic       rst_n;
    logic       code_load = 1'b0;
    logic [5:0] code_in = 6'd0;
    logic       chop_i, chop_q, cal_en, cmp_clk, cal_done, cal_fail;
    logic       cmp_model;
    logic       cmp_script = 1'b0;
    logic       scripted = 1'b0;
    logic [5:0] code;
    real        vin = 0.0;
    real        out;

    wire cmp = scripted ? cmp_script : cmp_model;

    initial rst_n = 1'b0;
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
        .cmp     (cmp_model),
        .out     (out)
    );

    int    errors = 0;
    int    case_errors;
    string case_name;
    real   t_release;
    real   t_cal_ns;
    int    decisions = 0;

    // scripted comparator: "f0 low" masks a bit slot, MSB slot first
    logic [3:0] script_masks [6];

    always @(posedge cmp_clk) begin
        if (scripted)
            cmp_script <= script_masks[decisions / 4][decisions % 4] ? F0_LOW_LEVEL : !F0_LOW_LEVEL;
        decisions++;
    end

    task automatic fail(input string what);
        errors++;
        case_errors++;
        $display("FAIL %s: %s (at %.4f ms)", case_name, what, $realtime * 1.0e-6);
    endtask

    task automatic start_case(input string name);
        case_name = name;
        case_errors = 0;
    endtask

    task automatic end_case(input string summary);
        $display("case %-16s errors = %0d  %s", case_name, case_errors, summary);
    endtask

    task automatic expect_outputs(input string when, input logic [5:0] code_exp,
                                  input logic cal_en_exp, input logic cal_done_exp,
                                  input logic cal_fail_exp);
        if (code !== code_exp)
            fail($sformatf("%s: code %b, expected %b", when, code, code_exp));
        if (cal_en !== cal_en_exp)
            fail($sformatf("%s: cal_en %b, expected %b", when, cal_en, cal_en_exp));
        if (cal_done !== cal_done_exp)
            fail($sformatf("%s: cal_done %b, expected %b", when, cal_done, cal_done_exp));
        if (cal_fail !== cal_fail_exp)
            fail($sformatf("%s: cal_fail %b, expected %b", when, cal_fail, cal_fail_exp));
    endtask

    // f0 scale that puts 20 kHz at a fractional code of the model's tuning law
    function automatic real scale_for(input real position);
        return F_CHOP / (u_model.f0_c32 * $pow((u_model.k0 + position) / (u_model.k0 + 32.0), u_model.alpha));
    endfunction

    function automatic int best_code();
        int  best;
        real err, best_err;
        best = 0;
        best_err = 1.0e30;
        for (int c = 0; c < 64; c++) begin
            err = $abs(u_model.f0_at(c) - F_CHOP);
            if (err < best_err) begin
                best_err = err;
                best = c;
            end
        end
        return best;
    endfunction

    // reset pulse off the clock grid, then checks while it is held
    task automatic reset_pulse;
        #(3100.0);
        rst_n = 1'b0;
        #(20000.0);
        expect_outputs("in reset", code_load ? code_in : CODE_START, !code_load,
                       code_load, 1'b0);
        if (cmp_clk !== 1'b0) fail($sformatf("in reset: cmp_clk %b", cmp_clk));
        rst_n = 1'b1;
        t_release = $realtime;
        decisions = 0;
    endtask

    task automatic wait_done;
        fork : wait_block
            wait (cal_done === 1'b1);
            #(WAIT_MAX_NS);
        join_any
        disable wait_block;
        t_cal_ns = $realtime - t_release;
        if (cal_done !== 1'b1) fail("no cal_done within 10 ms");
    endtask

    // whole calibration from a reset; 20 kHz at `position` in codes
    task automatic calibrate(input string name, input real position,
                             input logic [5:0] code_exp, input bit range_check,
                             input logic fail_exp);
        int best;
        start_case(name);
        u_model.f0_scale = scale_for(position);
        best = best_code();
        reset_pulse();
        #(1.0e6);
        expect_outputs("1 ms after reset", code, 1'b1, 1'b0, 1'b0);
        wait_done();
        if (t_cal_ns >= T_CAL_MAX_NS) fail($sformatf("t_cal %.4f ms, limit 8 ms", t_cal_ns * 1.0e-6));
        if (decisions != 24) fail($sformatf("%0d comparator decisions, expected 24", decisions));
        #(1000.0);
        if (range_check) begin
            if ($isunknown(code) || code > best + 1 || code + 1 < best)
                fail($sformatf("code %0d, best %0d", code, best));
            expect_outputs("after calibration", code, 1'b0, 1'b1, fail_exp);
        end else begin
            expect_outputs("after calibration", code_exp, 1'b0, 1'b1, fail_exp);
        end
        end_case($sformatf("f0_scale %.5f, best %0d, code %0d (f0 %.4f%% off), cal_fail %b, t_cal %.4f ms",
                           u_model.f0_scale, best, code,
                           100.0 * (u_model.f0_at(code) - F_CHOP) / F_CHOP, cal_fail,
                           t_cal_ns * 1.0e-6));
    endtask

    // code_load forces code_in at once, whatever the calibration is doing
    task automatic load_and_check(input string when, input logic [5:0] value);
        code_in = value;
        code_load = 1'b1;
        #(1.0);
        expect_outputs(when, value, 1'b0, 1'b1, 1'b0);
    endtask

    task automatic no_comparator_clock(input string when, input real span_ns);
        int decisions_before;
        decisions_before = decisions;
        #(span_ns);
        if (decisions != decisions_before)
            fail($sformatf("%s: %0d comparator decisions with a code loaded", when, decisions - decisions_before));
    endtask

    initial begin
        int best;
        real p;
        logic [5:0] kept;
        wait (u_model.ready);
        $display("tb_logic: cf_cal with the front-end model, k0 = %.2f, alpha = %.3f", u_model.k0, u_model.alpha);
        #(70000.0);
        rst_n = 1'b1;

        // across the tuning range, 20 kHz a third of an LSB to either side
        calibrate("range_2",  2.3,  0, 1, 1'b0);
        calibrate("range_8",  7.7,  0, 1, 1'b0);
        calibrate("range_20", 20.3, 0, 1, 1'b0);
        calibrate("range_32", 31.7, 0, 1, 1'b0);
        calibrate("range_45", 45.3, 0, 1, 1'b0);
        calibrate("range_55", 54.7, 0, 1, 1'b0);
        calibrate("range_61", 61.3, 0, 1, 1'b0);

        // 20 kHz outside codes 0..63
        calibrate("f0_high_at_0", -4.0, 6'd0, 0, 1'b1);
        start_case("load_after_fail");
        load_and_check("load after a failed calibration", 6'd17);
        #(HOLD_NS);
        code_load = 1'b0;
        #(1.0);
        expect_outputs("load released after a failed calibration", 6'd17, 1'b0, 1'b1, 1'b0);
        end_case("cal_fail cleared by a load");
        calibrate("f0_low_at_63", 67.0, 6'd63, 0, 1'b1);

        // load before calibration: held through reset release
        start_case("load_before");
        u_model.f0_scale = scale_for(32.3);
        code_in = 6'd45;
        code_load = 1'b1;
        reset_pulse();
        #(1.0);
        expect_outputs("at release with code_load", 6'd45, 1'b0, 1'b1, 1'b0);
        no_comparator_clock("after release", 6.0e6);
        expect_outputs("6 ms after release", 6'd45, 1'b0, 1'b1, 1'b0);
        code_in = 6'd9;
        #(1.0);
        expect_outputs("code_in changed while loaded", 6'd9, 1'b0, 1'b1, 1'b0);
        #(HOLD_NS);
        code_load = 1'b0;
        #(1.0);
        expect_outputs("code_load released", 6'd9, 1'b0, 1'b1, 1'b0);
        no_comparator_clock("after the load", 1.0e6);
        end_case("code 9 held");

        // load during calibration
        start_case("load_during");
        u_model.f0_scale = scale_for(20.3);
        reset_pulse();
        #(3.0e6 + 1234.0);
        if (cal_en !== 1'b1) fail("not calibrating 3 ms after release");
        load_and_check("load at 3 ms", 6'd7);
        code_in = 6'd50;
        #(1.0);
        expect_outputs("code_in changed while loaded", 6'd50, 1'b0, 1'b1, 1'b0);
        #(HOLD_NS);
        code_load = 1'b0;
        #(1.0);
        expect_outputs("code_load released", 6'd50, 1'b0, 1'b1, 1'b0);
        no_comparator_clock("after the load", 4.0e6);
        expect_outputs("4 ms after the load", 6'd50, 1'b0, 1'b1, 1'b0);
        end_case("code 50 held, calibration stopped");

        // load after calibration
        calibrate("before_load", 32.3, 0, 1, 1'b0);
        start_case("load_after");
        load_and_check("load after calibration", 6'd60);
        #(HOLD_NS);
        code_load = 1'b0;
        #(1.0);
        expect_outputs("code_load released", 6'd60, 1'b0, 1'b1, 1'b0);
        no_comparator_clock("after the load", 1.0e6);
        end_case("code 60 held");

        // reset during calibration restarts it
        start_case("reset_during");
        u_model.f0_scale = scale_for(45.3);
        best = best_code();
        reset_pulse();
        #(2.5e6 + 777.0);
        if (cal_en !== 1'b1) fail("not calibrating 2.5 ms after release");
        kept = code;
        reset_pulse();
        wait_done();
        if (t_cal_ns >= T_CAL_MAX_NS)
            fail($sformatf("t_cal %.4f ms from the second release, limit 8 ms", t_cal_ns * 1.0e-6));
        if (decisions != 24) fail($sformatf("%0d comparator decisions, expected 24", decisions));
        #(1000.0);
        if ($isunknown(code) || code > best + 1 || code + 1 < best)
            fail($sformatf("code %0d, best %0d", code, best));
        expect_outputs("after calibration", code, 1'b0, 1'b1, 1'b0);
        end_case($sformatf("code %b at the reset, best %0d, code %0d, t_cal %.4f ms",
                           kept, best, code, t_cal_ns * 1.0e-6));

        // vote rule: keep the bit on 3 or 4 "f0 low" of 4, a 2-2 tie clears it
        start_case("votes");
        script_masks = '{4'b1011, 4'b0110, 4'b1111, 4'b0100, 4'b1001, 4'b1110};
        scripted = 1'b1;
        reset_pulse();
        wait_done();
        if (decisions != 24) fail($sformatf("%0d comparator decisions, expected 24", decisions));
        #(1000.0);
        expect_outputs("after calibration", 6'b101001, 1'b0, 1'b1, 1'b0);
        scripted = 1'b0;
        end_case($sformatf("votes 3 2 4 1 2 3, code %b", code));

        start_case("model_inputs");
        if (u_model.unknown_inputs != 0)
            fail($sformatf("model saw %0d unknown digital inputs", u_model.unknown_inputs));
        end_case("chop_i, chop_q, cal_en and code known at every step");
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
