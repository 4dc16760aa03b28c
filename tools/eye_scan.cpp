// ----------------------------------------------------------------------------
// eye_scan.cpp  --  vertical eye scan from one-code replays
// ----------------------------------------------------------------------------

#include "lanelib.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace lane {

namespace {

const std::array<const char*, 7> record_keys = {"code",       "scan_range",    "scan_below",   "scan_above",
                                                "scan_seen",  "samples_below", "samples_above"};

uint32_t parse_hex(const std::string& text, const std::string& what)
{
    std::size_t used = 0;
    unsigned long value = 0;
    try {
        value = std::stoul(text, &used, 16);
    } catch (const std::exception&) {
        throw std::runtime_error(what + " is not a hexadecimal number: " + text);
    }
    if (used != text.size() || text.rfind("0x", 0) != 0 || value > 0xffffffffUL)
        throw std::runtime_error(what + " is not a 32-bit hexadecimal number: " + text);
    return uint32_t(value);
}

std::size_t parse_count(const std::string& text, const std::string& what)
{
    if (text.empty() || text.find_first_not_of("0123456789") != std::string::npos)
        throw std::runtime_error(what + " is not a count: " + text);
    return std::stoul(text);
}

int byte_of(uint32_t value, int level) { return int((value >> (8 * level)) & 0xffu); }
bool below_seen(const ScanRecord& r, int level) { return (r.seen >> level) & 1u; }
bool above_seen(const ScanRecord& r, int level) { return (r.seen >> (4 + level)) & 1u; }

}  // namespace

// ============================================================================
// Samples of the even bank
// ============================================================================

LevelSamples even_level_samples(const std::vector<uint32_t>& rx_words)
{
    if (rx_words.empty())
        throw std::invalid_argument("no rx word to count");
    LevelSamples counts;
    for (uint32_t rx : rx_words)
        for (int p = 0; p < 4; ++p) {
            const uint32_t thermometer = (rx >> (3 * p)) & 7u;
            const bool above = (rx >> (24 + p)) & 1u;
            int level = -1;
            switch (thermometer) {
                case 0: level = 0; break;
                case 1: level = 1; break;
                case 3: level = 2; break;
                case 7: level = 3; break;
                default: break;
            }
            if (level < 0)
                continue;
            (above ? counts.above : counts.below)[level]++;
        }
    return counts;
}

// ============================================================================
// Register record
// ============================================================================

void write_scan_record(const std::string& path, const ScanRecord& record)
{
    std::ofstream out(path);
    char text[16];
    auto hex = [&](uint32_t value) {
        std::snprintf(text, sizeof text, "0x%08x", value);
        return std::string(text);
    };
    out << "code          " << record.code << "\n"
        << "scan_range    " << hex(record.range) << "\n"
        << "scan_below    " << hex(record.below) << "\n"
        << "scan_above    " << hex(record.above) << "\n"
        << "scan_seen     " << hex(record.seen) << "\n"
        << "samples_below";
    for (std::size_t count : record.samples.below)
        out << " " << count;
    out << "\nsamples_above";
    for (std::size_t count : record.samples.above)
        out << " " << count;
    out << "\n";
    out.close();
    if (!out)
        throw std::runtime_error("cannot write scan record " + path);
}

