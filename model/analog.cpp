// ----------------------------------------------------------------------------
// analog.cpp  --  chain states, sampling and slicing at symbol rate
// ----------------------------------------------------------------------------

#include "analog.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace model {

namespace {

constexpr double two_pi = 6.283185307179586;

double decay_per_symbol(double corner_hz, double ui_ps) { return std::exp(-two_pi * corner_hz * ui_ps * 1e-12); }

}  // namespace

double loop_corner_hz(const Params& params, int setting, int gain_code)
{
    if (gain_code < 0 || gain_code > 63)
        throw std::invalid_argument("gain code " + std::to_string(gain_code) + " outside 0..63");
    const auto& corner = params.loop_corner_hz[setting];
    int upper = 0;
    while (characterised_codes[upper] < gain_code)
        ++upper;
    if (characterised_codes[upper] == gain_code)
        return corner[upper];
    double weight = double(gain_code - characterised_codes[upper - 1]) /
                    double(characterised_codes[upper] - characterised_codes[upper - 1]);
    return corner[upper - 1] + weight * (corner[upper] - corner[upper - 1]);
}

// The cubic alone turns over past its peak and would fold a large level back
// below a smaller one. The chain limits there instead, so the peak is held.
double transfer_mv(const Params& params, double millivolts)
{
    const double cubic = params.transfer_cubic;
    double volts = millivolts * 1e-3;
    if (cubic > 0) {
        const double turning = 1 / std::sqrt(3 * cubic);
        volts = std::clamp(volts, -turning, turning);
    }
    return (volts - cubic * volts * volts * volts) * 1e3;
}

double Probe::level_mv(int bank, int index) const
{
    if (count[bank][index] == 0)
        throw std::runtime_error("probe holds no sample of level " + std::to_string(2 * index - 3));
    return sum[bank][index] / double(count[bank][index]);
}

double Probe::baseline_pp_mv() const
{
    if (!(baseline_max >= baseline_min))
        throw std::runtime_error("probe holds no baseline sample");
    return baseline_max - baseline_min;
}

// ============================================================================
// Set-up
// ============================================================================

AnalogLane::AnalogLane(const Params& params, double amplitude_mvppd, double clock_phase_ps, SymbolSource source,
                       const Impairments& impairments, uint64_t seed)
    : params_(params), scale_(amplitude_mvppd / params.launch_mvppd), source_(std::move(source)), normal_(seed)
{
    check_params(params_);
    if (!(amplitude_mvppd >= 0) || !std::isfinite(clock_phase_ps))
        throw std::invalid_argument("amplitude must be zero or more and the clock phase finite");

    const double ui = params_.ui_ps;
    for (int bank = 0; bank < banks; ++bank) {
        sample_offset_ps_[bank] = bank_offset_ps(params_, bank, clock_phase_ps);
        for (int code = 0; code < 64; ++code)
            cursors_[bank].push_back(cursors_at(params_, pulse_at(params_, bank, code), sample_offset_ps_[bank]));
        const Cursors& widest = cursors_[bank][0];
        if (widest.value.size() + std::abs(widest.first) + 8 > std::size_t(ring_size) / 2)
            throw std::runtime_error("pulse spans more symbols than the model's history holds");
        for (const Cursors& cursors : cursors_[bank])
            if (cursors.first != widest.first || cursors.value.size() != widest.value.size())
                throw std::logic_error("cursor spans differ between gain codes");
    }

    for (int setting : {slow, fast})
        for (int code = 0; code < 64; ++code)
            loop_decay_[setting].push_back(decay_per_symbol(loop_corner_hz(params_, setting, code), ui));
    ac_decay_ = decay_per_symbol(params_.ac_corner_hz, ui);

    // DAC states step once a bank sample, every two UI
    dac_decay_  = std::exp(-2 * ui * 1e-3 / params_.dac_tau_ns);
    gain_decay_ = std::exp(-2 * ui * 1e-3 / params_.gain_dac_tau_ns);

    for (int slot = 0; slot < slots; ++slot) {
        offset_mv_[slot] = params_.slicer_offset_mv[slot] + impairments.slicer_offset_mv[slot];
        slicers_[slot]   = Slicer(params_);
    }
    pair_step_mv_ = std::isnan(impairments.pair_offset_step_mv) ? params_.pair_offset_step_mv
                                                                 : impairments.pair_offset_step_mv;
    loop_state_mv_ = std::isnan(impairments.integrator_start_mv) ? params_.preset_offset_mv
                                                                  : impairments.integrator_start_mv;
    for (uint64_t bit : impairments.planted_errors)
        source_.plant_error(bit);

    // Every DAC starts settled at the reset codes
    apply(Controls{});
    for (int slot = 0; slot < slots; ++slot)
        dac_code_[slot] = thr_code_[slot];
    gain_state_ = gain_code_;
    settle();
    preset_ = false;   // the state at time zero stands until the logic asserts the preset
}

void AnalogLane::apply(const Controls& controls)
{
    if (controls.gain_code < 0 || controls.gain_code > 63)
        throw std::out_of_range("gain code " + std::to_string(controls.gain_code) + " outside 0..63");
    gain_code_ = controls.gain_code;
    setting_   = controls.loop_fast ? fast : slow;
    preset_    = controls.loop_preset;
    short_     = controls.input_short;
    raw_offset_mv_ = short_ ? pair_step_mv_ : 0.0;

    for (int slot = 0; slot < slots; ++slot) {
        int code = controls.thr_code[slot];
        if (code < 0 || code > 255)
            throw std::out_of_range("threshold code " + std::to_string(code) + " outside 0..255");
        thr_code_[slot] = code;
    }
}

