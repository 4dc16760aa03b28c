// ----------------------------------------------------------------------------
// rx_sequencer.sv  --  training states, waits and time-outs
// ----------------------------------------------------------------------------

module rx_sequencer #(
    parameter int PRESET_WORDS = 16
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                restart,
    input  logic [11:0]         wait_settle,
    input  logic [11:0]         wait_trim,
    input  logic [11:0]         wait_release,
    input  logic [6*8-1:0]      timeouts,
    input  logic                trim_done,
    input  logic                agc_done,
    input  logic                agc_end_held,
    input  logic                levels_done,
    input  logic                cal_done,
    input  logic                cal_end_held,
    output rx_pkg::state_t      state,
    output logic                stopped,
    output rx_pkg::state_t      stopped_state,
    output logic                trim_stepping,
    output logic [13:0]         state_words,
    output logic [15:0]         train_words,
    output logic [6*14-1:0]     durations
);

    import rx_pkg::*;

    // ========================================================================
    // Next state
    // ========================================================================

    logic [2:0]  slot;
    logic [13:0] timeout;
    logic        timed_out;
    logic        end_held;
    logic        finished;
    state_t      state_next;

    // Time-out and duration slots 0..5 are SETTLE..CAL. A time-out counts
    // units of 64 words.
    always_comb begin
        slot    = 3'(state) - 3'd1;
        timeout = 14'h3fff;
        if (state != STATE_PRESET && state != STATE_READY)
            timeout = {timeouts[8*slot +: 8], 6'b0};
    end

    always_comb begin
        state_next = state;
        finished   = 1'b0;
        case (state)
            STATE_PRESET:  if (state_words >= 14'(PRESET_WORDS - 1))  state_next = STATE_SETTLE;
            STATE_SETTLE:  if (state_words >= {2'b00, wait_settle})  state_next = STATE_TRIM;
            STATE_TRIM:    if (trim_done)                            state_next = STATE_RELEASE;
            STATE_RELEASE: if (state_words >= {2'b00, wait_release}) state_next = STATE_AGC;
            STATE_AGC:     if (agc_done)                             state_next = STATE_LEVELS;
            STATE_LEVELS:  if (levels_done)                          state_next = STATE_CAL;
            STATE_CAL:     if (cal_done)                             state_next = STATE_READY;
            default:       finished = 1'b1;
        endcase
    end

    assign end_held  = (state == STATE_AGC && agc_end_held) || (state == STATE_CAL && cal_end_held);
    assign timed_out = state != STATE_PRESET && !finished && state_next == state
                       && (state_words >= timeout || end_held);

    assign trim_stepping = state == STATE_TRIM && state_words >= {2'b00, wait_trim} && !stopped;

    // ========================================================================
    // State and counts
    // ========================================================================

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state         <= STATE_PRESET;
            stopped       <= 1'b0;
            stopped_state <= STATE_PRESET;
            state_words   <= '0;
            train_words   <= '0;
            durations     <= '0;
        end else if (restart) begin
            state         <= STATE_PRESET;
            stopped       <= 1'b0;
            stopped_state <= STATE_PRESET;
            state_words   <= '0;
            train_words   <= '0;
            durations     <= '0;
        end else if (!stopped) begin
            if (timed_out) begin
                stopped       <= 1'b1;
                stopped_state <= state;
            end

            if (state_next != state) begin
                state       <= state_next;
                state_words <= '0;
                if (state != STATE_PRESET)
                    durations[14*slot +: 14] <= state_words + 14'd1;
            end else if (state_words != 14'h3fff) begin
                state_words <= state_words + 14'd1;
            end

            if (state != STATE_PRESET && !finished && train_words != 16'hffff)
                train_words <= train_words + 16'd1;
        end

endmodule
