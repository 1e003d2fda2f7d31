#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <limits>
#include <map>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "commands.h"
#include "synthetic.h"
#include "unit_test.h"
#include "waveform.h"

namespace {

const double reference_frequency = 50e6;
const double reference_period = 1.0 / reference_frequency;
const double ratio = 9.8304;
const double first_edge = 5e-9;
const std::size_t reference_edges = 70;

struct Result {
    int status;
    std::string out;
    std::string err;
    std::vector<std::string> names;
    std::map<std::string, double> figures;
};

Result run(const std::vector<std::string>& arguments)
{
    std::ostringstream out;
    std::ostringstream err;
    Result result;
    result.status = meas::run_pllmeas(arguments, out, err);
    result.out = out.str();
    result.err = err.str();

    std::istringstream lines(result.out);
    std::string name;
    std::string equals;
    double value = 0.0;
    while (lines >> name >> equals >> value && equals == "=") {
        result.names.push_back(name);
        result.figures[name] = value;
    }
    return result;
}

// Reference at 50 MHz, feedback late by offsets[k] on reference edge k (none
// where the offset is NaN), output at ratio * fref * (1 + ppm).
std::string write_loop(const std::string& file, const std::vector<double>& offsets, double ppm,
                       std::size_t edges = reference_edges)
{
    std::vector<double> feedback_rising;
    std::vector<double> feedback_falling;
    for (std::size_t cycle = 0; cycle < edges; ++cycle) {
        if (std::isnan(offsets[cycle]))
            continue;
        feedback_rising.push_back(first_edge + cycle * reference_period + offsets[cycle]);
        feedback_falling.push_back(feedback_rising.back() + 0.5 * reference_period);
    }

    const double stop = first_edge + (edges - 0.4) * reference_period;
    const double output_period = 1.0 / (ratio * reference_frequency * (1.0 + 1e-6 * ppm));
    const auto output_edges = static_cast<std::size_t>((stop - 2e-9) / output_period);

    const std::string path = synthetic::scratch(file);
    synthetic::write_table(path,
                           {synthetic::clock("v(ref)", first_edge, reference_period, edges),
                            synthetic::square("v(fb)", feedback_rising, feedback_falling),
                            synthetic::clock("v(out)", 1e-9, output_period, output_edges)},
                           stop, 100e-12);
    return path;
}

std::vector<std::string> loop_arguments(const std::string& path)
{
    return {"loop", path, "--ref", "ref", "--fb", "v(fb)", "--out", "out", "--thr", "0.9", "--fref", "50e6",
            "--ratio", "9.8304"};
}

const double missing = std::numeric_limits<double>::quiet_NaN();

std::vector<double> constant(double offset)
{
    return std::vector<double>(reference_edges, offset);
}

}  // namespace

// loop figures

TEST(loop_reports_constant_phase_offset)
{
    const Result result = run(loop_arguments(write_loop("offset.txt", constant(123e-12), 0.0)));
    CHECK(result.status == 0);
    CHECK(result.err.empty());
    const std::vector<std::string> expected = {"first_phase_error_ps", "first_freq_error_ppm", "phase_error_ps",
                                               "phase_mean_last_ps",   "freq_error_ppm",       "cycles"};
    CHECK(result.names == expected);
    CHECK_NEAR(result.figures.at("first_phase_error_ps"), 123.0, 1.0);
    CHECK_NEAR(result.figures.at("phase_error_ps"), 123.0, 1.0);
    CHECK_NEAR(result.figures.at("phase_mean_last_ps"), 123.0, 1.0);
    CHECK_NEAR(result.figures.at("first_freq_error_ppm"), 0.0, 2.0);
    CHECK_NEAR(result.figures.at("freq_error_ppm"), 0.0, 2.0);
    CHECK(result.figures.at("cycles") == reference_edges - 1);
}

TEST(loop_swapped_reference_and_feedback)
{
    std::vector<std::string> arguments = loop_arguments(write_loop("swap.txt", constant(123e-12), 0.0));
    arguments[3] = "fb";
    arguments[5] = "ref";
    const Result result = run(arguments);
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures.at("first_phase_error_ps"), -123.0, 1.0);
    CHECK_NEAR(result.figures.at("phase_error_ps"), 123.0, 1.0);
    CHECK_NEAR(result.figures.at("phase_mean_last_ps"), -123.0, 1.0);
}

TEST(loop_reports_frequency_error)
{
    const Result fast = run(loop_arguments(write_loop("fast.txt", constant(0.0), 150.0)));
    CHECK(fast.status == 0);
    CHECK_NEAR(fast.figures.at("first_freq_error_ppm"), 150.0, 2.0);
    CHECK_NEAR(fast.figures.at("freq_error_ppm"), 150.0, 2.0);

    const Result slow = run(loop_arguments(write_loop("slow.txt", constant(0.0), -150.0)));
    CHECK(slow.status == 0);
    CHECK_NEAR(slow.figures.at("first_freq_error_ppm"), -150.0, 2.0);
    CHECK_NEAR(slow.figures.at("freq_error_ppm"), 150.0, 2.0);
}

TEST(loop_frequency_windows)
{
    // output at +1000 ppm over the first reference cycle, +400 ppm until edge 5, where
    // the judged 64 cycles start, then -150 ppm
    const double second = first_edge + reference_period;
    const double change = first_edge + 5 * reference_period;
    const double stop = first_edge + (reference_edges - 0.4) * reference_period;
    std::vector<double> rising;
    std::vector<double> falling;
    for (double edge = 1e-9; edge < stop - 2e-9;) {
        const double ppm = edge < second ? 1000.0 : edge < change ? 400.0 : -150.0;
        const double period = 1.0 / (ratio * reference_frequency * (1.0 + 1e-6 * ppm));
        rising.push_back(edge);
        falling.push_back(edge + 0.5 * period);
        edge += period;
    }

    const std::string path = synthetic::scratch("windows.txt");
    synthetic::write_table(path,
                           {synthetic::clock("v(ref)", first_edge, reference_period, reference_edges),
                            synthetic::clock("v(fb)", first_edge, reference_period, reference_edges),
                            synthetic::square("v(out)", rising, falling)},
                           stop, 100e-12);
    const Result result = run(loop_arguments(path));
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures.at("first_freq_error_ppm"), 1000.0, 2.0);
    CHECK_NEAR(result.figures.at("freq_error_ppm"), 150.0, 2.0);
}

