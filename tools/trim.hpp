// ----------------------------------------------------------------------------
// trim.hpp  --  slicer trim search and threshold measures
// ----------------------------------------------------------------------------

#pragma once

#include "lanelib.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstddef>
#include <cstdio>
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

// A trip beyond the code range pins the trim at that end
enum class End { none, low, high };

struct Trim {
    int code = -1;        // last code reading 1, or the end code when pinned
    End end  = End::none;
};

inline void need_decision(int decision) {
    if (decision != 0 && decision != 1)
        throw std::invalid_argument("a decision is " + std::to_string(decision) + ", not 0 or 1");
}

// ============================================================================
// Code search
// ============================================================================

// At zero input a slicer reads 1 while its threshold code is below the trip
// and 0 from the trip on. The search tests the zero code, then codes 8, 16,
// 32 and 64 away from it and the range's end, until one code reads 1 and
// another 0, and halves that bracket down to two adjacent codes. Code -1
// stands for a 1 that code 0 never gave, and 256 for a 0 that code 255 never
// gave, so a trip beyond the range comes out pinned at that end.
class CodeSearch {
public:
    bool finished() const { return one_ >= code_low - 1 && zero_ <= code_high + 1 && zero_ - one_ == 1; }

    int next() const {
        if (finished())
            throw std::logic_error("the code search has ended");
        if (one_ < code_low - 1 && zero_ > code_high + 1)
            return code_zero;
        if (zero_ > code_high + 1)
            return std::min(one_ + outward(one_), code_high);
        if (one_ < code_low - 1)
            return std::max(zero_ - outward(zero_), code_low);
        return (one_ + zero_) / 2;
    }

    void take(int decision) {
        need_decision(decision);
        const int code = next();
        tested_.emplace_back(code, decision);
        if (decision == 1) {
            one_ = code;
            if (code == code_high)
                zero_ = code_high + 1;
        } else {
            zero_ = code;
            if (code == code_low)
                one_ = code_low - 1;
        }
    }

    int steps() const { return static_cast<int>(tested_.size()); }

    // Decision read at a code the search tested
    int decision_at(int code) const {
        for (const auto& [tested, decision] : tested_)
            if (tested == code)
                return decision;
        throw std::logic_error("the code search never tested code " + std::to_string(code));
    }

    Trim result() const {
        if (!finished())
            throw std::logic_error("the code search has not ended");
        if (one_ < code_low)
            return {code_low, End::low};
        if (zero_ > code_high)
            return {code_high, End::high};
        return {one_, End::none};
    }

private:
    static int outward(int from) {
        const int distance = std::abs(from - code_zero);
        return distance < 8 ? 8 : distance;
    }

    int one_  = code_low - 2;    // below -1: no code has read 1 yet
    int zero_ = code_high + 2;   // above 256: no code has read 0 yet
    std::vector<std::pair<int, int>> tested_;
};

// ============================================================================
// Sign-sign steps
// ============================================================================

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
// Readings
// ============================================================================

struct BankReadings {
    std::vector<double>           edge;       // s
    std::vector<double>           input;      // V, differential at the edge
    std::vector<std::vector<int>> decision;   // per slicer, per edge
};

// A bank at the first `count` rising edges of its clock from `from` on: the
// differential input at each edge, and each slicer's output read `delay`
// after it against half the supply
inline BankReadings read_bank(const lane::WaveTable& table, std::size_t input_p, std::size_t input_n, std::size_t clock,
                              const std::vector<std::size_t>& outputs, double half_supply, double from, double delay,
                              std::size_t count) {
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
    std::vector<lane::Waveform> output;
    for (std::size_t index : outputs)
        output.push_back(table.signal(index));
    for (double edge : readings.edge) {
        readings.input.push_back(lane::sample(input, edge));
        for (std::size_t s = 0; s < outputs.size(); ++s)
            readings.decision[s].push_back(lane::sample(output[s], edge + delay) > half_supply ? 1 : 0);
    }
    return readings;
}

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
// Operating point guess
// ============================================================================

// An operating point printed as "node = value" lines
inline std::map<std::string, double> read_operating_point(const std::string& printed) {
    std::istringstream in(printed);
    std::map<std::string, double> volts;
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
        std::size_t used = 0;
        double number_read = 0;
        try {
            number_read = std::stod(value, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != value.size() || !std::isfinite(number_read))
            throw std::runtime_error("operating point line " + std::to_string(number) + " holds no number: " + line);
        volts[node] = number_read;
    }
    if (volts.empty())
        throw std::runtime_error("the operating point names no node");
    return volts;
}

