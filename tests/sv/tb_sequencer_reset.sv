`timescale 1ns/1ps

// Reset test of the sequencer: no output may be unknown once RST_N has fallen
module tb_sequencer_reset;

    localparam real PERIOD = 50.0;
    localparam int OUTPUTS = 15;
    localparam int REPORTED = 20;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic start = 1'bx;
    logic qa_hi = 1'bx, qa_lo = 1'bx, qb_hi = 1'bx, qb_lo = 1'bx, d_lo = 1'bx;
    logic track, amp, bank, latch_en, final_bit, valid, busy;
    logic [7:0] code;

    adc_sequencer dut (
        .clk(clk), .rst_n(rst_n), .start(start),
        .qa_hi(qa_hi), .qa_lo(qa_lo), .qb_hi(qb_hi), .qb_lo(qb_lo), .d_lo(d_lo),
        .track(track), .amp(amp), .bank(bank), .latch_en(latch_en),
        .final_bit(final_bit), .code(code), .valid(valid), .busy(busy)
    );

    always #(PERIOD / 2) clk = ~clk;

    bit watching = 1'b0;
    int samples = 0;
    int unknown_outputs = 0;
    int reports = 0;
    int codes = 0;
    int seed = 7;
    int hold_edges[3] = '{3, 1, 0};

    // Bits are compared one at a time, because Icarus mis-negates $isunknown.
    function automatic int unknown_bits();
        logic [OUTPUTS-1:0] outputs;
        int count = 0;
        outputs = {track, amp, bank, latch_en, final_bit, code, valid, busy};
        for (int i = 0; i < OUTPUTS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic sample(input string where);
        int count;
        count = unknown_bits();
        samples++;
        if (count != 0) begin
            unknown_outputs += count;
            if (reports < REPORTED)
                $display("unknown at %0t ps (%s): track=%b amp=%b bank=%b latch_en=%b final=%b code=%b valid=%b busy=%b",
                         $time, where, track, amp, bank, latch_en, final_bit, code, valid, busy);
            reports++;
        end
    endtask

    // samples after each edge and at every change of an output
    always @(posedge clk)
        if (watching) begin
            #1;
            sample("1 ns after the rising edge");
        end

    always @(negedge clk)
        if (watching)
            sample("falling edge");

    always @(track, amp, bank, latch_en, final_bit, code, valid, busy)
        if (watching)
            sample("output change");

    always @(posedge valid)
        codes++;

    // Digit inputs are unknown wherever the sequencer must not read them (in reset, while idle and
    // while tracking), as the bank latches are after power-up. Elsewhere they take seeded values.
    bit digits_known = 1'b0;

    always @(negedge clk) begin
        if (digits_known && rst_n === 1'b1 && busy === 1'b1 && track === 1'b0)
            {qa_hi, qa_lo, qb_hi, qb_lo, d_lo} = 5'($random(seed));
        else
            {qa_hi, qa_lo, qb_hi, qb_lo, d_lo} = 5'bx;
    end

    task automatic assert_reset(input string where);
        rst_n = 1'b0;
        start = 1'bx;
        {qa_hi, qa_lo, qb_hi, qb_lo, d_lo} = 5'bx;
        #0.1;
        sample(where);
    endtask

    // Release at a falling edge with START known half a period before the next rising edge
    task automatic release_reset(input logic start_level);
        @(negedge clk);
        start = start_level;
        rst_n = 1'b1;
    endtask

    task automatic frame_then_idle();
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (24) @(negedge clk);
    endtask

    initial begin
        // power-up: reset falls from unknown, the clock runs and every input is unknown
        #1;
        watching = 1'b1;
        assert_reset("reset asserted at power-up");
        repeat (6) @(negedge clk);

        // still in reset, START and the digits toggle
        for (int i = 0; i < 4; i++) begin
            @(negedge clk);
            start = 1'($random(seed));
            {qa_hi, qa_lo, qb_hi, qb_lo, d_lo} = 5'($random(seed));
        end

        release_reset(1'b0);
        digits_known = 1'b1;
        repeat (5) @(negedge clk);
        frame_then_idle();

        // back-to-back frames, the first one started on the edge that ends reset
        assert_reset("reset before back-to-back frames");
        repeat (2) @(negedge clk);
        release_reset(1'b1);
        repeat (60) @(negedge clk);
        start = 1'b0;
        repeat (24) @(negedge clk);

        // Reset in every period of a frame, held over three rising edges, over one, and released
        // before the next, then a full frame to show that the sequencer starts clean.
        foreach (hold_edges[k])
            for (int p = 0; p < 20; p++) begin
                @(negedge clk);
                start = 1'b1;
                @(posedge clk);
                repeat (p) @(posedge clk);
                #12;
                assert_reset($sformatf("reset in period %0d, held over %0d edges", p, hold_edges[k]));
                if (hold_edges[k] == 0) begin
                    #8;
                    start = 1'b0;
                    rst_n = 1'b1;
                end else begin
                    repeat (hold_edges[k]) @(posedge clk);
                    release_reset(1'b0);
                end
                frame_then_idle();
            end

        // Reset falling exactly on a rising edge and released exactly on the next. START stays high
        // over one more edge, so the frame starts whichever way the race at release goes.
        for (int p = 0; p < 20; p += 3) begin
            @(negedge clk);
            start = 1'b1;
            @(posedge clk);
            repeat (p) @(posedge clk);
            assert_reset($sformatf("reset on the rising edge that starts period %0d", p));
            @(posedge clk);
            start = 1'b1;
            rst_n = 1'b1;
            repeat (2) @(negedge clk);
            start = 1'b0;
            repeat (24) @(negedge clk);
        end

        watching = 1'b0;
        $display("%0d samples of %0d outputs, %0d codes presented", samples, OUTPUTS, codes);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs != 0)
            $fatal(1, "reset test failed");
        $finish;
    end

endmodule
