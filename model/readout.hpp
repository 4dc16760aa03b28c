// ----------------------------------------------------------------------------
// readout.hpp  --  levels and thresholds at the slicer inputs
// ----------------------------------------------------------------------------

#pragma once

#include "link.hpp"

#include <array>

namespace model {

// Each bank's noiseless level means at its sampling instant, and each
// slicer's threshold at its input (offset included) from its code averaged
// over the same words
struct SlicerReadout {
    std::array<std::array<double, 4>, banks> level_mv{};
    std::array<double, slots>                threshold_mv{};
};

SlicerReadout read_slicers(Link& link, uint64_t words);

// Each data threshold less the middle of its own bank's neighbouring levels,
// slots e0 e1 e2 o0 o1 o2
std::array<double, 6> threshold_errors_mv(const SlicerReadout& readout);
double worst_magnitude(const std::array<double, 6>& errors);

}  // namespace model
