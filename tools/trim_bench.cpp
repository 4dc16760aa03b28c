// ----------------------------------------------------------------------------
// trim_bench.cpp  --  slicer trim and calibrated thresholds over mismatch runs
// ----------------------------------------------------------------------------

#include "lanelib.hpp"
#include "spice_bench.hpp"
#include "trim.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <limits>
#include <mutex>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

using namespace bench;
using trim::Plan;
using trim::Role;
using trim::pruned;
using trim::first_device;

// ============================================================================
// Run conditions
// ============================================================================

constexpr int         seed_count     = 20;
constexpr double      mismatch_sigma = 0.025;   // V, one fin
constexpr std::size_t workers        = 3;

constexpr double      crossing      = 20e-12;   // bench clock's first rising crossing
constexpr double      edge_slack    = 8e-12;    // a run's edges against the corner's timing run
// A trip whose last 0 and 1 lie further apart than the closure, up to this,
// is kept with its half gap added to its residual as a bound
constexpr double      widest        = 2e-3;     // V
constexpr const char* run_max_step  = "5p";
constexpr const char* retry_max_step = "4p";
// The operating point leaves the evaluating bank's slicers balanced, and
// at ff a first step of 1 ps out of that point stopped 5 of 20 seeds at
// 5.12 ps ("timestep too small", node iref). A step of 0.1 ps passes them.
constexpr const char* first_step    = "0.1p";
// The timing run's slicers see this input, so that none resolves a balanced
// one: at ff the reference at zero input stopped at 37.5 ps (timestep too
// small, node iref), and its state starts every seed's latches.
constexpr double      timing_input  = 10e-3;   // V
constexpr double      level_probe   = 100e-3;   // V, source steps of the buffer gain's operating points
constexpr int         curve_points  = 8;        // each side of zero, every 25 mV at the slicer input

// Fixture times after each edge of a bank. q has settled by the end of the
// evaluation phase (62.5 ps), and the next edge is at 125 ps.
constexpr double track_start = 66e-12;   // decision holds follow q
constexpr double track_end   = 78e-12;

// Each decision is read at q where the holds close, so that a slicer that
// resolves late reads alike in the bench and in the fixture. At 75 ps, seed
// 11 at ss read 0 from a decision that crossed mid-swing at 75.5 ps, which
// the hold took as 1.
constexpr double read_delay = track_end;
constexpr double switch_at   = 80e-12;   // code phases and trials move on

constexpr double hold_farads = 1e-12;    // input accumulators
constexpr double bit_farads  = 0.1e-12;  // decision and code-bit holds

// wrdata columns
constexpr std::size_t col_src_p = 0, col_src_n = 1, col_ck = 2, col_q = 4;
constexpr std::size_t col_bep = 11, col_ben = 12, col_bop = 13, col_bon = 14;
constexpr std::size_t col_mid = 16, col_code = 18, col_dac = 25;
constexpr std::size_t wave_count = 32;

const std::array<const char*, 2> bank_tag   = {"e", "o"};
const std::array<const char*, 2> bank_clock = {"ck", "ckb"};

// The bench's nets on the ports of rx_bias and rx_clk in order. What drives
// only the other nets (bias copies, the clock dividers) is left out.
const std::vector<std::string> bias_nets   = {"iref",   "vcm",    "ib_ctle", "ib_vga1", "ib_vga2", "ib_vga3", "ib_gain",
                                              "ib_bal", "ib_thr", "ib_bufe", "ib_bufo", "vsupply", "lo"};
const std::set<std::string>    bias_loaded = {"iref", "ib_thr", "ib_bufe", "ib_bufo"};
const std::vector<std::string> clock_nets  = {"ck8p", "ck8n", "ck", "ckb", "ck4", "ck4b", "ck2", "clk2g", "vsupply", "lo"};
const std::set<std::string>    clock_loaded = {"ck8p", "ck8n", "ck", "ckb"};
const std::set<std::string>    supply_nets = {"vsupply", "lo"};

std::string slot_name(int slot) { return slot_names.at(slot); }
int bank_of(int slot) { return slot_names.at(slot)[0] == 'o' ? 1 : 0; }

std::string wave_vectors() {
    std::ostringstream out;
    out << "v(src_p) v(src_n) v(ck) v(ckb)";
    for (int slot = 0; slot < trim::slots; ++slot)
        out << " v(q_" << slot_name(slot) << ")";
    out << " v(bep) v(ben) v(bop) v(bon) v(thr_hi) v(thr_mid) v(thr_lo)";
    for (int slot = 0; slot < trim::slots; ++slot)
        out << " v(code_" << slot_name(slot) << ")";
    for (int slot = 0; slot < trim::slots; ++slot)
        out << " v(refp_" << slot_name(slot) << ")-v(refn_" << slot_name(slot) << ")";
    return out.str();
}

// ============================================================================
// Circuit
// ============================================================================

struct Cells {
    std::string bias;                   // trim_bias
    std::string clock;                  // trim_clk
    std::array<std::string, 3> draws;   // devices whose offsets the DC run and the transient must share
};

// Bias, ladder and DACs lead every deck, then the bank buffers, ahead of the
// slicers and the clock that the seed's DC run leaves out, because ngspice
// draws the offsets in instance order
std::string lead_blocks(const Corner& run, const Cells& cells) {
    std::ostringstream out;
    out << deck_head(run, "slicer trim") << cells.bias << "Xbias  ";
    for (const std::string& net : bias_nets)
        out << " " << net;
    out << "  trim_bias\n"
        << "Xladder thr_hi thr_mid thr_lo ib_thr vsupply lo  rx_thr_ladder\n";
    for (int slot = 0; slot < trim::slots; ++slot) {
        const std::string name = slot_name(slot);
        out << "Xdac_" << name;
        for (int bit = 7; bit >= 0; --bit)
            out << " c_" << name << "_" << bit;
        out << " thr_hi thr_lo refp_" << name << " refn_" << name << " vsupply lo  rx_thr_dac\n";
    }
    return out.str();
}

// Both bank buffers hang on one bench source behind the bus's impedance (the
// 300 ohm loads of VGA3), as in the lane
const char* const buffer_lines = "Rbus_p  src_p busp  {300*rfactor}\n"
                                 "Rbus_n  src_n busn  {300*rfactor}\n"
                                 "Xbuf_e  busp busn thr_mid bep ben ib_bufe vsupply lo  rx_slicer_buf\n"
                                 "Xbuf_o  busp busn thr_mid bop bon ib_bufo vsupply lo  rx_slicer_buf\n";

