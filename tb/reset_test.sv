// ----------------------------------------------------------------------------
// reset_test.sv  --  unknown outputs of rx_logic after reset
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module reset_test;

    logic        clk2g = 1'b0;
    logic        rst_n = 1'b1;
    logic [11:0] rx_even_data = 12'h5a3;
    logic [11:0] rx_odd_data = 12'h3c6;
    logic [3:0]  rx_even_error = 4'h9;
    logic        reg_write = 1'b0;
    logic [7:0]  reg_addr = 8'h00;
    logic [31:0] reg_wdata = 32'h0;

    logic [31:0] reg_rdata;
    logic [5:0]  gain_code;
    logic [55:0] thr_code;
    logic        input_short;
    logic        loop_fast;
    logic        loop_preset;
    logic [31:0] word;
    logic        word_clk;
    logic        ready;
    logic        timeout_flag;
    logic [7:0]  code_flag;

    rx_logic dut (.*);

    // 2 GHz clock, rx bits changing 150 ps after each rising edge
    always #250 clk2g = ~clk2g;

    always @(posedge clk2g) begin
        #150;
        rx_even_data  <= 12'($urandom);
        rx_odd_data   <= 12'($urandom);
        rx_even_error <= 4'($urandom);
    end

    // ========================================================================
    // Unknown output bits
    // ========================================================================

    logic [139:0] outputs;
    logic [139:0] unknown = '0;

    assign outputs = {reg_rdata, gain_code, thr_code, input_short, loop_fast, loop_preset,
                      word, word_clk, ready, timeout_flag, code_flag};

    task automatic collect;
        for (int i = 0; i < 140; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
    endtask

    int count;

    initial begin
        repeat (8) @(posedge clk2g);

        // Reset with the clock running
        #60 rst_n = 1'b0;
        repeat (20) @(posedge clk2g);
        #100 collect();

        // Release off the clock edge, then watch every half period
        #37 rst_n = 1'b1;
        repeat (400) begin
            @(negedge clk2g) collect();
            @(posedge clk2g) #20 collect();
        end

        count = 0;
        for (int i = 0; i < 140; i++)
            count += int'(unknown[i]);
        $display("reset_unknown_outputs = %0d", count);
        $finish(0);
    end

endmodule
