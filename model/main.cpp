// zq_model commands
#include "analysis.hpp"
#include "loop.hpp"
#include "params.hpp"
#include "rows.hpp"
#include "scenario.hpp"
#include "spectrum.hpp"
#include "wander.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <iostream>
#include <map>
#include <optional>
#include <string>
#include <vector>

using namespace zqm;

namespace {

const double PI = std::acos(-1.0);
constexpr double LANE_CLOCK = FNOM / 2;
constexpr double BAND_LOW = 1e4;
constexpr double BAND_HIGH = 40e6;
constexpr double REFERENCE_FLOOR_DBC = -150;  // crystal source assumed by the plan
constexpr long TRANSFER_RECORD = 8192;
constexpr long TRANSFER_SETTLE = 1024;
constexpr long NOISE_RECORD = 32768;
constexpr long LOCK_LIMIT = 20000;
constexpr int QUANTIZATION_LOOPS = 3;
constexpr int QUANTIZATION_RECORDS = 4;
constexpr long QUANTIZATION_SETTLE = 2000;
constexpr int SPECTRUM_BANDS_PER_DECADE = 10;

const char* const ROW_PARAMETERS[] = {
    "dco_fmin_ghz", "dco_band_step_mhz", "dco_fine_unit_mhz", "dco_push_mhz_per_v", "dco_drift_mhz_per_k",
    "corner_temp_c", "dco_pn_1mhz_dbc_hz", "dco_flicker_corner_khz", "flash_tap_ps", "tdc_noise_ps",
    "div16_restart_cycles", "retime_step_ps", "retime_ck2q_ps", "tdc_offset_ps", "divbuf_jitter_fs",
    "retime_jitter_fs", "divbuf_delay_push_fs_per_mv", "retime_push_fs_per_mv", "tdc_push_fs_per_mv"};

constexpr double RIPPLE_AMPLITUDE = 5e-3;  // 10 mV peak to peak
constexpr double PUSH_LIMIT = 44e6;        // pushing the specification allows, Hz/V
constexpr double RIPPLE_LOW = 1e5;
constexpr double RIPPLE_HIGH = 50e6;
constexpr long WANDER_HOLD = 128;          // cycles, as the transistor loop's hold

class Options {
public:
    Options(int argc, char** argv, int first)
    {
        for (int i = first; i < argc; ++i) {
            std::string key = argv[i];
            if (key.rfind("--", 0) != 0 || i + 1 >= argc)
                throw std::invalid_argument("expected --name value, got " + key);
            values_[key.substr(2)] = argv[++i];
        }
    }

    std::string text(const std::string& name) const
    {
        const auto found = values_.find(name);
        if (found == values_.end())
            throw std::invalid_argument("missing option --" + name);
        used_[name] = true;
        return found->second;
    }

    double number(const std::string& name) const
    {
        const std::string value = text(name);
        char* end = nullptr;
        const double parsed = std::strtod(value.c_str(), &end);
        if (value.empty() || *end != '\0' || !std::isfinite(parsed))
            throw std::invalid_argument("option --" + name + " is not a number: " + value);
        return parsed;
    }

    bool has(const std::string& name) const { return values_.count(name) != 0; }

    double number(const std::string& name, double fallback) const
    {
        return values_.count(name) ? number(name) : fallback;
    }

