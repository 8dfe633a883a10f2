// Library tests
#include "harness.hpp"
#include "signals.hpp"

#include "edges.hpp"
#include "fit.hpp"
#include "spectrum.hpp"
#include "stats.hpp"
#include "wander.hpp"
#include "wave.hpp"

#include <cmath>
#include <sstream>

namespace {

using signals::pi;
using signals::tone;

zq::Table parse(const std::string& text)
{
    std::istringstream in(text);
    return zq::parse_table(in, "text");
}

}

// Check table reading

TEST(table_reads_wrdata_header)
{
    auto table = parse(" time            v(a)            v(b)\n"
                       " 0.00000000e+00  0.0e+00  1.2e+00\n"
                       " 1.00000000e-12  0.6e+00  1.1e+00\n");
    check::is_true(table.rows() == 2, "two rows");
    check::near(table.column("v(b)")[1], 1.1, 1e-15, "v(b) by name");
    check::near(table.column("V(A)")[1], 0.6, 1e-15, "v(a) by name in upper case");
    check::near(table.column("3")[0], 1.2, 1e-15, "third column by number");
    check::near(table.time()[1], 1e-12, 1e-27, "time column");
}

TEST(table_without_header_numbers_columns)
{
    auto table = parse("# x y\n1 2\n3 4\n");
    check::is_true(table.names.size() == 2, "two columns");
    check::near(table.column("2")[1], 4.0, 0, "second column");
}

TEST(table_rejects_garbled_input)
{
    check::throws([] { parse("time v(a)\n0 0\n1e-12 0.5V\n"); }, "text:3: field 2 is not a number", "unit suffix");
    check::throws([] { parse("time v(a) v(b)\n0 0 0\n1e-12 0.5\n"); }, "expected 3 fields, found 2", "short row");
    check::throws([] { parse("time v(a)\n0 nan\n"); }, "not a number", "nan field");
    check::throws([] { parse("time v(a)\n"); }, "no data rows", "header only");
    check::throws([] { parse("time v(a)\n0 1\n").column("v(b)"); }, "no signal 'v(b)'", "unknown signal");
    check::throws([] { zq::read_table("/nonexistent/wave.txt"); }, "cannot open", "missing file");
}

// Check crossings

TEST(crossings_interpolate_rising_and_falling)
{
    std::vector<double> t = {0, 100e-12, 115e-12, 130e-12, 200e-12, 215e-12, 230e-12};
    std::vector<double> v = {0, 0, 0.45, 0.9, 1.2, 0.4, 0.0};
    auto rising = zq::crossings(t, v, 0.6, zq::Slope::rising);
    auto falling = zq::crossings(t, v, 0.6, zq::Slope::falling);
    check::is_true(rising.size() == 1 && falling.size() == 1, "one edge each way");
    check::near(rising[0], 120e-12, 1e-18, "rising edge");
    check::near(falling[0], 211.25e-12, 1e-18, "falling edge");
    check::near(zq::midpoint(v), 0.6, 1e-15, "midpoint");
    check::near(zq::value_at(t, v, 122.5e-12), 0.675, 1e-12, "value between samples");
}

TEST(crossings_of_flat_signal_are_empty)
{
    std::vector<double> t = {0, 1e-12, 2e-12};
    std::vector<double> v = {0.3, 0.3, 0.3};
    check::is_true(zq::crossings(t, v, zq::midpoint(v)).empty(), "no edges");
}

// Check frequency and jitter

TEST(frequency_of_sine)
{
    auto t = signals::grid(4e-9, 1e-12);
    std::vector<double> v;
    for (double time : t)
        v.push_back(0.6 + 0.5 * std::sin(2.0 * pi * 5.0e9 * time + 0.2));
    auto edges = zq::crossings(t, v, 0.6);
    auto result = zq::frequency(edges, 0);
    check::near(result.freq_hz, 5.0e9, 1e3, "5 GHz");
    check::near(result.jitter_s, 0, 1e-15, "no jitter");
    check::is_true(result.edges == 20, "20 rising edges");
}

