// ----------------------------------------------------------------------------
// params.hpp  --  link model parameters file
// ----------------------------------------------------------------------------

#pragma once

#include <array>
#include <cstddef>
#include <string>
#include <vector>

namespace model {

constexpr int slots      = 7;   // e0 e1 e2 o0 o1 o2 err
constexpr int banks      = 2;   // even, odd
constexpr int code_count = 9;

// Gain codes at which the chain is characterised
constexpr std::array<int, code_count> characterised_codes = {0, 8, 16, 24, 32, 40, 48, 56, 63};

enum BankIndex { even = 0, odd = 1 };
enum LoopSetting { slow = 0, fast = 1 };

struct Params {
    std::string corner;
    double      ui_ps        = 0;
    double      launch_mvppd = 0;
    std::array<double, banks> clock_delay_ps{};      // bench clock crossing to ck or ckb at the slicers
    std::array<double, banks> aperture_delay_ps{};   // that crossing to the slicers' effective sampling instant

    double      pulse_start_ps = 0;
    double      pulse_step_ps  = 0;
    std::size_t pulse_count    = 0;

    // pulse[bank][code index]: mV at the bank buffer output for one +1 symbol
    // at launch_mvppd, sample i at pulse_start_ps + i * pulse_step_ps
    std::array<std::array<std::vector<double>, code_count>, banks> pulse;

    double transfer_cubic = 0;   // per V^2
    double ac_corner_hz   = 0;
    std::array<std::array<double, code_count>, 2> loop_corner_hz{};   // [LoopSetting][code index]

    double preset_offset_mv    = 0;
    double pair_offset_step_mv = 0;

    std::array<double, slots> slicer_offset_mv{};
    std::array<double, slots> thr_gain_factor{1, 1, 1, 1, 1, 1, 1};   // each slicer's gain against thr_gain, not in the file
    double thr_gain            = 0;
    double dac_tau_ns          = 0;   // threshold DAC output, slicer load
    double gain_dac_tau_ns     = 0;   // gain DAC through the three VGA gates
    double resolution_t0_ps    = 0;
    double resolution_tau_ps   = 0;
    double resolution_limit_ps = 0;

    double noise_chain_mv  = 0;
    double noise_slicer_mv = 0;
    double jitter_ps       = 0;
};

// A missing, unknown, repeated, short or long record, or a number that does
// not parse, throws std::runtime_error naming the file and line.
Params read_params(const std::string& path);
Params parse_params(const std::string& text, const std::string& source = "parameters");
void   write_params(const std::string& path, const Params& params);
std::string format_params(const Params& params);

// Throws when a value is out of its physical range (non-positive UI, grid,
// corner frequencies, threshold gains or DAC time constants, negative noise)
void check_params(const Params& params);

int code_index(int code);   // index into characterised_codes, -1 when absent

}  // namespace model