    void check_all_used() const
    {
        for (const auto& [name, value] : values_)
            if (!used_.count(name))
                throw std::invalid_argument("unknown option --" + name);
    }

private:
    std::map<std::string, std::string> values_;
    mutable std::map<std::string, bool> used_;
};

void print(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
}

unsigned register_value(const Options& options, const std::string& name)
{
    const double value = options.number(name);
    if (value != std::floor(value) || value < 1 || value > 65535)
        throw std::invalid_argument("option --" + name + " is not a 16-bit register value");
    return static_cast<unsigned>(value);
}

int step_command(const Options& options)
{
    const Params params = Params::load(options.text("params"));
    const double fzero = options.number("fzero");
    const double kfine = options.number("kfine");
    const double half_tap = options.number("lsb-ps") * 1e-12;
    const double lock_interval = options.number("lock-interval-ps") * 1e-12;
    const double preset = options.number("fine-preset");
    const double step = options.number("step-ps") * 1e-12;
    const long before = std::lround(options.number("before"));
    const long after = std::lround(options.number("after"));
    const double start_error = options.number("start-error-ps", 50) * 1e-12;
    const long hold = std::lround(options.number("hold", 128));
    const unsigned tdc_gain = register_value(options, "tdc-gain");
    const unsigned dco_norm = register_value(options, "dco-norm");
    const unsigned lsb = register_value(options, "lsb-reg");
    options.check_all_used();

    LoopSetup setup;
    setup.variant = "preset";
    const double origin = lock_interval - PRESET_LOCK_CODE * half_tap;
    setup.tdc = TdcTransfer::in_file(params) ? TdcTransfer::measured(params) : TdcTransfer::ideal(half_tap, origin);
    if (setup.tdc.measured_run)
        std::fprintf(stderr,
                     "# measured TDC: line LSB %.3f ps and word %d at %.2f ps, against --lsb-ps %.3f and "
                     "--lock-interval-ps %.2f\n",
                     setup.tdc.line_lsb * 1e12, PRESET_LOCK_CODE, setup.tdc.interval_at(PRESET_LOCK_CODE) * 1e12,
                     half_tap * 1e12, lock_interval * 1e12);
    setup.band_table = false;
    setup.divider_figures = false;
    setup.restart_interval = lock_interval + start_error;
    Loop loop(params, setup);

    // the logic's preset is fixed at build, so the line is moved to put the preset at the requested frequency
    loop.use_line(fzero + kfine * (preset - PRESET_FINE_UNITS), kfine);

    // write the gains that the transistor decks' logic is built with
    loop.run_until([](const Cycle& c) { return c.en; }, 64);
    loop.write_register(REGISTER_TDC, tdc_gain);
    loop.write_register(REGISTER_DCO, dco_norm);
    loop.write_register(REGISTER_LSB, lsb);
    loop.logic->set_field(in::REG_ADDR, 5, REGISTER_STATUS);

    // settle in tracking, then step the reference
    loop.run_until([](const Cycle& c) { return c.tracking; }, 20000);
    if (!loop.last().tracking)
        throw std::runtime_error("the preset loop never shifted to tracking");
    loop.run(hold);
    const long step_at = loop.last().index + 1;
    loop.reference_shift = [step, step_at](long half) { return half >= 2 * step_at ? step : 0.0; };
    loop.run(after + 1);

    for (const Cycle& c : loop.history()) {
        const long cycle = c.index - step_at;
        if (cycle < -before || cycle > after)
            continue;
        const double error = std::isnan(c.interval) ? NAN : c.interval - lock_interval;
        std::printf("%ld %.4f\n", cycle, error * 1e12);
    }
    return 0;
}

// whole bins of the transfer record, log spaced from about 0.1 to 12 MHz
std::vector<double> transfer_grid(int points)
{
    std::vector<double> grid;
    for (int i = 0; i < points; ++i) {
        const double f = 1e5 * std::pow(120.0, static_cast<double>(i) / (points - 1));
        const double bin = std::round(f * TRANSFER_RECORD / FREF) * FREF / TRANSFER_RECORD;
        if (grid.empty() || bin > grid.back())
            grid.push_back(bin);
    }
    return grid;
}

// measure in interleaved groups of tones so each group spans the band
std::vector<double> transfer_magnitudes(Loop& loop, const std::vector<double>& grid, int groups)
{
    std::vector<double> magnitudes(grid.size());
    for (int g = 0; g < groups; ++g) {
        std::vector<double> tones;
        std::vector<std::size_t> where;
        for (std::size_t i = g; i < grid.size(); i += groups) {
            tones.push_back(grid[i]);
            where.push_back(i);
        }
        const auto h = measure_transfer(loop, tones, 6e-12, TRANSFER_RECORD, TRANSFER_SETTLE);
        for (std::size_t i = 0; i < h.size(); ++i)
            magnitudes[where[i]] = std::abs(h[i]);
    }
    return magnitudes;
}

// the loop gain that fits the measured magnitudes best, by scan
double fit_gain(Filter filter, const std::vector<double>& grid, const std::vector<double>& magnitudes)
{
    double best = 1, best_error = INFINITY;
    for (double g = 0.5; g <= 2.0; g += 0.0005) {
        filter.gain = g;
        double error = 0;
        for (std::size_t i = 0; i < grid.size(); ++i) {
            const double d = 20 * std::log10(magnitudes[i] / std::abs(closed_loop(filter, grid[i], FREF)));
            error += d * d;
        }
        if (error < best_error) {
            best_error = error;
            best = g;
        }
    }
    return best;
}

// a response that never falls through -3 dB leaves its figures out, so their rows fail
std::optional<Response> measured_response(const std::vector<double>& grid, const std::vector<double>& magnitudes)
{
    try {
        return summarize(grid, magnitudes);
    } catch (const std::runtime_error& error) {
        std::fprintf(stderr, "# %s\n", error.what());
        return std::nullopt;
    }
}

struct Setting {
    bool complete = true;
    double peaking = -INFINITY;          // worst measured over the gain spread, dB
    double peaking_formula = -INFINITY;
    double bandwidth_low = INFINITY;     // MHz
    double bandwidth_high = 0;
    double quantization = 0;             // ps rms, nominal gain
    double tone = 0;                     // fref/2 amplitude, s
};

// one low-pass setting over the gain spread: bandwidth, peaking, and the quantization at the nominal gain
Setting characterize(Loop& loop, unsigned control, double lambda, double built_gain, const std::vector<double>& grid)
{
    Setting result;
    loop.write_register(REGISTER_CONTROL, control);
    loop.run(3000);
    const Record record = record_output(loop, NOISE_RECORD / 2);
    result.quantization = band_rms(record.output, FREF, BAND_LOW, BAND_HIGH) * 1e12;
    result.tone = std::abs(tone(record.half_output, FREF / 2, 2 * FREF));

    double present = 1;
    for (double factor : {0.9, 1.0, 1.1}) {
        scale_gain(loop, factor / present);
        present = factor;
        loop.run(2000);
        const auto magnitudes = transfer_magnitudes(loop, grid, 4);
        const auto response = measured_response(grid, magnitudes);
        if (!response) {
            result.complete = false;
            continue;
        }
        const Response& measured = *response;
        Filter filter;
        filter.lambda = lambda;
        filter.gain = built_gain * factor;
        const Response formula = formula_response(filter, FREF);
        result.peaking = std::max(result.peaking, measured.peaking_db);
        result.peaking_formula = std::max(result.peaking_formula, formula.peaking_db);
        result.bandwidth_low = std::min(result.bandwidth_low, measured.bandwidth / 1e6);
        result.bandwidth_high = std::max(result.bandwidth_high, measured.bandwidth / 1e6);
        std::fprintf(stderr,
                     "# lambda %.2f, gain %.2f: %.3f MHz, peaking %.3f dB measured, %.3f MHz, %.3f dB formula\n",
                     lambda, factor, measured.bandwidth / 1e6, measured.peaking_db, formula.bandwidth / 1e6,
                     formula.peaking_db);
    }
    scale_gain(loop, 1 / present);
    return result;
}

// wander of the code applied over the last cycles, if all of them ran locked in tracking in one band
std::optional<zq::Wander> hold_wander(const Loop& loop)
{
    const auto& history = loop.history();
    const int band = history.back().coarse;
    const long available = std::min(WANDER_HOLD, static_cast<long>(history.size()));
    std::vector<double> codes;
    for (auto c = history.end() - available; c != history.end(); ++c)
        if (c->tracking && c->locked && c->coarse == band)
            codes.push_back(c->fine + (c->dith ? 1 : 0));
    if (static_cast<long>(codes.size()) < WANDER_HOLD) {
        std::fprintf(stderr, "# no locked wander: %zu of the last %ld cycles ran locked in tracking in band %d\n",
                     codes.size(), WANDER_HOLD, band);
        return std::nullopt;
    }
    return zq::locked_wander(codes, loop.dco.unit(band), FREF, FNOM);
}

const char* const TDC_FIT_PARAMETERS[] = {"tdc_fit_code_match_pct", "tdc_fit_word_rms_lsb"};

// shares of TDC samples outside the measured spans, and whether the lock window lies inside them
void print_tdc_shares(const std::map<std::string, Outside>& shares, const TdcTransfer& tdc, const Params& params)
{
    for (const auto& [name, share] : shares) {
        std::fprintf(stderr, "# TDC samples outside the spans, %s: %ld of %ld\n", name.c_str(), share.outside,
                     share.samples);
        if (share.samples > 0)
            print("tdc_outside_pct_" + name, share.percent());
    }

    const double lock = tdc.interval_at(PRESET_LOCK_CODE);
    const double ck180 = lock + params.get("retime_step_ps") * 1e-12;
    const bool inside = tdc.covers(lock - LOSS_OF_LOCK, lock + LOSS_OF_LOCK) && tdc.inside(ck180);
    print("tdc_lock_window_inside", inside);
    print("tdc_lock_point_ps", lock * 1e12);
    print("tdc_ck180_point_ps", ck180 * 1e12);
    print("tdc_steps_from_run", tdc.steps_from_run);
}

// Band edges of the written spectrum, evenly spaced on log frequency over the jitter band
std::vector<double> spectrum_edges()
{
    const int bands = static_cast<int>(std::ceil(SPECTRUM_BANDS_PER_DECADE * std::log10(BAND_HIGH / BAND_LOW)));
    std::vector<double> edges;
    for (int i = 0; i <= bands; ++i)
        edges.push_back(BAND_LOW * std::pow(BAND_HIGH / BAND_LOW, static_cast<double>(i) / bands));
    return edges;
}

// Write each band's mean density as phase noise at the lane clock. The quantization comes from the records'
// mean squares, the other sources from their densities through the loop.
void write_spectrum(const std::string& path, const std::vector<double>& edges,
                    const std::vector<double>& quantization_squares,
                    const std::vector<std::function<double(double)>>& sources)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw std::runtime_error("cannot write the spectrum to " + path);
    // A band narrower than the records' bin spacing holds no quantization and prints nan
    const auto dbc = [](double density) {
        return density > 0 ? 10 * std::log10(density * std::pow(2 * PI * LANE_CLOCK, 2) / 2) : NAN;
    };
    std::fprintf(file, "# phase noise at %.4g GHz by source, dBc/Hz, mean over each band\n", LANE_CLOCK / 1e9);
    std::fprintf(file, "low_hz high_hz quantization tdc_thermal dco reference divbuf retime\n");
    for (std::size_t i = 0; i + 1 < edges.size(); ++i) {
        const double width = edges[i + 1] - edges[i];
        std::fprintf(file, "%.6g %.6g %.3f", edges[i], edges[i + 1], dbc(quantization_squares[i] / width));
        for (const auto& density : sources)
            std::fprintf(file, " %.3f", dbc(integrate(density, edges[i], edges[i + 1], 50) / width));
        std::fprintf(file, "\n");
    }
    if (std::fclose(file) != 0)
        throw std::runtime_error("cannot write the spectrum to " + path);
    std::fprintf(stderr, "# spectrum by source written to %s\n", path.c_str());
}

