#include "waveform.h"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <iterator>
#include <sstream>
#include <string_view>

namespace meas {

namespace {

std::string lower(std::string_view view)
{
    std::string text(view);
    for (char& character : text)
        character = static_cast<char>(std::tolower(static_cast<unsigned char>(character)));
    return text;
}

void split_fields(std::string_view line, std::vector<std::string_view>& fields)
{
    fields.clear();
    std::size_t position = 0;
    while (position < line.size()) {
        while (position < line.size() && std::isspace(static_cast<unsigned char>(line[position])))
            ++position;
        std::size_t end = position;
        while (end < line.size() && !std::isspace(static_cast<unsigned char>(line[end])))
            ++end;
        if (end > position)
            fields.push_back(line.substr(position, end - position));
        position = end;
    }
}

bool is_blank(std::string_view line)
{
    return std::all_of(line.begin(), line.end(),
                       [](char character) { return std::isspace(static_cast<unsigned char>(character)); });
}

std::string where(const std::string& source, std::size_t line)
{
    return source + " line " + std::to_string(line) + ": ";
}

double parse_number(std::string_view field, const std::string& column, const std::string& source,
                    std::size_t line)
{
    const char* first = field.data();
    const char* last = field.data() + field.size();
    if (first != last && *first == '+')
        ++first;
    double value = 0.0;
    const auto [end, status] = std::from_chars(first, last, value);
    if (status == std::errc() && end == last && std::isfinite(value))
        return value;

    // from_chars rejects values that underflow to subnormal or zero
    const std::string quoted = " value '" + std::string(field) + "'";
    if (status == std::errc::result_out_of_range && end == last) {
        const double tiny = std::strtod(std::string(first, last).c_str(), nullptr);
        if (std::abs(tiny) < 1.0)
            return tiny;
        throw MeasureError(where(source, line) + column + quoted + " is out of range");
    }
    if (status != std::errc() || end != last)
        throw MeasureError(where(source, line) + column + quoted + " is not a number");
    if (std::isnan(value))
        throw MeasureError(where(source, line) + column + " value is NaN");
    throw MeasureError(where(source, line) + column + quoted + " is not finite");
}

}  // namespace

std::size_t Table::find(const std::string& name) const
{
    const std::string wanted = lower(name);
    for (std::size_t index = 0; index < names.size(); ++index)
        if (lower(names[index]) == wanted)
            return index;
    for (std::size_t index = 0; index < names.size(); ++index)
        if (lower(names[index]) == "v(" + wanted + ")")
            return index;

    std::string known;
    for (const std::string& column : names)
        known += " " + column;
    throw MeasureError(source + ": no column named '" + name + "' (columns:" + known + ")");
}

const std::vector<double>& Table::column(const std::string& name) const
{
    return columns[find(name)];
}

Table parse_table(std::istream& input, const std::string& source)
{
    const std::string text((std::istreambuf_iterator<char>(input)), std::istreambuf_iterator<char>());
    if (input.bad())
        throw MeasureError(source + ": read error");

    Table table;
    table.source = source;
    std::size_t header_line = 0;
    std::size_t line_number = 0;
    std::size_t position = 0;
    std::vector<std::string_view> fields;
    std::vector<double> row;

    while (position < text.size()) {
        const std::size_t newline = text.find('\n', position);
        const bool complete = newline != std::string::npos;
        const std::string_view line =
            std::string_view(text).substr(position, complete ? newline - position : std::string::npos);
        position = complete ? newline + 1 : text.size();
        ++line_number;

        if (is_blank(line))
            continue;

        // ngspice ends every row with a newline, so a row without one was cut off
        if (!complete && header_line != 0) {
            table.truncated = true;
            table.truncated_line = line_number;
            break;
        }

        split_fields(line, fields);

        // header
        if (header_line == 0) {
            if (!complete)
                throw MeasureError(where(source, line_number) + "file ends inside the header");
            if (lower(fields.front()) != "time")
                throw MeasureError(where(source, line_number) + "first column is '" + std::string(fields.front()) +
                                   "', not 'time' (write with wr_vecnames and wr_singlescale)");
            for (std::size_t index = 0; index < fields.size(); ++index)
                for (std::size_t other = 0; other < index; ++other)
                    if (lower(fields[index]) == lower(fields[other]))
                        throw MeasureError(where(source, line_number) + "column name '" + std::string(fields[index]) +
                                           "' repeats (write with wr_singlescale)");
            if (fields.size() < 2)
                throw MeasureError(where(source, line_number) + "header names no signal after time");
            table.names.assign(fields.begin(), fields.end());
            table.columns.resize(fields.size());
            header_line = line_number;
            continue;
        }

        // data row
        if (fields.size() != table.names.size())
            throw MeasureError(where(source, line_number) + std::to_string(fields.size()) +
                               " fields, but the header on line " + std::to_string(header_line) + " names " +
                               std::to_string(table.names.size()) + " columns");
        row.clear();
        for (std::size_t index = 0; index < fields.size(); ++index)
            row.push_back(parse_number(fields[index], table.names[index], source, line_number));

        // wrdata prints 9 digits by default, so two close time points can print alike
        const std::vector<double>& time = table.columns.front();
        if (!time.empty() && row.front() == time.back()) {
            ++table.repeated_times;
            continue;
        }
        if (!time.empty() && row.front() < time.back())
            throw MeasureError(where(source, line_number) + "time goes back");
        for (std::size_t index = 0; index < row.size(); ++index)
            table.columns[index].push_back(row[index]);
    }

    if (header_line == 0)
        throw MeasureError(source + ": no header line");
    if (table.rows() < 2)
        throw MeasureError(source + ": " + std::to_string(table.rows()) + " data rows, at least 2 needed");
    return table;
}

Table read_table(const std::string& path)
{
    std::ifstream file(path, std::ios::binary);
    if (!file)
        throw MeasureError(path + ": cannot open");
    return parse_table(file, path);
}

std::vector<double> parse_edge_list(std::istream& input, const std::string& source)
{
    std::vector<double> edges;
    std::vector<std::string_view> fields;
    std::string line;
    for (std::size_t line_number = 1; std::getline(input, line); ++line_number) {
        split_fields(line, fields);
        if (fields.empty() || fields.front().front() == '#')
            continue;
        if (fields.size() != 1)
            throw MeasureError(where(source, line_number) + std::to_string(fields.size()) +
                               " fields, one edge time expected");

        const double edge = parse_number(fields.front(), "edge time", source, line_number);
        if (!edges.empty() && edge <= edges.back()) {
            std::ostringstream message;
            message << std::setprecision(12);
            message << where(source, line_number) << "edge time " << edge << " s does not come after "
                    << edges.back() << " s";
            throw MeasureError(message.str());
        }
        edges.push_back(edge);
    }
    if (input.bad())
        throw MeasureError(source + ": read error");
    if (edges.empty())
        throw MeasureError(source + ": no edge times");
    return edges;
}

std::vector<double> read_edge_list(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open");
    return parse_edge_list(file, path);
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double at)
{
    if (time.size() != value.size())
        throw MeasureError("time and value lengths differ");
    if (time.empty())
        throw MeasureError("no samples to interpolate");
    if (!(at >= time.front() && at <= time.back())) {
        std::ostringstream message;
        message << std::setprecision(9);
        message << at << " s lies outside the record, " << time.front() << " s to " << time.back() << " s";
        throw MeasureError(message.str());
    }

    const std::size_t after = std::upper_bound(time.begin(), time.end(), at) - time.begin();
    if (after == time.size())
        return value.back();
    const std::size_t before = after - 1;
    return value[before] + (value[after] - value[before]) * (at - time[before]) / (time[after] - time[before]);
}

double mean_between(const std::vector<double>& time, const std::vector<double>& value, double from, double to)
{
    if (!(to > from))
        throw MeasureError("an average needs a later end than its start");
    double area = 0.0;
    double last_time = from;
    double last_value = value_at(time, value, from);
    for (auto sample = std::upper_bound(time.begin(), time.end(), from); sample != time.end() && *sample < to;
         ++sample) {
        const double level = value[static_cast<std::size_t>(sample - time.begin())];
        area += 0.5 * (last_value + level) * (*sample - last_time);
        last_time = *sample;
        last_value = level;
    }
    area += 0.5 * (last_value + value_at(time, value, to)) * (to - last_time);
    return area / (to - from);
}

EdgeTimes find_edges(const std::vector<double>& time, const std::vector<double>& value, double threshold,
                     double hysteresis)
{
    if (time.size() != value.size())
        throw MeasureError("time and value lengths differ");
    if (!(hysteresis >= 0.0))
        throw MeasureError("hysteresis must not be negative");

    EdgeTimes edges;
    if (time.empty())
        return edges;

    const double low = threshold - hysteresis;
    const double high = threshold + hysteresis;
    enum class State { unknown, low, high };
    State state = value.front() < low ? State::low : value.front() > high ? State::high : State::unknown;

    // The first threshold crossing after leaving a band is held until the
    // signal reaches the far band, and dropped if it falls back instead.
    bool pending = false;
    double crossing = 0.0;

    for (std::size_t index = 1; index < time.size(); ++index) {
        const double before = value[index - 1];
        const double after = value[index];
        const bool up = before < threshold && after >= threshold;
        const bool down = before > threshold && after <= threshold;

        if (!pending && ((state == State::low && up) || (state == State::high && down))) {
            crossing = time[index - 1] + (threshold - before) * (time[index] - time[index - 1]) / (after - before);
            pending = true;
        }

        if (after > high) {
            if (state == State::low && pending)
                edges.rising.push_back(crossing);
            pending = false;
            state = State::high;
        } else if (after < low) {
            if (state == State::high && pending)
                edges.falling.push_back(crossing);
            pending = false;
            state = State::low;
        }
    }
    return edges;
}

std::vector<double> periods(const std::vector<double>& edges)
{
    std::vector<double> result;
    for (std::size_t index = 1; index < edges.size(); ++index)
        result.push_back(edges[index] - edges[index - 1]);
    return result;
}

double mean_frequency(const std::vector<double>& rising, double from, double to)
{
    const auto first = std::lower_bound(rising.begin(), rising.end(), from);
    const auto last = std::upper_bound(rising.begin(), rising.end(), to);
    const auto count = std::distance(first, last);
    if (count < 2) {
        std::ostringstream message;
        message << std::setprecision(9);
        message << "fewer than 2 rising edges between " << from << " s and " << to << " s";
        throw MeasureError(message.str());
    }
    return static_cast<double>(count - 1) / (*(last - 1) - *first);
}

double duty_cycle(const EdgeTimes& edges, double from, double to)
{
    const auto first = std::lower_bound(edges.rising.begin(), edges.rising.end(), from);
    const auto last = std::upper_bound(edges.rising.begin(), edges.rising.end(), to);
    if (std::distance(first, last) < 2)
        throw MeasureError("fewer than 2 rising edges for a duty cycle");

    double high_time = 0.0;
    for (auto start = first; start + 1 != last; ++start) {
        const auto fall = std::upper_bound(edges.falling.begin(), edges.falling.end(), *start);
        if (fall == edges.falling.end() || *fall >= *(start + 1)) {
            std::ostringstream message;
            message << std::setprecision(9);
            message << "no falling edge in the period starting at " << *start << " s";
            throw MeasureError(message.str());
        }
        high_time += *fall - *start;
    }
    return high_time / (*(last - 1) - *first);
}

std::vector<PhaseSample> phase_errors(const std::vector<double>& reference, const std::vector<double>& feedback,
                                      double period, std::size_t skip, double record_start, double record_end)
{
    if (!(period > 0.0))
        throw MeasureError("reference period must be positive");

    const double half = 0.5 * period;
    std::vector<PhaseSample> samples;
    for (std::size_t cycle = 0; cycle < reference.size(); ++cycle) {
        const double edge = reference[cycle];

        // nearest feedback edge
        const auto after = std::lower_bound(feedback.begin(), feedback.end(), edge);
        double best = 0.0;
        bool found = false;
        if (after != feedback.end()) {
            best = *after;
            found = true;
        }
        if (after != feedback.begin() && (!found || edge - *(after - 1) < best - edge)) {
            best = *(after - 1);
            found = true;
        }

        if (found && std::abs(best - edge) <= half) {
            samples.push_back({cycle, edge, best, best - edge});
            continue;
        }

        const bool recorded = edge - half >= record_start && edge + half <= record_end;
        if (cycle < skip || !recorded)
            continue;
        std::ostringstream message;
        message << std::setprecision(9);
        message << "reference edge " << cycle << " at " << edge << " s has no feedback edge within half a period";
        throw MeasureError(message.str());
    }
    return samples;
}

std::vector<double> window_means(const std::vector<double>& values, std::size_t window)
{
    if (window == 0)
        throw MeasureError("window must hold at least one value");

    std::vector<double> means;
    for (std::size_t start = values.size() % window; start + window <= values.size(); start += window) {
        double sum = 0.0;
        for (std::size_t index = start; index < start + window; ++index)
            sum += values[index];
        means.push_back(sum / static_cast<double>(window));
    }
    return means;
}

ToneFit fit_tone(const std::vector<double>& position, const std::vector<double>& time,
                 const std::vector<double>& value, double frequency, int degree)
{
    const std::size_t count = value.size();
    if (position.size() != count || time.size() != count)
        throw MeasureError("position, time and value lengths differ");
    if (degree < 0 || degree > 4)
        throw MeasureError("polynomial degree must be 0 to 4");
    const std::size_t terms = static_cast<std::size_t>(degree) + 3;
    if (count < 2 * terms)
        throw MeasureError("only " + std::to_string(count) + " samples for a fit of " + std::to_string(terms) +
                           " terms");
    if (!(frequency > 0.0))
        throw MeasureError("tone frequency must be positive");

    const auto [lowest, highest] = std::minmax_element(position.begin(), position.end());
    const double middle = 0.5 * (*lowest + *highest);
    const double scale = 0.5 * (*highest - *lowest);
    if (!(scale > 0.0))
        throw MeasureError("the samples all sit at one position");

    const double pi = 3.14159265358979323846;
    auto basis = [&](std::size_t sample, std::vector<long double>& row) {
        const long double u = (position[sample] - middle) / scale;
        long double power = 1;
        for (int term = 0; term <= degree; ++term) {
            row[term] = power;
            power *= u;
        }
        row[terms - 2] = std::sin(2 * pi * frequency * time[sample]);
        row[terms - 1] = std::cos(2 * pi * frequency * time[sample]);
    };

    // normal equations, solved with partial pivoting
    std::vector<std::vector<long double>> matrix(terms, std::vector<long double>(terms + 1, 0));
    std::vector<long double> row(terms);
    for (std::size_t sample = 0; sample < count; ++sample) {
        basis(sample, row);
        for (std::size_t i = 0; i < terms; ++i) {
            for (std::size_t j = 0; j < terms; ++j)
                matrix[i][j] += row[i] * row[j];
            matrix[i][terms] += row[i] * value[sample];
        }
    }
    for (std::size_t column = 0; column < terms; ++column) {
        std::size_t pivot = column;
        for (std::size_t i = column + 1; i < terms; ++i)
            if (std::abs(matrix[i][column]) > std::abs(matrix[pivot][column]))
                pivot = i;
        std::swap(matrix[column], matrix[pivot]);
        if (!(std::abs(matrix[column][column]) > 1e-12L * count))
            throw MeasureError("the tone cannot be told from the polynomial over this record");
        for (std::size_t i = 0; i < terms; ++i) {
            if (i == column)
                continue;
            const long double factor = matrix[i][column] / matrix[column][column];
            for (std::size_t j = column; j <= terms; ++j)
                matrix[i][j] -= factor * matrix[column][j];
        }
    }
    std::vector<long double> solution(terms);
    for (std::size_t i = 0; i < terms; ++i)
        solution[i] = matrix[i][terms] / matrix[i][i];

    long double squares = 0;
    for (std::size_t sample = 0; sample < count; ++sample) {
        basis(sample, row);
        long double fitted = 0;
        for (std::size_t i = 0; i < terms; ++i)
            fitted += solution[i] * row[i];
        squares += (value[sample] - fitted) * (value[sample] - fitted);
    }
    return {static_cast<double>(solution[terms - 2]), static_cast<double>(solution[terms - 1]),
            static_cast<double>(std::sqrt(squares / count))};
}

std::vector<EdgeDelay> edge_delays(const std::vector<double>& cause, const std::vector<double>& effect, double from,
                                   double to)
{
    std::vector<EdgeDelay> delays;
    for (auto edge = std::lower_bound(effect.begin(), effect.end(), from);
         edge != effect.end() && *edge <= to; ++edge) {
        const auto after = std::lower_bound(cause.begin(), cause.end(), *edge);
        if (after == cause.begin()) {
            std::ostringstream message;
            message << std::setprecision(9);
            message << "the edge at " << *edge << " s has no cause edge before it";
            throw MeasureError(message.str());
        }
        delays.push_back({*(after - 1), *edge - *(after - 1)});
    }
    return delays;
}

}  // namespace meas
