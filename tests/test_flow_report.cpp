// ----------------------------------------------------------------------------
// test_flow_report.cpp  --  known-answer tests of the flow bench's reading
// ----------------------------------------------------------------------------

#include "../tools/flow_report.hpp"
#include "check.hpp"

#include <string>

using check::near;
using check::run;
using check::throws;

namespace {

std::string cases_dir = "tests/cases/flow";

std::string path(const std::string& name) { return cases_dir + "/" + name; }

flowreport::Corner corner(const std::string& name) { return flowreport::read_corner(path(name)); }

}  // namespace

// ============================================================================
// Tests
// ============================================================================

int main(int argc, char** argv)
{
    if (argc > 1)
        cases_dir = argv[1];

    // Timing of one corner
    run("corner_known_answers", [] {
        const flowreport::Corner known = corner("timing_known.log");
        return near(known.setup_ps, 12.34, 1e-9, "setup") && near(known.hold_ps, 5.67, 1e-9, "hold") &&
               near(known.derates.percent(), 5.0, 1e-9, "derate");
    });

    run("corner_nanoseconds_to_ps", [] {
        const flowreport::Corner ns = corner("timing_ns.log");
        return near(ns.setup_ps, 12.34, 1e-9, "setup") && near(ns.hold_ps, -5.67, 1e-9, "hold");
    });

    run("corner_negative_slack_keeps_sign", [] {
        const flowreport::Corner negative = corner("timing_negative.log");
        return near(negative.setup_ps, -21.5, 1e-9, "setup") && near(negative.hold_ps, -3.25, 1e-9, "hold");
    });

    // Derates
    run("derate_smaller_early", [] { return near(corner("timing_early_3.log").derates.percent(), 3.0, 1e-9); });

    run("derate_smaller_late", [] { return near(corner("timing_late_3.log").derates.percent(), 3.0, 1e-9); });

    run("derate_worst_corner_in_both_orders", [] {
        const flowreport::Corner five = corner("timing_known.log");
        const flowreport::Corner three = corner("timing_early_3.log");
        return near(flowreport::derate_percent({five, three}), 3.0, 1e-9, "five, three") &&
               near(flowreport::derate_percent({three, five}), 3.0, 1e-9, "three, five");
    });

    run("derate_split_by_type_and_path", [] { return near(corner("timing_split.log").derates.percent(), 4.0, 1e-9); });

    run("derate_on_cells_alone_is_none", [] { return near(corner("timing_cell_only.log").derates.percent(), 0.0, 1e-9); });

    run("derate_absent_is_none", [] { return near(corner("timing_no_derate.log").derates.percent(), 0.0, 1e-9); });

    run("derate_on_instances_refused", [] { return throws([] { corner("timing_instance_derate.log"); }); });

    // Reports that must fail
    for (const char* name : {"timing_not_clean.log", "timing_no_check.log", "timing_truncated.log", "timing_garbled.log",
                             "timing_infinite.log", "timing_no_unit.log", "timing_twice.log", "timing_missing.log"})
        run(std::string("corner_refused_") + name, [name] { return throws([name] { corner(name); }); });

    // Detailed routing
    run("route_clean", [] { return flowreport::route_violations(path("route_clean.log"), path("drc_empty.rpt")) == 0; });

    run("route_two_left", [] { return flowreport::route_violations(path("route_two.log"), path("drc_two.rpt")) == 2; });

    run("route_log_and_report_disagree", [] {
        return throws([] { flowreport::route_violations(path("route_clean.log"), path("drc_two.rpt")); }) &&
               throws([] { flowreport::route_violations(path("route_two.log"), path("drc_empty.rpt")); });
    });

    run("route_unfinished_refused", [] {
        return throws([] { flowreport::route_violations(path("route_truncated.log"), path("drc_empty.rpt")); });
    });

    run("route_garbled_refused", [] {
        return throws([] { flowreport::route_violations(path("route_garbled.log"), path("drc_empty.rpt")); });
    });

    run("route_missing_refused", [] {
        return throws([] { flowreport::route_violations(path("route_missing.log"), path("drc_empty.rpt")); }) &&
               throws([] { flowreport::route_violations(path("route_clean.log"), path("drc_missing.rpt")); });
    });

    // Synthesis statistics
    run("synth_known", [] {
        const flowreport::SynthStat stat = flowreport::synth_stat(path("synth_stat_known.txt"));
        return stat.cells == 9012 && stat.flops == 1226;
    });

    run("synth_flops_of_every_kind", [] {
        const flowreport::SynthStat stat = flowreport::synth_stat(path("synth_stat_flop_kinds.txt"));
        return stat.cells == 24 && stat.flops == 10;
    });

    for (const char* name : {"synth_stat_none.txt", "synth_stat_short.txt", "synth_stat_garbled.txt",
                             "synth_stat_no_flops.txt", "synth_stat_missing.txt"})
        run(std::string("synth_refused_") + name,
            [name] { return throws([name] { flowreport::synth_stat(path(name)); }); });

    // Run time
    run("times_known", [] {
        const flowreport::RunTimes times = flowreport::run_times(path("run_times_known.txt"));
        const double cpu_seconds = 6.0 + 0.6 + 85 * 60 + 12.3 + 3 * 60 + 1.2;
        return times.threads == 3 && near(times.wall_minutes, 59.7, 1e-9, "wall") &&
               near(times.cpu_minutes, cpu_seconds / 60, 1e-9, "cpu");
    });

    for (const char* name : {"run_times_one_line.txt", "run_times_past_minute.txt", "run_times_garbled.txt",
                             "run_times_no_threads.txt", "run_times_zero_threads.txt", "run_times_missing.txt"})
        run(std::string("times_refused_") + name,
            [name] { return throws([name] { flowreport::run_times(path(name)); }); });

    return check::summary();
}
