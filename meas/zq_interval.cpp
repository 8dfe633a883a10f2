// Start to stop intervals
#include "cli.hpp"
#include "edges.hpp"
#include "stats.hpp"
#include "wave.hpp"

#include <cstdio>

int main(int argc, char** argv)
{
    const char* usage = "zq_interval FILE --start SIG --stop SIG [--level V]";
    return zq::run_tool("zq_interval", usage, argc, argv, [](int count, char** values) {
        zq::Args args(count, values, {"start", "stop", "level"}, {});
        if (args.positional().size() != 1)
            throw zq::UsageError{"expected FILE"};

        auto table = zq::read_table(args.positional()[0]);
        const auto& start = table.column(args.text("start"));
        const auto& stop = table.column(args.text("stop"));
        auto start_edges = zq::crossings(table.time(), start, args.number("level", zq::midpoint(start)));
        auto stop_edges = zq::crossings(table.time(), stop, args.number("level", zq::midpoint(stop)));
        if (start_edges.empty())
            throw zq::Error(args.text("start") + " has no rising edge");
        if (stop_edges.empty())
            throw zq::Error(args.text("stop") + " has no rising edge");

        auto spans = zq::intervals(start_edges, stop_edges);
        if (spans.empty())
            throw zq::Error("no stop edge follows a start edge");
        for (double& span : spans) {
            span *= 1e12;
            std::printf("%.6f\n", span);
        }

        auto summary = zq::summarize(spans);
        zq::figure("intervals", static_cast<double>(summary.count));
        zq::figure("mean_ps", summary.mean);
        zq::figure("std_ps", summary.std);
        zq::figure("min_ps", summary.min);
        zq::figure("max_ps", summary.max);
    });
}
