// ----------------------------------------------------------------------------
// params.cpp  --  reader and writer of the parameters file
// ----------------------------------------------------------------------------

#include "params.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace model {

namespace {

const char* const bank_names[banks]   = {"even", "odd"};
const char* const setting_names[2]    = {"slow", "fast"};

// Scalar records in file order, each with its field labels
const std::vector<std::string> single_keys = {
    "corner",          "ui_ps",            "launch_mvppd",        "clock_delay_ps", "aperture_delay_ps",
    "pulse_grid_ps",
    "transfer_cubic",  "ac_corner_hz",     "preset_offset_mv",    "pair_offset_step_mv",
    "slicer_offset_mv", "thr_gain",        "dac_tau_ns",          "gain_dac_tau_ns",
    "resolution_ps",   "resolution_limit_ps",
    "noise_mv_rms",    "jitter_ps_rms"};

struct Record {
    std::vector<std::string> fields;
    int                      line = 0;
};

class Reader {
public:
    Reader(const std::string& source) : source_(source) {}

    [[noreturn]] void fail(int line, const std::string& what) const
    {
        throw std::runtime_error(source_ + ":" + std::to_string(line) + ": " + what);
    }

    double number(const Record& record, std::size_t index) const
    {
        const std::string& text = record.fields.at(index);
        const char* begin = text.c_str();
        char* end = nullptr;
        errno = 0;
        double value = std::strtod(begin, &end);
        if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            fail(record.line, "'" + text + "' is not a number in " + record.fields[0]);
        return value;
    }

    int whole(const Record& record, std::size_t index) const
    {
        double value = number(record, index);
        if (value != std::floor(value) || std::fabs(value) > 1e9)
            fail(record.line, "'" + record.fields[index] + "' is not a whole number in " + record.fields[0]);
        return int(value);
    }

    void expect_size(const Record& record, std::size_t size) const
    {
        if (record.fields.size() < size)
            fail(record.line, record.fields[0] + " has " + std::to_string(record.fields.size() - 1) +
                                  " fields, needs " + std::to_string(size - 1));
        if (record.fields.size() > size)
            fail(record.line, record.fields[0] + " has " + std::to_string(record.fields.size() - 1) +
                                  " fields, takes " + std::to_string(size - 1));
    }

    void expect_label(const Record& record, std::size_t index, const std::string& label) const
    {
        if (record.fields.at(index) != label)
            fail(record.line, record.fields[0] + " field " + std::to_string(index) + " must be '" + label + "', not '" +
                                  record.fields[index] + "'");
    }

    // "key even E odd O", one value a bank
    std::array<double, banks> per_bank(const Record& record) const
    {
        expect_size(record, 5);
        expect_label(record, 1, "even");
        expect_label(record, 3, "odd");
        std::array<double, banks> values{};
        values[even] = number(record, 2);
        values[odd]  = number(record, 4);
        return values;
    }

    int label_index(const Record& record, std::size_t index, const char* const* names, int count) const
    {
        for (int i = 0; i < count; ++i)
            if (record.fields.at(index) == names[i])
                return i;
        fail(record.line, "unknown " + record.fields[0] + " label '" + record.fields[index] + "'");
    }

    int characterised(const Record& record, std::size_t index) const
    {
        int code  = whole(record, index);
        int found = code_index(code);
        if (found < 0)
            fail(record.line, record.fields[0] + " at gain code " + std::to_string(code) + ", which is not characterised");
        return found;
    }

private:
    std::string source_;
};

std::vector<Record> split_records(const std::string& text)
{
    std::vector<Record> records;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream words(line);
        Record record;
        record.line = number;
        std::string word;
        while (words >> word)
            record.fields.push_back(word);
        if (!record.fields.empty())
            records.push_back(std::move(record));
    }
    return records;
}

std::string fmt(double value, int digits = 9)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*g", digits, value);
    return text;
}

}  // namespace

int code_index(int code)
{
    for (int i = 0; i < code_count; ++i)
        if (characterised_codes[i] == code)
            return i;
    return -1;
}

// ============================================================================
// Reader
// ============================================================================

