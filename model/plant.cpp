// Oscillator, dividers and TDC
#include "plant.hpp"

#include <algorithm>
#include <cmath>
#include <string>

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

namespace {

double line_step(double offset, double lsb, int count)
{
    return offset + 2 * (count - 1) * lsb;
}

const char* const FINE_NAMES[] = {"tdc_line_lsb_ps", "tdc_residue_offset_a_ps", "tdc_residue_offset_b_ps",
                                  "tdc_fine_step_ps", "tdc_fine_threshold_ps", "tdc_fine_gain",
                                  "tdc_span_a_low_ps", "tdc_span_a_high_ps", "tdc_span_b_low_ps",
                                  "tdc_span_b_high_ps"};

std::string step_name(int count)
{
    return "tdc_thr_" + std::to_string(count) + "_ps";
}

}

TdcTransfer TdcTransfer::ideal(double half_tap, double offset)
{
    TdcTransfer transfer;
    transfer.offset = offset;
    transfer.line_lsb = half_tap;
    for (int k = 1; k <= FLASH_TAPS; ++k)
        transfer.steps[k - 1] = line_step(offset, half_tap, k);
    transfer.residue_offset_a = half_tap;
    transfer.residue_offset_b = half_tap;
    transfer.fine_step = 2 * half_tap;
    transfer.fine_threshold = half_tap;
    transfer.fine_gain = 1;
    return transfer;
}

bool TdcTransfer::in_file(const Params& params)
{
    for (const char* name : FINE_NAMES)
        if (params.listed(name))
            return true;
    for (int k = 1; k <= FLASH_TAPS; ++k)
        if (params.listed(step_name(k)))
            return true;
    return false;
}

TdcTransfer TdcTransfer::measured(const Params& params)
{
    auto seconds = [&params](const std::string& name) { return params.get(name) * 1e-12; };
    auto positive = [](double value, const std::string& name, const std::string& why) {
        if (!(value > 0))
            throw ParamError("parameter " + name + " must be positive" + why);
        return value;
    };

    TdcTransfer transfer;
    transfer.measured_run = true;
    transfer.offset = seconds("tdc_offset_ps");
    transfer.line_lsb = positive(seconds("tdc_line_lsb_ps"), "tdc_line_lsb_ps", "");

    // take each step the run bracketed, and the fitted line for the rest
    for (int k = 1; k <= FLASH_TAPS; ++k) {
        const std::string name = step_name(k);
        if (params.listed(name)) {
            transfer.steps[k - 1] = seconds(name);
            ++transfer.steps_from_run;
        } else {
            transfer.steps[k - 1] = line_step(transfer.offset, transfer.line_lsb, k);
        }
        if (k > 1 && !(transfer.steps[k - 1] > transfer.steps[k - 2]))
            throw ParamError("flash steps out of order: " + name + " is not above " + step_name(k - 1) +
                             " (absent ones come from tdc_offset_ps and tdc_line_lsb_ps)");
    }

    // Refuse a residue offset at or below zero, which is the fit's sign turned round.
    const std::string sign = ", a residue offset at or below zero has its sign swapped";
    transfer.residue_offset_a = positive(seconds("tdc_residue_offset_a_ps"), "tdc_residue_offset_a_ps", sign);
    transfer.residue_offset_b = positive(seconds("tdc_residue_offset_b_ps"), "tdc_residue_offset_b_ps", sign);
    transfer.fine_step = positive(seconds("tdc_fine_step_ps"), "tdc_fine_step_ps", "");
    transfer.fine_threshold = seconds("tdc_fine_threshold_ps");
    if (!(transfer.fine_threshold >= 0))
        throw ParamError("parameter tdc_fine_threshold_ps must not be negative");
    transfer.fine_gain = positive(params.get("tdc_fine_gain"), "tdc_fine_gain", "");

    transfer.span_ck0_low = seconds("tdc_span_a_low_ps");
    transfer.span_ck0_high = seconds("tdc_span_a_high_ps");
    transfer.span_ck180_low = seconds("tdc_span_b_low_ps");
    transfer.span_ck180_high = seconds("tdc_span_b_high_ps");
    if (!(transfer.span_ck0_low < transfer.span_ck0_high))
        throw ParamError("parameter tdc_span_a_low_ps must be below tdc_span_a_high_ps");
    if (!(transfer.span_ck180_low < transfer.span_ck180_high))
        throw ParamError("parameter tdc_span_b_low_ps must be below tdc_span_b_high_ps");
    return transfer;
}

