// ----------------------------------------------------------------------------
// lane_bench.cpp  --  transistor lane bench: characterise, run, measure
// ----------------------------------------------------------------------------

#include "lanelib.hpp"
#include "spice_bench.hpp"
#include "../model/model.hpp"

#include <algorithm>
#include <array>
#include <climits>
#include <complex>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <iterator>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <tuple>
#include <vector>

namespace {

using namespace bench;

// ============================================================================
// Run conditions
// ============================================================================

// The chain's loops start settled, so the warm-up is the latency to the rx
// words alone. At tt the first rx word free of the level before the pattern
// came 1.05 ns after its start, and the word before it had 9 of 16 bits
// wrong.
constexpr double pattern_start   = 100e-12;
constexpr double pattern_length  = 16.5e-9;   // 33 rx words after the warm-up, 528 bits
constexpr double rtl_latency     = 1.2e-9;
constexpr double symbol_span     = 21.8e-9;   // symbols made for the model's phase search and the driver
constexpr double chain_run       = 6e-9;
constexpr double clock_run       = 0.6e-9;
constexpr int    clock_edge_read = 3;
constexpr int    warmup_symbols  = 16;

// Characterisation steps side by side
constexpr std::size_t characterisation_workers = 2;

// Codes and clock placement: what training hands to the lane
struct Settings {
    int                           gain_code = 32;
    std::array<int, slicers>      thr_code = default_thr_code;
    double                        clock_delay = 0;   // s, bench CK8P crossing, first rising edge
    double                        sample_delay = 0;  // s, CK8P crossing to the even bank's sampling edge
    double                        sample_delay_odd = 0;
    double                        evaluation = 0;    // s, ck high at the slicers
    std::array<double, 2>         aperture{};        // s, each bank's clock crossing to its effective sampling instant
    double                        aperture_rise_fall = 0;   // s, larger bank's difference between step directions
    std::array<double, 2>         buffer_delay{};    // s, bus to each bank buffer's output, bank in precharge
};

// ============================================================================
// Lane decks
// ============================================================================

std::string pattern_driver(const std::vector<int>& symbols, double vdd) {
    lane::PwlDrive drive;
    drive.common_mode = vdd - 0.2;
    drive.start_delay = pattern_start;
    std::ostringstream out;
    lane::write_pwl(out, symbols, drive, {"Vdrvp", "drvp", "0"}, {"Vdrvn", "drvn", "0"});
    return out.str();
}

std::string lane_instance(const Settings& settings, const std::string& subcircuit = "rx_lane") {
    std::ostringstream out;
    out << "Xlane   padp padn ck8p ck8n iref\n+" << code_nets(settings.gain_code, 6) << "\n";
    for (int code : settings.thr_code)
        out << "+" << code_nets(code, 8) << "\n";
    out << "+ lo lo lo\n+";
    for (int bit = 0; bit < 28; ++bit)
        out << " rx" << bit;
    out << "\n+ clk2g vsupply lo  " << subcircuit << "\n";
    for (int bit = 0; bit < 28; ++bit)
        out << "Crx" << bit << " rx" << bit << " 0 1f\n";
    out << "Cclk2g clk2g 0 2f\n";
    return out.str();
}

// ============================================================================
// Characterisation
// ============================================================================

// The chain at the default codes, slicers in precharge
std::string unclocked_chain(const Corner& corner, const std::string& driver) {
    const Settings defaults;
    return chain_circuit(corner, defaults.gain_code, defaults.thr_code, driver, false, 0);
}

// rx_lane as subcircuit rx_lane_clocks without its gain chain. The chain's
// instances and the wire loads of nets that only they use are left out, and
// both bank buffers take a quiet bus at VGA3's output common mode behind the
// bus's impedance.
// Every load of rx_clk stays as in the lane, and the clock delays read the
// same to 1 fs as in the whole lane at tt.
std::string lane_without_chain(const Corner& corner, const std::string& bus_sources = "") {
    const std::set<std::string> chain = {"Xterm", "Xctle", "Xvga1", "Xvga2", "Xvga3", "Xgain", "Xbal"};
    const std::regex clock_net(R"((^|\s)(ck|ckb|ck4|ck4b|ck2|clk2g)(\s|$))");
    std::istringstream in(read_text(corner.root + "/circuits/rx_lane.sp"));
    std::vector<std::string> kept;
    std::set<std::string> dropped, used;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::vector<std::string> word{std::istream_iterator<std::string>(words), std::istream_iterator<std::string>()};
        if (!word.empty() && chain.count(word[0])) {
            if (std::regex_search(line, clock_net))
                throw std::runtime_error("rx_lane's " + word[0] + " is on a clock net, so the clock deck needs it");
            dropped.insert(word[0]);
            continue;
        }
        if (!word.empty() && word[0][0] == 'X')
            used.insert(word.begin() + 1, word.end() - 1);
        kept.push_back(line);
    }
    if (dropped.size() != chain.size())
        throw std::runtime_error("rx_lane no longer holds every gain-chain instance that the clock deck leaves out");

    // Wire loads of the remaining nets only
    std::ostringstream out;
    for (const std::string& text : kept) {
        std::istringstream words(text);
        std::string name, net;
        words >> name >> net;
        if (name.rfind("Cw_", 0) == 0 && !used.count(net))
            continue;
        if (name == ".subckt" && net == "rx_lane") {
            out << ".subckt rx_lane_clocks" << text.substr(text.find("rx_lane") + 7) << "\n";
            continue;
        }
        if (name == ".ends") {
            const std::string bus = fmt(corner.vdd - 0.18);
            if (bus_sources.empty())
                out << "Vbusp   busp_s vss  " << bus << "\nVbusn   busn_s vss  " << bus << "\n";
            else
                out << bus_sources;
            out << "Rbusp   busp_s busp {300*rfactor}\nRbusn   busn_s busn {300*rfactor}\n.ends rx_lane_clocks\n";
            continue;
        }
        out << text << "\n";
    }
    return out.str();
}

// rx_lane_clocks without the demuxes, which load neither ck, ckb nor a bank
// buffer, and with rx_clk's drivers in place of rx_clk, so that of the
// dividers only the flops on ck and ckb stay. The rx outputs and clk2g lose
// their drivers and are held at zero.
const std::regex demux(R"(^Xdm_)");
const std::regex clock_instance(R"(^Xclk\s+ck8p ck8n ck ckb ck4 ck4b ck2 clk2g vdd vss\s+rx_clk\s*$)");
const std::regex divided_load(R"(^Cw_(ck4|ck4b|ck2|clk2g)\s)");

std::string without_demuxes(const Corner& corner, const std::string& lane) {
    std::istringstream lines(lane);
    std::ostringstream out;
    out << clock_drivers_circuit(corner);
    std::string line;
    bool swapped = false;
    while (std::getline(lines, line)) {
        if (std::regex_search(line, demux) || std::regex_search(line, divided_load))
            continue;
        if (std::regex_search(line, clock_instance)) {
            out << "Xclk    ck8p ck8n ck ckb vdd vss  rx_clk_drivers\n";
            swapped = true;
            continue;
        }
        out << line << "\n";
    }
    if (!swapped)
        throw std::runtime_error("rx_lane's clock instance is not the one the clock decks replace");
    out << ".ic v(clk2g)=0\n";
    return out.str();
}

// Clock path delay from the bench CK8P crossing to the ck and ckb rising
// crossings at the slicers, with rx_lane's own loads on ck and ckb. The
// delay reads the same at every edge within 0.1 ps, so the third edge is
// taken. Without the demuxes and the dividers past their flops on ck and ckb
// the delays and ck's high time read the same to 2 fs at tt.
void clock_delays(const Corner& corner, Settings& settings) {
    write_driver(corner, "");
    const std::string edge = std::to_string(clock_edge_read);
    std::ostringstream analysis;
    analysis << ".control\nset wr_singlescale\ntran 1p " << fmt(clock_run) << " 0 " << max_step << "\n"
             << "meas tran ck_rise when v(xlane.ck)=" << fmt(corner.vdd / 2) << " rise=" << edge << "\n"
             << "meas tran ckb_rise when v(xlane.ckb)=" << fmt(corner.vdd / 2) << " rise=" << edge << "\n"
             << "meas tran ck_fall when v(xlane.ck)=" << fmt(corner.vdd / 2) << " fall=1 td=$&ck_rise\n"
             << "echo LANE_CK = $&ck_rise\necho LANE_CKB = $&ckb_rise\necho LANE_CK_FALL = $&ck_fall\necho LANE_DONE\n.endc\n";
    const std::string circuit = deck_head(corner, "clock path") + without_demuxes(corner, lane_without_chain(corner)) +
                                clock_lines(clock_period) + lane_instance(settings, "rx_lane_clocks");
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
    settings.evaluation = value("LANE_CK_FALL") - value("LANE_CK");
    if (!(settings.evaluation > 0.3 * clock_period && settings.evaluation < 0.7 * clock_period))
        throw std::runtime_error("ck at the slicers is high for " + fmt(settings.evaluation * 1e12) + " ps of 125 ps");
}

// ============================================================================
// Effective sampling instant
// ============================================================================

// The clock path's deck with a small step on the bus across the threshold of
// both middle slicers (code 128). A probe is a bank's clock crossing and the
// step's direction, and the four probes are searched side by side, one
// transient a round. Each bank also takes a reference step in its own
// precharge, where its buffer drives the load of the model's pulses, and that
// step's delay to the buffer output places the instant there.
constexpr double aperture_step    = 8e-3;      // V, differential at the bus, -4 to +4 mV
constexpr double aperture_ramp    = 10e-12;
constexpr double aperture_early   = -15e-12;   // step's middle against the deciding crossing
constexpr double aperture_late    = 25e-12;
constexpr int    aperture_rounds  = 6;         // 0.63 ps
constexpr double aperture_read    = 0.85 * clock_period;

// The demultiplexers took 58 % of the deck's CPU time and load neither ck,
// ckb nor a bank buffer, so the deck leaves them out (both buffer outputs
// read the same to 0.01 mV at tt), and the dividers past their flops on ck
// and ckb go with them. The threshold DACs stay, because holding their
// outputs took away the kickback through the threshold pairs and moved the
// instants by 0.4 and 0.8 ps.

struct ApertureProbe {
    int    bank;     // 0 ck, 1 ckb
    int    period;   // crossing at period * clock_period + the bank's clock delay
    bool   rising;
    double offset;   // reference step's middle against that crossing
};

// The bus starts high. Before the bench clock starts, ck is low and ckb high,
// so the even bank precharges while the odd one holds its decision, and the
// odd bank's first precharge follows. Each probe's bank decided on the level
// before its step at its previous crossing, so that the last decision lies on
// the far side.
constexpr std::array<ApertureProbe, 2> aperture_references = {{{0, 1, false, -105e-12}, {1, 1, true, -40e-12}}};
constexpr std::array<ApertureProbe, 4> aperture_probes     = {
    {{1, 2, false, 0}, {0, 4, true, 0}, {0, 6, false, 0}, {1, 7, true, 0}}};