std::string circuit(const Corner& run, const Cells& cells, const std::string& dac_codes) {
    std::ostringstream out;
    out << lead_blocks(run, cells) << dac_codes << buffer_lines;
    for (int slot = 0; slot < trim::slots; ++slot) {
        const std::string name = slot_name(slot);
        const bool odd = bank_of(slot) == 1;
        out << "Xsl_" << name << " " << (odd ? "bop bon" : "bep ben") << " refp_" << name << " refn_" << name << " "
            << (odd ? "ckb" : "ck") << " q_" << name << " qb_" << name << " vsupply lo  rx_slicer\n"
            << "Cw_refp_" << name << " refp_" << name << " 0 {1f*wire}\n"
            << "Cw_refn_" << name << " refn_" << name << " 0 {1f*wire}\n"
            << "Cw_q_" << name << " q_" << name << " 0 {1f*wire}\n";
    }
    out << "Xsl_dum bop bon thr_mid thr_mid ckb q_dum qb_dum vsupply lo  rx_slicer\n"
        << cells.clock << "Xclk    ck8p ck8n ck ckb ck4 ck4b ck2 clk2g vsupply lo  trim_clk\n"
        << clock_lines(crossing);
    for (const char* net : {"busp", "busn", "bep", "ben", "bop", "bon", "ib_bufe", "ib_bufo", "ib_thr", "thr_hi", "thr_mid",
                            "thr_lo", "ck", "ckb", "q_dum"})
        out << "Cw_" << net << " " << net << " 0 {1f*wire}\n";
    return out.str();
}

std::string source_lines(double common_mode, double differential = 0) {
    return "Vsrc_p  src_p 0  " + fmt(common_mode + differential / 2) + "\nVsrc_n  src_n 0  " +
           fmt(common_mode - differential / 2) + "\n";
}

// Every DAC at one code, as sources
std::string fixed_codes(const std::array<int, trim::slots>& codes) {
    std::ostringstream out;
    for (int slot = 0; slot < trim::slots; ++slot)
        for (int bit = 7; bit >= 0; --bit)
            out << "Vc_" << slot_name(slot) << "_" << bit << " c_" << slot_name(slot) << "_" << bit << " 0  "
                << ((codes[slot] >> bit) & 1 ? "{vdd}" : "0") << "\n";
    return out.str();
}

std::array<int, trim::slots> all_codes(int code) {
    std::array<int, trim::slots> codes;
    codes.fill(code);
    return codes;
}

// ============================================================================
// Operating points
// ============================================================================

struct DcPoint {
    trim::NodeVolts volts;
    std::array<double, trim::slots> refp{}, refn{};   // V
    double hi   = 0;                                  // V, thr_hi
    double span = 0;                                  // V, thr_hi - thr_lo
    double mid  = 0;                                  // V, thr_mid
    std::array<trim::Curve, 2> buffer;                // source to slicer input, each bank
    std::string draws;
};

std::string draw_lines(const Cells& cells) {
    std::ostringstream out;
    for (std::size_t k = 0; k < cells.draws.size(); ++k)
        out << "let draw" << k << " = @n." << cells.draws[k] << "[delvtrand]\n";
    out << "echo TRIM_DRAWS =";
    for (std::size_t k = 0; k < cells.draws.size(); ++k)
        out << " $&draw" << k;
    return out.str() + "\n";
}

std::string drawn(const std::string& log, const std::string& run) {
    const auto at = log.find("TRIM_DRAWS = ");
    if (at == std::string::npos)
        throw std::runtime_error(run + " printed no draws");
    return log.substr(at, log.find('\n', at) - at);
}

// .nodeset lines for the nodes of `volts` that `kept` takes, leaving out
// branch currents and device-internal nodes
std::string nodesets(const trim::NodeVolts& volts, const std::regex& kept) {
    std::ostringstream out;
    for (const auto& [node, value] : volts)
        if (node.find('#') == std::string::npos && std::regex_match(node, kept))
            out << ".nodeset v(" << node << ")=" << fmt(value) << "\n";
    return out.str();
}

// Nets of the blocks that lead every deck, without the sources' nets
const std::regex lead_nodes(R"(^(iref|ib_[a-z]+|thr_[a-z]+|refp_[a-z0-9]+|refn_[a-z0-9]+|busp|busn|bep|ben|bop|bon|x(bias|ladder|dac_[a-z0-9]+|buf_[eo])\..+)$)");

// The seed's own operating point at code 128 of bias, ladder, DACs and bank
// buffers on the bench source, which lead every run's circuit, so that
// ngspice draws their offsets as there. The DAC outputs settle far slower
// than a run lasts, and the bias and buffers would take a nanosecond to
// settle from the corner's operating point without mismatch. The corner's
// state starts it: from scratch it failed on seed 2 at ff. Each bank
// buffer's DC curve from the source to the slicer input follows.
DcPoint dc_point(const Corner& run, const Cells& cells, double common_mode, double gain, const trim::NodeVolts& guess) {
    const double reach = curve_points * 25e-3 / gain;
    std::ostringstream deck;
    deck << lead_blocks(run, cells) << fixed_codes(all_codes(trim::code_zero)) << buffer_lines << "Vcm     cm    0  "
         << fmt(common_mode) << "\nVd      vd    0  0\nEsrc_p  src_p cm  vd 0  0.5\nEsrc_n  src_n cm  vd 0  -0.5\n" << klu_option
         << nodesets(guess, lead_nodes) << ".control\nop\nset width=1000\nprint all > point.txt\n" << (run.seed > 0 ? draw_lines(cells) : "")
         << "set wr_singlescale\nset wr_vecnames\ndc vd " << fmt(-reach) << " " << fmt(reach * (1 + 0.5 / curve_points)) << " "
         << fmt(reach / curve_points)
         << "\nlet curve_e = v(bep)-v(ben)\nlet curve_o = v(bop)-v(bon)\nwrdata curve.txt curve_e curve_o\necho LANE_DONE\n.endc\n.end\n";
    const std::string log = run_ngspice(run, "dc", deck.str());
    DcPoint point;
    point.volts = trim::read_operating_point(read_text(run.folder + "/point.txt"));
    for (int slot = 0; slot < trim::slots; ++slot) {
        point.refp[slot] = trim::node_volts(point.volts, "refp_" + slot_name(slot));
        point.refn[slot] = trim::node_volts(point.volts, "refn_" + slot_name(slot));
    }
    point.hi = trim::node_volts(point.volts, "thr_hi");
    point.span = point.hi - trim::node_volts(point.volts, "thr_lo");
    point.mid = trim::node_volts(point.volts, "thr_mid");
    if (run.seed > 0)
        point.draws = drawn(log, "dc");
    const lane::WaveTable curve = lane::read_wrdata(run.folder + "/curve.txt", 2, lane::WrdataLayout::single_scale);
    if (curve.time.size() < 2 * curve_points + 1 || !(curve.time.back() > reach * 0.999))
        throw std::runtime_error("the buffer curve has " + std::to_string(curve.time.size()) + " points");
    for (int b = 0; b < 2; ++b) {
        point.buffer[b].input = curve.time;
        point.buffer[b].output = curve.signals.at(b);
    }
    return point;
}

// Bus common mode from the unclocked chain at gain code 32, input at the
// driver's common mode
double bus_common_mode(const Corner& corner) {
    const Corner folder = subfolder(corner, "bus");
    const std::string driver = "Vdrvp   drvp  0  {vdd-0.2}\nVdrvn   drvn  0  {vdd-0.2}\n";
    const std::string analysis =
        std::string(klu_option) + ".control\nop\nlet cm = (v(busp)+v(busn))/2\necho TRIM_BUS_CM = $&cm\necho LANE_DONE\n.endc\n.end\n";
    const std::string log =
        run_ngspice(folder, "bus_cm", chain_circuit(folder, 32, all_codes(trim::code_zero), driver, false, 0) + analysis);
    return log_value(log, "TRIM_BUS_CM", "bus_cm");
}

