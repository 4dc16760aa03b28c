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
#include <cstring>
#include <iostream>
#include <limits>
#include <mutex>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

using namespace bench;
using trim::Plan;
using trim::Role;

// ============================================================================
// Run conditions
// ============================================================================

constexpr int         seed_count     = 20;
constexpr double      mismatch_sigma = 0.025;   // V, one fin
constexpr std::size_t workers        = 2;

constexpr double      crossing      = 20e-12;   // bench clock's first rising crossing
constexpr double      read_delay    = 75e-12;   // edge to the decision read at q
constexpr double      edge_slack    = 8e-12;    // a run's edges against the corner's first run
constexpr double      closure       = 0.75e-3;  // V, last 0 to last 1 of a search
// At ss one search (seed 15) left 1.0 mV between its last 0 and 1, twice
// its last step, which a slicer monotone in its input on exact steps would
// not; the cause is not isolated. Such a trip is kept up to 2 mV, its half
// gap added to its residuals as a bound, and counted in wide_trips.
constexpr double      widest        = 2e-3;     // V
// A largest step of 5 ps halves the run time of 2 ps. The threshold gains
// then read 1.2 % lower at tt, and the differences between slicers agree
// within 0.01 mV.
constexpr const char* run_max_step   = "5p";
constexpr const char* retry_max_step = "4p";

// Fixture times after each edge of a bank. q has settled by the end of the
// evaluation phase (62.5 ps), and the next edge is at 125 ps.
constexpr double track_start  = 66e-12;    // q copied to the code bits
constexpr double change_start = 84e-12;
constexpr double change_at    = 87e-12;    // new codes

constexpr double hold_farads  = 1e-12;     // input accumulators and result holds
constexpr double bit_farads   = 0.1e-12;   // decision holds

// Ladder current of every DAC narrows the tap span: span = I x 2 x 1219 ohm
// with I the sink's current less what the DACs draw, and each DAC draws twice
// ladder_current() x span / 1 Mohm. The ratio holds at every rfactor.
constexpr double span_load = 2 * 2 * 1219.0 / 1e6;

// wrdata columns
constexpr std::size_t col_src_p = 0, col_src_n = 1, col_ck = 2, col_ckb = 3, col_q = 4;
constexpr std::size_t col_bep = 11, col_ben = 12, col_bop = 13, col_bon = 14;
constexpr std::size_t col_mid = 16, col_code = 18, col_dac = 25;
constexpr std::size_t wave_count = 32;

const std::array<const char*, 2> bank_tag   = {"e", "o"};
const std::array<const char*, 2> bank_clock = {"ck", "ckb"};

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

