// Clock frequency and period jitter
#include "cli.hpp"
#include "edges.hpp"
#include "wave.hpp"

int main(int argc, char** argv)
{
    const char* usage = "zq_freq FILE SIG [--skip N] [--level V]";
    return zq::run_tool("zq_freq", usage, argc, argv, [](int count, char** values) {
        zq::Args args(count, values, {"skip", "level"}, {});
        if (args.positional().size() != 2)
            throw zq::UsageError{"expected FILE and SIG"};

        auto table = zq::read_table(args.positional()[0]);
        const auto& signal = table.column(args.positional()[1]);
        auto edges = zq::crossings(table.time(), signal, args.number("level", zq::midpoint(signal)));
        auto result = zq::frequency(edges, args.count("skip", 0));

        zq::figure("freq_ghz", result.freq_hz * 1e-9);
        zq::figure("period_ps", result.period_s * 1e12);
        zq::figure("period_jitter_ps", result.jitter_s * 1e12);
        zq::figure("edges", static_cast<double>(result.edges));
    });
}
