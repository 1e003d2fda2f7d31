#include "digital_loop.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace {

// bus clock, 10 ns, clear of the reference edges
constexpr double bus_half_period = 5e-9;
constexpr double bus_first_rise = 2.5e-9;
constexpr double bus_timeout = 1e-6;

// The ring keeps running on the charge left in the regulator's 120 pF after ss leaves 7, about 180 ns at the
// ring's 1 mA. We hold its frequency until it stops, which is the hardest case for the mux.
constexpr double ring_drain = 180e-9;

const std::vector<std::string> traced = {"sel", "ack", "ss", "mux_reset", "cp_hold", "preset", "band"};

}  // namespace

DigitalLoop::DigitalLoop(const Params& params, uint64_t seed)
    : params_(params),
      ring_rows_(params.ring_freq),
      filter_(params),
      period_(1 / params.fref_hz),
      crossing_(seed),
      next_bus_edge_(bus_first_rise) {
    for (const auto& name : traced) traces_.push_back({name, {}});
    digital_.reset();
    outputs_ = digital_.outputs();
    record("sel", outputs_.sel);
    record("ack", 0);
    record("ss", outputs_.ss);
    record("mux_reset", outputs_.mux_reset);
    record("cp_hold", outputs_.cp_hold);
    record("preset", outputs_.preset);
    record("band", outputs_.band);

    next_rise_ = period_ / 2 + params_.refbuf_delay_s;
    next_fall_ = period_ + params_.refbuf_delay_s;
    state_ = {params_.vmid_v, params_.vmid_v, params_.vmid_v};
    update_drive();
}

// traces

void DigitalLoop::record(const std::string& name, int value) {
    for (auto& [key, changes] : traces_)
        if (key == name) {
            if (changes.empty() || changes.back().value != value) changes.push_back({time_, value});
            return;
        }
    throw std::logic_error("no trace named " + name);
}

const std::vector<Change>& DigitalLoop::trace(const std::string& name) const {
    for (const auto& [key, changes] : traces_)
        if (key == name) return changes;
    throw std::logic_error("no trace named " + name);
}

double DigitalLoop::first_change(const std::string& name, int value, double from) const {
    for (const auto& change : trace(name))
        if (change.time >= from && change.value == value) return change.time;
    return never;
}

double DigitalLoop::first_reference_rise(double from) const {
    const double k = std::ceil((from - period_ / 2) / period_ - 1e-9);
    return period_ / 2 + std::max(k, 0.0) * period_;
}

// disturbances

void DigitalLoop::scale_ring(double factor) {
    for (int band = 0; band < 8; ++band)
        for (size_t i = 0; i < ring_rows_[band].size(); ++i)
            params_.ring_freq[band][i].y = ring_rows_[band][i].y * factor;
}

void DigitalLoop::reference_present(bool present) {
    if (present) {
        reference_on_ = time_;
    } else {
        reference_off_ = time_;
        reference_on_ = never;
    }
}

bool DigitalLoop::reference_at(double ref_clk_time) const {
    const double ref_in = ref_clk_time - params_.refbuf_delay_s;
    return !(ref_in >= reference_off_ && ref_in < reference_on_);
}

void DigitalLoop::watch_output(bool on) {
    watching_ = on;
    if (on) {
        shortest_ = {};
        short_phases_.clear();
    }
}

// bus

bool DigitalLoop::write(int address, uint32_t data) {
    if (bus_phase_ != BusPhase::idle) throw std::logic_error("bus busy");
    bus_drive_ = {true, false, true, address, data};
    bus_phase_ = BusPhase::requested;
    run_until(time_ + bus_timeout, [&] { return bus_phase_ == BusPhase::idle; });
    if (bus_phase_ != BusPhase::idle) throw std::runtime_error("bus transfer did not finish");
    return bus_error_;
}

uint32_t DigitalLoop::read(int address, bool* error) {
    if (bus_phase_ != BusPhase::idle) throw std::logic_error("bus busy");
    bus_drive_ = {true, false, false, address, 0};
    bus_phase_ = BusPhase::requested;
    run_until(time_ + bus_timeout, [&] { return bus_phase_ == BusPhase::idle; });
    if (bus_phase_ != BusPhase::idle) throw std::runtime_error("bus transfer did not finish");
    if (error) *error = bus_error_;
    return bus_data_;
}

