#include "pfd.h"

#include <algorithm>

#include "blocks.h"

// PFD and pump

void Pfd::reference_edge(const Params& params, double time, double vout, bool hold) {
    if (resetting_ || up_) return;
    if (!down_) start_pulse(vout, hold);
    up_ = true;
    up_time_ = time;
    if (down_) both_on(params, time, vout);
}

void Pfd::divider_edge(const Params& params, double time, double vout, bool hold) {
    if (resetting_ || down_) return;
    if (!up_) start_pulse(vout, hold);
    down_ = true;
    down_time_ = time;
    if (up_) both_on(params, time, vout);
}

void Pfd::reset_done() {
    up_ = down_ = resetting_ = false;
    reset_end_ = never;
}

void Pfd::hold() {
    if (up_ || down_) pulse_held_ = true;
}

void Pfd::integrate(double current, double step, bool hold) {
    if ((up_ != down_) && !hold) pulse_charge_ += current * step;
}

double Pfd::current(const Params& params, double vout, bool hold) const {
    if (hold) return pump_leak(params, vout);
    if (up_ && down_) return reset_current_;
    if (up_) return pump_up(params, vout);
    if (down_) return -pump_down(params, vout);
    return 0;
}

void Pfd::start_pulse(double vout, bool hold) {
    pulse_charge_ = 0;
    pulse_vout_ = vout;
    pulse_held_ = hold;
}

// Both pumps on for the reset pulse, which delivers what the charge table still owes this cycle. A pulse that
// was partly held owes the table nothing, so it ends on the DC mismatch alone.
void Pfd::both_on(const Params& params, double time, double vout) {
    resetting_ = true;
    reset_end_ = time + params.pfd_reset_s;
    if (pulse_held_) {
        reset_current_ = pump_up(params, vout) - pump_down(params, vout);
        return;
    }
    const double charge = pump_charge(params, up_time_ - down_time_, pulse_vout_);
    reset_current_ = (charge - pulse_charge_) / params.pfd_reset_s;
}

// crossing

void ClockCrossing::add(double time, Clock clock, bool level) {
    pending_.push_back({time, clock, level});
    if (delivery_ == never) delivery_ = time + sample_window;
}

std::vector<ClockEdge> ClockCrossing::deliver() {
    delivery_ = never;
    std::vector<ClockEdge> edges;
    edges.swap(pending_);
    auto has = [&](Clock clock) {
        return std::any_of(edges.begin(), edges.end(), [&](const ClockEdge& edge) { return edge.clock == clock; });
    };
    if (has(Clock::reference) && has(Clock::divider)) {
        const Clock first = (random_() & 1) ? Clock::divider : Clock::reference;
        std::stable_partition(edges.begin(), edges.end(), [&](const ClockEdge& e) { return e.clock == first; });
    }
    return edges;
}
