// ----------------------------------------------------------------------------
// trim_bench.cpp  --  slicer trim and thresholds over mismatch runs
// ----------------------------------------------------------------------------

#include "lanelib.hpp"
#include "spice_bench.hpp"
#include "trim.hpp"

#include <sys/stat.h>

#include <algorithm>
#include <array>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <iostream>
#include <limits>
#include <map>
#include <mutex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

using namespace bench;

// ============================================================================
// Run conditions
// ============================================================================

constexpr int         seed_count     = 20;
constexpr double      mismatch_sigma = 0.025;   // V, one fin
constexpr std::size_t workers        = 4;

constexpr std::array<int, 3> settings     = {-50, 0, 50};   // codes from each slicer's trim
constexpr int                data_slicers = 6;

constexpr double crossing   = 20e-12;                // bench clock's first rising crossing
constexpr double read_delay = 0.85 * clock_period;   // edge to the decision read at q

// A trim run reads edge 1 of each bank's clock. Edge 0 follows the operating
// point with no earlier decision on the inner nodes.
constexpr double trim_stop = crossing + 2.9 * clock_period;

// Searches for the trip, in volts at the bank buffer input
constexpr double search_range_zero  = 32e-3;
constexpr int    search_tests_zero  = 7;
constexpr double search_range_outer = 128e-3;
constexpr int    search_tests_outer = 9;
constexpr double search_closure     = 1.5e-3;

// Input steps between edges: a trapezoid 0.55 of a period after the edge
constexpr double window_start = 0.55 * clock_period;
constexpr double window_ramp  = 3e-12;
constexpr double window_flat  = 18e-12;
constexpr double hold_farads  = 1e-12;

// wrdata columns
const std::string wave_vectors = "v(bep) v(ben) v(bop) v(bon) v(ck) v(ckb) v(q_e0) v(q_e1) v(q_e2) v(q_o0) v(q_o1) v(q_o2) v(q_err)";
constexpr std::size_t wave_count = 13;
constexpr std::size_t q_column   = 6;

struct Bank {
    const char*              name;
    const char*              suffix;
    std::size_t              input_p;
    std::size_t              input_n;
    std::size_t              clock;
    std::vector<std::size_t> slots;   // trimmed slicers, data slicers first
};

const std::array<Bank, 2> banks = {{{"even", "e", 0, 1, 4, {0, 1, 2, 6}}, {"odd", "o", 2, 3, 5, {3, 4, 5}}}};

std::string slicer_name(std::size_t slot) { return slot_names.at(slot); }

// ============================================================================
// Decks
// ============================================================================

// Both banks with their buffers and slicers, the dummy slicer, ladder, bias
// and clock. Each buffer has its own source behind the bus's impedance, so
// each bank's input can change between that bank's own edges. The DACs come
// last (dac_lines), because ngspice draws the offsets in instance order: a
// deck that leaves them out draws the same offsets for every other device.
std::string bank_circuit(const Corner& run) {
    std::ostringstream out;
    out << deck_head(run, "slicer trim")
        << "Xbias   iref vcm ib_ctle ib_vga1 ib_vga2 ib_vga3 ib_gain ib_bal ib_thr ib_bufe ib_bufo vsupply lo  rx_bias\n"
        << "Rbus_pe src_pe busp_e  {300*rfactor}\n"
        << "Rbus_ne src_ne busn_e  {300*rfactor}\n"
        << "Rbus_po src_po busp_o  {300*rfactor}\n"
        << "Rbus_no src_no busn_o  {300*rfactor}\n"
        << "Xbuf_e  busp_e busn_e thr_mid bep ben ib_bufe vsupply lo  rx_slicer_buf\n"
        << "Xbuf_o  busp_o busn_o thr_mid bop bon ib_bufo vsupply lo  rx_slicer_buf\n"
        << "Xsl_dum bop bon thr_mid thr_mid ckb q_dum qb_dum vsupply lo  rx_slicer\n"
        << "Xladder thr_hi thr_mid thr_lo ib_thr vsupply lo  rx_thr_ladder\n"
        << "Xclk    ck8p ck8n ck ckb ck4 ck4b ck2 clk2g vsupply lo  rx_clk\n"
        << clock_lines(crossing);
    for (std::size_t slot = 0; slot < slicers; ++slot) {
        const std::string name = slicer_name(slot);
        const bool odd = name[0] == 'o';
        out << "Xsl_" << name << " " << (odd ? "bop bon" : "bep ben") << " refp_" << name << " refn_" << name << " "
            << (odd ? "ckb" : "ck") << " q_" << name << " qb_" << name << " vsupply lo  rx_slicer\n"
            << "Cw_refp_" << name << " refp_" << name << " 0 {1f*wire}\n"
            << "Cw_refn_" << name << " refn_" << name << " 0 {1f*wire}\n"
            << "Cw_q_" << name << " q_" << name << " 0 {1f*wire}\n";
    }
    for (const char* net : {"busp_e", "busn_e", "busp_o", "busn_o", "bep", "ben", "bop", "bon", "vcm", "ib_bufe", "ib_bufo",
                            "ib_thr", "thr_hi", "thr_mid", "thr_lo", "ck", "ckb", "ck4", "ck4b", "ck2", "clk2g", "q_dum"})
        out << "Cw_" << net << " " << net << " 0 {1f*wire}\n";
    return out.str();
}

