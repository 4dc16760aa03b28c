// ----------------------------------------------------------------------------
// bathtub.cpp  --  statistical error rate against sampling phase
// ----------------------------------------------------------------------------

#include "bathtub.hpp"

#include "../tools/lanelib.hpp"
#include "analog.hpp"
#include "pulse.hpp"

#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace model {

namespace {

constexpr double eye_boundary[3] = {-2.0, 0.0, 2.0};
constexpr double rate_floor      = 1e-300;   // keeps the logarithm finite where erfc underflows

const char* const slot_names[bathtub_slots] = {"even lower", "even middle", "even upper",
                                               "odd lower",  "odd middle",  "odd upper"};

double tail(double distance_sigma) { return 0.5 * std::erfc(distance_sigma / std::sqrt(2.0)); }

double log_rate(double rate) { return std::log10(std::max(rate, rate_floor)); }

// Where the log rate between an open point and a closed one reaches the target
double edge(double open_at, double open_rate, double closed_at, double closed_rate, double target)
{
    const double low  = log_rate(open_rate);
    const double high = log_rate(closed_rate);
    return open_at + (closed_at - open_at) * (std::log10(target) - low) / (high - low);
}

}  // namespace

// ============================================================================
// Rate at one phase
// ============================================================================

double error_rate(const SliceSamples& samples, double threshold_mv, double noise_mv, double jitter_ps)
{
    const std::size_t count = samples.value_mv.size();
    if (count == 0 || samples.slope_mv_per_ps.size() != count || samples.above.size() != count)
        throw std::invalid_argument("error rate needs samples with a slope and a side each");
    if (!std::isfinite(threshold_mv) || !(noise_mv >= 0) || !(jitter_ps >= 0) || !std::isfinite(noise_mv) ||
        !std::isfinite(jitter_ps))
        throw std::invalid_argument("error rate needs a finite threshold, noise and jitter of zero or more");

    double sum = 0;
    for (std::size_t i = 0; i < count; ++i) {
        const double value = samples.value_mv[i];
        const double slope = samples.slope_mv_per_ps[i];
        if (!std::isfinite(value) || !std::isfinite(slope))
            throw std::invalid_argument("error rate: sample " + std::to_string(i) + " is not finite");

        const double distance = samples.above[i] ? value - threshold_mv : threshold_mv - value;
        const double sigma    = std::hypot(noise_mv, jitter_ps * slope);
        if (sigma > 0)
            sum += tail(distance / sigma);
        else
            sum += distance > 0 ? 0.0 : (distance < 0 ? 1.0 : 0.5);
    }
    return sum / double(count);
}

// ============================================================================
// Opening at the target
// ============================================================================

Opening opening_at(const std::vector<double>& offset, const std::vector<double>& rate, double target)
{
    const std::size_t count = offset.size();
    if (count < 3 || rate.size() != count)
        throw std::invalid_argument("opening needs three phases or more, each with a rate");
    if (!(target > 0 && target < 0.5))
        throw std::invalid_argument("opening needs a target rate between 0 and 0.5");

    std::size_t centre = count;
    for (std::size_t i = 0; i < count; ++i) {
        if (!std::isfinite(offset[i]) || !(rate[i] >= 0 && rate[i] <= 1))
            throw std::invalid_argument("opening: phase " + std::to_string(i) + " has no finite phase and rate");
        if (i > 0 && !(offset[i] > offset[i - 1]))
            throw std::invalid_argument("opening: phases must rise");
        if (offset[i] == 0)
            centre = i;
    }
    if (centre == count)
        throw std::invalid_argument("opening: no phase at offset zero");

    Opening opening;
    if (rate[centre] > target)
        return opening;

    std::size_t left = centre;
    while (left > 0 && rate[left - 1] <= target)
        --left;
    std::size_t right = centre;
    while (right + 1 < count && rate[right + 1] <= target)
        ++right;
    if (left == 0 || right + 1 == count)
        throw std::runtime_error("the rate stays under the target to the end of the sweep, so no edge is found");

    opening.open  = true;
    opening.left  = edge(offset[left], rate[left], offset[left - 1], rate[left - 1], target);
    opening.right = edge(offset[right], rate[right], offset[right + 1], rate[right + 1], target);
    return opening;
}

// ============================================================================
// Model bathtub
// ============================================================================

