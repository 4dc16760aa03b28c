// ----------------------------------------------------------------------------
// flow_report.cpp  --  figures of the flow bench from its reports
// ----------------------------------------------------------------------------

#include "flow_report.hpp"

#include <cstdio>
#include <exception>
#include <iostream>
#include <string>
#include <vector>

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: flow_report WORK_HOME\n";
        return 2;
    }
    const std::string work    = argv[1];
    const std::string design  = "asap7/rx_logic/base";
    const std::string logs    = work + "/logs/" + design;
    const std::string reports = work + "/reports/" + design;

    try {
        const flowreport::Corner slow = flowreport::read_corner(work + "/timing_slow.log");
        const flowreport::Corner fast = flowreport::read_corner(work + "/timing_fast.log");
        const int violations = flowreport::route_violations(logs + "/5_2_route.log", reports + "/5_route_drc.rpt");
        const double derate  = flowreport::derate_percent({slow, fast});
        const flowreport::SynthStat synth = flowreport::synth_stat(reports + "/synth_stat.txt");
        const flowreport::RunTimes times  = flowreport::run_times(work + "/run_times.txt");

        std::printf("setup_slack_slow_ps = %.2f\n", slow.setup_ps);
        std::printf("setup_slack_fast_ps = %.2f\n", fast.setup_ps);
        std::printf("hold_slack_slow_ps = %.2f\n", slow.hold_ps);
        std::printf("hold_slack_fast_ps = %.2f\n", fast.hold_ps);
        std::printf("route_violations = %d\n", violations);
        std::printf("derate_pct = %.2f\n", derate);
        std::printf("cell_count = %d\n", synth.cells);
        std::printf("flop_count = %d\n", synth.flops);
        std::printf("threads = %d\n", times.threads);
        std::printf("flow_minutes = %.1f\n", times.wall_minutes);
        std::printf("cpu_minutes = %.2f\n", times.cpu_minutes);
    } catch (const std::exception& error) {
        std::cerr << "flow_report: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
