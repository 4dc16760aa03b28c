// ----------------------------------------------------------------------------
// rx_logic.sv  --  receive lane logic top
// ----------------------------------------------------------------------------

module rx_logic #(
    parameter int PRESET_WORDS = 16,
    parameter int AGC_END_HOLD = 4
) (
    input  logic        clk2g,
    input  logic        rst_n,
    input  logic [11:0] rx_even_data,
    input  logic [11:0] rx_odd_data,
    input  logic [3:0]  rx_even_error,
    input  logic        reg_write,
    input  logic [7:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,
    output logic [5:0]  gain_code,
    output logic [55:0] thr_code,
    output logic        input_short,
    output logic        loop_fast,
    output logic        loop_preset,
    output logic [31:0] word,
    output logic        word_clk,
    output logic        ready,
    output logic        timeout_flag,
    output logic [7:0]  code_flag
);

    import rx_pkg::*;

    // ========================================================================
    // Resets and front end
    // ========================================================================

    logic        rst_fast_n;
    logic        rst_word_n;
    logic [23:0] even_data;
    logic [23:0] odd_data;
    logic [7:0]  even_error;
    logic [15:0] illegal;

    rx_reset_sync u_reset_fast (.clk(clk2g),    .rst_n(rst_n), .rst_sync_n(rst_fast_n));
    rx_reset_sync u_reset_word (.clk(word_clk), .rst_n(rst_n), .rst_sync_n(rst_word_n));

    rx_frontend u_frontend (
        .clk2g         (clk2g),
        .rst_fast_n    (rst_fast_n),
        .rst_word_n    (rst_word_n),
        .rx_even_data  (rx_even_data),
        .rx_odd_data   (rx_odd_data),
        .rx_even_error (rx_even_error),
        .word_clk      (word_clk),
        .word          (word),
        .even_data     (even_data),
        .odd_data      (odd_data),
        .even_error    (even_error),
        .illegal       (illegal)
    );

    // Even-bank decisions by level, bit 4c + p of level k in [8k +: 8]
    logic [31:0] level_match;

    always_comb
        for (int c = 0; c < 2; c++)
            for (int p = 0; p < 4; p++) begin
                logic [2:0] thermometer;
                thermometer = even_data[12*c + 3*p +: 3];
                level_match[4*c + p]      = thermometer == 3'b000;
                level_match[8 + 4*c + p]  = thermometer == 3'b001;
                level_match[16 + 4*c + p] = thermometer == 3'b011;
                level_match[24 + 4*c + p] = thermometer == 3'b111;
            end

    // ========================================================================
    // Registers
    // ========================================================================

    logic        restart;
    logic        long_pattern;
    logic        checker_clear;
    logic        scan_start;
    logic        level_hold;
    logic        loopback;
    logic        insert_error;
    logic        check_always;
    logic [7:0]  scan_low;
    logic [7:0]  scan_high;
    logic [15:0] scan_window;
    logic [11:0] wait_settle;
    logic [11:0] wait_trim;
    logic [11:0] wait_release;
    logic [5:0]  trim_window;
    logic [7:0]  agc_window;
    logic [7:0]  level_window;
    logic [5:0]  cal_window;
    logic [7:0]  blank_words;
    logic [47:0] timeouts;

    state_t      state;
    state_t      stopped_state;
    logic        stopped;
    logic        trim_stepping;
    logic [13:0] state_words;
    logic [15:0] train_words;
    logic [83:0] durations;

    logic [55:0] trims;
    logic [6:0]  trim_done;
    logic [6:0]  trim_push;
    logic [1:0]  cal_slot;
    logic [1:0]  cal_write;
    logic [19:0] cal_value;
    logic [19:0] cal_current;
    logic [9:0]  spacing;
    logic        cal_done;
    logic        cal_jump;
    logic        cal_end_held;
    logic [1:0]  cal_push;

    logic [5:0]  gain;
    logic        agc_done;
    logic        agc_end_held;
    logic        agc_push;

    logic [35:0] level_halves;
    logic [59:0] data_quarters;
    logic [7:0]  level_code;
    logic [47:0] data_codes;
    logic [5:0]  data_push;
    logic [3:0]  level_dithered;
    logic        levels_done;
    logic        level_switched;
    logic [63:0] sample_counts;
    logic        level_push;

    logic        scan_active;
    logic        scan_done;
    logic [7:0]  scan_code;
    logic [31:0] scan_below;
    logic [31:0] scan_above;
    logic [3:0]  scan_seen_below;
    logic [3:0]  scan_seen_above;

    logic [31:0] generator_word;
    logic        prbs_locked;
    logic [31:0] prbs_bits;
    logic [23:0] prbs_errors;
    logic [23:0] illegal_count;

    logic        sample_valid;
    logic        in_agc;
    logic        in_cal;
    logic        in_ready;
    logic        tracking;
    logic        leveled;
    logic        checking;

    // Icarus takes a package constant inside a port expression for an
    // implicit net, so the state decodes are named here. The levels are
    // held through CAL and not preset again.
    assign in_agc   = state == STATE_AGC;
    assign in_cal   = state == STATE_CAL;
    assign in_ready = state == STATE_READY;
    assign tracking = state == STATE_LEVELS || in_ready;
    assign leveled  = tracking || in_cal;
    assign checking = in_ready || check_always;

    rx_registers u_registers (
        .clk             (word_clk),
        .rst_n           (rst_word_n),
        .reg_write       (reg_write),
        .reg_addr        (reg_addr),
        .reg_wdata       (reg_wdata),
        .reg_rdata       (reg_rdata),
        .restart         (restart),
        .long_pattern    (long_pattern),
        .checker_clear   (checker_clear),
        .scan_start      (scan_start),
        .level_hold      (level_hold),
        .loopback        (loopback),
        .insert_error    (insert_error),
        .check_always    (check_always),
        .scan_low        (scan_low),
        .scan_high       (scan_high),
        .scan_window     (scan_window),
        .wait_settle     (wait_settle),
        .wait_trim       (wait_trim),
        .wait_release    (wait_release),
        .trim_window     (trim_window),
        .agc_window      (agc_window),
        .level_window    (level_window),
        .cal_window      (cal_window),
        .blank_words     (blank_words),
        .timeouts        (timeouts),
        .state           (state),
        .ready           (ready),
        .timeout_flag    (timeout_flag),
        .timeout_state   (stopped_state),
        .code_flag       (code_flag),
        .prbs_locked     (prbs_locked),
        .scan_active     (scan_active),
        .scan_done       (scan_done),
        .agc_done        (agc_done),
        .cal_done        (cal_done),
        .level_dithered  (level_dithered),
        .trim_done       (trim_done),
        .gain            (gain),
        .train_words     (train_words),
        .state_words     (state_words),
        .thr_codes       (thr_code),
        .trims           (trims),
        .level_halves    (level_halves),
        .data_quarters   (data_quarters),
        .sample_counts   (sample_counts),
        .prbs_bits       (prbs_bits),
        .prbs_errors     (prbs_errors),
        .illegal_count   (illegal_count),
        .scan_below      (scan_below),
        .scan_above      (scan_above),
        .scan_seen_below (scan_seen_below),
        .scan_seen_above (scan_seen_above),
        .durations       (durations)
    );

    // ========================================================================
    // Sequencer and loops
    // ========================================================================

    rx_sequencer #(.PRESET_WORDS(PRESET_WORDS)) u_sequencer (
        .clk           (word_clk),
        .rst_n         (rst_word_n),
        .restart       (restart),
        .wait_settle   (wait_settle),
        .wait_trim     (wait_trim),
        .wait_release  (wait_release),
        .timeouts      (timeouts),
        .trim_done     (&trim_done),
        .agc_done      (agc_done),
        .agc_end_held  (agc_end_held),
        .levels_done   (levels_done),
        .cal_done      (cal_done),
        .cal_end_held  (cal_end_held),
        .state         (state),
        .stopped       (stopped),
        .stopped_state (stopped_state),
        .trim_stepping (trim_stepping),
        .state_words   (state_words),
        .train_words   (train_words),
        .durations     (durations)
    );

    rx_trim u_trim (
        .clk          (word_clk),
        .rst_n        (rst_word_n),
        .restart      (restart),
        .enable       (trim_stepping),
        .cal_enable   (in_cal && !stopped),
        .sample_valid (sample_valid),
        .even_data    (even_data),
        .odd_data     (odd_data),
        .even_error   (even_error),
        .window_words (trim_window),
        .cal_window   (cal_window),
        .spacing      (spacing),
        .cal_current  (cal_current),
        .codes        (trims),
        .done         (trim_done),
        .end_push     (trim_push),
        .cal_slot     (cal_slot),
        .cal_write    (cal_write),
        .cal_value    (cal_value),
        .cal_done     (cal_done),
        .cal_jump     (cal_jump),
        .cal_end_held (cal_end_held),
        .cal_end_push (cal_push)
    );

    rx_agc #(.END_HOLD(AGC_END_HOLD)) u_agc (
        .clk          (word_clk),
        .rst_n        (rst_word_n),
        .restart      (restart),
        .enable       (in_agc && !stopped),
        .sample_valid (sample_valid),
        .even_error   (even_error),
        .window_words (agc_window),
        .gain         (gain),
        .done         (agc_done),
        .end_held     (agc_end_held),
        .end_push     (agc_push)
    );

    rx_levels u_levels (
        .clk            (word_clk),
        .rst_n          (rst_word_n),
        .restart        (restart),
        .load           (!leveled),
        .enable         (tracking && !stopped),
        .hold           (scan_active || level_hold),
        .sample_valid   (sample_valid),
        .level_match    (level_match),
        .even_error     (even_error),
        .trims          (trims),
        .window_samples (level_window),
        .cal_slot       (cal_slot),
        .cal_write      (cal_write),
        .cal_value      (cal_value),
        .level_halves   (level_halves),
        .error_code     (level_code),
        .data_codes     (data_codes),
        .data_quarters  (data_quarters),
        .cal_current    (cal_current),
        .spacing        (spacing),
        .data_push      (data_push),
        .dithered       (level_dithered),
        .done           (levels_done),
        .switched       (level_switched),
        .sample_counts  (sample_counts),
        .error_push     (level_push)
    );

    rx_eye_scan u_eye_scan (
        .clk           (word_clk),
        .rst_n         (rst_word_n),
        .restart       (restart),
        .enable        (in_ready),
        .start         (scan_start),
        .code_low      (scan_low),
        .code_high     (scan_high),
        .window_words  (scan_window),
        .sample_valid  (sample_valid),
        .level_match   (level_match),
        .even_error    (even_error),
        .active        (scan_active),
        .done          (scan_done),
        .code          (scan_code),
        .lowest_below  (scan_below),
        .highest_above (scan_above),
        .seen_below    (scan_seen_below),
        .seen_above    (scan_seen_above)
    );

    // ========================================================================
    // PRBS and illegal codes
    // ========================================================================

    rx_prbs_generator u_generator (
        .clk          (word_clk),
        .rst_n        (rst_word_n),
        .long_pattern (long_pattern),
        .insert_error (insert_error),
        .word         (generator_word)
    );

    rx_prbs_checker u_checker (
        .clk          (word_clk),
        .rst_n        (rst_word_n),
        .clear        (checker_clear || restart),
        .enable       (checking),
        .long_pattern (long_pattern),
        .word         (loopback ? generator_word : word),
        .locked       (prbs_locked),
        .bits         (prbs_bits),
        .errors       (prbs_errors)
    );

    logic [4:0]  illegal_now;
    logic [24:0] illegal_total;

    assign illegal_now   = {1'b0, popcount8(illegal[7:0])} + {1'b0, popcount8(illegal[15:8])};
    assign illegal_total = {1'b0, illegal_count} + {20'b0, illegal_now};

    always_ff @(posedge word_clk or negedge rst_word_n)
        if (!rst_word_n)
            illegal_count <= '0;
        else if (checker_clear || restart)
            illegal_count <= '0;
        else if (checking)
            illegal_count <= illegal_total[24] ? 24'hffffff : illegal_total[23:0];

    // ========================================================================
    // Codes to the analog part
    // ========================================================================

    logic [7:0]  error_trim;
    logic [7:0]  agc_code;
    logic        agc_clamped;
    logic [55:0] thr_next;
    logic [7:0]  push;
    logic        code_change;
    logic        jump;
    logic [8:0]  blank;

    // Error slicer at its trim + 75 codes (+150 mV) during AGC
    assign error_trim  = trims[55:48];
    assign agc_clamped = error_trim > 8'd180;
    assign agc_code    = agc_clamped ? 8'd255 : error_trim + 8'd75;

    assign thr_next[47:0]  = leveled ? data_codes : trims[47:0];
    assign thr_next[55:48] = in_agc      ? agc_code
                           : !leveled    ? error_trim
                           : scan_active ? scan_code
                           :               level_code;

    always_comb begin
        push      = '0;
        push[0]   = agc_push;
        push[6:1] = trim_push[5:0] | data_push;
        push[1 + 32'(cal_slot)] = push[1 + 32'(cal_slot)] | cal_push[0];
        push[4 + 32'(cal_slot)] = push[4 + 32'(cal_slot)] | cal_push[1];
        push[7]   = trim_push[6] || (in_agc && agc_clamped) || level_push;
    end

    // A new code can take three clk2g cycles through the analog part and the
    // demux, and two pipeline ranks follow. The DACs then settle, so samples
    // are dropped on the word in which a change is pending and for BLANK
    // words after it. A jump of more than a code waits twice as long: a new
    // state, another level or the scan's start and end for the error slicer,
    // and CAL's moves of a data slicer between its levels and its threshold.
    state_t state_before;
    logic   scan_before;

    assign code_change  = gain != gain_code || thr_next != thr_code;
    assign jump         = state != state_before || scan_active != scan_before || level_switched || cal_jump;
    assign sample_valid = !code_change && blank == 9'd0;

    always_ff @(posedge word_clk or negedge rst_word_n)
        if (!rst_word_n) begin
            gain_code   <= 6'd63;
            thr_code    <= {7{8'd128}};
            input_short <= 1'b0;
            loop_fast   <= 1'b1;
            loop_preset <= 1'b1;
            ready        <= 1'b0;
            code_flag    <= '0;
            blank        <= '0;
            state_before <= STATE_PRESET;
            scan_before  <= 1'b0;
        end else begin
            state_before <= state;
            scan_before  <= scan_active;
            gain_code   <= gain;
            thr_code    <= thr_next;
            input_short <= state == STATE_TRIM;
            loop_fast   <= !(in_cal || in_ready);
            loop_preset <= state == STATE_PRESET;
            ready       <= in_ready;
            code_flag   <= restart ? 8'd0 : code_flag | push;

            if (jump)
                blank <= {blank_words, 1'b0};
            else if (code_change)
                blank <= {1'b0, blank_words};
            else if (blank != 9'd0)
                blank <= blank - 9'd1;
        end

    assign timeout_flag = stopped;

endmodule
