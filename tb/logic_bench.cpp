// ----------------------------------------------------------------------------
// logic_bench.cpp  --  rx_logic closed around the link model
// ----------------------------------------------------------------------------

#include "../model/model.hpp"
#include "../tools/lanelib.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <sys/stat.h>
#include <vector>

#ifndef RTL_SOURCE_LIST
#error "RTL_SOURCE_LIST must name the RTL sources in compile order"
#endif

using namespace model;

namespace {

// ============================================================================
// Run conditions
// ============================================================================

constexpr double   nominal_mvppd     = 300;
constexpr double   small_mvppd       = 60;
constexpr uint64_t training_limit    = 50000;   // word clocks, the whole sequence
constexpr uint64_t run_limit         = 60000;
constexpr uint64_t level_words       = 4000;
constexpr double   top_level_mv      = 150;
constexpr double   top_tolerance_mv  = 5;
constexpr double   threshold_tol_mv  = 4;
constexpr int      trim_tolerance    = 1;
constexpr double   pair_step_mv      = 20;
constexpr double   railed_start_mv   = -250;
constexpr int      planted_errors    = 12;
constexpr uint64_t planted_spacing   = 1009;    // stream bits
constexpr uint64_t planted_lead      = 20000;   // stream bits after the checker has locked
constexpr double   high_gain_db      = 13;      // least chain gain at code 63 for case i
constexpr double   added_gain_db     = 8;       // added at code 63 by --write-high-gain
constexpr double   calibration_tol_mv = 3;      // calibrated threshold against the midpoint of level medians
constexpr uint64_t median_words      = 8000;
constexpr uint64_t ready_run_words   = 40000;
constexpr double   spread_offset_mv  = 40;
constexpr double   cal_end_offset_mv = -100;    // e2's trim near 182, its upper level past code 255
constexpr double   spread_gain       = 0.08;
constexpr double   plan_dac_tau_ns   = 10;      // largest threshold DAC time constant at ss (plan)
constexpr double   slow_dac_tau_ns   = 2 * plan_dac_tau_ns;
constexpr double   slow_gain_dac     = 2;       // times the characterised gain DAC time constant

const char* const slot_names[slots] = {"e0", "e1", "e2", "o0", "o1", "o2", "err"};

std::string output_dir;
double      clock_phase = 0;
Params      params;              // the committed characterisation, its DACs at most the plan's
Params      committed_params;    // as committed
Params      high_gain_params;

struct CaseResult {
    std::string name;
    bool        pass = false;
    std::string figures;
};

std::string fmt(double value, int decimals = 2)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", decimals, value);
    return text;
}

std::string hex(uint32_t value)
{
    char text[16];
    std::snprintf(text, sizeof text, "0x%02x", value);
    return text;
}

template <typename T, std::size_t N>
std::string list(const std::array<T, N>& values)
{
    std::string text;
    for (std::size_t i = 0; i < N; ++i)
        text += (i ? " " : "") + std::to_string(values[i]);
    return text;
}

LinkSetup setup(double amplitude, const Impairments& impairments = {}, PrbsKind pattern = PrbsKind::prbs7,
                double phase = clock_phase)
{
    LinkSetup result;
    result.amplitude_mvppd = amplitude;
    result.clock_phase_ps  = phase;
    result.impairments     = impairments;
    result.pattern         = pattern;
    return result;
}

std::string training_figures(const Training& training)
{
    std::ostringstream out;
    out << "converged = " << training.converged << ", converge_words = " << training.converge_words
        << ", timeout_flag = " << training.timeout_flag << ", state = " << reg::state_name(training.final_state)
        << ", gain_code = " << training.gain_code << ", trims = " << list(training.trim_code)
        << ", thr = " << list(training.thr_code) << ", tracker_samples = " << list(training.tracker_samples);
    return out.str();
}

// ============================================================================
// Calibrated thresholds against the model's level medians
// ============================================================================

// Symbol k of a link's pattern, from a source of its own
class SentSymbols {
public:
    explicit SentSymbols(PrbsKind pattern) : source_(pattern, all_ones_seed(pattern)) {}

    int at(int64_t index)
    {
        if (index < 0)
            throw std::invalid_argument("symbol index below zero");
        while (int64_t(levels_.size()) <= index)
            levels_.push_back(int8_t(source_.next()));
        return levels_[std::size_t(index)];
    }

private:
    SymbolSource        source_;
    std::vector<int8_t> levels_;
};


struct Calibration {
    std::array<std::array<double, 4>, banks>      median_mv{};
    std::array<std::array<std::size_t, 4>, banks> samples{};
    std::array<double, 6> mean_code{};
    std::array<double, 6> threshold_mv{};
    std::array<double, 6> midpoint_mv{};
    std::array<double, 6> error_mv{};
    double                worst_mv = 0;
};

