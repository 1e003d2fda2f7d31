#include "blocks.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace {

constexpr double pi = 3.14159265358979323846;

// (1 - exp(-rate t)) / rate, exact as rate goes to 0
double decay_integral(double rate, double time) {
    const double x = rate * time;
    if (std::abs(x) < 1e-8) return time * (1 - x / 2);
    return -std::expm1(-x) / rate;
}

// Jacobi rotations, symmetric 3 x 3
void eigen_symmetric(std::array<std::array<double, 3>, 3> matrix, std::array<double, 3>& values,
                     std::array<std::array<double, 3>, 3>& vectors) {
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j) vectors[i][j] = i == j ? 1 : 0;

    for (int sweep = 0; sweep < 50; ++sweep) {
        double off = 0, scale = 0;
        for (int i = 0; i < 3; ++i)
            for (int j = 0; j < 3; ++j) (i == j ? scale : off) += matrix[i][j] * matrix[i][j];
        if (off <= 1e-30 * scale) break;

        for (int p = 0; p < 2; ++p)
            for (int q = p + 1; q < 3; ++q) {
                if (matrix[p][q] == 0) continue;
                const double theta = (matrix[q][q] - matrix[p][p]) / (2 * matrix[p][q]);
                const double t = (theta >= 0 ? 1 : -1) / (std::abs(theta) + std::sqrt(theta * theta + 1));
                const double c = 1 / std::sqrt(t * t + 1), s = t * c;
                for (int k = 0; k < 3; ++k) {
                    const double kp = matrix[k][p], kq = matrix[k][q];
                    matrix[k][p] = c * kp - s * kq;
                    matrix[k][q] = s * kp + c * kq;
                }
                for (int k = 0; k < 3; ++k) {
                    const double pk = matrix[p][k], qk = matrix[q][k];
                    matrix[p][k] = c * pk - s * qk;
                    matrix[q][k] = s * pk + c * qk;
                }
                for (int k = 0; k < 3; ++k) {
                    const double kp = vectors[k][p], kq = vectors[k][q];
                    vectors[k][p] = c * kp - s * kq;
                    vectors[k][q] = s * kp + c * kq;
                }
            }
    }
    for (int i = 0; i < 3; ++i) values[i] = matrix[i][i];
}

// 5-point Gauss-Legendre on [0, 1]
constexpr std::array<double, 5> gauss_nodes = {0.04691007703066800, 0.23076534494715845, 0.5,
                                               0.76923465505284155, 0.95308992296933200};
constexpr std::array<double, 5> gauss_weights = {0.11846344252809454, 0.23931433524968324, 0.28444444444444444,
                                                 0.23931433524968324, 0.11846344252809454};

}  // namespace

double interpolate(const std::vector<CurveRow>& curve, double x) {
    if (x <= curve.front().x) return curve.front().y;
    if (x >= curve.back().x) return curve.back().y;
    const auto upper = std::upper_bound(curve.begin(), curve.end(), x,
                                        [](double value, const CurveRow& row) { return value < row.x; });
    const auto lower = upper - 1;
    return lower->y + (upper->y - lower->y) * (x - lower->x) / (upper->x - lower->x);
}

// pump

double pump_up(const Params& params, double vout) { return interpolate(params.cp_up, vout); }
double pump_down(const Params& params, double vout) { return interpolate(params.cp_dn, vout); }
double pump_leak(const Params& params, double vout) { return interpolate(params.cp_leak, vout); }

namespace {

// Beyond a vout's phases one pump runs alone, so the charge grows at its DC current.
double curve_charge(const Params& params, const ChargeCurve& curve, double phase) {
    const CurveRow& first = curve.rows.front();
    const CurveRow& last = curve.rows.back();
    if (phase < first.x) return first.y + pump_up(params, curve.vout) * (first.x - phase);
    if (phase > last.x) return last.y - pump_down(params, curve.vout) * (phase - last.x);
    return interpolate(curve.rows, phase);
}

}  // namespace