// Bias, ladder and DACs lead every deck, then the bank buffers, ahead of the
// slicers and the clock that the seed's DC run leaves out, because ngspice
// draws the offsets in instance order
std::string lead_blocks(const Corner& run) {
    std::ostringstream out;
    out << deck_head(run, "slicer trim")
        << "Xbias   iref vcm ib_ctle ib_vga1 ib_vga2 ib_vga3 ib_gain ib_bal ib_thr ib_bufe ib_bufo vsupply lo  rx_bias\n"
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

std::string circuit(const Corner& run, const std::string& dac_codes) {
    std::ostringstream out;
    out << lead_blocks(run) << dac_codes << buffer_lines;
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
        << "Xclk    ck8p ck8n ck ckb ck4 ck4b ck2 clk2g vsupply lo  rx_clk\n"
        << clock_lines(crossing);
    for (const char* net : {"busp", "busn", "bep", "ben", "bop", "bon", "vcm", "ib_bufe", "ib_bufo", "ib_thr", "thr_hi",
                            "thr_mid", "thr_lo", "ck", "ckb", "ck4", "ck4b", "ck2", "clk2g", "q_dum"})
        out << "Cw_" << net << " " << net << " 0 {1f*wire}\n";
    return out.str();
}

std::string source_lines(double common_mode) {
    return "Vsrc_p  src_p 0  " + fmt(common_mode) + "\nVsrc_n  src_n 0  " + fmt(common_mode) + "\n";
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

constexpr Span probe_span  = {-20e-12, 70e-12};   // each bank's last input held, from 13 ps after its step
constexpr Span acc_span    = {78e-12, 92e-12};    // input steps and presets, while the source shows the other bank
constexpr Span dac_span    = {90e-12, 121e-12};   // DAC presets, after the code step and before the next edge
constexpr Span result_span = {95e-12, 112e-12};   // the error slicer's result held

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

// The odd bank's reading along in each period, changing at the even edges
std::string reading_along(const Timing& timing, const std::vector<double>& along) {
    std::ostringstream out;
    out << "pwl(floor((time-" << fmt(timing.first[0]) << ")/" << fmt(clock_period) << "),-1,0";
    for (std::size_t m = 0; m < along.size(); ++m)
        out << (m % 8 == 0 ? "\n+ " : "") << "," << m << "," << fmt(along[m]);
    return out.str() + ")";
}

// Code phase of a period: the search, the code above its result, the result,
// then the result less 50 and plus 50
int phase_of(const trim::Period& period) {
    switch (period.role) {
    case Role::lead:
    case Role::code_test:
        return 0;
    case Role::toggle_up:
        return 1;
    case Role::toggle_down:
        return 2;
    default:
        return period.setting == trim::setting_zero ? 2 : period.setting == 0 ? 3 : 4;
    }
}

constexpr std::array<int, 5> phase_offset = {0, 1, 0, -50, 50};

bool code_changes(const trim::BankPlan& bank, std::size_t m) {
    const trim::Period& next = bank.period[m];
    if (next.role == Role::code_test)
        return next.bit < trim::code_bits - 1;
    return phase_of(next) != phase_of(bank.period[m - 1]);
}

std::string code_sum(const std::string& prefix, const std::string& scale = "") {
    std::ostringstream out;
    out << "(";
    for (int bit = 7; bit >= 0; --bit)
        out << (bit < 7 ? "+" : "") << (1 << bit) << "*v(" << prefix << bit << ")" << scale;
    out << ")";
    return out.str();
}

// The seed's own operating point at code 128 of bias, ladder, DACs and bank
// buffers on the bench source, which lead every run's circuit, so that
// ngspice draws their offsets as there. Each DAC output sits behind about
// 1 Mohm on 150 fF, so the transient cannot settle it and takes it from here,
// and the bias and buffers would take a nanosecond to settle from the
// corner's operating point without mismatch.
struct DcPoint {
    trim::NodeVolts volts;
    std::array<double, trim::slots> refp{}, refn{};   // V
    double hi   = 0;                                  // V, thr_hi
    double span = 0;                                  // V, thr_hi - thr_lo
    double mid  = 0;                                  // V, thr_mid
    std::string draws;
};

// The offsets drawn for a few devices of the bias, ladder, last DAC and odd
// buffer, which the DC run and the transient must agree on
std::string draw_lines() {
    const std::array<const char*, 4> devices = {"xbias.xref1.n1", "xbias.xthr1.n1", "xdac_err.xlp7.nn", "xbuf_o.ntailn"};
    std::ostringstream out;
    for (std::size_t k = 0; k < devices.size(); ++k)
        out << "let draw" << k << " = @n." << devices[k] << "[delvtrand]\n";
    out << "echo TRIM_DRAWS =";
    for (std::size_t k = 0; k < devices.size(); ++k)
        out << " $&draw" << k;
    return out.str() + "\n";
}

std::string drawn(const std::string& log, const std::string& run) {
    const auto at = log.find("TRIM_DRAWS = ");
    if (at == std::string::npos)
        throw std::runtime_error(run + " printed no draws");
    return log.substr(at, log.find('\n', at) - at);
}

DcPoint dc_point(const Corner& run, double common_mode) {
    std::array<int, trim::slots> codes;
    codes.fill(trim::code_zero);
    std::ostringstream deck;
    deck << lead_blocks(run) << fixed_codes(codes) << buffer_lines << source_lines(common_mode) << ".control\nop\nset width=1000\nprint all > point.txt\n" << (run.seed > 0 ? draw_lines() : "")
         << "echo LANE_DONE\n.endc\n.end\n";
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
    return point;
}

// The bench's fixture around the real circuit. Each slicer's code comes from
// its own decisions: the search copies q into one hold a bit, and later codes
// are that result plus a phase offset. A code step moves a DAC's settled
// outputs at once, which its 150 ns output time constant would not, so every
// DAC node is preset at each code step, in the bank's precharge phase, to its
// settled value: the R-2R ladder's own solution on the tap span, the span
// narrowed by every DAC's ladder current at its code, and refp and refn
// referred to the DACs' own operating point at code 128. The shared input is two
// accumulators, one a bank, each stepped by its searched slicer's q, and the
// source shows each bank its own accumulator around that bank's edges.
std::string fixture(const Plan& plan, const Timing& timing, const DcPoint& point, double common_mode, double vdd) {
    std::ostringstream out;
    const std::string v = fmt(vdd), half = fmt(vdd / 2), span0 = fmt(point.span);
    out << "Vone one 0 1\n";

    // Code windows of each bank
    for (int b = 0; b < 2; ++b) {
        const trim::BankPlan& bank = plan.bank[b];
        const std::string tag = bank_tag[b];
        std::array<double, 5> phase_start, phase_end;
        phase_start.fill(-1);
        phase_end.fill(-1);
        phase_start[0] = 0;
        std::vector<double> dac(plan.periods, 0);
        dac[0] = 1;
        for (std::size_t m = 0; m < plan.periods; ++m) {
            const double edge = timing.edge(b, m);
            const trim::Period& period = bank.period[m];
            if (period.role == Role::code_test)
                out << "Btrack_" << tag << period.bit << " w_track_" << tag << period.bit << " 0  V = "
                    << window(edge + track_start, edge + change_start) << "\n";
            // A bank is preset again after the other bank's code step, which
            // comes half a period later and moves the span
            const trim::BankPlan& other = plan.bank[1 - b];
            if (m + 1 < plan.periods && (b == 0 ? m > 0 && code_changes(other, m) : code_changes(other, m + 1)))
                dac[m] = 1;
            if (m + 1 < plan.periods && code_changes(bank, m + 1)) {
                const trim::Period& next = bank.period[m + 1];
                if (next.role == Role::code_test)
                    out << "Btrial_" << tag << next.bit << " w_trial_" << tag << next.bit << " 0  V = " << step_at(edge + change_at)
                        << "\n";
                const int from = phase_of(period), to = phase_of(next);
                if (from != to) {
                    phase_end[from] = edge + change_at;
                    phase_start[to] = edge + change_at;
                }
                dac[m] = 1;
            }
        }
        out << "Vtrial_" << tag << "7 w_trial_" << tag << "7 0  1\n";
        for (int p = 0; p < 5; ++p) {
            if (phase_start[p] < 0)
                throw std::logic_error("code phase " + std::to_string(p) + " never starts");
            const std::string opened = p == 0 ? "1" : step_at(phase_start[p]);
            const std::string closed = phase_end[p] < 0 ? "0" : step_at(phase_end[p]);
            out << "Bphase_" << tag << p << " w_phase_" << tag << p << " 0  V = " << opened << "-" << closed << "\n";
        }
        out << "Bdac_" << tag << " w_dac_" << tag << " 0  V = " << per_period(timing, b, dac_span, dac) << "\n";
    }

    // Code bits of each slicer
    for (int slot = 0; slot < trim::slots; ++slot) {
        const std::string name = slot_name(slot), tag = bank_tag[bank_of(slot)];
        for (int bit = 0; bit < trim::code_bits; ++bit) {
            const std::string hold_node = "s_" + name + "_" + std::to_string(bit);
            out << "C" << hold_node << " " << hold_node << " 0  " << fmt(bit_farads) << "\n"
                << "R" << hold_node << " " << hold_node << " one  1e12\n"
                << "B" << hold_node << " 0 " << hold_node << "  I = 0.05*v(w_track_" << tag << bit << ")*(0.5+0.5*tanh((v(q_"
                << name << ")-" << half << ")/0.02) - v(" << hold_node << "))\n";
        }
        // The result stays inside each bit's expression: as a node of its
        // own its steps during the search stop the transient converging.
        std::string result = "(";
        for (int bit = 7; bit >= 0; --bit)
            result += (bit < 7 ? "+" : "") + std::to_string(1 << bit) + "*floor(v(s_" + name + "_" + std::to_string(bit) + ")+0.5)";
        result += ")";
        for (int bit = 0; bit < trim::code_bits; ++bit) {
            out << "Bc_" << name << "_" << bit << " c_" << name << "_" << bit << " 0  V = " << v << "*(v(w_phase_" << tag
                << "0)*v(w_trial_" << tag << bit << ")*v(s_" << name << "_" << bit << ")";
            for (int p = 1; p < 5; ++p) {
                const std::string code = "min(max(" + result + "+(" + std::to_string(phase_offset[p]) + "),0),255)";
                out << "\n+ + v(w_phase_" << tag << p << ")*(floor(" << code << "/" << (1 << bit) << ")-2*floor(" << code << "/"
                    << (2 << bit) << "))";
            }
            out << ")\n";
        }
        out << "Bcode_" << name << " code_" << name << " 0  V = " << code_sum("c_" + name + "_", "/" + v) << "\n";
    }

    // Tap span at the present codes. Each ladder's current is a quadratic in
    // its bits, which stays smooth where a table of the codes would kink.
    const trim::LadderModel refp_ladder = trim::ladder_model(false);
    out << "Bspan span 0  V = " << span0 << "*(1+" << fmt(span_load * trim::slots * trim::ladder_current(trim::code_zero)) << ")/(1+"
        << fmt(span_load) << "*(0";
    for (int slot = 0; slot < trim::slots; ++slot)
        for (int bit = 0; bit < trim::code_bits; ++bit) {
            const std::string b = "v(c_" + slot_name(slot) + "_" + std::to_string(bit) + ")/" + v;
            out << "\n+ +" << b << "*(0.5";
            for (int other = 0; other < trim::code_bits; ++other)
                out << "-" << fmt(refp_ladder.weight[bit][other] / 2) << "*v(c_" << slot_name(slot) << "_" << other << ")/" << v;
            out << ")";
        }
    out << "))\n";

    // DAC presets
    const std::array<trim::LadderModel, 2> ladder = {trim::ladder_model(false), trim::ladder_model(true)};
    for (int slot = 0; slot < trim::slots; ++slot) {
        const std::string name = slot_name(slot), window_node = "v(w_dac_" + std::string(bank_tag[bank_of(slot)]) + ")";
        const std::string code = "v(code_" + name + ")";
        out << "Bpre_p_" << name << " 0 refp_" << name << "  I = 0.1*" << window_node << "*(" << fmt(point.refp[slot]) << "+0.5*"
            << span0 << "-v(span)*(1-" << code << "/256) - v(refp_" << name << "))\n"
            << "Bpre_n_" << name << " 0 refn_" << name << "  I = 0.1*" << window_node << "*(" << fmt(point.refn[slot]) << "+0.5*"
            << span0 << "-v(span)*" << code << "/256 - v(refn_" << name << "))\n";
        for (int side = 0; side < 2; ++side)
            for (int k = 0; k < 7; ++k) {
                const std::string node = "xdac_" + name + "." + (side ? "n" : "p") + std::to_string(k);
                out << "Bpre_" << (side ? "n" : "p") << k << "_" << name << " 0 " << node << "  I = 1e-4*" << window_node
                    << "*(" << fmt(point.hi) << "-v(span)*(1-(" << fmt(ladder[side].offset[k]);
                for (int bit = 0; bit < 8; ++bit)
                    out << "+" << fmt(ladder[side].weight[k][bit]) << "*v(c_" << name << "_" << bit << ")/" << v;
                out << ")) - v(" << node << "))\n";
            }
    }

    // Input searches. Each step presets the accumulator to the held last
    // input plus or minus the step, so that no step's error carries into the
    // next; an integrated step came out 1.7 % short with 5 ps time steps.
    std::vector<std::vector<double>> drive(trim::slots, std::vector<double>(plan.periods, 0));
    std::array<std::vector<double>, 2> stepping, absolute, centre, shared;
    std::string result_window = "0";
    for (int b = 0; b < 2; ++b) {
        const trim::BankPlan& bank = plan.bank[b];
        for (auto* values : {&stepping[b], &absolute[b], &centre[b], &shared[b]})
            values->assign(plan.periods, 0);
        for (std::size_t s = 0; s < bank.segment.size(); ++s) {
            const trim::Segment& segment = bank.segment[s];
            const int before = segment.first - 1;
            if (!segment.on_error) {
                absolute[b][before] = 1;
                centre[b][before] = segment.centre;
            } else if (b == 1 || bank.segment[s - 1].slot != trim::error_slot)
                shared[b][before] = 1;
            for (int t = 0; t < segment.tests; ++t) {
                if (t + 1 < segment.tests || segment.estimate) {
                    drive[segment.slot][segment.first + t] = trim::step_after(segment, t);
                    stepping[b][segment.first + t] = 1;
                }
                if (t + 1 == segment.tests && segment.estimate) {
                    const double edge = timing.edge(b, segment.first + t);
                    result_window += "+" + window(edge + result_span.from, edge + result_span.to);
                }
            }
        }
    }
    for (int b = 0; b < 2; ++b) {
        const std::string tag = bank_tag[b], acc = "acc_" + tag, probe = "probe_" + tag;
        std::ostringstream steps;
        for (int slot : plan.bank[b].slots)
            if (std::any_of(drive[slot].begin(), drive[slot].end(), [](double step) { return step != 0; }))
                steps << "\n+ + (" << per_period(timing, b, acc_span, drive[slot]) << ")*tanh((" << half << "-v(q_" << slot_name(slot)
                      << "))/0.02)";
        out << "C" << probe << " " << probe << " 0  " << fmt(hold_farads) << "\n"
            << "R" << probe << " " << probe << " 0  1e12\n"
            << "B" << probe << " 0 " << probe << "  I = 0.5*(" << per_period(timing, b, probe_span, std::vector<double>(plan.periods, 1))
            << ")*(v(" << acc << ")-v(" << probe << "))\n"
            << "C" << acc << " " << acc << " 0  " << fmt(hold_farads) << "\n"
            << "R" << acc << " " << acc << " 0  1e12\n"
            << "Bpre_" << tag << " 0 " << acc << "  I = 0.8*((" << per_period(timing, b, acc_span, stepping[b]) << ")*(v(" << probe
            << ")-v(" << acc << "))" << steps.str() << "\n+ + " << per_period(timing, b, acc_span, centre[b]) << "\n+ - ("
            << per_period(timing, b, acc_span, absolute[b]) << ")*v(" << acc << ")\n+ + ("
            << per_period(timing, b, acc_span, shared[b]) << ")*(v(result)-v(" << acc << ")))\n";
    }

    // The source shows the even accumulator around even edges and the odd one
    // around odd edges, switching 31 ps after each edge, and the even one
    // throughout while the odd bank reads along. The reading-along value
    // changes at the even edges, where the odd accumulator is not shown.
    std::vector<double> along(plan.periods, 0);
    for (std::size_t m = 0; m < plan.periods; ++m)
        along[m] = plan.bank[1].period[m].role == Role::along ? 1 : 0;
    const std::string alternate =
        "(0.5+0.5*tanh(10*cos(" + fmt(2 * M_PI / clock_period) + "*(time-" + fmt(timing.first[0]) + "))))";
    out << "Cresult result 0  " << fmt(hold_farads) << "\n"
        << "Rresult result 0  1e12\n"
        << "Bresult 0 result  I = (" << result_window << ")*(v(acc_e)-v(result))\n"
        << "Bselect w_select 0  V = " << alternate << "+(1-" << alternate << ")*" << reading_along(timing, along) << "\n"
        << "Bsrc_p  src_p 0  V = " << fmt(common_mode) << " + 0.5*(v(w_select)*v(acc_e)+(1-v(w_select))*v(acc_o))\n"
        << "Bsrc_n  src_n 0  V = " << fmt(common_mode) << " - 0.5*(v(w_select)*v(acc_e)+(1-v(w_select))*v(acc_o))\n";
    return out.str();
}

// ============================================================================
// Runs
// ============================================================================

struct Run {
    Corner              corner;
    std::string         name;      // "reference" or the seed
    trim::RunTrips      trips;
    std::array<double, 2> buffer_cm{};   // V, each bank buffer's output common mode less thr_mid
    double              span    = 0;     // V, at the operating point
    double              thr_mid = 0;     // V, at the operating point
    std::array<double, trim::slots> gain{};
    std::array<std::array<double, trim::slots>, 5> preset{};   // V, refp - refn before each phase's last edge
    bool                retried = false;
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

// Bus common mode from the unclocked chain at gain code 32, input at the
// driver's common mode
double bus_common_mode(const Corner& corner) {
    const Corner folder = subfolder(corner, "bus");
    std::array<int, slicers> codes;
    codes.fill(trim::code_zero);
    const std::string driver = "Vdrvp   drvp  0  {vdd-0.2}\nVdrvn   drvn  0  {vdd-0.2}\n";
    const std::string analysis = ".control\nop\nlet cm = (v(busp)+v(busn))/2\necho TRIM_BUS_CM = $&cm\necho LANE_DONE\n.endc\n.end\n";
    const std::string log = run_ngspice(folder, "bus_cm", chain_circuit(folder, 32, codes, driver, false, 0) + analysis);
    return log_value(log, "TRIM_BUS_CM", "bus_cm");
}

// Corner setup: the clock flops' state from a shunted operating point, which
// every run then holds with .ic because the flops' dynamic nodes have no DC
// path, and the edges of ck and ckb in a short run at code 128
struct Setup {
    double      common_mode = 0;
    Timing      timing;
    std::string     flops;   // .ic lines of the clock flops
    trim::NodeVolts state;   // every node at the operating point
};

Setup corner_setup(const Corner& corner) {
    Setup setup;
    setup.common_mode = bus_common_mode(corner);
    const Corner folder = subfolder(corner, "timing");
    write_driver(folder, "");
    std::array<int, trim::slots> codes;
    codes.fill(trim::code_zero);
    const std::string deck = circuit(folder, fixed_codes(codes)) + source_lines(setup.common_mode);
    setup.flops = digital_state(folder, "flops", deck);
    const double stop = crossing + 3 * clock_period;
    run_ngspice(folder, "timing",
                deck + setup.flops + ".option klu\n.control\nset wr_singlescale\nset wr_vecnames\ntran 1p " + fmt(stop) + " 0 " +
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

// The transient's operating point holds every node at the seed's own
// operating point of bias, ladder, DACs and buffers, and the rest at the
// corner's operating point without mismatch, so that it converges with the
// flops and the fixture in it. Started from the corner's state alone (uic),
// a seed's bias and buffers took six to eight clock periods to settle, and
// ngspice takes no initial condition for the devices' internal nodes.
void run_plan(Run& run, const Plan& plan, const Setup& setup) {
    const Timing& timing = setup.timing;
    write_driver(run.corner, "");
    const DcPoint point = dc_point(run.corner, setup.common_mode);
    const double stop = timing.edge(1, plan.periods - 1) + read_delay + 5e-12;
    const std::regex driven(R"(^(vsupply|vbench|lo|cks_p|cks_n|src_p|src_n|c_[a-z0-9]+_[0-7])$)");
    std::ostringstream deck;
    deck << circuit(run.corner, "") << ".option klu rshunt=1e12\n" << fixture(plan, timing, point, setup.common_mode, run.corner.vdd)
         << trim::initial_conditions(setup.state, point.volts, driven);
    for (int slot = 0; slot < trim::slots; ++slot)
        for (int bit = 0; bit < trim::code_bits; ++bit)
            deck << ".ic v(s_" << slot_name(slot) << "_" << bit << ")=1\n";
    deck << ".ic v(acc_e)=0 v(acc_o)=0 v(probe_e)=0 v(probe_o)=0 v(result)=0\n";
    auto transient = [&](const char* max_step, const char* options) {
        return deck.str() + options + ".control\nset wr_singlescale\ntran 1p " + fmt(stop) + " 0 " + max_step + "\nwrdata trim_wave.txt " +
               wave_vectors() + "\n" + (run.corner.seed > 0 ? draw_lines() : "") + "echo LANE_DONE\n.endc\n.end\n";
    };

    // A slicer resolving a balanced input on a clock corner can still stop
    // the time step, though rarely (seed 6 at tt at 4.9675 ns). A run that
    // stops so is run once more with a 4 ps largest step, and a run that
    // stops again (seed 3 at ff at its first step, on node iref) once more
    // with Gear integration as well; each is counted. The stop is read from
    // the run's log, because ngspice also prints an Error line after it,
    // which names the failure first.
    auto stopped = [&](const char* name) {
        return read_text(run.corner.folder + "/" + name + ".log").find("Timestep too small") != std::string::npos;
    };
    std::string log;
    try {
        log = run_ngspice(run.corner, "trim", transient(run_max_step, ""));
    } catch (const std::runtime_error&) {
        if (!stopped("trim"))
            throw;
        run.retried = true;
        try {
            log = run_ngspice(run.corner, "trim_retry", transient(retry_max_step, ""));
        } catch (const std::runtime_error&) {
            if (!stopped("trim_retry"))
                throw;
            log = run_ngspice(run.corner, "trim_gear", transient(retry_max_step, ".options method=gear maxord=2\n"));
        }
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
    }
    run.trips = trim::read_run(plan, banks, closure, run.corner.seed, widest);

    // Ladder at the DACs' operating point, buffers over the trim-code searches
    run.span = point.span;
    run.thr_mid = point.mid;
    std::size_t first = plan.periods, last = 0;
    for (std::size_t m = 0; m < plan.periods; ++m)
        if (plan.bank[0].period[m].role == Role::search && plan.bank[0].period[m].setting == trim::setting_zero) {
            first = std::min(first, m);
            last = std::max(last, m);
        }
    const double from = timing.edge(0, first), to = timing.edge(0, last);
    const double mid = time_mean(table.signal(col_mid), from, to);
    const std::array<std::size_t, 4> buffer = {col_bep, col_ben, col_bop, col_bon};
    for (int b = 0; b < 2; ++b)
        run.buffer_cm[b] = (time_mean(table.signal(buffer[2 * b]), from, to) + time_mean(table.signal(buffer[2 * b + 1]), from, to)) / 2 - mid;
    for (int slot = 0; slot < trim::slots; ++slot)
        run.gain[slot] = trim::threshold_gain(run.trips, slot);

    // DAC outputs just before the last edge of each code phase, once both
    // banks have stepped
    for (int slot = 0; slot < trim::slots; ++slot) {
        const int b = bank_of(slot);
        const trim::BankPlan& bank = plan.bank[b];
        for (std::size_t m = 1; m < plan.periods; ++m)
            if (m + 1 == plan.periods || phase_of(bank.period[m + 1]) != phase_of(bank.period[m]))
                run.preset[phase_of(bank.period[m])][slot] = lane::sample(table.signal(col_dac + slot), timing.edge(b, m) - 3e-12);
    }
}

// Settled DAC outputs of the reference run's codes at each phase from the
// DACs' own operating points, against the preset values
double dac_preset_error(const Run& reference) {
    const Corner folder = subfolder(reference.corner, "dac_check");
    write_driver(folder, "");
    std::array<int, trim::slots> start;
    for (int slot = 0; slot < trim::slots; ++slot)
        start[slot] = trim::clamp_code(reference.trips.code[slot] + 1);
    std::ostringstream deck;
    deck << lead_blocks(folder);
    deck << fixed_codes(start) << ".control\n";
    std::array<int, trim::slots> present = start;
    for (int p = 1; p < 5; ++p) {
        for (int slot = 0; slot < trim::slots; ++slot) {
            const int code = trim::clamp_code(reference.trips.code[slot] + phase_offset[p]);
            for (int bit = 0; bit < 8; ++bit)
                if (((code >> bit) & 1) != ((present[slot] >> bit) & 1))
                    deck << "alter vc_" << slot_name(slot) << "_" << bit << " dc = " << fmt((code >> bit) & 1 ? reference.corner.vdd : 0) << "\n";
            present[slot] = code;
        }
        deck << "op\n";
        for (int slot = 0; slot < trim::slots; ++slot)
            deck << "let trim_dac_" << p << "_" << slot_name(slot) << " = v(refp_" << slot_name(slot) << ")-v(refn_" << slot_name(slot)
                 << ")\nprint trim_dac_" << p << "_" << slot_name(slot) << "\n";
    }
    deck << "echo LANE_DONE\n.endc\n.end\n";
    const std::string log = run_ngspice(folder, "dac_check", deck.str());
    double worst = 0;
    for (int p = 1; p < 5; ++p)
        for (int slot = 0; slot < trim::slots; ++slot) {
            const double settled = log_value(log, "trim_dac_" + std::to_string(p) + "_" + slot_name(slot), "dac_check");
            worst = std::max(worst, std::fabs(reference.preset[p][slot] - settled));
        }
    return worst;
}

// ============================================================================
// Report
// ============================================================================

std::string setting_name(int offset) {
    return offset < 0 ? "minus" + std::to_string(-offset) : offset > 0 ? "plus" + std::to_string(offset) : "zero";
}

std::string trip_text(const trim::Trip& trip) {
    if (!std::isfinite(trip.value))
        return "-";
    return (trip.beyond == trim::Beyond::below ? "<" : trip.beyond == trim::Beyond::above ? ">" : "") + fmt(trip.value * 1e3);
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
    for (int setting = 0; setting < 3; ++setting)
        for (int slot = 0; slot < trim::slots; ++slot)
            if (!(setting == trim::setting_zero && slot == trim::error_slot))
                out << " " << slot_name(slot) << "_" << setting_name(trim::settings[setting]) << "_mv";
    for (const char* name : slot_names)
        out << " gain_" << name;
    out << " mean_gain span_mv thr_mid_mv cm_even_mv cm_odd_mv retried worst_mv\n";
    for (std::size_t k = 0; k < runs.size(); ++k) {
        if (!done[k]) {
            out << "# " << runs[k].name << " failed: " << failures[k] << "\n";
            continue;
        }
        const Run& run = runs[k];
        out << run.name;
        for (int code : run.trips.code)
            out << " " << code;
        for (int toggle : run.trips.toggle)
            out << " " << toggle;
        for (int setting = 0; setting < 3; ++setting)
            for (int slot = 0; slot < trim::slots; ++slot)
                if (!(setting == trim::setting_zero && slot == trim::error_slot))
                    out << " " << trip_text(run.trips.trip[setting][slot]);
        std::vector<double> gains;
        for (double gain : run.gain) {
            out << " " << (std::isfinite(gain) ? fmt(gain) : "-");
            if (std::isfinite(gain))
                gains.push_back(gain);
        }
        out << " " << (gains.size() == run.gain.size() ? fmt(trim::mean(gains)) : "-") << " " << fmt(run.span * 1e3) << " "
            << fmt(run.thr_mid * 1e3) << " " << fmt(run.buffer_cm[0] * 1e3) << " " << fmt(run.buffer_cm[1] * 1e3) << " "
            << (run.retried ? 1 : 0);
        const trim::Residual worst = trim::worst_of(trim::run_residuals(run.trips, trim::reach(trim::error_tests, trim::error_step)));
        out << " " << (worst.bound ? ">" : "") << fmt(std::fabs(worst.value) * 1e3) << "\n";
    }
    write_text(corner.folder + "/trim_table.txt", out.str());
}

// Figures over the seeds, with the reference run beside them
void print_figures(const Run& reference, const std::vector<const Run*>& seeds, double sigma_fin, double preset_error) {
    const double error_reach = trim::reach(trim::error_tests, trim::error_step);
    std::vector<trim::Residual> residuals;
    std::array<std::vector<trim::Residual>, 3> by_setting;
    std::vector<trim::RunTrips> trips;
    std::vector<double> raw;
    int code_min = trim::code_high, code_max = trim::code_low, beyond = 0, toggles = 0, retried = reference.retried ? 1 : 0;
    int wide = 0;
    double widest_gap = 0;
    for (const Run* run : seeds) {
        trips.push_back(run->trips);
        retried += run->retried ? 1 : 0;
        for (const auto& setting : run->trips.trip)
            for (const trim::Trip& trip : setting) {
                beyond += trip.beyond != trim::Beyond::none ? 1 : 0;
                if (trip.spread > 0) {
                    ++wide;
                    widest_gap = std::max(widest_gap, 2 * trip.spread);
                }
            }
        for (const trim::Residual& residual : trim::run_residuals(run->trips, error_reach)) {
            residuals.push_back(residual);
            by_setting[residual.setting < 0 ? 0 : residual.setting == 0 ? 1 : 2].push_back(residual);
        }
        for (int slot = 0; slot < trim::slots; ++slot) {
            const int code = run->trips.code[slot];
            raw.push_back(trim::raw_offset(code, trim::code_step));
            code_min = std::min(code_min, code);
            code_max = std::max(code_max, code);
            toggles += run->trips.toggle[slot] ? 0 : 1;
        }
    }
    trim::require_distinct(trips);
    const trim::Residual worst = trim::worst_of(residuals);
    const Run* worst_run = nullptr;
    for (const Run* run : seeds)
        if (run->trips.seed == worst.seed)
            worst_run = run;
    double raw_worst = 0;
    for (double value : raw)
        raw_worst = std::max(raw_worst, std::fabs(value));

    std::cout << "worst_mv = " << fmt(std::fabs(worst.value) * 1e3) << "\n"
              << "runs = " << seeds.size() << "\n"
              << "sigma_fin_mv = " << fmt(sigma_fin * 1e3) << "\n"
              << "worst_seed = " << worst.seed << "\n"
              << "worst_slicer = " << worst.slicer << "\n"
              << "worst_setting = " << worst.setting << "\n"
              << "worst_is_bound = " << (worst.bound ? 1 : 0) << "\n"
              << "worst_zero_mv = " << fmt(std::fabs(trim::worst_of(by_setting[1]).value) * 1e3) << "\n"
              << "worst_minus50_mv = " << fmt(std::fabs(trim::worst_of(by_setting[0]).value) * 1e3) << "\n"
              << "worst_plus50_mv = " << fmt(std::fabs(trim::worst_of(by_setting[2]).value) * 1e3) << "\n"
              << "beyond_search = " << beyond << "\n"
              << "toggle_missing = " << toggles << "\n"
              << "retried_runs = " << retried << "\n"
              << "wide_trips = " << wide << "\n"
              << "widest_gap_mv = " << fmt(widest_gap * 1e3) << "\n";

    // Threshold gains
    std::vector<double> reference_gains;
    for (int slot = 0; slot < trim::slots; ++slot) {
        const std::string name = slot_name(slot);
        std::vector<double> gains, relative;
        for (const Run* run : seeds) {
            if (std::isfinite(run->gain[slot]))
                gains.push_back(run->gain[slot]);
            if (slot != trim::error_slot && std::isfinite(run->gain[slot]) && std::isfinite(run->gain[trim::error_slot]))
                relative.push_back(run->gain[slot] / run->gain[trim::error_slot] - 1);
        }
        std::cout << "gain_ref_" << name << " = " << fmt(reference.gain[slot]) << "\n";
        reference_gains.push_back(reference.gain[slot]);
        if (!gains.empty())
            std::cout << "gain_min_" << name << " = " << fmt(*std::min_element(gains.begin(), gains.end())) << "\n"
                      << "gain_max_" << name << " = " << fmt(*std::max_element(gains.begin(), gains.end())) << "\n";
        if (relative.size() >= 2) {
            double worst_relative = 0;
            for (double value : relative)
                worst_relative = std::max(worst_relative, std::fabs(value));
            std::cout << "gain_vs_error_sigma_pct_" << name << " = " << fmt(trim::sigma(relative) * 100) << "\n"
                      << "gain_vs_error_worst_pct_" << name << " = " << fmt(worst_relative * 100) << "\n";
        }
        std::cout << "gain_seeds_" << name << " = " << gains.size() << "\n";
    }
    double odd_against_error = 0;
    for (int slot = 3; slot < 6; ++slot)
        odd_against_error = std::max(odd_against_error, std::fabs(reference.gain[slot] / reference.gain[trim::error_slot] - 1));
    const double reference_mean = trim::mean(reference_gains);
    double mean_worst = 0;
    for (const Run* run : seeds) {
        std::vector<double> gains(run->gain.begin(), run->gain.end());
        if (std::all_of(gains.begin(), gains.end(), [](double g) { return std::isfinite(g); }))
            mean_worst = std::max(mean_worst, std::fabs(trim::mean(gains) / reference_mean - 1));
    }
    std::cout << "gain_ref_odd_vs_error_pct = " << fmt(odd_against_error * 100) << "\n"
              << "mean_gain_ref = " << fmt(reference_mean) << "\n"
              << "mean_gain_worst_pct = " << fmt(mean_worst * 100) << "\n";

    // Ladder and buffers
    std::vector<double> spans, mids;
    std::array<double, 2> cm_worst{};
    for (const Run* run : seeds) {
        spans.push_back(run->span);
        mids.push_back(run->thr_mid);
        for (int b = 0; b < 2; ++b)
            if (std::fabs(run->buffer_cm[b]) > std::fabs(cm_worst[b]))
                cm_worst[b] = run->buffer_cm[b];
    }
    std::cout << "span_ref_mv = " << fmt(reference.span * 1e3) << "\n"
              << "span_min_mv = " << fmt(*std::min_element(spans.begin(), spans.end()) * 1e3) << "\n"
              << "span_max_mv = " << fmt(*std::max_element(spans.begin(), spans.end()) * 1e3) << "\n"
              << "thr_mid_ref_mv = " << fmt(reference.thr_mid * 1e3) << "\n"
              << "thr_mid_min_mv = " << fmt(*std::min_element(mids.begin(), mids.end()) * 1e3) << "\n"
              << "thr_mid_max_mv = " << fmt(*std::max_element(mids.begin(), mids.end()) * 1e3) << "\n"
              << "cm_even_ref_mv = " << fmt(reference.buffer_cm[0] * 1e3) << "\n"
              << "cm_odd_ref_mv = " << fmt(reference.buffer_cm[1] * 1e3) << "\n"
              << "cm_even_worst_mv = " << fmt(cm_worst[0] * 1e3) << "\n"
              << "cm_odd_worst_mv = " << fmt(cm_worst[1] * 1e3) << "\n";

    // Trim codes
    if (worst_run)
        for (int slot = 0; slot < trim::slots; ++slot)
            std::cout << "trim_code_" << slot_name(slot) << " = " << worst_run->trips.code[slot] << "\n";
    std::cout << "trim_code_min = " << code_min << "\n"
              << "trim_code_max = " << code_max << "\n"
              << "raw_offset_sigma_mv = " << fmt(trim::sigma(raw) * 1e3) << "\n"
              << "raw_offset_worst_mv = " << fmt(raw_worst * 1e3) << "\n"
              << "dac_preset_error_uv = " << fmt(preset_error * 1e6) << "\n";
}

}  // namespace

int main() {
    try {
        const Corner corner = read_corner();
        const Plan plan = trim::trim_plan();
        const std::string netlist = corner.folder + "/cells_mismatch.spice";
        write_text(netlist, with_mismatch(read_text(corner.netlist), mismatch_sigma));

        const Setup setup = corner_setup(corner);

        // Run 0 is the reference without mismatch, runs 1 to 20 the seeds
        std::vector<Run> runs(seed_count + 1);
        std::vector<std::string> failures(runs.size());
        std::vector<bool> done(runs.size(), false);
        for (std::size_t k = 0; k < runs.size(); ++k) {
            char folder[32];
            std::snprintf(folder, sizeof folder, k ? "seed_%02zu" : "reference", k);
            runs[k].corner = subfolder(corner, folder);
            runs[k].corner.seed = static_cast<int>(k);
            if (k > 0)
                runs[k].corner.netlist = netlist;
            runs[k].name = k ? std::to_string(k) : "reference";
        }
        std::mutex progress;
        double preset_error = std::numeric_limits<double>::quiet_NaN();
        try {
            run_jobs(runs.size(), workers, [&](std::size_t k) {
                try {
                    run_plan(runs[k], plan, setup);
                    if (k == 0)
                        preset_error = dac_preset_error(runs[0]);
                } catch (const std::exception& error) {
                    failures[k] = error.what();
                    throw;
                }
                done[k] = true;
                std::lock_guard<std::mutex> hold(progress);
                std::cerr << "trim_bench: " << runs[k].name << " done\n";
            });
        } catch (const std::exception& error) {
            write_table(corner, runs, failures, done);
            std::cerr << "trim_bench: " << error.what() << "\n";
            std::vector<const Run*> seeds;
            for (std::size_t k = 1; k < runs.size(); ++k)
                if (done[k])
                    seeds.push_back(&runs[k]);
            try {
                if (done[0] && seeds.size() >= 2)
                    print_figures(runs[0], seeds, trim::sigma_one_fin(read_text(netlist)), preset_error);
            } catch (const std::exception& partial) {
                std::cerr << "trim_bench: " << partial.what() << "\n";
            }
            std::cout << "cpu_minutes = " << fmt(lane::cpu_minutes_used(lane::CpuOf::children)) << "\n";
            return 1;
        }
        write_table(corner, runs, failures, done);

        std::vector<const Run*> seeds;
        for (std::size_t k = 1; k < runs.size(); ++k)
            seeds.push_back(&runs[k]);
        print_figures(runs[0], seeds, trim::sigma_one_fin(read_text(netlist)), preset_error);
        std::cout << "cpu_minutes = " << fmt(lane::cpu_minutes_used(lane::CpuOf::children)) << "\n";
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "trim_bench: " << error.what() << "\n";
        std::cout << "cpu_minutes = " << fmt(lane::cpu_minutes_used(lane::CpuOf::children)) << "\n";
        return 1;
    }
}
