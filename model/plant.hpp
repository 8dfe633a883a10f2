// Oscillator, dividers and TDC
#pragma once

#include "params.hpp"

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

// Flash of 16 taps at 2 td and the first-order error-feedback fine stage
class Tdc {
public:
    Tdc(double half_tap, std::uint64_t seed);

    TdcCode convert(double interval);

    double half_tap;
    double threshold;
    double error = 0;
    bool channel_a = true;
    bool dead = false;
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
