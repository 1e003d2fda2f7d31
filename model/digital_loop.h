// Event-driven loop around pll_digital, with the register bus and the clock mux
#pragma once

#include <array>
#include <cstdint>
#include <functional>
#include <string>
#include <vector>

#include "blocks.h"
#include "digital.h"
#include "loop.h"
#include "params.h"
#include "pfd.h"

// shortest output phase allowed while the mux switches
constexpr double shortest_output_phase = 0.5e-9;

struct Change {
    double time;
    int value;
};

// a phase of the mux output shorter than the bound, or the shortest one seen
struct OutputPhase {
    double start = 0;
    double length = never;
    bool high = false;
};

class DigitalLoop {
public:
    DigitalLoop(const Params& params, uint64_t seed);

    // register bus, one transfer at a time, each call returning once its transfer has completed
    bool write(int address, uint32_t data);        // pslverr
    uint32_t read(int address, bool* error = nullptr);
    bool bus_ready_seen_low() const { return ready_low_; }

    // runs to `end`, or until `stop` holds after an event
    void run_until(double end, const std::function<bool()>& stop = {});
    void run_for(double time) { run_until(time_ + time); }

    // disturbances from now on
    void scale_ring(double factor);         // every band's frequency
    void reference_present(bool present);   // ref_in stops holding its level, or returns

    // output phases are judged only while watched
    void watch_output(bool on);
    const OutputPhase& shortest_phase() const { return shortest_; }
    const std::vector<OutputPhase>& short_phases() const { return short_phases_; }

    double time() const { return time_; }
    double reference_period() const { return period_; }
    const DigitalOutputs& outputs() const { return outputs_; }
    bool ack() const { return en_pll_; }
    bool ring_running() const { return ring_running_; }
    double ring_stopped_at() const { return ring_stopped_at_; }
    double ring_cycles_total() const { return phase_; }
    double vctrl() const { return state_[2]; }

    // nominal ref_in rising edge times, present or not
    double first_reference_rise(double from) const;

    // changes of the logic's outputs and the mux ack, by name: sel, ack, ss, mux_reset, cp_hold, preset, band
    const std::vector<Change>& trace(const std::string& name) const;
    double first_change(const std::string& name, int value, double from) const;  // never if none

private:
    void step();
    void advance(double step);
    void update_drive();
    void bus_edge();
    void reference_rise();
    void reference_fall();
    void divider_rise();
    void divider_fall();
    void ring_edge();
    void ring_start();
    void ring_stop();
    void flush_logic();
    void logic_changed(double reference_edge);
    void mux_reference_fall();
    void mux_loop_fall();
    void mux_ack_update();
    void output_update();
    void record(const std::string& name, int value);
    bool reference_at(double ref_clk_time) const;

    Params params_;
    std::array<std::vector<CurveRow>, 8> ring_rows_;
    Filter filter_;
    Digital digital_;
    DigitalOutputs outputs_;

    double time_ = 0;
    double period_;
    FilterState state_{};
    FilterDrive drive_;

    // reference, at the PFD input; ref_in is missing from reference_off_ to reference_on_
    double next_rise_ = never;
    double next_fall_ = never;
    double reference_off_ = never;
    double reference_on_ = never;
    bool reference_level_ = false;

    Pfd pfd_;

    // regulator and ring; the ring's output rises at each half cycle and falls at each whole one
    std::vector<double> regulator_steps_;
    double ring_start_ = never;
    double ring_stop_ = never;
    double ring_stopped_at_ = never;
    bool ring_running_ = false;
    bool ring_level_ = false;
    double phase_ = 0;   // ring cycles since the first start
    long halves_ = 0;    // half cycles completed

    // divider
    double count_end_ = never;  // ring phase at which the count ends
    double high_end_ = never;   // ring phase at which the output falls
    int count_ = 0;
    int next_code_ = 0;
    double divider_rise_ = never;
    double divider_fall_ = never;

    // clock mux: two falling-edge flops a side, cleared by mux_reset
    bool ref_q1_ = false, en_ref_ = false, pll_q1_ = false, en_pll_ = false;
    bool output_ = false;
    double output_since_ = 0;
    bool watching_ = false;
    OutputPhase shortest_;
    std::vector<OutputPhase> short_phases_;

    ClockCrossing crossing_;

    // register bus
    enum class BusPhase { idle, requested, setup, access, done };
    double next_bus_edge_;
    bool bus_level_ = false;
    BusPhase bus_phase_ = BusPhase::idle;
    BusDrive bus_drive_;
    uint32_t bus_data_ = 0;
    bool bus_error_ = false;
    bool ready_low_ = false;

    std::vector<std::pair<std::string, std::vector<Change>>> traces_;
};
