// Loop rows
#pragma once

#include "analysis.hpp"
#include "loop.hpp"
#include "params.hpp"

#include <complex>
#include <map>
#include <memory>
#include <string>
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
constexpr unsigned STATE_TRACK = 9;
constexpr double LOSS_OF_LOCK = 100e-12;    // reset value of the loss window

struct Start {
    std::unique_ptr<Loop> loop;
    double lock_time = -1;      // s from reset release, negative if it never locked
    long lock_cycle = -1;
};

// Cold start from reset ("cold"), or the presets placed near lock ("preset")
Start start_loop(const Params& params, const TdcTransfer& tdc, const std::string& variant, std::uint64_t seed,
                 long limit);
// the same with the file's own TDC, the measured one when the file has it
Start start_loop(const Params& params, const std::string& variant, std::uint64_t seed, long limit);

// TDC samples outside the measured spans
struct Outside {
    long samples = 0;
    long outside = 0;
    double percent() const { return samples > 0 ? 100.0 * outside / samples : NAN; }
    Outside operator-(const Outside& earlier) const { return {samples - earlier.samples, outside - earlier.outside}; }
    Outside operator+(const Outside& other) const { return {samples + other.samples, outside + other.outside}; }
};
Outside tally(const Tdc& tdc);
Outside tally(const std::vector<Start>& starts);

// Name of a sequencer state as the status register gives it
std::string state_name(unsigned code);

// Split by the sequencer state of each cycle, with the ck180 samples in TRACK kept apart as track_ck180
void add_by_state(const std::vector<Cycle>& history, std::map<std::string, Outside>& shares);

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
