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
    input  logic [17:0] cal_value,
    output logic [31:0] levels,
    output logic [7:0]  error_code,
    output logic [47:0] data_codes,
    output logic [17:0] cal_current,
    output logic [8:0]  spacing,
    output logic [5:0]  data_push,
    output logic [3:0]  dithered,
    output logic        done,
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
    logic [8:0] data_presets [6];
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
        assign data_presets[slot] = value < 0 ? 9'd0 : value > 255 ? 9'd510 : {value[7:0], 1'b0};
    end

    // ========================================================================
    // Trackers
    // ========================================================================

    // One level is tracked at a time, until it dithers, so the error slicer
    // jumps between levels only four times in LEVELS. A level dithers at its
    // third reversal, which baseline wander cannot put off as it can four
    // alternating steps in a row.
    logic [1:0]  active;
    logic        entered;
    logic [8:0]  count;
    logic [8:0]  ones;
    logic        started;
    logic        last_up;
    logic [1:0]  reversals;
    logic [3:0]  matched;
    logic [3:0]  matched_high;
    logic [7:0]  level;
    logic        up;
    logic        down;
    logic        step;
    logic        moved;
    logic [16:0] used;

    assign level        = levels[8*active +: 8];
    assign error_code   = level;
    assign matched      = popcount8(level_match[8*active +: 8]);
    assign matched_high = popcount8(level_match[8*active +: 8] & even_error);
    assign up           = {ones, 1'b0} > {1'b0, count};
    assign down         = {ones, 1'b0} < {1'b0, count};
    assign done         = &dithered;
    assign used         = {1'b0, sample_counts[16*active +: 16]} + {8'b0, count};
    assign step         = enable && !hold && !load && !restart && count >= {1'b0, window_samples};
    assign moved        = step && (up || down) && !(up && level == 8'd255) && !(down && level == 8'd0);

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
            sample_counts <= '0;
            for (int k = 0; k < 4; k++)
                levels[8*k +: 8] <= 8'(128 + 50 * k - 75);
        end else begin
            error_push <= 1'b0;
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
                    levels[8*k +: 8] <= presets[k];
            end else if (!enable || hold) begin
                count <= '0;
                ones  <= '0;
            end else if (step) begin
                count <= '0;
                ones  <= '0;

                sample_counts[16*active +: 16] <= used[16] ? 16'hffff : used[15:0];

                if (up || down) begin
                    started <= 1'b1;
                    last_up <= up;
                    if (started && up != last_up) begin
                        reversals <= reversals + 2'd1;
                        if (reversals == 2'd2) begin
                            dithered[active] <= 1'b1;
                            active           <= active + 2'd1;
                            started          <= 1'b0;
                            reversals        <= '0;
                        end
                    end

                    if (moved)
                        levels[8*active +: 8] <= up ? level + 8'd1 : level - 8'd1;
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

    // The data codes are kept in half codes. A level step moves the two
    // thresholds beside it by half a code, so each code stays its value at
    // the preset or at CAL plus the change in its levels' midpoint since then.
    logic [8:0] halves [6];

    always_comb
        for (int slot = 0; slot < 6; slot++)
            data_codes[8*slot +: 8] = halves[slot][8:1];

    assign cal_current = {halves[3 + 32'(cal_slot)], halves[32'(cal_slot)]};
    assign spacing     = {1'b0, levels[8*cal_slot + 8 +: 8]} - {1'b0, levels[8*cal_slot +: 8]};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            data_push <= '0;
            for (int slot = 0; slot < 6; slot++)
                halves[slot] <= 9'(2 * (128 + 50 * (slot % 3) - 50));
        end else begin
            data_push <= '0;

            if (restart || load) begin
                for (int slot = 0; slot < 6; slot++)
                    halves[slot] <= data_presets[slot];
            end else begin
                for (int slot = 0; slot < 6; slot++) begin
                    if (moved && (active == 2'(slot % 3) || active == 2'(slot % 3 + 1))) begin
                        if (up ? halves[slot] == 9'd511 : halves[slot] == 9'd0)
                            data_push[slot] <= 1'b1;
                        else
                            halves[slot] <= up ? halves[slot] + 9'd1 : halves[slot] - 9'd1;
                    end
                end
                for (int bank = 0; bank < 2; bank++)
                    if (cal_write[bank])
                        halves[3*bank + 32'(cal_slot)] <= cal_value[9*bank +: 9];
            end

            if (enable && !entered)
                data_push <= data_clamped;
        end

endmodule
