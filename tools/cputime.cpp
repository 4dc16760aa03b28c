// ----------------------------------------------------------------------------
// cputime.cpp  --  CPU minutes of a bench and its ngspice runs
// ----------------------------------------------------------------------------

#include "lanelib.hpp"

#include <cerrno>
#include <cstring>
#include <stdexcept>
#include <string>

#include <sys/resource.h>

namespace lane {

double cpu_minutes(const timeval& user, const timeval& system)
{
    for (const timeval* part : {&user, &system})
        if (part->tv_sec < 0 || part->tv_usec < 0 || part->tv_usec >= 1000000)
            throw std::invalid_argument("CPU time reading is not a valid time");
    const double seconds = user.tv_sec + user.tv_usec * 1e-6 + system.tv_sec + system.tv_usec * 1e-6;
    return seconds / 60;
}

double cpu_minutes_used(CpuOf of)
{
    auto reading = [](int who) {
        rusage usage{};
        if (getrusage(who, &usage) != 0)
            throw std::runtime_error(std::string("getrusage failed: ") + std::strerror(errno));
        return cpu_minutes(usage.ru_utime, usage.ru_stime);
    };
    const double children = reading(RUSAGE_CHILDREN);
    return of == CpuOf::children ? children : children + reading(RUSAGE_SELF);
}

}  // namespace lane
