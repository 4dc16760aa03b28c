// ----------------------------------------------------------------------------
// pulse_fft.cpp  --  transient pulse against the inverse FFT of S21
// ----------------------------------------------------------------------------
//
// Usage: pulse_fft DIR, where DIR holds the channel bench's output.
//   s21.txt    frequency (Hz), Re S21, Im S21; strictly rising frequency
//   pulse.txt  time (s), output, incident wave; rising time
// The output is predicted as ifft(S21 * fft(incident)), so the incident wave is
// the voltage the source would put on a matched load.
//
// S21 is resampled onto the FFT's uniform grid after its bulk delay is taken
// out, so linear interpolation of Re and Im does not smear a fast phase. The
// band is Hermitian-extended, DC takes the real part of the lowest sample, and
// bins above the last sample are zero. The window is at least eight record
// lengths long to keep the wrapped tail away from the pulse.

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <fftw3.h>

using Complex = std::complex<double>;

namespace {

// ============================================================================
// Constants
// ============================================================================

constexpr double symbol_time   = 62.5e-12;  // 16 GBd
constexpr double pi            = 3.14159265358979323846;
constexpr std::size_t min_rows = 16;
constexpr double zero_fraction = 0.01;      // of the incident peak, at both ends
constexpr double max_residual  = 0.5;       // rad between S21 samples, delay removed

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// ============================================================================
// Input
// ============================================================================

std::vector<std::vector<double>> read_columns(const std::string &path, std::size_t columns)
{
    std::ifstream in(path);
    if (!in)
        throw Failure(path + ": missing or unreadable");

    std::vector<std::vector<double>> rows;
    std::string line;
    std::size_t number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;

        std::istringstream fields(line);
        std::vector<double> row;
        std::string token;
        while (fields >> token) {
            char *end = nullptr;
            double value = std::strtod(token.c_str(), &end);
            if (end == token.c_str() || *end != '\0' || !std::isfinite(value))
                throw Failure(path + ": line " + std::to_string(number) + ": cannot parse '" + token + "'");
            row.push_back(value);
        }
        if (row.size() != columns)
            throw Failure(path + ": line " + std::to_string(number) + ": " + std::to_string(row.size()) +
                          " columns, expected " + std::to_string(columns));
        rows.push_back(row);
    }

    if (rows.size() < min_rows)
        throw Failure(path + ": " + std::to_string(rows.size()) + " rows, expected at least " +
                      std::to_string(min_rows));
    return rows;
}

struct Response {
    std::vector<double> frequency;
    std::vector<Complex> s21;
};

struct Pulse {
    std::vector<double> time;
    std::vector<double> output;
    std::vector<double> incident;
};

Response read_s21(const std::string &path)
{
    Response response;
    for (const auto &row : read_columns(path, 3)) {
        if (row[0] <= 0 || (!response.frequency.empty() && row[0] <= response.frequency.back()))
            throw Failure(path + ": frequencies must be positive and strictly rising");
        response.frequency.push_back(row[0]);
        response.s21.emplace_back(row[1], row[2]);
    }
    return response;
}

Pulse read_pulse(const std::string &path)
{
    Pulse pulse;
    for (const auto &row : read_columns(path, 3)) {
        if (!pulse.time.empty() && row[0] < pulse.time.back())
            throw Failure(path + ": time must not fall");
        pulse.time.push_back(row[0]);
        pulse.output.push_back(row[1]);
        pulse.incident.push_back(row[2]);
    }
    if (pulse.time.back() <= pulse.time.front())
        throw Failure(path + ": zero time span");
    return pulse;
}

// ============================================================================
// Interpolation and FFT
// ============================================================================

