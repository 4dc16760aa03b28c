// ----------------------------------------------------------------------------
// training.cpp  --  training run, read-out and trace
// ----------------------------------------------------------------------------

#include "training.hpp"

#include "registers.hpp"
#include "thread_time.hpp"

#include <fstream>
#include <stdexcept>

namespace model {

Training run_training(Link& link, uint64_t max_words, bool keep_trace)
{
    Training result;

    // Status every other word and the levels in turn on the port
    static const std::array<unsigned, 8> polled = {reg::status, reg::level + 0, reg::status, reg::level + 1,
                                                   reg::status, reg::level + 2, reg::status, reg::level + 3};
    std::size_t next = 0;
    TraceRow    latest;
    link.on_word = [&](Link& active) {
        const LogicOutputs& out = active.outputs();
        uint32_t value = out.reg_rdata;
        if (polled[next] == reg::status)
            latest.state = reg::state_of(value);
        else
            latest.level[polled[next] - reg::level] = int(value & 0xffu);
        next = (next + 1) % polled.size();
        active.logic().set_register_port(false, polled[next], 0);

        if (keep_trace) {
            latest.word        = active.words();
            latest.gain_code   = out.controls.gain_code;
            latest.thr_code    = out.controls.thr_code;
            latest.input_short = out.controls.input_short;
            latest.loop_fast   = out.controls.loop_fast;
            latest.loop_preset = out.controls.loop_preset;
            result.trace.push_back(latest);
        }
    };

    const double start = thread_seconds();
    link.reset();
    link.logic().set_register_port(false, polled[0], 0);
    while (link.words() < max_words) {
        result.thr_code_before_ready = link.outputs().controls.thr_code;
        link.word();
        if (link.outputs().ready) {
            result.converged         = true;
            result.converge_words    = link.words();
            result.thr_code_at_ready = link.outputs().controls.thr_code;
            break;
        }
        if (link.outputs().timeout_flag)
            break;
    }
    const double seconds = thread_seconds() - start;
    link.on_word = nullptr;
    result.words_run = link.words();
    if (seconds > 0)
        result.symbols_per_second = 16.0 * double(result.words_run) / seconds;

    // Read-out
    const LogicOutputs out = link.outputs();
    result.timeout_flag = out.timeout_flag;
    result.code_flag    = out.code_flag;
    result.gain_code    = out.controls.gain_code;
    result.thr_code     = out.controls.thr_code;
    uint32_t status = link.read(reg::status);
    result.final_state   = reg::state_of(status);
    result.timeout_state = reg::timeout_state_of(status);
    for (int slot = 0; slot < slots; ++slot)
        result.trim_code[slot] = int(link.read(reg::trim + slot) & 0xffu);
    for (int k = 0; k < 4; ++k) {
        result.level_code[k]      = int(link.read(reg::level + k) & 0xffu);
        result.tracker_samples[k] = link.read(reg::samples + k);
    }
    for (int k = 0; k < reg::timed_states; ++k)
        result.state_durations[k] = link.read(reg::duration + k) & 0xffffu;
    return result;
}

Training train(const Params& params, double amplitude_mvppd, double clock_phase_ps, uint64_t max_words,
               const Impairments& impairments, PrbsKind pattern, uint64_t seed)
{
    LinkSetup setup;
    setup.amplitude_mvppd = amplitude_mvppd;
    setup.clock_phase_ps  = clock_phase_ps;
    setup.impairments     = impairments;
    setup.pattern         = pattern;
    setup.seed            = seed;
    Link link(params, make_rx_logic(), setup);
    return run_training(link, max_words);
}

void write_trace(const std::string& path, const Training& training)
{
    std::ofstream out(path);
    out << "# word state gain_code level0 level1 level2 level3 thr_e0 thr_e1 thr_e2 thr_o0 thr_o1 thr_o2 thr_err"
           " input_short loop_fast loop_preset\n";
    for (const TraceRow& row : training.trace) {
        out << row.word << " " << row.state << " " << row.gain_code;
        for (int level : row.level)
            out << " " << level;
        for (int code : row.thr_code)
            out << " " << code;
        out << " " << row.input_short << " " << row.loop_fast << " " << row.loop_preset << "\n";
    }
    out.close();
    if (!out)
        throw std::runtime_error("cannot write trace " + path);
}

}  // namespace model
