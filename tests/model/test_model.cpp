// Model measurement tests
#include "harness.hpp"

#include "analysis.hpp"
#include "loop.hpp"
#include "params.hpp"
#include "plant.hpp"
#include "rows.hpp"

#include <cmath>
#include <map>
#include <random>
#include <stdexcept>
#include <string>
#include <vector>

using namespace zqm;

namespace {

const double PI = std::acos(-1.0);

const char* const TYPICAL = R"(
dco_fmin_ghz = 4.624
dco_band_step_mhz = 23.2
dco_fine_unit_mhz = 0.988
dco_push_mhz_per_v = 15.2
dco_drift_mhz_per_k = -0.26
corner_temp_c = 27
flash_tap_ps = 70.6
retime_step_ps = 200.8
retime_ck2q_ps = 53
tdc_offset_ps = 120
div16_restart_cycles = 3
)";

}

TEST(formula_matches_the_hand_computed_loop)
{
    // alpha 25/512, rho 2^-14, three cycles of latency, no low-pass: 1.528 MHz and 0.189 dB, computed apart
    Filter filter;
    filter.lambda = 1;
    const Response response = formula_response(filter, FREF);
    check::near(response.bandwidth / 1e6, 1.528, 0.01, "bandwidth");
    check::near(response.peaking_db, 0.189, 0.005, "peaking");

    filter.gain = 0.9;
    check::near(formula_response(filter, FREF).bandwidth / 1e6, 1.345, 0.01, "bandwidth at 0.9 gain");
    filter.gain = 1;
    filter.lambda = 0.5;
    check::near(formula_response(filter, FREF).bandwidth / 1e6, 1.639, 0.01, "bandwidth with lambda 1/2");
    filter.lambda = 0.25;
    check::near(formula_response(filter, FREF).bandwidth / 1e6, 1.872, 0.01, "bandwidth with lambda 1/4");
    check::near(std::abs(closed_loop(filter, 1e3, FREF)), 1.0, 1e-3, "gain at low frequency");
    check::near(std::arg(closed_loop(filter, 1e3, FREF)), 0.0, 0.01, "phase at low frequency");
}

TEST(summary_finds_a_first_order_corner)
{
    std::vector<double> f, m;
    for (int i = 0; i <= 200; ++i) {
        f.push_back(1e5 * std::pow(100.0, i / 200.0));
        m.push_back(1 / std::sqrt(1 + std::pow(f.back() / 1e6, 2)));
    }
    const Response response = summarize(f, m);
    check::near(response.bandwidth, 1e6, 5e3, "corner");
    check::near(response.peaking_db, 0.0, 1e-3, "peaking");

    // a bump of 1.5 dB is the peaking
    m[20] = std::pow(10.0, 1.5 / 20);
    check::near(summarize(f, m).peaking_db, 1.5, 1e-9, "peaking of a bump");
}

TEST(summary_refuses_bad_input)
{
    check::throws([] { summarize({1e6, 1e5}, {1, 0.1}); }, "rise", "falling frequencies");
    check::throws([] { summarize({1e5, 1e6}, {1, 0.9}); }, "-3 dB", "no crossing");
    check::throws([] { summarize({1e5}, {1}); }, "two at least", "one point");
}

TEST(tone_reads_amplitude_and_sign)
{
    std::vector<double> x;
    for (int n = 0; n < 4096; ++n)
        x.push_back(3e-12 * std::sin(2 * PI * 64 * n / 4096.0));
    const auto t = tone(x, 64 * FREF / 4096, FREF);
    check::near(std::abs(t), 3e-12, 1e-18, "amplitude");
    check::near(std::arg(t), -PI / 2, 1e-9, "phase of a sine");

    std::vector<double> y;
    for (double v : x)
        y.push_back(-v);
    check::near(std::fabs(std::arg(tone(y, 64 * FREF / 4096, FREF) / t)), PI, 1e-9, "swapped sign");
}

