// ----------------------------------------------------------------------------
// trim.hpp  --  slicer trim plan, readings and threshold figures
// ----------------------------------------------------------------------------

#pragma once

#include "lanelib.hpp"

#include <algorithm>
#include <array>
#include <cctype>
#include <cmath>
#include <cstddef>
#include <cstdio>
#include <limits>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace trim {

// ============================================================================
// Threshold codes
// ============================================================================

constexpr int code_low  = 0;
constexpr int code_high = 255;
constexpr int code_zero = 128;
constexpr int code_bits = 8;

constexpr int slots      = 7;   // e0 e1 e2 o0 o1 o2 err, as bench::slot_names
constexpr int error_slot = 6;

inline void need_decision(int decision) {
    if (decision != 0 && decision != 1)
        throw std::invalid_argument("a decision is " + std::to_string(decision) + ", not 0 or 1");
}

inline int clamp_code(int code) { return std::clamp(code, code_low, code_high); }

// Code from the decisions of a successive approximation at zero input, MSB
// first. A slicer reads 1 while its code is below the trip, so each bit is
// kept after a 1, and the code is the last one that reads 1.
inline int sar_code(const std::vector<int>& decisions) {
    if (decisions.size() != static_cast<std::size_t>(code_bits))
        throw std::invalid_argument("a code search needs " + std::to_string(code_bits) + " decisions, not " +
                                    std::to_string(decisions.size()));
    int code = 0;
    for (int k = 0; k < code_bits; ++k) {
        need_decision(decisions[k]);
        code |= decisions[k] << (code_bits - 1 - k);
    }
    return code;
}

// Code that the search applies for its test of `bit`, after the decisions
// on the bits above it
inline int sar_trial(const std::vector<int>& decisions, int bit) {
    if (bit < 0 || bit >= code_bits || decisions.size() != static_cast<std::size_t>(code_bits - 1 - bit))
        throw std::invalid_argument("no trial code for bit " + std::to_string(bit));
    int code = 1 << bit;
    for (int k = 0; k < code_bits - 1 - bit; ++k) {
        need_decision(decisions[k]);
        code |= decisions[k] << (code_bits - 1 - k);
    }
    return code;
}

// Up after a 1, down after a 0, held at the range's ends
inline int sign_sign_step(int code, int decision) {
    need_decision(decision);
    if (code < code_low || code > code_high)
        throw std::invalid_argument("code " + std::to_string(code) + " is outside the DAC range");
    return std::clamp(code + (decision ? 1 : -1), code_low, code_high);
}

// True when every step flips the decision and the codes alternate between
// two adjacent codes, 1 on the lower and 0 on the upper
inline bool even_toggle(const std::vector<int>& codes, const std::vector<int>& decisions) {
    if (codes.size() != decisions.size())
        throw std::invalid_argument("sign-sign codes and decisions differ in count");
    if (codes.size() < 2)
        throw std::invalid_argument("an even toggle needs two steps or more");
    for (std::size_t k = 0; k < codes.size(); ++k) {
        need_decision(decisions[k]);
        if (k + 1 < codes.size() && codes[k + 1] != sign_sign_step(codes[k], decisions[k]))
            return false;
        if (k > 0 && decisions[k] == decisions[k - 1])
            return false;
    }
    const int lower = *std::min_element(codes.begin(), codes.end());
    for (std::size_t k = 0; k < codes.size(); ++k)
        if (codes[k] - lower > 1 || decisions[k] != (codes[k] == lower ? 1 : 0))
            return false;
    return true;
}

// ============================================================================
// Plan of one run
// ============================================================================

// Levels at the slicer input, in the order of the eye, and each data
// slicer's pair of them: slicer 0 of a bank sits between levels 0 and 1,
// slicer 1 between 1 and 2, slicer 2 between 2 and 3
constexpr std::array<double, 4> levels     = {-150e-3, -50e-3, 50e-3, 150e-3};
constexpr double                code_step  = 2e-3;   // V a code at the slicer input, as planned
constexpr int                   unknown    = std::numeric_limits<int>::min();

// The bank input is held at each level in this order, so that the outer
// windows can be placed from the inner codes. The inner searches cover 16
// codes around the trim code +-25, which holds threshold gains of 0.78 to
// 1.47. The outer ones cover 32 codes around three times the inner code's
// distance from the trim code, because the slicer's curve puts the outer
// codes up to 7 codes off that line.
constexpr std::array<int, 4> hold_order = {1, 2, 0, 3};
constexpr std::array<int, 4> level_bits = {5, 4, 4, 5};

// Inputs of the sweep at the trim codes, which trip within about one code
// below zero; 0.75 mV apart, so a trip reads to +-0.375 mV
constexpr std::array<double, 6> sweep_inputs = {0.75e-3, 0, -0.75e-3, -1.5e-3, -2.25e-3, -3e-3};
constexpr double                sweep_closure = 0.8e-3;

// Trip at the calibrated code: 8, 4, 2 and 1 mV steps from the level
// midpoint, 15 mV each side, so a trip reads to +-0.5 mV
constexpr int    trip_tests   = 5;
constexpr double trip_step    = 8e-3;
constexpr double trip_closure = 1.1e-3;

enum class Role { lead, zero_test, toggle_up, toggle_down, sweep, level_test, trip_test };

struct Period {
    Role role  = Role::lead;
    int  bit   = -1;   // zero_test, level_test
    int  level = -1;   // level_test
    int  test  = -1;   // sweep, trip_test, from 0
    int  slot  = -1;   // trip_test
};

