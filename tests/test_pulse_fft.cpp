// ----------------------------------------------------------------------------
// test_pulse_fft.cpp  --  known answers and bad inputs for pulse_fft
// ----------------------------------------------------------------------------
//
// Usage: test_pulse_fft [TOOL CASES SCRATCH], run from the project root.
// Variants of the committed cases are written into SCRATCH.

#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <vector>

namespace fs = std::filesystem;

namespace {

constexpr double pi = 3.14159265358979323846;

std::string tool    = "build/bin/pulse_fft";
std::string cases   = "tests/cases/pulse_fft";
std::string scratch = "build/test/pulse_fft";

int passed = 0;
int failed = 0;

// ============================================================================
// Running the tool
// ============================================================================

struct Outcome {
    int status = -1;
    bool has_figure = false;
    double error_pct = 0;
    std::string messages;
};

std::string slurp(const std::string &path)
{
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

Outcome run(const std::string &folder)
{
    fs::create_directories(scratch);
    const std::string out = scratch + "/stdout.txt";
    const std::string err = scratch + "/stderr.txt";
    const std::string command = "'" + tool + "' '" + folder + "' > '" + out + "' 2> '" + err + "'";

    Outcome outcome;
    int raw = std::system(command.c_str());
    outcome.status = (raw != -1 && WIFEXITED(raw)) ? WEXITSTATUS(raw) : -1;
    outcome.messages = slurp(err);

    std::istringstream lines(slurp(out));
    std::string line;
    const std::string key = "pulse_fft_error_pct = ";
    while (std::getline(lines, line))
        if (line.rfind(key, 0) == 0) {
            outcome.has_figure = true;
            outcome.error_pct = std::strtod(line.c_str() + key.size(), nullptr);
        }
    return outcome;
}

void report(const std::string &name, bool ok, const Outcome &outcome)
{
    if (ok) {
        ++passed;
        std::printf("PASS %s\n", name.c_str());
    } else {
        ++failed;
        std::printf("FAIL %s (exit %d, %s)\n", name.c_str(), outcome.status,
                    outcome.has_figure ? ("error " + std::to_string(outcome.error_pct) + " %").c_str()
                                       : "no figure");
    }
}

void expect_error(const std::string &name, const std::string &folder, double low, double high)
{
    Outcome outcome = run(folder);
    bool ok = outcome.status == 0 && outcome.has_figure && outcome.error_pct >= low && outcome.error_pct <= high;
    report(name, ok, outcome);
}

void expect_failure(const std::string &name, const std::string &folder, const std::string &reason)
{
    Outcome outcome = run(folder);
    bool ok = outcome.status != 0 && !outcome.has_figure && outcome.messages.find(reason) != std::string::npos;
    report(name, ok, outcome);
}

// ============================================================================
// Case files
// ============================================================================

using Rows = std::vector<std::vector<double>>;

Rows read_rows(const std::string &path)
{
    Rows rows;
    std::ifstream in(path);
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream fields(line);
        std::vector<double> row;
        double value;
        while (fields >> value)
            row.push_back(value);
        if (!row.empty())
            rows.push_back(row);
    }
    return rows;
}

void write_rows(const std::string &path, const Rows &rows)
{
    fs::create_directories(fs::path(path).parent_path());
    std::FILE *out = std::fopen(path.c_str(), "w");
    for (const auto &row : rows) {
        for (std::size_t i = 0; i < row.size(); ++i)
            std::fprintf(out, i ? " %.10e" : "%.10e", row[i]);
        std::fprintf(out, "\n");
    }
    std::fclose(out);
}

// A variant of a committed case: S21 multiplied by gain * exp(-j w shift),
// optionally conjugated, and the pulse file edited by a function.
template <typename PulseEdit>
std::string variant(const std::string &base, const std::string &name, std::complex<double> gain, double shift,
                    bool conjugate, PulseEdit edit)
{
    const std::string folder = scratch + "/" + name;
    Rows s21 = read_rows(cases + "/" + base + "/s21.txt");
    for (auto &row : s21) {
        std::complex<double> value(row[1], row[2]);
        if (conjugate)
            value = std::conj(value);
        value *= gain * std::polar(1.0, -2 * pi * row[0] * shift);
        row[1] = value.real();
        row[2] = value.imag();
    }
    write_rows(folder + "/s21.txt", s21);

    Rows pulse = read_rows(cases + "/" + base + "/pulse.txt");
    edit(pulse);
    write_rows(folder + "/pulse.txt", pulse);
    return folder;
}

std::size_t peak_index(const Rows &pulse)
{
    std::size_t peak = 0;
    for (std::size_t i = 0; i < pulse.size(); ++i)
        if (std::abs(pulse[i][1]) > std::abs(pulse[peak][1]))
            peak = i;
    return peak;
}

// Adds a fraction of the peak to the output at an offset (in samples) from it.
auto bump(std::vector<std::pair<long, double>> changes)
{
    return [changes](Rows &pulse) {
        std::size_t peak = peak_index(pulse);
        double height = pulse[peak][1];
        for (const auto &change : changes)
            pulse[peak + change.first][1] += change.second * height;
    };
}

void unchanged(Rows &) {}

} // namespace

