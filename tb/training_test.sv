// ----------------------------------------------------------------------------
// training_test.sv  --  rx_logic trained on a behavioural lane
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module training_test;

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
    // Behavioural lane
    // ========================================================================

    localparam real THR_GAIN     = 1.054;   // slicer threshold per 2 mV code
    localparam real NOISE_MV     = 1.2;
    localparam real POST_CURSOR  = 0.06;
    localparam real CUBIC        = 0.8e-6;  // per mV^2
    localparam real PRESET_MV    = 12.0;
    localparam real PAIR_STEP_MV = 16.0;
    localparam real TAU_FAST_NS  = 250.0;
    localparam real TAU_SLOW_NS  = 2000.0;

    real    input_mvppd = 300.0;
    real    offset_mv [7];
    int     pattern_order = 7;
    real    residual_mv = PRESET_MV;
    logic   short_before = 1'b0;
    real    previous = 0.0;
    int     seed = 11;
    logic [14:0] history = 15'h7fff;
    logic [27:0] pipeline [2];

    // Planting in symbol 2 (even p1) of the next cycle
    int     plant_mode = 0;
    int     planted_errors = 0;
    int     planted_illegal = 0;

    // Noiseless extremes of the even samples of each level
    real    level_low [4];
    real    level_high [4];
    logic   record_levels = 1'b0;

    function automatic real top_mv(input int code);
        return input_mvppd / 2.0 * 10.0 ** ((code - 29) * 0.25 / 20.0);
    endfunction

    function automatic real chain_mv(input real linear);
        return linear - CUBIC * linear * linear * linear;
    endfunction

    function automatic real code_mv(input logic [7:0] code);
        return 2.0 * THR_GAIN * ($itor(code) - 128.0);
    endfunction

    function automatic real threshold_mv(input int slot);
        return offset_mv[slot] + code_mv(thr_code[8*slot +: 8]);
    endfunction

    function automatic int gray_level(input logic [1:0] pair);
        case (pair)
            2'b00:   return 0;
            2'b01:   return 1;
            2'b11:   return 2;
            default: return 3;
        endcase
    endfunction

    function automatic logic [1:0] level_gray(input int level);
        case (level)
            0:       return 2'b00;
            1:       return 2'b01;
            2:       return 2'b11;
            default: return 2'b10;
        endcase
    endfunction

    function automatic logic [2:0] level_thermometer(input int level);
        case (level)
            0:       return 3'b000;
            1:       return 3'b001;
            2:       return 3'b011;
            default: return 3'b111;
        endcase
    endfunction

    function automatic int hamming2(input logic [1:0] a, input logic [1:0] b);
        return int'(a[0] != b[0]) + int'(a[1] != b[1]);
    endfunction

    always @(posedge clk2g) begin
        logic [27:0] bits;
        logic [1:0]  pair;
        logic        bit_next;
        int          level;
        real         unit;
        real         value;
        real         decided;
        real         step;

        // Balancing loop: preset, pair step, first-order decay
        if (loop_preset)
            residual_mv = PRESET_MV;
        else
            residual_mv = residual_mv * $exp(-0.5 / (loop_fast ? TAU_FAST_NS : TAU_SLOW_NS));
        if (input_short != short_before)
            residual_mv += input_short ? PAIR_STEP_MV : -PAIR_STEP_MV;
        short_before = input_short;

        unit = top_mv(int'(gain_code)) / 3.0;
        bits = '0;

        for (int j = 0; j < 8; j++) begin
            int p;
            int bank;
            p    = j / 2;
            bank = j % 2;

            for (int b = 0; b < 2; b++) begin
                bit_next = pattern_order == 7 ? history[6] ^ history[5] : history[14] ^ history[13];
                history  = {history[13:0], bit_next};
                pair[1 - b] = bit_next;
            end
            level = gray_level(pair);

            value = chain_mv(unit * ((2 * level - 3) + POST_CURSOR * previous));
            previous = 2 * level - 3;
            if (record_levels && bank == 0) begin
                if (value < level_low[level])  level_low[level]  = value;
                if (value > level_high[level]) level_high[level] = value;
            end

            decided = (input_short ? 0.0 : value) + residual_mv + NOISE_MV * $dist_normal(seed, 0, 1000) / 1000.0;
            for (int s = 0; s < 3; s++)
                bits[12*bank + 3*p + s] = decided > threshold_mv(3*bank + s);
            if (bank == 0)
                bits[24 + p] = decided > threshold_mv(6);

            if (j == 2 && plant_mode != 0) begin
                if (plant_mode == 1) begin
                    step = level == 3 ? -1 : 1;
                    bits[3 +: 3]    = level_thermometer(level + int'(step));
                    planted_errors += hamming2(level_gray(level), level_gray(level + int'(step)));
                end else begin
                    bits[3 +: 3]    = 3'b101;
                    planted_errors += hamming2(level_gray(level), 2'b00);
                    planted_illegal++;
                end
                plant_mode = 0;
            end
        end

        // Handed to the logic two cycles after sampling
        pipeline[1] = pipeline[0];
        pipeline[0] = bits;
        #150;
        {rx_even_error, rx_odd_data, rx_even_data} = pipeline[1];
    end

    // Words between trim steps: the pending word, 64 blanked words, the
    // window and the decision. A window in which every slicer ties makes
    // no step, so a multiple of that spacing is allowed.
    int   step_words = 0;
    int   step_count = 0;
    int   step_exact = 0;
    int   step_wrong = 0;
    logic [55:0] codes_before = '0;

    always @(posedge word_clk) begin
        #100;
        if (input_short && dut.state == 3'd2 && thr_code != codes_before) begin
            if (step_count > 0 && step_words == 16 + 64 + 2)
                step_exact++;
            else if (step_count > 0 && step_words % (16 + 64 + 2) != 0)
                step_wrong++;
            step_count++;
            step_words = 0;
        end
        step_words++;
        codes_before = thr_code;
    end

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
    // Training and checks
    // ========================================================================

    logic [31:0] value;
    logic [31:0] status;
    int          words;

    task automatic set_offsets(input real e0, input real e1, input real e2, input real o0,
                               input real o1, input real o2, input real err);
        offset_mv[0] = e0; offset_mv[1] = e1; offset_mv[2] = e2;
        offset_mv[3] = o0; offset_mv[4] = o1; offset_mv[5] = o2;
        offset_mv[6] = err;
    endtask

    // From reset, or by the restart bit, until READY or a time-out
    // A TRIM time-out other than 0 replaces the default, in units of 64 words
    task automatic train(input logic by_restart, input logic [31:0] control, input logic [7:0] trim_timeout = 8'd0);
        if (by_restart) begin
            register_write(8'h00, control | 32'h1);
            repeat (4) @(posedge word_clk);
        end else begin
            #60 rst_n = 1'b0;
            #2000 rst_n = 1'b1;
            register_write(8'h00, control);
        end
        if (trim_timeout != 8'd0)
            register_write(8'h39, {24'b0, trim_timeout});
        words = 0;
        while (!ready && !timeout_flag && words < 60000) begin
            @(posedge word_clk);
            words++;
        end
        repeat (8) @(posedge word_clk);
        register_read(8'h01, status);
    endtask

    real target;
    real level_mv [4];
    real error;
    real worst;
    int  code;
    logic [31:0] below;
    logic [31:0] above;
    logic [31:0] seen;

    task automatic check_trained(input string name);
        real unit;

        check({name, ": READY"}, ready && status[2:0] == 3'd7 && !timeout_flag);
        register_read(8'h03, value);
        check({name, ": trained within 50,000 words"}, value > 0 && value < 50000);
        $display("%s: trained in %0d words, gain %0d", name, value, gain_code);
        for (int i = 0; i < 6; i++) begin
            register_read(8'h40 + 8'(i), value);
            if (i < 5)
                $write("%0d, ", value);
            else
                $display("%0d words in SETTLE, TRIM, RELEASE, AGC, LEVELS, CAL", value);
        end
        check({name, ": loop slow, short off"}, !loop_fast && !input_short && !loop_preset);
        check({name, ": no code flag"}, code_flag == 8'h00);

        // Each trim puts its slicer's threshold at 0 mV
        worst = 0.0;
        for (int s = 0; s < 7; s++) begin
            register_read(8'h10 + 8'(s), value);
            error = offset_mv[s] + code_mv(value[7:0]);
            if (error < 0) error = -error;
            if (error > worst) worst = error;
        end
        check({name, ": every trim within 2.2 mV"}, worst <= 2.2);

        // Top level near +75 codes at the error slicer
        unit = top_mv(int'(gain_code)) / 3.0;
        for (int k = 0; k < 4; k++)
            level_mv[k] = chain_mv(unit * (2 * k - 3));
        target = 75 * 2.0 * THR_GAIN;
        check({name, ": top level within 4 % of the AGC target"},
              level_mv[3] > 0.96 * target && level_mv[3] < 1.04 * target);

        // Levels in error-slicer codes
        worst = 0.0;
        for (int k = 0; k < 4; k++) begin
            register_read(8'h18 + 8'(k), value);
            error = offset_mv[6] + code_mv(value[7:0]) - level_mv[k];
            if (error < 0) error = -error;
            if (error > worst) worst = error;
        end
        check({name, ": every level within 5 mV"}, worst <= 5.0);

        // Every data threshold within 4 mV of midway, both banks
        worst = 0.0;
        for (int s = 0; s < 6; s++) begin
            error = threshold_mv(s) - (level_mv[s % 3] + level_mv[s % 3 + 1]) / 2.0;
            if (error < 0) error = -error;
            if (error > worst) worst = error;
        end
        $display("%s: worst threshold from midway %0.2f mV", name, worst);
        check({name, ": every data threshold within 4 mV of midway"}, worst <= 4.0);

        // Each tracker used samples
        for (int k = 0; k < 4; k++) begin
            register_read(8'h1c + 8'(k), value);
            check({name, ": tracker used 512 samples or more"}, value >= 512);
        end
    endtask

    task automatic check_prbs(input string name);
        int earlier;

        words = 0;
        register_read(8'h01, status);
        while (!status[16] && words < 200) begin
            register_read(8'h01, status);
            words++;
        end
        check({name, ": checker locked"}, status[16]);

        planted_errors  = 0;
        planted_illegal = 0;
        for (int i = 0; i < 12; i++) begin
            repeat (9) @(posedge clk2g);
            plant_mode = i % 3 == 2 ? 2 : 1;
        end
        repeat (40) @(posedge word_clk);

        register_read(8'h21, value);
        $display("%s: %0d bit errors counted, %0d planted", name, value, planted_errors);
        check({name, ": planted bit errors counted exactly"}, value == planted_errors && planted_errors >= 8);
        register_read(8'h22, value);
        check({name, ": planted illegal codes counted exactly"}, value == planted_illegal && planted_illegal == 4);
        register_read(8'h20, value);
        earlier = value;
        repeat (100) @(posedge word_clk);
        register_read(8'h20, value);
        check({name, ": bits compared go up 32 a word"}, value - earlier >= 32 * 100 && value - earlier <= 32 * 104);
    endtask

    task automatic check_scan(input string name);
        int low;
        int high;
        int expect_below;
        int expect_above;

        register_read(8'h18, value); low  = int'(value[7:0]) - 20;
        register_read(8'h1b, value); high = int'(value[7:0]) + 20;
        if (low < 0) low = 0;
        if (high > 255) high = 255;
        for (int k = 0; k < 4; k++) begin
            level_low[k]  = 1.0e9;
            level_high[k] = -1.0e9;
        end
        record_levels = 1'b1;
        register_write(8'h28, {16'd24, 8'(high), 8'(low)});
        register_write(8'h00, 32'h8);
        words = 0;
        register_read(8'h01, status);
        while (!status[18] && words < 400) begin
            repeat (50) @(posedge word_clk);
            register_read(8'h01, status);
            words++;
        end
        record_levels = 1'b0;
        check({name, ": scan done"}, status[18] && !status[17]);

        register_read(8'h29, below);
        register_read(8'h2a, above);
        register_read(8'h2b, seen);
        check({name, ": every level seen both ways"}, seen[7:0] == 8'hff);
        worst = 0.0;
        for (int k = 0; k < 4; k++) begin
            expect_below = int'($ceil(128 + (level_low[k] - offset_mv[6]) / (2.0 * THR_GAIN)));
            expect_above = int'($floor(128 + (level_high[k] - offset_mv[6]) / (2.0 * THR_GAIN)));
            $display("%s: level %0d below from %0d (expected %0d), above to %0d (expected %0d)", name, k,
                     below[8*k +: 8], expect_below, above[8*k +: 8], expect_above);
            check({name, ": lowest code reading below within 3 codes"},
                  int'(below[8*k +: 8]) >= expect_below - 3 && int'(below[8*k +: 8]) <= expect_below + 3);
            check({name, ": highest code reading above within 3 codes"},
                  int'(above[8*k +: 8]) >= expect_above - 3 && int'(above[8*k +: 8]) <= expect_above + 3);
        end

        // Trackers resume after the scan
        register_read(8'h1c, value);
        code = int'(value);
        repeat (2000) @(posedge word_clk);
        register_read(8'h1c, value);
        check({name, ": trackers resume after the scan"}, int'(value) > code);
    endtask

    initial begin
        repeat (4) @(posedge clk2g);

        // Offsets as in the design review, then with the signs swapped
        set_offsets(-20.0, 4.0, 20.0, 6.0, -5.0, 3.0, 30.0);
        pattern_order = 7;
        train(1'b0, 32'h0);
        check_trained("PRBS7, +30 mV error slicer");
        check("trim steps 82 words apart", step_exact > 10 && step_wrong == 0);
        check_prbs("PRBS7, +30 mV error slicer");
        check_scan("PRBS7, +30 mV error slicer");

        set_offsets(20.0, -4.0, -20.0, -6.0, 5.0, -3.0, -30.0);
        pattern_order = 15;
        step_count    = 0;
        step_exact    = 0;
        train(1'b1, 32'h2);
        check_trained("PRBS15 after restart, -30 mV error slicer");
        check_prbs("PRBS15 after restart, -30 mV error slicer");

        // 60 mVppd pins the gain at 63 and stops in AGC
        input_mvppd = 60.0;
        set_offsets(-20.0, 4.0, 20.0, 6.0, -5.0, 3.0, 30.0);
        pattern_order = 7;
        train(1'b0, 32'h0);
        $display("60 mVppd: stopped after %0d words, status %h", words, status);
        check("60 mVppd: time-out flag", timeout_flag && !ready);
        check("60 mVppd: stopped in AGC", status[7:5] == 3'd4 && status[2:0] == 3'd4);
        check("60 mVppd: gain held at 63 with its flag", gain_code == 6'd63 && code_flag[0]);
        check("60 mVppd: stopped within 50,000 words", words < 50000);

        // An error slicer beyond the DAC's reach stops in TRIM, given the
        // longest time-out so that its code reaches 0 at one step in 82 words
        input_mvppd = 300.0;
        set_offsets(-20.0, 4.0, 20.0, 6.0, -5.0, 3.0, 300.0);
        train(1'b0, 32'h0, 8'd255);
        $display("+300 mV error slicer: stopped after %0d words, status %h", words, status);
        check("+300 mV error slicer: time-out in TRIM", timeout_flag && status[7:5] == 3'd2);
        check("+300 mV error slicer: code 0 with its flag", thr_code[55:48] == 8'd0 && code_flag == 8'h80);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "training_test failed");
        $finish(0);
    end

endmodule
