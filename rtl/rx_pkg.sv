// ----------------------------------------------------------------------------
// rx_pkg.sv  --  states, popcount and PRBS functions of the logic
// ----------------------------------------------------------------------------

package rx_pkg;

    // ========================================================================
    // Sequencer states
    // ========================================================================

    typedef enum logic [2:0] {
        STATE_PRESET  = 3'd0,
        STATE_SETTLE  = 3'd1,
        STATE_TRIM    = 3'd2,
        STATE_RELEASE = 3'd3,
        STATE_AGC     = 3'd4,
        STATE_LEVELS  = 3'd5,
        STATE_CAL     = 3'd6,
        STATE_READY   = 3'd7
    } state_t;

    // ========================================================================
    // Popcount
    // ========================================================================

    function automatic logic [3:0] popcount8(input logic [7:0] bits);
        logic [3:0] count;
        count = '0;
        for (int i = 0; i < 8; i++)
            count = count + {3'b000, bits[i]};
        return count;
    endfunction

    function automatic logic [5:0] popcount32(input logic [31:0] bits);
        return {2'b00, popcount8(bits[7:0])}  + {2'b00, popcount8(bits[15:8])}
             + {2'b00, popcount8(bits[23:16])} + {2'b00, popcount8(bits[31:24])};
    endfunction

    // ========================================================================
    // Sign-sign history
    // ========================================================================

    // Four decisions, newest in bit 0, 1 for up. They alternate when the
    // code has moved up and down by one code twice in a row.
    function automatic logic alternating(input logic [3:0] history);
        return (history[0] ^ history[1]) & (history[1] ^ history[2]) & (history[2] ^ history[3]);
    endfunction

    // ========================================================================
    // PRBS
    // ========================================================================

    // Stream bit 2k is the MSB of symbol k (word bit 2k+1) and stream bit
    // 2k+1 its LSB, so the map is its own inverse.
    function automatic logic [31:0] swap_pairs(input logic [31:0] bits);
        logic [31:0] swapped;
        for (int k = 0; k < 16; k++) begin
            swapped[2*k]     = bits[2*k + 1];
            swapped[2*k + 1] = bits[2*k];
        end
        return swapped;
    endfunction

    // History bit j holds the stream bit j + 1 places back. PRBS7 is
    // b[n] = b[n-7] ^ b[n-6] and PRBS15 b[n] = b[n-15] ^ b[n-14].
    function automatic logic [31:0] prbs_stream(input logic [14:0] history, input logic long_pattern);
        logic [14:0] state;
        logic [31:0] stream;
        logic        bit_next;
        state = history;
        for (int i = 0; i < 32; i++) begin
            bit_next  = long_pattern ? (state[14] ^ state[13]) : (state[6] ^ state[5]);
            stream[i] = bit_next;
            state     = {state[13:0], bit_next};
        end
        return stream;
    endfunction

    function automatic logic [14:0] prbs_history(input logic [31:0] stream);
        logic [14:0] history;
        for (int j = 0; j < 15; j++)
            history[j] = stream[31 - j];
        return history;
    endfunction

endpackage
