// Sample logic levels on clock edges
#include "cli.hpp"
#include "edges.hpp"
#include "wave.hpp"

#include <cstdio>

int main(int argc, char** argv)
{
    const char* usage = "zq_sample FILE --clock SIG [--fall] [--level V] [--delay S] SIG1 SIG2 ...";
    return zq::run_tool("zq_sample", usage, argc, argv, [](int count, char** values) {
        zq::Args args(count, values, {"clock", "level", "delay"}, {"fall"});
        if (args.positional().size() < 2)
            throw zq::UsageError{"expected FILE and at least one signal"};

        auto table = zq::read_table(args.positional()[0]);
        const auto& time = table.time();
        const auto& clock = table.column(args.text("clock"));

        // Judge data at the clock's mid level. A bit that never toggles has no range of its own.
        double level = args.number("level", zq::midpoint(clock));
        double delay = args.number("delay", 0.0);
        auto slope = args.flag("fall") ? zq::Slope::falling : zq::Slope::rising;

        std::vector<const std::vector<double>*> signals;
        for (std::size_t i = 1; i < args.positional().size(); ++i)
            signals.push_back(&table.column(args.positional()[i]));

        auto edges = zq::crossings(time, clock, level, slope);
        if (edges.empty())
            throw zq::Error(args.text("clock") + " has no edges at " + std::to_string(level) + " V");

        std::printf("time");
        for (std::size_t i = 1; i < args.positional().size(); ++i)
            std::printf(" %s", args.positional()[i].c_str());
        std::printf("\n");

        // Skip points outside the waveform
        for (double edge : edges) {
            double at = edge + delay;
            if (at < time.front() || at > time.back())
                continue;
            std::printf("%.12g", at);
            for (const auto* signal : signals)
                std::printf(" %d", zq::value_at(time, *signal, at) > level ? 1 : 0);
            std::printf("\n");
        }
    });
}
