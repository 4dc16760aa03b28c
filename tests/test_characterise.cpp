// ----------------------------------------------------------------------------
// test_characterise.cpp  --  known-answer tests of the model characterisation
// ----------------------------------------------------------------------------

#include "../tools/lanelib.hpp"

#include <cmath>
#include <complex>
#include <functional>
#include <iostream>
#include <vector>

using namespace lane;

namespace {

int passed = 0;
int failed = 0;

void run(const std::string& name, const std::function<bool()>& test)
{
    bool ok = false;
    try {
        ok = test();
    } catch (const std::exception& error) {
        std::cerr << name << ": " << error.what() << "\n";
    }
    std::cout << (ok ? "PASS " : "FAIL ") << name << "\n";
    (ok ? passed : failed)++;
}

bool throws(const std::function<void()>& action)
{
    try {
        action();
    } catch (const std::exception&) {
        return true;
    }
    return false;
}

bool near(double value, double expected, double tolerance)
{
    const bool ok = std::fabs(value - expected) <= tolerance;
    if (!ok)
        std::cerr << "  got " << value << ", expected " << expected << " +- " << tolerance << "\n";
    return ok;
}

constexpr double pi = 3.14159265358979323846;

// Gain times a pure delay, on a 125 MHz grid to 400 GHz
void delayed_gain(double gain, double delay, std::vector<double>& freq, std::vector<std::complex<double>>& response)
{
    freq.clear();
    response.clear();
    for (int k = 1; k <= 3200; ++k) {
        const double f = k * 125e6;
        freq.push_back(f);
        response.push_back(std::polar(gain, -2 * pi * f * delay));
    }
}

}  // namespace