double pump_charge(const Params& params, double phase, double vout) {
    const auto& curves = params.cp_charge;
    if (vout <= curves.front().vout) return curve_charge(params, curves.front(), phase);
    if (vout >= curves.back().vout) return curve_charge(params, curves.back(), phase);
    size_t upper = 1;
    while (curves[upper].vout < vout) ++upper;
    const ChargeCurve& low = curves[upper - 1];
    const ChargeCurve& high = curves[upper];
    const double weight = (vout - low.vout) / (high.vout - low.vout);
    return curve_charge(params, low, phase) * (1 - weight) + curve_charge(params, high, phase) * weight;
}

// filter

Filter::Filter(const Params& params)
    : capacitance_{params.lpf_c1_f, params.lpf_c2_f, params.lpf_c3_f},
      taps_{params.vlow_v, params.vmid_v, params.vhigh_v},
      preset_conductance_c2_(params.lpf_c2_f / params.preset_tau_s),
      preset_conductance_c3_(params.lpf_c3_f / params.preset_tau_s) {
    const double g2 = 1 / params.lpf_r2_ohm, g3 = 1 / params.lpf_r3_ohm;

    auto modes = [&](double extra2, double extra3) {
        const std::array<std::array<double, 3>, 3> conductance = {{
            {g2 + g3, -g2, -g3},
            {-g2, g2 + extra2, 0},
            {-g3, 0, g3 + extra3},
        }};
        std::array<std::array<double, 3>, 3> scaled;
        for (int i = 0; i < 3; ++i)
            for (int j = 0; j < 3; ++j)
                scaled[i][j] = conductance[i][j] / std::sqrt(capacitance_[i] * capacitance_[j]);
        Modes result;
        eigen_symmetric(scaled, result.rate, result.shape);
        return result;
    };
    open_ = modes(0, 0);
    preset_ = modes(preset_conductance_c2_, preset_conductance_c3_);
}

// Exact for a constant drive: C x' = -G x + u, taken to modes of the symmetric C^-1/2 G C^-1/2.
FilterState Filter::advance(const FilterState& state, const FilterDrive& drive, double time) const {
    const bool preset = drive.preset != 0;
    const Modes& modes = preset ? preset_ : open_;
    std::array<double, 3> input = {drive.current, 0, 0};
    if (preset) {
        const double tap = taps_[drive.preset - 1];
        input[1] = preset_conductance_c2_ * tap;
        input[2] = preset_conductance_c3_ * tap;
    }

    std::array<double, 3> result{};
    for (int k = 0; k < 3; ++k) {
        double mode = 0, forcing = 0;
        for (int i = 0; i < 3; ++i) {
            mode += modes.shape[i][k] * std::sqrt(capacitance_[i]) * state[i];
            forcing += modes.shape[i][k] * input[i] / std::sqrt(capacitance_[i]);
        }
        const double rate = modes.rate[k];
        mode = mode * std::exp(-rate * time) + forcing * decay_integral(rate, time);
        for (int i = 0; i < 3; ++i) result[i] += modes.shape[i][k] * mode / std::sqrt(capacitance_[i]);
    }
    return result;
}

Complex Filter::impedance(double frequency) const {
    const Complex s(0, 2 * pi * frequency);
    Complex sum = 0;
    for (int k = 0; k < 3; ++k)
        sum += open_.shape[2][k] * open_.shape[0][k] / std::sqrt(capacitance_[2] * capacitance_[0]) /
               (s + open_.rate[k]);
    return sum;
}

Complex filter_admittance(const Params& params, double frequency) {
    const Complex s(0, 2 * pi * frequency);
    return s * params.lpf_c1_f + s * params.lpf_c2_f / (1.0 + s * params.lpf_r2_ohm * params.lpf_c2_f) +
           s * params.lpf_c3_f / (1.0 + s * params.lpf_r3_ohm * params.lpf_c3_f);
}

Complex filter_impedance(const Params& params, double frequency) {
    const Complex s(0, 2 * pi * frequency);
    return 1.0 / filter_admittance(params, frequency) / (1.0 + s * params.lpf_r3_ohm * params.lpf_c3_f);
}

