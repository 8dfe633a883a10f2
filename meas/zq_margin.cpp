// Settle margin of sampled codes
#include "cli.hpp"
#include "edges.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cstdio>

int main(int argc, char** argv)
{
    const char* usage = "zq_margin FILE --clock SIG [--level V] [--window S] SIG1 SIG2 ...";
    return zq::run_tool("zq_margin", usage, argc, argv, [](int count, char** values) {
        zq::Args args(count, values, {"clock", "level", "window"}, {});
        if (args.positional().size() < 2)
            throw zq::UsageError{"expected FILE and at least one signal"};

        auto table = zq::read_table(args.positional()[0]);
        const auto& time = table.time();
        const auto& clock = table.column(args.text("clock"));
        double level = args.number("level", zq::midpoint(clock));
        double window = args.number("window", 0.8e-9);
        if (window < 0)
            throw zq::UsageError{"--window must not be negative"};

        auto rises = zq::crossings(time, clock, level, zq::Slope::rising);
        auto falls = zq::crossings(time, clock, level, zq::Slope::falling);
        if (rises.empty() || falls.empty())
            throw zq::Error(args.text("clock") + " has no full cycle at " + std::to_string(level) + " V");

        // gather every transition of the sampled signals
        std::vector<double> changes;
        for (std::size_t i = 1; i < args.positional().size(); ++i) {
            const auto& signal = table.column(args.positional()[i]);
            for (auto slope : {zq::Slope::rising, zq::Slope::falling}) {
                auto edges = zq::crossings(time, signal, level, slope);
                changes.insert(changes.end(), edges.begin(), edges.end());
            }
        }
        std::sort(changes.begin(), changes.end());

        // One line a conversion: its start and the time from the last change to the sampling edge. A
        // change up to the window after the sampling edge still belongs to the conversion and counts
        // as late; a conversion that changes nothing was settled at its start.
        double worst = 0;
        std::size_t conversions = 0;
        for (double rise : rises) {
            auto fall = std::upper_bound(falls.begin(), falls.end(), rise);
            if (fall == falls.end() || *fall + window > time.back())
                break;
            auto from = std::upper_bound(changes.begin(), changes.end(), rise);
            auto to = std::upper_bound(changes.begin(), changes.end(), *fall + window);
            double last = from == to ? rise : *(to - 1);
            double margin = *fall - last;
            std::printf("%.12g %.4f\n", rise, margin * 1e12);
            worst = conversions == 0 ? margin : std::min(worst, margin);
            ++conversions;
        }
        if (conversions == 0)
            throw zq::Error("no conversion ends inside the waveform");
        zq::figure("worst_margin_ps", worst * 1e12);
        zq::figure("conversions", static_cast<double>(conversions));
    });
}
