// Event-driven loop
#pragma once

#include "logic.hpp"
#include "params.hpp"
#include "plant.hpp"

#include <cmath>
#include <deque>
#include <functional>
#include <memory>
#include <random>
#include <vector>

namespace zqm {

// One reference cycle as seen at its rising edge
struct Cycle {
    long index = 0;
    double time = 0;
    double interval = 0;   // reference edge to fb edge, s, NaN without one
    double output = 0;     // DCO edge time error at the nominal reference edge, s
    int count = 0;
    int q = 0;
    bool saturated = false;
    bool tdc_outside = false;  // the interval lies outside both measured spans
    int coarse = 0;
    int fine = 0;
    bool dith = false;
    bool sel = false;
    bool ck180 = false;    // the interval ends on the ck180 edge
    bool en = false;
    bool locked = false;
    bool error = false;
    bool tracking = false;
    bool div_rstn = false;
    unsigned status = 0;
    double frequency = 0;
};

struct LoopSetup {
    std::string variant = "cold";
    TdcTransfer tdc;
    double tdc_noise = 0;        // rms of one conversion, s
    std::uint64_t seed = 1;
    int reset_cycles = 4;
    // the step command runs on a behavioural line and places its own feedback edge, so it reads neither
    bool band_table = true;
    bool divider_figures = true;
    double restart_interval = NAN;   // first fb edge after a restart, from the next reference edge, s
};

class Loop {
public:
    Loop(const Params& params, const LoopSetup& setup);

    // behavioural line f = fzero + kfine * units, used by the step command in place of the band table
    void use_line(double fzero, double kfine);

    void cycle();
    void run(long cycles);
    void run_until(const std::function<bool(const Cycle&)>& done, long limit);
    void write_register(unsigned address, unsigned data);
    unsigned read_register(unsigned address);

    const Cycle& last() const { return cycles_.back(); }
    const std::vector<Cycle>& history() const { return cycles_; }
    void clear_history() { cycles_.clear(); }
    double now() const { return time_; }
    double phase_output() const;
    double frequency_of(int band, double units) const;
    double release_time() const { return release_time_; }
    double reset_release_time() const { return (2 * setup_.reset_cycles + 1) * TREF / 2; }

    Dco dco;
    Tdc tdc;
    Divider divider;
    std::unique_ptr<Logic> logic;

    // reference edge shift against the half-period index, s
    std::function<double(long)> reference_shift;
    // temperature against time, C; empty keeps it fixed
    std::function<double(double)> temperature;
    // called after every evaluation of the logic with the time of the edge that caused it, s
    std::function<void(double)> on_eval;
    bool record = true;
    bool half_samples = false;
    std::vector<double> half_output;

private:
    void half_step();
    void evaluate(double time);
    void apply_outputs();
    double dco_frequency() const;
    void advance(double to);
    void emit_edges(double until);
    double fb_time(double target, bool* from_ck180 = nullptr) const;
    bool sel_at(double time) const;
    double output_error(double at) const;

    LoopSetup setup_;
    std::mt19937_64 random_;
    std::normal_distribution<double> normal_{0.0, 1.0};
    bool use_line_ = false;
    double fzero_ = 0;
    double kfine_ = 0;

    long half_ = 0;
    double time_ = 0;
    double phase_ = 0;
    double frequency_ = 0;
    bool running_ = false;
    int ck0_parity_ = 0;
    bool div_released_ = false;
    double release_time_ = -1;

    int coarse_ = 0;
    int fine_ = 0;
    bool dith_ = false;
    bool sel_ = false;                               // the logic's output now
    bool sel_applied_ = false;                       // as the retiming flops see it before the changes below
    std::deque<std::pair<double, bool>> sel_changes_;
    double last_fb_ = -1;
    std::vector<double> fb_in_half_;
    TdcCode latched_;
    double phase_origin_ = 0;
    double phase_origin_time_ = 0;
    bool origin_set_ = false;
    std::vector<Cycle> cycles_;
    long cycle_index_ = 0;
    bool reset_released_ = false;
};

}