// The seven DACs at their codes, code bits as the parameters b_<slot>_<bit>
std::string dac_lines(const std::array<int, slicers>& codes) {
    std::ostringstream out;
    for (std::size_t slot = 0; slot < slicers; ++slot) {
        const std::string name = slicer_name(slot);
        if (codes[slot] < trim::code_low || codes[slot] > trim::code_high)
            throw std::runtime_error("slicer " + name + " needs code " + std::to_string(codes[slot]) + ", outside the DAC range");
        out << ".param";
        for (int bit = 7; bit >= 0; --bit)
            out << " b_" << name << "_" << bit << "=" << ((codes[slot] >> bit) & 1);
        out << "\n";
        for (int bit = 7; bit >= 0; --bit)
            out << "Vc_" << name << "_" << bit << " c_" << name << "_" << bit << " 0  {vdd*b_" << name << "_" << bit << "}\n";
        out << "Xdac_" << name;
        for (int bit = 7; bit >= 0; --bit)
            out << " c_" << name << "_" << bit;
        out << " thr_hi thr_lo refp_" << name << " refn_" << name << " vsupply lo  rx_thr_dac\n";
    }
    return out.str();
}

// Settled DAC outputs for a transient without the DACs: each output starts
// at its settled value on the DAC's own 150 fF and stays behind the R-2R's
// 1 Mohm output resistance. Over a few nanoseconds of a 150 ns time constant
// that holds the settled value within tens of microvolts and takes the
// slicer's kickback as the DAC does, at half the CPU time of the full deck.
using DacVolts = std::array<std::array<double, 2>, slicers>;   // refp, refn

std::string settled_dacs(const DacVolts& volts) {
    std::ostringstream out;
    for (std::size_t slot = 0; slot < slicers; ++slot)
        for (int side = 0; side < 2; ++side) {
            const std::string node = std::string(side ? "refn_" : "refp_") + slicer_name(slot);
            out << "Vhold_" << node << " hold_" << node << " 0  " << fmt(volts[slot][side]) << "\n"
                << "Rhold_" << node << " hold_" << node << " " << node << "  {1meg*rfactor}\n"
                << "Chold_" << node << " " << node << " 0  {150f*cfactor}\n"
                << ".ic v(" << node << ")=" << fmt(volts[slot][side]) << "\n";
        }
    return out.str();
}

std::string quiet_sources(double common_mode) {
    std::ostringstream out;
    for (const char* node : {"src_pe", "src_ne", "src_po", "src_no"})
        out << "V" << node << " " << node << " 0  " << fmt(common_mode) << "\n";
    return out.str();
}

// ============================================================================
// Search sources
// ============================================================================

// A PWL source from (time, value) corners
class Pwl {
public:
    explicit Pwl(double start) { add(0, start); }
    void add(double time, double value) {
        if (!points_.empty() && time <= points_.back().first)
            throw std::logic_error("PWL corners out of order at " + fmt(time * 1e12) + " ps");
        points_.emplace_back(time, value);
    }
    void trapezoid(double from, double height) {
        add(from, 0);
        add(from + window_ramp, height);
        add(from + window_ramp + window_flat, height);
        add(from + 2 * window_ramp + window_flat, 0);
    }
    std::string line(const std::string& name, const std::string& node) const {
        std::ostringstream out;
        out << name << " " << node << " 0  PWL(";
        for (std::size_t k = 0; k < points_.size(); ++k)
            out << (k ? "\n+ " : "") << fmt(points_[k].first) << " " << fmt(points_[k].second);
        out << ")\n";
        return out.str();
    }

private:
    std::vector<std::pair<double, double>> points_;
};

