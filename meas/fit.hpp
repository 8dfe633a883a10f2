// Least-squares fits
#pragma once

#include <cstddef>
#include <vector>

namespace zq {

struct Line {
    double gain = 0;
    double offset = 0;
    double rms_residual = 0;
    double max_abs_residual = 0;
    std::size_t points = 0;
};

Line fit_line(const std::vector<double>& x, const std::vector<double>& y);
std::vector<double> detrend(const std::vector<double>& values);

}