Params parse_params(const std::string& text, const std::string& source)
{
    Reader reader(source);
    Params params;
    std::set<std::string> seen;
    std::map<std::pair<int, int>, int> pulse_line;
    std::map<std::pair<int, int>, int> corner_line;
    std::vector<Record> pulses;

    for (const Record& record : split_records(text)) {
        const std::string& key = record.fields[0];

        if (key == "pulse") {
            if (record.fields.size() < 3)
                reader.fail(record.line, "pulse needs a bank, a gain code and its samples");
            int bank = reader.label_index(record, 1, bank_names, banks);
            int code = reader.characterised(record, 2);
            if (!pulse_line.emplace(std::make_pair(bank, code), record.line).second)
                reader.fail(record.line, "pulse " + record.fields[1] + " " + record.fields[2] + " given twice");
            pulses.push_back(record);
            continue;
        }
        if (key == "loop_corner_hz") {
            reader.expect_size(record, 4);
            int setting = reader.label_index(record, 1, setting_names, 2);
            int code    = reader.characterised(record, 2);
            if (!corner_line.emplace(std::make_pair(setting, code), record.line).second)
                reader.fail(record.line, "loop_corner_hz " + record.fields[1] + " " + record.fields[2] + " given twice");
            params.loop_corner_hz[setting][code] = reader.number(record, 3);
            continue;
        }

        bool known = false;
        for (const auto& name : single_keys)
            known = known || name == key;
        if (!known)
            reader.fail(record.line, "unknown key '" + key + "'");
        if (!seen.insert(key).second)
            reader.fail(record.line, key + " given twice");

        if (key == "corner") {
            reader.expect_size(record, 2);
            params.corner = record.fields[1];
        } else if (key == "ui_ps") {
            reader.expect_size(record, 2);
            params.ui_ps = reader.number(record, 1);
        } else if (key == "launch_mvppd") {
            reader.expect_size(record, 2);
            params.launch_mvppd = reader.number(record, 1);
        } else if (key == "clock_delay_ps") {
            params.clock_delay_ps = reader.per_bank(record);
        } else if (key == "aperture_delay_ps") {
            params.aperture_delay_ps = reader.per_bank(record);
        } else if (key == "pulse_grid_ps") {
            reader.expect_size(record, 4);
            params.pulse_start_ps = reader.number(record, 1);
            params.pulse_step_ps  = reader.number(record, 2);
            int count = reader.whole(record, 3);
            if (count < 2)
                reader.fail(record.line, "pulse_grid_ps needs two samples or more");
            params.pulse_count = std::size_t(count);
        } else if (key == "transfer_cubic") {
            reader.expect_size(record, 2);
            params.transfer_cubic = reader.number(record, 1);
        } else if (key == "ac_corner_hz") {
            reader.expect_size(record, 2);
            params.ac_corner_hz = reader.number(record, 1);
        } else if (key == "preset_offset_mv") {
            reader.expect_size(record, 2);
            params.preset_offset_mv = reader.number(record, 1);
        } else if (key == "pair_offset_step_mv") {
            reader.expect_size(record, 2);
            params.pair_offset_step_mv = reader.number(record, 1);
        } else if (key == "slicer_offset_mv") {
            reader.expect_size(record, 1 + slots);
            for (int slot = 0; slot < slots; ++slot)
                params.slicer_offset_mv[slot] = reader.number(record, 1 + slot);
        } else if (key == "thr_gain") {
            reader.expect_size(record, 2);
            params.thr_gain = reader.number(record, 1);
        } else if (key == "dac_tau_ns") {
            reader.expect_size(record, 2);
            params.dac_tau_ns = reader.number(record, 1);
        } else if (key == "gain_dac_tau_ns") {
            reader.expect_size(record, 2);
            params.gain_dac_tau_ns = reader.number(record, 1);
        } else if (key == "resolution_ps") {
            reader.expect_size(record, 3);
            params.resolution_t0_ps  = reader.number(record, 1);
            params.resolution_tau_ps = reader.number(record, 2);
        } else if (key == "resolution_limit_ps") {
            reader.expect_size(record, 2);
            params.resolution_limit_ps = reader.number(record, 1);
        } else if (key == "noise_mv_rms") {
            reader.expect_size(record, 5);
            reader.expect_label(record, 1, "chain");
            reader.expect_label(record, 3, "slicer");
            params.noise_chain_mv  = reader.number(record, 2);
            params.noise_slicer_mv = reader.number(record, 4);
        } else if (key == "jitter_ps_rms") {
            reader.expect_size(record, 2);
            params.jitter_ps = reader.number(record, 1);
        }
    }

    // Every record present
    for (const auto& name : single_keys)
        if (!seen.count(name))
            throw std::runtime_error(source + ": missing key " + name);
    for (int bank = 0; bank < banks; ++bank)
        for (int code = 0; code < code_count; ++code)
            if (!pulse_line.count({bank, code}))
                throw std::runtime_error(source + ": missing pulse " + bank_names[bank] + " " +
                                         std::to_string(characterised_codes[code]));
    for (int setting = 0; setting < 2; ++setting)
        for (int code = 0; code < code_count; ++code)
            if (!corner_line.count({setting, code}))
                throw std::runtime_error(source + ": missing loop_corner_hz " + setting_names[setting] + " " +
                                         std::to_string(characterised_codes[code]));

    // Pulses after the grid is known
    for (const Record& record : pulses) {
        reader.expect_size(record, 3 + params.pulse_count);
        int bank = reader.label_index(record, 1, bank_names, banks);
        int code = reader.characterised(record, 2);
        auto& samples = params.pulse[bank][code];
        samples.resize(params.pulse_count);
        for (std::size_t i = 0; i < params.pulse_count; ++i)
            samples[i] = reader.number(record, 3 + i);
    }

    check_params(params);
    return params;
}

