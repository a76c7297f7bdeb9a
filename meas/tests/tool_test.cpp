#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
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

// Steps of 5 degrees but 9 from code 30 to 31, paid back by eight steps of 4.5 from code 60
std::string code_table(int codes, double lsb, const std::string& file)
{
    std::ostringstream text;
    text.precision(12);
    double phase = 300;
    for (int k = 0; k < codes; ++k) {
        text << k << "\t" << std::fmod(phase, 360.0) << "\n";
        phase += lsb * (k == 30 ? 1.8 : k >= 60 && k < 68 ? 0.9 : 1.0);
    }
    std::string path = test::scratch(file);
    test::write_file(path, text.str());
    return path;
}

void inl_command()
{
    std::string path = code_table(72, 5, "codes.txt");
    Output inl = tool("inl " + path, "inl");
    test::check(inl.status == 0 && inl.err.empty(), "inl exit status", inl.err);
    test::near(inl.value("pi_monotonic"), 1, 0, "inl monotonic");
    test::near(inl.value("pi_dnl_lsb"), 0.8, 1e-9, "inl DNL");
    test::near(inl.value("pi_dnl_code"), 30, 0, "inl DNL code");
    test::near(inl.value("pi_inl_lsb"), (4 - 134.0 / 72) / 5, 1e-9, "inl INL");
    test::near(inl.value("pi_inl_code"), 31, 0, "inl INL code");
    test::near(inl.value("span_deg_2"), 59 * 12.0 / 11, 1e-7, "inl span with the large step");
    test::near(inl.value("span_deg_5"), 51 * 12.0 / 11, 1e-7, "inl span with the short steps");
    for (int c : {0, 1, 3, 4})
        test::near(inl.value("span_deg_" + std::to_string(c)), 60, 1e-9,
                   "inl span " + std::to_string(c));
    for (int c = 0; c < 6; ++c)
        test::near(inl.value("boundary_step_deg_" + std::to_string(c)), 5, 1e-9,
                   "inl boundary step " + std::to_string(c));
    test::check(inl.values.size() == 17, "inl figure count", std::to_string(inl.values.size()));

    Output small = tool("inl " + code_table(36, 10, "codes_36.txt") +
                            " --codes 36 --region 6 --lsb 10 --name-prefix core_",
                        "inl 36 codes");
    test::near(small.value("core_pi_dnl_lsb"), 0.8, 1e-9, "inl 36 codes DNL");
    test::near(small.value("core_span_deg_4"), 60, 1e-9, "inl 36 codes span");
    test::near(small.value("core_span_deg_5"), 58 * 6.0 / 5, 1e-7,
               "inl 36 codes span with the step");
    test::near(small.value("core_boundary_step_deg_5"), 2, 1e-9, "inl 36 codes wrap step");
    test::check(small.values.count("core_span_deg_6") == 0 && small.values.count("pi_dnl_lsb") == 0,
                "inl 36 codes figure names");

    Output half = tool("inl " + path + " --lsb 2.5", "inl half LSB");
    test::near(half.value("pi_dnl_lsb"), 9 / 2.5 - 1, 1e-9, "inl DNL in a smaller LSB");

    std::string text = slurp(path);
    struct Bad {
        std::string name, text, piece;
    };
    std::string first_forty = text.substr(0, text.find("\n40\t") + 1);
    for (const Bad& bad : {Bad{"truncated", text.substr(0, text.size() / 2), "truncated"},
                           Bad{"garbled", "0 0\n1 five\n", "phase 'five'"},
                           Bad{"short", first_forty, "codes missing"}}) {
        std::string file = test::scratch("bad_codes.txt");
        test::write_file(file, bad.text);
        Output broken = tool("inl " + file, "inl " + bad.name);
        test::check(broken.status != 0 && broken.out.empty() &&
                        broken.err.find(bad.piece) != std::string::npos &&
                        broken.err.find(file) != std::string::npos,
                    "inl " + bad.name + " file fails", broken.err);
    }
    std::string absent = test::scratch("absent_codes.txt");
    std::remove(absent.c_str());
    Output gone = tool("inl " + absent, "inl missing file");
    test::check(gone.status != 0 && gone.out.empty() && gone.err.find(absent) != std::string::npos,
                "inl missing file fails", gone.err);

    Output odd = tool("inl " + path + " --region 7", "inl bad region");
    test::check(odd.status != 0 && odd.out.empty() &&
                    odd.err.find("regions of 7") != std::string::npos,
                "inl bad region fails", odd.err);
}

