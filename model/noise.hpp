// Jitter estimate from the ring ISF and the blocks' noise
#pragma once

#include "fit.hpp"
#include "linear.hpp"

namespace safiq {

struct Isf {
    double rms = 0;
    double dc = 0;
};

Isf isf_from_points(const RingNoise& noise);

// Free-running ring phase noise, single sideband, linear (1/Hz)
double ring_phase_noise(const RingNoise& noise, double offset_hz);
double ring_phase_noise_dbc(const RingNoise& noise, double offset_hz);

// Output phase noise of each source through the closed loop, rad^2/Hz (twice the single-sideband L)
struct NoiseDensity {
    double ring = 0, pump = 0, vosc = 0, r1 = 0, bias = 0;
    double total() const { return ring + pump + vosc + r1 + bias; }
};

NoiseDensity output_phase_noise(const Fit& fit, const LinearLoop& loop, double offset_hz);

struct JitterTerms {
    double ring = 0, pump = 0, vosc = 0, r1 = 0, bias = 0;  // s rms
    double total = 0;
};

// Each term through the closed loop, integrated from low to high at carrier f0
JitterTerms jitter_terms(const Fit& fit, const LinearLoop& loop, double f0, double low,
                         double high);

}  // namespace safiq
