// ----------------------------------------------------------------------------
// waveform.cpp  --  ngspice wrdata reader and waveform sampling
// ----------------------------------------------------------------------------

#include "lanelib.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace lane {

namespace {

std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> tokens;
    std::string token;
    while (stream >> token)
        tokens.push_back(token);
    return tokens;
}

bool parse_number(const std::string& token, double& value)
{
    const char* begin = token.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

bool same_time(double a, double b)
{
    return std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b)) + 1e-21;
}

}  // namespace

// ============================================================================
// wrdata reader
// ============================================================================

WaveTable read_wrdata(const std::string& path, std::size_t signal_count, WrdataLayout layout)
{
    if (signal_count == 0)
        throw std::invalid_argument("wrdata read needs at least one signal");

    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open");

    const bool        paired  = layout == WrdataLayout::pairs;
    const std::size_t columns = paired ? 2 * signal_count : 1 + signal_count;

    WaveTable table;
    table.signals.assign(signal_count, {});
    std::size_t line_number = 0;
    bool seen_content = false;
    std::string line;

    while (std::getline(file, line)) {
        ++line_number;
        auto tokens = split(line);
        if (tokens.empty())
            continue;
        std::string where = path + ":" + std::to_string(line_number) + ": ";

        std::vector<double> values(tokens.size());
        std::size_t numeric = 0;
        for (std::size_t c = 0; c < tokens.size(); ++c)
            numeric += parse_number(tokens[c], values[c]) ? 1 : 0;

        if (tokens.size() != columns)
            throw std::runtime_error(where + std::to_string(tokens.size()) + " columns, expected " +
                                     std::to_string(columns) + " for " + std::to_string(signal_count) +
                                     " signals");

        // wr_vecnames header
        if (!seen_content && numeric == 0) {
            seen_content = true;
            continue;
        }
        seen_content = true;

        if (numeric != tokens.size())
            throw std::runtime_error(where + "unparsable value");

        double time = values[0];
        if (!table.time.empty() && time < table.time.back())
            throw std::runtime_error(where + "time goes backwards");
        table.time.push_back(time);

        for (std::size_t s = 0; s < signal_count; ++s) {
            if (paired) {
                if (!same_time(values[2 * s], time))
                    throw std::runtime_error(where + "time columns disagree");
                table.signals[s].push_back(values[2 * s + 1]);
            } else {
                table.signals[s].push_back(values[1 + s]);
            }
        }
    }

    if (file.bad())
        throw std::runtime_error(path + ": read error");
    if (table.time.size() < 2)
        throw std::runtime_error(path + ": fewer than two data rows");
    if (!(table.time.back() > table.time.front()))
        throw std::runtime_error(path + ": zero time span");
    return table;
}

Waveform WaveTable::signal(std::size_t index) const
{
    if (index >= signals.size())
        throw std::out_of_range("wave table has no signal " + std::to_string(index));
    return {time, signals[index]};
}

// ============================================================================
// Sampling
// ============================================================================

Waveform difference(const Waveform& positive, const Waveform& negative)
{
    if (positive.time.size() != negative.time.size() || positive.value.size() != positive.time.size() ||
        negative.value.size() != negative.time.size())
        throw std::invalid_argument("waveforms differ in length");

    Waveform out{positive.time, positive.value};
    for (std::size_t i = 0; i < out.time.size(); ++i) {
        if (!same_time(positive.time[i], negative.time[i]))
            throw std::invalid_argument("waveforms have different time points");
        out.value[i] -= negative.value[i];
    }
    return out;
}

double sample(const Waveform& wave, double time)
{
    const auto& t = wave.time;
    if (t.size() < 2 || wave.value.size() != t.size())
        throw std::invalid_argument("waveform is empty or malformed");
    if (!(time >= t.front() && time <= t.back()))
        throw std::out_of_range("sample time outside the waveform");

    std::size_t upper = std::upper_bound(t.begin(), t.end(), time) - t.begin();
    if (upper >= t.size())
        return wave.value.back();
    std::size_t lower = upper - 1;

    double span = t[upper] - t[lower];
    if (span <= 0)
        return wave.value[upper];
    double weight = (time - t[lower]) / span;
    return wave.value[lower] + weight * (wave.value[upper] - wave.value[lower]);
}

std::vector<double> rising_crossings(const Waveform& wave, double level, double from)
{
    if (wave.time.size() < 2 || wave.time.size() != wave.value.size())
        throw std::invalid_argument("rising_crossings needs a waveform of two points or more");
    std::vector<double> times;
    for (std::size_t k = 1; k < wave.time.size(); ++k) {
        double before = wave.value[k - 1] - level;
        double after  = wave.value[k] - level;
        if (before >= 0 || after < 0)
            continue;
        double at = wave.time[k - 1] + (wave.time[k] - wave.time[k - 1]) * (-before) / (after - before);
        if (at >= from)
            times.push_back(at);
    }
    return times;
}

uint32_t sample_word(const WaveTable& table, std::size_t first, std::size_t count, double time, double level)
{
    if (count > 32 || first + count > table.signals.size())
        throw std::invalid_argument("sample_word asks for signals the table does not hold");
    uint32_t word = 0;
    for (std::size_t bit = 0; bit < count; ++bit)
        if (sample(table.signal(first + bit), time) > level)
            word |= uint32_t(1) << bit;
    return word;
}

}  // namespace lane