void aperture_delays(const Corner& corner, Settings& settings) {
    write_driver(corner, "");
    const std::array<double, 2> bank_delay = {settings.sample_delay, settings.sample_delay_odd};
    auto crossing = [&](const ApertureProbe& probe) { return probe.period * clock_period + bank_delay[probe.bank]; };
    const double stop = crossing(aperture_probes.back()) + aperture_read + 10e-12;

    // Bus sources for one round, every step a linear ramp about its middle
    auto bus_sources = [&](const std::vector<double>& offsets) {
        std::vector<std::pair<double, bool>> steps;
        for (const ApertureProbe& reference : aperture_references)
            steps.push_back({crossing(reference) + reference.offset, reference.rising});
        for (std::size_t k = 0; k < aperture_probes.size(); ++k)
            steps.push_back({crossing(aperture_probes[k]) + offsets[k], aperture_probes[k].rising});
        const double cm = corner.vdd - 0.18, side = aperture_step / 4;
        std::ostringstream p, n;
        p << "Vbusp   busp_s vss  PWL(0 " << fmt(cm + side);
        n << "Vbusn   busn_s vss  PWL(0 " << fmt(cm - side);
        for (const auto& [middle, rising] : steps) {
            const double from = rising ? -side : side;
            p << "\n+ " << fmt(middle - aperture_ramp / 2) << " " << fmt(cm + from) << " " << fmt(middle + aperture_ramp / 2)
              << " " << fmt(cm - from);
            n << "\n+ " << fmt(middle - aperture_ramp / 2) << " " << fmt(cm - from) << " " << fmt(middle + aperture_ramp / 2)
              << " " << fmt(cm + from);
        }
        p << ")\n";
        n << ")\n";
        return p.str() + n.str();
    };
    const Settings defaults;
    auto circuit = [&](const std::string& lane) {
        return deck_head(corner, "sampling instant") + lane + clock_lines(clock_period) + lane_instance(defaults, "rx_lane_clocks");
    };

    auto reduced = [&](const std::vector<double>& offsets) {
        return without_demuxes(corner, lane_without_chain(corner, bus_sources(offsets)));
    };

    // The bus starts at one level in every round, so one operating point
    // gives the flops' state
    const std::vector<double> middle(aperture_probes.size(), (aperture_early + aperture_late) / 2);
    const std::string held_state = digital_state(corner, "aperture", circuit(reduced(middle)));

    std::ostringstream analysis;
    analysis << ".control\nset wr_singlescale\ntran 1p " << fmt(stop) << " 0 " << max_step << "\n"
             << "wrdata aperture_wave.txt v(xlane.bep) v(xlane.ben) v(xlane.bop) v(xlane.bon) v(xlane.ck) v(xlane.ckb)"
             << " v(xlane.d_e1) v(xlane.db_e1) v(xlane.d_o1) v(xlane.db_o1)\necho LANE_DONE\n.endc\n";
    const double half = corner.vdd / 2;
    int round = 0;
    lane::WaveTable table;
    auto edge = [&](const ApertureProbe& probe) {
        for (double time : lane::rising_crossings(table.signal(4 + probe.bank), half, 0))
            if (std::fabs(time - crossing(probe)) < 2e-12)
                return time;
        throw std::runtime_error("the sampling-instant run has no " + std::string(probe.bank ? "ckb" : "ck") +
                                 " crossing within 2 ps of its clock path's delay");
    };
    auto taken = [&](const std::vector<double>& offsets) {
        const std::string name = "aperture_" + std::to_string(round++);
        run_ngspice(corner, name, circuit(reduced(offsets)) + klu_option + held_state + analysis.str() + ".end\n");
        table = lane::read_wrdata(corner.folder + "/aperture_wave.txt", 10, lane::WrdataLayout::single_scale);
        if (table.time.empty() || table.time.back() < stop * 0.999)
            throw std::runtime_error(name + " stopped before " + fmt(stop * 1e9) + " ns");
        std::vector<int> result;
        for (const ApertureProbe& probe : aperture_probes) {
            const int latch = lane::latch_state(table.signal(6 + 2 * probe.bank), table.signal(7 + 2 * probe.bank),
                                                edge(probe) + aperture_read, half);
            result.push_back(latch == (probe.rising ? 1 : 0));
        }
        return result;
    };
    const std::vector<double> flip =
        lane::bisect_flips(aperture_probes.size(), aperture_early, aperture_late, aperture_rounds, taken);

    // Each bank's buffer delay from its reference step, read while its clock is low
    std::array<double, 2> buffer_delay{};
    for (const ApertureProbe& reference : aperture_references) {
        const double middle_time = crossing(reference) + reference.offset;
        const double before = middle_time - 12e-12, after = middle_time + 25e-12;
        const lane::Waveform clock = table.signal(4 + reference.bank);
        for (double time = before; time <= after; time += 1e-12)
            if (lane::sample(clock, time) > half)
                throw std::runtime_error(std::string(reference.bank ? "ckb" : "ck") +
                                         " is high during its bank's reference step, so the bank is not in precharge");
        const lane::Waveform output =
            lane::difference(table.signal(2 * reference.bank), table.signal(2 * reference.bank + 1));
        buffer_delay[reference.bank] = lane::step_crossing(output, before, after, aperture_step / 2) - middle_time;
    }

    // Mean of the two directions, which cancels the slicer's offset
    std::array<std::array<double, 2>, 2> instant{};
    std::ofstream record(corner.folder + "/aperture.txt");
    record << "# bank step crossing_ps step_middle_ps instant_ps (schematic, last of " << aperture_rounds << " rounds)\n";
    for (std::size_t k = 0; k < aperture_probes.size(); ++k) {
        const ApertureProbe& probe = aperture_probes[k];
        instant[probe.bank][probe.rising] = crossing(probe) + flip[k] + buffer_delay[probe.bank] - edge(probe);
        record << (probe.bank ? "odd " : "even ") << (probe.rising ? "rising " : "falling ") << fmt(edge(probe) * 1e12) << " "
               << fmt((crossing(probe) + flip[k]) * 1e12) << " " << fmt(instant[probe.bank][probe.rising] * 1e12) << "\n";
    }
    if (!record)
        throw std::runtime_error("cannot write the sampling instants in " + corner.folder);
    for (int bank = 0; bank < 2; ++bank)
        settings.aperture[bank] = (instant[bank][0] + instant[bank][1]) / 2;
    settings.aperture_rise_fall = std::max(std::fabs(instant[0][1] - instant[0][0]), std::fabs(instant[1][1] - instant[1][0]));
    settings.buffer_delay = buffer_delay;
}

// ============================================================================
// Link model characterisation
// ============================================================================

constexpr double pulse_df       = 125e6;   // Hz, an 8 ns window
constexpr int    pulse_bins     = 480;     // to 60 GHz, as the bins above move no pulse sample by 5 uV
constexpr int    pulse_samples  = 3000;    // 1 ps apart
constexpr double symbol_unit    = 0.1;     // V, open-circuit differential step of one PAM4 unit

// Codes at which the loop corners are simulated. Their ratio to the chain's
// gain moves by under 5 % over the code, so the other codes are filled from
// the gain at 0.5 % or better.
constexpr std::array<int, 3> loop_codes = {0, 32, 63};

// The unclocked chain's staircase reads settled levels, so it runs at twice
// the lane's largest step. At 10 ps its run stopped at the first edge.
constexpr const char* staircase_max_step = "4p";

struct SlicerFigures {
    double offset     = 0;   // V
    double thr_gain   = 0;
    lane::Resolution resolution;
};

struct ModelFigures {
    std::map<int, std::vector<double>> pulse_even;   // mV per unit symbol, at 1 ps
    std::map<int, std::vector<double>> pulse_odd;
    std::map<int, double>              gain_db;      // launch to the even buffer output, 125 MHz
    double                             bus_common_mode = 0;
    double                             buffer_gain = 0;
    lane::Compression                  compression;
    double                             ac_corner = 0;
    std::map<int, double>              loop_fast;
    std::map<int, double>              loop_slow;
    double                             preset_offset = 0;
    double                             pair_offset_step = 0;   // V, input_short on, integrator held
    SlicerFigures                      slicer;
    double                             noise_chain = 0;   // V rms at the even buffer output
    lane::Settling                     dac;               // threshold DAC, differential output
    lane::Settling                     gain_dac;          // gain DAC output, vgain
};

const std::string ac_driver = "Vdrvp   drvp  0  DC {vdd-0.2} AC 0.5\nVdrvn   drvn  0  DC {vdd-0.2} AC -0.5\n";

// Each bank's pulse response at every eighth code, from an ac run of the
// unclocked chain (slicers in precharge) on a uniform grid
void model_pulses(const Corner& corner, ModelFigures& figures) {
    std::ostringstream analysis;
    analysis << ".control\nset wr_singlescale\nset wr_vecnames\n";
    for (int code : model::characterised_codes)
        analysis << gain_params(code) << "ac lin " << pulse_bins << " " << fmt(pulse_df) << " " << fmt(pulse_df * pulse_bins) << "\n"
                 << "let er = real(v(bep)-v(ben))\nlet ei = imag(v(bep)-v(ben))\n"
                 << "let odr = real(v(bop)-v(bon))\nlet odi = imag(v(bop)-v(bon))\n"
                 << "let br = real(v(busp)-v(busn))\nlet bi = imag(v(busp)-v(busn))\n"
                 << "wrdata pulse_ac_" << code << ".txt er ei odr odi br bi\n";
    analysis << gain_params(32) << "op\nlet cm = v(busp)\necho LANE_BUS_CM = $&cm\necho LANE_DONE\n.endc\n";
    const std::string log = run_ngspice(corner, "pulse_ac",
                                        unclocked_chain(corner, ac_driver) + klu_option + analysis.str() + ".end\n");
    figures.bus_common_mode = log_value(log, "LANE_BUS_CM", "pulse_ac");

    for (int code : model::characterised_codes) {
        const lane::WaveTable table = lane::read_wrdata(corner.folder + "/pulse_ac_" + std::to_string(code) + ".txt", 6,
                                                        lane::WrdataLayout::single_scale);
        if (table.time.size() != static_cast<std::size_t>(pulse_bins))
            throw std::runtime_error("pulse_ac wrote " + std::to_string(table.time.size()) + " frequencies at code " +
                                     std::to_string(code));
        for (int bank = 0; bank < 2; ++bank) {
            std::vector<std::complex<double>> response;
            for (std::size_t k = 0; k < table.time.size(); ++k)
                response.emplace_back(table.signals[2 * bank][k], table.signals[2 * bank + 1][k]);
            std::vector<double> pulse =
                lane::pulse_from_response(table.time, response, symbol_unit, ui, clock_edge, 0, 1e-12, pulse_samples);
            for (double& value : pulse)
                value *= 1e3;
            (bank == 0 ? figures.pulse_even : figures.pulse_odd)[code] = pulse;
            if (bank == 0)
                figures.gain_db[code] = 20 * std::log10(std::abs(response[0]) / 0.5);
        }
        if (code == 32) {
            const std::complex<double> bus(table.signals[4][0], table.signals[5][0]);
            const std::complex<double> even(table.signals[0][0], table.signals[1][0]);
            figures.buffer_gain = std::abs(even) / std::abs(bus);
        }
    }
}