TEST(band_rms_of_tones_and_white_noise)
{
    const std::size_t n = 32768;
    std::vector<double> inside, outside, white;
    std::mt19937_64 random(5);
    std::normal_distribution<double> normal(0, 1e-12);
    for (std::size_t i = 0; i < n; ++i) {
        inside.push_back(2e-12 * std::sin(2 * PI * 1e6 * i / FREF));
        outside.push_back(2e-12 * std::sin(2 * PI * 60e6 * i / FREF));
        white.push_back(normal(random));
    }
    check::near(band_rms(inside, FREF, 1e4, 40e6), 2e-12 / std::sqrt(2), 0.03e-12, "tone inside");
    check::is_true(band_rms(outside, FREF, 1e4, 40e6) < 0.05e-12, "tone outside the band");
    check::near(band_rms(white, FREF, 1e4, 40e6), 1e-12 * std::sqrt(2 * (40e6 - 1e4) / FREF), 0.03e-12, "white");
    check::throws([&] { band_rms(white, FREF, 1e4, 90e6); }, "half the sample rate", "band past Nyquist");
}

TEST(integration_of_known_densities)
{
    check::near(integrate([](double) { return 2.0; }, 1, 10), 18.0, 1e-9, "constant");
    check::near(integrate([](double f) { return 1 / (f * f); }, 1e4, 1e6), 1e-4 - 1e-6, 1e-9, "1/f^2");
    check::throws([] { integrate([](double) { return 1.0; }, 10, 1); }, "low < high", "reversed band");
}

TEST(parameters_name_what_is_missing_or_garbled)
{
    const Params params = Params::parse("a = 1.5\nb = 2x\n# c = 3\n", "test");
    check::near(params.get("a"), 1.5, 0, "value");
    check::throws([&] { params.get("b"); }, "parameter b is garbled", "garbled");
    check::throws([&] { params.get("c"); }, "parameter c is missing", "commented out");
    check::throws([] { Params::parse("a 1\n", "test"); }, "no '='", "no equals sign");
    check::throws([] { Dco(Params::parse("dco_fmin_ghz = 4.6\n", "test")); }, "dco_fine_unit_mhz", "DCO figure");
}

TEST(tdc_word_averages_to_the_interval)
{
    // the word 2 count - 1 + 2 q, in half taps, averages to the interval over the shaped error
    for (double interval : {40e-12, 141e-12, 333e-12}) {
        Tdc tdc(35e-12, 3);
        double sum = 0;
        const int n = 4000;
        for (int i = 0; i < n; ++i) {
            const TdcCode code = tdc.convert(interval);
            sum += 2 * code.count - 1 + 2 * code.q;
        }
        check::near(sum / n * 35e-12, interval, 0.2e-12, "mean word");
    }
    Tdc tdc(35e-12, 3);
    check::is_true(tdc.convert(-10e-12).therm == 0, "early stop saturates low");
    check::is_true(tdc.convert(2e-9).therm == 0xffff, "late stop saturates high");
    const TdcCode first = tdc.convert(141e-12);
    check::is_true(first.count == 3, "three taps passed at 141 ps");
    check::is_true((first.qa == 2) != (first.qb == 2), "one channel idle");
}

TEST(model_transfer_follows_the_reference)
{
    const Params params = Params::parse(TYPICAL, "typical");
    Start start = start_loop(params, "preset", 1, 20000);
    check::is_true(start.lock_time >= 0, "preset loop settles");
    Loop& loop = *start.loop;
    loop.run(3000);
    const auto h = measure_transfer(loop, {16 * FREF / 8192, 768 * FREF / 8192}, 6e-12, 8192, 1024);
    check::near(std::abs(h[0]), 1.0, 0.03, "gain at 0.3 MHz");
    // the lag at 0.3 MHz is about 0.2 rad, and a swapped sign would read near pi
    check::near(std::arg(h[0]), -0.2, 0.2, "phase at 0.3 MHz");
    check::is_true(std::abs(h[1]) < 0.2, "gain at 14.6 MHz");
}

