#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include "synthetic.h"
#include "unit_test.h"
#include "waveform.h"

using namespace meas;

namespace {

Table parse(const std::string& text)
{
    std::istringstream input(text);
    return parse_table(input, "case");
}

const char* const small_table =
    " time            v(ref)          v(fb)          \n"
    " 0.00000000e+00  0.00000000e+00  1.80000000e+00 \n"
    " 1.00000000e-10  9.00000000e-01  1.70000000e+00 \n"
    " 2.00000000e-10  1.80000000e+00 -1.00000000e-03 \n";

}  // namespace

// reading

TEST(reads_wrdata_table)
{
    const Table table = parse(small_table);
    CHECK(table.names.size() == 3);
    CHECK(table.rows() == 3);
    CHECK(!table.truncated);
    CHECK_NEAR(table.time()[1], 1e-10, 1e-22);
    CHECK_NEAR(table.column("v(fb)")[2], -1e-3, 1e-15);
    CHECK(&table.column("REF") == &table.column("v(ref)"));
    CHECK_THROWS(table.column("out"), "no column named 'out'");
}

TEST(reads_extreme_values)
{
    const Table table = parse(" time v(a)\n 0 1e-320\n 1 -2.5e-400\n 2 +3.0e+02\n");
    CHECK(table.column("a")[0] > 0.0 && table.column("a")[0] < 1e-300);
    CHECK(table.column("a")[1] == 0.0);
    CHECK(table.column("a")[2] == 300.0);
    CHECK_THROWS(parse(" time v(a)\n 0 1e400\n 1 0\n"), "case line 2: v(a) value '1e400' is out of range");
    CHECK_THROWS(parse(" time v(a)\n 0 -inf\n 1 0\n"), "value '-inf' is not finite");
}

TEST(accepts_row_cut_off)
{
    const std::string text = std::string(small_table) + " 3.00000000e-10  1.8000";
    const Table table = parse(text);
    CHECK(table.truncated);
    CHECK(table.truncated_line == 5);
    CHECK(table.rows() == 3);

    // a number cut short still has every field, only the newline shows the cut
    const Table cut_in_number = parse(std::string(small_table) + " 3.00000000e-10  1.80000000e+00  1.7");
    CHECK(cut_in_number.truncated);
    CHECK(cut_in_number.rows() == 3);
}

TEST(rejects_letter_in_number)
{
    std::string text = small_table;
    text.replace(text.find("1.70000000e+00"), 14, "1.7000o000e+00");
    CHECK_THROWS(parse(text), "case line 3: v(fb) value '1.7000o000e+00' is not a number");
}

TEST(rejects_missing_field)
{
    std::string text = small_table;
    text.replace(text.find("9.00000000e-01"), 14, "");
    CHECK_THROWS(parse(text), "case line 3: 2 fields, but the header on line 1 names 3 columns");
}

TEST(rejects_missing_column_name)
{
    std::string text = small_table;
    text.replace(text.find("v(fb)"), 5, "     ");
    CHECK_THROWS(parse(text), "case line 2: 3 fields, but the header on line 1 names 2 columns");
    CHECK_THROWS(parse(" 0.0 1.0\n 1.0 2.0\n"), "case line 1: first column is '0.0', not 'time'");
}

TEST(rejects_time_going_back)
{
    std::string text = small_table;
    text.replace(text.find("2.00000000e-10"), 14, "0.50000000e-10");
    CHECK_THROWS(parse(text), "case line 4: time goes back");
}

TEST(drops_row_with_repeated_time)
{
    std::string text = small_table;
    text.replace(text.find("2.00000000e-10"), 14, "1.00000000e-10");
    text += " 3.00000000e-10  1.80000000e+00  0.00000000e+00 \n";
    const Table table = parse(text);
    CHECK(table.rows() == 3);
    CHECK(table.repeated_times == 1);
    CHECK_NEAR(table.column("ref")[1], 0.9, 1e-15);
    CHECK_NEAR(table.time()[2], 3e-10, 1e-22);
}