// The bank's input as the charge on a 1 pF hold node: each step window adds
// a charge whose sign follows the stepping slicer's q, and each preset
// window pulls the node to its target through 1 S.
std::string search_sources(const Bank& bank, const trim::SarPlan& plan, double first_edge, double common_mode, double half) {
    const std::string b = bank.suffix;
    const std::size_t positions = 3;
    std::vector<Pwl> drive(positions, Pwl(0));
    Pwl preset(1), target(plan.start);
    preset.add(first_edge + 0.3 * clock_period, 1);
    preset.add(first_edge + 0.3 * clock_period + window_ramp, 0);
    const double area = window_ramp + window_flat;
    double aim = plan.start;
    for (std::size_t m = 0; m < plan.segment.size(); ++m) {
        const double edge = first_edge + m * clock_period;
        if (plan.step_slicer[m] >= 0)
            drive.at(plan.step_slicer[m]).trapezoid(edge + window_start, plan.step[m] * hold_farads / area);
        if (plan.preset[m]) {
            target.add(edge + 0.3 * clock_period, aim);
            aim = plan.target[m];
            target.add(edge + 0.3 * clock_period + 1e-12, aim);
            preset.trapezoid(edge + window_start, 1);
        }
    }
    std::ostringstream out;
    out << "Cacc_" << b << " acc_" << b << " 0  " << fmt(hold_farads) << "\n"
        << "Racc_" << b << " acc_" << b << " 0  1e12\n"
        << preset.line("Vpre_" + b, "pre_" + b) << target.line("Vtgt_" + b, "tgt_" + b)
        << "Bpre_" << b << " 0 acc_" << b << "  I = v(pre_" << b << ")*(v(tgt_" << b << ")-v(acc_" << b << "))\n"
        << "Bstep_" << b << " 0 acc_" << b << "  I = 0";
    for (std::size_t p = 0; p < positions; ++p)
        out << " + v(drv" << p << "_" << b << ")*tanh((" << fmt(half) << "-v(q_" << slicer_name(bank.slots[p]) << "))/0.02)";
    out << "\n";
    for (std::size_t p = 0; p < positions; ++p)
        out << drive[p].line("Vdrv" + std::to_string(p) + "_" + b, "drv" + std::to_string(p) + "_" + b);
    out << "Bsrc_p" << b << " src_p" << b << " 0  V = " << fmt(common_mode) << " + 0.5*v(acc_" << b << ")\n"
        << "Bsrc_n" << b << " src_n" << b << " 0  V = " << fmt(common_mode) << " - 0.5*v(acc_" << b << ")\n";
    return out.str();
}

// ============================================================================
// One seed
// ============================================================================

struct Seed {
    Corner                        run;
    double                        common_mode = 0;
    std::string                   circuit;        // without the DACs
    std::string                   flops;          // .ic lines of the clock flops
    std::map<std::string, double> state;          // the first operating point
    std::array<double, 2>         first_edge{};   // s, edge 0 of ck and ckb
    std::string                   draws;          // offsets of a few devices as the seed's first run printed them
};

// Every run echoes the offsets drawn for a few devices, and all runs of a
// seed must agree, since each run is a new ngspice process
const std::array<const char*, 5> drawn = {"xsl_e0.ninp", "xsl_err.nlatp", "xsl_dum.ninn", "xbuf_o.ninn", "xclk.nr4pp"};

std::string draw_lines() {
    std::ostringstream out;
    for (std::size_t k = 0; k < drawn.size(); ++k)
        out << "let draw" << k << " = @n." << drawn[k] << "[delvtrand]\n";
    out << "echo TRIM_DRAWS =";
    for (std::size_t k = 0; k < drawn.size(); ++k)
        out << " $&draw" << k;
    return out.str() + "\n";
}