int rows_command(const Options& options)
{
    const Params params = Params::load(options.text("params"));
    const std::string variant = options.has("variant") ? options.text("variant") : "cold";
    const int starts = static_cast<int>(options.number("starts", 6));
    const double lambda_option = options.number("lambda", 0);
    const std::string spectrum_path = options.has("spectrum") ? options.text("spectrum") : "";
    options.check_all_used();
    for (const char* name : ROW_PARAMETERS)
        params.get(name);

    // the TDC as its transistor run measured it
    const TdcTransfer tdc = TdcTransfer::measured(params);
    for (const char* name : TDC_FIT_PARAMETERS)
        params.get(name);
    std::map<std::string, Outside> shares;

    // cold starts with the start phase and divider state swept by seed
    std::fprintf(stderr, "# cold starts, %d seeds\n", starts);
    std::vector<Start> loops;
    double worst_lock = 0;
    int lock_failures = 0;
    unsigned failed_status = 0;
    for (int seed = 1; seed <= starts; ++seed) {
        Start start = start_loop(params, tdc, variant, seed, LOCK_LIMIT);
        if (start.lock_time < 0) {
            if (lock_failures++ == 0)
                failed_status = start.loop->last().status;
            std::fprintf(stderr, "# seed %d never locked within %ld cycles%s, status %04x\n", seed, LOCK_LIMIT,
                         start.loop->last().error ? ", error bit set" : "", start.loop->last().status);
            add_by_state(start.loop->history(), shares);
            continue;
        }
        std::fprintf(stderr, "# seed %d locked after %.2f us in band %d\n", seed, start.lock_time * 1e6,
                     start.loop->last().coarse);
        worst_lock = std::max(worst_lock, start.lock_time);
        if (static_cast<int>(loops.size()) < QUANTIZATION_LOOPS)
            loops.push_back(std::move(start));
        else
            add_by_state(start.loop->history(), shares);
    }

    // without a cold start to measure, the preset build stands in with its gains written as normalized
    const bool from_cold_start = !loops.empty();
    if (!from_cold_start) {
        std::fprintf(stderr, "# no cold start locked: the loop figures below come from the preset build\n");
        for (int seed = 1; seed <= QUANTIZATION_LOOPS; ++seed) {
            loops.push_back(start_loop(params, tdc, "preset", seed, LOCK_LIMIT));
            if (loops.back().lock_time < 0)
                throw std::runtime_error("the preset build never locked either");
        }
    }
    Loop& loop = *loops.front().loop;
    const int band = loop.last().coarse;

    // settle each loop in tracking with the low-pass asked for
    if (lambda_option != 0 && lambda_option != 0.5 && lambda_option != 0.25)
        throw std::invalid_argument("--lambda takes 0.25 or 0.5");
    for (Start& start : loops) {
        Loop& each = *start.loop;
        each.run_until([](const Cycle& c) { return c.tracking && c.locked; }, LOCK_LIMIT);
        if (!each.last().tracking)
            throw std::runtime_error("the loop never reached the tracking gear");
        each.run(3000);
        add_by_state(each.history(), shares);
        if (lambda_option != 0)
            each.write_register(REGISTER_CONTROL,
                                lambda_option == 0.5 ? CONTROL_GAIN_TRACKING | CONTROL_LAMBDA_HALF
                                                    : CONTROL_GAIN_TRACKING);
        each.run(2000);
    }
    const unsigned control = loop.read_register(REGISTER_CONTROL);
    const double lambda = (control & CONTROL_LAMBDA_HALF) ? 0.5 : 0.25;

    // Take the hold from cycles the first loop has already run. Running more cycles here would move the limit
    // cycles that the records below measure.
    const std::optional<zq::Wander> wander = hold_wander(loop);

    // The noiseless loop settles into a limit cycle that depends on its history, so the quantization is the
    // mean square over records taken after small reference steps in each loop, and the worst is kept too.
    // The idle tone is the worst of the records.
    const Outside before_records = tally(loops);
    double quantization_sum = 0, quantization_worst = 0, tone_worst = 0;
    int records = 0, fine_low = 64, fine_high = 0;
    const std::vector<double> edges = spectrum_edges();
    std::vector<double> band_squares(edges.size() - 1, 0.0);
    for (Start& start : loops) {
        Loop& each = *start.loop;
        for (int k = 0; k < QUANTIZATION_RECORDS; ++k) {
            const double kick = (k % 2 ? -1 : 1) * 7e-12 * (k + 1);
            const long at = 2 * (each.last().index + 1);
            each.reference_shift = [kick, at](long half) { return half >= at ? kick : 0.0; };
            each.run(QUANTIZATION_SETTLE);
            const Record record = record_output(each, NOISE_RECORD / 2);
            const double rms = band_rms(record.output, FREF, BAND_LOW, BAND_HIGH);
            const double tone_now = std::abs(tone(record.half_output, FREF / 2, 2 * FREF));
            std::fprintf(stderr, "# record %d: quantization %.3f ps rms, fref/2 tone %.3f ps\n", records, rms * 1e12,
                         tone_now * 1e12);
            quantization_sum += rms * rms;
            if (!spectrum_path.empty())
                for (std::size_t i = 0; i + 1 < edges.size(); ++i)
                    band_squares[i] += std::pow(band_rms(record.output, FREF, edges[i], edges[i + 1]), 2);
            quantization_worst = std::max(quantization_worst, rms);
            tone_worst = std::max(tone_worst, tone_now);
            ++records;
            for (int f : record.fine) {
                fine_low = std::min(fine_low, f);
                fine_high = std::max(fine_high, f);
            }
            each.reference_shift = nullptr;
            each.run(QUANTIZATION_SETTLE);
        }
    }
    shares["records"] = tally(loops) - before_records;
    const double quantization = std::sqrt(quantization_sum / records);
    const double half_tone = tone_worst;

    // closed-loop transfer of the loop as built, against the filter's formula
    std::fprintf(stderr, "# transfer, lambda %.2f\n", lambda);
    const auto grid = transfer_grid(40);
    const Outside before_transfer = tally(loop.tdc);
    const auto magnitudes = transfer_magnitudes(loop, grid, 8);
    shares["transfer"] = tally(loop.tdc) - before_transfer;
    const auto measured = measured_response(grid, magnitudes);
    Filter filter;
    filter.lambda = lambda;
    filter.gain = fit_gain(filter, grid, magnitudes);
    const Response formula = formula_response(filter, FREF);
    double mismatch = 0;
    for (std::size_t i = 0; i < grid.size(); ++i)
        mismatch = std::max(mismatch, std::fabs(20 * std::log10(magnitudes[i] /
                                                                std::abs(closed_loop(filter, grid[i], FREF)))));
    Filter nominal = filter;
    nominal.gain = 1;
    const Response design = formula_response(nominal, FREF);

    // both low-pass settings over the gain spread
    const auto spread_grid = transfer_grid(28);
    const Outside before_spread = tally(loop.tdc);
    const Setting quarter = characterize(loop, CONTROL_GAIN_TRACKING, 0.25, filter.gain, spread_grid);
    const Setting half = characterize(loop, CONTROL_GAIN_TRACKING | CONTROL_LAMBDA_HALF, 0.5, filter.gain, spread_grid);
    loop.write_register(REGISTER_CONTROL, control);
    shares["spread"] = tally(loop.tdc) - before_spread;

    // device noise through the loop's transfer
    const double divbuf_sigma = params.get("divbuf_jitter_fs") * 1e-15;
    const double tdc_sigma = params.get("tdc_noise_ps") * 1e-12;
    const double tdc_thermal = white_through_loop(filter, tdc_sigma, FREF, BAND_LOW, BAND_HIGH);
    // a white floor L at the reference is the same as sqrt(L fref) / (2 pi fref) of jitter on each edge
    const double reference_sigma = std::sqrt(std::pow(10.0, REFERENCE_FLOOR_DBC / 10) * FREF) / (2 * PI * FREF);
    const double reference = white_through_loop(filter, reference_sigma, FREF, BAND_LOW, BAND_HIGH);
    const double dco = oscillator_through_loop(filter, params.get("dco_pn_1mhz_dbc_hz"),
                                               params.get("dco_flicker_corner_khz") * 1e3, FNOM, BAND_LOW, BAND_HIGH);
    const double divbuf = std::hypot(divbuf_sigma * std::sqrt(2 * (BAND_HIGH - BAND_LOW) / LANE_CLOCK),
                                     white_through_loop(filter, divbuf_sigma, FREF, BAND_LOW, BAND_HIGH));
    const double retime_sigma = params.get("retime_jitter_fs") * 1e-15;
    const double retime = white_through_loop(filter, retime_sigma, FREF, BAND_LOW, BAND_HIGH);
    const double total = std::sqrt(quantization * quantization + tdc_thermal * tdc_thermal + dco * dco +
                                   reference * reference + divbuf * divbuf + retime * retime);

    // spectrum by source, each band's mean density
    if (!spectrum_path.empty()) {
        for (double& squares : band_squares)
            squares /= records;
        const double dco_noise = params.get("dco_pn_1mhz_dbc_hz");
        const double dco_corner = params.get("dco_flicker_corner_khz") * 1e3;
        const std::vector<std::function<double(double)>> sources = {
            [&](double f) { return white_density(filter, tdc_sigma, FREF, f); },
            [&](double f) { return oscillator_density(filter, dco_noise, dco_corner, FNOM, f); },
            [&](double f) { return white_density(filter, reference_sigma, FREF, f); },
            [&](double f) {
                return 2 * divbuf_sigma * divbuf_sigma / LANE_CLOCK + white_density(filter, divbuf_sigma, FREF, f);
            },
            [&](double f) { return white_density(filter, retime_sigma, FREF, f); }};
        write_spectrum(spectrum_path, edges, band_squares, sources);
    }

    // supply ripple with the gain 10 % below the fitted one
    // The normalization holds the gain within 10 % of its set point, and the fitted gain is the set point
    // that this model's normalization reached.
    Filter low = filter;
    low.gain = 0.9 * filter.gain;
    SupplyPaths paths;
    paths.oscillator = params.get("dco_push_mhz_per_v") * 1e6;
    paths.output_path = params.get("divbuf_delay_push_fs_per_mv") * 1e-12;
    paths.feedback = params.get("retime_push_fs_per_mv") * 1e-12;
    paths.tdc = params.get("tdc_push_fs_per_mv") * 1e-12;
    const SupplyJitter supply = supply_jitter(low, RIPPLE_AMPLITUDE, paths, FNOM, RIPPLE_LOW, RIPPLE_HIGH);
    SupplyPaths forced = paths;
    forced.oscillator = PUSH_LIMIT;
    const SupplyJitter supply_limit = supply_jitter(low, RIPPLE_AMPLITUDE, forced, FNOM, RIPPLE_LOW, RIPPLE_HIGH);

    std::printf("# rj_ps is an estimate from device noise and simulated sensitivities, 10 kHz to 40 MHz\n");
    if (measured) {
        print("loop_bw_mhz", measured->bandwidth / 1e6);
        print("peaking_db", measured->peaking_db);
    }
    print("loop_bw_formula_mhz", formula.bandwidth / 1e6);
    print("peaking_formula_db", formula.peaking_db);
    print("loop_gain_fit", filter.gain);
    print("transfer_mismatch_db", mismatch);
    print("loop_bw_design_mhz", design.bandwidth / 1e6);
    print("lambda", lambda);
    for (const auto& [name, setting] : {std::pair{"lambda4", quarter}, {"lambda2", half}}) {
        const std::string prefix = std::string("spread_") + name;
        if (!setting.complete)
            continue;
        print(prefix + "_peaking_db", setting.peaking);
        print(prefix + "_peaking_formula_db", setting.peaking_formula);
        print(prefix + "_bw_low_mhz", setting.bandwidth_low);
        print(prefix + "_bw_high_mhz", setting.bandwidth_high);
        print(prefix + "_quantization_ps", setting.quantization);
        print(prefix + "_tone_fref2_dbc", zq::spur_dbc(setting.tone, LANE_CLOCK));
    }
    print("rj_ps", total * 1e12);
    print("rj_quantization_ps", quantization * 1e12);
    print("rj_quantization_worst_ps", quantization_worst * 1e12);
    print("rj_tdc_thermal_ps", tdc_thermal * 1e12);
    print("rj_dco_ps", dco * 1e12);
    print("rj_reference_ps", reference * 1e12);
    print("rj_divbuf_ps", divbuf * 1e12);
    print("rj_retime_ps", retime * 1e12);
    print("tone_fref2_dbc", zq::spur_dbc(half_tone, LANE_CLOCK));
    print("dj_fref2_ps_pp", 2 * half_tone * 1e12);
    if (wander) {
        print("locked_wander_ps_pp", wander->peak_to_peak * 1e12);
        print("locked_tone_mhz", wander->tone_hz / 1e6);
        // A code that never moved has no tone, and -inf would not parse as a figure
        if (std::isfinite(wander->tone_dbc))
            print("locked_tone_dbc", wander->tone_dbc);
        else
            std::fprintf(stderr, "# no locked tone: the code held still over the hold\n");
    }
    print("tracking_fine_low", fine_low);
    print("tracking_fine_high", fine_high);
    print("sj_loop_gain", low.gain);
    print("sj_ps_pp", supply.peak_to_peak * 1e12);
    print("sj_dco_ps_pp", supply.oscillator * 1e12);
    print("sj_output_path_ps_pp", supply.output_path * 1e12);
    print("sj_feedback_ps_pp", supply.feedback * 1e12);
    print("sj_tdc_ps_pp", supply.tdc * 1e12);
    print("sj_worst_mhz", supply.frequency / 1e6);
    print("sj_44mhz_per_v_ps_pp", supply_limit.peak_to_peak * 1e12);
    print("sj_44mhz_per_v_dco_ps_pp", supply_limit.oscillator * 1e12);
    print("sj_44mhz_per_v_worst_mhz", supply_limit.frequency / 1e6);
    print("loop_from_cold_start", from_cold_start);
    print("lock_failures", lock_failures);
    if (lock_failures > 0)
        print("lock_failed_status", failed_status);
    if (lock_failures == 0)
        print("lock_us", worst_lock * 1e6);
    print("lock_band", band);
    print("lock_starts", starts);
    print_tdc_shares(shares, tdc, params);
    return 0;
}

