#include "commands.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <limits>
#include <map>
#include <set>
#include <utility>

#include "waveform.h"

namespace meas {

namespace {

const char* const usage_text =
    "usage:\n"
    "  pllmeas loop FILE --ref NAME --fb NAME (--out NAME | --out-edges EDGES) --thr VOLTS --fref HZ\n"
    "               --ratio N [--cycles 64] [--window 32] [--skip 0] [--hyst 0.05] [--tstop T] [--trace FILE]\n"
    "  pllmeas cycles FILE --ref NAME --fb NAME --ring NAME --p2 NAME --p1 NAME --p0 NAME --charge NAME\n"
    "               --thr VOLTS --fref HZ --icp AMPS [--min-periods 7] [--min-cycles 8] [--hyst 0.05]\n"
    "               [--fit-from T] [--trace FILE]\n"
    "  pllmeas freq FILE --sig NAME --thr VOLTS [--from T] [--to T] [--hyst 0.05]\n"
    "  pllmeas edges FILE --sig NAME --thr VOLTS [--hyst 0.05]\n"
    "  pllmeas supply FILE --ring NAME --out NAME --div NAME --ref-in NAME --ref NAME --vreg NAME\n"
    "               --thr VOLTS --freq HZ --from T --to T [--ring-degree 2] [--hyst 0.05]\n"
    "  pllmeas ripple-charge FILE --ref NAME --charge NAME --thr VOLTS --fref HZ --freq HZ --from T --to T\n"
    "               [--hyst 0.05]\n"
    "FILE is ngspice wrdata output written with wr_singlescale and wr_vecnames.\n"
    "NAME is a column name such as v(fb), or the bare node name fb.\n"
    "EDGES lists the output's rising-edge times in seconds, one a line. Blank lines and lines\n"
    "starting with # are skipped.\n"
    "cycles numbers the divider rising edges on --fb from 0 at the start of FILE. The period from\n"
    "edge j to edge j + 1 must hold 8 + p rising edges of --ring, where p = 4 p2 + 2 p1 + p0 is read\n"
    "on the pins at edge j - 1. The first period checked runs from edge 2 to edge 3, because the\n"
    "code read at edge 1 is the first one set after a recorded divider edge.\n"
    "--charge is the charge delivered by the pump in coulombs. Its change over the reference period\n"
    "centred on each reference edge is fitted against the phase error there (divider edge time\n"
    "minus reference edge time).\n"
    "supply fits a sinusoid at --freq, with a polynomial for the drift, to the rising edges of --ring\n"
    "inside [--from, --to] (time deviation against a straight line of edges, with a drift of\n"
    "--ring-degree, quadratic by default), to\n"
    "the delays --ring to --out, --ring to --div and --ref-in to --ref (each effect edge from the\n"
    "latest cause edge before it, linear drift) and to --vreg averaged over each ring period\n"
    "(quadratic drift). Each amplitude is\n"
    "printed as _re and _im with x(t) = re sin(2 pi f t) + im cos(2 pi f t).\n"
    "ripple-charge takes the change of --charge (coulombs) over the reference period centred on\n"
    "each rising edge of --ref inside [--from, --to], and fits a sinusoid at --freq, with a quadratic\n"
    "drift, to those charges at their edge times, printed as charge_re_c and charge_im_c.\n";

const double default_hysteresis = 0.05;

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Arguments {
    std::string file;
    std::map<std::string, std::string> options;

    bool has(const std::string& name) const { return options.count(name) != 0; }

    const std::string& text(const std::string& name) const
    {
        const auto found = options.find(name);
        if (found == options.end())
            throw UsageError("--" + name + " is required");
        return found->second;
    }

    // Takes SPICE scale suffixes and a unit, as in 1.4u, 50meg or 3.5us.
    double number(const std::string& name) const
    {
        const std::string& value = text(name);
        char* end = nullptr;
        errno = 0;
        double result = std::strtod(value.c_str(), &end);
        std::string suffix = end;
        for (char& character : suffix)
            character = static_cast<char>(std::tolower(static_cast<unsigned char>(character)));

        static const std::pair<const char*, double> scales[] = {
            {"meg", 1e6}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
            {"m", 1e-3},  {"k", 1e3},   {"g", 1e9},   {"t", 1e12}};
        for (const auto& [prefix, scale] : scales)
            if (suffix.rfind(prefix, 0) == 0) {
                result *= scale;
                suffix.erase(0, std::strlen(prefix));
                break;
            }
        const bool unit = suffix.empty() || suffix == "s" || suffix == "hz" || suffix == "v" || suffix == "a";
        if (end == value.c_str() || !unit || errno == ERANGE || !std::isfinite(result))
            throw UsageError("--" + name + " needs a number, not '" + value + "'");
        return result;
    }

    double number(const std::string& name, double fallback) const
    {
        return has(name) ? number(name) : fallback;
    }

    std::size_t count(const std::string& name, std::size_t fallback) const
    {
        if (!has(name))
            return fallback;
        const std::string& value = text(name);
        if (value.empty() || value.find_first_not_of("0123456789") != std::string::npos)
            throw UsageError("--" + name + " needs a whole number, not '" + value + "'");
        return static_cast<std::size_t>(std::stoull(value));
    }
};

Arguments parse_arguments(const std::vector<std::string>& arguments, const std::set<std::string>& allowed)
{
    Arguments parsed;
    for (std::size_t index = 1; index < arguments.size(); ++index) {
        const std::string& argument = arguments[index];
        if (argument.rfind("--", 0) != 0) {
            if (!parsed.file.empty())
                throw UsageError("unexpected argument '" + argument + "'");
            parsed.file = argument;
            continue;
        }

        std::string name = argument.substr(2);
        std::string value;
        const std::size_t equals = name.find('=');
        if (equals != std::string::npos) {
            value = name.substr(equals + 1);
            name.erase(equals);
        } else {
            if (index + 1 >= arguments.size())
                throw UsageError(argument + " needs a value");
            value = arguments[++index];
        }
        if (allowed.count(name) == 0)
            throw UsageError("unknown option " + argument);
        if (parsed.has(name))
            throw UsageError(argument + " given twice");
        parsed.options[name] = value;
    }
    if (parsed.file.empty())
        throw UsageError("no input FILE");
    return parsed;
}

std::string format(double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

void print(std::ostream& out, const char* name, double value)
{
    out << name << " = " << format(value) << '\n';
}

Table load(const std::string& path, std::ostream& err)
{
    Table table = read_table(path);
    if (table.truncated)
        err << "pllmeas: warning: " << path << " line " << table.truncated_line
            << " is cut off mid-row and was ignored\n";
    return table;
}

// Cut-off files fail here, because a short record would drop the last cycles.
Table load_complete(const std::string& path)
{
    Table table = read_table(path);
    if (table.truncated)
        throw MeasureError(path + " was cut off at line " + std::to_string(table.truncated_line) +
                           ", so the last cycles of the run are missing");
    return table;
}

// A gap of over 1.5 nominal periods between rising edges is a missing edge.
void require_edges(const std::vector<double>& rising, double from, double to, double period, const std::string& name)
{
    std::vector<double> points = {from};
    points.insert(points.end(), std::lower_bound(rising.begin(), rising.end(), from),
                  std::upper_bound(rising.begin(), rising.end(), to));
    points.push_back(to);
    for (std::size_t index = 1; index < points.size(); ++index)
        if (points[index] - points[index - 1] > 1.5 * period)
            throw MeasureError(name + " has no rising edge from " + format(points[index - 1]) + " s to " +
                               format(points[index]) + " s");
}

// A wrong --fref or --ref column would shift every figure, so stop here. The
// median period is used, so a missing edge is reported as that instead.
void check_reference(const std::vector<double>& rising, double frequency, const std::string& frequency_text,
                     const std::string& name)
{
    if (rising.size() < 2)
        throw MeasureError(name + " has fewer than 2 rising edges");
    std::vector<double> reference_periods = periods(rising);
    const auto middle = reference_periods.begin() + reference_periods.size() / 2;
    std::nth_element(reference_periods.begin(), middle, reference_periods.end());
    if (std::abs(*middle * frequency - 1.0) > 0.01)
        throw MeasureError(name + " runs at " + format(1.0 / *middle) + " Hz, not --fref " + frequency_text + " Hz");
    require_edges(rising, rising.front(), rising.back(), 1.0 / frequency, name);
}

int loop_command(const std::vector<std::string>& arguments, std::ostream& out)
{
    const Arguments parsed = parse_arguments(
        arguments, {"ref", "fb", "out", "out-edges", "thr", "fref", "ratio", "cycles", "window", "skip", "hyst",
                    "tstop", "trace"});
    const double threshold = parsed.number("thr");
    const double reference_frequency = parsed.number("fref");
    const double ratio = parsed.number("ratio");
    const double hysteresis = parsed.number("hyst", default_hysteresis);
    const std::size_t cycles = parsed.count("cycles", 64);
    const std::size_t window = parsed.count("window", 32);
    const std::size_t skip = parsed.count("skip", 0);
    if (!(reference_frequency > 0.0) || !(ratio > 0.0))
        throw UsageError("--fref and --ratio must be positive");
    if (cycles == 0 || window == 0)
        throw UsageError("--cycles and --window must be at least 1");
    if (parsed.has("out") == parsed.has("out-edges"))
        throw UsageError("give exactly one of --out and --out-edges");

    const Table table = load_complete(parsed.file);

    const std::vector<double>& time = table.time();
    const double period = 1.0 / reference_frequency;
    if (parsed.has("tstop") && time.back() < parsed.number("tstop") - 1e-3 * period)
        throw MeasureError(parsed.file + " ends at " + format(time.back()) + " s, before --tstop " +
                           parsed.text("tstop") + " s");

    const std::string reference_name = "reference " + parsed.text("ref");
    const EdgeTimes reference = find_edges(time, table.column(parsed.text("ref")), threshold, hysteresis);
    const EdgeTimes feedback = find_edges(time, table.column(parsed.text("fb")), threshold, hysteresis);

    // output edges from a column or from an edge list
    std::string output_name;
    std::vector<double> output;
    if (parsed.has("out")) {
        output_name = "output " + parsed.text("out");
        output = find_edges(time, table.column(parsed.text("out")), threshold, hysteresis).rising;
    } else {
        output_name = "output edges " + parsed.text("out-edges");
        output = read_edge_list(parsed.text("out-edges"));
    }

    check_reference(reference.rising, reference_frequency, parsed.text("fref"), reference_name);

    // Cycle k runs from reference edge k to edge k + 1, so the last edge only closes a cycle.
    const std::size_t complete = reference.rising.size() - 1;
    std::vector<PhaseSample> samples =
        phase_errors(reference.rising, feedback.rising, period, skip, time.front(), time.back());
    samples.erase(std::remove_if(samples.begin(), samples.end(),
                                 [&](const PhaseSample& sample) { return sample.cycle >= complete; }),
                  samples.end());

    if (parsed.has("trace")) {
        std::ofstream trace(parsed.text("trace"));
        trace << "# cycle t_ref_s phase_error_ps\n";
        for (const PhaseSample& sample : samples) {
            char line[96];
            std::snprintf(line, sizeof line, "%zu %.12e %.6f\n", sample.cycle, sample.reference, sample.error * 1e12);
            trace << line;
        }
        if (!trace)
            throw MeasureError(parsed.text("trace") + ": cannot write the trace");
    }

    if (samples.empty())
        throw MeasureError("no reference cycle has a feedback edge");

    const PhaseSample& first = samples.front();
    const double target = ratio * reference_frequency;
    const double first_start = reference.rising[first.cycle];
    const double first_end = reference.rising[first.cycle + 1];
    require_edges(output, first_start, first_end, 1.0 / target, output_name);
    const double first_frequency = mean_frequency(output, first_start, first_end);

    // judged cycles
    const std::size_t needed = std::max(cycles, 2 * window);
    if (complete < needed)
        throw MeasureError("only " + std::to_string(complete) + " whole reference cycles, " + std::to_string(needed) +
                           " needed");
    const std::size_t start = complete - needed;
    const auto judged = std::find_if(samples.begin(), samples.end(),
                                     [&](const PhaseSample& sample) { return sample.cycle >= start; });
    if (static_cast<std::size_t>(samples.end() - judged) != needed)
        throw MeasureError("the last " + std::to_string(needed) + " reference cycles do not all have a phase error");

    std::vector<double> errors;
    for (auto sample = samples.end() - 2 * window; sample != samples.end(); ++sample)
        errors.push_back(sample->error);
    const std::vector<double> means = window_means(errors, window);
    const double worst = std::max(std::abs(means[0]), std::abs(means[1]));

    const double last_start = reference.rising[complete - cycles];
    const double last_end = reference.rising[complete];
    require_edges(output, last_start, last_end, 1.0 / target, output_name);
    const double last_frequency = mean_frequency(output, last_start, last_end);

    print(out, "first_phase_error_ps", first.error * 1e12);
    print(out, "first_freq_error_ppm", 1e6 * (first_frequency / target - 1.0));
    print(out, "phase_error_ps", worst * 1e12);
    print(out, "phase_mean_last_ps", means[1] * 1e12);
    print(out, "freq_error_ppm", 1e6 * std::abs(last_frequency / target - 1.0));
    out << "cycles = " << samples.size() << '\n';
    return 0;
}

int cycles_command(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    const Arguments parsed =
        parse_arguments(arguments, {"ref", "fb", "ring", "p2", "p1", "p0", "charge", "thr", "fref", "icp",
                                    "min-periods", "min-cycles", "hyst", "trace", "fit-from"});
    const double threshold = parsed.number("thr");
    const double reference_frequency = parsed.number("fref");
    const double pump_current = parsed.number("icp");
    const double hysteresis = parsed.number("hyst", default_hysteresis);
    const std::size_t minimum_periods = parsed.count("min-periods", 7);
    const std::size_t minimum_cycles = parsed.count("min-cycles", 8);
    const double fit_from = parsed.number("fit-from", -std::numeric_limits<double>::infinity());
    if (!(reference_frequency > 0.0) || !(pump_current > 0.0))
        throw UsageError("--fref and --icp must be positive");
    if (minimum_periods == 0 || minimum_cycles < 2)
        throw UsageError("--min-periods must be at least 1 and --min-cycles at least 2");

    const Table table = load_complete(parsed.file);
    const std::vector<double>& time = table.time();
    const double period = 1.0 / reference_frequency;
    const std::string pin_names[] = {parsed.text("p2"), parsed.text("p1"), parsed.text("p0")};
    const std::vector<double>* const pins[] = {&table.column(pin_names[0]), &table.column(pin_names[1]),
                                               &table.column(pin_names[2])};
    const std::vector<double>& charge = table.column(parsed.text("charge"));

    const EdgeTimes reference = find_edges(time, table.column(parsed.text("ref")), threshold, hysteresis);
    const std::vector<double> divider =
        find_edges(time, table.column(parsed.text("fb")), threshold, hysteresis).rising;
    const std::vector<double> ring = find_edges(time, table.column(parsed.text("ring")), threshold, hysteresis).rising;
    check_reference(reference.rising, reference_frequency, parsed.text("fref"), "reference " + parsed.text("ref"));

    // divider count
    std::size_t periods_checked = 0;
    std::size_t count_errors = 0;
    for (std::size_t edge = 2; edge + 1 < divider.size(); ++edge) {
        const double read_time = divider[edge - 1];
        int code = 0;
        for (std::size_t pin = 0; pin < 3; ++pin) {
            const double level = value_at(time, *pins[pin], read_time);
            if (std::abs(level - threshold) < hysteresis)
                throw MeasureError("pin " + pin_names[pin] + " is at " + format(level) + " V at divider edge " +
                                   std::to_string(edge - 1) + " (" + format(read_time) +
                                   " s), inside --thr +- --hyst");
            code = 2 * code + (level > threshold ? 1 : 0);
        }

        const auto counted = std::lower_bound(ring.begin(), ring.end(), divider[edge + 1]) -
                             std::lower_bound(ring.begin(), ring.end(), divider[edge]);
        const long expected = 8 + code;
        ++periods_checked;
        if (counted != expected) {
            ++count_errors;
            err << "pllmeas: divider period from edge " << edge << " at " << format(divider[edge]) << " s holds "
                << counted << " ring edges, " << expected << " expected\n";
        }
    }
    if (periods_checked < minimum_periods)
        throw MeasureError("only " + std::to_string(periods_checked) +
                           " divider periods can be checked, --min-periods " + std::to_string(minimum_periods));

    // charge per reference cycle
    struct ChargeCycle {
        std::size_t cycle;
        double reference;
        double error;
        double charge;
    };
    std::vector<ChargeCycle> charges;
    const std::vector<PhaseSample> samples =
        phase_errors(reference.rising, divider, period, reference.rising.size(), time.front(), time.back());
    for (const PhaseSample& sample : samples) {
        const double from = sample.reference - 0.5 * period;
        const double to = sample.reference + 0.5 * period;
        if (from < time.front() || to > time.back() || sample.reference < fit_from)
            continue;
        const double delivered = value_at(time, charge, to) - value_at(time, charge, from);
        charges.push_back({sample.cycle, sample.reference, sample.error, delivered});
    }

    if (parsed.has("trace")) {
        std::ofstream trace(parsed.text("trace"));
        trace << "# cycle t_ref_s phase_error_ps charge_fc\n";
        for (const ChargeCycle& cycle : charges) {
            char line[128];
            std::snprintf(line, sizeof line, "%zu %.12e %.6f %.6f\n", cycle.cycle, cycle.reference,
                          cycle.error * 1e12, cycle.charge * 1e15);
            trace << line;
        }
        if (!trace)
            throw MeasureError(parsed.text("trace") + ": cannot write the trace");
    }

    if (charges.size() < minimum_cycles)
        throw MeasureError("only " + std::to_string(charges.size()) +
                           " reference cycles have a divider edge and a whole period recorded, --min-cycles " +
                           std::to_string(minimum_cycles));
    const auto [lowest, highest] = std::minmax_element(
        charges.begin(), charges.end(),
        [](const ChargeCycle& left, const ChargeCycle& right) { return left.error < right.error; });
    const double span = highest->error - lowest->error;
    if (span < 100e-12)
        throw MeasureError("phase errors span " + format(span * 1e12) +
                           " ps, under the 100 ps needed to fit the charge slope");

    // least-squares line
    double mean_error = 0.0;
    double mean_charge = 0.0;
    for (const ChargeCycle& cycle : charges) {
        mean_error += cycle.error;
        mean_charge += cycle.charge;
    }
    mean_error /= static_cast<double>(charges.size());
    mean_charge /= static_cast<double>(charges.size());
    double spread = 0.0;
    double covariance = 0.0;
    for (const ChargeCycle& cycle : charges) {
        spread += (cycle.error - mean_error) * (cycle.error - mean_error);
        covariance += (cycle.error - mean_error) * (cycle.charge - mean_charge);
    }
    const double slope = covariance / spread;
    const double offset = mean_charge - slope * mean_error;

    out << "periods_checked = " << periods_checked << '\n';
    out << "count_errors = " << count_errors << '\n';
    out << "charge_cycles = " << charges.size() << '\n';
    print(out, "charge_slope_ua", slope * 1e6);
    print(out, "charge_offset_fc", offset * 1e15);
    print(out, "charge_slope_ratio", slope / pump_current);
    print(out, "phase_span_ps", span * 1e12);
    return 0;
}

int freq_command(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    const Arguments parsed = parse_arguments(arguments, {"sig", "thr", "from", "to", "hyst"});
    const double threshold = parsed.number("thr");
    const double hysteresis = parsed.number("hyst", default_hysteresis);
    const double from = parsed.number("from", -std::numeric_limits<double>::infinity());
    const double to = parsed.number("to", std::numeric_limits<double>::infinity());
    const std::string& signal = parsed.text("sig");

    const Table table = load(parsed.file, err);
    const EdgeTimes edges = find_edges(table.time(), table.column(signal), threshold, hysteresis);
    print(out, "freq_hz", mean_frequency(edges.rising, from, to));
    print(out, "duty", duty_cycle(edges, from, to));
    return 0;
}

int edges_command(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    const Arguments parsed = parse_arguments(arguments, {"sig", "thr", "hyst"});
    const double threshold = parsed.number("thr");
    const double hysteresis = parsed.number("hyst", default_hysteresis);
    const std::string& signal = parsed.text("sig");

    const Table table = load(parsed.file, err);
    const EdgeTimes edges = find_edges(table.time(), table.column(signal), threshold, hysteresis);
    for (double edge : edges.rising) {
        char line[48];
        std::snprintf(line, sizeof line, "%.12e\n", edge);
        out << line;
    }
    return 0;
}

void print_tone(std::ostream& out, const std::string& name, const char* unit, const ToneFit& fit)
{
    out << name << "_re_" << unit << " = " << format(fit.in_phase) << '\n';
    out << name << "_im_" << unit << " = " << format(fit.quadrature) << '\n';
}

// delays of one path and their tone, linear drift
ToneFit delay_tone(const std::vector<EdgeDelay>& delays, double frequency, double& mean)
{
    std::vector<double> times;
    std::vector<double> values;
    mean = 0.0;
    for (const EdgeDelay& delay : delays) {
        times.push_back(delay.cause);
        values.push_back(delay.delay);
        mean += delay.delay;
    }
    if (!delays.empty())
        mean /= static_cast<double>(delays.size());
    return fit_tone(times, times, values, frequency, 1);
}

// A whole record holding at least one ripple period between from and to
Table load_ripple_window(const std::string& path, double from, double to, double frequency)
{
    if ((to - from) * frequency < 1.0 - 1e-9)
        throw MeasureError("the window from " + format(from) + " s to " + format(to) +
                           " s holds less than one period of --freq");
    Table table = load_complete(path);
    const std::vector<double>& time = table.time();
    if (from < time.front() || to > time.back())
        throw MeasureError("the window from " + format(from) + " s to " + format(to) + " s is not inside the record, " +
                           format(time.front()) + " s to " + format(time.back()) + " s");
    return table;
}

int supply_command(const std::vector<std::string>& arguments, std::ostream& out)
{
    const Arguments parsed = parse_arguments(
        arguments,
        {"ring", "out", "div", "ref-in", "ref", "vreg", "thr", "freq", "from", "to", "hyst", "ring-degree"});
    const double threshold = parsed.number("thr");
    const double frequency = parsed.number("freq");
    const double from = parsed.number("from");
    const double to = parsed.number("to");
    const double hysteresis = parsed.number("hyst", default_hysteresis);
    const std::size_t ring_degree = parsed.count("ring-degree", 2);
    if (!(frequency > 0.0))
        throw UsageError("--freq must be positive");
    if (ring_degree > 2)
        throw UsageError("--ring-degree must be 0, 1 or 2");
    const Table table = load_ripple_window(parsed.file, from, to, frequency);
    const std::vector<double>& time = table.time();
    auto rising = [&](const std::string& option) {
        return find_edges(time, table.column(parsed.text(option)), threshold, hysteresis).rising;
    };

    // ring edges against a straight line, then the tone with a quadratic drift
    const std::vector<double> ring_all = rising("ring");
    const auto first = std::lower_bound(ring_all.begin(), ring_all.end(), from);
    const auto last = std::upper_bound(ring_all.begin(), ring_all.end(), to);
    const std::vector<double> ring(first, last);
    if (ring.size() < 16)
        throw MeasureError("ring " + parsed.text("ring") + " has " + std::to_string(ring.size()) +
                           " rising edges in the window");
    const double period = (ring.back() - ring.front()) / static_cast<double>(ring.size() - 1);
    require_edges(ring_all, from, to, period, "ring " + parsed.text("ring"));
    std::vector<double> counts;
    std::vector<double> deviation;
    for (std::size_t edge = 0; edge < ring.size(); ++edge) {
        counts.push_back(static_cast<double>(edge));
        deviation.push_back(ring[edge] - ring.front() - static_cast<double>(edge) * period);
    }
    const ToneFit ring_tone = fit_tone(counts, ring, deviation, frequency, static_cast<int>(ring_degree));

    // every ring edge must reach the output, or the mux is not passing the loop clock
    const std::vector<double> output = rising("out");
    const auto output_count =
        std::upper_bound(output.begin(), output.end(), to) - std::lower_bound(output.begin(), output.end(), from);
    if (std::abs(static_cast<double>(output_count) - static_cast<double>(ring.size())) > 1.0)
        throw MeasureError("output " + parsed.text("out") + " has " + std::to_string(output_count) +
                           " rising edges in the window against " + std::to_string(ring.size()) + " of the ring");

    double output_delay = 0.0;
    double divider_delay = 0.0;
    double reference_delay = 0.0;
    const ToneFit output_tone = delay_tone(edge_delays(ring_all, output, from, to), frequency, output_delay);
    const ToneFit divider_tone = delay_tone(edge_delays(ring_all, rising("div"), from, to), frequency, divider_delay);
    const ToneFit reference_tone =
        delay_tone(edge_delays(rising("ref-in"), rising("ref"), from, to), frequency, reference_delay);

    // vreg averaged over each ring period, which takes out the ring's own ripple on it
    std::vector<double> middles;
    std::vector<double> vreg;
    const std::vector<double>& vreg_column = table.column(parsed.text("vreg"));
    double vreg_mean = 0.0;
    for (std::size_t edge = 0; edge + 1 < ring.size(); ++edge) {
        middles.push_back(0.5 * (ring[edge] + ring[edge + 1]));
        vreg.push_back(mean_between(time, vreg_column, ring[edge], ring[edge + 1]));
        vreg_mean += vreg.back() / static_cast<double>(ring.size() - 1);
    }
    const ToneFit vreg_tone = fit_tone(middles, middles, vreg, frequency, 2);

    out << "ring_edges = " << ring.size() << '\n';
    print(out, "ring_freq_hz", 1.0 / period);
    print_tone(out, "ring", "s", ring_tone);
    print(out, "ring_residual_s", ring_tone.residual_rms);
    print(out, "output_delay_s", output_delay);
    print_tone(out, "output", "s", output_tone);
    print(out, "divider_delay_s", divider_delay);
    print_tone(out, "divider", "s", divider_tone);
    print(out, "reference_delay_s", reference_delay);
    print_tone(out, "reference", "s", reference_tone);
    print(out, "vreg_mean_v", vreg_mean);
    print_tone(out, "vreg", "v", vreg_tone);
    return 0;
}

int ripple_charge_command(const std::vector<std::string>& arguments, std::ostream& out)
{
    const Arguments parsed =
        parse_arguments(arguments, {"ref", "charge", "thr", "fref", "freq", "from", "to", "hyst"});
    const double threshold = parsed.number("thr");
    const double reference_frequency = parsed.number("fref");
    const double frequency = parsed.number("freq");
    const double from = parsed.number("from");
    const double to = parsed.number("to");
    const double hysteresis = parsed.number("hyst", default_hysteresis);
    if (!(reference_frequency > 0.0) || !(frequency > 0.0))
        throw UsageError("--fref and --freq must be positive");
    const Table table = load_ripple_window(parsed.file, from, to, frequency);
    const std::vector<double>& time = table.time();
    const std::vector<double>& charge = table.column(parsed.text("charge"));
    const std::vector<double> reference =
        find_edges(time, table.column(parsed.text("ref")), threshold, hysteresis).rising;
    check_reference(reference, reference_frequency, parsed.text("fref"), "reference " + parsed.text("ref"));
    const double period = 1.0 / reference_frequency;
    require_edges(reference, from, to, period, "reference " + parsed.text("ref"));

    // charge over the period centred on each edge
    std::vector<double> edges;
    std::vector<double> charges;
    double mean = 0.0;
    for (double edge : reference) {
        if (edge < from || edge > to)
            continue;
        if (edge - 0.5 * period < time.front() || edge + 0.5 * period > time.back())
            throw MeasureError("the reference period around the edge at " + format(edge) +
                               " s is not inside the record");
        edges.push_back(edge);
        charges.push_back(value_at(time, charge, edge + 0.5 * period) - value_at(time, charge, edge - 0.5 * period));
        mean += charges.back();
    }
    mean /= static_cast<double>(charges.size());
    const ToneFit tone = fit_tone(edges, edges, charges, frequency, 2);

    out << "ripple_cycles = " << charges.size() << '\n';
    print(out, "charge_mean_c", mean);
    print_tone(out, "charge", "c", tone);
    print(out, "charge_residual_c", tone.residual_rms);
    return 0;
}

}  // namespace

int run_pllmeas(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    try {
        if (arguments.empty())
            throw UsageError("no command");
        const std::string& command = arguments.front();
        if (command == "-h" || command == "--help" || command == "help") {
            out << usage_text;
            return 0;
        }
        if (command == "loop")
            return loop_command(arguments, out);
        if (command == "cycles")
            return cycles_command(arguments, out, err);
        if (command == "freq")
            return freq_command(arguments, out, err);
        if (command == "edges")
            return edges_command(arguments, out, err);
        if (command == "supply")
            return supply_command(arguments, out);
        if (command == "ripple-charge")
            return ripple_charge_command(arguments, out);
        throw UsageError("unknown command '" + command + "'");
    } catch (const UsageError& error) {
        err << "pllmeas: " << error.what() << '\n' << usage_text;
        return 2;
    } catch (const std::exception& error) {
        err << "pllmeas: " << error.what() << '\n';
        return 1;
    }
}

}  // namespace meas
