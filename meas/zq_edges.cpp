// Edge times
#include "cli.hpp"
#include "edges.hpp"
#include "wave.hpp"

#include <cstdio>

int main(int argc, char** argv)
{
    const char* usage = "zq_edges FILE SIG [--level V] [--fall]";
    return zq::run_tool("zq_edges", usage, argc, argv, [](int count, char** values) {
        zq::Args args(count, values, {"level"}, {"fall"});
        if (args.positional().size() != 2)
            throw zq::UsageError{"expected FILE and SIG"};

        auto table = zq::read_table(args.positional()[0]);
        const auto& signal = table.column(args.positional()[1]);
        double level = args.number("level", zq::midpoint(signal));
        auto slope = args.flag("fall") ? zq::Slope::falling : zq::Slope::rising;

        auto edges = zq::crossings(table.time(), signal, level, slope);
        if (edges.empty())
            throw zq::Error(args.positional()[1] + " never crosses " + std::to_string(level) + " V");
        for (double t : edges)
            std::printf("%.12g\n", t);
    });
}
