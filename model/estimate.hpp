// ----------------------------------------------------------------------------
// estimate.hpp  --  margin, baseline wander and model speed
// ----------------------------------------------------------------------------

#pragma once

#include "analog.hpp"
#include "eye.hpp"

#include <ostream>

namespace model {

constexpr double q_at_1e12 = 7.03;   // Gaussian tail of 1e-12 on one side

double total_sigma_mv(double noise_mv, double slope_mv_per_ps, double jitter_ps);
double vertical_margin_mv(double eye_height_mv, double sigma_mv);   // height - 2 Q sigma

struct MarginEstimate {
    double noise_mv        = 0;   // chain and slicer together
    double jitter_ps       = 0;
    double slope_mv_per_ps = 0;   // at the edges of the smallest eye
    double sigma_mv        = 0;
    double eye_height_mv   = 0;   // smallest eye
    int    bank            = 0;
    int    eye             = 0;
    double margin_mv       = 0;
};

MarginEstimate estimate_margin(const Params& params, const ModelEye& eye);
void print_margin(std::ostream& out, const MarginEstimate& estimate);

// Peak-to-peak of the chain output's slow part (offsets and both high-pass
// states) over measure_cycles clk2g cycles, after warm_cycles at the same
// controls
double baseline_pp_mv(AnalogLane& lane, const Controls& controls, uint64_t warm_cycles, uint64_t measure_cycles);

// PRBS15 in READY: slow loop at the trained gain code, five pattern periods
// to settle, then two measured
double prbs15_wander_mvpp(const Params& params, double amplitude_mvppd, int gain_code, double clock_phase_ps);

// Analog part alone at fixed codes, PRBS7, symbols a second of one thread
double analog_symbols_per_second(const Params& params, uint64_t symbols);

}  // namespace model
