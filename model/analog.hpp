// ----------------------------------------------------------------------------
// analog.hpp  --  symbol-rate model of the chain, banks and slicers
// ----------------------------------------------------------------------------

#pragma once

#include "gaussian.hpp"
#include "params.hpp"
#include "pulse.hpp"
#include "slicer.hpp"
#include "symbols.hpp"

#include <array>
#include <cstdint>
#include <limits>
#include <vector>

namespace model {

// What the logic drives into the analog part
struct Controls {
    int                    gain_code = 63;
    std::array<int, slots> thr_code{128, 128, 128, 128, 128, 128, 128};
    bool                   input_short = false;
    bool                   loop_fast   = true;
    bool                   loop_preset = true;
};

// Faults and conditions added to the characterised lane
struct Impairments {
    std::array<double, slots> slicer_offset_mv{};   // added to the characterised offsets
    double pair_offset_step_mv = std::numeric_limits<double>::quiet_NaN();   // replaces the characterised step
    double integrator_start_mv = std::numeric_limits<double>::quiet_NaN();   // chain output offset at time zero
    std::vector<uint64_t> planted_errors;           // stream bits flipped in the sent pattern
};

// Noiseless readings of the chain output at the sampling instants, each
// sample classed by the symbol it decides
struct Probe {
    std::array<std::array<double, 4>, banks>   sum{};
    std::array<std::array<uint64_t, 4>, banks> count{};
    double baseline_min = std::numeric_limits<double>::infinity();    // mV, offsets and high-pass states
    double baseline_max = -std::numeric_limits<double>::infinity();

    void   clear() { *this = Probe{}; }
    double level_mv(int bank, int index) const;   // throws when the level has no sample
    double baseline_pp_mv() const;
};

class AnalogLane {
public:
    AnalogLane(const Params& params, double amplitude_mvppd, double clock_phase_ps, SymbolSource source,
               const Impairments& impairments = {}, uint64_t seed = 1);

    // One clk2g cycle: four samples of each bank at the given controls. Returns
    // the 28 bits sampled two cycles earlier, as the demux hands them over.
    uint32_t cycle(const Controls& controls);

    uint64_t      cycles() const { return cycles_; }
    SymbolSource& source() { return source_; }
    Probe&        probe() { return probe_; }
    void          enable_probe(bool on) { probing_ = on; }

    double output_mv(int bank) const { return last_output_mv_[bank]; }   // noiseless, last sample
    double offset_mv() const { return raw_offset_mv_ + loop_state_mv_; }
    double slicer_offset_mv(int slot) const { return offset_mv_[slot]; }
    double trip_mv(int slot) const { return trip_mv_[slot]; }          // offset and DAC output in force
    double dac_code(int slot) const { return dac_code_[slot]; }        // DAC output in codes
    double gain_dac_code() const { return gain_state_; }
    double sample_offset_ps(int bank) const { return sample_offset_ps_[bank]; }
    int    main_cursor(int bank) const { return cursors_[bank][nearest_gain_code()].main; }
    const Params& params() const { return params_; }

private:
    void   apply(const Controls& controls);
    void   settle();
    void   generate_until(int64_t symbol);
    double sample(int bank, int64_t index);
    int    nearest_gain_code() const { return int(gain_state_ + 0.5); }

    Params       params_;
    double       scale_;
    SymbolSource source_;
    Gaussian     normal_;

    // Timing and cursors
    std::array<double, banks> sample_offset_ps_{};
    std::array<std::vector<Cursors>, banks> cursors_;   // per gain code 0..63
    std::array<std::vector<double>, 2>      loop_decay_; // per setting, per gain code
    double ac_decay_ = 0;

    // Symbols, newest at index generated_ - 1
    static constexpr int ring_size = 512;
    std::array<double, ring_size> ring_{};
    int64_t generated_ = 0;

    // Chain states
    double ac_state_      = 0;   // low-passed input, symbol units
    double loop_state_mv_ = 0;   // integrator correction at the chain output
    double raw_offset_mv_ = 0;
    double pair_step_mv_  = 0;

    // Controls in force. Each DAC output is a first-order state in codes
    // that moves toward its code once a sample step.
    int                       gain_code_ = 63;
    double                    gain_state_  = 63;
    int                       gain_low_    = 63;   // whole code at or below the state
    double                    gain_weight_ = 0;    // toward gain_low_ + 1
    double                    gain_decay_  = 0;
    std::array<double, slots> dac_code_{};
    double                    dac_decay_ = 0;
    std::array<int, slots>    thr_code_{};
    bool                      short_     = false;
    bool                      preset_    = true;
    int                       setting_   = fast;
    std::array<double, slots> offset_mv_{};
    std::array<double, slots> trip_mv_{};
    std::array<Slicer, slots> slicers_;

    std::array<uint32_t, 2> pipeline_{};
    uint64_t cycles_ = 0;
    std::array<double, banks> last_output_mv_{};
    Probe probe_;
    bool  probing_ = false;
};

// Loop corner at any gain code, linear between characterised codes
double loop_corner_hz(const Params& params, int setting, int gain_code);

// Static transfer of the chain output, mV to mV: the characterised cubic up
// to its turning point, and its peak beyond it
double transfer_mv(const Params& params, double millivolts);

}  // namespace model