TEST(probe_intervals_are_flagged)
{
    // in tracking the logic takes the ck180 edge every 32 to 39 cycles, one DCO cycle and the skew later
    const Params params = Params::parse(TYPICAL, "typical");
    Start start = start_loop(params, "cold", 1, 20000);
    check::is_true(start.lock_time >= 0, "cold start locks");
    Loop& loop = *start.loop;
    loop.clear_history();
    loop.run(700);
    const auto& history = loop.history();
    int probes = 0;
    double worst_step = 0;
    for (std::size_t i = 1; i + 1 < history.size(); ++i) {
        if (!history[i].ck180)
            continue;
        ++probes;
        const double step = history[i].interval - (history[i - 1].interval + history[i + 1].interval) / 2;
        worst_step = std::max(worst_step, std::fabs(step - 200.8e-12));
    }
    check::is_true(probes >= 17 && probes <= 22, "one probe in 32 to 39 cycles");
    check::near(worst_step * 1e12, 0.0, 10.0, "probe interval one ck180 step longer, ps");
}

TEST(white_reference_jitter_matches_the_formula)
{
    // 20 ps of white reference jitter swamps the quantization, so the output follows abs(H)^2 alone
    const Params params = Params::parse(TYPICAL, "typical");
    Start start = start_loop(params, "preset", 2, 20000);
    check::is_true(start.lock_time >= 0, "preset loop settles");
    Loop& loop = *start.loop;
    loop.run(3000);
    std::mt19937_64 random(11);
    std::normal_distribution<double> normal(0, 20e-12);
    std::vector<double> jitter(2 * 40000 + 8);
    for (std::size_t i = 0; i + 1 < jitter.size(); i += 2)
        jitter[i] = jitter[i + 1] = normal(random);
    const long base = 2 * (loop.last().index + 1);
    loop.reference_shift = [&](long half) { return jitter.at(static_cast<std::size_t>(half - base)); };
    const Record record = record_output(loop, 32768);

    Filter filter;
    filter.lambda = 0.5;
    const double expected = std::sqrt(integrate(
        [&](double f) { return std::norm(closed_loop(filter, f, FREF)) * 2 * 20e-12 * 20e-12 / FREF; }, 1e4, 40e6));
    check::near(band_rms(record.output, FREF, 1e4, 40e6) / expected, 1.0, 0.1, "output against the formula");
}

TEST(white_jitter_inside_the_bandwidth_passes_whole)
{
    // well inside the bandwidth abs(H) is 1, so the band keeps 2 (f2 - f1) / rate of the variance
    const Filter filter;
    const double expected = 1e-12 * std::sqrt(2 * (3e4 - 1e3) / FREF);
    check::near(white_through_loop(filter, 1e-12, FREF, 1e3, 3e4) / expected, 1.0, 0.01, "white jitter");
}

TEST(densities_at_known_points)
{
    // inside the bandwidth the white density is the whole 2 sigma^2 / rate, and an open loop leaves L(1 MHz)
    const Filter filter;
    check::near(white_density(filter, 1e-12, FREF, 2e3) / (2e-24 / FREF), 1.0, 0.01, "white density");
    Filter open;
    open.gain = 1e-9;
    const double expected = 2 * 1e-11 / std::pow(2 * PI * FNOM, 2);
    check::near(oscillator_density(open, -110, 0, FNOM, 1e6) / expected, 1.0, 0.01, "oscillator density");
    check::near(oscillator_density(open, -110, 1e6, FNOM, 1e6) / expected, 2.0, 0.01, "flicker corner doubles");
}

TEST(oscillator_noise_without_a_loop)
{
    // a loop with no gain leaves the oscillator's own noise, whose integral is known in closed form
    Filter open;
    open.gain = 1e-9;
    const double level = 1e-11, corner = 2e5, f1 = 1e4, f2 = 4e7;
    const double phase = 2 * level * 1e12 * ((1 / f1 - 1 / f2) + corner * (1 / (f1 * f1) - 1 / (f2 * f2)) / 2);
    const double expected = std::sqrt(phase) / (2 * PI * FNOM);
    check::near(oscillator_through_loop(open, -110, corner, FNOM, f1, f2) / expected, 1.0, 0.01, "open loop");

    // a closed loop removes most of it
    const Filter closed;
    check::is_true(oscillator_through_loop(closed, -110, corner, FNOM, f1, f2) < 0.3 * expected, "closed loop");
}

