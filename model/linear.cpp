#include "linear.hpp"

#include <cmath>
#include <stdexcept>

namespace safiq {
namespace {

const double pi = 3.14159265358979323846;

Complex jw(double f) { return Complex(0, 2 * pi * f); }

}  // namespace

Complex LinearLoop::filter(double f) const
{
    Complex s = jw(f);
    Complex z1 = r1 + 1.0 / (s * c1);
    if (c2 <= 0)
        return z1;
    Complex z2 = gate_r + 1.0 / (s * c2);
    return z1 * z2 / (z1 + z2);
}

Complex LinearLoop::gate(double f) const
{
    if (c2 <= 0)
        return 1.0;
    return 1.0 / (1.0 + jw(f) * gate_r * c2);
}

Complex LinearLoop::regulator(double f) const
{
    if (ldo_pole_hz <= 0)
        return 1.0;
    return 1.0 / (1.0 + Complex(0, f / ldo_pole_hz));
}

Complex LinearLoop::open_loop(double f) const
{
    Complex s = jw(f);
    Complex oscillator = 2 * pi * kvco / s;
    Complex wait = std::exp(-s * delay);
    return icp / (2 * pi) * filter(f) * gate(f) * regulator(f) * oscillator / double(n) * wait;
}

Complex LinearLoop::sensitivity(double f) const { return 1.0 / (1.0 + open_loop(f)); }

Complex LinearLoop::control_to_output(double f) const
{
    return regulator(f) * 2.0 * pi * kvco / jw(f) * sensitivity(f);
}

Complex LinearLoop::pump_to_output(double f) const
{
    return filter(f) * gate(f) * control_to_output(f);
}

Complex LinearLoop::r1_to_gate(double f) const
{
    // R1's noise voltage drives the loop of both branches, the pump being a current source
    if (c2 <= 0)
        return 0.0;
    Complex s = jw(f);
    Complex z1 = r1 + 1.0 / (s * c1);
    Complex z2 = gate_r + 1.0 / (s * c2);
    return z2 / (z1 + z2) * gate(f);
}

Margin phase_margin(const LinearLoop& loop)
{
    if (loop.icp <= 0 || loop.kvco <= 0 || loop.n <= 0)
        throw std::runtime_error("phase margin needs positive Icp, Kvco and N");

    // Scan down from the top for the last unity crossing, then bisect in log f
    const double low = 1e3, high = 1e10;
    const int steps = 2000;
    double previous_f = high;
    double previous = std::abs(loop.open_loop(high));
    double upper = 0, lower = 0;
    for (int i = 1; i <= steps; ++i) {
        double f = high * std::pow(low / high, double(i) / steps);
        double magnitude = std::abs(loop.open_loop(f));
        if (previous < 1 && magnitude >= 1) {
            upper = previous_f;
            lower = f;
            break;
        }
        previous_f = f;
        previous = magnitude;
    }
    if (upper == 0)
        throw std::runtime_error("open loop never crosses unity between 1 kHz and 10 GHz");

    double a = std::log(lower), b = std::log(upper);
    for (int i = 0; i < 100; ++i) {
        double middle = 0.5 * (a + b);
        if (std::abs(loop.open_loop(std::exp(middle))) >= 1)
            a = middle;
        else
            b = middle;
    }

    Margin margin;
    margin.crossover_hz = std::exp(0.5 * (a + b));

    // Sum of each factor's own phase, so nothing wraps
    double f = margin.crossover_hz;
    double phase = -pi / 2 + std::arg(loop.filter(f)) + std::arg(loop.gate(f)) +
                   std::arg(loop.regulator(f)) - 2 * pi * f * loop.delay;
    margin.phase_margin_deg = 180 + phase * 180 / pi;
    return margin;
}

double integrate_phase(const std::function<double(double)>& psd, double low, double high,
                       int points_per_decade)
{
    if (!(low > 0 && high > low))
        throw std::runtime_error("integration band must be positive and rising");

    // Simpson's rule in u = ln f, where the integrand is f S(f)
    int intervals = static_cast<int>(std::ceil(std::log10(high / low) * points_per_decade));
    if (intervals % 2)
        ++intervals;
    double a = std::log(low), h = (std::log(high) - a) / intervals;
    double sum = 0;
    for (int i = 0; i <= intervals; ++i) {
        double f = std::exp(a + i * h);
        double weight = (i == 0 || i == intervals) ? 1 : (i % 2 ? 4 : 2);
        sum += weight * f * psd(f);
    }
    return sum * h / 3;
}

double jitter_seconds(double phase_variance, double f0)
{
    return std::sqrt(phase_variance) / (2 * pi * f0);
}

}  // namespace safiq