// Input coupling corner, and the balancing loop's corner from the chain's own
// response (bus over coupled input) at each loop code and setting; the chain
// output offset with the integrator held at its preset
void model_loop(const Corner& corner, ModelFigures& figures) {
    std::ostringstream analysis;
    analysis << ".control\n";
    for (int fast = 0; fast < 2; ++fast)
        for (int code : loop_codes) {
            const std::string tag = std::to_string(fast) + "_" + std::to_string(code);
            analysis << "alterparam fastbit=" << fast << "\n" << gain_params(code) << "ac dec 20 100 100meg\n"
                     << "let hb = mag(v(busp)-v(busn)) / mag(v(acp)-v(acn))\n"
                     << "let target = hb[length(hb)-1] * 0.7071\n"
                     << "meas ac floop when hb=$&target cross=1\n"
                     << "echo LANE_LOOP_" << tag << " = $&floop\n";
            if (fast == 0 && code == 0)
                analysis << "let ha = mag(v(acp)-v(acn))\nlet target = ha[length(ha)-1] * 0.7071\n"
                         << "meas ac fac when ha=$&target cross=1\necho LANE_AC = $&fac\n";
        }
    analysis << "alterparam fastbit=1\nalterparam presetbit=1\n" << gain_params(63)
             << "op\nlet offset = v(bep)-v(ben)\necho LANE_PRESET = $&offset\n"
             << "alterparam shortbit=1\n" << gain_params(63)
             << "op\nlet offset = v(bep)-v(ben)\necho LANE_SHORTED = $&offset\necho LANE_DONE\n.endc\n";
    const std::string log = run_ngspice(corner, "loop_ac",
                                        unclocked_chain(corner, ac_driver) + klu_option + analysis.str() + ".end\n");
    no_failed_measure(log, corner, "loop_ac");
    figures.ac_corner = log_value(log, "LANE_AC", "loop_ac");
    for (int fast = 0; fast < 2; ++fast)
        for (int code : loop_codes)
            (fast ? figures.loop_fast : figures.loop_slow)[code] =
                log_value(log, "LANE_LOOP_" + std::to_string(fast) + "_" + std::to_string(code), "loop_ac");
    figures.preset_offset = log_value(log, "LANE_PRESET", "loop_ac");
    figures.pair_offset_step = log_value(log, "LANE_SHORTED", "loop_ac") - figures.preset_offset;
}

// Mirrored staircase (+1 -1 +3 -3 -3 +3 -1 +1, 1 ns a level) at the code for
// 0 dB; each level is the mean of its two readings, so the loop's droop cancels
void model_staircase(const Corner& corner, ModelFigures& figures) {
    int code = 0;
    for (const auto& [candidate, gain] : figures.gain_db)
        if (std::fabs(gain) < std::fabs(figures.gain_db[code]))
            code = candidate;
    const std::array<int, 8> steps = {1, -1, 3, -3, -3, 3, -1, 1};
    constexpr int per_level = 16;
    std::vector<int> symbols;
    for (int level : steps)
        symbols.insert(symbols.end(), per_level, level);
    const double stop = pattern_start + symbols.size() * ui + 0.05e-9;
    std::ostringstream analysis;
    analysis << ".control\nset wr_singlescale\n" << gain_params(code) << "tran 1p " << fmt(stop) << " 0 " << staircase_max_step << "\n"
             << "wrdata staircase.txt v(bep) v(ben)\necho LANE_DONE\n.endc\n";
    run_ngspice(corner, "staircase",
                unclocked_chain(corner, pattern_driver(symbols, corner.vdd)) + klu_option + analysis.str() + ".end\n");
    const lane::WaveTable table = lane::read_wrdata(corner.folder + "/staircase.txt", 2, lane::WrdataLayout::single_scale);
    if (table.time.empty() || table.time.back() < stop * 0.999)
        throw std::runtime_error("the staircase run stopped early");
    const lane::Waveform wave = lane::difference(table.signal(0), table.signal(1));

    // Mean over the last quarter of each level
    std::map<int, double> sum;
    for (std::size_t slot = 0; slot < steps.size(); ++slot) {
        const double end = pattern_start + (slot + 1) * per_level * ui;
        double total = 0;
        int count = 0;
        for (double t = end - per_level * ui / 4; t < end; t += 1e-12, ++count)
            total += lane::sample(wave, t);
        sum[steps[slot]] += total / count / 2;
    }
    figures.compression = lane::staircase_compression((sum[1] - sum[-1]) / 2, (sum[3] - sum[-3]) / 2);
}

// Slicer input at each even-bank decision: a quiet start, alternating inputs
// of growing size, then ramps through the thresholds of codes 128, 178 and 78
constexpr int slicer_settle = 6, slicer_alternating = 10, slicer_ramp = 20;
constexpr double slicer_ramp_step = 1.5e-3;

std::vector<double> slicer_levels() {
    std::vector<double> level(slicer_settle, 0.0);
    for (int k = 0; k < slicer_alternating; ++k)
        level.push_back((k % 2 ? -1 : 1) * 0.5e-3 * std::pow(std::sqrt(2.0), k));
    for (int k = 0; k < slicer_ramp; ++k)
        level.push_back(-14e-3 + k * slicer_ramp_step);
    for (int k = 0; k < slicer_ramp; ++k)
        level.push_back(86e-3 + k * slicer_ramp_step);
    for (int k = 0; k < slicer_ramp; ++k)
        level.push_back(-86e-3 - k * slicer_ramp_step);
    return level;
}

SlicerFigures slicer_figures(const Corner& corner, double first_sample, double stop);

// One bank's slicers on a bench source of the bus's impedance: alternating
// inputs of growing size for the resolution time, then slow ramps through the
// thresholds of codes 128, 178 and 78. The deck holds no demultiplexer and
// of the dividers only the flops on ck and ckb. Without the demultiplexer's
// load on q_e1 the resolution's t0 read 0.43 ps lower at tt (fit standard
// error 0.23 ps), and the offset and threshold gain the same.
void model_slicer(const Corner& corner, const Settings& settings, ModelFigures& figures) {
    const double crossing = clock_period;
    const double first_sample = crossing + settings.sample_delay;
    const std::vector<double> level = slicer_levels();
    const double stop = first_sample + (level.size() + 1) * clock_period;

    // Differential source at the bus, levels changing half a period after each sample
    std::ostringstream source_p, source_n;
    const double cm = figures.bus_common_mode;
    source_p << "Vbusp   busp_s 0  PWL(0 " << fmt(cm);
    source_n << "Vbusn   busn_s 0  PWL(0 " << fmt(cm);
    double previous = 0;
    for (std::size_t m = 0; m < level.size(); ++m) {
        const double change = first_sample + (m - 0.5) * clock_period;
        const double value = level[m] / figures.buffer_gain / 2;
        if (m > 0 && value != previous) {
            source_p << "\n+ " << fmt(change) << " " << fmt(cm + previous) << " " << fmt(change + 10e-12) << " " << fmt(cm + value);
            source_n << "\n+ " << fmt(change) << " " << fmt(cm - previous) << " " << fmt(change + 10e-12) << " " << fmt(cm - value);
        }
        previous = value;
    }
    source_p << ")\n";
    source_n << ")\n";

    write_driver(corner, "");
    std::ostringstream out;
    out << deck_head(corner, "slicers on a bus source") << source_p.str() << source_n.str()
        << "Rbusp   busp_s busp  {300*rfactor}\nRbusn   busn_s busn  {300*rfactor}\n"
        << "Xbias   iref vcm ib_ctle ib_vga1 ib_vga2 ib_vga3 ib_gain ib_bal ib_thr ib_bufe ib_bufo vsupply lo  rx_bias\n"
        << "Xbuf_e  busp busn thr_mid bep ben ib_bufe vsupply lo  rx_slicer_buf\n"
        << "Xbuf_o  busp busn thr_mid bop bon ib_bufo vsupply lo  rx_slicer_buf\n"
        << "Xsl_dum bop bon thr_mid thr_mid ckb q_dum qb_dum vsupply lo  rx_slicer\n"
        << "Xladder thr_hi thr_mid thr_lo ib_thr vsupply lo  rx_thr_ladder\n"
        << clock_drivers_circuit(corner)
        << "Xclk    ck8p ck8n ck ckb vsupply lo  rx_clk_drivers\n"
        << clock_lines(crossing);

    // The even bank with its error slicer. The odd buffer carries only the
    // dummy, which also gives this deck's first operating point a solution.
    const std::array<std::pair<const char*, int>, 4> even_bank = {{{"e0", 78}, {"e1", 128}, {"e2", 178}, {"err", 128}}};
    for (const auto& [name, code] : even_bank)
        out << "Xdac_" << name << code_nets(code, 8) << " thr_hi thr_lo refp_" << name << " refn_" << name
            << " vsupply lo  rx_thr_dac\n"
            << "Xsl_" << name << " bep ben refp_" << name << " refn_" << name << " ck q_" << name << " qb_" << name
            << " vsupply lo  rx_slicer\n";
    for (const char* net : {"busp", "busn", "bep", "ben", "bop", "bon", "vcm", "thr_hi", "thr_mid", "thr_lo", "ck", "ckb"})
        out << "Cw_" << net << " " << net << " 0 {1f*wire}\n";
    std::ostringstream analysis;
    analysis << ".control\nset wr_singlescale\ntran 1p " << fmt(stop) << " 0 " << max_step << "\n"
             << "wrdata slicer_wave.txt v(bep) v(ben) v(ck) v(q_e0) v(q_e1) v(q_e2) v(qb_e1)\necho LANE_DONE\n.endc\n";
    run_ngspice(corner, "slicer", settled_deck(corner, "slicer", out.str(), analysis.str()));
    figures.slicer = slicer_figures(corner, first_sample, stop);
}

SlicerFigures slicer_figures(const Corner& corner, double first_sample, double stop) {
    const std::vector<double> level = slicer_levels();
    const lane::WaveTable table = lane::read_wrdata(corner.folder + "/slicer_wave.txt", 7, lane::WrdataLayout::single_scale);
    if (table.time.empty() || table.time.back() < stop * 0.999)
        throw std::runtime_error("the slicer run stopped early");
    const lane::Waveform input = lane::difference(table.signal(0), table.signal(1));
    const double half = corner.vdd / 2;
    std::vector<double> edges = lane::rising_crossings(table.signal(2), half, first_sample - clock_period / 2);
    if (edges.size() < level.size())
        throw std::runtime_error("the slicer run has " + std::to_string(edges.size()) + " ck edges for " +
                                 std::to_string(level.size()) + " decisions");
    edges.resize(level.size());

    std::array<std::vector<int>, 3> decision;
    std::vector<double> at_edge;
    for (double edge : edges) {
        at_edge.push_back(lane::sample(input, edge));
        for (int s = 0; s < 3; ++s)
            decision[s].push_back(lane::sample(table.signal(3 + s), edge + 0.85 * clock_period) > half);
    }
    auto segment = [&](std::size_t from, std::size_t count, const std::vector<double>& values) {
        return std::vector<double>(values.begin() + from, values.begin() + from + count);
    };
    auto segment_bits = [&](std::size_t from, std::size_t count, const std::vector<int>& values) {
        return std::vector<int>(values.begin() + from, values.begin() + from + count);
    };
    const std::size_t settle = slicer_settle, ramp = slicer_ramp;
    const std::size_t ramp_zero = settle + slicer_alternating, ramp_up = ramp_zero + ramp, ramp_down = ramp_up + ramp;
    const double offset = lane::trip_point(segment(ramp_zero, ramp, at_edge), segment_bits(ramp_zero, ramp, decision[1]));
    const double upper = lane::trip_point(segment(ramp_up, ramp, at_edge), segment_bits(ramp_up, ramp, decision[2]));
    const double lower = lane::trip_point(segment(ramp_down, ramp, at_edge), segment_bits(ramp_down, ramp, decision[0]));
    SlicerFigures result;
    result.offset = offset;
    result.thr_gain = (upper - lower) / (2 * 50 * lsb);

    // Clock-to-output of the code-128 slicer wherever its decision changes
    std::vector<double> inputs, delays;
    for (std::size_t m = settle; m < ramp_zero; ++m) {
        if (decision[1][m] == decision[1][m - 1])
            continue;
        const double v = at_edge[m] - offset;
        const std::vector<double> rises = lane::rising_crossings(table.signal(decision[1][m] ? 4 : 6), half, edges[m]);
        if (rises.empty() || rises.front() > edges[m] + clock_period)
            continue;
        if (std::fabs(v) < 0.2e-3)
            continue;
        inputs.push_back(v);
        delays.push_back(rises.front() - edges[m]);
    }
    result.resolution = lane::fit_resolution(inputs, delays);
    return result;
}