TEST(supply_jitter_known_answer)
{
    // with no loop gain the DCO term is worst at the lowest ripple frequency and the loop passes nothing
    Filter open;
    open.gain = 1e-9;
    SupplyPaths paths;
    paths.oscillator = 15e6;
    paths.output_path = 200e-12;
    const double oscillator = 2 * 15e6 * 5e-3 / (2 * PI * 1e5 * FNOM);
    const SupplyJitter plus = supply_jitter(open, 5e-3, paths, FNOM, 1e5, 50e6);
    check::near(plus.peak_to_peak / (oscillator + 2e-12), 1.0, 1e-3, "peak to peak");
    check::near(plus.frequency, 1e5, 1, "worst frequency");
    check::near(plus.output_path, 2e-12, 1e-18, "output path, 200 fs/mV");

    // signs do not matter, each path adds by magnitude
    SupplyPaths negative = paths;
    negative.oscillator = -15e6;
    negative.output_path = -200e-12;
    const SupplyJitter minus = supply_jitter(open, 5e-3, negative, FNOM, 1e5, 50e6);
    check::near(minus.peak_to_peak, plus.peak_to_peak, 1e-18, "signs of the pushings");

    // the feedback path and the TDC reach the output through the closed loop only
    paths.feedback = 100e-12;
    paths.tdc = 300e-12;
    const SupplyJitter still = supply_jitter(open, 5e-3, paths, FNOM, 1e5, 50e6);
    check::is_true(still.feedback < 1e-15 && still.tdc < 1e-15, "nothing through an open loop");
}

TEST(supply_jitter_through_the_loop)
{
    // well inside the bandwidth the loop passes the feedback and TDC pushing whole and removes the DCO's
    const Filter closed;
    SupplyPaths paths;
    paths.feedback = 100e-12;
    paths.tdc = 300e-12;
    const SupplyJitter low = supply_jitter(closed, 5e-3, paths, FNOM, 1e4, 2e4);
    check::near(low.feedback, 1e-12, 2e-14, "feedback, 100 fs/mV");
    check::near(low.tdc, 3e-12, 6e-14, "TDC, 300 fs/mV");
    check::near(low.peak_to_peak, low.feedback + low.tdc, 1e-18, "shares add");

    // the worst of a low-pass path lies at its peaking near 98 kHz, not at either end of the sweep
    const SupplyJitter peak = supply_jitter(closed, 5e-3, paths, FNOM, 1e4, 50e6);
    check::is_true(peak.frequency > 8e4 && peak.frequency < 1.2e5, "worst at the peaking");
    check::near(peak.tdc / 3e-12, 1.022, 0.002, "TDC share at the peaking");

    // the output path takes the high-pass where it peaks above 1, near 6 MHz
    SupplyPaths output;
    output.output_path = 200e-12;
    const SupplyJitter lanes = supply_jitter(closed, 5e-3, output, FNOM, 1e5, 50e6);
    check::is_true(lanes.frequency > 5e6 && lanes.frequency < 7.5e6, "output path worst past the bandwidth");
    check::near(lanes.output_path / 2e-12, 1.165, 0.002, "output path at the high-pass peak");

    // the larger of two paths is the one that sets the figure, in either order
    SupplyPaths swapped;
    swapped.feedback = 300e-12;
    swapped.tdc = 100e-12;
    const SupplyJitter other = supply_jitter(closed, 5e-3, swapped, FNOM, 1e4, 50e6);
    check::near(other.peak_to_peak, peak.peak_to_peak, 1e-18, "same sum");
    check::near(other.feedback, peak.tdc, 1e-18, "shares follow their paths");

    // a sweep past half the reference fails
    bool refused = false;
    try {
        supply_jitter(closed, 5e-3, paths, FNOM, 1e5, 90e6);
    } catch (const std::invalid_argument&) {
        refused = true;
    }
    check::is_true(refused, "sweep past fref/2 fails");
}

