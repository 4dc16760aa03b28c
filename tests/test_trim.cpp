// ----------------------------------------------------------------------------
// test_trim.cpp  --  known-answer tests of the slicer trim measures
// ----------------------------------------------------------------------------

#include "../tools/spice_bench.hpp"
#include "../tools/trim.hpp"
#include "check.hpp"

#include <cmath>
#include <functional>
#include <string>
#include <vector>

using check::near;
using check::run;
using check::throws;

namespace {

std::string cases_dir = "tests/cases/trim";

std::string path(const std::string& name) { return cases_dir + "/" + name; }

// ============================================================================
// Synthetic slicers
// ============================================================================

// Reads 1 below code `trip` and 0 from it on, as a slicer at zero input
trim::Trim search_for(int trip, int* steps = nullptr) {
    trim::CodeSearch search;
    while (!search.finished())
        search.take(search.next() < trip ? 1 : 0);
    if (steps)
        *steps = search.steps();
    return search.result();
}

// Runs a plan in closed loop on slicers that read 1 above their trips, and
// returns each segment's trip as sar_trip reads it
std::vector<double> run_plan(const std::vector<trim::SarSegment>& segments, const std::vector<double>& trips) {
    const trim::SarPlan plan = trim::sar_plan(segments);
    std::vector<std::vector<double>> input(segments.size());
    std::vector<std::vector<int>> decision(segments.size());
    double x = plan.start;
    for (std::size_t m = 0; m < plan.segment.size(); ++m) {
        std::vector<int> read;
        for (double trip : trips)
            read.push_back(x > trip ? 1 : 0);
        if (plan.segment[m] >= 0) {
            const std::size_t s = plan.segment[m];
            input[s].push_back(x);
            decision[s].push_back(read.at(segments[s].slicer));
        }
        if (plan.step_slicer[m] >= 0)
            x += read.at(plan.step_slicer[m]) ? -plan.step[m] : plan.step[m];
        if (plan.preset[m])
            x = plan.target[m];
    }
    std::vector<double> found;
    for (std::size_t s = 0; s < segments.size(); ++s)
        found.push_back(trim::sar_trip(input[s], decision[s], 1e-3));
    return found;
}

// A bank on a 1 ps grid: clock edges every 125 ps from 40 ps with 10 ps
// ramps, a differential input that holds one level from each edge to the
// next, and one output that follows `decisions` 50 ps after each edge
lane::WaveTable synthetic_bank(const std::vector<double>& levels, const std::vector<int>& decisions) {
    lane::WaveTable table;
    table.signals.assign(4, {});
    const double period = 125e-12, first = 40e-12, ramp = 10e-12;
    const std::size_t points = static_cast<std::size_t>((first + levels.size() * period) / 1e-12) + 1;
    for (std::size_t k = 0; k < points; ++k) {
        const double t = k * 1e-12;
        const double phase = std::fmod(t - first + 10 * period, period);
        const double clock = phase < ramp                ? 0.7 * phase / ramp
                             : phase < period / 2         ? 0.7
                             : phase < period / 2 + ramp  ? 0.7 - 0.7 * (phase - period / 2) / ramp
                                                          : 0;
        const long index = static_cast<long>(std::floor((t - first + ramp / 2) / period));
        const std::size_t level = static_cast<std::size_t>(std::clamp<long>(index, 0, levels.size() - 1));
        const long decided = static_cast<long>(std::floor((t - first - 50e-12) / period));
        const double q = decided < 0 ? 0 : decisions.at(std::min<std::size_t>(decided, decisions.size() - 1)) ? 0.7 : 0;
        table.time.push_back(t);
        table.signals[0].push_back(0.5 + levels[level] / 2);
        table.signals[1].push_back(0.5 - levels[level] / 2);
        table.signals[2].push_back(clock);
        table.signals[3].push_back(q);
    }
    return table;
}

}  // namespace

