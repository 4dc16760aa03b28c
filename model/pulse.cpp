// ----------------------------------------------------------------------------
// pulse.cpp  --  pulse interpolation and cursor extraction
// ----------------------------------------------------------------------------

#include "pulse.hpp"

#include <cmath>
#include <stdexcept>

namespace model {

std::vector<double> pulse_at(const Params& params, int bank, int gain_code)
{
    if (bank != even && bank != odd)
        throw std::invalid_argument("bank must be even or odd");
    if (gain_code < 0 || gain_code > 63)
        throw std::invalid_argument("gain code " + std::to_string(gain_code) + " outside 0..63");

    int upper = 0;
    while (characterised_codes[upper] < gain_code)
        ++upper;
    const auto& high = params.pulse[bank][upper];
    if (characterised_codes[upper] == gain_code)
        return high;

    const auto&  low    = params.pulse[bank][upper - 1];
    const double weight = double(gain_code - characterised_codes[upper - 1]) /
                          double(characterised_codes[upper] - characterised_codes[upper - 1]);
    std::vector<double> pulse(low.size());
    for (std::size_t i = 0; i < pulse.size(); ++i)
        pulse[i] = low[i] + weight * (high[i] - low[i]);
    return pulse;
}

namespace {

// Grid interval holding time_ps, or -1 outside the grid
long interval(const Params& params, std::size_t size, double time_ps, double& fraction)
{
    double position = (time_ps - params.pulse_start_ps) / params.pulse_step_ps;
    if (position < 0 || position > double(size - 1))
        return -1;
    long index = std::min(long(position), long(size) - 2);
    fraction   = position - double(index);
    return index;
}

}  // namespace

double pulse_value(const Params& params, const std::vector<double>& pulse, double time_ps)
{
    double fraction = 0;
    long   index    = interval(params, pulse.size(), time_ps, fraction);
    if (index < 0)
        return 0;
    return pulse[index] + fraction * (pulse[index + 1] - pulse[index]);
}

double pulse_slope(const Params& params, const std::vector<double>& pulse, double time_ps)
{
    double fraction = 0;
    long   index    = interval(params, pulse.size(), time_ps, fraction);
    if (index < 0)
        return 0;
    return (pulse[index + 1] - pulse[index]) / params.pulse_step_ps;
}

Cursors cursors_at(const Params& params, const std::vector<double>& pulse, double offset_ps)
{
    const double ui   = params.ui_ps;
    const double last = params.pulse_start_ps + params.pulse_step_ps * double(pulse.size() - 1);

    Cursors cursors;
    cursors.first = int(std::ceil((params.pulse_start_ps - offset_ps) / ui - 1e-9));
    int end       = int(std::floor((last - offset_ps) / ui + 1e-9));
    if (end < cursors.first)
        throw std::runtime_error("the pulse grid holds no sampling instant");

    double largest = -1;
    for (int d = cursors.first; d <= end; ++d) {
        double time = offset_ps + d * ui;
        double value = pulse_value(params, pulse, time);
        cursors.value.push_back(value);
        cursors.slope.push_back(pulse_slope(params, pulse, time));
        cursors.dc_gain += value;
        if (std::fabs(value) > largest) {
            largest      = std::fabs(value);
            cursors.main = d;
        }
    }
    return cursors;
}

double sampling_delay_ps(const Params& params, int bank)
{
    return params.clock_delay_ps[bank] + params.aperture_delay_ps[bank];
}

double bank_offset_ps(const Params& params, int bank, double clock_phase_ps)
{
    const double even_offset = clock_phase_ps + sampling_delay_ps(params, even);
    if (bank == even)
        return even_offset;
    const double skew   = sampling_delay_ps(params, odd) - sampling_delay_ps(params, even);
    const double period = 2 * params.ui_ps;
    return even_offset + (skew - period * std::floor(skew / period));
}

}  // namespace model
