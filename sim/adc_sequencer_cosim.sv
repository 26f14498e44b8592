`timescale 1ns/1ps

// Sequencer with one input and one output vector for d_cosim
module adc_sequencer_cosim (
    input  logic [7:0]  inputs,
    output logic [14:0] outputs
);

    logic clk, rst_n, start, qa_hi, qa_lo, qb_hi, qb_lo, d_lo;
    logic track, amp, bank, latch_en, final_bit, valid, busy;
    logic [7:0] code;

    // first connection of each vector is its most significant bit
    assign {clk, rst_n, start, qa_hi, qa_lo, qb_hi, qb_lo, d_lo} = inputs;
    assign outputs = {track, amp, bank, latch_en, final_bit, code, valid, busy};

    adc_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .start(start),
        .qa_hi(qa_hi), .qa_lo(qa_lo), .qb_hi(qb_hi), .qb_lo(qb_lo), .d_lo(d_lo),
        .track(track), .amp(amp), .bank(bank), .latch_en(latch_en),
        .final_bit(final_bit), .code(code), .valid(valid), .busy(busy)
    );

endmodule