// ============================================================================
// Tests
// ============================================================================

int main(int argc, char **argv)
{
    if (argc == 4) {
        tool = argv[1];
        cases = argv[2];
        scratch = argv[3];
    } else if (argc != 1) {
        std::fprintf(stderr, "usage: test_pulse_fft [TOOL CASES SCRATCH]\n");
        return 2;
    }
    if (!fs::exists(cases + "/delay/s21.txt") || !fs::exists(cases + "/lowpass/pulse.txt")) {
        std::printf("FAIL cases_present\n0 passed, 1 failed\n");
        return 1;
    }

    // known answers: ideal delay and a first-order low pass behind it
    expect_error("delay_known_answer", cases + "/delay", 0, 0.5);
    expect_error("lowpass_known_answer", cases + "/lowpass", 0, 0.5);

    // factor of 2, either side
    expect_error("output_doubled", variant("delay", "output_doubled", 1, 0, false, [](Rows &pulse) {
                     for (auto &row : pulse)
                         row[1] *= 2;
                 }), 49, 51);
    expect_error("s21_doubled", variant("delay", "s21_doubled", 2, 0, false, unchanged), 99, 101);

    // sign, delay and time direction
    expect_error("s21_sign_flipped", variant("lowpass", "s21_sign_flipped", -1, 0, false, unchanged), 199, 201);
    expect_error("s21_late_by_20ps", variant("delay", "s21_late", 1, 20e-12, false, unchanged), 50, 1000);
    expect_error("s21_early_by_20ps", variant("delay", "s21_early", 1, -20e-12, false, unchanged), 50, 1000);
    expect_error("s21_conjugated", variant("lowpass", "s21_conjugated", 1, 0, true, unchanged), 50, 1000);

    // worst pick, unequal differences in both orders (1 ps a sample)
    expect_error("worst_plus3_then_minus6", variant("lowpass", "worst_a", 1, 0, false,
                 bump({{-10, 0.03}, {10, -0.06}})), 5.8, 6.2);
    expect_error("worst_minus6_then_plus3", variant("lowpass", "worst_b", 1, 0, false,
                 bump({{-10, -0.06}, {10, 0.03}})), 5.8, 6.2);

    // peak region is one symbol either side of the peak
    expect_error("inside_region_counted", variant("lowpass", "inside", 1, 0, false, bump({{60, 0.10}})), 9.8, 10.2);
    expect_error("outside_region_ignored", variant("lowpass", "outside", 1, 0, false, bump({{200, 0.50}})), 0, 0.5);

    // bad inputs
    expect_failure("incident_not_at_rest", variant("delay", "not_at_rest", 1, 0, false, [](Rows &pulse) {
                       pulse.back()[2] = 0.15;
                   }), "rest");
    expect_failure("missing_pulse_file", cases + "/missing", "missing");
    expect_failure("missing_folder", cases + "/nofolder", "missing");
    expect_failure("empty_s21_file", cases + "/empty", "0 rows");
    expect_failure("garbled_s21_value", cases + "/garbled_s21", "cannot parse");
    expect_failure("garbled_pulse_row", cases + "/garbled_pulse", "columns");

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