// Even bank buffer's DC gain without mismatch, from the source to the
// slicer input, as the secant over +-level_probe
double buffer_gain(const Corner& corner, const Cells& cells, double common_mode) {
    const Corner folder = subfolder(corner, "gain");
    write_driver(folder, "");
    std::ostringstream deck;
    deck << lead_blocks(folder, cells) << fixed_codes(all_codes(trim::code_zero)) << buffer_lines
         << source_lines(common_mode, level_probe) << klu_option << ".control\nop\nlet up = v(bep)-v(ben)\necho TRIM_UP = $&up\n"
         << "alter vsrc_p dc = " << fmt(common_mode - level_probe / 2) << "\nalter vsrc_n dc = " << fmt(common_mode + level_probe / 2)
         << "\nop\nlet down = v(bep)-v(ben)\necho TRIM_DOWN = $&down\necho LANE_DONE\n.endc\n.end\n";
    const std::string log = run_ngspice(folder, "gain", deck.str());
    const double gain = (log_value(log, "TRIM_UP", "gain") - log_value(log, "TRIM_DOWN", "gain")) / (2 * level_probe);
    if (!(gain > 0.5 && gain < 2))
        throw std::runtime_error("the bank buffer's gain reads " + fmt(gain));
    return gain;
}

// ============================================================================
// Fixture
// ============================================================================

struct Timing {
    std::array<double, 2> first{};   // s, edge 0 of ck and ckb
    double edge(int bank, std::size_t period) const { return first[bank] + period * clock_period; }
};

// The fixture's windows are smooth functions of time. PWL corners are time
// points that ngspice must hit, and windows made of them added some twenty a
// clock period and doubled the run time.
std::string step_at(double at) { return "(0.5+0.5*tanh((time-" + fmt(at) + ")/1e-12))"; }

std::string window(double from, double to) { return "(" + step_at(from) + "-" + step_at(to) + ")"; }

// A window once a clock period, from `from` to `to` after each edge of a
// bank, with 1.5 ps tanh edges
struct Span {
    double from;
    double to;
};

constexpr Span probe_span = {-20e-12, 70e-12};   // each bank's last input held, from 13 ps after its step
constexpr Span acc_span   = {78e-12, 92e-12};    // input steps and presets, while the source shows the other bank
constexpr Span code_span  = {86e-12, 100e-12};   // code bits follow their slicer's code
constexpr Span dac_span   = {90e-12, 121e-12};   // DAC presets, after the code step and before the next edge

// A value for each period of a bank, times its window. The period index
// changes half a period away from the window's middle, where the window is
// zero to within exp(-30).
std::string per_period(const Timing& timing, int bank, const Span& span, const std::vector<double>& values) {
    if (std::all_of(values.begin(), values.end(), [](double value) { return value == 0; }))
        return "0";
    const double origin = timing.first[bank] + (span.from + span.to) / 2 - clock_period / 2;
    const std::string index = "floor((time-" + fmt(origin) + ")/" + fmt(clock_period) + ")";
    const std::string phase = "(time-" + fmt(timing.first[bank]) + "-" + fmt(clock_period) + "*" + index + ")";
    std::ostringstream out;
    out << "pwl(" << index << ",-1,0";
    for (std::size_t m = 0; m < values.size(); ++m)
        out << (m % 8 == 0 ? "\n+ " : "") << "," << m << "," << fmt(values[m]);
    out << ")*0.5*(tanh((" << phase << "-" << fmt(span.from) << ")/1.5e-12)-tanh((" << phase << "-" << fmt(span.to)
        << ")/1.5e-12))";
    return out.str();
}

// Code phases: the zero search, the code above its result, the trim code
// with the sweep, each level's search in hold order, and the trip searches
constexpr int phases = 8;

int phase_of(const trim::Period& period) {
    switch (period.role) {
    case Role::lead:
    case Role::zero_test:
        return 0;
    case Role::toggle_up:
        return 1;
    case Role::toggle_down:
    case Role::sweep:
        return 2;
    case Role::level_test:
        return 3 + static_cast<int>(std::find(trim::hold_order.begin(), trim::hold_order.end(), period.level) -
                                    trim::hold_order.begin());
    case Role::trip_test:
        return 7;
    }
    throw std::logic_error("a period has no role");
}

// Codes may differ between period m and the next
bool code_moves(const trim::BankPlan& bank, std::size_t m) {
    if (m + 1 >= bank.period.size())
        return false;
    const int now = phase_of(bank.period[m]), next = phase_of(bank.period[m + 1]);
    return now != next || now == 0 || (now >= 3 && now < 7);
}

std::string logic_of(const std::string& node, const std::string& half) {
    return "(0.5+0.5*tanh((v(" + node + ")-" + half + ")/0.02))";
}

// A settled decision hold as 0 or 1, smooth while it moves
std::string settled(const std::string& node) { return "(0.5+0.5*tanh((v(" + node + ")-0.5)/0.05))"; }

std::string hold_node(const std::string& name, const std::string& search, int bit) {
    return "s_" + name + "_" + search + std::to_string(bit);
}