// Each level's median at each bank's slicer input, from the model's own
// samples: the noiseless sample of the last phase of every clk2g cycle plus
// the chain's and slicer's noise, classed by the symbol that it decides.
// Each data threshold is averaged over the same cycles at its code.
Calibration measure_calibration(Link& link, PrbsKind pattern, uint64_t words, uint64_t seed = 7)
{
    AnalogLane&   lane = link.analog();
    const Params& chain = lane.params();
    SentSymbols   sent(pattern);
    Gaussian      noise(seed);
    const double  sigma = std::hypot(chain.noise_chain_mv, chain.noise_slicer_mv);

    std::array<std::array<std::vector<double>, 4>, banks> values;
    std::array<double, 6> code_sum{}, threshold_sum{};
    uint64_t cycles = 0;
    const uint64_t end = link.words() + words;
    while (link.words() < end) {
        link.cycle();
        const int64_t index = 4 * int64_t(lane.cycles() - 1) + 3;
        for (int bank = 0; bank < banks; ++bank) {
            const int64_t symbol = 2 * index - lane.main_cursor(bank);
            if (symbol < 0)
                continue;
            values[bank][(sent.at(symbol) + 3) / 2].push_back(lane.output_mv(bank) + sigma * noise());
        }
        for (int slot = 0; slot < 6; ++slot) {
            code_sum[slot] += link.outputs().controls.thr_code[slot];
            threshold_sum[slot] += lane.trip_mv(slot);
        }
        ++cycles;
    }

    Calibration result;
    for (int bank = 0; bank < banks; ++bank)
        for (int k = 0; k < 4; ++k) {
            std::vector<double>& level = values[bank][k];
            if (level.empty())
                throw std::runtime_error("no sample of level " + std::to_string(k) + " in bank " + std::to_string(bank));
            std::nth_element(level.begin(), level.begin() + level.size() / 2, level.end());
            result.median_mv[bank][k] = level[level.size() / 2];
            result.samples[bank][k] = level.size();
        }
    for (int slot = 0; slot < 6; ++slot) {
        const int bank = slot / 3, s = slot % 3;
        result.mean_code[slot] = code_sum[slot] / double(cycles);
        result.threshold_mv[slot] = threshold_sum[slot] / double(cycles);
        result.midpoint_mv[slot] = 0.5 * (result.median_mv[bank][s] + result.median_mv[bank][s + 1]);
        result.error_mv[slot] = result.threshold_mv[slot] - result.midpoint_mv[slot];
        result.worst_mv = std::max(result.worst_mv, std::fabs(result.error_mv[slot]));
    }
    return result;
}

std::string calibration_figures(const Calibration& calibration)
{
    std::ostringstream out;
    out << "level medians (mV) even";
    for (double value : calibration.median_mv[even])
        out << " " << fmt(value);
    out << " odd";
    for (double value : calibration.median_mv[odd])
        out << " " << fmt(value);
    out << "; slot code, threshold, midpoint of medians, error (mV):";
    for (int slot = 0; slot < 6; ++slot)
        out << " " << slot_names[slot] << " " << fmt(calibration.mean_code[slot]) << " "
            << fmt(calibration.threshold_mv[slot]) << " " << fmt(calibration.midpoint_mv[slot]) << " "
            << fmt(calibration.error_mv[slot]) << ";";
    out << " worst " << fmt(calibration.worst_mv) << " (limit " << fmt(calibration_tol_mv, 0) << ")";
    return out.str();
}

// ============================================================================
// Cases
// ============================================================================

Training nominal;   // case a, the reference of case d

CaseResult case_training()
{
    CaseResult result{"a_training_300mv"};
    Link link(params, make_rx_logic(), setup(nominal_mvppd));
    nominal = run_training(link, run_limit);
    write_trace(output_dir + "/training_300mv.txt", nominal);

    bool every_tracker = true;
    for (uint32_t count : nominal.tracker_samples)
        every_tracker = every_tracker && count > 0;
    result.pass = nominal.converged && nominal.converge_words <= training_limit && every_tracker;

    SlicerReadout readout = read_slicers(link, level_words);
    result.figures = training_figures(nominal) + ", words in SETTLE..CAL = " + list(nominal.state_durations) +
                     ", top_level_mv = " + fmt(readout.level_mv[even][3]) +
                     ", closed_loop_symbols_per_second = " + fmt(nominal.symbols_per_second, 0) +
                     ", limit " + std::to_string(training_limit) + " words and samples on every tracker";
    return result;
}

CaseResult case_error_offset()
{
    CaseResult result{"b_error_slicer_plus_40mv"};
    Impairments impairments;
    impairments.slicer_offset_mv[6] = 40;
    Link link(params, make_rx_logic(), setup(nominal_mvppd, impairments));
    Training training = run_training(link, run_limit, false);
    // The AGC holds the top level at 75 of the error slicer's codes, which is
    // 150 mV times the characterised threshold gain
    double top = training.converged ? read_slicers(link, level_words).level_mv[even][3] : std::nan("");
    double target = top_level_mv * params.thr_gain;
    result.pass = training.converged && std::fabs(top - target) <= top_tolerance_mv;
    result.figures = training_figures(training) + ", top_level_mv = " + fmt(top) + " (limit " + fmt(target) + " +- " +
                     fmt(top_tolerance_mv, 0) + ", 75 codes x 2 mV x thr_gain " + fmt(params.thr_gain, 3) + ")";
    return result;
}

