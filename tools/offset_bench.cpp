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
#include <iomanip>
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

// The loop holds the chain at every code in READY. The seeds read both ends
// of the gain range, and the fixed case reads every code, which shows that
// the loop's demand moves steadily from one end to the other.
constexpr std::array<int, 2> gain_codes = {0, 63};
constexpr int                case_codes = 64;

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

constexpr std::size_t codes = gain_codes.size();

struct SeedResult {
    std::array<double, codes> even{};   // V, even buffer output at each gain code
    std::array<double, codes> odd{};
    std::array<double, codes> bus{};    // V, VGA3 output, where the loop senses
    std::array<offset::LoopState, codes> loop{};
    std::array<std::array<double, stages.size()>, codes> common_mode{};
    std::array<double, codes> ladder_span{};
    std::array<double, codes> thr_mid{};
};

struct CaseResult {
    std::vector<double>            bus;    // V, at codes 0 .. 63
    std::vector<offset::LoopState> loop;
};

// ============================================================================
// Decks
// ============================================================================

const std::string driver_at_common_mode = "Vdrvp   drvp  0  {vdd-0.2}\nVdrvn   drvn  0  {vdd-0.2}\n";

// Integrator output, its reference and the injection pair's currents
std::string loop_echo(const std::string& tag) {
    return "echo LOOP_VINT_" + tag + " = $&v(xbal.vint)\n" + "echo LOOP_VREF_" + tag + " = $&v(xbal.vref)\n" +
           "let injp = @n.xbal.n41[ids]\necho LOOP_INJP_" + tag + " = $&injp\n" +
           "let injn = @n.xbal.n42[ids]\necho LOOP_INJN_" + tag + " = $&injn\n";
}

offset::LoopState loop_state(const std::string& log, const std::string& tag, const std::string& run) {
    offset::LoopState state;
    state.vint = log_value(log, "LOOP_VINT_" + tag, run);
    state.vref = log_value(log, "LOOP_VREF_" + tag, run);
    state.injp = log_value(log, "LOOP_INJP_" + tag, run);
    state.injn = log_value(log, "LOOP_INJN_" + tag, run);
    return state;
}

// Operating point of the chain with the balancing loop closed in its slow
// setting, preset released and input short off, the input at the driver's
// common mode. Slicers rest in precharge on their buses.
SeedResult run_seed(const Corner& corner) {
    std::ostringstream analysis;
    analysis << ".control\n";
    for (std::size_t k = 0; k < codes; ++k) {
        const std::string tag = std::to_string(gain_codes[k]);
        analysis << gain_params(gain_codes[k]) << "op\n"
                 << "let even = v(bep)-v(ben)\nlet odd = v(bop)-v(bon)\nlet bus = v(busp)-v(busn)\n"
                 << "echo OFFSET_EVEN_" << tag << " = $&even\n"
                 << "echo OFFSET_ODD_" << tag << " = $&odd\n"
                 << "echo OFFSET_BUS_" << tag << " = $&bus\n"
                 << loop_echo(tag)
                 << "let span = v(thr_hi)-v(thr_lo)\n"
                 << "echo LADDER_SPAN_" << tag << " = $&span\n"
                 << "echo THR_MID_" << tag << " = $&v(thr_mid)\n";
        for (const Stage& stage : stages)
            analysis << "let cm = (v(" << stage.positive << ")+v(" << stage.negative << "))/2\n"
                     << "echo CM_" << stage.name << "_" << tag << " = $&cm\n";
    }
    analysis << "echo LANE_DONE\n.endc\n";
    const std::string deck =
        chain_circuit(corner, 32, default_thr_code, driver_at_common_mode, false, 0) + klu_option + analysis.str() + ".end\n";
    const std::string log = run_ngspice(corner, "offset", deck);
    SeedResult result;
    for (std::size_t k = 0; k < codes; ++k) {
        const std::string tag = std::to_string(gain_codes[k]);
        result.even[k] = log_value(log, "OFFSET_EVEN_" + tag, "offset");
        result.odd[k] = log_value(log, "OFFSET_ODD_" + tag, "offset");
        result.bus[k] = log_value(log, "OFFSET_BUS_" + tag, "offset");
        result.loop[k] = loop_state(log, tag, "offset");
        result.ladder_span[k] = log_value(log, "LADDER_SPAN_" + tag, "offset");
        result.thr_mid[k] = log_value(log, "THR_MID_" + tag, "offset");
        for (std::size_t s = 0; s < stages.size(); ++s)
            result.common_mode[k][s] = log_value(log, std::string("CM_") + stages[s].name + "_" + tag, "offset");
    }
    return result;
}

