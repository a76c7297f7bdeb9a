#include "fit.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace safiq {
namespace {

const std::set<std::string> noise_keys = {
    "isf_kick_c", "isf_qmax_c", "isf_point", "ring_noise_a2_hz", "ring_nodes",
    "noise_pump_a2_hz", "noise_vosc_v2_hz", "noise_bias_a2_hz"};

const std::set<std::string> repeated_keys = {"band", "icp", "preset_v", "isf_point"};

// Fields after the key
const std::map<std::string, int> field_counts = {
    {"corner", 1}, {"vdd_v", 1}, {"temp_c", 1}, {"ref_hz", 1}, {"band", 3}, {"icp", 3},
    {"pump_offset_c", 1}, {"pfd_reset_s", 1}, {"divider_delay_s", 1}, {"r1_ohm", 1},
    {"c1_f", 1}, {"gate_ohm", 1}, {"c2_f", 1}, {"ldo_pole_hz", 1}, {"ldo_gain", 1},
    {"ldo_rail_gain", 1}, {"preset_v", 2}, {"preset_tau_s", 1}, {"window_v", 2},
    {"isf_kick_c", 1}, {"isf_qmax_c", 1}, {"isf_point", 2},
    {"ring_noise_a2_hz", 2}, {"ring_nodes", 1}, {"noise_pump_a2_hz", 1},
    {"noise_vosc_v2_hz", 2}, {"noise_bias_a2_hz", 1}};

const std::vector<std::string> required_keys = {
    "corner", "vdd_v", "temp_c", "ref_hz", "band", "icp", "pump_offset_c", "pfd_reset_s",
    "divider_delay_s", "r1_ohm", "c1_f", "gate_ohm", "c2_f", "ldo_pole_hz", "ldo_gain",
    "ldo_rail_gain", "preset_v", "preset_tau_s", "window_v"};

class Parser {
public:
    explicit Parser(const std::string& source) : source_(source) {}

    [[noreturn]] void fail(int line, const std::string& message) const
    {
        throw std::runtime_error(source_ + ":" + std::to_string(line) + ": " + message);
    }

    [[noreturn]] void fail(const std::string& message) const
    {
        throw std::runtime_error(source_ + ": " + message);
    }

