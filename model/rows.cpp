// Loop rows
#include "rows.hpp"

#include <cmath>
#include <stdexcept>

namespace zqm {

Start start_loop(const Params& params, const TdcTransfer& tdc, const std::string& variant, std::uint64_t seed,
                 long limit)
{
    LoopSetup setup;
    setup.variant = variant;
    setup.tdc = tdc;
    setup.seed = seed;
    if (variant == "preset")
        setup.restart_interval = tdc.interval_at(PRESET_LOCK_CODE);
    Start start;
    start.loop = std::make_unique<Loop>(params, setup);
    Loop& loop = *start.loop;
    loop.logic->set_field(in::REG_ADDR, 5, REGISTER_STATUS);

    // the preset logic has no band search, so its line is centred on the target and its gains are written as
    // a perfect normalization would set them
    if (variant == "preset") {
        const double unit = loop.dco.unit(0);
        loop.use_line(FNOM - PRESET_FINE_UNITS * unit, unit);
        loop.run_until([](const Cycle& c) { return c.en; }, 64);
        loop.write_register(REGISTER_TDC, static_cast<unsigned>(std::lround(tdc.line_lsb * FNOM * 65536)));
        loop.write_register(REGISTER_DCO, static_cast<unsigned>(std::lround(FREF / unit * 64)));
        loop.write_register(REGISTER_LSB, static_cast<unsigned>(std::lround(tdc.line_lsb * 1e12 * 256)));

        // put the status back on the read port for the cycle records
        loop.logic->set_field(in::REG_ADDR, 5, REGISTER_STATUS);
    }

    // the preset logic of an older build has no lock output, so its gear shift stands in there
    const bool preset = variant == "preset";
    loop.run_until([preset](const Cycle& c) { return c.locked || c.error || (preset && c.tracking); }, limit);
    const Cycle& last = loop.last();
    if (last.locked || (preset && last.tracking)) {
        start.lock_cycle = last.index;
        start.lock_time = last.time - loop.reset_release_time();
    }
    return start;
}

Start start_loop(const Params& params, const std::string& variant, std::uint64_t seed, long limit)
{
    return start_loop(params, TdcTransfer::from(params), variant, seed, limit);
}

Outside tally(const Tdc& tdc)
{
    return {tdc.conversions, tdc.outside};
}

Outside tally(const std::vector<Start>& starts)
{
    Outside sum;
    for (const Start& start : starts)
        sum = sum + tally(start.loop->tdc);
    return sum;
}

std::string state_name(unsigned code)
{
    static const char* const NAMES[] = {"preset", "off",    "power", "search", "restart",  "acquire",
                                        "tdc_norm", "dco_norm", "resume", "track", "stopped", "approach"};
    if (code < sizeof NAMES / sizeof NAMES[0])
        return NAMES[code];
    return "state" + std::to_string(code);
}

void add_by_state(const std::vector<Cycle>& history, std::map<std::string, Outside>& shares)
{
    for (const Cycle& c : history) {
        Outside& state = shares[state_name(c.status & 0xf)];
        ++state.samples;
        state.outside += c.tdc_outside;
        if ((c.status & 0xf) == STATE_TRACK && c.ck180) {
            ++shares["track_ck180"].samples;
            shares["track_ck180"].outside += c.tdc_outside;
        }
    }
}

std::vector<std::complex<double>> measure_transfer(Loop& loop, const std::vector<double>& frequencies,
                                                   double amplitude, long record, long settle)
{
    const double pi = std::acos(-1.0);
    const long base = loop.last().index + 1;
    auto shift = [&, base](long half) {
        const double t = (half - 2 * base) * TREF / 2;
        double sum = 0;
        for (double f : frequencies)
            sum += amplitude * std::sin(2 * pi * f * t);
        return half >= 2 * base ? sum : 0.0;
    };
    loop.reference_shift = shift;
    loop.clear_history();
    loop.run(settle + record);
    loop.reference_shift = nullptr;

    std::vector<double> input, output;
    for (const Cycle& c : loop.history()) {
        if (c.index < base + settle)
            continue;
        input.push_back(shift(2 * c.index));
        output.push_back(c.output);
    }
    if (static_cast<long>(output.size()) != record)
        throw std::runtime_error("transfer record is short");

    std::vector<std::complex<double>> result;
    for (double f : frequencies)
        result.push_back(tone(output, f, FREF) / tone(input, f, FREF));
    return result;
}

void scale_gain(Loop& loop, double factor)
{
    const Cycle& now = loop.last();
    const double units = now.fine + (now.dith ? 1 : 0);
    const double before = loop.frequency_of(now.coarse, units);
    loop.dco.unit_scale *= factor;
    loop.dco.table_shift += before - loop.frequency_of(now.coarse, units);
}

Record record_output(Loop& loop, long cycles)
{
    Record result;
    loop.clear_history();
    loop.half_output.clear();
    loop.half_samples = true;
    loop.run(cycles);
    loop.half_samples = false;
    for (const Cycle& c : loop.history()) {
        result.output.push_back(c.output);
        result.fine.push_back(c.fine);
    }
    result.half_output = loop.half_output;
    return result;
}

}