void check_draws(Seed& seed, const std::string& log, const std::string& name, std::size_t expected) {
    std::size_t count = 0;
    for (std::size_t at = log.find("TRIM_DRAWS = "); at != std::string::npos; at = log.find("TRIM_DRAWS = ", at + 1), ++count) {
        const std::string draws = log.substr(at, log.find('\n', at) - at);
        if (seed.draws.empty())
            seed.draws = draws;
        else if (draws != seed.draws)
            throw std::runtime_error(name + " of seed " + std::to_string(seed.run.seed) + " drew other offsets (" + draws +
                                     ") than the seed's first run (" + seed.draws + ")");
    }
    if (count != expected)
        throw std::runtime_error(name + " of seed " + std::to_string(seed.run.seed) + " printed " + std::to_string(count) +
                                 " draws for " + std::to_string(expected) + " runs");
}

// Operating point guess for the full deck: the first operating point, with
// each DAC's nodes worked out for its code, since the shunt of that first
// operating point pulls the DACs' megohm nodes far off and a guess that far
// off costs the solver ten times the iterations
std::string guess_lines(const Seed& seed, const std::array<int, slicers>& codes) {
    std::ostringstream out;
    out << trim::nodeset_lines(seed.state, seed.flops, {"xdac_", "c_", "refp_", "refn_"});
    const double thr_hi = trim::node_volts(seed.state, "thr_hi"), thr_lo = trim::node_volts(seed.state, "thr_lo");
    for (std::size_t slot = 0; slot < slicers; ++slot) {
        const std::string name = slicer_name(slot), inside = "xdac_" + name + ".";
        const trim::DacGuess guess = trim::dac_guess(codes[slot], thr_hi, thr_lo, seed.run.vdd);
        for (int bit = 0; bit < 8; ++bit)
            out << ".nodeset v(c_" << name << "_" << bit << ")=" << fmt(guess.bit[bit]) << "\n"
                << ".nodeset v(" << inside << "cb" << bit << ")=" << fmt(guess.complement[bit]) << "\n"
                << ".nodeset v(" << inside << "lp" << bit << ")=" << fmt(guess.leg_p[bit]) << "\n"
                << ".nodeset v(" << inside << "ln" << bit << ")=" << fmt(guess.leg_n[bit]) << "\n";
        for (int node = 0; node < 7; ++node)
            out << ".nodeset v(" << inside << "p" << node << ")=" << fmt(guess.ladder_p[node]) << "\n"
                << ".nodeset v(" << inside << "n" << node << ")=" << fmt(guess.ladder_n[node]) << "\n";
        out << ".nodeset v(refp_" << name << ")=" << fmt(guess.refp) << "\n"
            << ".nodeset v(refn_" << name << ")=" << fmt(guess.refn) << "\n";
    }
    return out.str();
}

// The full deck at zero input with the DACs at their codes, whose outputs the
// operating point settles
std::string full_deck(const Seed& seed, const std::array<int, slicers>& codes) {
    return seed.circuit + dac_lines(codes) + quiet_sources(seed.common_mode) + seed.flops + guess_lines(seed, codes);
}

void run_full(Seed& seed, const std::string& name, const std::array<int, slicers>& codes, double stop) {
    std::ostringstream analysis;
    analysis << ".control\nset wr_singlescale\ntran 1p " << fmt(stop) << " 0 " << max_step << "\n"
             << "wrdata " << name << "_0.txt " << wave_vectors << "\n" << draw_lines() << "echo LANE_DONE\n.endc\n";
    const std::string log = run_ngspice(seed.run, name, full_deck(seed, codes) + analysis.str() + ".end\n");
    no_failed_measure(log, seed.run, name);
    check_draws(seed, log, name, 1);
}

// The settled DAC outputs at a set of codes, from the full deck's operating
// point
DacVolts settle(Seed& seed, const std::string& name, const std::array<int, slicers>& codes) {
    std::ostringstream analysis;
    analysis << ".control\ntran 1p 2p\n";
    for (std::size_t slot = 0; slot < slicers; ++slot)
        for (const char* side : {"refp", "refn"})
            analysis << "let dac_" << side << "_" << slicer_name(slot) << " = v(" << side << "_" << slicer_name(slot) << ")[0]\n"
                     << "print dac_" << side << "_" << slicer_name(slot) << "\n";
    analysis << draw_lines() << "echo LANE_DONE\n.endc\n";
    const std::string log = run_ngspice(seed.run, name, full_deck(seed, codes) + analysis.str() + ".end\n");
    check_draws(seed, log, name, 1);
    DacVolts settled{};
    for (std::size_t slot = 0; slot < slicers; ++slot)
        for (int side = 0; side < 2; ++side)
            settled[slot][side] = log_value(log, std::string("dac_") + (side ? "refn_" : "refp_") + slicer_name(slot), name);
    return settled;
}

