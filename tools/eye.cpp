// ----------------------------------------------------------------------------
// eye.cpp  --  PAM4 eye height and width at the slicer inputs
// ----------------------------------------------------------------------------

#include "lanelib.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace lane {

namespace {

constexpr int    eye_count       = 3;
constexpr double eye_boundary[3] = {-2.0, 0.0, 2.0};

void check_inputs(const Waveform& wave, const std::vector<int>& symbols, double symbol_time, double step)
{
    if (wave.time.size() < 2 || wave.value.size() != wave.time.size())
        throw std::invalid_argument("eye waveform is empty or malformed");
    if (!(symbol_time > 0) || !(step > 0) || !(step < symbol_time))
        throw std::invalid_argument("eye needs a positive symbol time and a finer phase step");
    if (symbols.empty())
        throw std::invalid_argument("eye needs the sent symbols");
    for (int level : symbols)
        level_bits(level);
}

bool in_bank(std::size_t symbol, Bank bank)
{
    switch (bank) {
    case Bank::even: return symbol % 2 == 0;
    case Bank::odd:  return symbol % 2 == 1;
    default:         return true;
    }
}

}  // namespace

// ============================================================================
// Eye opening
// ============================================================================

EyeResult measure_eye(const Waveform& wave, const std::vector<int>& symbols, double symbol_time,
                      double latency, std::size_t warmup, double phase_step, Bank bank)
{
    check_inputs(wave, symbols, symbol_time, phase_step);
    if (!std::isfinite(latency))
        throw std::invalid_argument("eye latency is not finite");

    // Phases run from -1 to +2 UI so that an eye which straddles the window
    // edge is still walked whole. Samples outside the symbol's own window keep
    // its label, which is what the slicer sees when sampled that late or early.
    const int    per_ui = int(std::ceil(symbol_time / phase_step - 1e-9));
    const int    grid   = 3 * per_ui;
    auto phase_of = [&](int index) { return (index - per_ui) * phase_step; };

    const double huge = std::numeric_limits<double>::infinity();
    std::vector<std::array<double, 3>> above_min(grid, {huge, huge, huge});
    std::vector<std::array<double, 3>> below_max(grid, {-huge, -huge, -huge});

    EyeResult result;
    for (std::size_t k = warmup; k < symbols.size(); ++k) {
        if (!in_bank(k, bank))
            continue;
        double start = latency + k * symbol_time;
        if (start + phase_of(0) < wave.time.front() || start + phase_of(grid - 1) > wave.time.back())
            continue;
        ++result.symbols_used;

        for (int j = 0; j < grid; ++j) {
            double v = sample(wave, start + phase_of(j));
            for (int e = 0; e < eye_count; ++e) {
                if (symbols[k] > eye_boundary[e])
                    above_min[j][e] = std::min(above_min[j][e], v);
                else
                    below_max[j][e] = std::max(below_max[j][e], v);
            }
        }
    }

    if (result.symbols_used == 0)
        throw std::runtime_error("eye has no symbol inside the waveform after warm-up");
    for (int e = 0; e < eye_count; ++e)
        if (above_min[0][e] == huge || below_max[0][e] == -huge)
            throw std::runtime_error("eye " + std::to_string(e) + " lacks symbols on one side");

    std::vector<std::array<double, 3>> opening(grid);
    for (int j = 0; j < grid; ++j)
        for (int e = 0; e < eye_count; ++e)
            opening[j][e] = above_min[j][e] - below_max[j][e];

    // Common phase and own best phases, within one UI
    double best_common = -huge;
    int    common      = per_ui;
    std::array<int, 3> own{per_ui, per_ui, per_ui};
    for (int j = per_ui; j < 2 * per_ui; ++j) {
        double smallest = std::min({opening[j][0], opening[j][1], opening[j][2]});
        if (smallest > best_common) {
            best_common = smallest;
            common      = j;
        }
        for (int e = 0; e < eye_count; ++e)
            if (opening[j][e] > opening[own[e]][e])
                own[e] = j;
    }

    result.common_phase = phase_of(common);
    for (int e = 0; e < eye_count; ++e) {
        result.height[e]      = opening[common][e];
        result.best_height[e] = opening[own[e]][e];
        result.best_phase[e]  = phase_of(own[e]);
    }
    result.height_min = std::min({result.height[0], result.height[1], result.height[2]});

    // Centre of the phases around the common phase where every eye is open.
    // On a flat-topped eye the common phase can sit anywhere on the top, so
    // the sampling edge is placed on this centre instead.
    auto smallest = [&](int j) { return std::min({opening[j][0], opening[j][1], opening[j][2]}); };
    result.centre_phase = result.common_phase;
    if (smallest(common) > 0) {
        int right = common;
        while (right + 1 < grid && smallest(right + 1) > 0)
            ++right;
        double right_edge = phase_of(right);
        if (right + 1 < grid)
            right_edge += phase_step * smallest(right) / (smallest(right) - smallest(right + 1));
        int left = common;
        while (left > 0 && smallest(left - 1) > 0)
            --left;
        double left_edge = phase_of(left);
        if (left > 0)
            left_edge -= phase_step * smallest(left) / (smallest(left) - smallest(left - 1));
        result.centre_phase = 0.5 * (left_edge + right_edge);
    }

    // Width between interpolated zero crossings
    for (int e = 0; e < eye_count; ++e) {
        int b = own[e];
        if (opening[b][e] <= 0) {
            result.width[e]  = 0;
            result.centre[e] = phase_of(b);
            continue;
        }

        int right = b;
        while (right + 1 < grid && opening[right + 1][e] > 0)
            ++right;
        double right_edge = phase_of(right);
        if (right + 1 < grid)
            right_edge += phase_step * opening[right][e] / (opening[right][e] - opening[right + 1][e]);

        int left = b;
        while (left > 0 && opening[left - 1][e] > 0)
            --left;
        double left_edge = phase_of(left);
        if (left > 0)
            left_edge -= phase_step * opening[left][e] / (opening[left][e] - opening[left - 1][e]);

        result.width[e]  = std::min(1.0, (right_edge - left_edge) / symbol_time);
        result.centre[e] = 0.5 * (left_edge + right_edge);
    }
    result.width_min = std::min({result.width[0], result.width[1], result.width[2]});

    for (int j = per_ui; j < 2 * per_ui; ++j) {
        result.phases.push_back(phase_of(j));
        result.opening.push_back(opening[j]);
    }
    return result;
}

