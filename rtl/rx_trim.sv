// ----------------------------------------------------------------------------
// rx_trim.sv  --  sign-sign slicer trim and data slicer calibration
// ----------------------------------------------------------------------------

module rx_trim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        enable,
    input  logic        cal_enable,
    input  logic        sample_valid,
    input  logic [23:0] even_data,
    input  logic [23:0] odd_data,
    input  logic [7:0]  even_error,
    input  logic [5:0]  window_words,
    input  logic [5:0]  cal_window,
    input  logic [9:0]  spacing,
    input  logic [19:0] cal_current,
    output logic [55:0] codes,
    output logic [6:0]  done,
    output logic [6:0]  end_push,
    output logic [1:0]  cal_slot,
    output logic [1:0]  cal_write,
    output logic [19:0] cal_value,
    output logic        cal_done,
    output logic        cal_jump,
    output logic        cal_end_held,
    output logic [1:0]  cal_end_push
);

    import rx_pkg::*;

    // ========================================================================
    // Samples of each slicer
    // ========================================================================

    logic [7:0] samples [7];

    always_comb begin
        for (int s = 0; s < 3; s++)
            for (int c = 0; c < 2; c++)
                for (int p = 0; p < 4; p++) begin
                    samples[s][4*c + p]     = even_data[12*c + 3*p + s];
                    samples[s + 3][4*c + p] = odd_data[12*c + 3*p + s];
                end
        samples[6] = even_error;
    end

    // In CAL a sample counts for slot s when the bank's other two data
    // slicers place it at level s or s + 1
    logic [7:0] counted [2];
    logic [7:0] exceeds [2];

    always_comb
        for (int bank = 0; bank < 2; bank++) begin
            logic [7:0] below;
            logic [7:0] above;
            below = '1;
            above = '1;
            case (cal_slot)
                2'd0:    below = ~samples[3*bank + 1];
                2'd1:    begin above = samples[3*bank]; below = ~samples[3*bank + 2]; end
                default: above = samples[3*bank + 1];
            endcase
            counted[bank] = below & above;
            exceeds[bank] = samples[3*bank + 32'(cal_slot)];
        end

    // ========================================================================
    // Window sums
    // ========================================================================

    // A sum gains the weight of each sample that exceeds the threshold and
    // loses the weight of each that does not, so its sign gives the step.
    // TRIM weighs both by one (half of the samples), CAL at the upper level
    // by 3 and 1 (a quarter exceed) and at the lower by 1 and 3.
    localparam int SUM_BITS = 12;

    typedef enum logic [2:0] {
        CAL_JUMP  = 3'd0,
        CAL_UPPER = 3'd1,
        CAL_TURN  = 3'd2,
        CAL_LOWER = 3'd3,
        CAL_SET   = 3'd4,
        CAL_NEXT  = 3'd5,
        CAL_END   = 3'd6
    } cal_phase_t;

    cal_phase_t phase;
    logic       tracking_cal;
    logic       upper;

    assign tracking_cal = cal_enable && (phase == CAL_UPPER || phase == CAL_LOWER);
    assign upper        = phase == CAL_UPPER;

    logic [5:0]                 words;
    logic [5:0]                 window;
    logic signed [SUM_BITS-1:0] sums    [7];
    logic signed [SUM_BITS-1:0] gains   [7];
    logic [2:0]                 history [7];
    logic [1:0]                 decided [7];
    logic [6:0]                 up;
    logic [6:0]                 down;

    assign window = tracking_cal ? cal_window : window_words;

    // With n samples counted and h of them above, CAL weighs 4h - n at the
    // upper level and 4h - 3n at the lower
    logic signed [SUM_BITS-1:0] cal_gains [2];

    always_comb
        for (int bank = 0; bank < 2; bank++) begin
            logic [3:0] high;
            logic [3:0] count;
            high            = popcount8(counted[bank] & exceeds[bank]);
            count           = popcount8(counted[bank]);
            cal_gains[bank] = SUM_BITS'({high, 2'b00}) - SUM_BITS'(count) - (upper ? '0 : SUM_BITS'({count, 1'b0}));
        end

    always_comb
        for (int s = 0; s < 7; s++) begin
            gains[s] = SUM_BITS'({popcount8(samples[s]), 1'b0}) - SUM_BITS'(8);
            if (tracking_cal && s != 2 && s < 5)
                gains[s] = cal_gains[s / 3];
            up[s]   = sums[s] > 0;
            down[s] = sums[s] < 0;
        end

    // ========================================================================
    // Calibration values
    // ========================================================================

    // Codes in CAL are in quarter codes, as the data codes are kept. Each
    // bank has one adder for its jumps, steps, means and midpoint.
    logic [9:0] current    [2];
    logic [9:0] value      [2];
    logic [9:0] upper_mean [2];
    logic [1:0] cal_dithered;
    logic [1:0] at_end;
    logic [1:0] finished;

    assign current[0] = cal_current[9:0];
    assign current[1] = cal_current[19:10];

    // A jump lands on a whole code half a level spacing above the threshold,
    // or a whole spacing below the upper mean, inside 0..255. The mean of a
    // dither between codes c and c + 1 is c + 3/4 when the sums of its last
    // two windows add up above zero, as the crossing then lies in the upper
    // half, and c + 1/4 otherwise.
    always_comb
        for (int bank = 0; bank < 2; bank++) begin
            logic [12:0] operand;
            logic [12:0] sum;
            logic        subtract;
            logic        high;

            high     = sums[3*bank + 1] > 0;
            subtract = 1'b0;
            case (phase)
                CAL_JUMP: operand = {{3{spacing[9]}}, spacing};
                CAL_TURN: begin operand = {{2{spacing[9]}}, spacing, 1'b0}; subtract = 1'b1; end
                CAL_SET:  operand = {3'b000, upper_mean[bank]};
                default: begin
                    subtract = !up[3*bank];
                    operand  = !finished[bank] ? 13'd4 : high == up[3*bank] ? 13'd3 : 13'd1;
                end
            endcase
            sum = {3'b000, current[bank]} + (subtract ? ~operand : operand) + {12'b0, subtract};

            at_end[bank] = up[3*bank] ? current[bank][9:2] == 8'd255 : current[bank][9:2] == 8'd0;
            if (phase == CAL_SET)
                value[bank] = sum[10:1];
            else if (phase == CAL_JUMP || phase == CAL_TURN)
                value[bank] = sum[12] ? 10'd0 : sum[11:10] != 2'b00 ? 10'd1020 : {sum[9:2], 2'b00};
            else
                value[bank] = sum[9:0];
        end

    // In CAL a bank's history holds whether it has decided (bit 1) and its
    // last direction (bit 0), and decided counts its reversals. It dithers
    // at the third, as the level trackers do. The sums of slots 1 and 4 run
    // over each bank's last two windows.
    logic [1:0] cal_step;
    logic [1:0] reversed;

    always_comb
        for (int bank = 0; bank < 2; bank++) begin
            cal_step[bank] = !cal_dithered[bank] && (up[3*bank] || down[3*bank]);
            reversed[bank] = history[3*bank][1] && history[3*bank][0] != up[3*bank];
            finished[bank] = cal_dithered[bank]
                          || (cal_step[bank] && !at_end[bank] && reversed[bank] && decided[3*bank] == 2'd2);
        end

    // The data codes take each write at the clock edge that makes it, and
    // CAL's next step reads them back from the next cycle on
    always_comb begin
        cal_write = '0;
        if (cal_enable && !tracking_cal && (phase == CAL_JUMP || phase == CAL_TURN || phase == CAL_SET))
            cal_write = 2'b11;
        if (tracking_cal && words == window)
            cal_write = cal_step & ~at_end;
        cal_value = {value[1], value[0]};
    end

    // ========================================================================
    // Steps
    // ========================================================================

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            words        <= '0;
            done         <= '0;
            end_push     <= '0;
            phase        <= CAL_JUMP;
            cal_slot     <= '0;
            cal_jump     <= 1'b0;
            cal_done     <= 1'b0;
            cal_end_held <= 1'b0;
            cal_end_push <= '0;
            cal_dithered <= '0;
            upper_mean[0] <= '0;
            upper_mean[1] <= '0;
            for (int s = 0; s < 7; s++) begin
                codes[8*s +: 8] <= 8'd128;
                sums[s]         <= '0;
                history[s]      <= '0;
                decided[s]      <= '0;
            end
        end else begin
            end_push     <= '0;
            cal_end_push <= '0;
            cal_jump     <= cal_enable && !tracking_cal && cal_write != 2'b00;

            if (restart) begin
                words        <= '0;
                done         <= '0;
                phase        <= CAL_JUMP;
                cal_slot     <= '0;
                cal_done     <= 1'b0;
                cal_end_held <= 1'b0;
                cal_dithered <= '0;
                for (int s = 0; s < 7; s++) begin
                    codes[8*s +: 8] <= 8'd128;
                    sums[s]         <= '0;
                    history[s]      <= '0;
                    decided[s]      <= '0;
                end

            // Calibration steps between the tracking windows
            end else if (cal_enable && !tracking_cal) begin
                words <= '0;
                case (phase)
                    CAL_JUMP, CAL_TURN: begin
                        cal_dithered <= '0;
                        if (phase == CAL_TURN) begin
                            upper_mean[0] <= current[0];
                            upper_mean[1] <= current[1];
                            phase         <= CAL_LOWER;
                        end else begin
                            phase <= CAL_UPPER;
                        end
                        for (int s = 0; s < 7; s++) begin
                            sums[s]    <= '0;
                            history[s] <= '0;
                            decided[s] <= '0;
                        end
                    end
                    CAL_SET:  phase <= CAL_NEXT;
                    CAL_NEXT: begin
                        if (cal_slot == 2'd2) begin
                            phase <= CAL_END;
                        end else begin
                            cal_slot <= cal_slot + 2'd1;
                            phase    <= CAL_JUMP;
                        end
                    end

                    // The last threshold's jump is waited out before READY
                    default: if (sample_valid) cal_done <= 1'b1;
                endcase

            end else if (!enable && !tracking_cal) begin
                words <= '0;
                for (int s = 0; s < 7; s++)
                    sums[s] <= '0;

            end else if (words == window) begin
                words <= '0;
                for (int s = 0; s < 7; s++) begin
                    if (!tracking_cal || (s != 1 && s != 4))
                        sums[s] <= '0;
                    if (!tracking_cal && !done[s] && (up[s] || down[s])) begin
                        history[s] <= {history[s][1:0], up[s]};
                        if (decided[s] != 2'd3)
                            decided[s] <= decided[s] + 2'd1;
                        else if (alternating({history[s], up[s]}))
                            done[s] <= 1'b1;

                        if (up[s] && codes[8*s +: 8] == 8'd255)
                            end_push[s] <= 1'b1;
                        else if (down[s] && codes[8*s +: 8] == 8'd0)
                            end_push[s] <= 1'b1;
                        else if (up[s])
                            codes[8*s +: 8] <= codes[8*s +: 8] + 8'd1;
                        else
                            codes[8*s +: 8] <= codes[8*s +: 8] - 8'd1;
                    end
                end

                // A bank whose code dithers keeps the mean of its last two
                // codes, and the pair moves on when both do
                if (tracking_cal) begin
                    for (int bank = 0; bank < 2; bank++)
                        if (cal_step[bank]) begin
                            sums[3*bank + 1] <= sums[3*bank];
                            history[3*bank]  <= {1'b0, 1'b1, up[3*bank]};
                            if (reversed[bank])
                                decided[3*bank] <= decided[3*bank] + 2'd1;
                            cal_end_push[bank]     <= at_end[bank];
                        end
                    cal_dithered <= finished;
                    if (|(cal_step & at_end))
                        cal_end_held <= 1'b1;
                    if (&finished && upper)
                        phase <= CAL_TURN;
                    else if (&finished)
                        phase <= CAL_SET;
                end

            end else if (sample_valid) begin
                words <= words + 6'd1;
                for (int s = 0; s < 7; s++)
                    sums[s] <= sums[s] + gains[s];
            end
        end

endmodule