// One transient with the DACs held at their settled outputs
void run_held(Seed& seed, const std::string& name, const DacVolts& volts, const std::string& sources, double stop) {
    const std::string held = settled_dacs(volts);
    std::ostringstream analysis;
    analysis << ".control\nset wr_singlescale\ntran 1p " << fmt(stop) << " 0 " << max_step << "\n"
             << "wrdata " << name << "_0.txt " << wave_vectors << "\n" << draw_lines() << "echo LANE_DONE\n.endc\n";
    const std::string log = run_ngspice(seed.run, name,
                                        seed.circuit + held + sources + seed.flops +
                                            trim::nodeset_lines(seed.state, seed.flops + held, {"xdac_", "c_"}) + analysis.str() +
                                            ".end\n");
    no_failed_measure(log, seed.run, name);
    check_draws(seed, log, name, 1);
}

lane::WaveTable read_run(const Seed& seed, const std::string& name, std::size_t k, double stop) {
    const std::string path = seed.run.folder + "/" + name + "_" + std::to_string(k) + ".txt";
    const lane::WaveTable table = lane::read_wrdata(path, wave_count, lane::WrdataLayout::single_scale);
    if (table.time.empty() || table.time.back() < stop * 0.999)
        throw std::runtime_error(path + " ends before " + fmt(stop * 1e12) + " ps");
    return table;
}

void need_period(const std::vector<double>& edges, const std::string& where) {
    for (std::size_t k = 1; k < edges.size(); ++k)
        if (std::fabs(edges[k] - edges[k - 1] - clock_period) > 5e-12)
            throw std::runtime_error(where + ": clock edges at " + fmt(edges[k - 1] * 1e12) + " and " + fmt(edges[k] * 1e12) +
                                     " ps are not a clock period apart");
}

trim::BankReadings read_bank(const lane::WaveTable& table, const Seed& seed, const Bank& bank, std::size_t count,
                             const std::string& where) {
    std::vector<std::size_t> outputs;
    for (std::size_t slot : bank.slots)
        outputs.push_back(q_column + slot);
    const trim::BankReadings readings =
        trim::read_bank(table, bank.input_p, bank.input_n, bank.clock, outputs, seed.run.vdd / 2, 0, read_delay, count);
    need_period(readings.edge, where + " " + bank.name);
    return readings;
}

struct SeedResult {
    int                                  seed = 0;
    std::array<int, slicers>             code{};
    int                                  search_runs = 0;
    std::array<double, 2>                zero{};       // V
    std::array<std::array<double, 3>, 6> residual;     // V, data slicer by setting

    SeedResult() {
        for (auto& slicer : residual)
            slicer.fill(std::numeric_limits<double>::quiet_NaN());
    }
};

// Trim: the code search for all seven slicers at once, one full deck at zero
// input a step, read at edge 1. A slicer's last two codes are the even toggle
// that sign-sign steps settle into (1 at the lower code steps up, 0 at the
// upper one steps back down), so no further run repeats them. Each bank's
// input at zero input is its mean over the steps.
void trim_seed(Seed& seed, SeedResult& result) {
    std::array<trim::CodeSearch, slicers> search;
    std::array<std::vector<double>, 2> zero;
    auto finished = [&] {
        return std::all_of(search.begin(), search.end(), [](const trim::CodeSearch& s) { return s.finished(); });
    };
    while (!finished()) {
        std::array<int, slicers> codes{};
        for (std::size_t slot = 0; slot < slicers; ++slot)
            codes[slot] = search[slot].finished() ? search[slot].result().code : search[slot].next();
        const std::string name = "search_" + std::to_string(result.search_runs);
        run_full(seed, name, codes, trim_stop);
        const lane::WaveTable table = read_run(seed, name, 0, trim_stop);
        for (std::size_t b = 0; b < banks.size(); ++b) {
            const trim::BankReadings readings = read_bank(table, seed, banks[b], 2, name);
            if (result.search_runs == 0)
                seed.first_edge[b] = readings.edge[0];
            zero[b].push_back(readings.input[1]);
            for (std::size_t s = 0; s < banks[b].slots.size(); ++s)
                if (!search[banks[b].slots[s]].finished())
                    search[banks[b].slots[s]].take(readings.decision[s][1]);
        }
        ++result.search_runs;
    }

    for (std::size_t slot = 0; slot < slicers; ++slot) {
        const trim::Trim found = search[slot].result();
        if (found.end != trim::End::none)
            throw std::runtime_error("slicer " + slicer_name(slot) + " of seed " + std::to_string(seed.run.seed) +
                                     " trims beyond the code range: code " + std::to_string(found.code) +
                                     (found.end == trim::End::low ? " still reads 0" : " still reads 1"));
        const int upper = trim::sign_sign_step(found.code, 1);
        const std::vector<int> decisions = {search[slot].decision_at(found.code), search[slot].decision_at(upper)};
        if (!trim::even_toggle({found.code, upper}, decisions))
            throw std::runtime_error("slicer " + slicer_name(slot) + " of seed " + std::to_string(seed.run.seed) +
                                     " shows no even toggle between codes " + std::to_string(found.code) + " and " +
                                     std::to_string(upper));
        result.code[slot] = found.code;
    }
    for (std::size_t b = 0; b < banks.size(); ++b)
        result.zero[b] = trim::mean(zero[b]);
}

