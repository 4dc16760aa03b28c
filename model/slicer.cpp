// ----------------------------------------------------------------------------
// slicer.cpp  --  resolution-time limit of the slicer
// ----------------------------------------------------------------------------

#include "slicer.hpp"

#include <cmath>
#include <limits>
#include <stdexcept>

namespace model {

// t0 + tau ln(1 mV / |v|) > limit  <=>  |v| < exp((t0 - limit) / tau) mV
Slicer::Slicer(double t0_ps, double tau_ps, double limit_ps)
{
    if (tau_ps < 0)
        throw std::invalid_argument("slicer resolution tau must not be negative");
    if (tau_ps == 0)
        hold_below_mv_ = t0_ps > limit_ps ? std::numeric_limits<double>::infinity() : 0.0;
    else
        hold_below_mv_ = std::exp((t0_ps - limit_ps) / tau_ps);
}

}  // namespace model
