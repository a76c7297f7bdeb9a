// Edge deviation against an ideal clock, jitter and sidebands
#pragma once

#include <cstddef>
#include <vector>

#include "edges.hpp"

namespace safiq {

// Deviation of each edge from the ideal clock in seconds, mean removed. Edges
// are numbered in order, so a missing or extra edge shows up as a full period.
std::vector<double> deviation_from_line(const std::vector<double>& edges);
std::vector<double> deviation_from_period(const std::vector<double>& edges, double period);
// Ideal edges split each reference interval into ratio equal parts. Edges
// more than half an ideal period outside the reference edges are dropped.
std::vector<double> deviation_from_reference(const std::vector<double>& edges,
                                             const std::vector<double>& reference, int ratio);

struct Jitter {
    double peak_to_peak = 0;  // s
    double rms = 0;           // s, about the mean
    std::size_t edges = 0;
};

Jitter jitter(const std::vector<double>& deviation);

struct Sidebands {
    double lower_dbc = 0;
    double upper_dbc = 0;
    double larger() const { return lower_dbc > upper_dbc ? lower_dbc : upper_dbc; }
};

// Narrow-band PM from rising edges: the deviation is fitted with a line and a
// sine at the offset, and both sidebands read 20 log10(beta / 2)
Sidebands spur_from_edges(const std::vector<double>& rising, double fundamental, double offset);

// Blackman-Harris windowed Fourier transform of the piecewise-linear waveform
Sidebands spur_from_waveform(const Waveform& wave, Window window, double fundamental,
                             double offset);

}  // namespace safiq
