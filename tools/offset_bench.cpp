// ----------------------------------------------------------------------------
// offset_bench.cpp  --  closed-chain offset over mismatch seeds
// ----------------------------------------------------------------------------

#include "lanelib.hpp"
#include "offset.hpp"
#include "spice_bench.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

using namespace bench;

// ============================================================================
// Run conditions
// ============================================================================

constexpr int    seed_count    = 20;
constexpr int    workers       = 2;
constexpr double sigma_one_fin = 25e-3;   // V, threshold offset of a one-fin device

// The loop holds the chain at every code in READY, so both ends of the gain
// range are read
constexpr std::array<int, 2> gain_codes = {0, 63};

// CML stages and their output nets
struct Stage {
    const char* name;
    const char* positive;
    const char* negative;
};
constexpr std::array<Stage, 6> stages = {{{"ctle", "c1p", "c1n"},
                                          {"vga1", "v1p", "v1n"},
                                          {"vga2", "v2p", "v2n"},
                                          {"vga3", "busp", "busn"},
                                          {"bufe", "bep", "ben"},
                                          {"bufo", "bop", "bon"}}};

struct SeedResult {
    std::array<double, 2> even{};   // V, even buffer output at each gain code
    std::array<double, 2> odd{};
    std::array<double, 2> bus{};    // V, VGA3 output, where the loop senses
    std::array<std::array<double, stages.size()>, 2> common_mode{};
    std::array<double, 2> ladder_span{};
    std::array<double, 2> thr_mid{};
};

// ============================================================================
// One seed
// ============================================================================

// Operating point of the chain with the balancing loop closed in its slow
// setting, preset released and input short off, the input at the driver's
// common mode. Slicers rest in precharge on their buses.
SeedResult run_seed(const Corner& corner) {
    std::ostringstream analysis;
    analysis << ".control\n";
    for (std::size_t k = 0; k < gain_codes.size(); ++k) {
        const std::string tag = std::to_string(gain_codes[k]);
        analysis << gain_params(gain_codes[k]) << "op\n"
                 << "let even = v(bep)-v(ben)\nlet odd = v(bop)-v(bon)\nlet bus = v(busp)-v(busn)\n"
                 << "echo OFFSET_EVEN_" << tag << " = $&even\n"
                 << "echo OFFSET_ODD_" << tag << " = $&odd\n"
                 << "echo OFFSET_BUS_" << tag << " = $&bus\n"
                 << "let span = v(thr_hi)-v(thr_lo)\n"
                 << "echo LADDER_SPAN_" << tag << " = $&span\n"
                 << "echo THR_MID_" << tag << " = $&v(thr_mid)\n";
        for (const Stage& stage : stages)
            analysis << "let cm = (v(" << stage.positive << ")+v(" << stage.negative << "))/2\n"
                     << "echo CM_" << stage.name << "_" << tag << " = $&cm\n";
    }
    analysis << "echo LANE_DONE\n.endc\n";
    const std::string deck = chain_circuit(corner, 32, default_thr_code, "Vdrvp   drvp  0  {vdd-0.2}\nVdrvn   drvn  0  {vdd-0.2}\n",
                                           false, 0) +
                             klu_option + analysis.str() + ".end\n";
    const std::string log = run_ngspice(corner, "offset", deck);
    SeedResult result;
    for (std::size_t k = 0; k < gain_codes.size(); ++k) {
        const std::string tag = std::to_string(gain_codes[k]);
        result.even[k] = log_value(log, "OFFSET_EVEN_" + tag, "offset");
        result.odd[k] = log_value(log, "OFFSET_ODD_" + tag, "offset");
        result.bus[k] = log_value(log, "OFFSET_BUS_" + tag, "offset");
        result.ladder_span[k] = log_value(log, "LADDER_SPAN_" + tag, "offset");
        result.thr_mid[k] = log_value(log, "THR_MID_" + tag, "offset");
        for (std::size_t s = 0; s < stages.size(); ++s)
            result.common_mode[k][s] = log_value(log, std::string("CM_") + stages[s].name + "_" + tag, "offset");
    }
    return result;
}

}  // namespace

