// ----------------------------------------------------------------------------
// test_model.cpp  --  known-answer tests of the link model
// ----------------------------------------------------------------------------

#include "../model/analog.hpp"
#include "../model/estimate.hpp"
#include "../model/eye.hpp"
#include "../model/gaussian.hpp"
#include "../model/link.hpp"
#include "../model/params.hpp"
#include "../model/pulse.hpp"
#include "../model/readout.hpp"
#include "../model/slicer.hpp"
#include "../model/symbols.hpp"
#include "../model/thread_time.hpp"
#include "../tools/lanelib.hpp"
#include "check.hpp"

#include <chrono>
#include <cmath>
#include <cstdlib>
#include <functional>
#include <iostream>
#include <map>
#include <string>
#include <thread>
#include <vector>

using namespace model;
using check::near;
using check::run;
using check::throws;

namespace {

std::string cases_dir = "tests/cases/model";
std::string scratch_dir = "build/test/model";

std::string path(const std::string& name) { return cases_dir + "/" + name; }

std::vector<int> prbs7_symbols(std::size_t count)
{
    return lane::bits_to_symbols(lane::prbs_bits(PrbsKind::prbs7, 0x7f, 2 * count));
}

// ============================================================================
// Synthetic lanes
// ============================================================================

// One nonzero pulse sample at 200 ps, no noise, no compression and high-pass
// corners far below anything a test runs. The even bank samples at 200 ps
// (clock phase 50 ps) and the odd bank a UI later.
Params ideal_params(double even_mv, double odd_mv)
{
    Params params;
    params.corner         = "ideal";
    params.ui_ps          = 62.5;
    params.launch_mvppd   = 300;
    params.clock_delay_ps = {150.0, 212.5};
    params.pulse_start_ps = 0;
    params.pulse_step_ps  = 1;
    params.pulse_count    = 400;
    for (int code = 0; code < code_count; ++code) {
        params.pulse[even][code].assign(400, 0.0);
        params.pulse[odd][code].assign(400, 0.0);
        params.pulse[even][code][200] = even_mv;
        params.pulse[odd][code][200]  = odd_mv;
    }
    params.transfer_cubic = 0;
    params.ac_corner_hz   = 1e-6;
    for (auto& setting : params.loop_corner_hz)
        setting.fill(1e-6);
    params.thr_gain            = 1;
    params.dac_tau_ns          = 1e-6;   // settled within one sample step
    params.gain_dac_tau_ns     = 1e-6;
    params.resolution_t0_ps    = 21;
    params.resolution_tau_ps   = 6.5;
    params.resolution_limit_ps = 52;
    return params;
}

constexpr double ideal_phase_ps = 50;

// A pulse like the transistor lane's at tt: a main cursor of 50 mV at 0 dB,
// a 5 % first post-cursor, a 2 % pre-cursor, a -1.5 % second post-cursor and
// a slow tail, peaking 300 ps after the symbol starts. The chain gain runs
// from -10.4 dB at code 0 to +6 dB at code 63, and the odd bank is 0.27 %
// larger than the even one.
Params synthetic_params()
{
    Params params;
    params.corner         = "synthetic";
    params.ui_ps          = 62.5;
    params.launch_mvppd   = 300;
    params.clock_delay_ps = {131.2, 193.7};
    params.pulse_start_ps = 0;
    params.pulse_step_ps  = 1;
    params.pulse_count    = 3000;

    auto bump = [](double t) { return std::exp(-0.5 * t * t / (20.0 * 20.0)); };
    auto shape = [&](double t) {
        double value = bump(t - 300) + 0.05 * bump(t - 362.5) + 0.02 * bump(t - 237.5) - 0.015 * bump(t - 425);
        if (t > 330)
            value += 0.004 * (1 - std::exp(-(t - 330) / 30)) * std::exp(-(t - 330) / 400);
        return value;
    };
    for (int code = 0; code < code_count; ++code) {
        double gain_db = -10.4 + 16.4 * characterised_codes[code] / 63.0;
        double gain    = std::pow(10.0, gain_db / 20);
        for (int bank = 0; bank < banks; ++bank) {
            auto& pulse = params.pulse[bank][code];
            pulse.resize(params.pulse_count);
            for (std::size_t i = 0; i < pulse.size(); ++i)
                pulse[i] = 50.0 * gain * (bank == odd ? 1.0027 : 1.0) * shape(double(i));
        }
        // Loop corners follow the chain gain, the fast one at 0.55 MHz
        // (289 ns) and the slow one at 80 kHz at code 63
        double relative = std::pow(10.0, (gain_db - 6.0) / 20);
        params.loop_corner_hz[fast][code] = 0.55e6 * relative;
        params.loop_corner_hz[slow][code] = 80e3 * relative;
    }
    params.transfer_cubic      = 0.8;
    params.ac_corner_hz        = 1.6e5;
    params.preset_offset_mv    = 12.0;
    params.pair_offset_step_mv = 0.0;
    params.slicer_offset_mv    = {0.1, 0.1, 0.1, 0.2, 0.2, 0.2, 0.1};
    params.thr_gain            = 1.054;
    params.dac_tau_ns          = 7.0;
    params.gain_dac_tau_ns     = 5.0;
    params.resolution_t0_ps    = 21.0;
    params.resolution_tau_ps   = 6.5;
    params.resolution_limit_ps = 52.0;
    params.noise_chain_mv      = 0.9;
    params.noise_slicer_mv     = 0.8;
    params.jitter_ps           = 0.2;
    return params;
}

Controls open_loop(int gain_code)
{
    Controls controls;
    controls.gain_code   = gain_code;
    controls.loop_preset = false;
    return controls;
}

// ============================================================================
// Stand-in logic
// ============================================================================

// Decodes the rx bits by the bus table into symbols, divides clk2g by two for
// word_clk and keeps four read-write registers and a read-only word count at
// address 4. Its codes are fixed.
class FakeLogic : public Logic {
public:
    explicit FakeLogic(const Controls& controls) : controls_(controls) {}