// ============================================================================
// DAC settling
// ============================================================================

// Each DAC's code steps from its bottom to its top at 10 ns. The threshold
// DAC's run lasts ten time constants of the 200 ns that it first had at ss,
// and the gain DAC's about fifty of its own (8.4 ns at tt).
constexpr double dac_step_time  = 10e-9;
constexpr double dac_step_stop  = 2e-6;
constexpr double gain_step_stop = 0.4e-6;

std::string code_step_source(const std::string& name, const std::string& net) {
    return name + " " + net + " 0  PULSE(0 {vdd} " + fmt(dac_step_time) + " 20p 20p 1 2)\n";
}

lane::Settling read_step(const Corner& corner, const std::string& file, int columns, double stop, double smallest) {
    const lane::WaveTable table = lane::read_wrdata(corner.folder + "/" + file, columns, lane::WrdataLayout::single_scale);
    if (table.time.empty() || table.time.back() < stop * 0.999)
        throw std::runtime_error(file + " stops before the end of its run");
    const lane::Waveform wave = columns == 2 ? lane::difference(table.signal(0), table.signal(1)) : table.signal(0);
    return lane::fit_settling(wave, dac_step_time, smallest);
}

// One threshold DAC on the ladder, stepped from code 0 to 255, with a
// slicer's reference pair as its load; the slicer rests in precharge
void model_dac_step(const Corner& corner, ModelFigures& figures) {
    write_driver(corner, "");
    std::ostringstream out;
    out << deck_head(corner, "threshold DAC step") << code_step_source("Vcode", "code")
        << "Xbias   iref vcm ib_ctle ib_vga1 ib_vga2 ib_vga3 ib_gain ib_bal ib_thr ib_bufe ib_bufo vsupply lo  rx_bias\n"
        << "Xladder thr_hi thr_mid thr_lo ib_thr vsupply lo  rx_thr_ladder\n"
        << "Xdac   ";
    for (int bit = 0; bit < 8; ++bit)
        out << " code";
    out << " thr_hi thr_lo refp refn vsupply lo  rx_thr_dac\n"
        << "Xsl     thr_mid thr_mid refp refn lo q qb vsupply lo  rx_slicer\n";
    for (const char* net : {"thr_hi", "thr_mid", "thr_lo", "code"})
        out << "Cw_" << net << " " << net << " 0 {1f*wire}\n";
    const std::string analysis = ".control\nset wr_singlescale\ntran 100p " + fmt(dac_step_stop) +
                                 " 0 1n\nwrdata dac_step.txt v(refp) v(refn)\necho LANE_DONE\n.endc\n";

    // The full-scale step stopped the run at ff on iref ("timestep too
    // small"). A 1e12 ohm shunt on every node, a millionth of the DAC's
    // output resistance, lets it through.
    run_ngspice(corner, "dac_step", out.str() + klu_option + ".option rshunt=1e12\n" + analysis + ".end\n");
    figures.dac = read_step(corner, "dac_step.txt", 2, dac_step_stop, 0.1);
}

// The gain DAC stepped from code 0 to 63 into the three VGA gates of the
// unclocked chain, with the chain at rest. The bank buffers, slicers, ladder
// and threshold DACs load no node of the gain DAC, and leaving them out gave
// the same vgain to 1 uV at tt in a tenth of the CPU time.
void model_gain_dac_step(const Corner& corner, ModelFigures& figures) {
    const Settings defaults;
    std::string circuit = chain_circuit(corner, 0, defaults.thr_code, ac_driver, false, 0);
    const std::regex gain_bit(R"(^Vg([0-5]) g[0-5] 0 \{vdd\*gbit[0-5]\}$)");
    const std::regex unloaded(R"(^(Xdac_|Xsl_|Xbuf_|Xladder|Cw_(bep|ben|bop|bon|thr_hi|thr_mid|thr_lo) ))");
    std::string stepped;
    std::size_t bits = 0;
    std::istringstream lines(circuit);
    std::string line;
    std::smatch match;
    while (std::getline(lines, line)) {
        if (std::regex_search(line, unloaded))
            continue;
        if (std::regex_match(line, match, gain_bit)) {
            line = code_step_source("Vg" + match.str(1), "g" + match.str(1));
            line.pop_back();
            ++bits;
        }
        stepped += line + "\n";
    }
    if (bits != 6)
        throw std::runtime_error("the chain deck no longer drives the six gain bits from sources");
    const std::string analysis = ".control\nset wr_singlescale\ntran 100p " + fmt(gain_step_stop) +
                                 " 0 1n\nwrdata gain_dac_step.txt v(vgain)\necho LANE_DONE\n.endc\n";
    run_ngspice(corner, "gain_dac_step", stepped + klu_option + analysis + ".end\n");
    figures.gain_dac = read_step(corner, "gain_dac_step.txt", 1, gain_step_stop, 0.05);
}

// Output noise of the chain with both bank buffers, slicers in precharge
void model_noise(const Corner& corner, ModelFigures& figures) {
    std::ostringstream analysis;
    analysis << ".control\n" << gain_params(32) << "noise v(bep,ben) v.xdrv.vdrvp dec 10 1meg 100g\nsetplot noise2\n"
             << "let total = onoise_total\necho LANE_NOISE = $&total\necho LANE_DONE\n.endc\n";
    const std::string log = run_ngspice(corner, "noise",
                                        unclocked_chain(corner, ac_driver) + analysis.str() + ".end\n");
    figures.noise_chain = log_value(log, "LANE_NOISE", "noise");
}

// Slicer noise and clock jitter are stated, not simulated: a StrongARM's own
// noise needs a transient noise run that no bench makes yet
constexpr double slicer_noise_assumed = 0.7e-3;   // V rms
constexpr double clock_jitter_assumed = 0.2e-12;  // s rms

// The figures as the link model's parameters, in its own file format
model::Params model_params(const Corner& corner, const Settings& settings, const ModelFigures& figures) {
    model::Params params;
    params.corner = corner.name;
    params.ui_ps = ui * 1e12;
    params.launch_mvppd = 300;
    params.clock_delay_ps = {settings.sample_delay * 1e12, settings.sample_delay_odd * 1e12};
    params.aperture_delay_ps = {settings.aperture[0] * 1e12, settings.aperture[1] * 1e12};
    params.pulse_start_ps = 0;
    params.pulse_step_ps = 1;
    params.pulse_count = pulse_samples;
    for (int code = 0; code < model::code_count; ++code) {
        params.pulse[model::even][code] = figures.pulse_even.at(model::characterised_codes[code]);
        params.pulse[model::odd][code] = figures.pulse_odd.at(model::characterised_codes[code]);
        params.loop_corner_hz[model::fast][code] = figures.loop_fast.at(model::characterised_codes[code]);
        params.loop_corner_hz[model::slow][code] = figures.loop_slow.at(model::characterised_codes[code]);
    }
    params.transfer_cubic = figures.compression.cubic;
    params.ac_corner_hz = figures.ac_corner;
    params.preset_offset_mv = figures.preset_offset * 1e3;
    params.pair_offset_step_mv = figures.pair_offset_step * 1e3;
    params.slicer_offset_mv.fill(figures.slicer.offset * 1e3);
    params.thr_gain = figures.slicer.thr_gain;
    params.resolution_t0_ps = figures.slicer.resolution.t0 * 1e12;
    params.resolution_tau_ps = figures.slicer.resolution.tau * 1e12;
    params.resolution_limit_ps = settings.evaluation * 1e12;
    params.dac_tau_ns = figures.dac.tau * 1e9;
    params.gain_dac_tau_ns = figures.gain_dac.tau * 1e9;
    params.noise_chain_mv = figures.noise_chain * 1e3;
    params.noise_slicer_mv = slicer_noise_assumed * 1e3;
    params.jitter_ps = clock_jitter_assumed * 1e12;
    return params;
}

