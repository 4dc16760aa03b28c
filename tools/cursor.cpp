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

Cursor main_cursor(const Waveform& wave, const std::vector<double>& edges, double pulse_from, double pulse_to,
                   double base_from, double base_to)
{
    if (!(pulse_to > pulse_from) || !(base_to > base_from))
        throw std::invalid_argument("main cursor windows are empty");

    Cursor result;
    double sum = 0;
    std::size_t count = 0;
    for (double edge : edges)
        if (edge >= base_from && edge <= base_to) {
            sum += sample(wave, edge);
            ++count;
        }
    if (count == 0)
        throw std::runtime_error("main cursor has no sampling edge in its baseline window");
    result.baseline = sum / count;

    bool found = false;
    for (double edge : edges)
        if (edge >= pulse_from && edge <= pulse_to) {
            const double height = sample(wave, edge) - result.baseline;
            if (!found || std::fabs(height) > std::fabs(result.height)) {
                result.height = height;
                result.time   = edge;
                found = true;
            }
        }
    if (!found)
        throw std::runtime_error("main cursor has no sampling edge in its pulse window");
    return result;
}

double cursor_mismatch_pct(double reference, double other)
{
    if (!std::isfinite(reference) || !std::isfinite(other) || !(reference > 0) || !(other > 0))
        throw std::invalid_argument("cursor mismatch needs two positive cursors");
    return 100 * std::fabs(other / reference - 1);
}

}  // namespace lane