// ============================================================================
// Latency search
// ============================================================================

LevelReadout read_levels(const Waveform& wave, const std::vector<int>& symbols, double symbol_time,
                         double first_sample, std::size_t warmup, Bank bank)
{
    if (!(symbol_time > 0) || symbols.size() <= warmup)
        throw std::invalid_argument("read_levels needs a positive symbol time and symbols past the warm-up");
    LevelReadout result;
    std::array<double, 4> sum{};
    std::array<int, 4> count{};
    result.lower_edge.fill(-std::numeric_limits<double>::infinity());
    result.upper_edge.fill(std::numeric_limits<double>::infinity());
    for (std::size_t k = warmup; k < symbols.size(); ++k) {
        if (!in_bank(k, bank))
            continue;
        int level = symbols[k];
        if (level != -3 && level != -1 && level != 1 && level != 3)
            throw std::invalid_argument("read_levels takes PAM4 levels -3, -1, +1, +3");
        int index = (level + 3) / 2;
        double value = sample(wave, first_sample + k * symbol_time);
        sum[index] += value;
        ++count[index];
        for (int eye = 0; eye < 3; ++eye) {
            if (index <= eye)
                result.lower_edge[eye] = std::max(result.lower_edge[eye], value);
            else
                result.upper_edge[eye] = std::min(result.upper_edge[eye], value);
        }
    }
    for (int index = 0; index < 4; ++index) {
        if (!count[index])
            throw std::runtime_error("read_levels saw no symbol of level " + std::to_string(2 * index - 3));
        result.mean[index] = sum[index] / count[index];
    }
    return result;
}