// The slicer run needs the clock path's delays and the pulse run's bus
// common mode and buffer gain, the sampling instant needs the clock path's
// delays, and the staircase needs the pulse run's gains, so the steps run side
// by side in two rounds
void characterise_model(const Corner& corner, Settings& settings, std::ostream& report) {
    const Corner clock = subfolder(corner, "clock"), chain = subfolder(corner, "chain"), loop = subfolder(corner, "loop"),
                 noise = subfolder(corner, "noise"), slicer = subfolder(corner, "slicer"),
                 instant = subfolder(corner, "instant"), dac = subfolder(corner, "dac");
    ModelFigures figures;
    run_jobs(5, characterisation_workers, [&](std::size_t step) {
        if (step == 0)
            model_pulses(chain, figures);
        if (step == 1)
            clock_delays(clock, settings);
        if (step == 2)
            model_loop(loop, figures);
        if (step == 3)
            model_noise(noise, figures);
        if (step == 4) {
            model_dac_step(dac, figures);
            model_gain_dac_step(dac, figures);
        }
    });
    run_jobs(3, characterisation_workers, [&](std::size_t step) {
        if (step == 0)
            model_slicer(slicer, settings, figures);
        if (step == 1)
            model_staircase(chain, figures);
        if (step == 2)
            aperture_delays(instant, settings);
    });

    std::map<int, double> gain;
    for (const auto& [code, db] : figures.gain_db)
        gain[code] = std::pow(10, db / 20);
    figures.loop_fast = lane::corners_by_gain(figures.loop_fast, gain);
    figures.loop_slow = lane::corners_by_gain(figures.loop_slow, gain);
    model::write_params(corner.folder + "/model_params.txt", model_params(corner, settings, figures));
    report << "ck_delay_ps = " << fmt(settings.sample_delay * 1e12) << "\n"
           << "ckb_delay_ps = " << fmt(settings.sample_delay_odd * 1e12) << "\n"
           << "ck_high_ps = " << fmt(settings.evaluation * 1e12) << "\n"
           << "aperture_even_ps = " << fmt(settings.aperture[0] * 1e12) << "\n"
           << "aperture_odd_ps = " << fmt(settings.aperture[1] * 1e12) << "\n"
           << "aperture_rise_fall_ps = " << fmt(settings.aperture_rise_fall * 1e12) << "\n"
           << "buffer_delay_even_ps = " << fmt(settings.buffer_delay[0] * 1e12) << "\n"
           << "buffer_delay_odd_ps = " << fmt(settings.buffer_delay[1] * 1e12) << "\n"
           << "gain_code0_db = " << fmt(figures.gain_db.at(0)) << "\n"
           << "gain_code63_db = " << fmt(figures.gain_db.at(63)) << "\n"
           << "buffer_gain = " << fmt(figures.buffer_gain) << "\n"
           << "transfer_cubic_per_v2 = " << fmt(figures.compression.cubic) << "\n"
           << "ac_corner_khz = " << fmt(figures.ac_corner * 1e-3) << "\n"
           << "loop_fast_code63_mhz = " << fmt(figures.loop_fast.at(63) * 1e-6) << "\n"
           << "loop_slow_code0_khz = " << fmt(figures.loop_slow.at(0) * 1e-3) << "\n"
           << "preset_offset_mv = " << fmt(figures.preset_offset * 1e3) << "\n"
           << "pair_offset_step_mv = " << fmt(figures.pair_offset_step * 1e3) << "\n"
           << "slicer_offset_mv = " << fmt(figures.slicer.offset * 1e3) << "\n"
           << "thr_gain = " << fmt(figures.slicer.thr_gain) << "\n"
           << "resolution_t0_ps = " << fmt(figures.slicer.resolution.t0 * 1e12) << "\n"
           << "resolution_tau_ps = " << fmt(figures.slicer.resolution.tau * 1e12) << "\n"
           << "noise_chain_mv_rms = " << fmt(figures.noise_chain * 1e3) << "\n"
           << "dac_tau_ns = " << fmt(figures.dac.tau * 1e9) << "\n"
           << "dac_step_mv = " << fmt((figures.dac.final - figures.dac.initial) * 1e3) << "\n"
           << "gain_dac_tau_ns = " << fmt(figures.gain_dac.tau * 1e9) << "\n"
           << "gain_dac_step_mv = " << fmt((figures.gain_dac.final - figures.gain_dac.initial) * 1e3) << "\n";

    // CPU seconds of each step's ngspice runs
    const std::array<std::tuple<const char*, const Corner*, const char*>, 8> steps = {{
        {"pulses", &chain, "pulse_ac"}, {"staircase", &chain, "staircase"}, {"clock", &clock, ""}, {"loop", &loop, ""},
        {"noise", &noise, ""}, {"slicer", &slicer, ""}, {"aperture", &instant, ""}, {"dac_steps", &dac, ""}}};
    double total = 0;
    for (const auto& [step, folder, prefix] : steps) {
        const double seconds = ngspice_cpu_seconds(folder->folder, prefix);
        total += seconds;
        report << "cpu_seconds_" << step << " = " << fmt(std::round(seconds * 10) / 10) << "\n";
    }
    report << "cpu_seconds_characterisation = " << fmt(std::round(total * 10) / 10) << "\n";
}

// ============================================================================
// Training on the model
// ============================================================================

constexpr double   launch_mvppd   = 300;
constexpr double   low_mvppd      = 60;
constexpr uint64_t training_limit = 100000;   // word clocks, twice the specification's limit

struct Trained {
    model::Params   params;
    model::Training training;
    double          phase_ps = 0;   // bench CK8P crossing after the start of symbol 0, modulo a clock period
};

// The logic trains on the model at this corner, first at the phase of the
// even bank's pulse peak, then again at the centre of the model's horizontal
// scan. The lane takes the second run's codes and phase.
Trained train_on_model(const Corner& corner, Settings& settings, const std::vector<int>& symbols, std::ostream& report) {
    // The model runs on the file as written, so the record is exactly its input
    characterise_model(corner, settings, report);
    Trained result;
    result.params = model::read_params(corner.folder + "/model_params.txt");
    const std::vector<double>& pulse = result.params.pulse[model::even][model::code_index(32)];
    const std::size_t peak = std::max_element(pulse.begin(), pulse.end()) - pulse.begin();
    const double period_ps = clock_period * 1e12;
    const double peak_ps = result.params.pulse_start_ps + peak * result.params.pulse_step_ps;
    const double first_phase =
        std::fmod(peak_ps - model::sampling_delay_ps(result.params, model::even) + 100 * period_ps, period_ps);

    // A run that does not converge at the first phase is kept as the result,
    // so the model bench reports it; the lane needs trained codes and stops
    const model::Training first = model::train(result.params, launch_mvppd, first_phase, training_limit);
    if (first.converged) {
        result.phase_ps = model::centre_clock_phase_ps(result.params, launch_mvppd, first.gain_code, symbols);
        result.training = model::train(result.params, launch_mvppd, result.phase_ps, training_limit);
    } else {
        result.phase_ps = first_phase;
        result.training = first;
    }

    settings.gain_code = result.training.gain_code;
    settings.thr_code = result.training.thr_code;
    settings.clock_delay = pattern_start + result.phase_ps * 1e-12 + 2 * clock_period;

    report << "model_first_phase_ps = " << fmt(first_phase) << "\n"
           << "model_phase_ps = " << fmt(result.phase_ps) << "\n"
           << "gain_code = " << settings.gain_code << "\n";
    for (int slot = 0; slot < slicers; ++slot)
        report << "thr_code_" << slot_names[slot] << " = " << settings.thr_code[slot] << "\n";
    for (int slot = 0; slot < slicers; ++slot)
        report << "trim_code_" << slot_names[slot] << " = " << result.training.trim_code[slot] << "\n";
    for (int level = 0; level < 4; ++level)
        report << "tracker_samples_" << level << " = " << result.training.tracker_samples[level] << "\n";
    return result;
}

// ============================================================================
// Transistor lane
// ============================================================================

// Runs one measurement and keeps its failure, so that the figures read before
// and after it still print
bool attempt(std::vector<std::string>& failures, const std::string& what, const std::function<void()>& step) {
    try {
        step();
        return true;
    } catch (const std::exception& error) {
        failures.push_back(what + ": " + error.what());
        return false;
    }
}

// Each data slicer's threshold at its input (e0 .. o2) from its trained code,
// as the model places it: offset plus threshold gain times 2 mV a code
std::array<double, 6> trained_thresholds(const model::Params& params, const Settings& settings) {
    std::array<double, 6> threshold{};
    for (int slot = 0; slot < 6; ++slot)
        threshold[slot] = (params.slicer_offset_mv[slot] + model::threshold_mv(params, settings.thr_code[slot])) * 1e-3;
    return threshold;
}

struct LaneResult {
    lane::CompareResult compare;
    std::array<std::size_t, 6> slicer_errors{};       // e0 e1 e2 o0 o1 o2
    lane::EyeResult     even_eye;
    lane::EyeResult     odd_eye;
    int                 ck_parity = 0;               // 1 when ck's bank decides symbols 1, 3, 5 ...
    std::array<double, 3> height{};                  // V, smaller of the two banks
    std::array<double, 3> width{};                   // UI, smaller of the two banks
    std::array<lane::ThresholdOpening, 2> around;    // even bank, odd bank
    std::array<double, 3> opening_at_threshold{};    // V, smaller of the two banks
    double              energy = 0;
    double              phase_distance = 0;          // UI, worst bank
    double              middle_at_sampling = 0;      // V, smaller of the two banks
    std::size_t         illegal = 0;
    std::size_t         words = 0;
    std::vector<uint32_t> rx_words;                  // rx[27:0] at each clk2g rising edge
    std::size_t         warmup_words = 0;
    TransientProfile    profile;

    // Parts read, and the failures of the others
    bool bits_read = false, errors_read = false, eyes_read = false, thresholds_read = false, sampling_read = false,
         energy_read = false;
    std::vector<std::string> failures;
};