TEST(rejects_too_few_rows)
{
    const std::string text = small_table;
    const std::string header_and_row = text.substr(0, text.find("\n", text.find("\n") + 1) + 1);
    CHECK_THROWS(parse(header_and_row), "1 data rows, at least 2 needed");
    CHECK_THROWS(parse(""), "no header line");
    CHECK_THROWS(read_table(synthetic::scratch("absent.txt")), "cannot open");
}

TEST(rejects_nan_and_repeated_time)
{
    std::string text = small_table;
    text.replace(text.find("1.80000000e+00 -"), 14, "nan           ");
    CHECK_THROWS(parse(text), "case line 4: v(ref) value is NaN");
    CHECK_THROWS(parse(" time  v(a)  time  v(b)\n 0 0 0 0\n 1 1 1 1\n"), "'time' repeats");
}

TEST(reads_edge_list)
{
    std::istringstream input("# edges of out\n\n  1.5e-9\n2e-9 \r\n   # comment\n+3.25e-09\n");
    const std::vector<double> edges = parse_edge_list(input, "list");
    CHECK(edges.size() == 3);
    CHECK(edges[0] == 1.5e-9);
    CHECK(edges[2] == 3.25e-9);
}

TEST(rejects_bad_edge_list)
{
    const auto parse_list = [](const std::string& text) {
        std::istringstream input(text);
        return parse_edge_list(input, "list");
    };
    CHECK_THROWS(parse_list("1e-9\n2e-9\n2e-9\n"), "list line 3: edge time 2e-09 s does not come after 2e-09 s");
    CHECK_THROWS(parse_list("1e-9\n\n0.5e-9\n"), "list line 3: edge time");
    CHECK_THROWS(parse_list("1e-9\n2,5e-9\n"), "list line 2: edge time value '2,5e-9' is not a number");
    CHECK_THROWS(parse_list("1e-9 2e-9\n"), "list line 1: 2 fields");
    CHECK_THROWS(parse_list("# none\n\n"), "list: no edge times");
    CHECK_THROWS(read_edge_list(synthetic::scratch("absent_edges.txt")), "cannot open");
}

TEST(value_at_interpolates_inside_record)
{
    const std::vector<double> time = {0.0, 1.0, 3.0};
    const std::vector<double> value = {2.0, 4.0, 0.0};
    CHECK_NEAR(value_at(time, value, 0.5), 3.0, 1e-12);
    CHECK_NEAR(value_at(time, value, 2.5), 1.0, 1e-12);
    CHECK(value_at(time, value, 3.0) == 0.0);
    CHECK(value_at(time, value, 0.0) == 2.0);
    CHECK_THROWS(value_at(time, value, 3.5), "outside the record");
    CHECK_THROWS(value_at(time, value, -0.1), "outside the record");
}

// edges

TEST(square_edges_at_known_times)
{
    const double period = 2.0345e-9;
    const double first = 1.2345e-9;
    const std::string path = synthetic::scratch("square.txt");
    synthetic::write_table(path, {synthetic::clock("v(clk)", first, period, 40, 0.3)}, 82e-9, 37e-12);

    const Table table = read_table(path);
    const EdgeTimes edges = find_edges(table.time(), table.column("clk"), 0.9, 0.05);
    CHECK(edges.rising.size() == 40);
    CHECK(edges.falling.size() == 40);
    for (std::size_t index = 0; index < edges.rising.size(); ++index) {
        CHECK_NEAR(edges.rising[index], first + index * period, 1e-17);
        CHECK_NEAR(edges.falling[index], first + (index + 0.3) * period, 1e-17);
    }
    for (double value : periods(edges.rising))
        CHECK_NEAR(value, period, 1e-17);
    CHECK_NEAR(mean_frequency(edges.rising, 0.0, 1.0), 1.0 / period, 1e-6 / period);
    CHECK_NEAR(duty_cycle(edges, 0.0, 1.0), 0.3, 1e-7);
}