    double number(int line, const std::string& key, const std::string& text) const
    {
        const char* start = text.c_str();
        char* end = nullptr;
        errno = 0;
        double value = std::strtod(start, &end);
        if (end == start || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            fail(line, "'" + text + "' in " + key + " is not a number");
        return value;
    }

    int integer(int line, const std::string& key, const std::string& text, int low,
                int high) const
    {
        bool digits = !text.empty() &&
                      std::all_of(text.begin(), text.end(), [](char c) { return c >= '0' && c <= '9'; });
        if (!digits || text.size() > 6)
            fail(line, "'" + text + "' in " + key + " is not a whole number");
        int value = std::stoi(text);
        if (value < low || value > high)
            fail(line, key + " " + text + " is outside " + std::to_string(low) + " to " +
                           std::to_string(high));
        return value;
    }

    double positive(int line, const std::string& key, const std::string& text) const
    {
        double value = number(line, key, text);
        if (value <= 0)
            fail(line, key + " must be positive, got " + text);
        return value;
    }

    double non_negative(int line, const std::string& key, const std::string& text) const
    {
        double value = number(line, key, text);
        if (value < 0)
            fail(line, key + " must not be negative, got " + text);
        return value;
    }

private:
    std::string source_;
};

}  // namespace

void Fit::require_all_bands() const
{
    for (int band = 0; band < 8; ++band)
        require_band(band);
}

void Fit::require_band(int band) const
{
    if (band < 0 || band > 7)
        throw std::runtime_error("band " + std::to_string(band) + " is outside 0 to 7");
    if (!has_band(band))
        throw std::runtime_error(source + ": band " + std::to_string(band) +
                                 " has no points, and this command needs it");
}

Fit parse_fit(const std::string& text, const std::string& source)
{
    Parser parser(source);
    Fit fit;
    fit.source = source;

    std::map<std::string, int> first_line;
    std::map<int, int> band_first_line;
    std::set<int> icp_codes;
    std::set<std::string> taps;
    std::set<double> isf_fractions;
    RingNoise noise;
    bool ended = false;
    int line_number = 0;
    int last_content_line = 0;

    std::istringstream stream(text);
    std::string raw;
    while (std::getline(stream, raw)) {
        ++line_number;
        std::string line = raw.substr(0, raw.find('#'));
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.empty())
            continue;
        last_content_line = line_number;

        const std::string key = fields[0];
        if (ended)
            parser.fail(line_number, "'" + key + "' after 'end'");
        if (key == "end") {
            if (fields.size() != 1)
                parser.fail(line_number, "'end' takes no fields");
            ended = true;
            continue;
        }

        auto count = field_counts.find(key);
        if (count == field_counts.end())
            parser.fail(line_number, "unknown key '" + key + "'");
        int given = static_cast<int>(fields.size()) - 1;
        if (given != count->second)
            parser.fail(line_number, key + " takes " + std::to_string(count->second) +
                                         " fields, found " + std::to_string(given));
        if (!repeated_keys.count(key) && first_line.count(key))
            parser.fail(line_number, key + " repeats line " + std::to_string(first_line[key]));
        first_line.emplace(key, line_number);

        const std::string& a = fields[1];
        const std::string b = fields.size() > 2 ? fields[2] : "";
        const std::string c = fields.size() > 3 ? fields[3] : "";
        int n = line_number;

        if (key == "corner") {
            fit.corner = a;
        } else if (key == "vdd_v") {
            fit.vdd = parser.positive(n, key, a);
        } else if (key == "temp_c") {
            fit.temp_c = parser.number(n, key, a);
            if (fit.temp_c < -273.15)
                parser.fail(n, "temp_c is below absolute zero");
        } else if (key == "ref_hz") {
            fit.ref_hz = parser.positive(n, key, a);
        } else if (key == "band") {
            int band = parser.integer(n, key, a, 0, 7);
            band_first_line.emplace(band, n);
            CurvePoint point{parser.number(n, key, b), parser.positive(n, key, c)};
            auto& points = fit.bands[band];
            for (const CurvePoint& other : points)
                if (other.vctrl == point.vctrl)
                    parser.fail(n, "band " + a + " repeats vctrl " + b);
            points.push_back(point);
        } else if (key == "icp") {
            int code = parser.integer(n, key, a, 0, 3);
            if (!icp_codes.insert(code).second)
                parser.fail(n, "icp code " + a + " given twice");
            fit.icp[code] = {parser.positive(n, key, b), parser.positive(n, key, c)};
        } else if (key == "pump_offset_c") {
            fit.pump_offset_charge = parser.number(n, key, a);
        } else if (key == "pfd_reset_s") {
            fit.pfd_reset = parser.positive(n, key, a);
        } else if (key == "divider_delay_s") {
            fit.divider_delay = parser.non_negative(n, key, a);
        } else if (key == "r1_ohm") {
            fit.r1 = parser.positive(n, key, a);
        } else if (key == "c1_f") {
            fit.c1 = parser.positive(n, key, a);
        } else if (key == "gate_ohm") {
            fit.gate_r = parser.non_negative(n, key, a);
        } else if (key == "c2_f") {
            fit.c2 = parser.positive(n, key, a);
        } else if (key == "ldo_pole_hz") {
            fit.ldo_pole_hz = parser.positive(n, key, a);
        } else if (key == "ldo_gain") {
            fit.ldo_gain = parser.positive(n, key, a);
        } else if (key == "ldo_rail_gain") {
            fit.ldo_rail_gain = parser.number(n, key, a);
        } else if (key == "preset_v") {
            int tap;
            if (a == "mid")
                tap = tap_mid;
            else if (a == "high")
                tap = tap_high;
            else if (a == "low")
                tap = tap_low;
            else
                parser.fail(n, "preset_v tap '" + a + "' is not mid, high or low");
            if (!taps.insert(a).second)
                parser.fail(n, "preset_v " + a + " given twice");
            fit.preset[tap] = parser.positive(n, key, b);
        } else if (key == "preset_tau_s") {
            fit.preset_tau = parser.positive(n, key, a);
        } else if (key == "window_v") {
            fit.window_low = parser.number(n, key, a);
            fit.window_high = parser.number(n, key, b);
            if (fit.window_high <= fit.window_low)
                parser.fail(n, "window_v high end " + b + " is not above the low end " + a);
        } else if (key == "isf_kick_c") {
            noise.kick_charge = parser.positive(n, key, a);
        } else if (key == "isf_qmax_c") {
            noise.swing_charge = parser.positive(n, key, a);
        } else if (key == "isf_point") {
            double fraction = parser.number(n, key, a);
            if (fraction < 0 || fraction >= 1)
                parser.fail(n, "isf_point fraction " + a + " is outside 0 to 1");
            if (!isf_fractions.insert(fraction).second)
                parser.fail(n, "isf_point fraction " + a + " given twice");
            noise.isf_points.push_back({fraction, parser.number(n, key, b)});
        } else if (key == "ring_noise_a2_hz") {
            noise.node_white = parser.positive(n, key, a);
            noise.node_corner = parser.non_negative(n, key, b);
        } else if (key == "ring_nodes") {
            noise.nodes = parser.integer(n, key, a, 1, 1000);
        } else if (key == "noise_pump_a2_hz") {
            noise.pump_white = parser.non_negative(n, key, a);
        } else if (key == "noise_vosc_v2_hz") {
            noise.vosc_white = parser.non_negative(n, key, a);
            noise.vosc_corner = parser.non_negative(n, key, b);
        } else if (key == "noise_bias_a2_hz") {
            noise.bias_white = parser.non_negative(n, key, a);
        }
    }

