// ----------------------------------------------------------------------------
// test_trim.cpp  --  known-answer tests of the slicer trim measures
// ----------------------------------------------------------------------------

#include "../tools/spice_bench.hpp"
#include "../tools/trim.hpp"
#include "check.hpp"

#include <cmath>
#include <functional>
#include <regex>
#include <set>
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

// Threshold at the slicer input: offset plus gain x 2 mV a code from 128,
// and a bump over a range of codes where one is given
struct Slicer {
    double offset = 0;   // V
    double gain   = 1;
    double bump   = 0;   // V
    int    bump_from = 0, bump_to = -1;
    double threshold(int code) const {
        return offset + gain * (code - trim::code_zero) * trim::code_step + (code >= bump_from && code <= bump_to ? bump : 0);
    }
};

using Slicers = std::array<Slicer, trim::slots>;

// The plan run on ideal slicers, as the bench's fixture runs it: held inputs,
// and each trip search stepped by its slicer's decisions from the midpoint.
// A buffer curve, where given, lies between the input and the slicers, and
// its output is read as the slicer input.
std::array<trim::BankReadings, 2> run_plan(const trim::Plan& plan, const Slicers& slicers,
                                           const std::function<double(double)>& buffer = {}) {
    std::array<trim::BankReadings, 2> banks;
    for (int b = 0; b < 2; ++b) {
        const trim::BankPlan& bank = plan.bank[b];
        std::vector<trim::SlotCodes> codes;
        for (int slot : bank.slots)
            codes.emplace_back(slot);
        banks[b].decision.assign(bank.slots.size(), {});
        banks[b].level.assign(bank.slots.size(), {});
        double input = 0;
        for (std::size_t m = 0; m < plan.periods; ++m) {
            const trim::Period& period = bank.period[m];
            if (period.role != trim::Role::trip_test || period.test == 0)
                input = trim::planned_input(period);
            banks[b].edge.push_back(m * 125e-12);
            banks[b].input.push_back(input);
            const double shown = buffer ? buffer(input) : input;
            if (buffer)
                banks[b].shown.push_back(shown);
            int searched = -1;
            for (std::size_t s = 0; s < bank.slots.size(); ++s) {
                const int code = codes[s].code(period);
                const int decision = shown > slicers[bank.slots[s]].threshold(code) ? 1 : 0;
                banks[b].decision[s].push_back(decision);
                banks[b].level[s].push_back(code);
                codes[s].decide(period, decision);
                if (period.role == trim::Role::trip_test && period.slot == bank.slots[s])
                    searched = decision;
            }
            if (period.role == trim::Role::trip_test)
                input += (searched ? -1 : 1) * trim::trip_step_after(period.test);
        }
    }
    return banks;
}

trim::RunResult run_slicers(const Slicers& slicers, int seed = 1) {
    const trim::Plan plan = trim::trim_plan();
    return trim::read_run(plan, run_plan(plan, slicers), seed);
}

// Largest code whose threshold lies below the input
int code_below(const Slicer& slicer, double input) {
    int code = trim::code_low;
    for (int c = trim::code_low; c <= trim::code_high; ++c)
        if (slicer.threshold(c) < input)
            code = c;
    return code;
}

int midpoint_code(int low, int high) { return static_cast<int>(std::floor((low + high + 1) / 2.0)); }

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

