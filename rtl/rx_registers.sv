// ----------------------------------------------------------------------------
// rx_registers.sv  --  control and status registers on word_clk
// ----------------------------------------------------------------------------

module rx_registers (
    input  logic        clk,
    input  logic        rst_n,

    // Port
    input  logic        reg_write,
    input  logic [7:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,

    // Control
    output logic        restart,
    output logic        long_pattern,
    output logic        checker_clear,
    output logic        scan_start,
    output logic        level_hold,
    output logic        loopback,
    output logic        insert_error,
    output logic        check_always,
    output logic [7:0]  scan_low,
    output logic [7:0]  scan_high,
    output logic [15:0] scan_window,
    output logic [11:0] wait_settle,
    output logic [11:0] wait_trim,
    output logic [11:0] wait_release,
    output logic [5:0]  trim_window,
    output logic [7:0]  agc_window,
    output logic [7:0]  level_window,
    output logic [5:0]  cal_window,
    output logic [7:0]  blank_words,
    output logic [47:0] timeouts,

    // Status
    input  logic [2:0]  state,
    input  logic        ready,
    input  logic        timeout_flag,
    input  logic [2:0]  timeout_state,
    input  logic [7:0]  code_flag,
    input  logic        prbs_locked,
    input  logic        scan_active,
    input  logic        scan_done,
    input  logic        agc_done,
    input  logic        cal_done,
    input  logic [3:0]  level_dithered,
    input  logic [6:0]  trim_done,
    input  logic [5:0]  gain,
    input  logic [15:0] train_words,
    input  logic [13:0] state_words,
    input  logic [55:0] thr_codes,
    input  logic [55:0] trims,
    input  logic [35:0] level_halves,
    input  logic [59:0] data_quarters,
    input  logic [63:0] sample_counts,
    input  logic [31:0] prbs_bits,
    input  logic [23:0] prbs_errors,
    input  logic [23:0] illegal_count,
    input  logic [31:0] scan_below,
    input  logic [31:0] scan_above,
    input  logic [3:0]  scan_seen_below,
    input  logic [3:0]  scan_seen_above,
    input  logic [83:0] durations
);

    // ========================================================================
    // Addresses
    // ========================================================================

    localparam logic [7:0] ADDR_CONTROL       = 8'h00;
    localparam logic [7:0] ADDR_STATUS        = 8'h01;
    localparam logic [7:0] ADDR_GAIN          = 8'h02;
    localparam logic [7:0] ADDR_TRAIN_WORDS   = 8'h03;
    localparam logic [7:0] ADDR_STATE_WORDS   = 8'h04;
    localparam logic [7:0] ADDR_THR           = 8'h08;
    localparam logic [7:0] ADDR_TRIM          = 8'h10;
    localparam logic [7:0] ADDR_LEVEL         = 8'h18;
    localparam logic [7:0] ADDR_SAMPLES       = 8'h1c;
    localparam logic [7:0] ADDR_PRBS_BITS     = 8'h20;
    localparam logic [7:0] ADDR_PRBS_ERRORS   = 8'h21;
    localparam logic [7:0] ADDR_ILLEGAL       = 8'h22;
    localparam logic [7:0] ADDR_SCAN_RANGE    = 8'h28;
    localparam logic [7:0] ADDR_SCAN_BELOW    = 8'h29;
    localparam logic [7:0] ADDR_SCAN_ABOVE    = 8'h2a;
    localparam logic [7:0] ADDR_SCAN_SEEN     = 8'h2b;
    localparam logic [7:0] ADDR_WAIT_SETTLE   = 8'h30;
    localparam logic [7:0] ADDR_WAIT_TRIM     = 8'h31;
    localparam logic [7:0] ADDR_WAIT_RELEASE  = 8'h32;
    localparam logic [7:0] ADDR_WINDOWS       = 8'h33;
    localparam logic [7:0] ADDR_BLANK         = 8'h34;
    localparam logic [7:0] ADDR_TIMEOUT       = 8'h38;
    localparam logic [7:0] ADDR_DURATION      = 8'h40;
    localparam logic [7:0] ADDR_DATA          = 8'h48;

    // ========================================================================
    // Reset values
    // ========================================================================

    // Time-outs in units of 64 words, SETTLE first
    localparam logic [11:0] WAIT_DEFAULT    = 12'd2100;
    localparam logic [7:0]  BLANK_DEFAULT   = 8'd64;
    localparam logic [47:0] TIMEOUT_DEFAULT = {8'd200, 8'd200, 8'd180, 8'd34, 8'd128, 8'd34};

    // ========================================================================
    // Writes
    // ========================================================================

    logic write_control;

    assign write_control = reg_write && reg_addr == ADDR_CONTROL;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            restart       <= 1'b0;
            checker_clear <= 1'b0;
            scan_start    <= 1'b0;
            insert_error  <= 1'b0;
            long_pattern  <= 1'b0;
            level_hold    <= 1'b0;
            loopback      <= 1'b0;
            check_always  <= 1'b0;
            scan_low      <= 8'd0;
            scan_high     <= 8'd255;
            scan_window   <= 16'd64;
            wait_settle   <= WAIT_DEFAULT;
            wait_trim     <= WAIT_DEFAULT;
            wait_release  <= WAIT_DEFAULT;
            trim_window   <= 6'd16;
            agc_window    <= 8'd64;
            level_window  <= 8'd255;
            cal_window    <= 6'd63;
            blank_words   <= BLANK_DEFAULT;
            timeouts      <= TIMEOUT_DEFAULT;
        end else begin
            restart       <= write_control & reg_wdata[0];
            checker_clear <= write_control & reg_wdata[2];
            scan_start    <= write_control & reg_wdata[3];
            insert_error  <= write_control & reg_wdata[6];

            if (write_control) begin
                long_pattern <= reg_wdata[1];
                level_hold   <= reg_wdata[4];
                loopback     <= reg_wdata[5];
                check_always <= reg_wdata[7];
            end

            if (reg_write)
                case (reg_addr)
                    ADDR_SCAN_RANGE: begin
                        scan_low    <= reg_wdata[7:0];
                        scan_high   <= reg_wdata[15:8];
                        scan_window <= reg_wdata[31:16];
                    end
                    ADDR_WAIT_SETTLE:  wait_settle  <= reg_wdata[11:0];
                    ADDR_WAIT_TRIM:    wait_trim    <= reg_wdata[11:0];
                    ADDR_WAIT_RELEASE: wait_release <= reg_wdata[11:0];
                    ADDR_WINDOWS: begin
                        trim_window  <= reg_wdata[5:0];
                        agc_window   <= reg_wdata[15:8];
                        level_window <= reg_wdata[23:16];
                        cal_window   <= reg_wdata[29:24];
                    end
                    ADDR_BLANK:        blank_words  <= reg_wdata[7:0];
                    default: begin
                        for (int i = 0; i < 6; i++)
                            if (reg_addr == ADDR_TIMEOUT + 8'(i))
                                timeouts[8*i +: 8] <= reg_wdata[7:0];
                    end
                endcase
        end

    // ========================================================================
    // Reads
    // ========================================================================

    logic [31:0] read_value;
    logic [2:0]  index;
    logic [1:0]  quarter;
    logic        read_thr;
    logic        read_trim;
    logic        read_level;
    logic        read_samples;
    logic        read_timeout;
    logic        read_duration;
    logic        read_data;

    assign index         = reg_addr[2:0];
    assign quarter       = reg_addr[1:0];
    assign read_thr      = reg_addr[7:3] == ADDR_THR[7:3]      && index != 3'd7;
    assign read_trim     = reg_addr[7:3] == ADDR_TRIM[7:3]     && index != 3'd7;
    assign read_level    = reg_addr[7:2] == ADDR_LEVEL[7:2];
    assign read_samples  = reg_addr[7:2] == ADDR_SAMPLES[7:2];
    assign read_timeout  = reg_addr[7:3] == ADDR_TIMEOUT[7:3]  && index < 3'd6;
    assign read_duration = reg_addr[7:3] == ADDR_DURATION[7:3] && index < 3'd6;
    assign read_data     = reg_addr[7:3] == ADDR_DATA[7:3]     && index < 3'd6;

    always_comb begin
        read_value = '0;
        case (reg_addr)
            ADDR_CONTROL:      read_value = {24'b0, check_always, 1'b0, loopback, level_hold, 2'b00, long_pattern, 1'b0};
            ADDR_STATUS:       read_value = {cal_done, trim_done, level_dithered, agc_done, scan_done, scan_active,
                                             prbs_locked, code_flag, timeout_state, timeout_flag, ready, state};
            ADDR_GAIN:         read_value = {26'b0, gain};
            ADDR_TRAIN_WORDS:  read_value = {16'b0, train_words};
            ADDR_STATE_WORDS:  read_value = {18'b0, state_words};
            ADDR_PRBS_BITS:    read_value = prbs_bits;
            ADDR_PRBS_ERRORS:  read_value = {8'b0, prbs_errors};
            ADDR_ILLEGAL:      read_value = {8'b0, illegal_count};
            ADDR_SCAN_RANGE:   read_value = {scan_window, scan_high, scan_low};
            ADDR_SCAN_BELOW:   read_value = scan_below;
            ADDR_SCAN_ABOVE:   read_value = scan_above;
            ADDR_SCAN_SEEN:    read_value = {24'b0, scan_seen_above, scan_seen_below};
            ADDR_WAIT_SETTLE:  read_value = {20'b0, wait_settle};
            ADDR_WAIT_TRIM:    read_value = {20'b0, wait_trim};
            ADDR_WAIT_RELEASE: read_value = {20'b0, wait_release};
            ADDR_WINDOWS:      read_value = {2'b0, cal_window, level_window, agc_window, 2'b0, trim_window};
            ADDR_BLANK:        read_value = {24'b0, blank_words};
            default: begin
                if (read_thr)      read_value = {24'b0, thr_codes[8*index +: 8]};
                if (read_trim)     read_value = {24'b0, trims[8*index +: 8]};
                if (read_level)    read_value = {23'b0, level_halves[9*quarter], level_halves[9*quarter + 1 +: 8]};
                if (read_samples)  read_value = {16'b0, sample_counts[16*quarter +: 16]};
                if (read_timeout)  read_value = {24'b0, timeouts[8*index +: 8]};
                if (read_duration) read_value = {18'b0, durations[14*index +: 14]};
                if (read_data)     read_value = {22'b0, data_quarters[10*index +: 10]};
            end
        endcase
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reg_rdata <= '0;
        else
            reg_rdata <= read_value;

endmodule
