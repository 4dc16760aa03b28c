// ----------------------------------------------------------------------------
// test_offset.cpp  --  known-answer tests of the offset bench's spreads
// ----------------------------------------------------------------------------

#include "../tools/offset.hpp"
#include "check.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <string>
#include <utility>
#include <vector>

using check::near;
using check::run;
using check::throws;

namespace {

std::string cases_dir = "tests/cases/offset";

std::string path(const std::string& name) { return cases_dir + "/" + name; }

// Both tables hold the same runs, the second in another row order
bool known_answers(const std::string& name) {
    const offset::RunTable table = offset::read_run_table(path(name));
    const offset::Spread ctle = offset::spread_of(table, "ctle");
    const offset::Spread vga = offset::spread_of(table, "vga1");
    return near(ctle.nominal, 0.500, 1e-12, "ctle nominal") && near(ctle.mean, 0.505, 1e-12, "ctle mean") &&
           near(ctle.sigma, std::sqrt(5.25e-4), 1e-9, "ctle sigma") && near(ctle.worst, 0.025, 1e-12, "ctle worst") &&
           ctle.worst_seed == 1 && ctle.worst_code == 63 && near(vga.nominal, 0.520, 1e-12, "vga nominal") &&
           near(vga.sigma, std::sqrt(6.3333333333e-4), 1e-9, "vga sigma") && near(vga.worst, -0.030, 1e-12, "vga worst") &&
           vga.worst_seed == 2 && vga.worst_code == 0;
}

}  // namespace

// ============================================================================
// Tests
// ============================================================================

