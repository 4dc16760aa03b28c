// ----------------------------------------------------------------------------
// rx_frontend.sv  --  1:2 stage, thermometer decode and word clock
// ----------------------------------------------------------------------------

module rx_frontend (
    input  logic        clk2g,
    input  logic        rst_fast_n,
    input  logic        rst_word_n,
    input  logic [11:0] rx_even_data,
    input  logic [11:0] rx_odd_data,
    input  logic [3:0]  rx_even_error,
    output logic        word_clk,
    output logic [31:0] word,
    output logic [23:0] even_data,
    output logic [23:0] odd_data,
    output logic [7:0]  even_error,
    output logic [15:0] illegal
);

    // ========================================================================
    // 2 GHz side
    // ========================================================================

    logic [27:0] rx_now;
    logic [27:0] first_cycle;
    logic [27:0] pair_early;
    logic [27:0] pair_late;

    assign rx_now = {rx_even_error, rx_odd_data, rx_even_data};

    // Word clock
    always_ff @(posedge clk2g or negedge rst_fast_n)
        if (!rst_fast_n)
            word_clk <= 1'b0;
        else
            word_clk <= ~word_clk;

    // The pair registers load on the clk2g edge that takes word_clk low, so
    // they hold still for a whole word clock around its rising edge. The rx
    // inputs go straight into flops with no logic ahead of them.
    always_ff @(posedge clk2g or negedge rst_fast_n)
        if (!rst_fast_n)
            first_cycle <= '0;
        else if (!word_clk)
            first_cycle <= rx_now;

    always_ff @(posedge clk2g or negedge rst_fast_n)
        if (!rst_fast_n) begin
            pair_early <= '0;
            pair_late  <= '0;
        end else if (word_clk) begin
            pair_early <= first_cycle;
            pair_late  <= rx_now;
        end

    // ========================================================================
    // Thermometer to Gray
    // ========================================================================

    logic [55:0] pair;
    logic [31:0] word_next;
    logic [15:0] illegal_next;
    logic [23:0] even_next;
    logic [23:0] odd_next;
    logic [7:0]  error_next;

    assign pair = {pair_late, pair_early};

    for (genvar c = 0; c < 2; c++) begin : g_cycle
        for (genvar p = 0; p < 4; p++) begin : g_phase
            for (genvar bank = 0; bank < 2; bank++) begin : g_bank
                localparam int LOWER  = 28*c + 12*bank + 3*p;
                localparam int SYMBOL = 8*c + 2*p + bank;

                assign word_next[2*SYMBOL + 1] = pair[LOWER + 1];
                assign word_next[2*SYMBOL]     = pair[LOWER] ^ pair[LOWER + 2];
                assign illegal_next[SYMBOL]    = (pair[LOWER + 2] & ~pair[LOWER + 1])
                                               | (pair[LOWER + 1] & ~pair[LOWER]);
            end
        end

        assign even_next[12*c +: 12] = pair[28*c      +: 12];
        assign odd_next[12*c +: 12]  = pair[28*c + 12 +: 12];
        assign error_next[4*c +: 4]  = pair[28*c + 24 +: 4];
    end

    // ========================================================================
    // Word clock side
    // ========================================================================

    always_ff @(posedge word_clk or negedge rst_word_n)
        if (!rst_word_n) begin
            word       <= '0;
            illegal    <= '0;
            even_data  <= '0;
            odd_data   <= '0;
            even_error <= '0;
        end else begin
            word       <= word_next;
            illegal    <= illegal_next;
            even_data  <= even_next;
            odd_data   <= odd_next;
            even_error <= error_next;
        end

endmodule
