#include <cmath>
#include <functional>

#include "jitter.hpp"
#include "support.hpp"

using namespace safiq;

namespace {

const double pi = 3.14159265358979323846;

std::vector<double> clock(double start, double period, int count,
                          const std::function<double(int)>& deviation)
{
    std::vector<double> edges;
    for (int k = 0; k < count; ++k)
        edges.push_back(start + k * period + deviation(k));
    return edges;
}

void outliers_both_orders()
{
    // One edge off by d among K: pp d, rms d sqrt(K - 1) / K
    const double period = 2e-9;
    const int count = 40;
    for (int code : {3, 36})
        for (double size : {30e-12, -30e-12}) {
            std::vector<double> edges = clock(1e-9, period, count, [&](int k) {
                return k == code ? size : 0.0;
            });
            Jitter result = jitter(deviation_from_period(edges, period));
            std::string name = "outlier " + std::to_string(static_cast<int>(1e12 * size)) +
                               " ps at edge " + std::to_string(code);
            test::near(result.peak_to_peak, 30e-12, 1e-16, name + " pp");
            test::near(result.rms, 30e-12 * std::sqrt(count - 1.0) / count, 1e-16, name + " rms");
            test::check(result.edges == count, name + " edge count");
        }

    // Unequal outliers, larger first and larger last
    for (bool larger_first : {true, false}) {
        std::vector<double> edges = clock(1e-9, period, count, [&](int k) {
            if (k == 3)
                return larger_first ? 30e-12 : -12e-12;
            return k == 36 ? (larger_first ? -12e-12 : 30e-12) : 0.0;
        });
        Jitter result = jitter(deviation_from_period(edges, period));
        double mean = 18e-12 / count;
        double rms = std::sqrt((900e-24 + 144e-24) / count - mean * mean);
        std::string name = larger_first ? "larger outlier first" : "larger outlier last";
        test::near(result.peak_to_peak, 42e-12, 1e-16, name + " pp");
        test::near(result.rms, rms, 1e-16, name + " rms");
    }
}

// A cos (2 pi (k - 60) / 60) over k = 0 to 120 has mean A / 121 and no slope,
// so pp is 2 A and rms is A sqrt(61 / 121 - 1 / 121^2)
double symmetric_rms(double amplitude)
{
    return amplitude * std::sqrt(61.0 / 121 - 1.0 / (121.0 * 121));
}

void sinusoid()
{
    const double period = 1 / 600e6, amplitude = 12e-12;
    auto modulation = [&](int k) { return amplitude * std::cos(2 * pi * (k - 60) / 60.0); };

    for (double sign : {1.0, -1.0}) {
        std::vector<double> edges = clock(3e-9, period, 121, [&](int k) {
            return sign * modulation(k);
        });
        std::string name = sign > 0 ? "sinusoid" : "negated sinusoid";
        Jitter fixed = jitter(deviation_from_period(edges, period));
        test::near(fixed.peak_to_peak, 2 * amplitude, 1e-16, name + " pp against the period");
        test::near(fixed.rms, symmetric_rms(amplitude), 1e-16, name + " rms against the period");
        Jitter line = jitter(deviation_from_line(edges));
        test::near(line.peak_to_peak, 2 * amplitude, 1e-16, name + " pp against the line");
        test::near(line.rms, symmetric_rms(amplitude), 1e-16, name + " rms against the line");
    }

    // 100 ppm fast: the line follows, the fixed period sees a ramp of 120 x 0.167 ps
    std::vector<double> fast = clock(3e-9, period * (1 - 1e-4), 121, modulation);
    test::near(jitter(deviation_from_line(fast)).peak_to_peak, 2 * amplitude, 1e-16,
               "sinusoid with a frequency offset against the line");
    double ramp = 120 * period * 1e-4;
    Jitter ramped = jitter(deviation_from_period(fast, period));
    test::check(ramped.peak_to_peak > 2 * amplitude + 0.5 * ramp,
                "sinusoid with a frequency offset against the period");

    // Sine over two whole periods: zero mean, rms A / sqrt 2
    std::vector<double> whole = clock(3e-9, period, 120, [&](int k) {
        return amplitude * std::sin(2 * pi * k / 60.0);
    });
    Jitter result = jitter(deviation_from_period(whole, period));
    test::near(result.peak_to_peak, 2 * amplitude, 1e-16, "two periods pp");
    test::near(result.rms, amplitude / std::sqrt(2.0), 1e-16, "two periods rms");
}

void reference_edges()
{
    // 12 output edges a reference cycle, 0.3 ns after the ideal ones
    const double reference_period = 20e-9, period = reference_period / 12, amplitude = 9e-12;
    std::vector<double> reference = clock(2e-9, reference_period, 11, [](int) { return 0.0; });
    std::vector<double> out = clock(2e-9 - period, period, 124, [&](int k) {
        return 0.3e-9 + amplitude * std::cos(2 * pi * (k - 61) / 60.0);
    });
    Jitter result = jitter(deviation_from_reference(out, reference, 12));
    test::check(result.edges == 121, "reference edges count", std::to_string(result.edges));
    test::near(result.peak_to_peak, 2 * amplitude, 1e-16, "against the reference pp");
    test::near(result.rms, symmetric_rms(amplitude), 1e-16, "against the reference rms");

    // Output edges that follow a wandering reference show no jitter
    std::vector<double> wander = clock(2e-9, reference_period, 11, [](int j) {
        return j % 2 ? 50e-12 : -20e-12;
    });
    std::vector<double> follow;
    for (std::size_t j = 0; j + 1 < wander.size(); ++j)
        for (int i = 0; i < 12; ++i)
            follow.push_back(wander[j] + 0.2e-9 + i * (wander[j + 1] - wander[j]) / 12);
    test::near(jitter(deviation_from_reference(follow, wander, 12)).peak_to_peak, 0, 1e-18,
               "edges following the reference");

    // A wrong ratio or a missing edge reads as a large deviation
    test::check(jitter(deviation_from_reference(out, reference, 10)).peak_to_peak > period,
                "wrong ratio reads large");
    std::vector<double> missing = out;
    missing.erase(missing.begin() + 50);
    Jitter gap = jitter(deviation_from_reference(missing, reference, 12));
    test::check(gap.peak_to_peak > 0.9 * period, "missing edge reads about one period");
    test::check(jitter(deviation_from_period(missing, period)).peak_to_peak > 0.9 * period,
                "missing edge reads about one period against the period");
}

// Edge deviation for a sideband level in dBc: beta = 2 x 10^(dBc / 20),
// amplitude beta / (2 pi f0)
double amplitude_for(double dbc, double fundamental)
{
    return 2 * std::pow(10.0, dbc / 20) / (2 * pi * fundamental);
}

void edge_spurs()
{
    const double fundamental = 500e6, offset = 10e6, period = 1 / fundamental;
    for (double sign : {1.0, -1.0}) {
        double amplitude = sign * amplitude_for(-40, fundamental);
        std::vector<double> edges = clock(1e-9, period, 200, [&](int k) {
            return amplitude * std::sin(2 * pi * offset * k * period + 0.4);
        });
        Sidebands result = spur_from_edges(edges, fundamental, offset);
        std::string name = sign > 0 ? "edge spur" : "edge spur negated";
        test::near(result.larger(), -40, 0.01, name);
        test::near(result.lower_dbc, result.upper_dbc, 1e-12, name + " sidebands equal");
    }

    // Part periods, 50 ppm slow and harmonics above the spur
    const double amplitude = amplitude_for(-40, fundamental);
    std::vector<double> edges = clock(1e-9, period * (1 + 5e-5), 173, [&](int k) {
        double time = k * period;
        return amplitude * std::cos(2 * pi * offset * time) +
               3 * amplitude * std::sin(4 * pi * offset * time + 1) +
               2 * amplitude * std::cos(6 * pi * offset * time);
    });
    test::near(spur_from_edges(edges, fundamental, offset).larger(), -40, 0.01,
               "edge spur with harmonics and an offset");

    std::vector<double> small = clock(1e-9, period, 100, [&](int k) {
        return amplitude_for(-60, fundamental) * std::sin(2 * pi * offset * k * period);
    });
    test::near(spur_from_edges(small, fundamental, offset).larger(), -60, 0.01,
               "edge spur at -60 dBc");

    // Reference spur: 50 MHz kicks on a 600 MHz clock, one in twelve edges late
    const double fast = 600e6;
    std::vector<double> kicks = clock(1e-9, 1 / fast, 12 * 20, [](int k) {
        return k % 12 == 5 ? 2e-12 : 0.0;
    });
    // The kick train's first harmonic is 2 x 2 ps / 12
    double beta = 2 * pi * fast * 2 * 2e-12 / 12 * std::fabs(std::sin(pi / 12)) / std::sin(pi / 12);
    test::near(spur_from_edges(kicks, fast, 50e6).larger(), 20 * std::log10(beta / 2), 0.01,
               "edge spur of a kick train");

    std::vector<double> clean = clock(1e-9, period, 100, [](int) { return 0.0; });
    test::near(spur_from_edges(clean, fundamental, offset).larger(), -200, 0, "clean clock floor");
}

test::Samples modulated(double fundamental, double offset, double amplitude, double depth,
                        double stop)
{
    const double period = 1 / fundamental, rise = 40e-12, width = 0.5 * period - rise;
    std::vector<double> edges, breaks;
    for (double t = 0.1e-9; t < stop; t += period)
        edges.push_back(t + amplitude * std::sin(2 * pi * offset * t));
    for (double t : edges)
        for (double corner : {0.0, rise, rise + width, 2 * rise + width})
            breaks.push_back(t + corner);
    test::Samples samples =
        test::pulse_train(edges, width, rise, test::time_grid(stop, period / 100, breaks, 91));
    for (std::size_t i = 0; i < samples.time.size(); ++i)
        samples.value[i] = 0.9 + (1 + depth * std::cos(2 * pi * offset * samples.time[i])) *
                                     (samples.value[i] - 0.9);
    return samples;
}

void waveform_spurs()
{
    // PM at -40 dBc alone, then with AM of 1 % a quarter period ahead of the
    // delay. The delay lowers phase, so the upper sideband reads (m - beta) / 2
    // and the lower (m + beta) / 2. AM in step with the delay would add in
    // power to both sidebands alike.
    const double fundamental = 500e6, offset = 10e6, beta = 0.02, depth = 0.01;
    const double amplitude = beta / (2 * pi * fundamental);
    Window window{50e-9, 1050e-9};
    for (double sign : {1.0, -1.0}) {
        test::Samples samples = modulated(fundamental, offset, sign * amplitude, 0, 1.1e-6);
        Sidebands result = spur_from_waveform({samples.time, samples.value}, window, fundamental,
                                              offset);
        std::string name = sign > 0 ? "dft spur" : "dft spur negated";
        test::near(result.lower_dbc, -40, 0.05, name + " lower");
        test::near(result.upper_dbc, -40, 0.05, name + " upper");
    }

    double small = 20 * std::log10((beta - depth) / 2), large = 20 * std::log10((beta + depth) / 2);
    for (double sign : {1.0, -1.0}) {
        test::Samples samples = modulated(fundamental, offset, amplitude, sign * depth, 1.1e-6);
        Waveform wave{samples.time, samples.value};
        Sidebands result = spur_from_waveform(wave, window, fundamental, offset);
        std::string name = sign > 0 ? "larger sideband lower" : "larger sideband upper";
        test::near(result.lower_dbc, sign > 0 ? large : small, 0.05, name + ", lower reading");
        test::near(result.upper_dbc, sign > 0 ? small : large, 0.05, name + ", upper reading");
        test::near(result.larger(), large, 0.05, name + ", larger");

        // Edges see the PM part only
        Levels levels = midpoint_levels(wave, window);
        std::vector<double> rising = crossings(wave, levels, Edge::rising, window);
        test::near(spur_from_edges(rising, fundamental, offset).larger(), -40, 0.01,
                   name + ", edges method");
    }

    test::Samples samples = modulated(fundamental, offset, amplitude, 0, 1.1e-6);
    test::fails(
        [&] {
            spur_from_waveform({samples.time, samples.value}, {50e-9, 440e-9}, fundamental, offset);
        },
        {"3.9", "needs 5"}, "dft window too short");
}

}  // namespace

