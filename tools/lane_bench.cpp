// ----------------------------------------------------------------------------
// lane_bench.cpp  --  transistor lane bench: characterise, run, measure
// ----------------------------------------------------------------------------

#include "lanelib.hpp"

#include <algorithm>
#include <array>
#include <climits>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

// ============================================================================
// Run conditions
// ============================================================================

constexpr double ui             = lane::symbol_period_s;
constexpr double clock_period   = 2 * ui;
constexpr double clock_edge     = 20e-12;
constexpr double pattern_start  = 100e-12;
constexpr double pattern_length = 20e-9;
constexpr double rtl_latency    = 1.7e-9;
constexpr double chain_run      = 6e-9;
constexpr double clock_run      = 1.5e-9;
constexpr int    slicers        = 7;
constexpr int    warmup_symbols = 16;
constexpr double lsb            = 2e-3;

// Largest time step of the transistor runs: a tenth of the 20 ps edges, at
// about two thirds of the run time of 1 ps
constexpr const char* max_step  = "2p";

// thr_code slots: even data lower, middle, upper, odd data lower, middle, upper, error
constexpr std::array<const char*, slicers> slot_names = {"e0", "e1", "e2", "o0", "o1", "o2", "err"};

struct Corner {
    std::string name;
    std::string header;
    std::string netlist;
    std::string root;
    std::string folder;
    double      vdd = 0;
};

std::string need_env(const char* name) {
    const char* value = std::getenv(name);
    if (!value || !*value)
        throw std::runtime_error(std::string("environment variable ") + name + " is not set");
    return value;
}

std::string absolute(const std::string& path) {
    char resolved[PATH_MAX];
    if (!realpath(path.c_str(), resolved))
        throw std::runtime_error(path + " not found");
    return resolved;
}

Corner read_corner() {
    Corner corner;
    corner.name    = need_env("SIGNOFF_CORNER");
    corner.header  = absolute(need_env("SIGNOFF_HEADER"));
    corner.netlist = absolute(need_env("SIGNOFF_NETLIST"));
    corner.folder  = absolute(need_env("SIGNOFF_DIR"));
    corner.vdd     = std::stod(need_env("SIGNOFF_VDD"));
    corner.root    = absolute(".");
    return corner;
}

// Codes and clock placement: what training hands to the lane
struct Settings {
    int                           gain_code = 32;
    std::array<int, slicers>      thr_code{78, 128, 178, 78, 128, 178, 203};
    double                        clock_delay = 0;   // s, bench CK8P crossing, first rising edge
    double                        sample_delay = 0;  // s, CK8P crossing to the even bank's sampling edge
    double                        sample_delay_odd = 0;
};