TEST(oscillator_line_and_divider_restart)
{
    const Dco dco(Params::parse(TYPICAL, "typical"));
    check::near(dco.frequency(0, 0), 4.624e9, 1, "band 0, fine 0");
    check::near(dco.frequency(31, 64), 4.624e9 + 64 * 0.988e6 + 31 * 23.2e6, 1, "band 31, fine 64");
    check::is_true(dco.nearest_band(FNOM) == 15, "band nearest 5.0 GHz");

    // the first ck0 edge after phase 0.3 on odd cycles is cycle 1, the fb edge three ck0 edges on
    Divider divider(3, 0, 0);
    divider.restart(0.3, 1);
    check::near(divider.fb_phase, 7, 0, "fb after a restart");
    divider.restart(0.3, 0);
    check::near(divider.fb_phase, 8, 0, "fb after a restart on even cycles");
}

TEST(tdc_codes_follow_the_transistor_tdc)
{
    Tdc tdc(35e-12, 1);
    tdc.error = 0;
    const TdcCode a = tdc.convert(141e-12);
    const TdcCode b = tdc.convert(141e-12);
    check::is_true(a.therm == 0x7 && b.therm == 0x7, "three taps passed");
    check::is_true(a.qb == 2 && b.qa == 2 && a.qa != 2 && b.qb != 2, "channels alternate, idle shows 10");

    // a residue past the upper threshold reads +1, shown as 11
    Tdc high(35e-12, 1);
    high.error = 30e-12;
    check::is_true(high.convert(195e-12).qa == 3, "plus one is 11");
}

namespace {

// the measured-TDC figures at the ideal point of the typical file: half tap 35.3 ps, offset 120 ps
const char* const IDEAL_FIT = R"(
tdc_line_lsb_ps = 35.3
tdc_residue_offset_a_ps = 35.3
tdc_residue_offset_b_ps = 35.3
tdc_fine_step_ps = 70.6
tdc_fine_threshold_ps = 35.3
tdc_fine_gain = 1
tdc_span_a_low_ps = 110
tdc_span_a_high_ps = 370
tdc_span_b_low_ps = 400
tdc_span_b_high_ps = 570
)";

Params typical_with(const std::string& extra)
{
    return Params::parse(std::string(TYPICAL) + IDEAL_FIT + extra, "typical");
}

bool same_code(const TdcCode& a, const TdcCode& b)
{
    return a.count == b.count && a.q == b.q && a.therm == b.therm && a.qa == b.qa && a.qb == b.qb;
}

// one conversion from a cleared error cell on channel A
TdcCode fresh(Tdc& tdc, double interval)
{
    tdc.error = 0;
    tdc.channel_a = true;
    return tdc.convert(interval);
}

}

TEST(measured_tdc_at_the_ideal_point_gives_the_ideal_codes)
{
    const Params plain = Params::parse(TYPICAL, "typical");
    const Params fitted = typical_with("");
    check::is_true(!TdcTransfer::in_file(plain) && TdcTransfer::in_file(fitted), "measured TDC found by its names");

    // run both over a ramp up and back down, past both ends of the flash
    Tdc ideal(TdcTransfer::from(plain), 5);
    Tdc measured(TdcTransfer::from(fitted), 5);
    check::is_true(!ideal.transfer.measured_run && measured.transfer.measured_run, "each TDC of its kind");
    check::near(measured.error, ideal.error, 0, "same power-up error");
    int checked = 0;
    for (int pass = 0; pass < 2; ++pass) {
        for (int k = 0; k <= 6000; ++k) {
            const double interval = (pass == 0 ? k : 6000 - k) * 0.23e-12;
            const TdcCode a = ideal.convert(interval);
            const TdcCode b = measured.convert(interval);
            if (!same_code(a, b))
                throw check::Failure{"codes part at " + std::to_string(interval * 1e12) + " ps"};
            ++checked;
        }
    }
    check::is_true(checked == 12002, "whole ramp compared");
    check::near(measured.interval_at(PRESET_LOCK_CODE) * 1e12, 261.2, 1e-9, "word 4 at offset plus 4 half taps");
}