LatencyFit find_latency(const Waveform& wave, const std::vector<int>& symbols, double symbol_time,
                        double first, double last, std::size_t warmup, double step)
{
    check_inputs(wave, symbols, symbol_time, step);
    if (!std::isfinite(first) || !std::isfinite(last) || last < first)
        throw std::invalid_argument("latency search range is empty");

    constexpr std::size_t minimum_samples = 16;

    LatencyFit best;
    bool found = false;
    std::size_t candidates = std::size_t(std::floor((last - first) / step + 1e-9)) + 1;

    for (std::size_t i = 0; i < candidates; ++i) {
        double centre = first + i * step;

        double n = 0, sum_s = 0, sum_v = 0, sum_ss = 0, sum_vv = 0, sum_sv = 0;
        for (std::size_t k = warmup; k < symbols.size(); ++k) {
            double t = centre + k * symbol_time;
            if (t < wave.time.front())
                continue;
            if (t > wave.time.back())
                break;
            double s = symbols[k];
            double v = sample(wave, t);
            n      += 1;
            sum_s  += s;
            sum_v  += v;
            sum_ss += s * s;
            sum_vv += v * v;
            sum_sv += s * v;
        }
        if (n < minimum_samples)
            continue;

        double var_s = sum_ss - sum_s * sum_s / n;
        double var_v = sum_vv - sum_v * sum_v / n;
        if (var_s <= 0 || var_v <= 0)
            continue;
        double correlation = (sum_sv - sum_s * sum_v / n) / std::sqrt(var_s * var_v);

        if (!found || correlation > best.correlation) {
            found            = true;
            best.correlation = correlation;
            best.centre      = centre;
        }
    }

    if (!found)
        throw std::runtime_error("latency search found no candidate with enough samples");
    best.latency = best.centre - 0.5 * symbol_time;
    return best;
}

// ============================================================================
// Sampling edges and trained thresholds
// ============================================================================

Bank sampled_bank(const std::vector<double>& edges, double latency, double symbol_time)
{
    if (edges.empty())
        throw std::invalid_argument("sampled_bank needs at least one sampling edge");
    if (!(symbol_time > 0) || !std::isfinite(latency))
        throw std::invalid_argument("sampled_bank needs a finite latency and a positive symbol time");
    std::size_t even = 0, odd = 0;
    for (double edge : edges) {
        if (!std::isfinite(edge))
            throw std::invalid_argument("sampled_bank was given an edge that is not finite");
        const long long symbol = static_cast<long long>(std::floor((edge - latency) / symbol_time));
        (symbol % 2 == 0 ? even : odd)++;
    }
    if (even == odd)
        throw std::runtime_error("sampling edges fall as often on even as on odd symbols");
    return even > odd ? Bank::even : Bank::odd;
}

