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

    // Ones of a word as a tree of pairwise sums, five adders deep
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

    logic [14:0] history;
    logic        loaded;
    logic [31:0] stream;
    logic [31:0] expected;
    logic        seeded;
    logic [26:0] words;
    logic [23:0] count;
    logic [5:0]  pending;
    logic [5:0]  low_sum;
    logic        saturate;

    assign stream   = swap_pairs(word);
    assign expected = prbs_stream(history, long_pattern);
    assign bits     = {words, 5'b00000};

    // A stream of zeros would seed an LFSR that matches it for ever, so a
    // zero seed never locks
    assign seeded = long_pattern ? |history : |history[6:0];

    // Each word's errors are held in pending and added to the count on the
    // next word, while errors reads their sum at once. The popcount and the
    // add then take a word clock each. A word holds at most 32 errors, so
    // the count's upper bits only increment.
    assign low_sum  = {1'b0, count[4:0]} + pending;
    assign saturate = &count[23:5] && low_sum[5];
    assign errors   = saturate ? 24'hffffff : {count[23:5] + 19'(low_sum[5]), low_sum[4:0]};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            history <= '0;
            loaded  <= 1'b0;
            locked  <= 1'b0;
            words   <= '0;
            count   <= '0;
            pending <= '0;
        end else if (clear) begin
            history <= '0;
            loaded  <= 1'b0;
            locked  <= 1'b0;
            words   <= '0;
            count   <= '0;
            pending <= '0;
        end else begin
            count   <= errors;
            pending <= '0;
            if (!enable) begin
                loaded <= 1'b0;
                locked <= 1'b0;
            end else if (!locked) begin
                // Seed from the received stream until one whole word follows
                history <= prbs_history(stream);
                loaded  <= 1'b1;
                if (loaded && seeded && stream == expected)
                    locked <= 1'b1;
            end else begin
                // Free-run so that each received error is counted once
                history <= prbs_history(expected);
                if (words != '1)
                    words <= words + 27'd1;
                pending <= count_ones(stream ^ expected);
            end
        end

endmodule