// The nominal chain with the case's offsets alone, at every gain code. The
// offsets are set again after each reset, which rebuilds the devices.
CaseResult run_case(const Corner& corner, const std::vector<offset::CaseDevice>& devices) {
    std::ostringstream alters;
    for (const offset::CaseDevice& device : devices)
        alters << "alter " << offset::device_path(device) << "=" << fmt(device.delvtrand) << "\n";

    std::ostringstream analysis;
    analysis << ".control\n";
    for (int code = 0; code < case_codes; ++code) {
        const std::string tag = std::to_string(code);
        analysis << gain_params(code) << alters.str();
        if (code == 0)
            for (std::size_t k = 0; k < devices.size(); ++k)
                analysis << "let dvt = " << offset::device_path(devices[k]) << "\necho CASE_DVT_" << k << " = $&dvt\n";
        analysis << "op\nlet bus = v(busp)-v(busn)\necho OFFSET_BUS_" << tag << " = $&bus\n" << loop_echo(tag);
    }
    analysis << "echo LANE_DONE\n.endc\n";
    const std::string deck =
        chain_circuit(corner, 32, default_thr_code, driver_at_common_mode, false, 0) + klu_option + analysis.str() + ".end\n";
    const std::string log = run_ngspice(corner, "case", deck);

    for (std::size_t k = 0; k < devices.size(); ++k) {
        const double set = log_value(log, "CASE_DVT_" + std::to_string(k), "case");
        if (std::fabs(set - devices[k].delvtrand) > 1e-9)
            throw std::runtime_error("ngspice holds " + fmt(set) + " V on " + offset::device_path(devices[k]) + " for the case's " +
                                     fmt(devices[k].delvtrand) + " V");
    }
    CaseResult result;
    for (int code = 0; code < case_codes; ++code) {
        const std::string tag = std::to_string(code);
        result.bus.push_back(log_value(log, "OFFSET_BUS_" + tag, "case"));
        result.loop.push_back(loop_state(log, tag, "case"));
    }
    return result;
}

// ============================================================================
// Integrator table
// ============================================================================

struct LoopRow {
    std::string       run;
    int               code = 0;
    offset::LoopState state;
};

std::string percent(double share) {
    std::ostringstream out;
    out << std::showpos << std::fixed << std::setprecision(1) << 100 * share;
    return out.str();
}

void print_loop_rows(std::ostream& out, const std::vector<LoopRow>& rows, double vdd) {
    out << "# balancing integrator output against its rails (0 and " << fmt(vdd)
        << " V); steer is the injection tail's share on injp less that on injn, +-100 % wholly steered\n"
        << "# run       code  vint_v   vref_v   steer_pct  state\n";
    for (const LoopRow& row : rows) {
        char line[160];
        std::snprintf(line, sizeof line, "  %-9s %4d  %7.4f  %7.4f  %9s  %s\n", row.run.c_str(), row.code, row.state.vint,
                      row.state.vref, percent(offset::steer(row.state)).c_str(),
                      offset::at_rail(row.state, vdd) ? "at a rail" : "in range");
        out << line;
    }
}

}  // namespace

