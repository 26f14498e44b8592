`timescale 1ns/1ps

// Back-to-back frames of the model on a waveform or a list of DC levels, one code a line out
module adc_model_run;

    localparam int RESET_EDGES = 4;
    localparam int FRAME = 20;
    // DC levels move in period 13 of the frame before, while the input switch is open
    localparam int LEVEL_PERIOD = 13;

    // run settings, from plusargs
    real   period = 50.0;
    int    frames = 0;
    int    trim_word = 2;
    real   offset = 0.7;
    real   slope = 0.0;
    real   amplitude = 0.0;
    real   frequency = 0.0;
    real   phase = 0.0;
    real   step = 0.5;
    string levels_file = "";
    string codes_file = "codes.txt";
    real   levels[$];
    int    codes;
    int    written = 0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [4:0] trim = 5'd0;
    real        vin = 0.7;
    logic [7:0] code;
    logic       valid, busy;

    adc_model model (
        .vin(vin), .clk(clk), .rst_n(rst_n), .start(start), .trim(trim),
        .code(code), .valid(valid), .busy(busy)
    );

    function automatic real waveform(input realtime now);
        real seconds;
        seconds = now * 1e-9;
        return offset + slope * seconds + amplitude * $sin(2.0 * 3.141592653589793 * frequency * seconds + phase);
    endfunction

    // a plain decimal or scientific number, with nothing after it
    function automatic bit is_number(input string word);
        bit digits = 1'b0;
        for (int k = 0; k < word.len(); k++) begin
            if (word[k] >= "0" && word[k] <= "9")
                digits = 1'b1;
            else if (word[k] != "+" && word[k] != "-" && word[k] != "." && word[k] != "e" && word[k] != "E")
                return 1'b0;
        end
        return digits;
    endfunction

    task automatic read_levels(input string path);
        int    file;
        string line, word;
        real   level;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "adc_model_run: cannot open %s", path);
        while ($fgets(line, file) != 0) begin
            word = "";
            if ($sscanf(line, "%s", word) != 1 || word.len() == 0)
                continue;
            if (!is_number(word) || $sscanf(word, "%f", level) != 1 || $sscanf(line, "%s %s", word, word) == 2)
                $fatal(1, "adc_model_run: line '%s' of %s is not one level", line, path);
            levels.push_back(level);
        end
        $fclose(file);
        if (levels.size() == 0)
            $fatal(1, "adc_model_run: %s holds no level", path);
    endtask

    initial begin
        void'($value$plusargs("period=%f", period));
        void'($value$plusargs("frames=%d", frames));
        void'($value$plusargs("trim=%d", trim_word));
        void'($value$plusargs("offset=%f", offset));
        void'($value$plusargs("slope=%f", slope));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("frequency=%f", frequency));
        void'($value$plusargs("phase=%f", phase));
        void'($value$plusargs("step=%f", step));
        void'($value$plusargs("levels=%s", levels_file));
        void'($value$plusargs("codes=%s", codes_file));
        if (levels_file != "") begin
            read_levels(levels_file);
            frames = levels.size();
        end
        if (frames <= 0 || period <= 0.0 || step <= 0.0 || trim_word < 0 || trim_word > 31)
            $fatal(1, "adc_model_run: needs +frames (or +levels), a positive +period and +step, and +trim within 0 to 31");
        trim = 5'(trim_word);
        codes = $fopen(codes_file, "w");
        if (codes == 0)
            $fatal(1, "adc_model_run: cannot write %s", codes_file);

        fork
            run_clock();
            release_and_start();
            if (levels.size() > 0)
                drive_levels();
            else
                drive_waveform();
            begin
                #(period * (RESET_EDGES + 4 + (frames + 1) * FRAME));
                $fatal(1, "adc_model_run: only %0d of %0d frames ended", written, frames);
            end
        join_none
    end

    // clock, edge k rising at (k + 1/4) periods
    task automatic run_clock();
        #(period / 4.0);
        forever begin
            clk = 1'b1;
            #(period / 2.0);
            clk = 1'b0;
            #(period / 2.0);
        end
    endtask

    // reset, then START held through every frame
    task automatic release_and_start();
        #(period / 4.0 + (RESET_EDGES - 1) * period + period / 2.0);
        rst_n = 1'b1;
        #(period);
        start = 1'b1;
        #(period);
        repeat ((frames - 1) * FRAME) @(posedge clk);
        #(period / 2.0);
        start = 1'b0;
    endtask

    // VIN: DC levels, or the waveform updated every step, off the clock edges
    task automatic drive_levels();
        realtime first_edge;
        first_edge = period / 4.0 + (RESET_EDGES + 1) * period;
        vin = levels[0];
        for (int frame = 1; frame < levels.size(); frame++) begin
            #(first_edge + ((frame - 1) * FRAME + LEVEL_PERIOD + 0.5) * period - $realtime);
            vin = levels[frame];
        end
    endtask

    task automatic drive_waveform();
        vin = waveform(0.0);
        #(step / 2.0);
        forever begin
            vin = waveform($realtime);
            #(step);
        end
    endtask

    // codes
    always @(negedge clk) begin
        if (valid) begin
            $fwrite(codes, "%0d\n", code);
            written++;
            if (written == frames) begin
                $fclose(codes);
                $display("adc_model_run: %0d codes in %s", written, codes_file);
                $finish;
            end
        end
    end

endmodule
