// ----------------------------------------------------------------------------
// lanelib.hpp  --  measurement library of the PAM4 receive lane
// ----------------------------------------------------------------------------

#pragma once

#include <array>
#include <complex>
#include <cstddef>
#include <cstdint>
#include <functional>
#include <limits>
#include <map>
#include <ostream>
#include <string>
#include <vector>

#include <sys/time.h>

namespace lane {

// Input that is missing, malformed or too short to measure throws a
// std::exception. No function returns a zero or a default in its place.

// ============================================================================
// Lane constants
// ============================================================================

constexpr double symbol_period_s = 62.5e-12;
constexpr double bit_rate_bps    = 32e9;

// ============================================================================
// PRBS and symbol mapping
// ============================================================================

enum class PrbsKind { prbs7, prbs15 };

// Fibonacci LFSR, x^7 + x^6 + 1 or x^15 + x^14 + 1. Bit 0 of the state holds
// the newest bit. Every call emits the new feedback bit, so from the all-ones
// seed PRBS7 starts 0000001000001100.
class Prbs {
public:
    Prbs(PrbsKind kind, uint32_t seed);

    int              next();
    std::vector<int> bits(std::size_t count);
    uint32_t         state() const { return state_; }
    int              order() const { return order_; }
    std::size_t      period() const { return (std::size_t(1) << order_) - 1; }

private:
    int      order_;
    int      tap_;
    uint32_t mask_;
    uint32_t state_;
};

std::vector<int> prbs_bits(PrbsKind kind, uint32_t seed, std::size_t count);

// Gray map 00 -> -3, 01 -> -1, 11 -> +1, 10 -> +3 with (MSB, LSB)
int              gray_level(int msb, int lsb);
std::array<int, 2> level_bits(int level);

// Symbol k takes bits 2k (MSB) and 2k+1 (LSB)
std::vector<int> bits_to_symbols(const std::vector<int>& bits);
std::vector<int> symbols_to_bits(const std::vector<int>& symbols);

// Thermometer decisions t0 (lower), t1 (middle), t2 (upper)
struct SlicerDecision {
    int  msb     = 0;
    int  lsb     = 0;
    int  level   = 0;
    bool illegal = false;
};

SlicerDecision decode_thermometer(bool t0, bool t1, bool t2);

// 28-bit word at the RTL boundary to its eight symbols, earliest first
// (even p0, odd p0, even p1, ... odd p3). Error slicer bits are ignored.
std::array<SlicerDecision, 8> decode_rx_word(uint32_t rx);

// ============================================================================
// PWL source for the bench driver
// ============================================================================

struct PwlDrive {
    double symbol_time = symbol_period_s;
    double edge_time   = 20e-12;    // 0 to 100 %
    double amplitude   = 0.150;     // open circuit, outer level, per side
    double common_mode = std::numeric_limits<double>::quiet_NaN();
    double start_delay = std::numeric_limits<double>::quiet_NaN();
};

struct PwlSide {
    std::string name;
    std::string node_pos;
    std::string node_neg;
};

struct PwlPoint {
    double time;
    double value;
};

// polarity +1 for the p side, -1 for the n side
std::vector<PwlPoint> pwl_points(const std::vector<int>& symbols, const PwlDrive& drive, int polarity);
std::string           pwl_source(const PwlSide& side, const std::vector<PwlPoint>& points);
void                  write_pwl(std::ostream& out, const std::vector<int>& symbols, const PwlDrive& drive,
                                const PwlSide& positive, const PwlSide& negative);

// ============================================================================
// Waveforms
// ============================================================================

struct Waveform {
    std::vector<double> time;
    std::vector<double> value;
};

struct WaveTable {
    std::vector<double>              time;
    std::vector<std::vector<double>> signals;

