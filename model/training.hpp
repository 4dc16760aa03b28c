// ----------------------------------------------------------------------------
// training.hpp  --  training from reset around the Verilated logic
// ----------------------------------------------------------------------------

#pragma once

#include "link.hpp"

#include <array>
#include <cstdint>
#include <string>
#include <vector>

namespace model {

// One row a word clock. The state and the four levels are read through the
// register port in turn, so the state is at most two words old and each
// level at most eight.
struct TraceRow {
    uint64_t               word      = 0;
    int                    state     = 0;
    int                    gain_code = 0;
    std::array<int, 4>     level{};
    std::array<int, slots> thr_code{};
    bool                   input_short = false;
    bool                   loop_fast   = false;
    bool                   loop_preset = false;
};

struct Training {
    bool     converged      = false;
    uint64_t converge_words = 0;   // word clocks from reset release until ready
    uint64_t words_run      = 0;
    bool     timeout_flag   = false;
    int      timeout_state  = 0;
    int      final_state    = 0;
    uint8_t  code_flag      = 0;
    int      gain_code      = 0;
    std::array<int, slots>      thr_code{};
    std::array<int, slots>      thr_code_before_ready{};   // on the last word before ready rose
    std::array<int, slots>      thr_code_at_ready{};       // on the word it rose
    std::array<int, slots>      trim_code{};
    std::array<int, 4>          level_code{};
    std::array<uint32_t, 4>     tracker_samples{};
    std::array<uint32_t, 6>     state_durations{};   // words in SETTLE..CAL, as the logic counted them
    double                      symbols_per_second = 0;
    std::vector<TraceRow>       trace;
};

// Runs the link from reset until ready, the time-out flag or max_words
Training run_training(Link& link, uint64_t max_words, bool keep_trace = true);

Training train(const Params& params, double amplitude_mvppd, double clock_phase_ps, uint64_t max_words,
               const Impairments& impairments = {}, PrbsKind pattern = PrbsKind::prbs7, uint64_t seed = 1);

// Text table, one row a word, for a plot
void write_trace(const std::string& path, const Training& training);

}  // namespace model
