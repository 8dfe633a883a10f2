// Quadrature phase error
#include "cli.hpp"
#include "edges.hpp"
#include "wave.hpp"

int main(int argc, char** argv)
{
    const char* usage = "zq_quad FILE S0 S90 S180 S270 [--skip N] [--level V]";
    return zq::run_tool("zq_quad", usage, argc, argv, [](int count, char** values) {
        zq::Args args(count, values, {"skip", "level"}, {});
        if (args.positional().size() != 5)
            throw zq::UsageError{"expected FILE and four signals"};

        auto table = zq::read_table(args.positional()[0]);
        std::array<const std::vector<double>*, 4> signals;
        for (std::size_t s = 0; s < 4; ++s)
            signals[s] = &table.column(args.positional()[s + 1]);

        std::array<std::vector<double>, 4> edges;
        for (std::size_t s = 0; s < 4; ++s) {
            const auto& name = args.positional()[s + 1];
            const auto& signal = *signals[s];
            edges[s] = zq::crossings(table.time(), signal, args.number("level", zq::midpoint(signal)));
            if (edges[s].empty())
                throw zq::Error(name + " has no rising edge");
        }

        auto result = zq::quadrature(edges, args.count("skip", 0));
        const char* pairs[4] = {"phase_0_90_deg", "phase_90_180_deg", "phase_180_270_deg", "phase_270_360_deg"};
        for (std::size_t s = 0; s < 4; ++s)
            zq::figure(pairs[s], result.pair_deg[s]);
        zq::figure("worst_pair", result.worst_pair + 1);
        zq::figure("cycles", static_cast<double>(result.cycles));
        zq::figure("qerr_deg", result.error_deg);
    });
}
