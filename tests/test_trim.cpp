// ----------------------------------------------------------------------------
// test_trim.cpp  --  known-answer tests of the slicer trim measures
// ----------------------------------------------------------------------------

#include "../tools/spice_bench.hpp"
#include "../tools/trim.hpp"
#include "check.hpp"

#include <cmath>
#include <functional>
#include <regex>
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

// Threshold at the shared input: offset plus gain x 2 mV a code from 128
struct Slicer {
    double offset = 0;   // V
    double gain   = 1;
    double threshold(int code) const { return offset + gain * (code - trim::code_zero) * trim::code_step; }
};

using Slicers = std::array<Slicer, trim::slots>;

// The plan run in closed loop on ideal slicers, as the bench's fixture runs
// it: each bank's input is its own accumulator, stepped after each test by
// its searched slicer's decision and preset at each search's start
std::array<trim::BankReadings, 2> run_plan(const trim::Plan& plan, const Slicers& slicers) {
    std::array<trim::BankReadings, 2> banks;
    std::array<double, 2> input = {0, 0};
    std::array<std::vector<std::vector<int>>, 2> code_decisions;
    std::array<std::vector<int>, 2> code;
    double result = 0;
    for (int b = 0; b < 2; ++b) {
        const std::size_t count = plan.bank[b].slots.size();
        banks[b].decision.assign(count, {});
        banks[b].level.assign(count, {});
        code_decisions[b].assign(count, {});
        code[b].assign(count, -1);
    }
    for (std::size_t m = 0; m < plan.periods; ++m)
        for (int b = 0; b < 2; ++b) {
            const trim::BankPlan& bank = plan.bank[b];
            const trim::Period& period = bank.period[m];
            const bool searching = period.role == trim::Role::search || period.role == trim::Role::along;
            const double shown = period.role == trim::Role::along ? input[0] : searching ? input[b] : 0;
            banks[b].edge.push_back(m * 125e-12);
            banks[b].input.push_back(shown);
            int searched = -1;
            for (std::size_t s = 0; s < bank.slots.size(); ++s) {
                const double applied = trim::applied_code(period, code_decisions[b][s], code[b][s]);
                const int decision = shown > slicers[bank.slots[s]].threshold(static_cast<int>(applied)) ? 1 : 0;
                banks[b].decision[s].push_back(decision);
                banks[b].level[s].push_back(applied);
                if (period.role == trim::Role::code_test) {
                    code_decisions[b][s].push_back(decision);
                    if (code_decisions[b][s].size() == static_cast<std::size_t>(trim::code_bits))
                        code[b][s] = trim::sar_code(code_decisions[b][s]);
                }
                if (period.role == trim::Role::search && bank.segment[period.segment].slot == bank.slots[s])
                    searched = decision;
            }
            if (period.role == trim::Role::search) {
                const trim::Segment& segment = bank.segment[period.segment];
                if (period.test + 1 < segment.tests || segment.estimate)
                    input[b] += (searched ? -1 : 1) * trim::step_after(segment, period.test);
                if (period.test + 1 == segment.tests && segment.estimate)
                    result = input[b];
            }
            if (m + 1 < plan.periods && bank.period[m + 1].role == trim::Role::search && bank.period[m + 1].test == 0) {
                const int index = bank.period[m + 1].segment;
                const trim::Segment& next = bank.segment[index];
                if (!next.on_error)
                    input[b] = next.centre;
                else if (b == 1 || bank.segment[index - 1].slot != trim::error_slot)
                    input[b] = result;
            }
        }
    return banks;
}

// Largest code whose threshold lies below zero input
int trim_code(const Slicer& slicer) {
    int code = trim::code_low;
    for (int c = trim::code_low; c <= trim::code_high; ++c)
        if (slicer.threshold(c) < 0)
            code = c;
    return code;
}