TEST(loop_picks_worse_window_in_either_order)
{
    // judged cycles 5 to 68; edge 69 only closes cycle 68
    std::vector<double> offsets(reference_edges, 500e-12);
    for (std::size_t cycle = 5; cycle < 37; ++cycle)
        offsets[cycle] = 30e-12;
    for (std::size_t cycle = 37; cycle < 69; ++cycle)
        offsets[cycle] = -10e-12;
    offsets[69] = 900e-12;

    const Result early = run(loop_arguments(write_loop("early.txt", offsets, 0.0)));
    CHECK(early.status == 0);
    CHECK_NEAR(early.figures.at("first_phase_error_ps"), 500.0, 0.01);
    CHECK_NEAR(early.figures.at("phase_error_ps"), 30.0, 0.01);
    CHECK_NEAR(early.figures.at("phase_mean_last_ps"), -10.0, 0.01);

    for (std::size_t cycle = 5; cycle < 37; ++cycle)
        offsets[cycle] = 10e-12;
    for (std::size_t cycle = 37; cycle < 69; ++cycle)
        offsets[cycle] = -30e-12;
    const Result late = run(loop_arguments(write_loop("late.txt", offsets, 0.0)));
    CHECK(late.status == 0);
    CHECK_NEAR(late.figures.at("phase_error_ps"), 30.0, 0.01);
    CHECK_NEAR(late.figures.at("phase_mean_last_ps"), -30.0, 0.01);
}

TEST(loop_writes_trace)
{
    std::vector<double> offsets = constant(50e-12);
    offsets[3] = 80e-12;
    const std::string trace = synthetic::scratch("trace.txt");
    std::vector<std::string> arguments = loop_arguments(write_loop("traced.txt", offsets, 0.0));
    arguments.insert(arguments.end(), {"--trace", trace});
    CHECK(run(arguments).status == 0);

    std::istringstream lines(synthetic::read_text(trace));
    std::string header;
    std::getline(lines, header);
    CHECK(header == "# cycle t_ref_s phase_error_ps");
    std::size_t rows = 0;
    std::size_t cycle = 0;
    double time = 0.0;
    double error = 0.0;
    while (lines >> cycle >> time >> error) {
        CHECK(cycle == rows);
        CHECK_NEAR(time, first_edge + cycle * reference_period, 1e-15);
        CHECK_NEAR(error, cycle == 3 ? 80.0 : 50.0, 0.01);
        ++rows;
    }
    CHECK(rows == reference_edges - 1);
}

TEST(loop_takes_spice_suffixes)
{
    std::vector<std::string> arguments = loop_arguments(write_loop("suffix.txt", constant(-77e-12), 0.0));
    arguments[9] = "900mV";
    arguments[11] = "50Meg";
    arguments.insert(arguments.end(), {"--tstop", "1.39u", "--hyst", "0.1"});
    const Result result = run(arguments);
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures.at("phase_mean_last_ps"), -77.0, 0.01);

    arguments[11] = "50e";
    CHECK(run(arguments).status == 2);
}

// loop failures

TEST(loop_fails_on_file_cut_off)
{
    const std::string path = write_loop("cut.txt", constant(0.0), 0.0);
    const std::string text = synthetic::read_text(path);
    synthetic::write_text(path, text.substr(0, text.size() - 7));
    const Result result = run(loop_arguments(path));
    CHECK(result.status == 1);
    CHECK(result.err.find("was cut off at line") != std::string::npos);
}

TEST(loop_fails_on_run_cut_short)
{
    // rows end cleanly after about 60 reference cycles
    const std::string path = write_loop("short.txt", constant(0.0), 0.0);
    const std::string text = synthetic::read_text(path);
    synthetic::write_text(path, text.substr(0, text.find('\n', text.size() * 6 / 7) + 1));
    const Result result = run(loop_arguments(path));
    CHECK(result.status == 1);
    CHECK(result.err.find("whole reference cycles, 64 needed") != std::string::npos);

    const std::string ended = write_loop("tstop.txt", constant(0.0), 0.0);
    std::vector<std::string> arguments = loop_arguments(ended);
    arguments.insert(arguments.end(), {"--tstop", "1.5e-6"});
    const Result early = run(arguments);
    CHECK(early.status == 1);
    CHECK(early.err.find("before --tstop") != std::string::npos);
}

TEST(loop_fails_on_missing_feedback_edge)
{
    std::vector<double> offsets = constant(0.0);
    offsets[40] = missing;
    const Result result = run(loop_arguments(write_loop("missing.txt", offsets, 0.0)));
    CHECK(result.status == 1);
    CHECK(result.err.find("reference edge 40 ") != std::string::npos);

    // a late feedback edge more than half a period away is missing too
    offsets[40] = 10.5e-9;
    offsets[41] = missing;
    CHECK(run(loop_arguments(write_loop("late_edge.txt", offsets, 0.0))).status == 1);
}