    if (!ended)
        parser.fail(last_content_line > 0 ? last_content_line : 1,
                    "file ends without 'end' (truncated?)");

    for (const std::string& key : required_keys)
        if (!first_line.count(key))
            parser.fail("missing key '" + key + "'");
    for (int code = 0; code < 4; ++code)
        if (!icp_codes.count(code))
            parser.fail("missing key 'icp " + std::to_string(code) + "'");
    for (const char* tap : {"mid", "high", "low"})
        if (!taps.count(tap))
            parser.fail("missing key 'preset_v " + std::string(tap) + "'");

    // Sort and check the bands
    for (int band = 0; band < 8; ++band) {
        auto& points = fit.bands[band];
        if (points.empty())
            continue;
        int line = band_first_line[band];
        if (points.size() < 2)
            parser.fail(line, "band " + std::to_string(band) + " has only one point, two needed");
        std::sort(points.begin(), points.end(),
                  [](const CurvePoint& x, const CurvePoint& y) { return x.vctrl < y.vctrl; });
        for (std::size_t i = 1; i < points.size(); ++i)
            if (points[i].freq <= points[i - 1].freq)
                parser.fail(line, "band " + std::to_string(band) +
                                      " frequency does not rise with vctrl");
    }

    // Noise lines, all or none
    std::vector<std::string> present, absent;
    for (const std::string& key : noise_keys)
        (first_line.count(key) ? present : absent).push_back(key);
    if (!present.empty()) {
        if (!absent.empty())
            parser.fail("noise lines are incomplete, missing key '" + absent.front() + "'");
        std::size_t points = noise.isf_points.size();
        if (points < 20 || points > 50)
            parser.fail(first_line["isf_point"],
                        "isf_point has " + std::to_string(points) + " lines, 20 to 50 needed");
        std::sort(noise.isf_points.begin(), noise.isf_points.end());
        fit.noise = noise;
    }
    return fit;
}

Fit read_fit(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open fit file");
    std::ostringstream text;
    text << file.rdbuf();
    if (file.bad())
        throw std::runtime_error(path + ": read error");
    return parse_fit(text.str(), path);
}

}  // namespace safiq
