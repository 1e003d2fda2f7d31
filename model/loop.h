// Event-driven loop around the logic
#pragma once

#include <cstdint>
#include <functional>
#include <optional>
#include <vector>

#include "blocks.h"
#include "logic.h"
#include "params.h"
#include "pfd.h"

struct RunSetup {
    LogicConfig logic;

    // fast relock only: filter nodes at vctrl, first reference edge ref_lead before the first divider edge
    double vctrl = 0;
    double ref_lead = 0;

    double stop_reference = never;  // ref_in stops here and holds its level
    uint64_t seed = 1;
};

struct ReferenceEdge {
    double time;         // ref_clk rising edge, at the PFD input
    double vctrl;
    double ring_cycles;  // ring cycles since the ring started
};

class Loop {
public:
    Loop(const Params& params, const Filter& filter, const RunSetup& setup);

    // Runs until `limit` reference periods have passed since reset release, or `until` holds after a logic update.
    void run(long limit, const std::function<bool(const Loop&)>& until = {});

    double time() const { return time_; }
    long reference_periods() const { return periods_; }
    const LogicOutputs& outputs() const { return outputs_; }
    const std::vector<ReferenceEdge>& reference_edges() const { return reference_edges_; }
    const std::vector<double>& divider_edges() const { return divider_edges_; }
    const FilterState& filter_state() const { return state_; }

    std::optional<double> lock_time() const { return lock_time_; }
    std::optional<double> closed_time() const { return closed_time_; }  // cp_hold first released
    std::optional<double> freeze_time() const { return freeze_time_; }  // cp_hold with ref_lost
    int closed_band() const { return closed_band_; }
    int missed_reference_edges() const { return missed_edges_; }  // up to the freeze

private:
    void advance(double step);
    void update_drive();
    void reference_rise();
    void reference_fall();
    void divider_rise();
    void divider_fall();
    void ring_start();
    void flush_logic();

    const Params& params_;
    const Filter& filter_;
    RunSetup setup_;
    Logic logic_;
    LogicOutputs outputs_;

    double time_ = 0;
    long periods_ = 0;
    FilterState state_{};
    FilterDrive drive_;

    // reference schedule at the PFD input
    double period_;
    double next_rise_ = never;
    double next_fall_ = never;

    Pfd pfd_;

    // ring and divider
    bool ring_running_ = false;
    double ring_start_ = never;
    std::vector<double> regulator_steps_;
    double ring_phase_ = 0;   // cycles into the divider count
    double ring_total_ = 0;   // completed counts
    int count_ = 0;           // ring cycles of the period running
    int next_code_ = 0;       // p registered for the period after it
    bool output_high_ = false;
    double divider_rise_ = never;
    double divider_fall_ = never;
    bool mux_ack_ = false;

    ClockCrossing crossing_;

    std::vector<ReferenceEdge> reference_edges_;
    std::vector<double> divider_edges_;
    std::optional<double> lock_time_, closed_time_, freeze_time_;
    int closed_band_ = -1;
    int missed_edges_ = 0;
};
