// Test checks, synthetic waveforms and raw file writers
#pragma once

#include <functional>
#include <string>
#include <vector>

namespace test {

void check(bool ok, const std::string& name, const std::string& detail = "");
void near(double got, double want, double tolerance, const std::string& name);
// Passes when body throws and the message contains every piece
void fails(const std::function<void()>& body, const std::vector<std::string>& pieces,
           const std::string& name);
void run(const std::string& name, const std::function<void()>& body);
int report();

std::string scratch(const std::string& file);

struct Samples {
    std::vector<double> time;
    std::vector<double> value;
};

// Simulator-like steps: 0.3 to 1.7 of step at random, landing exactly on
// every breakpoint
std::vector<double> time_grid(double stop, double step, std::vector<double> breakpoints,
                              unsigned seed);

struct Trapezoid {
    double low = 0, high = 1.8;
    double delay = 0, rise = 50e-12, fall = 50e-12, width = 1e-9, period = 2e-9;

    double at(double t) const;
    std::vector<double> breakpoints(double stop) const;
    double rising_mid(int k) const { return delay + k * period + 0.5 * rise; }
    double duty() const { return (0.5 * rise + width + 0.5 * fall) / period; }
};

Samples sample(const Trapezoid& wave, double stop, double step, unsigned seed);

// Pulse of fixed width after every edge, ramps of rise on both sides
Samples pulse_train(const std::vector<double>& edges, double width, double rise,
                    const std::vector<double>& time);

struct Column {
    std::string name;
    std::string type;
    std::vector<double> value;
};

std::string raw_header(const std::string& plot, const std::string& flags,
                       const std::vector<Column>& columns, const std::string& points_text,
                       bool binary);
std::string binary_raw(const std::string& plot, const std::vector<Column>& columns);
std::string ascii_raw(const std::string& plot, const std::vector<Column>& columns);
void write_file(const std::string& path, const std::string& text);

}  // namespace test

void raw_tests();
void edge_tests();
void lock_tests();
void linearity_tests();
void jitter_tests();
void tool_tests();