TEST(loop_fails_on_missing_output_or_reference_edge)
{
    // output stops 10 reference cycles before the end
    const double stop = first_edge + (reference_edges - 0.4) * reference_period;
    const double output_period = 1.0 / (ratio * reference_frequency);
    const auto output_edges = static_cast<std::size_t>((stop - 10 * reference_period) / output_period);
    std::string path = synthetic::scratch("stalled.txt");
    synthetic::write_table(path,
                           {synthetic::clock("v(ref)", first_edge, reference_period, reference_edges),
                            synthetic::clock("v(fb)", first_edge, reference_period, reference_edges),
                            synthetic::clock("v(out)", 1e-9, output_period, output_edges)},
                           stop, 100e-12);
    Result result = run(loop_arguments(path));
    CHECK(result.status == 1);
    CHECK(result.err.find("output out has no rising edge from") != std::string::npos);

    // reference edge 30 and its feedback edge are gone
    std::vector<double> reference = synthetic::series(first_edge, reference_period, reference_edges);
    reference.erase(reference.begin() + 30);
    std::vector<double> falling = reference;
    for (double& edge : falling)
        edge += 0.5 * reference_period;
    path = synthetic::scratch("no_reference.txt");
    synthetic::write_table(path,
                           {synthetic::square("v(ref)", reference, falling),
                            synthetic::square("v(fb)", reference, falling),
                            synthetic::clock("v(out)", 1e-9, output_period, output_edges + 400)},
                           stop, 100e-12);
    result = run(loop_arguments(path));
    CHECK(result.status == 1);
    CHECK(result.err.find("reference ref has no rising edge from") != std::string::npos);
}

TEST(loop_skips_early_missing_edges)
{
    std::vector<double> offsets = constant(-20e-12);
    offsets[0] = missing;
    offsets[2] = missing;
    const std::string path = write_loop("skip.txt", offsets, 0.0);

    CHECK(run(loop_arguments(path)).status == 1);
    std::vector<std::string> arguments = loop_arguments(path);
    arguments.insert(arguments.end(), {"--skip", "3"});
    const Result result = run(arguments);
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures.at("first_phase_error_ps"), -20.0, 0.01);
    CHECK(result.figures.at("cycles") == reference_edges - 3);
}

TEST(loop_fails_on_garbled_file)
{
    const std::string path = write_loop("garbled.txt", constant(0.0), 0.0);
    const std::string text = synthetic::read_text(path);

    std::string letter = text;
    letter[letter.find("e-0", letter.size() / 2) - 2] = 'x';
    synthetic::write_text(path, letter);
    Result result = run(loop_arguments(path));
    CHECK(result.status == 1);
    CHECK(result.err.find("is not a number") != std::string::npos);

    std::string field = text;
    const std::size_t row = field.find('\n', field.size() / 2) + 1;
    field.erase(row, 16);
    synthetic::write_text(path, field);
    result = run(loop_arguments(path));
    CHECK(result.status == 1);
    CHECK(result.err.find("3 fields, but the header") != std::string::npos);

    std::string name = text;
    name.replace(name.find("v(fb)"), 5, "     ");
    synthetic::write_text(path, name);
    result = run(loop_arguments(path));
    CHECK(result.status == 1);
    CHECK(result.err.find("line 2: 4 fields") != std::string::npos);
}

TEST(loop_fails_on_bad_input_or_arguments)
{
    Result result = run(loop_arguments(synthetic::scratch("absent.txt")));
    CHECK(result.status == 1);
    CHECK(result.err.find("cannot open") != std::string::npos);

    const std::string path = write_loop("arguments.txt", constant(0.0), 0.0);
    std::vector<std::string> arguments = loop_arguments(path);
    arguments[11] = "25e6";
    result = run(arguments);
    CHECK(result.status == 1);
    CHECK(result.err.find("not --fref") != std::string::npos);

    arguments = loop_arguments(path);
    arguments[3] = "clk";
    CHECK(run(arguments).status == 1);

    arguments = loop_arguments(path);
    arguments.resize(arguments.size() - 2);
    result = run(arguments);
    CHECK(result.status == 2);
    CHECK(result.err.find("--ratio is required") != std::string::npos);

    arguments = loop_arguments(path);
    arguments.insert(arguments.end(), {"--cycles", "6x"});
    CHECK(run(arguments).status == 2);
    CHECK(run({"lock", path}).status == 2);
}

// loop with an edge list

namespace {

// Rising edges of the v(out) column, written at full precision.
std::string write_output_edges(const std::string& table, const std::string& file)
{
    const meas::Table columns = meas::read_table(table);
    const meas::EdgeTimes edges = meas::find_edges(columns.time(), columns.column("out"), 0.9, 0.05);
    std::string text = "# rising edges of out\n\n";
    for (double edge : edges.rising) {
        char line[40];
        std::snprintf(line, sizeof line, "%.17g\n", edge);
        text += line;
    }
    const std::string path = synthetic::scratch(file);
    synthetic::write_text(path, text);
    return path;
}

std::vector<std::string> edge_list_arguments(const std::string& table, const std::string& edges)
{
    std::vector<std::string> arguments = loop_arguments(table);
    arguments[6] = "--out-edges";
    arguments[7] = edges;
    return arguments;
}

}  // namespace

TEST(loop_edge_list_matches_column)
{
    std::vector<double> offsets = constant(40e-12);
    offsets[12] = -300e-12;
    offsets[50] = 210e-12;
    const std::string table = write_loop("listed.txt", offsets, 85.0);
    const std::string edges = write_output_edges(table, "listed_edges.txt");

    const Result column = run(loop_arguments(table));
    const Result listed = run(edge_list_arguments(table, edges));
    CHECK(column.status == 0);
    CHECK(listed.status == 0);
    CHECK(listed.err.empty());
    CHECK(listed.out == column.out);
    CHECK_NEAR(listed.figures.at("freq_error_ppm"), 85.0, 2.0);
}

