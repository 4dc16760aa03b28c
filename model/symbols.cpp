// ----------------------------------------------------------------------------
// symbols.cpp  --  PRBS or fixed symbol source
// ----------------------------------------------------------------------------

#include "symbols.hpp"

#include <stdexcept>
#include <string>

namespace model {

uint32_t all_ones_seed(PrbsKind kind) { return kind == PrbsKind::prbs7 ? 0x7fu : 0x7fffu; }

SymbolSource::SymbolSource(PrbsKind kind, uint32_t seed) : prbs_(kind, seed) {}

SymbolSource::SymbolSource(std::vector<int> levels)
    : use_prbs_(false), prbs_(PrbsKind::prbs7, 0x7f), levels_(std::move(levels))
{
    if (levels_.empty())
        throw std::invalid_argument("symbol source needs at least one level");
    for (int level : levels_)
        lane::level_bits(level);
}

int SymbolSource::next()
{
    int msb, lsb;
    if (use_prbs_) {
        msb = prbs_.next();
        lsb = prbs_.next();
    } else {
        auto bits = lane::level_bits(levels_[symbols_ % levels_.size()]);
        msb = bits[0];
        lsb = bits[1];
    }

    uint64_t first = 2 * symbols_;
    if (!planted_.empty() && *planted_.begin() <= first + 1) {
        if (planted_.erase(first))
            msb ^= 1;
        if (planted_.erase(first + 1))
            lsb ^= 1;
    }
    ++symbols_;
    return lane::gray_level(msb, lsb);
}

void SymbolSource::plant_error(uint64_t bit)
{
    if (bit < bits_sent())
        throw std::invalid_argument("bit " + std::to_string(bit) + " has already been sent");
    if (!planted_.insert(bit).second)
        throw std::invalid_argument("bit " + std::to_string(bit) + " is planted twice");
    ++planted_total_;
}

}  // namespace model
