// Waveform tables from ngspice wrdata and edge-based timing measurements.
#pragma once

#include <cstddef>
#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace meas {

class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Columns of a `wrdata` file written with wr_singlescale and wr_vecnames.
// A last row that lacks its newline was cut off while the file was written,
// so it is dropped and `truncated` is set. A row whose time repeats the one
// before is dropped too, because ngspice's default 9 digits can print two
// time points alike (`set numdgt=12` in the deck avoids it).
struct Table {
    std::string source;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;
    bool truncated = false;
    std::size_t truncated_line = 0;
    std::size_t repeated_times = 0;

    std::size_t rows() const { return columns.empty() ? 0 : columns.front().size(); }
    const std::vector<double>& time() const { return columns.front(); }

    // Accepts the exact vector name or the bare node name of v(NAME), in any case.
    std::size_t find(const std::string& name) const;
    const std::vector<double>& column(const std::string& name) const;
};

Table parse_table(std::istream& input, const std::string& source);
Table read_table(const std::string& path);

// Edge times in seconds, one a line, strictly increasing. Blank lines and
// lines starting with # are skipped.
std::vector<double> parse_edge_list(std::istream& input, const std::string& source);
std::vector<double> read_edge_list(const std::string& path);

// Linear interpolation at `at`, which must lie inside the record.
double value_at(const std::vector<double>& time, const std::vector<double>& value, double at);

// Mean of the linearly interpolated record over [from, to], which must lie inside it.
double mean_between(const std::vector<double>& time, const std::vector<double>& value, double from, double to);

struct EdgeTimes {
    std::vector<double> rising;
    std::vector<double> falling;
};

// An edge is a swing from below threshold - hysteresis to above threshold +
// hysteresis (or back), so ringing near the threshold gives one edge. It is
// timed at its first threshold crossing, linearly interpolated between samples.
EdgeTimes find_edges(const std::vector<double>& time, const std::vector<double>& value,
                     double threshold, double hysteresis);

std::vector<double> periods(const std::vector<double>& edges);

// Whole periods between the first and last edge inside [from, to].
double mean_frequency(const std::vector<double>& rising, double from, double to);

// High time over period, summed over the whole periods inside [from, to].
double duty_cycle(const EdgeTimes& edges, double from, double to);

struct PhaseSample {
    std::size_t cycle;
    double reference;
    double feedback;
    double error;
};

// One sample per reference edge: the nearest feedback edge within half a
// period, error = feedback - reference. A reference edge with no such feedback
// edge throws, unless it is one of the first `skip` cycles or its search window
// runs past [record_start, record_end], where the feedback edge may simply not
// have been recorded.
std::vector<PhaseSample> phase_errors(const std::vector<double>& reference,
                                      const std::vector<double>& feedback, double period,
                                      std::size_t skip, double record_start, double record_end);

// Means of consecutive windows tiled back from the last value, in time order.
// Values that do not fill a window at the start are left out.
std::vector<double> window_means(const std::vector<double>& values, std::size_t window);

// Least-squares fit of value = polynomial of `degree` in position + in_phase sin(2 pi f time) +
// quadrature cos(2 pi f time). The position is scaled to -1 .. 1 inside, so edge counts and times both serve.
struct ToneFit {
    double in_phase;
    double quadrature;
    double residual_rms;
};

ToneFit fit_tone(const std::vector<double>& position, const std::vector<double>& time,
                 const std::vector<double>& value, double frequency, int degree);

struct EdgeDelay {
    double cause;
    double delay;
};

// Each effect edge inside [from, to] paired with the latest cause edge before it. An effect edge with no cause
// edge before it throws.
std::vector<EdgeDelay> edge_delays(const std::vector<double>& cause, const std::vector<double>& effect, double from,
                                   double to);

}  // namespace meas
