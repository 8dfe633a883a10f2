// Logic bench scenarios
#include "scenario.hpp"

#include "loop.hpp"
#include "rows.hpp"

#include <cmath>
#include <cstdio>
#include <deque>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace zqm {

namespace {

constexpr int AVERAGE = 16;

std::vector<double> parse_list(const std::string& text)
{
    std::vector<double> values;
    std::stringstream stream(text);
    std::string item;
    while (std::getline(stream, item, ',')) {
        char* end = nullptr;
        const double value = std::strtod(item.c_str(), &end);
        if (item.empty() || *end != '\0')
            throw std::invalid_argument("bad temperature list: " + text);
        values.push_back(value);
    }
    return values;
}

}

std::map<std::string, double> run_scenario(const Params& params, const Scenario& scenario)
{
    LoopSetup setup;
    setup.variant = scenario.variant;
    setup.seed = scenario.seed;

    // The measured TDC takes a changed LSB as a stretch of all its delays and a moved origin as a shift, so
    // both perturbations mean the same for either TDC.
    const bool measured = TdcTransfer::in_file(params);
    double base_scale = 1;
    if (measured) {
        setup.tdc = TdcTransfer::measured(params);
        if (scenario.half_tap_ps > 0)
            base_scale = scenario.half_tap_ps * 1e-12 / setup.tdc.line_lsb;
    } else {
        const double flash_half = params.get("flash_tap_ps") / 2 * 1e-12;
        const double half_tap = scenario.half_tap_ps > 0 ? scenario.half_tap_ps * 1e-12 : flash_half;
        setup.tdc = TdcTransfer::ideal(half_tap, (params.get("tdc_offset_ps") + scenario.origin_ps) * 1e-12);
    }
    if (scenario.tdc_noise)
        setup.tdc_noise = params.get("tdc_noise_ps") * 1e-12;
    Loop loop(params, setup);

    // move the band table
    loop.dco.unit_scale = scenario.unit_scale;
    loop.dco.step_scale = scenario.step_scale;
    if (scenario.offset_target) {
        const int band = loop.dco.nearest_band(FNOM);
        loop.dco.table_shift = FNOM - loop.dco.band_centre(band) - scenario.lock_offset_units * loop.dco.unit(band);
    } else {
        loop.dco.table_shift = scenario.shift_steps * params.get("dco_band_step_mhz") * 1e6 * scenario.step_scale;
    }
    if (scenario.start_temp)
        loop.dco.temp_c = scenario.start_temp_c;
    loop.tdc.dead = scenario.dead_tdc;
    loop.tdc.scale = base_scale;
    if (measured)
        loop.tdc.shift = scenario.origin_ps * 1e-12;
    loop.logic->set_field(in::REG_ADDR, 5, REGISTER_STATUS);

    // Record every evaluation, so that a gate-level run can replay the ports. The reset state before the
    // first edge has every input low.
    std::ofstream stimulus;
    if (!scenario.stimulus.empty()) {
        stimulus.open(scenario.stimulus);
        if (!stimulus)
            throw std::runtime_error("cannot write " + scenario.stimulus);
        stimulus << "# time_ps inputs outputs\n";
        loop.on_eval = [&stimulus, &loop](double time) {
            char stamp[32];
            std::snprintf(stamp, sizeof stamp, "%.3f", time * 1e12);
            stimulus << stamp << ' ' << loop.logic->input_hex() << ' ' << loop.logic->output_hex() << '\n';
        };
    }

    // run to lock, an error or the limit
    loop.run_until([](const Cycle& c) { return c.locked || c.error; }, scenario.limit);
    const bool locked = loop.last().locked;
    const long lock_cycle = locked ? loop.last().index : -1;
    const double lock_time = locked ? loop.last().time - loop.reset_release_time() : -1;
    const int lock_band = loop.last().coarse;

    // temperature legs and tap drift after lock
    if (locked && scenario.after_lock > 0) {
        const double t0 = loop.now();
        const double leg = scenario.ramp_cycles * TREF;
        std::vector<double> temps{loop.dco.temp_c};
        for (double t : parse_list(scenario.ramp.empty() ? "" : scenario.ramp))
            temps.push_back(t);
        if (temps.size() > 1 && leg > 0) {
            loop.temperature = [temps, t0, leg](double t) {
                const double x = (t - t0) / leg;
                if (x <= 0)
                    return temps.front();
                const std::size_t i = static_cast<std::size_t>(x);
                if (i + 1 >= temps.size())
                    return temps.back();
                return temps[i] + (temps[i + 1] - temps[i]) * (x - i);
            };
        }
        for (long i = 0; i < scenario.after_lock; ++i) {
            if (scenario.tap_drift != 0 && scenario.ramp_cycles > 0) {
                const double x = static_cast<double>(i) / scenario.ramp_cycles;
                const double share = x < 1 ? x : x < 2 ? 2 - x : 0;
                loop.tdc.scale = base_scale * (1 + scenario.tap_drift * share);
            }
            loop.cycle();
        }
    }

    // stop recording before the register reads below
    loop.on_eval = nullptr;
    if (stimulus.is_open()) {
        stimulus.close();
        if (!stimulus)
            throw std::runtime_error("write failed on " + scenario.stimulus);
    }

    // figures over the history
    std::map<std::string, double> figures;
    const auto& history = loop.history();
    long tracking_cycle = -1, error_cycle = -1, last_restart = -1;
    int band_changes = 0, lost = 0, saturated_after_restart = 0, saturated_in_acquisition = 0;
    double worst_after_lock = 0, worst_average_after_lock = 0;
    double before_shift = 0, after_shift = 0;
    bool previous_rstn = false, previous_locked = false;
    int previous_band = -1;
    std::deque<double> window;
    std::vector<double> averages(history.size(), NAN);
    const double lock_point = loop.tdc.interval_at(PRESET_LOCK_CODE);
    for (std::size_t i = 0; i < history.size(); ++i) {
        const Cycle& c = history[i];
        // Skip the ck180 probes, as the lock detector does, since their interval is a DCO cycle longer by design
        const double error = std::isnan(c.interval) || c.ck180 ? NAN : c.interval - lock_point;
        if (!std::isnan(error)) {
            window.push_back(error);
            if (window.size() > AVERAGE)
                window.pop_front();
            if (window.size() == AVERAGE) {
                double sum = 0;
                for (double e : window)
                    sum += e;
                averages[i] = sum / AVERAGE;
            }
        }

        if (c.div_rstn && !previous_rstn && (lock_cycle < 0 || c.index <= lock_cycle))
            last_restart = c.index;
        previous_rstn = c.div_rstn;
        if (c.tracking && tracking_cycle < 0)
            tracking_cycle = c.index;
        if (c.error && error_cycle < 0)
            error_cycle = c.index;
        if (lock_cycle >= 0 && c.index > lock_cycle) {
            if (previous_band >= 0 && c.coarse != previous_band)
                ++band_changes;
            if (previous_locked && !c.locked)
                ++lost;
            if (!std::isnan(error))
                worst_after_lock = std::max(worst_after_lock, std::fabs(error));
            if (!std::isnan(averages[i]))
                worst_average_after_lock = std::max(worst_average_after_lock, std::fabs(averages[i]));
        }
        previous_band = c.coarse;
        previous_locked = c.locked;
        if (scenario.trace)
            std::printf("%ld %.2f %d %d %d %d %d %d %d %d %d %d %d %04x\n", c.index, c.interval * 1e12, c.count,
                        c.q, c.saturated, c.coarse, c.fine, c.dith, c.locked, c.error, c.tracking, c.sel,
                        c.div_rstn, c.status);
    }

    // saturation after the last restart and in each sequencer state, and the averaged error around the gear shift
    std::map<unsigned, int> state_cycles, state_saturated;
    std::map<unsigned, long> state_first;
    for (const Cycle& c : history) {
        if (!state_cycles.count(c.status & 0xf))
            state_first[c.status & 0xf] = c.index;
        ++state_cycles[c.status & 0xf];
        state_saturated[c.status & 0xf] += c.saturated;
        if (last_restart >= 0 && c.index > last_restart + 1 && (lock_cycle < 0 || c.index <= lock_cycle)) {
            saturated_after_restart += c.saturated;
            if (!c.tracking)
                saturated_in_acquisition += c.saturated;
        }
    }
    if (tracking_cycle >= 0) {
        for (std::size_t i = 0; i < history.size(); ++i) {
            const long k = history[i].index - tracking_cycle;
            if (std::isnan(averages[i]))
                continue;
            if (k >= -32 && k < 0)
                before_shift = std::max(before_shift, std::fabs(averages[i]));
            if (k >= AVERAGE && k < 128 + AVERAGE)
                after_shift = std::max(after_shift, std::fabs(averages[i]));
        }
    }

    const unsigned final_status = loop.last().status;
    const unsigned tdc_gain = loop.read_register(REGISTER_TDC);
    const unsigned dco_norm = loop.read_register(REGISTER_DCO);
    const int final_band = loop.last().coarse;
    const double unit = loop.dco.unit(final_band);

    figures["locked"] = locked;
    figures["lock_us"] = lock_time * 1e6;
    figures["lock_cycle"] = lock_cycle;
    figures["error"] = loop.last().error;
    figures["final_status"] = final_status;
    figures["error_cycle"] = error_cycle;
    figures["lock_band"] = lock_band;
    figures["final_band"] = final_band;
    figures["band_changes"] = band_changes;
    figures["lost_lock"] = lost;
    figures["still_locked"] = loop.last().locked;
    figures["tracking_cycle"] = tracking_cycle;
    figures["last_restart_cycle"] = last_restart;
    figures["saturated_after_restart"] = saturated_after_restart;
    figures["saturated_in_acquisition"] = saturated_in_acquisition;
    figures["shift_before_ps"] = before_shift * 1e12;
    figures["shift_after_ps"] = after_shift * 1e12;
    figures["worst_after_lock_ps"] = worst_after_lock * 1e12;
    figures["worst_average_after_lock_ps"] = worst_average_after_lock * 1e12;
    figures["tdc_gain_reg"] = tdc_gain;
    figures["tdc_gain_true"] = loop.tdc.lsb() * FNOM * 65536;
    figures["dco_norm_reg"] = static_cast<double>(static_cast<std::int16_t>(dco_norm));
    figures["dco_norm_true"] = FREF / unit * 64;
    figures["cycles"] = static_cast<double>(history.size());
    figures["tdc_measured"] = measured;
    for (const auto& [state, count] : state_cycles) {
        figures["state" + std::to_string(state) + "_cycles"] = count;
        figures["state" + std::to_string(state) + "_saturated"] = state_saturated[state];
        figures["state" + std::to_string(state) + "_first"] = state_first[state];
    }
    return figures;
}

}