LaneResult run_lane(const Corner& corner, const Settings& settings, const std::array<double, 6>& thresholds,
                    const std::vector<int>& symbols, const std::vector<int>& pattern) {
    const double stop = pattern_start + pattern_length + rtl_latency;
    write_driver(corner, pattern_driver(symbols, corner.vdd));
    std::ostringstream analysis;
    analysis << ".control\nset wr_singlescale\ntran 1p " << fmt(stop) << " 0 " << max_step << "\n"
             << "wrdata lane_wave.txt v(xlane.bep) v(xlane.ben) v(xlane.ck) v(xlane.ckb) v(clk2g) i(vdd)";
    for (int bit = 0; bit < 28; ++bit)
        analysis << " v(rx" << bit << ")";
    analysis << " v(xlane.bop) v(xlane.bon)\nrusage all\necho LANE_DONE\n.endc\n";
    const std::string circuit =
        deck_head(corner, "transistor lane") + channel_lines() + clock_lines(settings.clock_delay) + lane_instance(settings);
    const std::string log = run_ngspice(corner, "lane", settled_deck(corner, "lane", circuit, analysis.str()));

    const lane::WaveTable table = lane::read_wrdata(corner.folder + "/lane_wave.txt", 36, lane::WrdataLayout::single_scale);
    if (table.time.empty() || table.time.back() < stop * 0.999)
        throw std::runtime_error("the lane run stopped before " + fmt(stop * 1e9) + " ns");
    LaneResult result;
    const double half = corner.vdd / 2;
    result.profile = transient_profile(log);

    // Words at the RTL boundary, read at each clk2g rising edge
    result.bits_read = attempt(result.failures, "bit comparison", [&] {
        std::vector<int> received;
        for (double edge : lane::rising_crossings(table.signal(4), half, 0)) {
            const uint32_t word = lane::sample_word(table, 6, 28, edge, half);
            for (const lane::SlicerDecision& decision : lane::decode_rx_word(word)) {
                received.push_back(decision.msb);
                received.push_back(decision.lsb);
                result.illegal += decision.illegal;
            }
            result.rx_words.push_back(word);
            if (edge < pattern_start + rtl_latency)
                ++result.warmup_words;
            ++result.words;
        }
        result.compare = lane::compare_periodic(received, pattern, 16 * result.warmup_words);
    });
    if (result.bits_read)
        result.errors_read = attempt(result.failures, "errors by slicer", [&] {
            result.slicer_errors = lane::slicer_errors(result.rx_words, pattern, result.compare.offset, result.warmup_words);
        });

    // Eyes at the slicer inputs, each bank on its own buffer's output over the
    // symbols that its clock edges decide. A bank's edges are its effective
    // sampling instants, the clock crossings plus its aperture delay.
    const lane::Waveform even = lane::difference(table.signal(0), table.signal(1));
    const lane::Waveform odd = lane::difference(table.signal(34), table.signal(35));
    const double from = pattern_start + 1e-9;
    auto instants = [&](std::size_t column, double aperture) {
        std::vector<double> times = lane::rising_crossings(table.signal(column), half, from);
        for (double& time : times)
            time += aperture;
        return times;
    };
    const std::vector<double> even_edges = instants(2, settings.aperture[0]);
    const std::vector<double> odd_edges = instants(3, settings.aperture[1]);
    const std::size_t sent = static_cast<std::size_t>((stop - pattern_start - 0.6e-9) / ui);
    const std::vector<int> shown(symbols.begin(), symbols.begin() + std::min(sent, symbols.size()));
    lane::LatencyFit fit;
    const bool aligned = attempt(result.failures, "symbol latency", [&] {
        fit = lane::find_latency(even, shown, ui, pattern_start, pattern_start + 0.5e-9, warmup_symbols);
    });
    if (aligned) {
        result.eyes_read = attempt(result.failures, "eyes", [&] {
            const lane::Bank even_bank = lane::sampled_bank(even_edges, fit.latency, ui);
            const lane::Bank odd_bank = lane::sampled_bank(odd_edges, fit.latency, ui);
            if (even_bank == odd_bank)
                throw std::runtime_error("ck and ckb decide symbols of the same parity");
            result.ck_parity = even_bank == lane::Bank::odd;
            result.even_eye = lane::measure_eye(even, shown, ui, fit.latency, warmup_symbols, 1e-12, even_bank);
            result.odd_eye = lane::measure_eye(odd, shown, ui, fit.latency, warmup_symbols, 1e-12, odd_bank);
            for (int e = 0; e < 3; ++e) {
                result.height[e] = std::min(result.even_eye.height[e], result.odd_eye.height[e]);
                result.width[e] = std::min(result.even_eye.width[e], result.odd_eye.width[e]);
            }
        });

        // Each eye around its slicer's trained threshold at the bank's own edges
        result.thresholds_read = attempt(result.failures, "openings around the trained thresholds", [&] {
            result.around[0] = lane::opening_around(even, shown, even_edges, fit.latency, ui,
                                                    {thresholds[0], thresholds[1], thresholds[2]}, warmup_symbols);
            result.around[1] = lane::opening_around(odd, shown, odd_edges, fit.latency, ui,
                                                    {thresholds[3], thresholds[4], thresholds[5]}, warmup_symbols);
            for (int e = 0; e < 3; ++e)
                result.opening_at_threshold[e] = std::min(result.around[0].opening[e], result.around[1].opening[e]);
        });
    }

    // Sampling phase of each bank, and the middle eye there
    if (result.eyes_read)
        result.sampling_read = attempt(result.failures, "sampling phase", [&] {
            const double even_distance = lane::phase_distance(even_edges, fit.latency, result.even_eye.centre_phase, ui);
            const double odd_distance = lane::phase_distance(odd_edges, fit.latency, result.odd_eye.centre_phase, ui);
            result.phase_distance = std::max(std::fabs(even_distance), std::fabs(odd_distance));
            result.middle_at_sampling = std::min(
                lane::opening_at(result.even_eye, result.even_eye.centre_phase + even_distance * ui, 1, ui),
                lane::opening_at(result.odd_eye, result.odd_eye.centre_phase + odd_distance * ui, 1, ui));
        });

    // Eye data for the plots: opening against phase for each bank, and each
    // bank's bus folded on two UI
    if (result.eyes_read)
        attempt(result.failures, "eye data for the plots", [&] {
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
        });

    // Supply energy over the pattern
    result.energy_read = attempt(result.failures, "energy", [&] {
        result.energy = lane::energy_pj_per_bit(
            lane::average_power(table.signal(5), lane::CurrentSense::source_branch, corner.vdd, pattern_start + 2e-9, stop));
    });
    return result;
}

// The lane's own figures, each group only where it was read
void print_lane(const LaneResult& result, const std::string& prefix, std::ostream& out) {
    static const std::array<const char*, 3> eye_names = {"lower", "middle", "upper"};
    if (result.bits_read)
        out << prefix << "bit_errors = " << result.compare.bit_errors << "\n"
            << prefix << "bits_compared = " << result.compare.bits_compared << "\n"
            << prefix << "illegal_thermometer_codes = " << result.illegal << "\n"
            << prefix << "words_read = " << result.words << "\n";
    if (result.errors_read)
        for (int slot = 0; slot < 6; ++slot)
            out << prefix << "slicer_errors_" << slot_names[slot] << " = " << result.slicer_errors[slot] << "\n";
    if (result.eyes_read) {
        for (int e = 0; e < 3; ++e)
            out << prefix << "eye_height_" << eye_names[e] << "_mv = " << fmt(result.height[e] * 1e3) << "\n";
        for (int e = 0; e < 3; ++e)
            out << prefix << "eye_width_" << eye_names[e] << "_ui = " << fmt(result.width[e]) << "\n";
        out << prefix << "eye_height_min_mv = " << fmt(*std::min_element(result.height.begin(), result.height.end()) * 1e3) << "\n"
            << prefix << "eye_height_even_min_mv = " << fmt(result.even_eye.height_min * 1e3) << "\n"
            << prefix << "eye_height_odd_min_mv = " << fmt(result.odd_eye.height_min * 1e3) << "\n"
            << prefix << "ck_symbol_parity = " << result.ck_parity << "\n";
    }
    if (result.thresholds_read) {
        for (int e = 0; e < 3; ++e)
            out << prefix << "opening_at_threshold_" << eye_names[e] << "_mv = " << fmt(result.opening_at_threshold[e] * 1e3) << "\n";
        lane::print_threshold_distances(out, result.around[0], result.around[1], prefix);
    }
    if (result.energy_read)
        out << prefix << "energy_pj_per_bit = " << fmt(result.energy) << "\n";
    if (result.sampling_read)
        out << prefix << "phase_distance_ui = " << fmt(result.phase_distance) << "\n";
    out << prefix << "lane_timepoints = " << fmt(result.profile.timepoints) << "\n"
        << prefix << "lane_rejected_timepoints = " << fmt(result.profile.rejected) << "\n"
        << prefix << "lane_load_seconds = " << fmt(result.profile.load_seconds) << "\n"
        << prefix << "lane_solve_seconds = " << fmt(result.profile.solve_seconds) << "\n"
        << prefix << "lane_transient_seconds = " << fmt(result.profile.total_seconds) << "\n";
}

// ============================================================================
// Phase sweep
// ============================================================================

// The lane at the trained codes with the bench clock moved from the model's
// phase in steps of 0.1 UI, each step in its own folder, a few side by side.
// Four workers leave half of an eight-core machine to other runs.
const std::vector<double> sweep_ui = {-0.3, -0.2, -0.1, 0, 0.1, 0.2, 0.3};
constexpr std::size_t sweep_workers = 4;

struct SweepStep {
    LaneResult result;
    bool       ran = false;
    std::vector<std::string> failures;
};

// A step passes with no bit error and every eye open around its trained threshold
bool step_passes(const SweepStep& step) {
    const LaneResult& r = step.result;
    if (!step.ran || !r.bits_read || !r.thresholds_read || r.compare.bit_errors != 0)
        return false;
    return std::all_of(r.opening_at_threshold.begin(), r.opening_at_threshold.end(), [](double v) { return v > 0; });
}

std::vector<std::string> phase_sweep(const Corner& corner, const Settings& settings, const std::array<double, 6>& thresholds,
                                     const std::vector<int>& symbols, const std::vector<int>& pattern,
                                     const std::vector<double>& shifts, std::size_t workers, std::ostream& out) {
    auto tag = [](double shift) {
        char text[16];
        std::snprintf(text, sizeof text, "%s%03d", shift < 0 ? "m" : "p", static_cast<int>(std::lround(std::fabs(shift) * 100)));
        return std::string(text);
    };
    std::vector<SweepStep> steps(shifts.size());
    run_jobs(shifts.size(), workers, [&](std::size_t step) {
        Settings shifted = settings;
        shifted.clock_delay += shifts[step] * ui;
        steps[step].ran = attempt(steps[step].failures, "lane", [&] {
            steps[step].result = run_lane(subfolder(corner, "phase_" + tag(shifts[step])), shifted, thresholds, symbols, pattern);
        });
    });

    std::vector<std::string> failures;
    std::vector<bool> pass;
    std::ofstream table(corner.folder + "/phase_sweep.txt");
    table << "# shift_ui bit_errors bits_compared";
    for (const char* bank : {"even", "odd"})
        for (const char* eye : {"lower", "middle", "upper"})
            table << " " << bank << "_" << eye << "_at_threshold_mv";
    for (int slot = 0; slot < 6; ++slot)
        table << " errors_" << slot_names[slot];
    table << " phase_distance_ui\n";
    for (std::size_t k = 0; k < shifts.size(); ++k) {
        const std::string name = "phase_" + tag(shifts[k]);
        const LaneResult& r = steps[k].result;
        if (steps[k].ran)
            print_lane(r, name + "_", out);
        for (const std::string& failure : steps[k].failures)
            failures.push_back(name + ": " + failure);
        for (const std::string& failure : r.failures)
            failures.push_back(name + ": " + failure);
        pass.push_back(step_passes(steps[k]));
        out << name << "_usable = " << (pass.back() ? 1 : 0) << "\n";

        if (!steps[k].ran || !r.bits_read || !r.thresholds_read || !r.errors_read || !r.sampling_read) {
            table << "# " << fmt(shifts[k]) << " not read in full\n";
            continue;
        }
        table << fmt(shifts[k]) << " " << r.compare.bit_errors << " " << r.compare.bits_compared;
        for (const lane::ThresholdOpening& bank : r.around)
            for (double opening : bank.opening)
                table << " " << fmt(opening * 1e3);
        for (std::size_t errors : r.slicer_errors)
            table << " " << errors;
        table << " " << fmt(r.phase_distance) << "\n";
    }
    if (!table)
        failures.push_back("cannot write the phase sweep in " + corner.folder);

    attempt(failures, "usable width", [&] {
        const lane::UsableSpan span = lane::usable_span(shifts, pass);
        out << "usable_open = " << (span.open ? 1 : 0) << "\n";
        if (span.open)
            out << "usable_from_ui = " << fmt(span.from) << "\n"
                << "usable_to_ui = " << fmt(span.to) << "\n";
        out << "usable_width_ui = " << fmt(span.width) << "\n";
    });
    return failures;
}

// ============================================================================
// Bank match
// ============================================================================

// One +1 symbol in a run of -1 in an even slot and another in an odd slot 2 ns
// later, through the chain with the trained codes and clock. Each bank reads
// the pulse whose peak lies nearest its own clock crossings, at that crossing,
// so the match holds whichever UI the trained phase gives the even bank.
struct BankMatch {
    lane::BankCursors          cursors;
    std::array<std::size_t, 2> slot{};   // the slot each bank sampled, even bank first
};