int main() {
    try {
        const Corner corner = read_corner();
        const std::string netlist = corner.folder + "/mismatch_netlist.spice";
        write_text(netlist, with_mismatch(read_text(corner.netlist), sigma_one_fin));

        // Job 0 is the chain without mismatch, the nominal of the common modes
        std::vector<SeedResult> results(seed_count);
        SeedResult nominal;
        run_jobs(seed_count + 1, workers, [&](std::size_t k) {
            if (k == 0) {
                nominal = run_seed(subfolder(corner, "nominal"));
                return;
            }
            char name[32];
            std::snprintf(name, sizeof name, "seed_%02zu", k);
            Corner seeded = subfolder(corner, name);
            seeded.seed = static_cast<int>(k);
            seeded.netlist = netlist;
            results[k - 1] = run_seed(seeded);
        });

        // The chain output is VGA3's output, which the loop holds. Each bank
        // buffer adds its own offset after it, which belongs to the raw
        // slicer offset that the threshold DACs trim, so it is printed apart.
        std::ofstream table(corner.folder + "/offset_table.txt");
        table << "# seed bus_code0_mv even_code0_mv odd_code0_mv bus_code63_mv even_code63_mv odd_code63_mv\n";
        std::set<std::string> distinct;
        std::vector<double> chain, buffers;
        std::array<std::vector<double>, 2> at_code;
        for (int k = 0; k < seed_count; ++k) {
            const SeedResult& r = results[k];
            table << k + 1;
            std::string key;
            for (std::size_t c = 0; c < gain_codes.size(); ++c) {
                table << " " << fmt(r.bus[c] * 1e3) << " " << fmt(r.even[c] * 1e3) << " " << fmt(r.odd[c] * 1e3);
                chain.push_back(r.bus[c]);
                at_code[c].push_back(r.bus[c]);
                buffers.push_back(r.even[c]);
                buffers.push_back(r.odd[c]);
                key += fmt(r.bus[c]) + " " + fmt(r.even[c]) + " " + fmt(r.odd[c]) + " ";
            }
            table << "\n";
            distinct.insert(key);
        }
        if (!table)
            throw std::runtime_error("cannot write the offset table in " + corner.folder);
        if (distinct.size() != static_cast<std::size_t>(seed_count))
            throw std::runtime_error("two seeds gave the same offsets, so the seed did not reach ngspice");

        // Common modes and ladder, each seed against the run without mismatch
        offset::RunTable runs;
        for (const Stage& stage : stages)
            runs.names.push_back(stage.name);
        runs.names.push_back("ladder_span");
        runs.names.push_back("thr_mid");
        for (int k = 0; k <= seed_count; ++k) {
            const SeedResult& r = k == 0 ? nominal : results[k - 1];
            for (std::size_t c = 0; c < gain_codes.size(); ++c) {
                std::vector<double> row(r.common_mode[c].begin(), r.common_mode[c].end());
                row.push_back(r.ladder_span[c]);
                row.push_back(r.thr_mid[c]);
                runs.seed.push_back(k);
                runs.code.push_back(gain_codes[c]);
                runs.value.push_back(row);
            }
        }
        const std::string run_table = corner.folder + "/common_mode_table.txt";
        offset::write_run_table(run_table, runs);
        const offset::RunTable written = offset::read_run_table(run_table);

        const lane::Spread all = lane::spread_of(chain);
        const lane::Spread low = lane::spread_of(at_code[0]);
        const lane::Spread high = lane::spread_of(at_code[1]);
        const lane::Spread buffer = lane::spread_of(buffers);
        std::cout << "worst_mv = " << fmt(std::fabs(all.worst) * 1e3) << "\n"
                  << "worst_signed_mv = " << fmt(all.worst * 1e3) << "\n"
                  << "worst_seed = " << all.worst_index / gain_codes.size() + 1 << "\n"
                  << "worst_gain_code = " << gain_codes[all.worst_index % gain_codes.size()] << "\n"
                  << "runs = " << seed_count << "\n"
                  << "sigma_fin_mv = " << fmt(sigma_one_fin * 1e3) << "\n"
                  << "sigma_mv = " << fmt(std::max(low.sigma, high.sigma) * 1e3) << "\n"
                  << "sigma_code0_mv = " << fmt(low.sigma * 1e3) << "\n"
                  << "sigma_code63_mv = " << fmt(high.sigma * 1e3) << "\n"
                  << "mean_mv = " << fmt(all.mean * 1e3) << "\n"
                  << "buffer_output_worst_mv = " << fmt(std::fabs(buffer.worst) * 1e3) << "\n"
                  << "buffer_output_sigma_mv = " << fmt(buffer.sigma * 1e3) << "\n";

        // The load current's spread is the common mode's over the nominal
        // drop, which the tail (and at the CTLE the loop's injection) sets
        for (const Stage& stage : stages) {
            const offset::Spread cm = offset::spread_of(written, stage.name);
            const std::string key = std::string("cm_") + stage.name;
            std::cout << key << "_nominal_mv = " << fmt(cm.nominal * 1e3) << "\n"
                      << key << "_mean_mv = " << fmt(cm.mean * 1e3) << "\n"
                      << key << "_sigma_mv = " << fmt(cm.sigma * 1e3) << "\n"
                      << key << "_worst_mv = " << fmt(cm.worst * 1e3) << "\n"
                      << key << "_current_sigma_pct = " << fmt(offset::percent_of(cm.sigma, corner.vdd - cm.nominal)) << "\n";
        }
        const offset::Spread span = offset::spread_of(written, "ladder_span");
        const offset::Spread middle = offset::spread_of(written, "thr_mid");
        std::cout << "ladder_span_nominal_mv = " << fmt(span.nominal * 1e3) << "\n"
                  << "ladder_span_sigma_pct = " << fmt(offset::percent_of(span.sigma, span.nominal)) << "\n"
                  << "ladder_span_worst_pct = " << fmt(offset::percent_of(span.worst, span.nominal)) << "\n"
                  << "thr_mid_nominal_mv = " << fmt(middle.nominal * 1e3) << "\n"
                  << "thr_mid_sigma_mv = " << fmt(middle.sigma * 1e3) << "\n"
                  << "thr_mid_worst_mv = " << fmt(middle.worst * 1e3) << "\n";
        std::cout << "cpu_minutes = " << fmt(std::round(lane::cpu_minutes_used(lane::CpuOf::children) * 100) / 100) << "\n";
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "offset_bench: " << error.what() << "\n";
        return 1;
    }
}