// Setting of the data slicer at `position` (lower, middle, upper) in turn
// `turn`. Turn 0 is the lane's own order, and over three turns every data
// slicer takes every setting while its bank always holds one slicer at each,
// so the kickback on the buffer is that of the lane's thresholds.
int setting_index(std::size_t position, std::size_t turn) { return static_cast<int>((position + turn) % settings.size()); }

// Thresholds: the DACs settled at each turn's codes in a full deck, then
// for each turn a transient with the DACs held, in which a successive
// approximation finds each data slicer's trip in turn on its bank's input,
// zero setting first
void threshold_seed(Seed& seed, SeedResult& result) {
    std::vector<std::array<int, slicers>> codes(settings.size(), result.code);
    std::vector<std::array<std::vector<std::size_t>, 2>> order(settings.size());   // positions in search order
    for (std::size_t turn = 0; turn < settings.size(); ++turn)
        for (std::size_t b = 0; b < banks.size(); ++b) {
            for (std::size_t position = 0; position < 3; ++position)
                codes[turn][banks[b].slots[position]] += settings[setting_index(position, turn)];
            for (int wanted : {1, 0, 2})
                for (std::size_t position = 0; position < 3; ++position)
                    if (setting_index(position, turn) == wanted)
                        order[turn][b].push_back(position);
        }
    std::vector<DacVolts> settled;
    for (std::size_t turn = 0; turn < settings.size(); ++turn)
        settled.push_back(settle(seed, "settle_" + std::to_string(turn), codes[turn]));

    for (std::size_t turn = 0; turn < settings.size(); ++turn) {
        std::array<trim::SarPlan, 2> plans;
        std::string sources;
        for (std::size_t b = 0; b < banks.size(); ++b) {
            std::vector<trim::SarSegment> segments;
            for (std::size_t position : order[turn][b]) {
                const int setting = settings[setting_index(position, turn)];
                trim::SarSegment segment;
                segment.slicer = static_cast<int>(position);
                segment.centre = (setting - 0.5) * lsb;
                segment.range = setting == 0 ? search_range_zero : search_range_outer;
                segment.tests = setting == 0 ? search_tests_zero : search_tests_outer;
                segments.push_back(segment);
            }
            plans[b] = trim::sar_plan(segments);
            sources += search_sources(banks[b], plans[b], seed.first_edge[b], seed.common_mode, seed.run.vdd / 2);
        }

        const std::string name = "turn_" + std::to_string(turn);
        const std::size_t count = plans[0].segment.size();
        const double stop = std::max(seed.first_edge[0], seed.first_edge[1]) + (count - 1) * clock_period + read_delay + 5e-12;
        run_held(seed, name, settled[turn], sources, stop);
        const lane::WaveTable table = read_run(seed, name, 0, stop);
        for (std::size_t b = 0; b < banks.size(); ++b) {
            const trim::BankReadings readings = read_bank(table, seed, banks[b], count, name);
            if (std::fabs(readings.edge[0] - seed.first_edge[b]) > 2e-12)
                throw std::runtime_error(name + ": the " + std::string(banks[b].name) + " bank's first edge is at " +
                                         fmt(readings.edge[0] * 1e12) + " ps, not at " + fmt(seed.first_edge[b] * 1e12) + " ps");
            for (std::size_t s = 0; s < order[turn][b].size(); ++s) {
                const std::size_t position = order[turn][b][s];
                std::vector<double> input;
                std::vector<int> decision;
                for (std::size_t m = 0; m < count; ++m)
                    if (plans[b].segment[m] == static_cast<int>(s)) {
                        input.push_back(readings.input[m]);
                        decision.push_back(readings.decision[position][m]);
                    }
                const int setting = setting_index(position, turn);
                const std::size_t slot = banks[b].slots[position];
                double trip = 0;
                try {
                    trip = trim::sar_trip(input, decision, search_closure);
                } catch (const std::exception& error) {
                    throw std::runtime_error("slicer " + slicer_name(slot) + " of seed " + std::to_string(seed.run.seed) +
                                             " at setting " + std::to_string(settings[setting]) + ": " + error.what());
                }
                result.residual[slot][setting] = trim::residual(trip, result.zero[b], settings[setting], lsb);
            }
        }
    }
}

