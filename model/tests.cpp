#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "blocks.h"
#include "params.h"
#include "spectrum.h"

namespace {

constexpr double pi = 3.14159265358979323846;

struct Failure {
    std::string message;
};

std::vector<std::pair<std::string, std::function<void()>>>& tests() {
    static std::vector<std::pair<std::string, std::function<void()>>> registry;
    return registry;
}

struct Register {
    Register(const char* name, std::function<void()> body) { tests().emplace_back(name, std::move(body)); }
};

std::map<std::string, std::string> options;

void near(double actual, double expected, double tolerance, const std::string& what) {
    if (!(std::abs(actual - expected) <= tolerance)) {
        std::ostringstream text;
        text.precision(10);
        text << what << " = " << actual << ", expected " << expected << " +- " << tolerance;
        throw Failure{text.str()};
    }
}

void check(bool condition, const std::string& what) {
    if (!condition) throw Failure{what};
}

void throws(const std::function<void()>& body, const std::string& fragment) {
    try {
        body();
    } catch (const std::exception& error) {
        if (std::string(error.what()).find(fragment) == std::string::npos)
            throw Failure{std::string("message '") + error.what() + "' lacks '" + fragment + "'"};
        return;
    }
    throw Failure{"no error, expected one with '" + fragment + "'"};
}

std::string cases(const std::string& name) { return options["root"] + "/tests/cases/model/" + name; }

const Params& typical() {
    static const Params params = read_params(cases("params_tt.txt"));
    return params;
}

#define TEST(name)                                   \
    void name();                                     \
    const Register name##_registered(#name, name);   \
    void name()

// filter

TEST(filter_impedance_matches_closed_form) {
    const Params& params = typical();
    const Filter filter(params);
    for (double frequency : {1e3, 1e5, 1e6, 2e7}) {
        const Complex modes = filter.impedance(frequency);
        const Complex closed = filter_impedance(params, frequency);
        near(std::abs(modes - closed) / std::abs(closed), 0, 1e-9, "difference at " + std::to_string(frequency));
    }
    // integrator below the zero, R2 and C1 near the crossover
    const double total = params.lpf_c1_f + params.lpf_c2_f + params.lpf_c3_f;
    const Complex low = filter_impedance(params, 100);
    near(low.imag() * 2 * pi * 100 * total, -1, 1e-3, "Im Z(100 Hz) * w Ctot");
    near(std::abs(filter_impedance(params, 1e6)), 6.04e3, 0.05e3, "|Z(1 MHz)|");
}

TEST(filter_charge_step) {
    const Params& params = typical();
    const Filter filter(params);
    const double charge = 100e-15, start = 0.6;
    FilterState state{start, start, start};
    state = filter.advance(state, {charge / 1e-12, 0}, 1e-12);
    near(state[0] - start, charge / params.lpf_c1_f, 1e-3 * charge / params.lpf_c1_f, "pump node just after");
    near(state[1] - start, 0, 1e-6, "C2 node just after");

    const FilterState middle = filter.advance(state, {0, 0}, 50e-9);
    const double held = params.lpf_c1_f * (middle[0] - start) + params.lpf_c2_f * (middle[1] - start) +
                        params.lpf_c3_f * (middle[2] - start);
    near(held, charge, 1e-6 * charge, "charge held at 50 ns");

    const FilterState late = filter.advance(state, {0, 0}, 100e-6);
    const double total = params.lpf_c1_f + params.lpf_c2_f + params.lpf_c3_f;
    for (int node = 0; node < 3; ++node)
        near(late[node] - start, charge / total, 1e-6 * charge / total, "node " + std::to_string(node) + " settled");
}

TEST(filter_presets_pull_to_taps) {
    const Params& params = typical();
    const Filter filter(params);
    const double taps[] = {params.vlow_v, params.vmid_v, params.vhigh_v};
    for (int preset = 1; preset <= 3; ++preset) {
        const FilterState state = filter.advance({0.6, 0.6, 0.6}, {0, preset}, 20 * params.preset_tau_s);
        for (int node = 0; node < 3; ++node) near(state[node], taps[preset - 1], 1e-4, "preset node");
    }
    // C2 alone would fall to 1/e in one time constant; R2 to C1 slows it a little
    const FilterState one = filter.advance({1.25, 1.25, 1.25}, {0, 2}, params.preset_tau_s);
    near((one[1] - params.vmid_v) / (1.25 - params.vmid_v), std::exp(-1.0), 0.03, "C2 after one time constant");
}

// ring and divider

TEST(ring_frequency_table) {
    const Params& params = typical();
    near(ring_frequency(params, 7, 1.25), 790e6 * (1 + 0.55 * 0.45), 1e3, "band 7 at 1.25 V");
    near(ring_frequency(params, 0, 0.35), 278e6 * (1 - 0.55 * 0.45), 1e3, "band 0 at 0.35 V");
    near(ring_gain(params, 4, 0.8), 0.55 * 480e6, 1e3, "band 4 gain");
    near(*lock_voltage(params, 4, 491.52e6), 0.8 + (491.52 / 480 - 1) / 0.55, 1e-9, "lock voltage");
    check(!lock_voltage(params, 0, 600e6), "band 0 reaches 600 MHz");
}

TEST(ring_phase_at_known_vctrl) {
    const Params& params = typical();
    const Filter filter(params);
    const FilterState state{0.8, 0.8, 0.8};
    near(ring_cycles(params, filter, state, {}, 4, 10e-9), 4.8, 1e-9, "cycles in 10 ns at 480 MHz");
    near(ring_cycles(params, filter, state, {}, 2, 10e-9), 3.65, 1e-9, "cycles in 10 ns at 365 MHz");

    // vctrl rising under a constant current, against a fine midpoint sum
    const FilterDrive drive{50e-6, 0};
    double sum = 0;
    const int steps = 20000;
    const double time = 20e-9;
    for (int i = 0; i < steps; ++i)
        sum += ring_frequency(params, 4, filter.advance(state, drive, (i + 0.5) * time / steps)[2]) * time / steps;
    near(ring_cycles(params, filter, state, drive, 4, time), sum, 1e-6, "cycles with vctrl moving");
    check(sum > 9.6 + 0.01, "ring faster as the pump charges");
}

TEST(divider_count) {
    const Params& params = typical();
    const Filter filter(params);
    const FilterState state{0.8, 0.8, 0.8};
    for (int p = 0; p < 8; ++p) check(divider_modulus(p) == 8 + p, "modulus of p = " + std::to_string(p));
    const auto end = ring_crossing(params, filter, state, {}, 4, divider_modulus(2), 40e-9);
    check(bool(end), "count of 10 ends within 40 ns");
    near(*end, 10 / 480e6, 1e-15, "10 cycles at 480 MHz");
    const auto partial = ring_crossing(params, filter, state, {}, 4, divider_modulus(6) - 3.5, 40e-9);
    near(*partial, 10.5 / 480e6, 1e-15, "remaining 10.5 cycles");
    check(!ring_crossing(params, filter, state, {}, 4, divider_modulus(7), 20e-9), "15 cycles within 20 ns");
}

TEST(regulator_steps_compose) {
    near(regulator_settled({1e-6}, 300e-9), 1.3e-6, 1e-15, "one step");
    near(regulator_settled({0, 0.5e-6, 1e-6}, 300e-9), 1.3e-6, 0.1e-9, "steps 0.5 us apart");
    // two steps at once are twice the step, so they need one more 1% of settling
    near(regulator_settled({1e-6, 1e-6}, 300e-9), 1e-6 + 300e-9 * (1 + std::log(2.0) / std::log(100.0)), 1e-15,
         "two steps together");
}

// pump

TEST(pump_charge_sign_and_extrapolation) {
    const Params& params = typical();
    near(pump_charge(params, -1e-9, 0.8), 50e-15, 1e-20, "reference leads by 1 ns");
    near(pump_charge(params, 1e-9, 0.8), -50e-15, 1e-20, "divider leads by 1 ns");
    near(pump_charge(params, 0, 0.8), 0, 1e-20, "zero phase");
    near(pump_charge(params, -3e-9, 0.6), 150e-15, 1e-20, "beyond the table, UP alone");
    near(pump_charge(params, 4e-9, 0.6), -200e-15, 1e-20, "beyond the table, DN alone");
}

TEST(pump_charge_interpolation) {
    Params params = typical();
    // bilinear in vout and phase, so the interpolation must be exact between rows
    auto charge = [](double vout, double phase) { return -40e-6 * phase * (1 + vout) + 2e-15 * vout - 1e-15; };
    params.cp_charge.clear();
    for (double vout : {0.35, 0.8, 1.25}) {
        // measured phases differ a little from one vout to the next
        ChargeCurve curve{vout, {}};
        for (int k = -4; k <= 4; ++k) {
            const double phase = k * 0.5e-9 + (k == 0 ? 0 : 0.02e-9 * vout);
            curve.rows.push_back({phase, charge(vout, phase)});
        }
        params.cp_charge.push_back(curve);
    }
    for (double vout : {0.4, 0.7, 1.0})
        for (double phase : {-1.8e-9, -0.2e-9, 0.3e-9, 1.7e-9})
            near(pump_charge(params, phase, vout), charge(vout, phase), 1e-21, "interpolated charge");
    near(pump_charge(params, 0.5e-9, 1.5), charge(1.25, 0.5e-9), 1e-21, "vout above the rows");
}

// charge rows of a case file as written, by vout
std::map<double, std::vector<CurveRow>> charge_rows(const std::string& name) {
    std::ifstream file(cases(name));
    std::map<double, std::vector<CurveRow>> rows;
    for (std::string line; std::getline(file, line);) {
        std::istringstream words(line);
        std::string key;
        double vout, phase, charge;
        if ((words >> key >> vout >> phase >> charge) && key == "cp_charge") rows[vout].push_back({phase, charge});
    }
    for (auto& [vout, curve] : rows)
        std::sort(curve.begin(), curve.end(), [](const CurveRow& a, const CurveRow& b) { return a.x < b.x; });
    return rows;
}

// straight line between the two rows around the phase
double between_rows(const std::vector<CurveRow>& curve, double phase) {
    for (size_t i = 1; i < curve.size(); ++i)
        if (phase <= curve[i].x)
            return curve[i - 1].y +
                   (curve[i].y - curve[i - 1].y) * (phase - curve[i - 1].x) / (curve[i].x - curve[i - 1].x);
    throw Failure{"phase beyond the rows"};
}

TEST(pump_charge_fine_unequal_curve) {
    const Params params = read_params(cases("params_fine_charge.txt"));
    const auto rows = charge_rows("params_fine_charge.txt");
    check(rows.size() == 5 && params.cp_charge.size() == 5, "five output voltages");
    check(rows.at(0.35).size() != rows.at(0.8).size() && rows.at(0.55).front().x != rows.at(1.05).front().x,
          "each vout on its own phases");

    // linear between measured rows, at every gap of every vout
    for (const auto& [vout, curve] : rows) {
        check(curve.size() >= 30 && curve.size() <= 50, "30 to 50 rows");
        for (size_t i = 1; i < curve.size(); ++i)
            for (double share : {0.2, 0.5, 0.9}) {
                const double phase = curve[i - 1].x + share * (curve[i].x - curve[i - 1].x);
                near(pump_charge(params, phase, vout), between_rows(curve, phase), 1e-22,
                     "charge at " + std::to_string(phase) + " s, " + std::to_string(vout) + " V");
            }
    }

    // between two vouts, each on its own phases
    const double weight = (0.7 - 0.55) / (0.8 - 0.55);
    for (double phase : {-3.3e-9, -0.26e-9, -0.03e-9, 0.01e-9, 0.12e-9, 2.9e-9})
        near(pump_charge(params, phase, 0.7),
             (1 - weight) * between_rows(rows.at(0.55), phase) + weight * between_rows(rows.at(0.8), phase), 1e-22,
             "charge at 0.7 V");

    // one pump alone at its DC current beyond the rows, which end at different phases
    const auto& low = rows.at(0.35);
    near(pump_charge(params, -4e-9, 0.35), low.front().y + 50e-6 * (low.front().x + 4e-9), 1e-22, "UP beyond 0.35 V");
    const auto& high = rows.at(1.25);
    near(pump_charge(params, 5e-9, 1.25), high.back().y - 50e-6 * (5e-9 - high.back().x), 1e-22, "DN beyond 1.25 V");
    check(low.front().x > -3.5e-9 && high.back().x > 3.7e-9, "rows end at different phases");

    // the linear loop's pump gain over +-1 ns at the lock voltage
    const double vctrl = *lock_voltage(params, 4, 9.8304 * 50e6);
    const double weight_lock = (vctrl - 0.8) / (1.05 - 0.8);
    auto blend = [&](double phase) {
        return (1 - weight_lock) * between_rows(rows.at(0.8), phase) + weight_lock * between_rows(rows.at(1.05), phase);
    };
    near(loop_point(params, 4, 9.8304).pump_current, (blend(-1e-9) - blend(1e-9)) / 2e-9, 1e-12, "pump gain");
}

// copy of a case file without the cp_charge rows that `drop` picks (vout, phase)
std::string without_charge_rows(const std::string& name, const std::string& copy_name,
                                const std::function<bool(double, double)>& drop) {
    std::ifstream source(cases(name));
    const std::string copy = options["root"] + "/build/model/" + copy_name;
    std::ofstream target(copy);
    for (std::string line; std::getline(source, line);) {
        std::istringstream words(line);
        std::string key;
        double vout = 0, phase = 0;
        if ((words >> key >> vout >> phase) && key == "cp_charge" && drop(vout, phase)) continue;
        target << line << '\n';
    }
    target.close();
    return copy;
}

TEST(pump_charge_rows_short_of_the_window) {
    const std::string copy = without_charge_rows("params_fine_charge.txt", "test_short_charge.txt",
                                                 [](double vout, double phase) {
                                                     return vout == 1.05 && phase > 1.4e-9;
                                                 });
    throws([&] { read_params(copy); }, "must reach -1.5 and +1.5 ns");
    // a warm-start step keeps the rule when it has several vouts
    throws([&] { read_params(copy, true); }, "must reach -1.5 and +1.5 ns");
}

TEST(pump_charge_one_vout) {
    // 0.8 V alone, out to +-1.3 ns: enough for a warm-start step or the linear loop, not for the whole model
    const std::string copy = without_charge_rows("params_fine_charge.txt", "test_one_vout.txt",
                                                 [](double vout, double phase) {
                                                     return vout != 0.8 || std::abs(phase) > 1.3e-9;
                                                 });
    throws([&] { read_params(copy); }, "cp_charge needs at least 3 vout values");
    const Params params = read_params(copy, true);
    check(params.cp_charge.size() == 1, "one output voltage");

    // the one curve stands for every vout, and one pump runs alone at its DC current beyond it
    auto rows = charge_rows("params_fine_charge.txt").at(0.8);
    rows.erase(std::remove_if(rows.begin(), rows.end(), [](const CurveRow& row) { return std::abs(row.x) > 1.3e-9; }),
               rows.end());
    for (double vout : {0.35, 0.8, 0.93, 1.25})
        for (double phase : {-1.1e-9, -0.26e-9, 0.0, 0.04e-9, 0.9e-9})
            near(pump_charge(params, phase, vout), between_rows(rows, phase), 1e-22,
                 "charge at " + std::to_string(vout) + " V");
    near(pump_charge(params, -2e-9, 1.0), rows.front().y + pump_up(params, 0.8) * (rows.front().x + 2e-9), 1e-22,
         "UP beyond the rows, at the curve's own DC current");
    near(loop_point(params, 4, 9.8304).pump_current, (between_rows(rows, -1e-9) - between_rows(rows, 1e-9)) / 2e-9,
         1e-12, "pump gain");

    // still +-1 ns at least, and never two vouts
    const std::string short_copy = without_charge_rows("params_fine_charge.txt", "test_one_vout_short.txt",
                                                       [](double vout, double phase) {
                                                           return vout != 0.8 || phase > 0.9e-9;
                                                       });
    throws([&] { read_params(short_copy, true); }, "must reach -1 and +1 ns");
    const std::string two_copy = without_charge_rows("params_fine_charge.txt", "test_two_vouts.txt",
                                                     [](double vout, double) { return vout != 0.8 && vout != 1.05; });
    throws([&] { read_params(two_copy, true); }, "cp_charge needs 1 or at least 3 vout values");
}

// linear loop

TEST(second_order_margin) {
    Params params = typical();
    params.lpf_c1_f = 1e-18;
    params.lpf_c3_f = 1e-18;
    params.lpf_r3_ohm = 1e-3;
    LoopPoint point{50e-6, 250e6, 10, 1e15};
    const double frequency = crossover(params, point);
    const double w = 2 * pi * frequency;
    const double magnitude = point.pump_current * point.ring_gain / (point.ratio * w) *
                             std::hypot(params.lpf_r2_ohm, 1 / (w * params.lpf_c2_f));
    near(magnitude, 1, 1e-6, "|G| at the crossover");
    near(phase_margin(params, point), std::atan(w * params.lpf_r2_ohm * params.lpf_c2_f) * 180 / pi, 1e-3,
         "margin of the second-order loop");

    // half a reference period of delay
    point.fref = 50e6;
    const double delayed = crossover(params, point);
    near(phase_margin(params, point),
         std::atan(2 * pi * delayed * params.lpf_r2_ohm * params.lpf_c2_f) * 180 / pi - 180 * delayed / 50e6, 1e-3,
         "margin with the sampling delay");
}

TEST(second_order_closed_loop) {
    Params params = typical();
    params.lpf_c1_f = 1e-18;
    params.lpf_c3_f = 1e-18;
    params.lpf_r3_ohm = 1e-3;
    const LoopPoint point{50e-6, 250e6, 10, 1e15};

    // H = (2 z wn s + wn^2) / (s^2 + 2 z wn s + wn^2), with x = (w / wn)^2 and a = 4 z^2
    const double gain = point.pump_current * point.ring_gain / point.ratio;
    const double natural = std::sqrt(gain / params.lpf_c2_f);
    const double a = std::pow(gain * params.lpf_r2_ohm / natural, 2);
    const double b = 1 + a / 2;
    const double edge = natural * std::sqrt(b + std::sqrt(b * b + 1)) / (2 * pi);
    const double x = (std::sqrt(1 + 2 * a) - 1) / a;
    const double peak = 10 * std::log10((1 + a * x) / ((1 - x) * (1 - x) + a * x));

    const ClosedLoop closed = closed_loop(params, point);
    near(closed.bandwidth / edge, 1, 1e-6, "-3 dB frequency");
    near(closed.peaking_db, peak, 1e-4, "peaking");
    check(peak > 0.5, "the case has peaking to find");
}

TEST(noise_transfer_limits) {
    Params params = typical();
    params.ring_pn_carrier_hz = 491.52e6;
    params.ring_pn = {{1e3, -40},  {1e4, -60},  {1e5, -80},  {1e6, -100},
                      {1e7, -120}, {3e7, -130}, {1e8, -140}, {3e8, -150}};
    params.cp_noise = {{1e3, 1e-24}, {1e8, 1e-24}};
    params.ref_pn = {{1e3, -150}, {1e8, -150}};
    const LoopPoint point = loop_point(params, 4, 9.8304);
    const NoiseParts far = noise_parts(params, point, 30e6);
    near(far.ring / (2 * std::pow(10.0, -13.0)), 1, 0.05, "ring beyond the loop");
    const NoiseParts close = noise_parts(params, point, 1e3);
    near(close.reference / (2e-15 * 9.8304 * 9.8304), 1, 0.01, "reference inside the loop");
    near(close.pump / (1e-24 * std::pow(2 * pi * 9.8304 / 50e-6, 2)), 1, 0.01, "pump inside the loop");
    check(close.ring < 1e-3 * 2e-4, "ring suppressed inside the loop");
}

TEST(supply_ring_far_from_crossover) {
    const Params& params = typical();
    const LoopPoint point = loop_point(params, 4, 9.8304);
    const SupplyParts ring{Complex(10e-12, 0), 0, 0, 0, 0};
    check(std::abs(supply_deviation(params, point, 1e3, ring)) < 1e-3 * 10e-12, "ring taken out inside the loop");
    near(std::abs(supply_deviation(params, point, 100e6, ring) - ring.ring), 0, 1e-3 * 10e-12,
         "ring passed beyond the loop");

    // the PFD compares reference delay with divider delay, which the ring follows inside the loop
    const SupplyParts reference{0, 0, 0, Complex(0, 1e-12), 0};
    near(std::abs(supply_deviation(params, point, 1e3, reference) - reference.reference), 0, 1e-15,
         "reference delay followed");
    const SupplyParts divider{0, 0, Complex(0, 1e-12), 0, 0};
    near(std::abs(supply_deviation(params, point, 1e3, divider) + divider.divider), 0, 1e-15,
         "divider delay followed with the opposite sign");
    check(std::abs(supply_deviation(params, point, 100e6, divider)) < 1e-3 * 1e-12, "divider delay beyond the loop");
    // UP charge a cycle acts as an early reference, so the output comes early by Q / Icp inside the loop
    const SupplyParts pump{0, 0, 0, 0, Complex(5.2e-15, 0)};
    near(std::abs(supply_deviation(params, point, 1e3, pump) + pump.pump / point.pump_current), 0, 1e-15,
         "pump charge followed as an early reference");
    check(std::abs(supply_deviation(params, point, 100e6, pump)) < 1e-3 * std::abs(pump.pump / point.pump_current),
          "pump charge beyond the loop");
    const SupplyParts output{0, Complex(2e-12, -1e-12), 0, 0, 0};
    for (double frequency : {1e3, 1e6, 100e6})
        near(std::abs(supply_deviation(params, point, frequency, output) - output.output), 0, 1e-18,
             "output path added as it is");
}

TEST(supply_second_order_closed_form) {
    Params params = typical();
    params.lpf_c1_f = 1e-18;
    params.lpf_c3_f = 1e-18;
    params.lpf_r3_ohm = 1e-3;
    const LoopPoint point{50e-6, 250e6, 10, 1e15};
    const SupplyParts parts{Complex(10e-12, 2e-12), Complex(1e-12, 0), Complex(0.5e-12, -0.5e-12), Complex(0, 0.3e-12),
                            Complex(2e-15, -1e-15)};
    for (double frequency : {0.2e6, 1e6, 5e6}) {
        const Complex s(0, 2 * pi * frequency);
        const Complex gain = 50e-6 * 250e6 * (params.lpf_r2_ohm + 1.0 / (s * params.lpf_c2_f)) / (10.0 * s);
        const Complex expected =
            parts.ring / (1.0 + gain) + parts.output +
            (parts.reference - parts.divider - parts.pump / 50e-6) * gain / (1.0 + gain);
        near(std::abs(supply_deviation(params, point, frequency, parts) - expected), 0, 1e-6 * std::abs(expected),
             "deviation at " + std::to_string(frequency) + " Hz");
    }
}

// figures

TEST(worst_picker_both_orders) {
    for (bool larger : {true, false}) {
        Worst forward(larger), backward(larger);
        forward.offer(1.0, 10);
        forward.offer(2.0, 20);
        backward.offer(2.0, 20);
        backward.offer(1.0, 10);
        const double expected = larger ? 2.0 : 1.0;
        near(forward.value(), expected, 0, "rising order");
        near(backward.value(), expected, 0, "falling order");
        near(forward.label(), expected * 10, 0, "label, rising order");
        near(backward.label(), expected * 10, 0, "label, falling order");
    }
}

TEST(spur_line_against_noise) {
    std::vector<double> samples(65536);
    unsigned state = 12345;
    for (size_t i = 0; i < samples.size(); ++i) {
        state = state * 1664525u + 1013904223u;
        samples[i] = 1e-12 * (static_cast<double>(state >> 8) / 16777216.0 - 0.5) +
                     3e-12 * std::sin(2 * pi * 1.234567e6 * static_cast<double>(i) / 50e6);
    }
    const Tone tone = largest_tone(samples, 50e6, 10e3);
    check(tone.found, "line found");
    near(tone.offset, 1.234567e6, 2e3, "line offset");
    near(tone.amplitude, 3e-12, 0.03e-12, "line amplitude");

    for (auto& sample : samples) sample = 0;
    samples[100] = 1e-12;
    check(!largest_tone(samples, 50e6, 10e3).found, "an impulse read as a line");
}

// parameter files

TEST(parameter_file_typical) {
    const Params& params = typical();
    check(params.corner == "tt_27c_1v80", "corner name");
    near(params.lpf_c2_f, 123e-12, 1e-20, "C2");
    check(params.cp_charge.size() == 3 && params.cp_charge[1].rows.size() == 9, "charge grid");
    check(!params.has_noise, "noise rows");
}

TEST(parameter_file_own_phases_per_vout) {
    std::ifstream source(cases("params_tt.txt"));
    const std::string copy = options["root"] + "/build/model/test_phases.txt";
    std::ofstream target(copy);
    for (std::string line; std::getline(source, line);) {
        std::istringstream words(line);
        std::string key;
        double vout = 0, phase = 0, charge = 0;
        if ((words >> key >> vout >> phase >> charge) && key == "cp_charge" && vout < 0.5 && phase != 0) {
            target << "cp_charge " << vout << ' ' << phase * 1.01 << ' ' << charge << '\n';
            continue;
        }
        target << line << '\n';
    }
    target.close();
    const Params params = read_params(copy);
    near(params.cp_charge.front().rows.front().x, -2.02e-9, 1e-15, "first phase at 0.35 V");
    near(params.cp_charge.back().rows.front().x, -2e-9, 1e-15, "first phase at 1.25 V");
}

TEST(parameter_file_missing) {
    throws([] { read_params(cases("absent.txt")); }, "cannot open");
}

TEST(parameter_file_garbled) {
    throws([] { read_params(cases("garbled.txt")); }, "garbled.txt:71: '6.5k' is not a number");
    throws([] { read_params(cases("unknown_key.txt")); }, "unknown_key.txt:165: unknown key reg_settle_s");
    throws([] { read_params(cases("missing_key.txt")); }, "missing key lpf_c3_f");
}

// commands

int run(const std::string& command) { return std::system((command + " > /dev/null 2>&1").c_str()); }

TEST(command_fails_on_bad_files) {
    const std::string model = options["pllmodel"];
    check(run(model + " loop " + cases("absent.txt")) != 0, "loop on a missing file exits 0");
    check(run(model + " loop " + cases("garbled.txt")) != 0, "loop on a garbled file exits 0");
    check(run(model + " rows " + cases("garbled.txt")) != 0, "rows on a garbled file exits 0");
}

TEST(command_supply) {
    const std::string parts = options["root"] + "/build/model/test_supply_parts.txt";
    const std::string output = options["root"] + "/build/model/test_supply.txt";
    {
        std::ofstream file(parts);
        file << "# parts in seconds, the pump's in coulombs\nring 20e-12 0\noutput 1e-12 0\ndivider 0 0\nreference 0 0\n"
             << "pump 0 1e-15\n";
    }
    const std::string command = options["pllmodel"] + " supply " + cases("params_tt.txt") +
                                " --band 4 --ratio 9.8304 --parts " + parts;
    check(std::system((command + " > " + output + " 2>&1").c_str()) == 0, "supply run failed");
    std::ifstream file(output);
    std::map<std::string, double> figures;
    std::string name, equals;
    double value;
    while (file >> name >> equals >> value) figures[name] = value;
    for (const char* figure : {"jitter_pp_ps", "ring_closed_ps", "error_transfer", "closed_transfer", "pump_ps",
                               "pump_pp_ps", "pump_current_ua", "cpu_s"})
        check(figures.count(figure) == 1, std::string("no ") + figure);
    near(figures["pump_ps"], 1e-15 / (figures["pump_current_ua"] * 1e-6) * 1e12, 1e-3 * figures["pump_ps"],
         "pump part as charge over the pump current");
    near(figures["pump_pp_ps"], 2 * figures["pump_ps"] * figures["closed_transfer"], 1e-3 * figures["pump_pp_ps"],
         "pump part after the loop");
    near(figures["ring_closed_ps"], 20 * figures["error_transfer"], 1e-4 * figures["ring_closed_ps"], "ring after the loop");
    const double others = 1 + figures["pump_pp_ps"] / 2;
    check(figures["jitter_pp_ps"] > 2 * (figures["ring_closed_ps"] - others) &&
              figures["jitter_pp_ps"] < 2 * (figures["ring_closed_ps"] + others),
          "jitter within the output path and pump parts of the ring part");

    {
        std::ofstream file(parts);
        file << "ring 20e-12 0\noutput 1e-12\n";
    }
    check(run(command) != 0, "supply on a short parts file exits 0");
    {
        std::ofstream file(parts);
        file << "ring 20e-12 0\noutput 1e-12 0\ndivider 0 0\nreference 0 0\n";
    }
    check(run(command) != 0, "supply without the pump part exits 0");
    check(run(options["pllmodel"] + " supply " + cases("params_tt.txt") + " --band 4 --parts " + parts) != 0,
          "supply without --ratio exits 0");
}

std::map<std::string, double> figures_of(const std::string& path) {
    std::ifstream file(path);
    std::map<std::string, double> figures;
    std::string name, equals;
    double value;
    while (file >> name >> equals >> value) figures[name] = value;
    return figures;
}

TEST(command_rows_both_clocks) {
    const std::string output = options["root"] + "/build/model/test_rows.txt";
    const std::string plot = options["root"] + "/build/model/test_rows_plot.txt";
    const std::string command =
        options["pllmodel"] + " rows " + cases("params_noise.txt") + " --plot-data " + plot + " > " + output + " 2>&1";
    check(std::system(command.c_str()) == 0, "rows run failed");
    auto figures = figures_of(output);
    for (const char* name : {"jitter_rms_ps", "jitter_modulator_ps", "jitter_ring_ps", "jitter_inband_ps",
                             "jitter_44k1_rms_ps", "jitter_44k1_modulator_ps", "jitter_44k1_ring_ps",
                             "jitter_44k1_inband_ps", "spur_48k_dbc", "spur_48k_offset_mhz", "spur_44k1_dbc",
                             "spur_44k1_offset_mhz", "spur_dbc", "closed_loop_3db_mhz", "peaking_db",
                             "closed_loop_3db_44k1_mhz", "peaking_44k1_db", "bandwidth_mhz", "cpu_s"})
        check(figures.count(name) == 1, std::string("no ") + name);

    for (const std::string prefix : {"jitter_", "jitter_44k1_"}) {
        const double parts = std::sqrt(std::pow(figures[prefix + "modulator_ps"], 2) +
                                       std::pow(figures[prefix + "ring_ps"], 2) +
                                       std::pow(figures[prefix + "inband_ps"], 2));
        near(figures[prefix + "rms_ps"], parts, 1e-4 * parts, prefix + "rms_ps against its parts");
    }
    near(figures["spur_dbc"], std::max(figures["spur_48k_dbc"], figures["spur_44k1_dbc"]), 0, "worst spur");
    for (const std::string suffix : {"", "_44k1"}) {
        check(figures["closed_loop_3db" + suffix + "_mhz"] > figures["bandwidth_mhz"], "closed loop wider" + suffix);
        check(figures["peaking" + suffix + "_db"] >= 0 && figures["peaking" + suffix + "_db"] < 6, "peaking" + suffix);
    }

    // offset and six sources at each clock, the 491.52 MHz total as the sum of its sources
    std::ifstream file(plot);
    size_t count = 0;
    for (std::string line; std::getline(file, line);) {
        if (line[0] == '#') continue;
        std::istringstream words(line);
        std::vector<double> columns;
        for (double value; words >> value;) columns.push_back(value);
        check(columns.size() == 13, "13 plot columns");
        double sum = 0;
        for (int column = 1; column <= 5; ++column) sum += std::pow(10.0, columns[column] / 10);
        near(10 * std::log10(sum), columns[6], 1e-3, "491.52 MHz total");
        ++count;
    }
    check(count > 8000, "plot rows from 10 kHz to 25 MHz");

    // without noise rows the modulator part alone
    const std::string bare = options["pllmodel"] + " rows " + cases("params_tt.txt") + " > " + output + " 2>&1";
    check(std::system(bare.c_str()) == 0, "rows run without noise rows failed");
    figures = figures_of(output);
    check(figures.count("jitter_44k1_modulator_ps") == 1 && figures.count("jitter_44k1_rms_ps") == 0 &&
              figures.count("jitter_44k1_ring_ps") == 0,
          "modulator part alone without noise rows");
}

TEST(command_step_settles) {
    const std::string trace = options["root"] + "/build/model/test_step.txt";
    const std::string command = options["pllmodel"] + " step " + cases("params_tt.txt") +
                                " --band 4 --vctrl 0.8436 --ref-lead 4e-9 --cycles 400 --trace " + trace;
    check(run(command) == 0, "step run failed");
    std::ifstream file(trace);
    std::vector<double> errors, dividers, vctrls, outputs;
    std::string line;
    std::getline(file, line);
    check(line == "# cycle reference_s divider_s error_s vctrl_v output_error_s", "trace header: " + line);
    while (std::getline(file, line)) {
        if (line.empty() || line[0] == '#') continue;
        std::istringstream words(line);
        double cycle, reference, divider, error, vctrl, output;
        std::string extra;
        check(bool(words >> cycle >> reference >> divider >> error >> vctrl >> output) && !(words >> extra),
              "six columns: " + line);
        near(error, divider - reference, 1e-6 * std::abs(error) + 1e-15, "error column");
        errors.push_back(error);
        dividers.push_back(divider);
        vctrls.push_back(vctrl);
        outputs.push_back(output);
    }
    check(errors.size() == 400, "400 trace rows");
    near(errors.front(), 4e-9, 1e-15, "first error");

    // Seven ring cycles to the first edge, then two periods at P_RESET (modulus 9) with the pump held.
    const double ring = ring_frequency(typical(), 4, 0.8436);
    const double delay = typical().div_delay_s;
    near(dividers[0], 7 / ring + delay, 10e-15, "first divider edge");
    near(dividers[1] - dividers[0], 9 / ring, 10e-15, "first period");
    near(dividers[2] - dividers[1], 9 / ring, 10e-15, "second period");
    near(vctrls[2], 0.8436, 1e-12, "vctrl before the pump is released");

    // MASH 1-1 from the zero start state loaded on divider edge 3, p by edge number
    std::vector<int> codes(errors.size() + 2, 1);
    uint32_t acc1 = 0, acc2 = 0;
    int carry1 = 0, carry2 = 0;
    for (size_t edge = 3; edge < codes.size(); ++edge) {
        const uint32_t sum1 = acc1 + 13931800u, sum2 = acc2 + acc1;
        const int next1 = sum1 >> 24, next2 = sum2 >> 24;
        codes[edge] = 9 + carry1 + next2 - carry2 - 8;
        acc1 = sum1 & 0xFFFFFF;
        acc2 = sum2 & 0xFFFFFF;
        carry1 = next1;
        carry2 = next2;
    }
    // trace rows r and r + 1 are edges r + 1 and r + 2, counted with the p set on edge r - 1
    for (size_t row = 100; row + 1 < dividers.size(); ++row) {
        const double cycles = (dividers[row + 1] - dividers[row]) *
                              ring_frequency(typical(), 4, (vctrls[row] + vctrls[row + 1]) / 2);
        near(cycles, 8 + codes[row - 1], 0.25, "ring cycles in period " + std::to_string(row));
    }
    double mean = 0;
    for (size_t k = errors.size() - 64; k < errors.size(); ++k) mean += errors[k] / 64;
    near(mean, 0, 0.2e-9, "mean error of the last 64 cycles");

    // output time error: the ring at its held frequency drifts from N fref by a fixed step a cycle
    const double ratio = 9 + 13931800 / 16777216.0, fref = typical().fref_hz;
    near(outputs[0], 0, 0, "output error at the first edge");
    for (int k = 1; k <= 2; ++k)
        near(outputs[k], k * (ring / fref - ratio) / (ratio * fref), 1e-16, "held output error " + std::to_string(k));

    // once closed, each cycle adds the divider's count, less the ring's share of the PFD error's step, less N
    for (size_t row = 100; row + 1 < outputs.size(); ++row) {
        const double frequency = ring_frequency(typical(), 4, (vctrls[row] + vctrls[row + 1]) / 2);
        const double cycles = 8 + codes[row - 1] - frequency * (errors[row + 1] - errors[row]);
        near(outputs[row + 1] - outputs[row], (cycles - ratio) / (ratio * fref), 0.02 / (ratio * fref),
             "output error step in period " + std::to_string(row));
    }
}

TEST(command_step_on_a_fine_charge_curve) {
    const std::string trace = options["root"] + "/build/model/test_step_fine.txt";
    const std::string command = options["pllmodel"] + " step " + cases("params_fine_charge.txt") +
                                " --band 4 --vctrl 0.8436 --ref-lead 4e-9 --cycles 400 --trace " + trace;
    check(run(command) == 0, "step run failed");
    std::ifstream file(trace);
    std::vector<double> errors;
    for (std::string line; std::getline(file, line);) {
        if (line.empty() || line[0] == '#') continue;
        std::istringstream words(line);
        double cycle, reference, divider, error;
        words >> cycle >> reference >> divider >> error;
        errors.push_back(error);
    }
    check(errors.size() == 400, "400 trace rows");
    double mean = 0;
    for (size_t k = errors.size() - 64; k < errors.size(); ++k) mean += errors[k] / 64;
    near(mean, 0, 0.2e-9, "mean error of the last 64 cycles");
}

}  // namespace

int main(int argc, char** argv) {
    for (int i = 1; i + 1 < argc; i += 2) options[std::string(argv[i]).substr(2)] = argv[i + 1];
    int passed = 0, failed = 0;
    for (const auto& [name, body] : tests()) {
        try {
            body();
            ++passed;
            std::cout << "PASS " << name << '\n';
        } catch (const Failure& failure) {
            ++failed;
            std::cout << "FAIL " << name << ": " << failure.message << '\n';
        } catch (const std::exception& error) {
            ++failed;
            std::cout << "FAIL " << name << ": " << error.what() << '\n';
        }
    }
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
