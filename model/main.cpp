// zq_model commands
#include "analysis.hpp"
#include "loop.hpp"
#include "params.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <map>
#include <string>
#include <vector>

using namespace zqm;

namespace {

// zq_top defaults, which are the loop bench's nominal build
constexpr int PRESET_LOCK_CODE = 4;
constexpr double PRESET_FINE_UNITS = 32;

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
    options.check_all_used();

    LoopSetup setup;
    setup.variant = "preset";
    setup.half_tap = half_tap;
    setup.tdc_origin = lock_interval - PRESET_LOCK_CODE * half_tap;
    Loop loop(params, setup);

    // the logic's preset is fixed at build, so the line is moved to put the preset at the requested frequency
    loop.use_line(fzero + kfine * (preset - PRESET_FINE_UNITS), kfine);

    // start near lock with the settling run's phase error
    loop.run_until([](const Cycle& c) { return c.en; }, 64);
    loop.run(2);
    loop.place_feedback(lock_interval + start_error);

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

int trace_command(const Options& options)
{
    const Params params = Params::load(options.text("params"));
    LoopSetup setup;
    setup.variant = options.text("variant");
    setup.half_tap = options.number("lsb-ps", params.get("flash_tap_ps") / 2) * 1e-12;
    setup.seed = static_cast<std::uint64_t>(options.number("seed", 1));
    const long cycles = std::lround(options.number("cycles"));
    const double place = options.number("place-ps", NAN);
    options.check_all_used();

    Loop loop(params, setup);
    loop.use_line(FNOM - 32 * params.get("dco_fine_unit_mhz") * 1e6, params.get("dco_fine_unit_mhz") * 1e6);
    if (!std::isnan(place)) {
        loop.run_until([](const Cycle& c) { return c.en; }, 64);
        loop.run(2);
        loop.place_feedback(place * 1e-12);
    }
    loop.run(cycles);
    for (const Cycle& c : loop.history())
        std::printf("%ld %.3f %d %d %d %d %d %d %d %d %d %d %.4f\n", c.index, c.interval * 1e12, c.count, c.q,
                    c.saturated, c.coarse, c.fine, c.dith, c.locked, c.error, c.tracking, c.sel, c.output * 1e12);
    return 0;
}

}

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::fprintf(stderr, "usage: zq_model rows|step --params FILE ...\n");
        return 2;
    }
    const std::string command = argv[1];
    try {
        const Options options(argc, argv, 2);
        if (command == "step")
            return step_command(options);
        if (command == "trace")
            return trace_command(options);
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
