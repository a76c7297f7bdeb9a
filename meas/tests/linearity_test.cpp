#include <algorithm>
#include <cmath>
#include <fstream>
#include <numeric>
#include <random>
#include <sstream>

#include "linearity.hpp"
#include "support.hpp"

using namespace safiq;

namespace {

const double pi = 3.14159265358979323846;
const int codes = 72;
const double lsb = 5;

// Phase per code from the step list, starting at start and wrapped into 0..360
std::vector<double> from_steps(const std::vector<double>& steps, double start = 137)
{
    std::vector<double> phase;
    double unwrapped = start;
    for (int k = 0; k < codes; ++k) {
        phase.push_back(std::fmod(unwrapped, 360.0));
        unwrapped += steps[k];
    }
    return phase;
}

// Phase per code from an INL profile in degrees
std::vector<double> from_profile(const std::vector<double>& error, double start = 137)
{
    std::vector<double> phase;
    for (int k = 0; k < codes; ++k)
        phase.push_back(std::fmod(start + lsb * k + error[k] + 720.0, 360.0));
    return phase;
}

// Ideal steps with extra degrees added at the codes given
std::vector<double> steps_with(const std::vector<std::pair<int, double>>& extra)
{
    std::vector<double> steps(codes, lsb);
    for (const auto& [code, degrees] : extra)
        steps[code] += degrees;
    return steps;
}

void bow()
{
    // 6 cos + 2 cos(2x) peaks at +8 degrees on code 0, its trough is -4.25
    std::vector<double> error;
    for (int k = 0; k < codes; ++k) {
        double angle = 2 * pi * k / codes;
        error.push_back(6 * std::cos(angle) + 2 * std::cos(2 * angle));
    }
    Linearity result = interpolator_linearity(from_profile(error), lsb, 12);
    test::near(result.worst_inl_lsb, 1.6, 1e-9, "bow INL");
    test::check(result.inl_code == 0, "bow INL code", std::to_string(result.inl_code));
    test::check(result.monotonic, "bow is monotonic");
    test::near(result.inl_lsb[36], -4.0 / lsb, 1e-9, "bow INL sign at code 36");

    // Largest slope of the bow, between codes 8 and 9 and between 63 and 64
    double largest = 0;
    for (int k = 0; k < codes; ++k)
        largest = std::max(largest, std::fabs(error[(k + 1) % codes] - error[k]) / lsb);
    test::near(result.dnl_lsb, largest, 1e-9, "bow DNL");

    std::vector<double> negated(error);
    for (double& value : negated)
        value = -value;
    test::near(interpolator_linearity(from_profile(negated), lsb, 12).worst_inl_lsb, 1.6, 1e-9,
               "negated bow INL");
}

void one_large_step()
{
    // 9 degrees from code 30 to 31, paid back by eight steps of 4.5 from code 60.
    // INL is +4 from code 31 to 60 against a mean of 134/72.
    std::vector<std::pair<int, double>> extra{{30, 4}};
    for (int k = 60; k < 68; ++k)
        extra.push_back({k, -0.5});
    Linearity result = interpolator_linearity(from_steps(steps_with(extra)), lsb, 12);
    test::near(result.dnl_lsb, 0.8, 1e-9, "large step DNL");
    test::check(result.dnl_code == 30, "large step DNL code", std::to_string(result.dnl_code));
    test::near(result.worst_inl_lsb, (4 - 134.0 / 72) / lsb, 1e-9, "large step INL");
    test::check(result.inl_code == 31, "large step INL code", std::to_string(result.inl_code));
    test::near(result.inl_lsb[0], -134.0 / 72 / lsb, 1e-9, "large step INL sign at code 0");
    test::check(result.monotonic, "large step is monotonic");
}

void dnl_both_orders()
{
    struct Case {
        std::string name;
        std::vector<std::pair<int, double>> extra;
        int code;
    };
    for (const Case& item : {Case{"worst first", {{20, 4.5}, {50, -3}, {5, -1.5}}, 20},
                             Case{"worst last", {{20, -3}, {50, 4.5}, {5, -1.5}}, 50},
                             Case{"worst step short", {{20, -4.5}, {50, 3}, {65, 1.5}}, 20},
                             Case{"worst at the wrap", {{71, 4.5}, {0, -3}, {5, -1.5}}, 71}}) {
        Linearity result = interpolator_linearity(from_steps(steps_with(item.extra)), lsb, 12);
        test::near(result.dnl_lsb, 0.9, 1e-9, "DNL " + item.name);
        test::check(result.dnl_code == item.code, "DNL code " + item.name,
                    std::to_string(result.dnl_code));
        test::check(result.monotonic, "monotonic " + item.name);
    }
}

// Raised-cosine bumps six codes wide on each side, each summing to height x 6
std::vector<double> bumps(double first, int first_code, double second, int second_code)
{
    std::vector<double> error(codes, 0.0);
    for (int j = -6; j <= 6; ++j) {
        double shape = 0.5 * (1 + std::cos(pi * j / 6));
        error[first_code + j] += first * shape;
        error[second_code + j] += second * shape;
    }
    return error;
}

void inl_both_orders()
{
    // Mean (7 - 5) x 6 / 72 = 1/6, so the larger bump reads 6.8333 degrees
    Linearity first = interpolator_linearity(from_profile(bumps(7, 15, -5, 50)), lsb, 12);
    test::near(first.worst_inl_lsb, (7 - 1.0 / 6) / lsb, 1e-9, "INL worst first");
    test::check(first.inl_code == 15, "INL code worst first", std::to_string(first.inl_code));

    Linearity last = interpolator_linearity(from_profile(bumps(5, 15, -7, 50)), lsb, 12);
    test::near(last.worst_inl_lsb, (7 - 1.0 / 6) / lsb, 1e-9, "INL worst last");
    test::check(last.inl_code == 50, "INL code worst last", std::to_string(last.inl_code));
    test::near(last.inl_lsb[50], -(7 - 1.0 / 6) / lsb, 1e-9, "INL sign worst last");
}

void not_monotonic()
{
    Linearity backwards = interpolator_linearity(
        from_steps(steps_with({{33, -6}, {40, 1}, {41, 1}, {42, 1}, {43, 1}, {44, 1}, {45, 1}})),
        lsb, 12);
    test::check(!backwards.monotonic, "step back is not monotonic");
    test::near(backwards.dnl_lsb, 1.2, 1e-9, "step back DNL");
    test::check(backwards.dnl_code == 33, "step back DNL code");

    std::vector<std::pair<int, double>> extra{{71, -5.5}};
    for (int k = 0; k < 11; ++k)
        extra.push_back({k, 0.5});
    Linearity wrap = interpolator_linearity(from_steps(steps_with(extra)), lsb, 12);
    test::check(!wrap.monotonic, "step back at the wrap is not monotonic");
    test::near(wrap.steps_deg[71], -0.5, 1e-9, "step back at the wrap");
    test::near(wrap.dnl_lsb, 1.1, 1e-9, "step back at the wrap DNL");
    test::check(wrap.dnl_code == 71, "step back at the wrap DNL code");

    Linearity flat = interpolator_linearity(from_steps(steps_with({{12, -5}, {13, 5}})), lsb, 12);
    test::check(!flat.monotonic, "a zero step is not monotonic");
}

void regions()
{
    // Region C holds 60 C + offset + f S / 12, so its span is S and the step
    // into region C + 1 is 60 - 11 S / 12 plus the offset change
    const std::vector<double> span{58, 62, 60, 59, 61, 57.5};
    const std::vector<double> offset{0, 1, -1, 0.5, 0, -0.5};
    std::vector<double> phase;
    for (int c = 0; c < 6; ++c)
        for (int f = 0; f < 12; ++f)
            phase.push_back(std::fmod(250 + 60 * c + offset[c] + f * span[c] / 12, 360.0));
    Linearity result = interpolator_linearity(phase, lsb, 12);

    const std::vector<double> boundary{7.8333333333, 1.1666666667, 6.5, 5.4166666667,
                                       3.5833333333, 7.7916666667};
    for (int c = 0; c < 6; ++c) {
        test::near(result.span_deg[c], span[c], 1e-9, "span of region " + std::to_string(c));
        test::near(result.boundary_step_deg[c], boundary[c], 1e-9,
                   "boundary step " + std::to_string(c));
    }
    test::near(result.dnl_lsb, 1 - 1.1666666667 / lsb, 1e-9, "region DNL");
    test::check(result.dnl_code == 23, "region DNL at the second boundary");

    // Six regions of 12 as twelve regions of 6
    Linearity fine = interpolator_linearity(phase, lsb, 6);
    test::check(fine.span_deg.size() == 12, "twelve regions of six");
    test::near(fine.span_deg[1], 58.0 / 2, 1e-9, "span of a six-code region");
    test::near(fine.boundary_step_deg[1], 7.8333333333, 1e-9, "boundary of a six-code region");
}

void wrapping()
{
    std::vector<double> error = bumps(3, 20, -2, 44);
    Linearity base = interpolator_linearity(from_profile(error, 0), lsb, 12);
    for (double start : {-170.0, 90.0, 359.0, 1000.0}) {
        std::vector<double> phase;
        for (int k = 0; k < codes; ++k)
            phase.push_back(start + lsb * k + error[k]);
        for (bool wrap : {false, true}) {
            std::vector<double> given(phase);
            if (wrap)
                for (double& value : given)
                    value = std::fmod(std::fmod(value, 360.0) + 360.0, 360.0);
            Linearity result = interpolator_linearity(given, lsb, 12);
            std::string name = "start " + std::to_string(static_cast<int>(start)) +
                               (wrap ? " wrapped" : " unwrapped");
            test::near(result.worst_inl_lsb, base.worst_inl_lsb, 1e-9, "INL " + name);
            test::near(result.dnl_lsb, base.dnl_lsb, 1e-9, "DNL " + name);
            test::near(result.boundary_step_deg[5], base.boundary_step_deg[5], 1e-9,
                       "wrap step " + name);
        }
    }
}

std::string table(const std::vector<double>& phase, const std::vector<int>& order)
{
    std::ostringstream text;
    text.precision(12);
    for (int code : order)
        text << code << " " << phase[code] << "\n";
    return text.str();
}

void code_files()
{
    std::vector<double> phase = from_profile(bumps(7, 15, -5, 50));
    std::vector<int> order(codes);
    std::iota(order.begin(), order.end(), 0);
    std::shuffle(order.begin(), order.end(), std::mt19937(5));

    std::string path = test::scratch("codes.txt");
    test::write_file(path, "# code phase\n\n" + table(phase, order));
    std::vector<double> read = read_code_phases(path, codes);
    double largest = 0;
    for (int k = 0; k < codes; ++k)
        largest = std::max(largest, std::fabs(read[k] - phase[k]));
    test::near(largest, 0, 1e-9, "code file read in any order");

    std::string text = table(phase, order);
    std::string crlf;
    for (char c : text)
        crlf += c == '\n' ? std::string("\r\n") : std::string(1, c);
    test::write_file(path, crlf);
    test::near(read_code_phases(path, codes)[40], phase[40], 1e-9, "code file with CRLF");

    struct Bad {
        std::string name, text;
        std::vector<std::string> pieces;
    };
    std::vector<int> short_order(order.begin(), order.begin() + 50);
    std::string full = table(phase, order);
    std::vector<Bad> cases{
        {"empty", "", {"empty file"}},
        {"cut inside a line", full.substr(0, full.size() - 4), {"truncated", "newline"}},
        {"cut after a line", table(phase, short_order), {"22 of 72 codes missing"}},
        {"missing code", table(phase, std::vector<int>(order.begin() + 1, order.end())),
         {"1 of 72 codes missing", std::to_string(order[0])}},
        {"duplicate", full + "17 85\n", {"code 17 given twice", "line 73"}},
        {"phase not a number", "3 12.5x\n", {"line 1", "phase '12.5x'"}},
        {"phase not finite", "3 nan\n", {"phase 'nan'"}},
        {"code not whole", "3.5 12\n", {"code '3.5'"}},
        {"code out of range", "72 12\n", {"code '72'", "0 to 71"}},
        {"negative code", "-1 12\n", {"code '-1'"}},
        {"one field", "5\n", {"expected CODE PHASE_DEG"}},
        {"three fields", "5 25 30\n", {"line 1", "expected CODE PHASE_DEG"}},
        {"binary", std::string("\x7f\x45\x4c\x46\x02\x01\n", 7), {"line 1"}},
    };
    for (const Bad& bad : cases) {
        std::string file = test::scratch("bad_codes.txt");
        test::write_file(file, bad.text);
        std::vector<std::string> pieces = bad.pieces;
        pieces.push_back(file);
        test::fails([&] { read_code_phases(file, codes); }, pieces, "code file " + bad.name);
    }

    std::string absent = test::scratch("absent_codes.txt");
    std::remove(absent.c_str());
    test::fails([&] { read_code_phases(absent, codes); }, {absent, "cannot open"},
                "code file missing");
}

}  // namespace

void linearity_tests()
{
    test::run("interpolator bow", bow);
    test::run("interpolator large step", one_large_step);
    test::run("DNL both orders", dnl_both_orders);
    test::run("INL both orders", inl_both_orders);
    test::run("interpolator not monotonic", not_monotonic);
    test::run("interpolator regions", regions);
    test::run("interpolator wrapping", wrapping);
    test::run("code files", code_files);
    test::run("region errors", [] {
        std::vector<double> phase = from_steps(steps_with({}));
        test::fails([&] { interpolator_linearity(phase, lsb, 7); }, {"72 codes", "regions of 7"},
                    "regions that do not divide the codes");
        test::fails([&] { interpolator_linearity(phase, 0, 12); }, {"LSB"}, "zero LSB");
    });
}
