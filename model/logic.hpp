// ----------------------------------------------------------------------------
// logic.hpp  --  the logic as the link model drives it
// ----------------------------------------------------------------------------

#pragma once

#include "analog.hpp"

#include <cstdint>
#include <memory>

namespace model {

struct LogicOutputs {
    Controls controls;
    uint32_t word         = 0;
    bool     word_clk     = false;
    bool     ready        = false;
    bool     timeout_flag = false;
    uint8_t  code_flag    = 0;
    uint32_t reg_rdata    = 0;
};

class Logic {
public:
    virtual ~Logic() = default;

    virtual void set_reset(bool asserted) = 0;
    virtual void set_register_port(bool write, unsigned address, uint32_t data) = 0;

    // One clk2g period: the rising edge, then rx applied, then the falling edge
    virtual void clock(uint32_t rx) = 0;

    virtual LogicOutputs outputs() = 0;
};

// The Verilated rx_logic
std::unique_ptr<Logic> make_rx_logic();

}  // namespace model
