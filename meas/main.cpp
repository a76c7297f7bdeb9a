// safiq_meas: measurements on ngspice raw files for the sign-off benches
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "edges.hpp"
#include "lock.hpp"
#include "raw.hpp"

using namespace safiq;

namespace {

const char* usage =
    "usage:\n"
    "  safiq_meas freq FILE.raw NODE --from T0 --to T1 [--threshold V]\n"
    "  safiq_meas phase FILE.raw NODE_A NODE_B --from T0 --to T1 [--threshold V]\n"
    "  safiq_meas edges FILE.raw NODE --from T0 --to T1 [--falling] [--threshold V]\n"
    "  safiq_meas average FILE.raw VECTOR --from T0 --to T1\n"
    "  safiq_meas lock FILE.raw --ref NODE --fb NODE --out NODE --n N [--cycles K]\n"
    "             [--name-prefix P] [--from T0] [--to T1] [--threshold V]\n"
    "every command also takes --plot NAME (default: the first plot in the file).\n"
    "Times and voltages take SPICE suffixes (2u, 150n, 900m).\n";

struct Arguments {
    std::string command;
    std::vector<std::string> positional;
    std::map<std::string, std::string> options;
    std::set<std::string> flags;

    bool has(const std::string& name) const { return options.count(name) > 0; }
    std::string text(const std::string& name) const
    {
        auto found = options.find(name);
        if (found == options.end())
            throw std::runtime_error("missing option --" + name);
        return found->second;
    }
    double number(const std::string& name) const;
};

double parse_number(const std::string& text)
{
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str())
        throw std::runtime_error("'" + text + "' is not a number");
    std::string suffix;
    for (const char* c = end; *c; ++c)
        suffix += static_cast<char>(std::tolower(static_cast<unsigned char>(*c)));
    static const std::map<std::string, double> scale = {
        {"", 1},     {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
        {"m", 1e-3}, {"k", 1e3},   {"meg", 1e6}, {"g", 1e9}};
    auto found = scale.find(suffix);
    if (found == scale.end() || !std::isfinite(value))
        throw std::runtime_error("'" + text + "' is not a number");
    return value * found->second;
}

double Arguments::number(const std::string& name) const
{
    try {
        return parse_number(text(name));
    } catch (const std::runtime_error& problem) {
        throw std::runtime_error("--" + name + ": " + problem.what());
    }
}

Arguments parse(int argc, char** argv)
{
    static const std::set<std::string> with_value = {
        "from", "to", "threshold", "ref", "fb", "out", "n", "cycles", "name-prefix", "plot"};
    static const std::set<std::string> flags = {"falling"};

    Arguments arguments;
    arguments.command = argv[1];
    for (int i = 2; i < argc; ++i) {
        std::string word = argv[i];
        if (word.size() > 2 && word.compare(0, 2, "--") == 0) {
            std::string name = word.substr(2);
            if (flags.count(name)) {
                arguments.flags.insert(name);
            } else if (with_value.count(name)) {
                if (i + 1 >= argc)
                    throw std::runtime_error("option " + word + " needs a value");
                arguments.options[name] = argv[++i];
            } else {
                throw std::runtime_error("unknown option " + word);
            }
        } else {
            arguments.positional.push_back(word);
        }
    }
    return arguments;
}

void print(const std::string& name, double value)
{
    if (!std::isfinite(value))
        throw std::runtime_error(name + " is not finite");
    std::printf("%s = %.10g\n", name.c_str(), value);
}

class Measurement {
public:
    Measurement(const Arguments& arguments, std::size_t count,
                 const std::vector<std::string>& nodes)
        : arguments_(arguments)
    {
        if (arguments.positional.size() != count)
            throw std::runtime_error(arguments.command + " takes " + std::to_string(count) +
                                     " arguments, got " +
                                     std::to_string(arguments.positional.size()));
        file_ = arguments.positional[0];
        plot_ = read_raw(file_, arguments.has("plot") ? arguments.text("plot") : "", nodes);
        const std::vector<double>& time = plot_.scale();
        if (time.size() < 2)
            throw std::runtime_error(file_ + ": fewer than two points");
        window_.from = arguments.has("from") ? arguments.number("from") : time.front();
        window_.to = arguments.has("to") ? arguments.number("to") : time.back();
    }

    Waveform wave(const std::string& node) const
    {
        return {plot_.scale(), plot_.vector(node)};
    }

    std::vector<double> edges(const std::string& node, Edge edge) const
    {
        try {
            Waveform waveform = wave(node);
            Levels levels = midpoint_levels(waveform, window_);
            if (arguments_.has("threshold"))
                levels.threshold = arguments_.number("threshold");
            return crossings(waveform, levels, edge, window_);
        } catch (const std::runtime_error& problem) {
            throw std::runtime_error(file_ + " " + node + ": " + problem.what());
        }
    }

    void need_window() const
    {
        if (!arguments_.has("from") || !arguments_.has("to"))
            throw std::runtime_error(arguments_.command + " needs --from and --to");
    }

