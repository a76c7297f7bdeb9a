#include <cmath>

#include "edges.hpp"
#include "support.hpp"

using namespace safiq;

namespace {

const double pi = 3.14159265358979323846;

struct Measured {
    std::vector<double> rising, falling;
};

Measured measure(const test::Samples& samples, Window window)
{
    Waveform wave{samples.time, samples.value};
    Levels levels = midpoint_levels(wave, window);
    return {crossings(wave, levels, Edge::rising, window),
            crossings(wave, levels, Edge::falling, window)};
}

test::Samples sine(double frequency, double delay, double stop, unsigned seed)
{
    test::Samples samples;
    samples.time = test::time_grid(stop, 1.0 / frequency / 50, {}, seed);
    for (double t : samples.time)
        samples.value.push_back(0.9 + 0.4 * std::sin(2 * pi * frequency * (t - delay)));
    return samples;
}

void trapezoid_frequency()
{
    test::Trapezoid wave;
    wave.period = 2.5e-9;
    wave.width = 1.2e-9;
    wave.delay = 0.37e-9;
    test::Samples samples = test::sample(wave, 60e-9, wave.period / 50, 11);
    Measured edges = measure(samples, {10e-9, 55e-9});

    test::near(1.0 / mean_period(edges.rising), 400e6, 400e6 * 1e-6, "trapezoid frequency");
    test::near(duty_cycle(edges.rising, edges.falling), wave.duty(), 1e-5, "trapezoid duty");
    test::check(edges.rising.size() == 18, "trapezoid edge count",
                std::to_string(edges.rising.size()));
    test::near(edges.rising.front(), wave.rising_mid(4), 1e-15, "trapezoid edge time");
}

void sine_frequency()
{
    const double frequency = 523e6;
    test::Samples samples = sine(frequency, 0.21e-9, 50e-9, 12);
    Measured edges = measure(samples, {5e-9, 48e-9});
    test::near(1.0 / mean_period(edges.rising), frequency, frequency * 1e-5, "sine frequency");
    test::near(duty_cycle(edges.rising, edges.falling), 0.5, 1e-3, "sine duty");
    test::near(edges.rising.front(), 0.21e-9 + 3 / frequency, 0.2e-12, "sine edge time");
}

void duty_both_ways()
{
    for (double duty : {0.3, 0.7}) {
        test::Trapezoid wave;
        wave.period = 2e-9;
        wave.width = duty * wave.period - 0.5 * (wave.rise + wave.fall);
        test::Samples samples = test::sample(wave, 40e-9, wave.period / 50, 13);
        Measured edges = measure(samples, {4e-9, 38e-9});
        std::string name = "duty " + std::to_string(static_cast<int>(duty * 100)) + " %";
        test::near(100 * duty_cycle(edges.rising, edges.falling), 100 * duty, 0.01, name);
    }
}

void delay_and_phase()
{
    // B after A by 0.3 ns, then A after B by 0.5 ns, at 500 MHz
    struct Order {
        std::string name;
        double delay_a, delay_b, phase_ab, phase_ba;
    };
    for (const Order& order : {Order{"B after A", 0.1e-9, 0.385e-9, 54.0, 306.0},
                               Order{"A after B", 0.6e-9, 0.085e-9, 270.0, 90.0}}) {
        test::Trapezoid a, b;
        a.delay = order.delay_a;
        b.delay = order.delay_b;
        b.rise = 80e-12;
        test::Samples wave_a = test::sample(a, 40e-9, a.period / 50, 21);
        test::Samples wave_b = test::sample(b, 40e-9, b.period / 50, 22);
        Window window{5e-9, 35e-9};
        Measured edges_a = measure(wave_a, window), edges_b = measure(wave_b, window);

        test::near(phase_degrees(edges_a.rising, edges_b.rising), order.phase_ab, 0.01,
                   "phase " + order.name);
        test::near(phase_degrees(edges_b.rising, edges_a.rising), order.phase_ba, 0.01,
                   "reverse phase " + order.name);
    }

    // Sines, B lagging A by 0.8 ns of a 4 ns period
    test::Samples sine_a = sine(250e6, 0.0, 60e-9, 23);
    test::Samples sine_b = sine(250e6, 0.8e-9, 60e-9, 24);
    Window window{8e-9, 56e-9};
    test::near(phase_degrees(measure(sine_a, window).rising, measure(sine_b, window).rising),
               72.0, 0.05, "sine phase");
}

void phase_near_zero()
{
    for (int first : {0, 1}) {
        std::vector<double> a, b;
        for (int k = 0; k < 20; ++k) {
            a.push_back(k * 2e-9);
            b.push_back(k * 2e-9 + ((k + first) % 2 ? 5e-12 : -5e-12) + 2e-9);
        }
        double phase = phase_degrees(a, b);
        test::check(phase < 0.5 || phase > 359.5,
                    "phase jittering around zero, start " + std::to_string(first),
                    std::to_string(phase));
    }
}

void ringing()
{
    // Slow ramp with 5 GHz ringing steeper than the ramp itself
    test::Trapezoid wave;
    wave.rise = wave.fall = 2e-9;
    wave.width = 1e-9;
    wave.period = 6e-9;
    test::Samples samples = test::sample(wave, 52e-9, 5e-12, 31);
    for (std::size_t i = 0; i < samples.time.size(); ++i)
        samples.value[i] += 0.05 * std::sin(2 * pi * 5e9 * samples.time[i]);
    Window window{2e-9, 50e-9};
    Waveform waveform{samples.time, samples.value};
    Levels levels = midpoint_levels(waveform, window);

    test::check(crossings(waveform, levels, Edge::rising, window).size() == 8,
                "ringing gives one rising edge a cycle");
    test::check(crossings(waveform, levels, Edge::falling, window).size() == 8,
                "ringing gives one falling edge a cycle");
    levels.hysteresis = 0;
    test::check(crossings(waveform, levels, Edge::rising, window).size() > 8,
                "ringing without hysteresis gives extra edges");
}

void falling_edges()
{
    test::Trapezoid wave;
    wave.delay = 0.25e-9;
    wave.width = 0.6e-9;
    test::Samples samples = test::sample(wave, 20e-9, wave.period / 50, 41);
    Measured edges = measure(samples, {1e-9, 19e-9});
    double first = wave.delay + wave.period + wave.rise + wave.width + 0.5 * wave.fall;
    test::near(edges.falling.front(), first, 1e-15, "first falling edge");
    test::check(edges.falling.size() == 9, "falling edge count");
}

void averages()
{
    test::Trapezoid wave;
    wave.low = -0.2;
    wave.high = 1.6;
    wave.rise = 0.2e-9;
    wave.fall = 0.4e-9;
    wave.width = 0.5e-9;
    test::Samples samples = test::sample(wave, 30e-9, wave.period / 50, 51);
    double want = (wave.high * (wave.width + 0.5 * (wave.rise + wave.fall)) +
                   wave.low * (wave.period - wave.width - 0.5 * (wave.rise + wave.fall))) /
                  wave.period;
    double got = time_average({samples.time, samples.value}, {3.13e-9, 3.13e-9 + 10 * wave.period});
    test::near(got, want, 1e-12, "trapezoid average");

    test::Samples sine_wave = sine(300e6, 0.1e-9, 40e-9, 52);
    got = time_average({sine_wave.time, sine_wave.value}, {2e-9, 2e-9 + 9 / 300e6});
    test::near(got, 0.9, 1e-4, "sine average");
}

}  // namespace

void edge_tests()
{
    test::run("trapezoid frequency", trapezoid_frequency);
    test::run("sine frequency", sine_frequency);
    test::run("duty both ways", duty_both_ways);
    test::run("delay and phase", delay_and_phase);
    test::run("phase near zero", phase_near_zero);
    test::run("ringing", ringing);
    test::run("falling edges", falling_edges);
    test::run("averages", averages);
    test::run("window errors", [] {
        test::Trapezoid wave;
        test::Samples samples = test::sample(wave, 10e-9, 40e-12, 61);
        Waveform waveform{samples.time, samples.value};
        test::fails([&] { midpoint_levels(waveform, {5e-9, 20e-9}); }, {"outside"},
                    "window past the run");
        test::fails([&] { mean_period({1e-9}); }, {"fewer than two"}, "one edge has no period");
    });
}
