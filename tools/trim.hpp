// ----------------------------------------------------------------------------
// trim.hpp  --  slicer trim plan, readings and threshold figures
// ----------------------------------------------------------------------------

#pragma once

#include "lanelib.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstddef>
#include <cstdio>
#include <limits>
#include <map>
#include <regex>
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

// Settings in codes from each slicer's trim
constexpr std::array<int, 3> settings = {-50, 0, 50};
constexpr int                setting_zero = 1;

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

// Both banks follow the same plan of clock periods, each at its own edges.
// Period 0 follows the operating point and is not read. Periods 1 to 8 search
// every slicer's code at zero input, MSB first, and periods 9 and 10 hold the
// code above the result and then the result, the two codes of the even
// toggle. The rest find trips on the shared input, one slicer of each bank at
// a time, at the trim code, at trim - 50 and at trim + 50. At -50 and +50 the
// error slicer is found first while the odd bank reads along, and every data
// slicer's search is then centred on its result.
enum class Role { lead, code_test, toggle_up, toggle_down, search, along };

struct Period {
    Role role    = Role::lead;
    int  setting = setting_zero;   // index into settings
    int  bit     = -1;             // code_test
    int  segment = -1;             // search
    int  test    = -1;             // search, from 0
};

struct Segment {
    int    slot       = 0;
    int    setting    = setting_zero;
    int    first      = 0;      // period of the first test
    int    tests      = 0;
    double first_step = 0;      // V, after the first test; each later step halves
    bool   on_error   = false;  // centred on the error slicer's result at this setting
    double centre     = 0;      // V, when not on_error
    bool   estimate   = false;  // the search steps once more after its last test and keeps the result
};

struct BankPlan {
    std::vector<int>     slots;   // data slicers, then the error slicer on the even bank
    std::vector<Period>  period;
    std::vector<Segment> segment;
};

struct Plan {
    std::array<BankPlan, 2> bank;
    std::size_t             periods = 0;
};

constexpr int    code_tests      = code_bits;
constexpr int    zero_tests      = 6;       // 8, 4, 2, 1, 0.5 mV steps, so 15.5 mV each side
constexpr double zero_step       = 8e-3;
constexpr double zero_centre     = -1e-3;   // the trim code's trip lies within one code below zero
constexpr int    error_tests     = 10;      // 128 mV down to 0.5 mV steps, 255.5 mV each side
constexpr double error_step      = 128e-3;
constexpr int    data_tests      = 6;       // 15.5 mV each side of the error slicer
constexpr double data_step       = 8e-3;
constexpr double code_step       = 2e-3;    // V a code at the slicer input, as planned

// Reach of a search on each side of its centre
inline double reach(int tests, double first_step) {
    double total = 0;
    for (int t = 1; t < tests; ++t)
        total += first_step / std::pow(2.0, t - 1);
    return total;
}

// Step after test `test` (from 0) of a segment; the estimate step follows the last test
inline double step_after(const Segment& segment, int test) {
    if (test < 0 || test >= segment.tests)
        throw std::invalid_argument("no test " + std::to_string(test) + " in a search of " + std::to_string(segment.tests));
    return segment.first_step / std::pow(2.0, test);
}

