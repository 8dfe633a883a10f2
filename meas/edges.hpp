// Edge timing
#pragma once

#include <array>
#include <cstddef>
#include <vector>

namespace zq {

enum class Slope { rising, falling };

double midpoint(const std::vector<double>& v);
double value_at(const std::vector<double>& t, const std::vector<double>& v, double time);
std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v, double level,
                              Slope slope = Slope::rising);

struct Frequency {
    double freq_hz = 0;
    double period_s = 0;
    double jitter_s = 0;
    std::size_t edges = 0;
};

Frequency frequency(const std::vector<double>& edges, std::size_t skip);

std::vector<double> intervals(const std::vector<double>& start, const std::vector<double>& stop);

struct Quadrature {
    std::array<double, 4> pair_deg{};
    double error_deg = 0;
    int worst_pair = 0;
    std::size_t cycles = 0;
};

Quadrature quadrature(const std::array<std::vector<double>, 4>& edges, std::size_t skip);

}
