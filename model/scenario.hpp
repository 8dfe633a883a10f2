// Logic bench scenarios
#pragma once

#include "params.hpp"

#include <map>
#include <string>

namespace zqm {

struct Scenario {
    std::string variant = "cold";
    std::uint64_t seed = 1;
    long limit = 20000;
    long after_lock = 0;
    double shift_steps = 0;        // band table moved by this many band steps
    double lock_offset_units = 0;  // or the target placed this many units off the nearest band's centre
    bool offset_target = false;
    double unit_scale = 1;
    double step_scale = 1;
    double half_tap_ps = 0;        // 0 keeps the flash tap of the parameters
    double origin_ps = 0;
    bool dead_tdc = false;
    bool tdc_noise = false;        // add tdc_noise_ps to every conversion
    double start_temp_c = 0;
    bool start_temp = false;
    std::string ramp;              // temperatures visited after lock, comma separated
    long ramp_cycles = 0;          // cycles of each leg
    double tap_drift = 0;          // fractional tap change over the first leg, back over the second
    bool trace = false;
    std::string stimulus;          // file for every evaluation's time, inputs and outputs, empty for none
};

// Runs one case and returns its figures
std::map<std::string, double> run_scenario(const Params& params, const Scenario& scenario);

}
