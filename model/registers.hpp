// ----------------------------------------------------------------------------
// registers.hpp  --  rx_logic register map as the model uses it
// ----------------------------------------------------------------------------

#pragma once

#include <cstdint>

namespace model {
namespace reg {

// ============================================================================
// Addresses
// ============================================================================

constexpr unsigned control      = 0x00;
constexpr unsigned status       = 0x01;
constexpr unsigned gain         = 0x02;
constexpr unsigned train_words  = 0x03;
constexpr unsigned state_words  = 0x04;
constexpr unsigned thr          = 0x08;   // + slot 0..6
constexpr unsigned trim         = 0x10;   // + slot 0..6
constexpr unsigned level        = 0x18;   // + level 0..3, lowest first
constexpr unsigned samples      = 0x1c;   // + level 0..3
constexpr unsigned prbs_bits    = 0x20;
constexpr unsigned prbs_errors  = 0x21;
constexpr unsigned illegal      = 0x22;
constexpr unsigned scan_range   = 0x28;
constexpr unsigned scan_below   = 0x29;
constexpr unsigned scan_above   = 0x2a;
constexpr unsigned scan_seen    = 0x2b;
constexpr unsigned wait_settle  = 0x30;
constexpr unsigned wait_trim    = 0x31;
constexpr unsigned wait_release = 0x32;
constexpr unsigned windows      = 0x33;
constexpr unsigned blank        = 0x34;
constexpr unsigned timeout      = 0x38;   // + SETTLE..CAL 0..5, units of timeout_unit words
constexpr unsigned duration     = 0x40;   // + SETTLE..CAL 0..5
constexpr unsigned data         = 0x48;   // + slot 0..5, quarter codes

constexpr int      timed_states = 6;
constexpr uint32_t timeout_unit = 64;

// ============================================================================
// Control bits
// ============================================================================

constexpr uint32_t restart       = 1u << 0;
constexpr uint32_t prbs15        = 1u << 1;
constexpr uint32_t checker_clear = 1u << 2;
constexpr uint32_t scan_start    = 1u << 3;
constexpr uint32_t level_hold    = 1u << 4;
constexpr uint32_t loopback      = 1u << 5;
constexpr uint32_t insert_error  = 1u << 6;
constexpr uint32_t check_always  = 1u << 7;

// ============================================================================
// Status fields
// ============================================================================

enum State { preset = 0, settle = 1, trim_state = 2, release = 3, agc = 4, levels = 5, cal = 6, ready = 7 };

inline int      state_of(uint32_t status) { return int(status & 7u); }
inline bool     ready_of(uint32_t status) { return (status >> 3) & 1u; }
inline bool     timeout_of(uint32_t status) { return (status >> 4) & 1u; }
inline int      timeout_state_of(uint32_t status) { return int((status >> 5) & 7u); }
inline uint32_t code_flag_of(uint32_t status) { return (status >> 8) & 0xffu; }
inline bool     prbs_locked_of(uint32_t status) { return (status >> 16) & 1u; }
inline bool     calibrated_of(uint32_t status) { return (status >> 31) & 1u; }

// A LEVEL register holds the code in bits 7:0 and half a code in bit 8
inline int level_halves_of(uint32_t value) { return int(2 * (value & 0xffu) + ((value >> 8) & 1u)); }

inline const char* state_name(int state)
{
    static const char* const names[] = {"PRESET", "SETTLE", "TRIM", "RELEASE", "AGC", "LEVELS", "CAL", "READY"};
    return state >= 0 && state < 8 ? names[state] : "unknown";
}

}  // namespace reg
}  // namespace model