inline Plan trim_plan() {
    Plan plan;
    const std::array<std::vector<int>, 2> data = {{{0, 1, 2}, {3, 4, 5}}};
    for (int b = 0; b < 2; ++b) {
        BankPlan& bank = plan.bank[b];
        bank.slots = data[b];
        if (b == 0)
            bank.slots.push_back(error_slot);
        bank.period.push_back({Role::lead, setting_zero});
        for (int bit = code_bits - 1; bit >= 0; --bit)
            bank.period.push_back({Role::code_test, setting_zero, bit});
        bank.period.push_back({Role::toggle_up, setting_zero});
        bank.period.push_back({Role::toggle_down, setting_zero});

        auto search = [&](int slot, int setting, int tests, double step, bool on_error, double centre, bool estimate) {
            Segment segment{slot, setting, static_cast<int>(bank.period.size()), tests, step, on_error, centre, estimate};
            const int index = static_cast<int>(bank.segment.size());
            bank.segment.push_back(segment);
            for (int t = 0; t < tests; ++t)
                bank.period.push_back({Role::search, setting, -1, index, t});
        };
        for (int slot : data[b])
            search(slot, setting_zero, zero_tests, zero_step, false, zero_centre, false);
        for (int setting : {0, 2}) {
            const double nominal = settings[setting] * code_step;
            if (b == 0)
                search(error_slot, setting, error_tests, error_step, false, nominal, true);
            else
                for (int t = 0; t < error_tests; ++t)
                    bank.period.push_back({Role::along, setting});
            for (int slot : data[b])
                search(slot, setting, data_tests, data_step, true, 0, false);
        }
    }
    if (plan.bank[0].period.size() != plan.bank[1].period.size())
        throw std::logic_error("the two banks' plans differ in length");
    plan.periods = plan.bank[0].period.size();
    return plan;
}

// ============================================================================
// Bank readings
// ============================================================================

