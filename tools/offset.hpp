// ----------------------------------------------------------------------------
// offset.hpp  --  run tables and spreads of the offset bench
// ----------------------------------------------------------------------------

#pragma once

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <fstream>
#include <iomanip>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace offset {

// ============================================================================
// Run table
// ============================================================================

// One operating point a row, named by its mismatch seed and gain code. Seed 0
// is the run without mismatch, the nominal that every seed is held against.
struct RunTable {
    std::vector<std::string>         names;   // one a column, after seed and code
    std::vector<int>                 seed;
    std::vector<int>                 code;
    std::vector<std::vector<double>> value;   // [row][column], V

    std::size_t column(const std::string& name) const {
        for (std::size_t k = 0; k < names.size(); ++k)
            if (names[k] == name)
                return k;
        throw std::invalid_argument("the run table has no column " + name);
    }
};

inline void write_run_table(const std::string& path, const RunTable& table) {
    std::ofstream out(path);
    out << "# seed code";
    for (const std::string& name : table.names)
        out << " " << name;
    out << "\n" << std::setprecision(10);
    for (std::size_t row = 0; row < table.seed.size(); ++row) {
        out << table.seed[row] << " " << table.code[row];
        for (double value : table.value.at(row))
            out << " " << value;
        out << "\n";
    }
    if (!out)
        throw std::runtime_error("cannot write " + path);
}