struct BankPlan {
    std::vector<int>    slots;   // data slicers, then the error slicer on the even bank
    std::vector<Period> period;
};

struct Plan {
    std::array<BankPlan, 2> bank;
    std::size_t             periods = 0;
};

inline void need_slot(int slot) {
    if (slot < 0 || slot >= slots)
        throw std::invalid_argument("no slicer " + std::to_string(slot));
}

inline void need_level(int level) {
    if (level < 0 || level >= static_cast<int>(levels.size()))
        throw std::invalid_argument("no level " + std::to_string(level));
}

// Lower level of a data slicer's pair
inline int pair_low(int slot) {
    need_slot(slot);
    if (slot == error_slot)
        throw std::invalid_argument("the error slicer has no level pair");
    return slot % 3;
}

inline double level_midpoint(int slot) { return (levels[pair_low(slot)] + levels[pair_low(slot) + 1]) / 2; }

// The error slicer searches every level for the mapped thresholds
inline bool uses_level(int slot, int level) {
    need_level(level);
    return slot == error_slot || level == pair_low(slot) || level == pair_low(slot) + 1;
}

// Nominal distance of a level from the trim code, in codes
inline int nominal_codes(int level) {
    need_level(level);
    return static_cast<int>(std::lround(levels[level] / code_step));
}

// Lowest code of a level's search window. An outer window needs the inner
// level's code on its own side.
inline int level_base(int level, int zero, const std::array<int, 4>& found) {
    need_level(level);
    if (zero == unknown)
        throw std::invalid_argument("a level window needs the trim code");
    const int half = 1 << (level_bits[level] - 1);
    if (level == 1 || level == 2)
        return zero + nominal_codes(level) - half;
    const int inner = level == 0 ? 1 : 2;
    if (found[inner] == unknown)
        throw std::invalid_argument("the outer window of level " + std::to_string(level) + " needs the inner code");
    return zero + 3 * (found[inner] - zero) - half;
}

inline Plan trim_plan() {
    Plan plan;
    const std::array<std::vector<int>, 2> data = {{{0, 1, 2}, {3, 4, 5}}};
    for (int b = 0; b < 2; ++b) {
        BankPlan& bank = plan.bank[b];
        bank.slots = data[b];
        if (b == 0)
            bank.slots.push_back(error_slot);
        auto add = [&](Period period) { bank.period.push_back(period); };
        add({Role::lead});
        for (int bit = code_bits - 1; bit >= 0; --bit)
            add({Role::zero_test, bit});
        add({Role::toggle_up});
        add({Role::toggle_down});
        for (int test = 0; test < static_cast<int>(sweep_inputs.size()); ++test)
            add({Role::sweep, -1, -1, test});
        for (int level : hold_order)
            for (int bit = level_bits[level] - 1; bit >= 0; --bit)
                add({Role::level_test, bit, level});
        for (int slot : data[b])
            for (int test = 0; test < trip_tests; ++test)
                add({Role::trip_test, -1, -1, test, slot});
    }
    if (plan.bank[0].period.size() != plan.bank[1].period.size())
        throw std::logic_error("the two banks' plans differ in length");
    plan.periods = plan.bank[0].period.size();
    return plan;
}

// Input of a period at the slicer input: zero, a sweep point, a held level,
// or the searched slicer's level midpoint, from which the search steps
inline double planned_input(const Period& period) {
    switch (period.role) {
    case Role::sweep:
        return sweep_inputs.at(period.test);
    case Role::level_test:
        return levels.at(period.level);
    case Role::trip_test:
        return level_midpoint(period.slot);
    default:
        return 0;
    }
}

// Step after trip test `test`; none after the last
inline double trip_step_after(int test) {
    if (test < 0 || test >= trip_tests)
        throw std::invalid_argument("no trip test " + std::to_string(test));
    return test + 1 < trip_tests ? trip_step / std::pow(2.0, test) : 0.0;
}

inline double trip_reach() {
    double total = 0;
    for (int test = 0; test < trip_tests; ++test)
        total += trip_step_after(test);
    return total;
}

// ============================================================================
// Bank readings
// ============================================================================

struct BankReadings {
    std::vector<double>              edge;       // s
    std::vector<double>              input;      // V, differential at the edge
    std::vector<double>              shown;      // V, at the slicer input through the bank buffer, where known
    std::vector<std::vector<int>>    decision;   // per output, per edge
    std::vector<std::vector<double>> level;      // per level column, per edge
};

// A bank at the first `count` rising edges of its clock from `from` on: the
// differential input and each level column at each edge, and each slicer's
// output read `delay` after it against half the supply
inline BankReadings read_bank(const lane::WaveTable& table, std::size_t input_p, std::size_t input_n, std::size_t clock,
                              const std::vector<std::size_t>& outputs, const std::vector<std::size_t>& levels,
                              double half_supply, double from, double delay, std::size_t count) {
    if (!(half_supply > 0) || !(delay > 0) || count == 0)
        throw std::invalid_argument("bank readings need a supply, a read delay and a count");
    const lane::Waveform input = lane::difference(table.signal(input_p), table.signal(input_n));
    const std::vector<double> edges = lane::rising_crossings(table.signal(clock), half_supply, from);
    if (edges.size() < count)
        throw std::runtime_error("the clock has " + std::to_string(edges.size()) + " rising edges for " +
                                 std::to_string(count) + " readings");
    BankReadings readings;
    readings.edge.assign(edges.begin(), edges.begin() + count);
    readings.decision.assign(outputs.size(), {});
    readings.level.assign(levels.size(), {});
    std::vector<lane::Waveform> output, level;
    for (std::size_t index : outputs)
        output.push_back(table.signal(index));
    for (std::size_t index : levels)
        level.push_back(table.signal(index));
    for (double edge : readings.edge) {
        readings.input.push_back(lane::sample(input, edge));
        for (std::size_t s = 0; s < outputs.size(); ++s)
            readings.decision[s].push_back(lane::sample(output[s], edge + delay) > half_supply ? 1 : 0);
        for (std::size_t s = 0; s < levels.size(); ++s)
            readings.level[s].push_back(lane::sample(level[s], edge));
    }
    return readings;
}