struct BankReadings {
    std::vector<double>              edge;       // s
    std::vector<double>              input;      // V, differential at the edge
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
// Threshold DAC model
// ============================================================================

// Node voltages of one R-2R ladder, in units of the tap span above thr_lo.
// Node k (0 .. 6 the ladder, 7 the output) has 2R to its leg, R to its
// neighbours, and node 0 also 2R to `end`.
inline std::array<double, 8> r2r_nodes(const std::array<double, 8>& legs, double end) {
    std::array<double, 8> diagonal{}, right{};
    for (int k = 0; k < 8; ++k) {
        diagonal[k] = 0.5 + (k > 0 ? 1 : 0) + (k < 7 ? 1 : 0) + (k == 0 ? 0.5 : 0);
        right[k] = legs[k] * 0.5 + (k == 0 ? end * 0.5 : 0);
    }
    std::array<double, 8> upper{}, value{};
    upper[0] = -1 / diagonal[0];
    value[0] = right[0] / diagonal[0];
    for (int k = 1; k < 8; ++k) {
        const double pivot = diagonal[k] + upper[k - 1];
        upper[k] = -1 / pivot;
        value[k] = (right[k] + value[k - 1]) / pivot;
    }
    std::array<double, 8> volts{};
    volts[7] = value[7];
    for (int k = 6; k >= 0; --k)
        volts[k] = value[k] - upper[k] * volts[k + 1];
    return volts;
}

// Each node of one ladder as offset + sum of weight x bit. The refp ladder's
// leg k sits at thr_hi for a set bit and its end at thr_lo; the refn ladder's
// legs are the complements and its end is at thr_hi.
struct LadderModel {
    std::array<double, 8>                offset{};
    std::array<std::array<double, 8>, 8> weight{};   // [node][bit]
};

inline LadderModel ladder_model(bool refn_side) {
    LadderModel model;
    const double rest = refn_side ? 1 : 0;
    std::array<double, 8> legs;
    legs.fill(rest);
    model.offset = r2r_nodes(legs, rest);
    for (int bit = 0; bit < 8; ++bit) {
        std::array<double, 8> flipped = legs;
        flipped[bit] = 1 - rest;
        const std::array<double, 8> nodes = r2r_nodes(flipped, rest);
        for (int k = 0; k < 8; ++k)
            model.weight[k][bit] = nodes[k] - model.offset[k];
    }
    return model;
}

// Current that one ladder draws from thr_hi at a code, in units of the tap
// span over the 1 Mohm unit resistor. The refn ladder, whose legs and end are
// the complements, draws the same, so a DAC draws twice this.
inline double ladder_current(int code) {
    if (code < code_low || code > code_high)
        throw std::invalid_argument("code " + std::to_string(code) + " is outside the DAC range");
    std::array<double, 8> legs{};
    for (int k = 0; k < 8; ++k)
        legs[k] = (code >> k) & 1;
    const std::array<double, 8> nodes = r2r_nodes(legs, 0);
    double current = 0;
    for (int k = 0; k < 8; ++k)
        if (legs[k] > 0)
            current += (1 - nodes[k]) / 2;
    return current;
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
// Readings of one run
// ============================================================================

struct RunTrips {
    int                                          seed = 0;
    std::array<int, slots>                       code{};
    std::array<int, slots>                       toggle{};   // 1 for an even toggle
    std::array<std::array<Trip, slots>, 3>       trip{};     // [setting][slot]; no error slicer at zero
};

// Expected code of a slot at each period, from its decisions so far
inline double applied_code(const Period& period, const std::vector<int>& code_decisions, int code) {
    switch (period.role) {
    case Role::lead:
        return code_zero;
    case Role::code_test:
        return sar_trial(code_decisions, period.bit);
    case Role::toggle_up:
        return clamp_code(code + 1);
    case Role::toggle_down:
        return code;
    default:
        return clamp_code(code + settings[period.setting]);
    }
}

// Codes, toggles and trips of one run from the readings of both banks at the
// plan's periods, bank b's slots in the order of plan.bank[b].slots. Each
// slot's code as the deck applied it is read back at every edge and must be
// the code that its own decisions call for.
inline RunTrips read_run(const Plan& plan, const std::array<BankReadings, 2>& banks, double closure, int seed,
                         double widest = 0) {
    RunTrips run;
    run.seed = seed;
    for (int b = 0; b < 2; ++b) {
        const BankPlan& bank = plan.bank[b];
        const BankReadings& readings = banks[b];
        if (readings.input.size() != plan.periods || readings.decision.size() != bank.slots.size() ||
            readings.level.size() != bank.slots.size())
            throw std::invalid_argument("the readings of a bank do not match its plan");
        for (std::size_t s = 0; s < bank.slots.size(); ++s)
            if (readings.decision[s].size() != plan.periods || readings.level[s].size() != plan.periods)
                throw std::invalid_argument("a slicer's readings do not match the plan");

        for (std::size_t s = 0; s < bank.slots.size(); ++s) {
            const int slot = bank.slots[s];
            std::vector<int> code_decisions;
            int up = -1, down = -1, code = -1;
            for (std::size_t m = 0; m < plan.periods; ++m) {
                const Period& period = bank.period[m];
                const int decision = readings.decision[s][m];
                need_decision(decision);
                const double expected = applied_code(period, code_decisions, code);
                if (!(std::fabs(readings.level[s][m] - expected) < 0.3))
                    throw std::runtime_error("slicer " + std::to_string(slot) + " held code " +
                                             std::to_string(readings.level[s][m]) + " at period " + std::to_string(m) +
                                             " where its decisions call for " + std::to_string(expected));
                if (period.role == Role::code_test) {
                    code_decisions.push_back(decision);
                    if (code_decisions.size() == static_cast<std::size_t>(code_bits))
                        code = sar_code(code_decisions);
                } else if (period.role == Role::toggle_up)
                    up = decision;
                else if (period.role == Role::toggle_down)
                    down = decision;
            }
            if (code < 0 || up < 0 || down < 0)
                throw std::invalid_argument("the plan lacks a code search or a toggle");
            run.code[slot] = code;
            run.toggle[slot] = even_toggle({clamp_code(code + 1), code}, {up, down}) ? 1 : 0;
        }

        for (const Segment& segment : bank.segment) {
            const auto at = std::find(bank.slots.begin(), bank.slots.end(), segment.slot);
            if (at == bank.slots.end())
                throw std::invalid_argument("a search names a slicer outside its bank");
            const std::size_t s = at - bank.slots.begin();
            std::vector<double> input;
            std::vector<int> decision;
            for (int t = 0; t < segment.tests; ++t) {
                input.push_back(readings.input.at(segment.first + t));
                decision.push_back(readings.decision[s].at(segment.first + t));
            }
            run.trip[segment.setting][segment.slot] = read_trip(input, decision, closure, widest);
        }
    }
    return run;
}

// ============================================================================
// Threshold figures
// ============================================================================

// An error of one slicer in one run. A bound is at least its value, because a
// trip behind it lies beyond its search.
struct Residual {
    int    seed    = 0;
    int    slicer  = 0;
    int    setting = 0;   // codes
    double value   = 0;   // V
    bool   bound   = false;
};

// A residual moved away from zero by the spread of the wide trips behind it,
// and then a bound
inline void widen(Residual& residual, double spread) {
    if (spread > 0) {
        residual.value += std::copysign(spread, residual.value == 0 ? 1.0 : residual.value);
        residual.bound = true;
    }
}

// Offsets after trim of the data slicers (the trip at the trim code against
// zero input), and at -50 and +50 codes each data slicer's trip against the
// error slicer's at the same setting. A difference from an error slicer
// beyond its search is given as at least `error_reach`, and a wide trip's
// spread is added to its magnitude.
inline std::vector<Residual> run_residuals(const RunTrips& run, double error_reach) {
    std::vector<Residual> residuals;
    for (int slot = 0; slot < slots; ++slot) {
        if (slot == error_slot)
            continue;
        const Trip& zero = run.trip[setting_zero][slot];
        if (!std::isfinite(zero.value))
            throw std::invalid_argument("slicer " + std::to_string(slot) + " has no trip at its trim code");
        residuals.push_back({run.seed, slot, 0, zero.value, zero.beyond != Beyond::none});
        widen(residuals.back(), zero.spread);
        for (int setting : {0, 2}) {
            const Trip& data = run.trip[setting][slot];
            const Trip& error = run.trip[setting][error_slot];
            if (!std::isfinite(data.value) || !std::isfinite(error.value))
                throw std::invalid_argument("slicer " + std::to_string(slot) + " or the error slicer has no trip at " +
                                            std::to_string(settings[setting]) + " codes");
            Residual residual{run.seed, slot, settings[setting], data.value - error.value, data.beyond != Beyond::none};
            if (error.beyond != Beyond::none) {
                residual.bound = true;
                if (std::fabs(residual.value) < error_reach)
                    residual.value = std::copysign(error_reach, residual.value == 0 ? 1.0 : residual.value);
            }
            widen(residual, data.spread + error.spread);
            residuals.push_back(residual);
        }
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

// Threshold gain of one slicer against `code_step` a code, from its trips at
// -50 and +50 codes; NaN when either lies beyond its search
inline double threshold_gain(const RunTrips& run, int slot) {
    const Trip& low = run.trip[0][slot];
    const Trip& high = run.trip[2][slot];
    if (!std::isfinite(low.value) || !std::isfinite(high.value))
        throw std::invalid_argument("slicer " + std::to_string(slot) + " has no trips at -50 and +50 codes");
    if (low.beyond != Beyond::none || high.beyond != Beyond::none)
        return std::numeric_limits<double>::quiet_NaN();
    return (high.value - low.value) / ((settings[2] - settings[0]) * code_step);
}

// Offset that a trim code takes out, in the code step's unit
inline double raw_offset(int code, double step) {
    if (code < code_low || code > code_high)
        throw std::invalid_argument("code " + std::to_string(code) + " is outside the DAC range");
    return (code - code_zero) * step;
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
inline void require_distinct(const std::vector<RunTrips>& runs) {
    auto same = [](const RunTrips& a, const RunTrips& b) {
        if (a.code != b.code)
            return false;
        for (int setting = 0; setting < 3; ++setting)
            for (int slot = 0; slot < slots; ++slot) {
                const Trip &x = a.trip[setting][slot], &y = b.trip[setting][slot];
                if (x.beyond != y.beyond || !(x.value == y.value || (std::isnan(x.value) && std::isnan(y.value))))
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
