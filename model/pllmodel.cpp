#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "blocks.h"
#include "loop.h"
#include "params.h"
#include "spectrum.h"

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ratio_48k = 9.8304;    // 491.52 MHz
constexpr double ratio_44k1 = 9.03168;  // 451.584 MHz

// reference cycles allowed for each kind of run
constexpr long start_cycles = 2500;
constexpr long freeze_cycles = 40;
constexpr long settle_cycles = 1000;
constexpr long noise_cycles = 65536;

struct Options {
    std::string command;
    std::string params;
    std::map<std::string, std::string> values;

    bool has(const std::string& name) const { return values.count(name) != 0; }
    double number(const std::string& name, double fallback) const {
        if (!has(name)) return fallback;
        size_t used = 0;
        double value = 0;
        try {
            value = std::stod(values.at(name), &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != values.at(name).size()) throw std::runtime_error("--" + name + " needs a number");
        return value;
    }
    std::string text(const std::string& name) const { return has(name) ? values.at(name) : ""; }
};

Options parse(int argc, char** argv) {
    if (argc < 3) throw std::runtime_error("usage: pllmodel loop|step|rows|supply PARAMS [options]");
    const std::map<std::string, std::vector<std::string>> allowed = {
        {"loop", {"table"}},
        {"step", {"band", "vctrl", "ref-lead", "cycles", "trace", "nint", "nfrac", "start-acc1", "start-acc2",
                  "start-carry1", "start-carry2", "start-y", "dither", "seed"}},
        {"rows", {"plot-data"}},
        {"supply", {"band", "ratio", "parts", "frequency"}},
    };
    Options options{argv[1], argv[2], {}};
    if (!allowed.count(options.command)) throw std::runtime_error("unknown command " + options.command);
    const auto& names = allowed.at(options.command);
    for (int i = 3; i < argc; ++i) {
        const std::string word = argv[i];
        const std::string name = word.rfind("--", 0) == 0 ? word.substr(2) : "";
        if (std::find(names.begin(), names.end(), name) == names.end())
            throw std::runtime_error(options.command + " has no option " + word);
        if (i + 1 >= argc) throw std::runtime_error(word + " needs a value");
        options.values[name] = argv[++i];
    }
    return options;
}

void print(const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

double cpu_seconds() { return static_cast<double>(std::clock()) / CLOCKS_PER_SEC; }

// N = NI + NFRAC / 2^24
void set_ratio(LogicConfig& logic, double ratio) {
    logic.nint = static_cast<int>(std::floor(ratio + 1e-9));
    long fraction = std::lround((ratio - logic.nint) * 16777216.0);
    if (fraction >= 16777216) {
        ++logic.nint;
        fraction -= 16777216;
    }
    logic.nfrac = static_cast<uint32_t>(fraction);
}

double exact_ratio(const LogicConfig& logic) { return logic.nint + logic.nfrac / 16777216.0; }

std::string ratio_name(double ratio) {
    char text[32];
    std::snprintf(text, sizeof text, "N = %.5g", ratio);
    return text;
}

RunSetup normal_start(double ratio) {
    RunSetup setup;
    setup.logic.band_search = true;
    set_ratio(setup.logic, ratio);
    return setup;
}

// normal start, up to loop closure or lock
struct Start {
    int band;
    double lock_time;
};

Start start_up(const Params& params, const Filter& filter, double ratio, bool to_lock) {
    Loop loop(params, filter, normal_start(ratio));
    try {
        loop.run(start_cycles,
                 [&](const Loop& run) { return to_lock ? bool(run.lock_time()) : bool(run.closed_time()); });
    } catch (const std::exception& error) {
        throw std::runtime_error(ratio_name(ratio) + ": " + error.what());
    }
    if (!loop.closed_time()) throw std::runtime_error(ratio_name(ratio) + ": band search did not finish");
    if (to_lock && !loop.lock_time())
        throw std::runtime_error(ratio_name(ratio) + ": no lock within " + std::to_string(start_cycles) +
                                 " reference cycles");
    return {loop.closed_band(), loop.lock_time().value_or(0)};
}

std::vector<double> ratio_sweep() {
    std::vector<double> ratios;
    for (int step = 900; step <= 1200; ++step) ratios.push_back(step / 100.0);
    return ratios;
}

// bandwidth and margin from the bands the search picked
struct LoopFigures {
    double bandwidth;
    double margin;
    Worst worst_margin{false};
    Worst lowest_bandwidth{false};
    Worst highest_bandwidth{true};
};

LoopFigures loop_figures(const Params& params, int band_48k, const std::vector<double>& ratios,
                         const std::vector<int>& bands) {
    LoopFigures figures;
    const LoopPoint point = loop_point(params, band_48k, ratio_48k);
    figures.bandwidth = crossover(params, point);
    figures.margin = phase_margin(params, point);
    for (size_t i = 0; i < ratios.size(); ++i) {
        try {
            const LoopPoint sweep = loop_point(params, bands[i], ratios[i]);
            const double bandwidth = crossover(params, sweep);
            figures.worst_margin.offer(phase_margin(params, sweep), ratios[i]);
            figures.lowest_bandwidth.offer(bandwidth, ratios[i]);
            figures.highest_bandwidth.offer(bandwidth, ratios[i]);
        } catch (const std::exception& error) {
            throw std::runtime_error("phase_margin_deg at " + ratio_name(ratios[i]) + ": " + error.what());
        }
    }
    return figures;
}

void print_loop_figures(const LoopFigures& figures) {
    print("bandwidth_mhz", figures.bandwidth / 1e6);
    print("phase_margin_deg", figures.worst_margin.value());
    print("phase_margin_worst_ratio", figures.worst_margin.label());
    print("phase_margin_48k_deg", figures.margin);
    print("bandwidth_mhz_min", figures.lowest_bandwidth.value() / 1e6);
    print("bandwidth_mhz_max", figures.highest_bandwidth.value() / 1e6);
}

int command_loop(const Params& params, const Options& options) {
    const Filter filter(params);
    const int band_48k = start_up(params, filter, ratio_48k, false).band;
    const auto ratios = ratio_sweep();
    std::vector<int> bands;
    for (double ratio : ratios) bands.push_back(start_up(params, filter, ratio, false).band);

    if (options.has("table")) {
        std::ofstream table(options.text("table"));
        if (!table) throw std::runtime_error("cannot write " + options.text("table"));
        table << "# ratio band vctrl_v pump_a ring_hz_per_v crossover_hz margin_deg\n";
        for (size_t i = 0; i < ratios.size(); ++i) {
            const LoopPoint point = loop_point(params, bands[i], ratios[i]);
            table << ratios[i] << ' ' << bands[i] << ' ' << *lock_voltage(params, bands[i], ratios[i] * params.fref_hz)
                  << ' ' << point.pump_current << ' ' << point.ring_gain << ' ' << crossover(params, point) << ' '
                  << phase_margin(params, point) << '\n';
        }
    }

    print("band_48k", band_48k);
    print_loop_figures(loop_figures(params, band_48k, ratios, bands));
    print("cpu_s", cpu_seconds());
    return 0;
}

int command_step(const Params& params, const Options& options) {
    for (const char* name : {"band", "vctrl", "ref-lead", "cycles", "trace"})
        if (!options.has(name)) throw std::runtime_error(std::string("step needs --") + name);
    const Filter filter(params);

    RunSetup setup;
    setup.logic.fast_relock = true;
    setup.logic.band_search = false;
    setup.logic.band = static_cast<int>(options.number("band", 0));
    setup.logic.nint = static_cast<int>(options.number("nint", 9));
    setup.logic.nfrac = static_cast<uint32_t>(options.number("nfrac", 13931800));
    setup.logic.dither = options.number("dither", 0) != 0;
    setup.logic.start_acc1 = static_cast<uint32_t>(options.number("start-acc1", 0));
    setup.logic.start_acc2 = static_cast<uint32_t>(options.number("start-acc2", 0));
    setup.logic.start_carry1 = options.number("start-carry1", 0) != 0;
    setup.logic.start_carry2 = options.number("start-carry2", 0) != 0;
    setup.logic.start_y = static_cast<int>(options.number("start-y", 0));
    setup.vctrl = options.number("vctrl", 0);
    setup.ref_lead = options.number("ref-lead", 0);
    setup.seed = static_cast<uint64_t>(options.number("seed", 1));
    const long cycles = static_cast<long>(options.number("cycles", 0));
    if (setup.logic.band < 0 || setup.logic.band > 7) throw std::runtime_error("--band must be 0 to 7");
    if (params.ring_freq[setup.logic.band].empty())
        throw std::runtime_error("the parameter file has no ring_freq rows for band " + std::to_string(setup.logic.band));
    if (cycles < 1) throw std::runtime_error("--cycles must be at least 1");

    Loop loop(params, filter, setup);
    loop.run(cycles + 1);
    const auto& reference = loop.reference_edges();
    const auto& divider = loop.divider_edges();
    if (reference.size() < static_cast<size_t>(cycles)) throw std::runtime_error("reference edges missing");

    // each reference edge with the nearest divider edge, as the transistor run is measured
    const double half = 0.5 / params.fref_hz;
    std::vector<double> paired;
    for (long k = 0; k < cycles; ++k) {
        const double edge = reference[k].time;
        const auto after = std::lower_bound(divider.begin(), divider.end(), edge);
        double best = never;
        if (after != divider.end()) best = *after;
        if (after != divider.begin() && edge - *(after - 1) < best - edge) best = *(after - 1);
        if (!(std::abs(best - edge) <= half))
            throw std::runtime_error("reference edge " + std::to_string(k) +
                                     " has no divider edge within half a period");
        paired.push_back(best);
    }

    // output time error against an ideal clock at N fref from the first reference edge, no trend removed
    const double exact = exact_ratio(setup.logic);
    const double output = exact * params.fref_hz;

    std::ofstream trace(options.text("trace"));
    if (!trace) throw std::runtime_error("cannot write " + options.text("trace"));
    trace << "# cycle reference_s divider_s error_s vctrl_v output_error_s\n";
    char line[200];
    for (long k = 0; k < cycles; ++k) {
        const double drift = reference[k].ring_cycles - reference[0].ring_cycles - exact * static_cast<double>(k);
        std::snprintf(line, sizeof line, "%ld %.12e %.12e %.6e %.6f %.6e\n", k, reference[k].time, paired[k],
                      paired[k] - reference[k].time, reference[k].vctrl, drift / output);
        trace << line;
    }
    const size_t rows = paired.size();

    print("cycles", static_cast<double>(rows));
    print("final_error_s", paired[rows - 1] - reference[rows - 1].time);
    print("final_vctrl_v", reference[rows - 1].vctrl);
    print("cpu_s", cpu_seconds());
    return 0;
}

// freeze: reference stopped at one of 64 phases, counted in missed rising edges
int freeze_edges(const Params& params, const Filter& filter, double ratio, double lock_time, int phase) {
    const double period = 1 / params.fref_hz;
    RunSetup setup = normal_start(ratio);
    const long stop_edge = static_cast<long>(std::ceil(lock_time / period)) + 16;
    setup.stop_reference = period / 2 + stop_edge * period + phase * period / 64;

    Loop loop(params, filter, setup);
    loop.run(stop_edge + freeze_cycles, [](const Loop& run) { return bool(run.freeze_time()); });
    if (!loop.lock_time()) throw std::runtime_error("freeze_edges: " + ratio_name(ratio) + " did not lock");
    if (!loop.freeze_time())
        throw std::runtime_error("freeze_edges: " + ratio_name(ratio) + " no freeze within " +
                                 std::to_string(freeze_cycles) + " reference cycles of the stop at phase " +
                                 std::to_string(phase) + "/64");
    return loop.missed_reference_edges();
}

// locked run, time error of the ring against the ideal output once a reference cycle, in seconds
std::vector<double> locked_time_error(const Params& params, const Filter& filter, double ratio, long samples) {
    const RunSetup setup = normal_start(ratio);
    const double exact = exact_ratio(setup.logic);
    Loop loop(params, filter, setup);
    loop.run(start_cycles, [](const Loop& run) { return bool(run.lock_time()); });
    if (!loop.lock_time()) throw std::runtime_error(ratio_name(ratio) + ": no lock for the locked run");
    const long first = loop.reference_periods() + settle_cycles;
    loop.run(first + samples);

    const auto& edges = loop.reference_edges();
    if (edges.size() < static_cast<size_t>(samples)) throw std::runtime_error("locked run too short");
    std::vector<double> error;
    const size_t start = edges.size() - static_cast<size_t>(samples);
    for (size_t k = start; k < edges.size(); ++k)
        error.push_back((edges[k].ring_cycles - edges[start].ring_cycles - exact * static_cast<double>(k - start)) /
                        (exact * params.fref_hz));
    remove_trend(error);
    return error;
}

// sideband over carrier for the phase modulation of the output
double spur_dbc(const Tone& tone, double ratio, double fref) {
    const double phase = 2 * pi * ratio * fref * tone.amplitude;
    if (!(phase > 0)) throw std::runtime_error("spur_dbc: empty spectrum");
    return 20 * std::log10(phase / 2);
}

// output jitter from 10 kHz to half the reference, with the output phase noise by source for the plot
constexpr double jitter_lowest = 10e3;

struct Jitter {
    double modulator = 0;  // seconds rms
    double ring = 0;
    double inband = 0;
    double total() const { return std::sqrt(modulator * modulator + ring * ring + inband * inband); }

    std::vector<double> offsets;
    std::vector<std::array<double, 6>> plot;  // modulator ring pump resistors reference total, dBc/Hz
};

Jitter output_jitter(const Params& params, const std::vector<double>& error, const LoopPoint& point,
                     double ring_carrier) {
    const Density modulator = welch_density(error, params.fref_hz, 16384);
    const double lowest = jitter_lowest, highest = params.fref_hz / 2;
    const double output = point.ratio * point.fref;
    const double phase_to_time = 1 / std::pow(2 * pi * output, 2);
    auto dbc = [](double rad2_per_hz) {
        return std::isnan(rad2_per_hz) ? rad2_per_hz : 10 * std::log10(std::max(rad2_per_hz, 1e-30) / 2);
    };

    Jitter jitter;
    double modulator_power = 0;
    for (size_t k = 1; k < modulator.values.size(); ++k) {
        const double offset = k * modulator.resolution;
        if (offset < lowest || offset > highest) continue;
        modulator_power += modulator.values[k] * modulator.resolution;

        const double mod = modulator.values[k] / phase_to_time;
        const double none = std::nan("");
        NoiseParts parts{none, none, none, none};
        if (params.has_noise) parts = noise_parts(params, point, offset, ring_carrier);
        const double total = params.has_noise ? mod + parts.ring + parts.pump + parts.resistors + parts.reference : mod;
        jitter.offsets.push_back(offset);
        jitter.plot.push_back({dbc(mod), dbc(parts.ring), dbc(parts.pump), dbc(parts.resistors),
                               dbc(parts.reference), dbc(total)});
    }
    jitter.modulator = std::sqrt(modulator_power);
    if (!params.has_noise) return jitter;

    // random parts on a fine log grid, trapezoids
    double ring = 0, inband = 0;
    const int steps = 4000;
    for (int i = 0; i <= steps; ++i) {
        const double offset = lowest * std::pow(highest / lowest, static_cast<double>(i) / steps);
        const double width = offset * std::log(highest / lowest) / steps * (i == 0 || i == steps ? 0.5 : 1);
        const NoiseParts parts = noise_parts(params, point, offset, ring_carrier);
        ring += parts.ring * width;
        inband += (parts.pump + parts.resistors + parts.reference) * width;
    }
    jitter.ring = std::sqrt(ring * phase_to_time);
    jitter.inband = std::sqrt(inband * phase_to_time);
    return jitter;
}

int command_rows(const Params& params, const Options& options) {
    const Filter filter(params);

    // lock time over the sweep and the audio ratios
    auto ratios = ratio_sweep();
    std::vector<int> bands;
    Worst lock_time(true);
    for (double ratio : ratios) {
        const Start start = start_up(params, filter, ratio, true);
        bands.push_back(start.band);
        lock_time.offer(start.lock_time, ratio);
    }
    std::map<double, Start> audio;
    for (double ratio : {ratio_48k, ratio_44k1}) {
        audio[ratio] = start_up(params, filter, ratio, true);
        lock_time.offer(audio[ratio].lock_time, ratio);
    }
    print("lock_time_us", lock_time.value() * 1e6);
    print("lock_time_worst_ratio", lock_time.label());

    Worst freeze(true);
    for (double ratio : {ratio_48k, ratio_44k1})
        for (int phase = 0; phase < 64; ++phase)
            freeze.offer(freeze_edges(params, filter, ratio, audio[ratio].lock_time, phase), ratio);
    print("freeze_edges", freeze.value());

    const LoopFigures figures = loop_figures(params, audio[ratio_48k].band, ratios, bands);
    print_loop_figures(figures);

    print("band_48k", audio[ratio_48k].band);
    print("band_44k1", audio[ratio_44k1].band);

    struct Clock {
        std::string name;
        double ratio;
        LoopPoint point;
        std::vector<double> error;
    };
    std::vector<Clock> clocks;
    for (const auto& [name, ratio] : {std::pair<std::string, double>{"48k", ratio_48k}, {"44k1", ratio_44k1}})
        clocks.push_back({name, ratio, loop_point(params, audio[ratio].band, ratio), {}});

    // closed loop at each audio clock
    for (const Clock& clock : clocks) {
        const ClosedLoop closed = closed_loop(params, clock.point);
        const std::string suffix = clock.name == "48k" ? "" : "_" + clock.name;
        print("closed_loop_3db" + suffix + "_mhz", closed.bandwidth / 1e6);
        print("peaking" + suffix + "_db", closed.peaking_db);
    }

    // spurs from locked runs
    Worst spur(true);
    int lines = 0;
    for (Clock& clock : clocks) {
        clock.error = locked_time_error(params, filter, clock.ratio, noise_cycles);
        const Tone tone = largest_tone(clock.error, params.fref_hz, 10e3);
        const double level = spur_dbc(tone, clock.ratio, params.fref_hz);
        lines += tone.found;
        spur.offer(level, clock.ratio);
        print("spur_" + clock.name + "_dbc", level);
        print("spur_" + clock.name + "_offset_mhz", tone.offset / 1e6);
        print("spur_" + clock.name + "_line", tone.found);
    }
    print("spur_dbc", spur.value());
    print("spur_worst_ratio", spur.label());
    print("spur_lines", lines);

    // jitter at each audio clock
    // The ring's noise rows are estimated on one band near 491.52 MHz (benches/noise.sh), where most of it comes
    // from the bias line and vreg through gains that scale with the ring's frequency. At 451.584 MHz the ring runs
    // on that band at less current or on a slower band, so those parts of its L(f) fall by about the carrier
    // ratio squared (0.7 dB). We keep the rows at their 491.52 MHz level, so the 451.584 MHz ring part errs high.
    std::vector<Jitter> jitters;
    for (const Clock& clock : clocks) {
        jitters.push_back(output_jitter(params, clock.error, clock.point, ratio_48k * params.fref_hz));
        const Jitter& jitter = jitters.back();
        const std::string prefix = clock.name == "48k" ? "jitter_" : "jitter_" + clock.name + "_";
        if (params.has_noise) print(prefix + "rms_ps", jitter.total() * 1e12);
        print(prefix + "modulator_ps", jitter.modulator * 1e12);
        if (params.has_noise) {
            print(prefix + "ring_ps", jitter.ring * 1e12);
            print(prefix + "inband_ps", jitter.inband * 1e12);
        }
    }

    if (options.has("plot-data")) {
        std::ofstream plot(options.text("plot-data"));
        if (!plot) throw std::runtime_error("cannot write " + options.text("plot-data"));
        plot << "# offset_hz, then modulator ring pump resistors reference total at 491.52 MHz and the same at "
                "451.584 MHz, L(f) in dBc/Hz\n";
        const auto& offsets = jitters.front().offsets;
        for (size_t i = 0; i < offsets.size(); ++i) {
            plot << offsets[i];
            for (const Jitter& jitter : jitters)
                for (double level : jitter.plot[i]) plot << ' ' << level;
            plot << '\n';
        }
        if (!plot) throw std::runtime_error("cannot write " + options.text("plot-data"));
    }

    print("cpu_s", cpu_seconds());
    return 0;
}

// supply ripple parts, one line each: name, real and imaginary amplitude in seconds, or in coulombs for pump
SupplyParts read_supply_parts(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot open " + path);
    std::map<std::string, Complex> parts;
    std::string line;
    for (int number = 1; std::getline(file, line); ++number) {
        const std::string where = path + " line " + std::to_string(number);
        const auto comment = line.find('#');
        if (comment != std::string::npos) line.erase(comment);
        std::istringstream words(line);
        std::string name, real, imaginary, extra;
        if (!(words >> name)) continue;
        if (!(words >> real >> imaginary) || (words >> extra))
            throw std::runtime_error(where + ": expected a name and two numbers");
        if (name != "ring" && name != "output" && name != "divider" && name != "reference" && name != "pump")
            throw std::runtime_error(where + ": unknown part " + name);
        if (parts.count(name)) throw std::runtime_error(where + ": " + name + " given twice");
        size_t used_real = 0, used_imaginary = 0;
        double re = 0, im = 0;
        try {
            re = std::stod(real, &used_real);
            im = std::stod(imaginary, &used_imaginary);
        } catch (const std::exception&) {
            used_real = 0;
        }
        if (used_real != real.size() || used_imaginary != imaginary.size() || !std::isfinite(re) || !std::isfinite(im))
            throw std::runtime_error(where + ": unparsable number");
        parts[name] = Complex(re, im);
    }
    for (const char* name : {"ring", "output", "divider", "reference", "pump"})
        if (!parts.count(name)) throw std::runtime_error(path + ": no " + name + " line");
    return {parts["ring"], parts["output"], parts["divider"], parts["reference"], parts["pump"]};
}

int command_supply(const Params& params, const Options& options) {
    for (const char* name : {"band", "ratio", "parts"})
        if (!options.has(name)) throw std::runtime_error(std::string("supply needs --") + name);
    const int band = static_cast<int>(options.number("band", 0));
    const double ratio = options.number("ratio", 0);
    const double frequency = options.number("frequency", 1e6);
    if (band < 0 || band > 7) throw std::runtime_error("--band must be 0 to 7");
    if (params.ring_freq[band].empty())
        throw std::runtime_error("the parameter file has no ring_freq rows for band " + std::to_string(band));
    if (!(frequency > 0)) throw std::runtime_error("--frequency must be positive");

    const SupplyParts parts = read_supply_parts(options.text("parts"));
    const LoopPoint point = loop_point(params, band, ratio);
    const Complex gain = open_loop(params, point, frequency);
    const Complex deviation = supply_deviation(params, point, frequency, parts);

    print("jitter_pp_ps", 2 * std::abs(deviation) * 1e12);
    print("ring_open_ps", std::abs(parts.ring) * 1e12);
    print("ring_closed_ps", std::abs(parts.ring / (1.0 + gain)) * 1e12);
    print("output_path_ps", std::abs(parts.output) * 1e12);
    print("divider_ps", std::abs(parts.divider) * 1e12);
    print("reference_ps", std::abs(parts.reference) * 1e12);
    print("pump_charge_fc", std::abs(parts.pump) * 1e15);
    print("pump_ps", std::abs(pump_time(point, parts)) * 1e12);
    print("pump_pp_ps", 2 * std::abs(pump_time(point, parts) * gain / (1.0 + gain)) * 1e12);
    print("pump_current_ua", point.pump_current * 1e6);
    print("error_transfer", std::abs(1.0 / (1.0 + gain)));
    print("closed_transfer", std::abs(gain / (1.0 + gain)));
    print("crossover_mhz", crossover(params, point) / 1e6);
    print("cpu_s", cpu_seconds());
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        const Options options = parse(argc, argv);
        const Params params = read_params(options.params, options.command == "step" || options.command == "supply");
        if (options.command == "loop") return command_loop(params, options);
        if (options.command == "step") return command_step(params, options);
        if (options.command == "rows") return command_rows(params, options);
        if (options.command == "supply") return command_supply(params, options);
        throw std::runtime_error("unknown command " + options.command);
    } catch (const std::exception& error) {
        std::cerr << "pllmodel: " << error.what() << '\n';
        return 1;
    }
}
