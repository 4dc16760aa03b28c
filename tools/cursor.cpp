// ----------------------------------------------------------------------------
// cursor.cpp  --  kickback and main cursors at the sampling instants
// ----------------------------------------------------------------------------

#include "lanelib.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace lane {

// ============================================================================
// Kickback
// ============================================================================

Disturbance disturbance_at_edges(const Waveform& wave, double quiet, const std::vector<double>& edges,
                                 double aperture, double step)
{
    if (wave.time.size() < 2 || wave.value.size() != wave.time.size())
        throw std::invalid_argument("disturbance needs a waveform of two points or more");
    if (!std::isfinite(quiet))
        throw std::invalid_argument("disturbance needs a finite quiet value");
    if (!(aperture >= 0) || !(step > 0))
        throw std::invalid_argument("disturbance needs a non-negative aperture and a positive step");
    if (edges.empty())
        throw std::invalid_argument("disturbance needs at least one sampling edge");

    Disturbance result;
    const int points = int(std::floor(aperture / step + 1e-9));
    for (double edge : edges) {
        if (edge + aperture > wave.time.back())
            throw std::out_of_range("sampling edge and its aperture run past the waveform");
        for (int j = 0; j <= points; ++j) {
            const double at = edge + j * step;
            const double deviation = sample(wave, at) - quiet;
            if (std::fabs(deviation) > std::fabs(result.worst)) {
                result.worst = deviation;
                result.time  = at;
            }
        }
        ++result.edges;
    }
    return result;
}

// ============================================================================
// Main cursor
// ============================================================================

Cursor main_cursor(const Waveform& wave, const std::vector<double>& edges, double launch, double span,
                   double baseline_span)
{
    if (wave.time.size() < 2 || wave.value.size() != wave.time.size())
        throw std::invalid_argument("main cursor needs a waveform of two points or more");
    if (!std::isfinite(launch) || !(span > 0) || !(baseline_span > 0))
        throw std::invalid_argument("main cursor windows are empty");
    if (launch - baseline_span < wave.time.front() || launch + span > wave.time.back())
        throw std::out_of_range("main cursor windows run past the waveform");
    if (edges.empty())
        throw std::invalid_argument("main cursor needs sampling edges");

    // Baseline
    Cursor result;
    double sum = 0;
    std::size_t count = 0;
    for (double edge : edges)
        if (edge >= launch - baseline_span && edge <= launch) {
            sum += sample(wave, edge);
            ++count;
        }
    if (count == 0)
        throw std::runtime_error("main cursor has no sampling edge in its baseline window");
    result.baseline = sum / count;

    // Peak
    bool found = false;
    double largest = 0;
    for (std::size_t k = 0; k < wave.time.size(); ++k) {
        if (wave.time[k] < launch || wave.time[k] > launch + span)
            continue;
        const double deviation = wave.value[k] - result.baseline;
        if (!found || std::fabs(deviation) > std::fabs(largest)) {
            largest          = deviation;
            result.peak_time = wave.time[k];
            found            = true;
        }
    }
    if (!found)
        throw std::runtime_error("main cursor window holds no waveform point");

    // Edge nearest the peak
    result.time = edges.front();
    for (double edge : edges)
        if (std::fabs(edge - result.peak_time) < std::fabs(result.time - result.peak_time))
            result.time = edge;
    result.height = sample(wave, result.time) - result.baseline;
    return result;
}

BankCursors bank_cursors(const Waveform& even, const std::vector<double>& even_edges, const Waveform& odd,
                         const std::vector<double>& odd_edges, const std::vector<double>& launches, double span,
                         double baseline_span)
{
    if (launches.size() < 2)
        throw std::invalid_argument("bank cursors need pulses in two slots or more");

    auto nearest = [&](const Waveform& wave, const std::vector<double>& edges, std::size_t& pulse) {
        Cursor best;
        for (std::size_t k = 0; k < launches.size(); ++k) {
            const Cursor cursor = main_cursor(wave, edges, launches[k], span, baseline_span);
            if (k == 0 || std::fabs(cursor.time - cursor.peak_time) < std::fabs(best.time - best.peak_time)) {
                best  = cursor;
                pulse = k;
            }
        }
        return best;
    };

    BankCursors result;
    result.even = nearest(even, even_edges, result.even_pulse);
    result.odd  = nearest(odd, odd_edges, result.odd_pulse);
    if (result.even_pulse == result.odd_pulse)
        throw std::runtime_error("both banks sample the pulse launched at " +
                                 std::to_string(launches[result.even_pulse] * 1e12) + " ps");
    result.mismatch_pct = cursor_mismatch_pct(result.even.height, result.odd.height);
    return result;
}

double cursor_mismatch_pct(double reference, double other)
{
    if (!std::isfinite(reference) || !std::isfinite(other) || !(reference > 0) || !(other > 0))
        throw std::invalid_argument("cursor mismatch needs two positive cursors");
    return 100 * std::fabs(other / reference - 1);
}

}  // namespace lane
