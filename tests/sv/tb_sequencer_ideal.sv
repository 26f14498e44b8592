`timescale 1ns/1ps

// Sequencer around an ideal residue stage in real numbers
module tb_sequencer_ideal;

    localparam real VREFN = 0.2;
    localparam real VCM   = 0.7;
    localparam real VREF  = 0.5;
    localparam real VTL   = 0.575;
    localparam real VTH   = 0.825;
    localparam real VMID  = 0.70;
    localparam real LSB   = 1.0 / 256.0;
    localparam real PERIOD = 50.0;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic qa_hi = 1'b0, qa_lo = 1'b0, qb_hi = 1'b0, qb_lo = 1'b0;
    logic d_hi = 1'b0, d_lo = 1'b0;
    logic track, amp, bank, latch_en, final_bit, valid, busy;
    logic [7:0] code;

    adc_sequencer dut (
        .clk(clk), .rst_n(rst_n), .start(start),
        .qa_hi(qa_hi), .qa_lo(qa_lo), .qb_hi(qb_hi), .qb_lo(qb_lo), .d_lo(d_lo),
        .track(track), .amp(amp), .bank(bank), .latch_en(latch_en),
        .final_bit(final_bit), .code(code), .valid(valid), .busy(busy)
    );

    always #(PERIOD / 2) clk = ~clk;

    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            if (failed <= 20)
                $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    // ideal stage
    real vin = 0.7;
    real out = 0.7;
    logic enable_held, final_held;

    // The sub-ADC strobes 0.5 ns after the edge with the LATCH_EN and FINAL
    // that were held through the edge.
    always @(posedge clk) begin
        enable_held = latch_en;
        final_held  = final_bit;
        #0.5;
        if (enable_held) begin
            d_hi = out > VTH;
            d_lo = out > (final_held ? VMID : VTL);
        end
    end

    // The amplifying bank loads its digit at the end of the break, then the
    // residue settles, or OUT follows VIN while tracking.
    always @(posedge clk) begin
        #2.0;
        if (amp) begin
            int digit;
            if (bank) begin
                qb_hi = d_hi;
                qb_lo = d_lo;
                digit = int'(qb_hi) + int'(qb_lo) - 1;
            end else begin
                qa_hi = d_hi;
                qa_lo = d_lo;
                digit = int'(qa_hi) + int'(qa_lo) - 1;
            end
            out = VCM + 2.0 * (out - VCM) - digit * VREF;
            if (out < 0.0) out = 0.0;
            if (out > 1.8) out = 1.8;
        end else if (track) begin
            out = vin;
        end
    end

    function automatic int ideal_code(input real v);
        real position;
        position = $floor((v - VREFN) / LSB);
        if (position < 0.0) return 0;
        if (position > 255.0) return 255;
        return int'(position);
    endfunction

    function automatic bit outputs_known();
        // reduction XOR is x exactly when a bit is x or z (Icarus mis-negates $isunknown)
        return (^{track, amp, bank, latch_en, final_bit, valid, busy, code}) !== 1'bx;
    endfunction

    // period outputs against the frame table
    task automatic check_period(input int p, input logic [7:0] held_code);
        bit ok;
        ok = outputs_known()
             && track == (p <= 10)
             && amp == (p >= 11 && p <= 17)
             && bank == (p >= 11 && p <= 17 && p % 2 == 0)
             && latch_en == (p >= 10 && p <= 17)
             && final_bit == (p == 17)
             && valid == (p == 19)
             && busy == 1'b1;
        if (p <= 18)
            ok = ok && code == held_code;
        check(ok, $sformatf("period %0d outputs track=%b amp=%b bank=%b latch_en=%b final=%b valid=%b busy=%b code=%0d",
                            p, track, amp, bank, latch_en, final_bit, valid, busy, code));
    endtask

    task automatic check_idle();
        check(outputs_known() && !track && !amp && !bank && !latch_en && !final_bit && !valid && !busy,
              "idle outputs");
    endtask

    // One frame. It is entered at a falling edge, with START to be sampled at
    // the next rising edge; stray pulses go to periods 0, 7 and 18, and
    // next_start chains the following frame directly.
    task automatic frame(input real v, input bit stray_start, input bit next_start);
        logic [7:0] held_code;
        held_code = code;
        vin = v;
        start = 1'b1;
        for (int p = 0; p < 20; p++) begin
            @(posedge clk);
            #5;
            check_period(p, held_code);
            if (p == 19)
                check(code == 8'(ideal_code(v)),
                      $sformatf("code %0d for VIN %.9f V, ideal %0d", code, v, ideal_code(v)));
            @(negedge clk);
            if (p == 19)
                start = next_start;
            else
                start = stray_start && (p == 0 || p == 7 || p == 18);
        end
    endtask

    real inputs[$];

    initial begin
        // code centres and both sides of every code edge
        for (int n = 0; n < 256; n++) begin
            inputs.push_back(VREFN + (n + 0.5) * LSB);
            inputs.push_back(VREFN + n * LSB + 1e-6);
            inputs.push_back(VREFN + (n + 1) * LSB - 1e-6);
        end

        // beyond the span
        inputs.push_back(0.0);
        inputs.push_back(0.1);
        inputs.push_back(VREFN - 1e-6);
        inputs.push_back(1.2 + 1e-6);
        inputs.push_back(1.3);
        inputs.push_back(1.6);

        // reset
        #1 rst_n = 1'b0;
        #19;
        check(outputs_known() && code == 8'd0 && !busy, "outputs in reset");
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check_idle();

        // back-to-back frames, every fourth one with stray START pulses
        for (int i = 0; i < inputs.size(); i++)
            frame(inputs[i], i % 4 == 1, i + 1 < inputs.size());
        @(posedge clk);
        #5;
        check_idle();

        // idle gap, then a single frame
        repeat (5) @(negedge clk);
        check_idle();
        frame(VREFN + 64.5 * LSB, 1'b0, 1'b0);

        // reset in the middle of an amplify period, then a normal frame
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (13) @(posedge clk);
        #12;
        rst_n = 1'b0;
        #1;
        check(outputs_known() && code == 8'd0 && !busy && !amp && !track && !latch_en,
              "asynchronous reset in mid-frame");
        @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        check_idle();
        frame(VREFN + 192.5 * LSB, 1'b0, 1'b0);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "sequencer bench failed");
        $finish;
    end

endmodule
