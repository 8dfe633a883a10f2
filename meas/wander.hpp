// Locked wander
#pragma once

#include <vector>

namespace zq {

struct Wander {
    std::vector<double> time_error;   // s at each reference edge, a late edge positive
    double peak_to_peak = 0;          // s
    double tone_amplitude = 0;        // s
    double tone_hz = 0;
    double tone_dbc = 0;              // at the lane clock
};

Wander locked_wander(const std::vector<double>& codes, double unit_hz, double reference_hz, double dco_hz);

}