    Waveform signal(std::size_t index) const;
};

// pairs:        time value time value ... (ngspice default)
// single_scale: time value value ...     (set wr_singlescale)
// Either may start with the wr_vecnames header line.
enum class WrdataLayout { pairs, single_scale };

WaveTable read_wrdata(const std::string& path, std::size_t signal_count,
                      WrdataLayout layout = WrdataLayout::pairs);

Waveform difference(const Waveform& positive, const Waveform& negative);
double   sample(const Waveform& wave, double time);

// Times at which the waveform rises through level, interpolated, from time from on
std::vector<double> rising_crossings(const Waveform& wave, double level, double from);

// Bits first .. first + count - 1 of a table, read at one instant against a level,
// signal first as bit 0
uint32_t sample_word(const WaveTable& table, std::size_t first, std::size_t count, double time, double level);

// ============================================================================
// Eye at the slicer inputs
// ============================================================================

// Eyes are indexed 0 lower (-3 / -1), 1 middle (-1 / +1), 2 upper (+1 / +3).
// Phases are measured from latency, the start of the UI of symbol 0.

// Half-rate banks: the even bank samples symbols 0, 2, 4 ... and the odd bank
// symbols 1, 3, 5 ... Each bank's eye is read on its own buffer's output.
enum class Bank { both, even, odd };
struct EyeResult {
    double                common_phase = 0;   // s, maximises the smallest opening
    double                centre_phase = 0;   // s, middle of the phases where all three eyes are open
    std::array<double, 3> height{};           // V, at common_phase
    std::array<double, 3> best_height{};      // V, each eye at its own best phase
    std::array<double, 3> best_phase{};       // s
    std::array<double, 3> width{};            // UI, around best_phase
    std::array<double, 3> centre{};           // s, middle of that open interval
    double                height_min = 0;     // V, smallest of height
    double                width_min  = 0;     // UI
    std::size_t           symbols_used = 0;
    std::vector<double>               phases;   // s, one UI on the grid
    std::vector<std::array<double, 3>> opening; // V, per phase
};

EyeResult measure_eye(const Waveform& wave, const std::vector<int>& symbols, double symbol_time,
                      double latency, std::size_t warmup, double phase_step = 1e-12, Bank bank = Bank::both);

// Correlation of the sent levels with the waveform sampled once a symbol, for
// every candidate arrival time of symbol 0 in [first, last]. The best time is
// taken as the eye centre and latency is half a symbol earlier.
struct LatencyFit {
    double latency     = 0;   // s, pass to measure_eye
    double centre      = 0;   // s, best sampling time of symbol 0
    double correlation = 0;
};

// One eye's opening at a phase, taken modulo one symbol onto the eye's grid
// and read at the nearest grid phase
double opening_at(const EyeResult& eye, double phase, int index, double symbol_time);

// Mean signed distance, in UI, of sampling edges from an eye phase (the
// eye centre): positive when the edges come late
double phase_distance(const std::vector<double>& edges, double latency, double eye_phase, double symbol_time);


// The four PAM4 levels read once a symbol at one instant: each level's mean,
// and for each eye the highest sample below it and the lowest above it
struct LevelReadout {
    std::array<double, 4> mean{};
    std::array<double, 3> lower_edge{};
    std::array<double, 3> upper_edge{};
};

// Symbol k is read at first_sample + k * symbol_time, from symbol warmup on
LevelReadout read_levels(const Waveform& wave, const std::vector<int>& symbols, double symbol_time,
                         double first_sample, std::size_t warmup, Bank bank = Bank::both);

LatencyFit find_latency(const Waveform& wave, const std::vector<int>& symbols, double symbol_time,
                        double first, double last, std::size_t warmup, double step = 1e-12);

// The symbols a bank's edges decide: edge e decides symbol floor((e - latency)
// / symbol_time), so Bank::even when most edges fall on symbols 0, 2, 4 ...
Bank sampled_bank(const std::vector<double>& edges, double latency, double symbol_time);

// Each eye's opening around a fixed threshold at a bank's own edges: the
// lowest sample of the symbols above the eye less the threshold, the
// threshold less the highest sample of those below it, and the smaller of
// the two. Symbols before warmup are left out.
struct ThresholdOpening {
    std::array<double, 3> above{};     // V
    std::array<double, 3> below{};     // V
    std::array<double, 3> opening{};   // V
    std::size_t           samples = 0;
};

ThresholdOpening opening_around(const Waveform& wave, const std::vector<int>& symbols, const std::vector<double>& edges,
                                double latency, double symbol_time, const std::array<double, 3>& threshold,
                                std::size_t warmup);

// Lines eye_above_<bank>_<eye>_mv and eye_below_<bank>_<eye>_mv of the even
// and the odd bank's openings, in mV
inline void print_threshold_distances(std::ostream& out, const ThresholdOpening& even, const ThresholdOpening& odd,
                                      const std::string& prefix = "")
{
    static const char* const eye_names[3] = {"lower", "middle", "upper"};
    const ThresholdOpening* banks[2] = {&even, &odd};
    for (int bank = 0; bank < 2; ++bank)
        for (int eye = 0; eye < 3; ++eye) {
            const std::string name = std::string(bank ? "odd_" : "even_") + eye_names[eye] + "_mv = ";
            out << prefix << "eye_above_" << name << banks[bank]->above[eye] * 1e3 << "\n"
                << prefix << "eye_below_" << name << banks[bank]->below[eye] * 1e3 << "\n";
        }
}

// The run of passing phase steps that holds the zero shift, in UI. A sweep
// whose zero step fails has no usable span (open false, width 0).
struct UsableSpan {
    bool   open  = false;
    double from  = 0;
    double to    = 0;
    double width = 0;
};

UsableSpan usable_span(const std::vector<double>& shifts, const std::vector<bool>& pass);

// ============================================================================
// Kickback and pulse cursors at the sampling instants
// ============================================================================

// Largest deviation from quiet over [edge, edge + aperture] at every edge,
// sign kept, read every step
struct Disturbance {
    double      worst = 0;   // V
    double      time  = 0;   // s
    std::size_t edges = 0;
};

Disturbance disturbance_at_edges(const Waveform& wave, double quiet, const std::vector<double>& edges,
                                 double aperture, double step = 0.25e-12);

// A pulse launched at launch, read at the edge nearest its peak (the largest
// deviation from the baseline within [launch, launch + span]), less the
// baseline, the mean of the samples at the edges within
// [launch - baseline_span, launch]
struct Cursor {
    double height    = 0;   // V
    double time      = 0;   // s, the edge that read it
    double baseline  = 0;   // V
    double peak_time = 0;   // s
};

Cursor main_cursor(const Waveform& wave, const std::vector<double>& edges, double launch, double span,
                   double baseline_span);

// Each bank's main cursor among pulses launched one at a time in slots of
// both parities. A bank samples the pulse whose peak lies nearest one of its
// edges, and the two banks must sample different pulses.
struct BankCursors {
    Cursor      even;
    Cursor      odd;
    std::size_t even_pulse   = 0;   // index into the launches
    std::size_t odd_pulse    = 0;
    double      mismatch_pct = 0;   // odd against even
};

BankCursors bank_cursors(const Waveform& even, const std::vector<double>& even_edges, const Waveform& odd,
                         const std::vector<double>& odd_edges, const std::vector<double>& launches, double span,
                         double baseline_span);

// |other / reference - 1| in percent
double cursor_mismatch_pct(double reference, double other);

// ============================================================================
// Bit comparison
// ============================================================================

struct CompareResult {
    std::size_t bits_compared = 0;
    std::size_t bit_errors    = 0;
    long        offset        = 0;
};

// Received bit i is compared with pattern[(i + offset) mod period] for every
// offset in the period, from bit warmup_bits on.
CompareResult compare_periodic(const std::vector<int>& received_bits, const std::vector<int>& pattern,
                               std::size_t warmup_bits);

// Received symbol j is compared with sent symbol j - offset for every offset in
// [min_delay, max_delay], over one window common to all offsets, from received
// symbol warmup_symbols on. Bits are counted through the Gray map.
CompareResult compare_symbols(const std::vector<int>& received, const std::vector<int>& sent,
                              long min_delay, long max_delay, std::size_t warmup_symbols);

// Wrong decisions of each data slicer (e0 e1 e2 o0 o1 o2) in the rx words from
// word warmup_words on, against the pattern at the offset that
// compare_periodic found on the same words decoded by decode_rx_word
std::array<std::size_t, 6> slicer_errors(const std::vector<uint32_t>& rx_words, const std::vector<int>& pattern,
                                         long offset, std::size_t warmup_words);

// ============================================================================
// Eye scan
// ============================================================================

// Even-bank samples of each level (thermometer 000, 001, 011, 111 of rx[3p+2:3p])
// with the error slicer's bit rx[24+p] at 0 (below) or 1 (above). Illegal
// thermometer codes are not counted.
struct LevelSamples {
    std::array<std::size_t, 4> below{};
    std::array<std::size_t, 4> above{};
};
LevelSamples even_level_samples(const std::vector<uint32_t>& rx_words);

// The logic's scan registers after a scan of one code, and the samples of the
// rx words that the scan's window covered. SCAN_SEEN holds the below bits in
// [3:0] and the above bits in [7:4].
struct ScanRecord {
    int          code  = 0;
    uint32_t     range = 0;
    uint32_t     below = 0;
    uint32_t     above = 0;
    uint32_t     seen  = 0;
    LevelSamples samples;
};

void       write_scan_record(const std::string& path, const ScanRecord& record);
ScanRecord read_scan_record(const std::string& path);

// Opening between levels k and k + 1 as a scan over every code would give it,
// from one-code scans: the highest scanned code at which a sample of level k
// read above the error slicer, to the lowest at which one of level k + 1 read
// below it. A scan over every code could find each edge anywhere up to the
// next scanned code, so its opening lies between least_codes and
// opening_codes. An edge not bracketed by the scanned codes, a code without
// samples of either level, and counters that disagree with the samples throw.
struct ScanOpening {
    int top_code        = 0;
    int top_next        = 0;
    int bottom_code     = 0;
    int bottom_previous = 0;
    int opening_codes   = 0;
    int least_codes     = 0;
};
ScanOpening scan_opening(const std::vector<ScanRecord>& records, int level);

// Codes of the error slicer to millivolts at its input, 2 mV a code times the
// threshold gain
double scan_codes_to_mv(double codes, double thr_gain);

// ============================================================================
// Supply energy
// ============================================================================

// drawn:         the waveform is the current drawn from vdd, positive
// source_branch: ngspice i(vsource) of the supply source, which flows from its
//                positive node through the source and so is negative
enum class CurrentSense { drawn, source_branch };

double average_power(const Waveform& current, CurrentSense sense, double vdd, double t0, double t1);
double energy_pj_per_bit(double power, double bit_rate = bit_rate_bps);

// ============================================================================
// Model characterisation
// ============================================================================

// Response to one trapezoid pulse (amplitude, width between the starts of its
// two edges, linear edges of edge seconds, first edge starting at t = 0) of a
// system whose frequency response is given at freq[k] = k * df, k = 1 .. K.
// The DC term is the first bin's, so a high-pass corner far below df is left
// out. Samples at first + n * step, n = 0 .. count - 1.
std::vector<double> pulse_from_response(const std::vector<double>& freq,
                                        const std::vector<std::complex<double>>& response, double amplitude,
                                        double width, double edge, double first, double step, std::size_t count);

// Input at which a slicer's decisions turn from 0 to 1 on a rising ramp, or
// from 1 to 0 on a falling one: the middle of the two readings either side of
// the one change. Decisions and inputs in time order.
double trip_point(const std::vector<double>& input, const std::vector<int>& decision);

// Flip time of each of several decisions that take a step made before their
// instant and miss one made after it. Every round halves each probe's
// interval from early to late at once, so that one simulation can test all
// probes; taken(times) returns 1 or 0 for each. The flip is the middle of the
// last interval. A probe that never took or never missed its step throws,
// because its flip lies outside the interval or its decision runs backwards.
std::vector<double> bisect_flips(std::size_t probes, double early, double late, int rounds,
                                 const std::function<std::vector<int>(const std::vector<double>&)>& taken);

// 1 when q is above level and qb below it at time, 0 the other way round.
// Both on one side (an unresolved latch) throws.
int latch_state(const Waveform& q, const Waveform& qb, double time, double level);

// Time at which a step crosses midway between its values at before and
// after. The step must exceed smallest and cross that level once in between.
double step_crossing(const Waveform& wave, double before, double after, double smallest);

// Clock-to-output against input, t = t0 + tau * ln(1 mV / |v|), least squares
struct Resolution {
    double t0  = 0;   // s, at 1 mV
    double tau = 0;   // s
    std::size_t points = 0;
};
Resolution fit_resolution(const std::vector<double>& input, const std::vector<double>& delay);

// First-order settling of a step at step_time, from the waveform's value at
// the step to its mean over the last 5 % of the run. ln of the part still to
// go is fitted against time by least squares between 80 % and 5 % to go.
// A waveform that is short, unordered or not finite, a step smaller than
// smallest, a run that has not settled to 2 % over its last fifth, or too
// few points in the fit throws.
struct Settling {
    double tau     = 0;   // s
    double initial = 0;
    double final   = 0;
    std::size_t points = 0;
};
Settling fit_settling(const Waveform& wave, double step_time, double smallest);

// Balancing-loop corner at every code of gain, from the corners measured at
// some of them. The corner over the chain's linear gain at the same code is
// interpolated linearly in the code and multiplied back, because the loop's
// bandwidth follows its gain. Measured codes keep their own corners, and a
// code outside the measured ones throws.
std::map<int, double> corners_by_gain(const std::map<int, double>& measured, const std::map<int, double>& gain);

// Linear level and cubic compression from the mirrored staircase: the half
// spans of the inner (+-1) and outer (+-3) levels give out = a s - k (a s)^3
// for a symbol s
struct Compression {
    double unit  = 0;   // V, a
    double cubic = 0;   // 1/V^2, k
};
Compression staircase_compression(double inner_half_span, double outer_half_span);

// ============================================================================
// Mismatch runs
// ============================================================================

// Mean and sample sigma of the runs' values, and the one farthest from zero
// (the first of equals)
struct Spread {
    double      mean  = 0;
    double      sigma = 0;
    double      worst = 0;   // signed
    std::size_t worst_index = 0;
};
Spread spread_of(const std::vector<double>& values);

// ============================================================================
// CPU time
// ============================================================================

// User plus system time in minutes. A negative field, or microseconds of a
// second or more, throws.
double cpu_minutes(const timeval& user, const timeval& system);

// Children counts only processes already reaped, so a bench reads it after
// its last ngspice run has ended. process_and_children adds the bench's own
// threads.
enum class CpuOf { children, process_and_children };
double cpu_minutes_used(CpuOf of);

}  // namespace lane
