// ----------------------------------------------------------------------------
// rx_trim.sv  --  sign-sign offset trim of the seven slicers
// ----------------------------------------------------------------------------

module rx_trim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        enable,
    input  logic        sample_valid,
    input  logic [23:0] even_data,
    input  logic [23:0] odd_data,
    input  logic [7:0]  even_error,
    input  logic [7:0]  window_words,
    output logic [55:0] codes,
    output logic [6:0]  done,
    output logic [6:0]  end_push
);

    import rx_pkg::*;

    // ========================================================================
    // Samples of each slicer
    // ========================================================================

    logic [7:0] samples [7];

    always_comb begin
        for (int s = 0; s < 3; s++)
            for (int c = 0; c < 2; c++)
                for (int p = 0; p < 4; p++) begin
                    samples[s][4*c + p]     = even_data[12*c + 3*p + s];
                    samples[s + 3][4*c + p] = odd_data[12*c + 3*p + s];
                end
        samples[6] = even_error;
    end

    // ========================================================================
    // Windows and steps
    // ========================================================================

    logic [7:0]  words;
    logic [10:0] ones    [7];
    logic [2:0]  history [7];
    logic [1:0]  decided [7];
    logic [10:0] half;
    logic [6:0]  up;
    logic [6:0]  down;

    // With the input shorted a slicer reads 1 while its threshold is below
    // the offset at its input, so more ones than zeros raise the code. A tie
    // holds.
    assign half = {1'b0, window_words, 2'b00};

    always_comb
        for (int s = 0; s < 7; s++) begin
            up[s]   = ones[s] > half;
            down[s] = ones[s] < half;
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            words    <= '0;
            done     <= '0;
            end_push <= '0;
            for (int s = 0; s < 7; s++) begin
                codes[8*s +: 8] <= 8'd128;
                ones[s]         <= '0;
                history[s]      <= '0;
                decided[s]      <= '0;
            end
        end else begin
            end_push <= '0;

            if (restart) begin
                words <= '0;
                done  <= '0;
                for (int s = 0; s < 7; s++) begin
                    codes[8*s +: 8] <= 8'd128;
                    ones[s]         <= '0;
                    history[s]      <= '0;
                    decided[s]      <= '0;
                end
            end else if (!enable) begin
                words <= '0;
                for (int s = 0; s < 7; s++)
                    ones[s] <= '0;
            end else if (words == window_words) begin
                words <= '0;
                for (int s = 0; s < 7; s++) begin
                    ones[s] <= '0;
                    if (!done[s] && (up[s] || down[s])) begin
                        history[s] <= {history[s][1:0], up[s]};
                        if (decided[s] != 2'd3)
                            decided[s] <= decided[s] + 2'd1;
                        else if (alternating({history[s], up[s]}))
                            done[s] <= 1'b1;

                        if (up[s] && codes[8*s +: 8] == 8'd255)
                            end_push[s] <= 1'b1;
                        else if (down[s] && codes[8*s +: 8] == 8'd0)
                            end_push[s] <= 1'b1;
                        else if (up[s])
                            codes[8*s +: 8] <= codes[8*s +: 8] + 8'd1;
                        else
                            codes[8*s +: 8] <= codes[8*s +: 8] - 8'd1;
                    end
                end
            end else if (sample_valid) begin
                words <= words + 8'd1;
                for (int s = 0; s < 7; s++)
                    ones[s] <= ones[s] + {7'b0, popcount8(samples[s])};
            end
        end

endmodule
