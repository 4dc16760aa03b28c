// ----------------------------------------------------------------------------
// prbs.cpp  --  PRBS generators, Gray map and thermometer decode
// ----------------------------------------------------------------------------

#include "lanelib.hpp"

#include <stdexcept>

namespace lane {

// ============================================================================
// PRBS
// ============================================================================

Prbs::Prbs(PrbsKind kind, uint32_t seed)
{
    order_ = kind == PrbsKind::prbs7 ? 7 : 15;
    tap_   = order_ - 1;
    mask_  = (uint32_t(1) << order_) - 1;

    if (seed == 0 || (seed & ~mask_) != 0)
        throw std::invalid_argument("PRBS seed must be a nonzero " + std::to_string(order_) + "-bit value");
    state_ = seed;
}

int Prbs::next()
{
    uint32_t bit = ((state_ >> (tap_ - 1)) ^ (state_ >> (order_ - 1))) & 1u;
    state_ = ((state_ << 1) | bit) & mask_;
    return int(bit);
}

std::vector<int> Prbs::bits(std::size_t count)
{
    std::vector<int> out(count);
    for (auto& bit : out)
        bit = next();
    return out;
}

std::vector<int> prbs_bits(PrbsKind kind, uint32_t seed, std::size_t count)
{
    Prbs generator(kind, seed);
    return generator.bits(count);
}

// ============================================================================
// Gray map
// ============================================================================

int gray_level(int msb, int lsb)
{
    if ((msb != 0 && msb != 1) || (lsb != 0 && lsb != 1))
        throw std::invalid_argument("bit value other than 0 or 1");

    static const int level[2][2] = {{-3, -1}, {+3, +1}};
    return level[msb][lsb];
}

std::array<int, 2> level_bits(int level)
{
    switch (level) {
    case -3: return {0, 0};
    case -1: return {0, 1};
    case +1: return {1, 1};
    case +3: return {1, 0};
    }
    throw std::invalid_argument("PAM4 level " + std::to_string(level) + " is not one of -3, -1, +1, +3");
}

std::vector<int> bits_to_symbols(const std::vector<int>& bits)
{
    if (bits.size() % 2 != 0)
        throw std::invalid_argument("odd bit count cannot form PAM4 symbols");

    std::vector<int> symbols(bits.size() / 2);
    for (std::size_t k = 0; k < symbols.size(); ++k)
        symbols[k] = gray_level(bits[2 * k], bits[2 * k + 1]);
    return symbols;
}

std::vector<int> symbols_to_bits(const std::vector<int>& symbols)
{
    std::vector<int> bits;
    bits.reserve(2 * symbols.size());
    for (int level : symbols) {
        auto pair = level_bits(level);
        bits.push_back(pair[0]);
        bits.push_back(pair[1]);
    }
    return bits;
}

// ============================================================================
// Thermometer decode
// ============================================================================

SlicerDecision decode_thermometer(bool t0, bool t1, bool t2)
{
    SlicerDecision decision;
    decision.msb     = t1 ? 1 : 0;
    decision.lsb     = (t0 != t2) ? 1 : 0;
    decision.level   = gray_level(decision.msb, decision.lsb);
    decision.illegal = (t1 && !t0) || (t2 && !t1);
    return decision;
}

std::array<SlicerDecision, 8> decode_rx_word(uint32_t rx)
{
    auto bit = [rx](int index) { return ((rx >> index) & 1u) != 0; };

    std::array<SlicerDecision, 8> symbols;
    for (int phase = 0; phase < 4; ++phase) {
        int even = 3 * phase;
        int odd  = 12 + 3 * phase;
        symbols[2 * phase]     = decode_thermometer(bit(even), bit(even + 1), bit(even + 2));
        symbols[2 * phase + 1] = decode_thermometer(bit(odd), bit(odd + 1), bit(odd + 2));
    }
    return symbols;
}

}  // namespace lane
