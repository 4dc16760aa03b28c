// ----------------------------------------------------------------------------
// check.hpp  --  pass and fail counting for the known-answer tests
// ----------------------------------------------------------------------------

#pragma once

#include <cmath>
#include <exception>
#include <functional>
#include <iostream>
#include <string>

namespace check {

inline int passed = 0;
inline int failed = 0;

// A test that throws fails, with the exception's text
inline void run(const std::string& name, const std::function<bool()>& test)
{
    bool ok = false;
    try {
        ok = test();
    } catch (const std::exception& error) {
        std::cerr << name << ": " << error.what() << "\n";
    }
    std::cout << (ok ? "PASS " : "FAIL ") << name << "\n";
    (ok ? passed : failed)++;
}

inline bool throws(const std::function<void()>& action)
{
    try {
        action();
    } catch (const std::exception& error) {
        std::cout << "  threw: " << error.what() << "\n";
        return true;
    }
    return false;
}

inline bool near(double value, double expected, double tolerance, const std::string& what = "")
{
    const bool ok = std::fabs(value - expected) <= tolerance;
    if (!ok)
        std::cerr << "  " << what << (what.empty() ? "" : ": ") << "got " << value << ", expected " << expected
                  << " +- " << tolerance << "\n";
    return ok;
}

// Prints the counts; the exit status of main
inline int summary()
{
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}

}  // namespace check