SeedResult run_seed(const Corner& corner, const std::string& netlist, double common_mode, int number) {
    Seed seed;
    seed.run = corner;
    seed.run.seed = number;
    seed.run.netlist = netlist;
    char folder[32];
    std::snprintf(folder, sizeof folder, "seed_%02d", number);
    seed.run.folder = corner.folder + "/" + folder;
    if (mkdir(seed.run.folder.c_str(), 0755) != 0 && errno != EEXIST)
        throw std::runtime_error("cannot make " + seed.run.folder + ": " + std::strerror(errno));
    write_driver(seed.run, "");
    seed.common_mode = common_mode;
    seed.circuit = bank_circuit(seed.run);

    // The flops hold their state with .ic, and the rest of this first
    // operating point seeds every later one through .nodeset, which saves
    // three quarters of the iterations
    std::array<int, slicers> zero_codes;
    zero_codes.fill(trim::code_zero);
    seed.flops = digital_state(seed.run, "state", seed.circuit + dac_lines(zero_codes) + quiet_sources(common_mode));
    seed.state = trim::read_operating_point(read_text(seed.run.folder + "/state_state.txt"));

    SeedResult result;
    result.seed = number;
    trim_seed(seed, result);
    threshold_seed(seed, result);
    return result;
}

// ============================================================================
// Corner
// ============================================================================

// Bus common mode from the unclocked chain at gain code 32, input at the
// driver's common mode
double bus_common_mode(const Corner& corner) {
    std::array<int, slicers> codes;
    codes.fill(trim::code_zero);
    const std::string driver = "Vdrvp   drvp  0  {vdd-0.2}\nVdrvn   drvn  0  {vdd-0.2}\n";
    const std::string analysis = ".control\nop\nlet cm = (v(busp)+v(busn))/2\necho TRIM_BUS_CM = $&cm\necho LANE_DONE\n.endc\n.end\n";
    const std::string log = run_ngspice(corner, "bus_cm", chain_circuit(corner, 32, codes, driver, false, 0) + analysis);
    return log_value(log, "TRIM_BUS_CM", "bus_cm");
}

std::string setting_name(int offset) {
    return offset < 0 ? "minus" + std::to_string(-offset) : offset > 0 ? "plus" + std::to_string(offset) : "zero";
}

// One row a seed; a seed that failed gets a comment line with the reason
void write_table(const Corner& corner, const std::vector<SeedResult>& results, const std::vector<std::string>& failures) {
    std::ostringstream out;
    out << "# seed search_runs";
    for (const char* name : slot_names)
        out << " code_" << name;
    out << " zero_even_mv zero_odd_mv";
    for (int slot = 0; slot < data_slicers; ++slot)
        for (int offset : settings)
            out << " " << slot_names[slot] << "_" << setting_name(offset) << "_mv";
    out << " worst_mv\n";
    for (std::size_t k = 0; k < results.size(); ++k) {
        if (!failures[k].empty()) {
            out << "# seed " << k + 1 << " failed: " << failures[k] << "\n";
            continue;
        }
        const SeedResult& result = results[k];
        out << result.seed << " " << result.search_runs;
        for (int code : result.code)
            out << " " << code;
        out << " " << fmt(result.zero[0] * 1e3) << " " << fmt(result.zero[1] * 1e3);
        double worst = 0;
        for (const auto& slicer : result.residual)
            for (double value : slicer) {
                out << " " << fmt(value * 1e3);
                worst = std::max(worst, std::fabs(value));
            }
        out << " " << fmt(worst * 1e3) << "\n";
    }
    write_text(corner.folder + "/trim_table.txt", out.str());
}

}  // namespace