inline double node_volts(const std::map<std::string, double>& volts, const std::string& node) {
    const auto at = volts.find(node);
    if (at == volts.end())
        throw std::runtime_error("the operating point has no node " + node);
    return at->second;
}

// .nodeset lines for every node but device-internal ones, nodes that start
// with one of `absent`, and the nodes that `held` sets with .ic
inline std::string nodeset_lines(const std::map<std::string, double>& volts, const std::string& held,
                                 const std::vector<std::string>& absent) {
    std::ostringstream out;
    for (const auto& [node, value] : volts) {
        if (node.find('#') != std::string::npos || held.find("v(" + node + ")=") != std::string::npos ||
            std::any_of(absent.begin(), absent.end(), [&](const std::string& prefix) { return node.rfind(prefix, 0) == 0; }))
            continue;
        char text[32];
        std::snprintf(text, sizeof text, "%.10g", value);
        out << ".nodeset v(" << node << ")=" << text << "\n";
    }
    return out.str();
}

// Node voltages of one threshold DAC at a code, for its operating point
// guess: bit k's leg on the refp side at thr_hi when the bit is set, on the
// refn side when it is clear, and each twin R-2R solved as drawn, refp's
// ladder ending in 2R to thr_lo and refn's in 2R to thr_hi
struct DacGuess {
    std::array<double, 8> bit{}, complement{}, leg_p{}, leg_n{};
    std::array<double, 7> ladder_p{}, ladder_n{};
    double refp = 0, refn = 0;
};

