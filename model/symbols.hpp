// ----------------------------------------------------------------------------
// symbols.hpp  --  sent symbol stream with planted bit errors
// ----------------------------------------------------------------------------

#pragma once

#include "../tools/lanelib.hpp"

#include <cstdint>
#include <set>
#include <vector>

namespace model {

using lane::PrbsKind;

// Symbol k carries stream bits 2k (MSB) and 2k+1 (LSB) through the Gray map.
// A planted error flips one stream bit before the map.
class SymbolSource {
public:
    SymbolSource(PrbsKind kind, uint32_t seed);
    explicit SymbolSource(std::vector<int> levels);   // the levels, repeated

    int next();

    void        plant_error(uint64_t bit);
    uint64_t    bits_sent() const { return 2 * symbols_; }
    uint64_t    symbols_sent() const { return symbols_; }
    std::size_t errors_planted() const { return planted_total_; }

private:
    bool               use_prbs_ = true;
    lane::Prbs         prbs_;
    std::vector<int>   levels_;
    uint64_t           symbols_ = 0;
    std::set<uint64_t> planted_;
    std::size_t        planted_total_ = 0;
};

uint32_t all_ones_seed(PrbsKind kind);

}  // namespace model
