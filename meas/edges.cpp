#include "edges.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace safiq {
namespace {

double interpolate(const Waveform& wave, std::size_t i, double t)
{
    double t0 = wave.time[i], t1 = wave.time[i + 1];
    if (t1 == t0)
        return wave.value[i + 1];
    return wave.value[i] + (wave.value[i + 1] - wave.value[i]) * (t - t0) / (t1 - t0);
}

}  // namespace

void check_window(const Waveform& wave, Window window)
{
    if (wave.time.size() != wave.value.size() || wave.time.size() < 2)
        throw std::runtime_error("waveform has fewer than two samples");
    if (!(window.to > window.from))
        throw std::runtime_error("window end is not after its start");
    double slack = 1e-9 * (wave.time.back() - wave.time.front());
    if (window.from < wave.time.front() - slack || window.to > wave.time.back() + slack)
        throw std::runtime_error("window reaches outside the simulated time");
}

Levels midpoint_levels(const Waveform& wave, Window window)
{
    check_window(wave, window);
    double low = INFINITY, high = -INFINITY;
    for (std::size_t i = 0; i < wave.time.size(); ++i)
        if (wave.time[i] >= window.from && wave.time[i] <= window.to) {
            low = std::min(low, wave.value[i]);
            high = std::max(high, wave.value[i]);
        }
    if (!(high >= low))
        throw std::runtime_error("no samples inside the window");
    return {0.5 * (low + high), 0.05 * (high - low)};
}

std::vector<double> crossings(const Waveform& wave, Levels levels, Edge edge, Window window)
{
    check_window(wave, window);
    const double sign = edge == Edge::rising ? 1.0 : -1.0;
    const double threshold = sign * levels.threshold;
    const double band = std::fabs(levels.hysteresis);

    // Falling edges are rising edges of the negated waveform. An edge is
    // counted once the signal leaves the band on the far side, and its time
    // is the last threshold crossing before that, so ringing gives one edge.
    std::vector<double> edges;
    bool armed = false;
    double candidate = NAN;
    for (std::size_t i = 0; i + 1 < wave.time.size(); ++i) {
        double v0 = sign * wave.value[i], v1 = sign * wave.value[i + 1];
        if (v0 < threshold - band) {
            armed = true;
            candidate = NAN;
        }
        if (!armed)
            continue;
        if (v0 < threshold && v1 >= threshold) {
            double t0 = wave.time[i], t1 = wave.time[i + 1];
            candidate = t0 + (t1 - t0) * (threshold - v0) / (v1 - v0);
        }
        if (v1 > threshold + band && !std::isnan(candidate)) {
            if (candidate >= window.from && candidate <= window.to)
                edges.push_back(candidate);
            armed = false;
            candidate = NAN;
        }
    }
    return edges;
}

double mean_period(const std::vector<double>& rising)
{
    if (rising.size() < 2)
        throw std::runtime_error("fewer than two rising edges in the window");
    return (rising.back() - rising.front()) / static_cast<double>(rising.size() - 1);
}

double duty_cycle(const std::vector<double>& rising, const std::vector<double>& falling)
{
    double high = 0, total = 0;
    for (std::size_t i = 0; i + 1 < rising.size(); ++i) {
        auto fall = std::upper_bound(falling.begin(), falling.end(), rising[i]);
        if (fall == falling.end() || *fall >= rising[i + 1])
            continue;
        high += *fall - rising[i];
        total += rising[i + 1] - rising[i];
    }
    if (total <= 0)
        throw std::runtime_error("no complete cycle in the window");
    return high / total;
}

double phase_degrees(const std::vector<double>& rising_a, const std::vector<double>& rising_b)
{
    double period = mean_period(rising_a);
    std::vector<double> delays;
    for (double t : rising_b) {
        auto after = std::upper_bound(rising_a.begin(), rising_a.end(), t);
        if (after == rising_a.begin())
            continue;
        delays.push_back(t - *(after - 1));
    }
    if (delays.empty())
        throw std::runtime_error("no B edge follows an A edge in the window");

    // Unwrap against the first delay so that a phase jittering around 0/360
    // does not average to 180
    double sum = 0;
    for (double delay : delays) {
        if (delay - delays[0] > 0.5 * period)
            delay -= period;
        else if (delays[0] - delay > 0.5 * period)
            delay += period;
        sum += delay;
    }
    double degrees = 360.0 * sum / static_cast<double>(delays.size()) / period;
    degrees = std::fmod(degrees, 360.0);
    return degrees < 0 ? degrees + 360.0 : degrees;
}

double time_average(const Waveform& wave, Window window)
{
    check_window(wave, window);
    const std::vector<double>& t = wave.time;
    double from = std::max(window.from, t.front());
    double to = std::min(window.to, t.back());
    if (!(to > from))
        throw std::runtime_error("window has zero length inside the simulated time");

    double area = 0;
    for (std::size_t i = 0; i + 1 < t.size(); ++i) {
        double a = std::max(t[i], from), b = std::min(t[i + 1], to);
        if (b <= a)
            continue;
        area += 0.5 * (interpolate(wave, i, a) + interpolate(wave, i, b)) * (b - a);
    }
    return area / (to - from);
}

}  // namespace safiq