Bathtub model_bathtub(const Params& params, double amplitude_mvppd, int gain_code, double clock_phase_ps,
                      const std::array<double, bathtub_slots>& threshold_mv, const std::vector<int>& symbols,
                      std::size_t warmup, int steps_per_ui, double target)
{
    check_params(params);
    if (steps_per_ui < 4)
        throw std::invalid_argument("the bathtub needs four phase steps a UI or more");
    if (!(amplitude_mvppd > 0) || !std::isfinite(clock_phase_ps))
        throw std::invalid_argument("the bathtub needs a positive amplitude and a finite clock phase");
    for (double threshold : threshold_mv)
        if (!std::isfinite(threshold))
            throw std::invalid_argument("the bathtub needs finite thresholds");
    if (symbols.size() < warmup + 8)
        throw std::invalid_argument("the bathtub needs more symbols than its warm-up");
    for (int level : symbols)
        lane::level_bits(level);

    const double ui    = params.ui_ps;
    const double scale = amplitude_mvppd / params.launch_mvppd;
    const long   count = long(symbols.size());
    const int    half  = steps_per_ui / 2;

    Bathtub result;
    result.noise_mv       = std::hypot(params.noise_chain_mv, params.noise_slicer_mv);
    result.jitter_ps      = params.jitter_ps;
    result.target         = target;
    result.clock_phase_ps = clock_phase_ps;
    result.ui_ps          = ui;
    result.gain_code      = gain_code;
    result.threshold_mv   = threshold_mv;
    for (int k = -half; k <= half; ++k)
        result.offset_ui.push_back(double(k) / steps_per_ui);
    result.rate.assign(result.offset_ui.size(), {});

    for (int bank = 0; bank < banks; ++bank) {
        const std::vector<double> pulse  = pulse_at(params, bank, gain_code);
        const double              centre = bank_offset_ps(params, bank, clock_phase_ps);
        const int                 main   = cursors_at(params, pulse, centre).main;

        // The latest instant reads the newest symbol, so it bounds the samples
        const Cursors latest = cursors_at(params, pulse, centre + result.offset_ui.back() * ui);
        const long first_m = long(std::ceil((double(warmup) + main) / 2));
        const long last_m  = (count - 1 + latest.first) / 2;
        if (last_m < first_m)
            throw std::runtime_error("the bathtub's symbols are too few for the pulse");

        for (std::size_t k = 0; k < result.offset_ui.size(); ++k) {
            const Cursors cursors = cursors_at(params, pulse, centre + result.offset_ui[k] * ui);
            SliceSamples samples;
            std::vector<int> level;
            for (long m = first_m; m <= last_m; ++m) {
                const long newest = 2 * m - cursors.first;
                double linear = 0, slope = 0;
                for (std::size_t i = 0; i < cursors.value.size(); ++i) {
                    const long n = newest - long(i);
                    if (n < 0)
                        break;
                    linear += cursors.value[i] * symbols[n];
                    slope  += cursors.slope[i] * symbols[n];
                }
                samples.value_mv.push_back(transfer_mv(params, linear * scale));
                samples.slope_mv_per_ps.push_back(slope * scale);
                level.push_back(symbols[2 * m - main]);
            }

            for (int e = 0; e < 3; ++e) {
                samples.above.assign(level.size(), false);
                for (std::size_t i = 0; i < level.size(); ++i)
                    samples.above[i] = level[i] > eye_boundary[e];
                const int slot = 3 * bank + e;
                result.rate[k][slot] =
                    error_rate(samples, threshold_mv[slot], result.noise_mv, result.jitter_ps);
            }
        }
    }

    for (int slot = 0; slot < bathtub_slots; ++slot) {
        std::vector<double> rate;
        for (const auto& row : result.rate)
            rate.push_back(row[slot]);
        result.opening[slot] = opening_at(result.offset_ui, rate, target);
        if (result.opening[slot].width() < result.opening[result.narrowest].width())
            result.narrowest = slot;
    }
    return result;
}

// ============================================================================
// Output
// ============================================================================

void write_bathtub(const std::string& path, const Bathtub& bathtub, const std::string& run)
{
    std::FILE* out = std::fopen(path.c_str(), "w");
    if (!out)
        throw std::runtime_error("cannot write " + path);

    std::fprintf(out, "# bathtub, model (%s)\n", run.c_str());
    std::fprintf(out, "# noise %.3f mV rms (chain and slicer), jitter %.3f ps rms, gain code %d, clock phase %.3f ps\n",
                 bathtub.noise_mv, bathtub.jitter_ps, bathtub.gain_code, bathtub.clock_phase_ps);
    for (int slot = 0; slot < bathtub_slots; ++slot) {
        const Opening& opening = bathtub.opening[slot];
        std::fprintf(out, "# %-11s threshold %8.3f mV, open at %.0e from %+.4f to %+.4f UI, width %.4f UI\n",
                     slot_names[slot], bathtub.threshold_mv[slot], bathtub.target, opening.left, opening.right,
                     opening.width());
    }
    std::fprintf(out, "# offset_ui clock_phase_ps even_lower even_middle even_upper odd_lower odd_middle odd_upper\n");

    for (std::size_t k = 0; k < bathtub.offset_ui.size(); ++k) {
        std::fprintf(out, "%+.4f %9.4f", bathtub.offset_ui[k],
                     bathtub.clock_phase_ps + bathtub.offset_ui[k] * bathtub.ui_ps);
        for (double rate : bathtub.rate[k])
            std::fprintf(out, " %.4e", rate);
        std::fprintf(out, "\n");
    }
    if (std::fclose(out) != 0)
        throw std::runtime_error("cannot write " + path);
}

void write_bathtub_edges(const std::string& path, const Bathtub& bathtub)
{
    std::FILE* out = std::fopen(path.c_str(), "w");
    if (!out)
        throw std::runtime_error("cannot write " + path);
    const Opening& opening = bathtub.opening[bathtub.narrowest];
    std::fprintf(out, "# left_ui right_ui width_ui of the narrowest opening (%s), noise_mv jitter_ps\n"
                 "%.4f %.4f %.4f %.3f %.3f\n",
                 slot_names[bathtub.narrowest], opening.left, opening.right, opening.width(), bathtub.noise_mv,
                 bathtub.jitter_ps);
    if (std::fclose(out) != 0)
        throw std::runtime_error("cannot write " + path);
}

}  // namespace model
