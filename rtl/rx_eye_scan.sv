// ----------------------------------------------------------------------------
// rx_eye_scan.sv  --  vertical scan of the error slicer
// ----------------------------------------------------------------------------

module rx_eye_scan (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        enable,
    input  logic        start,
    input  logic [7:0]  code_low,
    input  logic [7:0]  code_high,
    input  logic [15:0] window_words,
    input  logic        sample_valid,
    input  logic [31:0] level_match,
    input  logic [7:0]  even_error,
    output logic        active,
    output logic        done,
    output logic [7:0]  code,
    output logic [31:0] lowest_below,
    output logic [31:0] highest_above,
    output logic [3:0]  seen_below,
    output logic [3:0]  seen_above
);

    logic [15:0] words;
    logic        window_end;
    logic [3:0]  below_now;
    logic [3:0]  above_now;

    // A sample of level k reads below when the error slicer gives 0
    always_comb
        for (int k = 0; k < 4; k++) begin
            below_now[k] = |(level_match[8*k +: 8] & ~even_error);
            above_now[k] = |(level_match[8*k +: 8] & even_error);
        end

    assign window_end = words == window_words;

    // Each sample in the window updates the results at once, which gives
    // the same codes as an update at the end of the window because the code
    // only rises
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            active        <= 1'b0;
            done          <= 1'b0;
            code          <= '0;
            words         <= '0;
            lowest_below  <= '0;
            highest_above <= '0;
            seen_below    <= '0;
            seen_above    <= '0;
        end else if (restart || !enable) begin
            active <= 1'b0;
            words  <= '0;
            if (restart)
                done <= 1'b0;
        end else if (start) begin
            active        <= 1'b1;
            done          <= 1'b0;
            code          <= code_low;
            words         <= '0;
            lowest_below  <= '0;
            highest_above <= '0;
            seen_below    <= '0;
            seen_above    <= '0;
        end else if (active) begin
            if (window_end) begin
                words <= '0;
                if (code >= code_high) begin
                    active <= 1'b0;
                    done   <= 1'b1;
                end else begin
                    code <= code + 8'd1;
                end
            end else if (sample_valid) begin
                words <= words + 16'd1;
                for (int k = 0; k < 4; k++) begin
                    if (below_now[k] && !seen_below[k]) begin
                        lowest_below[8*k +: 8] <= code;
                        seen_below[k]          <= 1'b1;
                    end
                    if (above_now[k]) begin
                        highest_above[8*k +: 8] <= code;
                        seen_above[k]           <= 1'b1;
                    end
                end
            end
        end

endmodule
