// ----------------------------------------------------------------------------
// frontend_test.sv  --  reset values, decode, word order and registers
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module frontend_test;

    logic        clk2g = 1'b0;
    logic        rst_n = 1'b1;
    logic [11:0] rx_even_data = '0;
    logic [11:0] rx_odd_data = '0;
    logic [3:0]  rx_even_error = '0;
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

    always #250 clk2g = ~clk2g;

    int passed = 0;
    int failed = 0;

    task automatic check(input string name, input logic condition);
        if (condition === 1'b1) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    // ========================================================================
    // Stimulus and record of what each clk2g edge sampled
    // ========================================================================

    localparam int EDGES = 2000;

    logic [27:0] sampled [EDGES];
    int          edge_count = 0;
    logic        drive_random = 1'b0;

    // Thermometer of one symbol, illegal in one case of four
    function automatic logic [2:0] random_thermometer();
        logic [2:0] legal [4] = '{3'b000, 3'b001, 3'b011, 3'b111};
        logic [2:0] wrong [4] = '{3'b010, 3'b100, 3'b101, 3'b110};
        int pick;
        pick = $urandom_range(0, 15);
        return pick < 12 ? legal[pick % 4] : wrong[pick % 4];
    endfunction

    always @(posedge clk2g) begin
        if (edge_count < EDGES)
            sampled[edge_count] = {rx_even_error, rx_odd_data, rx_even_data};
        edge_count++;
        #150;
        if (drive_random) begin
            for (int p = 0; p < 4; p++) begin
                rx_even_data[3*p +: 3] = random_thermometer();
                rx_odd_data[3*p +: 3]  = random_thermometer();
            end
            rx_even_error = 4'($urandom);
        end
    end

    // ========================================================================
    // Reference decode
    // ========================================================================

    // Gray pair of a legal code by its level, and (t1, t0 xor t2) otherwise
    function automatic logic [1:0] gray(input logic [2:0] thermometer);
        case (thermometer)
            3'b000:  return 2'b00;
            3'b001:  return 2'b01;
            3'b011:  return 2'b11;
            3'b111:  return 2'b10;
            default: return {thermometer[1], thermometer[0] ^ thermometer[2]};
        endcase
    endfunction

    function automatic logic is_illegal(input logic [2:0] thermometer);
        return !(thermometer == 3'b000 || thermometer == 3'b001 || thermometer == 3'b011 || thermometer == 3'b111);
    endfunction

    function automatic logic [47:0] expected(input logic [27:0] early, input logic [27:0] late);
        logic [31:0] bits;
        logic [15:0] flags;
        logic [27:0] cycle;
        logic [2:0]  thermometer;
        for (int k = 0; k < 16; k++) begin
            cycle       = k < 8 ? early : late;
            thermometer = (k % 2 == 0) ? cycle[3*((k % 8) / 2) +: 3] : cycle[12 + 3*((k % 8) / 2) +: 3];
            bits[2*k +: 2] = gray(thermometer);
            flags[k]       = is_illegal(thermometer);
        end
        return {flags, bits};
    endfunction

    // ========================================================================
    // Register port
    // ========================================================================

    task automatic register_write(input logic [7:0] address, input logic [31:0] value);
        @(posedge word_clk) #100;
        reg_write = 1'b1;
        reg_addr  = address;
        reg_wdata = value;
        @(posedge word_clk) #100;
        reg_write = 1'b0;
    endtask

    task automatic register_read(input logic [7:0] address, output logic [31:0] value);
        @(posedge word_clk) #100;
        reg_addr = address;
        @(posedge word_clk) #100;
        value = reg_rdata;
    endtask

    // ========================================================================
    // Cases
    // ========================================================================

    logic [31:0] value;
    int          word_edges;
    int          preset_words;
    int          offset;
    int          compared;
    int          mismatched;
    int          start_edge;
    int          illegal_counted;
    logic [47:0] expect_word;

    initial begin
        repeat (6) @(posedge clk2g);

        // Reset values with the clock running
        #60 rst_n = 1'b0;
        repeat (10) @(posedge clk2g);
        #100;
        check("reset: thr codes 128",    thr_code === {7{8'd128}});
        check("reset: gain 63",          gain_code === 6'd63);
        check("reset: loop_preset 1",    loop_preset === 1'b1);
        check("reset: loop_fast 1",      loop_fast === 1'b1);
        check("reset: input_short 0",    input_short === 1'b0);
        check("reset: word 0",           word === 32'h0);
        check("reset: word_clk 0",       word_clk === 1'b0);
        check("reset: ready 0",          ready === 1'b0);
        check("reset: timeout_flag 0",   timeout_flag === 1'b0);
        check("reset: code_flag 0",      code_flag === 8'h00);
        check("reset: reg_rdata 0",      reg_rdata === 32'h0);

        // Word clock is clk2g / 2
        rst_n = 1'b1;
        repeat (10) @(posedge clk2g);
        word_edges = 0;
        fork
            repeat (200) @(posedge clk2g);
            forever @(posedge word_clk) word_edges++;
        join_any
        disable fork;
        check("word_clk is clk2g / 2", word_edges == 100);

        // Preset held for the first words after reset
        preset_words = 0;
        rst_n = 1'b0;
        #600 rst_n = 1'b1;
        while (loop_preset === 1'b1 && preset_words < 100) begin
            @(posedge word_clk) #100;
            preset_words++;
        end
        check("loop_preset released on entering SETTLE", preset_words > 16 && preset_words < 24);
        check("loop_fast still set in SETTLE", loop_fast === 1'b1);

        // Register defaults and a write
        register_read(8'h30, value); check("WAIT_SETTLE default 2100", value == 32'd2100);
        register_read(8'h31, value); check("WAIT_TRIM default 2100", value == 32'd2100);
        register_read(8'h32, value); check("WAIT_RELEASE default 2100", value == 32'd2100);
        register_read(8'h33, value); check("WINDOWS default", value == 32'h3fff_4010);
        register_read(8'h34, value); check("BLANK default 64", value == 32'd64);
        register_read(8'h28, value); check("SCAN_RANGE default", value == 32'h0040_ff00);
        register_read(8'h38, value); check("TIMEOUT_SETTLE default", value == 32'd34);
        register_read(8'h39, value); check("TIMEOUT_TRIM default", value == 32'd128);
        register_read(8'h3a, value); check("TIMEOUT_RELEASE default", value == 32'd34);
        register_read(8'h3b, value); check("TIMEOUT_AGC default", value == 32'd180);
        register_read(8'h3c, value); check("TIMEOUT_LEVELS default", value == 32'd200);
        register_read(8'h3d, value); check("TIMEOUT_CAL default", value == 32'd200);
        register_read(8'h02, value); check("GAIN reads 63", value == 32'd63);
        register_read(8'h0e, value); check("THR6 reads 128", value == 32'd128);
        register_read(8'h16, value); check("TRIM6 reads 128", value == 32'd128);
        register_read(8'h01, value); check("STATUS in SETTLE", value[2:0] == 3'd1 && value[4:3] == 2'b00);
        register_write(8'h31, 32'd1234);
        register_read(8'h31, value); check("WAIT_TRIM write", value == 32'd1234);
        register_write(8'h00, 32'h0000_0032);
        register_read(8'h00, value); check("CONTROL write", value == 32'h0000_0032);
        register_write(8'h00, 32'h0000_0000);
        register_read(8'h7f, value); check("unmapped address reads 0", value == 32'h0);

        // Decode and word order on random symbols
        drive_random = 1'b1;
        repeat (8) @(posedge clk2g);
        start_edge = edge_count;
        @(posedge word_clk) #100;
        offset = -1;
        for (int j = start_edge - 8; j < edge_count - 1; j++)
            if (expected(sampled[j], sampled[j + 1]) == {dut.u_frontend.illegal, word})
                offset = j;
        check("first word found among the sampled cycles", offset >= 0);

        // Illegal codes are counted outside READY with CHECK_ALWAYS set
        compared        = 0;
        mismatched      = 0;
        illegal_counted = 0;
        while (offset >= 0 && offset + 2 < EDGES - 4 && compared < 500) begin
            @(posedge word_clk) #100;
            offset += 2;
            compared++;
            expect_word = expected(sampled[offset], sampled[offset + 1]);
            if (expect_word != {dut.u_frontend.illegal, word})
                mismatched++;
            if (dut.checking)
                for (int k = 0; k < 16; k++)
                    illegal_counted += int'(expect_word[32 + k]);
            reg_write = compared == 100 || compared == 110 || compared == 400;
            reg_addr  = 8'h00;
            reg_wdata = compared == 100 ? 32'h04 : compared == 110 ? 32'h80 : 32'h00;
        end
        reg_write = 1'b0;
        check("500 words compared", compared == 500);
        check("every word and its illegal flags as the reference", mismatched == 0);
        register_read(8'h22, value);
        check("illegal codes counted exactly with CHECK_ALWAYS", value == illegal_counted && illegal_counted > 500);
        register_read(8'h01, value);
        check("still in SETTLE, so not through READY", value[2:0] == 3'd1);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "frontend_test failed");
        $finish(0);
    end

endmodule
