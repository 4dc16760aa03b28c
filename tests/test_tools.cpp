// ----------------------------------------------------------------------------
// test_tools.cpp  --  known-answer tests of the lane measurement library
// ----------------------------------------------------------------------------

#include "../tools/lanelib.hpp"
#include "../tools/spice_bench.hpp"
#include "check.hpp"

#include <algorithm>
#include <atomic>
#include <cmath>
#include <cstdlib>
#include <functional>
#include <regex>
#include <stdexcept>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include <unistd.h>

using namespace lane;
using check::near;
using check::run;
using check::throws;

namespace {

std::string cases_dir = "tests/cases/tools";

std::string path(const std::string& name) { return cases_dir + "/" + name; }

// ============================================================================
// Synthetic slicer bus
// ============================================================================

// Symbol k holds A * shape(s_k) * h(phase) + B * s_(k-1) over its UI, where h
// is a triangle rising from 0 at the UI start to 1 at the level's peak phase
// and falling back to 0 at the UI end.
struct BusShape {
    double amplitude = 0.050;
    double isi       = 0.005;
    double start     = 300e-12;
    std::array<double, 4> scale{-3, -1, 1, 3};          // levels -3, -1, +1, +3
    std::array<double, 4> peak{30e-12, 30e-12, 30e-12, 30e-12};
};

int level_index(int level) { return (level + 3) / 2; }

Waveform synthetic_bus(const std::vector<int>& symbols, const BusShape& shape)
{
    const double T     = symbol_period_s;
    const double guard = 1e-16;
    Waveform wave;
    wave.time.push_back(0);
    wave.value.push_back(0);

    for (std::size_t k = 0; k < symbols.size(); ++k) {
        int    index    = level_index(symbols[k]);
        double peak     = shape.peak[index];
        double height   = shape.amplitude * shape.scale[index];
        double previous = k > 0 ? shape.isi * symbols[k - 1] : 0.0;
        double begin    = shape.start + k * T;

        wave.time.push_back(begin);
        wave.value.push_back(previous);
        wave.time.push_back(begin + peak);
        wave.value.push_back(height + previous);
        wave.time.push_back(begin + T - guard);
        wave.value.push_back(height * guard / (T - peak) + previous);
    }
    return wave;
}

std::vector<int> prbs7_symbols(std::size_t count)
{
    return bits_to_symbols(prbs_bits(PrbsKind::prbs7, 0x7f, 2 * count));
}

Waveform scaled(Waveform wave, double factor)
{
    for (auto& v : wave.value)
        v *= factor;
    return wave;
}

// ============================================================================
// PWL text parser
// ============================================================================

struct ParsedPwl {
    std::string header;
    std::vector<PwlPoint> points;
    std::size_t longest_line = 0;
    std::size_t lines = 0;
    bool continuation_ok = true;
};

double parse_spice_number(const std::string& token)
{
    std::size_t used = 0;
    double value = std::stod(token, &used);
    std::string suffix = token.substr(used);
    if (suffix == "p")
        return value * 1e-12;
    if (!suffix.empty())
        throw std::runtime_error("unexpected suffix in " + token);
    return value;
}

ParsedPwl parse_pwl(const std::string& text)
{
    ParsedPwl parsed;
    std::istringstream lines(text);
    std::string line, joined;
    while (std::getline(lines, line)) {
        parsed.longest_line = std::max(parsed.longest_line, line.size());
        if (parsed.lines++ > 0) {
            if (line.rfind("+ ", 0) != 0)
                parsed.continuation_ok = false;
            line = line.substr(1);
        }
        joined += line + " ";
    }

    auto open  = joined.find("PWL(");
    auto close = joined.find(')');
    if (open == std::string::npos || close == std::string::npos || close < open)
        throw std::runtime_error("no PWL(...) in source text");
    parsed.header = joined.substr(0, open);

    std::istringstream body(joined.substr(open + 4, close - open - 4));
    std::string time, value;
    while (body >> time) {
        if (!(body >> value))
            throw std::runtime_error("odd token count in PWL");
        parsed.points.push_back({parse_spice_number(time), parse_spice_number(value)});
    }
    return parsed;
}

double pwl_at(const std::vector<PwlPoint>& points, double t)
{
    Waveform wave;
    for (const auto& point : points) {
        wave.time.push_back(point.time);
        wave.value.push_back(point.value);
    }
    if (t > wave.time.back())
        return wave.value.back();
    return sample(wave, t);
}

std::vector<std::string> split_lines(const std::string& text)
{
    std::vector<std::string> out;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line))
        out.push_back(line);
    return out;
}

// Two sources written by write_pwl, split at the second source name
std::pair<std::string, std::string> split_sources(const std::string& text, const std::string& second)
{
    auto at = text.find("\n" + second + " ");
    if (at == std::string::npos)
        throw std::runtime_error("second source not found");
    return {text.substr(0, at + 1), text.substr(at + 1)};
}

// ============================================================================
// Model characterisation
// ============================================================================

constexpr double pi = 3.14159265358979323846;

// Gain times a pure delay, on a 125 MHz grid to 400 GHz
void delayed_gain(double gain, double delay, std::vector<double>& freq, std::vector<std::complex<double>>& response)
{
    freq.clear();
    response.clear();
    for (int k = 1; k <= 3200; ++k) {
        const double f = k * 125e6;
        freq.push_back(f);
        response.push_back(std::polar(gain, -2 * pi * f * delay));
    }
}

// ============================================================================
// Eye scan records
// ============================================================================

// One code's registers, with each level read below, above or both, and as
// many replayed samples as the logic saw
ScanRecord scan_record(int code, std::array<int, 4> below, std::array<int, 4> above)
{
    ScanRecord record;
    record.code  = code;
    record.range = uint32_t(code) | uint32_t(code) << 8 | 40u << 16;
    for (int k = 0; k < 4; ++k) {
        record.samples.below[k] = below[k];
        record.samples.above[k] = above[k];
        if (below[k] > 0) {
            record.below |= uint32_t(code) << (8 * k);
            record.seen |= 1u << k;
        }
        if (above[k] > 0) {
            record.above |= uint32_t(code) << (8 * k);
            record.seen |= 1u << (4 + k);
        }
    }
    return record;
}

// Level 2's top between codes 158 and 160 and level 3's bottom between 182
// and 184, with levels 0 and 1 read below everywhere
std::vector<ScanRecord> upper_eye_records()
{
    std::vector<ScanRecord> records;
    for (int code : {150, 154, 158, 160, 162, 170, 180, 182, 184, 188}) {
        const int level2_above = code <= 150 ? 20 : code <= 158 ? 3 : 0;
        const int level3_below = code >= 188 ? 9 : code >= 184 ? 2 : 0;
        records.push_back(scan_record(code, {30, 25, 22 - level2_above, level3_below}, {0, 0, level2_above, 21 - level3_below}));
    }
    return records;
}

std::string temporary_path()
{
    char name[] = "/tmp/test_tools_XXXXXX";
    const int handle = mkstemp(name);
    if (handle < 0)
        throw std::runtime_error("cannot make a temporary file");
    close(handle);
    return name;
}

}  // namespace

// ============================================================================
// Tests
// ============================================================================