CaseResult case_threshold_offsets()
{
    CaseResult result{"c_offsets_in_thresholds"};
    result.pass = true;
    std::ostringstream figures;
    for (int sign : {+1, -1}) {
        Impairments impairments;
        impairments.slicer_offset_mv[6] = 30 * sign;
        impairments.slicer_offset_mv[0] = -20 * sign;
        impairments.slicer_offset_mv[5] = 20 * sign;
        Link link(params, make_rx_logic(), setup(nominal_mvppd, impairments));
        Training training = run_training(link, run_limit, false);
        figures << (sign > 0 ? "err +30 e0 -20 o2 +20: " : "; err -30 e0 +20 o2 -20: ");
        if (!training.converged) {
            result.pass = false;
            figures << "not converged, " << training_figures(training);
            continue;
        }
        std::array<double, 6> errors = threshold_errors_mv(read_slicers(link, level_words));
        double worst = worst_magnitude(errors);
        result.pass = result.pass && worst <= threshold_tol_mv;
        figures << "threshold less midway (mV)";
        for (int slot = 0; slot < 6; ++slot)
            figures << " " << slot_names[slot] << " " << fmt(errors[slot]);
        figures << ", worst " << fmt(worst) << ", trims " << list(training.trim_code);
    }
    figures << " (limit " << fmt(threshold_tol_mv, 0) << " mV at the slicer input)";
    result.figures = figures.str();
    return result;
}

CaseResult case_pair_step()
{
    CaseResult result{"d_pair_offset_step_20mv"};
    Impairments impairments;
    impairments.pair_offset_step_mv = pair_step_mv;
    Link link(params, make_rx_logic(), setup(nominal_mvppd, impairments));
    Training training = run_training(link, run_limit, false);

    int worst = 0;
    std::array<int, slots> difference{};
    for (int slot = 0; slot < slots; ++slot) {
        difference[slot] = training.trim_code[slot] - nominal.trim_code[slot];
        worst = std::max(worst, std::abs(difference[slot]));
    }
    bool trimmed = training.state_durations[1] > 0 && nominal.state_durations[1] > 0;
    result.pass = trimmed && worst <= trim_tolerance;
    result.figures = "trims = " + list(training.trim_code) + ", no-step trims = " + list(nominal.trim_code) +
                     ", difference = " + list(difference) + " (limit " + std::to_string(trim_tolerance) +
                     " code), converged = " + std::to_string(training.converged);
    return result;
}

CaseResult case_railed_start()
{
    CaseResult result{"e_railed_integrator_start"};
    Impairments impairments;
    impairments.integrator_start_mv = railed_start_mv;
    Link link(params, make_rx_logic(), setup(nominal_mvppd, impairments));
    double before = link.analog().offset_mv();
    link.reset();
    double after_reset = link.analog().offset_mv();
    Training training = run_training(link, run_limit, false);
    double top = training.converged ? read_slicers(link, level_words).level_mv[even][3] : std::nan("");

    bool cleared = std::fabs(after_reset - params.preset_offset_mv) < 0.01;
    result.pass = cleared && training.converged && training.converge_words <= training_limit;
    result.figures = "offset before reset = " + fmt(before) + " mV, after reset = " + fmt(after_reset) +
                     " mV (preset " + fmt(params.preset_offset_mv) + "), " + training_figures(training) +
                     ", top_level_mv = " + fmt(top);
    return result;
}

std::unique_ptr<Link> stopped_link;   // case f, then case h on its frozen registers

CaseResult case_small_input()
{
    CaseResult result{"f_60mv_times_out"};
    stopped_link = std::make_unique<Link>(params, make_rx_logic(), setup(small_mvppd));
    Training training = run_training(*stopped_link, run_limit, false);
    result.pass = training.timeout_flag && !training.converged;
    result.figures = "timeout_flag = " + std::to_string(training.timeout_flag) + ", in state " +
                     reg::state_name(training.timeout_state) + ", words = " + std::to_string(training.words_run) +
                     ", gain_code = " + std::to_string(training.gain_code) + ", code_flag = " + hex(training.code_flag) +
                     ", ready = " + std::to_string(training.converged);
    return result;
}

CaseResult case_planted(PrbsKind pattern)
{
    const bool long_pattern = pattern == PrbsKind::prbs15;
    CaseResult result{long_pattern ? "g_prbs15_planted_errors" : "g_prbs7_planted_errors"};
    Link link(params, make_rx_logic(), setup(nominal_mvppd, {}, pattern));
    Training training = run_training(link, run_limit, false);
    if (!training.converged) {
        result.figures = "not converged, " + training_figures(training);
        return result;
    }

    const uint32_t select = long_pattern ? reg::prbs15 : 0;
    link.write(reg::control, select | reg::checker_clear);
    link.run_words(200);
    bool     locked      = reg::prbs_locked_of(link.read(reg::status));
    uint32_t errors_before = link.read(reg::prbs_errors);
    uint32_t bits_before = link.read(reg::prbs_bits);

    uint64_t first = link.analog().source().bits_sent() + planted_lead;
    for (int i = 0; i < planted_errors; ++i)
        link.analog().source().plant_error(first + i * planted_spacing);
    uint64_t last = first + (planted_errors - 1) * planted_spacing;
    while (link.analog().source().bits_sent() < last + 3200)
        link.word();

    uint32_t errors = link.read(reg::prbs_errors);
    uint32_t bits   = link.read(reg::prbs_bits);
    result.pass = locked && errors_before == 0 && errors == uint32_t(planted_errors);
    result.figures = "locked = " + std::to_string(locked) + ", errors before planting = " + std::to_string(errors_before) +
                     ", planted = " + std::to_string(planted_errors) + ", counted = " + std::to_string(errors) +
                     ", bits compared = " + std::to_string(bits - bits_before);
    return result;
}

