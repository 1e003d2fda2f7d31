#include "synthetic.h"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <sstream>
#include <stdexcept>
#include <utility>

namespace synthetic {

namespace {

// ngspice writes each value as "% .8e "
double rounded(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.8e", value);
    return std::strtod(buffer, nullptr);
}

class Scratch {
public:
    Scratch()
    {
        char pattern[] = "/tmp/meas_test_XXXXXX";
        if (::mkdtemp(pattern) == nullptr)
            throw std::runtime_error("cannot make a scratch directory");
        path_ = pattern;
    }
    ~Scratch()
    {
        std::error_code ignored;
        std::filesystem::remove_all(path_, ignored);
    }
    const std::string& path() const { return path_; }

private:
    std::string path_;
};

}  // namespace

Signal square(const std::string& name, const std::vector<double>& rising, const std::vector<double>& falling,
              double ramp, double low, double high)
{
    std::vector<std::pair<double, bool>> transitions;
    for (double edge : rising)
        transitions.emplace_back(edge, true);
    for (double edge : falling)
        transitions.emplace_back(edge, false);
    std::sort(transitions.begin(), transitions.end());

    std::vector<double> times;
    std::vector<double> values;
    for (const auto& [centre, up] : transitions) {
        if (!times.empty() && centre - 0.5 * ramp <= times.back())
            throw std::invalid_argument("edges of " + name + " closer than their ramp");
        times.push_back(centre - 0.5 * ramp);
        values.push_back(up ? low : high);
        times.push_back(centre + 0.5 * ramp);
        values.push_back(up ? high : low);
    }
    if (times.empty())
        throw std::invalid_argument(name + " has no edges");

    Signal signal;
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

std::vector<double> series(double first, double period, std::size_t count)
{
    std::vector<double> times;
    for (std::size_t index = 0; index < count; ++index)
        times.push_back(first + static_cast<double>(index) * period);
    return times;
}

Signal clock(const std::string& name, double first, double period, std::size_t count, double duty, double ramp)
{
    return square(name, series(first, period, count), series(first + duty * period, period, count), ramp);
}

Signal sine(const std::string& name, double frequency, double delay, double offset, double amplitude)
{
    Signal signal;
    signal.name = name;
    const double pi = std::acos(-1.0);
    signal.value = [=](double time) { return offset + amplitude * std::sin(2.0 * pi * frequency * (time - delay)); };
    return signal;
}

void write_table(const std::string& path, const std::vector<Signal>& signals, double stop, double step, unsigned seed)
{
    // jittered grid, steps 0.5 to 1.5 of `step`
    std::vector<double> times;
    std::uint64_t state = 0x9e3779b97f4a7c15ULL ^ seed;
    for (double time = 0.0; time < stop;) {
        times.push_back(time);
        state = state * 6364136223846793005ULL + 1442695040888963407ULL;
        time += step * (0.5 + static_cast<double>(state >> 11) / 9007199254740992.0);
    }
    times.push_back(stop);
    for (const Signal& signal : signals)
        for (double corner : signal.corners)
            if (corner > 0.0 && corner < stop)
                times.push_back(corner);

    for (double& time : times)
        time = rounded(time);
    std::sort(times.begin(), times.end());
    times.erase(std::unique(times.begin(), times.end()), times.end());

    std::ofstream file(path);
    char field[40];
    std::snprintf(field, sizeof field, " %-15s", "time");
    file << field;
    for (const Signal& signal : signals) {
        std::snprintf(field, sizeof field, " %-15s", signal.name.c_str());
        file << field;
    }
    file << '\n';
    for (double time : times) {
        std::snprintf(field, sizeof field, "% .8e ", time);
        file << field;
        for (const Signal& signal : signals) {
            std::snprintf(field, sizeof field, "% .8e ", signal.value(time));
            file << field;
        }
        file << '\n';
    }
    if (!file)
        throw std::runtime_error("cannot write " + path);
}

std::string read_text(const std::string& path)
{
    std::ifstream file(path, std::ios::binary);
    return std::string((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
}

void write_text(const std::string& path, const std::string& text)
{
    std::ofstream file(path, std::ios::binary);
    file << text;
    if (!file)
        throw std::runtime_error("cannot write " + path);
}

std::string scratch(const std::string& file)
{
    static const Scratch directory;
    return directory.path() + "/" + file;
}

}  // namespace synthetic
