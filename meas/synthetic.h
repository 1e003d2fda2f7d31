// Synthetic waveforms written in ngspice wrdata layout, for the meas tests.
#pragma once

#include <cstddef>
#include <functional>
#include <string>
#include <vector>

namespace synthetic {

struct Signal {
    std::string name;
    std::function<double(double)> value;
    std::vector<double> corners;
};

// Piecewise-linear square wave crossing mid-level exactly at each given time.
// Linear interpolation between any two samples of it is exact.
Signal square(const std::string& name, const std::vector<double>& rising, const std::vector<double>& falling,
              double ramp = 50e-12, double low = 0.0, double high = 1.8);

// Rising edges at first + k * period and falling edges a fraction `duty` of a period later.
Signal clock(const std::string& name, double first, double period, std::size_t count, double duty = 0.5,
             double ramp = 50e-12);

Signal sine(const std::string& name, double frequency, double delay, double offset = 0.9, double amplitude = 0.9);

std::vector<double> series(double first, double period, std::size_t count);

// Samples every signal on a common time scale: all corners plus a grid of
// about `step` whose spacing is jittered, as an adaptive simulator's would be.
void write_table(const std::string& path, const std::vector<Signal>& signals, double stop, double step,
                 unsigned seed = 1);

std::string read_text(const std::string& path);
void write_text(const std::string& path, const std::string& text);

// A directory removed when the tests end.
std::string scratch(const std::string& file);

}  // namespace synthetic