CaseResult case_registers()
{
    CaseResult result{"h_register_access"};
    if (!stopped_link)
        throw std::runtime_error("case f left no stopped lane");
    Link& link = *stopped_link;

    struct Writable {
        unsigned address;
        uint32_t mask;
    };
    std::vector<Writable> writable = {{reg::control, reg::prbs15 | reg::level_hold | reg::loopback | reg::check_always},
                                      {reg::scan_range, 0xffffffffu}, {reg::wait_settle, 0xfffu},
                                      {reg::wait_trim, 0xfffu},       {reg::wait_release, 0xfffu},
                                      {reg::windows, 0x3fffff3fu},    {reg::blank, 0xffu}};
    for (unsigned i = 0; i < reg::timed_states; ++i)
        writable.push_back({reg::timeout + i, 0xffu});

    std::vector<unsigned> read_only = {reg::status,    reg::gain,        reg::train_words, reg::state_words,
                                       reg::prbs_bits, reg::prbs_errors, reg::illegal,     reg::scan_below,
                                       reg::scan_above, reg::scan_seen};
    for (unsigned slot = 0; slot < slots; ++slot) {
        read_only.push_back(reg::thr + slot);
        read_only.push_back(reg::trim + slot);
    }
    for (unsigned k = 0; k < 4; ++k) {
        read_only.push_back(reg::level + k);
        read_only.push_back(reg::samples + k);
    }
    for (unsigned i = 0; i < reg::timed_states; ++i)
        read_only.push_back(reg::duration + i);

    std::ostringstream wrong;
    int checked = 0, failed = 0;
    for (const Writable& entry : writable) {
        uint32_t original = link.read(entry.address);
        for (uint32_t pattern : {0xa5a5a5a5u, 0x5a5a5a5au}) {
            link.write(entry.address, pattern & entry.mask);
            uint32_t back = link.read(entry.address);
            ++checked;
            if (back != (pattern & entry.mask)) {
                ++failed;
                wrong << " 0x" << std::hex << entry.address << " wrote 0x" << (pattern & entry.mask) << " read 0x" << back
                      << std::dec;
            }
        }
        link.write(entry.address, original & entry.mask);
    }
    for (unsigned address : read_only) {
        uint32_t before = link.read(address);
        link.write(address, ~before);
        uint32_t after = link.read(address);
        ++checked;
        if (after != before) {
            ++failed;
            wrong << " 0x" << std::hex << address << " read-only changed 0x" << before << " -> 0x" << after << std::dec;
        }
    }
    result.pass = failed == 0;
    result.figures = "registers checked = " + std::to_string(checked) + ", wrong = " + std::to_string(failed) +
                     (failed ? "," + wrong.str() : "") + ", on the lane stopped by case f";
    return result;
}

// ============================================================================
// Chain with a high gain at code 63
// ============================================================================

double high_gain_phase = 0;

// Low-frequency gain from the launch to the even bank at a code: the sum of
// the pulse's cursors against one PAM4 unit (a sixth of the launch swing)
double chain_gain_db(const Params& chain, int code, double phase)
{
    Cursors cursors = cursors_at(chain, pulse_at(chain, even, code), bank_offset_ps(chain, even, phase));
    return 20 * std::log10(cursors.dc_gain / (chain.launch_mvppd / 6));
}

CaseResult case_high_gain()
{
    CaseResult result{"i_high_gain_training"};
    double top_gain = chain_gain_db(high_gain_params, 63, high_gain_phase);
    Link link(high_gain_params, make_rx_logic(), setup(nominal_mvppd, {}, PrbsKind::prbs7, high_gain_phase));
    Training training = run_training(link, run_limit, false);
    if (!training.converged) {
        result.figures = "chain gain at code 63 = " + fmt(top_gain) + " dB, not converged, " + training_figures(training);
        return result;
    }

    // Trained on the right levels: in order, the top one at the AGC target,
    // and every data threshold midway
    SlicerReadout readout = read_slicers(link, level_words);
    bool ordered = true;
    for (int bank = 0; bank < banks; ++bank)
        for (int k = 1; k < 4; ++k)
            ordered = ordered && readout.level_mv[bank][k] > readout.level_mv[bank][k - 1];
    double target = top_level_mv * high_gain_params.thr_gain;
    double top = readout.level_mv[even][3];
    double worst = worst_magnitude(threshold_errors_mv(readout));

    bool every_tracker = true;
    for (uint32_t count : training.tracker_samples)
        every_tracker = every_tracker && count > 0;
    result.pass = top_gain >= high_gain_db && training.converge_words <= training_limit && every_tracker && ordered &&
                  std::fabs(top - target) <= top_tolerance_mv && worst <= threshold_tol_mv;
    result.figures = "corner " + high_gain_params.corner + ", chain gain at code 63 = " + fmt(top_gain) + " dB (at least " +
                     fmt(high_gain_db, 0) + "), " + training_figures(training) + ", words in SETTLE..CAL = " +
                     list(training.state_durations) + ", levels in order = " + std::to_string(ordered) +
                     ", top_level_mv = " + fmt(top) + " (limit " + fmt(target) + " +- " + fmt(top_tolerance_mv, 0) +
                     "), worst threshold less midway = " + fmt(worst) + " mV (limit " + fmt(threshold_tol_mv, 0) +
                     "), limit " + std::to_string(training_limit) + " words";
    return result;
}

