// Linearised loop in the frequency domain
#pragma once

#include <complex>
#include <functional>

namespace safiq {

using Complex = std::complex<double>;

struct LinearLoop {
    double icp = 0;          // A, mean of up and down
    double kvco = 0;         // Hz/V of vctrl
    int n = 12;
    double r1 = 0, c1 = 0;
    double gate_r = 0, c2 = 0;  // c2 = 0 leaves the gate branch out
    double ldo_pole_hz = 0;     // 0 for no regulator pole
    double delay = 0;           // s, sampling plus PFD and divider
    double ref_hz = 50e6;

    Complex filter(double f) const;      // vctrl / I
    Complex gate(double f) const;        // vgate / vctrl
    Complex regulator(double f) const;   // vosc / vgate, normalised to 1 at DC
    Complex open_loop(double f) const;   // divided phase / PFD phase error
    Complex sensitivity(double f) const; // 1 / (1 + G), oscillator phase noise to output
    Complex pump_to_output(double f) const;     // output phase in rad per A at the pump
    Complex control_to_output(double f) const;  // output phase in rad per V at vgate
    Complex r1_to_gate(double f) const;         // vgate per V of R1's own noise
};

struct Margin {
    double crossover_hz = 0;
    double phase_margin_deg = 0;
};

// Highest frequency where |G| crosses 1, searched from 1 kHz to 10 GHz
Margin phase_margin(const LinearLoop& loop);

// Integral of a one-sided phase PSD (rad^2/Hz) from low to high on a log grid
double integrate_phase(const std::function<double(double)>& psd, double low, double high,
                       int points_per_decade = 400);

// rms jitter in s of an integrated phase variance at carrier f0
double jitter_seconds(double phase_variance, double f0);

}  // namespace safiq
