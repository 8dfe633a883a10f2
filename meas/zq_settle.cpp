// Settling of a per-cycle error
#include "cli.hpp"
#include "stats.hpp"
#include "wave.hpp"

int main(int argc, char** argv)
{
    const char* usage = "zq_settle FILE --avg N --window W --hold M [--column C]";
    return zq::run_tool("zq_settle", usage, argc, argv, [](int count, char** values) {
        zq::Args args(count, values, {"avg", "window", "hold", "column"}, {});
        if (args.positional().size() != 1)
            throw zq::UsageError{"expected FILE"};
        if (!args.has("avg") || !args.has("window") || !args.has("hold"))
            throw zq::UsageError{"--avg, --window and --hold are required"};

        auto table = zq::read_table(args.positional()[0]);
        std::string column = args.has("column") ? args.text("column") : std::to_string(table.names.size());
        const auto& errors = table.column(column);

        auto result = zq::settle(errors, args.count("avg", 1), args.number("window", 0), args.count("hold", 1));
        zq::figure("settle_cycle", static_cast<double>(result.cycle));
        zq::figure("held", result.held ? 1 : 0);
        zq::figure("worst_avg", result.worst_avg);
    });
}