// ============================================================================
// Calibration and READY
// ============================================================================

CaseResult calibration_case(const std::string& name, const Params& chain, const Impairments& impairments,
                            PrbsKind pattern, bool judge_calibration = true)
{
    CaseResult result{name};
    Link link(chain, make_rx_logic(), setup(nominal_mvppd, impairments, pattern));
    Training training = run_training(link, run_limit, false);
    if (!training.converged) {
        result.figures = "not converged, " + training_figures(training);
        return result;
    }
    Calibration calibration = measure_calibration(link, pattern, median_words);
    std::array<int, 4> levels{};
    for (int k = 0; k < 4; ++k)
        levels[k] = int(link.read(reg::level + k) & 0xffu);
    result.pass = training.converge_words <= training_limit &&
                  (!judge_calibration || calibration.worst_mv <= calibration_tol_mv);
    result.figures = training_figures(training) + ", words in SETTLE..CAL = " + list(training.state_durations) +
                     ", CAL codes " + list(training.thr_code_at_ready) + ", levels at READY " + list(training.level_code) +
                     ", " + calibration_figures(calibration) + ", over " + std::to_string(median_words) +
                     " words, levels then " + list(levels);
    return result;
}

CaseResult case_slow_dacs()
{
    Params slow = params;
    slow.dac_tau_ns      = slow_dac_tau_ns;
    slow.gain_dac_tau_ns = slow_gain_dac * params.gain_dac_tau_ns;
    CaseResult result = calibration_case("j_slow_dacs", slow, {}, PrbsKind::prbs7);
    result.figures = "dac_tau_ns = " + fmt(slow.dac_tau_ns, 1) + ", gain_dac_tau_ns = " + fmt(slow.gain_dac_tau_ns) + ", " +
                     result.figures;
    return result;
}

// The DACs as characterised, training and calibration both judged
CaseResult case_committed_dacs()
{
    CaseResult result = calibration_case("o_committed_dacs", committed_params, {}, PrbsKind::prbs7);
    result.figures = "dac_tau_ns = " + fmt(committed_params.dac_tau_ns) + ", " + result.figures;
    return result;
}

// Offsets and threshold gains of the data slicers spread in both directions
CaseResult case_spread_slicers()
{
    static const std::array<int, 6> offset_sign = {+1, -1, +1, -1, +1, -1};
    static const std::array<int, 6> gain_sign   = {+1, +1, -1, -1, -1, +1};
    Params spread = params;
    std::ostringstream settings;
    settings << "offset added (mV), threshold gain factor:";
    for (int slot = 0; slot < 6; ++slot) {
        spread.slicer_offset_mv[slot] += offset_sign[slot] * spread_offset_mv;
        spread.thr_gain_factor[slot] = 1 + gain_sign[slot] * spread_gain;
        settings << " " << slot_names[slot] << " " << fmt(offset_sign[slot] * spread_offset_mv, 0) << " "
                 << fmt(spread.thr_gain_factor[slot]) << ";";
    }
    CaseResult result = calibration_case("k_spread_slicers", spread, {}, PrbsKind::prbs7);
    result.figures = settings.str() + " " + result.figures;
    return result;
}

CaseResult case_prbs15_calibration()
{
    return calibration_case("l_prbs15_calibration", params, {}, PrbsKind::prbs15);
}

// The levels in half codes and the data codes in quarter codes, read with
// the level trackers held so that they agree
struct Snapshot {
    std::array<int, 4>     level_halves{};
    std::array<int, 6>     quarters{};
    std::array<int, slots> thr_code{};
};

Snapshot snapshot(Link& link)
{
    Snapshot result;
    link.write(reg::control, reg::level_hold);
    for (int k = 0; k < 4; ++k)
        result.level_halves[k] = reg::level_halves_of(link.read(reg::level + k));
    for (int slot = 0; slot < 6; ++slot)
        result.quarters[slot] = int(link.read(reg::data + slot) & 0x3ffu);
    result.thr_code = link.outputs().controls.thr_code;
    link.write(reg::control, 0);
    return result;
}

// Nearest code, a half to the even one
int rounded_code(int quarters)
{
    const int code = quarters / 4, rest = quarters % 4;
    return quarters >= 1021 ? 255 : code + (rest > 2 || (rest == 2 && code % 2 == 1));
}

