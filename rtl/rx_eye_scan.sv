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
    logic [3:0]  below;
    logic [3:0]  above;
    logic [3:0]  below_now;
    logic [3:0]  above_now;

    // A sample of level k reads below when the error slicer gives 0
    always_comb
        for (int k = 0; k < 4; k++) begin
            below_now[k] = |(level_match[8*k +: 8] & ~even_error);
            above_now[k] = |(level_match[8*k +: 8] & even_error);
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            active        <= 1'b0;
            done          <= 1'b0;
            code          <= '0;
            words         <= '0;
            below         <= '0;
            above         <= '0;
            lowest_below  <= '0;
            highest_above <= '0;
            seen_below    <= '0;
            seen_above    <= '0;
        end else if (restart || !enable) begin
            active <= 1'b0;
            words  <= '0;
            below  <= '0;
            above  <= '0;
            if (restart)
                done <= 1'b0;
        end else if (start) begin
            active        <= 1'b1;
            done          <= 1'b0;
            code          <= code_low;
            words         <= '0;
            below         <= '0;
            above         <= '0;
            lowest_below  <= '0;
            highest_above <= '0;
            seen_below    <= '0;
            seen_above    <= '0;
        end else if (active) begin
            if (words == window_words) begin
                words <= '0;
                below <= '0;
                above <= '0;
                for (int k = 0; k < 4; k++) begin
                    if (below[k] && !seen_below[k]) begin
                        lowest_below[8*k +: 8] <= code;
                        seen_below[k]          <= 1'b1;
                    end
                    if (above[k]) begin
                        highest_above[8*k +: 8] <= code;
                        seen_above[k]           <= 1'b1;
                    end
                end
                if (code >= code_high) begin
                    active <= 1'b0;
                    done   <= 1'b1;
                end else begin
                    code <= code + 8'd1;
                end
            end else if (sample_valid) begin
                words <= words + 16'd1;
                below <= below | below_now;
                above <= above | above_now;
            end
        end

endmodule
