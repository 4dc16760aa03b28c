// ----------------------------------------------------------------------------
// gaussian.cpp  --  ziggurat tables, wedges and tail
// ----------------------------------------------------------------------------

#include "gaussian.hpp"

#include <cmath>

namespace model {

namespace {

constexpr double tail_start  = 3.6541528853610088;   // r for 256 strips
constexpr double strip_area  = 0.00492867323399;     // v

double density(double x) { return std::exp(-0.5 * x * x); }

}  // namespace

Gaussian::Gaussian(uint64_t seed) : engine_(seed)
{
    edge_[0]   = strip_area / density(tail_start);
    edge_[1]   = tail_start;
    edge_[256] = 0;
    for (int i = 2; i < 256; ++i)
        edge_[i] = std::sqrt(-2 * std::log(strip_area / edge_[i - 1] + density(edge_[i - 1])));
    for (int i = 0; i < 256; ++i)
        ratio_[i] = edge_[i + 1] / edge_[i];
}

bool Gaussian::slow_path(int strip, double u, double& sample)
{
    // Tail beyond r, by Marsaglia's exponential rejection
    if (strip == 0) {
        double a, b;
        do {
            a = -std::log(uniform()) / tail_start;
            b = -std::log(uniform());
        } while (b + b < a * a);
        sample = u < 0 ? -(tail_start + a) : tail_start + a;
        return true;
    }

    // Wedge between the strip's rectangle and the curve
    double x     = u * edge_[strip];
    double outer = std::exp(-0.5 * (edge_[strip] * edge_[strip] - x * x));
    double inner = std::exp(-0.5 * (edge_[strip + 1] * edge_[strip + 1] - x * x));
    if (inner + uniform() * (outer - inner) < 1.0) {
        sample = x;
        return true;
    }
    return false;
}

}  // namespace model
