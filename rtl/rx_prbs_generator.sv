// ----------------------------------------------------------------------------
// rx_prbs_generator.sv  --  PRBS7 and PRBS15 words for loopback
// ----------------------------------------------------------------------------

module rx_prbs_generator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        long_pattern,
    input  logic        insert_error,
    output logic [31:0] word
);

    import rx_pkg::*;

    logic [14:0] history;
    logic [31:0] stream;

    // The LFSR state is the last 15 stream bits of the word register, which
    // resets to all ones so that the pattern starts from the all-ones state
    assign history = prbs_history(swap_pairs(word));
    assign stream  = prbs_stream(history, long_pattern);

    // An inserted error flips the first stream bit of one word, which the
    // state does not hold, so the sequence itself is left alone
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            word <= '1;
        else
            word <= swap_pairs({stream[31:1], stream[0] ^ insert_error});

endmodule