// Every data code across the entry to READY and over a long READY run: the
// CAL code, then exactly the CAL code plus the change in its two levels'
// midpoint, as the logic keeps both, and each DAC code that code rounded
CaseResult case_codes_through_ready()
{
    CaseResult result{"m_codes_through_ready"};
    Link link(params, make_rx_logic(), setup(nominal_mvppd));
    Training training = run_training(link, run_limit, false);
    if (!training.converged) {
        result.figures = "not converged, " + training_figures(training);
        return result;
    }
    std::ostringstream figures;

    // Entry: the codes of the last CAL word stay through READY's first words
    const std::array<int, slots> cal_codes = training.thr_code_at_ready;
    int entry_changed = 0;
    for (int slot = 0; slot < 6; ++slot)
        entry_changed += cal_codes[slot] != training.thr_code_before_ready[slot];
    const Snapshot cal = snapshot(link);
    int cal_rounding = 0;
    for (int slot = 0; slot < 6; ++slot)
        cal_rounding += rounded_code(cal.quarters[slot]) != cal_codes[slot] || cal.thr_code[slot] != cal_codes[slot];
    bool pass = entry_changed == 0 && cal_rounding == 0;
    figures << "CAL codes " << list(cal_codes) << " from quarter codes " << list(cal.quarters) << ", codes changed on "
            << "entry " << entry_changed << ", codes not the rounded quarter codes or changed by READY's first snapshot "
            << cal_rounding;

    // Long run, compared at each snapshot
    int rounds = 0, off = 0, dac_off = 0, level_moves = 0, code_moves = 0;
    Snapshot now = cal;
    const uint64_t end = link.words() + ready_run_words;
    while (link.words() < end) {
        link.run_words(200);
        Snapshot next = snapshot(link);
        for (int k = 0; k < 4; ++k)
            level_moves += next.level_halves[k] != now.level_halves[k];
        now = next;
        for (int slot = 0; slot < 6; ++slot) {
            const int s = slot % 3;
            const int change = (now.level_halves[s] + now.level_halves[s + 1]) -
                               (cal.level_halves[s] + cal.level_halves[s + 1]);
            off += now.quarters[slot] != cal.quarters[slot] + change;
            dac_off += now.thr_code[slot] != rounded_code(now.quarters[slot]);
            code_moves += now.thr_code[slot] != cal_codes[slot];
        }
        ++rounds;
    }
    pass = pass && off == 0 && dac_off == 0 && rounds > 0;
    figures << ", levels at CAL (half codes) " << list(cal.level_halves) << ", after " << ready_run_words << " words "
            << list(now.level_halves) << ", " << rounds << " snapshots, level changes seen " << level_moves
            << ", codes off CAL " << code_moves << ", data codes not CAL + midpoint change " << off
            << ", DAC codes not their rounding " << dac_off;

    // Calibration kept
    Calibration calibration = measure_calibration(link, PrbsKind::prbs7, median_words);
    pass = pass && calibration.worst_mv <= calibration_tol_mv;
    figures << ", after the run: " << calibration_figures(calibration);

    // Eye scan in READY over the outer levels' codes, data codes held
    const uint32_t low = uint32_t(std::max(0, now.level_halves[0] / 2 - 20));
    const uint32_t high = uint32_t(std::min(255, now.level_halves[3] / 2 + 20));
    link.write(reg::scan_range, low | high << 8 | 24u << 16);
    const std::array<int, slots> before_scan = link.outputs().controls.thr_code;
    link.write(reg::control, reg::scan_start);
    uint32_t status = link.read(reg::status);
    int scan_reads = 0, scan_moved = 0;
    while (!((status >> 18) & 1u) && scan_reads < 2000) {
        link.run_words(50);
        for (int slot = 0; slot < 6; ++slot)
            scan_moved += link.outputs().controls.thr_code[slot] != before_scan[slot];
        status = link.read(reg::status);
        ++scan_reads;
    }
    const uint32_t seen = link.read(reg::scan_seen);
    const bool scanned = ((status >> 18) & 1u) && (seen & 0xffu) == 0xffu && scan_moved == 0;
    pass = pass && scanned;
    figures << ", eye scan " << low << ".." << high << " done " << ((status >> 18) & 1u) << ", seen " << hex(seen)
            << ", data codes moved during it " << scan_moved;

    result.pass = pass;
    result.figures = figures.str();
    return result;
}

// A data slicer whose upper level lies past code 255: CAL holds its code at
// the end, flags it and stops
CaseResult case_cal_code_at_end()
{
    CaseResult result{"p_cal_code_at_end"};
    Impairments impairments;
    impairments.slicer_offset_mv[2] = cal_end_offset_mv;
    Link link(params, make_rx_logic(), setup(nominal_mvppd, impairments));
    Training training = run_training(link, run_limit, false);
    const uint32_t slot_flag = 1u << (1 + 2);
    result.pass = training.timeout_flag && !training.converged && training.timeout_state == reg::cal &&
                  (training.code_flag & slot_flag) && training.thr_code[2] == 255;
    result.figures = "e2 offset " + fmt(cal_end_offset_mv, 0) + " mV, timeout_flag = " +
                     std::to_string(training.timeout_flag) + ", in state " + reg::state_name(training.timeout_state) +
                     ", code_flag = " + hex(training.code_flag) + " (bit 3 for e2), e2 code = " +
                     std::to_string(training.thr_code[2]) + ", trims = " + list(training.trim_code) +
                     ", words = " + std::to_string(training.words_run);
    return result;
}

// Longest sequence that the time-outs allow, from the registers after reset
long timeout_sum_words = -1;

