`timescale 1ns/1ps

// Self-checking testbench of the sequencer around the real-number model
module tb_adc_model;

    localparam int  MODELS = 3;
    localparam real VREFN  = 0.2;
    localparam real VREFP  = 1.2;
    localparam real LSB    = (VREFP - VREFN) / 256.0;
    localparam real PERIOD = 50.0;
    // distance of the test inputs from an edge, in volts
    localparam real NEAR   = 1e-6;
    localparam real SCAN   = LSB / 8.0;
    localparam int  ZERO_TRIM = 2;

    // An ideal stage and two with sub-ADC latch offsets, which move the digit edges but
    // must leave every code as it is.
    localparam string IDEAL  = "tests/cases/model_ideal.par";
    localparam string APART  = "tests/cases/model_latches_apart.par";
    localparam string CLOSER = "tests/cases/model_latches_closer.par";

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic [4:0] trim = 5'(ZERO_TRIM);
    real        vin = 0.7;
    logic [7:0] code[MODELS];
    logic       valid[MODELS];
    logic       busy[MODELS];

    always #(PERIOD / 2) clk = ~clk;

    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            if (failed <= 30)
                $display("FAIL at %t: %s", $realtime, what);
        end
    endtask

    // reference conversion
    typedef logic [14:0] pattern_t;

    // d1 to d7 as (D_HI, D_LO) pairs, then the last bit, and how close a residue came to
    // a threshold (where rounding alone may pick either digit)
    function automatic pattern_t digits(input real x, input real low, input real high, input real middle,
                                        input real floor_level, input real ceiling, output real margin);
        pattern_t pattern;
        real      residue;
        logic     digit_hi, digit_lo;
        int       digit;
        residue = x;
        pattern = '0;
        margin = 1.0;
        for (int k = 1; k <= 7; k++) begin
            digit_hi = residue > high;
            digit_lo = residue > low;
            margin = closest(margin, residue - high);
            margin = closest(margin, residue - low);
            pattern = {pattern[12:0], digit_hi, digit_lo};
            digit = (digit_hi ? 1 : 0) + (digit_lo ? 1 : 0) - 1;
            residue = 0.7 + 2.0 * (residue - 0.7) - digit * 0.5;
            if (residue < floor_level) residue = floor_level;
            if (residue > ceiling) residue = ceiling;
        end
        margin = closest(margin, residue - middle);
        return {pattern[13:0], residue > middle};
    endfunction

    function automatic real closest(input real margin, input real distance);
        real size;
        size = distance < 0.0 ? -distance : distance;
        return size < margin ? size : margin;
    endfunction

    function automatic int ideal_code(input real v);
        real position;
        position = $floor((v - VREFN) / LSB);
        if (position < 0.0) return 0;
        if (position > 255.0) return 255;
        return int'(position);
    endfunction

    // frame results, checked by each model's own block
    real  frame_input;
    int   frame_trim;
    event frame_end;
    int   edges[MODELS];

    for (genvar i = 0; i < MODELS; i++) begin : models
        adc_model #(.PARAMETERS(i == 0 ? IDEAL : i == 1 ? APART : CLOSER)) model (
            .vin(vin), .clk(clk), .rst_n(rst_n), .start(start), .trim(trim),
            .code(code[i]), .valid(valid[i]), .busy(busy[i])
        );

        // the model's own thresholds and range, once it has read its parameters
        real low, high, middle, floor_level, ceiling;

        function automatic pattern_t expected(input real x);
            real margin;
            return digits(x, low, high, middle, floor_level, ceiling, margin);
        endfunction

        function automatic bit decided(input real x);
            real margin;
            void'(digits(x, low, high, middle, floor_level, ceiling, margin));
            return margin > 1e-9;
        endfunction

        // digits that the model's latches held, and its last bit
        pattern_t observed = '0;
        always @(negedge clk) begin
            if (model.amp)
                observed = model.bank ? {observed[12:0], model.qb_hi, model.qb_lo}
                                      : {observed[12:0], model.qa_hi, model.qa_lo};
            if (model.sequencer.running && model.sequencer.period == 5'd18)
                observed = {observed[13:0], model.d_lo};
        end

        always @(frame_end) begin
            if (frame_trim == ZERO_TRIM && decided(frame_input))
                check(observed == expected(frame_input),
                      $sformatf("model %0d digits %b for VIN %.9f V, expected %b",
                                i, observed, frame_input, expected(frame_input)));
        end

        // inputs on both sides of every place where this model's digits change
        real inputs[$];
        initial begin
            real x, left, right, centre;
            pattern_t below;
            #0.5;
            low = model.vtl + model.offset_low;
            high = model.vth + model.offset_high;
            middle = model.vmid + model.offset_mid;
            floor_level = model.clip_low;
            ceiling = model.clip_high;
            x = VREFN - 2.0 * LSB;
            while (x < VREFP + 2.0 * LSB) begin
                below = expected(x);
                if (expected(x + SCAN) != below) begin
                    left = x;
                    right = x + SCAN;
                    repeat (60) begin
                        centre = (left + right) / 2.0;
                        if (expected(centre) == below)
                            left = centre;
                        else
                            right = centre;
                    end
                    inputs.push_back(right - NEAR);
                    inputs.push_back(right + NEAR);
                end
                x += SCAN;
            end
            edges[i] = inputs.size() / 2;
        end
    end

    // outputs of every model through one period of a frame
    task automatic check_period(input int p, input logic [7:0] held[MODELS]);
        for (int i = 0; i < MODELS; i++) begin
            check(valid[i] === (p == 19) && busy[i] === 1'b1,
                  $sformatf("model %0d period %0d: valid=%b busy=%b", i, p, valid[i], busy[i]));
            if (p <= 18)
                check(code[i] === held[i], $sformatf("model %0d period %0d: code moved to %0d", i, p, code[i]));
        end
    endtask

    task automatic check_idle(input string what);
        for (int i = 0; i < MODELS; i++)
            check(valid[i] === 1'b0 && busy[i] === 1'b0,
                  $sformatf("model %0d %s: valid=%b busy=%b", i, what, valid[i], busy[i]));
    endtask

    task automatic check_reset(input string what);
        for (int i = 0; i < MODELS; i++)
            check(code[i] === 8'd0 && valid[i] === 1'b0 && busy[i] === 1'b0,
                  $sformatf("model %0d %s: code=%0d valid=%b busy=%b", i, what, code[i], valid[i], busy[i]));
    endtask

    // One frame, entered at a falling edge with START sampled at the next rising edge.
    // Stray START pulses go to periods 0, 7 and 18, and next_start chains the next frame.
    task automatic frame(input real v, input int expected_code, input bit stray_start, input bit next_start);
        logic [7:0] held[MODELS];
        for (int i = 0; i < MODELS; i++)
            held[i] = code[i];
        vin = v;
        start = 1'b1;
        for (int p = 0; p < 20; p++) begin
            @(posedge clk);
            #5;
            check_period(p, held);
            if (p == 19) begin
                for (int i = 0; i < MODELS; i++)
                    check(code[i] == 8'(expected_code),
                          $sformatf("model %0d code %0d for VIN %.9f V, trim %0d, expected %0d",
                                    i, code[i], v, trim, expected_code));
                frame_input = v;
                frame_trim = int'(trim);
                ->frame_end;
            end
            @(negedge clk);
            if (p == 19)
                start = next_start;
            else
                start = stray_start && (p == 0 || p == 7 || p == 18);
        end
    endtask

    real inputs[$];

    initial begin
        $timeformat(-9, 1, " ns", 12);
        #1;
        rst_n = 1'b0;
        #19;
        check_reset("in reset");
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check_idle("idle after reset");

        // digit edges of every model, code centres, and beyond the span
        for (int i = 0; i < MODELS; i++) begin
            $display("model %0d: %0d digit edges", i, edges[i]);
            case (i)
                0: inputs = {inputs, models[0].inputs};
                1: inputs = {inputs, models[1].inputs};
                2: inputs = {inputs, models[2].inputs};
            endcase
        end
        for (int n = 0; n < 256; n++)
            inputs.push_back(VREFN + (n + 0.5) * LSB);
        inputs.push_back(0.0);
        inputs.push_back(0.1);
        inputs.push_back(VREFN - NEAR);
        inputs.push_back(VREFP + NEAR);
        inputs.push_back(1.3);
        inputs.push_back(1.6);

        // back-to-back frames, every fourth with stray START pulses
        for (int k = 0; k < inputs.size(); k++)
            frame(inputs[k], ideal_code(inputs[k]), k % 4 == 1, k + 1 < inputs.size());
        @(posedge clk);
        #5;
        check_idle("idle after the last frame");

        // A trim word two codes up raises every residue by 1 LSB, so a code centre reads
        // one code higher; two codes down reads one lower.
        repeat (5) @(negedge clk);
        trim = 5'(ZERO_TRIM + 2);
        frame(VREFN + 64.5 * LSB, 65, 1'b0, 1'b1);
        frame(VREFN + 192.5 * LSB, 193, 1'b0, 1'b1);
        trim = 5'(ZERO_TRIM - 2);
        frame(VREFN + 64.5 * LSB, 63, 1'b0, 1'b1);
        frame(VREFN + 192.5 * LSB, 191, 1'b0, 1'b0);
        trim = 5'(ZERO_TRIM);

        // reset in the middle of an amplify period, then a normal frame
        @(negedge clk);
        vin = 1.25;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (13) @(posedge clk);
        #12;
        rst_n = 1'b0;
        #1;
        check_reset("after a reset in an amplify period");
        @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        check_idle("idle after the reset");
        frame(VREFN + 181.5 * LSB, 181, 1'b0, 1'b0);

        // reset while tracking, then a normal frame
        @(negedge clk);
        vin = 0.15;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (5) @(posedge clk);
        #30;
        rst_n = 1'b0;
        #1;
        check_reset("after a reset while tracking");
        @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        frame(VREFN + 38.5 * LSB, 38, 1'b0, 1'b0);

        $display("%0d checks over %0d frames", passed + failed, inputs.size() + 6);
        $display("failures = %0d", failed);
        $finish;
    end

    initial begin
        #2e7;
        $fatal(1, "testbench did not finish");
    end

endmodule
