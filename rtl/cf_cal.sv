`timescale 1ns/1ps
// cf_cal: chopping clocks and start-up calibration of the chopfront resonator.
//
// A Johnson counter on the 80 kHz clock gives the two 20 kHz chopping clocks,
// chop_q a quarter period behind chop_i. After reset the logic holds cal_en,
// sets the code to 100000 and, bit by bit from the MSB, keeps a bit when at
// least three of four comparator decisions at chop_q's rising edge say "f0
// low". code_load overrides the code at once and ends or skips the run.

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

    // cmp = 0 means "f0 low" (keep the bit). Below resonance the followers
    // lag the chopped test input by more than 90 degrees, so their sample at
    // chop_q's rising edge is negative; the comparator compares it with the
    // sample at the previous chop_q fall, which has the opposite sign.
    localparam logic F0_LOW_LEVEL = 1'b0;

    localparam int unsigned WAIT0_PERIODS = 16;  // settling before the MSB
    localparam int unsigned SLOT_PERIODS  = 16;  // periods a bit
    localparam int unsigned DECIDE_FROM   = 12;  // decisions in periods 12..15

    typedef enum logic [1:0] {S_WAIT0, S_BITS, S_DONE} state_t;

    logic [1:0] johnson;     // {chop_q, chop_i}
    state_t     state;
    logic [3:0] period;      // chopping period within the wait or a bit slot
    logic [2:0] bit_index;   // bit being decided, 5 .. 0
    logic [2:0] votes;       // "f0 low" decisions so far in this slot, 0..4
    logic [5:0] code_r;
    logic       cmp_clk_r;
    logic       fail_r;

    // Period boundary: the clk edge that takes the Johnson counter 10 -> 00,
    // so the first period runs from reset release (state 00) to the fourth
    // clk edge, and a new code takes effect a quarter period before chop_i
    // rises.
    wire period_end = (johnson == 2'b10);
    // Edge where chop_q rises (01 -> 11): cmp_clk goes high with chop_q.
    wire q_rise     = (johnson == 2'b01);
    // One edge later (11 -> 10): read the comparator held by its SR latch.
    wire read_cmp   = (johnson == 2'b11) && cmp_clk_r;
    wire deciding   = (state == S_BITS) && (period >= 4'(DECIDE_FROM));
    wire f0_low     = (cmp == F0_LOW_LEVEL);
    wire [3:0] last_period = (state == S_WAIT0) ? 4'(WAIT0_PERIODS - 1)
                                                : 4'(SLOT_PERIODS - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            johnson <= 2'b00;
        end else begin
            johnson <= {johnson[0], ~johnson[1]};
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= S_WAIT0;
            period    <= '0;
            bit_index <= 3'd5;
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
                        code_r[bit_index] <= (votes >= 3'd3);
                        votes        <= '0;
                        if (bit_index == 3'd0) begin
                            state  <= S_DONE;
                            fail_r <= (code_r[5:1] == 5'b00000 && votes < 3'd3)
                                   || (code_r[5:1] == 5'b11111 && votes >= 3'd3);
                        end else begin
                            code_r[bit_index - 3'd1] <= 1'b1;
                            bit_index <= bit_index - 3'd1;
                        end
                    end
                end else begin
                    period <= period + 4'd1;
                end
            end
        end
    end

    assign chop_i   = johnson[0];
    assign chop_q   = johnson[1];
    assign cmp_clk  = cmp_clk_r;
    assign code     = code_load ? code_in : code_r;
    assign cal_en   = (state != S_DONE) && !code_load;
    assign cal_done = (state == S_DONE) || code_load;
    assign cal_fail = fail_r && !code_load;

endmodule
