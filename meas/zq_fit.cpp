// Straight-line fit
#include "cli.hpp"
#include "fit.hpp"
#include "wave.hpp"

int main(int argc, char** argv)
{
    const char* usage = "zq_fit FILE [--x COLUMN] [--y COLUMN]";
    return zq::run_tool("zq_fit", usage, argc, argv, [](int count, char** values) {
        zq::Args args(count, values, {"x", "y"}, {});
        if (args.positional().size() != 1)
            throw zq::UsageError{"expected FILE"};

        auto table = zq::read_table(args.positional()[0]);
        if (table.names.size() < 2)
            throw zq::Error(table.source + ": needs an x and a y column");
        const auto& x = table.column(args.has("x") ? args.text("x") : "1");
        const auto& y = table.column(args.has("y") ? args.text("y") : "2");

        auto line = zq::fit_line(x, y);
        zq::figure("gain", line.gain);
        zq::figure("offset", line.offset);
        zq::figure("rms_residual", line.rms_residual);
        zq::figure("max_abs_residual", line.max_abs_residual);
        zq::figure("points", static_cast<double>(line.points));
    });
}
