// ----------------------------------------------------------------------------
// rx_levels.sv  --  level trackers and midway data thresholds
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
    output logic [31:0] levels,
    output logic [7:0]  error_code,
    output logic [47:0] data_codes,
    output logic [5:0]  data_clamped,
    output logic [3:0]  dithered,
    output logic        done,
    output logic [79:0] sample_counts,
    output logic        error_push
);

    import rx_pkg::*;

    // ========================================================================
    // Presets
    // ========================================================================

    logic [7:0] error_trim;
    logic [7:0] presets [4];
    logic [3:0] presets_clamped;
    logic       preset_clamped;

    assign error_trim     = trims[55:48];
    assign preset_clamped = |presets_clamped;

    for (genvar k = 0; k < 4; k++) begin : g_preset
        logic signed [9:0] value;

        assign value              = $signed({2'b00, error_trim}) + 10'(50 * k - 75);
        assign presets_clamped[k] = value < 0 || value > 255;
        assign presets[k]         = value < 0 ? 8'd0 : value > 255 ? 8'd255 : value[7:0];
    end

    // ========================================================================
    // Data thresholds
    // ========================================================================

    logic [47:0] codes_next;
    logic [5:0]  clamped_next;

    // The levels are in the error slicer's codes, so its trim comes out and
    // each data slicer's own trim goes in. The midpoint is rounded down.
    // The result is registered to keep the adders off the blanking path.
    for (genvar s = 0; s < 3; s++) begin : g_threshold
        logic [7:0] midpoint;

        assign midpoint = 8'(({1'b0, levels[8*s +: 8]} + {1'b0, levels[8*(s+1) +: 8]}) >> 1);

        for (genvar bank = 0; bank < 2; bank++) begin : g_bank
            localparam int SLOT = 3*bank + s;
            logic signed [10:0] value;

            assign value = $signed({3'b000, midpoint}) + $signed({3'b000, trims[8*SLOT +: 8]})
                         - $signed({3'b000, error_trim});
            assign clamped_next[SLOT]      = value < 0 || value > 255;
            assign codes_next[8*SLOT +: 8] = value < 0 ? 8'd0 : value > 255 ? 8'd255 : value[7:0];
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            data_codes   <= {6{8'd128}};
            data_clamped <= '0;
        end else begin
            data_codes   <= codes_next;
            data_clamped <= clamped_next;
        end

    // ========================================================================
    // Trackers
    // ========================================================================

    logic [1:0]  active;
    logic        entered;
    logic [8:0]  count;
    logic [8:0]  ones;
    logic [2:0]  history [4];
    logic [1:0]  decided [4];
    logic [3:0]  matched;
    logic [3:0]  matched_high;
    logic [7:0]  level;
    logic        up;
    logic        down;
    logic [20:0] used;

    assign level        = levels[8*active +: 8];
    assign error_code   = level;
    assign matched      = popcount8(level_match[8*active +: 8]);
    assign matched_high = popcount8(level_match[8*active +: 8] & even_error);
    assign up           = {ones, 1'b0} > {1'b0, count};
    assign down         = {ones, 1'b0} < {1'b0, count};
    assign done         = &dithered;
    assign used         = {1'b0, sample_counts[20*active +: 20]} + {12'b0, count};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            active        <= '0;
            entered       <= 1'b0;
            count         <= '0;
            ones          <= '0;
            dithered      <= '0;
            error_push    <= 1'b0;
            sample_counts <= '0;
            for (int k = 0; k < 4; k++) begin
                levels[8*k +: 8] <= 8'(128 + 50 * k - 75);
                history[k]       <= '0;
                decided[k]       <= '0;
            end
        end else begin
            error_push <= 1'b0;
            entered    <= enable;

            if (restart || load) begin
                active        <= '0;
                count         <= '0;
                ones          <= '0;
                dithered      <= '0;
                sample_counts <= '0;
                for (int k = 0; k < 4; k++) begin
                    levels[8*k +: 8] <= presets[k];
                    history[k]       <= '0;
                    decided[k]       <= '0;
                end
            end else if (!enable || hold) begin
                count <= '0;
                ones  <= '0;
            end else if (count >= {1'b0, window_samples}) begin
                count  <= '0;
                ones   <= '0;
                active <= active + 2'd1;

                sample_counts[20*active +: 20] <= used[20] ? 20'hfffff : used[19:0];

                if (up || down) begin
                    history[active] <= {history[active][1:0], up};
                    if (decided[active] != 2'd3)
                        decided[active] <= decided[active] + 2'd1;
                    else if (alternating({history[active], up}))
                        dithered[active] <= 1'b1;

                    if ((up && level == 8'd255) || (down && level == 8'd0))
                        error_push <= 1'b1;
                    else if (up)
                        levels[8*active +: 8] <= level + 8'd1;
                    else
                        levels[8*active +: 8] <= level - 8'd1;
                end
            end else if (sample_valid) begin
                count <= count + {5'b0, matched};
                ones  <= ones + {5'b0, matched_high};
            end

            if (enable && !entered && preset_clamped)
                error_push <= 1'b1;
        end

endmodule
