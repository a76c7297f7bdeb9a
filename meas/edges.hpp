// Edge timing on sampled waveforms
#pragma once

#include <vector>

namespace safiq {

enum class Edge { rising, falling };

struct Window {
    double from;
    double to;
};

struct Waveform {
    const std::vector<double>& time;
    const std::vector<double>& value;
};

struct Levels {
    double threshold;
    double hysteresis;  // half width of the band around threshold
};

// Throws unless the window lies inside the simulated time
void check_window(const Waveform& wave, Window window);

// Midpoint of min and max over the window, band of 5 % of the swing
Levels midpoint_levels(const Waveform& wave, Window window);

// Threshold crossings with linear interpolation between samples
std::vector<double> crossings(const Waveform& wave, Levels levels, Edge edge, Window window);

double mean_period(const std::vector<double>& rising);
double duty_cycle(const std::vector<double>& rising, const std::vector<double>& falling);

// Mean delay from each B rising edge back to the preceding A rising edge,
// in degrees of A's mean period, 0..360
double phase_degrees(const std::vector<double>& rising_a, const std::vector<double>& rising_b);

double time_average(const Waveform& wave, Window window);

}  // namespace safiq
