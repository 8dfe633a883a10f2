// Locked wander of a code record
#include "cli.hpp"
#include "wander.hpp"
#include "wave.hpp"

namespace {

constexpr double REFERENCE_HZ = 156.25e6;
constexpr double DCO_HZ = 5.0e9;

}

int main(int argc, char** argv)
{
    const char* usage = "zq_wander FILE --unit-hz U [--column N]";
    return zq::run_tool("zq_wander", usage, argc, argv, [](int count, char** values) {
        zq::Args args(count, values, {"unit-hz", "column"}, {});
        if (args.positional().size() != 1)
            throw zq::UsageError{"expected FILE"};
        if (!args.has("unit-hz"))
            throw zq::UsageError{"--unit-hz is required"};

        // Default to the last column
        auto table = zq::read_table(args.positional()[0]);
        std::string column = args.has("column") ? args.text("column") : std::to_string(table.names.size());
        const auto& codes = table.column(column);

        auto result = zq::locked_wander(codes, args.number("unit-hz", 0), REFERENCE_HZ, DCO_HZ);
        zq::figure("codes", static_cast<double>(codes.size()));
        zq::figure("locked_wander_ps_pp", result.peak_to_peak * 1e12);
        zq::figure("locked_tone_ps", result.tone_amplitude * 1e12);
        zq::figure("locked_tone_dbc", result.tone_dbc);
        zq::figure("locked_tone_mhz", result.tone_hz / 1e6);
    });
}
