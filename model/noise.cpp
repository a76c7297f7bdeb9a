#include "noise.hpp"

#include <cmath>
#include <stdexcept>

namespace safiq {
namespace {

const double pi = 3.14159265358979323846;
const double boltzmann = 1.380649e-23;

}  // namespace

Isf isf_from_points(const RingNoise& noise)
{
    const auto& points = noise.isf_points;
    if (points.size() < 2)
        throw std::runtime_error("ISF needs at least two points");

    // Gamma = phase shift per unit of injected charge over swing charge, trapezoids around the cycle
    double scale = noise.swing_charge / noise.kick_charge;
    double mean = 0, square = 0;
    for (std::size_t i = 0; i < points.size(); ++i) {
        const auto& a = points[i];
        const auto& b = points[(i + 1) % points.size()];
        double width = b[0] - a[0] + (i + 1 == points.size() ? 1.0 : 0.0);
        double ga = a[1] * scale, gb = b[1] * scale;
        mean += 0.5 * (ga + gb) * width;
        square += (ga * ga + ga * gb + gb * gb) / 3 * width;
    }
    return {std::sqrt(square), mean};
}

double ring_phase_noise(const RingNoise& noise, double offset_hz)
{
    Isf isf = isf_from_points(noise);
    double w = 2 * pi * offset_hz;
    double white = noise.nodes * isf.rms * isf.rms * noise.node_white /
                   (2 * noise.swing_charge * noise.swing_charge * w * w);
    double flicker = isf.dc * isf.dc / (isf.rms * isf.rms) * noise.node_corner / offset_hz;
    return white * (1 + flicker);
}

double ring_phase_noise_dbc(const RingNoise& noise, double offset_hz)
{
    return 10 * std::log10(ring_phase_noise(noise, offset_hz));
}

NoiseDensity output_phase_noise(const Fit& fit, const LinearLoop& loop, double f)
{
    if (!fit.noise)
        throw std::runtime_error(fit.source + ": the noise estimate needs the noise lines");
    const RingNoise& noise = *fit.noise;
    double duty = fit.pfd_reset * fit.ref_hz;
    double kelvin = fit.temp_c + 273.15;
    double gain = loop.kvco / fit.ldo_gain / f;

    NoiseDensity density;
    density.ring = 2 * ring_phase_noise(noise, f) * std::norm(loop.sensitivity(f));
    density.pump = noise.pump_white * duty * std::norm(loop.pump_to_output(f));
    density.bias = noise.bias_white * duty * std::norm(loop.pump_to_output(f));
    density.vosc = noise.vosc_white * (1 + noise.vosc_corner / f) * gain * gain *
                   std::norm(loop.sensitivity(f));
    density.r1 = 4 * boltzmann * kelvin * fit.r1 *
                 std::norm(loop.r1_to_gate(f) * loop.control_to_output(f));
    return density;
}

JitterTerms jitter_terms(const Fit& fit, const LinearLoop& loop, double f0, double low,
                         double high)
{
    if (!fit.noise)
        throw std::runtime_error(fit.source + ": the jitter estimate needs the noise lines");
    auto ring = [&](double f) { return output_phase_noise(fit, loop, f).ring; };
    auto pump = [&](double f) { return output_phase_noise(fit, loop, f).pump; };
    auto bias = [&](double f) { return output_phase_noise(fit, loop, f).bias; };
    auto vosc = [&](double f) { return output_phase_noise(fit, loop, f).vosc; };
    auto r1 = [&](double f) { return output_phase_noise(fit, loop, f).r1; };

    JitterTerms terms;
    terms.ring = jitter_seconds(integrate_phase(ring, low, high), f0);
    terms.pump = jitter_seconds(integrate_phase(pump, low, high), f0);
    terms.bias = jitter_seconds(integrate_phase(bias, low, high), f0);
    terms.vosc = jitter_seconds(integrate_phase(vosc, low, high), f0);
    terms.r1 = jitter_seconds(integrate_phase(r1, low, high), f0);
    terms.total = std::sqrt(terms.ring * terms.ring + terms.pump * terms.pump +
                            terms.bias * terms.bias + terms.vosc * terms.vosc +
                            terms.r1 * terms.r1);
    return terms;
}

}  // namespace safiq