CaseResult case_timeout_sum()
{
    CaseResult result{"n_timeout_sum"};
    Link link(params, make_rx_logic(), setup(nominal_mvppd));
    link.reset();
    link.run_words(4);
    std::array<uint32_t, reg::timed_states> timeouts{};
    for (int i = 0; i < reg::timed_states; ++i)
        timeouts[i] = (link.read(reg::timeout + i) & 0xffu) * reg::timeout_unit;
    const uint32_t settle = link.read(reg::wait_settle) + 1, release = link.read(reg::wait_release) + 1;
    const uint32_t preset_words = 16;
    const uint32_t sum = preset_words + std::min(settle, timeouts[0]) + timeouts[1] + std::min(release, timeouts[2]) +
                         timeouts[3] + timeouts[4] + timeouts[5];
    uint32_t registers_sum = preset_words;
    for (uint32_t words : timeouts)
        registers_sum += words;
    timeout_sum_words = sum;
    result.pass = sum <= training_limit && registers_sum <= training_limit;
    result.figures = "time-outs and PRESET " + std::to_string(registers_sum) + " words, timeout_sum_words = " +
                     std::to_string(sum) + " (PRESET " + std::to_string(preset_words) +
                     ", SETTLE " + std::to_string(std::min(settle, timeouts[0])) + ", TRIM " + std::to_string(timeouts[1]) +
                     ", RELEASE " + std::to_string(std::min(release, timeouts[2])) + ", AGC " + std::to_string(timeouts[3]) +
                     ", LEVELS " + std::to_string(timeouts[4]) + ", CAL " + std::to_string(timeouts[5]) + "; limit " +
                     std::to_string(training_limit) + ")";
    return result;
}

// A larger triode device raises the top of the gain law. The typical
// characterisation is given a gain that rises linearly in dB from 0 at code 0
// to added_gain_db at code 63. Pulses and loop corners scale with it, and the
// chain noise, characterised at code 32, with the gain there.
int write_high_gain(const std::string& source, const std::string& target)
{
    Params chain = read_params(source);
    auto added = [](int code) { return std::pow(10.0, added_gain_db * code / 63.0 / 20.0); };
    for (int index = 0; index < code_count; ++index) {
        const int code = characterised_codes[index];
        for (int bank = 0; bank < banks; ++bank)
            for (double& value : chain.pulse[bank][index])
                value *= added(code);
        for (auto& setting : chain.loop_corner_hz)
            setting[index] *= added(code);
    }
    chain.noise_chain_mv *= added(32);
    chain.corner += "_high_gain";

    std::ofstream out(target);
    out << "# generated by build/bin/logic_bench --write-high-gain " << source << " " << target << "; do not edit\n"
        << format_params(chain);
    out.close();
    if (!out)
        throw std::runtime_error("cannot write " + target);
    std::cout << "wrote " << target << "\n";
    return 0;
}

// ============================================================================
// Reset test under Icarus
// ============================================================================

bool file_exists(const std::string& path)
{
    struct stat info;
    return stat(path.c_str(), &info) == 0;
}

// Returns reset_unknown_outputs, or throws when the test cannot compile or
// prints no such line
long reset_test()
{
    std::string sources = RTL_SOURCE_LIST;
    std::istringstream names(sources);
    std::string name, listed;
    while (names >> name) {
        if (!file_exists(name))
            throw std::runtime_error("RTL source " + name + " not found (run from the project root)");
        listed += " '" + name + "'";
    }
    if (listed.empty())
        throw std::runtime_error("the bench was built with no RTL sources");
    if (!file_exists("tb/reset_test.sv"))
        throw std::runtime_error("tb/reset_test.sv not found");

    const std::string image = output_dir + "/reset_test.vvp";
    const std::string build_log = output_dir + "/reset_test_build.log";
    const std::string run_log = output_dir + "/reset_test.log";
    std::string compile = "iverilog -g2012 -s reset_test -o '" + image + "'" + listed + " tb/reset_test.sv > '" + build_log + "' 2>&1";
    if (std::system(compile.c_str()) != 0)
        throw std::runtime_error("iverilog could not compile the reset test; see " + build_log);
    std::string simulate = "vvp -n '" + image + "' > '" + run_log + "' 2>&1";
    int status = std::system(simulate.c_str());

    std::ifstream in(run_log);
    std::string line;
    long count = -1;
    int  lines = 0;
    while (std::getline(in, line)) {
        const std::string key = "reset_unknown_outputs = ";
        if (line.rfind(key, 0) == 0) {
            char* end = nullptr;
            count = std::strtol(line.c_str() + key.size(), &end, 10);
            if (end == line.c_str() + key.size() || *end != '\0')
                throw std::runtime_error("unparsed line in " + run_log + ": " + line);
            ++lines;
        }
    }
    if (status != 0)
        throw std::runtime_error("vvp exited with " + std::to_string(status) + "; see " + run_log);
    if (lines != 1 || count < 0)
        throw std::runtime_error("the reset test printed " + std::to_string(lines) +
                                 " reset_unknown_outputs lines; see " + run_log);
    return count;
}

// Gain code whose top level at the launch amplitude is nearest +150 mV, for
// placing the clock before training
int nominal_code(const Params& chain)
{
    int best = 0;
    double best_error = 1e9;
    for (int code = 0; code < 64; ++code) {
        double peak = 0;
        for (double value : pulse_at(chain, even, code))
            peak = std::max(peak, value);
        double error = std::fabs(3 * peak * nominal_mvppd / chain.launch_mvppd - top_level_mv);
        if (error < best_error) {
            best_error = error;
            best = code;
        }
    }
    return best;
}

}  // namespace

