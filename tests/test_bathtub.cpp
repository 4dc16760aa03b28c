// ----------------------------------------------------------------------------
// test_bathtub.cpp  --  known answers and bad inputs for the bathtub
// ----------------------------------------------------------------------------

#include "../model/bathtub.hpp"
#include "../model/params.hpp"
#include "../tools/lanelib.hpp"
#include "check.hpp"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <limits>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <vector>

using namespace model;
using check::near;
using check::run;
using check::throws;

namespace {

std::string tool        = "build/bin/bathtub";
std::string cases_dir   = "tests/cases/model";
std::string scratch_dir = "build/test/bathtub";

constexpr double ui_ps = 62.5;

double tail(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

// Distance in sigma at which the Gaussian tail falls to a rate, by bisection
double tail_inverse(double rate)
{
    double low = 0, high = 40;
    for (int i = 0; i < 200; ++i) {
        double middle = 0.5 * (low + high);
        (tail(middle) > rate ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

SliceSamples one_sample(double value_mv, double slope, bool above)
{
    SliceSamples samples;
    samples.value_mv.push_back(value_mv);
    samples.slope_mv_per_ps.push_back(slope);
    samples.above.push_back(above);
    return samples;
}

// ============================================================================
// Synthetic lane
// ============================================================================

// A triangle pulse peaking at 200 ps, rising over rise_ps and falling over
// fall_ps, both under half a UI, so that no symbol reaches its neighbour's
// instant within half a UI of its own. The even bank samples at 200 ps
// (clock phase 50 ps) and the odd bank a UI later.
Params triangle_params(double rise_ps, double fall_ps, double even_mv, double odd_mv)
{
    Params params;
    params.corner         = "triangle";
    params.ui_ps          = ui_ps;
    params.launch_mvppd   = 300;
    params.clock_delay_ps = {150.0, 212.5};
    params.pulse_start_ps = 0;
    params.pulse_step_ps  = 1;
    params.pulse_count    = 400;
    for (int code = 0; code < code_count; ++code)
        for (int bank = 0; bank < banks; ++bank) {
            auto& pulse = params.pulse[bank][code];
            pulse.assign(params.pulse_count, 0.0);
            double height = bank == even ? even_mv : odd_mv;
            for (std::size_t i = 0; i < pulse.size(); ++i) {
                double t = double(i) - 200;
                double shape = t < 0 ? 1 + t / rise_ps : 1 - t / fall_ps;
                pulse[i] = height * std::max(0.0, shape);
            }
        }
    params.transfer_cubic = 0;
    params.ac_corner_hz   = 1e-6;
    for (auto& setting : params.loop_corner_hz)
        setting.fill(1e-6);
    params.thr_gain            = 1;
    params.dac_tau_ns          = 1e-6;
    params.gain_dac_tau_ns     = 1e-6;
    params.resolution_t0_ps    = 21;
    params.resolution_tau_ps   = 6.5;
    params.resolution_limit_ps = 52;
    params.noise_chain_mv      = 1.2;
    params.noise_slicer_mv     = 1.6;   // 2.0 mV together
    params.jitter_ps           = 0;
    return params;
}

constexpr double phase_ps = 50;

std::vector<int> prbs15_symbols()
{
    return lane::bits_to_symbols(lane::prbs_bits(lane::PrbsKind::prbs15, 0x7fff, 2 * 20000));
}

std::array<double, bathtub_slots> thresholds(double even_mv, double odd_mv)
{
    return {-2 * even_mv, 0, 2 * even_mv, -2 * odd_mv, 0, 2 * odd_mv};
}

// Edge of a triangle eye in UI: where the opening height * (1 - |t| / W)
// less the threshold's distance from zero is q sigma
double triangle_edge(double width_ps, double height_mv, double threshold_mv, double q, double sigma_mv)
{
    return width_ps * (1 - (threshold_mv + q * sigma_mv) / height_mv) / ui_ps;
}

// ============================================================================
// Running the program
// ============================================================================

struct Outcome {
    int         status = -1;
    bool        has_figure = false;
    double      width_ui = 0;
    std::string messages;
};

std::string slurp(const std::string& path)
{
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

Outcome run_tool(const std::string& parameters, const std::string& folder)
{
    std::filesystem::create_directories(scratch_dir);
    const std::string out = scratch_dir + "/stdout.txt";
    const std::string err = scratch_dir + "/stderr.txt";
    const std::string command = "'" + tool + "' '" + parameters + "' '" + folder + "' > '" + out + "' 2> '" + err + "'";

    Outcome outcome;
    int raw = std::system(command.c_str());
    outcome.status   = (raw != -1 && WIFEXITED(raw)) ? WEXITSTATUS(raw) : -1;
    outcome.messages = slurp(err);

    std::istringstream lines(slurp(out));
    std::string line;
    const std::string key = "bathtub_width_1e12_ui = ";
    while (std::getline(lines, line))
        if (line.rfind(key, 0) == 0) {
            outcome.has_figure = true;
            outcome.width_ui   = std::strtod(line.c_str() + key.size(), nullptr);
        }
    return outcome;
}

bool failed_with(const Outcome& outcome, const std::string& reason)
{
    if (outcome.status == 0 || outcome.has_figure || outcome.messages.find(reason) == std::string::npos) {
        std::cerr << "  exit " << outcome.status << ", messages: " << outcome.messages << "\n";
        return false;
    }
    return true;
}

}  // namespace

// ============================================================================
// Tests
// ============================================================================

int main(int argc, char** argv)
{
    if (argc == 4) {
        tool        = argv[1];
        cases_dir   = argv[2];
        scratch_dir = argv[3];
    } else if (argc != 1) {
        std::cerr << "usage: test_bathtub [TOOL CASES SCRATCH]\n";
        return 2;
    }

    const double q1 = tail_inverse(1e-12);
    const double q2 = tail_inverse(2e-12);
    const double q4 = tail_inverse(4e-12);

    // ------------------------------------------------------------------------
    // Rate at one phase
    // ------------------------------------------------------------------------

    run("rate: Gaussian tail 7 sigma above the threshold", [] {
        return near(error_rate(one_sample(107, 0, true), 100, 1, 0), 1.279812543885835e-12, 1e-16);
    });

    run("rate: below the threshold counts the other tail", [] {
        bool ok = near(error_rate(one_sample(93, 0, false), 100, 1, 0), 1.279812543885835e-12, 1e-16);
        ok &= near(error_rate(one_sample(93, 0, true), 100, 1, 0), 1 - 1.279812543885835e-12, 1e-12);
        return ok;
    });

    run("rate: twice the noise gives the tail at 3.5 sigma", [] {
        return near(error_rate(one_sample(7, 0, true), 0, 2, 0), 2.3262907903552504e-4, 1e-12);
    });

    run("rate: jitter times the slope adds in root sum", [] {
        // 0.6 mV of noise and 0.2 ps at 4 mV/ps are 1 mV together
        bool ok = near(error_rate(one_sample(7, 4, true), 0, 0.6, 0.2), 1.279812543885835e-12, 1e-16);
        ok &= near(error_rate(one_sample(7, -4, true), 0, 0.6, 0.2), 1.279812543885835e-12, 1e-16);
        return ok;
    });

    run("rate: mean over unequal samples in both orders", [] {
        SliceSamples samples = one_sample(7, 0, true);
        samples.value_mv.push_back(3.5);
        samples.slope_mv_per_ps.push_back(0);
        samples.above.push_back(true);
        const double expected = 0.5 * (1.279812543885835e-12 + 2.3262907903552504e-4);
        bool ok = near(error_rate(samples, 0, 1, 0), expected, 1e-12);
        std::swap(samples.value_mv[0], samples.value_mv[1]);
        ok &= near(error_rate(samples, 0, 1, 0), expected, 1e-12);
        return ok;
    });

    run("rate: bad samples and settings throw", [] {
        SliceSamples empty;
        SliceSamples short_side = one_sample(1, 0, true);
        short_side.above.clear();
        SliceSamples garbled = one_sample(std::numeric_limits<double>::quiet_NaN(), 0, true);
        bool ok = throws([&] { error_rate(empty, 0, 1, 0); });
        ok &= throws([&] { error_rate(short_side, 0, 1, 0); });
        ok &= throws([&] { error_rate(garbled, 0, 1, 0); });
        ok &= throws([] { error_rate(one_sample(1, 0, true), 0, -1, 0); });
        ok &= throws([] { error_rate(one_sample(1, 0, true), 0, 1, -0.1); });
        return ok;
    });

    // ------------------------------------------------------------------------
    // Opening at the target
    // ------------------------------------------------------------------------

    // A single Gaussian eye whose height falls linearly to zero 0.3 UI before
    // and 0.4 UI after the centre: its edges at 1e-12 lie where the height is
    // q sigma
    auto gaussian_eye = [](double centre_mv, double sigma_mv, std::vector<double>& offset, std::vector<double>& rate) {
        offset.clear();
        rate.clear();
        for (int k = -50; k <= 50; ++k) {
            double x = k / 100.0;
            double height = x < 0 ? centre_mv * (1 + x / 0.3) : centre_mv * (1 - x / 0.4);
            offset.push_back(x);
            rate.push_back(tail(std::max(height, 0.0) / sigma_mv));
        }
    };

    run("opening: single Gaussian eye, both edges in closed form", [&] {
        std::vector<double> offset, rate;
        gaussian_eye(50, 2, offset, rate);
        Opening opening = opening_at(offset, rate, 1e-12);
        const double closing = 1 - q1 * 2 / 50;
        bool ok = opening.open;
        ok &= near(opening.left, -0.3 * closing, 0.001, "left edge");
        ok &= near(opening.right, 0.4 * closing, 0.001, "right edge");
        ok &= near(opening.width(), 0.7 * closing, 0.002, "width");
        return ok;
    });

    run("opening: twice the noise narrows the eye by its own closed form", [&] {
        std::vector<double> offset, rate;
        gaussian_eye(50, 4, offset, rate);
        return near(opening_at(offset, rate, 1e-12).width(), 0.7 * (1 - q1 * 4 / 50), 0.002);
    });

    run("opening: closed at the centre gives no width", [&] {
        std::vector<double> offset, rate;
        gaussian_eye(10, 2, offset, rate);
        Opening opening = opening_at(offset, rate, 1e-12);
        return !opening.open && opening.width() == 0;
    });

    run("opening: bad grids and rates throw", [&] {
        std::vector<double> offset, rate;
        gaussian_eye(50, 2, offset, rate);
        std::vector<double> shifted = offset, unsorted = offset, garbled = rate, flat(rate.size(), 0.0);
        for (auto& x : shifted)
            x += 0.005;
        std::swap(unsorted[10], unsorted[11]);
        garbled[30] = std::numeric_limits<double>::quiet_NaN();
        bool ok = throws([&] { opening_at(shifted, rate, 1e-12); });
        ok &= throws([&] { opening_at(unsorted, rate, 1e-12); });
        ok &= throws([&] { opening_at(offset, garbled, 1e-12); });
        ok &= throws([&] { opening_at(offset, std::vector<double>(rate.begin(), rate.end() - 1), 1e-12); });
        ok &= throws([&] { opening_at(offset, flat, 1e-12); });
        ok &= throws([&] { opening_at(offset, rate, 0); });
        return ok;
    });

    // ------------------------------------------------------------------------
    // Model bathtub on a triangle pulse
    // ------------------------------------------------------------------------

    const std::vector<int> symbols = prbs15_symbols();

    // The middle eye's errors come from the +-1 symbols, half of all, so its
    // edges sit at the tail of 2e-12. The upper eye's come from the +3
    // symbols, a quarter of all, against a threshold at twice the pulse.
    run("model: triangle eye edges, middle and upper, noise of chain and slicer", [&] {
        Bathtub b = model_bathtub(triangle_params(20, 30, 100, 100), 300, 32, phase_ps, thresholds(100, 100), symbols);
        bool ok = near(b.noise_mv, 2.0, 1e-12, "noise");
        ok &= near(b.offset_ui.front(), -0.5, 1e-12) && near(b.offset_ui.back(), 0.5, 1e-12) && b.offset_ui.size() == 101;
        for (int bank = 0; bank < banks; ++bank) {
            const Opening& middle = b.opening[3 * bank + 1];
            const Opening& upper  = b.opening[3 * bank + 2];
            const Opening& lower  = b.opening[3 * bank];
            ok &= near(middle.left, -triangle_edge(20, 100, 0, q2, 2), 0.002, "middle left");
            ok &= near(middle.right, triangle_edge(30, 100, 0, q2, 2), 0.002, "middle right");
            ok &= near(upper.left, -triangle_edge(20, 300, 200, q4, 2), 0.002, "upper left");
            ok &= near(upper.right, triangle_edge(30, 300, 200, q4, 2), 0.002, "upper right");
            ok &= near(lower.left, upper.left, 0.002, "lower left") && near(lower.right, upper.right, 0.002, "lower right");
        }
        return ok;
    });

    run("model: twice the noise moves the middle edges by their closed form", [&] {
        Params p = triangle_params(20, 30, 100, 100);
        p.noise_chain_mv  = 2.4;
        p.noise_slicer_mv = 3.2;
        Bathtub b = model_bathtub(p, 300, 32, phase_ps, thresholds(100, 100), symbols);
        bool ok = near(b.opening[1].left, -triangle_edge(20, 100, 0, q2, 4), 0.002, "left");
        ok &= near(b.opening[1].right, triangle_edge(30, 100, 0, q2, 4), 0.002, "right");
        return ok;
    });

    run("model: jitter through each edge's own slope", [&] {
        // 5 mV/ps on the rise and 3.33 mV/ps on the fall at 1 ps rms
        Params p = triangle_params(20, 30, 100, 100);
        p.jitter_ps = 1;
        Bathtub b = model_bathtub(p, 300, 32, phase_ps, thresholds(100, 100), symbols);
        bool ok = near(b.jitter_ps, 1, 0);
        ok &= near(b.opening[1].left, -triangle_edge(20, 100, 0, q2, std::hypot(2.0, 5.0)), 0.002, "left");
        ok &= near(b.opening[1].right, triangle_edge(30, 100, 0, q2, std::hypot(2.0, 100.0 / 30)), 0.002, "right");
        return ok;
    });

    run("model: a raised middle threshold meets the +1 symbols first", [&] {
        std::array<double, bathtub_slots> raised = thresholds(100, 100);
        raised[1] = 10;
        Bathtub b = model_bathtub(triangle_params(20, 30, 100, 100), 300, 32, phase_ps, raised, symbols);
        bool ok = near(b.opening[1].left, -triangle_edge(20, 100, 10, q4, 2), 0.002, "left");
        ok &= near(b.opening[1].right, triangle_edge(30, 100, 10, q4, 2), 0.002, "right");
        ok &= near(b.opening[4].right, triangle_edge(30, 100, 0, q2, 2), 0.002, "odd bank unmoved");
        return ok;
    });

    // Each lower threshold sits 5 mV above twice the pulse, so that every
    // lower eye is wider than the upper eye of its bank
    run("model: narrowest opening found with the banks in both orders", [&] {
        auto lifted = [](double even_mv, double odd_mv) {
            std::array<double, bathtub_slots> threshold = thresholds(even_mv, odd_mv);
            threshold[0] += 5;
            threshold[3] += 5;
            return threshold;
        };
        Bathtub odd_small = model_bathtub(triangle_params(20, 30, 100, 80), 300, 32, phase_ps, lifted(100, 80), symbols);
        Bathtub even_small = model_bathtub(triangle_params(20, 30, 80, 100), 300, 32, phase_ps, lifted(80, 100), symbols);
        const double expected = triangle_edge(20, 240, 160, q4, 2) + triangle_edge(30, 240, 160, q4, 2);
        bool ok = odd_small.narrowest == 5 && even_small.narrowest == 2;
        if (!ok)
            std::cerr << "  narrowest " << odd_small.narrowest << " and " << even_small.narrowest << "\n";
        ok &= near(odd_small.opening[5].width(), expected, 0.003, "odd upper");
        ok &= near(even_small.opening[2].width(), expected, 0.003, "even upper");
        return ok;
    });

    run("model: bad inputs throw", [&] {
        Params p = triangle_params(20, 30, 100, 100);
        std::array<double, bathtub_slots> garbled = thresholds(100, 100);
        garbled[3] = std::numeric_limits<double>::quiet_NaN();
        std::vector<int> bad_level(symbols.begin(), symbols.begin() + 100);
        bad_level[50] = 2;
        bool ok = throws([&] { model_bathtub(p, 300, 32, phase_ps, garbled, symbols); });
        ok &= throws([&] { model_bathtub(p, 300, 32, phase_ps, thresholds(100, 100), bad_level); });
        ok &= throws([&] { model_bathtub(p, 300, 32, phase_ps, thresholds(100, 100), {1, -1, 3}); });
        ok &= throws([&] { model_bathtub(p, 300, 32, phase_ps, thresholds(100, 100), symbols, 16, 2); });
        p.noise_chain_mv = -1;
        ok &= throws([&] { model_bathtub(p, 300, 32, phase_ps, thresholds(100, 100), symbols); });
        return ok;
    });

    // ------------------------------------------------------------------------
    // Program
    // ------------------------------------------------------------------------

    run("program: missing parameters file fails", [] {
        return failed_with(run_tool(cases_dir + "/no_such.params", scratch_dir + "/missing"), "cannot read");
    });

    run("program: garbled parameters file fails", [] {
        return failed_with(run_tool(cases_dir + "/garbled_number.params", scratch_dir + "/garbled"), "62.5ps");
    });

    run("program: typical characterisation gives a table of 101 phases", [] {
        const std::string folder = scratch_dir + "/tt";
        Outcome outcome = run_tool(cases_dir + "/tt.params", folder);
        std::istringstream table(slurp(folder + "/bathtub.txt"));
        std::string line;
        int rows = 0;
        while (std::getline(table, line))
            rows += !line.empty() && line[0] != '#';
        bool ok = outcome.status == 0 && outcome.has_figure && rows == 101;
        ok &= outcome.width_ui > 0.2 && outcome.width_ui < 0.8;
        ok &= std::filesystem::exists(folder + "/bathtub_edges.txt");
        if (!ok)
            std::cerr << "  exit " << outcome.status << ", " << rows << " rows, messages: " << outcome.messages << "\n";
        return ok;
    });

    return check::summary();
}
