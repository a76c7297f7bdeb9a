#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>

#include "raw.hpp"
#include "support.hpp"

using safiq::Plot;
using safiq::read_raw;
using test::Column;

namespace {

std::vector<Column> sample_columns(const std::string& node_name)
{
    std::vector<Column> columns = {
        {"time", "time", {}}, {node_name, "voltage", {}}, {"i(vdd)", "current", {}}};
    for (int p = 0; p < 7; ++p) {
        columns[0].value.push_back(p * 1e-9 + (p % 2) * 0.3e-9);
        columns[1].value.push_back(0.9 + 0.1 * p);
        columns[2].value.push_back(-1e-3 * (p + 1));
    }
    return columns;
}

bool same(const std::vector<double>& got, const std::vector<double>& want)
{
    return got == want;
}

void round_trip(const std::string& kind, const std::string& text)
{
    std::string path = test::scratch("round_trip_" + kind + ".raw");
    test::write_file(path, text);
    std::vector<Column> columns = sample_columns("v(xtop.vctrl)");
    Plot plot = read_raw(path);
    test::check(plot.points == 7 && plot.names.size() == 3, kind + " size");
    test::check(plot.name == "Transient Analysis", kind + " plot name", plot.name);
    test::check(same(plot.scale(), columns[0].value), kind + " time");
    test::check(same(plot.vector("xtop.vctrl"), columns[1].value), kind + " bare node name");
    test::check(same(plot.vector("V(XTOP.VCTRL)"), columns[1].value), kind + " v() upper case");
    test::check(same(plot.vector("vdd#branch"), columns[2].value), kind + " branch name");
    test::check(same(plot.vector("I(Vdd)"), columns[2].value), kind + " current name");
}

std::string cut(const std::string& text, const std::string& from, const std::string& to)
{
    std::size_t start = text.find(from);
    std::size_t end = text.find(to, start);
    return text.substr(0, start) + text.substr(end);
}

std::string replace(std::string text, const std::string& from, const std::string& to)
{
    text.replace(text.find(from), from.size(), to);
    return text;
}

void expect_failure(const std::string& name, const std::string& text,
                    const std::vector<std::string>& pieces, const std::string& plot = "",
                    const std::vector<std::string>& wanted = {})
{
    // Neutral file names, so the path never supplies an expected word
    static int count = 0;
    std::string path = test::scratch("fault_" + std::to_string(++count) + ".raw");
    test::write_file(path, text);
    std::vector<std::string> all = pieces;
    all.push_back(path);
    test::fails([&] { read_raw(path, plot, wanted); }, all, "raw " + name);
}

void real_ngspice_file()
{
    std::string deck = std::string(CASES_DIR) + "/rc_step.sp";
    std::string raw = test::scratch("rc_step.raw");
    std::string log = test::scratch("rc_step.log");
    std::remove(raw.c_str());
    std::string command = "ngspice -b -r '" + raw + "' '" + deck + "' > '" + log + "' 2>&1";
    int status = std::system(command.c_str());
    test::check(status == 0, "ngspice runs rc_step.sp", "exit status " + std::to_string(status) +
                                                            ", see " + log);
    if (status != 0)
        return;

    Plot plot = read_raw(raw);
    test::check(plot.points > 100, "ngspice raw point count");
    test::check(plot.find("xrc.mid") >= 0 && plot.find("v(xrc.mid)") >= 0,
                "ngspice subcircuit node name");
    test::check(plot.find("in") >= 0 && plot.find("i(vin)") >= 0, "ngspice node and current");
    test::check(plot.scale().back() >= 40e-9 * (1 - 1e-9), "ngspice stop time");

    // Capacitor node settles to the full pulse level within each half period
    const std::vector<double>& out = plot.vector("out");
    double highest = 0;
    for (double v : out)
        highest = std::max(highest, v);
    test::near(highest, 1.0, 0.01, "ngspice rc output level");
}

}  // namespace

