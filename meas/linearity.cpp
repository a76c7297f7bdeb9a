#include "linearity.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace safiq {
namespace {

[[noreturn]] void fail(const std::string& path, const std::string& problem)
{
    throw std::runtime_error(path + ": " + problem);
}

bool parse_finite(const std::string& token, double& value)
{
    char* end = nullptr;
    errno = 0;
    value = std::strtod(token.c_str(), &end);
    return !token.empty() && end == token.c_str() + token.size() && errno == 0 &&
           std::isfinite(value);
}

}  // namespace

std::vector<double> read_code_phases(const std::string& path, int codes)
{
    if (codes < 2)
        throw std::runtime_error("code count must be at least 2");
    std::ifstream in(path, std::ios::binary);
    if (!in)
        fail(path, std::string("cannot open (") + std::strerror(errno) + ")");
    std::stringstream buffer;
    buffer << in.rdbuf();
    std::string text = buffer.str();
    if (text.empty())
        fail(path, "empty file");

    // A file cut inside its last number would still parse, so the final
    // newline is the only sign that the writer finished
    if (text.back() != '\n')
        fail(path, "truncated: the last line has no newline");

    std::vector<double> phase(codes, NAN);
    std::vector<int> line_of(codes, 0);
    std::istringstream lines(text);
    int number = 0;
    for (std::string line; std::getline(lines, line);) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.empty() || fields[0][0] == '#')
            continue;

        const std::string where = "line " + std::to_string(number) + ": ";
        if (fields.size() != 2)
            fail(path, where + "expected CODE PHASE_DEG, got '" + line.substr(0, 60) + "'");
        double code_value, phase_value;
        if (!parse_finite(fields[0], code_value) || code_value != std::floor(code_value) ||
            code_value < 0 || code_value >= codes)
            fail(path, where + "code '" + fields[0] + "' is not a whole number from 0 to " +
                           std::to_string(codes - 1));
        if (!parse_finite(fields[1], phase_value))
            fail(path, where + "phase '" + fields[1] + "' is not a number");

        int code = static_cast<int>(code_value);
        if (line_of[code])
            fail(path, where + "code " + std::to_string(code) + " given twice (first on line " +
                           std::to_string(line_of[code]) + ")");
        line_of[code] = number;
        phase[code] = phase_value;
    }

    std::string missing;
    int count = 0;
    for (int code = 0; code < codes; ++code)
        if (!line_of[code] && ++count <= 8)
            missing += (missing.empty() ? "" : ", ") + std::to_string(code);
    if (count)
        fail(path, std::to_string(count) + " of " + std::to_string(codes) +
                       " codes missing (" + missing + (count > 8 ? ", ..." : "") + ")");
    return phase;
}

Linearity interpolator_linearity(const std::vector<double>& phase_deg, double lsb_deg, int region)
{
    const int codes = static_cast<int>(phase_deg.size());
    if (codes < 2)
        throw std::runtime_error("fewer than two codes");
    if (!(lsb_deg > 0) || !std::isfinite(lsb_deg))
        throw std::runtime_error("LSB must be a positive number of degrees");
    if (region < 2 || codes % region != 0)
        throw std::runtime_error(std::to_string(codes) + " codes do not split into regions of " +
                                 std::to_string(region));

    Linearity result;

    // Unwrap into the nearest half cycle, then close the cycle one turn up
    result.unwrapped_deg.push_back(phase_deg[0]);
    for (int k = 1; k < codes; ++k) {
        double step = std::remainder(phase_deg[k] - phase_deg[k - 1], 360.0);
        result.steps_deg.push_back(step);
        result.unwrapped_deg.push_back(result.unwrapped_deg.back() + step);
    }
    result.steps_deg.push_back(phase_deg[0] + 360.0 - result.unwrapped_deg.back());

    // Monotonicity and DNL over every step, the wrap included
    result.monotonic = true;
    for (int k = 0; k < codes; ++k) {
        double step = result.steps_deg[k];
        if (!(step > 0))
            result.monotonic = false;
        double dnl = std::fabs(step / lsb_deg - 1);
        if (dnl > result.dnl_lsb) {
            result.dnl_lsb = dnl;
            result.dnl_code = k;
        }
    }

    // INL against a line of slope lsb through the mean
    double mean = 0;
    for (int k = 0; k < codes; ++k)
        mean += result.unwrapped_deg[k] - k * lsb_deg;
    mean /= codes;
    for (int k = 0; k < codes; ++k) {
        double inl = (result.unwrapped_deg[k] - k * lsb_deg - mean) / lsb_deg;
        result.inl_lsb.push_back(inl);
        if (std::fabs(inl) > result.worst_inl_lsb) {
            result.worst_inl_lsb = std::fabs(inl);
            result.inl_code = k;
        }
    }

    // Coarse regions
    for (int first = 0; first < codes; first += region) {
        int last = first + region - 1;
        double fine = result.unwrapped_deg[last] - result.unwrapped_deg[first];
        result.span_deg.push_back(fine * region / (region - 1));
        result.boundary_step_deg.push_back(result.steps_deg[last]);
    }
    return result;
}

}  // namespace safiq
