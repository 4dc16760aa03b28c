// ----------------------------------------------------------------------------
// flow_report.hpp  --  slack, derate and violations from the flow's reports
// ----------------------------------------------------------------------------

#pragma once

#include <algorithm>
#include <array>
#include <cmath>
#include <fstream>
#include <limits>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace flowreport {

// ============================================================================
// Reading
// ============================================================================

inline std::vector<std::string> read_lines(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": can't open");
    std::vector<std::string> lines;
    for (std::string line; std::getline(file, line);)
        lines.push_back(line);
    return lines;
}

inline double number(const std::string& text, const std::string& where)
{
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != text.size() || !std::isfinite(value))
        throw std::runtime_error(where + ": '" + text + "' is not a finite number");
    return value;
}

// ============================================================================
// Timing of one corner
// ============================================================================

// Timer factors on cell and net delays, clock and data paths, rise and fall,
// early and late. A slot that no line sets stays at 1, no derate.
struct Derates {
    std::array<double, 16> factor;
    Derates() { factor.fill(1.0); }

    static int slot(int type, int path, int edge, int late) { return 8 * type + 4 * path + 2 * edge + late; }

    // Percent that every early factor lies under 1 and every late one over 1
    double percent() const
    {
        double least = std::numeric_limits<double>::infinity();
        for (int i = 0; i < 16; ++i)
            least = std::min(least, 100.0 * ((i % 2) ? factor[i] - 1.0 : 1.0 - factor[i]));
        return least;
    }
};

struct Corner {
    double setup_ps = 0;
    double hold_ps  = 0;
    Derates derates;
};

// One read-back line of write_sdc, "set_timing_derate [options] -early|-late
// value". A line with objects after the value applies to some instances only
// and is refused, so that no instance derate passes for a global one.
inline void apply_derate(const std::string& line, Derates& derates, const std::string& where)
{
    std::istringstream words(line);
    std::string word;
    words >> word;
    bool types[2] = {false, false}, paths[2] = {false, false}, edges[2] = {false, false}, lates[2] = {false, false};
    bool have_value = false;
    double value = 0;
    while (words >> word) {
        if (word == "-cell_delay")
            types[0] = true;
        else if (word == "-net_delay")
            types[1] = true;
        else if (word == "-cell_check")
            return;
        else if (word == "-clock")
            paths[0] = true;
        else if (word == "-data")
            paths[1] = true;
        else if (word == "-rise")
            edges[0] = true;
        else if (word == "-fall")
            edges[1] = true;
        else if (word == "-early")
            lates[0] = true;
        else if (word == "-late")
            lates[1] = true;
        else if (!have_value) {
            value = number(word, where);
            have_value = true;
        } else
            throw std::runtime_error(where + ": derate on objects, not global: " + line);
    }
    if (!have_value || lates[0] == lates[1])
        throw std::runtime_error(where + ": unread derate line: " + line);
    if (!types[0] && !types[1])
        types[0] = types[1] = true;
    if (!paths[0] && !paths[1])
        paths[0] = paths[1] = true;
    if (!edges[0] && !edges[1])
        edges[0] = edges[1] = true;
    for (int type = 0; type < 2; ++type)
        for (int path = 0; path < 2; ++path)
            for (int edge = 0; edge < 2; ++edge)
                if (types[type] && paths[path] && edges[edge])
                    derates.factor[Derates::slot(type, path, edge, lates[1])] = value;
}

// The log of check.tcl at one corner: the constraint check, the time unit,
// one worst slack of each kind and the derates read back from the timer
inline Corner read_corner(const std::string& path)
{
    const std::regex unit_line(R"(^\s*time\s+1(ps|ns)\s*$)");
    const std::regex slack_line(R"(^worst slack (max|min) (\S+)\s*$)");
    Corner corner;
    double scale = 0;
    int clean = 0, setups = 0, holds = 0, derate_lines = 0;
    int number_of_line = 0;
    for (const std::string& line : read_lines(path)) {
        ++number_of_line;
        const std::string where = path + ":" + std::to_string(number_of_line);
        std::smatch match;
        if (line == "check_setup: clean")
            ++clean;
        else if (line == "check_setup: not clean")
            throw std::runtime_error(path + ": unconstrained ports or endpoints");
        else if (std::regex_match(line, match, unit_line)) {
            if (scale != 0)
                throw std::runtime_error(where + ": time unit given twice");
            scale = match[1] == "ps" ? 1.0 : 1000.0;
        } else if (std::regex_match(line, match, slack_line)) {
            if (scale == 0)
                throw std::runtime_error(where + ": slack before the time unit");
            const double slack = number(match[2], where) * scale;
            if (match[1] == "max") {
                corner.setup_ps = slack;
                ++setups;
            } else {
                corner.hold_ps = slack;
                ++holds;
            }
        } else if (line.rfind("read back: ", 0) == 0) {
            const std::string command = line.substr(11);
            if (command.rfind("set_timing_derate ", 0) != 0)
                throw std::runtime_error(where + ": unread line: " + line);
            apply_derate(command, corner.derates, where);
            ++derate_lines;
        }
    }
    if (clean != 1)
        throw std::runtime_error(path + ": no single clean constraint check");
    if (scale == 0)
        throw std::runtime_error(path + ": no time unit");
    if (setups != 1 || holds != 1)
        throw std::runtime_error(path + ": " + std::to_string(setups) + " setup and " + std::to_string(holds) +
                                 " hold slacks, not one of each");
    return corner;
}

// Smallest derate over the corners
inline double derate_percent(const std::vector<Corner>& corners)
{
    if (corners.empty())
        throw std::runtime_error("no corner to read a derate from");
    double least = std::numeric_limits<double>::infinity();
    for (const Corner& corner : corners)
        least = std::min(least, corner.derates.percent());
    return least;
}

