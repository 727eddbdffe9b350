`timescale 1ns/1ps
// tb_reset: cf_cal through its d_cosim wrapper, with inputs that start unknown
// the way d_cosim hands them over: at time 0 every input but rst_n is X or Z,
// clk starts toggling during reset, the others settle one by one and the
// comparator stays unknown until after the release. Every output pin is
// checked for X or Z while reset is held and through a whole calibration.

module tb_reset;

    localparam real CLK_HALF_NS  = 6250.0;
    localparam real SETTLED_NS   = 3000.0;      // code_load and code_in known
    localparam real RELEASE_NS   = 70000.0;
    localparam real CMP_KNOWN_NS = 90000.0;
    localparam real CHECK_NS     = 1562.5;      // eight checks a clk period
    localparam real END_NS       = 7.0e6;
    localparam int  NPINS        = 12;

    logic [9:0]  din;           // {code_in[5:0], code_load, cmp, rst_n, clk}
    logic [11:0] dout;          // {cal_fail, cal_done, code[5:0], cmp_clk, cal_en, chop_q, chop_i}

    string pin_names [NPINS] = '{
        "chop_i", "chop_q", "cal_en", "cmp_clk", "code[0]", "code[1]",
        "code[2]", "code[3]", "code[4]", "code[5]", "cal_done", "cal_fail"
    };

    cf_cal_cosim u_cosim (.din(din), .dout(dout));

    bit  unknown_seen [NPINS];
    real first_unknown [NPINS];
    int  checks = 0;
    int  seed = 11;

    task automatic check_outputs;
        checks++;
        for (int i = 0; i < NPINS; i++)
            if ($isunknown(dout[i]) && !unknown_seen[i]) begin
                unknown_seen[i] = 1'b1;
                first_unknown[i] = $realtime;
            end
    endtask

    // inputs
    initial begin
        din = 10'bzzzxxx_x_z_x_x;
        din[1] = 1'b0;                          // rst_n low from 0
        #(500.0);
        din[0] = 1'b0;
        forever #(CLK_HALF_NS) din[0] = ~din[0];
    end

    initial begin
        #(1200.0) din[3] = 1'b0;                // code_load
        #(800.0)  din[9:4] = 6'b010110;         // code_in, unused while code_load = 0
        #(2000.0) din[2] = 1'bx;                // comparator unknown until clocked
        #(RELEASE_NS - 4000.0) din[1] = 1'b1;
        #(CMP_KNOWN_NS - RELEASE_NS) din[2] = 1'b0;
    end

    // comparator decisions, pseudo-random
    always @(posedge dout[3])
        if ($realtime > CMP_KNOWN_NS) din[2] <= $random(seed) & 1;

    // checks off the clock edges and just after each edge
    initial begin
        #(SETTLED_NS);
        forever begin
            check_outputs();
            #(CHECK_NS);
        end
    end

    always @(din[0]) begin
        #(1.0);
        if ($realtime > SETTLED_NS) check_outputs();
    end

    initial begin
        int x_outputs;
        #(END_NS);
        x_outputs = 0;
        for (int i = 0; i < NPINS; i++)
            if (unknown_seen[i]) begin
                x_outputs++;
                $display("unknown output %s first at %.4f us", pin_names[i],
                         first_unknown[i] * 1.0e-3);
            end
        if (dout[10] !== 1'b1)
            $fatal(1, "tb_reset: no whole calibration in %.1f ms (cal_done %b)",
                   END_NS * 1.0e-6, dout[10]);
        $display("tb_reset: %0d checks from %.1f us to %.1f ms, reset released at %.1f us",
                 checks, SETTLED_NS * 1.0e-3, END_NS * 1.0e-6, RELEASE_NS * 1.0e-3);
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end

endmodule