inline std::array<double, 8> r2r_nodes(const std::array<double, 8>& legs, double end) {
    // Node k (0 .. 6 the ladder, 7 the output) has 2R to its leg, R to its
    // neighbours, and node 0 also 2R to `end`; conductances in units of 1/R
    std::array<double, 8> diagonal{}, right{};
    for (int k = 0; k < 8; ++k) {
        diagonal[k] = 0.5 + (k > 0 ? 1 : 0) + (k < 7 ? 1 : 0) + (k == 0 ? 0.5 : 0);
        right[k] = legs[k] * 0.5 + (k == 0 ? end * 0.5 : 0);
    }
    // Tridiagonal solve, off-diagonals -1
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

inline DacGuess dac_guess(int code, double thr_hi, double thr_lo, double vdd) {
    if (code < code_low || code > code_high)
        throw std::invalid_argument("code " + std::to_string(code) + " is outside the DAC range");
    if (!(thr_hi > thr_lo) || !(vdd > 0))
        throw std::invalid_argument("a DAC guess needs thr_hi above thr_lo and a supply");
    DacGuess guess;
    for (int k = 0; k < 8; ++k) {
        const bool set = (code >> k) & 1;
        guess.bit[k] = set ? vdd : 0;
        guess.complement[k] = set ? 0 : vdd;
        guess.leg_p[k] = set ? thr_hi : thr_lo;
        guess.leg_n[k] = set ? thr_lo : thr_hi;
    }
    const std::array<double, 8> p = r2r_nodes(guess.leg_p, thr_lo);
    const std::array<double, 8> n = r2r_nodes(guess.leg_n, thr_hi);
    std::copy(p.begin(), p.begin() + 7, guess.ladder_p.begin());
    std::copy(n.begin(), n.begin() + 7, guess.ladder_n.begin());
    guess.refp = p[7];
    guess.refn = n[7];
    return guess;
}

// ============================================================================
// Successive approximation of a trip
// ============================================================================

// One slicer's search on its bank's input. The first test is at the centre,
// and each later test steps half the step before, down after a 1 and up
// after a 0, starting at half the range.
struct SarSegment {
    int    slicer = 0;   // the slicer's place among its bank's outputs
    double centre = 0;   // V
    double range  = 0;   // V
    int    tests  = 0;
};

// What happens at each sampling edge from edge 0 on. The input changes in a
// window between edges: a step whose sign follows step_slicer's decision at
// the edge before, or a preset to the next segment's centre. Edge 0 reads
// the operating point's input and no segment, so that every read decision
// follows a decision at the same or a nearby input, and each preset is
// followed by one edge that no segment reads, because a preset can jump the
// input by 200 mV and the bank buffer leaves 0.4 % of a jump unsettled at
// the next edge.
struct SarPlan {
    double              start = 0;     // V, input at the operating point
    std::vector<int>    segment;       // segment read at the edge, -1 for none
    std::vector<double> step;          // V, 0 for none
    std::vector<int>    step_slicer;   // -1 for none
    std::vector<int>    preset;        // 1 where the window sets the input to target
    std::vector<double> target;        // V
};

inline SarPlan sar_plan(const std::vector<SarSegment>& segments) {
    if (segments.empty())
        throw std::invalid_argument("a search plan needs a segment");
    SarPlan plan;
    plan.start = segments.front().centre;
    auto add = [&](int segment, double step, int slicer, int preset, double target) {
        plan.segment.push_back(segment);
        plan.step.push_back(step);
        plan.step_slicer.push_back(slicer);
        plan.preset.push_back(preset);
        plan.target.push_back(target);
    };
    add(-1, 0, -1, 0, 0);
    for (std::size_t s = 0; s < segments.size(); ++s) {
        const SarSegment& segment = segments[s];
        if (segment.tests < 2 || !(segment.range > 0) || segment.slicer < 0 || !std::isfinite(segment.centre))
            throw std::invalid_argument("a search segment needs two tests or more, a range, a slicer and a centre");
        for (int test = 1; test <= segment.tests; ++test) {
            if (test < segment.tests)
                add(static_cast<int>(s), segment.range / std::pow(2.0, test), segment.slicer, 0, 0);
            else if (s + 1 < segments.size()) {
                add(static_cast<int>(s), 0, -1, 1, segments[s + 1].centre);
                add(-1, 0, -1, 0, 0);
            } else
                add(static_cast<int>(s), 0, -1, 0, 0);
        }
    }
    return plan;
}

// Middle of the highest input that read 0 and the lowest that read 1. Where
// the two overlap, the middle of the overlap; the gap between them must stay
// within `closure`.
inline double sar_trip(const std::vector<double>& input, const std::vector<int>& decision, double closure) {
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
    if (!std::isfinite(highest_zero) || !std::isfinite(lowest_one)) {
        const auto [low, high] = std::minmax_element(input.begin(), input.end());
        throw std::runtime_error("the search read " + std::string(std::isfinite(highest_zero) ? "0" : "1") +
                                 " at every test from " + std::to_string(*low * 1e3) + " to " + std::to_string(*high * 1e3) +
                                 " mV and never found the trip");
    }
    if (std::fabs(lowest_one - highest_zero) > closure)
        throw std::runtime_error("the search left " + std::to_string((lowest_one - highest_zero) * 1e3) +
                                 " mV between its last 0 and 1");
    return (highest_zero + lowest_one) / 2;
}

// ============================================================================
// Residuals
// ============================================================================

// Threshold at the slicer input (trip less the bank's output at zero input)
// against setting x code_step
inline double residual(double trip, double zero_input, int setting, double code_step) {
    if (!std::isfinite(trip) || !std::isfinite(zero_input) || !(code_step > 0))
        throw std::invalid_argument("a residual needs a finite trip, zero input and step");
    return (trip - zero_input) - setting * code_step;
}

// Offset that a trim code takes out, in the code step's unit
inline double raw_offset(int code, double code_step) {
    if (code < code_low || code > code_high)
        throw std::invalid_argument("code " + std::to_string(code) + " is outside the DAC range");
    return (code - code_zero) * code_step;
}

struct Residual {
    int    seed    = 0;
    int    slicer  = 0;
    int    setting = 0;
    double value   = 0;
};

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

// ============================================================================
// Mismatch check
// ============================================================================

struct SeedRecord {
    int                 seed = 0;
    std::array<int, 7>  codes{};
    std::vector<double> residuals;
};

// Two seeds with the same codes on every slicer and the same residuals drew
// the same mismatch, so the seed never reached the simulator
inline void require_distinct(const std::vector<SeedRecord>& records) {
    for (std::size_t a = 0; a < records.size(); ++a)
        for (std::size_t b = a + 1; b < records.size(); ++b)
            if (records[a].codes == records[b].codes && records[a].residuals == records[b].residuals)
                throw std::runtime_error("seeds " + std::to_string(records[a].seed) + " and " +
                                         std::to_string(records[b].seed) + " gave the same codes and residuals");
}

}  // namespace trim