    void set_reset(bool asserted) override
    {
        reset_ = asserted;
        if (asserted) {
            word_clk_ = false;
            words_    = 0;
        }
    }

    void set_register_port(bool write, unsigned address, uint32_t data) override
    {
        write_   = write;
        address_ = address;
        data_    = data;
    }

    void clock(uint32_t rx) override
    {
        if (!reset_) {
            for (int phase = 0; phase < 4; ++phase) {
                symbols.push_back(decode(rx_, 3 * phase));
                symbols.push_back(decode(rx_, 12 + 3 * phase));
            }
            word_clk_ = !word_clk_;
            if (word_clk_) {
                ++words_;
                if (write_ && address_ < 4)
                    registers_[address_] = data_;
            }
        }
        rx_ = rx;
    }

    LogicOutputs outputs() override
    {
        LogicOutputs out;
        out.controls             = controls_;
        out.controls.loop_preset = reset_;
        out.word_clk             = word_clk_;
        out.reg_rdata            = address_ < 4 ? registers_[address_] : address_ == 4 ? words_ : 0xdeadbeef;
        return out;
    }

    std::vector<int> symbols;

private:
    static int decode(uint32_t rx, int first)
    {
        bool t0 = (rx >> first) & 1u, t1 = (rx >> (first + 1)) & 1u, t2 = (rx >> (first + 2)) & 1u;
        static const int level[2][2] = {{-3, -1}, {+3, +1}};
        return level[t1][t0 != t2];
    }

    Controls                controls_;
    bool                    reset_    = false;
    bool                    word_clk_ = false;
    uint32_t                rx_       = 0;
    uint32_t                words_    = 0;
    bool                    write_    = false;
    unsigned                address_  = 0;
    uint32_t                data_     = 0;
    std::array<uint32_t, 4> registers_{};
};

// Noiseless output of the even bank after each cycle, against the time of
// that cycle's last even sample from the start of the pattern
std::vector<std::pair<double, double>> decay(AnalogLane& lane, const Controls& controls, double until_ps)
{
    std::vector<std::pair<double, double>> out;
    double ui = lane.params().ui_ps;
    for (uint64_t c = 0;; ++c) {
        lane.cycle(controls);
        double time = lane.sample_offset_ps(even) + (8.0 * c + 6) * ui;
        out.push_back({time, lane.output_mv(even)});
        if (time > until_ps)
            break;
    }
    return out;
}

double value_at(const std::vector<std::pair<double, double>>& curve, double time)
{
    for (std::size_t i = 1; i < curve.size(); ++i)
        if (curve[i].first >= time) {
            double weight = (time - curve[i - 1].first) / (curve[i].first - curve[i - 1].first);
            return curve[i - 1].second + weight * (curve[i].second - curve[i - 1].second);
        }
    throw std::runtime_error("time past the recorded curve");
}

}  // namespace

// ============================================================================
// Tests
// ============================================================================