TEST(loop_edge_list_fails_on_bad_times)
{
    const std::string table = write_loop("bad_list.txt", constant(0.0), 0.0);
    const std::string edges = write_output_edges(table, "bad_edges.txt");
    const std::string text = synthetic::read_text(edges);

    // line 103 repeats line 102, then lines 103 and 104 are swapped
    std::istringstream lines(text);
    std::vector<std::string> rows;
    for (std::string line; std::getline(lines, line);)
        rows.push_back(line);
    std::vector<std::string> repeated = rows;
    repeated[102] = repeated[101];
    std::string joined;
    for (const std::string& row : repeated)
        joined += row + "\n";
    synthetic::write_text(edges, joined);
    Result result = run(edge_list_arguments(table, edges));
    CHECK(result.status == 1);
    CHECK(result.err.find("line 103: edge time") != std::string::npos);

    std::swap(rows[102], rows[103]);
    joined.clear();
    for (const std::string& row : rows)
        joined += row + "\n";
    synthetic::write_text(edges, joined);
    result = run(edge_list_arguments(table, edges));
    CHECK(result.status == 1);
    CHECK(result.err.find("line 104: edge time") != std::string::npos);

    synthetic::write_text(edges, text.substr(0, text.size() / 2) + "1.2e-9x\n" + text.substr(text.size() / 2));
    result = run(edge_list_arguments(table, edges));
    CHECK(result.status == 1);
    CHECK(result.err.find("is not a number") != std::string::npos);

    synthetic::write_text(edges, "# no edges\n\n");
    result = run(edge_list_arguments(table, edges));
    CHECK(result.status == 1);
    CHECK(result.err.find("no edge times") != std::string::npos);

    // edges stop 10 reference cycles before the end
    synthetic::write_text(edges, text.substr(0, text.find('\n', text.size() * 6 / 7) + 1));
    result = run(edge_list_arguments(table, edges));
    CHECK(result.status == 1);
    CHECK(result.err.find("has no rising edge from") != std::string::npos);
}

TEST(loop_needs_one_output_option)
{
    const std::string table = write_loop("options.txt", constant(0.0), 0.0);
    const std::string edges = write_output_edges(table, "options_edges.txt");

    std::vector<std::string> both = loop_arguments(table);
    both.insert(both.end(), {"--out-edges", edges});
    Result result = run(both);
    CHECK(result.status == 2);
    CHECK(result.err.find("exactly one of --out and --out-edges") != std::string::npos);

    std::vector<std::string> neither = loop_arguments(table);
    neither.erase(neither.begin() + 6, neither.begin() + 8);
    result = run(neither);
    CHECK(result.status == 2);
    CHECK(result.err.find("exactly one of --out and --out-edges") != std::string::npos);
}

// cycles

namespace {

const double cycle_first_edge = 12e-9;
const std::size_t cycle_count = 10;
const double cycle_stop = cycle_first_edge + (cycle_count - 1) * reference_period + 12e-9;
const double pump_current = 100e-6;
const double pump_offset = 15e-15;

// Consecutive codes differ, and so do codes two apart, so a pipeline one
// period short or long miscounts every period.
const int code_pattern[] = {1, 3, 2, 4};

struct CycleRun {
    std::vector<double> errors = {1.2e-9, -0.7e-9, 2.0e-9, -2.0e-9, 0.3e-9, -1.4e-9, 0.9e-9, -0.2e-9, 1.6e-9, -1.1e-9};
    double slope = pump_current;
    int pipeline = 2;
    int short_period = -1;
    double pin_delay = 300e-12;
    std::size_t held = 0;  // first cycles with the pump held
};

// Code on the pins after divider edge k, or before edge 0 for k = -1.
int code_after(int edge)
{
    return code_pattern[(edge + 1) % 4];
}

synthetic::Signal piecewise(const std::string& name, const std::vector<double>& times,
                            const std::vector<double>& values)
{
    synthetic::Signal signal;
    signal.name = name;
    signal.corners = times;
    signal.value = [times, values](double time) {
        if (time <= times.front())
            return values.front();
        if (time >= times.back())
            return values.back();
        const std::size_t after = std::upper_bound(times.begin(), times.end(), time) - times.begin();
        const std::size_t before = after - 1;
        return values[before] +
               (values[after] - values[before]) * (time - times[before]) / (times[after] - times[before]);
    };
    return signal;
}

// Divider edge k late on reference edge k by errors[k]. The period from
// divider edge j holds 8 + the code presented after edge j - pipeline, and the
// pump delivers pump_offset + slope * errors[k] over its pulse in cycle k.
std::string write_cycles(const std::string& file, const CycleRun& setup)
{
    const std::vector<double> reference = synthetic::series(cycle_first_edge, reference_period, cycle_count);
    std::vector<double> divider;
    std::vector<double> divider_falling;
    for (std::size_t edge = 0; edge < cycle_count; ++edge) {
        divider.push_back(reference[edge] + setup.errors[edge]);
        divider_falling.push_back(divider.back() + 0.5 * reference_period);
    }

    // ring edges, free-running outside the divider periods
    std::vector<double> ring;
    const double free_period = 1.8e-9;
    for (double edge = divider.front() - 0.5 * free_period; edge > 1e-9; edge -= free_period)
        ring.insert(ring.begin(), edge);
    std::vector<double> ring_falling;
    for (double edge : ring)
        ring_falling.push_back(edge + 0.5 * free_period);
    for (std::size_t edge = 0; edge + 1 < cycle_count; ++edge) {
        const int source = static_cast<int>(edge) - setup.pipeline;
        const int count = 8 + (source >= -1 ? code_after(source) : 1);
        const double step = (divider[edge + 1] - divider[edge]) / count;
        for (int index = 0; index < count; ++index) {
            if (static_cast<int>(edge) == setup.short_period && index == count / 2)
                continue;
            ring.push_back(divider[edge] + (index + 0.5) * step);
            ring_falling.push_back(ring.back() + 0.5 * step);
        }
    }
    for (double edge = divider.back() + 0.5 * free_period; edge < cycle_stop - 1e-9; edge += free_period) {
        ring.push_back(edge);
        ring_falling.push_back(edge + 0.5 * free_period);
    }

    // code pins
    std::vector<synthetic::Signal> pins;
    for (int bit = 2; bit >= 0; --bit) {
        std::vector<double> rising;
        std::vector<double> falling;
        int level = (code_after(-1) >> bit) & 1;
        for (std::size_t edge = 0; edge < cycle_count; ++edge) {
            const int next = (code_after(static_cast<int>(edge)) >> bit) & 1;
            if (next != level)
                (next ? rising : falling).push_back(divider[edge] + setup.pin_delay);
            level = next;
        }
        pins.push_back(synthetic::square("v(p" + std::to_string(bit) + ")", rising, falling));
    }

    // pump charge over each pulse, from an arbitrary start
    std::vector<double> times = {0.0};
    std::vector<double> charge = {2.5e-12};
    for (std::size_t edge = 0; edge < cycle_count; ++edge) {
        times.push_back(reference[edge] + std::min(0.0, setup.errors[edge]));
        charge.push_back(charge.back());
        times.push_back(reference[edge] + std::max(0.0, setup.errors[edge]) + 0.5e-9);
        const bool held = edge < setup.held;
        charge.push_back(charge.back() + (held ? 0.0 : pump_offset + setup.slope * setup.errors[edge]));
    }

    std::vector<double> reference_falling = reference;
    for (double& edge : reference_falling)
        edge += 0.5 * reference_period;
    const std::string path = synthetic::scratch(file);
    synthetic::write_table(path,
                           {synthetic::square("v(ref)", reference, reference_falling),
                            synthetic::square("v(fb)", divider, divider_falling),
                            synthetic::square("v(ring)", ring, ring_falling), pins[0], pins[1], pins[2],
                            piecewise("v(charge)", times, charge)},
                           cycle_stop, 100e-12);
    return path;
}

std::vector<std::string> cycles_arguments(const std::string& path)
{
    return {"cycles", path,    "--ref",    "ref",  "--fb",   "fb",    "--ring", "ring",
            "--p2",   "p2",    "--p1",     "p1",   "--p0",   "p0",    "--charge", "charge",
            "--thr",  "0.9",   "--fref",   "50meg", "--icp", "100u"};
}

}  // namespace