// A transfer is driven from the falling edge after its request, and sampled on the rising edge that ends its
// access phase. Drive changes on falling edges, half a cycle from the edges that sample it.
void DigitalLoop::bus_edge() {
    bus_level_ = !bus_level_;
    next_bus_edge_ += bus_half_period;
    if (bus_level_) {
        if (bus_phase_ == BusPhase::access) {
            const auto now = digital_.outputs();
            bus_data_ = now.prdata;
            bus_error_ = now.pslverr;
            if (!now.pready) ready_low_ = true;
            bus_phase_ = BusPhase::done;
        }
        digital_.bus_clock(true);
    } else {
        digital_.bus_clock(false);
        if (bus_phase_ == BusPhase::requested) {
            bus_drive_.enable = false;
            digital_.bus(bus_drive_);
            bus_phase_ = BusPhase::setup;
        } else if (bus_phase_ == BusPhase::setup) {
            bus_drive_.enable = true;
            digital_.bus(bus_drive_);
            bus_phase_ = BusPhase::access;
        } else if (bus_phase_ == BusPhase::done) {
            bus_drive_ = {};
            digital_.bus(bus_drive_);
            bus_phase_ = BusPhase::idle;
        }
    }
    logic_changed(-1);
}

// event loop

void DigitalLoop::run_until(double end, const std::function<bool()>& stop) {
    while (time_ < end) {
        step();
        if (stop && stop()) return;
    }
}

void DigitalLoop::update_drive() {
    drive_.preset = outputs_.preset;
    drive_.current = pfd_.current(params_, state_[0], outputs_.cp_hold);
}

void DigitalLoop::advance(double step) {
    if (step <= 0) return;
    pfd_.integrate(drive_.current, step, outputs_.cp_hold);
    state_ = filter_.advance(state_, drive_, step);
    time_ += step;
}

void DigitalLoop::step() {
    enum class Event { step, bus, rise, fall, divider_rise, divider_fall, reset, flush, ring_start, ring_stop };

    double next = time_ + longest_step;
    Event event = Event::step;
    auto consider = [&](double when, Event kind) {
        if (when < next) {
            next = when;
            event = kind;
        }
    };
    consider(next_bus_edge_, Event::bus);
    consider(next_rise_, Event::rise);
    consider(next_fall_, Event::fall);
    consider(divider_rise_, Event::divider_rise);
    consider(divider_fall_, Event::divider_fall);
    consider(pfd_.reset_end(), Event::reset);
    consider(crossing_.delivery(), Event::flush);
    if (ring_running_) consider(ring_stop_, Event::ring_stop);
    else consider(ring_start_, Event::ring_start);

    // every ring edge before the next event
    if (ring_running_) {
        const double horizon = next - time_;
        const double target = (halves_ + 1) * 0.5;
        const double cycles = ring_cycles(params_, filter_, state_, drive_, outputs_.band, horizon);
        if (phase_ + cycles >= target) {
            const auto end = ring_crossing(params_, filter_, state_, drive_, outputs_.band, target - phase_, horizon);
            advance(end.value_or(horizon));
            ++halves_;
            phase_ = target;
            ring_edge();
            update_drive();
            return;
        }
        phase_ += cycles;
    }
    advance(next - time_);

    switch (event) {
    case Event::step: break;
    case Event::bus: bus_edge(); break;
    case Event::rise: reference_rise(); break;
    case Event::fall: reference_fall(); break;
    case Event::divider_rise: divider_rise(); break;
    case Event::divider_fall: divider_fall(); break;
    case Event::reset: pfd_.reset_done(); break;
    case Event::flush: flush_logic(); break;
    case Event::ring_start: ring_start(); break;
    case Event::ring_stop: ring_stop(); break;
    }
    update_drive();
}

// reference

void DigitalLoop::reference_rise() {
    const double nominal = time_;
    next_rise_ = nominal + period_;
    if (!reference_at(nominal) || reference_level_) return;
    reference_level_ = true;
    output_update();

    pfd_.reference_edge(params_, time_, state_[0], outputs_.cp_hold);
    crossing_.add(time_, Clock::reference, true);
}

void DigitalLoop::reference_fall() {
    const double nominal = time_;
    next_fall_ = nominal + period_;
    if (!reference_at(nominal) || !reference_level_) return;
    reference_level_ = false;
    mux_reference_fall();
    output_update();
    crossing_.add(time_, Clock::reference, false);
}

// ring and divider

void DigitalLoop::ring_start() {
    ring_start_ = never;
    ring_running_ = true;
    halves_ = static_cast<long>(std::ceil(phase_)) * 2;
    phase_ = halves_ * 0.5;
    ring_level_ = false;
    count_end_ = phase_ + divider_first_count;
    high_end_ = never;
    next_code_ = outputs_.p;
    output_update();
}