std::string fmt(double value) {
    char text[64];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

int to_code(double threshold) {
    const int code = 128 + static_cast<int>(std::lround(threshold / lsb));
    if (code < 0 || code > 255)
        throw std::runtime_error("threshold " + fmt(threshold * 1e3) + " mV lies outside the DAC range");
    return code;
}

// ============================================================================
// ngspice
// ============================================================================

std::string read_text(const std::string& path) {
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read " + path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

// Runs a deck in the corner's folder. The deck echoes LANE_DONE as its last
// act, because an aborted ngspice run can still exit with 0.
std::string run_ngspice(const Corner& corner, const std::string& name, const std::string& deck) {
    const std::string deck_path = corner.folder + "/" + name + ".sp";
    const std::string log_path  = corner.folder + "/" + name + ".log";
    {
        std::ofstream out(deck_path);
        out << deck;
        if (!out)
            throw std::runtime_error("cannot write " + deck_path);
    }
    const std::string command = "cd '" + corner.folder + "' && ngspice -b '" + name + ".sp' > '" + name + ".log' 2>&1";
    const int status = std::system(command.c_str());
    const std::string log = read_text(log_path);
    for (const char* bad : {"Error", "ERROR", "error:", "aborted", "Timestep too small"}) {
        if (log.find(bad) != std::string::npos)
            throw std::runtime_error("ngspice run " + name + " failed (" + bad + "); see " + log_path);
    }
    if (status != 0)
        throw std::runtime_error("ngspice run " + name + " exited with " + std::to_string(status) + "; see " + log_path);
    if (log.find("LANE_DONE") == std::string::npos)
        throw std::runtime_error("ngspice run " + name + " did not reach its end; see " + log_path);
    return log;
}

std::string deck_head(const Corner& corner, const std::string& title) {
    std::ostringstream out;
    out << "* lane bench: " << title << "\n"
        << ".include '" << corner.header << "'\n"
        << ".include '" << corner.netlist << "'\n"
        << ".include '" << corner.root << "/circuits/rx_lane.sp'\n"
        << ".include '" << corner.root << "/bench/trace.sp'\n"
        << ".include '" << corner.root << "/bench/driver.sp'\n\n"
        << "Vdd     vsupply 0  {vdd}\n"
        << "Vbench  vbench  0  {vdd}\n"
        << "Vlo     lo      0  0\n"
        << "Iref    vbench  iref  {10u/rfactor}\n";
    return out.str();
}

// The TSPC flops of rx_clk and rx_demux have no DC path on their dynamic
// nodes, so a deck that holds them has no operating point of its own. A first
// operating point with a 1 Mohm shunt on every node gives the flops' state,
// which the deck then holds with .ic while it finds the analog part's own
// operating point without the shunt. A 100 Mohm shunt left in the decks moved
// the chain offset by 4 mV at ss through the balancing loop's nanoampere
// branches, and at 100 Mohm this first operating point failed at tt on some
// codes. Only the flop nodes are kept from it.
std::string digital_state(const Corner& corner, const std::string& name, const std::string& circuit) {
    const std::string state = name + "_state.txt";
    run_ngspice(corner, name + "_state",
                circuit + ".option rshunt=1e6\n.control\nop\nset width=1000\nprint all > " + state +
                    "\necho LANE_DONE\n.endc\n.end\n");
    std::ifstream in(corner.folder + "/" + state);
    if (!in)
        throw std::runtime_error("the operating point of " + name + " wrote no " + state);
    const std::regex flop_node(R"(^(xlane\.)?(xclk|xdm_[a-z0-9]+)\.[a-z0-9_.]+$|^rx[0-9]+$)");
    std::ostringstream out;
    std::string line;
    std::size_t held = 0;
    while (std::getline(in, line)) {
        std::istringstream fields(line);
        std::string node, equals, value;
        if (!(fields >> node >> equals >> value) || equals != "=")
            continue;
        if (!std::regex_match(node, flop_node))
            continue;
        out << ".ic v(" << node << ")=" << fmt(std::stod(value)) << "\n";
        ++held;
    }
    if (held == 0)
        throw std::runtime_error("the operating point of " + name + " holds no flop node");
    return out.str();
}

// Circuit, the flops' state, analysis
std::string settled_deck(const Corner& corner, const std::string& name, const std::string& circuit,
                         const std::string& analysis) {
    return circuit + digital_state(corner, name, circuit) + analysis + ".end\n";
}

// Code bits as the nets vbench and lo, MSB first
std::string code_nets(int code, int bits) {
    std::string text;
    for (int bit = bits - 1; bit >= 0; --bit)
        text += ((code >> bit) & 1) ? " vbench" : " lo";
    return text;
}

std::string pattern_driver(const std::vector<int>& symbols, double vdd) {
    lane::PwlDrive drive;
    drive.common_mode = vdd - 0.2;
    drive.start_delay = pattern_start;
    std::ostringstream out;
    lane::write_pwl(out, symbols, drive, {"Vdrvp", "drvp", "0"}, {"Vdrvn", "drvn", "0"});
    return out.str();
}

// The driver's open-circuit sources, read by bench/driver.sp from the run folder
void write_driver(const Corner& corner, const std::string& sources) {
    const std::string path = corner.folder + "/driver_pattern.inc";
    std::ofstream out(path);
    out << sources;
    if (!out)
        throw std::runtime_error("cannot write " + path);
}

std::string channel_lines() {
    return "Xdrv    chp chn  driver\n"
           "Xtrace  chp chn padp padn  trace\n";
}

std::string clock_lines(double crossing) {
    const double start = crossing - clock_edge / 2;
    const double high  = clock_period / 2 - clock_edge;
    const std::string timing = fmt(start) + " " + fmt(clock_edge) + " " + fmt(clock_edge) + " " + fmt(high) + " " + fmt(clock_period);
    return "Vck8p   cks_p  0  PULSE(0 {vdd} " + timing + ")\n"
           "Vck8n   cks_n  0  PULSE({vdd} 0 " + timing + ")\n"
           "Rck8p   cks_p  ck8p  50\n"
           "Rck8n   cks_n  ck8n  50\n";
}

std::string lane_instance(const Settings& settings) {
    std::ostringstream out;
    out << "Xlane   padp padn ck8p ck8n iref\n+" << code_nets(settings.gain_code, 6) << "\n";
    for (int code : settings.thr_code)
        out << "+" << code_nets(code, 8) << "\n";
    out << "+ lo lo lo\n+";
    for (int bit = 0; bit < 28; ++bit)
        out << " rx" << bit;
    out << "\n+ clk2g vsupply lo  rx_lane\n";
    for (int bit = 0; bit < 28; ++bit)
        out << "Crx" << bit << " rx" << bit << " 0 1f\n";
    out << "Cclk2g clk2g 0 2f\n";
    return out.str();
}

// ============================================================================
// Characterisation
// ============================================================================

// The analog part of rx_lane with its own instance and net names: the gain
// chain, bank buffers, ladder and DACs at the given threshold codes, and the
// eight slicers clocked through rx_clk from a bench clock crossing at
// clock_crossing, so that their kickback is on the buffers. Unclocked, the
// slicers rest in precharge and rx_clk is left out. Gain bits are sources so
// that one run can step the code.
std::string chain_circuit(const Corner& corner, const Settings& settings, const std::string& driver, bool clocked,
                          double clock_crossing) {
    write_driver(corner, driver);
    std::ostringstream out;
    out << deck_head(corner, "analog chain");
    for (int bit = 5; bit >= 0; --bit)
        out << "Vg" << bit << " g" << bit << " 0 {vdd*gbit" << bit << "}\n.param gbit" << bit << "=" << ((settings.gain_code >> bit) & 1) << "\n";
    out << "Xbias   iref vcm ib_ctle ib_vga1 ib_vga2 ib_vga3 ib_gain ib_bal ib_thr ib_bufe ib_bufo vsupply lo  rx_bias\n"
        << "Xterm   padp padn vcm acp acn vsupply lo  rx_term\n"
        << "Xctle   acp acn lo c1p c1n vcm ib_ctle vsupply lo  rx_ctle\n"
        << "Xvga1   c1p c1n vgain v1p v1n ib_vga1 vsupply lo  rx_vga\n"
        << "Xvga2   v1p v1n vgain v2p v2n ib_vga2 vsupply lo  rx_vga\n"
        << "Xvga3   v2p v2n vgain busp busn ib_vga3 vsupply lo  rx_vga\n"
        << "Xgain   g5 g4 g3 g2 g1 g0 vgain ib_gain vsupply lo  rx_gain_dac\n"
        << "Xbal    busp busn lo lo c1p c1n ib_bal vsupply lo  rx_balance\n"
        << "Xbuf_e  busp busn bep ben ib_bufe vsupply lo  rx_slicer_buf\n"
        << "Xbuf_o  busp busn bop bon ib_bufo vsupply lo  rx_slicer_buf\n"
        << "Xsl_dum bop bon thr_mid thr_mid ckb q_dum qb_dum vsupply lo  rx_slicer\n"
        << "Xladder thr_hi thr_mid thr_lo ib_thr vsupply lo  rx_thr_ladder\n";
    if (clocked)
        out << "Xclk    ck8p ck8n ck ckb ck4 ck4b ck2 clk2g vsupply lo  rx_clk\n" << clock_lines(clock_crossing);
    else
        out << "Vck     ck   0  0\nVckb    ckb  0  0\n";
    for (int slot = 0; slot < slicers; ++slot) {
        const std::string name = slot_names[slot];
        const bool odd = name[0] == 'o';
        const std::string clock = odd ? "ckb" : "ck";
        const std::string bus = odd ? "bop bon" : "bep ben";
        out << "Xdac_" << name << code_nets(settings.thr_code[slot], 8) << " thr_hi thr_lo refp_" << name << " refn_" << name
            << " vsupply lo  rx_thr_dac\n"
            << "Xsl_" << name << " " << bus << " refp_" << name << " refn_" << name << " " << clock << " q_" << name << " qb_" << name
            << " vsupply lo  rx_slicer\n";
    }
    for (const char* net : {"padp", "padn", "acp", "acn", "c1p", "c1n", "v1p", "v1n", "v2p", "v2n", "busp", "busn", "bep", "ben",
                            "bop", "bon", "vgain", "vcm", "thr_hi", "thr_mid", "thr_lo", "ck", "ckb"})
        out << "Cw_" << net << " " << net << " 0 {1f*wire}\n";
    if (clocked)
        for (const char* net : {"ck4", "ck4b", "ck2", "clk2g"})
            out << "Cw_" << net << " " << net << " 0 {1f*wire}\n";
    out << channel_lines();
    return out.str();
}

std::string gain_params(int code) {
    std::string text;
    for (int bit = 5; bit >= 0; --bit)
        text += "alterparam gbit" + std::to_string(bit) + "=" + std::to_string((code >> bit) & 1) + "\n";
    return text + "reset\n";
}

// Low-frequency gain in dB from the loaded launch to the slicer bus
std::map<int, double> gain_curve(const Corner& corner) {
    const std::vector<int> codes = {0, 8, 16, 24, 32, 40, 48, 56, 63};
    std::ostringstream analysis;
    analysis << ".control\n";
    for (int code : codes)
        analysis << gain_params(code) << "ac lin 1 100meg 100meg\n"
                 << "let gain = vdb(busp, busn) - db(0.5)\n"
                 << "let gain0 = mean(gain)\n"
                 << "echo LANE_GAIN_" << code << " = $&gain0\n";
    analysis << "echo LANE_DONE\n.endc\n";
    const std::string driver = "Vdrvp   drvp  0  DC {vdd-0.2} AC 0.5\nVdrvn   drvn  0  DC {vdd-0.2} AC -0.5\n";
    const std::string log = run_ngspice(corner, "gain_curve",
                                        chain_circuit(corner, Settings{}, driver, false, 0) + analysis.str() + ".end\n");
    std::map<int, double> curve;
    for (int code : codes) {
        const std::string key = "LANE_GAIN_" + std::to_string(code) + " = ";
        const auto at = log.find(key);
        if (at == std::string::npos)
            throw std::runtime_error("gain_curve printed no gain at code " + std::to_string(code));
        curve[code] = std::stod(log.substr(at + key.size()));
    }
    return curve;
}

// Gain at any code, by linear interpolation in dB between characterised codes
double gain_at(const std::map<int, double>& curve, int code) {
    auto upper = curve.lower_bound(code);
    if (upper == curve.end())
        return std::prev(upper)->second;
    if (upper->first == code || upper == curve.begin())
        return upper->second;
    auto lower = std::prev(upper);
    return lower->second + (upper->second - lower->second) * (code - lower->first) / double(upper->first - lower->first);
}

int code_for_gain(const std::map<int, double>& curve, double wanted_db) {
    int best = 0;
    for (int code = 1; code < 64; ++code)
        if (std::abs(gain_at(curve, code) - wanted_db) < std::abs(gain_at(curve, best) - wanted_db))
            best = code;
    return best;
}

struct ChainEye {
    std::array<double, 4> level{};       // mean at the eye centre, V
    std::array<double, 3> lower_edge{};  // highest sample below each eye, V
    std::array<double, 3> upper_edge{};  // lowest sample above each eye, V
    double                centre = 0;    // s, best sampling instant of symbol 0
    lane::EyeResult       eye;           // on the even buffer's output
    lane::EyeResult       odd_eye;       // odd symbols on the odd buffer's output
};

// The levels and thresholds come from the even bank alone, as the error
// slicer sees them, and the odd bank shares them. With bank both, every symbol
// is read on the even buffer, for a first run whose clock is not yet placed.
ChainEye chain_eye(const Corner& corner, int gain_code, const std::vector<int>& symbols, double clock_crossing,
                   lane::Bank bank) {
    std::ostringstream analysis;
    analysis << ".control\nset wr_singlescale\n" << gain_params(gain_code)
             << "tran 1p " << fmt(chain_run) << " 0 " << max_step << "\n"
             << "wrdata chain_wave.txt v(bep) v(ben) v(bop) v(bon)\necho LANE_DONE\n.endc\n";
    Settings settings;
    settings.gain_code = gain_code;
    const std::string name = "chain_" + std::to_string(gain_code);
    run_ngspice(corner, name,
                settled_deck(corner, name, chain_circuit(corner, settings, pattern_driver(symbols, corner.vdd), true, clock_crossing),
                             analysis.str()));
    const lane::WaveTable table = lane::read_wrdata(corner.folder + "/chain_wave.txt", 4, lane::WrdataLayout::single_scale);
    const lane::Waveform even = lane::difference(table.signal(0), table.signal(1));
    const lane::Waveform odd = lane::difference(table.signal(2), table.signal(3));
    const std::size_t count = static_cast<std::size_t>((chain_run - pattern_start - 0.6e-9) / ui);
    const std::vector<int> sent(symbols.begin(), symbols.begin() + count);
    const lane::LatencyFit fit = lane::find_latency(even, sent, ui, pattern_start, pattern_start + 0.5e-9, warmup_symbols);
    ChainEye result;
    result.eye = lane::measure_eye(even, sent, ui, fit.latency, warmup_symbols, 1e-12, bank);
    result.odd_eye = lane::measure_eye(odd, sent, ui, fit.latency, warmup_symbols, 1e-12, lane::Bank::odd);
    const double phase = fit.latency + result.eye.centre_phase;
    const lane::LevelReadout readout = lane::read_levels(even, sent, ui, phase, warmup_symbols, bank);
    result.level = readout.mean;
    result.lower_edge = readout.lower_edge;
    result.upper_edge = readout.upper_edge;
    result.centre = phase;
    return result;
}

// Clock path delay from the bench CK8P crossing to the ck and ckb rising
// crossings at the slicers, with rx_lane's own loads
void clock_delays(const Corner& corner, Settings& settings) {
    write_driver(corner, "Vdrvp   drvp  0  {vdd-0.2}\nVdrvn   drvn  0  {vdd-0.2}\n");
    std::ostringstream analysis;
    analysis << ".control\nset wr_singlescale\ntran 1p " << fmt(clock_run) << " 0 " << max_step << "\n"
             << "meas tran ck_rise when v(xlane.ck)=" << fmt(corner.vdd / 2) << " rise=6\n"
             << "meas tran ckb_rise when v(xlane.ckb)=" << fmt(corner.vdd / 2) << " rise=6\n"
             << "echo LANE_CK = $&ck_rise\necho LANE_CKB = $&ckb_rise\necho LANE_DONE\n.endc\n";
    const std::string circuit = deck_head(corner, "clock path") + channel_lines() + clock_lines(clock_period) + lane_instance(settings);
    const std::string log = run_ngspice(corner, "clock_path", settled_deck(corner, "clock_path", circuit, analysis.str()));
    auto value = [&](const std::string& key) {
        const auto at = log.find(key + " = ");
        if (at == std::string::npos)
            throw std::runtime_error("clock_path measured no " + key);
        return std::stod(log.substr(at + key.size() + 3));
    };
    if (log.find("failed!") != std::string::npos)
        throw std::runtime_error("a clock_path measure failed; see " + corner.folder + "/clock_path.log");
    // Bench crossings fall on whole clock periods, so the delay is the edge time modulo the period
    settings.sample_delay = std::fmod(value("LANE_CK"), clock_period);
    settings.sample_delay_odd = std::fmod(value("LANE_CKB"), clock_period);
}

// Stand-in for training: the codes and clock phase that the logic will find
// on the model, chosen here from the chain's own characterisation
Settings characterise(const Corner& corner, const std::vector<int>& symbols, std::ostream& report) {
    Settings settings;
    clock_delays(corner, settings);

    // Gain code for a +150 mV top level, from a first run at 0 dB
    const std::map<int, double> curve = gain_curve(corner);
    const int first_code = code_for_gain(curve, 0.0);
    const ChainEye first = chain_eye(corner, first_code, symbols, clock_period, lane::Bank::both);
    if (first.level[3] <= 0.01)
        throw std::runtime_error("chain characterisation found a top level of " + fmt(first.level[3] * 1e3) + " mV");
    settings.gain_code = code_for_gain(curve, gain_at(curve, first_code) + 20 * std::log10(0.150 / first.level[3]));

    // Second run with the even sampling edge on the first run's eye centre,
    // so the slicers kick the bus where they will in the lane
    auto crossing_for = [&](double centre) {
        return std::fmod(centre - settings.sample_delay + 100 * clock_period, clock_period) + 2 * clock_period;
    };
    const ChainEye chosen = chain_eye(corner, settings.gain_code, symbols, crossing_for(first.centre), lane::Bank::even);
    settings.clock_delay = crossing_for(chosen.centre);

    // Thresholds at the middle of each eye's vertical opening; the error
    // slicer at the top level
    for (int slicer = 0; slicer < 3; ++slicer) {
        const int code = to_code((chosen.lower_edge[slicer] + chosen.upper_edge[slicer]) / 2);
        settings.thr_code[slicer] = code;
        settings.thr_code[3 + slicer] = code;
    }
    settings.thr_code[6] = to_code(chosen.level[3]);

    report << "gain_code = " << settings.gain_code << "\n";
    for (int slot = 0; slot < slicers; ++slot)
        report << "thr_code_" << slot_names[slot] << " = " << settings.thr_code[slot] << "\n";
    report << "chain_top_level_mv = " << fmt(chosen.level[3] * 1e3) << "\n"
           << "chain_eye_min_mv = " << fmt(std::min(chosen.eye.height_min, chosen.odd_eye.height_min) * 1e3) << "\n"
           << "chain_eye_even_min_mv = " << fmt(chosen.eye.height_min * 1e3) << "\n"
           << "chain_eye_odd_min_mv = " << fmt(chosen.odd_eye.height_min * 1e3) << "\n"
           << "ck_delay_ps = " << fmt(settings.sample_delay * 1e12) << "\n"
           << "ckb_delay_ps = " << fmt(settings.sample_delay_odd * 1e12) << "\n";
    return settings;
}

// ============================================================================
// Transistor lane
// ============================================================================

struct LaneResult {
    lane::CompareResult compare;
    lane::EyeResult     even_eye;
    lane::EyeResult     odd_eye;
    std::array<double, 3> height{};          // V, smaller of the two banks
    std::array<double, 3> width{};           // UI, smaller of the two banks
    double              energy = 0;
    double              phase_distance = 0;   // UI, worst bank
    std::size_t         illegal = 0;
    std::size_t         words = 0;
};

LaneResult run_lane(const Corner& corner, const Settings& settings, const std::vector<int>& symbols,
                    const std::vector<int>& pattern) {
    const double stop = pattern_start + pattern_length + rtl_latency;
    write_driver(corner, pattern_driver(symbols, corner.vdd));
    std::ostringstream analysis;
    analysis << ".control\nset wr_singlescale\ntran 1p " << fmt(stop) << " 0 " << max_step << "\n"
             << "wrdata lane_wave.txt v(xlane.bep) v(xlane.ben) v(xlane.ck) v(xlane.ckb) v(clk2g) i(vdd)";
    for (int bit = 0; bit < 28; ++bit)
        analysis << " v(rx" << bit << ")";
    analysis << " v(xlane.bop) v(xlane.bon)\necho LANE_DONE\n.endc\n";
    const std::string circuit =
        deck_head(corner, "transistor lane") + channel_lines() + clock_lines(settings.clock_delay) + lane_instance(settings);
    run_ngspice(corner, "lane", settled_deck(corner, "lane", circuit, analysis.str()));

    const lane::WaveTable table = lane::read_wrdata(corner.folder + "/lane_wave.txt", 36, lane::WrdataLayout::single_scale);
    if (table.time.empty() || table.time.back() < stop * 0.999)
        throw std::runtime_error("the lane run stopped before " + fmt(stop * 1e9) + " ns");
    LaneResult result;

    // Words at the RTL boundary, read mid-way between clk2g rising edges
    const double half = corner.vdd / 2;
    const std::vector<double> word_edges = lane::rising_crossings(table.signal(4), half, 0);
    std::vector<int> received;
    std::size_t warmup_words = 0;
    for (double edge : word_edges) {
        const double at = edge;
        if (at > table.time.back())
            break;
        const uint32_t word = lane::sample_word(table, 6, 28, at, half);
        for (const lane::SlicerDecision& decision : lane::decode_rx_word(word)) {
            received.push_back(decision.msb);
            received.push_back(decision.lsb);
            result.illegal += decision.illegal;
        }
        if (edge < pattern_start + rtl_latency)
            ++warmup_words;
        ++result.words;
    }
    result.compare = lane::compare_periodic(received, pattern, 16 * warmup_words);

    // Eyes at the slicer inputs, each bank on its own buffer's output
    const lane::Waveform even = lane::difference(table.signal(0), table.signal(1));
    const lane::Waveform odd = lane::difference(table.signal(34), table.signal(35));
    const std::size_t sent = static_cast<std::size_t>((stop - pattern_start - 0.6e-9) / ui);
    const std::vector<int> shown(symbols.begin(), symbols.begin() + std::min(sent, symbols.size()));
    const lane::LatencyFit fit = lane::find_latency(even, shown, ui, pattern_start, pattern_start + 0.5e-9, warmup_symbols);
    result.even_eye = lane::measure_eye(even, shown, ui, fit.latency, warmup_symbols, 1e-12, lane::Bank::even);
    result.odd_eye = lane::measure_eye(odd, shown, ui, fit.latency, warmup_symbols, 1e-12, lane::Bank::odd);
    for (int e = 0; e < 3; ++e) {
        result.height[e] = std::min(result.even_eye.height[e], result.odd_eye.height[e]);
        result.width[e] = std::min(result.even_eye.width[e], result.odd_eye.width[e]);
    }
    const double from = pattern_start + 1e-9;
    result.phase_distance = std::max(
        std::fabs(lane::phase_distance(lane::rising_crossings(table.signal(2), half, from), fit.latency,
                                       result.even_eye.centre_phase, ui)),
        std::fabs(lane::phase_distance(lane::rising_crossings(table.signal(3), half, from), fit.latency,
                                       result.odd_eye.centre_phase, ui)));

    // Eye data for the plots: opening against phase for each bank, and each
    // bank's bus folded on two UI
    {
        std::ofstream opening(corner.folder + "/eye_opening.txt");
        opening << "# phase_ps even_lower_mv even_middle_mv even_upper_mv odd_lower_mv odd_middle_mv odd_upper_mv\n";
        for (std::size_t k = 0; k < result.even_eye.phases.size(); ++k) {
            opening << fmt(result.even_eye.phases[k] * 1e12);
            for (const lane::EyeResult* eye : {&result.even_eye, &result.odd_eye})
                for (int e = 0; e < 3; ++e)
                    opening << " " << fmt(eye->opening[k][e] * 1e3);
            opening << "\n";
        }
        const double start = fit.latency + warmup_symbols * ui;
        for (const auto& [name, bus] : {std::pair<const char*, const lane::Waveform*>{"even", &even}, {"odd", &odd}}) {
            std::ofstream folded(corner.folder + "/eye_folded_" + name + ".txt");
            folded << "# time_ps bus_mv\n";
            for (std::size_t k = 0; k < bus->time.size(); ++k) {
                if (bus->time[k] < start)
                    continue;
                const double phase = std::fmod(bus->time[k] - fit.latency, 2 * ui);
                if (k > 0 && bus->time[k - 1] >= start && std::fmod(bus->time[k - 1] - fit.latency, 2 * ui) > phase)
                    folded << "\n";
                folded << fmt(phase * 1e12) << " " << fmt(bus->value[k] * 1e3) << "\n";
            }
            if (!folded)
                throw std::runtime_error("cannot write the eye data in " + corner.folder);
        }
        if (!opening)
            throw std::runtime_error("cannot write the eye data in " + corner.folder);
    }

    // Supply energy over the pattern
    result.energy = lane::energy_pj_per_bit(
        lane::average_power(table.signal(5), lane::CurrentSense::source_branch, corner.vdd, pattern_start + 2e-9, stop));
    return result;
}

// ============================================================================
// Bank match
// ============================================================================

// One +1 symbol in a run of -1 for each bank, an even slot first and an odd
// slot 2 ns later, through the chain with the characterised codes and clock.
// Each bank's main cursor is read at its own clock crossings.
struct BankMatch {
    lane::Cursor even;
    lane::Cursor odd;
    double       mismatch_pct = 0;
};

BankMatch bank_match(const Corner& corner, const Settings& settings) {
    constexpr std::size_t even_slot = 40, odd_slot = 73, length = 90;
    std::vector<int> symbols(length, -1);
    symbols[even_slot] = 1;
    symbols[odd_slot] = 1;

    std::ostringstream analysis;
    analysis << ".control\nset wr_singlescale\n" << gain_params(settings.gain_code)
             << "tran 1p " << fmt(chain_run) << " 0 " << max_step << "\n"
             << "wrdata pulse_wave.txt v(bep) v(ben) v(bop) v(bon) v(ck) v(ckb)\necho LANE_DONE\n.endc\n";
    run_ngspice(corner, "pulse",
                settled_deck(corner, "pulse",
                             chain_circuit(corner, settings, pattern_driver(symbols, corner.vdd), true, settings.clock_delay),
                             analysis.str()));
    const lane::WaveTable table = lane::read_wrdata(corner.folder + "/pulse_wave.txt", 6, lane::WrdataLayout::single_scale);
    if (table.time.empty() || table.time.back() < chain_run * 0.999)
        throw std::runtime_error("the pulse run stopped before " + fmt(chain_run * 1e9) + " ns");

    const double half = corner.vdd / 2;
    auto cursor = [&](std::size_t first, std::size_t clock, std::size_t slot) {
        const double launch = pattern_start + slot * ui;
        return lane::main_cursor(lane::difference(table.signal(first), table.signal(first + 1)),
                                 lane::rising_crossings(table.signal(clock), half, 0), launch, launch + 1e-9,
                                 launch - 1.2e-9, launch);
    };
    BankMatch result;
    result.even = cursor(0, 4, even_slot);
    result.odd = cursor(2, 5, odd_slot);
    result.mismatch_pct = lane::cursor_mismatch_pct(result.even.height, result.odd.height);
    return result;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        const Corner corner = read_corner();
        const double stop = pattern_start + pattern_length + rtl_latency;
        const std::size_t count = static_cast<std::size_t>(stop / ui) + 8;
        const std::vector<int> bits = lane::prbs_bits(lane::PrbsKind::prbs7, 0x7f, 2 * count);
        const std::vector<int> symbols = lane::bits_to_symbols(bits);
        const std::vector<int> pattern(bits.begin(), bits.begin() + 127);

        const std::string mode = argc > 1 ? argv[1] : "lane";
        if (mode != "lane" && mode != "banks")
            throw std::invalid_argument("unknown mode " + mode + "; the modes are lane and banks");

        std::ostringstream report;
        const Settings settings = characterise(corner, symbols, report);
        std::cout << report.str() << std::flush;

        if (mode == "banks") {
            const BankMatch match = bank_match(corner, settings);
            std::cout << "main_cursor_even_mv = " << fmt(match.even.height * 1e3) << "\n"
                      << "main_cursor_odd_mv = " << fmt(match.odd.height * 1e3) << "\n"
                      << "bank_match_pct = " << fmt(match.mismatch_pct) << "\n";
            return 0;
        }

        const LaneResult lane_result = run_lane(corner, settings, symbols, pattern);
        const auto& height = lane_result.height;
        const auto& width = lane_result.width;
        std::cout << "bit_errors = " << lane_result.compare.bit_errors << "\n"
                  << "bits_compared = " << lane_result.compare.bits_compared << "\n"
                  << "illegal_thermometer_codes = " << lane_result.illegal << "\n"
                  << "words_read = " << lane_result.words << "\n"
                  << "eye_height_lower_mv = " << fmt(height[0] * 1e3) << "\n"
                  << "eye_height_middle_mv = " << fmt(height[1] * 1e3) << "\n"
                  << "eye_height_upper_mv = " << fmt(height[2] * 1e3) << "\n"
                  << "eye_width_lower_ui = " << fmt(width[0]) << "\n"
                  << "eye_width_middle_ui = " << fmt(width[1]) << "\n"
                  << "eye_width_upper_ui = " << fmt(width[2]) << "\n"
                  << "eye_height_min_mv = " << fmt(*std::min_element(height.begin(), height.end()) * 1e3) << "\n"
                  << "eye_height_even_min_mv = " << fmt(lane_result.even_eye.height_min * 1e3) << "\n"
                  << "eye_height_odd_min_mv = " << fmt(lane_result.odd_eye.height_min * 1e3) << "\n"
                  << "energy_pj_per_bit = " << fmt(lane_result.energy) << "\n"
                  << "phase_distance_ui = " << fmt(lane_result.phase_distance) << "\n";
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "lane_bench: " << error.what() << "\n";
        return 1;
    }
}
