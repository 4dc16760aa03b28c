// ----------------------------------------------------------------------------
// bathtub.hpp  --  statistical error rate against sampling phase
// ----------------------------------------------------------------------------

#pragma once

#include "params.hpp"

#include <array>
#include <cstddef>
#include <string>
#include <vector>

namespace model {

// Noiseless samples of one slicer at one phase, each with the eye edge's
// slope and the side of the threshold its symbol belongs on
struct SliceSamples {
    std::vector<double> value_mv;
    std::vector<double> slope_mv_per_ps;
    std::vector<bool>   above;
};

// Wrong decisions a symbol: the mean over the samples of the Gaussian tail
// beyond the threshold, each with the root sum of the noise and the jitter
// times its own slope as sigma
double error_rate(const SliceSamples& samples, double threshold_mv, double noise_mv, double jitter_ps);

struct Opening {
    bool   open  = false;
    double left  = 0;
    double right = 0;
    double width() const { return open ? right - left : 0.0; }
};

// Phases around offset zero at which the rate stays at or under the target.
// Each edge is interpolated in log rate between grid points. A rate that
// never rises above the target on one side throws, as the sweep then bounds
// no edge.
Opening opening_at(const std::vector<double>& offset, const std::vector<double>& rate, double target);

// Slots e0 e1 e2 o0 o1 o2: bank times three plus eye (0 lower, 1 middle, 2 upper)
constexpr int bathtub_slots = 6;

struct Bathtub {
    double noise_mv       = 0;   // chain and slicer, root sum
    double jitter_ps      = 0;
    double target         = 0;
    double clock_phase_ps = 0;
    double ui_ps          = 0;
    int    gain_code      = 0;
    std::array<double, bathtub_slots>              threshold_mv{};
    std::vector<double>                            offset_ui;   // from clock_phase_ps
    std::vector<std::array<double, bathtub_slots>> rate;
    std::array<Opening, bathtub_slots>             opening{};   // UI
    int                                            narrowest = 0;
};

// Every bank's samples at the clock phase plus offsets over one UI, with the
// symbol each sample decides held at the one decided at the clock phase.
// Noise and jitter are those that the parameters state.
Bathtub model_bathtub(const Params& params, double amplitude_mvppd, int gain_code, double clock_phase_ps,
                      const std::array<double, bathtub_slots>& threshold_mv, const std::vector<int>& symbols,
                      std::size_t warmup = 16, int steps_per_ui = 100, double target = 1e-12);

// Table for the plot, one row a phase, and the narrowest opening's edges
// with the noise and jitter
void write_bathtub(const std::string& path, const Bathtub& bathtub, const std::string& run);
void write_bathtub_edges(const std::string& path, const Bathtub& bathtub);

}  // namespace model
