// ----------------------------------------------------------------------------
// estimate.cpp  --  margin at 1e-12, PRBS15 wander, model speed
// ----------------------------------------------------------------------------

#include "estimate.hpp"
#include "thread_time.hpp"

#include <cmath>
#include <iomanip>
#include <limits>
#include <stdexcept>

namespace model {

// ============================================================================
// Vertical margin
// ============================================================================

double total_sigma_mv(double noise_mv, double slope_mv_per_ps, double jitter_ps)
{
    if (noise_mv < 0 || jitter_ps < 0)
        throw std::invalid_argument("noise and jitter must not be negative");
    double timing = slope_mv_per_ps * jitter_ps;
    return std::sqrt(noise_mv * noise_mv + timing * timing);
}

double vertical_margin_mv(double eye_height_mv, double sigma_mv)
{
    if (!std::isfinite(eye_height_mv) || !(sigma_mv >= 0))
        throw std::invalid_argument("margin needs a finite eye height and a sigma of zero or more");
    return eye_height_mv - 2 * q_at_1e12 * sigma_mv;
}

MarginEstimate estimate_margin(const Params& params, const ModelEye& eye)
{
    MarginEstimate estimate;
    estimate.noise_mv  = std::hypot(params.noise_chain_mv, params.noise_slicer_mv);
    estimate.jitter_ps = params.jitter_ps;

    estimate.eye_height_mv = std::numeric_limits<double>::infinity();
    for (int bank = 0; bank < banks; ++bank)
        for (int e = 0; e < 3; ++e)
            if (eye.bank[bank].height_mv[e] < estimate.eye_height_mv) {
                estimate.eye_height_mv   = eye.bank[bank].height_mv[e];
                estimate.slope_mv_per_ps = eye.bank[bank].edge_slope[e];
                estimate.bank            = bank;
                estimate.eye             = e;
            }

    estimate.sigma_mv  = total_sigma_mv(estimate.noise_mv, estimate.slope_mv_per_ps, estimate.jitter_ps);
    estimate.margin_mv = vertical_margin_mv(estimate.eye_height_mv, estimate.sigma_mv);
    return estimate;
}

void print_margin(std::ostream& out, const MarginEstimate& estimate)
{
    static const char* const eye_names[3] = {"lower", "middle", "upper"};
    out << std::fixed << std::setprecision(3)
        << "noise_sigma_mv = " << estimate.noise_mv << "  (chain and slicer, Gaussian)\n"
        << "jitter_ps_rms = " << estimate.jitter_ps << "  (bench clocks, Gaussian)\n"
        << "edge_slope_mv_per_ps = " << estimate.slope_mv_per_ps << "\n"
        << "sigma_total_mv = " << estimate.sigma_mv << "\n"
        << "eye_height_min_mv = " << estimate.eye_height_mv << "  (" << (estimate.bank == even ? "even" : "odd")
        << " bank, " << eye_names[estimate.eye] << " eye)\n"
        << "vmargin_1e12_mv = " << estimate.margin_mv << "\n"
        << std::defaultfloat;
}

// ============================================================================
// Baseline wander
// ============================================================================

double baseline_pp_mv(AnalogLane& lane, const Controls& controls, uint64_t warm_cycles, uint64_t measure_cycles)
{
    if (measure_cycles == 0)
        throw std::invalid_argument("wander needs one measured cycle or more");
    lane.enable_probe(false);
    for (uint64_t c = 0; c < warm_cycles; ++c)
        lane.cycle(controls);
    lane.probe().clear();
    lane.enable_probe(true);
    for (uint64_t c = 0; c < measure_cycles; ++c)
        lane.cycle(controls);
    lane.enable_probe(false);
    return lane.probe().baseline_pp_mv();
}

double prbs15_wander_mvpp(const Params& params, double amplitude_mvppd, int gain_code, double clock_phase_ps)
{
    constexpr uint64_t period = 32767;   // symbols
    Impairments settled;
    settled.integrator_start_mv = 0;
    AnalogLane lane(params, amplitude_mvppd, clock_phase_ps,
                    SymbolSource(PrbsKind::prbs15, all_ones_seed(PrbsKind::prbs15)), settled);

    Controls ready;
    ready.gain_code   = gain_code;
    ready.loop_fast   = false;
    ready.loop_preset = false;
    return baseline_pp_mv(lane, ready, 5 * period / 8, 2 * period / 8);
}

// ============================================================================
// Speed
// ============================================================================

double analog_symbols_per_second(const Params& params, uint64_t symbols)
{
    AnalogLane lane(params, params.launch_mvppd, 0.0, SymbolSource(PrbsKind::prbs7, all_ones_seed(PrbsKind::prbs7)));
    Controls controls;
    controls.gain_code   = 32;
    controls.loop_preset = false;
    controls.thr_code    = {78, 128, 178, 78, 128, 178, 203};

    uint64_t cycles = symbols / 8 + 1;
    uint32_t sink   = 0;
    const double start = thread_seconds();
    for (uint64_t c = 0; c < cycles; ++c)
        sink ^= lane.cycle(controls);
    const double seconds = thread_seconds() - start;
    if (!(seconds > 0))
        throw std::runtime_error("speed run too short to time");
    volatile uint32_t keep = sink;
    (void)keep;
    return double(8 * cycles) / seconds;
}

}  // namespace model