// ============================================================================
// Detailed routing
// ============================================================================

// The router's log gives the count after each iteration; the last count,
// once routing is complete, is the final one. The DRC report lists each
// remaining violation, and must agree with it.
inline int route_violations(const std::string& log_path, const std::string& drc_path)
{
    const std::regex count_line(R"(Number of violations = (\S+?)\.?\s*$)");
    int last = -1;
    bool complete = false;
    for (const std::string& line : read_lines(log_path)) {
        std::smatch match;
        if (std::regex_search(line, match, count_line)) {
            const double value = number(match[1], log_path);
            if (value < 0 || value != std::floor(value))
                throw std::runtime_error(log_path + ": violation count " + match[1].str());
            last = static_cast<int>(value);
            complete = false;
        } else if (line.find("Complete detail routing") != std::string::npos)
            complete = true;
    }
    if (last < 0 || !complete)
        throw std::runtime_error(log_path + ": detailed routing did not finish with a violation count");

    int listed = 0;
    for (const std::string& line : read_lines(drc_path))
        if (line.rfind("violation type:", 0) == 0)
            ++listed;
    if (listed != last)
        throw std::runtime_error(drc_path + " lists " + std::to_string(listed) + " violations, the router's log " +
                                 std::to_string(last));
    return last;
}

// ============================================================================
// Synthesis statistics
// ============================================================================

struct SynthStat {
    int cells = 0;
    int flops = 0;
};

// ASAP7's flops: DFF* (plain, with set and reset, async), SDF* (scan)
inline bool is_flop(const std::string& cell)
{
    return cell.find("DFF") != std::string::npos || cell.rfind("SDF", 0) == 0;
}

// Yosys's stat: the line "N [area] cells", then one line "N [area] CELL" for
// each cell type up to a blank line. The types must add up to the total.
inline SynthStat synth_stat(const std::string& path)
{
    const std::regex total_line(R"(^\s*(\d+)(\s+\S+)?\s+cells\s*$)");
    const std::regex type_line(R"(^\s*(\d+)(\s+[-+.0-9Ee]+)?\s+([A-Za-z_]\w*)\s*$)");
    SynthStat stat;
    int totals = 0, listed = 0, types = 0;
    bool in_list = false;
    int number_of_line = 0;
    for (const std::string& line : read_lines(path)) {
        ++number_of_line;
        std::smatch match;
        if (std::regex_match(line, match, total_line)) {
            if (++totals > 1)
                throw std::runtime_error(path + ": more than one cell count");
            stat.cells = std::stoi(match[1]);
            in_list = true;
        } else if (in_list) {
            if (line.find_first_not_of(" \t") == std::string::npos) {
                in_list = false;
                continue;
            }
            if (!std::regex_match(line, match, type_line))
                throw std::runtime_error(path + ":" + std::to_string(number_of_line) + ": unread cell line: " + line);
            const int count = std::stoi(match[1]);
            listed += count;
            ++types;
            if (is_flop(match[3]))
                stat.flops += count;
        }
    }
    if (totals == 0 || stat.cells <= 0)
        throw std::runtime_error(path + ": no cell count");
    if (types == 0 || listed != stat.cells)
        throw std::runtime_error(path + ": the cell types add up to " + std::to_string(listed) + ", not " +
                                 std::to_string(stat.cells));
    if (stat.flops == 0)
        throw std::runtime_error(path + ": no flop among the cells");
    return stat;
}

// ============================================================================
// Run time
// ============================================================================

struct RunTimes {
    int threads = 0;
    double wall_minutes = 0;
    double cpu_minutes = 0;
};

// "XmY.Ys" of the shell's times
inline double shell_seconds(const std::string& minutes, const std::string& seconds, const std::string& where)
{
    const double whole = number(minutes, where), part = number(seconds, where);
    if (part >= 60)
        throw std::runtime_error(where + ": " + seconds + " s past the minute");
    return 60 * whole + part;
}

// The run script's record: "threads N", "wall_seconds N", then the two lines
// of times, user and system CPU of the script and of its children
inline RunTimes run_times(const std::string& path)
{
    const std::regex field_line(R"(^(threads|wall_seconds) (\d+)$)");
    const std::regex times_line(R"(^(\d+)m(\d+(?:\.\d+)?)s (\d+)m(\d+(?:\.\d+)?)s$)");
    RunTimes times;
    int threads = 0, walls = 0, cpu_lines = 0;
    double cpu_seconds = 0;
    int number_of_line = 0;
    for (const std::string& line : read_lines(path)) {
        ++number_of_line;
        const std::string where = path + ":" + std::to_string(number_of_line);
        std::smatch match;
        if (std::regex_match(line, match, field_line)) {
            const int value = std::stoi(match[2]);
            if (match[1] == "threads") {
                times.threads = value;
                ++threads;
            } else {
                times.wall_minutes = value / 60.0;
                ++walls;
            }
        } else if (std::regex_match(line, match, times_line)) {
            cpu_seconds += shell_seconds(match[1], match[2], where) + shell_seconds(match[3], match[4], where);
            ++cpu_lines;
        } else
            throw std::runtime_error(where + ": unread line: " + line);
    }
    if (threads != 1 || walls != 1 || cpu_lines != 2)
        throw std::runtime_error(path + ": not one thread count, one wall time and two lines of times");
    if (times.threads < 1)
        throw std::runtime_error(path + ": no thread");
    times.cpu_minutes = cpu_seconds / 60;
    return times;
}

}  // namespace flowreport
