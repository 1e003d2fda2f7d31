// Minimal test registry and checks for the meas tests.
#pragma once

#include <cmath>
#include <sstream>
#include <string>

namespace unit_test {

struct Failure {
    std::string message;
};

void add(const char* name, void (*body)());
[[noreturn]] void fail(const std::string& message, const char* file, int line);

// Value of a `--name value` argument given to the test runner, or "" if absent.
const std::string& option(const std::string& name);

}  // namespace unit_test

#define TEST(name)                                                                        \
    static void name();                                                                   \
    static const bool name##_registered = (unit_test::add(#name, name), true);            \
    static void name()

#define CHECK(condition)                                                                  \
    do {                                                                                  \
        if (!(condition))                                                                 \
            unit_test::fail("CHECK(" #condition ")", __FILE__, __LINE__);                 \
    } while (false)

#define CHECK_NEAR(actual, expected, tolerance)                                           \
    do {                                                                                  \
        const double check_actual = (actual);                                             \
        const double check_expected = (expected);                                         \
        if (!(std::abs(check_actual - check_expected) <= (tolerance))) {                  \
            std::ostringstream check_message;                                             \
            check_message.precision(12);                                                  \
            check_message << #actual " = " << check_actual << ", expected "               \
                          << check_expected << " +- " << (tolerance);                     \
            unit_test::fail(check_message.str(), __FILE__, __LINE__);                     \
        }                                                                                 \
    } while (false)

// The exception text must contain `fragment`, so the test pins the cause.
#define CHECK_THROWS(expression, fragment)                                                \
    do {                                                                                  \
        bool check_thrown = false;                                                        \
        try {                                                                             \
            (void)(expression);                                                           \
        } catch (const std::exception& check_error) {                                     \
            check_thrown = true;                                                          \
            if (std::string(check_error.what()).find(fragment) == std::string::npos)      \
                unit_test::fail(std::string("message '") + check_error.what() +           \
                                    "' lacks '" + (fragment) + "'",                       \
                                __FILE__, __LINE__);                                      \
        }                                                                                 \
        if (!check_thrown)                                                                \
            unit_test::fail(#expression " did not throw", __FILE__, __LINE__);            \
    } while (false)
