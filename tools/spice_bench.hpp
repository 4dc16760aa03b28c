// ----------------------------------------------------------------------------
// spice_bench.hpp  --  ngspice runs of the command benches
// ----------------------------------------------------------------------------

#pragma once

#include <array>
#include <cstddef>
#include <functional>
#include <string>

namespace bench {

// ============================================================================
// Run conditions
// ============================================================================

constexpr double ui           = 62.5e-12;
constexpr double clock_period = 2 * ui;
constexpr double clock_edge   = 20e-12;
constexpr int    slicers      = 7;
constexpr double lsb          = 2e-3;   // V a threshold code at the slicer input, as planned

// Largest time step of the transistor runs: a tenth of the 20 ps edges, at
// about two thirds of the run time of 1 ps
constexpr const char* max_step = "2p";

// thr_code slots: even data lower, middle, upper, odd data lower, middle, upper, error
constexpr std::array<const char*, slicers> slot_names = {"e0", "e1", "e2", "o0", "o1", "o2", "err"};

// Threshold codes before training: data at -100, 0 and +100 mV, error at +150 mV
constexpr std::array<int, slicers> default_thr_code = {78, 128, 178, 78, 128, 178, 203};

// One corner as signoff hands it to a command. A mismatch seed above zero
// goes into every deck ahead of the header, whose own seed would win.
struct Corner {
    std::string name;
    std::string header;
    std::string netlist;
    std::string root;
    std::string folder;
    double      vdd = 0;
    int         seed = 0;
};

// The corner with its own folder under the run's, so that runs side by side
// each read their own driver file
Corner subfolder(const Corner& corner, const std::string& name);

std::string need_env(const char* name);
std::string absolute(const std::string& path);
Corner      read_corner();
std::string fmt(double value);
std::string read_text(const std::string& path);
void        write_text(const std::string& path, const std::string& text);

// ============================================================================
// ngspice
// ============================================================================

// KLU solver for transient, ac and operating-point decks. It breaks .noise,
// so a noise deck never takes it.
constexpr const char* klu_option = ".option klu\n";

// Runs a deck in the corner's folder. The deck echoes LANE_DONE as its last
// act, because an aborted ngspice run can still exit with 0.
std::string run_ngspice(const Corner& corner, const std::string& name, const std::string& deck);

// CPU seconds of the runs so far in a folder whose names start with prefix
double ngspice_cpu_seconds(const std::string& folder, const std::string& prefix = "");

// A transient's own split from ngspice's "rusage all" after it, the last
// report in the log. A missing or garbled figure throws.
struct TransientProfile {
    double timepoints    = 0;
    double rejected      = 0;
    double iterations    = 0;
    double load_seconds  = 0;   // device evaluation, models and sources
    double solve_seconds = 0;   // factor and solve
    double total_seconds = 0;
};
TransientProfile transient_profile(const std::string& log);

std::string deck_head(const Corner& corner, const std::string& title);
std::string digital_state(const Corner& corner, const std::string& name, const std::string& circuit);

// A transient deck with KLU, holding the flops at their state from a first
// operating point
std::string settled_deck(const Corner& corner, const std::string& name, const std::string& circuit,
                         const std::string& analysis);

std::string code_nets(int code, int bits);
void        write_driver(const Corner& corner, const std::string& sources);
std::string channel_lines();
std::string clock_lines(double crossing);

double log_value(const std::string& log, const std::string& key, const std::string& run);
void   no_failed_measure(const std::string& log, const Corner& corner, const std::string& run);

// ============================================================================
// Analog chain
// ============================================================================

// The analog part of rx_lane with its own instance and net names: the gain
// chain, bank buffers, ladder and DACs at the given threshold codes, and the
// eight slicers clocked through rx_clk's drivers (no divider outputs) from a
// bench clock crossing at clock_crossing. Unclocked, the slicers rest in precharge
// and rx_clk is left out. Gain bits, the input short, the loop setting and its preset are
// parameters (gbit5 .. gbit0, shortbit, fastbit, presetbit), unless
// loop_sources gives the sources of the nets loopfast and looppreset.
std::string chain_circuit(const Corner& corner, int gain_code, const std::array<int, slicers>& thr_code,
                          const std::string& driver, bool clocked, double clock_crossing,
                          const std::string& loop_sources = "");

// rx_clk's receivers and slicer clock drivers as subcircuit rx_clk_drivers
// (ck8p ck8n ck ckb vdd vss), for decks whose dividers would drive nothing.
// The flops clocked by ck or ckb and the devices wholly on their nets stay,
// so that ck and ckb keep their loads, and every other device on a
// divider's net is left out. A changed rx_clk that this cannot follow throws.
std::string clock_drivers_circuit(const Corner& corner);

// alterparam lines for a gain code, then reset
std::string gain_params(int code);

// ============================================================================
// Mismatch
// ============================================================================

// The netlist with a threshold offset on every transistor, drawn by ngspice
// for each instance as agauss(0, sigma_one_fin / sqrt(nfin)). A device line
// without nfin throws.
std::string with_mismatch(const std::string& netlist, double sigma_one_fin);

// Runs job(0) .. job(count - 1) on up to `workers` threads and rethrows the
// first failure once every job has ended
void run_jobs(std::size_t count, std::size_t workers, const std::function<void(std::size_t)>& job);

}  // namespace bench
