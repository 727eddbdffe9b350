`timescale 1ns/1ps
// cf_cal: chopping clocks and start-up calibration of the chopfront resonator.
//
// One clock, clk, at 80 kHz; asynchronous active-low reset rst_n. Every output
// is a register or a mux of registers and the code_load/code_in inputs, so all
// are known during and after reset.
//
//  chop_i, chop_q  2-bit Johnson counter: two 20 kHz squares, chop_q lags
//                  chop_i by one clk period (12.5 us). State (chop_q, chop_i):
//                  00 -> 01 -> 11 -> 10 -> 00 (chop_i rises on the first
//                  clk edge after reset release).
//  cal_en          1 while calibrating (CAL: test input on, comparator used).
//  cmp_clk         high for one clk period from each chop_q rising edge in the
//                  four decision periods of a bit: the comparator decides on
//                  its rising edge; its SR latch holds cmp, which is read one
//                  clk edge later (12.5 us after the decision).
//  code[5:0]       tuning code to cf_idac (IOUT and f0 rise with code).
//  cal_done        1 once the calibration has ended (or a code is loaded).
//  cal_fail        1 if the calibration ended at code 0 or 63.
//
// Calibration (architecture, "Calibration"): after rst_n, cal_en = 1 and
// code = 6'b100000; wait 16 chopping periods; then for each bit from the MSB:
// set it, wait 12 periods, take 4 decisions at chop_q rising edges and keep
// the bit if at least 3 of 4 decisions say "f0 low" (a 2-2 tie counts as
// "f0 high": clear). Then cal_en = 0, cmp_clk stays low, cal_done = 1.
// Length: (16 + 6*16) periods of 50 us = 5.6 ms after reset.
//
// code_load = 1 forces code = code_in at once (combinational), and stops or
// skips the calibration (cal_en = 0, cal_done = 1, cal_fail = 0); the loaded
// code is also stored, so it stays when code_load falls (until rst_n).

module cf_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       code_load,
    input  logic [5:0] code_in,
    output logic       chop_i,
    output logic       chop_q,
    output logic       cal_en,
    output logic       cmp_clk,
    output logic [5:0] code,
    output logic       cal_done,
    output logic       cal_fail
);

    // Comparator level that means "f0 low" (raise the code: keep the bit).
    // Reasoning for the first cut: the comparator sees OUTP/OUTN, the
    // followers of n2; n2 lags the chopped test input's fundamental by 90
    // degrees at lock (n2 integrates n1, chain non-inverting, TP > TN), so at
    // chop_q's rising edge (a quarter period after chop_i's) the sample is
    // ~ sin(phase error): with f0 below 20 kHz the lag exceeds 90 degrees and
    // OUTP < OUTN, i.e. cmp = 0. Confirmed by the first whole-chain run
    // (benches/chain.sp at tt, transistors, logic in d_cosim): with 0 the
    // SAR landed on code 31 and the ring-down read f0 = 19.99 kHz.
    localparam logic F0_LOW_LEVEL = 1'b0;

    localparam int unsigned WAIT0_PERIODS = 16;  // settling before the MSB
    localparam int unsigned SLOT_PERIODS  = 16;  // periods a bit
    localparam int unsigned DECIDE_FROM   = 12;  // decisions in periods 12..15

    typedef enum logic [1:0] {S_WAIT0, S_BITS, S_DONE} state_t;

    logic [1:0] john;        // Johnson counter {chop_q, chop_i}
    state_t     state;
    logic [3:0] period;      // chopping period within the wait or a bit slot
    logic [2:0] bitx;        // bit being decided, 5 .. 0
    logic [2:0] votes;       // "f0 low" decisions so far in this slot, 0..4
    logic [5:0] code_r;
    logic       cmp_clk_r;
    logic       fail_r;

    // Period boundary: the clk edge that takes the Johnson counter 10 -> 00,
    // so the first period runs from reset release (state 00) to the fourth
    // clk edge, and a new code takes effect a quarter period before chop_i
    // rises.
    wire period_end = (john == 2'b10);
    // Edge where chop_q rises (01 -> 11): cmp_clk goes high with chop_q.
    wire q_rise     = (john == 2'b01);
    // One edge later (11 -> 10): read the comparator held by its SR latch.
    wire read_cmp   = (john == 2'b11) && cmp_clk_r;
    wire deciding   = (state == S_BITS) && (period >= 4'(DECIDE_FROM));
    wire f0_low     = (cmp == F0_LOW_LEVEL);
    wire [3:0] last_period = (state == S_WAIT0) ? 4'(WAIT0_PERIODS - 1)
                                                : 4'(SLOT_PERIODS - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            john <= 2'b00;
        end else begin
            john <= {john[0], ~john[1]};
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= S_WAIT0;
            period    <= '0;
            bitx      <= 3'd5;
            votes     <= '0;
            code_r    <= 6'b100000;
            cmp_clk_r <= 1'b0;
            fail_r    <= 1'b0;
        end else if (code_load) begin
            state     <= S_DONE;
            code_r    <= code_in;
            cmp_clk_r <= 1'b0;
            fail_r    <= 1'b0;
        end else begin
            // comparator clock: one clk period from chop_q's rising edge
            cmp_clk_r <= q_rise && deciding;

            if (read_cmp && f0_low)
                votes <= votes + 3'd1;

            if (period_end && state != S_DONE) begin
                if (period == last_period) begin
                    period <= '0;
                    if (state == S_WAIT0) begin
                        state <= S_BITS;           // MSB already set
                    end else begin
                        // keep the bit on a majority of "f0 low" (3 or 4 of 4)
                        code_r[bitx] <= (votes >= 3'd3);
                        votes        <= '0;
                        if (bitx == 3'd0) begin
                            state  <= S_DONE;
                            fail_r <= (code_r[5:1] == 5'b00000 && votes < 3'd3)
                                   || (code_r[5:1] == 5'b11111 && votes >= 3'd3);
                        end else begin
                            code_r[bitx - 3'd1] <= 1'b1;
                            bitx <= bitx - 3'd1;
                        end
                    end
                end else begin
                    period <= period + 4'd1;
                end
            end
        end
    end

    assign chop_i   = john[0];
    assign chop_q   = john[1];
    assign cmp_clk  = cmp_clk_r;
    assign code     = code_load ? code_in : code_r;
    assign cal_en   = (state != S_DONE) && !code_load;
    assign cal_done = (state == S_DONE) || code_load;
    assign cal_fail = fail_r && !code_load;

endmodule