int main(int argc, char** argv)
{
    if (argc == 3 && std::string(argv[1]) == "--write-synthetic") {
        write_params(argv[2], synthetic_params());
        std::cout << "wrote " << argv[2] << "\n";
        return 0;
    }
    if (argc > 1)
        cases_dir = argv[1];
    std::system(("mkdir -p " + scratch_dir).c_str());

    // ------------------------------------------------------------------------
    // Parameters file
    // ------------------------------------------------------------------------

    run("params: small file reads its values", [] {
        Params p = read_params(path("small.params"));
        bool ok = p.corner == "tt" && p.pulse_count == 4;
        ok &= near(p.ui_ps, 62.5, 0) && near(p.launch_mvppd, 300, 0);
        ok &= near(p.clock_delay_ps[even], 131.2, 1e-12) && near(p.clock_delay_ps[odd], 193.7, 1e-12);
        ok &= near(p.aperture_delay_ps[even], 11.5, 1e-12) && near(p.aperture_delay_ps[odd], 12.25, 1e-12);
        ok &= near(p.pulse_step_ps, 50, 0);
        ok &= near(p.pulse[even][code_index(56)][1], 28, 1e-12) && near(p.pulse[odd][code_index(56)][1], 29, 1e-12);
        ok &= near(p.pulse[odd][code_index(40)][2], -10, 1e-12);
        ok &= near(p.loop_corner_hz[fast][code_index(63)], 6.2e6, 1e-3);
        ok &= near(p.loop_corner_hz[slow][code_index(0)], 8.0e4, 1e-9);
        ok &= near(p.pair_offset_step_mv, -3.5, 0) && near(p.preset_offset_mv, 12, 0);
        ok &= near(p.slicer_offset_mv[3], -0.4, 1e-12) && near(p.slicer_offset_mv[6], 0.7, 1e-12);
        ok &= near(p.thr_gain, 1.054, 0) && near(p.resolution_t0_ps, 21, 0) && near(p.resolution_tau_ps, 6.5, 0);
        ok &= near(p.dac_tau_ns, 9.5, 0) && near(p.gain_dac_tau_ns, 4.25, 0);
        for (double factor : p.thr_gain_factor)
            ok &= near(factor, 1, 0);
        ok &= near(p.noise_chain_mv, 0.9, 0) && near(p.noise_slicer_mv, 0.8, 0) && near(p.jitter_ps, 0.2, 0);
        return ok;
    });

    run("params: written file reads back", [] {
        Params written = synthetic_params();
        written.pair_offset_step_mv = -1.25;
        written.slicer_offset_mv[5] = 3.5;
        written.aperture_delay_ps = {9.5, -10.25};
        written.dac_tau_ns        = 152.5;
        written.gain_dac_tau_ns   = 3.75;
        written.thr_gain_factor[2] = 1.08;
        write_params(scratch_dir + "/written.params", written);
        Params read = read_params(scratch_dir + "/written.params");
        bool ok = read.corner == "synthetic" && read.pulse_count == 3000;
        ok &= near(read.clock_delay_ps[odd], 193.7, 1e-9) && near(read.transfer_cubic, 0.8, 0);
        ok &= near(read.aperture_delay_ps[even], 9.5, 0) && near(read.aperture_delay_ps[odd], -10.25, 0);
        ok &= near(read.pair_offset_step_mv, -1.25, 0) && near(read.slicer_offset_mv[5], 3.5, 0);
        ok &= near(read.dac_tau_ns, 152.5, 0) && near(read.gain_dac_tau_ns, 3.75, 0);
        ok &= near(read.thr_gain_factor[2], 1, 0);   // a bench's spread, never written
        double worst = 0;
        for (int bank = 0; bank < banks; ++bank)
            for (int code = 0; code < code_count; ++code)
                for (std::size_t i = 0; i < read.pulse_count; ++i)
                    worst = std::max(worst, std::fabs(read.pulse[bank][code][i] - written.pulse[bank][code][i]) /
                                                (std::fabs(written.pulse[bank][code][i]) + 1e-6));
        ok &= near(worst, 0, 1e-6, "largest relative pulse error");
        for (int setting : {slow, fast})
            for (int code = 0; code < code_count; ++code)
                ok &= near(read.loop_corner_hz[setting][code], written.loop_corner_hz[setting][code],
                           1e-8 * written.loop_corner_hz[setting][code]);
        return ok;
    });

    for (const char* name : {"missing_key.params", "unknown_key.params", "garbled_number.params",
                             "short_record.params", "short_pulse.params", "missing_pulse.params",
                             "repeated_key.params", "uncharacterised_code.params", "missing_aperture.params",
                             "missing_dac_tau.params", "missing_gain_dac_tau.params", "repeated_gain_dac_tau.params",
                             "garbled_dac_tau.params", "short_dac_tau.params", "negative_gain_dac_tau.params",
                             "zero_dac_tau.params", "absent.params"})
        run(std::string("params: ") + name + " throws", [name] { return throws([&] { read_params(path(name)); }); });

    run("params: a threshold gain factor of zero or below is refused", [] {
        Params p = ideal_params(40, 30);
        p.thr_gain_factor[4] = 0;
        bool ok = throws([&] { check_params(p); });
        p.thr_gain_factor[4] = -1.02;
        return ok && throws([&] { check_params(p); });
    });

    run("params: an aperture delay of a UI or more is refused", [] {
        Params p = ideal_params(40, 30);
        p.aperture_delay_ps[odd] = 62.5;
        bool ok = throws([&] { check_params(p); });
        p.aperture_delay_ps = {-62.5, 0};
        return ok && throws([&] { check_params(p); });
    });

    // ------------------------------------------------------------------------
    // Pulse, eye and interpolation
    // ------------------------------------------------------------------------

    run("eye: single cursor gives 2 A per eye in each bank", [] {
        Params p = ideal_params(40, 30);
        ModelEye eye = model_eye(p, 300, 32, ideal_phase_ps, prbs7_symbols(320));
        bool ok = eye.bank[even].main_cursor == 0 && eye.bank[odd].main_cursor == -1;
        for (int e = 0; e < 3; ++e) {
            ok &= near(eye.bank[even].height_mv[e], 80, 1e-9, "even height");
            ok &= near(eye.bank[odd].height_mv[e], 60, 1e-9, "odd height");
        }
        ok &= near(eye.bank[even].level_mv[0], -120, 1e-9) && near(eye.bank[even].level_mv[3], 120, 1e-9);
        ok &= near(eye.bank[odd].level_mv[1], -30, 1e-9) && near(eye.bank[odd].level_mv[2], 30, 1e-9);
        ok &= near(eye.height_min_mv, 60, 1e-9) && eye.min_bank == odd;
        return ok;
    });

    run("eye: the aperture delay places each bank's instant after its clock crossing", [] {
        Params p = ideal_params(40, 30);
        p.aperture_delay_ps = {10, 10};
        bool ok = near(sampling_delay_ps(p, even), 160, 1e-12) && near(sampling_delay_ps(p, odd), 222.5, 1e-12);
        ok &= near(bank_offset_ps(p, even, 40), 200, 1e-9) && near(bank_offset_ps(p, odd, 40), 262.5, 1e-9);
        ModelEye on = model_eye(p, 300, 32, 40, prbs7_symbols(320));
        ModelEye late = model_eye(p, 300, 32, ideal_phase_ps, prbs7_symbols(320));
        ok &= near(on.bank[even].height_mv[1], 80, 1e-9) && near(on.bank[odd].height_mv[1], 60, 1e-9);
        ok &= near(late.bank[even].height_mv[1], 0, 1e-9) && near(late.bank[odd].height_mv[1], 0, 1e-9);
        p.aperture_delay_ps = {20, 20};
        ok &= near(bank_offset_ps(p, even, 40), 210, 1e-9);
        p.aperture_delay_ps = {-10, -10};
        ok &= near(bank_offset_ps(p, even, 60), 200, 1e-9) && near(bank_offset_ps(p, odd, 60), 262.5, 1e-9);
        return ok;
    });

    run("eye: unequal aperture delays of the banks, in both orders", [] {
        Params p = ideal_params(40, 30);
        p.aperture_delay_ps = {10, 14};
        bool ok = near(bank_offset_ps(p, even, 40), 200, 1e-9) && near(bank_offset_ps(p, odd, 40), 266.5, 1e-9);
        p.aperture_delay_ps = {14, 10};
        ok &= near(bank_offset_ps(p, even, 40), 204, 1e-9) && near(bank_offset_ps(p, odd, 40), 262.5, 1e-9);
        return ok;
    });

    run("eye: smallest eye found with the banks in the other order", [] {
        ModelEye eye = model_eye(ideal_params(30, 40), 300, 32, ideal_phase_ps, prbs7_symbols(320));
        return near(eye.height_min_mv, 60, 1e-9) && eye.min_bank == even;
    });

    run("eye: amplitude scales the cursors against the launch", [] {
        ModelEye eye = model_eye(ideal_params(40, 30), 150, 32, ideal_phase_ps, prbs7_symbols(320));
        return near(eye.bank[even].height_mv[1], 40, 1e-9) && near(eye.bank[odd].level_mv[3], 45, 1e-9);
    });

    run("eye: cubic compression of the outer levels", [] {
        Params p = ideal_params(40, 40);
        p.transfer_cubic = 0.8;
        ModelEye eye = model_eye(p, 300, 32, ideal_phase_ps, prbs7_symbols(320));
        double outer = (0.120 - 0.8 * 0.120 * 0.120 * 0.120) * 1e3;
        double inner = (0.040 - 0.8 * 0.040 * 0.040 * 0.040) * 1e3;
        return near(eye.bank[even].height_mv[2], outer - inner, 1e-9) &&
               near(eye.bank[even].height_mv[1], 2 * inner, 1e-9) && near(eye.bank[even].height_mv[0], outer - inner, 1e-9);
    });

    run("transfer: cubic below its turning point, its peak held beyond", [] {
        Params p = ideal_params(40, 40);
        p.transfer_cubic = 0.8;
        const double turning = 1 / std::sqrt(2.4);   // 645.5 mV
        const double peak = (turning - 0.8 * std::pow(turning, 3)) * 1e3;
        bool ok = near(transfer_mv(p, 300), (0.3 - 0.8 * 0.027) * 1e3, 1e-9);
        ok &= near(transfer_mv(p, -300), -(0.3 - 0.8 * 0.027) * 1e3, 1e-9);
        ok &= near(peak, 430.3, 0.05) && near(transfer_mv(p, 1000), peak, 1e-9) && near(transfer_mv(p, -1000), -peak, 1e-9);
        double last = -1e9;
        for (double input = -2000; input <= 2000; input += 10) {
            double output = transfer_mv(p, input);
            ok &= output >= last;
            last = output;
        }
        p.transfer_cubic = 0;
        ok &= near(transfer_mv(p, 1000), 1000, 0);
        return ok;
    });

    run("eye: gain code halfway between characterised codes", [] {
        Params p = ideal_params(40, 40);
        p.pulse[even][code_index(32)][200] = 40;
        p.pulse[even][code_index(40)][200] = 60;
        bool ok = near(pulse_at(p, even, 36)[200], 50, 1e-12) && near(pulse_at(p, even, 34)[200], 45, 1e-12);
        ok &= near(pulse_at(p, even, 40)[200], 60, 0) && near(pulse_at(p, odd, 36)[200], 40, 0);
        ok &= near(model_eye(p, 300, 36, ideal_phase_ps, prbs7_symbols(320)).bank[even].height_mv[1], 100, 1e-9);
        p.loop_corner_hz[fast][code_index(56)] = 1e6;
        p.loop_corner_hz[fast][code_index(63)] = 2.4e6;
        ok &= near(loop_corner_hz(p, fast, 60), 1.8e6, 1e-6) && near(loop_corner_hz(p, slow, 60), 1e-6, 1e-12);
        return ok;
    });

    // A triangle of half-width one UI: at an offset x UI from its peak the
    // main cursor is A (1 - x) and one neighbour A x, so every eye opens
    // 2 A (1 - 4 x) and closes at a quarter UI either side.
    // The grid is 0.5 ps so that the triangle's feet fall on samples.
    auto triangle = [](double peak_ps) {
        Params p = ideal_params(0, 0);
        p.pulse_step_ps = 0.5;
        p.pulse_count   = 800;
        for (int bank = 0; bank < banks; ++bank)
            for (int code = 0; code < code_count; ++code) {
                p.pulse[bank][code].resize(800);
                for (int i = 0; i < 800; ++i)
                    p.pulse[bank][code][i] = 40 * std::max(0.0, 1 - std::fabs(0.5 * i - peak_ps) / 62.5);
            }
        return p;
    };

    run("eye: horizontal scan of a triangle pulse", [&] {
        ModelEye eye = model_eye(triangle(200), 300, 32, ideal_phase_ps, prbs7_symbols(320));
        bool ok = true;
        for (int bank = 0; bank < banks; ++bank) {
            const BankEye& b = eye.bank[bank];
            ok &= b.phase_ps.size() == 50;
            ok &= near(b.centre_phase_ps, ideal_phase_ps, 0.2, "centre phase");
            for (std::size_t j = 0; j < b.phase_ps.size(); ++j) {
                double x = std::fabs(b.phase_ps[j] - ideal_phase_ps) / 62.5;
                for (int e = 0; e < 3; ++e)
                    ok &= near(b.opening_mv[j][e], 80 * (1 - 4 * x), 1e-6, "opening at " + std::to_string(b.phase_ps[j]));
            }
        }
        return ok;
    });

    run("eye: scan centre follows a later pulse", [&] {
        ModelEye eye = model_eye(triangle(210), 300, 32, ideal_phase_ps, prbs7_symbols(320));
        return near(eye.bank[even].centre_phase_ps, 60, 0.2) && near(eye.bank[odd].centre_phase_ps, 60, 0.2) &&
               near(eye.bank[even].height_mv[1], 80 * (1 - 4 * 10 / 62.5), 1e-6);
    });

    // The eye repeats every UI, so 17.5 ps (the banks' roles swapped) is as
    // good as 80 ps.
    run("eye: centre clock phase found over the whole period", [&] {
        double phase = centre_clock_phase_ps(triangle(230), 300, 32, prbs7_symbols(320));
        return near(std::fmod(phase, 62.5), 17.5, 0.2);
    });

    // ------------------------------------------------------------------------
    // High-pass states
    // ------------------------------------------------------------------------

    const double tau_1mhz_ps = 1e12 / (2 * M_PI * 1e6);

    run("states: AC coupling decays by 1/e in one time constant", [&] {
        Params p = ideal_params(40, 40);
        p.ac_corner_hz = 1e6;
        AnalogLane lane(p, 300, ideal_phase_ps, SymbolSource(std::vector<int>{3}));
        auto curve = decay(lane, open_loop(32), 1.2 * tau_1mhz_ps);
        double start = curve.front().second;
        return near(start, 120, 1.0, "start") && near(value_at(curve, tau_1mhz_ps) / start, std::exp(-1.0), 0.02 * std::exp(-1.0));
    });

    run("states: balancing loop decays at the corner of its setting", [&] {
        Params p = ideal_params(40, 40);
        for (double& corner : p.loop_corner_hz[fast])
            corner = 1e6;
        for (double& corner : p.loop_corner_hz[slow])
            corner = 0.2e6;
        bool ok = true;
        for (bool fast_setting : {true, false}) {
            double tau = fast_setting ? tau_1mhz_ps : 5 * tau_1mhz_ps;
            AnalogLane lane(p, 300, ideal_phase_ps, SymbolSource(std::vector<int>{3}));
            Controls controls = open_loop(32);
            controls.loop_fast = fast_setting;
            auto curve = decay(lane, controls, 1.2 * tau);
            ok &= near(value_at(curve, tau) / curve.front().second, std::exp(-1.0), 0.02 * std::exp(-1.0),
                       fast_setting ? "fast" : "slow");
        }
        return ok;
    });

    run("states: pair offset step at input_short decays through the loop", [&] {
        Params p = ideal_params(40, 40);
        for (double& corner : p.loop_corner_hz[fast])
            corner = 1e6;
        Impairments step;
        step.pair_offset_step_mv = 20;
        AnalogLane lane(p, 300, ideal_phase_ps, SymbolSource(std::vector<int>{3, -1}), step);
        Controls controls = open_loop(63);
        controls.input_short = true;
        auto curve = decay(lane, controls, 1.2 * tau_1mhz_ps);
        return near(curve.front().second, 20, 0.1) && near(value_at(curve, tau_1mhz_ps), 20 * std::exp(-1.0), 0.15);
    });

    run("states: preset holds the output at the preset offset, then releases", [&] {
        Params p = ideal_params(40, 40);
        for (double& corner : p.loop_corner_hz[fast])
            corner = 1e6;
        p.preset_offset_mv = 12;
        Impairments railed;
        railed.integrator_start_mv = -250;
        AnalogLane lane(p, 300, ideal_phase_ps, SymbolSource(std::vector<int>{3, -3}), railed);
        Controls held = open_loop(63);
        held.input_short = true;
        held.loop_preset = true;
        lane.cycle(held);
        bool ok = near(lane.output_mv(even), 12, 1e-9, "held");
        held.loop_preset = false;
        auto curve = decay(lane, held, 1.2 * tau_1mhz_ps);
        ok &= near(value_at(curve, tau_1mhz_ps), 12 * std::exp(-1.0), 0.1, "released");
        return ok;
    });

    run("states: a railed integrator start stands without a preset", [&] {
        Params p = ideal_params(40, 40);
        Impairments railed;
        railed.integrator_start_mv = -250;
        AnalogLane lane(p, 300, ideal_phase_ps, SymbolSource(std::vector<int>{3, -3}), railed);
        Controls controls = open_loop(63);
        controls.input_short = true;
        lane.cycle(controls);
        return near(lane.output_mv(even), -250, 1e-6);
    });

    run("states: square-wave wander matches a first-order high-pass", [] {
        Params p = ideal_params(40, 40);
        p.ac_corner_hz = 1e6;
        std::vector<int> square(800, 3);
        std::fill(square.begin() + 400, square.end(), -3);
        AnalogLane lane(p, 300, ideal_phase_ps, SymbolSource(square));
        double measured = baseline_pp_mv(lane, open_loop(32), 20000, 2000);
        double tau_ui   = 1e12 / (2 * M_PI * 1e6) / 62.5;
        double expected = 2 * 40 * 3 * std::tanh(400 / (2 * tau_ui));
        return near(measured, expected, 0.01 * expected);
    });

    // ------------------------------------------------------------------------
    // Noise
    // ------------------------------------------------------------------------

    // Two million draws: the tail fractions carry a few percent of sampling
    // error, the bounds are some four sigma of it
    run("noise: seeded Gaussian has unit variance and Gaussian tails", [] {
        Gaussian normal(7);
        const long draws = 2000000;
        double sum = 0, squares = 0;
        long beyond_one = 0, beyond_three = 0, beyond_four = 0;
        for (long i = 0; i < draws; ++i) {
            double x = normal();
            sum += x;
            squares += x * x;
            beyond_one += std::fabs(x) > 1;
            beyond_three += std::fabs(x) > 3;
            beyond_four += std::fabs(x) > 4;
        }
        Gaussian again(7);
        Gaussian other(8);
        double first = again();
        bool ok = near(sum / draws, 0, 0.003, "mean") && near(squares / draws, 1, 0.004, "variance");
        ok &= near(double(beyond_one) / draws, 0.317311, 0.0014, "beyond 1");
        ok &= near(double(beyond_three) / draws, 0.0026998, 0.00015, "beyond 3");
        ok &= near(double(beyond_four) / draws, 6.334e-5, 2.4e-5, "beyond 4");
        ok &= first == Gaussian(7)() && first != other();
        return ok;
    });

    // ------------------------------------------------------------------------
    // Slicers
    // ------------------------------------------------------------------------

    run("slicer: latch holds below the resolution limit", [] {
        Slicer slicer(21, 6.5, 52);
        double limit = std::exp(-31 / 6.5);
        bool ok = near(slicer.hold_below_mv(), limit, 1e-12);
        ok &= near(21 + 6.5 * std::log(1 / slicer.hold_below_mv()), 52, 1e-9);
        ok &= slicer.decide(0.005) == false;
        ok &= slicer.decide(0.020) == true;
        ok &= slicer.decide(-0.005) == true;
        ok &= slicer.decide(0.0) == true;
        ok &= slicer.decide(-0.020) == false;
        ok &= slicer.decide(0.008) == false;
        ok &= slicer.decide(0.009) == true;
        return ok;
    });

    run("slicer: threshold at the input follows the code and gain", [] {
        Params p = ideal_params(40, 40);
        p.thr_gain = 1.054;
        return near(threshold_mv(p, 203), 158.1, 1e-9) && near(threshold_mv(p, 78), -105.4, 1e-9) &&
               near(threshold_mv(p, 128), 0, 0);
    });

    // ------------------------------------------------------------------------
    // DAC settling and each slicer's own threshold
    // ------------------------------------------------------------------------

    // One step of the DAC states is two UI (125 ps), four a clk2g cycle
    run("dac: threshold DACs rise and fall with their time constant", [] {
        Params p = ideal_params(40, 40);
        p.dac_tau_ns = 10;
        AnalogLane lane(p, 300, ideal_phase_ps, SymbolSource(std::vector<int>{1}));
        Controls controls = open_loop(63);
        controls.thr_code[0] = 228;
        controls.thr_code[3] = 28;
        bool ok = near(lane.dac_code(0), 128, 0) && near(lane.trip_mv(0), 0, 0);
        for (int cycle = 1; cycle <= 40; ++cycle) {
            lane.cycle(controls);
            double left = 100 * std::exp(-0.5 * cycle / 10.0);
            ok &= near(lane.dac_code(0), 228 - left, 1e-9, "rising code");
            ok &= near(lane.dac_code(3), 28 + left, 1e-9, "falling code");
            ok &= near(lane.trip_mv(0), 2 * (100 - left), 1e-9, "rising threshold");
            ok &= near(lane.dac_code(1), 128, 0);
        }
        ok &= near(lane.dac_code(0), 228 - 100 * std::exp(-2.0), 1e-9);   // 20 ns, two time constants
        return ok;
    });

    // A constant +1 gives 40 mV at the even slicers. Slot e0 trips from 0 to
    // 200 mV and crosses 40 mV after 10 ns ln(1 / 0.8) = 2.23 ns, at the 18th
    // step (cycle 4, phase 1), so its decision flips there and not at once.
    run("dac: a slicer decides against its DAC output, not its code", [] {
        auto first_low = [](double tau_ns) {
            Params p = ideal_params(40, 40);
            p.dac_tau_ns = tau_ns;
            AnalogLane lane(p, 300, ideal_phase_ps, SymbolSource(std::vector<int>{1}));
            Controls controls = open_loop(63);
            controls.thr_code[0] = 228;
            for (int call = 0; call < 40; ++call) {
                uint32_t bits = lane.cycle(controls);
                for (int phase = 0; phase < 4; ++phase)
                    if (call >= 2 && !((bits >> (3 * phase)) & 1u))
                        return 4 * (call - 2) + phase + 1;
            }
            return -1;
        };
        int settled = first_low(10), twice = first_low(20), instant = first_low(1e-6);
        std::cout << "  first low decision at step " << settled << " (10 ns), " << twice << " (20 ns), " << instant
                  << " (instant)\n";
        return settled == 18 && twice == 36 && instant == 1;
    });

    // Pulses of 20 + 40 code / 63 mV, so a constant +1 reads the gain state
    run("dac: gain DAC state moves the cursors with its time constant, both ways", [] {
        Params p = ideal_params(40, 40);
        p.gain_dac_tau_ns = 5;
        for (int code = 0; code < code_count; ++code)
            for (int bank = 0; bank < banks; ++bank)
                p.pulse[bank][code][200] = 20 + 40.0 * characterised_codes[code] / 63;
        AnalogLane lane(p, 300, ideal_phase_ps, SymbolSource(std::vector<int>{1}));
        bool ok = true;
        Controls controls = open_loop(0);
        for (int cycle = 1; cycle <= 30; ++cycle) {
            lane.cycle(controls);
            double state = 63 * std::exp(-0.5 * cycle / 5.0);
            ok &= near(lane.gain_dac_code(), state, 1e-9, "falling gain state");
            ok &= near(lane.output_mv(even), 20 + 40 * state / 63, 1e-6, "falling output");
        }
        controls = open_loop(63);
        double start = lane.gain_dac_code();
        for (int cycle = 1; cycle <= 30; ++cycle) {
            lane.cycle(controls);
            double state = 63 + (start - 63) * std::exp(-0.5 * cycle / 5.0);
            ok &= near(lane.gain_dac_code(), state, 1e-9, "rising gain state");
            ok &= near(lane.output_mv(odd), 20 + 40 * state / 63, 1e-6, "rising output");
        }
        ok &= near(lane.gain_dac_code(), 63 - 63 * (1 - std::exp(-3.0)) * std::exp(-3.0), 1e-9);
        return ok;
    });

    // A constant +3 gives 144 mV. At code 178 slot e0 (+40 mV, gain 1.08)
    // trips at 148 mV and e1 (+40 mV, gain 0.92) at 132 mV; swapped, the
    // decisions swap.
    run("slicer: each slicer decides with its own offset and gain, in both orders", [] {
        auto decisions = [](double gain0, double gain1, std::array<double, 2>& trips) {
            Params p = ideal_params(48, 48);
            p.slicer_offset_mv[0] = 40;
            p.slicer_offset_mv[1] = 40;
            p.thr_gain_factor[0] = gain0;
            p.thr_gain_factor[1] = gain1;
            AnalogLane lane(p, 300, ideal_phase_ps, SymbolSource(std::vector<int>{3}));
            Controls controls = open_loop(63);
            controls.thr_code[0] = 178;
            controls.thr_code[1] = 178;
            uint32_t bits = 0;
            for (int call = 0; call < 4; ++call)
                bits = lane.cycle(controls);
            trips = {lane.trip_mv(0), lane.trip_mv(1)};
            return std::make_pair(bits & 1u, (bits >> 1) & 1u);
        };
        std::array<double, 2> trips{}, swapped_trips{};
        auto spread  = decisions(1.08, 0.92, trips);
        auto swapped = decisions(0.92, 1.08, swapped_trips);
        bool ok = spread.first == 0 && spread.second == 1 && swapped.first == 1 && swapped.second == 0;
        ok &= near(trips[0], 148, 1e-9) && near(trips[1], 132, 1e-9);
        ok &= near(swapped_trips[0], 132, 1e-9) && near(swapped_trips[1], 148, 1e-9);
        Params p = ideal_params(40, 40);
        p.thr_gain_factor[5] = 1.08;
        ok &= near(threshold_mv(p, 5, 178.0), 108, 1e-9) && near(threshold_mv(p, 4, 178.0), 100, 1e-9);
        return ok;
    });

    // ------------------------------------------------------------------------
    // Bits to the logic
    // ------------------------------------------------------------------------

    // Cycle 0 sends -3 -1 +1 +3 +3 +1 -1 -3 (even p0, odd p0, ... odd p3) and
    // cycle 1 all -3. Thermometers: even 000 011 111 001, odd 001 111 011 000,
    // and the error slicer (+100 mV) fires on even p2 alone.
    run("bits: known symbols through ideal slicers give the datasheet order", [] {
        Params p = ideal_params(40, 40);
        std::vector<int> pattern = {-3, -1, +1, +3, +3, +1, -1, -3};
        pattern.resize(16, -3);
        AnalogLane lane(p, 300, ideal_phase_ps, SymbolSource(pattern));
        Controls controls = open_loop(32);
        controls.thr_code = {88, 128, 168, 88, 128, 168, 178};

        const uint32_t expected = 0x40F93D8;
        std::vector<uint32_t> handed;
        for (int c = 0; c < 5; ++c)
            handed.push_back(lane.cycle(controls));
        bool ok = handed[0] == 0 && handed[1] == 0 && handed[2] == expected && handed[3] == 0 && handed[4] == expected;
        if (!ok)
            for (uint32_t word : handed)
                std::cerr << std::hex << "  handed 0x" << word << std::dec << "\n";

        auto decoded = lane::decode_rx_word(expected);
        for (int k = 0; k < 8; ++k)
            ok &= decoded[k].level == pattern[k] && !decoded[k].illegal;
        return ok;
    });

    run("bits: planted errors flip one stream bit each", [] {
        SymbolSource clean(PrbsKind::prbs7, 0x7f), planted(PrbsKind::prbs7, 0x7f);
        planted.plant_error(10);
        planted.plant_error(13);
        auto bits = lane::prbs_bits(PrbsKind::prbs7, 0x7f, 40);
        auto symbols = lane::bits_to_symbols(bits);
        bool ok = true;
        for (int k = 0; k < 20; ++k) {
            int expected = symbols[k];
            if (k == 5)
                expected = lane::gray_level(1 - bits[10], bits[11]);
            if (k == 6)
                expected = lane::gray_level(bits[12], 1 - bits[13]);
            ok &= clean.next() == symbols[k];
            ok &= planted.next() == expected;
        }
        ok &= planted.errors_planted() == 2;
        ok &= throws([&] { planted.plant_error(3); });
        return ok;
    });

    // ------------------------------------------------------------------------
    // Closed loop with the stand-in logic
    // ------------------------------------------------------------------------

    run("link: synthetic lane at the eye centre sends PRBS7 without error", [] {
        Params p = synthetic_params();
        const int code = 40;
        auto symbols = prbs7_symbols(640);
        double phase = centre_clock_phase_ps(p, 300, code, symbols);
        ModelEye eye = model_eye(p, 300, code, phase, symbols);

        Controls controls = open_loop(code);
        for (int bank = 0; bank < banks; ++bank)
            for (int s = 0; s < 3; ++s) {
                double middle = 0.5 * (eye.bank[bank].level_mv[s] + eye.bank[bank].level_mv[s + 1]);
                controls.thr_code[3 * bank + s] =
                    128 + int(std::lround((middle - p.slicer_offset_mv[3 * bank + s]) / (2 * p.thr_gain)));
            }

        auto owned = std::make_unique<FakeLogic>(controls);
        FakeLogic& fake = *owned;
        LinkSetup setup;
        setup.clock_phase_ps = phase;
        Link link(p, std::move(owned), setup);
        link.reset();
        link.run_words(16000);

        std::vector<int> received(fake.symbols.begin() + 8000 * 16, fake.symbols.end());
        auto result = lane::compare_periodic(lane::symbols_to_bits(received), lane::prbs_bits(PrbsKind::prbs7, 0x7f, 127), 0);
        std::cout << "  phase " << phase << " ps, smallest eye " << eye.height_min_mv << " mV, " << result.bits_compared
                  << " bits, " << result.bit_errors << " errors\n";
        bool ok = result.bits_compared >= 250000 && result.bit_errors == 0 && link.words() == 16000;

        // Readout: levels as the eye has them, less the pattern's mean that the
        // AC coupling and the loop take out, and thresholds from the fixed codes
        double mean = 0;
        for (int k = 0; k < 127; ++k)
            mean += symbols[k] / 127.0;
        SlicerReadout readout = read_slicers(link, 2000);
        for (int bank = 0; bank < banks; ++bank) {
            double gain = cursors_at(p, pulse_at(p, bank, code), link.analog().sample_offset_ps(bank)).dc_gain;
            for (int k = 0; k < 4; ++k)
                ok &= near(readout.level_mv[bank][k], eye.bank[bank].level_mv[k] - gain * mean, 0.3, "level");
        }
        for (int slot = 0; slot < slots; ++slot)
            ok &= near(readout.threshold_mv[slot],
                       p.slicer_offset_mv[slot] + 2 * p.thr_gain * (controls.thr_code[slot] - 128), 1e-9, "threshold");
        return ok;
    });

    run("link: register port writes, reads back and leaves read-only alone", [] {
        Params p = ideal_params(40, 40);
        Link link(p, std::make_unique<FakeLogic>(open_loop(32)), LinkSetup{});
        link.reset();
        link.write(1, 0xa5a5f00d);
        link.write(2, 0x12345678);
        uint64_t before = link.words();
        uint32_t count  = link.read(4);
        link.write(4, 7);
        bool ok = link.read(1) == 0xa5a5f00d && link.read(2) == 0x12345678 && link.read(0) == 0;
        ok &= count >= before && count <= link.words() && link.read(4) != 7;
        return ok;
    });

    // ------------------------------------------------------------------------
    // Margin and speed
    // ------------------------------------------------------------------------

    run("margin: height less 2 Q sigma", [] {
        return near(vertical_margin_mv(80, 1.5), 80 - 2 * 7.03 * 1.5, 1e-12) &&
               near(total_sigma_mv(1.2, 2.0, 0.5), std::sqrt(1.44 + 1.0), 1e-12) &&
               near(total_sigma_mv(1.2, -2.0, 0.5), std::sqrt(1.44 + 1.0), 1e-12) &&
               throws([] { total_sigma_mv(-1, 0, 0); });
    });

    run("margin: smallest eye and its slope, banks in both orders", [] {
        Params p = ideal_params(40, 40);
        p.noise_chain_mv  = 0.9;
        p.noise_slicer_mv = 0.8;
        p.jitter_ps       = 0.2;
        ModelEye eye;
        eye.bank[even].height_mv  = {70, 80, 90};
        eye.bank[even].edge_slope = {1, 2, 3};
        eye.bank[odd].height_mv   = {75, 65, 95};
        eye.bank[odd].edge_slope  = {4, 5, 6};
        double sigma = std::sqrt(0.81 + 0.64 + 1.0);
        MarginEstimate first = estimate_margin(p, eye);
        bool ok = first.bank == odd && first.eye == 1 && near(first.margin_mv, 65 - 14.06 * sigma, 1e-9);
        ok &= near(first.noise_mv, std::sqrt(1.45), 1e-12) && near(first.slope_mv_per_ps, 5, 0);
        std::swap(eye.bank[even], eye.bank[odd]);
        MarginEstimate second = estimate_margin(p, eye);
        ok &= second.bank == even && second.eye == 1 && near(second.margin_mv, first.margin_mv, 1e-12);
        print_margin(std::cout, first);
        return ok;
    });

    // Levels -150 -50 +50 +150 even, odd 2 % larger; thresholds off midway
    // by known amounts of both signs, the worst in the odd bank and then in
    // the even one
    run("readout: data thresholds against their own bank's levels", [] {
        SlicerReadout readout;
        readout.level_mv[even] = {-150, -50, 50, 150};
        readout.level_mv[odd]  = {-153, -51, 51, 153};
        readout.threshold_mv   = {-101, 0.5, 98, -102, -3.25, 104, 150};
        auto errors = threshold_errors_mv(readout);
        bool ok = near(errors[0], -1, 1e-12) && near(errors[1], 0.5, 1e-12) && near(errors[2], -2, 1e-12);
        ok &= near(errors[3], 0, 1e-12) && near(errors[4], -3.25, 1e-12) && near(errors[5], 2, 1e-12);
        ok &= near(worst_magnitude(errors), 3.25, 1e-12);
        std::swap(readout.level_mv[even], readout.level_mv[odd]);
        readout.threshold_mv = {-102, -3.25, 104, -101, 0.5, 98, 150};
        ok &= near(worst_magnitude(threshold_errors_mv(readout)), 3.25, 1e-12);
        readout.threshold_mv[5] = 105;
        ok &= near(worst_magnitude(threshold_errors_mv(readout)), 5, 1e-12);
        return ok;
    });

    run("speed: thread time counts work and not a sleep", [] {
        const double before_sleep = thread_seconds();
        std::this_thread::sleep_for(std::chrono::milliseconds(300));
        const double slept = thread_seconds() - before_sleep;
        const double before_work = thread_seconds();
        volatile double sum = 0;
        for (int i = 0; i < 20000000; ++i)
            sum = sum + 1e-9 * i;
        const double worked = thread_seconds() - before_work;
        std::cout << "  slept " << slept << " s, worked " << worked << " s of thread time\n";
        return slept < 0.03 && worked > 0.005 && worked < 5;
    });

    run("speed: analog part alone (printed, not judged)", [] {
        double rate = analog_symbols_per_second(synthetic_params(), 4000000);
        std::cout << "  analog_symbols_per_second = " << rate << "\n";
        return rate > 0;
    });

    return check::summary();
}