// One step of every DAC toward its code. The gain state snaps to its code
// once within a millionth of a code, so that a settled chain takes the
// cursors of one code alone.
void AnalogLane::settle()
{
    for (int slot = 0; slot < slots; ++slot) {
        dac_code_[slot] = thr_code_[slot] + (dac_code_[slot] - thr_code_[slot]) * dac_decay_;
        trip_mv_[slot]  = offset_mv_[slot] + threshold_mv(params_, slot, dac_code_[slot]);
    }

    gain_state_ = gain_code_ + (gain_state_ - gain_code_) * gain_decay_;
    if (std::fabs(gain_state_ - gain_code_) < 1e-6)
        gain_state_ = gain_code_;
    gain_low_    = std::min(int(std::floor(gain_state_)), 63);
    gain_weight_ = gain_state_ - gain_low_;
}

// ============================================================================
// Chain states, one update a symbol
// ============================================================================

// The balancing loop is a first-order high-pass on the chain output: its
// integrator drives the output's mean, offsets included, to zero. While the
// preset is asserted the integrator is held and the output carries the
// preset offset.
void AnalogLane::generate_until(int64_t symbol)
{
    double gain  = cursors_[even][gain_low_].dc_gain;
    double decay = loop_decay_[setting_][gain_low_];
    if (gain_weight_ > 0) {
        gain  += gain_weight_ * (cursors_[even][gain_low_ + 1].dc_gain - gain);
        decay += gain_weight_ * (loop_decay_[setting_][gain_low_ + 1] - decay);
    }
    while (generated_ <= symbol) {
        double level = double(source_.next());
        ring_[generated_ & (ring_size - 1)] = level;
        ++generated_;

        double input = level * scale_;
        ac_state_ = input + (ac_state_ - input) * ac_decay_;

        if (preset_) {
            loop_state_mv_ = params_.preset_offset_mv - raw_offset_mv_;
        } else {
            double signal = short_ ? 0.0 : gain * (input - ac_state_);
            double target = -(signal + raw_offset_mv_);
            loop_state_mv_ = target + (loop_state_mv_ - target) * decay;
        }
    }
}

// ============================================================================
// Sampling and slicing
// ============================================================================

double AnalogLane::sample(int bank, int64_t index)
{
    const Cursors& cursors = cursors_[bank][gain_low_];
    const int64_t  newest  = 2 * index - cursors.first;
    generate_until(newest);

    double linear = 0, slope = 0;
    const std::size_t taps = cursors.value.size();
    for (std::size_t i = 0; i < taps; ++i) {
        double level = ring_[(newest - int64_t(i)) & (ring_size - 1)];
        linear += cursors.value[i] * level;
        slope  += cursors.slope[i] * level;
    }
    double dc_gain = cursors.dc_gain;

    // Gain DAC between codes: the cursors of the two codes either side
    if (gain_weight_ > 0) {
        const Cursors& upper = cursors_[bank][gain_low_ + 1];
        double upper_linear = 0, upper_slope = 0;
        for (std::size_t i = 0; i < taps; ++i) {
            double level = ring_[(newest - int64_t(i)) & (ring_size - 1)];
            upper_linear += upper.value[i] * level;
            upper_slope  += upper.slope[i] * level;
        }
        linear  += gain_weight_ * (upper_linear - linear);
        slope   += gain_weight_ * (upper_slope - slope);
        dc_gain += gain_weight_ * (upper.dc_gain - dc_gain);
    }

    double baseline = raw_offset_mv_ + loop_state_mv_;
    double output   = baseline;
    if (!short_) {
        double wander = -dc_gain * ac_state_;
        baseline += wander;
        output   += linear * scale_ + wander;
        slope    *= scale_;
    } else {
        slope = 0;
    }

    output = transfer_mv(params_, output);
    last_output_mv_[bank] = output;

    if (probing_) {
        int64_t symbol = 2 * index - cursors_[bank][nearest_gain_code()].main;
        double  level  = symbol >= 0 ? ring_[symbol & (ring_size - 1)] : 0.0;
        if (level != 0) {
            int class_index = (int(level) + 3) / 2;
            probe_.sum[bank][class_index] += output;
            ++probe_.count[bank][class_index];
        }
        probe_.baseline_min = std::min(probe_.baseline_min, baseline);
        probe_.baseline_max = std::max(probe_.baseline_max, baseline);
    }

    if (params_.noise_chain_mv > 0)
        output += params_.noise_chain_mv * normal_();
    if (params_.jitter_ps > 0)
        output += params_.jitter_ps * normal_() * slope;
    return output;
}

uint32_t AnalogLane::cycle(const Controls& controls)
{
    apply(controls);

    const double slicer_noise = params_.noise_slicer_mv;
    auto decide = [&](int slot, double input) {
        double overdrive = input - trip_mv_[slot];
        if (slicer_noise > 0)
            overdrive += slicer_noise * normal_();
        return slicers_[slot].decide(overdrive) ? 1u : 0u;
    };

    uint32_t bits = 0;
    for (int phase = 0; phase < 4; ++phase) {
        const int64_t index = int64_t(4 * cycles_) + phase;
        settle();

        double even_input = sample(even, index);
        for (int s = 0; s < 3; ++s)
            bits |= decide(s, even_input) << (3 * phase + s);
        bits |= decide(6, even_input) << (24 + phase);

        double odd_input = sample(odd, index);
        for (int s = 0; s < 3; ++s)
            bits |= decide(3 + s, odd_input) << (12 + 3 * phase + s);
    }
    ++cycles_;

    uint32_t handed = pipeline_[0];
    pipeline_[0] = pipeline_[1];
    pipeline_[1] = bits;
    return handed;
}

}  // namespace model
