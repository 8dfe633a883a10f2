// Loop rows
#pragma once

#include "analysis.hpp"
#include "loop.hpp"
#include "params.hpp"

#include <complex>
#include <memory>
#include <vector>

namespace zqm {

constexpr int PRESET_LOCK_CODE = 4;
constexpr double PRESET_FINE_UNITS = 32;
constexpr unsigned REGISTER_CONTROL = 0;
constexpr unsigned REGISTER_STATUS = 1;
constexpr unsigned REGISTER_TDC = 2;
constexpr unsigned REGISTER_DCO = 3;
constexpr unsigned REGISTER_LSB = 4;
constexpr unsigned CONTROL_GAIN_TRACKING = 0x8;
constexpr unsigned CONTROL_LAMBDA_HALF = 0x1;

struct Start {
    std::unique_ptr<Loop> loop;
    double lock_time = -1;      // s from reset release, negative if it never locked
    long lock_cycle = -1;
};

// Cold start from reset ("cold"), or the presets placed near lock ("preset")
Start start_loop(const Params& params, const std::string& variant, std::uint64_t seed, long limit);

// Closed-loop transfer at whole bins of a record, reference phase in, output phase out
std::vector<std::complex<double>> measure_transfer(Loop& loop, const std::vector<double>& frequencies,
                                                   double amplitude, long record, long settle);

// Change the oscillator gain by a factor without moving the frequency at the present code
void scale_gain(Loop& loop, double factor);

// Output edge error and its half-period samples over a record in the present state
struct Record {
    std::vector<double> output;       // s, one a reference cycle
    std::vector<double> half_output;  // s, one a half cycle
    std::vector<int> fine;
};
Record record_output(Loop& loop, long cycles);

}
