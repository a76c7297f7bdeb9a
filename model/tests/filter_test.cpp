#include <cmath>

#include "fit.hpp"
#include "loop.hpp"
#include "support.hpp"

using safiq::Fit;
using safiq::Network;
using safiq::NetworkInputs;
using safiq::State;

namespace {

Fit filter_fit(double gate_r)
{
    Fit fit;
    fit.vdd = 1.8;
    fit.ref_hz = 50e6;
    fit.r1 = 3.78e3;
    fit.c1 = 171e-12;
    fit.gate_r = gate_r;
    fit.c2 = 4.7e-12;
    fit.ldo_pole_hz = 50e6;
    fit.ldo_gain = 1;
    fit.preset_tau = 150e-9;
    return fit;
}

// vctrl after a current step I into (R1 + 1/sC1) || (Rg + 1/sC2) from rest:
// I [Zinf + t/(C1 + C2) + (K - Zinf)(1 - exp(-t/a))], with Zinf = R1 Rg/(R1 + Rg),
// K = (R1 C1^2 + Rg C2^2)/(C1 + C2)^2 and a = (R1 + Rg) C1 C2/(C1 + C2)
double step_response(const Fit& fit, double current, double t)
{
    double r1 = fit.r1, rg = fit.gate_r, c1 = fit.c1, c2 = fit.c2;
    double direct = r1 * rg / (r1 + rg);
    double settled = (r1 * c1 * c1 + rg * c2 * c2) / ((c1 + c2) * (c1 + c2));
    double tau = (r1 + rg) * c1 * c2 / (c1 + c2);
    return current * (direct + t / (c1 + c2) + (settled - direct) * (1 - std::exp(-t / tau)));
}

void step(double gate_r, const std::string& name)
{
    Fit fit = filter_fit(gate_r);
    Network network(fit);
    NetworkInputs inputs;
    inputs.current = 50e-6;
    inputs.en = true;
    network.set_inputs(inputs);

    State state{0, 0, 0};
    double t = 0;
    for (double at : {1e-9, 5e-9, 20e-9, 60e-9, 200e-9, 1e-6}) {
        state = network.propagate(state, at - t);
        t = at;
        double want = step_response(fit, inputs.current, t);
        test::near(network.vctrl(state), want, 1e-6 * std::fabs(want) + 1e-12,
                   name + " vctrl at " + std::to_string(static_cast<int>(t * 1e9)) + " ns");
    }

    // Charge conservation: C1 vc1 + C2 vgate = I t
    test::near(fit.c1 * state[0] + fit.c2 * state[1], inputs.current * t, 1e-6 * inputs.current * t,
               name + " charge");
}

void regulator_pole()
{
    Fit fit = filter_fit(1e3);
    Network network(fit);
    NetworkInputs inputs;
    inputs.en = true;
    inputs.shift = 0.01;
    network.set_inputs(inputs);

    // Gate held at 1 V with no current: vosc rises as 1 - exp(-t w_p) toward vgate + shift
    State state{1, 1, 0};
    double tau = 1 / (2 * 3.14159265358979323846 * fit.ldo_pole_hz);
    state = network.propagate(state, tau);
    test::near(state[2], 1.01 * (1 - std::exp(-1.0)), 1e-9, "regulator pole at one time constant");

    inputs.en = false;
    network.set_inputs(inputs);
    state = network.propagate(state, 3 * tau);
    test::near(state[2], 1.01 * (1 - std::exp(-1.0)) * std::exp(-3.0), 1e-9, "regulator off decays");
}

void preset()
{
    Fit fit = filter_fit(1e3);
    Network network(fit);
    NetworkInputs inputs;
    inputs.preset = true;
    inputs.tap = 1.4;
    inputs.current = 1e-3;  // ignored while the preset holds the nodes
    network.set_inputs(inputs);
    State state = network.propagate({0, 0, 0}, 2 * fit.preset_tau);
    double want = 1.4 * (1 - std::exp(-2.0));
    test::near(state[0], want, 1e-9, "preset pulls C1");
    test::near(network.vctrl(state), want, 1e-9, "preset pulls vctrl");
}

}  // namespace

void filter_tests()
{
    test::run("filter step, C2 on vctrl", [] { step(0, "C2 on vctrl"); });
    test::run("filter step, C2 behind the gate resistor", [] { step(1e3, "C2 behind 1 k"); });
    test::run("regulator pole", regulator_pole);
    test::run("preset", preset);
}