ThresholdOpening opening_around(const Waveform& wave, const std::vector<int>& symbols, const std::vector<double>& edges,
                                double latency, double symbol_time, const std::array<double, 3>& threshold,
                                std::size_t warmup)
{
    check_inputs(wave, symbols, symbol_time, 0.5 * symbol_time);
    if (edges.empty())
        throw std::invalid_argument("opening_around needs sampling edges");
    if (!std::isfinite(latency))
        throw std::invalid_argument("opening_around latency is not finite");
    for (double value : threshold)
        if (!std::isfinite(value))
            throw std::invalid_argument("opening_around thresholds must be finite");

    const double huge = std::numeric_limits<double>::infinity();
    std::array<double, 3> above_min{huge, huge, huge};
    std::array<double, 3> below_max{-huge, -huge, -huge};
    ThresholdOpening result;
    for (double edge : edges) {
        if (!(edge >= wave.time.front() && edge <= wave.time.back()) || edge < latency)
            continue;
        const std::size_t k = static_cast<std::size_t>(std::floor((edge - latency) / symbol_time));
        if (k < warmup || k >= symbols.size())
            continue;
        const double v = sample(wave, edge);
        ++result.samples;
        for (int e = 0; e < eye_count; ++e) {
            if (symbols[k] > eye_boundary[e])
                above_min[e] = std::min(above_min[e], v);
            else
                below_max[e] = std::max(below_max[e], v);
        }
    }
    if (result.samples == 0)
        throw std::runtime_error("opening_around has no sampling edge on a symbol after warm-up");
    for (int e = 0; e < eye_count; ++e) {
        if (above_min[e] == huge || below_max[e] == -huge)
            throw std::runtime_error("eye " + std::to_string(e) + " lacks samples on one side of its threshold");
        result.above[e]   = above_min[e] - threshold[e];
        result.below[e]   = threshold[e] - below_max[e];
        result.opening[e] = std::min(result.above[e], result.below[e]);
    }
    return result;
}

UsableSpan usable_span(const std::vector<double>& shifts, const std::vector<bool>& pass)
{
    if (shifts.empty() || shifts.size() != pass.size())
        throw std::invalid_argument("usable_span needs one pass flag for each phase step");
    std::size_t zero = shifts.size();
    for (std::size_t k = 0; k < shifts.size(); ++k) {
        if (!std::isfinite(shifts[k]) || (k > 0 && !(shifts[k] > shifts[k - 1])))
            throw std::invalid_argument("usable_span needs finite phase steps in rising order");
        if (std::fabs(shifts[k]) < 1e-9)
            zero = k;
    }
    if (zero == shifts.size())
        throw std::invalid_argument("usable_span needs the step at zero shift");

    UsableSpan span;
    if (!pass[zero])
        return span;
    std::size_t first = zero, last = zero;
    while (first > 0 && pass[first - 1])
        --first;
    while (last + 1 < shifts.size() && pass[last + 1])
        ++last;
    span.open  = true;
    span.from  = shifts[first];
    span.to    = shifts[last];
    span.width = span.to - span.from;
    return span;
}

double opening_at(const EyeResult& eye, double phase, int index, double symbol_time)
{
    if (eye.phases.size() < 2 || eye.opening.size() != eye.phases.size())
        throw std::invalid_argument("opening_at needs an eye with its phase grid");
    if (index < 0 || index > 2)
        throw std::invalid_argument("opening_at: eye index must be 0, 1 or 2");
    if (!(symbol_time > 0) || !std::isfinite(phase))
        throw std::invalid_argument("opening_at needs a finite phase and a positive symbol time");
    const double first = eye.phases.front();
    const double step = eye.phases[1] - first;
    double offset = std::fmod(phase - first, symbol_time);
    if (offset < 0)
        offset += symbol_time;
    std::size_t nearest = static_cast<std::size_t>(std::lround(offset / step));
    if (nearest >= eye.phases.size())
        nearest = nearest - eye.phases.size() < eye.phases.size() ? 0 : eye.phases.size() - 1;
    return eye.opening[nearest][index];
}

double phase_distance(const std::vector<double>& edges, double latency, double eye_phase, double symbol_time)
{
    if (edges.empty())
        throw std::invalid_argument("phase_distance needs at least one sampling edge");
    if (!(symbol_time > 0))
        throw std::invalid_argument("phase_distance needs a positive symbol time");
    double sum = 0;
    for (double edge : edges) {
        double distance = edge - latency - eye_phase;
        distance -= symbol_time * std::round(distance / symbol_time);
        sum += distance;
    }
    return sum / edges.size() / symbol_time;
}

}  // namespace lane
