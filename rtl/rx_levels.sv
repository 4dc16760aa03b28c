// ----------------------------------------------------------------------------
// rx_levels.sv  --  level trackers and the data codes that follow them
// ----------------------------------------------------------------------------

module rx_levels (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        load,
    input  logic        enable,
    input  logic        hold,
    input  logic        sample_valid,
    input  logic [31:0] level_match,
    input  logic [7:0]  even_error,
    input  logic [55:0] trims,
    input  logic [7:0]  window_samples,
    input  logic [1:0]  cal_slot,
    input  logic [1:0]  cal_write,
    input  logic [19:0] cal_value,
    output logic [35:0] level_halves,
    output logic [7:0]  error_code,
    output logic [47:0] data_codes,
    output logic [59:0] data_quarters,
    output logic [19:0] cal_current,
    output logic [9:0]  spacing,
    output logic [5:0]  data_push,
    output logic [3:0]  dithered,
    output logic        done,
    output logic        switched,
    output logic [63:0] sample_counts,
    output logic        error_push
);

    import rx_pkg::*;

    // ========================================================================
    // Presets
    // ========================================================================

    logic [7:0] error_trim;
    logic [7:0] presets [4];
    logic [3:0] presets_clamped;
    logic [9:0] data_presets [6];
    logic [5:0] data_clamped;

    assign error_trim = trims[55:48];

    for (genvar k = 0; k < 4; k++) begin : g_preset
        logic signed [9:0] value;

        assign value              = $signed({2'b00, error_trim}) + 10'(50 * k - 75);
        assign presets_clamped[k] = value < 0 || value > 255;
        assign presets[k]         = value < 0 ? 8'd0 : value > 255 ? 8'd255 : value[7:0];
    end

    // Each data slicer starts at its own trim + (-50, 0, +50) codes, which is
    // the midpoint of the preset levels mapped into its own codes
    for (genvar slot = 0; slot < 6; slot++) begin : g_data_preset
        logic signed [9:0] value;

        assign value              = $signed({2'b00, trims[8*slot +: 8]}) + 10'(50 * (slot % 3) - 50);
        assign data_clamped[slot] = value < 0 || value > 255;
        assign data_presets[slot] = value < 0 ? 10'd0 : value > 255 ? 10'd1020 : {value[7:0], 2'b00};
    end

    // ========================================================================
    // Trackers
    // ========================================================================

    // One level is tracked at a time, until it dithers, so the error slicer
    // jumps between levels only four times in LEVELS. A level dithers at its
    // third reversal, which baseline wander cannot put off as it can four
    // alternating steps in a row, and then takes the mean of its last two
    // codes. Levels are kept in half codes for that mean.
    logic [8:0]  halves [4];
    logic [1:0]  active;
    logic        entered;
    logic [8:0]  count;
    logic [8:0]  ones;
    logic        started;
    logic        last_up;
    logic [1:0]  reversals;
    logic [3:0]  matched;
    logic [3:0]  matched_high;
    logic [8:0]  level;
    logic        up;
    logic        down;
    logic        step;
    logic        reversal;
    logic        settled;
    logic [8:0]  target;
    logic [2:0]  change;
    logic        moved;
    logic [16:0] used;

    always_comb
        for (int k = 0; k < 4; k++)
            level_halves[9*k +: 9] = halves[k];

    assign level        = halves[active];
    assign error_code   = level[8:1];
    assign matched      = popcount8(level_match[8*active +: 8]);
    assign matched_high = popcount8(level_match[8*active +: 8] & even_error);
    assign up           = {ones, 1'b0} > {1'b0, count};
    assign down         = {ones, 1'b0} < {1'b0, count};
    assign done         = &dithered;
    assign used         = {1'b0, sample_counts[16*active +: 16]} + {8'b0, count};
    assign step         = enable && !hold && !load && !restart && count >= {1'b0, window_samples} && (up || down);
    assign reversal     = started && up != last_up;
    assign settled      = reversal && reversals == 2'd2;
    assign moved        = step && (up ? level[8:1] != 8'd255 : level[8:1] != 8'd0);

    // A step takes the error slicer's code, level[8:1], one code on, and a
    // level left at a mean steps from that code too. The last step of a
    // dither stops halfway. The change in half codes is at most 3.
    always_comb begin
        if (settled)
            target = up ? {level[8:1], 1'b1} : {level[8:1] - 8'd1, 1'b1};
        else
            target = up ? {level[8:1] + 8'd1, 1'b0} : {level[8:1] - 8'd1, 1'b0};
        change = up ? 3'(target - level) : 3'(level - target);
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            active        <= '0;
            entered       <= 1'b0;
            count         <= '0;
            ones          <= '0;
            started       <= 1'b0;
            last_up       <= 1'b0;
            reversals     <= '0;
            dithered      <= '0;
            error_push    <= 1'b0;
            switched      <= 1'b0;
            sample_counts <= '0;
            for (int k = 0; k < 4; k++)
                halves[k] <= 9'(2 * (128 + 50 * k - 75));
        end else begin
            error_push <= 1'b0;
            switched   <= 1'b0;
            entered    <= enable;

            if (restart || load) begin
                active        <= '0;
                count         <= '0;
                ones          <= '0;
                started       <= 1'b0;
                last_up       <= 1'b0;
                reversals     <= '0;
                dithered      <= '0;
                sample_counts <= '0;
                for (int k = 0; k < 4; k++)
                    halves[k] <= {presets[k], 1'b0};
            end else if (!enable || hold) begin
                count <= '0;
                ones  <= '0;
            end else if (enable && count >= {1'b0, window_samples}) begin
                count <= '0;
                ones  <= '0;

                sample_counts[16*active +: 16] <= used[16] ? 16'hffff : used[15:0];

                if (step) begin
                    started <= 1'b1;
                    last_up <= up;
                    if (reversal)
                        reversals <= reversals + 2'd1;
                    if (settled) begin
                        dithered[active] <= 1'b1;
                        active           <= active + 2'd1;
                        switched         <= 1'b1;
                        started          <= 1'b0;
                        reversals        <= '0;
                    end

                    if (moved)
                        halves[active] <= target;
                    else
                        error_push <= 1'b1;
                end
            end else if (sample_valid) begin
                count <= count + {5'b0, matched};
                ones  <= ones + {5'b0, matched_high};
            end

            if (enable && !entered && |presets_clamped)
                error_push <= 1'b1;
        end

    // ========================================================================
    // Data codes
    // ========================================================================

    // The data codes are kept in quarter codes and rounded to whole codes
    // for the DACs. A level's change in half codes moves the two thresholds
    // beside it by as many quarter codes, so each code stays its value at
    // the preset or at CAL plus the change in its levels' midpoint since then.
    logic [9:0] quarters [6];

    // Halves round to the even code, so that rounding adds no bias
    logic [10:0] followed [6];
    logic [10:0] delta;

    assign delta = up ? {8'b0, change} : -{8'b0, change};

    always_comb
        for (int slot = 0; slot < 6; slot++) begin
            logic       round_up;
            round_up = quarters[slot][1] && (quarters[slot][0] || quarters[slot][2]);
            data_codes[8*slot +: 8]      = quarters[slot][9:2] + {7'b0, round_up && quarters[slot][9:2] != 8'd255};
            data_quarters[10*slot +: 10] = quarters[slot];
            followed[slot]               = {1'b0, quarters[slot]} + delta;
        end

    assign cal_current = {quarters[3 + 32'(cal_slot)], quarters[32'(cal_slot)]};
    assign spacing     = {1'b0, halves[32'(cal_slot) + 1]} - {1'b0, halves[32'(cal_slot)]};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            data_push <= '0;
            for (int slot = 0; slot < 6; slot++)
                quarters[slot] <= 10'(4 * (128 + 50 * (slot % 3) - 50));
        end else begin
            data_push <= '0;

            if (restart || load) begin
                for (int slot = 0; slot < 6; slot++)
                    quarters[slot] <= data_presets[slot];
            end else begin
                for (int slot = 0; slot < 6; slot++) begin
                    if (moved && (active == 2'(slot % 3) || active == 2'(slot % 3 + 1))) begin
                        if (followed[slot][10])
                            data_push[slot] <= 1'b1;
                        else
                            quarters[slot] <= followed[slot][9:0];
                    end
                end
                for (int bank = 0; bank < 2; bank++)
                    if (cal_write[bank])
                        quarters[3*bank + 32'(cal_slot)] <= cal_value[10*bank +: 10];
            end

            if (enable && !entered)
                data_push <= data_clamped;
        end

endmodule