int case_command(const Options& options)
{
    const Params params = Params::load(options.text("params"));
    Scenario scenario;
    if (options.has("variant"))
        scenario.variant = options.text("variant");
    scenario.seed = static_cast<std::uint64_t>(options.number("seed", 1));
    scenario.limit = std::lround(options.number("limit", 20000));
    scenario.after_lock = std::lround(options.number("after-lock", 0));
    scenario.shift_steps = options.number("shift-steps", 0);
    if (options.has("lock-offset-units")) {
        scenario.offset_target = true;
        scenario.lock_offset_units = options.number("lock-offset-units");
    }
    scenario.unit_scale = options.number("unit-scale", 1);
    scenario.step_scale = options.number("step-scale", 1);
    scenario.half_tap_ps = options.number("lsb-ps", 0);
    scenario.origin_ps = options.number("origin-ps", 0);
    scenario.dead_tdc = options.number("dead-tdc", 0) != 0;
    scenario.tdc_noise = options.number("tdc-noise", 0) != 0;
    if (options.has("start-temp")) {
        scenario.start_temp = true;
        scenario.start_temp_c = options.number("start-temp");
    }
    if (options.has("ramp"))
        scenario.ramp = options.text("ramp");
    scenario.ramp_cycles = std::lround(options.number("ramp-cycles", 0));
    scenario.tap_drift = options.number("tap-drift", 0);
    scenario.trace = options.number("trace", 0) != 0;
    if (options.has("stimulus"))
        scenario.stimulus = options.text("stimulus");
    options.check_all_used();

    for (const auto& [name, value] : run_scenario(params, scenario))
        print(name, value);
    return 0;
}

}

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::fprintf(stderr, "usage: zq_model rows|step|case --params FILE ...\n");
        return 2;
    }
    const std::string command = argv[1];
    try {
        const Options options(argc, argv, 2);
        if (command == "step")
            return step_command(options);
        if (command == "rows")
            return rows_command(options);
        if (command == "case")
            return case_command(options);
        std::fprintf(stderr, "zq_model: unknown command %s\n", command.c_str());
        return 2;
    } catch (const ParamError& error) {
        std::fprintf(stderr, "zq_model: %s\n", error.what());
        return 1;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "zq_model %s: %s\n", command.c_str(), error.what());
        return 1;
    }
}