int main(int argc, char** argv) {
    if (argc > 1)
        cases_dir = argv[1];

    // Spreads
    run("spread_known_answers", [] { return known_answers("known.txt"); });

    run("spread_same_in_another_row_order", [] { return known_answers("known_reordered.txt"); });

    // ctle at code 63 reads 0.020 sigma and code 0 0.010, so taking either
    // code alone, or the nominal of the wrong code, misses by a factor of 2
    run("spread_takes_larger_code_and_own_nominal", [] {
        const offset::Spread ctle = offset::spread_of(offset::read_run_table(path("known.txt")), "ctle");
        return ctle.sigma > 0.02 && std::fabs(ctle.worst - 0.035) > 1e-6;
    });

    run("spread_worst_keeps_its_sign", [] {
        const offset::RunTable table = offset::read_run_table(path("known.txt"));
        return offset::spread_of(table, "vga1").worst < 0 && offset::spread_of(table, "ctle").worst > 0;
    });

    run("percent_known_answers", [] {
        return near(offset::percent_of(0.018, 0.180), 10, 1e-12) && near(offset::percent_of(-0.009, 0.180), -5, 1e-12) &&
               throws([] { offset::percent_of(0.018, 0); }) && throws([] { offset::percent_of(0.018, -0.18); }) &&
               throws([] { offset::percent_of(NAN, 0.18); });
    });

    // Table
    run("table_round_trip", [] {
        offset::RunTable table;
        table.names = {"ctle", "thr_mid"};
        for (int seed = 0; seed <= 2; ++seed)
            for (int code : {0, 63}) {
                table.seed.push_back(seed);
                table.code.push_back(code);
                table.value.push_back({0.5 + 1e-4 * seed + 1e-6 * code, 0.52 - 1e-4 * seed});
            }
        std::filesystem::create_directories("build/test");
        const std::string file = "build/test/offset_round_trip.txt";
        std::remove(file.c_str());
        offset::write_run_table(file, table);
        const offset::RunTable read = offset::read_run_table(file);
        bool same = read.names == table.names && read.seed == table.seed && read.code == table.code;
        for (std::size_t row = 0; same && row < table.value.size(); ++row)
            for (std::size_t k = 0; same && k < 2; ++k)
                same = near(read.value[row][k], table.value[row][k], 1e-12);
        return same;
    });

    run("table_unknown_column_rejected", [] {
        const offset::RunTable table = offset::read_run_table(path("known.txt"));
        return throws([&] { offset::spread_of(table, "vga2"); });
    });

    run("garbled_tables_rejected", [] {
        bool ok = true;
        for (const char* name : {"garbled_value.txt", "nan_value.txt", "short_row.txt", "no_header.txt", "repeated_seed.txt",
                                 "garbled_seed.txt", "empty.txt", "no_such_file.txt"})
            if (!throws([&] { offset::read_run_table(path(name)); })) {
                std::fprintf(stderr, "  %s was read\n", name);
                ok = false;
            }
        return ok;
    });

    run("tables_without_a_spread_rejected", [] {
        return throws([] { offset::spread_of(offset::read_run_table(path("no_nominal.txt")), "ctle"); }) &&
               throws([] { offset::spread_of(offset::read_run_table(path("one_seed.txt")), "ctle"); });
    });

    // Fixed case
    run("case_known_answers", [] {
        const std::vector<offset::CaseDevice> devices = offset::read_case(path("case_known.txt"));
        return devices.size() == 2 && devices[0].instance == "xvga2" && devices[0].device == "ntailn" &&
               near(devices[0].delvtrand, 3.952e-3, 1e-12, "first offset") && devices[1].instance == "xctle" &&
               devices[1].device == "n2" && near(devices[1].delvtrand, -6.768e-3, 1e-12, "second offset") &&
               offset::device_path(devices[1]) == "@n.xctle.n2[delvtrand]";
    });

    run("case_of_the_bench_reads", [] {
        const std::vector<offset::CaseDevice> devices = offset::read_case(path("vga_tail_case.txt"));
        return devices.size() == 18 && devices[9].instance == "xvga1" && devices[9].device == "ntailn" &&
               near(devices[9].delvtrand, 2.324e-3, 1e-12, "xvga1 ntailn");
    });

    run("garbled_cases_rejected", [] {
        bool ok = true;
        for (const char* name : {"case_short_row.txt", "case_garbled_value.txt", "case_nan_value.txt", "case_upper_name.txt",
                                 "case_repeated.txt", "case_empty.txt", "case_bad_path.txt", "no_such_case.txt"})
            if (!throws([&] { offset::read_case(path(name)); })) {
                std::fprintf(stderr, "  %s was read\n", name);
                ok = false;
            }
        return ok;
    });

    // Loop state: 150 uA against 50 uA is a steer of +0.5, the other way -0.5
    run("steer_known_answers", [] {
        offset::LoopState state;
        state.injp = 150e-6;
        state.injn = 50e-6;
        const double forward = offset::steer(state);
        std::swap(state.injp, state.injn);
        const double backward = offset::steer(state);
        state.injp = -2e-12;
        state.injn = 199e-6;
        return near(forward, 0.5, 1e-12, "steer") && near(backward, -0.5, 1e-12, "swapped steer") &&
               near(offset::steer(state), -1, 1e-12, "leakage as zero");
    });

    run("steer_rejects_bad_currents", [] {
        offset::LoopState negative, none, unknown;
        negative.injp = -10e-6;
        negative.injn = 100e-6;
        unknown.injp = NAN;
        unknown.injn = 100e-6;
        return throws([&] { offset::steer(negative); }) && throws([&] { offset::steer(none); }) &&
               throws([&] { offset::steer(unknown); });
    });

    run("rail_known_answers", [] {
        offset::LoopState state;
        bool ok = true;
        for (const auto& [vint, railed] : {std::pair{0.0002, true}, {0.049, true}, {0.051, false}, {0.479, false},
                                           {0.649, false}, {0.651, true}, {0.7, true}}) {
            state.vint = vint;
            if (offset::at_rail(state, 0.7) != railed) {
                std::fprintf(stderr, "  vint %g read %s\n", vint, railed ? "in range" : "at a rail");
                ok = false;
            }
        }
        state.vint = NAN;
        offset::LoopState mid;
        mid.vint = 0.3;
        return ok && throws([&] { offset::at_rail(state, 0.7); }) && throws([&] { offset::at_rail(mid, 0.05); });
    });

    return check::summary();
}
