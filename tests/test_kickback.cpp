// ----------------------------------------------------------------------------
// test_kickback.cpp  --  known answers and bad inputs for kickback
// ----------------------------------------------------------------------------
//
// Usage: test_kickback [TOOL SCRATCH], run from the project root. The bench
// waveforms are drawn here and written into SCRATCH.

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <vector>

namespace fs = std::filesystem;

namespace {

std::string tool    = "build/bin/kickback";
std::string scratch = "build/test/kickback";

int passed = 0;
int failed = 0;

constexpr double vdd    = 0.7;
constexpr double period = 125e-12;
constexpr double step   = 0.25e-12;
constexpr double stop   = 1.5e-9;

// ============================================================================
// Drawn bench waveforms
// ============================================================================

// A bump is a triangle of 1 ps half-width on one bank's outputs, placed at
// offset after each of that bank's clock crossings from 0.5 ns on.
struct Bump {
    bool   odd          = false;
    double offset       = 0;
    double differential = 0;   // V, split evenly between the two sides
    double common       = 0;   // V, on both sides
};

struct Case {
    double even_quiet = 0.010;
    double odd_quiet  = -0.020;
    std::vector<Bump> bumps;
};

double clock_level(double t, double first)
{
    double phase = std::fmod(t - first + 10 * period, period);
    if (phase < 5e-12)
        return vdd * (0.5 + phase / 10e-12);
    if (phase < 57.5e-12)
        return vdd;
    if (phase < 67.5e-12)
        return vdd * (1 - (phase - 57.5e-12) / 10e-12);
    if (phase < period - 5e-12)
        return 0;
    return vdd * (phase - period + 5e-12) / 10e-12;
}

double triangle(double t, double centre)
{
    double distance = std::fabs(t - centre);
    return distance < 1e-12 ? 1 - distance / 1e-12 : 0;
}

void write_case(const std::string& path, const Case& c)
{
    std::ofstream out(path);
    const double even_first = 30e-12, odd_first = 92.5e-12;
    for (double t = 0; t <= stop + 1e-15; t += step) {
        double bus[2] = {c.even_quiet, c.odd_quiet};
        double common[2] = {0.53, 0.53};
        for (const Bump& bump : c.bumps) {
            double first = bump.odd ? odd_first : even_first;
            for (double edge = first; edge < stop; edge += period) {
                if (edge < 0.5e-9)
                    continue;
                double shape = triangle(t, edge + bump.offset);
                bus[bump.odd] += bump.differential * shape;
                common[bump.odd] += bump.common * shape;
            }
        }
        char line[256];
        std::snprintf(line, sizeof line, "%.6e %.9f %.9f %.9f %.9f %.9f %.9f\n", t, common[0] + bus[0] / 2,
                      common[0] - bus[0] / 2, common[1] + bus[1] / 2, common[1] - bus[1] / 2,
                      clock_level(t, even_first), clock_level(t, odd_first));
        out << line;
    }
}

// ============================================================================
// Running the tool
// ============================================================================

struct Outcome {
    int status = -1;
    std::map<std::string, double> figures;
};

std::string slurp(const std::string& path)
{
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

Outcome run(const std::string& folder, const std::string& cases, bool with_vdd = true)
{
    const std::string out = scratch + "/stdout.txt";
    std::string command = "'" + tool + "' '" + folder + "' " + cases + " > '" + out + "' 2> '" + scratch + "/stderr.txt'";
    if (with_vdd)
        command = "SIGNOFF_VDD=0.7 " + command;
    else
        command = "env -u SIGNOFF_VDD " + command;
    Outcome outcome;
    int raw = std::system(command.c_str());
    outcome.status = (raw != -1 && WIFEXITED(raw)) ? WEXITSTATUS(raw) : -1;
    std::istringstream lines(slurp(out));
    std::string line;
    while (std::getline(lines, line)) {
        auto at = line.find(" = ");
        if (at != std::string::npos)
            outcome.figures[line.substr(0, at)] = std::strtod(line.c_str() + at + 3, nullptr);
    }
    return outcome;
}

bool near(const Outcome& outcome, const std::string& name, double expected, double tolerance)
{
    auto found = outcome.figures.find(name);
    if (found == outcome.figures.end()) {
        std::printf("  %s not printed\n", name.c_str());
        return false;
    }
    bool ok = std::fabs(found->second - expected) <= tolerance;
    if (!ok)
        std::printf("  %s = %g, expected %g\n", name.c_str(), found->second, expected);
    return ok;
}

void check(const std::string& name, const std::function<bool()>& test)
{
    bool ok = test();
    std::printf("%s %s\n", ok ? "PASS" : "FAIL", name.c_str());
    (ok ? passed : failed)++;
}

std::string folder(const std::string& name, const std::vector<Case>& cases)
{
    const std::string path = scratch + "/" + name;
    fs::remove_all(path);
    fs::create_directories(path);
    for (std::size_t k = 0; k < cases.size(); ++k)
        write_case(path + "/kick_" + std::to_string(k) + ".txt", cases[k]);
    return path;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc == 3) {
        tool = argv[1];
        scratch = argv[2];
    }
    fs::create_directories(scratch);

    // Case 0: +3 mV at 2 ps on the even bank, -2 mV at 1 ps and -4 mV at 8 ps
    // (past the 5 ps aperture) on the odd bank. Case 1: 1 mV even, -4.5 mV at
    // 4 ps odd, and a 20 mV common-mode kick on the even bank.
    Case first;
    first.bumps.push_back({false, 2e-12, 0.003, 0});
    first.bumps.push_back({true, 1e-12, -0.002, 0});
    first.bumps.push_back({true, 8e-12, -0.004, 0});
    Case second;
    second.bumps.push_back({false, 3e-12, 0.001, 0.020});
    second.bumps.push_back({true, 4e-12, -0.0045, 0});

    check("kickback_known_answer", [&] {
        Outcome o = run(folder("one", {first}), "1");
        return o.status == 0 && near(o, "kickback_even_mv", 3, 0.01) && near(o, "kickback_odd_mv", 2, 0.01) &&
               near(o, "kickback_mv", 3, 0.01) && near(o, "kickback_common_mv", 0, 0.01) &&
               near(o, "case_0_bus_mv", 10, 1e-3);
    });

    check("kickback_worst_in_both_orders", [&] {
        Outcome forward = run(folder("forward", {first, second}), "2");
        Outcome backward = run(folder("backward", {second, first}), "2");
        bool ok = forward.status == 0 && backward.status == 0;
        for (const Outcome* o : {&forward, &backward})
            ok = ok && near(*o, "kickback_even_mv", 3, 0.01) && near(*o, "kickback_odd_mv", 4.5, 0.01) &&
                 near(*o, "kickback_mv", 4.5, 0.01) && near(*o, "kickback_common_mv", 20, 0.01);
        return ok;
    });

    check("kickback_missing_case_fails", [&] { return run(folder("short", {first}), "2").status != 0; });

    check("kickback_garbled_case_fails", [&] {
        std::string path = folder("garbled", {first});
        std::ofstream(path + "/kick_0.txt", std::ios::app) << "1.6e-09 0.5 0.5 x 0.5 0.7 0\n";
        return run(path, "1").status != 0;
    });

    check("kickback_without_supply_fails", [&] { return run(folder("supply", {first}), "1", false).status != 0; });

    check("kickback_no_clock_edges_fails", [&] {
        std::string path = folder("stopped", {});
        std::ofstream out(path + "/kick_0.txt");
        for (int k = 0; k <= 100; ++k)
            out << k * 15e-12 << " 0.53 0.52 0.53 0.52 0 0.7\n";
        out.close();
        return run(path, "1").status != 0;
    });

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