// The bench's fixture around the real circuit. Each slicer's code comes from
// its own decisions, as trim::SlotCodes gives it: each search copies q into
// one hold a bit, each slicer's code is one node (t_), and each code bit
// follows it in the bank's precharge phase. A code step moves a DAC's
// settled outputs at once, which its own settling would not, so every DAC
// output is preset after the step to its settled value on the seed's own
// tap span, which the regulated low tap holds at every code. The shared input
// is two accumulators, one a bank, and the source shows each bank its own
// around that bank's edges.
std::string fixture(const Plan& plan, const Timing& timing, const DcPoint& point, const Cells& cells, double common_mode,
                    double vdd, double gain) {
    std::ostringstream out;
    const std::string v = fmt(vdd), half = fmt(vdd / 2), span0 = fmt(point.span);
    out << "Vone one 0 1\n";

    // Phase, trial and track windows of each bank
    for (int b = 0; b < 2; ++b) {
        const trim::BankPlan& bank = plan.bank[b];
        const std::string tag = bank_tag[b];
        std::array<double, phases> opens, closes;
        opens.fill(-1);
        closes.fill(-1);
        for (std::size_t m = 0; m < plan.periods; ++m) {
            const int phase = phase_of(bank.period[m]);
            if (opens[phase] < 0)
                opens[phase] = m == 0 ? 0 : timing.edge(b, m - 1) + switch_at;
            closes[phase] = m + 1 < plan.periods ? timing.edge(b, m) + switch_at : -1;
        }
        for (int p = 0; p < phases; ++p) {
            if (opens[p] < 0)
                throw std::logic_error("code phase " + std::to_string(p) + " never opens");
            out << "Bphase_" << tag << p << " w_phase_" << tag << p << " 0  V = " << (p == 0 ? "1" : step_at(opens[p])) << "-"
                << (closes[p] < 0 ? "0" : step_at(closes[p])) << "\n";
        }
        std::vector<double> code_flags(plan.periods, 1), dac_flags(plan.periods, 0);
        for (std::size_t m = 0; m < plan.periods; ++m) {
            const trim::Period& period = bank.period[m];
            const double edge = timing.edge(b, m);
            dac_flags[m] = m == 0 || code_moves(bank, m) || (b == 0 && m > 0 && code_moves(plan.bank[1], m - 1)) ? 1 : 0;
            std::string search;
            if (period.role == Role::zero_test)
                search = "z";
            else if (period.role == Role::level_test)
                search = "l" + std::to_string(period.level);
            else
                continue;
            out << "Btrack_" << tag << search << period.bit << " w_track_" << tag << search << period.bit << " 0  V = "
                << window(edge + track_start, edge + track_end) << "\n";
            const int top = period.role == Role::zero_test ? trim::code_bits - 1 : trim::level_bits[period.level] - 1;
            if (period.bit == top)
                out << "Vtrial_" << tag << search << period.bit << " w_trial_" << tag << search << period.bit << " 0  1\n";
            else
                out << "Btrial_" << tag << search << period.bit << " w_trial_" << tag << search << period.bit << " 0  V = "
                    << step_at(timing.edge(b, m - 1) + switch_at) << "\n";
        }
        out << "Bcodew_" << tag << " w_code_" << tag << " 0  V = " << per_period(timing, b, code_span, code_flags) << "\n"
            << "Bdacw_" << tag << " w_dac_" << tag << " 0  V = " << per_period(timing, b, dac_span, dac_flags) << "\n";
    }

    // Decision holds, results and the code of each slicer
    for (int slot = 0; slot < trim::slots; ++slot) {
        const std::string name = slot_name(slot), tag = bank_tag[bank_of(slot)];
        auto hold = [&](const std::string& search, int bit) {
            const std::string node = hold_node(name, search, bit);
            out << "C" << node << " " << node << " 0  " << fmt(bit_farads) << "\n"
                << "R" << node << " " << node << " one  1e12\n"
                << "B" << node << " 0 " << node << "  I = 0.05*v(w_track_" << tag << search << bit << ")*("
                << logic_of("q_" + name, half) << "-v(" << node << "))\n";
        };
        auto sum = [&](const std::string& search, int bits, bool trials) {
            std::string text = "(0";
            for (int bit = bits - 1; bit >= 0; --bit)
                text += "+" + std::to_string(1 << bit) + (trials ? "*v(w_trial_" + tag + search + std::to_string(bit) + ")" : "") +
                        "*" + settled(hold_node(name, search, bit));
            return text + ")";
        };
        for (int bit = 0; bit < trim::code_bits; ++bit)
            hold("z", bit);
        out << "Bz_" << name << " z_" << name << " 0  V = " << sum("z", trim::code_bits, false) << "\n";

        std::array<std::string, 4> base;
        for (int level : trim::hold_order) {
            if (!trim::uses_level(slot, level))
                continue;
            const std::string search = "l" + std::to_string(level);
            const int bits = trim::level_bits[level], half_window = 1 << (bits - 1);
            for (int bit = 0; bit < bits; ++bit)
                hold(search, bit);
            if (level == 1 || level == 2)
                base[level] = "(v(z_" + name + ")+(" + std::to_string(trim::nominal_codes(level) - half_window) + "))";
            else
                base[level] = "(3*v(r_" + name + "_" + std::to_string(level == 0 ? 1 : 2) + ")-2*v(z_" + name + ")-" +
                              std::to_string(half_window) + ")";
            out << "Br_" << name << "_" << level << " r_" << name << "_" << level << " 0  V = " << base[level] << "+"
                << sum(search, bits, false) << "\n";
        }

        std::ostringstream code;
        code << "v(w_phase_" << tag << "0)*" << sum("z", trim::code_bits, true) << "\n+ + v(w_phase_" << tag << "1)*min(v(z_"
             << name << ")+1,255)\n+ + v(w_phase_" << tag << "2)*v(z_" << name << ")";
        for (std::size_t h = 0; h < trim::hold_order.size(); ++h) {
            const int level = trim::hold_order[h];
            code << "\n+ + v(w_phase_" << tag << 3 + h << ")*";
            if (trim::uses_level(slot, level))
                code << "min(max(" << base[level] << "+" << sum("l" + std::to_string(level), trim::level_bits[level], true)
                     << ",0),255)";
            else
                code << "v(z_" << name << ")";
        }
        code << "\n+ + v(w_phase_" << tag << "7)*";
        if (slot == trim::error_slot)
            code << "v(z_" << name << ")";
        else {
            const int low = trim::pair_low(slot);
            code << "min(max(floor((floor(v(r_" << name << "_" << low << ")+0.5)+floor(v(r_" << name << "_" << low + 1
                 << ")+0.5)+1)/2),0),255)";
        }
        out << "Bt_" << name << " t_" << name << " 0  V = floor(" << code.str() << "\n+ +0.5)\n";

        for (int bit = 0; bit < trim::code_bits; ++bit) {
            const std::string node = "c_" + name + "_" + std::to_string(bit);
            out << "C" << node << " " << node << " 0  " << fmt(bit_farads) << "\n"
                << "B" << node << " 0 " << node << "  I = 0.05*v(w_code_" << tag << ")*(" << v << "*(floor(v(t_" << name << ")/"
                << (1 << bit) << ")-2*floor(v(t_" << name << ")/" << (2 << bit) << "))-v(" << node << "))\n";
        }
        out << "Bcode_" << name << " code_" << name << " 0  V = (0";
        for (int bit = 7; bit >= 0; --bit)
            out << "+" << (1 << bit) << "*v(c_" << name << "_" << bit << ")";
        out << ")/" << v << "\n";
    }

    // DAC presets. The regulated low tap holds the span whatever the codes,
    // so each preset is linear in the code about the seed's own outputs at
    // code 128; the DAC check reads how far the settled DACs lie from it.
    for (int slot = 0; slot < trim::slots; ++slot) {
        const std::string name = slot_name(slot), window_node = "v(w_dac_" + std::string(bank_tag[bank_of(slot)]) + ")";
        const std::string code = "v(code_" + name + ")";
        out << "Bpre_p_" << name << " 0 refp_" << name << "  I = 0.1*" << window_node << "*(" << fmt(point.refp[slot]) << "+0.5*"
            << span0 << "-" << span0 << "*(1-" << code << "/256) - v(refp_" << name << "))\n"
            << "Bpre_n_" << name << " 0 refn_" << name << "  I = 0.1*" << window_node << "*(" << fmt(point.refn[slot]) << "+0.5*"
            << span0 << "-" << span0 << "*" << code << "/256 - v(refn_" << name << "))\n";
    }

    // Inputs. A held input presets its bank's accumulator; each trip search
    // step presets it to the held last input plus or minus the step, so that
    // no step's error carries into the next.
    for (int b = 0; b < 2; ++b) {
        const trim::BankPlan& bank = plan.bank[b];
        const std::string tag = bank_tag[b], acc = "acc_" + tag, probe = "probe_" + tag;
        std::vector<double> stepping(plan.periods, 0), absolute(plan.periods, 0), centre(plan.periods, 0);
        std::vector<std::vector<double>> drive(trim::slots, std::vector<double>(plan.periods, 0));
        for (std::size_t m = 1; m < plan.periods; ++m) {
            const trim::Period &period = bank.period[m], &before = bank.period[m - 1];
            const bool held = period.role == Role::sweep ||
                              (period.role == Role::level_test && (before.role != Role::level_test || before.level != period.level)) ||
                              (period.role == Role::trip_test && period.test == 0);
            if (held) {
                absolute[m - 1] = 1;
                centre[m - 1] = trim::planned_input(period) / gain;
            }
            if (period.role == Role::trip_test && period.test + 1 < trim::trip_tests) {
                stepping[m] = 1;
                drive[period.slot][m] = trim::trip_step_after(period.test) / gain;
            }
        }
        std::ostringstream steps;
        for (int slot : bank.slots)
            if (std::any_of(drive[slot].begin(), drive[slot].end(), [](double step) { return step != 0; }))
                steps << "\n+ + (" << per_period(timing, b, acc_span, drive[slot]) << ")*tanh((" << half << "-v(q_" << slot_name(slot)
                      << "))/0.02)";
        out << "C" << probe << " " << probe << " 0  " << fmt(hold_farads) << "\n"
            << "R" << probe << " " << probe << " 0  1e12\n"
            << "B" << probe << " 0 " << probe << "  I = 0.5*(" << per_period(timing, b, probe_span, std::vector<double>(plan.periods, 1))
            << ")*(v(" << acc << ")-v(" << probe << "))\n"
            << "C" << acc << " " << acc << " 0  " << fmt(hold_farads) << "\n"
            << "R" << acc << " " << acc << " 0  1e12\n"
            << "Bpre_" << tag << " 0 " << acc << "  I = 0.8*((" << per_period(timing, b, acc_span, stepping) << ")*(v(" << probe
            << ")-v(" << acc << "))" << steps.str() << "\n+ + " << per_period(timing, b, acc_span, centre) << "\n+ - ("
            << per_period(timing, b, acc_span, absolute) << ")*v(" << acc << "))\n";
    }

    // The source shows the even accumulator around even edges and the odd one
    // around odd edges, switching 31 ps after each edge
    const std::string alternate =
        "(0.5+0.5*tanh(10*cos(" + fmt(2 * M_PI / clock_period) + "*(time-" + fmt(timing.first[0]) + "))))";
    out << "Bselect w_select 0  V = " << alternate << "\n"
        << "Bsrc_p  src_p 0  V = " << fmt(common_mode) << " + 0.5*(v(w_select)*v(acc_e)+(1-v(w_select))*v(acc_o))\n"
        << "Bsrc_n  src_n 0  V = " << fmt(common_mode) << " - 0.5*(v(w_select)*v(acc_e)+(1-v(w_select))*v(acc_o))\n";
    return out.str();
}