Complex filter_resistor_transfer(const Params& params, int resistor, double frequency) {
    const Complex s(0, 2 * pi * frequency);
    const double g2 = 1 / params.lpf_r2_ohm, g3 = 1 / params.lpf_r3_ohm;
    Complex matrix[3][4] = {
        {s * params.lpf_c1_f + g2 + g3, -g2, -g3, 0},
        {-g2, s * params.lpf_c2_f + g2, 0, 0},
        {-g3, 0, s * params.lpf_c3_f + g3, 0},
    };
    // unit source in series with the resistor, seen as a pair of injected currents
    if (resistor == 2) {
        matrix[0][3] = g2;
        matrix[1][3] = -g2;
    } else {
        matrix[0][3] = g3;
        matrix[2][3] = -g3;
    }
    for (int pivot = 0; pivot < 3; ++pivot)
        for (int row = pivot + 1; row < 3; ++row) {
            const Complex factor = matrix[row][pivot] / matrix[pivot][pivot];
            for (int column = pivot; column < 4; ++column) matrix[row][column] -= factor * matrix[pivot][column];
        }
    Complex solution[3];
    for (int row = 2; row >= 0; --row) {
        Complex sum = matrix[row][3];
        for (int column = row + 1; column < 3; ++column) sum -= matrix[row][column] * solution[column];
        solution[row] = sum / matrix[row][row];
    }
    return solution[2];
}

// ring

double ring_frequency(const Params& params, int band, double vctrl) {
    return interpolate(params.ring_freq.at(band), vctrl);
}

// Central difference over 25 mV, so that a table breakpoint gives the mean of its two slopes.
double ring_gain(const Params& params, int band, double vctrl) {
    const double step = 0.025;
    return (ring_frequency(params, band, vctrl + step) - ring_frequency(params, band, vctrl - step)) / (2 * step);
}

std::optional<double> lock_voltage(const Params& params, int band, double frequency) {
    const auto& curve = params.ring_freq.at(band);
    for (size_t i = 1; i < curve.size(); ++i) {
        const double f0 = curve[i - 1].y, f1 = curve[i].y;
        if ((frequency - f0) * (frequency - f1) <= 0 && f0 != f1)
            return curve[i - 1].x + (curve[i].x - curve[i - 1].x) * (frequency - f0) / (f1 - f0);
    }
    return std::nullopt;
}

double ring_cycles(const Params& params, const Filter& filter, const FilterState& state, const FilterDrive& drive,
                   int band, double time) {
    if (time <= 0) return 0;
    double sum = 0;
    for (size_t i = 0; i < gauss_nodes.size(); ++i)
        sum += gauss_weights[i] *
               ring_frequency(params, band, filter.advance(state, drive, gauss_nodes[i] * time)[2]);
    return sum * time;
}

std::optional<double> ring_crossing(const Params& params, const Filter& filter, const FilterState& state,
                                    const FilterDrive& drive, int band, double cycles, double horizon) {
    if (cycles <= 0) return 0.0;
    if (ring_cycles(params, filter, state, drive, band, horizon) < cycles) return std::nullopt;

    double low = 0, high = horizon;
    double time = std::clamp(cycles / ring_frequency(params, band, state[2]), 0.0, horizon);
    for (int iteration = 0; iteration < 60; ++iteration) {
        const double error = ring_cycles(params, filter, state, drive, band, time) - cycles;
        if (std::abs(error) < 1e-9) break;
        (error > 0 ? high : low) = time;
        double next = time - error / ring_frequency(params, band, filter.advance(state, drive, time)[2]);
        if (!(next > low && next < high)) next = (low + high) / 2;
        time = next;
    }
    return time;
}

// divider

int divider_modulus(int p) { return 8 + p; }

// regulator

// Each step is a first-order response that reaches 1% in step_settling, and the staircase has settled once the
// tails of all its steps together are under 1% of one step.
double regulator_settled(const std::vector<double>& steps, double step_settling) {
    const double tau = step_settling / std::log(100.0);
    double tails = 0;
    for (double step : steps) tails += std::exp((step - steps.back()) / tau);
    return steps.back() + tau * std::log(100 * tails);
}

// linear loop