void raw_tests()
{
    std::vector<Column> columns = sample_columns("v(xtop.vctrl)");
    std::string binary = test::binary_raw("Transient Analysis", columns);
    std::string ascii = test::ascii_raw("Transient Analysis", columns);

    test::run("binary round trip", [&] { round_trip("binary", binary); });
    test::run("ascii round trip", [&] { round_trip("ascii", ascii); });

    test::run("old node names", [&] {
        std::string path = test::scratch("old_names.raw");
        test::write_file(path, test::binary_raw("Transient Analysis", sample_columns("xtop.vctrl")));
        Plot plot = read_raw(path);
        test::check(same(plot.vector("v(xtop.vctrl)"), columns[1].value), "old name with v()");
        test::check(same(plot.vector("XTOP.VCTRL"), columns[1].value), "old name bare");
    });

    test::run("wanted vectors", [&] {
        std::string path = test::scratch("wanted.raw");
        test::write_file(path, binary);
        Plot plot = read_raw(path, "", {"xtop.vctrl"});
        test::check(same(plot.vector("xtop.vctrl"), columns[1].value) &&
                        plot.vector("i(vdd)").empty(),
                    "only wanted vectors kept");
    });

    test::run("several plots", [&] {
        std::vector<Column> point = {{"v(in)", "voltage", {1.5}}, {"v(out)", "voltage", {0.7}}};
        for (std::string kind : {"binary", "ascii"}) {
            std::string text = kind == "binary"
                                   ? test::binary_raw("Operating Point", point) + binary
                                   : test::ascii_raw("Operating Point", point) + ascii;
            std::string path = test::scratch("plots_" + kind + ".raw");
            test::write_file(path, text);
            Plot first = read_raw(path);
            test::check(first.name == "Operating Point" && first.vector("out")[0] == 0.7,
                        kind + " first plot by default");
            Plot second = read_raw(path, "transient");
            test::check(second.name == "Transient Analysis" &&
                            same(second.vector("xtop.vctrl"), columns[1].value),
                        kind + " named plot");
            test::fails([&] { read_raw(path, "AC Analysis"); }, {"no plot named", path},
                        kind + " missing plot");
        }
    });

    test::run("complex plot", [&] {
        std::vector<Column> ac = {{"frequency", "frequency", {}}, {"v(out)", "voltage", {}}};
        std::string text = test::raw_header("AC Analysis", "complex", ac, "2", true);
        for (double v : {1e3, 0.0, 0.5, -0.25, 1e6, 0.0, 0.1, -0.75}) {
            char bytes[8];
            std::memcpy(bytes, &v, 8);
            text.append(bytes, 8);
        }
        std::string path = test::scratch("complex.raw");
        test::write_file(path, text);
        Plot plot = read_raw(path);
        test::check(plot.complex && plot.scale() == std::vector<double>({1e3, 1e6}) &&
                        plot.vector("out") == std::vector<double>({0.5, 0.1}) &&
                        plot.imaginary[1] == std::vector<double>({-0.25, -0.75}),
                    "complex binary values");
    });

    test::run("interrupted run", [&] {
        std::string text = replace(binary, "No. Points: 7", "No. Points: 5");
        std::string path = test::scratch("interrupted.raw");
        test::write_file(path, text);
        Plot plot = read_raw(path);
        std::vector<double> want(columns[1].value.begin(), columns[1].value.begin() + 5);
        test::check(plot.points == 5 && same(plot.vector("xtop.vctrl"), want),
                    "longer data than declared reads declared points");
    });

    test::run("errors", [&] {
        expect_failure("truncated_binary", binary.substr(0, binary.size() - 8), {"truncated"});
        expect_failure("truncated_ascii", ascii.substr(0, ascii.size() - 60), {"truncated"});
        expect_failure("short_header", binary.substr(0, binary.find("\t2\ti(vdd)")),
                       {"header cut short"});
        expect_failure("no_binary_line", binary.substr(0, binary.find("Binary:")),
                       {"header cut short"});
        expect_failure("garbled_points", replace(binary, "No. Points: 7", "No. Points: 7x"),
                       {"No. Points"});
        expect_failure("word_points", replace(binary, "No. Points: 7", "No. Points: seven"),
                       {"No. Points"});
        expect_failure("no_variables", cut(binary, "Variables:\n", "Binary:"),
                       {"no Variables block"});
        expect_failure("unknown_flags", replace(binary, "Flags: real", "Flags: quaternion"),
                       {"unknown Flags"});
        expect_failure("bad_variable_line", replace(binary, "\t1\tv(xtop", "\t5\tv(xtop"),
                       {"bad Variables line"});
        expect_failure("ascii_bad_value", replace(ascii, "0.00000000000000000e+00", "0.0e+0x"),
                       {"bad value"});
        expect_failure("empty", "", {"empty file"});
        expect_failure("missing_vector", binary, {"no vector 'xtop.vref'"}, "", {"xtop.vref"});

        std::string missing = test::scratch("does_not_exist.raw");
        std::remove(missing.c_str());
        test::fails([&] { read_raw(missing); }, {"no such file", missing}, "raw missing file");
    });

    test::run("ngspice raw file", real_ngspice_file);
}
