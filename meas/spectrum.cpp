// Sequence spectra
#include "spectrum.hpp"

#include "fit.hpp"
#include "wave.hpp"

#include <cmath>
#include <fftw3.h>
#include <memory>

namespace zq {

namespace {

struct Plan {
    double* input;
    fftw_complex* output;
    fftw_plan plan;

    explicit Plan(std::size_t n)
        : input(fftw_alloc_real(n)), output(fftw_alloc_complex(n / 2 + 1)),
          plan(fftw_plan_dft_r2c_1d(static_cast<int>(n), input, output, FFTW_ESTIMATE))
    {
    }
    ~Plan()
    {
        fftw_destroy_plan(plan);
        fftw_free(output);
        fftw_free(input);
    }
    Plan(const Plan&) = delete;
    Plan& operator=(const Plan&) = delete;
};

}

Spectrum spectrum(const std::vector<double>& values, double sample_rate, double band, bool remove_trend)
{
    const std::size_t n = values.size();
    if (n < 8)
        throw Error("a spectrum needs at least 8 samples");
    if (sample_rate <= 0 || band <= 0)
        throw Error("sample rate and band must be positive");

    // Remove the mean, or the least-squares line
    std::vector<double> x = values;
    if (remove_trend) {
        x = detrend(values);
    } else {
        double mean = 0;
        for (double v : x)
            mean += v;
        mean /= static_cast<double>(n);
        for (double& v : x)
            v -= mean;
    }

    // Apply a periodic Hann window
    const double pi = std::acos(-1.0);
    Plan fft(n);
    double window_power = 0;
    for (std::size_t i = 0; i < n; ++i) {
        double w = 0.5 - 0.5 * std::cos(2.0 * pi * static_cast<double>(i) / static_cast<double>(n));
        fft.input[i] = w * x[i];
        window_power += w * w;
    }
    fftw_execute(fft.plan);

    // Scale one-sided bins to mean square
    const std::size_t bins = n / 2 + 1;
    std::vector<double> power(bins);
    for (std::size_t k = 0; k < bins; ++k) {
        double magnitude = fft.output[k][0] * fft.output[k][0] + fft.output[k][1] * fft.output[k][1];
        bool single = k == 0 || (n % 2 == 0 && k == n / 2);
        power[k] = (single ? 1.0 : 2.0) * magnitude / (static_cast<double>(n) * window_power);
    }

    // Sum the bands without DC
    Spectrum result;
    result.points = n;
    result.resolution_hz = sample_rate / static_cast<double>(n);
    double inband = 0;
    double total = 0;
    std::size_t peak = 1;
    for (std::size_t k = 1; k < bins; ++k) {
        total += power[k];
        if (static_cast<double>(k) * result.resolution_hz <= band)
            inband += power[k];
        if (power[k] > power[peak])
            peak = k;
    }
    result.inband_rms = std::sqrt(inband);
    result.total_rms = std::sqrt(total);

    // Take the tone from five bins, the whole Hann main lobe
    double tone = 0;
    for (std::size_t k = peak >= 3 ? peak - 2 : 1; k <= peak + 2 && k < bins; ++k)
        tone += power[k];
    result.peak_hz = static_cast<double>(peak) * result.resolution_hz;
    result.peak_amplitude = std::sqrt(2.0 * tone);
    result.peak_db = total > 0 ? 10.0 * std::log10(tone / total) : 0.0;
    return result;
}

double spur_dbc(double time_amplitude, double carrier_hz)
{
    // Small-angle phase modulation puts half the phase amplitude in each sideband
    const double pi = std::acos(-1.0);
    return 20.0 * std::log10(pi * carrier_hz * time_amplitude);
}

}
