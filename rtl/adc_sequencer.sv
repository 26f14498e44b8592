`timescale 1ns/1ps

// Conversion sequencer of the cyclic ADC. A START seen while idle (or on the
// last edge of a frame) runs a 20-period frame: eleven track periods, seven
// amplify periods alternating banks A and B, and two periods to finish and
// present the code. Each amplify period's digit is read from the digit latch of
// the bank that amplified, the digits are added with their overlap into an
// 8-bit code together with a last bit against mid-scale, and VALID marks it.
module adc_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       qa_hi,
    input  logic       qa_lo,
    input  logic       qb_hi,
    input  logic       qb_lo,
    input  logic       d_lo,
    output logic       track,
    output logic       amp,
    output logic       bank,
    output logic       latch_en,
    output logic       final_bit,
    output logic [7:0] code,
    output logic       valid,
    output logic       busy
);

    localparam int LAST_TRACK = 10;
    localparam int FIRST_AMP  = 11;
    localparam int LAST_AMP   = 17;
    localparam int LAST_BIT   = 18;
    localparam int LAST       = 19;

    logic [4:0] period;
    logic       running;
    logic [4:0] next_period;
    logic       next_running;

    // signed sum of 128 - 1 and the weighted digits, never beyond 0..254
    logic signed [9:0] sum;
    logic signed [9:0] total;
    logic signed [2:0] digit;
    logic              digit_hi;
    logic              digit_lo;
    logic              bank_a_ended;

    // odd periods are bank A's
    assign bank_a_ended = period[0];

    // frame counter
    always_comb begin
        next_running = running;
        next_period  = period;
        if (!running) begin
            if (start) begin
                next_running = 1'b1;
                next_period  = 5'd0;
            end
        end else if (period == 5'(LAST)) begin
            next_running = start;
            next_period  = 5'd0;
        end else begin
            next_period = period + 5'd1;
        end
    end

    // digit of the bank that amplified in the ending period
    always_comb begin
        digit_hi = bank_a_ended ? qa_hi : qb_hi;
        digit_lo = bank_a_ended ? qa_lo : qb_lo;
        digit    = $signed({2'b00, digit_hi}) + $signed({2'b00, digit_lo}) - 3'sd1;
        total    = sum + $signed({9'd0, d_lo});
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running   <= 1'b0;
            period    <= 5'd0;
            track     <= 1'b0;
            amp       <= 1'b0;
            bank      <= 1'b0;
            latch_en  <= 1'b0;
            final_bit <= 1'b0;
            valid     <= 1'b0;
            busy      <= 1'b0;
            sum       <= '0;
            code      <= 8'd0;
        end else begin
            running <= next_running;
            period  <= next_period;

            // period outputs, registered so that they change only after the edge
            track     <= next_running && next_period <= 5'(LAST_TRACK);
            amp       <= next_running && next_period >= 5'(FIRST_AMP) && next_period <= 5'(LAST_AMP);
            bank      <= next_running && next_period >= 5'(FIRST_AMP) && next_period <= 5'(LAST_AMP)
                         && !next_period[0];
            latch_en  <= next_running && next_period >= 5'(LAST_TRACK) && next_period <= 5'(LAST_AMP);
            final_bit <= next_running && next_period == 5'(LAST_AMP);
            valid     <= next_running && next_period == 5'(LAST);
            busy      <= next_running;

            // digit sum
            if (running && period == 5'(LAST_TRACK))
                sum <= 10'sd127;
            else if (running && period >= 5'(FIRST_AMP) && period <= 5'(LAST_AMP))
                sum <= sum + (10'(digit) <<< (5'(LAST_AMP) - period));

            // code with the last bit, clamped
            if (running && period == 5'(LAST_BIT)) begin
                if (total < 0)
                    code <= 8'd0;
                else if (total > 10'sd255)
                    code <= 8'd255;
                else
                    code <= total[7:0];
            end
        end
    end

endmodule