TEST(frequency_skips_startup_and_measures_jitter)
{
    std::vector<double> edges = {0, 400e-12, 600e-12};
    for (int i = 0; i < 10; ++i)
        edges.push_back(edges.back() + (i % 2 ? 205e-12 : 195e-12));
    auto result = zq::frequency(edges, 2);
    check::near(result.period_s, 200e-12, 1e-20, "mean period");
    check::near(result.freq_hz, 5.0e9, 1, "frequency");
    check::near(result.jitter_s, 5e-12, 1e-20, "period jitter");
    check::throws([&] { zq::frequency(edges, 12); }, "fewer than two edges", "too few edges");
}

// Check intervals

TEST(intervals_follow_start_edges)
{
    std::vector<double> start;
    std::vector<double> stop;
    for (int k = 0; k < 4; ++k) {
        start.push_back(k * 6.4e-9);
        stop.push_back(k * 6.4e-9 + 120e-12);
    }
    auto forward = zq::intervals(start, stop);
    auto reverse = zq::intervals(stop, start);
    check::is_true(forward.size() == 4, "four intervals");
    check::near(forward[2], 120e-12, 1e-18, "stop after start");
    check::is_true(reverse.size() == 3, "last stop has no later start");
    check::near(reverse[0], 6.28e-9, 1e-18, "swapped start and stop");
}

// Check quadrature

namespace {

std::array<std::vector<double>, 4> phases(double d90, double d180, double d270)
{
    const double period = 400e-12;
    std::array<double, 4> offset = {0, d90, d180, d270};
    std::array<std::vector<double>, 4> edges;
    for (int k = 0; k < 6; ++k)
        for (std::size_t s = 0; s < 4; ++s)
            edges[s].push_back(k * period + offset[s] / 360.0 * period + 50e-12);
    return edges;
}

}

TEST(quadrature_ideal)
{
    auto result = zq::quadrature(phases(90, 180, 270), 0);
    check::near(result.error_deg, 0, 1e-9, "no error");
    check::is_true(result.cycles == 5, "five cycles");
}

TEST(quadrature_worst_pair_first)
{
    auto result = zq::quadrature(phases(94, 183, 272), 0);
    check::near(result.pair_deg[0], 94, 1e-9, "pair 0-90");
    check::near(result.pair_deg[1], 89, 1e-9, "pair 90-180");
    check::near(result.pair_deg[3], 88, 1e-9, "pair 270-360");
    check::near(result.error_deg, 4, 1e-9, "largest deviation");
    check::is_true(result.worst_pair == 0, "worst is the first pair");
}

TEST(quadrature_worst_pair_last)
{
    auto result = zq::quadrature(phases(91, 181, 274), 1);
    check::near(result.pair_deg[2], 93, 1e-9, "pair 180-270");
    check::near(result.pair_deg[3], 86, 1e-9, "pair 270-360");
    check::near(result.error_deg, 4, 1e-9, "largest deviation");
    check::is_true(result.worst_pair == 3, "worst is the last pair");
    check::is_true(result.cycles == 4, "skip one cycle");
}

TEST(quadrature_swapped_phases)
{
    auto edges = phases(90, 180, 270);
    std::swap(edges[1], edges[3]);
    check::near(zq::quadrature(edges, 0).error_deg, 180, 1e-9, "swapped 90 and 270");
}

// Check line fits

TEST(fit_exact_line)
{
    std::vector<double> x = {-1, 0, 2, 5, 7};
    std::vector<double> y;
    for (double value : x)
        y.push_back(2.5 * value - 1.2);
    auto line = zq::fit_line(x, y);
    check::near(line.gain, 2.5, 1e-12, "gain");
    check::near(line.offset, -1.2, 1e-12, "offset");
    check::near(line.max_abs_residual, 0, 1e-12, "residual");
}