TEST(cycles_recovers_count_and_charge)
{
    const Result result = run(cycles_arguments(write_cycles("cycles.txt", CycleRun())));
    CHECK(result.status == 0);
    CHECK(result.err.empty());
    const std::vector<std::string> expected = {"periods_checked",  "count_errors",      "charge_cycles",
                                               "charge_slope_ua",  "charge_offset_fc",  "charge_slope_ratio",
                                               "phase_span_ps"};
    CHECK(result.names == expected);
    CHECK(result.figures.at("periods_checked") == cycle_count - 3);
    CHECK(result.figures.at("count_errors") == 0);
    CHECK(result.figures.at("charge_cycles") == cycle_count);
    CHECK_NEAR(result.figures.at("charge_slope_ua"), 100.0, 0.1);
    CHECK_NEAR(result.figures.at("charge_offset_fc"), 15.0, 0.015);
    CHECK_NEAR(result.figures.at("charge_slope_ratio"), 1.0, 1e-3);
    CHECK_NEAR(result.figures.at("phase_span_ps"), 4000.0, 0.01);
}

TEST(cycles_counts_short_period)
{
    CycleRun setup;
    setup.short_period = 5;
    const Result result = run(cycles_arguments(write_cycles("short_period.txt", setup)));
    CHECK(result.status == 0);
    CHECK(result.figures.at("count_errors") == 1);
    CHECK(result.err.find("period from edge 5 at ") != std::string::npos);
    CHECK(result.err.find("holds 8 ring edges, 9 expected") != std::string::npos);
}

TEST(cycles_catches_pipeline_off_by_one)
{
    CycleRun setup;
    setup.pipeline = 1;
    Result result = run(cycles_arguments(write_cycles("pipeline_short.txt", setup)));
    CHECK(result.status == 0);
    CHECK(result.figures.at("count_errors") == cycle_count - 3);

    setup.pipeline = 3;
    result = run(cycles_arguments(write_cycles("pipeline_long.txt", setup)));
    CHECK(result.status == 0);
    CHECK(result.figures.at("count_errors") == cycle_count - 3);

    // pins still switching at the divider edge
    setup.pipeline = 2;
    setup.pin_delay = 0.0;
    result = run(cycles_arguments(write_cycles("pin_race.txt", setup)));
    CHECK(result.status == 1);
    CHECK(result.err.find("inside --thr +- --hyst") != std::string::npos);
}

TEST(cycles_charge_sign_and_scale)
{
    CycleRun setup;
    setup.slope = -pump_current;
    Result result = run(cycles_arguments(write_cycles("reversed.txt", setup)));
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures.at("charge_slope_ratio"), -1.0, 1e-3);

    std::vector<std::string> arguments = cycles_arguments(write_cycles("half.txt", CycleRun()));
    arguments[21] = "50uA";
    result = run(arguments);
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures.at("charge_slope_ratio"), 2.0, 2e-3);
}

TEST(cycles_fits_from_pump_release)
{
    CycleRun setup;
    setup.held = 2;
    const std::string path = write_cycles("held.txt", setup);
    Result result = run(cycles_arguments(path));
    CHECK(result.status == 0);
    CHECK(std::abs(result.figures.at("charge_slope_ratio") - 1.0) > 0.05);

    // the fit starts at the third reference edge
    std::vector<std::string> arguments = cycles_arguments(path);
    arguments.insert(arguments.end(), {"--fit-from", "41n"});
    result = run(arguments);
    CHECK(result.status == 0);
    CHECK(result.figures.at("charge_cycles") == cycle_count - 2);
    CHECK_NEAR(result.figures.at("charge_slope_ratio"), 1.0, 1e-3);
    CHECK_NEAR(result.figures.at("charge_offset_fc"), 15.0, 0.015);
}

