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
    // inputs go straight into flops with no logic ahead of them. first_cycle
    // loads on every edge, as the pairs only take it on alternate ones.
    always_ff @(posedge clk2g or negedge rst_fast_n)
        if (!rst_fast_n)
            first_cycle <= '0;
        else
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
    // Word clock side
    // ========================================================================

    // The word and its illegal flags are decoded after these registers
    always_ff @(posedge word_clk or negedge rst_word_n)
        if (!rst_word_n) begin
            even_data  <= '0;
            odd_data   <= '0;
            even_error <= '0;
        end else begin
            even_data  <= {pair_late[11:0],  pair_early[11:0]};
            odd_data   <= {pair_late[23:12], pair_early[23:12]};
            even_error <= {pair_late[27:24], pair_early[27:24]};
        end

    // ========================================================================
    // Thermometer to Gray
    // ========================================================================

    for (genvar c = 0; c < 2; c++) begin : g_cycle
        for (genvar p = 0; p < 4; p++) begin : g_phase
            for (genvar bank = 0; bank < 2; bank++) begin : g_bank
                localparam int SYMBOL = 8*c + 2*p + bank;

                logic [2:0] thermometer;

                assign thermometer = bank == 0 ? even_data[12*c + 3*p +: 3] : odd_data[12*c + 3*p +: 3];

                assign word[2*SYMBOL + 1] = thermometer[1];
                assign word[2*SYMBOL]     = thermometer[0] ^ thermometer[2];
                assign illegal[SYMBOL]    = (thermometer[2] & ~thermometer[1]) | (thermometer[1] & ~thermometer[0]);
            end
        end
    end

endmodule