// ============================================================================
// Runs
// ============================================================================

struct Run {
    Corner                corner;
    std::string           name;
    trim::RunResult       result;
    std::array<double, 2> buffer_cm{};   // V, each bank buffer's output common mode less thr_mid
    double                span    = 0;   // V, at the operating point
    double                thr_mid = 0;   // V, at the operating point
    trim::NodeVolts       point;         // the seed's own operating point
    std::array<double, trim::slots> gain{};
    std::vector<std::array<int, trim::slots>>    checked_codes;   // codes at the preset checks
    std::vector<std::array<double, trim::slots>> checked_preset;  // V, refp - refn there
    bool                  retried = false;   // its transient ran again at retry_max_step
};

lane::WaveTable read_table(const std::string& path, double stop) {
    const lane::WaveTable table = lane::read_wrdata(path, wave_count, lane::WrdataLayout::single_scale);
    if (table.time.empty() || table.time.back() < stop * 0.999)
        throw std::runtime_error(path + " ends before " + fmt(stop * 1e12) + " ps");
    return table;
}

// Time mean of a waveform over [from, to]
double time_mean(const lane::Waveform& wave, double from, double to) {
    if (!(to > from))
        throw std::invalid_argument("a time mean needs an interval");
    double sum = 0;
    const double step = 0.5e-12;
    for (double t = from; t < to; t += step)
        sum += lane::sample(wave, t + step / 2) * step;
    return sum / (to - from);
}

// Corner setup: the clock flops' state from a shunted operating point, which
// every run then holds with .ic because the flops' dynamic nodes have no DC
// path, the edges of ck and ckb in a short run at code 128, and the even
// buffer's gain
struct Setup {
    Cells           cells;
    double          common_mode = 0;
    double          gain        = 0;
    Timing          timing;
    std::string     flops;   // .ic lines of the clock flops
    trim::NodeVolts state;   // every node at the operating point
};

Setup corner_setup(const Corner& corner, const std::string& netlist) {
    Setup setup;
    setup.cells.bias = pruned(netlist, "rx_bias", "trim_bias", bias_nets, bias_loaded, supply_nets);
    setup.cells.clock = pruned(netlist, "rx_clk", "trim_clk", clock_nets, clock_loaded, supply_nets);
    setup.cells.draws = {first_device(netlist + setup.cells.bias, "xbias", "trim_bias"),
                         first_device(netlist, "xdac_err", "rx_thr_dac"), first_device(netlist, "xbuf_o", "rx_slicer_buf")};
    setup.common_mode = bus_common_mode(corner);
    setup.gain = buffer_gain(corner, setup.cells, setup.common_mode);
    const Corner folder = subfolder(corner, "timing");
    write_driver(folder, "");
    const std::string deck =
        circuit(folder, setup.cells, fixed_codes(all_codes(trim::code_zero))) + source_lines(setup.common_mode, timing_input);
    setup.flops = digital_state(folder, "flops", deck);
    const double stop = crossing + 3 * clock_period;
    run_ngspice(folder, "timing",
                deck + setup.flops + klu_option + ".control\nset wr_singlescale\nset wr_vecnames\ntran " + first_step + " " + fmt(stop) + " 0 " +
                    run_max_step + "\nwrdata timing.txt v(ck) v(ckb)\nwrdata state.txt all\necho LANE_DONE\n.endc\n.end\n");
    setup.state = trim::read_first_point(read_text(folder.folder + "/state.txt"));
    const lane::WaveTable table = lane::read_wrdata(folder.folder + "/timing.txt", 2, lane::WrdataLayout::single_scale);
    for (int b = 0; b < 2; ++b) {
        const std::vector<double> edges = lane::rising_crossings(table.signal(b), corner.vdd / 2, 0);
        if (edges.empty())
            throw std::runtime_error("the timing run shows no rising edge of " + std::string(bank_clock[b]));
        setup.timing.first[b] = edges.front();
    }
    const std::array<double, 2>& first = setup.timing.first;
    if (!(first[1] > first[0]) || std::fabs(first[1] - first[0] - clock_period / 2) > 10e-12)
        throw std::runtime_error("ck and ckb first rise at " + fmt(first[0] * 1e12) + " and " + fmt(first[1] * 1e12) +
                                 " ps, not half a period apart");
    return setup;
}

