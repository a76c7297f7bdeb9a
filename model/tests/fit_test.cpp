#include <fstream>
#include <sstream>

#include "fit.hpp"
#include "support.hpp"

using safiq::Fit;
using safiq::parse_fit;
using safiq::read_fit;

namespace {

std::string text_of(const std::string& name)
{
    std::ifstream file(test::case_file(name));
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

// Line number of the first line starting with prefix
std::string line_of(const std::string& name, const std::string& prefix)
{
    std::istringstream text(text_of(name));
    std::string line;
    for (int number = 1; std::getline(text, line); ++number)
        if (line.rfind(prefix, 0) == 0)
            return name + ":" + std::to_string(number) + ":";
    return name + ": no line " + prefix;
}

std::string last_line_of(const std::string& name)
{
    std::istringstream text(text_of(name));
    std::string line;
    int number = 0, last = 0;
    while (std::getline(text, line)) {
        ++number;
        if (line.find_first_not_of(" \t") != std::string::npos)
            last = number;
    }
    return name + ":" + std::to_string(last) + ":";
}

void stand_in()
{
    Fit fit = read_fit(test::case_file("slow_curves.fit"));
    test::check(fit.corner == "ss", "stand-in corner");
    test::near(fit.vdd, 1.71, 1e-12, "stand-in vdd");
    for (int band = 0; band < 8; ++band)
        test::check(fit.bands[band].size() == 3, "stand-in band " + std::to_string(band) + " points");
    test::near(fit.bands[0][1].freq, 723e6, 1, "stand-in band 0 at the mid preset");
    test::near(fit.icp[3].down, 8.7872e-5, 1e-12, "stand-in icp 3 down");
    test::near(fit.preset[safiq::tap_low], 1.197, 1e-12, "stand-in low tap");
    test::near(fit.window_high, 1.51, 1e-12, "stand-in window top");
    test::check(!fit.noise, "stand-in has no noise lines");
    fit.require_all_bands();
}

void bad_files()
{
    auto path = [](const std::string& name) { return test::case_file(name); };
    test::fails([&] { read_fit(path("garbled.fit")); },
                {line_of("garbled.fit", "c1_f"), "'171p' in c1_f is not a number"}, "garbled file");
    test::fails([&] { read_fit(path("truncated.fit")); },
                {last_line_of("truncated.fit"), "band takes 3 fields, found 2"}, "truncated file");
    test::fails([&] { read_fit(path("no_end.fit")); },
                {last_line_of("no_end.fit"), "without 'end'"}, "file without end");
    test::fails([&] { read_fit(path("missing_key.fit")); }, {"missing_key.fit", "missing key 'r1_ohm'"},
                "missing key");
    test::fails([&] { read_fit(path("unknown_key.fit")); },
                {line_of("unknown_key.fit", "c3_f"), "unknown key 'c3_f'"}, "unknown key");
    test::fails([&] { read_fit(path("one_point_band.fit")); },
                {line_of("one_point_band.fit", "band 5"), "band 5 has only one point"},
                "band with one point");
    test::fails([&] { read_fit(path("absent.fit")); }, {"absent.fit", "cannot open"}, "missing file");
}

// The stand-in with one line changed, appended or removed
std::string edited(const std::string& find, const std::string& replace)
{
    std::string text = text_of("slow_curves.fit");
    std::size_t at = text.find(find);
    if (at == std::string::npos)
        throw std::runtime_error("edit target '" + find + "' not in the stand-in");
    return text.replace(at, find.size(), replace);
}

std::string noise_lines(int points)
{
    std::ostringstream text;
    text << "isf_kick_c 1e-15\nisf_qmax_c 40e-15\n";
    for (int i = 0; i < points; ++i)
        text << "isf_point " << double(i) / points << " 0.001\n";
    text << "ring_noise_a2_hz 4e-24 1e6\nring_nodes 12\nnoise_pump_a2_hz 1e-24\n"
         << "noise_vosc_v2_hz 1e-16 1e5\nnoise_bias_a2_hz 1e-25\n";
    return text.str();
}

void inline_cases()
{
    auto parse = [](const std::string& text) { return parse_fit(text, "edited.fit"); };
    test::fails([&] { parse(edited("r1_ohm 3.78e3\n", "r1_ohm 3.78e3\nr1_ohm 3.9e3\n")); },
                {"edited.fit:", "r1_ohm repeats line"}, "repeated key");
    test::fails([&] { parse(edited("vdd_v 1.71", "vdd_v 1.71V")); }, {"'1.71V' in vdd_v is not a number"},
                "unit suffix");
    test::fails([&] { parse(edited("ref_hz 50e6", "ref_hz 50MEG")); }, {"'50MEG' in ref_hz"},
                "SPICE suffix");
    test::fails([&] { parse(edited("band 3 1.5100 7.4542e+08", "band 3 1.5100 5.0e+08")); },
                {"band 3 frequency does not rise"}, "falling band curve");
    test::fails([&] { parse(edited("band 7 1.1800", "band 8 1.1800")); }, {"band 8 is outside 0 to 7"},
                "band out of range");
    test::fails([&] { parse(edited("icp 2 ", "icp 1 ")); }, {"icp code 1 given twice"}, "icp twice");
    test::fails([&] { parse(edited("preset_v low 1.197\n", "")); }, {"missing key 'preset_v low'"},
                "missing tap");
    test::fails([&] { parse(edited("window_v 1.18 1.51", "window_v 1.51 1.18")); },
                {"window_v high end"}, "window upside down");
    test::fails([&] { parse(edited("end\n", "end\nr1_ohm 1\n")); }, {"'r1_ohm' after 'end'"},
                "line after end");
    test::fails([&] { parse(edited("c2_f 4.7e-12", "c2_f -4.7e-12")); }, {"c2_f must be positive"},
                "negative capacitor");
}

void noise_group()
{
    auto parse = [](const std::string& text) { return parse_fit(text, "noise.fit"); };
    Fit fit = parse(edited("end\n", noise_lines(32) + "end\n"));
    test::check(fit.noise && fit.noise->isf_points.size() == 32 && fit.noise->nodes == 12,
                "noise lines read");
    test::fails([&] { parse(edited("end\n", noise_lines(19) + "end\n")); },
                {"isf_point has 19 lines, 20 to 50 needed"}, "too few ISF points");
    test::fails([&] { parse(edited("end\n", noise_lines(51) + "end\n")); },
                {"isf_point has 51 lines"}, "too many ISF points");
    std::string partial = noise_lines(32);
    partial = partial.substr(0, partial.find("ring_nodes"));
    test::fails([&] { parse(edited("end\n", partial + "end\n")); },
                {"noise lines are incomplete", "missing key"}, "incomplete noise lines");
}

void bands_needed()
{
    std::string text = text_of("slow_curves.fit");
    std::string without;
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);)
        if (line.rfind("band 4 ", 0) != 0)
            without += line + "\n";
    Fit fit = parse_fit(without, "bands.fit");
    test::check(!fit.has_band(4) && fit.has_band(3), "a band may be left out");
    test::fails([&] { fit.require_all_bands(); }, {"band 4 has no points"}, "all bands needed");
    fit.require_band(2);
    test::check(true, "one band needed");
}

}  // namespace

void fit_tests()
{
    test::run("stand-in fit", stand_in);
    test::run("bad fit files", bad_files);
    test::run("edited fit files", inline_cases);
    test::run("noise lines", noise_group);
    test::run("bands needed", bands_needed);
}
