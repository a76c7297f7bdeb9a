#include <algorithm>
#include <cmath>
#include <vector>

#include "analysis.hpp"
#include "fit.hpp"
#include "loop.hpp"
#include "support.hpp"

using safiq::Controls;
using safiq::Edge;
using safiq::Fit;
using safiq::Loop;
using safiq::Signal;

namespace {

// Linear oscillator of 600 MHz/V through 600 MHz at 1.25 V, equal pump currents, no offset
Fit ideal_fit()
{
    Fit fit;
    fit.source = "ideal";
    fit.corner = "tt";
    fit.vdd = 1.8;
    fit.temp_c = 27;
    fit.ref_hz = 50e6;
    for (auto& band : fit.bands)
        band = {{1.0, 450e6}, {1.5, 750e6}};
    for (auto& pump : fit.icp)
        pump = {50.8e-6, 50.8e-6};
    fit.pfd_reset = 50e-12;
    fit.divider_delay = 0;
    fit.r1 = 3.78e3;
    fit.c1 = 171e-12;
    fit.gate_r = 1e3;
    fit.c2 = 4.7e-12;
    fit.ldo_pole_hz = 1e9;
    fit.ldo_gain = 1;
    fit.preset = {1.4, 1.55, 1.26};
    fit.preset_tau = 100e-9;
    fit.window_low = 1.0;
    fit.window_high = 1.6;
    return fit;
}

Controls running()
{
    Controls controls;
    controls.en = controls.cp_en = true;
    controls.m = 6;
    return controls;
}

// PFD error at each of the first count reference edges
std::vector<double> errors(Loop& loop, int count)
{
    int edges = 0;
    double stop = -1;
    while (stop < 0 || loop.time() < stop) {
        Edge edge = loop.next_edge();
        if (edge.signal == Signal::ref && edge.rising && ++edges == count)
            stop = edge.time + 0.5 * loop.ref_period();
    }
    std::vector<double> result;
    for (int k = 0; k < count; ++k)
        result.push_back(safiq::phase_error(loop.ref_rises()[k], loop.fb_rises()));
    return result;
}

// The linearised loop in continuous time, by RK4: the pump gives Icp e / Tref on average
std::vector<double> linear_errors(const Fit& fit, double step, int count)
{
    double icp = fit.icp[0].up, period = 1 / fit.ref_hz, f0 = 600e6, kvco = 600e6, v0 = 1.25;
    double r = fit.r1 + fit.gate_r, pole = 2 * 3.14159265358979323846 * fit.ldo_pole_hz;
    auto slope = [&](const std::array<double, 4>& x) {
        double current = icp * x[3] / period;
        return std::array<double, 4>{((x[1] - x[0]) / r + current * fit.gate_r / r) / fit.c1,
                                     ((x[0] - x[1]) / r + current * fit.r1 / r) / fit.c2,
                                     pole * (x[1] - x[2]), -kvco * (x[2] - v0) / f0};
    };
    std::array<double, 4> x{v0, v0, v0, -step};
    double h = 0.02e-9;
    int per_cycle = static_cast<int>(std::lround(period / h));
    std::vector<double> result;
    for (int k = 0; k < count; ++k) {
        result.push_back(x[3]);
        for (int i = 0; i < per_cycle; ++i) {
            auto add = [&](const std::array<double, 4>& base, const std::array<double, 4>& d,
                           double scale) {
                std::array<double, 4> out;
                for (int j = 0; j < 4; ++j)
                    out[j] = base[j] + scale * d[j];
                return out;
            };
            auto k1 = slope(x);
            auto k2 = slope(add(x, k1, h / 2));
            auto k3 = slope(add(x, k2, h / 2));
            auto k4 = slope(add(x, k3, h));
            for (int j = 0; j < 4; ++j)
                x[j] += h / 6 * (k1[j] + 2 * k2[j] + 2 * k3[j] + k4[j]);
        }
    }
    return result;
}

void step_against_linear()
{
    Fit fit = ideal_fit();
    Loop loop(fit);
    loop.start_locked(running(), 0);
    loop.delay_reference(1e-9);
    const int count = 100;
    auto event = errors(loop, count);
    auto linear = linear_errors(fit, 1e-9, count);

    test::near(event[0], -1e-9, 2e-12, "first edge sees the whole step, fb early");
    test::check(event[1] > event[0] && event[2] > event[1], "error shrinks after the step");

    auto peak_event = std::max_element(event.begin(), event.end());
    auto peak_linear = std::max_element(linear.begin(), linear.end());
    test::check(*peak_linear > 0, "linear loop overshoots");
    test::near(*peak_event, *peak_linear, 0.15 * *peak_linear, "overshoot against the linear loop");
    test::near(double(peak_event - event.begin()), double(peak_linear - linear.begin()), 4,
               "overshoot edge against the linear loop");

    double worst = 0;
    for (int k = 0; k < count; ++k)
        worst = std::max(worst, std::fabs(event[k] - linear[k]));
    test::check(worst < 0.1e-9, "every edge within 10 % of the step of the linear loop",
                std::to_string(worst * 1e12) + " ps");
    test::near(event.back(), linear.back(), 2e-12, "tail after 2 us against the linear loop");
}

void open_loop_drift()
{
    // Pump held off and the oscillator 0.1 % fast: fb gains 20 ps a reference cycle
    Fit fit = ideal_fit();
    Loop loop(fit);
    Controls controls = running();
    controls.cp_en = false;
    loop.start_locked(controls, 1e-3);
    auto event = errors(loop, 11);
    test::near(event[0], 0, 0.5e-12, "starts on the reference edge");
    test::near(event[10] - event[0], -10 * 20e-12 / 1.001, 0.2e-12, "drift of a fast oscillator");
}

void pulse_charge()
{
    // fb 1 ns ahead: down for 1 ns plus the reset delay, up for the reset delay
    Fit fit = ideal_fit();
    fit.icp[0] = {50e-6, 40e-6};
    fit.pump_offset_charge = 0.4e-15;
    Loop loop(fit);
    Controls controls = running();
    loop.start_locked(controls, 0);
    double start = fit.c1 * loop.state()[0] + fit.c2 * loop.state()[1];
    loop.delay_reference(1e-9);
    for (;;) {
        Edge edge = loop.next_edge();
        if (edge.signal == Signal::ref && !edge.rising)
            break;
    }
    double charge = fit.c1 * loop.state()[0] + fit.c2 * loop.state()[1] - start;
    test::near(charge, -40e-6 * 1e-9 + 0.4e-15, 1e-18, "charge of one pulse pair");
}

void static_offset()
{
    // +1 fC a cycle must be cancelled by fb running early by 1 fC / Idn
    Fit fit = ideal_fit();
    fit.pump_offset_charge = 1e-15;
    Loop loop(fit);
    loop.start_locked(running(), 0);
    auto event = errors(loop, 300);
    test::near(event.back(), -1e-15 / 50.8e-6, 0.5e-12, "static error from the offset charge");
}

void external_fb()
{
    Fit fit = ideal_fit();
    Loop loop(fit);
    loop.start_locked(running(), 0);
    safiq::ExternalFb external;
    external.period = 20e-9 * 1.01;
    external.offset = -50e-12;
    loop.use_external_fb(external);
    auto event = errors(loop, 5);
    test::near(event[0], -50e-12, 1e-15, "external fb offset");
    test::near(event[4] - event[0], 4 * 0.2e-9, 1e-15, "external fb period");
    long div2 = 0;
    double from = loop.time();
    while (loop.time() < from + 100e-9)
        if (loop.next_edge().signal == Signal::div2)
            ++div2;
    test::between(double(div2), 12 * 100 / 20.2 - 1, 12 * 100 / 20.2 + 1,
                  "external div2 toggles once an oscillator cycle");
}

}  // namespace

void loop_tests()
{
    test::run("phase step against the linear loop", step_against_linear);
    test::run("open-loop drift", open_loop_drift);
    test::run("pulse charge", pulse_charge);
    test::run("static offset", static_offset);
    test::run("external fb", external_fb);
}