TEST(cycles_writes_trace)
{
    const CycleRun setup;
    const std::string trace = synthetic::scratch("cycles_trace.txt");
    std::vector<std::string> arguments = cycles_arguments(write_cycles("cycles_traced.txt", setup));
    arguments.insert(arguments.end(), {"--trace", trace});
    CHECK(run(arguments).status == 0);

    std::istringstream lines(synthetic::read_text(trace));
    std::string header;
    std::getline(lines, header);
    CHECK(header == "# cycle t_ref_s phase_error_ps charge_fc");
    std::size_t rows = 0;
    std::size_t cycle = 0;
    double time = 0.0;
    double error = 0.0;
    double charge = 0.0;
    while (lines >> cycle >> time >> error >> charge) {
        CHECK(cycle == rows);
        CHECK_NEAR(time, cycle_first_edge + cycle * reference_period, 1e-15);
        CHECK_NEAR(error, setup.errors[cycle] * 1e12, 0.01);
        CHECK_NEAR(charge, (pump_offset + pump_current * setup.errors[cycle]) * 1e15, 1e-3);
        ++rows;
    }
    CHECK(rows == cycle_count);
}

TEST(cycles_fails_without_enough_data)
{
    CycleRun setup;
    for (double& error : setup.errors)
        error *= 0.02;
    Result result = run(cycles_arguments(write_cycles("narrow.txt", setup)));
    CHECK(result.status == 1);
    CHECK(result.err.find("phase errors span 80 ps") != std::string::npos);

    const std::string path = write_cycles("few.txt", CycleRun());
    std::vector<std::string> arguments = cycles_arguments(path);
    arguments.insert(arguments.end(), {"--min-periods", "8"});
    result = run(arguments);
    CHECK(result.status == 1);
    CHECK(result.err.find("only 7 divider periods") != std::string::npos);

    arguments = cycles_arguments(path);
    arguments.insert(arguments.end(), {"--min-cycles", "11"});
    result = run(arguments);
    CHECK(result.status == 1);
    CHECK(result.err.find("only 10 reference cycles") != std::string::npos);
}

TEST(cycles_fails_on_bad_file_or_arguments)
{
    const std::string path = write_cycles("cycles_bad.txt", CycleRun());
    const std::string text = synthetic::read_text(path);

    synthetic::write_text(path, text.substr(0, text.size() - 7));
    Result result = run(cycles_arguments(path));
    CHECK(result.status == 1);
    CHECK(result.err.find("was cut off at line") != std::string::npos);

    std::string letter = text;
    letter[letter.find("e-1", letter.size() / 2) - 3] = 'x';
    synthetic::write_text(path, letter);
    result = run(cycles_arguments(path));
    CHECK(result.status == 1);
    CHECK(result.err.find("is not a number") != std::string::npos);

    synthetic::write_text(path, text);
    std::vector<std::string> arguments = cycles_arguments(path);
    arguments[11] = "p9";
    result = run(arguments);
    CHECK(result.status == 1);
    CHECK(result.err.find("no column named 'p9'") != std::string::npos);

    arguments = cycles_arguments(path);
    arguments.resize(arguments.size() - 2);
    result = run(arguments);
    CHECK(result.status == 2);
    CHECK(result.err.find("--icp is required") != std::string::npos);

    arguments = cycles_arguments(path);
    arguments[21] = "-100u";
    CHECK(run(arguments).status == 2);
}

// freq and edges

TEST(freq_reports_frequency_and_duty)
{
    const double period = 1.0 / 491.52e6;
    const std::string path = synthetic::scratch("clock.txt");
    synthetic::write_table(path, {synthetic::clock("v(out)", 0.3e-9, period, 200, 0.4)}, 200 * period, 50e-12);

    Result result = run({"freq", path, "--sig", "out", "--thr", "0.9"});
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures.at("freq_hz"), 491.52e6, 1.0);
    CHECK_NEAR(result.figures.at("duty"), 0.4, 1e-6);

    result = run({"freq", path, "--sig", "out", "--thr", "0.9", "--from", "100e-9", "--to", "200e-9"});
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures.at("freq_hz"), 491.52e6, 1.0);

    // a cut-off file is still measured, with a warning
    const std::string text = synthetic::read_text(path);
    synthetic::write_text(path, text.substr(0, text.size() - 20));
    result = run({"freq", path, "--sig", "out", "--thr", "0.9"});
    CHECK(result.status == 0);
    CHECK(result.err.find("cut off mid-row") != std::string::npos);
    CHECK_NEAR(result.figures.at("freq_hz"), 491.52e6, 1.0);

    CHECK(run({"freq", path, "--sig", "out", "--thr", "2.5"}).status == 1);
}

TEST(edges_lists_rising_edges)
{
    const double period = 7.5e-9;
    const std::string path = synthetic::scratch("edges.txt");
    synthetic::write_table(path, {synthetic::clock("v(div)", 2e-9, period, 5)}, 40e-9, 200e-12);

    const Result result = run({"edges", path, "--sig", "div", "--thr", "0.9"});
    CHECK(result.status == 0);
    std::istringstream lines(result.out);
    std::vector<double> edges;
    double edge = 0.0;
    while (lines >> edge)
        edges.push_back(edge);
    CHECK(edges.size() == 5);
    for (std::size_t index = 0; index < edges.size(); ++index)
        CHECK_NEAR(edges[index], 2e-9 + index * period, 1e-16);
}

TEST(binary_exit_status)
{
    const std::string& binary = unit_test::option("pllmeas");
    CHECK(!binary.empty());

    const std::string good = write_loop("binary.txt", constant(123e-12), 0.0);
    const std::string output = synthetic::scratch("binary.out");
    std::string command = binary + " loop " + good +
                          " --ref ref --fb fb --out out --thr 0.9 --fref 50e6 --ratio 9.8304 > " + output;
    CHECK(std::system(command.c_str()) == 0);
    const std::string printed = synthetic::read_text(output);
    const std::size_t figure = printed.find("phase_mean_last_ps = ");
    CHECK(figure != std::string::npos);
    CHECK_NEAR(std::strtod(printed.c_str() + figure + 21, nullptr), 123.0, 1.0);

    command = binary + " loop " + synthetic::scratch("absent.txt") +
              " --ref ref --fb fb --out out --thr 0.9 --fref 50e6 --ratio 9.8304 2> " + output;
    CHECK(std::system(command.c_str()) != 0);
    CHECK(synthetic::read_text(output).find("cannot open") != std::string::npos);
}

