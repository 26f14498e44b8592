`timescale 1ns/1ps

// Real-number model of adc_core around the real sequencer. While TRACK is high OUT
// follows VIN through the input switch's time constant, and in each amplify period it
// settles in one step to the bank's residue, which the sub-ADC then compares with its
// thresholds at the next edge. Every parameter is read at time 0 from a file of
// `name value` lines in volts and seconds (+parameters=FILE overrides PARAMETERS).
module adc_model #(
    parameter string PARAMETERS = "adc_model.par"
) (
    input  real        vin,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [4:0] trim,
    output logic [7:0] code,
    output logic       valid,
    output logic       busy
);

    // sub-ADC decision and digit-latch load, after the rising edge
    localparam realtime STROBE_DELAY = 1.0;
    localparam realtime LOAD_DELAY   = 2.0;
    // longest step of the tracking integration, in ns
    localparam realtime TRACK_STEP   = 0.25;
    localparam int      MAX_LEVELS   = 64;

    // stage, per bank, at OUT and about VCM; the offsets hold at the zero-shift trim code
    real vcm;
    real gain_a, gain_b, step_a, step_b, offset_a, offset_b;
    real trim_step, trim_zero;

    // change of a bank's transfer when the other bank amplified just before it
    real vrefp, vrefn;
    real cross_a, cross_b, follow_gain_a, follow_gain_b, follow_offset_a, follow_offset_b;

    // sub-ADC taps and latch offsets
    real vtl, vth, vmid, offset_low, offset_high, offset_mid;

    // tracking time constant against the level of OUT
    real track_level[MAX_LEVELS];
    real track_tau[MAX_LEVELS];
    int  track_points;

    // noise: sampled input, each amplify period, and once a frame
    real noise_sampler, noise_period, noise_frame;
    integer seed;

    // output range of the stage
    real clip_low, clip_high;

    // OUT and the input switch
    real     out = 0.0;
    real     vin_held = 0.0;
    realtime followed_at = 0.0;
    bit      switch_closed = 1'b0;
    real     frame_noise = 0.0;

    // the period before: whether a bank amplified, which one, and its reference
    bit      amplified = 1'b0;
    logic    amplified_bank = 1'b0;
    real     amplified_reference = 0.0;

    // sequencer
    logic track, amp, bank, latch_en, final_bit;
    logic qa_hi = 1'b0, qa_lo = 1'b0, qb_hi = 1'b0, qb_lo = 1'b0;
    logic d_hi = 1'b0, d_lo = 1'b0;

    adc_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .start(start),
        .qa_hi(qa_hi), .qa_lo(qa_lo), .qb_hi(qb_hi), .qb_lo(qb_lo), .d_lo(d_lo),
        .track(track), .amp(amp), .bank(bank), .latch_en(latch_en),
        .final_bit(final_bit), .code(code), .valid(valid), .busy(busy)
    );

    // parameter file
    localparam int MAX_ENTRIES = 256;
    string entry_name[MAX_ENTRIES];
    real   entry_value[MAX_ENTRIES];
    bit    entry_taken[MAX_ENTRIES];
    int    entries = 0;

    function automatic int find(input string name);
        for (int k = 0; k < entries; k++)
            if (entry_name[k] == name)
                return k;
        return -1;
    endfunction

    function automatic real take(input string name);
        int k;
        k = find(name);
        if (k < 0)
            $fatal(1, "adc_model: no %s in the parameter file", name);
        entry_taken[k] = 1'b1;
        return entry_value[k];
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

    task automatic read_parameters(input string path);
        int    file;
        string line, name, word, extra;
        real   value;
        int    count;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "adc_model: cannot open the parameter file %s", path);
        while ($fgets(line, file) != 0) begin
            name = "";
            count = $sscanf(line, "%s", name);
            if (count != 1 || name.len() == 0 || name[0] == "#")
                continue;
            if ($sscanf(line, "%s %s", name, word) != 2 || !is_number(word) || $sscanf(word, "%f", value) != 1
                || $sscanf(line, "%s %s %s", name, extra, extra) == 3)
                $fatal(1, "adc_model: line '%s' of %s is not `name value`", line, path);
            if (find(name) >= 0)
                $fatal(1, "adc_model: %s is given twice in %s", name, path);
            if (entries == MAX_ENTRIES)
                $fatal(1, "adc_model: more than %0d parameters in %s", MAX_ENTRIES, path);
            entry_name[entries]  = name;
            entry_value[entries] = value;
            entries++;
        end
        $fclose(file);

        vcm       = take("vcm");
        gain_a    = take("gain_a");
        gain_b    = take("gain_b");
        step_a    = take("step_a");
        step_b    = take("step_b");
        offset_a  = take("offset_a");
        offset_b  = take("offset_b");
        trim_step = take("trim_step");
        trim_zero = take("trim_zero");

        vrefp          = take("vrefp");
        vrefn          = take("vrefn");
        cross_a         = take("cross_a");
        cross_b         = take("cross_b");
        follow_gain_a   = take("follow_gain_a");
        follow_gain_b   = take("follow_gain_b");
        follow_offset_a = take("follow_offset_a");
        follow_offset_b = take("follow_offset_b");

        vtl         = take("vtl");
        vth         = take("vth");
        vmid        = take("vmid");
        offset_low  = take("offset_low");
        offset_high = take("offset_high");
        offset_mid  = take("offset_mid");

        track_points = 0;
        while (find($sformatf("track_level_%0d", track_points)) >= 0) begin
            if (track_points == MAX_LEVELS)
                $fatal(1, "adc_model: more than %0d tracking levels", MAX_LEVELS);
            track_level[track_points] = take($sformatf("track_level_%0d", track_points));
            track_tau[track_points]   = take($sformatf("track_tau_%0d", track_points));
            if (track_tau[track_points] < 0.0
                || (track_points > 0 && track_level[track_points] <= track_level[track_points - 1]))
                $fatal(1, "adc_model: tracking levels must rise and time constants must not be negative");
            track_points++;
        end
        if (track_points == 0)
            $fatal(1, "adc_model: no track_level_0 and track_tau_0 in the parameter file");

        noise_sampler = take("noise_sampler");
        noise_period  = take("noise_period");
        noise_frame   = take("noise_frame");
        seed          = integer'(take("noise_seed"));

        clip_low  = take("clip_low");
        clip_high = take("clip_high");

        for (int k = 0; k < entries; k++)
            if (!entry_taken[k])
                $fatal(1, "adc_model: unknown parameter %s in %s", entry_name[k], path);
    endtask

    initial begin
        string path;
        path = PARAMETERS;
        void'($value$plusargs("parameters=%s", path));
        read_parameters(path);
        out = vcm;
    end

    // seeded Gaussian of unit variance
    function automatic real gaussian();
        return real'($dist_normal(seed, 0, 1_000_000)) / 1.0e6;
    endfunction

    function automatic real tau_at(input real level);
        int k;
        if (level <= track_level[0])
            return track_tau[0];
        for (k = 1; k < track_points; k++)
            if (level < track_level[k])
                return track_tau[k - 1] + (track_tau[k] - track_tau[k - 1])
                       * (level - track_level[k - 1]) / (track_level[k] - track_level[k - 1]);
        return track_tau[track_points - 1];
    endfunction

    function automatic real clip(input real level);
        if (level < clip_low)
            return clip_low;
        if (level > clip_high)
            return clip_high;
        return level;
    endfunction

    // OUT follows the held VIN from the last update to `now`; VIN is taken as constant
    // between its changes.
    task automatic follow(input realtime now);
        realtime left, step;
        real     tau;
        if (switch_closed) begin
            left = now - followed_at;
            while (left > 0.0) begin
                step = left < TRACK_STEP ? left : TRACK_STEP;
                tau = tau_at(out) * 1.0e9;
                if (tau > 0.0)
                    out = vin_held + (out - vin_held) * $exp(-step / tau);
                else
                    out = vin_held;
                left -= step;
            end
        end
        followed_at = now;
    endtask

    always @(vin) begin
        follow($realtime);
        vin_held = vin;
    end

    function automatic real reference(input int digit);
        return digit > 0 ? vrefp : digit < 0 ? vrefn : vcm;
    endfunction

    // One amplify period. When the other bank amplified in the period before, its C1 bottom plate
    // moved from its reference to OUT after this bank's sample was held, and part of that step
    // reaches the floating top plate. The bank's gain and offset also differ from those of a
    // sample taken from VIN.
    function automatic real residue(input real previous, input int digit, input logic bank_b);
        real gain, step, offset, level;
        gain   = bank_b ? gain_b : gain_a;
        step   = bank_b ? step_b : step_a;
        offset = bank_b ? offset_b : offset_a;
        level = vcm + gain * (previous - vcm) - digit * step + offset
                + trim_step * (real'(trim) - trim_zero)
                + noise_period * gaussian() + frame_noise;
        if (amplified && amplified_bank != bank_b)
            level += (bank_b ? cross_b : cross_a) * (amplified_reference - vcm)
                     + (bank_b ? follow_gain_b : follow_gain_a) * (previous - vcm)
                     + (bank_b ? follow_offset_b : follow_offset_a);
        return clip(level);
    endfunction

    always @(posedge clk) begin : period
        logic enable_held, final_held, high, low;
        int   digit;

        // sequencer outputs as held through the edge
        enable_held = latch_en;
        final_held  = final_bit;

        // sampling instant at the edge that ends the tracking periods
        follow($realtime);
        if (track && latch_en) begin
            switch_closed = 1'b0;
            out = out + noise_sampler * gaussian();
            frame_noise = noise_frame * gaussian();
        end

        // sub-ADC
        high = out > vth + offset_high;
        low  = out > (final_held ? vmid + offset_mid : vtl + offset_low);
        #(STROBE_DELAY);
        if (enable_held) begin
            d_hi = high;
            d_lo = low;
        end

        // new period: input switch, digit latch and residue
        #(LOAD_DELAY - STROBE_DELAY);
        follow($realtime);
        switch_closed = track;
        if (amp) begin
            if (bank) begin
                qb_hi = d_hi;
                qb_lo = d_lo;
            end else begin
                qa_hi = d_hi;
                qa_lo = d_lo;
            end
            digit = int'(d_hi) + int'(d_lo) - 1;
            out = residue(out, digit, bank);
            amplified_reference = reference(digit);
        end
        amplified = amp;
        amplified_bank = bank;
    end

endmodule
