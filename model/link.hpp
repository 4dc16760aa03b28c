// ----------------------------------------------------------------------------
// link.hpp  --  analog model and logic closed at clk2g
// ----------------------------------------------------------------------------

#pragma once

#include "analog.hpp"
#include "logic.hpp"

#include <functional>
#include <memory>

namespace model {

struct LinkSetup {
    double      amplitude_mvppd = 300;
    double      clock_phase_ps  = 0;
    Impairments impairments;
    PrbsKind    pattern = PrbsKind::prbs7;
    uint64_t    seed    = 1;
};

class Link {
public:
    Link(const Params& params, std::unique_ptr<Logic> logic, const LinkSetup& setup);

    void reset(int cycles = 16);   // rst_n low with clk2g running, then released
    void cycle();
    void word();                   // up to and including the next rising edge of word_clk
    void run_words(uint64_t count);

    uint32_t read(unsigned address);
    void     write(unsigned address, uint32_t value);

    const LogicOutputs& outputs() const { return outputs_; }
    uint64_t            words() const { return words_; }   // word_clk rising edges since reset release
    AnalogLane&         analog() { return analog_; }
    Logic&              logic() { return *logic_; }

    // Called at every rising edge of word_clk out of reset
    std::function<void(Link&)> on_word;

private:
    std::unique_ptr<Logic> logic_;
    AnalogLane             analog_;
    LogicOutputs           outputs_;
    bool                   in_reset_ = false;
    bool                   word_edge_ = false;
    uint64_t               words_    = 0;
};

}  // namespace model