void DigitalLoop::ring_stop() {
    ring_stop_ = never;
    ring_running_ = false;
    ring_stopped_at_ = time_;
    count_end_ = never;
    high_end_ = never;
}

void DigitalLoop::ring_edge() {
    ring_level_ = halves_ % 2 == 1;
    if (!ring_level_) {
        mux_loop_fall();
        if (phase_ == high_end_) {
            high_end_ = never;
            divider_fall_ = time_ + params_.div_delay_s;
        }
        // p presented after divider edge k sets the period from edge k + 2
        if (phase_ == count_end_) {
            if (divider_rise_ != never) throw std::runtime_error("divider count ended within its delay");
            count_end_ = phase_ + divider_modulus(next_code_);
            next_code_ = outputs_.p;
            high_end_ = phase_ + divider_high_cycles;
            divider_rise_ = time_ + params_.div_delay_s;
        }
    }
    output_update();
}

void DigitalLoop::divider_rise() {
    divider_rise_ = never;
    pfd_.divider_edge(params_, time_, state_[0], outputs_.cp_hold);
    crossing_.add(time_, Clock::divider, true);
}

void DigitalLoop::divider_fall() {
    divider_fall_ = never;
    crossing_.add(time_, Clock::divider, false);
}

// logic

void DigitalLoop::flush_logic() {
    double last_reference = -1;
    for (const auto& edge : crossing_.deliver()) {
        if (edge.clock == Clock::reference) {
            digital_.ref_clock(edge.level);
            if (edge.level) last_reference = edge.time;
        } else {
            digital_.div_clock(edge.level);
        }
    }
    logic_changed(last_reference);
}

void DigitalLoop::logic_changed(double reference_edge) {
    const DigitalOutputs previous = outputs_;
    outputs_ = digital_.outputs();
    if (outputs_.cp_hold) pfd_.hold();

    // Soft-start steps come on reference edges, and the ring runs once the regulator has settled at code 7.
    if (outputs_.ss > previous.ss && reference_edge >= 0) {
        regulator_steps_.push_back(reference_edge);
        if (outputs_.ss == 7) ring_start_ = regulator_settled(regulator_steps_, params_.reg_step_s);
    }
    if (outputs_.ss < previous.ss) {
        regulator_steps_.clear();
        ring_start_ = never;
        if (ring_running_ && ring_stop_ == never) ring_stop_ = time_ + ring_drain;
    }

    if (outputs_.mux_reset && !previous.mux_reset) {
        ref_q1_ = en_ref_ = pll_q1_ = en_pll_ = false;
        mux_ack_update();
        output_update();
    }

    record("sel", outputs_.sel);
    record("ss", outputs_.ss);
    record("mux_reset", outputs_.mux_reset);
    record("cp_hold", outputs_.cp_hold);
    record("preset", outputs_.preset);
    record("band", outputs_.band);
}

// clock mux

// Each side requests its enable only while the other side's flops are both clear, so the output passes from one
// clock to the other with a gap and never with both enabled. Every flop moves on its clock's falling edge.
void DigitalLoop::mux_reference_fall() {
    if (outputs_.mux_reset) return;
    const bool request = !outputs_.sel && !pll_q1_ && !en_pll_;
    const bool go = ref_q1_ && !pll_q1_ && !en_pll_;
    ref_q1_ = request;
    en_ref_ = go;
}

void DigitalLoop::mux_loop_fall() {
    if (outputs_.mux_reset) return;
    const bool request = outputs_.sel && !ref_q1_ && !en_ref_;
    const bool go = pll_q1_ && !ref_q1_ && !en_ref_;
    pll_q1_ = request;
    en_pll_ = go;
    mux_ack_update();
}

void DigitalLoop::mux_ack_update() {
    if (!trace("ack").empty() && trace("ack").back().value == en_pll_) return;
    digital_.mux_ack(en_pll_);
    record("ack", en_pll_);
}

void DigitalLoop::output_update() {
    const bool level = (reference_level_ && en_ref_) || (ring_level_ && en_pll_);
    if (level == output_) return;
    if (watching_) {
        const OutputPhase phase{output_since_, time_ - output_since_, output_};
        if (phase.length < shortest_.length) shortest_ = phase;
        if (phase.length < shortest_output_phase) short_phases_.push_back(phase);
    }
    output_ = level;
    output_since_ = time_;
}
