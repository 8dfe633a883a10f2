// Oscillator, dividers and TDC
#pragma once

#include "params.hpp"

#include <array>
#include <cmath>
#include <cstdint>
#include <random>

namespace zqm {

constexpr double FREF = 156.25e6;
constexpr double TREF = 1 / FREF;
constexpr double FNOM = 32 * FREF;

class Dco {
public:
    Dco() = default;
    explicit Dco(const Params& params);

    double band_centre(int band) const;
    double unit(int band) const;
    double frequency(int band, double units) const;
    int nearest_band(double target) const;

    // perturbations applied by benches and rows
    double table_shift = 0;
    double unit_scale = 1;
    double step_scale = 1;
    double temp_c = 0;
    double supply_delta = 0;

    double corner_temp_c = 0;
    double push = 0;
    double drift = 0;

private:
    double centre0_ = 0;
    double step_ = 0;
    double unit_ = 0;
};

struct TdcCode {
    std::uint16_t therm = 0;
    unsigned qa = 2;
    unsigned qb = 2;
    int count = 0;
    int q = 0;
};

constexpr int FLASH_TAPS = 16;

// Flash steps and fine stage of a TDC, in s on the interval axis from ref to fb
struct TdcTransfer {
    double offset = 0;                       // interval where the flash count leaves 0
    double line_lsb = 0;                     // fitted word step
    std::array<double, FLASH_TAPS> steps{};  // interval at which the count reaches K, K = 1 to 16
    double residue_offset_a = 0;
    double residue_offset_b = 0;
    double fine_step = 0;
    double fine_threshold = 0;
    double fine_gain = 1;
    double span_ck0_low = -INFINITY;
    double span_ck0_high = INFINITY;
    double span_ck180_low = -INFINITY;
    double span_ck180_high = INFINITY;
    bool measured_run = false;
    int steps_from_run = 0;

    // ideal flash of taps 2 half_tap and a perfect fine stage
    static TdcTransfer ideal(double half_tap, double offset);
    // fitted to a transistor run, refused when a figure is missing or out of order
    static TdcTransfer measured(const Params& params);
    static bool in_file(const Params& params);
    // the measured one when the file has it, else the ideal one at flash_tap_ps and tdc_offset_ps
    static TdcTransfer from(const Params& params);

    double mean_word(double interval) const;
    double interval_at(double word) const;
    bool inside(double interval) const;
    bool covers(double low, double high) const;
};

class Tdc {
public:
    Tdc(const TdcTransfer& transfer, std::uint64_t seed);
    // ideal, with the flash count leaving 0 at interval 0
    Tdc(double half_tap, std::uint64_t seed);

    TdcCode convert(double interval);

    double step(int count) const;
    double lsb() const { return transfer.line_lsb * scale; }
    double interval_at(double word) const;
    bool inside(double interval) const;

    TdcTransfer transfer;
    // Every delay is stretched by scale about the offset, which moves the steps, the residue offsets and the
    // fine stage together, as a tap drift or a changed LSB does.
    double scale = 1;
    double shift = 0;
    double error = 0;
    bool channel_a = true;
    bool dead = false;

    // conversions outside both measured spans
    long conversions = 0;
    long outside = 0;
    bool last_outside = false;

private:
    double to_run(double interval) const;
    double from_run(double interval) const;
};

class Divider {
public:
    Divider(int restart_cycles, double ck180_skew, double clock_to_out)
        : restart_cycles(restart_cycles), ck180_skew(ck180_skew), clock_to_out(clock_to_out)
    {
    }

    void restart(double phase, int ck0_parity);

    int restart_cycles;
    double ck180_skew;
    double clock_to_out;
    bool running = false;
    double fb_phase = 0;
    double tap4_phase = 0;
    bool tap4_level = false;
};

}
