// Spectra of sequences sampled once a reference cycle
#pragma once

#include <vector>

#include "blocks.h"
#include "params.h"

void remove_trend(std::vector<double>& samples);

struct Density {
    double resolution;            // Hz per bin
    std::vector<double> values;   // one-sided, units^2 / Hz, bin k at k * resolution
};

Density welch_density(const std::vector<double>& samples, double rate, size_t segment);

struct Tone {
    bool found;        // a line above the noise, or else the bound below
    double offset;     // Hz
    double amplitude;  // peak, units of the samples
};

// A line stands at least this far above the median of the bins around it.
constexpr double line_margin_db = 15;

// Largest spectral line at or above `lowest`, amplitude from the power in its main lobe. With no line, the
// amplitude that a line would need to be found where the noise is highest.
Tone largest_tone(const std::vector<double>& samples, double rate, double lowest);

// random sources as output phase density, rad^2/Hz at offset f, on the loop of `point`
struct NoiseParts {
    double ring;
    double pump;
    double resistors;
    double reference;
};

// The ring rows are scaled by the carrier ratio squared to ring_carrier, or to the loop's output when it is 0.
NoiseParts noise_parts(const Params& params, const LoopPoint& point, double offset, double ring_carrier = 0);
