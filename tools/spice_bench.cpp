// ----------------------------------------------------------------------------
// spice_bench.cpp  --  ngspice runs of the command benches
// ----------------------------------------------------------------------------

#include "spice_bench.hpp"

#include <algorithm>
#include <atomic>
#include <cerrno>
#include <climits>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <mutex>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <thread>
#include <vector>

#include <sys/resource.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

namespace bench {

// ============================================================================
// Corner and files
// ============================================================================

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

Corner subfolder(const Corner& corner, const std::string& name) {
    Corner sub = corner;
    sub.folder = corner.folder + "/" + name;
    if (mkdir(sub.folder.c_str(), 0755) != 0 && errno != EEXIST)
        throw std::runtime_error("cannot make " + sub.folder);
    return sub;
}

std::string fmt(double value) {
    char text[64];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

std::string read_text(const std::string& path) {
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read " + path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

// ============================================================================
// ngspice
// ============================================================================

namespace {

struct RunCpu {
    std::string folder;
    std::string name;
    double      seconds = 0;
};

std::mutex          cpu_mutex;
std::vector<RunCpu> cpu_record;

// The shell and ngspice under it, with their own CPU time, which the
// process-wide children's total cannot give for runs side by side
int run_command(const std::string& command, double& cpu_seconds) {
    const pid_t child = fork();
    if (child < 0)
        throw std::runtime_error("cannot start a shell for ngspice");
    if (child == 0) {
        execl("/bin/sh", "sh", "-c", command.c_str(), static_cast<char*>(nullptr));
        _exit(127);
    }
    int status = 0;
    rusage usage{};
    pid_t ended;
    do
        ended = wait4(child, &status, 0, &usage);
    while (ended < 0 && errno == EINTR);
    if (ended != child)
        throw std::runtime_error("lost the ngspice shell");
    cpu_seconds = usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6 + usage.ru_stime.tv_sec + usage.ru_stime.tv_usec * 1e-6;
    return WIFEXITED(status) ? WEXITSTATUS(status) : 128 + (WIFSIGNALED(status) ? WTERMSIG(status) : 0);
}

}  // namespace

double ngspice_cpu_seconds(const std::string& folder, const std::string& prefix) {
    std::lock_guard<std::mutex> lock(cpu_mutex);
    double total = 0;
    for (const RunCpu& run : cpu_record)
        if (run.folder == folder && run.name.rfind(prefix, 0) == 0)
            total += run.seconds;
    return total;
}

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
    double cpu_seconds = 0;
    const int status = run_command(command, cpu_seconds);
    {
        std::lock_guard<std::mutex> lock(cpu_mutex);
        cpu_record.push_back({corner.folder, name, cpu_seconds});
    }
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

TransientProfile transient_profile(const std::string& log) {
    auto figure = [&](const std::string& key) {
        const std::string marker = "\n" + key + " = ";
        const auto at = log.rfind(marker);
        if (at == std::string::npos)
            throw std::runtime_error("the ngspice log holds no " + key);
        const char* begin = log.c_str() + at + marker.size();
        char* end = nullptr;
        const double value = std::strtod(begin, &end);
        if (end == begin || !std::isfinite(value) || value < 0 || (*end != '\n' && *end != ' ' && *end != '\r'))
            throw std::runtime_error("the ngspice log's " + key + " is not a number");
        return value;
    };
    TransientProfile profile;
    profile.timepoints = figure("Transient timepoints");
    profile.rejected = figure("Rejected timepoints");
    profile.iterations = figure("Transient iterations");
    profile.load_seconds = figure("Transient load time");
    profile.solve_seconds = figure("Transient factor time") + figure("Transient solve time");
    profile.total_seconds = figure("Transient analysis time");
    return profile;
}

std::string deck_head(const Corner& corner, const std::string& title) {
    std::ostringstream out;
    out << "* lane bench: " << title << "\n";
    if (corner.seed > 0)
        out << ".option seed=" << corner.seed << "\n";
    out << ".include '" << corner.header << "'\n"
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
                circuit + klu_option + ".option rshunt=1e6\n.control\nop\nset width=1000\nprint all > " + state +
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

// Circuit, solver, the flops' state, analysis
std::string settled_deck(const Corner& corner, const std::string& name, const std::string& circuit,
                         const std::string& analysis) {
    return circuit + klu_option + digital_state(corner, name, circuit) + analysis + ".end\n";
}

// Code bits as the nets vbench and lo, MSB first
std::string code_nets(int code, int bits) {
    std::string text;
    for (int bit = bits - 1; bit >= 0; --bit)
        text += ((code >> bit) & 1) ? " vbench" : " lo";
    return text;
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

double log_value(const std::string& log, const std::string& key, const std::string& run) {
    const auto at = log.find(key + " = ");
    if (at == std::string::npos)
        throw std::runtime_error(run + " printed no " + key);
    const double value = std::stod(log.substr(at + key.size() + 3));
    if (!std::isfinite(value))
        throw std::runtime_error(run + " printed " + key + " that is not finite");
    return value;
}

void no_failed_measure(const std::string& log, const Corner& corner, const std::string& run) {
    if (log.find("failed!") != std::string::npos)
        throw std::runtime_error("a measure of " + run + " failed; see " + corner.folder + "/" + run + ".log");
}


void write_text(const std::string& path, const std::string& text) {
    std::ofstream out(path);
    out << text;
    if (!out)
        throw std::runtime_error("cannot write " + path);
}

// ============================================================================
// Analog chain
// ============================================================================

// The analog part of rx_lane with its own instance and net names: the gain
// chain, bank buffers, ladder and DACs at the given threshold codes, and the
// eight slicers clocked through rx_clk's drivers from a bench clock crossing
// at clock_crossing, so that their kickback is on the buffers. No demux
// loads the dividers, so only their flops on ck and ckb stay.
// Unclocked, the slicers rest in precharge and rx_clk is left out. Gain bits
// are sources so that one run can step the code.
std::string chain_circuit(const Corner& corner, int gain_code, const std::array<int, slicers>& thr_code,
                          const std::string& driver, bool clocked, double clock_crossing, const std::string& loop_sources) {
    write_driver(corner, driver);
    std::ostringstream out;
    out << deck_head(corner, "analog chain");
    for (int bit = 5; bit >= 0; --bit)
        out << "Vg" << bit << " g" << bit << " 0 {vdd*gbit" << bit << "}\n.param gbit" << bit << "=" << ((gain_code >> bit) & 1) << "\n";
    out << "Xbias   iref vcm ib_ctle ib_vga1 ib_vga2 ib_vga3 ib_gain ib_bal ib_thr ib_bufe ib_bufo vsupply lo  rx_bias\n"
        << "Xterm   padp padn vcm acp acn vsupply lo  rx_term\n"
        << "Xctle   acp acn inshort c1p c1n vcm ib_ctle vsupply lo  rx_ctle\n"
        << "Vshort  inshort     0  {vdd*shortbit}\n.param shortbit=0\n"
        << "Xvga1   c1p c1n vgain v1p v1n ib_vga1 vsupply lo  rx_vga\n"
        << "Xvga2   v1p v1n vgain v2p v2n ib_vga2 vsupply lo  rx_vga\n"
        << "Xvga3   v2p v2n vgain busp busn ib_vga3 vsupply lo  rx_vga\n"
        << "Xgain   g5 g4 g3 g2 g1 g0 vgain ib_gain vsupply lo  rx_gain_dac\n"
        << "Xbal    busp busn loopfast looppreset c1p c1n ib_bal vsupply lo  rx_balance\n"
        << (loop_sources.empty() ? "Vfast   loopfast    0  {vdd*fastbit}\n.param fastbit=0\n"
                                   "Vpreset looppreset  0  {vdd*presetbit}\n.param presetbit=0\n"
                                 : loop_sources)
        << "Xbuf_e  busp busn thr_mid bep ben ib_bufe vsupply lo  rx_slicer_buf\n"
        << "Xbuf_o  busp busn thr_mid bop bon ib_bufo vsupply lo  rx_slicer_buf\n"
        << "Xsl_dum bop bon thr_mid thr_mid ckb q_dum qb_dum vsupply lo  rx_slicer\n"
        << "Xladder thr_hi thr_mid thr_lo ib_thr vsupply lo  rx_thr_ladder\n";
    if (clocked)
        out << clock_drivers_circuit(corner) << "Xclk    ck8p ck8n ck ckb vsupply lo  rx_clk_drivers\n"
            << clock_lines(clock_crossing);
    else
        out << "Vck     ck   0  0\nVckb    ckb  0  0\n";
    for (int slot = 0; slot < slicers; ++slot) {
        const std::string name = slot_names[slot];
        const bool odd = name[0] == 'o';
        const std::string clock = odd ? "ckb" : "ck";
        const std::string bus = odd ? "bop bon" : "bep ben";
        out << "Xdac_" << name << code_nets(thr_code[slot], 8) << " thr_hi thr_lo refp_" << name << " refn_" << name
            << " vsupply lo  rx_thr_dac\n"
            << "Xsl_" << name << " " << bus << " refp_" << name << " refn_" << name << " " << clock << " q_" << name << " qb_" << name
            << " vsupply lo  rx_slicer\n";
    }
    for (const char* net : {"padp", "padn", "acp", "acn", "c1p", "c1n", "v1p", "v1n", "v2p", "v2n", "busp", "busn", "bep", "ben",
                            "bop", "bon", "vgain", "vcm", "thr_hi", "thr_mid", "thr_lo", "ck", "ckb"})
        out << "Cw_" << net << " " << net << " 0 {1f*wire}\n";
    out << channel_lines();
    return out.str();
}

std::string clock_drivers_circuit(const Corner& corner) {
    const std::string text = read_text(corner.root + "/circuits/rx_clk.sp");
    const std::string head = ".subckt rx_clk ck8p ck8n ck ckb ck4 ck4b ck2 clk2g vdd vss";
    const auto begin = text.find(head + "\n");
    const auto end = text.find("\n.ends rx_clk\n", begin);
    if (begin == std::string::npos || end == std::string::npos)
        throw std::runtime_error("rx_clk.sp no longer holds subcircuit rx_clk with the ports the clock drivers need");

    // Device lines with their nets
    struct Device {
        std::string              line;
        std::vector<std::string> nets;
    };
    std::vector<Device> devices;
    std::istringstream lines(text.substr(begin + head.size() + 1, end - begin - head.size() - 1));
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::vector<std::string> word;
        for (std::string w; words >> w && w[0] != '$';)
            word.push_back(w);
        if (word.empty() || word[0][0] == '*')
            continue;
        if (word[0][0] == '+')
            throw std::runtime_error("rx_clk.sp continues a line, which the clock drivers' copy does not read");
        const char kind = word[0][0];
        std::size_t count = kind == 'N' ? 4 : kind == 'R' || kind == 'C' ? 2 : kind == 'X' ? word.size() - 2 : 0;
        if (count == 0 || word.size() < count + 2)
            throw std::runtime_error("rx_clk.sp holds a line the clock drivers' copy does not read: " + line);
        devices.push_back({line, std::vector<std::string>(word.begin() + 1, word.begin() + 1 + count)});
    }

    // Divider nets: those of the flops, and every net of a device on one of them
    const std::set<std::string> kept_nets = {"ck8p", "ck8n", "ck", "ckb", "vdd", "vss"};
    std::set<std::string> divider;
    for (const Device& device : devices)
        if (device.line[0] == 'X')
            for (const std::string& net : device.nets)
                if (!kept_nets.count(net))
                    divider.insert(net);
    for (bool grown = true; grown;) {
        grown = false;
        for (const Device& device : devices) {
            bool touches = false;
            for (const std::string& net : device.nets)
                touches = touches || divider.count(net);
            if (touches)
                for (const std::string& net : device.nets)
                    if (!kept_nets.count(net) && divider.insert(net).second)
                        grown = true;
        }
    }
    for (const char* output : {"ck4", "ck4b", "ck2", "clk2g"})
        if (!divider.count(output))
            throw std::runtime_error(std::string("rx_clk's ") + output + " no longer comes from its dividers");

    // The flops clocked by ck or ckb load them, so they stay with every
    // device that lies wholly on their nets
    std::set<std::string> ring;
    for (const Device& device : devices)
        if (device.line[0] == 'X' && std::count_if(device.nets.begin(), device.nets.end(),
                                                   [](const std::string& net) { return net == "ck" || net == "ckb"; }))
            for (const std::string& net : device.nets)
                if (!kept_nets.count(net))
                    ring.insert(net);

    std::ostringstream out;
    out << ".subckt rx_clk_drivers ck8p ck8n ck ckb vdd vss\n";
    for (const Device& device : devices) {
        bool dropped = false;
        for (const std::string& net : device.nets)
            dropped = dropped || (divider.count(net) && !ring.count(net));
        if (!dropped)
            out << device.line << "\n";
    }
    out << ".ends rx_clk_drivers\n";
    return out.str();
}

std::string gain_params(int code) {
    std::string text;
    for (int bit = 5; bit >= 0; --bit)
        text += "alterparam gbit" + std::to_string(bit) + "=" + std::to_string((code >> bit) & 1) + "\n";
    return text + "reset\n";
}

// ============================================================================
// Mismatch
// ============================================================================

std::string with_mismatch(const std::string& netlist, double sigma_one_fin) {
    if (!(sigma_one_fin > 0))
        throw std::invalid_argument("the mismatch sigma must be positive");
    const std::regex device(R"(^[Nn]\S*\s)");
    const std::regex fins(R"(\bnfin\s*=\s*([0-9]+)\b)");
    std::istringstream in(netlist);
    std::ostringstream out;
    std::string line;
    std::size_t devices = 0;
    while (std::getline(in, line)) {
        if (!std::regex_search(line, device)) {
            out << line << "\n";
            continue;
        }
        std::smatch count;
        if (!std::regex_search(line, count, fins))
            throw std::runtime_error("a device carries no nfin: " + line);
        const int nfin = std::stoi(count[1]);
        if (nfin < 1)
            throw std::runtime_error("a device has no fins: " + line);
        const auto comment = line.find('$');
        std::string body = comment == std::string::npos ? line : line.substr(0, comment);
        body.erase(body.find_last_not_of(" \t") + 1);
        const std::string rest = comment == std::string::npos ? "" : " " + line.substr(comment);
        out << body << " delvtrand={agauss(0, " << fmt(sigma_one_fin / std::sqrt(nfin)) << ", 1)}" << rest << "\n";
        ++devices;
    }
    if (devices == 0)
        throw std::runtime_error("the netlist holds no device to mismatch");
    return out.str();
}

void run_jobs(std::size_t count, std::size_t workers, const std::function<void(std::size_t)>& job) {
    std::atomic<std::size_t> next{0};
    std::mutex failure_lock;
    std::exception_ptr failure;
    auto worker = [&] {
        for (std::size_t k = next++; k < count; k = next++) {
            try {
                job(k);
            } catch (...) {
                std::lock_guard<std::mutex> hold(failure_lock);
                if (!failure)
                    failure = std::current_exception();
            }
        }
    };
    std::vector<std::thread> threads;
    for (std::size_t w = 0; w < std::max<std::size_t>(1, std::min(workers, count)); ++w)
        threads.emplace_back(worker);
    for (std::thread& thread : threads)
        thread.join();
    if (failure)
        std::rethrow_exception(failure);
}

}  // namespace bench
