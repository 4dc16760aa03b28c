// ----------------------------------------------------------------------------
// bathtub.cpp  --  model bathtub at the trained codes and phase
// ----------------------------------------------------------------------------

#include "../model/bathtub.hpp"
#include "../model/eye.hpp"
#include "../model/params.hpp"
#include "../model/pulse.hpp"
#include "../model/slicer.hpp"
#include "../model/training.hpp"
#include "lanelib.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <filesystem>
#include <string>
#include <vector>

namespace {

constexpr double   launch_mvppd   = 300;
constexpr uint64_t training_limit = 100000;   // word clocks
constexpr double   target_rate    = 1e-12;

const char* const slot_names[model::bathtub_slots] = {"e0", "e1", "e2", "o0", "o1", "o2"};
const char* const eye_names[model::bathtub_slots]  = {"even lower", "even middle", "even upper",
                                                      "odd lower",  "odd middle",  "odd upper"};

struct TrainedState {
    int    gain_code = 0;
    double phase_ps  = 0;
    std::array<double, model::bathtub_slots> threshold_mv{};
};

// The same two trainings as bench model: first at the even bank's pulse peak
// at code 32, then from reset at the centre of the horizontal scan
TrainedState train_as_bench_model(const model::Params& params)
{
    const std::vector<double>& pulse = params.pulse[model::even][model::code_index(32)];
    const std::size_t peak = std::max_element(pulse.begin(), pulse.end()) - pulse.begin();
    const double period_ps = 2 * params.ui_ps;
    const double peak_ps   = params.pulse_start_ps + peak * params.pulse_step_ps;
    const double first_phase = std::fmod(peak_ps - params.clock_delay_ps[model::even] + 100 * period_ps, period_ps);

    const model::Training first = model::train(params, launch_mvppd, first_phase, training_limit);
    if (!first.converged)
        throw std::runtime_error("the logic did not train at the pulse peak's phase");
    const std::vector<int> pattern = lane::bits_to_symbols(lane::prbs_bits(lane::PrbsKind::prbs7, 0x7f, 640));
    TrainedState state;
    state.phase_ps = model::centre_clock_phase_ps(params, launch_mvppd, first.gain_code, pattern);

    const model::Training trained = model::train(params, launch_mvppd, state.phase_ps, training_limit);
    if (!trained.converged)
        throw std::runtime_error("the logic did not train at the centre of the scan");
    state.gain_code = trained.gain_code;
    for (int slot = 0; slot < model::bathtub_slots; ++slot)
        state.threshold_mv[slot] = params.slicer_offset_mv[slot] + model::threshold_mv(params, trained.thr_code[slot]);
    return state;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::fprintf(stderr, "usage: bathtub PARAMETERS_FILE OUTPUT_FOLDER\n");
        return 2;
    }

    try {
        const std::string source = argv[1];
        const std::string folder = argv[2];
        const model::Params params = model::read_params(source);
        const TrainedState state = train_as_bench_model(params);

        // Margin pattern of bench model
        const std::vector<int> symbols = lane::bits_to_symbols(lane::prbs_bits(lane::PrbsKind::prbs15, 0x7fff, 2 * 40000));
        const model::Bathtub bathtub = model::model_bathtub(params, launch_mvppd, state.gain_code, state.phase_ps,
                                                            state.threshold_mv, symbols, 16, 100, target_rate);

        std::filesystem::create_directories(folder);
        const std::string run = source + ", corner " + params.corner;
        model::write_bathtub(folder + "/bathtub.txt", bathtub, run);
        model::write_bathtub_edges(folder + "/bathtub_edges.txt", bathtub);

        std::printf("parameters file %s, corner %s\n", source.c_str(), params.corner.c_str());
        std::printf("gain_code = %d\nclock_phase_ps = %.3f\n", state.gain_code, state.phase_ps);
        for (int slot = 0; slot < model::bathtub_slots; ++slot)
            std::printf("threshold_mv_%s = %.3f\n", slot_names[slot], state.threshold_mv[slot]);
        std::printf("noise_sigma_mv = %.3f  (chain and slicer, Gaussian)\njitter_ps_rms = %.3f  (bench clocks, Gaussian)\n",
                    bathtub.noise_mv, bathtub.jitter_ps);
        for (int slot = 0; slot < model::bathtub_slots; ++slot)
            std::printf("width_1e12_ui_%s = %.4f  (%+.4f to %+.4f UI)\n", slot_names[slot],
                        bathtub.opening[slot].width(), bathtub.opening[slot].left, bathtub.opening[slot].right);
        std::printf("bathtub_width_1e12_ui = %.4f  (%s)\n", bathtub.opening[bathtub.narrowest].width(),
                    eye_names[bathtub.narrowest]);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "bathtub: error: %s\n", error.what());
        return 1;
    }
    return 0;
}
