// Settle margin of sampled codes
#include "cli.hpp"
#include "edges.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cstdio>

int main(int argc, char** argv)
{
    const char* usage =
        "zq_margin FILE --clock SIG [--capture fall|rise] [--close SIG] [--level V] [--window S] SIG1 SIG2 ...";
    return zq::run_tool("zq_margin", usage, argc, argv, [](int count, char** values) {
        zq::Args args(count, values, {"clock", "capture", "close", "level", "window"}, {});
        if (args.positional().size() < 2)
            throw zq::UsageError{"expected FILE and at least one signal"};
        std::string capture = args.has("capture") ? args.text("capture") : "fall";
        if (capture != "fall" && capture != "rise")
            throw zq::UsageError{"--capture takes fall or rise, not " + capture};
        bool on_rise = capture == "rise";
        if (args.has("close") && !on_rise)
            throw zq::UsageError{"--close needs --capture rise"};

        auto table = zq::read_table(args.positional()[0]);
        const auto& time = table.time();
        const auto& clock = table.column(args.text("clock"));
        double level = args.number("level", zq::midpoint(clock));

        // A change just after the next rising edge is the next conversion's, so that capture has no window
        double window = args.number("window", on_rise ? 0.0 : 0.8e-9);
        if (window < 0)
            throw zq::UsageError{"--window must not be negative"};

        auto rises = zq::crossings(time, clock, level, zq::Slope::rising);
        auto falls = zq::crossings(time, clock, level, zq::Slope::falling);
        if (rises.empty() || falls.empty())
            throw zq::Error(args.text("clock") + " has no full cycle at " + std::to_string(level) + " V");

        std::vector<double> closes;
        if (args.has("close")) {
            const auto& close = table.column(args.text("close"));
            closes = zq::crossings(time, close, level, zq::Slope::rising);
            if (closes.empty())
                throw zq::Error(args.text("close") + " never rises through " + std::to_string(level) + " V");
        }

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

        // One line a conversion: its start and the time from the last change to its capture edge. A
        // change up to the window after that edge still belongs to the conversion and counts as late;
        // a conversion that changes nothing was settled at its start.
        double worst = 0;
        double worst_hold = 0;
        std::size_t conversions = 0;
        std::size_t holds = 0;
        for (std::size_t n = 0; n < rises.size(); ++n) {
            double rise = rises[n];
            double edge;
            if (on_rise) {
                if (n + 1 == rises.size())
                    break;
                edge = rises[n + 1];
            } else {
                auto fall = std::upper_bound(falls.begin(), falls.end(), rise);
                if (fall == falls.end())
                    break;
                edge = *fall;
            }
            if (edge + window > time.back())
                break;
            double closed = edge;
            if (!closes.empty()) {
                auto close = std::lower_bound(closes.begin(), closes.end(), edge);
                if (close == closes.end())
                    break;
                closed = *close;
            }

            auto from = std::upper_bound(changes.begin(), changes.end(), rise);
            auto to = std::upper_bound(changes.begin(), changes.end(), edge + window);
            double last = from == to ? rise : *(to - 1);
            double margin = edge - last;
            worst = conversions == 0 ? margin : std::min(worst, margin);
            ++conversions;
            if (!on_rise) {
                std::printf("%.12g %.4f\n", rise, margin * 1e12);
                continue;
            }

            // Hold: from the close, the clock edge or the next rise of --close, to the first change after
            // the edge. A change between the edge and the close gives a negative hold.
            auto next = std::upper_bound(changes.begin(), changes.end(), edge);
            if (next == changes.end()) {
                std::printf("%.12g %.4f -\n", rise, margin * 1e12);
                continue;
            }
            double hold = *next - closed;
            std::printf("%.12g %.4f %.4f\n", rise, margin * 1e12, hold * 1e12);
            worst_hold = holds == 0 ? hold : std::min(worst_hold, hold);
            ++holds;
        }
        if (conversions == 0)
            throw zq::Error("no conversion ends inside the waveform");
        zq::figure("worst_margin_ps", worst * 1e12);
        if (on_rise) {
            if (holds == 0)
                throw zq::Error("no signal changes after any capture edge, so there is no hold time");
            zq::figure("worst_hold_ps", worst_hold * 1e12);
        }
        zq::figure("conversions", static_cast<double>(conversions));
    });
}
