// PFD, pump and the crossing of clock edges into the logic
#pragma once

#include <cstdint>
#include <limits>
#include <random>
#include <vector>

#include "params.h"

constexpr double never = std::numeric_limits<double>::infinity();

// Setup and hold window of the flops that sample the other clock.
constexpr double sample_window = 100e-12;

// Events are never further apart than this, so the pump's DC current follows its output voltage.
constexpr double longest_step = 5e-9;

// UP and DN flops with their reset pulse, and the pump current they select
class Pfd {
public:
    void reference_edge(const Params& params, double time, double vout, bool hold);
    void divider_edge(const Params& params, double time, double vout, bool hold);
    void reset_done();
    void hold();  // cp_hold seen set
    void integrate(double current, double step, bool hold);  // charge of a pump running alone

    double current(const Params& params, double vout, bool hold) const;
    double reset_end() const { return reset_end_; }

private:
    void start_pulse(double vout, bool hold);
    void both_on(const Params& params, double time, double vout);

    bool up_ = false, down_ = false, resetting_ = false;
    double up_time_ = 0, down_time_ = 0;
    double reset_end_ = never;
    double pulse_vout_ = 0;
    double pulse_charge_ = 0;  // delivered since the first edge of the pulse
    bool pulse_held_ = false;  // cp_hold set during part of the pulse
    double reset_current_ = 0;
};

enum class Clock { reference, divider };

struct ClockEdge {
    double time;
    Clock clock;
    bool level;
};

// Every clock edge reaches the logic sample_window after the first edge still waiting, and edges of the two
// clocks within that window reach it in an order drawn from a fixed-seed generator.
class ClockCrossing {
public:
    explicit ClockCrossing(uint64_t seed) : random_(seed) {}

    void add(double time, Clock clock, bool level);
    double first_edge() const { return pending_.empty() ? never : pending_.front().time; }
    double delivery() const { return delivery_; }
    std::vector<ClockEdge> deliver();  // in the order the logic sees them

private:
    std::mt19937_64 random_;
    std::vector<ClockEdge> pending_;
    double delivery_ = never;
};