TdcTransfer TdcTransfer::from(const Params& params)
{
    if (in_file(params))
        return measured(params);
    return ideal(params.get("flash_tap_ps") / 2 * 1e-12, params.get("tdc_offset_ps") * 1e-12);
}

double TdcTransfer::mean_word(double interval) const
{
    // the carried error stays bounded, so q averages to g r / D over both channels
    int count = 0;
    while (count < FLASH_TAPS && interval >= steps[count])
        ++count;
    double residue = 0;
    for (double h : {residue_offset_a, residue_offset_b}) {
        if (count == 0)
            residue -= h / 2;
        else if (count == FLASH_TAPS)
            residue += std::min(interval - steps[FLASH_TAPS - 1] - h, h) / 2;
        else
            residue += (interval - steps[count - 1] - h) / 2;
    }
    return 2 * count - 1 + 2 * fine_gain * residue / fine_step;
}

double TdcTransfer::interval_at(double word) const
{
    // Walk up the counts. A word that falls in the jump at a step is taken at that step, where the loop
    // settles into the count's idle pattern.
    const double h = (residue_offset_a + residue_offset_b) / 2;
    for (int count = 1; count <= FLASH_TAPS; ++count) {
        const double low = steps[count - 1];
        if (word <= mean_word(low))
            return low;
        const double high = count < FLASH_TAPS ? steps[count] : low + 2 * std::min(residue_offset_a, residue_offset_b);
        const double at = low + h + (word - 2 * count + 1) * fine_step / (2 * fine_gain);
        if (at < high)
            return at;
    }
    throw ParamError("no interval gives the TDC word " + std::to_string(word));
}

bool TdcTransfer::inside(double interval) const
{
    return (interval >= span_ck0_low && interval <= span_ck0_high) ||
           (interval >= span_ck180_low && interval <= span_ck180_high);
}

bool TdcTransfer::covers(double low, double high) const
{
    if ((low >= span_ck0_low && high <= span_ck0_high) || (low >= span_ck180_low && high <= span_ck180_high))
        return true;

    // two spans that meet cover their union
    if (span_ck0_high < span_ck180_low || span_ck180_high < span_ck0_low)
        return false;
    return low >= std::min(span_ck0_low, span_ck180_low) && high <= std::max(span_ck0_high, span_ck180_high);
}

Tdc::Tdc(const TdcTransfer& transfer, std::uint64_t seed) : transfer(transfer)
{
    if (!(transfer.line_lsb > 0) || !(transfer.fine_step > 0))
        throw ParamError("TDC half tap and fine step must be positive");

    // start the error cell anywhere in its range, as after power-up
    std::mt19937_64 random(seed);
    const double half = transfer.fine_step / 2;
    error = std::uniform_real_distribution<double>(-half, half)(random);
}

Tdc::Tdc(double half_tap, std::uint64_t seed) : Tdc(TdcTransfer::ideal(half_tap, 0), seed)
{
}

double Tdc::to_run(double interval) const
{
    if (scale == 1 && shift == 0)
        return interval;
    return transfer.offset + (interval - transfer.offset - shift) / scale;
}

double Tdc::from_run(double interval) const
{
    if (scale == 1 && shift == 0)
        return interval;
    return transfer.offset + shift + scale * (interval - transfer.offset);
}

double Tdc::step(int count) const
{
    return from_run(transfer.steps[count - 1]);
}

double Tdc::interval_at(double word) const
{
    return from_run(transfer.interval_at(word));
}

bool Tdc::inside(double interval) const
{
    return transfer.inside(to_run(interval));
}

TdcCode Tdc::convert(double interval)
{
    TdcCode code;

    // judge the spans on the run's own axis
    ++conversions;
    last_outside = !inside(interval);
    outside += last_outside;

    // flash count and the residue of the owning channel
    int count = 0;
    while (count < FLASH_TAPS && interval >= step(count + 1))
        ++count;
    const double h = scale * (channel_a ? transfer.residue_offset_a : transfer.residue_offset_b);
    double residue;
    if (count == 0)
        residue = -h;
    else if (count == FLASH_TAPS)
        residue = std::min(interval - step(FLASH_TAPS) - h, h);
    else
        residue = interval - step(count) - h;
    if (dead)
        count = 0;

    // first-order error feedback with a 1.5-bit quantizer
    const double v = transfer.fine_gain * residue + error;
    const double threshold = scale * transfer.fine_threshold;
    const int q = dead ? -1 : v > threshold ? 1 : v < -threshold ? -1 : 0;
    error = v - scale * transfer.fine_step * q;

    code.count = count;
    code.q = q;
    code.therm = static_cast<std::uint16_t>(count >= FLASH_TAPS ? 0xffff : (1u << count) - 1);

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