TEST(sine_edges_at_known_times)
{
    const double frequency = 123.4e6;
    const double delay = 0.77e-9;
    const std::string path = synthetic::scratch("sine.txt");
    synthetic::write_table(path, {synthetic::sine("v(osc)", frequency, delay)}, 100e-9, 0.01 / frequency);

    const Table table = read_table(path);
    const EdgeTimes edges = find_edges(table.time(), table.column("osc"), 0.9, 0.1);
    CHECK(edges.rising.size() == 13);
    CHECK(edges.falling.size() == 12);
    CHECK_NEAR(edges.rising[0], delay, 1e-14);
    CHECK_NEAR(edges.falling[0], delay + 0.5 / frequency, 1e-14);
    CHECK_NEAR(edges.rising[12], delay + 12 / frequency, 1e-14);
    CHECK_NEAR(mean_frequency(edges.rising, 0.0, 1.0), frequency, 1e-6 * frequency);
    CHECK_NEAR(duty_cycle(edges, 0.0, 1.0), 0.5, 1e-6);
}

TEST(hysteresis_ignores_glitch_near_threshold)
{
    // ring-back after the rising edge dips to 0.87 V, below 0.9 V but above 0.85 V
    const std::vector<double> time = {0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0};
    const std::vector<double> value = {0.0, 0.0, 1.0, 0.87, 1.8, 1.8, 0.0, 0.0, 1.8};

    const EdgeTimes edges = find_edges(time, value, 0.9, 0.05);
    CHECK(edges.rising.size() == 2);
    CHECK_NEAR(edges.rising[0], 1.9, 1e-12);
    CHECK_NEAR(edges.rising[1], 7.5, 1e-12);
    CHECK(edges.falling.size() == 1);
    CHECK_NEAR(edges.falling[0], 5.5, 1e-12);

    const EdgeTimes bare = find_edges(time, value, 0.9, 0.0);
    CHECK(bare.rising.size() == 3);
    CHECK(bare.falling.size() == 2);
    CHECK_THROWS(find_edges(time, value, 0.9, -0.1), "hysteresis");
}

TEST(mean_frequency_counts_whole_periods)
{
    const std::vector<double> rising = {1.0, 3.0, 5.0, 7.5, 9.5};
    CHECK_NEAR(mean_frequency(rising, 2.0, 8.0), 2.0 / 4.5, 1e-12);
    CHECK_NEAR(mean_frequency(rising, 1.0, 9.5), 4.0 / 8.5, 1e-12);
    CHECK_THROWS(mean_frequency(rising, 3.5, 7.0), "fewer than 2 rising edges");
}

// phase

TEST(phase_error_sign_follows_late_feedback)
{
    const std::vector<double> reference = {10.0, 30.0, 50.0, 70.0};
    const std::vector<double> feedback = {10.123, 30.123, 49.9, 70.2};

    const std::vector<PhaseSample> late = phase_errors(reference, feedback, 20.0, 0, 0.0, 100.0);
    CHECK(late.size() == 4);
    CHECK_NEAR(late[0].error, 0.123, 1e-12);
    CHECK_NEAR(late[2].error, -0.1, 1e-12);
    CHECK(late[3].cycle == 3);

    const std::vector<PhaseSample> swapped = phase_errors(feedback, reference, 20.0, 0, 0.0, 100.0);
    CHECK_NEAR(swapped[0].error, -0.123, 1e-12);
    CHECK_NEAR(swapped[2].error, 0.1, 1e-12);
}

TEST(phase_error_missing_feedback_edge)
{
    const std::vector<double> reference = {10.0, 30.0, 50.0, 70.0, 90.0};
    const std::vector<double> feedback = {10.5, 42.0, 50.5, 70.5};

    CHECK_THROWS(phase_errors(reference, feedback, 20.0, 0, 0.0, 200.0), "reference edge 1 at 30 s");
    CHECK_THROWS(phase_errors(reference, feedback, 20.0, 1, 0.0, 200.0), "reference edge 1 at 30 s");

    CHECK_THROWS(phase_errors(reference, feedback, 20.0, 2, 0.0, 200.0), "reference edge 4 at 90 s");

    // a run ending at 95 did not record all of edge 4's window, so its feedback edge may follow
    const std::vector<PhaseSample> skipped = phase_errors(reference, feedback, 20.0, 2, 0.0, 95.0);
    CHECK(skipped.size() == 3);
    CHECK(skipped[0].cycle == 0);
    CHECK(skipped[1].cycle == 2);
    CHECK(skipped[2].cycle == 3);
    CHECK_THROWS(phase_errors(reference, feedback, 20.0, 2, 0.0, 100.0), "reference edge 4");
}