const double pi = 3.14159265358979323846;

// 600 MHz clock with 12 ps of sinusoidal edge modulation at 10 MHz and a
// 45 % duty cycle, and a 50 MHz reference 0.3 ns ahead of every twelfth edge
struct Modulated {
    double start = 1e-9, period = 1 / 600e6, amplitude = 12e-12, rise = 30e-12;
    double high = 0.45 / 600e6;

    double edge(int k) const { return at(k) + amplitude * std::sin(2 * pi * k / 60.0); }
    double at(int k) const { return start + k * period; }
};

std::string jitter_raw()
{
    Modulated clock;
    std::vector<double> out, ref, breaks;
    for (int k = 0; k < 190; ++k)
        out.push_back(clock.edge(k));
    for (int j = 1; j < 16; ++j)
        ref.push_back(clock.at(12 * j) - 0.3e-9);
    for (double t : out)
        for (double corner : {0.0, clock.rise, clock.high, clock.high + clock.rise})
            breaks.push_back(t + corner);
    for (double t : ref)
        for (double corner : {0.0, clock.rise, 10e-9, 10e-9 + clock.rise})
            breaks.push_back(t + corner);
    std::vector<double> time = test::time_grid(320e-9, clock.period / 50, breaks, 101);
    std::vector<test::Column> columns = {
        {"time", "time", time},
        {"v(xtop.out)", "voltage",
         test::pulse_train(out, clock.high - clock.rise, clock.rise, time).value},
        {"v(xtop.ref)", "voltage",
         test::pulse_train(ref, 10e-9 - clock.rise, clock.rise, time).value}};
    return write_raw("jitter.raw", columns);
}

std::string window(double from, double to)
{
    char text[80];
    std::snprintf(text, sizeof text, " --from %.15g --to %.15g", from, to);
    return text;
}

void jitter_command()
{
    Modulated clock;
    std::string path = jitter_raw();

    // Edges 60 to 179, two whole periods of the modulation
    const double half = 0.5 * clock.period;
    std::string whole = window(clock.at(60) - half, clock.at(179) + half);
    Output fixed = tool("jitter " + path + " xtop.out --period 1.6666666666666667n" + whole,
                        "jitter period");
    test::check(fixed.status == 0 && fixed.err.empty(), "jitter period exit status", fixed.err);
    test::near(fixed.value("jitter_pp_ps"), 24, 1e-6, "jitter period pp");
    test::near(fixed.value("jitter_rms_ps"), 12 / std::sqrt(2.0), 1e-6, "jitter period rms");
    test::near(fixed.value("edges"), 120, 0, "jitter period edges");

    Output freq = tool("freq " + path + " xtop.out" + whole, "jitter clock duty");
    test::near(freq.value("duty_pct"), 45, 0.01, "modulated clock duty");
    test::near(freq.value("freq_hz"), 600e6, 600e6 * 1e-5, "modulated clock frequency");

    // Edges 15 to 135, symmetric about the modulation peak at edge 75
    std::string symmetric = window(clock.at(15) - half, clock.at(135) + half);
    Output line = tool("jitter " + path + " xtop.out --name-prefix supply_" + symmetric,
                       "jitter line");
    test::near(line.value("supply_jitter_pp_ps"), 24, 1e-6, "jitter line pp");
    test::near(line.value("supply_jitter_rms_ps"), 12 * std::sqrt(61.0 / 121 - 1.0 / (121.0 * 121)),
               1e-6, "jitter line rms");
    test::near(line.value("supply_edges"), 121, 0, "jitter line edges");

    // Edges 12 to 132 against reference edges 1 to 11: two whole periods and
    // one edge more, at sin(0.4 pi)
    std::string reference = window(clock.at(12) - 0.5e-9, clock.at(132) + 0.5e-9);
    Output against = tool("jitter " + path + " xtop.out --ref xtop.ref --n 12" + reference,
                          "jitter reference");
    double extra = std::sin(0.4 * pi);
    test::check(against.status == 0, "jitter reference exit status", against.err);
    test::near(against.value("jitter_pp_ps"), 24, 1e-6, "jitter reference pp");
    test::near(against.value("jitter_rms_ps"),
               12 * std::sqrt((60 + extra * extra) / 121 - extra * extra / (121.0 * 121)), 1e-6,
               "jitter reference rms");
    test::near(against.value("edges"), 121, 0, "jitter reference edges");

    Output wrong = tool("jitter " + path + " xtop.out --ref xtop.ref --n 10" + reference,
                        "jitter wrong ratio");
    test::check(wrong.value("jitter_pp_ps") > 1000, "jitter wrong ratio reads large", wrong.out);

    Output both = tool("jitter " + path + " xtop.out --ref xtop.ref --n 12 --period 2n" + reference,
                       "jitter two references");
    test::check(both.status != 0 && both.out.empty(), "jitter with --ref and --period fails",
                both.err);
    Output alone = tool("jitter " + path + " xtop.out --n 12" + reference, "jitter n alone");
    test::check(alone.status != 0 && alone.out.empty(), "jitter --n without --ref fails",
                alone.err);
    Output ratio = tool("jitter " + path + " xtop.out --ref xtop.ref" + reference,
                        "jitter no ratio");
    test::check(ratio.status != 0 && ratio.err.find("--n") != std::string::npos,
                "jitter --ref without --n fails", ratio.err);
}