Slicers typical() {
    Slicers slicers;
    slicers[0] = {7.3e-3, 1.000};
    slicers[1] = {-11.1e-3, 0.990};
    slicers[2] = {2.9e-3, 1.012};
    slicers[3] = {-4.7e-3, 1.031};
    slicers[4] = {13.3e-3, 0.985};
    slicers[5] = {-0.9e-3, 1.004};
    slicers[trim::error_slot] = {5.1e-3, 1.000};
    return slicers;
}

const trim::Residual* find(const std::vector<trim::Residual>& residuals, int slicer, int setting) {
    for (const trim::Residual& residual : residuals)
        if (residual.slicer == slicer && residual.setting == setting)
            return &residual;
    return nullptr;
}

// A bank on a 1 ps grid: clock edges every 125 ps from 40 ps with 10 ps
// ramps, a differential input and a code that hold one level from each edge
// to the next, and one output that follows `decisions` 50 ps after each edge
lane::WaveTable synthetic_bank(const std::vector<double>& levels, const std::vector<int>& decisions) {
    lane::WaveTable table;
    table.signals.assign(5, {});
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
        table.signals[4].push_back(100 + level);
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

    // Codes
    run("sar_code_known_answers", [] {
        return trim::sar_code({1, 0, 0, 0, 0, 0, 1, 1}) == 131 && trim::sar_code({0, 1, 1, 1, 1, 1, 0, 0}) == 124 &&
               trim::sar_code({0, 0, 0, 0, 0, 0, 0, 0}) == 0 && trim::sar_code({1, 1, 1, 1, 1, 1, 1, 1}) == 255;
    });

    run("sar_trial_known_answers", [] {
        return trim::sar_trial({}, 7) == 128 && trim::sar_trial({1}, 6) == 192 && trim::sar_trial({0}, 6) == 64 &&
               trim::sar_trial({0, 1, 1, 1, 1, 1, 0}, 0) == 125 && trim::sar_trial({1, 0, 0, 0, 0, 0, 1}, 0) == 131;
    });

    run("sar_code_rejects_garbled_decisions", [] {
        return throws([] { trim::sar_code({1, 0, 0, 0, 0, 0, 1}); }) && throws([] { trim::sar_code({1, 0, 0, 2, 0, 0, 1, 1}); }) &&
               throws([] { trim::sar_trial({1}, 7); }) && throws([] { trim::sar_trial({}, 8); });
    });

    run("sign_sign_steps_and_holds_at_ends", [] {
        return trim::sign_sign_step(130, 1) == 131 && trim::sign_sign_step(130, 0) == 129 && trim::sign_sign_step(255, 1) == 255 &&
               trim::sign_sign_step(0, 0) == 0 && throws([] { trim::sign_sign_step(256, 0); }) &&
               throws([] { trim::sign_sign_step(10, -1); });
    });

    run("even_toggle_known_answers", [] {
        return trim::even_toggle({131, 130}, {0, 1}) && trim::even_toggle({130, 131, 130, 131}, {1, 0, 1, 0}) &&
               !trim::even_toggle({131, 130}, {1, 0}) && !trim::even_toggle({131, 130}, {0, 0}) &&
               !trim::even_toggle({130, 131}, {1, 1}) && !trim::even_toggle({130, 132}, {1, 0});
    });

    run("even_toggle_rejects_garbled_input", [] {
        return throws([] { trim::even_toggle({130, 131}, {1}); }) && throws([] { trim::even_toggle({130}, {1}); }) &&
               throws([] { trim::even_toggle({130, 131}, {1, 3}); });
    });

    // Plan
    run("plan_layout", [] {
        const trim::Plan plan = trim::trim_plan();
        const trim::BankPlan &even = plan.bank[0], &odd = plan.bank[1];
        bool ok = plan.periods == 85 && even.slots == std::vector<int>{0, 1, 2, 6} && odd.slots == std::vector<int>{3, 4, 5} &&
                  even.period[0].role == trim::Role::lead && even.period[1].bit == 7 && even.period[8].bit == 0 &&
                  even.period[9].role == trim::Role::toggle_up && even.period[10].role == trim::Role::toggle_down;
        ok = ok && even.segment.size() == 11 && odd.segment.size() == 9 && even.segment[0].first == 11 &&
             even.segment[3].slot == trim::error_slot && even.segment[3].first == 29 && even.segment[3].setting == 0 &&
             even.segment[4].on_error && even.segment[4].first == 39 && odd.period[29].role == trim::Role::along &&
             odd.period[38].role == trim::Role::along && odd.segment[3].first == 39 && odd.segment[3].slot == 3;
        return ok && near(trim::reach(trim::zero_tests, trim::zero_step), 15.5e-3, 1e-12) &&
               near(trim::reach(trim::data_tests, trim::data_step), 15.5e-3, 1e-12) &&
               near(trim::reach(trim::error_tests, trim::error_step), 255.5e-3, 1e-12) &&
               near(trim::step_after(even.segment[3], 9), 0.25e-3, 1e-15);
    });

    // DAC model
    run("ladder_outputs_follow_the_code", [] {
        const trim::LadderModel p = trim::ladder_model(false), n = trim::ladder_model(true);
        bool ok = true;
        for (int code : {0, 1, 77, 128, 200, 255}) {
            double refp = p.offset[7], refn = n.offset[7];
            for (int bit = 0; bit < 8; ++bit) {
                refp += p.weight[7][bit] * ((code >> bit) & 1);
                refn += n.weight[7][bit] * ((code >> bit) & 1);
            }
            ok = ok && near(refp, code / 256.0, 1e-12, "refp at " + std::to_string(code)) &&
                 near(refn, (256 - code) / 256.0, 1e-12, "refn at " + std::to_string(code));
        }
        std::array<double, 8> legs{};
        for (int k = 0; k < 8; ++k)
            legs[k] = (0xa5 >> k) & 1;
        const std::array<double, 8> nodes = trim::r2r_nodes(legs, 0);
        double p3 = p.offset[3];
        for (int bit = 0; bit < 8; ++bit)
            p3 += p.weight[3][bit] * legs[bit];
        return ok && near(p3, nodes[3], 1e-12, "inner node");
    });

    run("ladder_current_known_answers", [] {
        // Code 64: node 6 has 2R to its leg at 1, 2R down the ladder and 3R
        // up through node 7's leg, so it sits at 0.375
        return near(trim::ladder_current(0), 0, 1e-12) && near(trim::ladder_current(128), 0.25, 1e-12) &&
               near(trim::ladder_current(64), 0.3125, 1e-12) && throws([] { trim::ladder_current(256); });
    });

    run("ladder_current_as_a_quadratic_in_the_bits", [] {
        // The bench's span model writes the current as sum of b_k (1 - v_k) / 2
        const trim::LadderModel p = trim::ladder_model(false);
        for (int code = 0; code <= 255; ++code) {
            double current = 0;
            for (int k = 0; k < 8; ++k) {
                double node = p.offset[k];
                for (int j = 0; j < 8; ++j)
                    node += p.weight[k][j] * ((code >> j) & 1);
                current += ((code >> k) & 1) * (1 - node) / 2;
            }
            if (!near(current, trim::ladder_current(code), 1e-12, "code " + std::to_string(code)))
                return false;
        }
        return near(p.offset[3], 0, 1e-15);
    });

    // Trips
    run("read_trip_known_answers_in_both_orders", [] {
        const trim::Trip bracket = trim::read_trip({0, 0.010, 0.005, 0.0075, 0.00625}, {0, 1, 0, 1, 0}, 2e-3);
        const trim::Trip reversed = trim::read_trip({0.00625, 0.0075, 0.005, 0.010, 0}, {0, 1, 0, 1, 0}, 2e-3);
        const trim::Trip overlap = trim::read_trip({0.0010, 0.0012}, {1, 0}, 1e-3);
        return near(bracket.value, 0.006875, 1e-12) && bracket.beyond == trim::Beyond::none &&
               near(reversed.value, 0.006875, 1e-12) && near(overlap.value, 0.0011, 1e-12);
    });

    run("read_trip_beyond_the_search", [] {
        const trim::Trip above = trim::read_trip({0, 0.008, 0.012}, {0, 0, 0}, 1e-3);
        const trim::Trip below = trim::read_trip({0, -0.008, -0.012}, {1, 1, 1}, 1e-3);
        return above.beyond == trim::Beyond::above && near(above.value, 0.012, 1e-12) && below.beyond == trim::Beyond::below &&
               near(below.value, -0.012, 1e-12);
    });

    run("read_trip_rejects_open_or_garbled", [] {
        return throws([] { trim::read_trip({0, 0.004}, {0, 1}, 1e-3); }) && throws([] { trim::read_trip({0, 0.001}, {0}, 1e-3); }) &&
               throws([] { trim::read_trip({0, NAN}, {0, 1}, 1e-3); }) && throws([] { trim::read_trip({0, 0.001}, {0, 2}, 1e-3); }) &&
               throws([] { trim::read_trip({0, 0.001}, {0, 1}, 0); });
    });

    run("wide_trip_known_answers_in_both_orders", [] {
        // Last 0 at 4.0 mV and last 1 at 5.0 mV: 1 mV apart against a 0.75 mV
        // closure, kept up to 2 mV as 4.5 mV with 0.5 mV of spread
        const trim::Trip gap = trim::read_trip({0, 0.008, 0.004, 0.006, 0.005}, {0, 1, 0, 1, 1}, 0.75e-3, 2e-3);
        const trim::Trip reversed = trim::read_trip({0.005, 0.006, 0.004, 0.008, 0}, {1, 1, 0, 1, 0}, 0.75e-3, 2e-3);
        // A 1 mV overlap (a 1 read below a 0) is as wide
        const trim::Trip overlap = trim::read_trip({0.0040, 0.0050}, {1, 0}, 0.75e-3, 2e-3);
        const trim::Trip close = trim::read_trip({0.0040, 0.0045}, {0, 1}, 0.75e-3, 2e-3);
        return near(gap.value, 4.5e-3, 1e-12) && near(gap.spread, 0.5e-3, 1e-12) && near(reversed.value, 4.5e-3, 1e-12) &&
               near(reversed.spread, 0.5e-3, 1e-12) && near(overlap.value, 4.5e-3, 1e-12) &&
               near(overlap.spread, 0.5e-3, 1e-12) && close.spread == 0 && near(close.value, 4.25e-3, 1e-12);
    });

    run("wide_trip_beyond_its_limit_fails", [] {
        return throws([] { trim::read_trip({0, 0.0025}, {0, 1}, 0.75e-3, 2e-3); }) &&
               throws([] { trim::read_trip({0, 0.001}, {0, 1}, 0.75e-3); });
    });

    run("wide_trip_widens_its_residuals_in_both_signs", [] {
        // +1.0 mV widened by 0.5 mV is +1.5 mV, -1.0 mV is -1.5 mV, and both
        // become bounds; a residual with no spread stays as it is
        trim::Residual up{1, 0, 50, 1.0e-3, false}, down{1, 0, -50, -1.0e-3, false}, plain{1, 0, 0, -1.0e-3, false};
        trim::widen(up, 0.5e-3);
        trim::widen(down, 0.5e-3);
        trim::widen(plain, 0);
        return near(up.value, 1.5e-3, 1e-12) && up.bound && near(down.value, -1.5e-3, 1e-12) && down.bound &&
               near(plain.value, -1.0e-3, 1e-12) && !plain.bound;
    });

    // Whole runs on ideal slicers
    run("run_finds_trim_codes_toggles_and_trips", [] {
        const trim::Plan plan = trim::trim_plan();
        const Slicers slicers = typical();
        const trim::RunTrips trips = trim::read_run(plan, run_plan(plan, slicers), 0.75e-3, 3);
        bool ok = trips.seed == 3;
        for (int slot = 0; slot < trim::slots; ++slot) {
            const int code = trim_code(slicers[slot]);
            ok = ok && trips.code[slot] == code && trips.toggle[slot] == 1;
            for (int setting = 0; setting < 3; ++setting) {
                if (setting == trim::setting_zero && slot == trim::error_slot)
                    continue;
                const double expected = slicers[slot].threshold(code + trim::settings[setting]);
                ok = ok && near(trips.trip[setting][slot].value, expected, 0.26e-3, "slot " + std::to_string(slot)) &&
                     trips.trip[setting][slot].beyond == trim::Beyond::none;
            }
        }
        return ok && trips.code[0] == 124 && trips.code[4] == 121;
    });

    run("offset_after_trim_known_answer", [] {
        // Slicer e0: 7.3 mV at code 128 and 2 mV a code trims to 124, where
        // its trip is -0.7 mV; o1 trims to 121 at -0.492 mV
        const trim::Plan plan = trim::trim_plan();
        const trim::RunTrips trips = trim::read_run(plan, run_plan(plan, typical()), 0.75e-3, 3);
        const std::vector<trim::Residual> residuals = trim::run_residuals(trips, 255.5e-3);
        const trim::Residual* e0 = find(residuals, 0, 0);
        const trim::Residual* o1 = find(residuals, 4, 0);
        return residuals.size() == 18 && e0 && o1 && near(e0->value, -0.7e-3, 0.26e-3) && near(o1->value, -0.492e-3, 0.26e-3) &&
               !e0->bound && e0->seed == 3;
    });

    run("difference_against_error_slicer_known_answer", [] {
        // o0 at 1.031 against the error slicer at 1.000: at +50 codes its
        // trip lies 1.031 x 100 - 100 mV plus the two trims' residues above
        const trim::Plan plan = trim::trim_plan();
        const Slicers slicers = typical();
        const trim::RunTrips trips = trim::read_run(plan, run_plan(plan, slicers), 0.75e-3, 3);
        const std::vector<trim::Residual> residuals = trim::run_residuals(trips, 255.5e-3);
        auto expected = [&](int slot, int setting) {
            return slicers[slot].threshold(trim_code(slicers[slot]) + setting) -
                   slicers[trim::error_slot].threshold(trim_code(slicers[trim::error_slot]) + setting);
        };
        const trim::Residual* plus = find(residuals, 3, 50);
        const trim::Residual* minus = find(residuals, 3, -50);
        return plus && minus && near(plus->value, expected(3, 50), 0.51e-3) && near(minus->value, expected(3, -50), 0.51e-3) &&
               near(expected(3, 50), 3.424e-3, 1e-6) && plus->value > 0 && minus->value < 0;
    });

    run("swapped_slicers_swap_their_figures", [] {
        const trim::Plan plan = trim::trim_plan();
        Slicers slicers = typical();
        std::swap(slicers[0], slicers[2]);
        const trim::RunTrips trips = trim::read_run(plan, run_plan(plan, slicers), 0.75e-3, 3);
        const std::vector<trim::Residual> residuals = trim::run_residuals(trips, 255.5e-3);
        return trips.code[2] == 124 && near(find(residuals, 2, 0)->value, -0.7e-3, 0.26e-3) &&
               !near(find(residuals, 0, 0)->value, -0.7e-3, 0.26e-3);
    });

    run("threshold_gain_catches_a_factor_of_two", [] {
        const trim::Plan plan = trim::trim_plan();
        Slicers slicers = typical();
        slicers[1].gain = 2 * 0.990;
        slicers[1].offset = 0;
        const trim::RunTrips trips = trim::read_run(plan, run_plan(plan, slicers), 0.75e-3, 3);
        const trim::RunTrips base = trim::read_run(plan, run_plan(plan, typical()), 0.75e-3, 3);
        return near(trim::threshold_gain(base, 1), 0.990, 0.004) && near(trim::threshold_gain(base, 3), 1.031, 0.004) &&
               std::isnan(trim::threshold_gain(trips, 1)) && trips.trip[2][1].beyond == trim::Beyond::above &&
               trips.trip[0][1].beyond == trim::Beyond::below;
    });

    run("slicer_beyond_its_search_fails_the_figure", [] {
        // A data slicer 3 % above the error slicer sits 3 mV off at +-50
        // codes; at 30 % it leaves its 15.5 mV search and is given as a bound
        const trim::Plan plan = trim::trim_plan();
        Slicers slicers = typical();
        slicers[5].gain = 1.3;
        const trim::RunTrips trips = trim::read_run(plan, run_plan(plan, slicers), 0.75e-3, 3);
        const std::vector<trim::Residual> residuals = trim::run_residuals(trips, 255.5e-3);
        const trim::Residual worst = trim::worst_of(residuals);
        return worst.slicer == 5 && worst.bound && std::fabs(worst.value) > 15e-3 && std::fabs(worst.value) < 16.5e-3;
    });

    run("error_slicer_beyond_its_search_fails_every_difference", [] {
        const trim::Plan plan = trim::trim_plan();
        Slicers slicers = typical();
        slicers[trim::error_slot].gain = 4;
        const trim::RunTrips trips = trim::read_run(plan, run_plan(plan, slicers), 0.75e-3, 3);
        const std::vector<trim::Residual> residuals = trim::run_residuals(trips, 255.5e-3);
        const trim::Residual* e1 = find(residuals, 1, 50);
        return trips.trip[2][trim::error_slot].beyond == trim::Beyond::above && e1 && e1->bound && std::fabs(e1->value) >= 255.5e-3;
    });

    run("read_run_rejects_a_code_the_decisions_do_not_call_for", [] {
        const trim::Plan plan = trim::trim_plan();
        std::array<trim::BankReadings, 2> banks = run_plan(plan, typical());
        banks[1].level[2][30] += 1;
        return throws([&] { trim::read_run(plan, banks, 0.75e-3, 3); });
    });

    run("read_run_rejects_garbled_readings", [] {
        const trim::Plan plan = trim::trim_plan();
        const std::array<trim::BankReadings, 2> good = run_plan(plan, typical());
        std::array<trim::BankReadings, 2> short_bank = good, garbled = good, missing = good;
        short_bank[0].input.pop_back();
        garbled[0].decision[1][40] = 3;
        missing[1].decision.pop_back();
        return throws([&] { trim::read_run(plan, short_bank, 0.75e-3, 3); }) &&
               throws([&] { trim::read_run(plan, garbled, 0.75e-3, 3); }) &&
               throws([&] { trim::read_run(plan, missing, 0.75e-3, 3); });
    });

    // Worst picks
    run("worst_of_picks_largest_magnitude_in_both_orders", [] {
        const std::vector<trim::Residual> forward = {{1, 0, -50, 0.003}, {2, 4, 50, -0.005}, {3, 1, 0, 0.004}};
        const std::vector<trim::Residual> backward(forward.rbegin(), forward.rend());
        const trim::Residual a = trim::worst_of(forward), b = trim::worst_of(backward);
        const trim::Residual tie = trim::worst_of({{5, 2, 0, 0.002}, {6, 3, 0, -0.002}});
        return a.seed == 2 && a.slicer == 4 && a.setting == 50 && a.value == -0.005 && b.seed == 2 && tie.seed == 5;
    });

    run("worst_of_a_run_in_both_orders_of_the_slicers", [] {
        // The offset of o1 (-0.49 mV) against a difference of o0 at +50
        // codes (2.8 mV): the larger wins whichever slicer holds it
        const trim::Plan plan = trim::trim_plan();
        Slicers slicers = typical();
        const trim::Residual forward = trim::worst_of(trim::run_residuals(trim::read_run(plan, run_plan(plan, slicers), 0.75e-3, 1), 255.5e-3));
        std::swap(slicers[3], slicers[4]);
        const trim::Residual backward = trim::worst_of(trim::run_residuals(trim::read_run(plan, run_plan(plan, slicers), 0.75e-3, 1), 255.5e-3));
        return forward.slicer == 3 && forward.setting == 50 && backward.slicer == 4 && backward.setting == 50 &&
               near(forward.value, backward.value, 1e-12);
    });

    run("worst_of_rejects_garbled_input", [] {
        return throws([] { trim::worst_of({}); }) && throws([] { trim::worst_of({{1, 0, 0, NAN}}); });
    });

    run("threshold_gain_and_raw_offset_known_answers", [] {
        trim::RunTrips trips;
        trips.trip[0][2] = {-0.103, trim::Beyond::none};
        trips.trip[2][2] = {0.101, trim::Beyond::none};
        trips.trip[0][3] = {-0.103, trim::Beyond::below};
        trips.trip[2][3] = {0.101, trim::Beyond::none};
        return near(trim::threshold_gain(trips, 2), 1.02, 1e-12) && std::isnan(trim::threshold_gain(trips, 3)) &&
               throws([&] { trim::threshold_gain(trips, 4); }) && near(trim::raw_offset(138, 0.002), 0.020, 1e-12) &&
               near(trim::raw_offset(118, 0.002), -0.020, 1e-12) && throws([] { trim::raw_offset(256, 0.002); });
    });

    // Bank readings
    run("bank_readings_at_edges", [] {
        const std::vector<double> levels = {-0.004, 0.002, 0.010, -0.020};
        const std::vector<int> decisions = {0, 1, 1, 0};
        const trim::BankReadings readings = trim::read_bank(synthetic_bank(levels, decisions), 0, 1, 2, {3}, {4}, 0.35, 0, 106e-12, 4);
        bool ok = readings.edge.size() == 4 && readings.decision.size() == 1 && readings.level.size() == 1;
        for (std::size_t k = 0; k < 4 && ok; ++k)
            ok = near(readings.edge[k], 45e-12 + k * 125e-12, 1e-15, "edge") && near(readings.input[k], levels[k], 1e-12, "input") &&
                 readings.decision[0][k] == decisions[k] && near(readings.level[0][k], 100 + k, 1e-12, "level");
        return ok;
    });

    run("bank_readings_swapped_inputs_change_sign", [] {
        const trim::BankReadings readings = trim::read_bank(synthetic_bank({0.003, 0.005}, {0, 1}), 1, 0, 2, {3}, {}, 0.35, 0, 106e-12, 2);
        return near(readings.input[0], -0.003, 1e-12) && near(readings.input[1], -0.005, 1e-12);
    });

    run("bank_readings_too_few_edges_rejected", [] {
        return throws([] { trim::read_bank(synthetic_bank({0.001, 0.002}, {0, 1}), 0, 1, 2, {3}, {}, 0.35, 0, 106e-12, 3); }) &&
               throws([] { trim::read_bank(synthetic_bank({0.001, 0.002}, {0, 1}), 0, 1, 2, {7}, {}, 0.35, 0, 106e-12, 2); });
    });

    run("bank_readings_from_a_wave_file", [] {
        const lane::WaveTable table = lane::read_wrdata(path("bank_wave.txt"), 4, lane::WrdataLayout::single_scale);
        const trim::BankReadings readings = trim::read_bank(table, 0, 1, 2, {3}, {}, 0.35, 0, 75e-12, 3);
        return near(readings.edge[0], 50e-12, 0.5e-12) && near(readings.edge[2], 300e-12, 0.5e-12) &&
               near(readings.input[0], 0.004, 1e-9) && near(readings.input[1], -0.002, 1e-9) && near(readings.input[2], 0.001, 1e-9) &&
               readings.decision[0] == std::vector<int>{1, 0, 1};
    });

    run("bank_wave_file_missing_garbled_or_short_rejected", [] {
        auto read = [](const std::string& name) {
            const lane::WaveTable table = lane::read_wrdata(path(name), 4, lane::WrdataLayout::single_scale);
            trim::read_bank(table, 0, 1, 2, {3}, {}, 0.35, 0, 75e-12, 3);
        };
        return throws([&] { read("bank_wave_missing.txt"); }) && throws([&] { read("bank_wave_garbled.txt"); }) &&
               throws([&] { read("bank_wave_short.txt"); });
    });

    // Node states
    run("operating_point_reads_every_line", [] {
        const trim::NodeVolts volts = trim::read_operating_point(bench::read_text(path("operating_point.txt")));
        return volts.size() == 6 && near(trim::node_volts(volts, "thr_hi"), 0.52371903075, 1e-12) &&
               near(trim::node_volts(volts, "ben"), 0.51204647002, 1e-12) && throws([&] { trim::node_volts(volts, "thr_lo"); });
    });

    run("operating_point_garbled_or_missing_rejected", [] {
        return throws([] { trim::read_operating_point(bench::read_text(path("operating_point_garbled.txt"))); }) &&
               throws([] { trim::read_operating_point(bench::read_text(path("operating_point_short.txt"))); }) &&
               throws([] { trim::read_operating_point(bench::read_text(path("operating_point_empty.txt"))); }) &&
               throws([] { trim::read_operating_point(bench::read_text(path("operating_point_missing.txt"))); });
    });

    run("first_point_of_a_state_table", [] {
        const trim::NodeVolts volts = trim::read_first_point(bench::read_text(path("state.txt")));
        return volts.size() == 6 && near(trim::node_volts(volts, "ben"), 0.51204647, 1e-12) &&
               near(trim::node_volts(volts, "xclk.e2mid"), 0.421590892, 1e-12) && volts.count("time") == 0;
    });

    run("state_table_garbled_short_or_missing_rejected", [] {
        return throws([] { trim::read_first_point(bench::read_text(path("state_garbled.txt"))); }) &&
               throws([] { trim::read_first_point(bench::read_text(path("state_short.txt"))); }) &&
               throws([] { trim::read_first_point(bench::read_text(path("state_missing.txt"))); }) &&
               throws([] { trim::read_first_point("time bep\n"); });
    });

    run("initial_conditions_take_the_own_point_first", [] {
        // The corner's state gives bep, ben, a clock node and two it leaves
        // out; the seed's own point overrides ben and adds a node of its own
        const trim::NodeVolts base = trim::read_first_point(bench::read_text(path("state.txt")));
        const trim::NodeVolts own = {{"ben", 0.5}, {"thr_lo", 0.3}};
        const std::string lines = trim::initial_conditions(base, own, std::regex("^c_[a-z0-9]+_[0-7]$"));
        return lines == ".ic v(ben)=0.5\n.ic v(bep)=0.506502887\n.ic v(xclk.e2mid)=0.421590892\n";
    });

    // Statistics
    run("mean_and_sigma_known_answers", [] {
        return near(trim::mean({1, 2, 3, 4}), 2.5, 1e-12) && near(trim::sigma({1, 2, 3, 4}), std::sqrt(5.0 / 3), 1e-12) &&
               near(trim::sigma({4, 3, 2, 1}), std::sqrt(5.0 / 3), 1e-12);
    });

    run("mean_and_sigma_reject_garbled_input", [] {
        return throws([] { trim::mean({}); }) && throws([] { trim::sigma({1}); }) && throws([] { trim::mean({1, NAN}); });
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

    run("distinct_runs_pass_and_repeats_fail", [] {
        const trim::Plan plan = trim::trim_plan();
        trim::RunTrips a = trim::read_run(plan, run_plan(plan, typical()), 0.75e-3, 1);
        trim::RunTrips b = a, c = a;
        b.seed = 2;
        c.seed = 3;
        c.trip[2][4].value += 0.5e-3;
        const bool distinct = !throws([&] { trim::require_distinct({a, c}); });
        return distinct && throws([&] { trim::require_distinct({a, c, b}); });
    });

    return check::summary();
}
