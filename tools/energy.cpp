// ----------------------------------------------------------------------------
// energy.cpp  --  supply power and energy per bit
// ----------------------------------------------------------------------------

#include "lanelib.hpp"

#include <cmath>
#include <stdexcept>

namespace lane {

// ============================================================================
// Average power
// ============================================================================

double average_power(const Waveform& current, CurrentSense sense, double vdd, double t0, double t1)
{
    const auto& t = current.time;
    const auto& i = current.value;
    if (t.size() < 2 || i.size() != t.size())
        throw std::invalid_argument("supply current waveform is empty or malformed");
    if (!std::isfinite(vdd) || !(vdd > 0))
        throw std::invalid_argument("vdd must be positive");
    if (!std::isfinite(t0) || !std::isfinite(t1) || !(t1 > t0))
        throw std::invalid_argument("power window must have t1 > t0");
    if (t0 < t.front() || t1 > t.back())
        throw std::out_of_range("power window lies outside the current waveform");

    // Trapezoids over the points inside the window, ends interpolated
    double charge   = 0;
    double previous = t0;
    double level    = sample(current, t0);
    for (std::size_t k = 0; k < t.size(); ++k) {
        if (t[k] <= t0)
            continue;
        if (t[k] >= t1)
            break;
        charge  += 0.5 * (level + i[k]) * (t[k] - previous);
        previous = t[k];
        level    = i[k];
    }
    double end = sample(current, t1);
    charge += 0.5 * (level + end) * (t1 - previous);

    double drawn = charge / (t1 - t0);
    if (sense == CurrentSense::source_branch)
        drawn = -drawn;

    // A receiver cannot return net power to its supply, so a negative mean
    // means the wrong sense was given.
    if (!(drawn > 0))
        throw std::runtime_error("mean supply current is not positive; check the current sense");
    return drawn * vdd;
}

double energy_pj_per_bit(double power, double bit_rate)
{
    if (!std::isfinite(power) || !(power > 0) || !std::isfinite(bit_rate) || !(bit_rate > 0))
        throw std::invalid_argument("energy per bit needs positive power and bit rate");
    return power / bit_rate * 1e12;
}

}  // namespace lane