BankMatch bank_match(const Corner& corner, const Settings& settings) {
    constexpr std::array<std::size_t, 2> slots = {40, 73};
    constexpr std::size_t length = 90;
    std::vector<int> symbols(length, -1);
    for (std::size_t slot : slots)
        symbols[slot] = 1;

    std::ostringstream analysis;
    analysis << ".control\nset wr_singlescale\n" << gain_params(settings.gain_code)
             << "tran 1p " << fmt(chain_run) << " 0 " << max_step << "\n"
             << "wrdata pulse_wave.txt v(bep) v(ben) v(bop) v(bon) v(ck) v(ckb)\necho LANE_DONE\n.endc\n";
    run_ngspice(corner, "pulse",
                settled_deck(corner, "pulse",
                             chain_circuit(corner, settings.gain_code, settings.thr_code, pattern_driver(symbols, corner.vdd), true,
                                           settings.clock_delay),
                             analysis.str()));
    const lane::WaveTable table = lane::read_wrdata(corner.folder + "/pulse_wave.txt", 6, lane::WrdataLayout::single_scale);
    if (table.time.empty() || table.time.back() < chain_run * 0.999)
        throw std::runtime_error("the pulse run stopped before " + fmt(chain_run * 1e9) + " ns");

    const double half = corner.vdd / 2;
    const std::vector<double> launches = {pattern_start + slots[0] * ui, pattern_start + slots[1] * ui};
    BankMatch result;
    result.cursors = lane::bank_cursors(lane::difference(table.signal(0), table.signal(1)),
                                        lane::rising_crossings(table.signal(4), half, 0),
                                        lane::difference(table.signal(2), table.signal(3)),
                                        lane::rising_crossings(table.signal(5), half, 0), launches, 1e-9, 1.2e-9);
    result.slot = {slots[result.cursors.even_pulse], slots[result.cursors.odd_pulse]};
    return result;
}

// ============================================================================
// Replay through the logic
// ============================================================================

// The transistor lane's rx words, one a clk2g cycle, through the Verilated
// logic, and its word output against the sent pattern. The first words, from
// before the pattern reached the RTL boundary, are left out.
lane::CompareResult replay_through_logic(const std::vector<uint32_t>& rx_words, const std::vector<int>& pattern,
                                         std::size_t warmup_words) {
    std::unique_ptr<model::Logic> logic = model::make_rx_logic();
    logic->set_reset(true);
    for (int cycle = 0; cycle < 16; ++cycle)
        logic->clock(0);
    logic->set_reset(false);
    std::vector<int> stream;
    bool word_clk = logic->outputs().word_clk;
    for (uint32_t rx : rx_words) {
        logic->clock(rx);
        const model::LogicOutputs out = logic->outputs();
        if (out.word_clk && !word_clk)
            for (int symbol = 0; symbol < 16; ++symbol) {
                stream.push_back((out.word >> (2 * symbol + 1)) & 1);
                stream.push_back((out.word >> (2 * symbol)) & 1);
            }
        word_clk = out.word_clk;
    }
    return lane::compare_periodic(stream, pattern, 32 * warmup_words);
}

// ============================================================================
// Eye scan
// ============================================================================

// Error slicer codes as offsets from the middle of the trained levels 2 and
// 3. At tt the top of level 2 lies near -18 and the bottom of level 3 from
// +5 to +15, as it falls steeply after the clock crossing where the slicers
// sample, so the codes are 2 apart there and wider either side.
const std::vector<int> scan_offsets = {-23, -20, -18, -16, -13, 0, 5, 7, 9, 11, 13, 18};
constexpr std::size_t scan_workers = 4;

// The scan starts on zero rx words, which hold only level-0 samples, so the
// blanking after its code change ends before the lane's words arrive. Its
// window runs on past the last of them into zeros again.
constexpr int lead_words  = 12;
constexpr int trail_words = 4;

// One clk2g cycle of the logic; true at a rising edge of word_clk
bool logic_cycle(model::Logic& logic, uint32_t rx) {
    const bool before = logic.outputs().word_clk;
    logic.clock(rx);
    return !before && logic.outputs().word_clk;
}

void logic_words(model::Logic& logic, int count) {
    for (int edges = 0; edges < count;)
        edges += logic_cycle(logic, 0);
}

uint32_t logic_read(model::Logic& logic, unsigned address) {
    logic_words(logic, 1);
    logic.set_register_port(false, address, 0);
    logic_words(logic, 1);
    return logic.outputs().reg_rdata;
}

// The logic trained on the model as in train_on_model, then a scan of one
// code over the transistor lane's rx words from warmup_words on
lane::ScanRecord scan_through_logic(const Trained& trained, const Settings& settings, int code,
                                    const std::vector<uint32_t>& rx_words, std::size_t warmup_words) {
    if (warmup_words >= rx_words.size())
        throw std::runtime_error("the lane run left no rx word after its warm-up");
    model::LinkSetup setup;
    setup.amplitude_mvppd = launch_mvppd;
    setup.clock_phase_ps = trained.phase_ps;
    model::Link link(trained.params, model::make_rx_logic(), setup);
    const model::Training training = model::run_training(link, training_limit, false);
    if (!training.converged || training.gain_code != settings.gain_code ||
        !std::equal(settings.thr_code.begin(), settings.thr_code.begin() + 6, training.thr_code.begin()))
        throw std::runtime_error("the logic trained again on the model does not reach the lane's codes");

    const std::vector<uint32_t> words(rx_words.begin() + warmup_words, rx_words.end());
    const uint32_t window = lead_words + (words.size() + 1) / 2 + trail_words;
    link.write(model::reg::scan_range, uint32_t(code) | uint32_t(code) << 8 | window << 16);

    // From here the lane's words replace the model's
    model::Logic& logic = link.logic();
    logic_words(logic, 1);
    logic.set_register_port(true, model::reg::control, model::reg::scan_start);
    logic_words(logic, 1);
    logic.set_register_port(false, model::reg::status, 0);
    logic_words(logic, lead_words - 1);
    for (uint32_t rx : words)
        logic_cycle(logic, rx);
    const uint32_t after_lane = logic_read(logic, model::reg::status);
    if (!((after_lane >> 17) & 1u))
        throw std::runtime_error("the scan's window closed before the lane's last word");
    uint32_t status = after_lane;
    for (uint32_t read = 0; read < window && !((status >> 18) & 1u); ++read)
        status = logic_read(logic, model::reg::status);
    if (!((status >> 18) & 1u))
        throw std::runtime_error("the scan did not finish");

    lane::ScanRecord record;
    record.code = code;
    record.range = logic_read(logic, model::reg::scan_range);
    record.below = logic_read(logic, model::reg::scan_below);
    record.above = logic_read(logic, model::reg::scan_above);
    record.seen = logic_read(logic, model::reg::scan_seen);
    record.samples = lane::even_level_samples(words);
    return record;
}

struct ScanStep {
    LaneResult               result;
    bool                     ran = false;
    std::vector<std::string> failures;
};

std::vector<std::string> eye_scan(const Corner& corner, const Trained& trained, const Settings& settings,
                                  const std::array<double, 6>& thresholds, const std::vector<int>& symbols,
                                  const std::vector<int>& pattern, const std::vector<int>& codes, std::size_t workers,
                                  std::ostream& out) {
    auto name = [](int code) {
        char text[16];
        std::snprintf(text, sizeof text, "code_%03d", code);
        return std::string(text);
    };

    // Transistor lanes
    std::vector<ScanStep> steps(codes.size());
    run_jobs(codes.size(), workers, [&](std::size_t k) {
        Settings scanned = settings;
        scanned.thr_code[6] = codes[k];
        steps[k].ran = attempt(steps[k].failures, "lane", [&] {
            steps[k].result = run_lane(subfolder(corner, name(codes[k])), scanned, thresholds, symbols, pattern);
        });
    });

    // Replays, each through its own file
    std::vector<std::string> failures;
    std::vector<lane::ScanRecord> records;
    std::vector<bool> read(codes.size(), false);
    for (std::size_t k = 0; k < codes.size(); ++k) {
        const LaneResult& r = steps[k].result;
        const std::string step = name(codes[k]);
        if (steps[k].ran)
            print_lane(r, step + "_", out);
        for (const std::string& failure : steps[k].failures)
            failures.push_back(step + ": " + failure);
        for (const std::string& failure : r.failures)
            failures.push_back(step + ": " + failure);
        if (steps[k].ran && r.bits_read)
            read[k] = attempt(failures, step + ": scan through the logic", [&] {
                const std::string path = corner.folder + "/" + step + "/scan_registers.txt";
                lane::write_scan_record(path, scan_through_logic(trained, settings, codes[k], r.rx_words, r.warmup_words));
                records.push_back(lane::read_scan_record(path));
            });
    }

    // Table, one row a code
    const model::Params& params = trained.params;
    std::ofstream table(corner.folder + "/eye_scan.txt");
    table << "# code threshold_mv level2_above level2_samples_above level2_samples level3_below level3_samples_below"
             " level3_samples bit_errors even_upper_eye_mv even_upper_at_crossing_mv\n";
    std::size_t row = 0;
    for (std::size_t k = 0; k < codes.size(); ++k) {
        if (!read[k]) {
            table << "# " << codes[k] << " not read\n";
            continue;
        }
        const lane::ScanRecord& record = records[row++];
        const LaneResult& r = steps[k].result;
        const lane::LevelSamples& samples = record.samples;
        table << record.code << " " << fmt(params.slicer_offset_mv[6] + model::threshold_mv(params, record.code)) << " "
              << ((record.seen >> 6) & 1u) << " " << samples.above[2] << " " << samples.below[2] + samples.above[2] << " "
              << ((record.seen >> 3) & 1u) << " " << samples.below[3] << " " << samples.below[3] + samples.above[3] << " "
              << r.compare.bit_errors << " ";
        table << (r.eyes_read ? fmt(r.even_eye.height[2] * 1e3) : "nan") << " "
              << (r.thresholds_read ? fmt((r.around[0].above[2] + r.around[0].below[2]) * 1e3) : "nan") << "\n";
    }

    // Upper eye of the even bank from the scanned codes
    std::ostringstream summary;
    summary << "scan_codes_read = " << records.size() << "\n";
    attempt(failures, "opening of the upper eye", [&] {
        const lane::ScanOpening opening = lane::scan_opening(records, 2);
        summary << "scan_top_level2_code = " << opening.top_code << "\n"
                << "scan_top_level2_next_code = " << opening.top_next << "\n"
                << "scan_bottom_level3_code = " << opening.bottom_code << "\n"
                << "scan_bottom_level3_previous_code = " << opening.bottom_previous << "\n"
                << "scan_opening_codes = " << opening.opening_codes << "\n"
                << "scan_least_opening_codes = " << opening.least_codes << "\n"
                << "scan_opening_mv = " << fmt(lane::scan_codes_to_mv(opening.opening_codes, params.thr_gain)) << "\n"
                << "scan_least_opening_mv = " << fmt(lane::scan_codes_to_mv(opening.least_codes, params.thr_gain)) << "\n";
    });

    // The lane bench's figures of the same eye over the runs, its height at
    // the best phase on the bus and its opening at the even bank's crossings
    std::vector<double> heights, at_crossing;
    for (const ScanStep& step : steps) {
        if (step.ran && step.result.eyes_read)
            heights.push_back(step.result.even_eye.height[2] * 1e3);
        if (step.ran && step.result.thresholds_read)
            at_crossing.push_back((step.result.around[0].above[2] + step.result.around[0].below[2]) * 1e3);
    }
    if (!heights.empty())
        summary << "lane_eye_height_even_upper_min_mv = " << fmt(*std::min_element(heights.begin(), heights.end())) << "\n"
                << "lane_eye_height_even_upper_max_mv = " << fmt(*std::max_element(heights.begin(), heights.end())) << "\n";
    if (!at_crossing.empty())
        summary << "lane_even_upper_at_crossing_min_mv = "
                << fmt(*std::min_element(at_crossing.begin(), at_crossing.end())) << "\n";
    out << summary.str();

    // The figures and the failures close the table too
    std::istringstream lines(summary.str());
    for (std::string line; std::getline(lines, line);)
        table << "# " << line << "\n";
    for (const std::string& failure : failures)
        table << "# failed: " << failure << "\n";
    table.close();
    if (!table)
        failures.push_back("cannot write the eye scan in " + corner.folder);
    return failures;
}

