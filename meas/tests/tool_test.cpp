#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>

#include "support.hpp"

namespace {

struct Output {
    int status = -1;
    std::string out, err;
    std::multimap<std::string, double> values;

    double value(const std::string& name) const
    {
        auto found = values.find(name);
        return found == values.end() ? NAN : found->second;
    }
};

std::string slurp(const std::string& path)
{
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

Output tool(const std::string& arguments, const std::string& name)
{
    std::string out = test::scratch("tool.out"), err = test::scratch("tool.err");
    std::string command = std::string(MEAS_TOOL) + " " + arguments + " > " + out + " 2> " + err;
    std::remove(out.c_str());
    std::remove(err.c_str());
    Output result;
    int status = std::system(command.c_str());
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    result.out = slurp(out);
    result.err = slurp(err);

    // Sign-off reads stdout, so every line must be "name = number"
    static const std::regex line(R"(([A-Za-z0-9_.]+) = ([-+0-9.eE]+))");
    std::istringstream lines(result.out);
    bool clean = true;
    for (std::string text; std::getline(lines, text);) {
        std::smatch match;
        if (std::regex_match(text, match, line))
            result.values.emplace(match[1], std::stod(match[2]));
        else
            clean = false;
    }
    test::check(clean, name + " stdout format", result.out.substr(0, 200));
    return result;
}

std::string write_raw(const std::string& file, const std::vector<test::Column>& columns)
{
    std::string path = test::scratch(file);
    test::write_file(path, test::binary_raw("Transient Analysis", columns));
    return path;
}

void clock_commands()
{
    test::Trapezoid a, b;
    a.period = b.period = 2e-9;
    a.width = b.width = 0.55e-9;
    a.delay = 0.2e-9;
    b.delay = 0.2e-9 + 0.45e-9;
    std::vector<double> breaks = a.breakpoints(40e-9), more = b.breakpoints(40e-9);
    breaks.insert(breaks.end(), more.begin(), more.end());

    std::vector<test::Column> columns = {{"time", "time", {}},
                                         {"v(xtop.clk_a)", "voltage", {}},
                                         {"v(xtop.clk_b)", "voltage", {}},
                                         {"i(vdd)", "current", {}}};
    columns[0].value = test::time_grid(40e-9, 40e-12, breaks, 71);
    for (double t : columns[0].value) {
        columns[1].value.push_back(a.at(t));
        columns[2].value.push_back(b.at(t));
        columns[3].value.push_back(-2e-3 - 1e-3 * a.at(t) / 1.8);
    }
    std::string path = write_raw("clocks.raw", columns);

    Output freq = tool("freq " + path + " xtop.clk_a --from 5n --to 35n", "freq");
    test::check(freq.status == 0, "freq exit status", freq.err);
    test::near(freq.value("freq_hz"), 500e6, 500e6 * 1e-6, "freq frequency");
    test::near(freq.value("duty_pct"), 30.0, 0.01, "freq duty");

    Output fixed = tool("freq " + path + " 'v(xtop.clk_a)' --from 5n --to 35n --threshold 0.45",
                        "freq threshold");
    double duty = 100 * (0.75 * a.rise + a.width + 0.75 * a.fall) / a.period;
    test::check(fixed.status == 0, "freq threshold exit status", fixed.err);
    test::near(fixed.value("duty_pct"), duty, 0.01, "freq duty at a fixed threshold");

    Output phase = tool("phase " + path + " xtop.clk_a xtop.clk_b --from 5n --to 35n", "phase");
    test::near(phase.value("phase_deg"), 81.0, 0.01, "phase B after A");
    phase = tool("phase " + path + " xtop.clk_b xtop.clk_a --from 5n --to 35n", "phase reverse");
    test::near(phase.value("phase_deg"), 279.0, 0.01, "phase A after B");

    Output edges = tool("edges " + path + " xtop.clk_b --from 5n --to 35n --falling", "edges");
    double first = b.delay + 2 * b.period + b.rise + b.width + 0.5 * b.fall;
    test::check(edges.values.count("edge") == 15, "edges count", edges.out);
    test::near(edges.value("edge"), first, 1e-15, "edges first falling edge");

    Output average = tool("average " + path + " vdd#branch --from 3n --to 33n", "average");
    test::near(average.value("average"), -2e-3 - 1e-3 * 0.3, 1e-9, "average supply current");
}

// Reference at 50 MHz, divide by 12, per-edge fb errors, one out edge
// missing in the cycle given
std::string lock_raw(const std::vector<double>& errors_ps, int dropped)
{
    const double period = 20e-9, rise = 30e-12;
    std::vector<double> ref, fb, out, breaks;
    for (std::size_t i = 0; i < errors_ps.size(); ++i) {
        double t = 2e-9 + i * period;
        ref.push_back(t);
        fb.push_back(t + 1e-12 * errors_ps[i]);
        for (int j = 0; j < 12; ++j)
            if (!(static_cast<int>(i) == dropped && j == 7))
                out.push_back(t + 0.4e-9 + j * period / 12);
    }
    for (const auto* list : {&ref, &fb})
        for (double t : *list)
            for (double offset : {0.0, rise, rise + 10e-9, 2 * rise + 10e-9})
                breaks.push_back(t + offset);
    for (double t : out)
        for (double offset : {0.0, rise, rise + 0.8e-9, 2 * rise + 0.8e-9})
            breaks.push_back(t + offset);

    double stop = ref.back() + period;
    std::vector<double> time = test::time_grid(stop, 30e-12, breaks, 81);
    std::vector<test::Column> columns = {
        {"time", "time", time},
        {"v(xtop.ref)", "voltage", test::pulse_train(ref, 10e-9 - rise, rise, time).value},
        {"v(xtop.fb)", "voltage", test::pulse_train(fb, 10e-9 - rise, rise, time).value},
        {"v(xtop.out)", "voltage", test::pulse_train(out, 0.8e-9, rise, time).value}};
    return write_raw("lock_" + std::to_string(dropped) + ".raw", columns);
}

void lock_command()
{
    std::vector<double> errors(30);
    for (int i = 0; i < 30; ++i)
        errors[i] = i < 12 ? 950.0 * (i % 2 ? -1 : 1) / (i + 1) : 4.0 * (i % 3 - 1);
    errors[22] = -37;
    errors[29] = 9;
    std::string nodes = " --ref xtop.ref --fb xtop.fb --out xtop.out --n 12";

    Output locked = tool("lock " + lock_raw(errors, -1) + nodes, "lock");
    test::check(locked.status == 0, "lock exit status", locked.err);
    test::near(locked.value("lock_error_ps"), 37, 0.01, "lock error");
    test::near(locked.value("bad_counts"), 0, 0, "lock bad counts");
    test::near(locked.value("last_error_ps"), 9, 0.01, "lock last error");
    test::near(locked.value("settle_time_us"), 1e6 * (2e-9 + 15e-12 + 9 * 20e-9), 1e-9, "lock settle time");

    Output missing = tool("lock " + lock_raw(errors, 25) + nodes + " --cycles 6 --name-prefix x_",
                          "lock missing edge");
    test::near(missing.value("x_lock_error_ps"), 20000, 0.01, "lock missing edge full period");
    test::near(missing.value("x_bad_counts"), 1, 0, "lock missing edge count");
}

void failures()
{
    std::string absent = test::scratch("absent.raw");
    std::remove(absent.c_str());
    Output gone = tool("freq " + absent + " out --from 0 --to 1n", "missing file");
    test::check(gone.status != 0 && gone.out.empty() &&
                    gone.err.find(absent) != std::string::npos,
                "missing file fails on stderr", gone.err);

    std::string path = test::scratch("clocks.raw");
    Output node = tool("freq " + path + " xtop.nothing --from 5n --to 35n", "missing node");
    test::check(node.status != 0 && node.out.empty() &&
                    node.err.find("xtop.nothing") != std::string::npos,
                "missing node fails on stderr", node.err);

    Output command = tool("frequency " + path, "unknown command");
    test::check(command.status != 0 && command.out.empty(), "unknown command fails");

    Output window = tool("freq " + path + " xtop.clk_a --from 5n --to 90n", "window past end");
    test::check(window.status != 0 && window.out.empty(), "window past the run fails",
                window.err);

    Output number = tool("freq " + path + " xtop.clk_a --from 5x --to 30n", "bad number");
    test::check(number.status != 0 && number.out.empty(), "bad number fails", number.err);
}

}  // namespace

void tool_tests()
{
    test::run("clock commands", clock_commands);
    test::run("lock command", lock_command);
    test::run("tool failures", failures);
}
