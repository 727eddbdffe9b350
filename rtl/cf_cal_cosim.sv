`timescale 1ns/1ps
// cf_cal_cosim: cf_cal with one input vector and one output vector, for
// ngspice's d_cosim (Icarus through ivlng, or Verilator through vlnggen, which
// reorders ports: one vector each way keeps the pin order fixed).
//
//   din  [9:0]  = {code_in[5:0], code_load, cmp, rst_n, clk}
//                  din[0] = clk, din[1] = rst_n, din[2] = cmp,
//                  din[3] = code_load, din[9:4] = code_in[5:0]
//   dout [11:0] = {cal_fail, cal_done, code[5:0], cmp_clk, cal_en, chop_q, chop_i}
//                  dout[0] = chop_i, dout[1] = chop_q, dout[2] = cal_en,
//                  dout[3] = cmp_clk, dout[9:4] = code[5:0],
//                  dout[10] = cal_done, dout[11] = cal_fail
//
// On the d_cosim instance (simulation="ivlng") each vector's nodes are listed
// most significant bit first, i.e. in the order of the concatenations above
// (checked with a pass-through module in ngspice 45):
//   acal [code_in5 .. code_in0 code_load cmp rst_n clk]
//   +    [cal_fail cal_done code5 .. code0 cmp_clk cal_en chop_q chop_i] null cal
// with .model cal d_cosim simulation="ivlng" sim_args=["build/rtl/cf_cal_cosim.vvp"]
// (benches/cal_cosim.sp).

module cf_cal_cosim (
    input  logic [9:0]  din,
    output logic [11:0] dout
);
    cf_cal u_cal (
        .clk       (din[0]),
        .rst_n     (din[1]),
        .cmp       (din[2]),
        .code_load (din[3]),
        .code_in   (din[9:4]),
        .chop_i    (dout[0]),
        .chop_q    (dout[1]),
        .cal_en    (dout[2]),
        .cmp_clk   (dout[3]),
        .code      (dout[9:4]),
        .cal_done  (dout[10]),
        .cal_fail  (dout[11])
    );
endmodule