TEST(a_moved_flash_step_moves_exactly_its_codes)
{
    // step 3 sits at 120 + 2 x 70.6 = 261.2 ps on the line, and is moved 4 ps up
    Tdc line(TdcTransfer::measured(typical_with("")), 1);
    Tdc moved(TdcTransfer::measured(typical_with("tdc_thr_3_ps = 265.2\n")), 1);
    check::is_true(moved.transfer.steps_from_run == 1, "one step from the run");
    int parted = 0;
    for (int k = 0; k <= 8000; ++k) {
        const double interval = 100e-12 + k * 0.05e-12;
        const TdcCode a = fresh(line, interval);
        const TdcCode b = fresh(moved, interval);
        const bool in_gap = interval >= 261.2e-12 && interval < 265.2e-12;
        const bool near_edge = std::fabs(interval - 261.2e-12) < 1e-15 || std::fabs(interval - 265.2e-12) < 1e-15;
        if (near_edge)
            continue;
        if (in_gap) {
            check::is_true(a.count == 3 && b.count == 2, "count 2 where the step moved past");
            check::is_true(2 * a.count + 2 * a.q == 2 * b.count + 2 * b.q, "word kept by the fine stage");
            ++parted;
        } else if (!same_code(a, b)) {
            throw check::Failure{"code changed outside the moved step at " + std::to_string(interval * 1e12)};
        }
    }
    check::is_true(parted >= 79 && parted <= 80, "every conversion in the 4 ps gap moved");

    // a carried error sees the same codes up to the first conversion in the gap
    Tdc carried_line(TdcTransfer::measured(typical_with("")), 2);
    Tdc carried_moved(TdcTransfer::measured(typical_with("tdc_thr_3_ps = 265.2\n")), 2);
    for (int k = 0; k < 1600; ++k) {
        const double interval = 100e-12 + k * 0.1e-12;
        const bool same = same_code(carried_line.convert(interval), carried_moved.convert(interval));
        check::is_true(same || interval >= 261.2e-12, "carried codes equal below the moved step");
    }
}

TEST(residue_offsets_follow_their_channel_and_sign)
{
    // h of 45.3 ps on channel A and 25.3 ps on B, at 50 ps above step 2: residues 4.7 and 24.7 ps
    Tdc tdc(TdcTransfer::measured(typical_with("tdc_residue_offset_a_ps = 45.3\ntdc_residue_offset_b_ps = 25.3\n")), 1);
    tdc.error = 0;
    const double interval = 240.6e-12;
    const int expected_q[] = {0, 0, 0, 1};
    const double expected_error[] = {4.7, 29.4, 34.1, -11.8};
    for (int n = 0; n < 4; ++n) {
        const TdcCode code = tdc.convert(interval);
        check::is_true(code.count == 2, "count 2");
        check::is_true(code.q == expected_q[n], "fine code " + std::to_string(n));
        check::near(tdc.error * 1e12, expected_error[n], 1e-6, "carried error " + std::to_string(n));
    }

    // a residue offset at or below zero is a swapped sign, and is refused
    check::throws([] { TdcTransfer::measured(typical_with("tdc_residue_offset_b_ps = -35.3\n")); },
                  "tdc_residue_offset_b_ps must be positive", "negative residue offset");
}

TEST(fine_stage_follows_the_recursion)
{
    // Gain, step and threshold away from the ideal, and a moved step, against the recursion written out
    // here: v = g r + e, q from the threshold, e = v - q D.
    const Params params = typical_with("tdc_fine_gain = 0.9\ntdc_fine_step_ps = 66\ntdc_fine_threshold_ps = 30\n"
                                       "tdc_residue_offset_a_ps = 37\ntdc_residue_offset_b_ps = 33\n"
                                       "tdc_thr_5_ps = 410\n");
    Tdc tdc(TdcTransfer::measured(params), 9);
    std::vector<double> steps;
    for (int k = 1; k <= 16; ++k)
        steps.push_back(k == 5 ? 410e-12 : 120e-12 + 2 * (k - 1) * 35.3e-12);
    double e = tdc.error;
    bool a = true;
    std::mt19937_64 random(4);
    std::uniform_real_distribution<double> spread(-50e-12, 1300e-12);
    for (int n = 0; n < 5000; ++n) {
        const double x = spread(random);
        int count = 0;
        for (double s : steps)
            count += x >= s;
        const double h = (a ? 37 : 33) * 1e-12;
        const double r = count == 0 ? -h : count == 16 ? std::min(x - steps[15] - h, h) : x - steps[count - 1] - h;
        const double v = 0.9 * r + e;
        const int q = v > 30e-12 ? 1 : v < -30e-12 ? -1 : 0;
        e = v - q * 66e-12;
        a = !a;
        const TdcCode code = tdc.convert(x);
        if (code.count != count || code.q != q || std::fabs(tdc.error - e) > 1e-21)
            throw check::Failure{"recursion parts at conversion " + std::to_string(n)};
    }

    // the mean word over many conversions is the one the lock point is found from
    for (double x : {200e-12, 261.2e-12, 330e-12, 405e-12}) {
        Tdc held(TdcTransfer::measured(params), 3);
        double sum = 0;
        for (int n = 0; n < 20000; ++n) {
            const TdcCode code = held.convert(x);
            sum += 2 * code.count - 1 + 2 * code.q;
        }
        check::near(sum / 20000, held.transfer.mean_word(x), 0.005, "mean word at " + std::to_string(x * 1e12));
    }
}

