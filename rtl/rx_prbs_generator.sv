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

    assign stream = prbs_stream(history, long_pattern);

    // An inserted error flips the first stream bit of one word and leaves
    // the sequence itself alone
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            history <= '1;
            word    <= '0;
        end else begin
            history <= prbs_history(stream);
            word    <= swap_pairs({stream[31:1], stream[0] ^ insert_error});
        end

endmodule
