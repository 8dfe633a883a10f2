// Test harness
#pragma once

#include <cmath>
#include <cstdio>
#include <exception>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

namespace check {

struct Failure {
    std::string message;
};

struct Case {
    std::string name;
    std::function<void()> body;
};

inline std::vector<Case>& cases()
{
    static std::vector<Case> all;
    return all;
}

struct Register {
    Register(const char* name, std::function<void()> body) { cases().push_back({name, std::move(body)}); }
};

inline void is_true(bool condition, const std::string& what)
{
    if (!condition)
        throw Failure{what};
}

inline void near(double actual, double expected, double tolerance, const std::string& what)
{
    if (!(std::fabs(actual - expected) <= tolerance)) {
        std::ostringstream text;
        text.precision(12);
        text << what << ": got " << actual << ", expected " << expected << " within " << tolerance;
        throw Failure{text.str()};
    }
}

template <typename Body>
void throws(Body body, const std::string& fragment, const std::string& what)
{
    try {
        body();
    } catch (const std::exception& error) {
        if (std::string(error.what()).find(fragment) == std::string::npos)
            throw Failure{what + ": message '" + error.what() + "' lacks '" + fragment + "'"};
        return;
    }
    throw Failure{what + ": no error raised"};
}

// Run every registered case
inline int run_all()
{
    int passed = 0;
    int failed = 0;
    const auto& all = cases();
    for (std::size_t i = 0; i < all.size(); ++i) {
        std::printf("[%2zu/%zu] %s ... ", i + 1, all.size(), all[i].name.c_str());
        std::fflush(stdout);
        try {
            all[i].body();
            std::printf("ok\n");
            ++passed;
        } catch (const Failure& failure) {
            std::printf("FAIL\n    %s\n", failure.message.c_str());
            ++failed;
        } catch (const std::exception& error) {
            std::printf("FAIL\n    unexpected error: %s\n", error.what());
            ++failed;
        }
        std::fflush(stdout);
    }

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}

}

#define CHECK_CONCAT2(a, b) a##b
#define CHECK_CONCAT(a, b) CHECK_CONCAT2(a, b)
#define TEST(name)                                                                        \
    static void name();                                                                   \
    static check::Register CHECK_CONCAT(register_, name)(#name, name);                    \
    static void name()