// supply

namespace {

const double pi = std::acos(-1.0);
const double ripple = 1e6;

struct SupplyCase {
    std::string path;
    double ring_phase = 0.4;    // ring deviation 20 ps sin(w t + phase)
    double output_cos = 3e-12;  // output delay 400 ps + this cos(w t)
};

// with a quadratic drift of 6.8 ps at the end of the record
double ring_deviation(double time, double phase)
{
    return 20e-12 * std::sin(2 * pi * ripple * time + phase) + time * time;
}

// Ring at 491.52 MHz, clk_out, a divide-by-10 output, a 50 MHz reference before and after its buffer, and vreg
void write_supply(SupplyCase& supply, bool mux_switched = true)
{
    const double period = 1.0 / 491.52e6;
    const double stop = 2.6e-6;
    std::vector<double> ring_rise, ring_fall, out_rise, out_fall, div_rise, div_fall;
    for (std::size_t edge = 0; edge * period + 1e-9 < stop - 2e-9; ++edge) {
        const double nominal = 0.3e-9 + static_cast<double>(edge) * period;
        const double time = nominal + ring_deviation(nominal, supply.ring_phase);
        ring_rise.push_back(time);
        ring_fall.push_back(time + 0.5 * period);
        if (mux_switched || time < 0.2e-6) {
            out_rise.push_back(time + 400e-12 + supply.output_cos * std::cos(2 * pi * ripple * time));
            out_fall.push_back(out_rise.back() + 0.5 * period);
        }
        if (edge % 10 == 3) {
            div_rise.push_back(time + 500e-12 + 1e-12 * std::sin(2 * pi * ripple * time));
            div_fall.push_back(div_rise.back() + 4 * period);
        }
    }
    std::vector<double> ref_rise, ref_fall;
    const std::vector<double> ref_in_rise = synthetic::series(2e-9, 20e-9, 129);
    for (double edge : ref_in_rise) {
        ref_rise.push_back(edge + 100e-12 - 0.5e-12 * std::sin(2 * pi * ripple * edge));
        ref_fall.push_back(ref_rise.back() + 10e-9);
    }
    synthetic::Signal vreg;
    vreg.name = "v(vreg)";
    // with the ring's own ripple on it, which the average over each ring period takes out
    vreg.value = [period](double time) {
        return 1.5 - 1e-3 * time * 1e6 + 0.2e-3 * std::cos(2 * pi * ripple * time) +
               2e-3 * std::sin(2 * pi * time / period);
    };

    supply.path = synthetic::scratch("supply.txt");
    synthetic::write_table(supply.path,
                           {synthetic::square("v(pll_clk)", ring_rise, ring_fall),
                            synthetic::square("v(clk_out)", out_rise, out_fall),
                            synthetic::square("v(div_out)", div_rise, div_fall),
                            synthetic::clock("v(ref_in)", 2e-9, 20e-9, 129),
                            synthetic::square("v(ref_clk)", ref_rise, ref_fall), vreg},
                           stop, 40e-12);
}

std::vector<std::string> supply_arguments(const std::string& path)
{
    return {"supply", path, "--ring", "pll_clk", "--out", "clk_out", "--div", "div_out", "--ref-in", "ref_in",
            "--ref", "ref_clk", "--vreg", "vreg", "--thr", "0.9", "--freq", "1meg", "--from", "0.5u", "--to", "2.5u"};
}

}  // namespace

TEST(supply_recovers_each_amplitude)
{
    SupplyCase supply;
    write_supply(supply);
    const Result result = run(supply_arguments(supply.path));
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures.at("ring_re_s"), 20e-12 * std::cos(supply.ring_phase), 0.05e-12);
    CHECK_NEAR(result.figures.at("ring_im_s"), 20e-12 * std::sin(supply.ring_phase), 0.05e-12);
    CHECK(result.figures.at("ring_residual_s") < 0.05e-12);
    CHECK_NEAR(result.figures.at("ring_freq_hz"), 491.52e6, 0.01e6);
    CHECK_NEAR(result.figures.at("output_delay_s"), 400e-12, 0.1e-12);
    CHECK_NEAR(result.figures.at("output_re_s"), 0.0, 0.02e-12);
    CHECK_NEAR(result.figures.at("output_im_s"), 3e-12, 0.02e-12);
    CHECK_NEAR(result.figures.at("divider_delay_s"), 500e-12, 0.1e-12);
    CHECK_NEAR(result.figures.at("divider_re_s"), 1e-12, 0.02e-12);
    CHECK_NEAR(result.figures.at("divider_im_s"), 0.0, 0.02e-12);
    CHECK_NEAR(result.figures.at("reference_delay_s"), 100e-12, 0.1e-12);
    CHECK_NEAR(result.figures.at("reference_re_s"), -0.5e-12, 0.02e-12);
    CHECK_NEAR(result.figures.at("reference_im_s"), 0.0, 0.02e-12);
    CHECK_NEAR(result.figures.at("vreg_mean_v"), 1.5 - 1.5e-3, 1e-6);
    CHECK_NEAR(result.figures.at("vreg_re_v"), 0.0, 1e-6);
    CHECK_NEAR(result.figures.at("vreg_im_v"), 0.2e-3, 1e-6);
}