// A measured transfer, by linear interpolation between its points, whose
// inputs must rise; outside them it is not extrapolated
struct Curve {
    std::vector<double> input;
    std::vector<double> output;

    double at(double x) const {
        if (input.size() != output.size() || input.size() < 2)
            throw std::invalid_argument("a curve needs matching inputs and outputs, two or more");
        for (std::size_t k = 0; k < input.size(); ++k) {
            if (!std::isfinite(input[k]) || !std::isfinite(output[k]))
                throw std::invalid_argument("a curve point is not finite");
            if (k > 0 && !(input[k] > input[k - 1]))
                throw std::invalid_argument("a curve's inputs do not rise");
        }
        if (!std::isfinite(x) || x < input.front() || x > input.back())
            throw std::invalid_argument("an input lies outside the curve");
        const std::size_t k = std::upper_bound(input.begin(), input.end(), x) - input.begin();
        const std::size_t upper = std::min(k, input.size() - 1), lower = upper - 1;
        return output[lower] + (x - input[lower]) * (output[upper] - output[lower]) / (input[upper] - input[lower]);
    }
};

// ============================================================================
// Statistics
// ============================================================================

inline double mean(const std::vector<double>& values) {
    if (values.empty())
        throw std::invalid_argument("a mean of no values");
    double sum = 0;
    for (double value : values) {
        if (!std::isfinite(value))
            throw std::invalid_argument("a value is not finite");
        sum += value;
    }
    return sum / values.size();
}

// Sample standard deviation
inline double sigma(const std::vector<double>& values) {
    if (values.size() < 2)
        throw std::invalid_argument("a sigma needs two values or more");
    const double centre = mean(values);
    double sum = 0;
    for (double value : values)
        sum += (value - centre) * (value - centre);
    return std::sqrt(sum / (values.size() - 1));
}

// ============================================================================
// Node states
// ============================================================================

using NodeVolts = std::map<std::string, double>;

inline double read_number(const std::string& text, const std::string& where) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || !std::isfinite(value))
        throw std::runtime_error(where + " holds no number: " + text);
    return value;
}

// An operating point printed as "node = value" lines
inline NodeVolts read_operating_point(const std::string& printed) {
    std::istringstream in(printed);
    NodeVolts volts;
    std::string line;
    std::size_t number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream fields(line);
        std::string node, equals, value, extra;
        if (!(fields >> node))
            continue;
        if (!(fields >> equals >> value) || equals != "=" || (fields >> extra))
            throw std::runtime_error("operating point line " + std::to_string(number) + " is not \"node = value\": " + line);
        volts[node] = read_number(value, "operating point line " + std::to_string(number));
    }
    if (volts.empty())
        throw std::runtime_error("the operating point names no node");
    return volts;
}

// The first point of a wrdata table of every vector, written with its
// vector names as a header
inline NodeVolts read_first_point(const std::string& table) {
    std::istringstream in(table);
    std::string header, first;
    if (!std::getline(in, header) || !std::getline(in, first))
        throw std::runtime_error("the state table holds no header and first point");
    std::istringstream names(header), values(first);
    NodeVolts volts;
    std::string name, value;
    while (names >> name) {
        if (!(values >> value))
            throw std::runtime_error("the state table's first point has fewer values than names");
        if (name != "time")
            volts[name] = read_number(value, "the state table's " + name);
    }
    if (values >> value)
        throw std::runtime_error("the state table's first point has more values than names");
    if (volts.empty())
        throw std::runtime_error("the state table names no vector");
    return volts;
}

inline double node_volts(const NodeVolts& volts, const std::string& node) {
    const auto at = volts.find(node);
    if (at == volts.end())
        throw std::runtime_error("the operating point has no node " + node);
    return at->second;
}

// .ic lines for the nodes of `base`, each taken from `own` where that holds
// it, leaving out branch currents, device-internal nodes and `driven` ones
inline std::string initial_conditions(const NodeVolts& base, const NodeVolts& own, const std::regex& driven) {
    std::ostringstream out;
    for (const auto& [node, value] : base) {
        if (node.find('#') != std::string::npos || std::regex_match(node, driven))
            continue;
        const auto at = own.find(node);
        char text[40];
        std::snprintf(text, sizeof text, "%.10g", at == own.end() ? value : at->second);
        out << ".ic v(" << node << ")=" << text << "\n";
    }
    return out.str();
}

// ============================================================================
// Trips
// ============================================================================

enum class Beyond { none, below, above };

struct Trip {
    double value  = std::numeric_limits<double>::quiet_NaN();   // V
    Beyond beyond = Beyond::none;
    double spread = 0;   // V, half the gap between the last 0 and 1 where it exceeds the closure
};