// The residual patterns below are orthogonal to 1 and x, so the line stays exact
TEST(fit_worst_residual_first)
{
    std::vector<double> x = {-2, -1, 0, 1, 2};
    std::vector<double> r = {0.025, -0.02, -0.02, 0, 0.015};
    std::vector<double> y;
    for (std::size_t i = 0; i < x.size(); ++i)
        y.push_back(-3.0 * x[i] + 0.5 + r[i]);
    auto line = zq::fit_line(x, y);
    check::near(line.gain, -3.0, 1e-12, "gain");
    check::near(line.offset, 0.5, 1e-12, "offset");
    check::near(line.max_abs_residual, 0.025, 1e-12, "worst residual");
    check::near(line.rms_residual, 0.01 * std::sqrt(3.3), 1e-12, "rms residual");
}

TEST(fit_worst_residual_last)
{
    std::vector<double> x = {-2, -1, 0, 1, 2};
    std::vector<double> r = {0.015, 0, -0.02, -0.02, 0.025};
    std::vector<double> y;
    for (std::size_t i = 0; i < x.size(); ++i)
        y.push_back(-3.0 * x[i] + 0.5 + r[i]);
    auto line = zq::fit_line(x, y);
    check::near(line.gain, -3.0, 1e-12, "gain");
    check::near(line.max_abs_residual, 0.025, 1e-12, "worst residual");
}

TEST(fit_rejects_degenerate_input)
{
    check::throws([] { zq::fit_line({1, 1, 1}, {1, 2, 3}); }, "all x values are equal", "no spread");
    check::throws([] { zq::fit_line({1}, {1}); }, "at least two points", "one point");
}

// Check spectra

namespace {

const double reference_rate = 156.25e6;
const std::size_t length = 1024;
const double bin_hz = reference_rate / length;

std::vector<double> two_tones(double inband, double outband)
{
    auto a = tone(length, inband, 6);
    auto b = tone(length, outband, 100);
    for (std::size_t i = 0; i < length; ++i)
        a[i] += b[i];
    return a;
}

}

TEST(spectrum_single_tone)
{
    auto result = zq::spectrum(tone(length, 1.0, 6), reference_rate, 2e6, false);
    check::near(result.inband_rms, 1.0 / std::sqrt(2.0), 1e-9, "in-band rms");
    check::near(result.total_rms, 1.0 / std::sqrt(2.0), 1e-9, "total rms");
    check::near(result.peak_hz, 6 * bin_hz, 1e-3, "tone frequency");
    check::near(result.peak_amplitude, 1.0, 1e-9, "tone amplitude");
    check::near(result.peak_db, 0, 1e-9, "tone against total");
}

TEST(spectrum_larger_tone_out_of_band)
{
    auto result = zq::spectrum(two_tones(0.3, 0.8), reference_rate, 2e6, false);
    check::near(result.inband_rms, 0.3 / std::sqrt(2.0), 1e-9, "in-band rms");
    check::near(result.total_rms, std::sqrt((0.09 + 0.64) / 2.0), 1e-9, "total rms");
    check::near(result.peak_hz, 100 * bin_hz, 1e-3, "peak picks the larger tone");
    check::near(result.peak_amplitude, 0.8, 1e-9, "peak amplitude");
}

TEST(spectrum_larger_tone_in_band)
{
    auto result = zq::spectrum(two_tones(0.8, 0.3), reference_rate, 2e6, false);
    check::near(result.inband_rms, 0.8 / std::sqrt(2.0), 1e-9, "in-band rms");
    check::near(result.peak_hz, 6 * bin_hz, 1e-3, "peak picks the larger tone");
    check::near(result.peak_db, 10.0 * std::log10(0.64 / 0.73), 1e-9, "peak against total");
}

TEST(spectrum_ignores_mean_and_removes_trend)
{
    auto values = tone(length, 1.0, 6);
    for (double& v : values)
        v += 5.0;
    check::near(zq::spectrum(values, reference_rate, 2e6, false).inband_rms, 1.0 / std::sqrt(2.0), 1e-9,
                "mean excluded");

    for (std::size_t i = 0; i < length; ++i)
        values[i] += 0.01 * static_cast<double>(i);
    double detrended = zq::spectrum(values, reference_rate, 2e6, true).inband_rms;
    double raw = zq::spectrum(values, reference_rate, 2e6, false).inband_rms;
    check::near(detrended, 1.0 / std::sqrt(2.0), 0.02, "ramp removed");
    check::is_true(raw > 1.5, "ramp left in without detrend");
}

