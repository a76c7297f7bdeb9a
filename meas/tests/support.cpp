#include "support.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <random>
#include <sstream>

#include <unistd.h>

namespace test {
namespace {

int passed = 0;
int failed = 0;

}  // namespace

void check(bool ok, const std::string& name, const std::string& detail)
{
    if (ok) {
        ++passed;
        return;
    }
    ++failed;
    std::cout << "FAIL " << name << (detail.empty() ? "" : ": " + detail) << "\n";
}

void near(double got, double want, double tolerance, const std::string& name)
{
    std::ostringstream detail;
    detail.precision(12);
    detail << "got " << got << ", want " << want << " +/- " << tolerance;
    check(std::fabs(got - want) <= tolerance, name, detail.str());
}

void fails(const std::function<void()>& body, const std::vector<std::string>& pieces,
           const std::string& name)
{
    try {
        body();
    } catch (const std::exception& problem) {
        std::string message = problem.what();
        for (const std::string& piece : pieces)
            if (message.find(piece) == std::string::npos) {
                check(false, name, "message '" + message + "' lacks '" + piece + "'");
                return;
            }
        check(true, name);
        return;
    }
    check(false, name, "no error raised");
}

void run(const std::string& name, const std::function<void()>& body)
{
    try {
        body();
    } catch (const std::exception& problem) {
        check(false, name, std::string("unexpected exception: ") + problem.what());
    }
}

int report()
{
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}

// One folder a run, so that runs side by side do not share files
std::filesystem::path scratch_folder()
{
    static const std::filesystem::path folder = std::filesystem::temp_directory_path() / "meas" /
                                                ("test." + std::to_string(getpid()));
    return folder;
}

std::string scratch(const std::string& file)
{
    std::filesystem::create_directories(scratch_folder());
    return (scratch_folder() / file).string();
}

std::vector<double> time_grid(double stop, double step, std::vector<double> breakpoints,
                              unsigned seed)
{
    std::mt19937 random(seed);
    std::uniform_real_distribution<double> factor(0.3, 1.7);
    std::sort(breakpoints.begin(), breakpoints.end());
    std::vector<double> time{0.0};
    std::size_t next = 0;
    while (time.back() < stop) {
        double t = time.back() + step * factor(random);
        while (next < breakpoints.size() && breakpoints[next] <= time.back() * (1 + 1e-15))
            ++next;
        if (next < breakpoints.size() && breakpoints[next] < t)
            t = breakpoints[next];
        time.push_back(std::min(t, stop));
    }
    return time;
}

double Trapezoid::at(double t) const
{
    if (t < delay)
        return low;
    double phase = std::fmod(t - delay, period);
    double swing = high - low;
    if (phase < rise)
        return low + swing * phase / rise;
    if (phase < rise + width)
        return high;
    if (phase < rise + width + fall)
        return high - swing * (phase - rise - width) / fall;
    return low;
}

std::vector<double> Trapezoid::breakpoints(double stop) const
{
    std::vector<double> points;
    for (double start = delay; start < stop; start += period)
        for (double offset : {0.0, rise, rise + width, rise + width + fall})
            points.push_back(start + offset);
    return points;
}

Samples sample(const Trapezoid& wave, double stop, double step, unsigned seed)
{
    Samples samples;
    samples.time = time_grid(stop, step, wave.breakpoints(stop), seed);
    for (double t : samples.time)
        samples.value.push_back(wave.at(t));
    return samples;
}

Samples pulse_train(const std::vector<double>& edges, double width, double rise,
                    const std::vector<double>& time)
{
    Samples samples{time, {}};
    std::size_t next = 0;
    for (double t : time) {
        while (next + 1 < edges.size() && edges[next + 1] <= t)
            ++next;
        double value = 0;
        if (!edges.empty() && t >= edges[next]) {
            double since = t - edges[next];
            if (since < rise)
                value = since / rise;
            else if (since < rise + width)
                value = 1;
            else if (since < 2 * rise + width)
                value = 1 - (since - rise - width) / rise;
        }
        samples.value.push_back(1.8 * value);
    }
    return samples;
}

std::string raw_header(const std::string& plot, const std::string& flags,
                       const std::vector<Column>& columns, const std::string& points_text,
                       bool binary)
{
    std::ostringstream text;
    text << "Title: meas test\n"
         << "Date: Thu Jan  1 00:00:00  1970\n"
         << "Command: ngspice-45\n"
         << "Plotname: " << plot << "\n"
         << "Flags: " << flags << "\n"
         << "No. Variables: " << columns.size() << "\n"
         << "No. Points: " << points_text << "\n"
         << "Variables:\n";
    for (std::size_t i = 0; i < columns.size(); ++i)
        text << "\t" << i << "\t" << columns[i].name << "\t" << columns[i].type << "\n";
    text << (binary ? "Binary:\n" : "Values:\n");
    return text.str();
}

std::string binary_raw(const std::string& plot, const std::vector<Column>& columns)
{
    std::size_t points = columns[0].value.size();
    std::string text = raw_header(plot, "real", columns, std::to_string(points) + "     ", true);
    for (std::size_t p = 0; p < points; ++p)
        for (const Column& column : columns) {
            char bytes[8];
            std::memcpy(bytes, &column.value[p], 8);
            text.append(bytes, 8);
        }
    return text;
}

std::string ascii_raw(const std::string& plot, const std::vector<Column>& columns)
{
    std::size_t points = columns[0].value.size();
    std::ostringstream text;
    text << raw_header(plot, "real", columns, std::to_string(points), false);
    text.precision(17);
    text << std::scientific;
    for (std::size_t p = 0; p < points; ++p) {
        text << " " << p;
        for (const Column& column : columns)
            text << "\t" << column.value[p] << "\n";
        text << "\n";
    }
    return text.str();
}

void write_file(const std::string& path, const std::string& text)
{
    std::ofstream out(path, std::ios::binary | std::ios::trunc);
    out.write(text.data(), static_cast<std::streamsize>(text.size()));
}

}  // namespace test

int main()
{
    raw_tests();
    edge_tests();
    lock_tests();
    linearity_tests();
    jitter_tests();
    tool_tests();
    int status = test::report();
    if (status == 0)
        std::filesystem::remove_all(test::scratch_folder());
    else
        std::cout << "test files kept in " << test::scratch_folder().string() << "\n";
    return status;
}