TEST(window_means_tiled_from_end)
{
    const std::vector<double> values = {100.0, 1.0, 2.0, 3.0, 5.0, 7.0, 9.0};
    const std::vector<double> means = window_means(values, 3);
    CHECK(means.size() == 2);
    CHECK_NEAR(means[0], 2.0, 1e-12);
    CHECK_NEAR(means[1], 7.0, 1e-12);
    CHECK(window_means(values, 8).empty());
    CHECK_THROWS(window_means(values, 0), "window");
}

// supply fits

TEST(fits_tone_beside_drift)
{
    const double pi = std::acos(-1.0);
    const double frequency = 1e6;
    std::vector<double> times;
    std::vector<double> values;
    for (int sample = 0; sample < 997; ++sample) {
        const double time = 0.3e-6 + 2e-6 * sample / 996.0;
        times.push_back(time);
        values.push_back(5e-9 + 2e-3 * time + 4e3 * time * time + 12e-12 * std::sin(2 * pi * frequency * time + 0.7));
    }
    const ToneFit fit = fit_tone(times, times, values, frequency, 2);
    CHECK_NEAR(fit.in_phase, 12e-12 * std::cos(0.7), 1e-16);
    CHECK_NEAR(fit.quadrature, 12e-12 * std::sin(0.7), 1e-16);
    CHECK(fit.residual_rms < 1e-17);

    // a line alone leaves the quadratic in the tone
    const ToneFit line = fit_tone(times, times, values, frequency, 1);
    CHECK(std::abs(line.quadrature - fit.quadrature) > 1e-13);

    CHECK_THROWS(fit_tone(times, times, std::vector<double>(3, 0.0), frequency, 2), "lengths differ");
    CHECK_THROWS(fit_tone({0, 1, 2}, {0, 1, 2}, {0, 1, 2}, frequency, 2), "only 3 samples");
    CHECK_THROWS(fit_tone(std::vector<double>(times.size(), 1.0), times, values, frequency, 2), "one position");
}

TEST(averages_between_two_times)
{
    const std::vector<double> time = {0.0, 1.0, 2.0, 4.0};
    const std::vector<double> value = {0.0, 2.0, 2.0, 0.0};
    CHECK_NEAR(mean_between(time, value, 0.0, 4.0), 1.25, 1e-12);
    CHECK_NEAR(mean_between(time, value, 0.5, 1.5), 1.75, 1e-12);
    CHECK_NEAR(mean_between(time, value, 1.2, 1.7), 2.0, 1e-12);
    CHECK_THROWS(mean_between(time, value, 1.0, 1.0), "later end");
    CHECK_THROWS(mean_between(time, value, 3.0, 5.0), "outside the record");
}

TEST(pairs_each_edge_with_its_cause)
{
    const std::vector<double> cause = {1e-9, 3e-9, 5e-9, 7e-9};
    const std::vector<double> effect = {1.4e-9, 5.5e-9, 7.2e-9};
    const std::vector<EdgeDelay> delays = edge_delays(cause, effect, 0.0, 6e-9);
    CHECK(delays.size() == 2);
    CHECK_NEAR(delays[0].cause, 1e-9, 1e-21);
    CHECK_NEAR(delays[0].delay, 0.4e-9, 1e-21);
    CHECK_NEAR(delays[1].cause, 5e-9, 1e-21);
    CHECK_NEAR(delays[1].delay, 0.5e-9, 1e-21);
    CHECK_THROWS(edge_delays(cause, {0.5e-9}, 0.0, 1e-9), "no cause edge");
}