// Periods whose DAC outputs are checked against their settled values,
// each before the next edge: the last of the sweep, of the level searches
// and the last but one of the run
std::vector<std::size_t> check_periods(const Plan& plan) {
    std::vector<std::size_t> periods;
    const trim::BankPlan& bank = plan.bank[0];
    for (std::size_t m = 0; m + 1 < plan.periods; ++m) {
        const trim::Period &now = bank.period[m], &next = bank.period[m + 1];
        if ((now.role == Role::sweep && next.role != Role::sweep) ||
            (now.role == Role::level_test && next.role != Role::level_test))
            periods.push_back(m);
    }
    periods.push_back(plan.periods - 2);
    return periods;
}

// The transient's operating point holds every node at the seed's own
// operating point of bias, ladder, DACs and buffers, and the rest at the
// corner's operating point without mismatch, so that it converges with the
// flops and the fixture in it. Started from the corner's state alone (uic),
// a seed's bias and buffers took six to eight clock periods to settle, and
// ngspice takes no initial condition for the devices' internal nodes.
void run_plan(Run& run, const Plan& plan, const Setup& setup) {
    const Timing& timing = setup.timing;
    write_driver(run.corner, "");
    const DcPoint point = dc_point(run.corner, setup.cells, setup.common_mode, setup.gain, setup.state);
    const double stop = timing.edge(1, plan.periods - 1) + read_delay + 5e-12;
    const std::regex driven(R"(^(vsupply|vbench|lo|cks_p|cks_n|src_p|src_n|c_[a-z0-9]+_[0-7])$)");
    std::ostringstream deck;
    deck << circuit(run.corner, setup.cells, "") << ".option klu rshunt=1e12\n"
         << fixture(plan, timing, point, setup.cells, setup.common_mode, run.corner.vdd, setup.gain)
         << trim::initial_conditions(setup.state, point.volts, driven);
    for (int slot = 0; slot < trim::slots; ++slot) {
        const std::string name = slot_name(slot);
        for (int bit = 0; bit < trim::code_bits; ++bit)
            deck << ".ic v(" << hold_node(name, "z", bit) << ")=1 v(c_" << name << "_" << bit << ")="
                 << (bit == 7 ? fmt(run.corner.vdd) : "0") << "\n";
        for (int level = 0; level < 4; ++level)
            if (trim::uses_level(slot, level))
                for (int bit = 0; bit < trim::level_bits[level]; ++bit)
                    deck << ".ic v(" << hold_node(name, "l" + std::to_string(level), bit) << ")=1\n";
    }
    deck << ".ic v(acc_e)=0 v(acc_o)=0 v(probe_e)=0 v(probe_o)=0\n";
    deck << ".control\nset wr_singlescale\ntran " << first_step << " " << fmt(stop) << " 0 " << run_max_step << "\nwrdata trim_wave.txt "
         << wave_vectors() << "\n" << (run.corner.seed > 0 ? draw_lines(setup.cells) : "") << "echo LANE_DONE\n.endc\n.end\n";
    // Seed 1 at ff stops with "timestep too small" on ib_thr at 1.8 ns, and
    // ran through at a 4 ps largest step, as it did with 2 fF on that net or
    // without the ladder's route resistor. The cause is not found, so a run
    // that stops so is run once more at 4 ps and counted.
    std::string log;
    try {
        log = run_ngspice(run.corner, "trim", deck.str());
    } catch (const std::runtime_error&) {
        // run_ngspice names the first bad word of the log, which is the
        // Error line that follows a stopped transient, so the log is read
        if (read_text(run.corner.folder + "/trim.log").find("Timestep too small") == std::string::npos)
            throw;
        std::string again = deck.str();
        const std::string step = std::string(" 0 ") + run_max_step + "\n";
        const std::size_t at = again.find(step);
        if (at == std::string::npos)
            throw;
        again.replace(at, step.size(), std::string(" 0 ") + retry_max_step + "\n");
        log = run_ngspice(run.corner, "trim", again);
        run.retried = true;
    }
    if (run.corner.seed > 0 && drawn(log, "trim") != point.draws)
        throw std::runtime_error(run.name + ": the transient drew other offsets (" + drawn(log, "trim") + ") than the DC run (" +
                                 point.draws + ")");
    const lane::WaveTable table = read_table(run.corner.folder + "/trim_wave.txt", stop);

    std::array<trim::BankReadings, 2> banks;
    for (int b = 0; b < 2; ++b) {
        std::vector<std::size_t> outputs, levels;
        for (int slot : plan.bank[b].slots) {
            outputs.push_back(col_q + slot);
            levels.push_back(col_code + slot);
        }
        banks[b] = trim::read_bank(table, col_src_p, col_src_n, col_ck + b, outputs, levels, run.corner.vdd / 2, 0, read_delay,
                                   plan.periods);
        for (std::size_t m = 0; m < plan.periods; ++m)
            if (std::fabs(banks[b].edge[m] - timing.edge(b, m)) > edge_slack)
                throw std::runtime_error(run.name + ": " + bank_clock[b] + " edge " + std::to_string(m) + " at " +
                                         fmt(banks[b].edge[m] * 1e12) + " ps, planned at " + fmt(timing.edge(b, m) * 1e12) + " ps");
        for (double& input : banks[b].input)
            input *= setup.gain;
        for (double input : banks[b].input)
            banks[b].shown.push_back(point.buffer[b].at(input / setup.gain));
    }
    run.result = trim::read_run(plan, banks, run.corner.seed, widest);

    // Ladder at the DACs' operating point, buffers over the sweep at zero
    run.span = point.span;
    run.thr_mid = point.mid;
    run.point = point.volts;
    std::size_t first = plan.periods, last = 0;
    for (std::size_t m = 0; m < plan.periods; ++m)
        if (plan.bank[0].period[m].role == Role::sweep) {
            first = std::min(first, m);
            last = std::max(last, m);
        }
    const double from = timing.edge(0, first), to = timing.edge(0, last);
    const double mid = time_mean(table.signal(col_mid), from, to);
    const std::array<std::size_t, 4> buffer = {col_bep, col_ben, col_bop, col_bon};
    for (int b = 0; b < 2; ++b)
        run.buffer_cm[b] = (time_mean(table.signal(buffer[2 * b]), from, to) + time_mean(table.signal(buffer[2 * b + 1]), from, to)) / 2 - mid;
    for (int slot = 0; slot < trim::slots; ++slot)
        run.gain[slot] = trim::threshold_gain(run.result, slot);

    // DAC outputs and codes just before each bank's edge that follows each
    // checked period, after the bank's last kick has settled
    for (std::size_t m : check_periods(plan)) {
        std::array<int, trim::slots> codes;
        std::array<double, trim::slots> preset;
        for (int slot = 0; slot < trim::slots; ++slot) {
            const double at = banks[bank_of(slot)].edge.at(m + 1) - 3e-12;
            codes[slot] = static_cast<int>(std::lround(lane::sample(table.signal(col_code + slot), at)));
            preset[slot] = lane::sample(table.signal(col_dac + slot), at);
        }
        run.checked_codes.push_back(codes);
        run.checked_preset.push_back(preset);
    }
}