// ============================================================================
// Tests
// ============================================================================

int main(int argc, char** argv) {
    if (argc > 1)
        cases_dir = argv[1];

    // Code search
    run("search_finds_trip_near_zero_code", [] {
        int steps = 0;
        const trim::Trim found = search_for(131, &steps);
        return found.code == 130 && found.end == trim::End::none && steps == 5;
    });

    run("search_finds_trip_below_zero_code", [] {
        const trim::Trim found = search_for(100);
        return found.code == 99 && found.end == trim::End::none;
    });

    run("search_finds_every_trip_in_range", [] {
        for (int trip = 1; trip <= 255; ++trip) {
            int steps = 0;
            const trim::Trim found = search_for(trip, &steps);
            if (found.code != trip - 1 || found.end != trim::End::none || steps > 13)
                return false;
        }
        return true;
    });

    run("search_pinned_at_low_end_is_reported", [] {
        const trim::Trim found = search_for(0);
        return found.code == 0 && found.end == trim::End::low;
    });

    run("search_pinned_at_high_end_is_reported", [] {
        const trim::Trim found = search_for(256);
        return found.code == 255 && found.end == trim::End::high;
    });

    run("search_trip_at_range_edges_not_pinned", [] {
        const trim::Trim low = search_for(1), high = search_for(255);
        return low.code == 0 && low.end == trim::End::none && high.code == 254 && high.end == trim::End::none;
    });

    run("search_keeps_decisions_at_toggling_pair", [] {
        trim::CodeSearch search;
        while (!search.finished())
            search.take(search.next() < 117 ? 1 : 0);
        return search.decision_at(116) == 1 && search.decision_at(117) == 0 && throws([&] { search.decision_at(3); });
    });

    run("search_rejects_garbled_decision_and_misuse", [] {
        trim::CodeSearch search;
        const bool garbled = throws([&] { search.take(2); });
        const bool early = throws([&] { search.result(); });
        while (!search.finished())
            search.take(0);
        return garbled && early && throws([&] { search.next(); }) && throws([&] { search.take(1); });
    });

    // Sign-sign
    run("sign_sign_steps_and_holds_at_ends", [] {
        return trim::sign_sign_step(130, 1) == 131 && trim::sign_sign_step(130, 0) == 129 && trim::sign_sign_step(255, 1) == 255 &&
               trim::sign_sign_step(0, 0) == 0 && throws([] { trim::sign_sign_step(256, 0); }) &&
               throws([] { trim::sign_sign_step(10, -1); });
    });

    run("even_toggle_known_answers", [] {
        return trim::even_toggle({130, 131}, {1, 0}) && trim::even_toggle({130, 131, 130, 131}, {1, 0, 1, 0}) &&
               trim::even_toggle({131, 130}, {0, 1}) && !trim::even_toggle({130, 131}, {1, 1}) &&
               !trim::even_toggle({130, 131}, {0, 1}) && !trim::even_toggle({0, 0}, {0, 0}) &&
               !trim::even_toggle({130, 132}, {1, 0});
    });

    run("even_toggle_rejects_garbled_input", [] {
        return throws([] { trim::even_toggle({130, 131}, {1}); }) && throws([] { trim::even_toggle({130}, {1}); }) &&
               throws([] { trim::even_toggle({130, 131}, {1, 3}); });
    });

    // Bank readings
    run("bank_readings_at_edges", [] {
        const std::vector<double> levels = {-0.004, 0.002, 0.010, -0.020};
        const std::vector<int> decisions = {0, 1, 1, 0};
        const trim::BankReadings readings = trim::read_bank(synthetic_bank(levels, decisions), 0, 1, 2, {3}, 0.35, 0, 106e-12, 4);
        bool ok = readings.edge.size() == 4 && readings.decision.size() == 1;
        for (std::size_t k = 0; k < 4 && ok; ++k)
            ok = near(readings.edge[k], 45e-12 + k * 125e-12, 1e-15, "edge") && near(readings.input[k], levels[k], 1e-12, "input") &&
                 readings.decision[0][k] == decisions[k];
        return ok;
    });

    run("bank_readings_swapped_inputs_change_sign", [] {
        const trim::BankReadings readings = trim::read_bank(synthetic_bank({0.003, 0.005}, {0, 1}), 1, 0, 2, {3}, 0.35, 0, 106e-12, 2);
        return near(readings.input[0], -0.003, 1e-12) && near(readings.input[1], -0.005, 1e-12);
    });

    run("bank_readings_too_few_edges_rejected", [] {
        return throws([] { trim::read_bank(synthetic_bank({0.001, 0.002}, {0, 1}), 0, 1, 2, {3}, 0.35, 0, 106e-12, 3); }) &&
               throws([] { trim::read_bank(synthetic_bank({0.001, 0.002}, {0, 1}), 0, 1, 2, {7}, 0.35, 0, 106e-12, 2); });
    });

    // Statistics
    run("mean_and_sigma_known_answers", [] {
        return near(trim::mean({1, 2, 3, 4}), 2.5, 1e-12) && near(trim::sigma({1, 2, 3, 4}), std::sqrt(5.0 / 3), 1e-12) &&
               near(trim::sigma({4, 3, 2, 1}), std::sqrt(5.0 / 3), 1e-12);
    });

    run("mean_and_sigma_reject_garbled_input", [] {
        return throws([] { trim::mean({}); }) && throws([] { trim::sigma({1}); }) && throws([] { trim::mean({1, NAN}); });
    });

    // Operating point
    run("operating_point_reads_and_guesses", [] {
        const auto volts = trim::read_operating_point(bench::read_text(path("operating_point.txt")));
        const std::string lines = trim::nodeset_lines(volts, ".ic v(xclk.e2mid)=0.42\n", {"xdac_"});
        return volts.size() == 6 && near(trim::node_volts(volts, "thr_hi"), 0.52371903075, 1e-12) &&
               lines.find(".nodeset v(bep)=0.5065028866\n") != std::string::npos && lines.find("v(ben)=") != std::string::npos &&
               lines.find("#") == std::string::npos && lines.find("xclk") == std::string::npos &&
               lines.find("xdac") == std::string::npos && throws([&] { trim::node_volts(volts, "thr_lo"); });
    });

    run("operating_point_garbled_or_missing_rejected", [] {
        return throws([] { trim::read_operating_point(bench::read_text(path("operating_point_garbled.txt"))); }) &&
               throws([] { trim::read_operating_point(bench::read_text(path("operating_point_short.txt"))); }) &&
               throws([] { trim::read_operating_point(bench::read_text(path("operating_point_empty.txt"))); }) &&
               throws([] { trim::read_operating_point(bench::read_text(path("operating_point_missing.txt"))); });
    });

    // DAC guess
    run("dac_guess_r2r_known_answers", [] {
        const double hi = 0.52, lo = 0.17, span = hi - lo;
        bool ok = true;
        for (int code : {0, 1, 77, 128, 200, 255}) {
            const trim::DacGuess guess = trim::dac_guess(code, hi, lo, 0.7);
            ok = ok && near(guess.refp, lo + span * code / 256, 1e-12, "refp at " + std::to_string(code)) &&
                 near(guess.refn, lo + span * (256 - code) / 256, 1e-12, "refn at " + std::to_string(code)) &&
                 near(guess.refp - guess.refn, (code - 128) / 128.0 * span, 1e-12, "difference");
        }
        const trim::DacGuess zero = trim::dac_guess(0, hi, lo, 0.7);
        const trim::DacGuess mixed = trim::dac_guess(0x81, hi, lo, 0.7);
        return ok && near(zero.ladder_p[3], lo, 1e-12) && near(zero.ladder_n[3], hi, 1e-12) && mixed.bit[7] == 0.7 &&
               mixed.bit[0] == 0.7 && mixed.bit[3] == 0 && mixed.complement[3] == 0.7 && mixed.leg_p[7] == hi &&
               mixed.leg_n[7] == lo && mixed.leg_p[4] == lo;
    });

    run("dac_guess_rejects_garbled_input", [] {
        return throws([] { trim::dac_guess(256, 0.52, 0.17, 0.7); }) && throws([] { trim::dac_guess(-1, 0.52, 0.17, 0.7); }) &&
               throws([] { trim::dac_guess(128, 0.17, 0.52, 0.7); });
    });

    // Successive approximation
    run("sar_plan_layout", [] {
        const trim::SarPlan plan = trim::sar_plan({{1, -0.001, 0.032, 7}, {0, -0.101, 0.128, 9}, {2, 0.099, 0.128, 9}});
        bool ok = plan.segment.size() == 28 && plan.segment[0] == -1 && plan.segment[1] == 0 && plan.segment[7] == 0 &&
                  plan.segment[8] == -1 && plan.segment[9] == 1 && plan.segment[18] == -1 && plan.segment[27] == 2 &&
                  near(plan.start, -0.001, 1e-15);
        ok = ok && near(plan.step[1], 0.016, 1e-15) && near(plan.step[2], 0.008, 1e-15) && plan.step_slicer[1] == 1 &&
             plan.step[7] == 0 && plan.preset[7] == 1 && near(plan.target[7], -0.101, 1e-15) && plan.step[8] == 0 &&
             plan.preset[8] == 0 && plan.step_slicer[8] == -1 && near(plan.step[9], 0.064, 1e-15) && plan.step_slicer[9] == 0 &&
             plan.preset[17] == 1 && near(plan.target[17], 0.099, 1e-15) && plan.preset[27] == 0 && plan.step[27] == 0;
        return ok;
    });

    run("sar_closed_loop_finds_known_trips", [] {
        const std::vector<double> trips = {-0.1437, -0.0023, 0.1586};   // lower, middle, upper
        const std::vector<double> found = run_plan({{1, -0.001, 0.032, 7}, {0, -0.101, 0.128, 9}, {2, 0.099, 0.128, 9}}, trips);
        return near(found[0], trips[1], 0.26e-3, "middle") && near(found[1], trips[0], 0.26e-3, "lower") &&
               near(found[2], trips[2], 0.26e-3, "upper");
    });

    run("sar_trip_beyond_range_rejected", [] {
        return throws([] { run_plan({{0, 0.099, 0.128, 9}}, {0.240}); }) && throws([] { run_plan({{0, 0.099, 0.128, 9}}, {-0.040}); });
    });

    run("sar_plan_rejects_garbled_segments", [] {
        return throws([] { trim::sar_plan({}); }) && throws([] { trim::sar_plan({{0, 0, 0.032, 1}}); }) &&
               throws([] { trim::sar_plan({{0, 0, 0, 7}}); }) && throws([] { trim::sar_plan({{-1, 0, 0.032, 7}}); });
    });

    run("sar_trip_known_answers", [] {
        const double bracket = trim::sar_trip({0, 0.010, 0.005, 0.0075, 0.00625}, {0, 1, 0, 1, 0}, 2e-3);
        const double reversed = trim::sar_trip({0.00625, 0.0075, 0.005, 0.010, 0}, {0, 1, 0, 1, 0}, 2e-3);
        const double overlap = trim::sar_trip({0.0010, 0.0012}, {1, 0}, 1e-3);
        return near(bracket, 0.006875, 1e-12) && near(reversed, 0.006875, 1e-12) && near(overlap, 0.0011, 1e-12);
    });

    run("sar_trip_rejects_open_or_garbled", [] {
        return throws([] { trim::sar_trip({0, 0.001, 0.002}, {0, 0, 0}, 1e-3); }) &&
               throws([] { trim::sar_trip({0, 0.001, 0.002}, {1, 1, 1}, 1e-3); }) &&
               throws([] { trim::sar_trip({0, 0.004}, {0, 1}, 1e-3); }) && throws([] { trim::sar_trip({0, 0.001}, {0}, 1e-3); }) &&
               throws([] { trim::sar_trip({0, NAN}, {0, 1}, 1e-3); }) && throws([] { trim::sar_trip({0, 0.001}, {0, 2}, 1e-3); });
    });

    // Residuals
    run("residual_known_answers", [] {
        return near(trim::residual(0.110, 0.002, 50, 0.002), 0.008, 1e-12) &&
               near(trim::residual(-0.093, 0.002, -50, 0.002), 0.005, 1e-12) &&
               near(trim::residual(-0.0015, -0.0005, 0, 0.002), -0.001, 1e-12) &&
               throws([] { trim::residual(NAN, 0, 0, 0.002); }) && throws([] { trim::residual(0, 0, 0, 0); });
    });

    run("raw_offset_known_answers", [] {
        return near(trim::raw_offset(138, 0.002), 0.020, 1e-12) && near(trim::raw_offset(118, 0.002), -0.020, 1e-12) &&
               throws([] { trim::raw_offset(256, 0.002); });
    });

    run("worst_of_picks_largest_magnitude_in_both_orders", [] {
        const std::vector<trim::Residual> forward = {{1, 0, -50, 0.003}, {2, 4, 50, -0.005}, {3, 1, 0, 0.004}};
        const std::vector<trim::Residual> backward(forward.rbegin(), forward.rend());
        const trim::Residual a = trim::worst_of(forward), b = trim::worst_of(backward);
        const trim::Residual tie = trim::worst_of({{5, 2, 0, 0.002}, {6, 3, 0, -0.002}});
        return a.seed == 2 && a.slicer == 4 && a.setting == 50 && a.value == -0.005 && b.seed == 2 && tie.seed == 5;
    });

    run("worst_of_rejects_garbled_input", [] {
        return throws([] { trim::worst_of({}); }) && throws([] { trim::worst_of({{1, 0, 0, NAN}}); });
    });

    // Mismatch applied
    run("sigma_one_fin_from_a_mismatched_netlist", [] {
        const std::string netlist = bench::with_mismatch(".subckt a x y vdd vss\n"
                                                         "N1 x y vss vss nmos_slvt l=20n nfin=4 $ four fins\n"
                                                         "N2 x y vdd vdd pmos_slvt l=20n nfin=3\n"
                                                         ".ends a\n",
                                                         0.025);
        return near(trim::sigma_one_fin(netlist), 0.025, 1e-9);
    });

    run("sigma_one_fin_rejects_unequal_or_missing", [] {
        const std::string unequal = "N1 x y 0 0 nmos l=20n nfin=4 delvtrand={agauss(0, 0.0125, 1)}\n"
                                    "N2 x y 0 0 nmos l=20n nfin=1 delvtrand={agauss(0, 0.0125, 1)}\n";
        return throws([&] { trim::sigma_one_fin(unequal); }) && throws([] { trim::sigma_one_fin("N1 x y 0 0 nmos nfin=2\n"); }) &&
               throws([] { trim::sigma_one_fin("N1 x y 0 0 nmos delvtrand={agauss(0, 0.01, 1)}\n"); });
    });

    // Mismatch check
    run("distinct_seeds_pass_and_repeats_fail", [] {
        trim::SeedRecord a{1, {130, 123, 133, 131, 124, 128, 117}, {0.001, -0.002}};
        trim::SeedRecord b = a, c = a;
        b.seed = 2;
        c.seed = 3;
        c.residuals[1] = -0.0021;
        const bool distinct = !throws([&] { trim::require_distinct({a, c}); });
        return distinct && throws([&] { trim::require_distinct({a, c, b}); });
    });

    return check::summary();
}