// Linear interpolation on a rising grid, zero outside it.
template <typename T>
T interpolate(const std::vector<double> &x, const std::vector<T> &y, double at)
{
    if (at < x.front() || at > x.back())
        return T(0);
    auto upper = std::upper_bound(x.begin(), x.end(), at);
    if (upper == x.end())
        return y.back();
    std::size_t high = upper - x.begin();
    std::size_t low = high - 1;
    double span = x[high] - x[low];
    if (span <= 0)
        return y[high];
    double weight = (at - x[low]) / span;
    return y[low] * (1 - weight) + y[high] * weight;
}

// Real transforms through FFTW
std::vector<Complex> forward_fft(std::vector<double> samples)
{
    std::vector<Complex> spectrum(samples.size() / 2 + 1);
    fftw_plan plan = fftw_plan_dft_r2c_1d(int(samples.size()), samples.data(),
                                          reinterpret_cast<fftw_complex *>(spectrum.data()), FFTW_ESTIMATE);
    if (!plan)
        throw Failure("FFTW could not plan a transform of " + std::to_string(samples.size()) + " points");
    fftw_execute(plan);
    fftw_destroy_plan(plan);
    return spectrum;
}

std::vector<double> inverse_fft(std::vector<Complex> spectrum, std::size_t size)
{
    std::vector<double> samples(size);
    fftw_plan plan = fftw_plan_dft_c2r_1d(int(size), reinterpret_cast<fftw_complex *>(spectrum.data()),
                                          samples.data(), FFTW_ESTIMATE);
    if (!plan)
        throw Failure("FFTW could not plan a transform of " + std::to_string(size) + " points");
    fftw_execute(plan);
    fftw_destroy_plan(plan);
    for (auto &value : samples)
        value /= double(size);
    return samples;
}

// ============================================================================
// Bulk delay of S21
// ============================================================================

// Least-squares slope of the unwrapped phase over the samples within 20 dB
// of the largest magnitude.
double bulk_delay(const Response &response)
{
    double peak = 0;
    for (const auto &value : response.s21)
        peak = std::max(peak, std::abs(value));
    if (peak <= 0)
        throw Failure("s21.txt: S21 is zero everywhere");

    std::vector<double> phase(response.s21.size());
    double previous = 0;
    for (std::size_t i = 0; i < response.s21.size(); ++i) {
        double raw = std::arg(response.s21[i]);
        if (i > 0)
            raw += 2 * pi * std::round((previous - raw) / (2 * pi));
        phase[i] = previous = raw;
    }

    double sum_w = 0, sum_p = 0, sum_ww = 0, sum_wp = 0, count = 0;
    for (std::size_t i = 0; i < phase.size(); ++i) {
        if (std::abs(response.s21[i]) < 0.1 * peak)
            continue;
        double omega = 2 * pi * response.frequency[i];
        sum_w += omega;
        sum_p += phase[i];
        sum_ww += omega * omega;
        sum_wp += omega * phase[i];
        count += 1;
    }
    double denominator = count * sum_ww - sum_w * sum_w;
    if (count < 2 || denominator <= 0)
        return 0;
    return -(count * sum_wp - sum_w * sum_p) / denominator;
}

// ============================================================================
// Comparison
// ============================================================================