// Settled DAC outputs at the checked codes of one run from the DACs' own
// operating points with the run's own mismatch, against the preset values.
// Each operating point starts from the seed's own at code 128 (from scratch,
// seed 9's failed at tt) and carries the transient's 1e12 ohm node shunt
// (without it, seed 1's first one failed at tt).
double dac_preset_error(const Run& run, const Setup& setup) {
    const Corner folder = subfolder(run.corner, "dac_check");
    write_driver(folder, "");
    std::ostringstream deck;
    deck << lead_blocks(folder, setup.cells) << fixed_codes(run.checked_codes.front()) << buffer_lines
         << source_lines(setup.common_mode) << ".option klu rshunt=1e12\n";
    deck << nodesets(run.point, lead_nodes) << ".control\n";
    std::array<int, trim::slots> present = run.checked_codes.front();
    for (std::size_t c = 0; c < run.checked_codes.size(); ++c) {
        for (int slot = 0; slot < trim::slots; ++slot) {
            const int code = run.checked_codes[c][slot];
            for (int bit = 0; bit < 8; ++bit)
                if (((code >> bit) & 1) != ((present[slot] >> bit) & 1))
                    deck << "alter vc_" << slot_name(slot) << "_" << bit << " dc = " << fmt((code >> bit) & 1 ? run.corner.vdd : 0)
                         << "\n";
            present[slot] = code;
        }
        deck << "op\n";
        for (int slot = 0; slot < trim::slots; ++slot)
            deck << "let trim_dac_" << c << "_" << slot_name(slot) << " = v(refp_" << slot_name(slot) << ")-v(refn_"
                 << slot_name(slot) << ")\nprint trim_dac_" << c << "_" << slot_name(slot) << "\n";
    }
    deck << "echo LANE_DONE\n.endc\n.end\n";
    const std::string log = run_ngspice(folder, "dac_check", deck.str());
    double worst = 0;
    for (std::size_t c = 0; c < run.checked_codes.size(); ++c)
        for (int slot = 0; slot < trim::slots; ++slot) {
            const double settled = log_value(log, "trim_dac_" + std::to_string(c) + "_" + slot_name(slot), "dac_check");
            worst = std::max(worst, std::fabs(run.checked_preset[c][slot] - settled));
        }
    return worst;
}

// ============================================================================
// Report
// ============================================================================

std::string trip_text(const trim::Trip& trip) {
    if (!std::isfinite(trip.value))
        return "-";
    return (trip.beyond == trim::Beyond::below ? "<" : trip.beyond == trim::Beyond::above ? ">" : "") + fmt(trip.value * 1e3);
}

std::string mv_text(const trim::Residual& residual) {
    return (residual.bound ? ">" : "") + fmt(std::fabs(residual.value) * 1e3);
}

// One row a run; a run that failed gets a comment line with the reason
void write_table(const Corner& corner, const std::vector<Run>& runs, const std::vector<std::string>& failures,
                 const std::vector<bool>& done) {
    std::ostringstream out;
    out << "# run";
    for (const char* name : slot_names)
        out << " code_" << name;
    for (const char* name : slot_names)
        out << " toggle_" << name;
    for (const char* name : slot_names)
        out << " zero_" << name << "_mv";
    for (int slot = 0; slot < trim::slots; ++slot)
        for (int level = 0; level < 4; ++level)
            if (trim::uses_level(slot, level))
                out << " level" << level << "_" << slot_name(slot);
    for (int slot = 0; slot < trim::slots; ++slot)
        if (slot != trim::error_slot)
            out << " cal_" << slot_name(slot) << " trip_" << slot_name(slot) << "_mv mapped_" << slot_name(slot);
    for (const char* name : slot_names)
        out << " gain_" << name;
    out << " span_mv thr_mid_mv cm_even_mv cm_odd_mv worst_mv mapped_worst_mv\n";
    for (std::size_t k = 0; k < runs.size(); ++k) {
        if (!done[k]) {
            out << "# " << runs[k].name << " failed: " << failures[k] << "\n";
            continue;
        }
        const Run& run = runs[k];
        const trim::RunResult& result = run.result;
        out << run.name;
        for (const trim::SlotResult& slot : result.slot)
            out << " " << slot.zero;
        for (const trim::SlotResult& slot : result.slot)
            out << " " << slot.toggle;
        for (const trim::SlotResult& slot : result.slot)
            out << " " << trip_text(slot.zero_trip);
        for (int slot = 0; slot < trim::slots; ++slot)
            for (int level = 0; level < 4; ++level)
                if (trim::uses_level(slot, level))
                    out << " " << (result.slot[slot].edge[level] ? "!" : "") << result.slot[slot].found[level];
        for (int slot = 0; slot < trim::slots; ++slot)
            if (slot != trim::error_slot)
                out << " " << result.slot[slot].calibrated << " " << trip_text(result.slot[slot].trip) << " "
                    << trim::mapped_code(result, slot);
        for (double gain : run.gain)
            out << " " << (std::isfinite(gain) ? fmt(gain) : "-");
        out << " " << fmt(run.span * 1e3) << " " << fmt(run.thr_mid * 1e3) << " " << fmt(run.buffer_cm[0] * 1e3) << " "
            << fmt(run.buffer_cm[1] * 1e3) << " "
            << mv_text(trim::worst_of(trim::run_residuals(result))) << " " << mv_text(trim::worst_of(trim::mapped_residuals(result)))
            << "\n";
    }
    write_text(corner.folder + "/trim_table.txt", out.str());
}

double lowest(const std::vector<double>& values) { return *std::min_element(values.begin(), values.end()); }
double highest(const std::vector<double>& values) { return *std::max_element(values.begin(), values.end()); }

