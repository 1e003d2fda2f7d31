#include "spectrum.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;

void fft(std::vector<Complex>& data) {
    const size_t size = data.size();
    for (size_t i = 1, j = 0; i < size; ++i) {
        size_t bit = size >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(data[i], data[j]);
    }
    for (size_t length = 2; length <= size; length <<= 1) {
        const Complex turn = std::polar(1.0, -2 * pi / static_cast<double>(length));
        for (size_t start = 0; start < size; start += length) {
            Complex factor = 1;
            for (size_t k = 0; k < length / 2; ++k) {
                const Complex even = data[start + k];
                const Complex odd = data[start + k + length / 2] * factor;
                data[start + k] = even + odd;
                data[start + k + length / 2] = even - odd;
                factor *= turn;
            }
        }
    }
}

bool power_of_two(size_t value) { return value >= 2 && (value & (value - 1)) == 0; }

// log-log interpolation of a density table, held flat beyond its ends
double log_interpolate(const std::vector<CurveRow>& curve, double offset, bool decibels) {
    std::vector<CurveRow> logged;
    for (const auto& row : curve) logged.push_back({std::log10(row.x), decibels ? row.y : 10 * std::log10(row.y)});
    const double level = interpolate(logged, std::log10(offset));
    return std::pow(10.0, level / 10);
}

}  // namespace

void remove_trend(std::vector<double>& samples) {
    const double count = static_cast<double>(samples.size());
    double sum_x = 0, sum_y = 0, sum_xx = 0, sum_xy = 0;
    for (size_t i = 0; i < samples.size(); ++i) {
        const double x = static_cast<double>(i);
        sum_x += x;
        sum_y += samples[i];
        sum_xx += x * x;
        sum_xy += x * samples[i];
    }
    const double slope = (count * sum_xy - sum_x * sum_y) / (count * sum_xx - sum_x * sum_x);
    const double intercept = (sum_y - slope * sum_x) / count;
    for (size_t i = 0; i < samples.size(); ++i) samples[i] -= intercept + slope * static_cast<double>(i);
}

// Hann segments with half overlap
Density welch_density(const std::vector<double>& samples, double rate, size_t segment) {
    if (!power_of_two(segment) || samples.size() < segment) throw std::runtime_error("too few samples for the density");
    std::vector<double> window(segment);
    double window_power = 0;
    for (size_t i = 0; i < segment; ++i) {
        window[i] = 0.5 - 0.5 * std::cos(2 * pi * static_cast<double>(i) / static_cast<double>(segment));
        window_power += window[i] * window[i];
    }

    Density density{rate / static_cast<double>(segment), std::vector<double>(segment / 2, 0.0)};
    int segments = 0;
    for (size_t start = 0; start + segment <= samples.size(); start += segment / 2) {
        std::vector<Complex> data(segment);
        for (size_t i = 0; i < segment; ++i) data[i] = samples[start + i] * window[i];
        fft(data);
        for (size_t k = 1; k < segment / 2; ++k) density.values[k] += 2 * std::norm(data[k]) / (rate * window_power);
        ++segments;
    }
    for (auto& value : density.values) value /= segments;
    return density;
}

// Blackman-Harris, main lobe of 4 bins each side, noise from the 256 bins each side of the lobe
Tone largest_tone(const std::vector<double>& samples, double rate, double lowest) {
    size_t size = 1;
    while (size * 2 <= samples.size()) size *= 2;
    if (size < 4096) throw std::runtime_error("too few samples for a spur");

    std::vector<Complex> data(size);
    double window_sum = 0, window_power = 0;
    for (size_t i = 0; i < size; ++i) {
        const double x = 2 * pi * static_cast<double>(i) / static_cast<double>(size);
        const double window = 0.35875 - 0.48829 * std::cos(x) + 0.14128 * std::cos(2 * x) - 0.01168 * std::cos(3 * x);
        data[i] = samples[i] * window;
        window_sum += window;
        window_power += window * window;
    }
    fft(data);
    std::vector<double> power(size / 2);
    for (size_t k = 0; k < size / 2; ++k) power[k] = std::norm(data[k]);

    const double resolution = rate / static_cast<double>(size);
    const size_t lobe = 4, span = 256;
    const size_t first = std::max<size_t>(lobe + 2, static_cast<size_t>(std::ceil(lowest / resolution)));
    const double margin = std::pow(10.0, line_margin_db / 10);

    Tone line{false, 0, 0}, bound{false, 0, 0};
    std::vector<double> around;
    for (size_t k = first; k + lobe + 2 < power.size(); ++k) {
        bool peak = true;
        for (size_t j = k - lobe; j <= k + lobe; ++j) peak = peak && power[j] <= power[k];
        if (!peak) continue;

        around.clear();
        for (size_t j = (k > span + 2 ? k - span : 2); j < std::min(power.size(), k + span + 1); ++j)
            if (j + lobe + 2 < k || j > k + lobe + 2) around.push_back(power[j]);
        auto middle = around.begin() + static_cast<long>(around.size() / 2);
        std::nth_element(around.begin(), middle, around.end());
        const double median = *middle;

        const double threshold = 2 * std::sqrt(margin * median) / window_sum;
        if (threshold > bound.amplitude) bound = {false, static_cast<double>(k) * resolution, threshold};
        if (power[k] < margin * median) continue;

        double energy = 0;
        for (size_t j = k - lobe; j <= k + lobe; ++j) energy += power[j];
        const double amplitude = std::sqrt(4 * energy / (static_cast<double>(size) * window_power));
        if (amplitude > line.amplitude) line = {true, static_cast<double>(k) * resolution, amplitude};
    }
    return line.found ? line : bound;
}

// Ring noise is high-passed by the loop, the in-band sources low-passed to N times their input phase.
NoiseParts noise_parts(const Params& params, const LoopPoint& point, double offset, double ring_carrier) {
    const Complex gain = open_loop(params, point, offset);
    const double error = std::norm(1.0 / (1.0 + gain));
    const double transfer = std::norm(gain / (1.0 + gain));
    const double output = point.ratio * point.fref;
    const double kelvin = params.temp_c + 273.15;

    NoiseParts parts;
    const double carrier_scale = std::pow((ring_carrier > 0 ? ring_carrier : output) / params.ring_pn_carrier_hz, 2);
    parts.ring = 2 * log_interpolate(params.ring_pn, offset, true) * carrier_scale * error;

    const double pump_gain = 2 * pi / point.pump_current * point.ratio;
    parts.pump = log_interpolate(params.cp_noise, offset, false) * pump_gain * pump_gain * transfer;

    // vctrl noise through the ring, Kvco / f in rad/V
    const double ring_rad = point.ring_gain / offset;
    double resistors = 0;
    for (int resistor : {2, 3}) {
        const double ohms = resistor == 2 ? params.lpf_r2_ohm : params.lpf_r3_ohm;
        resistors += 4 * boltzmann * kelvin * ohms * std::norm(filter_resistor_transfer(params, resistor, offset));
    }
    parts.resistors = resistors * ring_rad * ring_rad * error;

    parts.reference = 2 * log_interpolate(params.ref_pn, offset, true) * point.ratio * point.ratio * transfer;
    return parts;
}
