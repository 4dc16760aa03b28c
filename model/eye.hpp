// ----------------------------------------------------------------------------
// eye.hpp  --  model eye at fixed codes and clock phase
// ----------------------------------------------------------------------------

#pragma once

#include "params.hpp"

#include <array>
#include <cstddef>
#include <vector>

namespace model {

// Eyes are indexed 0 lower (-3 / -1), 1 middle (-1 / +1), 2 upper (+1 / +3).
// Every figure is noiseless, from the pulses with the static compression and
// without the high-pass states.
struct BankEye {
    std::array<double, 3> height_mv{};      // at the sampling instant
    std::array<double, 3> edge_slope{};     // mV/ps, the steeper of the two samples bounding each eye
    std::array<double, 4> level_mv{};       // mean of each level at the instant
    int                   main_cursor = 0;  // sample m decides symbol 2m - main_cursor

    // Horizontal scan: clock phase (bench CK8P crossing, ps) over one UI
    // centred on the given phase, and each eye's opening there
    std::vector<double>                phase_ps;
    std::vector<std::array<double, 3>> opening_mv;
    double                             centre_phase_ps = 0;   // modulo 2 UI
};

struct ModelEye {
    std::array<BankEye, 2> bank;
    double height_min_mv = 0;
    int    min_bank      = 0;
    int    min_eye       = 0;
};

// symbols: PAM4 levels sent from time zero, the source at 0 before them.
// Samples whose symbol precedes warmup or whose pulse runs past the last
// symbol are left out.
ModelEye model_eye(const Params& params, double amplitude_mvppd, int gain_code, double clock_phase_ps,
                   const std::vector<int>& symbols, std::size_t warmup = 16, double phase_step_ps = 1.25);

// Clock phase that places the even bank's instant on the middle of the open
// phases, found from the smallest eye of both banks over one clock period
double centre_clock_phase_ps(const Params& params, double amplitude_mvppd, int gain_code,
                             const std::vector<int>& symbols, std::size_t warmup = 16);

}  // namespace model
