// Loop transfer and jitter
#pragma once

#include <complex>
#include <functional>
#include <vector>

namespace zqm {

struct Filter {
    double alpha = 25.0 / 512;
    double rho = 1.0 / 16384;
    double lambda = 1;       // IIR low-pass ahead of the proportional path, 1 for none
    int latency = 3;         // reference cycles from a conversion's edge to the new code
    double gain = 1;         // loop gain against its normalized value
};

// Closed-loop transfer from reference phase to output phase of the sampled loop
std::complex<double> closed_loop(const Filter& filter, double frequency, double sample_rate);

struct Response {
    double bandwidth = 0;    // Hz, first fall through -3 dB
    double peaking_db = 0;   // largest gain above 0 dB
};

// Bandwidth and peaking from |H| at rising frequencies
Response summarize(const std::vector<double>& frequencies, const std::vector<double>& magnitudes);
Response formula_response(const Filter& filter, double sample_rate);

// Single-bin Fourier coefficient at a frequency, in the units of x
std::complex<double> tone(const std::vector<double>& x, double frequency, double sample_rate);

// rms of a sampled sequence between two frequencies
double band_rms(const std::vector<double>& x, double sample_rate, double low, double high);

// integral of a one-sided density over a band, on a log grid
double integrate(const std::function<double(double)>& density, double low, double high, int points = 2000);

// One-sided output jitter density in s^2/Hz of the two sources below at one frequency
double white_density(const Filter& filter, double sigma, double rate, double frequency);
double oscillator_density(const Filter& filter, double noise_1mhz_dbc, double corner, double carrier,
                          double frequency);

// Output jitter in s rms over a band: white jitter of sigma at each of rate edges a second, through abs(H)^2
double white_through_loop(const Filter& filter, double sigma, double rate, double low, double high);

// Output jitter in s rms of an oscillator with L(1 MHz) in dBc/Hz and a 1/f^3 corner, through abs(1 - H)^2
double oscillator_through_loop(const Filter& filter, double noise_1mhz_dbc, double corner, double carrier,
                               double low, double high);

// Supply pushing of each path that the ripple reaches
struct SupplyPaths {
    double oscillator = 0;   // DCO pushing, Hz/V, through abs(1 - H)
    double output_path = 0;  // divider and buffer delay pushing, s/V, outside the loop or through abs(1 - H)
    double feedback = 0;     // retiming delay pushing, s/V, through abs(H)
    double tdc = 0;          // TDC interval pushing at the lock point, s/V, through abs(H)
};

// Peak-to-peak jitter in s of a supply sine, the worst over a log sweep, with each path's share there
// The paths add by magnitude, because each one's phase against the ripple is not carried.
struct SupplyJitter {
    double peak_to_peak = 0;
    double frequency = 0;
    double oscillator = 0;
    double output_path = 0;
    double feedback = 0;
    double tdc = 0;
};
SupplyJitter supply_jitter(const Filter& filter, double amplitude, const SupplyPaths& paths, double carrier,
                           double low, double high);

}
