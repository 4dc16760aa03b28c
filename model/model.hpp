// ----------------------------------------------------------------------------
// model.hpp  --  link model of the PAM4 receive lane
// ----------------------------------------------------------------------------

#pragma once

#include "analog.hpp"
#include "estimate.hpp"
#include "eye.hpp"
#include "link.hpp"
#include "logic.hpp"
#include "params.hpp"
#include "readout.hpp"
#include "registers.hpp"
#include "training.hpp"