// Middle of the highest input that read 0 and the lowest that read 1. Where
// the two overlap, the middle of the overlap; the gap between them must stay
// within `closure`. A gap or overlap up to `widest` (no wider than `closure`
// unless given) is a wide trip, whose spread, half the gap, the residuals
// count against it. A search that read the same at every test left the range
// it covered, and its trip is the outermost input tested, marked beyond.
inline Trip read_trip(const std::vector<double>& input, const std::vector<int>& decision, double closure,
                      double widest = 0) {
    if (input.size() != decision.size() || input.size() < 2)
        throw std::invalid_argument("a trip needs matching inputs and decisions, two or more");
    if (!(closure > 0))
        throw std::invalid_argument("a trip needs a closure");
    double highest_zero = -INFINITY, lowest_one = INFINITY;
    for (std::size_t k = 0; k < input.size(); ++k) {
        need_decision(decision[k]);
        if (!std::isfinite(input[k]))
            throw std::invalid_argument("an input is not finite");
        if (decision[k] == 0)
            highest_zero = std::max(highest_zero, input[k]);
        else
            lowest_one = std::min(lowest_one, input[k]);
    }
    if (!std::isfinite(highest_zero))
        return {*std::min_element(input.begin(), input.end()), Beyond::below};
    if (!std::isfinite(lowest_one))
        return {*std::max_element(input.begin(), input.end()), Beyond::above};
    const double gap = std::fabs(lowest_one - highest_zero);
    if (gap > std::max(closure, widest))
        throw std::runtime_error("the search left " + std::to_string((lowest_one - highest_zero) * 1e3) +
                                 " mV between its last 0 and 1");
    return {(highest_zero + lowest_one) / 2, Beyond::none, gap > closure ? gap / 2 : 0.0};
}

// ============================================================================
// Codes of one slicer through the plan
// ============================================================================

// Each slicer's code at every period follows from its own decisions so far,
// and the bench's fixture applies the same rules
struct SlotCodes {
    int                              slot = 0;
    std::vector<int>                 zero_decisions;
    int                              zero = unknown;   // trim code
    std::array<std::vector<int>, 4>  level_decisions;
    std::array<int, 4>               base{unknown, unknown, unknown, unknown};
    std::array<int, 4>               found{unknown, unknown, unknown, unknown};   // highest code that reads 1
    std::array<bool, 4>              edge{};   // found at an end of its window or of the DAC

    explicit SlotCodes(int slicer) : slot(slicer) { need_slot(slicer); }

    // Midpoint of the two level codes, each taken as the middle of its
    // toggle and rounded down, as CAL sets it
    int calibrated() const {
        const int low = pair_low(slot);
        if (found[low] == unknown || found[low + 1] == unknown)
            throw std::invalid_argument("slicer " + std::to_string(slot) + " has no code at one of its levels");
        return clamp_code(static_cast<int>(std::floor((found[low] + found[low + 1] + 1) / 2.0)));
    }

    int code(const Period& period) const {
        switch (period.role) {
        case Role::lead:
            return code_zero;
        case Role::zero_test:
            return sar_trial(zero_decisions, period.bit);
        case Role::toggle_up:
            return clamp_code(need_zero() + 1);
        case Role::toggle_down:
        case Role::sweep:
            return need_zero();
        case Role::level_test: {
            if (!uses_level(slot, period.level))
                return need_zero();
            const int bits = level_bits[period.level];
            const std::vector<int>& decisions = level_decisions[period.level];
            if (period.bit < 0 || period.bit >= bits || decisions.size() != static_cast<std::size_t>(bits - 1 - period.bit))
                throw std::invalid_argument("no trial for bit " + std::to_string(period.bit) + " of level " +
                                            std::to_string(period.level));
            int offset = 1 << period.bit;
            for (int k = 0; k < bits - 1 - period.bit; ++k)
                offset |= decisions[k] << (bits - 1 - k);
            return clamp_code(level_base(period.level, need_zero(), found) + offset);
        }
        case Role::trip_test:
            return slot == error_slot ? need_zero() : calibrated();
        }
        throw std::logic_error("a period has no role");
    }

    void decide(const Period& period, int decision) {
        need_decision(decision);
        if (period.role == Role::zero_test) {
            zero_decisions.push_back(decision);
            if (zero_decisions.size() == static_cast<std::size_t>(code_bits))
                zero = sar_code(zero_decisions);
        } else if (period.role == Role::level_test && uses_level(slot, period.level)) {
            std::vector<int>& decisions = level_decisions[period.level];
            if (decisions.empty())
                base[period.level] = level_base(period.level, need_zero(), found);
            decisions.push_back(decision);
            const int bits = level_bits[period.level];
            if (decisions.size() == static_cast<std::size_t>(bits)) {
                int offset = 0;
                for (int k = 0; k < bits; ++k)
                    offset |= decisions[k] << (bits - 1 - k);
                found[period.level] = base[period.level] + offset;
                const int top = base[period.level] + (1 << bits) - 1;
                edge[period.level] = offset == 0 || offset == (1 << bits) - 1 || base[period.level] <= code_low ||
                                     top >= code_high;
            }
        }
    }

  private:
    int need_zero() const {
        if (zero == unknown)
            throw std::invalid_argument("slicer " + std::to_string(slot) + " has no trim code yet");
        return zero;
    }
};

// ============================================================================
// Readings of one run
// ============================================================================

struct SlotResult {
    int                zero   = unknown;
    int                toggle = 0;   // 1 for an even toggle at the trim code
    Trip               zero_trip;    // V at the slicer input, from the sweep
    std::array<int, 4> found{unknown, unknown, unknown, unknown};
    std::array<bool, 4> edge{};
    std::array<double, 4> level_input{NAN, NAN, NAN, NAN};   // V at the slicer input, each held level
    int                calibrated = unknown;
    Trip               trip;         // at the calibrated code, V at the slicer input
};

