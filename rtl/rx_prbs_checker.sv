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

    logic [14:0] history;
    logic        loaded;
    logic [31:0] stream;
    logic [31:0] expected;
    logic [5:0]  wrong;
    logic        seeded;
    logic [26:0] words;
    logic [24:0] total;

    assign stream   = swap_pairs(word);
    assign expected = prbs_stream(history, long_pattern);
    assign wrong    = popcount32(stream ^ expected);
    assign bits     = {words, 5'b00000};
    assign total    = {1'b0, errors} + {19'b0, wrong};

    // A stream of zeros would seed an LFSR that matches it for ever, so a
    // zero seed never locks
    assign seeded = long_pattern ? |history : |history[6:0];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            history <= '0;
            loaded  <= 1'b0;
            locked  <= 1'b0;
            words   <= '0;
            errors  <= '0;
        end else if (clear) begin
            history <= '0;
            loaded  <= 1'b0;
            locked  <= 1'b0;
            words   <= '0;
            errors  <= '0;
        end else if (!enable) begin
            loaded <= 1'b0;
            locked <= 1'b0;
        end else if (!locked) begin
            // Seed from the received stream until one whole word follows
            history <= prbs_history(stream);
            loaded  <= 1'b1;
            if (loaded && seeded && wrong == 6'd0)
                locked <= 1'b1;
        end else begin
            // Free-run so that each received error is counted once
            history <= prbs_history(expected);
            if (words != '1)
                words <= words + 27'd1;
            errors <= total[24] ? 24'hffffff : total[23:0];
        end

endmodule
