// ----------------------------------------------------------------------------
// test_offset.cpp  --  known-answer tests of the offset bench's spreads
// ----------------------------------------------------------------------------

#include "../tools/offset.hpp"
#include "check.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <string>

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

    return check::summary();
}