// 500 MHz clocks with PM at -40 dBc at 10 MHz, the same negated, and the
// first with 1 % AM a quarter period ahead of the delay, of either sign
std::string spur_raw()
{
    const double period = 2e-9, rise = 40e-12, width = 1e-9 - rise, stop = 1.1e-6;
    const double amplitude = 0.02 / (2 * pi * 500e6);
    std::vector<double> edges, negated, breaks;
    for (double t = 0.1e-9; t < stop; t += period) {
        edges.push_back(t + amplitude * std::sin(2 * pi * 10e6 * t));
        negated.push_back(t - amplitude * std::sin(2 * pi * 10e6 * t));
    }
    for (const auto* list : {&edges, &negated})
        for (double t : *list)
            for (double corner : {0.0, rise, rise + width, 2 * rise + width})
                breaks.push_back(t + corner);
    std::vector<double> time = test::time_grid(stop, period / 100, breaks, 111);
    std::vector<double> pm = test::pulse_train(edges, width, rise, time).value;
    std::vector<test::Column> columns = {{"time", "time", time},
                                         {"v(xtop.pm)", "voltage", pm},
                                         {"v(xtop.pm_negated)", "voltage",
                                          test::pulse_train(negated, width, rise, time).value},
                                         {"v(xtop.am_low)", "voltage", {}},
                                         {"v(xtop.am_high)", "voltage", {}}};
    for (std::size_t i = 0; i < time.size(); ++i) {
        double am = 0.01 * std::cos(2 * pi * 10e6 * time[i]);
        columns[3].value.push_back(0.9 + (1 + am) * (pm[i] - 0.9));
        columns[4].value.push_back(0.9 + (1 - am) * (pm[i] - 0.9));
    }
    return write_raw("spur.raw", columns);
}

void spur_command()
{
    std::string path = spur_raw();
    std::string options = " --from 50n --to 1050n --fundamental 500meg --offset 10meg";
    for (std::string node : {"xtop.pm", "xtop.pm_negated", "xtop.am_low", "xtop.am_high"}) {
        Output edges = tool("spur " + path + " " + node + options, "spur edges " + node);
        test::check(edges.status == 0 && edges.err.empty(), "spur edges exit status " + node,
                    edges.err);
        test::near(edges.value("spur_dbc"), -40, 0.5, "spur edges " + node);
        test::near(edges.value("spur_lower_dbc"), edges.value("spur_upper_dbc"), 1e-9,
                   "spur edges sidebands equal " + node);
    }
    for (std::string node : {"xtop.pm", "xtop.pm_negated"}) {
        Output dft = tool("spur " + path + " " + node + options + " --method dft",
                          "spur dft " + node);
        test::near(dft.value("spur_dbc"), -40, 0.5, "spur dft " + node);
        test::near(dft.value("spur_lower_dbc"), -40, 0.5, "spur dft lower " + node);
        test::near(dft.value("spur_upper_dbc"), -40, 0.5, "spur dft upper " + node);
    }

    // (beta + m) / 2 and (beta - m) / 2 with beta 0.02 and m 0.01
    const double large = 20 * std::log10(0.015), small = 20 * std::log10(0.005);
    Output low = tool("spur " + path + " xtop.am_low" + options +
                          " --method dft --name-prefix ref_",
                      "spur lower sideband larger");
    test::near(low.value("ref_spur_dbc"), large, 0.5, "spur lower sideband larger");
    test::near(low.value("ref_spur_lower_dbc"), large, 0.5, "spur lower sideband reading");
    test::near(low.value("ref_spur_upper_dbc"), small, 0.5, "spur upper sideband reading");
    Output high = tool("spur " + path + " xtop.am_high" + options + " --method dft",
                       "spur upper sideband larger");
    test::near(high.value("spur_dbc"), large, 0.5, "spur upper sideband larger");
    test::near(high.value("spur_lower_dbc"), small, 0.5, "spur lower sideband reading, reversed");
    test::near(high.value("spur_upper_dbc"), large, 0.5, "spur upper sideband reading, reversed");

    struct Bad {
        std::string name, arguments, piece;
    };
    for (const Bad& bad :
         {Bad{"method", options + " --method fft", "edges or dft"},
          Bad{"no fundamental", " --from 50n --to 1050n --offset 10meg", "--fundamental"},
          Bad{"wrong fundamental", " --from 50n --to 1050n --fundamental 250meg --offset 10meg",
              "not one period"},
          Bad{"short dft window",
              " --from 50n --to 400n --fundamental 500meg --offset 10meg --method dft", "needs 5"},
          Bad{"no window", " --fundamental 500meg --offset 10meg", "--from and --to"}}) {
        Output failed = tool("spur " + path + " xtop.pm" + bad.arguments, "spur " + bad.name);
        test::check(failed.status != 0 && failed.out.empty() &&
                        failed.err.find(bad.piece) != std::string::npos,
                    "spur " + bad.name + " fails", failed.err);
    }
}

