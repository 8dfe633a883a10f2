// Loop transfer and jitter
#include "analysis.hpp"

#include "plant.hpp"
#include "spectrum.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace zqm {

namespace {

const double PI = std::acos(-1.0);

}

std::complex<double> closed_loop(const Filter& filter, double frequency, double sample_rate)
{
    const std::complex<double> z_inv = std::polar(1.0, -2 * PI * frequency / sample_rate);
    const std::complex<double> one(1.0, 0.0);

    // proportional path through the low-pass, integral path, delay and the oscillator's integration
    const std::complex<double> low_pass = filter.lambda / (one - (1 - filter.lambda) * z_inv);
    const std::complex<double> control = filter.alpha * low_pass + filter.rho / (one - z_inv);
    const std::complex<double> open = filter.gain * control * std::pow(z_inv, filter.latency + 1) / (one - z_inv);
    return open / (one + open);
}

Response summarize(const std::vector<double>& frequencies, const std::vector<double>& magnitudes)
{
    if (frequencies.size() != magnitudes.size() || frequencies.size() < 2)
        throw std::invalid_argument("a response needs matching frequencies and magnitudes, two at least");
    Response response;
    const double corner = std::pow(10.0, -3.0 / 20);
    double peak = 0;
    for (std::size_t i = 0; i < magnitudes.size(); ++i) {
        if (i > 0 && !(frequencies[i] > frequencies[i - 1]))
            throw std::invalid_argument("response frequencies must rise");
        peak = std::max(peak, 20 * std::log10(magnitudes[i]));
    }
    response.peaking_db = peak;

    // interpolate the crossing on log frequency and dB
    for (std::size_t i = 1; i < magnitudes.size(); ++i) {
        if (magnitudes[i - 1] >= corner && magnitudes[i] < corner) {
            const double a = 20 * std::log10(magnitudes[i - 1]) + 3;
            const double b = 20 * std::log10(magnitudes[i]) + 3;
            const double share = a / (a - b);
            response.bandwidth = std::exp(std::log(frequencies[i - 1])
                                          + share * (std::log(frequencies[i]) - std::log(frequencies[i - 1])));
            return response;
        }
    }
    throw std::runtime_error("the response never falls through -3 dB in the measured range");
}

Response formula_response(const Filter& filter, double sample_rate)
{
    std::vector<double> frequencies, magnitudes;
    for (int i = 0; i <= 4000; ++i) {
        const double f = 1e4 * std::pow(10.0, 3.5 * i / 4000);
        if (f >= sample_rate / 2)
            break;
        frequencies.push_back(f);
        magnitudes.push_back(std::abs(closed_loop(filter, f, sample_rate)));
    }
    return summarize(frequencies, magnitudes);
}

std::complex<double> tone(const std::vector<double>& x, double frequency, double sample_rate)
{
    if (x.empty())
        throw std::invalid_argument("a tone needs samples");
    std::complex<double> sum(0, 0);
    for (std::size_t n = 0; n < x.size(); ++n)
        sum += x[n] * std::polar(1.0, -2 * PI * frequency * static_cast<double>(n) / sample_rate);
    return 2.0 * sum / static_cast<double>(x.size());
}

double band_rms(const std::vector<double>& x, double sample_rate, double low, double high)
{
    if (!(low < high) || high > sample_rate / 2)
        throw std::invalid_argument("band must lie between 0 and half the sample rate");
    const double below = zq::spectrum(x, sample_rate, low, true).inband_rms;
    const double upto = zq::spectrum(x, sample_rate, high, true).inband_rms;
    return std::sqrt(std::max(0.0, upto * upto - below * below));
}

double integrate(const std::function<double(double)>& density, double low, double high, int points)
{
    if (!(low > 0 && high > low) || points < 2)
        throw std::invalid_argument("integration needs 0 < low < high");
    double sum = 0;
    double previous_f = low;
    double previous_v = density(low);
    for (int i = 1; i <= points; ++i) {
        const double f = low * std::pow(high / low, static_cast<double>(i) / points);
        const double v = density(f);
        sum += 0.5 * (v + previous_v) * (f - previous_f);
        previous_f = f;
        previous_v = v;
    }
    return sum;
}

double white_density(const Filter& filter, double sigma, double rate, double frequency)
{
    return std::norm(closed_loop(filter, frequency, FREF)) * 2 * sigma * sigma / rate;
}

double oscillator_density(const Filter& filter, double noise_1mhz_dbc, double corner, double carrier,
                          double frequency)
{
    const double level = std::pow(10.0, noise_1mhz_dbc / 10);
    const double phase = 2 * level * std::pow(1e6 / frequency, 2) * (1 + corner / frequency);
    return std::norm(1.0 - closed_loop(filter, frequency, FREF)) * phase / std::pow(2 * PI * carrier, 2);
}

double white_through_loop(const Filter& filter, double sigma, double rate, double low, double high)
{
    return std::sqrt(integrate([&](double f) { return white_density(filter, sigma, rate, f); }, low, high));
}

double oscillator_through_loop(const Filter& filter, double noise_1mhz_dbc, double corner, double carrier,
                               double low, double high)
{
    return std::sqrt(integrate(
        [&](double f) { return oscillator_density(filter, noise_1mhz_dbc, corner, carrier, f); }, low, high));
}

SupplyJitter supply_jitter(const Filter& filter, double amplitude, const SupplyPaths& paths, double carrier,
                           double low, double high)
{
    if (!(low > 0 && high > low) || high >= FREF / 2)
        throw std::invalid_argument("the ripple sweep must lie between 0 and half the reference");
    const double sample_rate = FREF;
    SupplyJitter worst;
    for (int i = 0; i <= 400; ++i) {
        const double f = low * std::pow(high / low, i / 400.0);
        const std::complex<double> closed = closed_loop(filter, f, sample_rate);
        SupplyJitter now;
        now.frequency = f;
        const double high_pass = std::abs(1.0 - closed);
        now.oscillator = 2 * std::fabs(paths.oscillator) * amplitude / (2 * PI * f * carrier) * high_pass;

        // The divider and the ck0 buffer also feed the retiming flops, so their delay reaches the lanes through
        // 1 - H, which peaks above 1 past the bandwidth. Take the larger of that and the bare delay.
        now.output_path = 2 * std::fabs(paths.output_path) * amplitude * std::max(1.0, high_pass);
        now.feedback = 2 * std::fabs(paths.feedback) * amplitude * std::abs(closed);
        now.tdc = 2 * std::fabs(paths.tdc) * amplitude * std::abs(closed);
        now.peak_to_peak = now.oscillator + now.output_path + now.feedback + now.tdc;
        if (now.peak_to_peak > worst.peak_to_peak)
            worst = now;
    }
    return worst;
}

}
