// ----------------------------------------------------------------------------
// rx_logic.cpp  --  Verilated rx_logic behind the Logic interface
// ----------------------------------------------------------------------------

#include "logic.hpp"

#include "Vrx_logic.h"
#include "verilated.h"

namespace model {

namespace {

class VerilatedRxLogic : public Logic {
public:
    VerilatedRxLogic() : context_(std::make_unique<VerilatedContext>())
    {
        top_ = std::make_unique<Vrx_logic>(context_.get(), "rx_logic");
        top_->clk2g         = 0;
        top_->rst_n         = 1;
        top_->rx_even_data  = 0;
        top_->rx_odd_data   = 0;
        top_->rx_even_error = 0;
        top_->reg_write     = 0;
        top_->reg_addr      = 0;
        top_->reg_wdata     = 0;
        top_->eval();

        // Verilator starts every flop at 0, so the reset synchronisers would
        // see no falling edge when rst_n is first asserted and the logic's
        // asynchronously reset flops would keep 0 through reset. A few cycles
        // with rst_n high first bring the synchronisers to 1, as after power-up.
        for (int c = 0; c < 8; ++c)
            clock(0);
    }

    ~VerilatedRxLogic() override { top_->final(); }

    void set_reset(bool asserted) override
    {
        top_->rst_n = asserted ? 0 : 1;
        top_->eval();
    }

    void set_register_port(bool write, unsigned address, uint32_t data) override
    {
        top_->reg_write = write ? 1 : 0;
        top_->reg_addr  = address & 0xffu;
        top_->reg_wdata = data;
    }

    void clock(uint32_t rx) override
    {
        top_->clk2g = 1;
        top_->eval();
        top_->rx_even_data  = rx & 0xfffu;
        top_->rx_odd_data   = (rx >> 12) & 0xfffu;
        top_->rx_even_error = (rx >> 24) & 0xfu;
        top_->eval();
        top_->clk2g = 0;
        top_->eval();
    }

    LogicOutputs outputs() override
    {
        top_->eval();
        LogicOutputs out;
        out.controls.gain_code = int(top_->gain_code);
        const uint64_t thr = top_->thr_code;
        for (int slot = 0; slot < slots; ++slot)
            out.controls.thr_code[slot] = int((thr >> (8 * slot)) & 0xffu);
        out.controls.input_short = top_->input_short;
        out.controls.loop_fast   = top_->loop_fast;
        out.controls.loop_preset = top_->loop_preset;
        out.word         = top_->word;
        out.word_clk     = top_->word_clk;
        out.ready        = top_->ready;
        out.timeout_flag = top_->timeout_flag;
        out.code_flag    = top_->code_flag;
        out.reg_rdata    = top_->reg_rdata;
        return out;
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vrx_logic>        top_;
};

}  // namespace

std::unique_ptr<Logic> make_rx_logic() { return std::make_unique<VerilatedRxLogic>(); }

}  // namespace model
