// ----------------------------------------------------------------------------
// rx_sequencer.sv  --  training states, waits and time-outs
// ----------------------------------------------------------------------------

module rx_sequencer #(
    parameter int PRESET_WORDS = 16
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                restart,
    input  logic [15:0]         wait_settle,
    input  logic [15:0]         wait_trim,
    input  logic [15:0]         wait_release,
    input  logic [5*16-1:0]     timeouts,
    input  logic                trim_done,
    input  logic                agc_done,
    input  logic                agc_end_held,
    input  logic                levels_done,
    output rx_pkg::state_t      state,
    output logic                stopped,
    output rx_pkg::state_t      stopped_state,
    output logic                trim_stepping,
    output logic [15:0]         state_words,
    output logic [15:0]         train_words,
    output logic [5*16-1:0]     durations
);

    import rx_pkg::*;

    // ========================================================================
    // Next state
    // ========================================================================

    logic [2:0]  slot;
    logic [15:0] timeout;
    logic        timed_out;
    logic        finished;
    state_t      state_next;

    // Time-out and duration slots 0..4 are SETTLE..LEVELS
    always_comb begin
        slot    = 3'(state) - 3'd1;
        timeout = 16'hffff;
        if (state != STATE_PRESET && state != STATE_READY)
            timeout = timeouts[16*slot +: 16];
    end

    always_comb begin
        state_next = state;
        finished   = 1'b0;
        case (state)
            STATE_PRESET:  if (state_words >= 16'(PRESET_WORDS - 1)) state_next = STATE_SETTLE;
            STATE_SETTLE:  if (state_words >= wait_settle)           state_next = STATE_TRIM;
            STATE_TRIM:    if (trim_done)                            state_next = STATE_RELEASE;
            STATE_RELEASE: if (state_words >= wait_release)          state_next = STATE_AGC;
            STATE_AGC:     if (agc_done)                             state_next = STATE_LEVELS;
            STATE_LEVELS:  if (levels_done)                          state_next = STATE_READY;
            default:       finished = 1'b1;
        endcase
    end

    assign timed_out = state != STATE_PRESET && !finished && state_next == state
                       && (state_words >= timeout || (state == STATE_AGC && agc_end_held));

    assign trim_stepping = state == STATE_TRIM && state_words >= wait_trim && !stopped;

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
                    durations[16*slot +: 16] <= state_words + 16'd1;
            end else if (state_words != 16'hffff) begin
                state_words <= state_words + 16'd1;
            end

            if (state != STATE_PRESET && !finished && train_words != 16'hffff)
                train_words <= train_words + 16'd1;
        end

endmodule
