// Spectrum of a sequence
#include "cli.hpp"
#include "spectrum.hpp"
#include "wave.hpp"

int main(int argc, char** argv)
{
    const char* usage = "zq_spectrum FILE --fs HZ --band HZ [--detrend] [--column C] [--carrier HZ]";
    return zq::run_tool("zq_spectrum", usage, argc, argv, [](int count, char** values) {
        zq::Args args(count, values, {"fs", "band", "column", "carrier"}, {"detrend"});
        if (args.positional().size() != 1)
            throw zq::UsageError{"expected FILE"};
        if (!args.has("fs") || !args.has("band"))
            throw zq::UsageError{"--fs and --band are required"};

        // Default to the last column
        auto table = zq::read_table(args.positional()[0]);
        std::string column = args.has("column") ? args.text("column") : std::to_string(table.names.size());
        const auto& sequence = table.column(column);

        auto result = zq::spectrum(sequence, args.number("fs", 0), args.number("band", 0), args.flag("detrend"));
        zq::figure("points", static_cast<double>(result.points));
        zq::figure("resolution_hz", result.resolution_hz);
        zq::figure("inband_rms", result.inband_rms);
        zq::figure("total_rms", result.total_rms);
        zq::figure("peak_hz", result.peak_hz);
        zq::figure("peak_amplitude", result.peak_amplitude);
        zq::figure("peak_db", result.peak_db);
        if (args.has("carrier"))
            zq::figure("spur_dbc", zq::spur_dbc(result.peak_amplitude, args.number("carrier", 0)));
    });
}