double error_percent(const Response &response, const Pulse &pulse)
{
    const double f_max = response.frequency.back();
    const double span = pulse.time.back() - pulse.time.front();

    // incident pulse must start and end at rest
    double incident_peak = 0;
    for (double value : pulse.incident)
        incident_peak = std::max(incident_peak, std::abs(value));
    if (incident_peak <= 0)
        throw Failure("pulse.txt: incident wave is zero everywhere");
    if (std::abs(pulse.incident.front()) > zero_fraction * incident_peak ||
        std::abs(pulse.incident.back()) > zero_fraction * incident_peak)
        throw Failure("pulse.txt: incident wave does not start and end at rest");

    // time grid
    double step = std::min(1 / (4 * f_max), span / 2000);
    std::size_t size = 1;
    while (size * step < 8 * span)
        size <<= 1;
    const double window = size * step;

    // S21 with its bulk delay removed
    const double delay = bulk_delay(response);
    std::vector<Complex> flat(response.s21.size());
    for (std::size_t i = 0; i < flat.size(); ++i)
        flat[i] = response.s21[i] * std::polar(1.0, 2 * pi * response.frequency[i] * delay);
    double largest = 0;
    for (const auto &value : flat)
        largest = std::max(largest, std::abs(value));
    for (std::size_t i = 1; i < flat.size(); ++i) {
        double residual = std::abs(std::arg(flat[i] / flat[i - 1]));
        bool visible = std::min(std::abs(flat[i]), std::abs(flat[i - 1])) > 1e-3 * largest;
        if (visible && residual > max_residual)
            throw Failure("s21.txt: grid too coarse near " + std::to_string(response.frequency[i]) + " Hz");
    }

    // DC takes the real part of the lowest sample, so a sign inversion survives.
    std::vector<double> grid = response.frequency;
    grid.insert(grid.begin(), 0.0);
    flat.insert(flat.begin(), Complex(flat.front().real(), 0));

    // forward transform of the incident wave
    std::vector<double> incident(size);
    for (std::size_t n = 0; n < size; ++n)
        incident[n] = interpolate(pulse.time, pulse.incident, pulse.time.front() + n * step);
    std::vector<Complex> spectrum = forward_fft(incident);

    // S21 on the FFT grid, real at DC and Nyquist
    for (std::size_t k = 0; k <= size / 2; ++k) {
        double frequency = k / window;
        Complex s21 = interpolate(grid, flat, frequency) * std::polar(1.0, -2 * pi * frequency * delay);
        if (k == size / 2)
            s21 = Complex(s21.real(), 0);
        spectrum[k] *= s21;
    }
    spectrum[0] = Complex(spectrum[0].real(), 0);
    std::vector<double> fft_output = inverse_fft(spectrum, size);

    std::vector<double> fft_time(size);
    for (std::size_t n = 0; n < size; ++n)
        fft_time[n] = pulse.time.front() + n * step;

    // peak region, one symbol either side of the transient peak
    std::size_t peak_index = 0;
    for (std::size_t i = 0; i < pulse.output.size(); ++i)
        if (std::abs(pulse.output[i]) > std::abs(pulse.output[peak_index]))
            peak_index = i;
    const double peak = std::abs(pulse.output[peak_index]);
    if (peak <= 1e-6 * incident_peak)
        throw Failure("pulse.txt: no output pulse");
    const double peak_time = pulse.time[peak_index];

    double worst = 0, worst_time = peak_time;
    for (std::size_t i = 0; i < pulse.time.size(); ++i) {
        if (std::abs(pulse.time[i] - peak_time) > symbol_time)
            continue;
        double difference = std::abs(pulse.output[i] - interpolate(fft_time, fft_output, pulse.time[i]));
        if (difference > worst) {
            worst = difference;
            worst_time = pulse.time[i];
        }
    }

    std::printf("pulse_fft: peak %.4g at %.1f ps, S21 delay %.1f ps, %zu points of %.3g ps, "
                "worst difference at %.1f ps\n",
                pulse.output[peak_index], peak_time * 1e12, delay * 1e12, size, step * 1e12,
                worst_time * 1e12);
    return 100 * worst / peak;
}

} // namespace

// ============================================================================
// Main
// ============================================================================

int main(int argc, char **argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: pulse_fft DIR\n");
        return 2;
    }

    try {
        const std::string folder = argv[1];
        Response response = read_s21(folder + "/s21.txt");
        Pulse pulse = read_pulse(folder + "/pulse.txt");
        double error = error_percent(response, pulse);
        std::printf("pulse_fft_error_pct = %.4f\n", error);
    } catch (const Failure &failure) {
        std::fprintf(stderr, "pulse_fft: error: %s\n", failure.what());
        return 1;
    }
    return 0;
}