    const std::string& file() const { return file_; }
    Window window() const { return window_; }

private:
    const Arguments& arguments_;
    std::string file_;
    Plot plot_;
    Window window_{0, 0};
};

void command_freq(const Arguments& arguments)
{
    const std::string node = arguments.positional.size() > 1 ? arguments.positional[1] : "";
    Measurement measurement(arguments, 2, {node});
    measurement.need_window();
    std::vector<double> rising = measurement.edges(node, Edge::rising);
    std::vector<double> falling = measurement.edges(node, Edge::falling);
    double frequency, duty;
    try {
        frequency = 1.0 / mean_period(rising);
        duty = 100.0 * duty_cycle(rising, falling);
    } catch (const std::runtime_error& problem) {
        throw std::runtime_error(measurement.file() + " " + node + ": " + problem.what());
    }
    print("freq_hz", frequency);
    print("duty_pct", duty);
}

void command_phase(const Arguments& arguments)
{
    if (arguments.positional.size() != 3)
        throw std::runtime_error("phase takes FILE NODE_A NODE_B");
    const std::string& a = arguments.positional[1];
    const std::string& b = arguments.positional[2];
    Measurement measurement(arguments, 3, {a, b});
    measurement.need_window();
    std::vector<double> rising_a = measurement.edges(a, Edge::rising);
    std::vector<double> rising_b = measurement.edges(b, Edge::rising);
    try {
        print("phase_deg", phase_degrees(rising_a, rising_b));
    } catch (const std::runtime_error& problem) {
        throw std::runtime_error(measurement.file() + " " + a + " " + b + ": " + problem.what());
    }
}

void command_edges(const Arguments& arguments)
{
    const std::string node = arguments.positional.size() > 1 ? arguments.positional[1] : "";
    Measurement measurement(arguments, 2, {node});
    measurement.need_window();
    Edge edge = arguments.flags.count("falling") ? Edge::falling : Edge::rising;
    for (double t : measurement.edges(node, edge))
        print("edge", t);
}

void command_average(const Arguments& arguments)
{
    const std::string name = arguments.positional.size() > 1 ? arguments.positional[1] : "";
    Measurement measurement(arguments, 2, {name});
    measurement.need_window();
    try {
        print("average", time_average(measurement.wave(name), measurement.window()));
    } catch (const std::runtime_error& problem) {
        throw std::runtime_error(measurement.file() + " " + name + ": " + problem.what());
    }
}

int whole(const Arguments& arguments, const std::string& name, int fallback)
{
    if (!arguments.has(name) && fallback > 0)
        return fallback;
    double value = arguments.number(name);
    if (value < 1 || value > 1e6 || value != std::floor(value))
        throw std::runtime_error("--" + name + " must be a positive whole number");
    return static_cast<int>(value);
}

void command_lock(const Arguments& arguments)
{
    const std::string ref = arguments.text("ref");
    const std::string fb = arguments.text("fb");
    const std::string out = arguments.text("out");
    const int ratio = whole(arguments, "n", 0);
    const int cycles = whole(arguments, "cycles", 10);
    const std::string prefix = arguments.has("name-prefix") ? arguments.text("name-prefix") : "";

    Measurement measurement(arguments, 1, {ref, fb, out});
    LockResult result;
    try {
        result = check_lock(measurement.edges(ref, Edge::rising),
                            measurement.edges(fb, Edge::rising),
                            measurement.edges(out, Edge::rising), ratio, cycles);
    } catch (const std::runtime_error& problem) {
        throw std::runtime_error(measurement.file() + ": " + problem.what());
    }
    if (!result.settled)
        std::cerr << "safiq_meas lock: " << measurement.file()
                  << ": phase error never stays within 100 ps, settle time set past the run\n";

    print(prefix + "lock_error_ps", result.lock_error_ps);
    print(prefix + "bad_counts", result.bad_counts);
    print(prefix + "last_error_ps", result.last_error_ps);
    print(prefix + "settle_time_us", 1e6 * result.settle_time);
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::cerr << "safiq_meas: no command given\n" << usage;
        return 1;
    }
    std::string command = argv[1];
    try {
        Arguments arguments = parse(argc, argv);
        if (command == "freq")
            command_freq(arguments);
        else if (command == "phase")
            command_phase(arguments);
        else if (command == "edges")
            command_edges(arguments);
        else if (command == "average")
            command_average(arguments);
        else if (command == "lock")
            command_lock(arguments);
        else if (command == "help" || command == "--help" || command == "-h") {
            std::cerr << usage;
            return 0;
        } else {
            std::cerr << "safiq_meas: unknown command '" << command << "'\n" << usage;
            return 1;
        }
    } catch (const std::exception& problem) {
        std::fflush(stdout);
        std::cerr << "safiq_meas " << command << ": "
                  << problem.what() << "\n";
        return 1;
    }
    return 0;
}