// Figures over the seeds
void print_figures(const std::vector<const Run*>& seeds, double sigma_fin, double preset_error, const Setup& setup) {
    std::vector<trim::Residual> residuals, mapped;
    std::vector<trim::RunResult> results;
    std::vector<double> raw;
    int code_min = trim::code_high, code_max = trim::code_low, beyond = 0, toggles = 0, wide = 0, edges = 0, retried = 0;
    double widest_gap = 0;
    for (const Run* run : seeds) {
        results.push_back(run->result);
        retried += run->retried ? 1 : 0;
        for (int slot = 0; slot < trim::slots; ++slot) {
            const trim::SlotResult& result = run->result.slot[slot];
            for (const trim::Trip* trip : {&result.zero_trip, &result.trip}) {
                beyond += trip->beyond != trim::Beyond::none ? 1 : 0;
                if (trip->spread > 0) {
                    ++wide;
                    widest_gap = std::max(widest_gap, 2 * trip->spread);
                }
            }
            for (int level = 0; level < 4; ++level)
                edges += result.edge[level] ? 1 : 0;
            raw.push_back(trim::raw_offset(result.zero, trim::code_step));
            code_min = std::min(code_min, result.zero);
            code_max = std::max(code_max, result.zero);
            toggles += result.toggle ? 0 : 1;
        }
        for (const trim::Residual& residual : trim::run_residuals(run->result))
            residuals.push_back(residual);
        for (const trim::Residual& residual : trim::mapped_residuals(run->result))
            mapped.push_back(residual);
    }
    trim::require_distinct(results);
    const trim::Residual worst = trim::worst_of(residuals);
    const trim::Residual worst_zero = trim::worst_of(trim::of_kind(residuals, trim::Kind::zero));
    const trim::Residual worst_calibrated = trim::worst_of(trim::of_kind(residuals, trim::Kind::calibrated));
    const trim::Residual worst_mapped = trim::worst_of(mapped);
    std::vector<double> calibrated_values;
    for (const trim::Residual& residual : trim::of_kind(residuals, trim::Kind::calibrated))
        calibrated_values.push_back(residual.value);
    std::vector<double> mapped_values;
    for (const trim::Residual& residual : mapped)
        mapped_values.push_back(residual.value);

    std::cout << "worst_mv = " << fmt(std::fabs(worst.value) * 1e3) << "\n"
              << "runs = " << seeds.size() << "\n"
              << "sigma_fin_mv = " << fmt(sigma_fin * 1e3) << "\n"
              << "worst_seed = " << worst.seed << "\n"
              << "worst_slicer = " << worst.slicer << "\n"
              << "worst_is_calibrated = " << (worst.kind == trim::Kind::calibrated ? 1 : 0) << "\n"
              << "worst_is_bound = " << (worst.bound ? 1 : 0) << "\n"
              << "worst_zero_mv = " << fmt(std::fabs(worst_zero.value) * 1e3) << "\n"
              << "worst_calibrated_mv = " << fmt(std::fabs(worst_calibrated.value) * 1e3) << "\n"
              << "calibrated_sigma_mv = " << fmt(trim::sigma(calibrated_values) * 1e3) << "\n"
              << "mapped_worst_mv = " << fmt(std::fabs(worst_mapped.value) * 1e3) << "\n"
              << "mapped_sigma_mv = " << fmt(trim::sigma(mapped_values) * 1e3) << "\n"
              << "mapped_worst_seed = " << worst_mapped.seed << "\n"
              << "mapped_worst_slicer = " << worst_mapped.slicer << "\n"
              << "beyond_search = " << beyond << "\n"
              << "level_codes_at_window_edge = " << edges << "\n"
              << "toggle_missing = " << toggles << "\n"
              << "wide_trips = " << wide << "\n"
              << "retried_runs = " << retried << "\n"
              << "widest_gap_mv = " << fmt(widest_gap * 1e3) << "\n"
              << "buffer_gain = " << fmt(setup.gain) << "\n";

    // Threshold gains
    for (int slot = 0; slot < trim::slots; ++slot) {
        const std::string name = slot_name(slot);
        std::vector<double> gains, relative;
        for (const Run* run : seeds) {
            if (std::isfinite(run->gain[slot]))
                gains.push_back(run->gain[slot]);
            if (slot != trim::error_slot && std::isfinite(run->gain[slot]) && std::isfinite(run->gain[trim::error_slot]))
                relative.push_back(run->gain[slot] / run->gain[trim::error_slot] - 1);
        }
        if (!gains.empty())
            std::cout << "gain_mean_" << name << " = " << fmt(trim::mean(gains)) << "\n"
                      << "gain_min_" << name << " = " << fmt(lowest(gains)) << "\n"
                      << "gain_max_" << name << " = " << fmt(highest(gains)) << "\n";
        if (relative.size() >= 2)
            std::cout << "gain_vs_error_sigma_pct_" << name << " = " << fmt(trim::sigma(relative) * 100) << "\n";
        std::cout << "gain_seeds_" << name << " = " << gains.size() << "\n";
    }

    // Ladder and buffers
    std::vector<double> spans, mids, cm_even, cm_odd;
    for (const Run* run : seeds) {
        spans.push_back(run->span);
        mids.push_back(run->thr_mid);
        cm_even.push_back(run->buffer_cm[0]);
        cm_odd.push_back(run->buffer_cm[1]);
    }
    auto worst_signed = [](const std::vector<double>& values) {
        return std::fabs(lowest(values)) > std::fabs(highest(values)) ? lowest(values) : highest(values);
    };
    std::cout << "span_min_mv = " << fmt(lowest(spans) * 1e3) << "\n"
              << "span_max_mv = " << fmt(highest(spans) * 1e3) << "\n"
              << "thr_mid_min_mv = " << fmt(lowest(mids) * 1e3) << "\n"
              << "thr_mid_max_mv = " << fmt(highest(mids) * 1e3) << "\n"
              << "cm_even_worst_mv = " << fmt(worst_signed(cm_even) * 1e3) << "\n"
              << "cm_odd_worst_mv = " << fmt(worst_signed(cm_odd) * 1e3) << "\n"
              << "trim_code_min = " << code_min << "\n"
              << "trim_code_max = " << code_max << "\n"
              << "raw_offset_sigma_mv = " << fmt(trim::sigma(raw) * 1e3) << "\n"
              << "dac_preset_error_uv = " << fmt(preset_error * 1e6) << "\n";
}

}  // namespace

int main() {
    try {
        const Corner corner = read_corner();
        const Plan plan = trim::trim_plan();
        const std::string netlist = corner.folder + "/cells_mismatch.spice";
        const std::string cells = read_text(corner.netlist);
        write_text(netlist, with_mismatch(cells, mismatch_sigma));
        const Setup setup = corner_setup(corner, cells);

        std::vector<Run> runs(seed_count);
        std::vector<std::string> failures(runs.size());
        std::vector<bool> done(runs.size(), false);
        for (std::size_t k = 0; k < runs.size(); ++k) {
            char folder[32];
            std::snprintf(folder, sizeof folder, "seed_%02zu", k + 1);
            runs[k].corner = subfolder(corner, folder);
            runs[k].corner.seed = static_cast<int>(k + 1);
            runs[k].corner.netlist = netlist;
            runs[k].name = std::to_string(k + 1);
        }
        std::mutex progress;
        double preset_error = std::numeric_limits<double>::quiet_NaN();
        auto report = [&](bool failed) {
            write_table(corner, runs, failures, done);
            std::vector<const Run*> seeds;
            for (std::size_t k = 0; k < runs.size(); ++k)
                if (done[k])
                    seeds.push_back(&runs[k]);
            if (!failed || seeds.size() >= 2)
                print_figures(seeds, trim::sigma_one_fin(read_text(netlist)), preset_error, setup);
        };
        try {
            run_jobs(runs.size(), workers, [&](std::size_t k) {
                try {
                    run_plan(runs[k], plan, setup);
                    if (k == 0)
                        preset_error = dac_preset_error(runs[0], setup);
                } catch (const std::exception& error) {
                    failures[k] = error.what();
                    throw;
                }
                done[k] = true;
                std::lock_guard<std::mutex> hold(progress);
                std::cerr << "trim_bench: seed " << runs[k].name << " done\n";
            });
        } catch (const std::exception& error) {
            std::cerr << "trim_bench: " << error.what() << "\n";
            try {
                report(true);
            } catch (const std::exception& partial) {
                std::cerr << "trim_bench: " << partial.what() << "\n";
            }
            std::cout << "cpu_minutes = " << fmt(lane::cpu_minutes_used(lane::CpuOf::children)) << "\n";
            return 1;
        }
        report(false);
        std::cout << "cpu_minutes = " << fmt(lane::cpu_minutes_used(lane::CpuOf::children)) << "\n";
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "trim_bench: " << error.what() << "\n";
        std::cout << "cpu_minutes = " << fmt(lane::cpu_minutes_used(lane::CpuOf::children)) << "\n";
        return 1;
    }
}