LoopPoint loop_point(const Params& params, int band, double ratio) {
    const double target = ratio * params.fref_hz;
    const auto vctrl = lock_voltage(params, band, target);
    if (!vctrl) throw std::runtime_error("band " + std::to_string(band) + " cannot reach " +
                                         std::to_string(target / 1e6) + " MHz");
    LoopPoint point;
    // The pump's gain is the slope of its transient charge against phase, which short pulses lift above the DC
    // current, so the linear loop takes the charge table over +-1 ns rather than cp_up and cp_dn.
    point.pump_current = (pump_charge(params, -1e-9, *vctrl) - pump_charge(params, 1e-9, *vctrl)) / 2e-9;
    point.ring_gain = ring_gain(params, band, *vctrl);
    point.ratio = ratio;
    point.fref = params.fref_hz;
    return point;
}

// Icp / 2pi, 2pi Kvco / s and 1 / N, with half a reference period of sampling delay
Complex open_loop(const Params& params, const LoopPoint& point, double frequency) {
    const Complex s(0, 2 * pi * frequency);
    const Complex delay = std::exp(-s * 0.5 / point.fref);
    return point.pump_current * point.ring_gain * filter_impedance(params, frequency) * delay / (point.ratio * s);
}

double crossover(const Params& params, const LoopPoint& point) {
    double low = 1e3;
    if (std::abs(open_loop(params, point, low)) < 1) throw std::runtime_error("loop gain below 1 at 1 kHz");
    double high = low;
    while (std::abs(open_loop(params, point, high)) >= 1) {
        low = high;
        high *= 1.05;
        if (high > 1e9) throw std::runtime_error("no crossover below 1 GHz");
    }
    for (int iteration = 0; iteration < 60; ++iteration) {
        const double middle = std::sqrt(low * high);
        (std::abs(open_loop(params, point, middle)) >= 1 ? low : high) = middle;
    }
    return std::sqrt(low * high);
}

// Phase unwrapped term by term, so that the delay can take it past -180 degrees.
double phase_margin(const Params& params, const LoopPoint& point) {
    const double frequency = crossover(params, point);
    const double phase = -std::arg(filter_admittance(params, frequency)) -
                         std::atan(2 * pi * frequency * params.lpf_r3_ohm * params.lpf_c3_f) - pi / 2 -
                         2 * pi * frequency * 0.5 / point.fref;
    return 180 + phase * 180 / pi;
}

ClosedLoop closed_loop(const Params& params, const LoopPoint& point) {
    auto transfer = [&](double frequency) {
        const Complex gain = open_loop(params, point, frequency);
        return std::abs(gain / (1.0 + gain));
    };
    // the type-2 loop's gain is 1 + (f / fn)^2 far below the crossover, so start well below it
    const double start = crossover(params, point) / 1e5;
    const double level = transfer(start);
    const double edge = level / std::sqrt(2.0);

    // 0.1% steps up to the first fall through the edge, then bisection
    double peak = level, low = start, high = start;
    while (true) {
        low = high;
        high *= 1.001;
        if (high > 1e9) throw std::runtime_error("closed loop does not fall 3 dB below 1 GHz");
        const double gain = transfer(high);
        if (gain < edge) break;
        peak = std::max(peak, gain);
    }
    for (int iteration = 0; iteration < 60; ++iteration) {
        const double middle = std::sqrt(low * high);
        (transfer(middle) >= edge ? low : high) = middle;
    }
    return {std::sqrt(low * high), 20 * std::log10(peak / level)};
}

Complex pump_time(const LoopPoint& point, const SupplyParts& parts) {
    return -parts.pump / point.pump_current;
}

// The loop takes out the ring's own deviation as the error transfer does, and follows the phase error at the PFD,
// reference delay minus divider delay plus the pump's part, as the closed-loop transfer does; the output path adds
// its own.
Complex supply_deviation(const Params& params, const LoopPoint& point, double frequency, const SupplyParts& parts) {
    const Complex gain = open_loop(params, point, frequency);
    return parts.ring / (1.0 + gain) + parts.output +
           (parts.reference - parts.divider + pump_time(point, parts)) * gain / (1.0 + gain);
}

void Worst::offer(double value, double label) {
    if (empty_ || (larger_is_worse_ ? value > value_ : value < value_)) {
        value_ = value;
        label_ = label;
        empty_ = false;
    }
}
