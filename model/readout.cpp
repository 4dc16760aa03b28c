// ----------------------------------------------------------------------------
// readout.cpp  --  slicer input readout of a running link
// ----------------------------------------------------------------------------

#include "readout.hpp"

#include <cmath>
#include <stdexcept>

namespace model {

SlicerReadout read_slicers(Link& link, uint64_t words)
{
    if (words == 0)
        throw std::invalid_argument("readout needs one word or more");
    std::array<double, slots> code_sum{};
    link.analog().probe().clear();
    link.analog().enable_probe(true);
    for (uint64_t w = 0; w < words; ++w) {
        link.word();
        for (int slot = 0; slot < slots; ++slot)
            code_sum[slot] += link.outputs().controls.thr_code[slot];
    }
    link.analog().enable_probe(false);

    SlicerReadout result;
    for (int bank = 0; bank < banks; ++bank)
        for (int k = 0; k < 4; ++k)
            result.level_mv[bank][k] = link.analog().probe().level_mv(bank, k);
    const Params& params = link.analog().params();
    for (int slot = 0; slot < slots; ++slot) {
        double code = code_sum[slot] / double(words);
        result.threshold_mv[slot] = link.analog().slicer_offset_mv(slot) + params.thr_gain * 2.0 * (code - 128);
    }
    return result;
}

std::array<double, 6> threshold_errors_mv(const SlicerReadout& readout)
{
    std::array<double, 6> errors{};
    for (int bank = 0; bank < banks; ++bank)
        for (int s = 0; s < 3; ++s) {
            double middle = 0.5 * (readout.level_mv[bank][s] + readout.level_mv[bank][s + 1]);
            errors[3 * bank + s] = readout.threshold_mv[3 * bank + s] - middle;
        }
    return errors;
}

double worst_magnitude(const std::array<double, 6>& errors)
{
    double worst = 0;
    for (double error : errors)
        worst = std::max(worst, std::fabs(error));
    return worst;
}

}  // namespace model