struct RunResult {
    int                            seed = 0;
    std::array<SlotResult, slots>  slot;
};

// Codes, toggles and trips of one run from both banks' readings at the
// plan's periods, bank b's slots in the order of plan.bank[b].slots, with
// the input already referred to the slicer input. The held levels and the
// calibrated trips are taken at the slicer input through the bank buffer's
// own curve where it is known, so that the curve drops out, as in CAL.
// The code each DAC was given is read back at every edge and must be the
// one that the slicer's own decisions call for.
inline RunResult read_run(const Plan& plan, const std::array<BankReadings, 2>& banks, int seed, double widest = 0) {
    RunResult run;
    run.seed = seed;
    for (int b = 0; b < 2; ++b) {
        const BankPlan& bank = plan.bank[b];
        const BankReadings& readings = banks[b];
        if (readings.input.size() != plan.periods || readings.decision.size() != bank.slots.size() ||
            readings.level.size() != bank.slots.size() || (!readings.shown.empty() && readings.shown.size() != plan.periods))
            throw std::invalid_argument("the readings of a bank do not match its plan");
        for (std::size_t s = 0; s < bank.slots.size(); ++s)
            if (readings.decision[s].size() != plan.periods || readings.level[s].size() != plan.periods)
                throw std::invalid_argument("a slicer's readings do not match the plan");
        const std::vector<double>& shown = readings.shown.empty() ? readings.input : readings.shown;
        std::array<std::vector<double>, 4> held;
        for (std::size_t m = 0; m < plan.periods; ++m)
            if (bank.period[m].role == Role::level_test)
                held.at(bank.period[m].level).push_back(shown[m]);

        for (std::size_t s = 0; s < bank.slots.size(); ++s) {
            const int slot = bank.slots[s];
            SlotCodes codes(slot);
            int up = -1, down = -1;
            std::vector<double> sweep_input, trip_input;
            std::vector<int> sweep_decision, trip_decision;
            for (std::size_t m = 0; m < plan.periods; ++m) {
                const Period& period = bank.period[m];
                const int decision = readings.decision[s][m];
                need_decision(decision);
                const int expected = codes.code(period);
                if (!(std::fabs(readings.level[s][m] - expected) < 0.3))
                    throw std::runtime_error("slicer " + std::to_string(slot) + " held code " +
                                             std::to_string(readings.level[s][m]) + " at period " + std::to_string(m) +
                                             " where its decisions call for " + std::to_string(expected));
                codes.decide(period, decision);
                if (period.role == Role::toggle_up)
                    up = decision;
                else if (period.role == Role::toggle_down)
                    down = decision;
                else if (period.role == Role::sweep) {
                    sweep_input.push_back(readings.input[m]);
                    sweep_decision.push_back(decision);
                } else if (period.role == Role::trip_test && period.slot == slot) {
                    trip_input.push_back(shown[m]);
                    trip_decision.push_back(decision);
                }
            }
            if (codes.zero == unknown || up < 0 || down < 0 || sweep_input.size() < 2)
                throw std::invalid_argument("the plan lacks a code search, a toggle or a sweep");
            SlotResult& result = run.slot[slot];
            result.zero = codes.zero;
            result.toggle = even_toggle({clamp_code(codes.zero + 1), codes.zero}, {up, down}) ? 1 : 0;
            result.zero_trip = read_trip(sweep_input, sweep_decision, sweep_closure, widest);
            result.found = codes.found;
            result.edge = codes.edge;
            for (int level = 0; level < 4; ++level) {
                if (uses_level(slot, level) && codes.found[level] == unknown)
                    throw std::invalid_argument("slicer " + std::to_string(slot) + " has no code at level " +
                                                std::to_string(level));
                result.level_input[level] = mean(held[level]);
            }
            if (slot != error_slot) {
                if (trip_input.size() != static_cast<std::size_t>(trip_tests))
                    throw std::invalid_argument("slicer " + std::to_string(slot) + " has no trip search");
                result.calibrated = codes.calibrated();
                result.trip = read_trip(trip_input, trip_decision, trip_closure, widest);
            }
        }
    }
    return run;
}

// ============================================================================
// Threshold figures
// ============================================================================

// An error of one slicer in one run. A bound is at least its value, because
// the trip or a level code behind it lies beyond its search.
enum class Kind { zero, calibrated, mapped };

struct Residual {
    int    seed   = 0;
    int    slicer = 0;
    Kind   kind   = Kind::zero;
    double value  = 0;   // V at the slicer input
    bool   bound  = false;
};

// A residual moved away from zero by the spread of a wide trip, and then a bound
inline void widen(Residual& residual, double spread) {
    if (spread > 0) {
        residual.value += std::copysign(spread, residual.value == 0 ? 1.0 : residual.value);
        residual.bound = true;
    }
}

inline const SlotResult& data_result(const RunResult& run, int slot) {
    if (slot == error_slot)
        throw std::invalid_argument("the error slicer has no calibrated threshold");
    need_slot(slot);
    return run.slot[slot];
}

