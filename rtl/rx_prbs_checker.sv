// ----------------------------------------------------------------------------
// rx_prbs_checker.sv  --  PRBS7 and PRBS15 lock and error count
// ----------------------------------------------------------------------------

module rx_prbs_checker (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        enable,
    input  logic        long_pattern,
    input  logic [31:0] word,
    output logic        locked,
    output logic [31:0] bits,
    output logic [23:0] errors
);

    import rx_pkg::*;

    // Ones of a word as a tree of pairwise sums, five adders deep. The
    // package's popcount32 chains its adds and set the error count's path.
    function automatic logic [5:0] count_ones(input logic [31:0] value);
        logic [1:0] twos  [16];
        logic [2:0] fours [8];
        logic [3:0] eights [4];
        logic [4:0] sixteens [2];
        for (int i = 0; i < 16; i++)
            twos[i] = {1'b0, value[2*i]} + {1'b0, value[2*i + 1]};
        for (int i = 0; i < 8; i++)
            fours[i] = {1'b0, twos[2*i]} + {1'b0, twos[2*i + 1]};
        for (int i = 0; i < 4; i++)
            eights[i] = {1'b0, fours[2*i]} + {1'b0, fours[2*i + 1]};
        for (int i = 0; i < 2; i++)
            sixteens[i] = {1'b0, eights[2*i]} + {1'b0, eights[2*i + 1]};
        return {1'b0, sixteens[0]} + {1'b0, sixteens[1]};
    endfunction

    logic [31:0] expected;
    logic [31:0] stream;
    logic [14:0] history;
    logic        loaded;
    logic [5:0]  wrong;
    logic [26:0] words;
    logic [5:0]  low_sum;
    logic        saturate;

    // The prediction for the coming word is registered, so the LFSR's
    // lookahead is off the path from the word to the error count
    assign stream  = swap_pairs(word);
    assign history = prbs_history(locked ? expected : stream);
    assign wrong   = count_ones(stream ^ expected);
    assign bits    = {words, 5'b00000};

    // At most 32 errors a word, so the count's upper bits only increment
    assign low_sum  = {1'b0, errors[4:0]} + wrong;
    assign saturate = &errors[23:5] && low_sum[5];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            expected <= '0;
            loaded   <= 1'b0;
            locked   <= 1'b0;
            words    <= '0;
            errors   <= '0;
        end else if (clear) begin
            expected <= '0;
            loaded   <= 1'b0;
            locked   <= 1'b0;
            words    <= '0;
            errors   <= '0;
        end else if (!enable) begin
            loaded <= 1'b0;
            locked <= 1'b0;
        end else begin
            expected <= prbs_stream(history, long_pattern);

            // Seed from the received stream until one whole word follows. A
            // zero seed predicts zeros, which a stream of zeros would match
            // for ever, so it never locks.
            if (!locked) begin
                loaded <= 1'b1;
                if (loaded && expected != '0 && wrong == 6'd0)
                    locked <= 1'b1;
            end else begin
                // Free-run so that each received error is counted once
                if (words != '1)
                    words <= words + 27'd1;
                errors <= saturate ? 24'hffffff : {errors[23:5] + 19'(low_sum[5]), low_sum[4:0]};
            end
        end

endmodule
