// ----------------------------------------------------------------------------
// kickback.cpp  --  slicer kickback at the bank buffer outputs
// ----------------------------------------------------------------------------
//
// Usage: kickback DIR CASES, run as the kickback bench's post step.
//   DIR/kick_N.txt  for N = 0 .. CASES-1: wrdata of v(bep) v(ben) v(bop) v(bon)
//                   v(ck) v(ckb) with one time scale, the first row at the
//                   operating point with the slicers unclocked
// SIGNOFF_VDD sets the clock threshold.

#include "lanelib.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <stdexcept>
#include <string>

namespace {

// The StrongARM integrates its input from the clock crossing until its latch
// takes over, so the disturbance is read over that window and not at the
// crossing alone.
constexpr double aperture = 5e-12;

// Clock edges before this are start-up and not read
constexpr double settle = 0.5e-9;

struct BankRead {
    double differential = 0;   // V, magnitude
    double common       = 0;   // V, magnitude
};

BankRead read_bank(const lane::WaveTable& table, std::size_t positive, std::size_t clock, double vdd)
{
    const lane::Waveform p = table.signal(positive);
    const lane::Waveform n = table.signal(positive + 1);
    const lane::Waveform differential = lane::difference(p, n);
    lane::Waveform common = p;
    for (std::size_t k = 0; k < common.value.size(); ++k)
        common.value[k] = 0.5 * (p.value[k] + n.value[k]);

    std::vector<double> edges = lane::rising_crossings(table.signal(clock), vdd / 2, settle);
    while (!edges.empty() && edges.back() + aperture > table.time.back())
        edges.pop_back();
    if (edges.size() < 4)
        throw std::runtime_error("fewer than four clock edges after start-up");

    BankRead read;
    read.differential = std::fabs(lane::disturbance_at_edges(differential, differential.value.front(), edges, aperture).worst);
    read.common = std::fabs(lane::disturbance_at_edges(common, common.value.front(), edges, aperture).worst);
    return read;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        if (argc != 3)
            throw std::invalid_argument("usage: kickback DIR CASES");
        const std::string folder = argv[1];
        const int cases = std::stoi(argv[2]);
        if (cases < 1)
            throw std::invalid_argument("kickback needs one case or more");
        const char* supply = std::getenv("SIGNOFF_VDD");
        if (!supply || !*supply)
            throw std::runtime_error("SIGNOFF_VDD is not set");
        const double vdd = std::stod(supply);

        BankRead even, odd;
        for (int index = 0; index < cases; ++index) {
            const std::string path = folder + "/kick_" + std::to_string(index) + ".txt";
            const lane::WaveTable table = lane::read_wrdata(path, 6, lane::WrdataLayout::single_scale);
            const BankRead e = read_bank(table, 0, 4, vdd);
            const BankRead o = read_bank(table, 2, 5, vdd);
            std::printf("case_%d_bus_mv = %.4g\n", index, (table.signals[0][0] - table.signals[1][0]) * 1e3);
            even.differential = std::max(even.differential, e.differential);
            even.common = std::max(even.common, e.common);
            odd.differential = std::max(odd.differential, o.differential);
            odd.common = std::max(odd.common, o.common);
        }
        std::printf("kickback_even_mv = %.4g\n", even.differential * 1e3);
        std::printf("kickback_odd_mv = %.4g\n", odd.differential * 1e3);
        std::printf("kickback_mv = %.4g\n", std::max(even.differential, odd.differential) * 1e3);
        std::printf("kickback_common_mv = %.4g\n", std::max(even.common, odd.common) * 1e3);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "kickback: " << error.what() << "\n";
        return 1;
    }
}