// The figures' residuals of the data slicers: each trip at its trim code
// against zero input, and each trip at its calibrated code against its
// levels' midpoint
inline std::vector<Residual> run_residuals(const RunResult& run) {
    std::vector<Residual> residuals;
    for (int slot = 0; slot < slots; ++slot) {
        if (slot == error_slot)
            continue;
        const SlotResult& result = data_result(run, slot);
        if (!std::isfinite(result.zero_trip.value) || !std::isfinite(result.trip.value))
            throw std::invalid_argument("slicer " + std::to_string(slot) + " has no trip");
        Residual zero{run.seed, slot, Kind::zero, result.zero_trip.value, result.zero_trip.beyond != Beyond::none};
        widen(zero, result.zero_trip.spread);
        residuals.push_back(zero);
        const int low = pair_low(slot);
        const double midpoint = (result.level_input[low] + result.level_input[low + 1]) / 2;
        Residual calibrated{run.seed, slot, Kind::calibrated, result.trip.value - midpoint,
                            result.trip.beyond != Beyond::none || result.edge[low] || result.edge[low + 1]};
        widen(calibrated, result.trip.spread);
        residuals.push_back(calibrated);
    }
    return residuals;
}

// Codes a slicer would read the two ends of a line through its level codes
// and trim code, least squares, each code at the middle of its toggle:
// code = intercept + slope x level
struct CodeLine {
    double intercept = 0;   // codes
    double slope     = 0;   // codes a volt
};

inline CodeLine code_line(const SlotResult& result, int slot) {
    need_slot(slot);
    if (result.zero == unknown)
        throw std::invalid_argument("slicer " + std::to_string(slot) + " has no trim code");
    std::vector<double> x = {0}, y = {result.zero + 0.5};
    for (int level = 0; level < 4; ++level)
        if (uses_level(slot, level)) {
            if (result.found[level] == unknown)
                throw std::invalid_argument("slicer " + std::to_string(slot) + " has no code at level " + std::to_string(level));
            x.push_back(levels[level]);
            y.push_back(result.found[level] + 0.5);
        }
    const double mx = mean(x), my = mean(y);
    double sxy = 0, sxx = 0;
    for (std::size_t k = 0; k < x.size(); ++k) {
        sxy += (x[k] - mx) * (y[k] - my);
        sxx += (x[k] - mx) * (x[k] - mx);
    }
    if (!(sxy > 0))
        throw std::runtime_error("slicer " + std::to_string(slot) + "'s level codes do not rise with the level");
    return {my - sxy / sxx * mx, sxy / sxx};
}

// Threshold gain against code_step a code, from the slicer's own codes;
// NaN where a level code lies at its window's edge
inline double threshold_gain(const RunResult& run, int slot) {
    const SlotResult& result = run.slot.at(slot);
    for (int level = 0; level < 4; ++level)
        if (uses_level(slot, level) && result.edge[level])
            return std::numeric_limits<double>::quiet_NaN();
    return 1 / (code_line(result, slot).slope * code_step);
}

// Code that a data slicer takes from the error slicer's levels without
// calibration: its trim plus the midpoint of the error slicer's two level
// codes, measured from the error slicer's trim
inline int mapped_code(const RunResult& run, int slot) {
    const SlotResult& data = data_result(run, slot);
    const SlotResult& error = run.slot[error_slot];
    const int low = pair_low(slot);
    if (data.zero == unknown || error.zero == unknown || error.found[low] == unknown || error.found[low + 1] == unknown)
        throw std::invalid_argument("slicer " + std::to_string(slot) + " has no mapped code");
    const int midpoint = static_cast<int>(std::floor((error.found[low] + error.found[low + 1] + 1) / 2.0));
    return clamp_code(data.zero + midpoint - error.zero);
}

// Trip of a data slicer at a code, between its two level codes, against
// the midpoint of the two levels. Not a measurement: each level code stands
// for its level at the toggle's middle.
inline double interpolated_distance(const SlotResult& result, int slot, int code) {
    const int low = pair_low(slot);
    if (result.found[low] == unknown || result.found[low + 1] == unknown || result.found[low + 1] <= result.found[low])
        throw std::invalid_argument("slicer " + std::to_string(slot) + " has no rising pair of level codes");
    const double lower = result.found[low] + 0.5, upper = result.found[low + 1] + 0.5;
    const double below = result.level_input[low], above = result.level_input[low + 1];
    if (!std::isfinite(below) || !std::isfinite(above))
        throw std::invalid_argument("slicer " + std::to_string(slot) + " has no held level");
    return (code - lower) * (above - below) / (upper - lower) - (above - below) / 2;
}

// Distance of each data slicer's mapped threshold from its levels' midpoint
inline std::vector<Residual> mapped_residuals(const RunResult& run) {
    std::vector<Residual> residuals;
    for (int slot = 0; slot < slots; ++slot) {
        if (slot == error_slot)
            continue;
        const SlotResult& result = data_result(run, slot);
        const int low = pair_low(slot);
        const bool edge = result.edge[low] || result.edge[low + 1] || run.slot[error_slot].edge[low] ||
                          run.slot[error_slot].edge[low + 1];
        residuals.push_back({run.seed, slot, Kind::mapped, interpolated_distance(result, slot, mapped_code(run, slot)), edge});
    }
    return residuals;
}

// Largest magnitude; the first of equal magnitudes
inline Residual worst_of(const std::vector<Residual>& residuals) {
    if (residuals.empty())
        throw std::invalid_argument("no residuals to pick from");
    const Residual* worst = nullptr;
    for (const Residual& residual : residuals) {
        if (!std::isfinite(residual.value))
            throw std::invalid_argument("a residual is not finite");
        if (!worst || std::fabs(residual.value) > std::fabs(worst->value))
            worst = &residual;
    }
    return *worst;
}