void jitter_tests()
{
    test::run("jitter outliers both orders", outliers_both_orders);
    test::run("jitter sinusoid", sinusoid);
    test::run("jitter against reference edges", reference_edges);
    test::run("spur from edges", edge_spurs);
    test::run("spur from the waveform", waveform_spurs);
    test::run("jitter and spur errors", [] {
        const double period = 2e-9;
        std::vector<double> two = clock(1e-9, period, 2, [](int) { return 0.0; });
        test::fails([&] { deviation_from_line(two); }, {"2 rising edges", "3 needed"},
                    "line fit on two edges");
        std::vector<double> edges = clock(1e-9, period, 100, [](int) { return 0.0; });
        test::fails([&] { spur_from_edges(edges, 250e6, 10e6); }, {"not one period"},
                    "spur at the wrong fundamental");
        test::fails([&] { spur_from_edges(edges, 500e6, 300e6); }, {"half the fundamental"},
                    "spur offset above half the fundamental");
        test::fails([&] { spur_from_edges(edges, 500e6, 4e6); }, {"less than one period"},
                    "spur window shorter than the offset period");
        std::vector<double> gap = edges;
        gap.erase(gap.begin() + 40);
        test::fails([&] { spur_from_edges(gap, 500e6, 10e6); }, {"not one period", "at 79 ns"},
                    "spur with a missing edge");
        test::fails([&] { deviation_from_reference(edges, {1e-9}, 12); }, {"2 needed"},
                    "one reference edge");
    });
}
