// ----------------------------------------------------------------------------
// slicer.hpp  --  StrongARM slicer with SR latch hold
// ----------------------------------------------------------------------------

#pragma once

#include "params.hpp"

namespace model {

// Clock-to-q is t0 + tau * ln(1 mV / |overdrive|). A decision slower than the
// demux first rank's limit never reaches the SR latch, which then keeps its
// previous state.
class Slicer {
public:
    Slicer() = default;
    Slicer(double t0_ps, double tau_ps, double limit_ps);
    explicit Slicer(const Params& params)
        : Slicer(params.resolution_t0_ps, params.resolution_tau_ps, params.resolution_limit_ps) {}

    // overdrive = input - offset - threshold, mV
    bool decide(double overdrive_mv)
    {
        if (overdrive_mv > hold_below_mv_ || overdrive_mv < -hold_below_mv_)
            state_ = overdrive_mv > 0;
        return state_;
    }

    bool   state() const { return state_; }
    void   set_state(bool state) { state_ = state; }
    double hold_below_mv() const { return hold_below_mv_; }

private:
    double hold_below_mv_ = 0;
    bool   state_         = false;
};

// Threshold at the slicer input for a DAC code, mV, at the common gain and
// at one slicer's own gain. The code may be a DAC output between codes.
inline double threshold_mv(const Params& params, double code) { return params.thr_gain * 2.0 * (code - 128); }
inline double threshold_mv(const Params& params, int slot, double code)
{
    return params.thr_gain * params.thr_gain_factor[slot] * 2.0 * (code - 128);
}

}  // namespace model