// Every raw-file command on a cut file, a garbled header, garbled data and a missing node
void broken_raw_files()
{
    std::string good = test::scratch("jitter.raw");
    std::string text = slurp(good);
    std::size_t data = text.find("Binary:\n") + 8;

    std::string cut = text.substr(0, text.size() - 1000);
    std::string header = text;
    header.replace(header.find("Variables:"), 10, "Variable list");
    // Rows are three doubles: all-ones bytes are a NaN, zeros in a time are a step back
    std::string nan = text;
    std::size_t middle = data + (text.size() - data) / 2 / 24 * 24;
    std::memset(&nan[middle], 0xff, 48);
    std::string backwards = text;
    std::memset(&backwards[data + 24 * 500], 0, 8);

    struct Broken {
        std::string name, text, piece;
    };
    std::vector<Broken> files{{"cut", cut, "truncated"},
                              {"garbled header", header, "garbled header line"},
                              {"not a number", nan, "not finite"},
                              {"time backwards", backwards, "backwards at point 500"}};
    std::vector<std::string> commands{
        "jitter FILE xtop.out --from 20n --to 200n",
        "jitter FILE xtop.out --ref xtop.ref --n 12 --from 20n --to 200n",
        "spur FILE xtop.out --from 20n --to 200n --fundamental 600meg --offset 10meg",
        "spur FILE xtop.out --from 20n --to 200n --fundamental 600meg --offset 10meg --method dft"};

    for (const Broken& broken : files) {
        std::string path = test::scratch("broken.raw");
        test::write_file(path, broken.text);
        for (std::string command : commands) {
            command.replace(command.find("FILE"), 4, path);
            Output failed = tool(command, broken.name + ": " + command.substr(0, 30));
            test::check(failed.status != 0 && failed.out.empty() &&
                            failed.err.find(broken.piece) != std::string::npos &&
                            failed.err.find(path) != std::string::npos,
                        broken.name + " fails: " + command.substr(0, 60), failed.err);
        }
    }

    for (std::string command : commands) {
        command.replace(command.find("FILE"), 4, good);
        command.replace(command.find("xtop.out"), 8, "xtop.nothing");
        Output failed = tool(command, "missing node");
        test::check(failed.status != 0 && failed.out.empty() &&
                        failed.err.find("xtop.nothing") != std::string::npos,
                    "missing node fails: " + command.substr(0, 60), failed.err);
    }
    Output reference =
        tool("jitter " + good + " xtop.out --ref xtop.none --n 12 --from 20n --to 200n",
             "missing reference node");
    test::check(reference.status != 0 && reference.out.empty() &&
                    reference.err.find("xtop.none") != std::string::npos,
                "missing reference node fails", reference.err);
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
    test::run("inl command", inl_command);
    test::run("jitter command", jitter_command);
    test::run("spur command", spur_command);
    test::run("broken raw files", broken_raw_files);
    test::run("tool failures", failures);
}