Params read_params(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read parameters file " + path);
    std::stringstream text;
    text << in.rdbuf();
    return parse_params(text.str(), path);
}

void check_params(const Params& params)
{
    auto need = [](bool ok, const std::string& what) {
        if (!ok)
            throw std::runtime_error("parameters: " + what);
    };
    need(!params.corner.empty(), "corner is empty");
    need(params.ui_ps > 0, "ui_ps must be positive");
    need(params.launch_mvppd > 0, "launch_mvppd must be positive");
    for (double delay : params.aperture_delay_ps)
        need(std::fabs(delay) < params.ui_ps, "an aperture delay must lie within one UI of the clock crossing");
    need(params.pulse_step_ps > 0, "pulse grid step must be positive");
    need(params.pulse_count >= 2, "pulse grid needs two samples or more");
    for (int bank = 0; bank < banks; ++bank)
        for (int code = 0; code < code_count; ++code)
            need(params.pulse[bank][code].size() == params.pulse_count, "a pulse does not match the grid");
    need(params.transfer_cubic >= 0, "transfer_cubic must not be negative");
    need(params.ac_corner_hz > 0, "ac_corner_hz must be positive");
    for (const auto& setting : params.loop_corner_hz)
        for (double corner : setting)
            need(corner > 0, "every loop corner must be positive");
    need(params.thr_gain > 0, "thr_gain must be positive");
    for (double factor : params.thr_gain_factor)
        need(factor > 0 && std::isfinite(factor), "every slicer's threshold gain factor must be positive");
    need(params.dac_tau_ns > 0, "dac_tau_ns must be positive");
    need(params.gain_dac_tau_ns > 0, "gain_dac_tau_ns must be positive");
    need(params.resolution_tau_ps >= 0, "resolution tau must not be negative");
    need(params.resolution_limit_ps > 0, "resolution_limit_ps must be positive");
    need(params.noise_chain_mv >= 0 && params.noise_slicer_mv >= 0, "noise must not be negative");
    need(params.jitter_ps >= 0, "jitter must not be negative");
}

// ============================================================================
// Writer
// ============================================================================

std::string format_params(const Params& params)
{
    check_params(params);
    std::ostringstream out;
    out << "corner               " << params.corner << "\n"
        << "ui_ps                " << fmt(params.ui_ps) << "\n"
        << "launch_mvppd         " << fmt(params.launch_mvppd) << "\n"
        << "clock_delay_ps       even " << fmt(params.clock_delay_ps[even]) << " odd " << fmt(params.clock_delay_ps[odd]) << "\n"
        << "aperture_delay_ps    even " << fmt(params.aperture_delay_ps[even]) << " odd " << fmt(params.aperture_delay_ps[odd])
        << "\n"
        << "pulse_grid_ps        " << fmt(params.pulse_start_ps) << " " << fmt(params.pulse_step_ps) << " "
        << params.pulse_count << "\n";
    for (int bank = 0; bank < banks; ++bank)
        for (int code = 0; code < code_count; ++code) {
            out << "pulse " << bank_names[bank] << " " << characterised_codes[code];
            for (double value : params.pulse[bank][code])
                out << " " << fmt(value, 7);
            out << "\n";
        }
    out << "transfer_cubic       " << fmt(params.transfer_cubic) << "\n"
        << "ac_corner_hz         " << fmt(params.ac_corner_hz) << "\n";
    for (int setting : {fast, slow})
        for (int code = 0; code < code_count; ++code)
            out << "loop_corner_hz       " << setting_names[setting] << " " << characterised_codes[code] << " "
                << fmt(params.loop_corner_hz[setting][code]) << "\n";
    out << "preset_offset_mv     " << fmt(params.preset_offset_mv) << "\n"
        << "pair_offset_step_mv  " << fmt(params.pair_offset_step_mv) << "\n"
        << "slicer_offset_mv    ";
    for (double offset : params.slicer_offset_mv)
        out << " " << fmt(offset);
    out << "\n"
        << "thr_gain             " << fmt(params.thr_gain) << "\n"
        << "dac_tau_ns           " << fmt(params.dac_tau_ns) << "\n"
        << "gain_dac_tau_ns      " << fmt(params.gain_dac_tau_ns) << "\n"
        << "resolution_ps        " << fmt(params.resolution_t0_ps) << " " << fmt(params.resolution_tau_ps) << "\n"
        << "resolution_limit_ps  " << fmt(params.resolution_limit_ps) << "\n"
        << "noise_mv_rms         chain " << fmt(params.noise_chain_mv) << " slicer " << fmt(params.noise_slicer_mv) << "\n"
        << "jitter_ps_rms        " << fmt(params.jitter_ps) << "\n";
    return out.str();
}

void write_params(const std::string& path, const Params& params)
{
    const std::string text = format_params(params);
    std::ofstream out(path);
    out << text;
    out.close();
    if (!out)
        throw std::runtime_error("cannot write parameters file " + path);
}

}  // namespace model