TEST(lock_point_follows_the_residue_offsets_and_steps)
{
    // both residue offsets 2 ps high move word 4 up by 2 ps, and 2 ps low move it down
    const TdcTransfer high = TdcTransfer::measured(typical_with("tdc_residue_offset_a_ps = 37.3\n"
                                                                "tdc_residue_offset_b_ps = 37.3\n"));
    const TdcTransfer low = TdcTransfer::measured(typical_with("tdc_residue_offset_a_ps = 33.3\n"
                                                               "tdc_residue_offset_b_ps = 33.3\n"));
    check::near(high.interval_at(4) * 1e12, 263.2, 1e-9, "2 ps above the step");
    check::near(low.interval_at(4) * 1e12, 259.2, 1e-9, "2 ps below the step");
    check::near(high.mean_word(high.interval_at(4)), 4, 1e-9, "word 4 there");

    // step 3 moved 4 ps down leaves word 4 in the jump at the step, where the loop idles
    const TdcTransfer early = TdcTransfer::measured(typical_with("tdc_thr_3_ps = 257.2\n"));
    check::near(early.interval_at(4) * 1e12, 257.2, 1e-9, "held at the moved step");
    check::is_true(early.mean_word(257.19e-12) < 4 && early.mean_word(257.2e-12) >= 4, "word crosses 4 in the jump");
}

TEST(rows_refuse_a_file_without_the_measured_tdc)
{
    const char* const required[] = {"tdc_offset_ps", "tdc_line_lsb_ps", "tdc_residue_offset_a_ps",
                                    "tdc_residue_offset_b_ps", "tdc_fine_step_ps", "tdc_fine_threshold_ps",
                                    "tdc_fine_gain", "tdc_span_a_low_ps", "tdc_span_a_high_ps",
                                    "tdc_span_b_low_ps", "tdc_span_b_high_ps"};
    const std::string whole = std::string(TYPICAL) + IDEAL_FIT;
    for (const std::string name : required) {
        const auto at = whole.find(name + " =");
        const std::string text = whole.substr(0, at) + whole.substr(whole.find('\n', at) + 1);
        const Params params = Params::parse(text, "cut");
        check::throws([&] { TdcTransfer::measured(params); }, "parameter " + name + " is missing", name);
    }
    check::throws([] { TdcTransfer::measured(Params::parse(TYPICAL, "typical")); }, "tdc_line_lsb_ps",
                  "file with no measured TDC");
    check::throws([] { TdcTransfer::measured(typical_with("tdc_thr_7_ps = 5o0\n")); }, "tdc_thr_7_ps is garbled",
                  "garbled step");
    check::throws([] { TdcTransfer::measured(typical_with("tdc_thr_4_ps = 250\n")); }, "tdc_thr_4_ps is not above",
                  "steps out of order");
    check::throws([] { TdcTransfer::from(Params::parse(std::string(TYPICAL) + "tdc_fine_gain = 1\n", "part")); },
                  "is missing", "a part of the measured TDC");
}

