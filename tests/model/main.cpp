// Model test runner
#include "harness.hpp"

#include <cstdio>

int main()
{
    int failed = 0;
    for (const auto& test : check::cases()) {
        std::printf("test %s ... ", test.name.c_str());
        std::fflush(stdout);
        try {
            test.body();
            std::printf("PASS\n");
        } catch (const check::Failure& failure) {
            std::printf("FAIL\n  %s\n", failure.message.c_str());
            ++failed;
        } catch (const std::exception& error) {
            std::printf("FAIL\n  unexpected error: %s\n", error.what());
            ++failed;
        }
    }
    std::printf("%zu tests, %d failed\n", check::cases().size(), failed);
    return failed == 0 ? 0 : 1;
}
