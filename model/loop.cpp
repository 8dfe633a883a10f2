// Event-driven loop
#include "loop.hpp"

#include <cmath>
#include <limits>
#include <stdexcept>

namespace zqm {

namespace {

constexpr int SEL_DELAY_CYCLES = 4;  // sel takes effect two ck periods after it changes

Divider make_divider(const Params& params)
{
    const double skew = (params.get("retime_step_ps") - 200.0) * 1e-12;
    return Divider(static_cast<int>(std::lround(params.get("div16_restart_cycles"))), skew,
                   params.get("retime_ck2q_ps") * 1e-12);
}

}

Loop::Loop(const Params& params, const LoopSetup& setup)
    : dco(setup.band_table ? Dco(params) : Dco()), tdc(setup.tdc, setup.seed * 7919 + 1),
      divider(setup.divider_figures ? make_divider(params) : Divider(0, 0, 0)),
      logic(make_logic(setup.variant)), setup_(setup), random_(setup.seed)
{
    half_ = -1;
    time_ = -TREF / 2;

    // hold reset over the first cycles
    logic->set(in::RSTN, false);
    logic->set(in::REF, false);
    logic->eval();
    apply_outputs();
}

void Loop::use_line(double fzero, double kfine)
{
    use_line_ = true;
    fzero_ = fzero;
    kfine_ = kfine;
    frequency_ = running_ ? dco_frequency() : 0;
}

double Loop::dco_frequency() const
{
    return frequency_of(coarse_, fine_ + (dith_ ? 1 : 0));
}

double Loop::frequency_of(int band, double units) const
{
    if (use_line_)
        return fzero_ + dco.table_shift + kfine_ * dco.unit_scale * units;
    return dco.frequency(band, units);
}

void Loop::apply_outputs()
{
    const bool en = logic->get(out::EN);
    const bool release = logic->get(out::DIV_RSTN);
    coarse_ = static_cast<int>(logic->field(out::COARSE, 5));
    fine_ = logic->fine_count();
    dith_ = logic->get(out::DITH);

    const bool sel = logic->get(out::SEL);
    if (sel && !setup_.divider_figures)
        throw std::runtime_error("sel rose, and the ck180 edge needs retime_step_ps");
    if (sel != sel_) {
        sel_ = sel;
        sel_changes_.emplace_back(time_, sel);
    }

    // start the oscillator anywhere in its cycle, and the CML divider in either state
    if (en && !running_) {
        running_ = true;
        phase_ = std::uniform_real_distribution<double>(0.0, 1.0)(random_);
        ck0_parity_ = static_cast<int>(random_() & 1);
        divider.running = false;
        div_released_ = false;
    } else if (!en && running_) {
        running_ = false;
        divider.running = false;
    }

    frequency_ = running_ ? dco_frequency() : 0;

    // restart the divider on the rising div_rstn
    if (running_ && release && !div_released_) {
        divider.restart(phase_, ck0_parity_);
        release_time_ = time_;
        if (!std::isnan(setup_.restart_interval)) {
            const double next_edge = (half_ + 2 - half_ % 2) * TREF / 2;
            const double first = next_edge + setup_.restart_interval - divider.clock_to_out;
            divider.fb_phase = phase_ + (first - time_) * frequency_;
        }
    }
    if (!release)
        divider.running = false;
    div_released_ = release && running_;
}

bool Loop::sel_at(double time) const
{
    bool value = sel_applied_;
    for (const auto& [when, sel] : sel_changes_)
        if (when + SEL_DELAY_CYCLES / frequency_ <= time)
            value = sel;
    return value;
}

double Loop::fb_time(double target, bool* from_ck180) const
{
    // the ck0 stage drives fb unless the retimed sel has handed it to the ck180 stage
    const double ck0 = time_ + (target - phase_) / frequency_ + divider.clock_to_out;
    const bool late = sel_at(ck0);
    if (from_ck180)
        *from_ck180 = late;
    if (!late)
        return ck0;
    return ck0 + 1 / frequency_ + divider.ck180_skew;
}

void Loop::emit_edges(double until)
{
    if (!running_ || !divider.running || frequency_ <= 0)
        return;
    while (true) {
        const double tap4 = time_ + (divider.tap4_phase - phase_) / frequency_;
        const double fb = fb_time(divider.fb_phase);
        if (std::min(tap4, fb) > until)
            break;
        if (tap4 <= fb) {
            divider.tap4_level = !divider.tap4_level;
            divider.tap4_phase += 4;
            logic->set(in::TAP4, divider.tap4_level);
            evaluate(tap4);
        } else {
            while (!sel_changes_.empty() && sel_changes_.front().first + SEL_DELAY_CYCLES / frequency_ <= fb) {
                sel_applied_ = sel_changes_.front().second;
                sel_changes_.pop_front();
            }
            last_fb_ = fb;
            fb_in_half_.push_back(fb);
            divider.fb_phase += 32;
        }
    }
}

void Loop::evaluate(double time)
{
    logic->eval();
    if (on_eval)
        on_eval(time);
}

void Loop::advance(double to)
{
    if (running_)
        phase_ += frequency_ * (to - time_);
    time_ = to;
}

double Loop::output_error(double nominal) const
{
    // ideal phase runs 32 cycles a reference period; its offset is arbitrary
    const double phase_at = phase_ - frequency_ * (time_ - nominal);
    return (FNOM * nominal - phase_at) / FNOM;
}

double Loop::phase_output() const
{
    return output_error(half_ * TREF / 2);
}

void Loop::half_step()
{
    const long next = half_ + 1;
    const double shift = reference_shift ? reference_shift(next) : 0.0;
    const double edge = next * TREF / 2 + shift;
    if (edge <= time_)
        throw std::runtime_error("reference edges out of order");

    emit_edges(edge);
    advance(edge);
    half_ = next;
    if (temperature)
        dco.temp_c = temperature(time_);
    if (half_samples && running_)
        half_output.push_back(output_error(half_ * TREF / 2));

    // release reset on a falling edge after the reset cycles
    if (!reset_released_ && half_ == 2 * setup_.reset_cycles + 1) {
        reset_released_ = true;
        logic->set(in::RSTN, true);
    }

    if (half_ % 2 == 0) {
        logic->set(in::REF, true);
        evaluate(time_);
        apply_outputs();
        fb_in_half_.clear();

        // Convert the interval to this edge's fb. An fb edge still high from the last half period stops the
        // flash at once.
        double interval = std::numeric_limits<double>::quiet_NaN();
        double measured = 0;
        bool ck180 = false;
        if (last_fb_ >= 0 && time_ - last_fb_ < TREF / 2) {
            interval = last_fb_ - time_;
            measured = interval;
        } else if (running_ && divider.running && frequency_ > 0) {
            bool from_ck180 = false;
            const double fb = fb_time(divider.fb_phase, &from_ck180);
            if (fb - time_ < TREF / 2) {
                interval = fb - time_;
                measured = interval;
                ck180 = from_ck180;
            } else {
                measured = TREF / 2;
            }
        } else {
            measured = TREF / 2;
        }
        if (setup_.tdc_noise > 0)
            measured += setup_.tdc_noise * normal_(random_);
        const TdcCode code = tdc.convert(measured);
        logic->set_field(in::THERM, 16, code.therm);
        latched_ = code;

        if (record) {
            Cycle entry;
            entry.index = cycle_index_;
            entry.time = time_;
            entry.interval = interval;
            entry.output = output_error(half_ * TREF / 2);
            entry.count = code.count;
            entry.q = code.q;
            entry.saturated = code.therm == 0 || code.therm == 0xffff;
            entry.tdc_outside = tdc.last_outside;
            entry.coarse = coarse_;
            entry.fine = fine_;
            entry.dith = dith_;
            entry.sel = sel_;
            entry.ck180 = ck180;
            entry.en = running_;
            entry.locked = logic->get(out::LOCKED);
            entry.error = logic->get(out::ERROR);
            entry.tracking = logic->get(out::TRACKING);
            entry.div_rstn = logic->get(out::DIV_RSTN);
            entry.status = logic->field(out::REG_RDATA, 16);
            entry.frequency = frequency_;
            cycles_.push_back(entry);
        }
        ++cycle_index_;
    } else {
        // PFD: no fb yet is late, two fb edges is far too fast
        logic->set(in::UP, fb_in_half_.empty());
        logic->set(in::DN, fb_in_half_.size() >= 2);
        logic->set(in::REF, false);
        evaluate(time_);
        apply_outputs();

        // Open the channel code latches while ref is low; the logic captures them at the next rising edge
        logic->set_field(in::QA, 2, latched_.qa);
        logic->set_field(in::QB, 2, latched_.qb);
    }
}

void Loop::cycle()
{
    half_step();
    half_step();
}

void Loop::run(long cycles)
{
    for (long i = 0; i < cycles; ++i)
        cycle();
}

void Loop::run_until(const std::function<bool(const Cycle&)>& done, long limit)
{
    for (long i = 0; i < limit; ++i) {
        cycle();
        if (!cycles_.empty() && done(cycles_.back()))
            return;
    }
}

void Loop::write_register(unsigned address, unsigned data)
{
    logic->set_field(in::REG_ADDR, 5, address);
    logic->set_field(in::REG_WDATA, 16, data);
    logic->set(in::REG_WRITE, true);
    cycle();
    logic->set(in::REG_WRITE, false);
}

unsigned Loop::read_register(unsigned address)
{
    logic->set_field(in::REG_ADDR, 5, address);
    cycle();
    return logic->field(out::REG_RDATA, 16);
}

}
