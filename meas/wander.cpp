// Locked wander
#include "wander.hpp"

#include "spectrum.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cmath>
#include <fftw3.h>
#include <string>

namespace zq {

namespace {

constexpr std::size_t MIN_CODES = 16;

}

Wander locked_wander(const std::vector<double>& codes, double unit_hz, double reference_hz, double dco_hz)
{
    const std::size_t n = codes.size();
    if (n < MIN_CODES)
        throw Error("a wander record needs at least " + std::to_string(MIN_CODES) + " codes, got " +
                    std::to_string(n));
    if (!(unit_hz > 0) || !(reference_hz > 0) || !(dco_hz > 0))
        throw Error("fine unit, reference and DCO frequencies must be positive");

    // Remove the mean frequency
    double mean = 0;
    for (double code : codes) {
        if (!std::isfinite(code))
            throw Error("a code is not a finite number");
        mean += code;
    }
    mean /= static_cast<double>(n);

    // Integrate the code into edge time
    // One unit held for a reference cycle moves the next edge by unit / (fref fdco), earlier when faster.
    const double step = unit_hz / (reference_hz * dco_hz);
    Wander result;
    result.time_error.assign(n + 1, 0.0);
    for (std::size_t k = 0; k < n; ++k)
        result.time_error[k + 1] = result.time_error[k] - step * (codes[k] - mean);
    const auto [low, high] = std::minmax_element(result.time_error.begin(), result.time_error.end());
    result.peak_to_peak = *high - *low;

    // Transform the first n edges
    // With the mean removed the last edge lands on the first, so the record is periodic and takes no window.
    // A tone on a bin reads exactly, and one between bins spreads over its neighbours and reads up to 3.9 dB low.
    double* input = fftw_alloc_real(n);
    fftw_complex* output = fftw_alloc_complex(n / 2 + 1);
    fftw_plan plan = fftw_plan_dft_r2c_1d(static_cast<int>(n), input, output, FFTW_ESTIMATE);
    std::copy(result.time_error.begin(), result.time_error.begin() + static_cast<long>(n), input);
    fftw_execute(plan);

    // Pick the largest bin above DC
    // The bin at fref/2 is real and unpaired, so its amplitude is |X| / n, not 2 |X| / n.
    std::size_t peak = 0;
    for (std::size_t k = 1; k <= n / 2; ++k) {
        const double scale = (2 * k == n ? 1.0 : 2.0) / static_cast<double>(n);
        const double amplitude = scale * std::hypot(output[k][0], output[k][1]);
        if (amplitude > result.tone_amplitude) {
            result.tone_amplitude = amplitude;
            peak = k;
        }
    }
    fftw_destroy_plan(plan);
    fftw_free(output);
    fftw_free(input);

    // Refer the tone to the lane clock, the DCO divided by two
    result.tone_hz = static_cast<double>(peak) * reference_hz / static_cast<double>(n);
    result.tone_dbc = spur_dbc(result.tone_amplitude, dco_hz / 2);
    return result;
}

}
