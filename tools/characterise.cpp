// ----------------------------------------------------------------------------
// characterise.cpp  --  link model figures from ngspice results
// ----------------------------------------------------------------------------

#include "lanelib.hpp"

#include <cmath>
#include <functional>
#include <iterator>
#include <stdexcept>
#include <string>

namespace lane {

namespace {

constexpr double pi = 3.14159265358979323846;

double sinc(double x)
{
    return std::fabs(x) < 1e-12 ? 1.0 : std::sin(pi * x) / (pi * x);
}

}  // namespace

// ============================================================================
// Pulse response from an ac response
// ============================================================================

std::vector<double> pulse_from_response(const std::vector<double>& freq,
                                        const std::vector<std::complex<double>>& response, double amplitude,
                                        double width, double edge, double first, double step, std::size_t count)
{
    if (freq.size() < 8 || freq.size() != response.size())
        throw std::invalid_argument("ac response has " + std::to_string(freq.size()) + " frequencies and " +
                                    std::to_string(response.size()) + " values");
    if (!(width > 0) || !(edge > 0) || !(step > 0) || count == 0)
        throw std::invalid_argument("pulse width, edge, step and count must be positive");
    const double df = freq[0];
    if (!(df > 0))
        throw std::invalid_argument("ac response must start at its frequency step");
    for (std::size_t k = 0; k < freq.size(); ++k) {
        if (std::fabs(freq[k] - (k + 1) * df) > 1e-6 * df)
            throw std::invalid_argument("ac frequencies are not on a uniform grid from df");
        if (!std::isfinite(response[k].real()) || !std::isfinite(response[k].imag()))
            throw std::invalid_argument("ac response is not finite at " + std::to_string(freq[k]) + " Hz");
    }

    // Trapezoid spectrum: a width-long rectangle convolved with the edge,
    // centred at (width + edge) / 2
    const double centre = (width + edge) / 2;
    auto spectrum = [&](double f) {
        const double magnitude = amplitude * width * sinc(f * width) * sinc(f * edge);
        return std::polar(magnitude, -2 * pi * f * centre);
    };

    const double dc = std::abs(response[0]) * (response[0].real() < 0 ? -1 : 1);
    std::vector<double> pulse(count);
    for (std::size_t n = 0; n < count; ++n) {
        const double t = first + n * step;
        double sum = dc * amplitude * width;
        for (std::size_t k = 0; k < freq.size(); ++k)
            sum += 2 * (response[k] * spectrum(freq[k]) * std::polar(1.0, 2 * pi * freq[k] * t)).real();
        pulse[n] = sum * df;
    }
    return pulse;
}

// ============================================================================
// Slicer trip point and resolution
// ============================================================================

double trip_point(const std::vector<double>& input, const std::vector<int>& decision)
{
    if (input.size() != decision.size() || input.size() < 4)
        throw std::invalid_argument("trip point needs matching inputs and decisions, four or more");
    std::size_t changes = 0, at = 0;
    for (std::size_t k = 1; k < decision.size(); ++k) {
        if (decision[k] != 0 && decision[k] != 1)
            throw std::invalid_argument("decision is not 0 or 1");
        if (decision[k] != decision[k - 1]) {
            ++changes;
            at = k;
        }
    }
    if (changes != 1)
        throw std::runtime_error("decisions change " + std::to_string(changes) + " times on the ramp, not once");
    const bool rising = input.back() > input.front();
    if ((decision[at] == 1) != rising)
        throw std::runtime_error("decisions change against the ramp's direction");
    return (input[at - 1] + input[at]) / 2;
}

// ============================================================================
// Sampling instant
// ============================================================================

std::vector<double> bisect_flips(std::size_t probes, double early, double late, int rounds,
                                 const std::function<std::vector<int>(const std::vector<double>&)>& taken)
{
    if (probes == 0 || rounds < 1 || !std::isfinite(early) || !std::isfinite(late) || !(early < late))
        throw std::invalid_argument("flip search needs a probe, a round and an interval from early to late");
    std::vector<double> low(probes, early), high(probes, late);
    std::vector<bool> took(probes, false), missed(probes, false);
    for (int round = 0; round < rounds; ++round) {
        std::vector<double> times(probes);
        for (std::size_t k = 0; k < probes; ++k)
            times[k] = (low[k] + high[k]) / 2;
        const std::vector<int> result = taken(times);
        if (result.size() != probes)
            throw std::runtime_error("flip search got " + std::to_string(result.size()) + " decisions for " +
                                     std::to_string(probes) + " probes");
        for (std::size_t k = 0; k < probes; ++k) {
            if (result[k] != 0 && result[k] != 1)
                throw std::runtime_error("flip search got a decision that is not 0 or 1");
            (result[k] ? low[k] : high[k]) = times[k];
            (result[k] ? took[k] : missed[k]) = true;
        }
    }
    std::vector<double> flip(probes);
    for (std::size_t k = 0; k < probes; ++k) {
        if (!took[k] || !missed[k])
            throw std::runtime_error("probe " + std::to_string(k) + (took[k] ? " took" : " missed") +
                                     " its step at every time tried, so its flip is not between early and late");
        flip[k] = (low[k] + high[k]) / 2;
    }
    return flip;
}

int latch_state(const Waveform& q, const Waveform& qb, double time, double level)
{
    const bool high = sample(q, time) > level, high_b = sample(qb, time) > level;
    if (high == high_b)
        throw std::runtime_error("the latch's outputs are both " + std::string(high ? "high" : "low") + " at the read");
    return high ? 1 : 0;
}

double step_crossing(const Waveform& wave, double before, double after, double smallest)
{
    if (!(before < after))
        throw std::invalid_argument("a step crossing needs before ahead of after");
    const double first = sample(wave, before), last = sample(wave, after);
    if (!(std::fabs(last - first) > smallest))
        throw std::runtime_error("the step is smaller than its least size");
    const double middle = (first + last) / 2;
    std::size_t crossings = 0;
    double at = 0;
    double time = before, value = first;
    for (std::size_t k = 0; k <= wave.time.size(); ++k) {
        if (k < wave.time.size() && !(wave.time[k] > before && wave.time[k] < after))
            continue;
        const double next_time = k < wave.time.size() ? wave.time[k] : after;
        const double next = k < wave.time.size() ? wave.value[k] : last;
        if ((value - middle) * (next - middle) < 0 || (next == middle && value != middle)) {
            ++crossings;
            at = time + (middle - value) / (next - value) * (next_time - time);
        }
        time = next_time;
        value = next;
    }
    if (crossings != 1)
        throw std::runtime_error("the step crosses its middle " + std::to_string(crossings) + " times, not once");
    return at;
}

Resolution fit_resolution(const std::vector<double>& input, const std::vector<double>& delay)
{
    if (input.size() != delay.size() || input.size() < 3)
        throw std::invalid_argument("resolution fit needs matching inputs and delays, three or more");
    double sx = 0, sy = 0, sxx = 0, sxy = 0;
    const double n = static_cast<double>(input.size());
    for (std::size_t k = 0; k < input.size(); ++k) {
        if (!(std::fabs(input[k]) > 0) || !std::isfinite(delay[k]))
            throw std::invalid_argument("resolution point with zero input or no delay");
        const double x = std::log(1e-3 / std::fabs(input[k]));
        sx += x;
        sy += delay[k];
        sxx += x * x;
        sxy += x * delay[k];
    }
    const double spread = n * sxx - sx * sx;
    if (!(spread > 1e-9 * n * n))
        throw std::runtime_error("resolution points do not span enough input");
    Resolution result;
    result.tau = (n * sxy - sx * sy) / spread;
    result.t0 = (sy - result.tau * sx) / n;
    result.points = input.size();
    return result;
}

// ============================================================================
// DAC settling
// ============================================================================

Settling fit_settling(const Waveform& wave, double step_time, double smallest)
{
    const std::size_t size = wave.time.size();
    if (size != wave.value.size() || size < 20)
        throw std::invalid_argument("a settling fit needs twenty samples or more, got " + std::to_string(size));
    for (std::size_t k = 0; k < size; ++k) {
        if (!std::isfinite(wave.time[k]) || !std::isfinite(wave.value[k]))
            throw std::invalid_argument("settling waveform is not finite at sample " + std::to_string(k));
        if (k > 0 && !(wave.time[k] > wave.time[k - 1]))
            throw std::invalid_argument("settling waveform times do not rise at sample " + std::to_string(k));
    }
    const double end = wave.time.back();
    if (!(step_time > wave.time.front() && step_time < end))
        throw std::invalid_argument("the step lies outside the settling waveform");

    // Values at the step and at the end
    Settling result;
    result.initial = sample(wave, step_time);
    const double tail = end - 0.05 * (end - step_time);
    double sum = 0;
    std::size_t count = 0;
    for (std::size_t k = 0; k < size; ++k)
        if (wave.time[k] >= tail) {
            sum += wave.value[k];
            ++count;
        }
    if (count < 2)
        throw std::runtime_error("the settling waveform has too few samples in its last 5 %");
    result.final = sum / double(count);
    const double step = result.final - result.initial;
    if (!(std::fabs(step) > smallest))
        throw std::runtime_error("the step is smaller than its least size");

    const double last_fifth = end - 0.2 * (end - step_time);
    for (std::size_t k = 0; k < size; ++k)
        if (wave.time[k] >= last_fifth && std::fabs(wave.value[k] - result.final) > 0.02 * std::fabs(step))
            throw std::runtime_error("the step has not settled to 2 % over the last fifth of the run");

    // ln of the part to go against time, from 80 % to 5 % to go
    double sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (std::size_t k = 0; k < size; ++k) {
        if (!(wave.time[k] > step_time))
            continue;
        const double to_go = (result.final - wave.value[k]) / step;
        if (to_go > 0.8 || to_go < 0.05)
            continue;
        const double x = wave.time[k] - step_time, y = std::log(to_go);
        sx += x;
        sy += y;
        sxx += x * x;
        sxy += x * y;
        ++result.points;
    }
    if (result.points < 8)
        throw std::runtime_error("the settling fit has " + std::to_string(result.points) + " points, needs eight");
    const double n = double(result.points);
    const double spread = n * sxx - sx * sx;
    const double slope = spread > 0 ? (n * sxy - sx * sy) / spread : 0;
    if (!(slope < 0))
        throw std::runtime_error("the settling fit does not decay");
    result.tau = -1 / slope;
    return result;
}

// ============================================================================
// Loop corners over the gain code
// ============================================================================

std::map<int, double> corners_by_gain(const std::map<int, double>& measured, const std::map<int, double>& gain)
{
    if (measured.size() < 2)
        throw std::invalid_argument("loop corners need two measured codes or more");
    std::map<int, double> ratio;
    for (const auto& [code, corner] : measured) {
        const auto found = gain.find(code);
        if (found == gain.end())
            throw std::invalid_argument("no gain at measured code " + std::to_string(code));
        if (!(corner > 0) || !std::isfinite(corner) || !(found->second > 0) || !std::isfinite(found->second))
            throw std::invalid_argument("loop corner and gain must be positive at code " + std::to_string(code));
        ratio[code] = corner / found->second;
    }

    std::map<int, double> result;
    for (const auto& [code, value] : gain) {
        if (!(value > 0) || !std::isfinite(value))
            throw std::invalid_argument("gain must be positive at code " + std::to_string(code));
        const auto upper = ratio.lower_bound(code);
        if (upper == ratio.end() || (upper->first != code && upper == ratio.begin()))
            throw std::out_of_range("code " + std::to_string(code) + " lies outside the measured loop corners");
        if (upper->first == code) {
            result[code] = measured.at(code);
            continue;
        }
        const auto lower = std::prev(upper);
        const double weight = double(code - lower->first) / (upper->first - lower->first);
        result[code] = value * (lower->second + weight * (upper->second - lower->second));
    }
    return result;
}

// ============================================================================
// Compression from the staircase
// ============================================================================

Compression staircase_compression(double inner_half_span, double outer_half_span)
{
    // inner = a - k a^3 and outer = 3 a - 27 k a^3, so outer - 27 inner = -24 a
    if (!(inner_half_span > 0) || !(outer_half_span > inner_half_span))
        throw std::invalid_argument("staircase levels are not in order");
    Compression result;
    result.unit = (27 * inner_half_span - outer_half_span) / 24;
    if (!(result.unit > 0))
        throw std::runtime_error("staircase gives no positive linear level");
    result.cubic = (result.unit - inner_half_span) / std::pow(result.unit, 3);
    return result;
}

// ============================================================================
// Mismatch runs
// ============================================================================

Spread spread_of(const std::vector<double>& values)
{
    if (values.size() < 2)
        throw std::invalid_argument("a spread needs two runs or more, got " + std::to_string(values.size()));
    Spread result;
    double sum = 0;
    for (std::size_t k = 0; k < values.size(); ++k) {
        if (!std::isfinite(values[k]))
            throw std::invalid_argument("run " + std::to_string(k) + " is not finite");
        sum += values[k];
        if (std::fabs(values[k]) > std::fabs(result.worst)) {
            result.worst = values[k];
            result.worst_index = k;
        }
    }
    result.mean = sum / values.size();
    double square = 0;
    for (double value : values)
        square += (value - result.mean) * (value - result.mean);
    result.sigma = std::sqrt(square / (values.size() - 1));
    return result;
}

}  // namespace lane
