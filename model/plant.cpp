// Oscillator, dividers and TDC
#include "plant.hpp"

#include <cmath>

namespace zqm {

Dco::Dco(const Params& params)
{
    // straight band line from band 0 at fine code 0, one fine unit for every band
    unit_ = params.get("dco_fine_unit_mhz") * 1e6;
    step_ = params.get("dco_band_step_mhz") * 1e6;
    centre0_ = params.get("dco_fmin_ghz") * 1e9 + 32 * unit_;
    if (!(step_ > 0) || !(unit_ > 0))
        throw ParamError("dco_band_step_mhz and dco_fine_unit_mhz must be positive");

    push = params.get("dco_push_mhz_per_v") * 1e6;
    drift = params.get("dco_drift_mhz_per_k") * 1e6;
    corner_temp_c = params.get("corner_temp_c");
    temp_c = corner_temp_c;
}

double Dco::band_centre(int band) const
{
    return centre0_ + band * step_ * step_scale;
}

double Dco::unit(int) const
{
    return unit_ * unit_scale;
}

double Dco::frequency(int band, double units) const
{
    return band_centre(band) + (units - 32) * unit(band) + table_shift + drift * (temp_c - corner_temp_c)
        + push * supply_delta;
}

int Dco::nearest_band(double target) const
{
    int best = 0;
    for (int band = 1; band < 32; ++band)
        if (std::fabs(band_centre(band) - target) < std::fabs(band_centre(best) - target))
            best = band;
    return best;
}

Tdc::Tdc(double half_tap, std::uint64_t seed) : half_tap(half_tap), threshold(half_tap)
{
    // start the error cell anywhere in its range, as after power-up
    std::mt19937_64 random(seed);
    error = std::uniform_real_distribution<double>(-half_tap, half_tap)(random);
}

TdcCode Tdc::convert(double interval)
{
    TdcCode code;
    const double tap = 2 * half_tap;

    // flash count and residue x in -td to +td
    int count = interval < 0 ? 0 : static_cast<int>(std::floor(interval / tap)) + 1;
    double residue;
    if (count > 16) {
        count = 16;
        residue = half_tap;
    } else if (count == 0) {
        residue = -half_tap;
    } else {
        residue = interval - tap * (count - 1) - half_tap;
    }
    if (dead)
        count = 0;

    // first-order error feedback with a mid-tread 1.5-bit quantizer
    const double v = residue + error;
    const int q = dead ? -1 : v > threshold ? 1 : v < -threshold ? -1 : 0;
    error = v - tap * q;

    code.count = count;
    code.q = q;
    code.therm = static_cast<std::uint16_t>(count >= 16 ? 0xffff : (1u << count) - 1);

    // the owning channel shows its code, the idle one shows 10
    const unsigned value = q < 0 ? 0u : q == 0 ? 1u : 3u;
    code.qa = channel_a ? value : 2u;
    code.qb = channel_a ? 2u : value;
    channel_a = !channel_a;
    return code;
}

void Divider::restart(double phase, int ck0_parity)
{
    // first ck0 edge after the release takes rstn, div16 rises restart_cycles edges on,
    // and the ck0 flop passes it one edge later
    double first = 2 * std::floor((phase - ck0_parity) / 2) + ck0_parity;
    if (first <= phase)
        first += 2;
    fb_phase = first + 2 * restart_cycles;
    tap4_phase = first;
    tap4_level = false;
    running = true;
}

}
