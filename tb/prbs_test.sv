// ----------------------------------------------------------------------------
// prbs_test.sv  --  PRBS checker counts and generator order
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module prbs_test;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        clear = 1'b0;
    logic        enable = 1'b0;
    logic        long_pattern = 1'b0;
    logic [31:0] word = '0;
    logic        locked;
    logic [31:0] bits;
    logic [23:0] errors;

    logic        generator_long = 1'b0;
    logic        insert_error = 1'b0;
    logic [31:0] generator_word;

    rx_prbs_checker dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .clear        (clear),
        .enable       (enable),
        .long_pattern (long_pattern),
        .word         (word),
        .locked       (locked),
        .bits         (bits),
        .errors       (errors)
    );

    rx_prbs_generator generator (
        .clk          (clk),
        .rst_n        (rst_n),
        .long_pattern (generator_long),
        .insert_error (insert_error),
        .word         (generator_word)
    );

    always #500 clk = ~clk;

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
    // Reference stream, bit by bit from the recurrence
    // ========================================================================

    localparam int WORDS = 120;

    logic reference [32*WORDS];

    task automatic make_reference(input int order);
        for (int n = 0; n < 32*WORDS; n++)
            if (n < order)
                reference[n] = (n % 3) != 1;
            else
                reference[n] = reference[n - order] ^ reference[n - order + 1];
    endtask

    // Stream bit 2k is word bit 2k+1 (MSB of symbol k), 2k+1 is word bit 2k
    function automatic logic [31:0] stream_word(input int index, input logic swapped);
        logic [31:0] value;
        for (int k = 0; k < 16; k++) begin
            value[2*k + 1] = reference[32*index + 2*k];
            value[2*k]     = reference[32*index + 2*k + 1];
        end
        if (swapped)
            for (int k = 0; k < 16; k++)
                {value[2*k + 1], value[2*k]} = {value[2*k], value[2*k + 1]};
        return value;
    endfunction

    function automatic logic [31:0] stream_bit_mask(input int position);
        logic [31:0] mask;
        mask = '0;
        mask[(position % 2 == 0) ? position + 1 : position - 1] = 1'b1;
        return mask;
    endfunction

    // ========================================================================
    // Runs
    // ========================================================================

    // Planted errors as stream positions (word * 32 + bit), -1 ends the list
    int planted [16];

    task automatic restart_checker(input logic long);
        @(negedge clk);
        long_pattern = long;
        enable       = 1'b1;
        clear        = 1'b1;
        @(negedge clk);
        clear = 1'b0;
    endtask

    // 0 reference, 1 zeros, 2 ones, 3 random, 4 reference with swapped pairs
    task automatic feed(input int source, input int count);
        for (int i = 0; i < count; i++) begin
            case (source)
                0: word = stream_word(i, 1'b0);
                1: word = 32'h0000_0000;
                2: word = 32'hffff_ffff;
                3: word = $urandom;
                default: word = stream_word(i, 1'b1);
            endcase
            for (int e = 0; e < 16 && planted[e] >= 0; e++)
                if (planted[e] / 32 == i)
                    word = word ^ stream_bit_mask(planted[e] % 32);
            @(negedge clk);
        end
    endtask

    int positions7 [16]  = '{5*32, 5*32 + 31, 6*32, 10*32 + 12, 10*32 + 13, 20*32 + 1, 20*32 + 7, 20*32 + 8,
                            40*32 + 17, 119*32 + 31, 0, 0, 0, 0, 0, 0};
    int positions15 [16] = '{3*32 + 4, 3*32 + 18, 3*32 + 19, 4*32 + 30, 4*32 + 31, 5*32, 50*32 + 9, 50*32 + 23,
                            50*32 + 24, 77*32 + 2, 90*32 + 31, 91*32, 0, 0, 0, 0};
    int seed_error [16]  = '{31, 30*32 + 5, 60*32 + 6, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0};

    // Lists: 0 none, 1 PRBS7 set, 2 PRBS15 set, 3 seed error
    task automatic plant(input int count, input int list);
        for (int e = 0; e < 16; e++)
            case (list)
                1:       planted[e] = e < count ? positions7[e] : -1;
                2:       planted[e] = e < count ? positions15[e] : -1;
                3:       planted[e] = e < count ? seed_error[e] : -1;
                default: planted[e] = -1;
            endcase
    endtask

    logic [31:0] stream;
    logic [31:0] history;
    logic        obeys;
    int          ones;

    initial begin
        #1200 rst_n = 1'b1;

        // Clean patterns lock after one seed word and one checked word
        make_reference(7);
        plant(0, 0);
        restart_checker(1'b0);
        feed(0, WORDS);
        check("PRBS7 clean: locked", locked);
        check("PRBS7 clean: no errors", errors == 0);
        check("PRBS7 clean: bits compared", bits == 32*(WORDS - 2));

        make_reference(15);
        restart_checker(1'b1);
        feed(0, WORDS);
        check("PRBS15 clean: locked", locked);
        check("PRBS15 clean: no errors", errors == 0);
        check("PRBS15 clean: bits compared", bits == 32*(WORDS - 2));

        // Planted errors counted once each, at tap spacings and word edges
        make_reference(7);
        plant(10, 1);
        restart_checker(1'b0);
        feed(0, WORDS);
        check("PRBS7 ten planted errors: locked", locked);
        check("PRBS7 ten planted errors: counted exactly", errors == 10);

        make_reference(15);
        plant(12, 2);
        restart_checker(1'b1);
        feed(0, WORDS);
        check("PRBS15 twelve planted errors: counted exactly", errors == 12);
        check("PRBS15 twelve planted errors: bits compared", bits == 32*(WORDS - 2));

        // An error in the seed bits delays the lock by one word
        make_reference(7);
        plant(3, 3);
        restart_checker(1'b0);
        feed(0, WORDS);
        check("seed error: locked", locked);
        check("seed error: two later errors counted", errors == 2);
        check("seed error: lock one word later", bits == 32*(WORDS - 3));

        // Clear
        @(negedge clk) clear = 1'b1;
        @(negedge clk) clear = 1'b0;
        check("clear: counters and lock cleared", !locked && bits == 0 && errors == 0);

        // Missing and garbled inputs never lock
        plant(0, 0);
        restart_checker(1'b0);
        feed(1, WORDS);
        check("zeros never lock", !locked && bits == 0);
        restart_checker(1'b1);
        feed(1, WORDS);
        check("zeros never lock PRBS15", !locked && bits == 0);
        restart_checker(1'b0);
        feed(2, WORDS);
        check("ones never lock", !locked && bits == 0);
        restart_checker(1'b0);
        feed(3, WORDS);
        check("random words never lock", !locked && bits == 0);
        make_reference(7);
        restart_checker(1'b0);
        feed(4, WORDS);
        check("PRBS7 with MSB and LSB swapped never locks", !locked && bits == 0);
        restart_checker(1'b1);
        feed(0, WORDS);
        check("PRBS7 stream never locks as PRBS15", !locked && bits == 0);
        make_reference(15);
        restart_checker(1'b0);
        feed(0, WORDS);
        check("PRBS15 stream never locks as PRBS7", !locked && bits == 0);

        // Garbage after lock is counted, roughly half the bits
        restart_checker(1'b1);
        feed(0, 20);
        feed(3, 10);
        check("random after lock: errors near half", errors > 100 && errors < 220 && bits == 32*28);

        // Generator stream obeys the recurrence in the stream order
        for (int long = 0; long < 2; long++) begin
            int order;
            order          = long == 1 ? 15 : 7;
            generator_long = 1'(long);
            repeat (3) @(negedge clk);
            obeys   = 1'b1;
            ones    = 0;
            history = '0;
            for (int i = 0; i < 40; i++) begin
                @(negedge clk);
                for (int k = 0; k < 16; k++) begin
                    stream[2*k]     = generator_word[2*k + 1];
                    stream[2*k + 1] = generator_word[2*k];
                end
                for (int n = 0; n < 32; n++) begin
                    if (i > 0 && stream[n] != (history[order - 1] ^ history[order - 2]))
                        obeys = 1'b0;
                    history = {history[30:0], stream[n]};
                    ones   += int'(stream[n]);
                end
            end
            check(long == 1 ? "generator PRBS15 in stream order" : "generator PRBS7 in stream order", obeys && ones > 500);
        end

        // Loopback with inserted errors
        generator_long = 1'b0;
        restart_checker(1'b0);
        fork
            forever begin
                @(posedge clk) #100 word = generator_word;
            end
            begin
                repeat (10) @(negedge clk);
                for (int e = 0; e < 3; e++) begin
                    insert_error = 1'b1;
                    @(negedge clk) insert_error = 1'b0;
                    repeat (7) @(negedge clk);
                end
                repeat (5) @(negedge clk);
            end
        join_any
        disable fork;
        check("loopback: three inserted errors counted", locked && errors == 3);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "prbs_test failed");
        $finish(0);
    end

endmodule