ScanRecord read_scan_record(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot open scan record " + path);
    ScanRecord record;
    std::set<std::string> found;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        const std::string where = path + " line " + std::to_string(number);
        std::istringstream words(line);
        std::string key;
        if (!(words >> key) || key[0] == '#')
            continue;
        if (std::find(record_keys.begin(), record_keys.end(), key) == record_keys.end())
            throw std::runtime_error(where + ": unknown key " + key);
        if (!found.insert(key).second)
            throw std::runtime_error(where + ": " + key + " given twice");
        std::vector<std::string> values;
        for (std::string value; words >> value;)
            values.push_back(value);
        const std::size_t wanted = key.rfind("samples_", 0) == 0 ? 4 : 1;
        if (values.size() != wanted)
            throw std::runtime_error(where + ": " + key + " takes " + std::to_string(wanted) + " values");

        if (key == "code") {
            const std::size_t code = parse_count(values[0], where + " code");
            if (code > 255)
                throw std::runtime_error(where + ": code " + values[0] + " is outside 0 to 255");
            record.code = int(code);
        } else if (key == "scan_range") {
            record.range = parse_hex(values[0], where + " scan_range");
        } else if (key == "scan_below") {
            record.below = parse_hex(values[0], where + " scan_below");
        } else if (key == "scan_above") {
            record.above = parse_hex(values[0], where + " scan_above");
        } else if (key == "scan_seen") {
            record.seen = parse_hex(values[0], where + " scan_seen");
            if (record.seen > 0xffu)
                throw std::runtime_error(where + ": scan_seen has bits above its eight");
        } else {
            auto& counts = key == "samples_below" ? record.samples.below : record.samples.above;
            for (int k = 0; k < 4; ++k)
                counts[k] = parse_count(values[k], where + " " + key);
        }
    }
    for (const char* key : record_keys)
        if (!found.count(key))
            throw std::runtime_error("scan record " + path + " has no " + key);
    return record;
}

// ============================================================================
// Opening between two levels
// ============================================================================

ScanOpening scan_opening(const std::vector<ScanRecord>& records, int level)
{
    if (level < 0 || level > 2)
        throw std::invalid_argument("an opening lies between levels 0 and 1, 1 and 2, or 2 and 3");
    if (records.size() < 2)
        throw std::invalid_argument("an opening needs two codes or more");

    std::map<int, const ScanRecord*> by_code;
    for (const ScanRecord& r : records) {
        const std::string at = "code " + std::to_string(r.code);
        if (!by_code.emplace(r.code, &r).second)
            throw std::invalid_argument(at + " is scanned twice");
        if (byte_of(r.range, 0) != r.code || byte_of(r.range, 1) != r.code)
            throw std::invalid_argument(at + ": SCAN_RANGE does not hold exactly this code");

        for (int k : {level, level + 1}) {
            const std::string of = at + ", level " + std::to_string(k);
            if (!below_seen(r, k) && !above_seen(r, k))
                throw std::invalid_argument(of + ": no sample of the level was scanned");
            if (below_seen(r, k) && byte_of(r.below, k) != r.code)
                throw std::invalid_argument(of + ": SCAN_BELOW holds another code");
            if (above_seen(r, k) && byte_of(r.above, k) != r.code)
                throw std::invalid_argument(of + ": SCAN_ABOVE holds another code");
            if (below_seen(r, k) != (r.samples.below[k] > 0) || above_seen(r, k) != (r.samples.above[k] > 0))
                throw std::invalid_argument(of + ": the logic's counters and the replayed samples disagree");
        }
    }

    // Top of the lower level and bottom of the upper one, each between two scanned codes
    ScanOpening result;
    bool top_found = false, bottom_found = false;
    for (const auto& [code, r] : by_code) {
        if (above_seen(*r, level)) {
            result.top_code = code;
            top_found = true;
        }
        if (!bottom_found && below_seen(*r, level + 1)) {
            result.bottom_code = code;
            bottom_found = true;
        }
    }
    if (!top_found)
        throw std::invalid_argument("level " + std::to_string(level) + " never read above; the scan starts above its top");
    if (!bottom_found)
        throw std::invalid_argument("level " + std::to_string(level + 1) +
                                    " never read below; the scan ends below its bottom");
    const auto above_top = by_code.upper_bound(result.top_code);
    if (above_top == by_code.end())
        throw std::invalid_argument("level " + std::to_string(level) + " read above at the highest code scanned");
    const auto at_bottom = by_code.find(result.bottom_code);
    if (at_bottom == by_code.begin())
        throw std::invalid_argument("level " + std::to_string(level + 1) + " read below at the lowest code scanned");

    result.top_next = above_top->first;
    result.bottom_previous = std::prev(at_bottom)->first;
    result.opening_codes = result.bottom_code - result.top_code;
    result.least_codes = (result.bottom_previous + 1) - (result.top_next - 1);
    return result;
}

double scan_codes_to_mv(double codes, double thr_gain)
{
    if (!(thr_gain > 0) || !std::isfinite(thr_gain))
        throw std::invalid_argument("threshold gain must be a positive number");
    return thr_gain * 2.0 * codes;
}

}  // namespace lane