int main()
{
    const double ui = symbol_period_s;

    // Pulse from an ac response
    run("pulse_gain_and_delay", [&] {
        std::vector<double> freq;
        std::vector<std::complex<double>> response;
        delayed_gain(2.0, 100e-12, freq, response);
        const auto pulse = pulse_from_response(freq, response, 0.1, ui, 20e-12, 0, 1e-12, 400);
        // flat top between 120 and 162.5 ps, 0.2 V; nothing before the delay
        return near(pulse[140], 0.2, 0.004) && near(pulse[50], 0.0, 0.004) && near(pulse[300], 0.0, 0.004) &&
               near(pulse[110], 0.1, 0.01);
    });

    run("pulse_inverting_response", [&] {
        std::vector<double> freq;
        std::vector<std::complex<double>> response;
        delayed_gain(-1.0, 0, freq, response);
        const auto pulse = pulse_from_response(freq, response, 0.1, ui, 20e-12, 0, 1e-12, 100);
        return near(pulse[40], -0.1, 0.002);
    });

    run("pulse_one_pole_area", [&] {
        // A 10 GHz pole keeps the pulse's area, amplitude times width
        std::vector<double> freq;
        std::vector<std::complex<double>> response;
        for (int k = 1; k <= 3200; ++k) {
            freq.push_back(k * 125e6);
            response.push_back(1.0 / std::complex<double>(1.0, freq.back() / 10e9));
        }
        const auto pulse = pulse_from_response(freq, response, 0.1, ui, 20e-12, 0, 1e-12, 2000);
        double area = 0;
        for (double value : pulse)
            area += value * 1e-12;
        return near(area, 0.1 * ui, 0.02 * 0.1 * ui) && pulse[40] < 0.1 && pulse[40] > 0.05;
    });

    run("pulse_bad_grid_or_value", [&] {
        std::vector<double> freq;
        std::vector<std::complex<double>> response;
        delayed_gain(1.0, 0, freq, response);
        auto gap = freq;
        gap[10] *= 1.5;
        auto bad = response;
        bad[5] = std::complex<double>(NAN, 0);
        return throws([&] { pulse_from_response(gap, response, 0.1, ui, 20e-12, 0, 1e-12, 10); }) &&
               throws([&] { pulse_from_response(freq, bad, 0.1, ui, 20e-12, 0, 1e-12, 10); }) &&
               throws([&] { pulse_from_response({}, {}, 0.1, ui, 20e-12, 0, 1e-12, 10); });
    });

    // Trip point
    run("trip_rising_and_falling", [] {
        const std::vector<double> up{-3e-3, -1e-3, 1e-3, 3e-3, 5e-3};
        const std::vector<double> down{5e-3, 3e-3, 1e-3, -1e-3, -3e-3};
        return near(trip_point(up, {0, 0, 1, 1, 1}), 0.0, 1e-9) &&
               near(trip_point(up, {0, 0, 0, 1, 1}), 2e-3, 1e-9) &&
               near(trip_point(down, {1, 1, 0, 0, 0}), 2e-3, 1e-9);
    });

    run("trip_wrong_direction_or_none", [] {
        const std::vector<double> up{-3e-3, -1e-3, 1e-3, 3e-3};
        return throws([&] { trip_point(up, {1, 1, 0, 0}); }) && throws([&] { trip_point(up, {0, 0, 0, 0}); }) &&
               throws([&] { trip_point(up, {0, 1, 0, 1}); }) && throws([&] { trip_point(up, {0, 1, 1}); }) &&
               throws([&] { trip_point(up, {0, 2, 1, 1}); });
    });

    // Resolution time
    run("resolution_known_line", [] {
        std::vector<double> input, delay;
        for (double v : {0.5e-3, -1e-3, 2e-3, -4e-3, 8e-3, 16e-3}) {
            input.push_back(v);
            delay.push_back(20e-12 + 6e-12 * std::log(1e-3 / std::fabs(v)));
        }
        const Resolution fit = fit_resolution(input, delay);
        return near(fit.t0, 20e-12, 1e-15) && near(fit.tau, 6e-12, 1e-15) && fit.points == 6;
    });

    run("resolution_no_spread_or_zero", [] {
        return throws([] { fit_resolution({1e-3, 1e-3, -1e-3}, {1e-11, 1e-11, 1e-11}); }) &&
               throws([] { fit_resolution({1e-3, 0, 2e-3}, {1e-11, 1e-11, 1e-11}); }) &&
               throws([] { fit_resolution({1e-3, 2e-3}, {1e-11, 1e-11}); });
    });

    // Staircase compression
    run("compression_known_cubic", [] {
        const double a = 0.05, k = 2.0;
        const Compression fit = staircase_compression(a - k * a * a * a, 3 * a - k * 27 * a * a * a);
        const Compression linear = staircase_compression(0.05, 0.15);
        return near(fit.unit, a, 1e-12) && near(fit.cubic, k, 1e-9) && near(linear.cubic, 0, 1e-9) &&
               near(linear.unit, 0.05, 1e-12);
    });

    run("compression_levels_out_of_order", [] {
        return throws([] { staircase_compression(0.15, 0.05); }) && throws([] { staircase_compression(-0.05, 0.15); });
    });

    // Opening at a phase
    run("opening_at_wraps_and_picks_eye", [&] {
        EyeResult eye;
        for (int k = 0; k < 62; ++k) {
            eye.phases.push_back(10e-12 + k * 1e-12);
            eye.opening.push_back({k * 1e-3, 100e-3 - k * 1e-3, 5e-3});
        }
        return near(opening_at(eye, 20e-12, 0, ui), 10e-3, 1e-12) && near(opening_at(eye, 20e-12, 1, ui), 90e-3, 1e-12) &&
               near(opening_at(eye, 20e-12 + ui, 0, ui), 10e-3, 1e-12) && near(opening_at(eye, 20e-12 - 2 * ui, 1, ui), 90e-3, 1e-12) &&
               near(opening_at(eye, 30.4e-12, 0, ui), 20e-3, 1e-12) && near(opening_at(eye, 71.9e-12, 0, ui), 0, 1e-12);
    });

    run("opening_at_bad_input", [&] {
        EyeResult eye;
        eye.phases = {0, 1e-12};
        eye.opening = {{0, 0, 0}, {1, 1, 1}};
        EyeResult empty;
        return throws([&] { opening_at(empty, 0, 0, ui); }) && throws([&] { opening_at(eye, 0, 3, ui); }) &&
               throws([&] { opening_at(eye, NAN, 0, ui); });
    });

    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