// ============================================================================
// Main
// ============================================================================

int main(int argc, char** argv)
{
    if (argc == 4 && std::string(argv[1]) == "--write-high-gain") {
        try {
            return write_high_gain(argv[2], argv[3]);
        } catch (const std::exception& error) {
            std::cerr << "logic_bench: " << error.what() << "\n";
            return 1;
        }
    }
    if (argc != 3) {
        std::cerr << "usage: logic_bench PARAMETERS_FILE HIGH_GAIN_PARAMETERS_FILE\n"
                     "       logic_bench --write-high-gain PARAMETERS_FILE OUTPUT_FILE\n";
        return 2;
    }

    // Set-up: parameters, output folder, clock phase
    std::vector<int> pattern;
    int code = 0;
    try {
        committed_params = read_params(argv[1]);
        params = committed_params;
        const char* folder = std::getenv("SIGNOFF_DIR");
        output_dir = folder && *folder ? folder : "build/logic_bench";
        if (std::system(("mkdir -p '" + output_dir + "'").c_str()) != 0)
            throw std::runtime_error("cannot create " + output_dir);

        pattern = lane::bits_to_symbols(lane::prbs_bits(PrbsKind::prbs7, 0x7f, 640));
        code = nominal_code(params);
        clock_phase = centre_clock_phase_ps(params, nominal_mvppd, code, pattern);

        high_gain_params = read_params(argv[2]);
        high_gain_phase = centre_clock_phase_ps(high_gain_params, nominal_mvppd, nominal_code(high_gain_params), pattern);
    } catch (const std::exception& error) {
        std::cerr << "logic_bench: cannot run: " << error.what() << "\n";
        return 1;
    }

    std::cout << "parameters file " << argv[1] << ", corner " << params.corner << "\n"
              << "high-gain parameters file " << argv[2] << ", corner " << high_gain_params.corner << "\n"
              << "dac_tau_ns = " << fmt(committed_params.dac_tau_ns) << " in the file and the cases, " << fmt(slow_dac_tau_ns, 0)
              << " in case j; gain_dac_tau_ns = "
              << fmt(params.gain_dac_tau_ns) << "\n"
              << "clock_phase_ps = " << fmt(clock_phase) << " (eye centre at gain code " << code << ")\n";

    // Model figures at that code and phase
    try {
        ModelEye eye = model_eye(params, nominal_mvppd, code, clock_phase, pattern);
        print_margin(std::cout, estimate_margin(params, eye));
        std::cout << "prbs15_wander_mvpp = " << fmt(prbs15_wander_mvpp(params, nominal_mvppd, code, clock_phase), 3)
                  << "  (slow loop, gain code " << code << ")\n"
                  << "analog_symbols_per_second = " << fmt(analog_symbols_per_second(params, 2000000), 0) << "\n";
    } catch (const std::exception& error) {
        std::cerr << "logic_bench: cannot run the model estimates: " << error.what() << "\n";
        return 1;
    }

    // Cases
    std::vector<std::function<CaseResult()>> cases = {
        case_training, case_error_offset, case_threshold_offsets, case_pair_step, case_railed_start, case_small_input,
        [] { return case_planted(PrbsKind::prbs7); }, [] { return case_planted(PrbsKind::prbs15); }, case_registers,
        case_high_gain, case_slow_dacs, case_spread_slicers, case_prbs15_calibration, case_codes_through_ready,
        case_timeout_sum, case_committed_dacs, case_cal_code_at_end};
    const char* const names[] = {"a_training_300mv", "b_error_slicer_plus_40mv", "c_offsets_in_thresholds",
                                 "d_pair_offset_step_20mv", "e_railed_integrator_start", "f_60mv_times_out",
                                 "g_prbs7_planted_errors", "g_prbs15_planted_errors", "h_register_access",
                                 "i_high_gain_training", "j_slow_dacs", "k_spread_slicers", "l_prbs15_calibration",
                                 "m_codes_through_ready", "n_timeout_sum", "o_committed_dacs", "p_cal_code_at_end"};
    int failures = 0;
    for (std::size_t i = 0; i < cases.size(); ++i) {
        CaseResult result;
        try {
            result = cases[i]();
        } catch (const std::exception& error) {
            result = CaseResult{names[i], false, std::string("could not run: ") + error.what()};
        }
        std::cout << "case " << result.name << ": " << (result.pass ? "pass" : "FAIL") << "  " << result.figures
                  << "\n";
        std::cout.flush();
        failures += result.pass ? 0 : 1;
    }
    std::cout << "cases = " << cases.size() << "\nfailures = " << failures << "\n";
    if (timeout_sum_words >= 0)
        std::cout << "timeout_sum_words = " << timeout_sum_words << "\n";

    // Icarus reset test
    try {
        std::cout << "reset_unknown_outputs = " << reset_test() << "\n";
    } catch (const std::exception& error) {
        std::cerr << "logic_bench: reset test: " << error.what() << "\n";
        return 1;
    }
    std::cout << "cpu_minutes = " << fmt(lane::cpu_minutes_used(lane::CpuOf::process_and_children)) << "\n";
    return 0;
}
