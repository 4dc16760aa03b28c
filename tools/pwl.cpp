// ----------------------------------------------------------------------------
// pwl.cpp  --  PAM4 PWL sources for the bench driver
// ----------------------------------------------------------------------------

#include "lanelib.hpp"

#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>

namespace lane {

namespace {

constexpr std::size_t line_limit = 100;

void check_drive(const PwlDrive& drive)
{
    if (!(drive.symbol_time > 0))
        throw std::invalid_argument("PWL symbol time must be positive");
    if (!(drive.edge_time > 0) || !(drive.edge_time < drive.symbol_time))
        throw std::invalid_argument("PWL edge time must be positive and shorter than a symbol");
    if (!std::isfinite(drive.amplitude) || !(drive.amplitude > 0))
        throw std::invalid_argument("PWL amplitude must be positive");
    if (!std::isfinite(drive.common_mode))
        throw std::invalid_argument("PWL common mode is not set");
    if (!std::isfinite(drive.start_delay) || !(drive.start_delay > 0))
        throw std::invalid_argument("PWL start delay must be set and positive");
}

std::string format_time(double seconds)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.10gp", seconds * 1e12);
    return text;
}

std::string format_value(double volts)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", volts);
    return text;
}

}  // namespace

// ============================================================================
// Breakpoints
// ============================================================================

std::vector<PwlPoint> pwl_points(const std::vector<int>& symbols, const PwlDrive& drive, int polarity)
{
    check_drive(drive);
    if (polarity != 1 && polarity != -1)
        throw std::invalid_argument("PWL polarity must be +1 or -1");
    if (symbols.empty())
        throw std::invalid_argument("PWL pattern is empty");

    std::vector<PwlPoint> points;
    points.push_back({0.0, drive.common_mode});
    points.push_back({drive.start_delay, drive.common_mode});

    // Each edge starts at its symbol boundary
    double previous = drive.common_mode;
    for (std::size_t k = 0; k < symbols.size(); ++k) {
        level_bits(symbols[k]);
        double value    = drive.common_mode + polarity * drive.amplitude * symbols[k] / 3.0;
        double boundary = drive.start_delay + k * drive.symbol_time;
        if (value == previous)
            continue;
        if (k > 0)
            points.push_back({boundary, previous});
        points.push_back({boundary + drive.edge_time, value});
        previous = value;
    }

    double end = drive.start_delay + symbols.size() * drive.symbol_time;
    if (end > points.back().time)
        points.push_back({end, previous});
    return points;
}

// ============================================================================
// Source text
// ============================================================================

std::string pwl_source(const PwlSide& side, const std::vector<PwlPoint>& points)
{
    if (side.name.empty() || side.node_pos.empty() || side.node_neg.empty())
        throw std::invalid_argument("PWL source needs a name and two nodes");
    if (points.empty())
        throw std::invalid_argument("PWL source has no points");

    std::ostringstream text;
    std::string line = side.name + " " + side.node_pos + " " + side.node_neg + " PWL(";
    bool first = true;

    for (const auto& point : points) {
        std::string pair = format_time(point.time) + " " + format_value(point.value);
        if (line.size() + pair.size() + 1 > line_limit) {
            text << line << "\n";
            line  = "+ ";
            first = true;
        }
        line += (first ? "" : " ") + pair;
        first = false;
    }
    text << line << ")\n";
    return text.str();
}

void write_pwl(std::ostream& out, const std::vector<int>& symbols, const PwlDrive& drive,
               const PwlSide& positive, const PwlSide& negative)
{
    out << pwl_source(positive, pwl_points(symbols, drive, +1));
    out << pwl_source(negative, pwl_points(symbols, drive, -1));
    if (!out)
        throw std::runtime_error("PWL write failed");
}

}  // namespace lane