TEST(spectrum_spur_from_time_error)
{
    check::near(zq::spur_dbc(1e-12, 5e9), 20.0 * std::log10(pi * 5e-3), 1e-9, "1 ps at 5 GHz");
    check::near(zq::spur_dbc(1e-12, 5e9), -36.077, 1e-3, "typed value");
    check::throws([] { zq::spectrum({1, 2, 3}, reference_rate, 2e6, false); }, "at least 8", "too short");
}

// Check locked wander

namespace {

const double fine_unit = 1e6;
const double dco_rate = 5e9;
const double edge_step = fine_unit / (reference_rate * dco_rate);  // 1.28 ps a unit held one cycle
const std::size_t hold = 128;

std::vector<double> alternating(double centre, double amplitude)
{
    std::vector<double> codes(hold);
    for (std::size_t i = 0; i < hold; ++i)
        codes[i] = centre + (i % 2 ? -amplitude : amplitude);
    return codes;
}

// Add a square wave of eight cycles high and eight low, bin 8 of the hold
std::vector<double> with_square(std::vector<double> codes, double amplitude)
{
    for (std::size_t i = 0; i < codes.size(); ++i)
        codes[i] += (i / 8) % 2 ? -amplitude : amplitude;
    return codes;
}

// Fundamental of that square wave in the edge time, per unit of its amplitude
double square_tone()
{
    const double s = std::sin(pi / 16);
    return edge_step / (8 * s * s);
}

}

TEST(wander_of_alternating_code)
{
    auto result = zq::locked_wander(alternating(21, 1), fine_unit, reference_rate, dco_rate);
    check::near(result.time_error[1], -1.28e-12, 1e-24, "a high code makes the next edge early");
    check::near(result.time_error[2], 0, 1e-24, "triangle returns");
    check::near(result.peak_to_peak, 1.28e-12, 1e-24, "wander");
    check::near(result.tone_hz, reference_rate / 2, 1e-3, "tone at fref/2");
    check::near(result.tone_amplitude, 0.64e-12, 1e-24, "tone amplitude, half the wander");
    check::near(result.tone_dbc, 20.0 * std::log10(pi * 2.5e9 * 0.64e-12), 1e-9, "tone at the lane clock");
    check::near(result.tone_dbc, -45.975, 1e-3, "typed value");
}

TEST(wander_of_constant_code)
{
    auto result = zq::locked_wander(std::vector<double>(hold, 37), fine_unit, reference_rate, dco_rate);
    check::near(result.peak_to_peak, 0, 1e-30, "no wander");
    check::near(result.tone_amplitude, 0, 1e-30, "no tone");
}

TEST(wander_of_slow_square)
{
    auto result = zq::locked_wander(with_square(std::vector<double>(hold, 30), 1), fine_unit, reference_rate,
                                    dco_rate);
    check::near(result.peak_to_peak, 8 * 1.28e-12, 1e-24, "eight cycles of one unit");
    check::near(result.tone_hz, 8 * reference_rate / hold, 1e-3, "tone at the square's own frequency");
    check::near(result.tone_amplitude, square_tone(), 1e-24, "fundamental of the sampled triangle");
}

TEST(wander_larger_tone_at_fref2)
{
    auto result = zq::locked_wander(with_square(alternating(30, 1), 0.1), fine_unit, reference_rate, dco_rate);
    check::is_true(0.1 * square_tone() < 0.64e-12, "square tone is the smaller");
    check::near(result.tone_hz, reference_rate / 2, 1e-3, "the last bin wins");
    check::near(result.tone_amplitude, 0.64e-12, 1e-24, "amplitude");
}

TEST(wander_larger_tone_at_square)
{
    auto result = zq::locked_wander(with_square(alternating(30, 1), 0.3), fine_unit, reference_rate, dco_rate);
    check::is_true(0.3 * square_tone() > 0.64e-12, "square tone is the larger");
    check::near(result.tone_hz, 8 * reference_rate / hold, 1e-3, "the low bin wins");
    check::near(result.tone_amplitude, 0.3 * square_tone(), 1e-24, "amplitude");
}