inline std::vector<Residual> of_kind(const std::vector<Residual>& residuals, Kind kind) {
    std::vector<Residual> kept;
    for (const Residual& residual : residuals)
        if (residual.kind == kind)
            kept.push_back(residual);
    return kept;
}

// Offset that a trim code takes out, in the code step's unit
inline double raw_offset(int code, double step) {
    if (code < code_low || code > code_high)
        throw std::invalid_argument("code " + std::to_string(code) + " is outside the DAC range");
    return (code - code_zero) * step;
}

// ============================================================================
// Netlist reading
// ============================================================================

// Element lines of a subcircuit, continuations joined and comments dropped,
// with its port names
struct Subcircuit {
    std::vector<std::string> ports;
    std::vector<std::string> lines;
};

inline std::vector<std::string> words(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> out;
    std::string word;
    while (in >> word)
        out.push_back(word);
    return out;
}

inline std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

inline Subcircuit find_subcircuit(const std::string& netlist, const std::string& name) {
    std::istringstream in(netlist);
    std::vector<std::string> joined;
    std::string line;
    while (std::getline(in, line)) {
        const auto start = line.find_first_not_of(" \t");
        if (start == std::string::npos || line[start] == '*')
            continue;
        line = line.substr(start);
        const auto comment = line.find('$');
        if (comment != std::string::npos)
            line = line.substr(0, comment);
        if (line[0] == '+' && !joined.empty())
            joined.back() += " " + line.substr(1);
        else
            joined.push_back(line);
    }
    Subcircuit found;
    bool inside = false, seen = false;
    for (const std::string& text : joined) {
        const std::vector<std::string> parts = words(lower(text));
        if (parts.empty())
            continue;
        if (!inside && parts[0] == ".subckt" && parts.size() > 1 && parts[1] == name) {
            if (seen)
                throw std::runtime_error("the netlist defines " + name + " twice");
            inside = seen = true;
            for (std::size_t k = 2; k < parts.size() && parts[k].find('=') == std::string::npos; ++k)
                found.ports.push_back(parts[k]);
        } else if (inside && parts[0] == ".ends")
            inside = false;
        else if (inside)
            found.lines.push_back(text);
    }
    if (!seen)
        throw std::runtime_error("the netlist defines no subcircuit " + name);
    return found;
}

// Nets of an element line: a transistor's four, a two-terminal element's
// two, and an instance's ports before its subcircuit name
struct Element {
    char                     kind = 0;   // n, x, r, c or another letter
    std::vector<std::string> nets;
    std::string              cell;       // x: subcircuit
};

inline Element element(const std::string& line) {
    const std::vector<std::string> parts = words(lower(line));
    Element out;
    out.kind = parts.at(0)[0];
    if (out.kind == 'n') {
        if (parts.size() < 5)
            throw std::runtime_error("a transistor line has no four nets: " + line);
        out.nets.assign(parts.begin() + 1, parts.begin() + 5);
    } else if (out.kind == 'x') {
        std::size_t last = parts.size();
        while (last > 1 && parts[last - 1].find('=') != std::string::npos)
            --last;
        if (last < 3)
            throw std::runtime_error("an instance line has no nets: " + line);
        out.cell = parts[last - 1];
        out.nets.assign(parts.begin() + 1, parts.begin() + last - 1);
    } else {
        if (parts.size() < 3)
            throw std::runtime_error("an element line has no two nets: " + line);
        out.nets.assign(parts.begin() + 1, parts.begin() + 3);
    }
    return out;
}

// Which ports of a subcircuit carry current inside it (a transistor's
// drain or source, a resistor, or such a port of an instance), as against
// gates and capacitors alone
inline std::vector<bool> current_ports(const std::string& netlist, const std::string& name, int depth = 0) {
    if (depth > 8)
        throw std::runtime_error("subcircuits nest too deep under " + name);
    const Subcircuit cell = find_subcircuit(netlist, name);
    std::set<std::string> carrying;
    for (const std::string& line : cell.lines) {
        const Element part = element(line);
        if (part.kind == 'n') {
            carrying.insert(part.nets[0]);
            carrying.insert(part.nets[2]);
        } else if (part.kind == 'x') {
            const std::vector<bool> inner = current_ports(netlist, part.cell, depth + 1);
            for (std::size_t k = 0; k < part.nets.size() && k < inner.size(); ++k)
                if (inner[k])
                    carrying.insert(part.nets[k]);
        } else if (part.kind != 'c')
            carrying.insert(part.nets.begin(), part.nets.end());
    }
    std::vector<bool> out;
    for (const std::string& port : cell.ports)
        out.push_back(carrying.count(port) > 0);
    return out;
}