TEST(supply_fails_without_the_loop_clock_or_a_whole_period)
{
    SupplyCase supply;
    write_supply(supply, false);
    Result result = run(supply_arguments(supply.path));
    CHECK(result.status == 1);
    CHECK(result.err.find("rising edges in the window against") != std::string::npos);

    write_supply(supply);
    std::vector<std::string> arguments = supply_arguments(supply.path);
    arguments.back() = "1.3u";
    result = run(arguments);
    CHECK(result.status == 1);
    CHECK(result.err.find("less than one period") != std::string::npos);

    arguments.back() = "2.7u";
    result = run(arguments);
    CHECK(result.status == 1);
    CHECK(result.err.find("not inside the record") != std::string::npos);

    arguments = supply_arguments(supply.path);
    arguments[3] = "nothing";
    CHECK(run(arguments).status == 1);

    arguments = supply_arguments(supply.path);
    arguments.insert(arguments.end(), {"--ring-degree", "3"});
    CHECK(run(arguments).status == 2);
}

TEST(supply_line_drift_leaves_the_quadratic_in)
{
    SupplyCase supply;
    write_supply(supply);
    std::vector<std::string> arguments = supply_arguments(supply.path);
    arguments.insert(arguments.end(), {"--ring-degree", "1"});
    const Result result = run(arguments);
    CHECK(result.status == 0);
    CHECK(std::abs(result.figures.at("ring_im_s") - 20e-12 * std::sin(supply.ring_phase)) > 0.1e-12);
    CHECK(result.figures.at("ring_residual_s") > 0.1e-12);
}

// ripple charge

namespace {

struct RippleCase {
    std::string path;
    double amplitude = 4e-15;  // charge per cycle 0.3 fC + amplitude sin(w t + phase) + 0.2 fC (t / 1 us)^2
    double phase = 0.7;
    std::size_t skipped_edge = 0;  // a reference edge left out, 0 for none
};

double cycle_charge(const RippleCase& ripple, double edge)
{
    return 0.3e-15 + ripple.amplitude * std::sin(2 * pi * 1e6 * edge + ripple.phase) + 0.2e-15 * (edge * 1e6) * (edge * 1e6);
}

// 50 MHz reference from 5 ns; each cycle's charge arrives as a ramp from 0.3 to 1.8 ns after its edge
void write_ripple(RippleCase& ripple)
{
    const double stop = 1.45e-6;
    const std::vector<double> all_edges = synthetic::series(5e-9, 20e-9, 72);
    std::vector<double> rising, falling;
    for (std::size_t edge = 0; edge < all_edges.size(); ++edge) {
        if (ripple.skipped_edge && edge == ripple.skipped_edge)
            continue;
        rising.push_back(all_edges[edge]);
        falling.push_back(all_edges[edge] + 10e-9);
    }
    synthetic::Signal charge;
    charge.name = "pump_charge";
    const RippleCase copy = ripple;
    charge.value = [copy, all_edges](double time) {
        double total = 0.0;
        for (double edge : all_edges) {
            const double start = edge + 0.3e-9;
            const double end = edge + 1.8e-9;
            if (time <= start)
                break;
            total += cycle_charge(copy, edge) * std::min(1.0, (time - start) / (end - start));
        }
        return total;
    };
    for (double edge : all_edges) {
        charge.corners.push_back(edge + 0.3e-9);
        charge.corners.push_back(edge + 1.8e-9);
    }
    ripple.path = synthetic::scratch("ripple.txt");
    synthetic::write_table(ripple.path, {synthetic::square("v(ref_clk)", rising, falling), charge}, stop, 100e-12);
}

std::vector<std::string> ripple_arguments(const std::string& path)
{
    return {"ripple-charge", path, "--ref", "ref_clk", "--charge", "pump_charge", "--thr", "0.9", "--fref", "50meg",
            "--freq", "1meg", "--from", "0.3u", "--to", "1.3u"};
}

}  // namespace

TEST(ripple_charge_recovers_the_tone)
{
    RippleCase ripple;
    write_ripple(ripple);
    Result result = run(ripple_arguments(ripple.path));
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures.at("ripple_cycles"), 50, 0.5);
    CHECK_NEAR(result.figures.at("charge_re_c"), 4e-15 * std::cos(0.7), 0.005e-15);
    CHECK_NEAR(result.figures.at("charge_im_c"), 4e-15 * std::sin(0.7), 0.005e-15);
    CHECK(result.figures.at("charge_residual_c") < 0.005e-15);

    // the other sign, at a tenth of the size
    ripple.amplitude = -0.4e-15;
    ripple.phase = -1.2;
    write_ripple(ripple);
    result = run(ripple_arguments(ripple.path));
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures.at("charge_re_c"), -0.4e-15 * std::cos(-1.2), 0.002e-15);
    CHECK_NEAR(result.figures.at("charge_im_c"), -0.4e-15 * std::sin(-1.2), 0.002e-15);
}

TEST(ripple_charge_fails_on_a_short_window_or_a_missing_edge)
{
    RippleCase ripple;
    write_ripple(ripple);
    std::vector<std::string> arguments = ripple_arguments(ripple.path);
    arguments.back() = "1.2u";
    Result result = run(arguments);
    CHECK(result.status == 1);
    CHECK(result.err.find("less than one period") != std::string::npos);

    arguments.back() = "1.5u";
    result = run(arguments);
    CHECK(result.status == 1);
    CHECK(result.err.find("not inside the record") != std::string::npos);

    arguments = ripple_arguments(ripple.path);
    arguments[9] = "25meg";
    CHECK(run(arguments).status == 1);

    arguments = ripple_arguments(ripple.path);
    arguments[5] = "nothing";
    CHECK(run(arguments).status == 1);

    ripple.skipped_edge = 30;
    write_ripple(ripple);
    result = run(ripple_arguments(ripple.path));
    CHECK(result.status == 1);
    CHECK(result.err.find("no rising edge") != std::string::npos);

    const std::string text = synthetic::read_text(ripple.path);
    synthetic::write_text(ripple.path, text.substr(0, text.size() / 2));
    CHECK(run(ripple_arguments(ripple.path)).status == 1);
}