TEST(outside_share_counts_the_span_edges)
{
    // spans 110 to 370 ps and 400 to 570 ps, with a gap between them
    Tdc tdc(TdcTransfer::measured(typical_with("")), 1);
    const double inside[] = {110.01, 369.99, 400.01, 569.99, 250};
    const double outside[] = {109.99, 370.01, 399.99, 570.01, -20, 3200};
    for (double x : inside) {
        tdc.convert(x * 1e-12);
        check::is_true(!tdc.last_outside, "inside at " + std::to_string(x));
    }
    for (double x : outside) {
        tdc.convert(x * 1e-12);
        check::is_true(tdc.last_outside, "outside at " + std::to_string(x));
    }
    check::is_true(tdc.conversions == 11 && tdc.outside == 6, "counts");

    // a stretched TDC stretches its spans about the offset
    tdc.scale = 1.1;
    tdc.convert((120 + 1.1 * 250 - 0.01) * 1e-12);
    check::is_true(!tdc.last_outside, "inside the stretched span");
    tdc.convert((120 + 1.1 * 250 + 0.01) * 1e-12);
    check::is_true(tdc.last_outside, "outside the stretched span");

    // a window across the gap is not covered
    check::is_true(tdc.transfer.covers(161.2e-12, 361.2e-12), "lock window inside span A");
    check::is_true(!tdc.transfer.covers(300e-12, 450e-12), "window across the gap");
    const TdcTransfer joined = TdcTransfer::measured(typical_with("tdc_span_b_low_ps = 300\n"));
    check::is_true(joined.covers(150e-12, 500e-12), "window across joined spans");
    check::is_true(!joined.covers(100e-12, 500e-12), "window past the bottom");

    // the split by state keeps the ck180 samples of TRACK apart
    std::vector<Cycle> history(4);
    history[0].status = 3;
    history[0].tdc_outside = true;
    history[1].status = 9;
    history[2].status = 0x109;
    history[2].ck180 = true;
    history[2].tdc_outside = true;
    history[3].status = 6;
    std::map<std::string, Outside> shares;
    add_by_state(history, shares);
    check::near(shares["search"].percent(), 100, 0, "search");
    check::near(shares["track"].percent(), 50, 0, "track");
    check::near(shares["track_ck180"].percent(), 100, 0, "track ck180");
    check::is_true(shares["tdc_norm"].samples == 1 && shares["tdc_norm"].outside == 0, "tdc_norm");
}

TEST(port_vectors_in_hex_and_every_evaluation_reported)
{
    // ref high and status on the register address (bit 26); in reset the outputs hold fine code 32 and band 16
    auto logic = make_logic("cold");
    logic->set(in::REF, true);
    logic->set_field(in::REG_ADDR, 5, 1);
    logic->eval();
    check::is_true(logic->input_hex() == "0000000004000001", "inputs " + logic->input_hex());
    check::is_true(logic->output_hex() == "0000002000000000ffffffff", "outputs " + logic->output_hex());

    // two edges of ref a cycle, and tap4 in between once the divider runs
    const Params params = Params::parse(TYPICAL, "typical");
    Start start = start_loop(params, "cold", 1, 20000);
    check::is_true(start.lock_time >= 0, "cold start locks");
    Loop& loop = *start.loop;
    std::vector<double> times;
    int rising = 0, falling = 0;
    loop.on_eval = [&](double time) {
        times.push_back(time);
        const std::string hex = loop.logic->input_hex();
        const bool ref = std::stoi(hex.substr(hex.size() - 1), nullptr, 16) & 1;
        const double half = time / (TREF / 2);
        if (std::fabs(half - std::round(half)) < 1e-6) {
            const bool at_rising = std::lround(half) % 2 == 0;
            rising += at_rising && ref;
            falling += !at_rising && !ref;
        }
    };
    loop.run(10);
    loop.on_eval = nullptr;
    bool ordered = true;
    for (std::size_t i = 1; i < times.size(); ++i)
        ordered = ordered && times[i] >= times[i - 1];
    check::is_true(ordered, "evaluations in time order");
    check::is_true(rising == 10 && falling == 10, "ref high at its rising edges and low at its falling edges");
    check::is_true(times.size() >= 20 + 79 && times.size() <= 20 + 81, "eight tap4 edges a cycle");
}