// The header names the columns. Every row must hold a seed, a code and one
// finite number a column, and no seed and code may repeat.
inline RunTable read_run_table(const std::string& path) {
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read " + path);
    RunTable table;
    std::set<std::pair<int, int>> seen;
    std::string line;
    std::size_t number = 0;
    bool header = false;
    while (std::getline(in, line)) {
        ++number;
        const std::string where = path + ", line " + std::to_string(number);
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::istringstream fields(line);
        if (!header) {
            std::string hash, seed, code, name;
            fields >> hash >> seed >> code;
            if (hash != "#" || seed != "seed" || code != "code")
                throw std::runtime_error(where + ": no '# seed code' header");
            while (fields >> name)
                table.names.push_back(name);
            if (table.names.empty())
                throw std::runtime_error(where + ": the header names no column");
            header = true;
            continue;
        }
        std::vector<std::string> tokens;
        std::string token;
        while (fields >> token)
            tokens.push_back(token);
        if (tokens.size() != table.names.size() + 2)
            throw std::runtime_error(where + ": " + std::to_string(tokens.size()) + " fields for " +
                                     std::to_string(table.names.size() + 2));
        std::vector<long> index(2);
        for (std::size_t k = 0; k < 2; ++k) {
            std::size_t used = 0;
            try {
                index[k] = std::stol(tokens[k], &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used != tokens[k].size() || index[k] < 0)
                throw std::runtime_error(where + ": '" + tokens[k] + "' is not a seed or code");
        }
        std::vector<double> values;
        for (std::size_t k = 2; k < tokens.size(); ++k) {
            std::size_t used = 0;
            double value = NAN;
            try {
                value = std::stod(tokens[k], &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used != tokens[k].size() || !std::isfinite(value))
                throw std::runtime_error(where + ": '" + tokens[k] + "' is not a finite number");
            values.push_back(value);
        }
        if (!seen.insert({static_cast<int>(index[0]), static_cast<int>(index[1])}).second)
            throw std::runtime_error(where + ": seed " + tokens[0] + " at code " + tokens[1] + " repeats");
        table.seed.push_back(static_cast<int>(index[0]));
        table.code.push_back(static_cast<int>(index[1]));
        table.value.push_back(values);
    }
    if (!header)
        throw std::runtime_error(path + " is empty");
    return table;
}

// ============================================================================
// Spread against the nominal
// ============================================================================

struct Spread {
    double      nominal = 0;   // seed 0 at the lowest code
    double      mean    = 0;   // over every seed and code
    double      sigma   = 0;   // the largest over the codes, each over its seeds
    double      worst   = 0;   // signed, from the nominal of the same code
    int         worst_seed = 0;
    int         worst_code = 0;
};

// Each code needs its nominal and two seeds or more
inline Spread spread_of(const RunTable& table, const std::string& name) {
    const std::size_t column = table.column(name);
    std::vector<int> codes;
    std::map<int, double> nominal;
    std::map<int, std::vector<double>> runs;
    for (std::size_t row = 0; row < table.seed.size(); ++row) {
        const int code = table.code[row];
        if (nominal.count(code) == 0 && runs.count(code) == 0)
            codes.push_back(code);
        if (table.seed[row] == 0)
            nominal[code] = table.value[row][column];
        else
            runs[code].push_back(table.value[row][column]);
    }
    if (codes.empty())
        throw std::invalid_argument("the run table has no rows");

    Spread spread;
    double sum = 0;
    std::size_t count = 0;
    for (int code : codes) {
        if (nominal.count(code) == 0)
            throw std::invalid_argument("code " + std::to_string(code) + " has no run without mismatch");
        const std::vector<double>& values = runs[code];
        if (values.size() < 2)
            throw std::invalid_argument("code " + std::to_string(code) + " has " + std::to_string(values.size()) +
                                        " seeds, a spread needs two or more");
        double code_sum = 0;
        for (double value : values)
            code_sum += value;
        const double code_mean = code_sum / values.size();
        double square = 0;
        for (double value : values)
            square += (value - code_mean) * (value - code_mean);
        spread.sigma = std::max(spread.sigma, std::sqrt(square / (values.size() - 1)));
        sum += code_sum;
        count += values.size();
    }
    for (std::size_t row = 0; row < table.seed.size(); ++row) {
        if (table.seed[row] == 0)
            continue;
        const double deviation = table.value[row][column] - nominal[table.code[row]];
        if (std::fabs(deviation) > std::fabs(spread.worst)) {
            spread.worst = deviation;
            spread.worst_seed = table.seed[row];
            spread.worst_code = table.code[row];
        }
    }
    spread.nominal = nominal.begin()->second;
    spread.mean = sum / count;
    return spread;
}

// A spread as a percentage of a reference, for example a stage's load drop
inline double percent_of(double value, double reference) {
    if (!(reference > 0) || !std::isfinite(value))
        throw std::invalid_argument("a percentage needs a positive reference and a finite value");
    return 100 * value / reference;
}

// ============================================================================
// Fixed mismatch case
// ============================================================================

// A threshold offset on one named device of the chain. Every device that a
// case does not name stays at zero.
struct CaseDevice {
    std::string instance;    // as the chain names it, for example xvga1
    std::string device;      // inside its subcircuit, for example ntailp
    double      delvtrand;   // V
};

// One device a row: instance, device and the offset in mV. '#' starts a
// comment. Names hold lower-case letters, digits and '_' only, since ngspice
// alters devices by their lower-case paths.
inline std::vector<CaseDevice> read_case(const std::string& path) {
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read " + path);
    const auto plain_name = [](const std::string& name) {
        return !name.empty() && std::all_of(name.begin(), name.end(), [](char c) {
            return (c >= 'a' && c <= 'z') || (c >= '0' && c <= '9') || c == '_';
        });
    };
    std::vector<CaseDevice> devices;
    std::set<std::pair<std::string, std::string>> seen;
    std::string line;
    std::size_t number = 0;
    while (std::getline(in, line)) {
        ++number;
        const std::string where = path + ", line " + std::to_string(number);
        const auto hash = line.find('#');
        std::istringstream fields(hash == std::string::npos ? line : line.substr(0, hash));
        std::vector<std::string> tokens;
        for (std::string token; fields >> token;)
            tokens.push_back(token);
        if (tokens.empty())
            continue;
        if (tokens.size() != 3)
            throw std::runtime_error(where + ": " + std::to_string(tokens.size()) + " fields for instance, device and mV");
        if (!plain_name(tokens[0]) || !plain_name(tokens[1]))
            throw std::runtime_error(where + ": '" + tokens[0] + " " + tokens[1] + "' is not a device path");
        std::size_t used = 0;
        double millivolts = NAN;
        try {
            millivolts = std::stod(tokens[2], &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != tokens[2].size() || !std::isfinite(millivolts))
            throw std::runtime_error(where + ": '" + tokens[2] + "' is not a finite number of mV");
        if (!seen.insert({tokens[0], tokens[1]}).second)
            throw std::runtime_error(where + ": " + tokens[0] + "." + tokens[1] + " repeats");
        devices.push_back({tokens[0], tokens[1], millivolts * 1e-3});
    }
    if (devices.empty())
        throw std::runtime_error(path + " names no device");
    return devices;
}

// The ngspice path of a case device
inline std::string device_path(const CaseDevice& device) {
    return "@n." + device.instance + "." + device.device + "[delvtrand]";
}

// ============================================================================
// Balancing loop state
// ============================================================================

// The integrator output counts as railed within this distance of ground or
// vdd, where the injection pair is wholly steered and the loop is open
constexpr double rail_distance = 0.05;   // V

struct LoopState {
    double vint = 0;   // V, integrator output, gate of the injp device
    double vref = 0;   // V, gate of the injn device
    double injp = 0;   // A, drain current of the injp device
    double injn = 0;   // A
};

// The injection tail's share on injp less its share on injn, from -1 to +1.
// A negative steer takes current off injp, so it raises the CTLE output p.
// A device wholly off may read a leakage of either sign, which counts as zero.
inline double steer(const LoopState& state) {
    constexpr double leakage = 1e-9;   // A
    if (!std::isfinite(state.injp) || !std::isfinite(state.injn) || state.injp < -leakage || state.injn < -leakage)
        throw std::invalid_argument("the injection currents must be finite and not negative");
    const double p = std::max(0.0, state.injp), n = std::max(0.0, state.injn);
    if (!(p + n > leakage))
        throw std::invalid_argument("the injection pair carries no current");
    return (p - n) / (p + n);
}

inline bool at_rail(const LoopState& state, double vdd) {
    if (!std::isfinite(state.vint) || !(vdd > 2 * rail_distance))
        throw std::invalid_argument("the integrator output and the supply must be finite, the supply above the rail distances");
    return state.vint < rail_distance || state.vint > vdd - rail_distance;
}

}  // namespace offset