int main(int argc, char** argv)
{
    if (argc > 1)
        cases_dir = argv[1];

    const double T = symbol_period_s;

    // PRBS
    run("prbs7_first_bits_all_ones", [] {
        std::vector<int> expected{0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0};
        return prbs_bits(PrbsKind::prbs7, 0x7f, 16) == expected;
    });

    run("prbs7_period_127", [] {
        Prbs generator(PrbsKind::prbs7, 0x7f);
        int ones = 0;
        for (int n = 1; n <= 127; ++n) {
            ones += generator.next();
            if (n < 127 && generator.state() == 0x7f)
                return false;
        }
        return generator.state() == 0x7f && ones == 64 && generator.period() == 127;
    });

    run("prbs7_recurrence_other_seed", [] {
        auto bits = prbs_bits(PrbsKind::prbs7, 0x2a, 300);
        for (std::size_t n = 7; n < bits.size(); ++n)
            if (bits[n] != (bits[n - 6] ^ bits[n - 7]))
                return false;
        return true;
    });

    run("prbs15_first_bits_all_ones", [] {
        std::vector<int> expected(14, 0);
        expected.push_back(1);
        expected.push_back(0);
        return prbs_bits(PrbsKind::prbs15, 0x7fff, 16) == expected;
    });

    run("prbs15_period_and_recurrence", [] {
        Prbs generator(PrbsKind::prbs15, 0x1234);
        std::vector<int> bits;
        for (int n = 1; n <= 32767; ++n) {
            bits.push_back(generator.next());
            if (n < 32767 && generator.state() == 0x1234)
                return false;
        }
        for (std::size_t n = 15; n < bits.size(); ++n)
            if (bits[n] != (bits[n - 14] ^ bits[n - 15]))
                return false;
        return generator.state() == 0x1234;
    });

    run("prbs_bad_seed_rejected", [] {
        return throws([] { Prbs(PrbsKind::prbs7, 0); }) && throws([] { Prbs(PrbsKind::prbs7, 0x80); }) &&
               throws([] { Prbs(PrbsKind::prbs15, 0x8000); });
    });

    // Gray map and thermometer decode
    run("gray_map_levels", [] {
        return bits_to_symbols({0, 0, 0, 1, 1, 1, 1, 0}) == std::vector<int>{-3, -1, 1, 3} &&
               symbols_to_bits({3, 1, -1, -3}) == std::vector<int>{1, 0, 1, 1, 0, 1, 0, 0};
    });

    run("gray_round_trip_and_decode", [] {
        const int levels[4]          = {-3, -1, 1, 3};
        const bool thermometer[4][3] = {{0, 0, 0}, {1, 0, 0}, {1, 1, 0}, {1, 1, 1}};
        for (int i = 0; i < 4; ++i) {
            auto bits = level_bits(levels[i]);
            if (gray_level(bits[0], bits[1]) != levels[i])
                return false;
            auto d = decode_thermometer(thermometer[i][0], thermometer[i][1], thermometer[i][2]);
            if (d.illegal || d.level != levels[i] || d.msb != bits[0] || d.lsb != bits[1])
                return false;
        }
        return true;
    });

    run("thermometer_illegal_flagged", [] {
        int flagged = 0;
        for (int code = 0; code < 8; ++code) {
            bool t0 = code & 1, t1 = code & 2, t2 = code & 4;
            bool legal = code == 0 || code == 1 || code == 3 || code == 7;
            auto d = decode_thermometer(t0, t1, t2);
            if (d.illegal == legal)
                return false;
            flagged += d.illegal;
        }
        return flagged == 4 && decode_thermometer(false, false, true).illegal;
    });

    run("gray_bad_input_rejected", [] {
        return throws([] { bits_to_symbols({0, 1, 1}); }) && throws([] { bits_to_symbols({0, 2}); }) &&
               throws([] { level_bits(2); }) && throws([] { symbols_to_bits({1, 0}); });
    });

    run("rx_word_bit_order", [] {
        // even p0 = +3 (bits 0..2), odd p0 = -1 (bit 12), odd p3 = +1 (bits 21, 22),
        // error slicer bits 24..27 set and ignored
        uint32_t rx = 0x7u | (1u << 12) | (1u << 21) | (1u << 22) | (0xfu << 24);
        auto symbols = decode_rx_word(rx);
        const int expected[8] = {3, -1, -3, -3, -3, -3, -3, 1};
        for (int m = 0; m < 8; ++m)
            if (symbols[m].level != expected[m] || symbols[m].illegal)
                return false;

        auto bad = decode_rx_word(1u << 17);
        return bad[3].illegal && !bad[2].illegal;
    });

    // PWL
    PwlDrive drive;
    drive.common_mode = 0.35;
    drive.start_delay = 100e-12;
    PwlSide side_p{"Vdatp", "datp_src", "0"};
    PwlSide side_n{"Vdatn", "datn_src", "0"};

    run("pwl_short_pattern_values", [&] {
        std::vector<int> pattern{-3, 1, 3, -1, -1, -3};
        std::ostringstream text;
        write_pwl(text, pattern, drive, side_p, side_n);
        auto sources = split_sources(text.str(), "Vdatn");
        auto p = parse_pwl(sources.first);
        auto n = parse_pwl(sources.second);
        if (p.header != "Vdatp datp_src 0 " || n.header != "Vdatn datn_src 0 ")
            return false;

        auto diff = [&](double t) { return pwl_at(p.points, t) - pwl_at(n.points, t); };
        auto mean = [&](double t) { return 0.5 * (pwl_at(p.points, t) + pwl_at(n.points, t)); };

        bool ok = p.points.front().time == 0 && near(diff(0), 0, 1e-12) && near(mean(0), 0.35, 1e-12) &&
                  near(diff(99e-12), 0, 1e-12) && near(diff(110e-12), -0.15, 1e-9);
        for (std::size_t k = 0; k < pattern.size(); ++k) {
            double mid = 100e-12 + (k + 0.5) * 62.5e-12;
            ok = ok && near(diff(mid), 0.1 * pattern[k], 1e-9) && near(mean(mid), 0.35, 1e-9);
        }

        // 0 to 100 % in 20 ps from the boundary
        ok = ok && near(diff(162.5e-12 - 1e-12), -0.3, 1e-9) && near(diff(172.5e-12), -0.1, 1e-9) &&
             near(diff(182.5e-12), 0.1, 1e-9) && near(diff(360e-12), -0.1, 1e-9);
        return ok;
    });

    run("pwl_long_pattern_continuation", [&] {
        auto pattern = prbs7_symbols(3000);
        std::ostringstream text;
        write_pwl(text, pattern, drive, side_p, side_n);
        auto sources = split_sources(text.str(), "Vdatn");
        auto p = parse_pwl(sources.first);
        auto n = parse_pwl(sources.second);
        double last = 100e-12 + (pattern.size() - 0.5) * T;
        double diff = pwl_at(p.points, last) - pwl_at(n.points, last);
        for (std::size_t i = 1; i < p.points.size(); ++i)
            if (!(p.points[i].time > p.points[i - 1].time))
                return false;
        return p.lines > 10 && p.longest_line < 1000 && n.longest_line < 1000 && p.continuation_ok &&
               n.continuation_ok && near(diff, 0.1 * pattern.back(), 1e-9) &&
               split_lines(text.str()).front().rfind("Vdatp ", 0) == 0;
    });

    run("pwl_bad_input_rejected", [&] {
        PwlDrive unset;
        PwlDrive slow_edge = drive;
        slow_edge.edge_time = 62.5e-12;
        std::ostringstream sink;
        return throws([&] { pwl_points({-3, 0, 3}, drive, 1); }) &&
               throws([&] { pwl_points({-3, 1}, unset, 1); }) &&
               throws([&] { pwl_points({-3, 1}, slow_edge, 1); }) &&
               throws([&] { pwl_points({}, drive, 1); }) &&
               throws([&] { write_pwl(sink, {1, 3}, drive, {"", "a", "0"}, side_n); });
    });

    // Waveform reader
    run("wrdata_pairs_read", [] {
        auto table = read_wrdata(path("wrdata_pairs.txt"), 2);
        auto diff  = difference(table.signal(0), table.signal(1));
        return table.time.size() == 4 && near(table.time[2], 20e-12, 1e-24) &&
               near(table.signals[1][2], 0.37, 1e-12) && near(sample(diff, 15e-12), 0.2, 1e-12) &&
               near(sample(diff, 25e-12), 0.15, 1e-12);
    });

    run("wrdata_single_scale_with_names", [] {
        auto table = read_wrdata(path("wrdata_single_names.txt"), 3, WrdataLayout::single_scale);
        return table.time.size() == 3 && near(table.signals[2][1], -1.2e-3, 1e-15) &&
               near(table.signals[0][2], 0.67, 1e-12);
    });

    run("wrdata_missing_file_rejected", [] { return throws([] { read_wrdata(path("wrdata_missing.txt"), 2); }); });
    run("wrdata_empty_file_rejected", [] { return throws([] { read_wrdata(path("wrdata_empty.txt"), 2); }); });
    run("wrdata_garbled_value_rejected", [] { return throws([] { read_wrdata(path("wrdata_garbled.txt"), 2); }); });
    run("wrdata_nan_rejected", [] { return throws([] { read_wrdata(path("wrdata_nan.txt"), 2); }); });
    run("wrdata_short_row_rejected", [] { return throws([] { read_wrdata(path("wrdata_short_row.txt"), 2); }); });
    run("wrdata_backwards_time_rejected", [] { return throws([] { read_wrdata(path("wrdata_backwards.txt"), 2); }); });
    run("wrdata_time_mismatch_rejected",
        [] { return throws([] { read_wrdata(path("wrdata_time_mismatch.txt"), 2); }); });
    run("wrdata_wrong_signal_count_rejected", [] {
        return throws([] { read_wrdata(path("wrdata_pairs.txt"), 3); }) &&
               throws([] { read_wrdata(path("wrdata_pairs.txt"), 2, WrdataLayout::single_scale); });
    });

    // Eye
    const auto symbols = prbs7_symbols(400);
    const std::size_t warmup = 8;

    // Heights at the 30 ps peak are 2 A - 6 B = 70 mV, or 1.6 A - 6 B = 50 mV
    // for a compressed outer level. Edges sit where h = 0.3 (0.375 compressed).
    run("eye_equal_levels_known_answer", [&] {
        BusShape shape;
        auto eye = measure_eye(synthetic_bus(symbols, shape), symbols, T, shape.start, warmup);
        bool ok = near(eye.common_phase, 30e-12, 1e-15) && near(eye.height_min, 0.070, 1e-6);
        for (int e = 0; e < 3; ++e)
            ok = ok && near(eye.height[e], 0.070, 1e-6) && near(eye.best_height[e], 0.070, 1e-6) &&
                 near(eye.width[e], (52.75 - 9.0) / 62.5, 1e-4) && near(eye.centre[e], 30.875e-12, 1e-16);
        return ok && eye.phases.size() == 63 && eye.symbols_used > 300 && near(eye.centre_phase, 30.875e-12, 1e-16);
    });

    // A bus that arrives 10 ps later moves the eye centre by 10 ps, while the
    // phase grid keeps its 1 ps step
    run("eye_centre_phase_follows_delay", [&] {
        BusShape shape;
        auto eye = measure_eye(synthetic_bus(symbols, shape), symbols, T, shape.start - 10e-12, warmup);
        return near(eye.centre_phase, 40.875e-12, 1e-16) && near(eye.common_phase, 40e-12, 1e-15);
    });

    run("eye_upper_smaller", [&] {
        BusShape shape;
        shape.scale[3] = 2.6;
        auto eye = measure_eye(synthetic_bus(symbols, shape), symbols, T, shape.start, warmup);
        return near(eye.height[2], 0.050, 1e-6) && near(eye.height[0], 0.070, 1e-6) &&
               near(eye.height_min, 0.050, 1e-6) && near(eye.width[2], (50.3125 - 11.25) / 62.5, 1e-4) &&
               near(eye.width[0], 0.7, 1e-4) && near(eye.width_min, 0.625, 1e-4);
    });

    run("eye_lower_smaller", [&] {
        BusShape shape;
        shape.scale[0] = -2.6;
        auto eye = measure_eye(synthetic_bus(symbols, shape), symbols, T, shape.start, warmup);
        return near(eye.height[0], 0.050, 1e-6) && near(eye.height[2], 0.070, 1e-6) &&
               near(eye.height_min, 0.050, 1e-6) && near(eye.width[0], 0.625, 1e-4) &&
               near(eye.width[2], 0.7, 1e-4);
    });

    // A late +3 peak (40 ps, no ISI) pulls the common phase to 35 ps, where the
    // lower and middle eyes are 2 A (27.5 / 32.5) and the upper 3 A (35 / 40) - A (27.5 / 32.5).
    // The upper eye alone peaks at 40 ps with 3 A - A (22.5 / 32.5).
    auto late_outer = [&](int outer) {
        BusShape shape;
        shape.isi         = 0;
        shape.peak[outer] = 40e-12;
        auto eye   = measure_eye(synthetic_bus(symbols, shape), symbols, T, shape.start, warmup);
        int  outer_eye = outer == 3 ? 2 : 0;
        int  inner_eye = outer == 3 ? 0 : 2;
        double a = shape.amplitude;
        return near(eye.common_phase, 35e-12, 1e-15) && near(eye.height_min, 2 * a * 27.5 / 32.5, 1e-6) &&
               near(eye.height[inner_eye], 2 * a * 27.5 / 32.5, 1e-6) &&
               near(eye.height[outer_eye], 3 * a * 35 / 40 - a * 27.5 / 32.5, 1e-6) &&
               near(eye.best_height[outer_eye], 3 * a - a * 22.5 / 32.5, 1e-6) &&
               near(eye.best_phase[outer_eye], 40e-12, 1e-15) && near(eye.best_phase[inner_eye], 30e-12, 1e-15) &&
               near(eye.best_height[inner_eye], 2 * a, 1e-6);
    };
    run("eye_common_phase_late_upper", [&] { return late_outer(3); });
    run("eye_common_phase_late_lower", [&] { return late_outer(0); });

    run("eye_halved_waveform_halves", [&] {
        BusShape shape;
        auto eye = measure_eye(scaled(synthetic_bus(symbols, shape), 0.5), symbols, T, shape.start, warmup);
        return near(eye.height_min, 0.035, 1e-6) && near(eye.width_min, 0.7, 1e-4);
    });

    // Inverted, the best the eyes reach is -6 B at the UI start
    run("eye_inverted_waveform_closed", [&] {
        BusShape shape;
        auto eye = measure_eye(scaled(synthetic_bus(symbols, shape), -1), symbols, T, shape.start, warmup);
        return near(eye.height_min, -0.030, 1e-6) && eye.width_min == 0 && eye.centre_phase == eye.common_phase;
    });

    // One symbol late, only the 5 mV postcursor is left to open the eye (2 B)
    run("eye_wrong_latency_detected", [&] {
        BusShape shape;
        auto late = measure_eye(synthetic_bus(symbols, shape), symbols, T, shape.start + T, warmup);
        auto far  = measure_eye(synthetic_bus(symbols, shape), symbols, T, shape.start + 2 * T, warmup);
        return near(late.height_min, 0.010, 1e-6) && far.height_min < 0;
    });

    run("eye_straddling_window_edge", [&] {
        BusShape shape;
        auto eye = measure_eye(synthetic_bus(symbols, shape), symbols, T, shape.start + 25e-12, warmup);
        return near(eye.common_phase, 5e-12, 1e-15) && near(eye.height_min, 0.070, 1e-6) &&
               near(eye.width_min, 0.7, 1e-4) && near(eye.centre[1], 5.875e-12, 1e-16) &&
               near(eye.centre_phase, 5.875e-12, 1e-16);
    });

    run("eye_bad_input_rejected", [&] {
        BusShape shape;
        auto wave = synthetic_bus(symbols, shape);
        std::vector<int> no_upper(symbols.size(), -1);
        no_upper[20] = -3;
        std::vector<int> bad_level = symbols;
        bad_level[30] = 2;
        return throws([&] { measure_eye(Waveform{}, symbols, T, shape.start, warmup); }) &&
               throws([&] { measure_eye(wave, symbols, T, 1e-6, warmup); }) &&
               throws([&] { measure_eye(wave, no_upper, T, shape.start, warmup); }) &&
               throws([&] { measure_eye(wave, bad_level, T, shape.start, warmup); }) &&
               throws([&] { measure_eye(wave, symbols, T, shape.start, symbols.size()); });
    });

    // The bus carries inverted levels on one bank's symbols and no ISI, so the
    // other bank alone opens to 2 A at 30 ps and the inverted bank never opens.
    auto bank_eyes = [&](Bank good) {
        BusShape shape;
        shape.isi = 0;
        std::vector<int> drawn = symbols;
        for (std::size_t k = (good == Bank::even ? 1 : 0); k < drawn.size(); k += 2)
            drawn[k] = -drawn[k];
        auto wave   = synthetic_bus(drawn, shape);
        Bank bad    = good == Bank::even ? Bank::odd : Bank::even;
        auto open   = measure_eye(wave, symbols, T, shape.start, warmup, 1e-12, good);
        auto closed = measure_eye(wave, symbols, T, shape.start, warmup, 1e-12, bad);
        auto both   = measure_eye(wave, symbols, T, shape.start, warmup);
        return near(open.height_min, 2 * shape.amplitude, 1e-6) && near(open.common_phase, 30e-12, 1e-15) &&
               closed.height_min < 1e-9 && both.height_min < 1e-9 && closed.width_min == 0 &&
               open.symbols_used + closed.symbols_used == both.symbols_used;
    };
    run("eye_even_bank_alone", [&] { return bank_eyes(Bank::even); });
    run("eye_odd_bank_alone", [&] { return bank_eyes(Bank::odd); });

    run("latency_search_finds_peak", [&] {
        BusShape shape;
        shape.start = 237e-12;
        auto wave = synthetic_bus(symbols, shape);
        auto fit  = find_latency(wave, symbols, T, 100e-12, 420e-12, warmup);
        auto eye  = measure_eye(wave, symbols, T, fit.latency, warmup);
        return near(fit.centre, 267e-12, 0.5e-12) && near(fit.latency, fit.centre - 31.25e-12, 1e-18) &&
               fit.correlation > 0.99 && eye.height_min > 0.069 && eye.height_min <= 0.070 + 1e-9;
    });

    run("latency_search_bad_input_rejected", [&] {
        BusShape shape;
        auto wave = synthetic_bus(symbols, shape);
        return throws([&] { find_latency(wave, symbols, T, 1e-6, 2e-6, warmup); }) &&
               throws([&] { find_latency(wave, symbols, T, 400e-12, 100e-12, warmup); });
    });

    // Compare
    const auto pattern = prbs_bits(PrbsKind::prbs7, 0x7f, 127);

    run("compare_periodic_offset_and_errors", [&] {
        std::vector<int> received(640);
        for (std::size_t i = 0; i < received.size(); ++i)
            received[i] = pattern[(i + 37) % 127];
        for (std::size_t at : {5, 100, 101, 300, 555, 639})
            received[at] ^= 1;
        auto result = compare_periodic(received, pattern, 20);
        return result.offset == 37 && result.bit_errors == 5 && result.bits_compared == 620;
    });

    run("compare_periodic_clean_and_inverted", [&] {
        std::vector<int> received(640), inverted(640);
        for (std::size_t i = 0; i < received.size(); ++i) {
            received[i] = pattern[(i + 90) % 127];
            inverted[i] = 1 - received[i];
        }
        auto clean = compare_periodic(received, pattern, 0);
        auto wrong = compare_periodic(inverted, pattern, 0);
        return clean.offset == 90 && clean.bit_errors == 0 && clean.bits_compared == 640 &&
               wrong.bit_errors > 250;
    });

    run("compare_symbols_delay_and_errors", [&] {
        auto sent = prbs7_symbols(300);
        std::vector<int> received(sent.size() + 3, -3);
        for (std::size_t j = 3; j < received.size(); ++j)
            received[j] = sent[j - 3];
        received[2] = 3;
        auto one = level_bits(received[50]);
        received[50] = gray_level(one[0], 1 - one[1]);
        auto two = level_bits(received[120]);
        received[120] = gray_level(1 - two[0], 1 - two[1]);

        auto result = compare_symbols(received, sent, 0, 8, 10);
        return result.offset == 3 && result.bit_errors == 3 && result.bits_compared == 2 * (300 - 10);
    });

    run("compare_bad_input_rejected", [&] {
        std::vector<int> garbled(200, 0);
        garbled[50] = 2;
        return throws([&] { compare_periodic({}, pattern, 0); }) &&
               throws([&] { compare_periodic(garbled, pattern, 0); }) &&
               throws([&] { compare_periodic(std::vector<int>(100, 1), pattern, 100); }) &&
               throws([&] { compare_symbols({1, 3, 0}, {1, 3, 1}, 0, 0, 0); }) &&
               throws([&] { compare_symbols({1, 3}, {1, 3}, 0, 5, 0); });
    });

    // Energy
    Waveform constant{{0, 1e-9, 2e-9, 5e-9, 10e-9}, {1e-3, 1e-3, 1e-3, 1e-3, 1e-3}};

    run("energy_constant_1ma", [&] {
        double power = average_power(constant, CurrentSense::drawn, 0.7, 1e-9, 9e-9);
        return near(power, 0.7e-3, 1e-12) && near(energy_pj_per_bit(power), 0.021875, 1e-9);
    });

    run("energy_source_branch_sign", [&] {
        Waveform branch = scaled(constant, -1);
        double power = average_power(branch, CurrentSense::source_branch, 0.7, 0, 10e-9);
        return near(energy_pj_per_bit(power), 0.021875, 1e-9) &&
               throws([&] { average_power(branch, CurrentSense::drawn, 0.7, 0, 10e-9); }) &&
               throws([&] { average_power(constant, CurrentSense::source_branch, 0.7, 0, 10e-9); });
    });

    run("energy_ramp_window", [] {
        Waveform ramp{{0, 3e-9, 4e-9, 10e-9}, {0, 0.6e-3, 0.8e-3, 2e-3}};
        double late   = average_power(ramp, CurrentSense::drawn, 0.7, 5e-9, 10e-9);
        double middle = average_power(ramp, CurrentSense::drawn, 0.7, 2.5e-9, 7.5e-9);
        return near(energy_pj_per_bit(late), 1.5e-3 * 0.7 / 32e9 * 1e12, 1e-9) &&
               near(middle, 0.7e-3, 1e-12);
    });

    run("energy_bad_window_rejected", [&] {
        return throws([&] { average_power(constant, CurrentSense::drawn, 0.7, 5e-9, 11e-9); }) &&
               throws([&] { average_power(constant, CurrentSense::drawn, 0.7, 6e-9, 5e-9); }) &&
               throws([&] { average_power(Waveform{}, CurrentSense::drawn, 0.7, 0, 1e-9); }) &&
               throws([&] { average_power(constant, CurrentSense::drawn, 0, 0, 1e-9); }) &&
               throws([] { energy_pj_per_bit(0); });
    });

    // Levels read at one instant
    run("read_levels_means_and_edges", [&] {
        std::vector<int> symbols{-3, 3, -1, 1, -3, -1, 1, 3};
        std::vector<double> offsets{-0.010, 0.004, 0.006, -0.002, 0.002, -0.006, 0.008, -0.004};
        Waveform wave;
        for (std::size_t k = 0; k < symbols.size(); ++k) {
            double value = 0.05 * symbols[k] + offsets[k];
            wave.time.push_back(k * T);
            wave.value.push_back(value);
            wave.time.push_back(k * T + 0.5 * T);
            wave.value.push_back(value);
        }
        auto levels = read_levels(wave, symbols, T, 0.25 * T, 0);
        return near(levels.mean[0], -0.154, 1e-12) && near(levels.mean[1], -0.050, 1e-12) &&
               near(levels.mean[2], 0.053, 1e-12) && near(levels.mean[3], 0.150, 1e-12) &&
               near(levels.lower_edge[0], -0.148, 1e-12) && near(levels.upper_edge[0], -0.056, 1e-12) &&
               near(levels.lower_edge[1], -0.044, 1e-12) && near(levels.upper_edge[1], 0.048, 1e-12) &&
               near(levels.lower_edge[2], 0.058, 1e-12) && near(levels.upper_edge[2], 0.146, 1e-12);
    });

    run("read_levels_sign_and_missing_level", [&] {
        std::vector<int> symbols{-3, -1, 1, 3};
        Waveform wave{{0, 4 * T}, {0, 0}};
        for (int k = 0; k < 4; ++k) {
            wave.time.insert(wave.time.end() - 1, k * T + 0.5 * T);
            wave.value.insert(wave.value.end() - 1, -0.05 * symbols[k]);
        }
        auto inverted = read_levels(wave, symbols, T, 0.5 * T, 0);
        std::vector<int> no_top{-3, -1, 1, -1};
        return inverted.mean[3] < 0 && inverted.mean[0] > 0 &&
               throws([&] { read_levels(wave, no_top, T, 0.5 * T, 0); }) &&
               throws([&] { read_levels(wave, {-3, 2, 1, 3}, T, 0.5 * T, 0); }) &&
               throws([&] { read_levels(wave, symbols, T, 0.5 * T, 4); });
    });

    // Even symbols read 10 mV high and odd ones 10 mV low
    run("read_levels_by_bank", [&] {
        std::vector<int> symbols{-3, -3, -1, -1, 1, 1, 3, 3, -3, 3};
        Waveform wave;
        for (std::size_t k = 0; k < symbols.size(); ++k) {
            double value = 0.05 * symbols[k] + (k % 2 ? -0.010 : 0.010);
            wave.time.push_back(k * T);
            wave.value.push_back(value);
            wave.time.push_back(k * T + 0.5 * T);
            wave.value.push_back(value);
        }
        auto even = read_levels(wave, symbols, T, 0.25 * T, 0, Bank::even);
        auto odd  = read_levels(wave, symbols, T, 0.25 * T, 0, Bank::odd);
        auto both = read_levels(wave, symbols, T, 0.25 * T, 0);
        std::vector<int> odd_without_top{-3, -3, -1, -1, 1, 1, 3, 1};
        return near(even.mean[0], -0.140, 1e-12) && near(even.mean[3], 0.160, 1e-12) &&
               near(odd.mean[0], -0.160, 1e-12) && near(odd.mean[3], 0.140, 1e-12) &&
               near(both.mean[1], -0.050, 1e-12) &&
               throws([&] { read_levels(wave, odd_without_top, T, 0.25 * T, 0, Bank::odd); });
    });

    // Edges, words and sampling phase
    run("rising_crossings_known_times", [] {
        Waveform wave{{0, 1e-9, 2e-9, 3e-9, 4e-9}, {0, 1, 0, 1, 0}};
        auto all = rising_crossings(wave, 0.5, 0);
        auto late = rising_crossings(wave, 0.5, 1e-9);
        return all.size() == 2 && near(all[0], 0.5e-9, 1e-15) && near(all[1], 2.5e-9, 1e-15) &&
               late.size() == 1 && near(late[0], 2.5e-9, 1e-15);
    });

    run("rising_crossings_ignore_falling", [] {
        Waveform falling{{0, 1e-9, 2e-9}, {1, 0.5, 0}};
        Waveform quarter{{0, 1e-9}, {0, 1}};
        auto at = rising_crossings(quarter, 0.25, 0);
        return rising_crossings(falling, 0.25, 0).empty() && at.size() == 1 && near(at[0], 0.25e-9, 1e-15);
    });

    run("rising_crossings_bad_input", [] {
        return throws([] { rising_crossings(Waveform{{0}, {0}}, 0.5, 0); }) &&
               throws([] { rising_crossings(Waveform{{0, 1e-9}, {0}}, 0.5, 0); });
    });

    run("sample_word_bit_order", [] {
        WaveTable table;
        table.time = {0, 1e-9};
        table.signals = {{0.0, 0.0}, {0.7, 0.7}, {0.0, 0.7}, {0.7, 0.0}};
        return sample_word(table, 0, 4, 0, 0.35) == 0xA && sample_word(table, 0, 4, 1e-9, 0.35) == 0x6 &&
               sample_word(table, 1, 2, 0, 0.35) == 0x1;
    });

    run("sample_word_missing_signals", [] {
        WaveTable table;
        table.time = {0, 1e-9};
        table.signals = {{0.0, 0.0}, {0.7, 0.7}};
        return throws([&] { sample_word(table, 1, 2, 0, 0.35); }) && throws([&] { sample_word(table, 0, 33, 0, 0.35); });
    });

    run("phase_distance_sign_and_wrap", [&] {
        const double latency = 1e-9, centre = 30e-12;
        std::vector<double> late{latency + centre + 0.1 * T, latency + centre + 3.1 * T};
        std::vector<double> early{latency + centre - 0.2 * T + 5 * T};
        return near(phase_distance(late, latency, centre, T), 0.1, 1e-9) &&
               near(phase_distance(early, latency, centre, T), -0.2, 1e-9);
    });

    // Kickback: a 3 mV bump 2 ps after each edge and a -4 mV one 8 ps after
    run("disturbance_aperture_and_sign", [] {
        Waveform wave;
        for (int k = 0; k <= 4000; ++k) {
            double t = k * 0.25e-12, v = 0.010;
            for (double edge : {200e-12, 325e-12}) {
                v += 0.003 * std::max(0.0, 1 - std::fabs(t - edge - 2e-12) / 1e-12);
                v -= 0.004 * std::max(0.0, 1 - std::fabs(t - edge - 8e-12) / 1e-12);
            }
            wave.time.push_back(t);
            wave.value.push_back(v);
        }
        auto narrow = disturbance_at_edges(wave, 0.010, {200e-12, 325e-12}, 5e-12);
        auto wide = disturbance_at_edges(wave, 0.010, {200e-12, 325e-12}, 10e-12);
        auto none = disturbance_at_edges(wave, 0.010, {200e-12}, 0);
        return near(narrow.worst, 0.003, 1e-9) && near(narrow.time, 202e-12, 1e-15) && narrow.edges == 2 &&
               near(wide.worst, -0.004, 1e-9) && near(none.worst, 0, 1e-12);
    });

    run("disturbance_worst_edge_either_order", [] {
        Waveform wave{{0, 99e-12, 100e-12, 101e-12, 199e-12, 200e-12, 201e-12, 300e-12},
                      {0, 0, 0.002, 0, 0, -0.005, 0, 0}};
        auto forward = disturbance_at_edges(wave, 0, {100e-12, 200e-12}, 0);
        auto backward = disturbance_at_edges(wave, 0, {200e-12, 100e-12}, 0);
        return near(forward.worst, -0.005, 1e-12) && near(backward.worst, -0.005, 1e-12) &&
               near(backward.time, 200e-12, 1e-18);
    });

    run("disturbance_bad_input_rejected", [] {
        Waveform wave{{0, 1e-9}, {0, 0}};
        return throws([&] { disturbance_at_edges(wave, 0, {}, 5e-12); }) &&
               throws([&] { disturbance_at_edges(wave, 0, {0.999e-9}, 5e-12); }) &&
               throws([&] { disturbance_at_edges(Waveform{}, 0, {0.5e-9}, 5e-12); }) &&
               throws([&] { disturbance_at_edges(wave, std::nan(""), {0.5e-9}, 5e-12); }) &&
               throws([&] { disturbance_at_edges(wave, 0, {0.5e-9}, -1e-12); });
    });

    // Two pulses on a -50 mV baseline: one launched at 1.5 ns, 120 mV high,
    // and one 33 UI later, 100 mV high, each peaking 200 ps after its launch.
    // The odd bank's bus is the even bank's at 0.9 of its size. Edges at 10 ps
    // after the first peak read 100 mV of it and lie 52.5 ps from the second.
    const double launch_a = 1.5e-9, launch_b = launch_a + 33 * T;
    auto two_pulses = [&](double factor) {
        Waveform wave;
        for (int k = 0; k <= 6000; ++k) {
            const double t = k * 1e-12;
            const double a = 0.120 * std::max(0.0, 1 - std::fabs(t - launch_a - 200e-12) / 60e-12);
            const double b = 0.100 * std::max(0.0, 1 - std::fabs(t - launch_b - 200e-12) / 60e-12);
            wave.time.push_back(t);
            wave.value.push_back(factor * (-0.050 + a + b));
        }
        return wave;
    };
    auto edges_from = [](double first) {
        std::vector<double> edges;
        for (double edge = first - 125e-12 * std::floor(first / 125e-12); edge < 6e-9; edge += 125e-12)
            edges.push_back(edge);
        return edges;
    };
    const std::vector<double> launches{launch_a, launch_b};

    run("main_cursor_known_answer_and_sign", [&] {
        const Waveform wave = two_pulses(1);
        const auto edges = edges_from(launch_a + 210e-12);
        const Cursor cursor = main_cursor(wave, edges, launch_a, 1e-9, 1.2e-9);
        const Cursor late = main_cursor(wave, edges, launch_b, 1e-9, 1.2e-9);
        const Cursor inverted = main_cursor(scaled(wave, -1), edges, launch_a, 1e-9, 1.2e-9);
        const Cursor doubled = main_cursor(scaled(wave, 2), edges, launch_a, 1e-9, 1.2e-9);
        return near(cursor.height, 0.100, 1e-9) && near(cursor.baseline, -0.050, 1e-12) &&
               near(cursor.time, launch_a + 210e-12, 1e-16) && near(cursor.peak_time, launch_a + 200e-12, 1e-16) &&
               near(late.time, launch_b + 200e-12 - 52.5e-12, 1e-16) && near(late.height, 0.100 * 7.5 / 60, 1e-9) &&
               near(inverted.height, -0.100, 1e-9) && near(doubled.height, 0.200, 1e-9);
    });

    // The even bank samples the first pulse's UI, then the second's
    run("bank_cursors_either_ui", [&] {
        const Waveform even = two_pulses(1), odd = two_pulses(0.9);
        const auto first = edges_from(launch_a + 210e-12), second = edges_from(launch_a + 210e-12 + T);
        const BankCursors early = bank_cursors(even, first, odd, second, launches, 1e-9, 1.2e-9);
        const BankCursors late = bank_cursors(even, second, odd, first, launches, 1e-9, 1.2e-9);
        return early.even_pulse == 0 && early.odd_pulse == 1 && near(early.even.height, 0.100, 1e-9) &&
               near(early.odd.height, 0.9 * 0.100 * 50 / 60, 1e-9) && near(early.mismatch_pct, 25.0, 1e-6) &&
               near(early.odd.time, launch_b + 210e-12, 1e-16) &&
               late.even_pulse == 1 && late.odd_pulse == 0 && near(late.even.height, 0.100 * 50 / 60, 1e-9) &&
               near(late.odd.height, 0.9 * 0.100, 1e-9) && near(late.mismatch_pct, 8.0, 1e-6);
    });

    // The banks' buses and edges swapped, and the launches given in the other order
    run("bank_cursors_both_orders", [&] {
        const Waveform even = two_pulses(1), odd = two_pulses(0.9);
        const auto first = edges_from(launch_a + 210e-12), second = edges_from(launch_a + 210e-12 + T);
        const BankCursors swapped = bank_cursors(odd, second, even, first, launches, 1e-9, 1.2e-9);
        const BankCursors reversed = bank_cursors(even, first, odd, second, {launch_b, launch_a}, 1e-9, 1.2e-9);
        return swapped.even_pulse == 1 && swapped.odd_pulse == 0 && near(swapped.even.height, 0.9 * 0.100 * 50 / 60, 1e-9) &&
               near(swapped.odd.height, 0.100, 1e-9) && near(swapped.mismatch_pct, 100.0 / 0.75 - 100.0, 1e-6) &&
               reversed.even_pulse == 1 && reversed.odd_pulse == 0 && near(reversed.mismatch_pct, 25.0, 1e-6);
    });

    run("bank_cursors_bad_input", [&] {
        const Waveform wave = two_pulses(1);
        const auto first = edges_from(launch_a + 210e-12), second = edges_from(launch_a + 210e-12 + T);
        const std::vector<double> sparse{launch_a + 210e-12, launch_b + 210e-12};
        return throws([&] { bank_cursors(wave, first, wave, first, launches, 1e-9, 1.2e-9); }) &&
               throws([&] { bank_cursors(wave, first, wave, second, {launch_a}, 1e-9, 1.2e-9); }) &&
               throws([&] { bank_cursors(wave, {}, wave, second, launches, 1e-9, 1.2e-9); }) &&
               throws([&] { bank_cursors(scaled(wave, -1), first, scaled(wave, -1), second, launches, 1e-9, 1.2e-9); }) &&
               throws([&] { main_cursor(wave, sparse, launch_a, 1e-9, 1.2e-9); }) &&
               throws([&] { main_cursor(wave, first, launch_b, 3e-9, 1.2e-9); }) &&
               throws([&] { main_cursor(wave, first, 0.5e-9, 1e-9, 1.2e-9); }) &&
               throws([&] { main_cursor(wave, first, launch_a, 0, 1.2e-9); }) &&
               throws([&] { main_cursor(Waveform{}, first, launch_a, 1e-9, 1.2e-9); });
    });

    run("cursor_mismatch_known_and_order", [] {
        return near(cursor_mismatch_pct(0.100, 0.101), 1.0, 1e-9) &&
               near(cursor_mismatch_pct(0.100, 0.095), 5.0, 1e-9) &&
               near(cursor_mismatch_pct(0.101, 0.100), 100.0 / 101.0, 1e-9) &&
               near(cursor_mismatch_pct(0.100, 0.200), 100.0, 1e-9) && throws([] { cursor_mismatch_pct(0, 0.1); }) &&
               throws([] { cursor_mismatch_pct(0.1, -0.1); }) && throws([] { cursor_mismatch_pct(0.1, std::nan("")); });
    });

    // Model characterisation
    const double ui = symbol_period_s;

    // Pulse from an ac response
    run("pulse_gain_and_delay", [&] {
        std::vector<double> freq;
        std::vector<std::complex<double>> response;
        delayed_gain(2.0, 100e-12, freq, response);
        const auto pulse = pulse_from_response(freq, response, 0.1, ui, 20e-12, 0, 1e-12, 400);
        // flat top between 120 and 162.5 ps, 0.2 V; nothing before the delay
        return near(pulse[140], 0.2, 0.004) && near(pulse[50], 0.0, 0.004) && near(pulse[300], 0.0, 0.004) &&
               near(pulse[110], 0.1, 0.01);
    });

    run("pulse_inverting_response", [&] {
        std::vector<double> freq;
        std::vector<std::complex<double>> response;
        delayed_gain(-1.0, 0, freq, response);
        const auto pulse = pulse_from_response(freq, response, 0.1, ui, 20e-12, 0, 1e-12, 100);
        return near(pulse[40], -0.1, 0.002);
    });

    run("pulse_one_pole_area", [&] {
        // A 10 GHz pole keeps the pulse's area, amplitude times width
        std::vector<double> freq;
        std::vector<std::complex<double>> response;
        for (int k = 1; k <= 3200; ++k) {
            freq.push_back(k * 125e6);
            response.push_back(1.0 / std::complex<double>(1.0, freq.back() / 10e9));
        }
        const auto pulse = pulse_from_response(freq, response, 0.1, ui, 20e-12, 0, 1e-12, 2000);
        double area = 0;
        for (double value : pulse)
            area += value * 1e-12;
        return near(area, 0.1 * ui, 0.02 * 0.1 * ui) && pulse[40] < 0.1 && pulse[40] > 0.05;
    });

    run("pulse_bad_grid_or_value", [&] {
        std::vector<double> freq;
        std::vector<std::complex<double>> response;
        delayed_gain(1.0, 0, freq, response);
        auto gap = freq;
        gap[10] *= 1.5;
        auto bad = response;
        bad[5] = std::complex<double>(NAN, 0);
        return throws([&] { pulse_from_response(gap, response, 0.1, ui, 20e-12, 0, 1e-12, 10); }) &&
               throws([&] { pulse_from_response(freq, bad, 0.1, ui, 20e-12, 0, 1e-12, 10); }) &&
               throws([&] { pulse_from_response({}, {}, 0.1, ui, 20e-12, 0, 1e-12, 10); });
    });

    // Trip point
    run("trip_rising_and_falling", [] {
        const std::vector<double> up{-3e-3, -1e-3, 1e-3, 3e-3, 5e-3};
        const std::vector<double> down{5e-3, 3e-3, 1e-3, -1e-3, -3e-3};
        return near(trip_point(up, {0, 0, 1, 1, 1}), 0.0, 1e-9) &&
               near(trip_point(up, {0, 0, 0, 1, 1}), 2e-3, 1e-9) &&
               near(trip_point(down, {1, 1, 0, 0, 0}), 2e-3, 1e-9);
    });

    run("trip_wrong_direction_or_none", [] {
        const std::vector<double> up{-3e-3, -1e-3, 1e-3, 3e-3};
        return throws([&] { trip_point(up, {1, 1, 0, 0}); }) && throws([&] { trip_point(up, {0, 0, 0, 0}); }) &&
               throws([&] { trip_point(up, {0, 1, 0, 1}); }) && throws([&] { trip_point(up, {0, 1, 1}); }) &&
               throws([&] { trip_point(up, {0, 2, 1, 1}); });
    });

    // Sampling instant. A probe takes its step when the step comes before its
    // instant; the search runs four probes side by side.
    auto before_instant = [](const std::vector<double>& instant) {
        return [instant](const std::vector<double>& times) {
            std::vector<int> taken;
            for (std::size_t k = 0; k < times.size(); ++k)
                taken.push_back(times[k] < instant[k] ? 1 : 0);
            return taken;
        };
    };

    run("flip_known_instants", [&] {
        const std::vector<double> instant{12.3e-12, -5.1e-12, 24.6e-12, 0.4e-12};
        const std::vector<double> flip = bisect_flips(4, -40e-12, 40e-12, 8, before_instant(instant));
        bool ok = flip.size() == 4;
        for (std::size_t k = 0; k < instant.size(); ++k)
            ok &= near(flip[k], instant[k], 80e-12 / 512 + 1e-18);
        return ok;
    });

    run("flip_rounds_set_resolution", [&] {
        int calls = 0;
        auto counted = [&](const std::vector<double>& times) {
            ++calls;
            return std::vector<int>{times[0] < 12.3e-12 ? 1 : 0};
        };
        const double coarse = bisect_flips(1, -40e-12, 40e-12, 3, counted)[0];
        const double fine = bisect_flips(1, -40e-12, 40e-12, 12, counted)[0];
        return calls == 15 && near(coarse, 15e-12, 1e-18) && near(fine, 12.3e-12, 80e-12 / 8192 + 1e-18);
    });

    run("flip_outside_or_backwards", [&] {
        auto backwards = [](const std::vector<double>& times) { return std::vector<int>{times[0] < 12.3e-12 ? 0 : 1}; };
        auto wrong_count = [](const std::vector<double>&) { return std::vector<int>{1, 0}; };
        auto not_binary = [](const std::vector<double>& times) { return std::vector<int>{times[0] < 0 ? 1 : 2}; };
        auto failing = [](const std::vector<double>&) -> std::vector<int> { throw std::runtime_error("run stopped"); };
        return throws([&] { bisect_flips(1, -40e-12, 40e-12, 8, before_instant({55e-12})); }) &&
               throws([&] { bisect_flips(1, -40e-12, 40e-12, 8, before_instant({-55e-12})); }) &&
               throws([&] { bisect_flips(1, -40e-12, 40e-12, 8, backwards); }) &&
               throws([&] { bisect_flips(1, -40e-12, 40e-12, 8, wrong_count); }) &&
               throws([&] { bisect_flips(1, -40e-12, 40e-12, 8, not_binary); }) &&
               throws([&] { bisect_flips(1, -40e-12, 40e-12, 8, failing); }) &&
               throws([&] { bisect_flips(1, 40e-12, -40e-12, 8, before_instant({0})); }) &&
               throws([&] { bisect_flips(0, -40e-12, 40e-12, 8, before_instant({})); }) &&
               throws([&] { bisect_flips(1, -40e-12, 40e-12, 0, before_instant({0})); });
    });

    run("latch_state_both_ways", [] {
        const Waveform q{{0, 1e-9}, {0.7, 0.7}}, low{{0, 1e-9}, {0, 0}};
        return latch_state(q, low, 0.5e-9, 0.35) == 1 && latch_state(low, q, 0.5e-9, 0.35) == 0;
    });

    run("latch_state_unresolved_or_outside", [] {
        const Waveform q{{0, 1e-9}, {0.7, 0.7}}, low{{0, 1e-9}, {0, 0}}, garbled{{0}, {0.7}};
        return throws([&] { latch_state(q, q, 0.5e-9, 0.35); }) && throws([&] { latch_state(low, low, 0.5e-9, 0.35); }) &&
               throws([&] { latch_state(q, low, 2e-9, 0.35); }) && throws([&] { latch_state(garbled, low, 0, 0.35); });
    });

    // A 10 ps ramp from -4 to +4 mV centred on 100 ps, and its mirror
    run("step_crossing_both_directions", [] {
        const Waveform up{{0, 95e-12, 105e-12, 200e-12}, {-4e-3, -4e-3, 4e-3, 4e-3}};
        const Waveform down{{0, 95e-12, 105e-12, 200e-12}, {4e-3, 4e-3, -4e-3, -4e-3}};
        const Waveform offset{{0, 95e-12, 105e-12, 200e-12}, {0, 0, 8e-3, 8e-3}};
        const Waveform late{{0, 95e-12, 115e-12, 200e-12}, {-4e-3, -4e-3, 4e-3, 4e-3}};
        return near(step_crossing(up, 80e-12, 130e-12, 4e-3), 100e-12, 1e-18) &&
               near(step_crossing(down, 80e-12, 130e-12, 4e-3), 100e-12, 1e-18) &&
               near(step_crossing(offset, 80e-12, 130e-12, 4e-3), 100e-12, 1e-18) &&
               near(step_crossing(late, 80e-12, 130e-12, 4e-3), 105e-12, 1e-18);
    });

    run("step_crossing_small_twice_or_outside", [] {
        const Waveform up{{0, 95e-12, 105e-12, 200e-12}, {-4e-3, -4e-3, 4e-3, 4e-3}};
        const Waveform ring{{0, 95e-12, 105e-12, 110e-12, 115e-12, 200e-12}, {-4e-3, -4e-3, 4e-3, -1e-3, 4e-3, 4e-3}};
        return throws([&] { step_crossing(up, 80e-12, 130e-12, 10e-3); }) &&
               throws([&] { step_crossing(ring, 80e-12, 130e-12, 4e-3); }) &&
               throws([&] { step_crossing(up, 130e-12, 80e-12, 4e-3); }) &&
               throws([&] { step_crossing(up, 80e-12, 300e-12, 4e-3); });
    });

    // A sampling-instant run with a garbled or missing wave file
    run("sampling_instant_bad_wave_file", [] {
        auto read = [](const std::string& name) {
            const WaveTable table = read_wrdata(path(name), 10, WrdataLayout::single_scale);
            latch_state(table.signal(6), table.signal(7), 1.5e-9, 0.35);
        };
        return throws([&] { read("wrdata_short_row.txt"); }) && throws([&] { read("wrdata_garbled.txt"); }) &&
               throws([&] { read("absent.txt"); });
    });

    // Resolution time
    run("resolution_known_line", [] {
        std::vector<double> input, delay;
        for (double v : {0.5e-3, -1e-3, 2e-3, -4e-3, 8e-3, 16e-3}) {
            input.push_back(v);
            delay.push_back(20e-12 + 6e-12 * std::log(1e-3 / std::fabs(v)));
        }
        const Resolution fit = fit_resolution(input, delay);
        return near(fit.t0, 20e-12, 1e-15) && near(fit.tau, 6e-12, 1e-15) && fit.points == 6;
    });

    run("resolution_no_spread_or_zero", [] {
        return throws([] { fit_resolution({1e-3, 1e-3, -1e-3}, {1e-11, 1e-11, 1e-11}); }) &&
               throws([] { fit_resolution({1e-3, 0, 2e-3}, {1e-11, 1e-11, 1e-11}); }) &&
               throws([] { fit_resolution({1e-3, 2e-3}, {1e-11, 1e-11}); });
    });

    // DAC settling. A step at 20 ns from initial toward final, sampled every
    // nanosecond to the stop time.
    auto settling_wave = [](double initial, double final, double tau, double stop) {
        Waveform wave;
        for (double t = 0; t <= stop + 1e-13; t += 1e-9) {
            wave.time.push_back(t);
            wave.value.push_back(t <= 20e-9 ? initial : final + (initial - final) * std::exp(-(t - 20e-9) / tau));
        }
        return wave;
    };

    run("settling_known_exponential_and_twice_it", [&] {
        const Settling fit = fit_settling(settling_wave(-0.25, 0.25, 50e-9, 1e-6), 20e-9, 0.05);
        const Settling slow = fit_settling(settling_wave(-0.25, 0.25, 100e-9, 1e-6), 20e-9, 0.05);
        std::cout << "  tau " << fit.tau * 1e9 << " ns and " << slow.tau * 1e9 << " ns over " << fit.points << " points\n";
        return near(fit.tau, 50e-9, 0.5e-9) && near(slow.tau, 100e-9, 1e-9) && near(fit.initial, -0.25, 1e-12) &&
               near(fit.final, 0.25, 1e-6) && fit.points >= 8;
    });

    run("settling_rising_and_falling", [&] {
        const Settling rising = fit_settling(settling_wave(0.41, 0.53, 8e-9, 0.2e-6), 20e-9, 0.05);
        const Settling falling = fit_settling(settling_wave(0.53, 0.41, 12e-9, 0.2e-6), 20e-9, 0.05);
        return near(rising.tau, 8e-9, 0.1e-9) && near(falling.tau, 12e-9, 0.15e-9) && near(rising.final, 0.53, 1e-6) &&
               near(falling.final, 0.41, 1e-6) && near(falling.initial, 0.53, 1e-12);
    });

    run("settling_garbled_or_short_rejected", [&] {
        Waveform unsettled = settling_wave(0, 0.5, 200e-9, 0.5e-6);
        Waveform nan_wave = settling_wave(0, 0.5, 50e-9, 1e-6);
        nan_wave.value[300] = std::nan("");
        Waveform unordered = settling_wave(0, 0.5, 50e-9, 1e-6);
        std::swap(unordered.time[100], unordered.time[101]);
        Waveform short_wave = settling_wave(0, 0.5, 2e-9, 15e-9 + 20e-9);
        short_wave.time.resize(10);
        short_wave.value.resize(10);
        Waveform mismatched = settling_wave(0, 0.5, 50e-9, 1e-6);
        mismatched.value.pop_back();
        Waveform fast = settling_wave(0, 0.5, 1e-9, 1e-6);   // two points between 80 % and 5 %
        return throws([&] { fit_settling(unsettled, 20e-9, 0.05); }) &&
               throws([&] { fit_settling(nan_wave, 20e-9, 0.05); }) &&
               throws([&] { fit_settling(unordered, 20e-9, 0.05); }) &&
               throws([&] { fit_settling(short_wave, 20e-9, 0.05); }) &&
               throws([&] { fit_settling(mismatched, 20e-9, 0.05); }) &&
               throws([&] { fit_settling(fast, 20e-9, 0.05); }) &&
               throws([&] { fit_settling(settling_wave(0, 0.01, 50e-9, 1e-6), 20e-9, 0.05); }) &&
               throws([&] { fit_settling(settling_wave(0, 0.5, 50e-9, 1e-6), 2e-6, 0.05); }) &&
               throws([&] { fit_settling(Waveform{}, 20e-9, 0.05); });
    });

    // Clock drivers with the flops on ck alone of the dividers
    run("clock_drivers_keep_receivers_and_clocked_flops", [&] {
        bench::Corner corner;
        corner.root = cases_dir + "/clock_good";
        const std::string text = bench::clock_drivers_circuit(corner);
        bool ok = text.rfind(".subckt rx_clk_drivers ck8p ck8n ck ckb vdd vss\n", 0) == 0;
        for (const char* kept : {"Nr1p", "Nr1n", "Nr2p", "Nr2n", "Cw_ck ", "X4 ", "Cw_raw4"})
            ok &= text.find(kept) != std::string::npos;
        for (const char* dropped : {"X2", "Nb4", "Nb5", "Nb6", "Rfb", "ck4", "ck2", "clk2g"})
            ok &= text.find(dropped) == std::string::npos;
        ok &= std::count(text.begin(), text.end(), '\n') == 9;
        if (!ok)
            std::cerr << text;
        return ok;
    });

    run("clock_drivers_refuse_an_output_off_the_dividers", [&] {
        bench::Corner bad, absent;
        bad.root = cases_dir + "/clock_bad";
        absent.root = cases_dir + "/clock_absent";
        return throws([&] { bench::clock_drivers_circuit(bad); }) && throws([&] { bench::clock_drivers_circuit(absent); });
    });

    // ngspice's own split of a transient
    run("transient_profile_known_log", [&] {
        const bench::TransientProfile profile = bench::transient_profile("header\n" + bench::read_text(path("rusage_slicer.txt")));
        return near(profile.timepoints, 6213, 0) && near(profile.rejected, 0, 0) && near(profile.iterations, 21814, 0) &&
               near(profile.load_seconds, 58.5844, 1e-9) && near(profile.solve_seconds, 2.15675 + 0.661023, 1e-9) &&
               near(profile.total_seconds, 64.5287, 1e-9);
    });

    run("transient_profile_garbled_or_missing", [&] {
        return throws([&] { bench::transient_profile("x\n" + bench::read_text(path("rusage_garbled.txt"))); }) &&
               throws([&] { bench::transient_profile("x\n" + bench::read_text(path("rusage_missing.txt"))); }) &&
               throws([&] { bench::transient_profile(""); });
    });

    // Staircase compression
    run("compression_known_cubic", [] {
        const double a = 0.05, k = 2.0;
        const Compression fit = staircase_compression(a - k * a * a * a, 3 * a - k * 27 * a * a * a);
        const Compression linear = staircase_compression(0.05, 0.15);
        return near(fit.unit, a, 1e-12) && near(fit.cubic, k, 1e-9) && near(linear.cubic, 0, 1e-9) &&
               near(linear.unit, 0.05, 1e-12);
    });

    run("compression_levels_out_of_order", [] {
        return throws([] { staircase_compression(0.15, 0.05); }) && throws([] { staircase_compression(-0.05, 0.15); });
    });

    // Opening at a phase
    run("opening_at_wraps_and_picks_eye", [&] {
        EyeResult eye;
        for (int k = 0; k < 62; ++k) {
            eye.phases.push_back(10e-12 + k * 1e-12);
            eye.opening.push_back({k * 1e-3, 100e-3 - k * 1e-3, 5e-3});
        }
        return near(opening_at(eye, 20e-12, 0, ui), 10e-3, 1e-12) && near(opening_at(eye, 20e-12, 1, ui), 90e-3, 1e-12) &&
               near(opening_at(eye, 20e-12 + ui, 0, ui), 10e-3, 1e-12) && near(opening_at(eye, 20e-12 - 2 * ui, 1, ui), 90e-3, 1e-12) &&
               near(opening_at(eye, 30.4e-12, 0, ui), 20e-3, 1e-12) && near(opening_at(eye, 71.9e-12, 0, ui), 0, 1e-12);
    });

    run("opening_at_bad_input", [&] {
        EyeResult eye;
        eye.phases = {0, 1e-12};
        eye.opening = {{0, 0, 0}, {1, 1, 1}};
        EyeResult empty;
        return throws([&] { opening_at(empty, 0, 0, ui); }) && throws([&] { opening_at(eye, 0, 3, ui); }) &&
               throws([&] { opening_at(eye, NAN, 0, ui); });
    });

    // Bank of a set of edges: 0.45 UI into even symbols, then 0.55 UI late
    run("sampled_bank_either_parity", [&] {
        const double latency = -20e-12;
        std::vector<double> early, late, shifted;
        for (int m = 0; m < 20; ++m) {
            early.push_back(latency + (2 * m + 0.95) * T);
            late.push_back(latency + (2 * m + 1.05) * T);
            shifted.push_back(latency + (2 * m + 1.5) * T);
        }
        return sampled_bank(early, latency, T) == Bank::even && sampled_bank(late, latency, T) == Bank::odd &&
               sampled_bank(shifted, latency, T) == Bank::odd && sampled_bank(shifted, latency + T, T) == Bank::even;
    });

    run("sampled_bank_bad_input", [&] {
        const std::vector<double> every{0.5 * T, 1.5 * T, 2.5 * T, 3.5 * T};
        return throws([&] { sampled_bank(every, 0, T); }) && throws([&] { sampled_bank({}, 0, T); }) &&
               throws([&] { sampled_bank({0.5 * T}, NAN, T); }) && throws([&] { sampled_bank({0.5 * T}, 0, 0); });
    });

    // Opening around fixed thresholds, each symbol held for its UI
    const std::vector<int> held_symbols{-3, 3, -1, 1, -3, -1, 1, 3};
    const std::vector<double> held_offsets{-0.010, 0.004, 0.006, -0.002, 0.002, -0.006, 0.008, -0.004};
    Waveform held;
    for (std::size_t k = 0; k < held_symbols.size(); ++k) {
        const double value = 0.05 * held_symbols[k] + held_offsets[k];
        held.time.push_back(k * T);
        held.value.push_back(value);
        held.time.push_back((k + 1) * T - 1e-15);
        held.value.push_back(value);
    }
    std::vector<double> every_edge, even_edges;
    for (std::size_t k = 0; k < held_symbols.size(); ++k) {
        every_edge.push_back((k + 0.25) * T);
        if (k % 2 == 0)
            even_edges.push_back((k + 0.25) * T);
    }

    run("opening_around_known_answer", [&] {
        const ThresholdOpening middle = opening_around(held, held_symbols, every_edge, 0, T, {-0.100, 0.010, 0.090}, 0);
        const ThresholdOpening high = opening_around(held, held_symbols, every_edge, 0, T, {-0.100, 0.010, 0.110}, 0);
        const ThresholdOpening late = opening_around(held, held_symbols, every_edge, 0, T, {-0.100, 0.010, 0.090}, 4);
        return near(middle.above[0], 0.044, 1e-12) && near(middle.below[0], 0.048, 1e-12) &&
               near(middle.opening[0], 0.044, 1e-12) && near(middle.opening[1], 0.038, 1e-12) &&
               near(middle.below[1], 0.054, 1e-12) && near(middle.opening[2], 0.032, 1e-12) &&
               near(middle.above[2], 0.056, 1e-12) && middle.samples == 8 && near(high.opening[2], 0.036, 1e-12) &&
               near(late.above[0], 0.044, 1e-12) && near(late.below[0], 0.048, 1e-12) && late.samples == 4;
    });

    run("opening_around_sign_and_scale", [&] {
        const ThresholdOpening beyond = opening_around(held, held_symbols, every_edge, 0, T, {-0.100, 0.010, 0.150}, 0);
        const ThresholdOpening doubled = opening_around(scaled(held, 2), held_symbols, every_edge, 0, T, {-0.200, 0.020, 0.180}, 0);
        const ThresholdOpening inverted = opening_around(scaled(held, -1), held_symbols, every_edge, 0, T, {0.100, -0.010, -0.090}, 0);
        return near(beyond.opening[2], -0.004, 1e-12) && near(beyond.above[2], -0.004, 1e-12) &&
               near(doubled.opening[1], 0.076, 1e-12) && inverted.opening[0] < -0.1 && inverted.opening[2] < -0.1;
    });

    // Even bank as in opening_around_known_answer, odd bank at other thresholds
    run("threshold_distances_printed_by_bank_and_eye", [&] {
        const ThresholdOpening even = opening_around(held, held_symbols, every_edge, 0, T, {-0.100, 0.010, 0.090}, 0);
        const ThresholdOpening odd = opening_around(held, held_symbols, every_edge, 0, T, {-0.100, 0.010, 0.110}, 0);
        std::ostringstream lines, swapped;
        print_threshold_distances(lines, even, odd);
        print_threshold_distances(swapped, odd, even);
        const std::string text = lines.str(), other = swapped.str();
        auto value = [](const std::string& text, const std::string& key) {
            const auto at = text.find(key + " = ");
            if (at == std::string::npos)
                throw std::runtime_error("no " + key);
            return std::stod(text.substr(at + key.size() + 3));
        };
        bool ok = std::count(text.begin(), text.end(), '\n') == 12;
        ok &= near(value(text, "eye_above_even_lower_mv"), 44, 1e-9) && near(value(text, "eye_below_even_lower_mv"), 48, 1e-9);
        ok &= near(value(text, "eye_below_even_middle_mv"), 54, 1e-9) && near(value(text, "eye_above_even_upper_mv"), 56, 1e-9);
        ok &= near(value(text, "eye_above_odd_upper_mv"), 36, 1e-9) && near(value(other, "eye_above_even_upper_mv"), 36, 1e-9);
        ok &= near(value(other, "eye_above_odd_upper_mv"), 56, 1e-9);
        ok &= near(value(text, "eye_below_odd_upper_mv"), value(text, "eye_below_even_upper_mv") + 20, 1e-9);
        return ok;
    });

    run("opening_around_bad_input", [&] {
        return throws([&] { opening_around(held, held_symbols, even_edges, 0, T, {-0.100, 0.010, 0.090}, 0); }) &&
               throws([&] { opening_around(held, held_symbols, {}, 0, T, {-0.100, 0.010, 0.090}, 0); }) &&
               throws([&] { opening_around(held, held_symbols, every_edge, 0, T, {-0.100, NAN, 0.090}, 0); }) &&
               throws([&] { opening_around(held, held_symbols, every_edge, 0, T, {-0.100, 0.010, 0.090}, 8); }) &&
               throws([&] { opening_around(held, {-3, 3, 2, 1, -3, -1, 1, 3}, every_edge, 0, T, {-0.1, 0.01, 0.09}, 0); }) &&
               throws([&] { opening_around(Waveform{}, held_symbols, every_edge, 0, T, {-0.100, 0.010, 0.090}, 0); });
    });

    // Usable span of a sweep over -0.3 to +0.3 UI
    const std::vector<double> sweep{-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3};
    run("usable_span_known_and_mirrored", [&] {
        const UsableSpan late = usable_span(sweep, {false, true, true, true, true, false, true});
        const UsableSpan early = usable_span(sweep, {true, false, true, true, true, true, false});
        const UsableSpan all = usable_span(sweep, std::vector<bool>(7, true));
        const UsableSpan closed = usable_span(sweep, {true, true, true, false, true, true, true});
        const UsableSpan alone = usable_span(sweep, {false, false, false, true, false, false, false});
        return late.open && near(late.from, -0.2, 1e-12) && near(late.to, 0.1, 1e-12) && near(late.width, 0.3, 1e-12) &&
               early.open && near(early.from, -0.1, 1e-12) && near(early.to, 0.2, 1e-12) &&
               near(all.width, 0.6, 1e-12) && !closed.open && closed.width == 0 && alone.open && alone.width == 0;
    });

    run("usable_span_bad_input", [&] {
        return throws([&] { usable_span({-0.1, 0.1}, {true, true}); }) &&
               throws([&] { usable_span({0.1, 0.0, -0.1}, {true, true, true}); }) &&
               throws([&] { usable_span(sweep, {true, true}); }) && throws([&] { usable_span({}, {}); }) &&
               throws([&] { usable_span({-0.1, 0.0, NAN}, {true, true, true}); });
    });

    // Errors by slicer: rx words built from the pattern at offset 5, with
    // decisions flipped in chosen slicers and one in the error slicer
    const std::vector<int> pattern127 = prbs_bits(PrbsKind::prbs7, 0x7f, 127);
    auto clean_words = [&](long offset, std::size_t count) {
        std::vector<uint32_t> words(count, 0);
        for (std::size_t word = 0; word < count; ++word)
            for (int position = 0; position < 8; ++position) {
                const std::size_t symbol = 8 * word + position;
                const int level = gray_level(pattern127[(2 * symbol + offset) % 127], pattern127[(2 * symbol + 1 + offset) % 127]);
                const int first = (position % 2 ? 12 : 0) + 3 * (position / 2);
                for (int slicer = 0; slicer < 3; ++slicer)
                    if (level > 2 * slicer - 2)
                        words[word] |= 1u << (first + slicer);
            }
        return words;
    };
    auto received_bits = [](const std::vector<uint32_t>& words) {
        std::vector<int> bits;
        for (uint32_t word : words)
            for (const SlicerDecision& decision : decode_rx_word(word)) {
                bits.push_back(decision.msb);
                bits.push_back(decision.lsb);
            }
        return bits;
    };

    run("slicer_errors_known_slicers", [&] {
        std::vector<uint32_t> words = clean_words(5, 20);
        words[3] ^= 1u << 4;    // even p1, middle slicer
        words[7] ^= 1u << 20;   // odd p2, upper slicer
        words[9] ^= 1u << 23;   // odd p3, upper slicer
        words[10] ^= 1u << 25;  // error slicer
        const CompareResult compare = compare_periodic(received_bits(words), pattern127, 0);
        const auto errors = slicer_errors(words, pattern127, compare.offset, 0);
        const auto after = slicer_errors(words, pattern127, compare.offset, 4);
        const std::array<std::size_t, 6> expected{0, 1, 0, 0, 0, 2}, expected_after{0, 0, 0, 0, 0, 2};
        return compare.offset == 5 && errors == expected && after == expected_after &&
               slicer_errors(clean_words(5, 20), pattern127, 5, 0) == std::array<std::size_t, 6>{};
    });

    run("slicer_errors_banks_swapped", [&] {
        std::vector<uint32_t> words = clean_words(40, 20);
        words[3] ^= 1u << 16;   // odd p1, middle slicer
        words[7] ^= 1u << 8;    // even p2, upper slicer
        words[9] ^= 1u << 11;   // even p3, upper slicer
        words[12] ^= 1u << 0;   // even p0, lower slicer
        const std::array<std::size_t, 6> expected{1, 0, 2, 0, 1, 0};
        const auto wrong_offset = slicer_errors(words, pattern127, 41, 0);
        std::size_t total = 0;
        for (std::size_t count : wrong_offset)
            total += count;
        return slicer_errors(words, pattern127, 40, 0) == expected && total > 100;
    });

    run("slicer_errors_bad_input", [&] {
        const std::vector<uint32_t> words = clean_words(5, 20);
        std::vector<int> garbled = pattern127;
        garbled[9] = 2;
        return throws([&] { slicer_errors(words, pattern127, 127, 0); }) &&
               throws([&] { slicer_errors(words, pattern127, -1, 0); }) &&
               throws([&] { slicer_errors(words, garbled, 5, 0); }) &&
               throws([&] { slicer_errors(words, pattern127, 5, 20); }) &&
               throws([&] { slicer_errors({}, pattern127, 5, 0); }) && throws([&] { slicer_errors(words, {}, 0, 0); });
    });

    // Mismatch runs
    run("spread_known_values", [] {
        const Spread s = spread_of({1e-3, -3e-3, 2e-3, 4e-3});
        return near(s.mean, 1e-3, 1e-12) && near(s.sigma, std::sqrt(26e-6 / 3), 1e-12) && near(s.worst, 4e-3, 1e-15) &&
               s.worst_index == 3;
    });

    run("spread_worst_either_order_and_sign", [] {
        const Spread first = spread_of({-7e-3, 5e-3, 6e-3});
        const Spread last = spread_of({6e-3, 5e-3, -7e-3});
        return near(first.worst, -7e-3, 1e-15) && first.worst_index == 0 && near(last.worst, -7e-3, 1e-15) &&
               last.worst_index == 2 && near(first.sigma, last.sigma, 1e-15);
    });

    run("spread_bad_input", [] {
        return throws([] { spread_of({}); }) && throws([] { spread_of({1e-3}); }) && throws([] { spread_of({1e-3, NAN}); }) &&
               throws([] { spread_of({INFINITY, 1e-3}); });
    });

    run("mismatch_sigma_by_fin_count", [] {
        const std::string netlist =
            ".subckt pair a b vss\n"
            "Na   a  b  vss vss  nmos_slvt  l=20n nfin=4   asej=1e-15  $ four fins\n"
            "Nb   b  a  vss vss  nmos_slvt  l=20n nfin=100\n"
            "Ra   a  b  1k\n"
            "* Nc is a comment\n"
            ".ends pair\n";
        const std::string out = bench::with_mismatch(netlist, 25e-3);
        const bool four = out.find("nfin=4   asej=1e-15 delvtrand={agauss(0, 0.0125, 1)} $ four fins") != std::string::npos;
        const bool hundred = out.find("nfin=100 delvtrand={agauss(0, 0.0025, 1)}") != std::string::npos;
        const bool others = out.find("Ra   a  b  1k\n") != std::string::npos && out.find("* Nc is a comment\n") != std::string::npos;
        std::size_t count = 0;
        for (std::size_t at = out.find("delvtrand"); at != std::string::npos; at = out.find("delvtrand", at + 1))
            ++count;
        return four && hundred && others && count == 2;
    });

    run("mismatch_bad_input", [] {
        return throws([] { bench::with_mismatch("Na a b c d nmos_slvt l=20n\n", 25e-3); }) &&
               throws([] { bench::with_mismatch("Na a b c d nmos_slvt l=20n nfin=0\n", 25e-3); }) &&
               throws([] { bench::with_mismatch("Ra a b 1k\n", 25e-3); }) &&
               throws([] { bench::with_mismatch("Na a b c d nmos_slvt nfin=2\n", 0); });
    });

    run("jobs_all_run_and_failure_rethrown", [] {
        std::vector<int> done(20, 0);
        bench::run_jobs(done.size(), 4, [&](std::size_t k) { done[k] = static_cast<int>(k) + 1; });
        bool every = true;
        for (std::size_t k = 0; k < done.size(); ++k)
            every = every && done[k] == static_cast<int>(k) + 1;
        std::atomic<int> ran{0};
        const bool rethrown = throws([&] {
            bench::run_jobs(10, 3, [&](std::size_t k) {
                ++ran;
                if (k == 4)
                    throw std::runtime_error("seed 5 failed");
            });
        });
        return every && rethrown && ran == 10;
    });

    // Loop corners over the gain code
    run("loop_corners_follow_gain", [] {
        const auto corners = corners_by_gain({{0, 100.0}, {40, 400.0}}, {{0, 1.0}, {10, 1.2}, {20, 1.5}, {40, 2.0}});
        return corners.size() == 4 && near(corners.at(0), 100, 1e-9) && near(corners.at(40), 400, 1e-9) &&
               near(corners.at(10), 150, 1e-9, "code 10") && near(corners.at(20), 225, 1e-9, "code 20");
    });

    run("loop_corners_three_measured", [] {
        const auto corners = corners_by_gain({{0, 10.0}, {32, 96.0}, {63, 124.0}}, {{0, 1.0}, {16, 2.0}, {32, 3.0}, {48, 3.5}, {63, 4.0}});
        return near(corners.at(16), 2 * 21.0, 1e-9, "code 16") && near(corners.at(48), 3.5 * (32 + 16.0 / 31 * (31 - 32)), 1e-9, "code 48") &&
               near(corners.at(32), 96, 1e-9) && near(corners.at(63), 124, 1e-9);
    });

    run("loop_corners_bad_input_rejected", [] {
        return throws([] { corners_by_gain({{0, 100.0}}, {{0, 1.0}}); }) &&
               throws([] { corners_by_gain({{0, 100.0}, {32, 300.0}}, {{0, 1.0}, {16, 2.0}}); }) &&
               throws([] { corners_by_gain({{0, 100.0}, {32, 300.0}}, {{0, 1.0}, {32, 3.0}, {63, 4.0}}); }) &&
               throws([] { corners_by_gain({{8, 100.0}, {32, 300.0}}, {{0, 1.0}, {8, 1.0}, {32, 3.0}}); }) &&
               throws([] { corners_by_gain({{0, -100.0}, {32, 300.0}}, {{0, 1.0}, {32, 3.0}}); }) &&
               throws([] { corners_by_gain({{0, 100.0}, {32, 300.0}}, {{0, 1.0}, {16, 0.0}, {32, 3.0}}); }) &&
               throws([] { corners_by_gain({{0, 100.0}, {32, std::nan("")}}, {{0, 1.0}, {32, 3.0}}); });
    });

    // CPU time
    run("cpu_minutes_known_answer", [] {
        return near(cpu_minutes({90, 0}, {30, 500000}), 2.0083333, 1e-6, "user 90 s, system 30.5 s") &&
               near(cpu_minutes({0, 250000}, {0, 0}), 0.25 / 60, 1e-9, "user alone") &&
               near(cpu_minutes({0, 0}, {45, 0}), 0.75, 1e-9, "system alone");
    });

    run("cpu_minutes_garbled_rejected", [] {
        return throws([] { cpu_minutes({-1, 0}, {0, 0}); }) && throws([] { cpu_minutes({0, 0}, {0, -5}); }) &&
               throws([] { cpu_minutes({0, 1000000}, {0, 0}); }) && throws([] { cpu_minutes({0, 0}, {2, 1000000}); });
    });

    run("cpu_minutes_counts_reaped_child", [] {
        const double before = cpu_minutes_used(CpuOf::children);
        if (std::system("i=0; while [ $i -lt 100000 ]; do i=$((i+1)); done") != 0)
            throw std::runtime_error("the busy child failed");
        const double after = cpu_minutes_used(CpuOf::children);
        const double whole = cpu_minutes_used(CpuOf::process_and_children);
        return after - before > 0.05 / 60 && whole >= after;
    });

    // Eye scan
    run("scan_opening_known_answer", [] {
        const ScanOpening opening = scan_opening(upper_eye_records(), 2);
        return opening.top_code == 158 && opening.top_next == 160 && opening.bottom_code == 184 &&
               opening.bottom_previous == 182 && opening.opening_codes == 26 && opening.least_codes == 24;
    });

    run("scan_opening_in_either_order", [] {
        std::vector<ScanRecord> records = upper_eye_records();
        std::reverse(records.begin(), records.end());
        const ScanOpening falling = scan_opening(records, 2);
        std::rotate(records.begin(), records.begin() + 4, records.end());
        const ScanOpening rotated = scan_opening(records, 2);
        for (const ScanOpening& opening : {falling, rotated})
            if (opening.top_code != 158 || opening.bottom_code != 184 || opening.opening_codes != 26 ||
                opening.least_codes != 24)
                return false;
        return true;
    });

    run("scan_opening_lower_eye", [] {
        // Level 1 above up to code 100, level 2 below from code 126
        std::vector<ScanRecord> records;
        for (int code : {96, 100, 104, 122, 126, 130})
            records.push_back(scan_record(code, {5, code > 100 ? 9 : 4, code >= 126 ? 1 : 0, 0},
                                          {0, code <= 100 ? 5 : 0, code >= 126 ? 11 : 12, 0}));
        const ScanOpening opening = scan_opening(records, 1);
        return opening.top_code == 100 && opening.bottom_code == 126 && opening.opening_codes == 26 &&
               opening.least_codes == 123 - 103;
    });

    run("scan_opening_closed_eye_is_negative", [] {
        std::vector<ScanRecord> records;
        for (int code : {160, 164, 168, 172})
            records.push_back(scan_record(code, {0, 0, code >= 164 ? 5 : 0, code >= 164 ? 3 : 0},
                                          {0, 0, code <= 168 ? 4 : 0, code <= 168 ? 6 : 0}));
        const ScanOpening opening = scan_opening(records, 2);
        return opening.top_code == 168 && opening.bottom_code == 164 && opening.opening_codes == -4;
    });

    run("scan_opening_bad_records_rejected", [] {
        auto changed = [](int index, const std::function<void(ScanRecord&)>& change) {
            std::vector<ScanRecord> records = upper_eye_records();
            change(records[index]);
            return records;
        };
        auto fails = [](const std::vector<ScanRecord>& records) { return throws([&] { scan_opening(records, 2); }); };
        const std::vector<ScanRecord> all = upper_eye_records();
        std::vector<ScanRecord> twice = all;
        twice.push_back(twice[3]);
        const std::vector<ScanRecord> top_open(all.begin(), all.begin() + 3);
        const std::vector<ScanRecord> bottom_open(all.begin() + 8, all.end());
        std::vector<ScanRecord> no_top, no_bottom;
        for (const ScanRecord& r : all) {
            if (r.code > 158)
                no_top.push_back(r);
            if (r.code < 184)
                no_bottom.push_back(r);
        }
        return fails(changed(5, [](ScanRecord& r) { r = scan_record(r.code, {30, 25, 22, 0}, {0, 0, 0, 0}); })) &&
               fails(changed(5, [](ScanRecord& r) { r = scan_record(r.code, {30, 25, 0, 0}, {0, 0, 0, 21}); })) &&
               fails(changed(2, [](ScanRecord& r) { r.samples.above[2] = 0; })) &&
               fails(changed(9, [](ScanRecord& r) { r.samples.below[3] = 0; })) &&
               fails(changed(2, [](ScanRecord& r) { r.above = 150u << 16; })) &&
               fails(changed(4, [](ScanRecord& r) { r.range = 162u | 170u << 8; })) &&
               fails(changed(9, [](ScanRecord& r) { r = scan_record(r.code, {30, 25, 1, 9}, {0, 0, 4, 12}); })) &&
               fails(changed(0, [](ScanRecord& r) { r = scan_record(r.code, {30, 25, 2, 1}, {0, 0, 20, 20}); })) &&
               fails(twice) &&
               fails(top_open) && fails(bottom_open) && fails(no_top) && fails(no_bottom) && fails({all[0]}) &&
               throws([&] { scan_opening(all, 3); });
    });

    run("scan_codes_to_mv_known_answer", [] {
        return near(scan_codes_to_mv(26, 0.966), 50.232, 1e-9, "26 codes") &&
               near(scan_codes_to_mv(-4, 1.0), -8.0, 1e-12, "closed by 4 codes") &&
               throws([] { scan_codes_to_mv(10, 0); }) && throws([] { scan_codes_to_mv(10, std::nan("")); });
    });

    run("even_level_samples_known_answer", [] {
        // Levels 3, 2, 1, 0 with the error bit on the second and fourth, a
        // word of odd-bank bits only, then an illegal 010 and level 2 below
        const uint32_t first  = 0x7u | 0x3u << 3 | 0x1u << 6 | 0x0u << 9 | 0xau << 24;
        const uint32_t odd    = 0xfffu << 12;
        const uint32_t second = 0x2u | 0x3u << 3 | 0x1u << 24;
        const LevelSamples samples = even_level_samples({first, odd, second});
        return samples.below == std::array<std::size_t, 4>{6, 1, 1, 1} &&
               samples.above == std::array<std::size_t, 4>{1, 0, 1, 0} && throws([] { even_level_samples({}); });
    });

    run("scan_record_file_known_answer", [] {
        const ScanRecord record = read_scan_record(path("eye_scan_record.txt"));
        return record.code == 172 && record.range == 0x0021acacu && record.below == 0xac000000u &&
               record.above == 0x0000ac00u && record.seen == 0x28u &&
               record.samples.below == std::array<std::size_t, 4>{31, 0, 18, 2} &&
               record.samples.above == std::array<std::size_t, 4>{0, 27, 0, 14};
    });

    run("scan_record_round_trip", [] {
        const std::string file = temporary_path();
        const ScanRecord written = upper_eye_records()[2];
        write_scan_record(file, written);
        const ScanRecord read = read_scan_record(file);
        std::remove(file.c_str());
        return read.code == written.code && read.range == written.range && read.below == written.below &&
               read.above == written.above && read.seen == written.seen && read.samples.below == written.samples.below &&
               read.samples.above == written.samples.above;
    });

    run("scan_record_bad_files_rejected", [] {
        for (const char* name : {"eye_scan_missing.txt", "eye_scan_record_short.txt", "eye_scan_record_cut.txt",
                                 "eye_scan_record_garbled.txt",
                                 "eye_scan_record_twice.txt", "eye_scan_record_counts.txt"})
            if (!throws([&] { read_scan_record(path(name)); }))
                return false;
        return true;
    });


    return check::summary();
}
