#include "loop.h"

#include <stdexcept>

Loop::Loop(const Params& params, const Filter& filter, const RunSetup& setup)
    : params_(params),
      filter_(filter),
      setup_(setup),
      logic_(setup.logic),
      period_(1 / params.fref_hz),
      crossing_(setup.seed) {
    logic_.reset();
    outputs_ = logic_.outputs();

    if (setup_.logic.fast_relock) {
        // ring running from release, first reference edge ref_lead before the first divider edge
        state_ = {setup_.vctrl, setup_.vctrl, setup_.vctrl};
        ring_start();
        const double divider_first =
            divider_first_count / ring_frequency(params_, outputs_.band, setup_.vctrl) + params_.div_delay_s;
        const double reference_first = divider_first - setup_.ref_lead;
        if (reference_first <= 0) throw std::runtime_error("the first reference edge would come before reset release");
        next_rise_ = reference_first;
        next_fall_ = reference_first + period_ / 2;
    } else {
        next_rise_ = period_ / 2 + params_.refbuf_delay_s;
        next_fall_ = period_ + params_.refbuf_delay_s;
        state_ = {params_.vmid_v, params_.vmid_v, params_.vmid_v};
    }
    update_drive();
}

void Loop::update_drive() {
    drive_.preset = outputs_.preset;
    drive_.current = pfd_.current(params_, state_[0], outputs_.cp_hold);
}

void Loop::advance(double step) {
    if (step <= 0) return;
    pfd_.integrate(drive_.current, step, outputs_.cp_hold);
    state_ = filter_.advance(state_, drive_, step);
    time_ += step;
}

void Loop::ring_start() {
    ring_running_ = true;
    ring_phase_ = 0;
    count_ = divider_first_count;
    next_code_ = outputs_.p;
    output_high_ = false;
}

void Loop::run(long limit, const std::function<bool(const Loop&)>& until) {
    enum class Event { step, rise, fall, divider_rise, divider_fall, reset, flush, ring };

    while (periods_ < limit) {
        double next = time_ + longest_step;
        Event event = Event::step;
        auto consider = [&](double when, Event kind) {
            if (when < next) {
                next = when;
                event = kind;
            }
        };
        consider(next_rise_, Event::rise);
        consider(next_fall_, Event::fall);
        consider(divider_rise_, Event::divider_rise);
        consider(divider_fall_, Event::divider_fall);
        consider(pfd_.reset_end(), Event::reset);
        consider(crossing_.delivery(), Event::flush);
        if (!ring_running_) consider(ring_start_, Event::ring);

        // divider output falling or its count ending before the next event
        if (ring_running_) {
            const double horizon = next - time_;
            const double target = output_high_ ? divider_high_cycles : count_;
            const double cycles = ring_cycles(params_, filter_, state_, drive_, outputs_.band, horizon);
            if (ring_phase_ + cycles >= target) {
                const auto end =
                    ring_crossing(params_, filter_, state_, drive_, outputs_.band, target - ring_phase_, horizon);
                advance(end.value_or(horizon));
                if (output_high_) {
                    ring_phase_ = divider_high_cycles;
                    output_high_ = false;
                    divider_fall_ = time_ + params_.div_delay_s;
                } else {
                    // p presented after divider edge k sets the period from edge k + 2
                    ring_total_ += count_;
                    ring_phase_ = 0;
                    count_ = divider_modulus(next_code_);
                    next_code_ = outputs_.p;
                    output_high_ = true;
                    if (divider_rise_ != never) throw std::runtime_error("divider count ended within its delay");
                    divider_rise_ = time_ + params_.div_delay_s;
                }
                update_drive();
                continue;
            }
            ring_phase_ += cycles;
        }
        advance(next - time_);

        bool updated = false;
        switch (event) {
        case Event::step: break;
        case Event::rise: reference_rise(); break;
        case Event::fall: reference_fall(); break;
        case Event::divider_rise: divider_rise(); break;
        case Event::divider_fall: divider_fall(); break;
        case Event::reset: pfd_.reset_done(); break;
        case Event::flush:
            flush_logic();
            updated = true;
            break;
        case Event::ring: ring_start(); break;
        }
        update_drive();
        if (updated && until && until(*this)) return;
    }
}

void Loop::reference_rise() {
    const double nominal = time_;
    next_rise_ = nominal + period_;
    ++periods_;
    if (nominal - params_.refbuf_delay_s >= setup_.stop_reference) {
        if (!freeze_time_) ++missed_edges_;
        return;
    }

    reference_edges_.push_back({time_, state_[2], ring_total_ + ring_phase_});
    pfd_.reference_edge(params_, time_, state_[0], outputs_.cp_hold);
    crossing_.add(time_, Clock::reference, true);
}

void Loop::reference_fall() {
    const double nominal = time_;
    next_fall_ = nominal + period_;
    if (nominal - params_.refbuf_delay_s >= setup_.stop_reference) return;
    crossing_.add(time_, Clock::reference, false);
}

void Loop::divider_fall() {
    divider_fall_ = never;
    crossing_.add(time_, Clock::divider, false);
}

void Loop::divider_rise() {
    divider_rise_ = never;
    divider_edges_.push_back(time_);
    pfd_.divider_edge(params_, time_, state_[0], outputs_.cp_hold);
    crossing_.add(time_, Clock::divider, true);
}

void Loop::flush_logic() {
    const double edge_time = crossing_.first_edge();
    bool divider_edge = false;
    double last_reference = -1;
    for (const auto& edge : crossing_.deliver()) {
        if (edge.clock == Clock::reference) {
            logic_.ref_clock(edge.level);
            if (edge.level) last_reference = edge.time;
        } else {
            logic_.div_clock(edge.level);
            divider_edge = divider_edge || edge.level;
        }
    }

    // The clock mux is modelled by its ack alone, which follows sel on the next divider edge.
    if (divider_edge && mux_ack_ != outputs_.sel) {
        mux_ack_ = outputs_.sel;
        logic_.mux_ack(mux_ack_);
    }

    const LogicOutputs previous = outputs_;
    outputs_ = logic_.outputs();
    if (outputs_.cp_hold) pfd_.hold();
    if (outputs_.band_fail && !previous.band_fail) throw std::runtime_error("band search failed");

    // Soft-start steps come on reference edges, and the ring runs once the regulator has settled at code 7.
    if (!setup_.logic.fast_relock && outputs_.ss > previous.ss && last_reference >= 0) {
        regulator_steps_.push_back(last_reference);
        if (outputs_.ss == 7) ring_start_ = regulator_settled(regulator_steps_, params_.reg_step_s);
    }

    if (!outputs_.cp_hold && previous.cp_hold && !closed_time_) {
        closed_time_ = edge_time;
        closed_band_ = outputs_.band;
    }
    if (outputs_.lock && !previous.lock && !lock_time_) lock_time_ = edge_time;
    if (outputs_.cp_hold && outputs_.ref_lost && !freeze_time_ && edge_time >= setup_.stop_reference)
        freeze_time_ = edge_time;
}
