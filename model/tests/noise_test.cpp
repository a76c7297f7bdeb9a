#include <cmath>

#include "fit.hpp"
#include "linear.hpp"
#include "noise.hpp"
#include "support.hpp"

using safiq::RingNoise;

namespace {

const double pi = 3.14159265358979323846;

// Gamma = 0.8 sin(2 pi x) + 0.1 from 32 kicks of 1 fC into a 40 fC node
RingNoise synthetic()
{
    RingNoise noise;
    noise.kick_charge = 1e-15;
    noise.swing_charge = 40e-15;
    for (int i = 0; i < 32; ++i) {
        double x = i / 32.0;
        double gamma = 0.8 * std::sin(2 * pi * x) + 0.1;
        noise.isf_points.push_back({x, gamma * noise.kick_charge / noise.swing_charge});
    }
    noise.node_white = 4e-24;
    noise.node_corner = 0;
    noise.nodes = 12;
    return noise;
}

void isf()
{
    auto result = safiq::isf_from_points(synthetic());
    test::near(result.rms, std::sqrt(0.32 + 0.01), 2e-3, "Gamma rms of a sine plus offset");
    test::near(result.dc, 0.1, 1e-9, "Gamma dc of a sine plus offset");
}

void phase_noise()
{
    // 12 x 0.33 x 4e-24 / (2 x (40 fC)^2 x (2 pi 1 MHz)^2) = 1.254e-10, -99.02 dBc/Hz
    RingNoise noise = synthetic();
    test::near(safiq::ring_phase_noise_dbc(noise, 1e6), -99.02, 0.03, "ring L(1 MHz)");
    test::near(safiq::ring_phase_noise_dbc(noise, 1e5) - safiq::ring_phase_noise_dbc(noise, 1e6), 20,
               1e-9, "1/f^2 above the corner");

    // Flicker corner of 1 MHz: the 1/f^3 corner falls to (0.1^2 / 0.33) MHz
    noise.node_corner = 1e6;
    double rise = safiq::ring_phase_noise(noise, 1e4) / (safiq::ring_phase_noise(synthetic(), 1e4));
    test::near(rise, 1 + 0.01 / 0.33 * 100, 0.02, "flicker lift at 10 kHz");
}

void terms()
{
    safiq::Fit fit;
    fit.source = "noise";
    fit.temp_c = 125;
    fit.ref_hz = 50e6;
    fit.pfd_reset = 200e-12;
    fit.r1 = 3.78e3;
    fit.ldo_gain = 0.9;
    fit.noise = synthetic();
    fit.noise->pump_white = 1e-24;
    fit.noise->bias_white = 4e-24;

    safiq::LinearLoop loop;
    loop.icp = 50.8e-6;
    loop.kvco = 600e6;
    loop.n = 12;
    loop.r1 = 3.78e3;
    loop.c1 = 171e-12;
    loop.gate_r = 1e3;
    loop.c2 = 4.7e-12;
    loop.ldo_pole_hz = 50e6;
    auto result = safiq::jitter_terms(fit, loop, 600e6, 10e3, 25e6);

    // Bias has four times the pump's density through the same path
    test::near(result.bias, 2 * result.pump, 1e-6 * result.pump, "bias term against pump term");
    test::near(result.vosc, 0, 1e-30, "no vosc noise, no vosc term");
    test::check(result.r1 > 0 && result.ring > 0, "R1 and ring terms present");
    double sum = std::sqrt(result.ring * result.ring + result.pump * result.pump +
                           result.bias * result.bias + result.vosc * result.vosc +
                           result.r1 * result.r1);
    test::near(result.total, sum, 1e-9 * sum, "total is the rms sum");

    // R1 alone at 398 K: 4 k T R1 through the loop, checked against a direct sum
    auto direct = [&](double f) {
        return 4 * 1.380649e-23 * 398.15 * fit.r1 *
               std::norm(loop.r1_to_gate(f) * loop.control_to_output(f));
    };
    double r1 = safiq::jitter_seconds(safiq::integrate_phase(direct, 10e3, 25e6, 2000), 600e6);
    test::near(result.r1, r1, 1e-4 * r1, "R1 term");

    fit.noise.reset();
    test::fails([&] { safiq::jitter_terms(fit, loop, 600e6, 10e3, 25e6); }, {"noise lines"},
                "jitter without noise lines");
}

}  // namespace

void noise_tests()
{
    test::run("ISF", isf);
    test::run("ring phase noise", phase_noise);
    test::run("jitter terms", terms);
}
