// ----------------------------------------------------------------------------
// link.cpp  --  clk2g stepping, reset and the register port
// ----------------------------------------------------------------------------

#include "link.hpp"

#include <stdexcept>

namespace model {

Link::Link(const Params& params, std::unique_ptr<Logic> logic, const LinkSetup& setup)
    : logic_(std::move(logic)),
      analog_(params, setup.amplitude_mvppd, setup.clock_phase_ps,
              SymbolSource(setup.pattern, all_ones_seed(setup.pattern)), setup.impairments, setup.seed)
{
    if (!logic_)
        throw std::invalid_argument("link needs a logic");
    logic_->set_register_port(false, 0, 0);
    outputs_ = logic_->outputs();
}

void Link::reset(int cycles)
{
    if (cycles < 2)
        throw std::invalid_argument("reset needs two clk2g cycles or more");
    in_reset_ = true;
    logic_->set_reset(true);
    outputs_ = logic_->outputs();
    for (int c = 0; c < cycles; ++c)
        cycle();
    logic_->set_reset(false);
    in_reset_ = false;
    words_    = 0;
}

// The codes that the logic drives after this cycle's rising edge reach the
// analog part for the next cycle's samples.
void Link::cycle()
{
    const bool before = outputs_.word_clk;
    logic_->clock(analog_.cycle(outputs_.controls));
    outputs_   = logic_->outputs();
    word_edge_ = !before && outputs_.word_clk;
    if (word_edge_ && !in_reset_) {
        ++words_;
        if (on_word)
            on_word(*this);
    }
}

void Link::word()
{
    for (int c = 0; c < 4; ++c) {
        cycle();
        if (word_edge_)
            return;
    }
    throw std::runtime_error("word_clk did not rise within four clk2g cycles");
}

void Link::run_words(uint64_t count)
{
    for (uint64_t w = 0; w < count; ++w)
        word();
}

// The port is driven just after a word_clk rising edge and sampled on the next.
void Link::write(unsigned address, uint32_t value)
{
    word();
    logic_->set_register_port(true, address, value);
    word();
    logic_->set_register_port(false, address, 0);
}

// Read data is taken one whole word clock after the address, which suits a
// registered read port as well as a combinational one.
uint32_t Link::read(unsigned address)
{
    word();
    logic_->set_register_port(false, address, 0);
    word();
    outputs_ = logic_->outputs();
    return outputs_.reg_rdata;
}

}  // namespace model
