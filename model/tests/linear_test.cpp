#include <cmath>

#include "analysis.hpp"
#include "fit.hpp"
#include "linear.hpp"
#include "support.hpp"

using safiq::LinearLoop;

namespace {

const double pi = 3.14159265358979323846;

// The planned loop of the architecture's loop table
LinearLoop planned()
{
    LinearLoop loop;
    loop.icp = 50.8e-6;
    loop.kvco = 600e6;
    loop.n = 12;
    loop.r1 = 3.78e3;
    loop.c1 = 171e-12;
    loop.c2 = 4.7e-12;
    return loop;
}

void second_order()
{
    LinearLoop loop = planned();
    loop.c2 = 0;
    auto margin = safiq::phase_margin(loop);

    // G = K (1 + s tau) / s^2, so |G| = 1 where w^2 = (K^2 tau^2 + sqrt(K^4 tau^4 + 4 K^2)) / 2
    double k = loop.icp * loop.kvco / (loop.c1 * loop.n);
    double tau = loop.r1 * loop.c1;
    double w2 = 0.5 * (k * k * tau * tau + std::sqrt(std::pow(k * tau, 4) + 4 * k * k));
    double wc = std::sqrt(w2);
    test::near(margin.crossover_hz, wc / (2 * pi), 1e-6 * wc, "second-order crossover");
    test::near(margin.phase_margin_deg, std::atan(wc * tau) * 180 / pi, 1e-6,
               "second-order margin is atan(wc R1 C1)");
}

void third_order()
{
    LinearLoop loop = planned();
    auto margin = safiq::phase_margin(loop);
    double wc = 2 * pi * margin.crossover_hz;
    double series = loop.c1 * loop.c2 / (loop.c1 + loop.c2);
    double want = (std::atan(wc * loop.r1 * loop.c1) - std::atan(wc * loop.r1 * series)) * 180 / pi;
    test::near(margin.phase_margin_deg, want, 1e-6, "third-order margin closed form");
    test::near(std::abs(loop.open_loop(margin.crossover_hz)), 1, 1e-9, "third-order |G| = 1");

    // Same magnitude with a delay, so the margin drops by exactly 360 fc tau
    LinearLoop delayed = loop;
    delayed.delay = 11.5e-9;
    auto late = safiq::phase_margin(delayed);
    test::near(late.crossover_hz, margin.crossover_hz, 1e-6 * margin.crossover_hz,
               "a delay leaves the crossover");
    test::near(margin.phase_margin_deg - late.phase_margin_deg, 360 * margin.crossover_hz * 11.5e-9,
               1e-6, "a delay costs 360 fc tau");

    // The gate RC adds its own pole ahead of the regulator, so it costs a little margin
    LinearLoop gated = loop;
    gated.gate_r = 1e3;
    auto with_gate = safiq::phase_margin(gated);
    test::check(with_gate.phase_margin_deg < margin.phase_margin_deg + 1e-9 &&
                    with_gate.phase_margin_deg > margin.phase_margin_deg - 5,
                "gate RC changes the margin by a few degrees",
                std::to_string(with_gate.phase_margin_deg) + " against " +
                    std::to_string(margin.phase_margin_deg));

    // The planned loop with its delays and regulator pole, about 63 degrees by hand
    gated.delay = 11.5e-9;
    gated.ldo_pole_hz = 100e6;
    test::between(safiq::phase_margin(gated).phase_margin_deg, 60, 66, "planned loop margin");
}

void jitter_second_order()
{
    // 1/f^2 ring noise through G = K (1 + s tau) / s^2 integrates to A pi^2 / (K tau)
    LinearLoop loop = planned();
    loop.c2 = 0;
    double area = 2 * std::pow(10, -9.2) * 1e12;  // S_phi = area / f^2, -92 dBc/Hz at 1 MHz
    auto psd = [&](double f) { return area / (f * f) * std::norm(loop.sensitivity(f)); };
    double got = safiq::integrate_phase(psd, 1, 1e11);
    double k = loop.icp * loop.kvco / (loop.c1 * loop.n);
    double want = area * pi * pi / (k * loop.r1 * loop.c1);
    test::near(got, want, 1e-4 * want, "second-order loop integral closed form");
}

void jitter_planned()
{
    // Design review R3: -92 dBc/Hz at 1 MHz through the planned loop is 10 to 11.5 ps
    double area = 2 * std::pow(10, -9.2) * 1e12;
    LinearLoop loop = planned();
    loop.gate_r = 1e3;
    loop.delay = 11.5e-9;
    loop.ldo_pole_hz = 100e6;
    auto psd = [&](double f) { return area / (f * f) * std::norm(loop.sensitivity(f)); };
    double ps = 1e12 * safiq::jitter_seconds(safiq::integrate_phase(psd, 10e3, 25e6), 600e6);
    test::between(ps, 10, 11.5, "planned loop ring jitter (ps)");

    // A sharp high-pass at 1 MHz: sigma^2 = area (1/1 MHz - 1/25 MHz) / (2 pi f0)^2. The
    // integrand steps inside the band, so the grid costs a few tenths of a percent.
    auto sharp = [&](double f) { return f < 1e6 ? 0.0 : area / (f * f); };
    double closed = std::sqrt(area * (1 / 1e6 - 1 / 25e6)) / (2 * pi * 600e6);
    double numeric = safiq::jitter_seconds(safiq::integrate_phase(sharp, 10e3, 25e6), 600e6);
    test::near(numeric, closed, 5e-3 * closed, "sharp high-pass closed form");
    test::near(1e12 * closed, 9.23, 0.01, "sharp high-pass at 1 MHz is 9.23 ps");
}

void worst_picks()
{
    test::check(safiq::lowest({58.1, 52.9, 61.0}) == 1, "lowest margin in the middle");
    test::check(safiq::lowest({52.9, 58.1, 61.0}) == 0, "lowest margin first");
    test::check(safiq::lowest({61.0, 58.1, 52.9}) == 2, "lowest margin last");
    test::check(safiq::highest({18.2, 21.6, 19.0}) == 1, "highest lock time in the middle");
    test::check(safiq::highest({21.6, 19.0, 18.2}) == 0, "highest lock time first");
    test::check(safiq::highest({18.2, 19.0, 21.6}) == 2, "highest lock time last");
    test::fails([] { safiq::lowest({}); }, {"no values"}, "empty pick");
}

void never_crosses()
{
    LinearLoop loop = planned();
    loop.icp = 1e-18;
    test::fails([&] { safiq::phase_margin(loop); }, {"never crosses unity"}, "no crossover");
}

void window_cases()
{
    // Band 2 of the stand-in: 1.6 - 0.75 x 2/7 GHz/V at the mid preset, 1.15 x below, 0.85 x above
    safiq::Fit fit = safiq::read_fit(test::case_file("slow_curves.fit"));
    double gain = 1.6e9 - 0.75e9 * 2 / 7;
    auto cases = safiq::margin_cases(fit, 2, 0, 6, 1.35);
    test::check(cases.size() == 3 && cases[1].where == "window_low" && cases[2].where == "window_high",
                "lock point and both window ends");
    test::near(cases[0].kvco, 0.85 * gain, 2e-4 * gain, "Kvco above the preset");
    test::near(cases[1].kvco, 1.15 * gain, 2e-4 * gain, "Kvco at the window bottom");
    test::near(cases[2].kvco, 0.85 * gain, 2e-4 * gain, "Kvco at the window top");
    test::check(cases[1].margin.phase_margin_deg < cases[2].margin.phase_margin_deg,
                "more gain, less margin");

    auto loop = safiq::linear_loop(fit, 3, 4, 1e9);
    test::near(loop.delay, 10e-9 + 200e-12 + 1.3e-9, 1e-15, "half a period, reset and divider delay");
    test::near(loop.icp, 0.5 * (8.9648e-5 + 8.7872e-5), 1e-12, "mean of up and down");
    test::check(loop.n == 8, "N = 2 M");
}

}  // namespace

void linear_tests()
{
    test::run("second-order margin", second_order);
    test::run("third-order margin", third_order);
    test::run("second-order jitter", jitter_second_order);
    test::run("planned loop jitter", jitter_planned);
    test::run("worst picks", worst_picks);
    test::run("no crossover", never_crosses);
    test::run("margins over the window", window_cases);
}