// A subcircuit without what nothing loaded depends on, as `renamed` with
// the same ports. An element lives when current flows from a living net
// through it; a living element's nets all live, and the loaded ports and
// their drivers live from the start. Supplies bring nothing to life.
// Capacitors stay where a net of theirs lives.
inline std::string pruned(const std::string& netlist, const std::string& name, const std::string& renamed,
                   const std::vector<std::string>& nets, const std::set<std::string>& loaded,
                   const std::set<std::string>& supplies) {
    const Subcircuit cell = find_subcircuit(netlist, name);
    if (cell.ports.size() != nets.size())
        throw std::runtime_error(name + " has " + std::to_string(cell.ports.size()) + " ports, the bench connects " +
                                 std::to_string(nets.size()));
    std::set<std::string> rails, living;
    for (std::size_t k = 0; k < nets.size(); ++k) {
        if (supplies.count(nets[k]))
            rails.insert(cell.ports[k]);
        else if (loaded.count(nets[k]))
            living.insert(cell.ports[k]);
    }
    std::vector<Element> parts;
    std::vector<std::vector<std::string>> carrying;
    for (const std::string& line : cell.lines) {
        parts.push_back(element(line));
        const Element& part = parts.back();
        std::vector<std::string> through;
        if (part.kind == 'n')
            through = {part.nets[0], part.nets[2]};
        else if (part.kind == 'x') {
            const std::vector<bool> inner = current_ports(netlist, part.cell);
            for (std::size_t k = 0; k < part.nets.size() && k < inner.size(); ++k)
                if (inner[k])
                    through.push_back(part.nets[k]);
        } else if (part.kind != 'c')
            through = part.nets;
        carrying.push_back(through);
    }
    std::vector<bool> alive(parts.size(), false);
    for (bool grew = true; grew;) {
        grew = false;
        for (std::size_t k = 0; k < parts.size(); ++k) {
            if (alive[k] || !std::any_of(carrying[k].begin(), carrying[k].end(),
                                         [&](const std::string& net) { return living.count(net) && !rails.count(net); }))
                continue;
            alive[k] = grew = true;
            for (const std::string& net : parts[k].nets)
                if (!rails.count(net))
                    living.insert(net);
        }
    }
    std::ostringstream out;
    out << ".subckt " << renamed;
    for (const std::string& port : cell.ports)
        out << " " << port;
    out << "\n";
    std::size_t kept = 0;
    for (std::size_t k = 0; k < parts.size(); ++k) {
        const bool load = parts[k].kind == 'c' && std::any_of(parts[k].nets.begin(), parts[k].nets.end(), [&](const std::string& net) {
                              return living.count(net) && !rails.count(net);
                          });
        if (alive[k] || load) {
            out << cell.lines[k] << "\n";
            ++kept;
        }
    }
    if (kept == 0)
        throw std::runtime_error("pruning " + name + " kept none of its " + std::to_string(cell.lines.size()) + " elements");
    return out.str() + ".ends " + renamed + "\n";
}

// First transistor of an instance of a subcircuit, through its own
// instances, as the path that ngspice names it by
inline std::string first_device(const std::string& netlist, const std::string& instance, const std::string& subcircuit,
                         int depth = 0) {
    if (depth > 8)
        throw std::runtime_error("subcircuits nest too deep under " + instance);
    const Subcircuit cell = find_subcircuit(netlist, subcircuit);
    for (const std::string& line : cell.lines) {
        const std::vector<std::string> parts = words(lower(line));
        if (parts[0][0] == 'n')
            return instance + "." + parts[0];
        if (parts[0][0] == 'x') {
            std::string inner;
            for (std::size_t k = parts.size(); k-- > 1;)
                if (parts[k].find('=') == std::string::npos) {
                    inner = parts[k];
                    break;
                }
            try {
                return first_device(netlist, instance + "." + parts[0], inner, depth + 1);
            } catch (const std::runtime_error&) {
                continue;
            }
        }
    }
    throw std::runtime_error(subcircuit + " holds no transistor");
}

// ============================================================================
// Mismatch applied
// ============================================================================

// Threshold sigma of a one-fin device in a netlist with a delvtrand of
// agauss(0, sigma, 1) on every device: each device's sigma times the root of
// its fin count, which must agree over every device
inline double sigma_one_fin(const std::string& netlist) {
    const std::regex draw(R"(delvtrand=\{agauss\(0,\s*([^,\s]+),\s*1\)\})");
    const std::regex fins(R"(\bnfin\s*=\s*([0-9]+)\b)");
    std::istringstream in(netlist);
    std::string line;
    double sigma = 0;
    std::size_t devices = 0;
    while (std::getline(in, line)) {
        std::smatch drawn, count;
        if (!std::regex_search(line, drawn, draw))
            continue;
        if (!std::regex_search(line, count, fins))
            throw std::runtime_error("a mismatched device carries no nfin: " + line);
        const double one_fin = std::stod(drawn[1]) * std::sqrt(std::stod(count[1]));
        if (!(one_fin > 0) || (devices > 0 && std::fabs(one_fin - sigma) > 1e-6 * sigma))
            throw std::runtime_error("a device's sigma gives " + std::to_string(one_fin * 1e3) + " mV for one fin: " + line);
        sigma = one_fin;
        ++devices;
    }
    if (devices == 0)
        throw std::runtime_error("the netlist holds no mismatched device");
    return sigma;
}

// Two runs with the same codes and trips drew the same mismatch, so a seed
// never reached the simulator
inline void require_distinct(const std::vector<RunResult>& runs) {
    auto same_trip = [](const Trip& x, const Trip& y) {
        return x.beyond == y.beyond && (x.value == y.value || (std::isnan(x.value) && std::isnan(y.value)));
    };
    auto same = [&](const RunResult& a, const RunResult& b) {
        for (int slot = 0; slot < slots; ++slot) {
            const SlotResult &x = a.slot[slot], &y = b.slot[slot];
            if (x.zero != y.zero || x.found != y.found || !same_trip(x.zero_trip, y.zero_trip) || !same_trip(x.trip, y.trip))
                return false;
        }
        return true;
    };
    for (std::size_t a = 0; a < runs.size(); ++a)
        for (std::size_t b = a + 1; b < runs.size(); ++b)
            if (same(runs[a], runs[b]))
                throw std::runtime_error("seeds " + std::to_string(runs[a].seed) + " and " + std::to_string(runs[b].seed) +
                                         " gave the same codes and trips");
}

}  // namespace trim
