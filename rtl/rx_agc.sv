// ----------------------------------------------------------------------------
// rx_agc.sv  --  sign-sign gain loop on the error slicer
// ----------------------------------------------------------------------------

module rx_agc #(
    parameter int END_HOLD = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       enable,
    input  logic       sample_valid,
    input  logic [7:0] even_error,
    input  logic [7:0] window_words,
    output logic [5:0] gain,
    output logic       done,
    output logic       end_held,
    output logic       end_push
);

    import rx_pkg::*;

    logic [7:0]  words;
    logic [10:0] ones;
    logic [2:0]  history;
    logic [1:0]  decided;
    logic [2:0]  held;
    logic        down;
    logic        blocked;

    // The target is one sample in eight above the error slicer, so a
    // window of N words compares its ones with N
    assign down    = ones > {3'b000, window_words};
    assign blocked = down ? gain == 6'd0 : gain == 6'd63;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            gain     <= 6'd63;
            done     <= 1'b0;
            end_held <= 1'b0;
            end_push <= 1'b0;
            words    <= '0;
            ones     <= '0;
            history  <= '0;
            decided  <= '0;
            held     <= '0;
        end else begin
            end_push <= 1'b0;

            if (restart) begin
                gain     <= 6'd63;
                done     <= 1'b0;
                end_held <= 1'b0;
                words    <= '0;
                ones     <= '0;
                history  <= '0;
                decided  <= '0;
                held     <= '0;
            end else if (!enable || done || end_held) begin
                words <= '0;
                ones  <= '0;
            end else if (words == window_words) begin
                words   <= '0;
                ones    <= '0;
                history <= {history[1:0], ~down};
                if (decided != 2'd3)
                    decided <= decided + 2'd1;
                else if (alternating({history, ~down}))
                    done <= 1'b1;

                if (blocked) begin
                    end_push <= 1'b1;
                    held     <= held + 3'd1;
                    if (held == 3'(END_HOLD - 1))
                        end_held <= 1'b1;
                end else begin
                    held <= '0;
                    gain <= down ? gain - 6'd1 : gain + 6'd1;
                end
            end else if (sample_valid) begin
                words <= words + 8'd1;
                ones  <= ones + {7'b0, popcount8(even_error)};
            end
        end

endmodule