TEST(wander_scales_with_unit_and_rates)
{
    auto base = zq::locked_wander(alternating(21, 1), fine_unit, reference_rate, dco_rate);
    auto wide = zq::locked_wander(alternating(21, 1), 2 * fine_unit, reference_rate, dco_rate);
    auto fast = zq::locked_wander(alternating(21, 1), fine_unit, reference_rate, 2 * dco_rate);
    check::near(wide.peak_to_peak, 2 * base.peak_to_peak, 1e-24, "twice the unit");
    check::near(fast.peak_to_peak, base.peak_to_peak / 2, 1e-24, "twice the DCO frequency");
    check::near(fast.tone_dbc, base.tone_dbc, 1e-9, "same phase at twice the carrier");
}

TEST(wander_rejects_bad_input)
{
    check::throws([] { zq::locked_wander(std::vector<double>(15, 1), fine_unit, reference_rate, dco_rate); },
                  "at least 16 codes", "short record");
    check::throws([] { zq::locked_wander(std::vector<double>(hold, 1), 0, reference_rate, dco_rate); },
                  "must be positive", "zero unit");
    check::throws([] { zq::locked_wander(std::vector<double>(hold, NAN), fine_unit, reference_rate, dco_rate); },
                  "not a finite number", "nan code");
}

// Check settling

namespace {

std::vector<double> step_then_quiet(std::size_t length_total)
{
    std::vector<double> e(length_total, 0.0);
    for (std::size_t i = 0; i < 20; ++i)
        e[i] = 100;
    return e;
}

}

TEST(moving_average_values)
{
    auto average = zq::moving_average({1, 2, 3, 4, 5}, 2);
    check::is_true(average.size() == 4, "four averages");
    check::near(average[0], 1.5, 1e-15, "first");
    check::near(average[3], 4.5, 1e-15, "last");
}

TEST(settle_negative_excursion_first)
{
    auto e = step_then_quiet(220);
    e[100] = -30;
    e[150] = 20;
    auto result = zq::settle(e, 4, 10, 50);
    check::is_true(result.held, "held");
    check::is_true(result.cycle == 23, "settled at cycle 23, got " + std::to_string(result.cycle));
    check::near(result.worst_avg, -7.5, 1e-12, "worst average keeps its sign");
}

TEST(settle_positive_excursion_first)
{
    auto e = step_then_quiet(220);
    e[100] = 30;
    e[150] = -20;
    auto result = zq::settle(e, 4, 10, 50);
    check::is_true(result.cycle == 23, "settled at cycle 23");
    check::near(result.worst_avg, 7.5, 1e-12, "worst average keeps its sign");
}

TEST(settle_restarts_after_excursion)
{
    auto e = step_then_quiet(220);
    for (std::size_t i = 60; i < 64; ++i)
        e[i] = 100;
    auto result = zq::settle(e, 4, 10, 50);
    check::is_true(result.cycle == 67, "settled at cycle 67, got " + std::to_string(result.cycle));
    check::near(result.worst_avg, 0, 1e-12, "quiet after settling");
}

TEST(settle_never_held)
{
    auto e = step_then_quiet(60);
    auto result = zq::settle(e, 4, 10, 50);
    check::is_true(!result.held && result.cycle == -1, "not held");
    check::near(result.worst_avg, 100, 1e-12, "worst over the whole record");
    check::throws([] { zq::settle({1, 2}, 4, 10, 5); }, "fewer values", "too short");
}

// Check the test clock

TEST(sampled_clock_edges)
{
    auto t = signals::grid(2e-9, 1e-12);
    auto v = signals::clock(t, 400e-12, 50e-12);
    auto edges = zq::crossings(t, v, zq::midpoint(v));
    check::is_true(edges.size() == 5, "five rising edges");
    check::near(edges[0], 65e-12, 1e-16, "first edge");
    auto falling = zq::crossings(t, v, 0.6, zq::Slope::falling);
    check::near(falling[0], 265e-12, 1e-16, "first falling edge");
}
