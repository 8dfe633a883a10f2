// Sequence statistics
#pragma once

#include <cstddef>
#include <vector>

namespace zq {

struct Summary {
    double mean = 0;
    double std = 0;
    double min = 0;
    double max = 0;
    std::size_t count = 0;
};

Summary summarize(const std::vector<double>& values);

struct Settle {
    long cycle = -1;
    bool held = false;
    double worst_avg = 0;
};

std::vector<double> moving_average(const std::vector<double>& values, std::size_t length);
Settle settle(const std::vector<double>& values, std::size_t length, double window, std::size_t hold);

}