int main(int argc, char** argv) {
    try {
        if (argc != 2)
            throw std::runtime_error("usage: offset_bench CASE_FILE");
        const std::vector<offset::CaseDevice> case_devices = offset::read_case(argv[1]);
        const Corner corner = read_corner();
        const std::string netlist = corner.folder + "/mismatch_netlist.spice";
        write_text(netlist, with_mismatch(read_text(corner.netlist), sigma_one_fin));

        // Job 0 is the fixed case, the longest. Job 1 is the chain without
        // mismatch, the nominal of the common modes.
        std::vector<SeedResult> results(seed_count);
        SeedResult nominal;
        CaseResult fixed;
        run_jobs(seed_count + 2, workers, [&](std::size_t k) {
            if (k == 0) {
                fixed = run_case(subfolder(corner, "case"), case_devices);
                return;
            }
            if (k == 1) {
                nominal = run_seed(subfolder(corner, "nominal"));
                return;
            }
            char name[32];
            std::snprintf(name, sizeof name, "seed_%02zu", k - 1);
            Corner seeded = subfolder(corner, name);
            seeded.seed = static_cast<int>(k - 1);
            seeded.netlist = netlist;
            results[k - 2] = run_seed(seeded);
        });

        // The chain output is VGA3's output, which the loop holds. Each bank
        // buffer adds its own offset after it, which belongs to the raw
        // slicer offset that the threshold DACs trim, so it is printed apart.
        std::ofstream table(corner.folder + "/offset_table.txt");
        table << "# seed";
        for (int code : gain_codes)
            table << " bus_code" << code << "_mv even_code" << code << "_mv odd_code" << code << "_mv";
        table << "\n";
        std::set<std::string> distinct;
        std::vector<double> chain, buffers;
        std::array<std::vector<double>, codes> at_code;
        std::vector<LoopRow> loop_rows;
        for (std::size_t c = 0; c < codes; ++c)
            loop_rows.push_back({"nominal", gain_codes[c], nominal.loop[c]});
        for (int k = 0; k < seed_count; ++k) {
            const SeedResult& r = results[k];
            char name[32];
            std::snprintf(name, sizeof name, "seed_%02d", k + 1);
            table << k + 1;
            std::string key;
            for (std::size_t c = 0; c < codes; ++c) {
                table << " " << fmt(r.bus[c] * 1e3) << " " << fmt(r.even[c] * 1e3) << " " << fmt(r.odd[c] * 1e3);
                chain.push_back(r.bus[c]);
                at_code[c].push_back(r.bus[c]);
                buffers.push_back(r.even[c]);
                buffers.push_back(r.odd[c]);
                key += fmt(r.bus[c]) + " " + fmt(r.even[c]) + " " + fmt(r.odd[c]) + " ";
                loop_rows.push_back({name, gain_codes[c], r.loop[c]});
            }
            table << "\n";
            distinct.insert(key);
        }
        if (!table)
            throw std::runtime_error("cannot write the offset table in " + corner.folder);
        if (distinct.size() != static_cast<std::size_t>(seed_count))
            throw std::runtime_error("two seeds gave the same offsets, so the seed did not reach ngspice");
        for (int code = 0; code < case_codes; ++code)
            loop_rows.push_back({"case", code, fixed.loop[code]});

        // Common modes and ladder, each seed against the run without mismatch
        offset::RunTable runs;
        for (const Stage& stage : stages)
            runs.names.push_back(stage.name);
        runs.names.push_back("ladder_span");
        runs.names.push_back("thr_mid");
        for (int k = 0; k <= seed_count; ++k) {
            const SeedResult& r = k == 0 ? nominal : results[k - 1];
            for (std::size_t c = 0; c < codes; ++c) {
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

        // The worst chain offset is over the seeds at their codes and the case
        // at every code, which follows the seeds in the list
        std::vector<double> every_run = chain;
        every_run.insert(every_run.end(), fixed.bus.begin(), fixed.bus.end());
        const lane::Spread worst = lane::spread_of(every_run);
        const bool worst_is_case = worst.worst_index >= chain.size();
        const lane::Spread seeds = lane::spread_of(chain);
        const lane::Spread in_case = lane::spread_of(fixed.bus);
        const lane::Spread buffer = lane::spread_of(buffers);
        std::array<lane::Spread, codes> per_code;
        double sigma = 0;
        for (std::size_t c = 0; c < codes; ++c) {
            per_code[c] = lane::spread_of(at_code[c]);
            sigma = std::max(sigma, per_code[c].sigma);
        }

        std::ofstream loop_table(corner.folder + "/integrator_table.txt");
        print_loop_rows(loop_table, loop_rows, corner.vdd);
        if (!loop_table)
            throw std::runtime_error("cannot write the integrator table in " + corner.folder);
        print_loop_rows(std::cout, loop_rows, corner.vdd);
        int railed = 0;
        double steer_worst = 0, steer_seeds = 0, steer_case = 0;
        for (const LoopRow& row : loop_rows) {
            railed += offset::at_rail(row.state, corner.vdd);
            const double share = std::fabs(offset::steer(row.state));
            steer_worst = std::max(steer_worst, share);
            double& group = row.run == "case" ? steer_case : steer_seeds;
            group = std::max(group, share);
        }

        std::cout << "worst_mv = " << fmt(std::fabs(worst.worst) * 1e3) << "\n"
                  << "worst_signed_mv = " << fmt(worst.worst * 1e3) << "\n"
                  << "worst_from_case = " << (worst_is_case ? 1 : 0) << "\n"
                  << "worst_seed = " << (worst_is_case ? 0 : worst.worst_index / codes + 1) << "\n"
                  << "worst_gain_code = "
                  << (worst_is_case ? static_cast<int>(worst.worst_index - chain.size()) : gain_codes[worst.worst_index % codes]) << "\n"
                  << "seeds_worst_mv = " << fmt(std::fabs(seeds.worst) * 1e3) << "\n"
                  << "case_worst_mv = " << fmt(std::fabs(in_case.worst) * 1e3) << "\n"
                  << "case_worst_signed_mv = " << fmt(in_case.worst * 1e3) << "\n"
                  << "case_worst_code = " << in_case.worst_index << "\n"
                  << "case_codes = " << case_codes << "\n"
                  << "runs = " << seed_count << "\n"
                  << "sigma_fin_mv = " << fmt(sigma_one_fin * 1e3) << "\n"
                  << "sigma_mv = " << fmt(sigma * 1e3) << "\n";
        for (std::size_t c = 0; c < codes; ++c)
            std::cout << "sigma_code" << gain_codes[c] << "_mv = " << fmt(per_code[c].sigma * 1e3) << "\n";
        std::cout << "mean_mv = " << fmt(seeds.mean * 1e3) << "\n"
                  << "integrator_rail_runs = " << railed << "\n"
                  << "integrator_steer_worst_pct = " << fmt(100 * steer_worst) << "\n"
                  << "integrator_steer_seeds_pct = " << fmt(100 * steer_seeds) << "\n"
                  << "integrator_steer_case_pct = " << fmt(100 * steer_case) << "\n"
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
