// ----------------------------------------------------------------------------
// eye.cpp  --  eye heights at the instant and the horizontal scan
// ----------------------------------------------------------------------------

#include "eye.hpp"

#include "../tools/lanelib.hpp"
#include "analog.hpp"
#include "pulse.hpp"

#include <cmath>
#include <limits>
#include <stdexcept>

namespace model {

namespace {

constexpr double eye_boundary[3] = {-2.0, 0.0, 2.0};

struct Instant {
    std::array<double, 3> height_mv{};
    std::array<double, 3> edge_slope{};
    std::array<double, 4> level_mv{};
};

// Every sample of one bank at one offset, noiseless
Instant at_instant(const Params& params, const Cursors& cursors, const std::vector<int>& symbols, std::size_t warmup,
                   double scale)
{
    const long   count = long(symbols.size());
    const double huge  = std::numeric_limits<double>::infinity();
    std::array<double, 3> above{huge, huge, huge}, below{-huge, -huge, -huge};
    std::array<double, 3> above_slope{}, below_slope{};
    std::array<double, 4> sum{};
    std::array<long, 4>   seen{};

    for (long m = 0;; ++m) {
        long symbol = 2 * m - cursors.main;
        long newest = 2 * m - cursors.first;
        if (newest >= count)
            break;
        if (symbol < long(warmup))
            continue;

        double linear = 0, slope = 0;
        for (std::size_t i = 0; i < cursors.value.size(); ++i) {
            long n = newest - long(i);
            if (n < 0)
                break;
            linear += cursors.value[i] * symbols[n];
            slope  += cursors.slope[i] * symbols[n];
        }
        double value = transfer_mv(params, linear * scale);
        slope *= scale;

        int level = symbols[symbol];
        sum[(level + 3) / 2] += value;
        ++seen[(level + 3) / 2];
        for (int e = 0; e < 3; ++e) {
            if (level > eye_boundary[e]) {
                if (value < above[e]) {
                    above[e]       = value;
                    above_slope[e] = slope;
                }
            } else if (value > below[e]) {
                below[e]       = value;
                below_slope[e] = slope;
            }
        }
    }

    Instant result;
    for (int index = 0; index < 4; ++index) {
        if (seen[index] == 0)
            throw std::runtime_error("model eye saw no symbol of level " + std::to_string(2 * index - 3));
        result.level_mv[index] = sum[index] / double(seen[index]);
    }
    for (int e = 0; e < 3; ++e) {
        result.height_mv[e]  = above[e] - below[e];
        result.edge_slope[e] = std::max(std::fabs(above_slope[e]), std::fabs(below_slope[e]));
    }
    return result;
}

void check_symbols(const std::vector<int>& symbols, std::size_t warmup)
{
    if (symbols.size() < warmup + 8)
        throw std::invalid_argument("model eye needs more symbols than its warm-up");
    for (int level : symbols)
        lane::level_bits(level);
}

std::array<double, 2> bank_offsets(const Params& params, double clock_phase_ps)
{
    return {bank_offset_ps(params, even, clock_phase_ps), bank_offset_ps(params, odd, clock_phase_ps)};
}

}  // namespace

ModelEye model_eye(const Params& params, double amplitude_mvppd, int gain_code, double clock_phase_ps,
                   const std::vector<int>& symbols, std::size_t warmup, double phase_step_ps)
{
    check_params(params);
    check_symbols(symbols, warmup);
    const double ui     = params.ui_ps;
    const int    per_ui = int(std::lround(ui / phase_step_ps));
    if (per_ui < 4 || std::fabs(per_ui * phase_step_ps - ui) > 1e-9)
        throw std::invalid_argument("the phase step must divide the UI into four steps or more");
    const double scale  = amplitude_mvppd / params.launch_mvppd;
    const long   count  = long(symbols.size());
    const auto   offset = bank_offsets(params, clock_phase_ps);

    ModelEye result;
    result.height_min_mv = std::numeric_limits<double>::infinity();
    for (int bank = 0; bank < banks; ++bank) {
        const std::vector<double> pulse = pulse_at(params, bank, gain_code);
        const Cursors cursors = cursors_at(params, pulse, offset[bank]);
        BankEye& eye = result.bank[bank];
        eye.main_cursor = cursors.main;

        const Instant instant = at_instant(params, cursors, symbols, warmup, scale);
        eye.height_mv  = instant.height_mv;
        eye.edge_slope = instant.edge_slope;
        eye.level_mv   = instant.level_mv;
        for (int e = 0; e < 3; ++e)
            if (eye.height_mv[e] < result.height_min_mv) {
                result.height_min_mv = eye.height_mv[e];
                result.min_bank      = bank;
                result.min_eye       = e;
            }

        // Horizontal scan on the bank's own waveform. Symbol n's window starts
        // half a UI ahead of its nominal instant, so the scan's middle phase
        // is the given clock phase.
        const double latency = offset[bank] + cursors.main * ui - 0.5 * ui;
        const double begin   = latency - 2 * ui;
        const double span    = params.pulse_start_ps + params.pulse_step_ps * double(params.pulse_count - 1);
        const long   points  = (count + 4) * per_ui;
        lane::Waveform wave;
        wave.time.reserve(points);
        wave.value.reserve(points);
        for (long j = 0; j < points; ++j) {
            double time  = begin + j * phase_step_ps;
            double value = 0;
            long   first = std::max(0L, long(std::ceil((time - span) / ui)));
            long   last  = std::min(count - 1, long(std::floor((time - params.pulse_start_ps) / ui)));
            for (long n = first; n <= last; ++n)
                value += symbols[n] * pulse_value(params, pulse, time - n * ui);
            wave.time.push_back(time * 1e-12);
            wave.value.push_back(transfer_mv(params, value * scale) * 1e-3);
        }

        // Symbols whose pulse runs past the last one sent are left out
        std::vector<int> decided(symbols.begin(), symbols.end());
        long usable = count - (cursors.main - cursors.first);
        decided.resize(std::size_t(std::max(long(warmup) + 1, std::min(count, usable))));
        lane::Bank parity = (cursors.main % 2 == 0) ? lane::Bank::even : lane::Bank::odd;
        lane::EyeResult scan = lane::measure_eye(wave, decided, ui * 1e-12, latency * 1e-12, warmup,
                                                 phase_step_ps * 1e-12, parity);
        for (std::size_t j = 0; j < scan.phases.size(); ++j) {
            eye.phase_ps.push_back(clock_phase_ps + scan.phases[j] * 1e12 - 0.5 * ui);
            eye.opening_mv.push_back({scan.opening[j][0] * 1e3, scan.opening[j][1] * 1e3, scan.opening[j][2] * 1e3});
        }
        double centre = clock_phase_ps + scan.centre_phase * 1e12 - 0.5 * ui;
        eye.centre_phase_ps = centre - 2 * ui * std::floor(centre / (2 * ui));
    }
    return result;
}

double centre_clock_phase_ps(const Params& params, double amplitude_mvppd, int gain_code,
                             const std::vector<int>& symbols, std::size_t warmup)
{
    check_params(params);
    check_symbols(symbols, warmup);
    const double scale  = amplitude_mvppd / params.launch_mvppd;
    const double period = 2 * params.ui_ps;
    const std::array<std::vector<double>, 2> pulse = {pulse_at(params, even, gain_code), pulse_at(params, odd, gain_code)};

    // Coarse sweep over one clock period on the smallest eye of both banks
    double best_phase = 0, best_height = -std::numeric_limits<double>::infinity();
    for (double phase = 0; phase < period; phase += 1.25) {
        const auto offset = bank_offsets(params, phase);
        double smallest = std::numeric_limits<double>::infinity();
        for (int bank = 0; bank < banks; ++bank) {
            Instant instant = at_instant(params, cursors_at(params, pulse[bank], offset[bank]), symbols, warmup, scale);
            for (double height : instant.height_mv)
                smallest = std::min(smallest, height);
        }
        if (smallest > best_height) {
            best_height = smallest;
            best_phase  = phase;
        }
    }
    if (!(best_height > 0))
        throw std::runtime_error("the model eye is closed at every clock phase");

    // Centre of the even bank's open phases around the best one
    return model_eye(params, amplitude_mvppd, gain_code, best_phase, symbols, warmup).bank[even].centre_phase_ps;
}

}  // namespace model
