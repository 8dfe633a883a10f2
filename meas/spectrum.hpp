// Sequence spectra
#pragma once

#include <cstddef>
#include <vector>

namespace zq {

struct Spectrum {
    double inband_rms = 0;
    double total_rms = 0;
    double peak_hz = 0;
    double peak_amplitude = 0;
    double peak_db = 0;
    double resolution_hz = 0;
    std::size_t points = 0;
};

Spectrum spectrum(const std::vector<double>& values, double sample_rate, double band, bool remove_trend);
double spur_dbc(double time_amplitude, double carrier_hz);

}
