// Test signals
#pragma once

#include <cmath>
#include <cstddef>
#include <vector>

namespace signals {

const double pi = 3.14159265358979323846;

// Make a 0 to 1.2 V trapezoid clock crossing 0.6 V at delay + rise / 2
inline double clock_at(double t, double period, double delay, double rise = 30e-12)
{
    double phase = std::fmod(t - delay + 10.0 * period, period);
    double high = 0.5 * period;
    if (phase < rise)
        return 1.2 * phase / rise;
    if (phase < high)
        return 1.2;
    if (phase < high + rise)
        return 1.2 * (1.0 - (phase - high) / rise);
    return 0.0;
}

inline std::vector<double> grid(double stop, double step)
{
    std::vector<double> t;
    for (long i = 0; static_cast<double>(i) * step <= stop; ++i)
        t.push_back(static_cast<double>(i) * step);
    return t;
}

inline std::vector<double> clock(const std::vector<double>& t, double period, double delay)
{
    std::vector<double> v;
    for (double time : t)
        v.push_back(clock_at(time, period, delay));
    return v;
}

inline std::vector<double> tone(std::size_t n, double amplitude, double bin)
{
    std::vector<double> v(n);
    for (std::size_t i = 0; i < n; ++i)
        v[i] = amplitude * std::sin(2.0 * pi * bin * static_cast<double>(i) / static_cast<double>(n) + 0.3);
    return v;
}

}