const trim::Residual* find(const std::vector<trim::Residual>& residuals, int slicer, trim::Kind kind) {
    for (const trim::Residual& residual : residuals)
        if (residual.slicer == slicer && residual.kind == kind)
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
        using trim::Role;
        const bool ok = plan.periods == 50 && even.slots == std::vector<int>{0, 1, 2, 6} && odd.slots == std::vector<int>{3, 4, 5} &&
                        even.period[0].role == Role::lead && even.period[1].bit == 7 && even.period[8].bit == 0 &&
                        even.period[9].role == Role::toggle_up && even.period[10].role == Role::toggle_down &&
                        even.period[11].role == Role::sweep && even.period[16].test == 5 && even.period[17].level == 1 &&
                        even.period[17].bit == 3 && even.period[21].level == 2 && even.period[25].level == 0 &&
                        even.period[25].bit == 4 && even.period[34].level == 3 && even.period[34].bit == 0 &&
                        even.period[35].role == Role::trip_test && even.period[35].slot == 0 && even.period[40].slot == 1 &&
                        even.period[49].slot == 2 && even.period[49].test == 4 && odd.period[35].slot == 3;
        return ok && near(trim::trip_reach(), 15e-3, 1e-15) && near(trim::trip_step_after(3), 1e-3, 1e-15) &&
               trim::trip_step_after(4) == 0 && near(trim::planned_input(even.period[45]), 0.1, 1e-15) &&
               near(trim::planned_input(odd.period[35]), -0.1, 1e-15) && near(trim::planned_input(even.period[28]), -0.15, 1e-15);
    });

    run("level_windows_known_answers", [] {
        const std::array<int, 4> none = {trim::unknown, trim::unknown, trim::unknown, trim::unknown};
        const std::array<int, 4> inner = {trim::unknown, 104, 157, trim::unknown};
        return trim::level_base(1, 130, none) == 97 && trim::level_base(2, 130, none) == 147 &&
               trim::level_base(0, 130, inner) == 36 && trim::level_base(3, 130, inner) == 195 &&
               throws([&] { trim::level_base(0, 130, none); }) && throws([&] { trim::level_base(1, trim::unknown, none); }) &&
               throws([&] { trim::level_base(4, 130, none); });
    });

    run("level_pairs_and_midpoints", [] {
        return trim::pair_low(0) == 0 && trim::pair_low(4) == 1 && trim::pair_low(5) == 2 && near(trim::level_midpoint(3), -0.1, 1e-15) &&
               near(trim::level_midpoint(1), 0, 1e-15) && trim::uses_level(trim::error_slot, 3) && !trim::uses_level(0, 2) &&
               trim::uses_level(2, 3) && throws([] { trim::pair_low(trim::error_slot); }) && throws([] { trim::pair_low(7); });
    });

    // Readings of one run
    run("run_finds_trim_codes_level_codes_and_trips", [] {
        const Slicers slicers = typical();
        const trim::RunResult result = run_slicers(slicers, 4);
        bool ok = result.seed == 4;
        for (int slot = 0; slot < trim::slots && ok; ++slot) {
            const trim::SlotResult& own = result.slot[slot];
            const Slicer& slicer = slicers[slot];
            ok = own.zero == code_below(slicer, 0) && own.toggle == 1 &&
                 near(own.zero_trip.value, slicer.threshold(own.zero), 0.38e-3, "zero trip");
            for (int level = 0; level < 4 && ok; ++level)
                if (trim::uses_level(slot, level))
                    ok = own.found[level] == code_below(slicer, trim::levels[level]) && !own.edge[level];
            if (ok && slot != trim::error_slot) {
                const int low = trim::pair_low(slot);
                ok = own.calibrated == midpoint_code(own.found[low], own.found[low + 1]) &&
                     near(own.trip.value, slicer.threshold(own.calibrated), 0.51e-3, "calibrated trip") &&
                     own.trip.beyond == trim::Beyond::none;
            }
        }
        return ok;
    });

    run("calibrated_residual_known_answer", [] {
        // 0.7 mV at code 128 and 2 mV a code: trim 127 at -1.3 mV; codes 52
        // at -150 mV and 102 at -50 mV, calibrated at 77, whose trip is
        // -101.3 mV, 1.3 mV below the midpoint
        Slicers slicers = typical();
        slicers[0] = {0.7e-3, 1.0};
        const trim::RunResult result = run_slicers(slicers);
        const std::vector<trim::Residual> residuals = trim::run_residuals(result);
        const trim::Residual* zero = find(residuals, 0, trim::Kind::zero);
        const trim::Residual* calibrated = find(residuals, 0, trim::Kind::calibrated);
        return residuals.size() == 12 && result.slot[0].zero == 127 && result.slot[0].found[0] == 52 &&
               result.slot[0].found[1] == 102 && result.slot[0].calibrated == 77 && zero && calibrated &&
               near(zero->value, -1.3e-3, 0.38e-3) && near(calibrated->value, -1.3e-3, 0.51e-3) && !calibrated->bound;
    });

    run("calibrated_residual_taken_at_the_slicer_input", [] {
        // A buffer 5 % short at 150 mV puts the levels at -142.5 and -49.72 mV
        // at the slicer, its codes at 56 and 102 and the calibrated code at
        // 79, whose trip of -97.3 mV lies 1.19 mV below the levels' midpoint
        // there, though 0.65 mV above the input's midpoint before the buffer
        Slicers slicers = typical();
        slicers[0] = {0.7e-3, 1.0};
        const auto buffer = [](double input) { return input * (1 - 0.05 * (input / 0.15) * (input / 0.15)); };
        const trim::Plan plan = trim::trim_plan();
        const trim::RunResult result = trim::read_run(plan, run_plan(plan, slicers, buffer), 1);
        const trim::Residual* calibrated = find(trim::run_residuals(result), 0, trim::Kind::calibrated);
        return result.slot[0].found[0] == 56 && result.slot[0].found[1] == 102 && result.slot[0].calibrated == 79 &&
               near(result.slot[0].level_input[0], -0.1425, 1e-12) && calibrated && near(calibrated->value, -1.19e-3, 0.51e-3);
    });

    run("mapped_residual_known_answer", [] {
        // e2 10 % steeper than the error slicer: mapped 50 codes above its
        // trim, it sits about 10 mV above the +100 mV midpoint
        Slicers slicers = typical();
        slicers[2] = {-0.4e-3, 1.1};
        slicers[trim::error_slot] = {0.3e-3, 1.0};
        const trim::RunResult result = run_slicers(slicers);
        const Slicer& error = slicers[trim::error_slot];
        const int error_mid = midpoint_code(code_below(error, 0.05), code_below(error, 0.15));
        const int mapped = code_below(slicers[2], 0) + error_mid - code_below(error, 0);
        const double lower = code_below(slicers[2], 0.05) + 0.5, upper = code_below(slicers[2], 0.15) + 0.5;
        const double expected = 0.05 + (mapped - lower) * 0.1 / (upper - lower) - 0.1;
        const trim::Residual* residual = find(trim::mapped_residuals(result), 2, trim::Kind::mapped);
        return trim::mapped_code(result, 2) == mapped && residual && near(residual->value, expected, 1e-12) &&
               near(residual->value, 10e-3, 2e-3) && !residual->bound;
    });

    run("swapped_slicers_swap_their_figures", [] {
        Slicers forward = typical(), backward = typical();
        forward[0] = {6.1e-3, 1.02};
        forward[3] = {-3.3e-3, 0.97};
        backward[0] = forward[3];
        backward[3] = forward[0];
        const std::vector<trim::Residual> a = trim::run_residuals(run_slicers(forward));
        const std::vector<trim::Residual> b = trim::run_residuals(run_slicers(backward));
        bool ok = true;
        for (trim::Kind kind : {trim::Kind::zero, trim::Kind::calibrated})
            ok = ok && near(find(a, 0, kind)->value, find(b, 3, kind)->value, 1e-12) &&
                 near(find(a, 3, kind)->value, find(b, 0, kind)->value, 1e-12) &&
                 std::fabs(find(a, 0, kind)->value - find(a, 3, kind)->value) > 1e-5;
        return ok;
    });

    run("threshold_gain_catches_a_factor_of_two", [] {
        Slicers slicers = typical();
        slicers[1] = {1.1e-3, 1.3};
        slicers[4] = {-2.3e-3, 0.8};
        const trim::RunResult result = run_slicers(slicers);
        return near(trim::threshold_gain(result, 1), 1.3, 0.04) && near(trim::threshold_gain(result, 4), 0.8, 0.025) &&
               near(trim::threshold_gain(result, trim::error_slot), 1.0, 0.02);
    });

    run("level_code_outside_its_window_is_a_bound", [] {
        // At half the gain, -50 mV lies 50 codes below the trim, outside the
        // window of 16 codes around 25
        Slicers slicers = typical();
        slicers[1] = {1.1e-3, 0.5};
        const trim::RunResult result = run_slicers(slicers);
        const trim::Residual* calibrated = find(trim::run_residuals(result), 1, trim::Kind::calibrated);
        return result.slot[1].edge[1] && calibrated && calibrated->bound && std::isnan(trim::threshold_gain(result, 1));
    });

    run("trip_beyond_its_search_is_a_bound", [] {
        // A 20 mV step in the DAC around the calibrated code puts the trip
        // outside the 15 mV search
        Slicers slicers = typical();
        slicers[5] = {-0.9e-3, 1.004, 20e-3, 170, 190};
        const trim::RunResult result = run_slicers(slicers);
        const trim::Residual* calibrated = find(trim::run_residuals(result), 5, trim::Kind::calibrated);
        return result.slot[5].trip.beyond == trim::Beyond::above && calibrated && calibrated->bound &&
               std::fabs(calibrated->value) >= 15e-3;
    });

    run("read_run_rejects_a_code_the_decisions_do_not_call_for", [] {
        const trim::Plan plan = trim::trim_plan();
        std::array<trim::BankReadings, 2> banks = run_plan(plan, typical());
        banks[0].level[1][20] += 1;
        return throws([&] { trim::read_run(plan, banks, 1); });
    });

    run("read_run_rejects_garbled_readings", [] {
        const trim::Plan plan = trim::trim_plan();
        const std::array<trim::BankReadings, 2> clean = run_plan(plan, typical());
        std::array<trim::BankReadings, 2> decision = clean, input = clean, short_bank = clean, missing = clean;
        decision[1].decision[2][12] = 2;
        input[0].input[37] = NAN;
        short_bank[0].input.pop_back();
        missing[1].decision.pop_back();
        return !throws([&] { trim::read_run(plan, clean, 1); }) && throws([&] { trim::read_run(plan, decision, 1); }) &&
               throws([&] { trim::read_run(plan, input, 1); }) && throws([&] { trim::read_run(plan, short_bank, 1); }) &&
               throws([&] { trim::read_run(plan, missing, 1); });
    });

    // Threshold figures
    run("widen_moves_residuals_away_from_zero_in_both_signs", [] {
        trim::Residual up{1, 0, trim::Kind::calibrated, 1.0e-3}, down{1, 0, trim::Kind::calibrated, -1.0e-3},
            plain{1, 0, trim::Kind::zero, -1.0e-3};
        trim::widen(up, 0.5e-3);
        trim::widen(down, 0.5e-3);
        trim::widen(plain, 0);
        return near(up.value, 1.5e-3, 1e-12) && up.bound && near(down.value, -1.5e-3, 1e-12) && down.bound &&
               near(plain.value, -1.0e-3, 1e-12) && !plain.bound;
    });

    run("worst_of_picks_largest_magnitude_in_both_orders", [] {
        const std::vector<trim::Residual> forward = {
            {1, 0, trim::Kind::zero, 0.003}, {2, 4, trim::Kind::calibrated, -0.005}, {3, 1, trim::Kind::calibrated, 0.004}};
        const std::vector<trim::Residual> backward(forward.rbegin(), forward.rend());
        const trim::Residual a = trim::worst_of(forward), b = trim::worst_of(backward);
        const trim::Residual tie = trim::worst_of({{5, 2, trim::Kind::zero, 0.002}, {6, 3, trim::Kind::zero, -0.002}});
        return a.seed == 2 && a.slicer == 4 && a.value == -0.005 && b.seed == 2 && tie.seed == 5 &&
               trim::of_kind(forward, trim::Kind::calibrated).size() == 2;
    });

    run("worst_of_a_run_in_both_orders_of_the_slicers", [] {
        Slicers forward = typical(), backward = typical();
        forward[2] = {0.4e-3, 1.0, 6e-3, 170, 180};
        backward[5] = forward[2];
        backward[2] = forward[5];
        const trim::Residual a = trim::worst_of(trim::run_residuals(run_slicers(forward)));
        const trim::Residual b = trim::worst_of(trim::run_residuals(run_slicers(backward)));
        return a.slicer == 2 && b.slicer == 5 && a.kind == trim::Kind::calibrated && near(a.value, b.value, 1e-12) &&
               std::fabs(a.value) > 4e-3;
    });

    run("worst_of_rejects_garbled_input", [] {
        return throws([] { trim::worst_of({}); }) && throws([] { trim::worst_of({{1, 0, trim::Kind::zero, NAN}}); });
    });

    run("raw_offset_known_answers", [] {
        return near(trim::raw_offset(118, 0.002), -0.020, 1e-12) && throws([] { trim::raw_offset(256, 0.002); });
    });

    run("distinct_runs_pass_and_repeats_fail", [] {
        const trim::RunResult a = run_slicers(typical(), 1);
        trim::RunResult b = a, c = a;
        b.seed = 2;
        c.seed = 3;
        c.slot[4].trip.value += 0.5e-3;
        const bool distinct = !throws([&] { trim::require_distinct({a, c}); });
        return distinct && throws([&] { trim::require_distinct({a, c, b}); });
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


    // Buffer curve
    run("curve_known_answers", [] {
        const trim::Curve curve{{-0.2, -0.1, 0, 0.1, 0.2}, {-0.19, -0.105, 0.002, 0.109, 0.2}};
        return near(curve.at(-0.15), -0.1475, 1e-12) && near(curve.at(0.05), 0.0555, 1e-12) && near(curve.at(0.2), 0.2, 1e-12) &&
               near(curve.at(-0.2), -0.19, 1e-12) && near(curve.at(0), 0.002, 1e-12);
    });

    run("curve_rejects_garbled_or_outside_input", [] {
        const trim::Curve falling{{0.1, 0, -0.1}, {0.1, 0, -0.1}}, garbled{{-0.1, 0, 0.1}, {-0.1, NAN, 0.1}};
        const trim::Curve short_curve{{0}, {0}}, unequal{{-0.1, 0, 0.1}, {-0.1, 0}};
        const trim::Curve good{{-0.1, 0, 0.1}, {-0.1, 0, 0.1}};
        return throws([&] { falling.at(0.05); }) && throws([&] { garbled.at(0.05); }) && throws([&] { short_curve.at(0); }) &&
               throws([&] { unequal.at(0); }) && throws([&] { good.at(0.11); }) && throws([&] { good.at(NAN); });
    });

    // Statistics
    run("mean_and_sigma_known_answers", [] {
        return near(trim::mean({1, 2, 3, 4}), 2.5, 1e-12) && near(trim::sigma({1, 2, 3, 4}), std::sqrt(5.0 / 3), 1e-12) &&
               near(trim::sigma({4, 3, 2, 1}), std::sqrt(5.0 / 3), 1e-12);
    });


    run("mean_and_sigma_reject_garbled_input", [] {
        return throws([] { trim::mean({}); }) && throws([] { trim::sigma({1}); }) && throws([] { trim::mean({1, NAN}); });
    });


    // Netlist readers
    run("pruned_cell_keeps_what_its_loaded_ports_need_in_both_orders", [] {
        const std::string netlist = bench::read_text(path("cells.spice"));
        const std::vector<std::string> nets = {"iref", "a", "b", "d", "vdd", "vss"};
        const std::set<std::string> supplies = {"vdd", "vss"};
        const std::string a = trim::pruned(netlist, "bias", "kept", nets, {"iref", "a"}, supplies);
        const std::string b = trim::pruned(netlist, "bias", "kept", nets, {"b"}, supplies);
        auto has = [](const std::string& text, const std::string& line) { return text.find("\n" + line + " ") != std::string::npos; };
        return a.rfind(".subckt kept iref out_a out_b dead vdd vss\n", 0) == 0 && has(a, "Xref") && has(a, "Xa") && !has(a, "Xb") &&
               !has(a, "Rb") && !has(a, "Xd") && !has(a, "Ndead2") && !has(a, "Cw_dead") && !has(a, "Cw_mid") && has(b, "Xref") &&
               has(b, "Xb") && has(b, "Rb") && has(b, "Cw_mid") && !has(b, "Xa") && !has(b, "Xd") && !has(b, "Cw_dead");
    });

    run("pruned_clock_drops_the_ring_and_keeps_the_driver", [] {
        const std::string netlist = bench::read_text(path("cells.spice"));
        const std::vector<std::string> nets = {"ck", "out", "q", "vdd", "vss"};
        const std::string driver = trim::pruned(netlist, "ring", "kept", nets, {"ck", "out"}, {"vdd", "vss"});
        const std::string ring = trim::pruned(netlist, "ring", "kept", nets, {"q"}, {"vdd", "vss"});
        auto has = [](const std::string& text, const std::string& line) { return text.find("\n" + line + " ") != std::string::npos; };
        return has(driver, "Ninv1") && has(driver, "Ninv2") && has(driver, "Nout2") && has(driver, "Cw_n1") &&
               driver.find("nfin=4  asej=3.68e-15 adej=3.68e-15\n") != std::string::npos && !has(driver, "Xf1") && !has(driver, "Xf2") &&
               !has(driver, "Nq") && !has(driver, "Cw_q1") && has(ring, "Xf1") && has(ring, "Xf2") && has(ring, "Nq") &&
               has(ring, "Cw_q1") && !has(ring, "Ninv1") && !has(ring, "Nout1");
    });

    run("netlist_readers_find_devices_and_current_ports", [] {
        const std::string netlist = bench::read_text(path("cells.spice"));
        return trim::first_device(netlist, "xbias", "bias") == "xbias.xref.n1" &&
               trim::first_device(netlist, "xclk", "ring") == "xclk.ninv1" &&
               trim::current_ports(netlist, "flop") == std::vector<bool>{false, false, true, false, true} &&
               throws([&] { trim::first_device(netlist, "xladder", "ladder"); });
    });

    run("netlist_readers_reject_garbled_or_missing_cells", [] {
        const std::string netlist = bench::read_text(path("cells.spice"));
        const std::vector<std::string> nets = {"ck", "out", "q", "vdd", "vss"};
        return throws([&] { trim::pruned(bench::read_text(path("cells_garbled.spice")), "ring", "kept", nets, {"out"}, {}); }) &&
               throws([&] { trim::find_subcircuit(bench::read_text(path("cells_twice.spice")), "ring"); }) &&
               throws([&] { trim::find_subcircuit(netlist, "nokit_cell"); }) &&
               throws([&] { trim::pruned(netlist, "ring", "kept", {"ck", "out", "vdd", "vss"}, {"out"}, {}); }) &&
               throws([&] { trim::pruned(netlist, "ring", "kept", nets, {}, {"vdd", "vss"}); }) &&
               throws([&] { bench::read_text(path("cells_missing.spice")); });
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


    return check::summary();
}