int main() {
    try {
        const Corner corner = read_corner();
        const int count = seed_count;
        const double common_mode = bus_common_mode(corner);
        const std::string netlist = corner.folder + "/cells_mismatch.spice";
        write_text(netlist, with_mismatch(read_text(corner.netlist), mismatch_sigma));

        // The table takes every seed that ended, also when another failed
        std::vector<SeedResult> results(count);
        std::vector<std::string> failures(count);
        std::mutex progress;
        try {
            run_jobs(count, workers, [&](std::size_t k) {
                try {
                    results[k] = run_seed(corner, netlist, common_mode, static_cast<int>(k) + 1);
                } catch (const std::exception& error) {
                    failures[k] = error.what();
                    throw;
                }
                std::lock_guard<std::mutex> hold(progress);
                std::cerr << "trim_bench: seed " << results[k].seed << " done after " << results[k].search_runs << " search runs\n";
            });
        } catch (...) {
            write_table(corner, results, failures);
            throw;
        }
        write_table(corner, results, failures);

        // Figures over every seed
        std::vector<trim::Residual> residuals;
        std::array<std::vector<trim::Residual>, 3> by_setting;
        std::vector<trim::SeedRecord> records;
        std::vector<double> raw;
        int code_min = trim::code_high, code_max = trim::code_low;
        for (const SeedResult& result : results) {
            trim::SeedRecord record;
            record.seed = result.seed;
            std::copy(result.code.begin(), result.code.end(), record.codes.begin());
            for (int slot = 0; slot < data_slicers; ++slot)
                for (std::size_t setting = 0; setting < settings.size(); ++setting) {
                    const trim::Residual residual{result.seed, slot, settings[setting], result.residual[slot][setting]};
                    residuals.push_back(residual);
                    by_setting[setting].push_back(residual);
                    record.residuals.push_back(residual.value);
                }
            records.push_back(record);
            for (int code : result.code) {
                raw.push_back(trim::raw_offset(code, lsb));
                code_min = std::min(code_min, code);
                code_max = std::max(code_max, code);
            }
        }
        trim::require_distinct(records);
        const trim::Residual worst = trim::worst_of(residuals);
        const SeedResult& worst_seed = results.at(worst.seed - 1);
        double raw_worst = 0;
        for (double value : raw)
            raw_worst = std::max(raw_worst, std::fabs(value));

        std::cout << "worst_mv = " << fmt(std::fabs(worst.value) * 1e3) << "\n"
                  << "runs = " << count << "\n"
                  << "sigma_fin_mv = " << fmt(trim::sigma_one_fin(read_text(netlist)) * 1e3) << "\n"
                  << "worst_seed = " << worst.seed << "\n"
                  << "worst_slicer = " << worst.slicer << "\n"
                  << "worst_setting = " << worst.setting << "\n";
        for (std::size_t slot = 0; slot < slicers; ++slot)
            std::cout << "trim_code_" << slot_names[slot] << " = " << worst_seed.code[slot] << "\n";
        std::cout << "trim_code_min = " << code_min << "\n"
                  << "trim_code_max = " << code_max << "\n"
                  << "raw_offset_sigma_mv = " << fmt(trim::sigma(raw) * 1e3) << "\n"
                  << "raw_offset_worst_mv = " << fmt(raw_worst * 1e3) << "\n"
                  << "worst_minus50_mv = " << fmt(std::fabs(trim::worst_of(by_setting[0]).value) * 1e3) << "\n"
                  << "worst_zero_mv = " << fmt(std::fabs(trim::worst_of(by_setting[1]).value) * 1e3) << "\n"
                  << "worst_plus50_mv = " << fmt(std::fabs(trim::worst_of(by_setting[2]).value) * 1e3) << "\n";
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "trim_bench: " << error.what() << "\n";
        return 1;
    }
}