// ============================================================================
// Model figures
// ============================================================================

void model_bench(const Corner& corner, const Trained& trained, std::ostream& out) {
    const model::Training& training = trained.training;
    // A run that never converged has no convergence time, so none is printed
    if (training.converged)
        out << "converge_words = " << training.converge_words << "\n";
    out << "converged = " << (training.converged ? 1 : 0) << "\n"
        << "words_run = " << training.words_run << "\n"
        << "final_state = " << training.final_state << "\n"
        << "symbols_per_second = " << fmt(training.symbols_per_second) << "\n";
    model::write_trace(corner.folder + "/training_trace.txt", training);

    const model::Training low = model::train(trained.params, low_mvppd, trained.phase_ps, training_limit);
    out << "timeout_flag_60mv = " << (low.timeout_flag && !low.converged ? 1 : 0) << "\n"
        << "timeout_state_60mv = " << low.timeout_state << "\n"
        << "gain_code_60mv = " << low.gain_code << "\n";

    // Margin on a long PRBS15 at the trained codes and phase
    const std::vector<int> long_symbols = lane::bits_to_symbols(lane::prbs_bits(lane::PrbsKind::prbs15, 0x7fff, 2 * 40000));
    const model::ModelEye eye = model::model_eye(trained.params, launch_mvppd, training.gain_code, trained.phase_ps, long_symbols);
    const model::MarginEstimate margin = model::estimate_margin(trained.params, eye);
    out << "noise_sigma_mv = " << fmt(margin.noise_mv) << "\n"
        << "jitter_ps_rms = " << fmt(margin.jitter_ps) << "\n"
        << "sigma_total_mv = " << fmt(margin.sigma_mv) << "\n"
        << "model_eye_min_mv = " << fmt(margin.eye_height_mv) << "\n"
        << "vmargin_1e12_mv = " << fmt(margin.margin_mv) << "\n"
        << "prbs15_wander_mvpp = "
        << fmt(model::prbs15_wander_mvpp(trained.params, launch_mvppd, training.gain_code, trained.phase_ps)) << "\n";

    // Horizontal scan of the even bank
    std::ofstream scan(corner.folder + "/horizontal_scan.txt");
    scan << "# clock_phase_ps lower_mv middle_mv upper_mv (even bank, model)\n";
    const model::BankEye& even = eye.bank[model::even];
    for (std::size_t k = 0; k < even.phase_ps.size(); ++k)
        scan << fmt(even.phase_ps[k]) << " " << fmt(even.opening_mv[k][0]) << " " << fmt(even.opening_mv[k][1]) << " "
             << fmt(even.opening_mv[k][2]) << "\n";
    if (!scan)
        throw std::runtime_error("cannot write the horizontal scan in " + corner.folder);
}

// Phase-sweep and eye-scan arguments: a worker count, then the shifts in UI
// or the error slicer's codes
std::size_t parse_count(const std::string& text) {
    std::size_t used = 0;
    const long value = std::stol(text, &used);
    if (used != text.size() || value < 1 || value > 16)
        throw std::invalid_argument("worker count " + text + " is not a whole number from 1 to 16");
    return static_cast<std::size_t>(value);
}

int parse_code(const std::string& text) {
    std::size_t used = 0;
    const long value = std::stol(text, &used);
    if (used != text.size() || value < 0 || value > 255)
        throw std::invalid_argument("error slicer code " + text + " is not a whole number from 0 to 255");
    return static_cast<int>(value);
}

double parse_shift(const std::string& text) {
    std::size_t used = 0;
    const double value = std::stod(text, &used);
    if (used != text.size() || !std::isfinite(value) || std::fabs(value) > 1)
        throw std::invalid_argument("phase shift " + text + " is not a number of UI within one UI");
    return value;
}

// CPU of every ngspice run of this bench, read once all have ended
void print_cpu_minutes(std::ostream& out) {
    out << "cpu_minutes = " << fmt(std::round(lane::cpu_minutes_used(lane::CpuOf::children) * 100) / 100) << "\n";
}

}  // namespace

int main(int argc, char** argv) {
    try {
        const Corner corner = read_corner();
        const std::size_t count = static_cast<std::size_t>(symbol_span / ui) + 8;
        const std::vector<int> bits = lane::prbs_bits(lane::PrbsKind::prbs7, 0x7f, 2 * count);
        const std::vector<int> symbols = lane::bits_to_symbols(bits);
        const std::vector<int> pattern(bits.begin(), bits.begin() + 127);

        const std::string mode = argc > 1 ? argv[1] : "lane";
        if (mode != "lane" && mode != "lane-late" && mode != "model" && mode != "phase-sweep" && mode != "eye-scan")
            throw std::invalid_argument("unknown mode " + mode +
                                        "; the modes are lane, lane-late, model, phase-sweep and eye-scan");
        if (mode != "phase-sweep" && mode != "eye-scan" && argc > 2)
            throw std::invalid_argument("mode " + mode + " takes no further arguments");
        std::size_t workers = mode == "eye-scan" ? scan_workers : sweep_workers;
        std::vector<double> shifts = sweep_ui;
        std::vector<int> codes;
        if (argc > 2)
            workers = parse_count(argv[2]);
        if (argc > 3 && mode == "phase-sweep") {
            shifts.clear();
            for (int arg = 3; arg < argc; ++arg)
                shifts.push_back(parse_shift(argv[arg]));
        }
        for (int arg = 3; arg < argc && mode == "eye-scan"; ++arg)
            codes.push_back(parse_code(argv[arg]));

        std::ostringstream report;
        Settings settings;
        const Trained trained = train_on_model(corner, settings, symbols, report);
        std::cout << report.str() << std::flush;

        if (mode == "model") {
            model_bench(corner, trained, std::cout);
            print_cpu_minutes(std::cout);
            return 0;
        }
        // A failed training stops the bench after the model's rows, so that
        // those rows read it and every row of the transistor lane goes
        // unmeasured. The exit stays 0 because every simulation ran.
        model_bench(corner, trained, std::cout);
        if (!trained.training.converged) {
            print_cpu_minutes(std::cout);
            std::cout << std::flush;
            std::cerr << "lane_bench: the logic did not train on the model (state " << trained.training.final_state << " after "
                      << trained.training.words_run << " words), so the transistor lane was not run\n";
            return 0;
        }
        const std::array<double, 6> thresholds = trained_thresholds(trained.params, settings);

        std::vector<std::string> failures;
        if (mode == "phase-sweep") {
            failures = phase_sweep(corner, settings, thresholds, symbols, pattern, shifts, workers, std::cout);
        } else if (mode == "eye-scan") {
            // Codes around the middle of the trained levels 2 and 3 unless given
            if (codes.empty()) {
                const int middle = (trained.training.level_code[2] + trained.training.level_code[3] + 1) / 2;
                for (int offset : scan_offsets)
                    codes.push_back(std::clamp(middle + offset, 0, 255));
            }
            std::cout << "scan_level2_code = " << trained.training.level_code[2] << "\n"
                      << "scan_level3_code = " << trained.training.level_code[3] << "\n";
            failures = eye_scan(corner, trained, settings, thresholds, symbols, pattern, codes, workers, std::cout);
        } else {
            // One UI later, the even bank decides the symbols that the odd bank decides at the trained phase
            double phase_ps = trained.phase_ps;
            if (mode == "lane-late") {
                settings.clock_delay += ui;
                phase_ps += ui * 1e12;
                std::cout << "clock_shift_ps = " << fmt(ui * 1e12) << "\n";
            }

            // The bank match runs beside the lane, in its own folder
            LaneResult lane_result;
            BankMatch match;
            std::vector<std::string> lane_failures, match_failures;
            bool lane_ran = false, match_ran = false;
            run_jobs(2, 2, [&](std::size_t job) {
                if (job == 0)
                    lane_ran = attempt(lane_failures, "transistor lane", [&] {
                        lane_result = run_lane(corner, settings, thresholds, symbols, pattern);
                    });
                else
                    match_ran = attempt(match_failures, "bank match", [&] { match = bank_match(subfolder(corner, "banks"), settings); });
            });
            failures = lane_failures;
            failures.insert(failures.end(), lane_result.failures.begin(), lane_result.failures.end());
            failures.insert(failures.end(), match_failures.begin(), match_failures.end());

            if (lane_ran) {
                print_lane(lane_result, "", std::cout);

                // Model against transistors on the middle eye at the sampling instants
                if (lane_result.sampling_read)
                    attempt(failures, "model against transistors", [&] {
                        const model::ModelEye model_eye =
                            model::model_eye(trained.params, launch_mvppd, settings.gain_code, phase_ps, symbols);
                        const double model_middle =
                            std::min(model_eye.bank[model::even].height_mv[1], model_eye.bank[model::odd].height_mv[1]);
                        const double transistor_middle = lane_result.middle_at_sampling * 1e3;
                        if (!(transistor_middle > 0))
                            throw std::runtime_error("the transistor middle eye is closed at the sampling instant");
                        std::cout << "model_middle_eye_mv = " << fmt(model_middle) << "\n"
                                  << "transistor_middle_eye_mv = " << fmt(transistor_middle) << "\n"
                                  << "inner_eye_error_pct = "
                                  << fmt(100 * std::fabs(model_middle - transistor_middle) / transistor_middle) << "\n";
                    });

                // The rx bits through the logic
                if (lane_result.bits_read)
                    attempt(failures, "replay through the logic", [&] {
                        const std::size_t warmup_words =
                            static_cast<std::size_t>(std::ceil((pattern_start + rtl_latency) / (2 * clock_period * 4))) + 3;
                        const lane::CompareResult replay = replay_through_logic(lane_result.rx_words, pattern, warmup_words);
                        std::cout << "replay_bit_errors = " << replay.bit_errors << "\n"
                                  << "replay_bits_compared = " << replay.bits_compared << "\n";
                    });
            }
            if (match_ran)
                std::cout << "main_cursor_even_mv = " << fmt(match.cursors.even.height * 1e3) << "\n"
                          << "main_cursor_odd_mv = " << fmt(match.cursors.odd.height * 1e3) << "\n"
                          << "main_cursor_even_slot = " << match.slot[0] << "\n"
                          << "main_cursor_odd_slot = " << match.slot[1] << "\n"
                          << "bank_match_pct = " << fmt(match.cursors.mismatch_pct) << "\n";
        }

        // Every figure read is out before any failure is reported
        print_cpu_minutes(std::cout);
        std::cout << std::flush;
        for (const std::string& failure : failures)
            std::cerr << "lane_bench: " << failure << "\n";
        return failures.empty() ? 0 : 1;
    } catch (const std::exception& error) {
        std::cout << std::flush;
        std::cerr << "lane_bench: " << error.what() << "\n";
        return 1;
    }
}
