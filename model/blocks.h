// Block equations of the loop model
#pragma once

#include <array>
#include <complex>
#include <optional>
#include <vector>

#include "params.h"

using Complex = std::complex<double>;

double interpolate(const std::vector<CurveRow>& curve, double x);

// pump, currents in amps, charge in coulombs, signs as in params.h
double pump_up(const Params& params, double vout);
double pump_down(const Params& params, double vout);
double pump_leak(const Params& params, double vout);
double pump_charge(const Params& params, double phase, double vout);

// filter nodes: pump output (C1), C2 top, vctrl (C3)
using FilterState = std::array<double, 3>;

struct FilterDrive {
    double current = 0;  // into the pump output node
    int preset = 0;      // preset[1:0] from the logic
};

class Filter {
public:
    explicit Filter(const Params& params);

    FilterState advance(const FilterState& state, const FilterDrive& drive, double time) const;
    Complex impedance(double frequency) const;  // vctrl over pump current, from the modes

private:
    struct Modes {
        std::array<double, 3> rate;                  // eigenvalues of C^-1/2 G C^-1/2, 1/s
        std::array<std::array<double, 3>, 3> shape;  // eigenvectors as columns
    };
    Modes open_;
    Modes preset_;
    std::array<double, 3> capacitance_;
    std::array<double, 3> taps_;  // vlow, vmid, vhigh
    double preset_conductance_c2_;
    double preset_conductance_c3_;
};

Complex filter_admittance(const Params& params, double frequency);  // at the pump output
Complex filter_impedance(const Params& params, double frequency);  // closed form, vctrl over pump current

// vctrl over a noise voltage in series with R2 (resistor 2) or R3 (resistor 3)
Complex filter_resistor_transfer(const Params& params, int resistor, double frequency);

// ring
double ring_frequency(const Params& params, int band, double vctrl);
double ring_gain(const Params& params, int band, double vctrl);  // Hz/V
std::optional<double> lock_voltage(const Params& params, int band, double frequency);

// ring cycles over `time` with the filter moving from `state` under `drive`
double ring_cycles(const Params& params, const Filter& filter, const FilterState& state, const FilterDrive& drive,
                   int band, double time);

// time within `horizon` at which the ring has run `cycles` more cycles, if it gets there
std::optional<double> ring_crossing(const Params& params, const Filter& filter, const FilterState& state,
                                    const FilterDrive& drive, int band, double cycles, double horizon);

// divider
int divider_modulus(int p);

// The divider's start state gives its first edge on the seventh ring cycle, and its output stays high for
// four ring cycles, as in the transistor mmd.
constexpr int divider_first_count = 7;
constexpr int divider_high_cycles = 4;

// regulator: time at which the soft-start steps so far, ending at steps.back(), have settled
double regulator_settled(const std::vector<double>& steps, double step_settling);

// linear loop at one operating point
struct LoopPoint {
    double pump_current;  // A
    double ring_gain;     // Hz/V
    double ratio;         // N
    double fref;          // Hz
};

LoopPoint loop_point(const Params& params, int band, double ratio);  // throws if the band cannot reach N fref
Complex open_loop(const Params& params, const LoopPoint& point, double frequency);
double crossover(const Params& params, const LoopPoint& point);
double phase_margin(const Params& params, const LoopPoint& point);

// G / (1 + G) from the reference phase to the output phase, against its value far below the crossover
struct ClosedLoop {
    double bandwidth;   // Hz, where it first falls 3 dB
    double peaking_db;  // its largest gain below that
};

ClosedLoop closed_loop(const Params& params, const LoopPoint& point);

// Time deviations at one supply ripple frequency, as complex amplitudes in seconds (late edges positive, all
// on the same phase reference)
struct SupplyParts {
    Complex ring;       // ring buffer output with vctrl held, open loop
    Complex output;     // delay from the ring buffer output to clk_out
    Complex divider;    // delay from the ring buffer output to div_out
    Complex reference;  // delay from ref_in to ref_clk
    Complex pump;       // net charge a reference cycle into the filter from the PFD and pump, coulombs (UP positive)
};

// output time deviation with the loop closed
Complex supply_deviation(const Params& params, const LoopPoint& point, double frequency, const SupplyParts& parts);

// the pump's part alone, as a time at the PFD: a charge Q a cycle acts as the reference Q / Icp early
Complex pump_time(const LoopPoint& point, const SupplyParts& parts);

// worst of a set of labelled figures
class Worst {
public:
    explicit Worst(bool larger_is_worse) : larger_is_worse_(larger_is_worse) {}
    void offer(double value, double label);
    bool empty() const { return empty_; }
    double value() const { return value_; }
    double label() const { return label_; }

private:
    bool larger_is_worse_;
    bool empty_ = true;
    double value_ = 0;
    double label_ = 0;
};
