// ----------------------------------------------------------------------------
// thread_time.hpp  --  CPU time of the calling thread
// ----------------------------------------------------------------------------

#pragma once

#include <ctime>
#include <stdexcept>

namespace model {

// Model speed is taken on the thread's own CPU time, so that other processes
// sharing the cores do not slow the figure down
inline double thread_seconds()
{
    timespec now{};
    if (clock_gettime(CLOCK_THREAD_CPUTIME_ID, &now) != 0)
        throw std::runtime_error("thread CPU clock unreadable");
    return double(now.tv_sec) + 1e-9 * double(now.tv_nsec);
}

}  // namespace model
