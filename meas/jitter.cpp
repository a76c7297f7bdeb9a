#include "jitter.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <complex>
#include <cstdio>
#include <stdexcept>
#include <string>

namespace safiq {
namespace {

const double pi = 3.14159265358979323846;

// Readings below this are a clean clock, not a spur
const double floor_dbc = -200;

std::string format(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.4g", value);
    return text;
}

void need_edges(const std::vector<double>& edges, std::size_t count)
{
    if (edges.size() < count)
        throw std::runtime_error(std::to_string(edges.size()) + " rising edges in the window, " +
                                 std::to_string(count) + " needed");
}

void remove_mean(std::vector<double>& values)
{
    double mean = 0;
    for (double value : values)
        mean += value;
    mean /= static_cast<double>(values.size());
    for (double& value : values)
        value -= mean;
}

double decibels(double ratio)
{
    return ratio > 0 ? std::max(floor_dbc, 20 * std::log10(ratio)) : floor_dbc;
}

// Least squares by normal equations, Gaussian elimination with pivoting
std::vector<double> solve(std::vector<std::vector<double>> matrix, std::vector<double> right)
{
    const std::size_t size = right.size();
    for (std::size_t column = 0; column < size; ++column) {
        std::size_t pivot = column;
        for (std::size_t row = column + 1; row < size; ++row)
            if (std::fabs(matrix[row][column]) > std::fabs(matrix[pivot][column]))
                pivot = row;
        if (!(std::fabs(matrix[pivot][column]) > 1e-9 * std::fabs(matrix[0][0])))
            throw std::runtime_error("the deviation fit is singular");
        std::swap(matrix[column], matrix[pivot]);
        std::swap(right[column], right[pivot]);
        for (std::size_t row = column + 1; row < size; ++row) {
            double factor = matrix[row][column] / matrix[column][column];
            for (std::size_t k = column; k < size; ++k)
                matrix[row][k] -= factor * matrix[column][k];
            right[row] -= factor * right[column];
        }
    }
    std::vector<double> solution(size);
    for (std::size_t row = size; row-- > 0;) {
        double sum = right[row];
        for (std::size_t k = row + 1; k < size; ++k)
            sum -= matrix[row][k] * solution[k];
        solution[row] = sum / matrix[row][row];
    }
    return solution;
}

// Integral of v(t) exp(-j omega (t - origin)) over one linear segment. Below
// |omega h| = 0.1 the closed form loses digits, so a series is used there.
std::complex<double> segment(double a, double b, double value_a, double value_b, double omega,
                             double origin)
{
    const double h = b - a;
    const std::complex<double> c(0, -omega * h);
    std::complex<double> mean, moment;
    if (std::abs(c) < 0.1) {
        std::complex<double> power = 1;
        double factorial = 1;
        for (int n = 0; n < 9; ++n) {
            mean += power / (factorial * (n + 1));
            moment += power / (factorial * (n + 2));
            power *= c;
            factorial *= n + 1;
        }
    } else {
        std::complex<double> e = std::exp(c);
        mean = (e - 1.0) / c;
        moment = (e * (c - 1.0) + 1.0) / (c * c);
    }
    std::complex<double> turn = std::polar(1.0, -omega * (a - origin));
    return h * turn * (value_a * mean + (value_b - value_a) * moment);
}

}  // namespace

std::vector<double> deviation_from_line(const std::vector<double>& edges)
{
    need_edges(edges, 3);
    const double count = static_cast<double>(edges.size());
    const double middle = 0.5 * (count - 1);
    double mean = 0;
    for (double t : edges)
        mean += t - edges[0];
    mean /= count;

    double covariance = 0, variance = 0;
    for (std::size_t k = 0; k < edges.size(); ++k) {
        covariance += (k - middle) * (edges[k] - edges[0] - mean);
        variance += (k - middle) * (k - middle);
    }
    double slope = covariance / variance;

    std::vector<double> deviation;
    for (std::size_t k = 0; k < edges.size(); ++k)
        deviation.push_back(edges[k] - edges[0] - mean - slope * (k - middle));
    return deviation;
}

std::vector<double> deviation_from_period(const std::vector<double>& edges, double period)
{
    need_edges(edges, 3);
    if (!(period > 0) || !std::isfinite(period))
        throw std::runtime_error("the period must be positive");
    std::vector<double> deviation;
    for (std::size_t k = 0; k < edges.size(); ++k)
        deviation.push_back(edges[k] - edges[0] - period * static_cast<double>(k));
    remove_mean(deviation);
    return deviation;
}

std::vector<double> deviation_from_reference(const std::vector<double>& edges,
                                             const std::vector<double>& reference, int ratio)
{
    if (ratio < 1)
        throw std::runtime_error("the ratio must be a positive whole number");
    if (reference.size() < 2)
        throw std::runtime_error(std::to_string(reference.size()) +
                                 " reference edges in the window, 2 needed");

    std::vector<double> ideal;
    for (std::size_t j = 0; j + 1 < reference.size(); ++j) {
        double step = (reference[j + 1] - reference[j]) / ratio;
        for (int i = 0; i < ratio; ++i)
            ideal.push_back(reference[j] + i * step);
    }
    ideal.push_back(reference.back());

    // The first edge takes the nearest ideal edge, the rest follow in order
    const std::size_t end = reference.size() - 1;
    const double half = 0.5 * (reference[1] - reference[0]) / ratio;
    const double last = ideal.back() + 0.5 * (reference[end] - reference[end - 1]) / ratio;
    auto first = std::lower_bound(edges.begin(), edges.end(), ideal.front() - half);
    std::vector<double> deviation;
    if (first != edges.end()) {
        auto nearest = std::lower_bound(ideal.begin(), ideal.end(), *first);
        if (nearest == ideal.end() ||
            (nearest != ideal.begin() && *first - nearest[-1] < *nearest - *first))
            --nearest;
        std::size_t index = static_cast<std::size_t>(nearest - ideal.begin());
        for (auto edge = first; edge != edges.end() && index < ideal.size() && *edge <= last;
             ++edge, ++index)
            deviation.push_back(*edge - ideal[index]);
    }
    if (deviation.size() < 3)
        throw std::runtime_error(std::to_string(deviation.size()) +
                                 " edges fall between the reference edges, 3 needed");
    remove_mean(deviation);
    return deviation;
}

Jitter jitter(const std::vector<double>& deviation)
{
    need_edges(deviation, 3);
    Jitter result;
    result.edges = deviation.size();
    auto [low, high] = std::minmax_element(deviation.begin(), deviation.end());
    result.peak_to_peak = *high - *low;
    double sum = 0;
    for (double value : deviation)
        sum += value * value;
    result.rms = std::sqrt(sum / static_cast<double>(deviation.size()));
    return result;
}

Sidebands spur_from_edges(const std::vector<double>& rising, double fundamental, double offset)
{
    if (!(fundamental > 0) || !(offset > 0) || !(offset < 0.5 * fundamental))
        throw std::runtime_error("the offset must lie between 0 and half the fundamental");
    need_edges(rising, 8);
    const double period = 1 / fundamental;
    for (std::size_t k = 0; k + 1 < rising.size(); ++k) {
        double interval = rising[k + 1] - rising[k];
        if (interval < 0.5 * period || interval > 1.5 * period)
            throw std::runtime_error(
                "rising edges " + format(1e12 * interval) + " ps apart at " +
                format(1e9 * rising[k]) + " ns, not one period of the fundamental (" +
                format(1e12 * period) + " ps)");
    }
    const double length = period * static_cast<double>(rising.size() - 1);
    if (length * offset < 1)
        throw std::runtime_error("the edges span " + format(1e9 * length) +
                                 " ns, less than one period of the offset");

    // Fit a line and every harmonic of the offset below half the fundamental,
    // with at least two edges per unknown. The harmonics are fitted because
    // they leak into the first one through the line when the window holds
    // few periods.
    const std::size_t count = rising.size();
    std::size_t harmonics = 0;
    while ((harmonics + 1) * offset < 0.5 * fundamental * (1 - 1e-9) &&
           2 * (2 * harmonics + 4) <= count)
        ++harmonics;
    const std::size_t size = 2 + 2 * harmonics;

    std::vector<std::vector<double>> normal(size, std::vector<double>(size, 0.0));
    std::vector<double> right(size, 0.0), basis(size);
    for (std::size_t k = 0; k < count; ++k) {
        double time = period * static_cast<double>(k);
        basis[0] = 1;
        basis[1] = 2.0 * static_cast<double>(k) / static_cast<double>(count - 1) - 1;
        for (std::size_t h = 1; h <= harmonics; ++h) {
            double angle = 2 * pi * offset * static_cast<double>(h) * time;
            basis[2 * h] = std::cos(angle);
            basis[2 * h + 1] = std::sin(angle);
        }
        double deviation = rising[k] - rising[0] - time;
        for (std::size_t i = 0; i < size; ++i) {
            right[i] += basis[i] * deviation;
            for (std::size_t j = 0; j < size; ++j)
                normal[i][j] += basis[i] * basis[j];
        }
    }
    std::vector<double> fit = solve(normal, right);
    double beta = 2 * pi * fundamental * std::hypot(fit[2], fit[3]);
    double level = decibels(beta / 2);
    return {level, level};
}

Sidebands spur_from_waveform(const Waveform& wave, Window window, double fundamental,
                             double offset)
{
    if (!(fundamental > 0) || !(offset > 0) || !(offset < 0.5 * fundamental))
        throw std::runtime_error("the offset must lie between 0 and half the fundamental");
    check_window(wave, window);
    const double length = window.to - window.from;
    if (length * offset < 5)
        throw std::runtime_error("the window holds " + format(length * offset) +
                                 " periods of the offset, the dft method needs 5");

    // The window is a sum of cosines, so each bin is a sum of plain transforms
    const std::array<double, 7> weight{-0.01168 / 2, 0.14128 / 2, -0.48829 / 2, 0.35875,
                                       -0.48829 / 2, 0.14128 / 2, -0.01168 / 2};
    const std::array<double, 3> bins{fundamental - offset, fundamental, fundamental + offset};
    std::array<double, 21> omega{};
    for (std::size_t b = 0; b < 3; ++b)
        for (int m = -3; m <= 3; ++m)
            omega[7 * b + m + 3] = 2 * pi * (bins[b] - m / length);

    std::array<std::complex<double>, 21> sum{};
    const std::vector<double>& t = wave.time;
    const std::vector<double>& v = wave.value;
    for (std::size_t i = 0; i + 1 < t.size(); ++i) {
        double a = std::max(t[i], window.from), b = std::min(t[i + 1], window.to);
        if (!(b > a))
            continue;
        double slope = (v[i + 1] - v[i]) / (t[i + 1] - t[i]);
        double value_a = v[i] + slope * (a - t[i]), value_b = v[i] + slope * (b - t[i]);
        for (std::size_t f = 0; f < omega.size(); ++f)
            sum[f] += segment(a, b, value_a, value_b, omega[f], window.from);
    }

    std::array<double, 3> magnitude{};
    for (std::size_t b = 0; b < 3; ++b) {
        std::complex<double> total;
        for (std::size_t m = 0; m < 7; ++m)
            total += weight[m] * sum[7 * b + m];
        magnitude[b] = std::abs(total);
    }
    if (!(magnitude[1] > 0))
        throw std::runtime_error("no carrier at the fundamental");
    return {decibels(magnitude[0] / magnitude[1]), decibels(magnitude[2] / magnitude[1])};
}

}  // namespace safiq
