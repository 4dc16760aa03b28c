// ----------------------------------------------------------------------------
// pulse.hpp  --  bank pulse at a gain code and its cursors
// ----------------------------------------------------------------------------

#pragma once

#include "params.hpp"

#include <vector>

namespace model {

// Pulse of one bank at any gain code 0..63, mV, linear between the two
// nearest characterised codes
std::vector<double> pulse_at(const Params& params, int bank, int gain_code);

// Pulse value and slope at a time in ps, linear between grid samples and zero
// outside the grid
double pulse_value(const Params& params, const std::vector<double>& pulse, double time_ps);
double pulse_slope(const Params& params, const std::vector<double>& pulse, double time_ps);

// A bank that samples at offset + 2 m UI reads symbol 2m - d with weight
// value[d - first]. Slopes are in mV/ps, for the jitter term.
struct Cursors {
    int                 first = 0;
    std::vector<double> value;
    std::vector<double> slope;
    int                 main  = 0;     // d of the largest |value|
    double              dc_gain = 0;   // sum of the values: output for a constant +1 stream
};

Cursors cursors_at(const Params& params, const std::vector<double>& pulse, double offset_ps);

// Delay from the bench clock crossing to a bank's effective sampling
// instant, its clock path and then its slicers' aperture delay
double sampling_delay_ps(const Params& params, int bank);

// Sampling offset of a bank for a bench clock phase. The odd bank's instant
// is placed after the even one within a clk2g period, so that a cycle holds
// even p0, odd p0, even p1 ... in time order.
double bank_offset_ps(const Params& params, int bank, double clock_phase_ps);

}  // namespace model
