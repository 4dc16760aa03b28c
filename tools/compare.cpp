// ----------------------------------------------------------------------------
// compare.cpp  --  received bits against the sent pattern
// ----------------------------------------------------------------------------

#include "lanelib.hpp"

#include <algorithm>
#include <array>
#include <stdexcept>

namespace lane {

namespace {

void check_bits(const std::vector<int>& bits, const char* what)
{
    if (bits.empty())
        throw std::invalid_argument(std::string(what) + " is empty");
    for (int bit : bits)
        if (bit != 0 && bit != 1)
            throw std::invalid_argument(std::string(what) + " holds a value other than 0 or 1");
}

}  // namespace

// ============================================================================
// Against a repeating pattern
// ============================================================================

CompareResult compare_periodic(const std::vector<int>& received_bits, const std::vector<int>& pattern,
                               std::size_t warmup_bits)
{
    check_bits(received_bits, "received bit list");
    check_bits(pattern, "pattern");
    if (warmup_bits >= received_bits.size())
        throw std::invalid_argument("warm-up leaves no bit to compare");

    const std::size_t period = pattern.size();
    CompareResult best;
    bool found = false;

    for (std::size_t offset = 0; offset < period; ++offset) {
        std::size_t errors = 0;
        for (std::size_t i = warmup_bits; i < received_bits.size(); ++i)
            errors += received_bits[i] != pattern[(i + offset) % period];

        if (!found || errors < best.bit_errors) {
            found           = true;
            best.bit_errors = errors;
            best.offset     = long(offset);
        }
    }

    best.bits_compared = received_bits.size() - warmup_bits;
    return best;
}

// ============================================================================
// Against the sent symbols
// ============================================================================

CompareResult compare_symbols(const std::vector<int>& received, const std::vector<int>& sent,
                              long min_delay, long max_delay, std::size_t warmup_symbols)
{
    if (received.empty() || sent.empty())
        throw std::invalid_argument("symbol compare needs received and sent symbols");
    if (min_delay > max_delay)
        throw std::invalid_argument("symbol compare delay range is empty");
    for (int level : received)
        level_bits(level);
    for (int level : sent)
        level_bits(level);

    // One window for every delay, so that no delay wins by comparing fewer bits
    long first = std::max<long>({long(warmup_symbols), max_delay, 0L});
    long last  = std::min<long>(long(received.size()), long(sent.size()) + min_delay);
    if (first >= last)
        throw std::invalid_argument("symbol compare window is empty for this delay range");

    CompareResult best;
    bool found = false;

    for (long delay = min_delay; delay <= max_delay; ++delay) {
        std::size_t errors = 0;
        for (long j = first; j < last; ++j) {
            auto got  = level_bits(received[j]);
            auto want = level_bits(sent[j - delay]);
            errors += (got[0] != want[0]) + (got[1] != want[1]);
        }

        if (!found || errors < best.bit_errors) {
            found           = true;
            best.bit_errors = errors;
            best.offset     = delay;
        }
    }

    best.bits_compared = 2 * std::size_t(last - first);
    return best;
}

// ============================================================================
// Errors by slicer
// ============================================================================

std::array<std::size_t, 6> slicer_errors(const std::vector<uint32_t>& rx_words, const std::vector<int>& pattern,
                                         long offset, std::size_t warmup_words)
{
    check_bits(pattern, "pattern");
    if (warmup_words >= rx_words.size())
        throw std::invalid_argument("warm-up leaves no rx word to compare");
    const long period = long(pattern.size());
    if (offset < 0 || offset >= period)
        throw std::invalid_argument("pattern offset lies outside the pattern's period");

    // Word order of decode_rx_word: even p0, odd p0, even p1 ... odd p3
    constexpr double boundary[3] = {-2.0, 0.0, 2.0};
    std::array<std::size_t, 6> errors{};
    for (std::size_t word = warmup_words; word < rx_words.size(); ++word)
        for (int position = 0; position < 8; ++position) {
            const std::size_t symbol = 8 * word + position;
            const int level = gray_level(pattern[(2 * symbol + offset) % period], pattern[(2 * symbol + 1 + offset) % period]);
            const int bank = position % 2;
            const int first_bit = (bank ? 12 : 0) + 3 * (position / 2);
            for (int slicer = 0; slicer < 3; ++slicer) {
                const bool decided = (rx_words[word] >> (first_bit + slicer)) & 1u;
                errors[3 * bank + slicer] += decided != (level > boundary[slicer]);
            }
        }
    return errors;
}

}  // namespace lane
