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
#include "jitter.hpp"
#include "linearity.hpp"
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
    "             [--from T0] [--to T1] [--threshold V]\n"
    "  safiq_meas inl FILE.txt [--lsb DEG] [--codes 72] [--region 12]\n"
    "  safiq_meas jitter FILE.raw NODE --from T0 --to T1 [--period T | --ref NODE --n N]\n"
    "             [--threshold V]\n"
    "  safiq_meas spur FILE.raw NODE --from T0 --to T1 --fundamental HZ --offset HZ\n"
    "             [--method edges|dft] [--threshold V]\n"
    "Every raw-file command also takes --plot NAME (default: the first plot in the file),\n"
    "and lock, inl, jitter and spur take --name-prefix P for their figure names.\n"
    "Numbers take SPICE suffixes (2u, 150n, 900m, 10meg).\n"
    "\n"
    "inl reads one 'CODE PHASE_DEG' line per code. The phase is unwrapped from code 0,\n"
    "and the step from the last code back to code 0 is taken one cycle up. The LSB is\n"
    "360/codes unless given. INL is taken against a line of slope 1 LSB through the mean.\n"
    "span_deg_C is region C's fine slope times the region size, that is (phase of its\n"
    "last code - phase of its first) x 12/11, so the boundary step is not part of it.\n"
    "boundary_step_deg_C is the step from code 12C+11 to 12(C+1), modulo the code count.\n"
    "\n"
    "jitter takes NODE's rising edges against the best-fit line of edge time against\n"
    "edge number, or with --period against a clock of that period, or with --ref against\n"
    "the reference's rising edges with N equal intervals between each pair. The mean\n"
    "deviation is removed in every case, and rms is taken over the edges. Over a window\n"
    "of a few modulation periods the free line takes part of the modulation with it, so\n"
    "a locked loop is better measured with --ref or --period.\n"
    "\n"
    "spur gives the sideband at fundamental +/- offset in dBc, and spur_dbc is the\n"
    "larger of the two. The edges method (default) fits the rising-edge deviation with\n"
    "a line and every harmonic of the offset below half the fundamental, and takes\n"
    "narrow-band PM from the first harmonic: both sidebands read 20 log10(beta/2), with\n"
    "beta = 2 pi x fundamental x deviation amplitude. The dft method takes a\n"
    "Blackman-Harris windowed Fourier transform of the waveform from T0 to T1. It sees\n"
    "amplitude modulation as well and needs at least 5 offset periods in the window.\n";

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
        "from",   "to",  "threshold", "ref",   "fb",     "out",    "n",           "cycles",
        "plot",   "lsb", "codes",     "region", "period", "method", "fundamental", "offset",
        "name-prefix"};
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

        // Garbled data can still parse, so check what the edge finder relies on
        for (std::size_t i = 0; i < plot_.values.size(); ++i)
            for (std::size_t p = 0; p < plot_.values[i].size(); ++p)
                if (!std::isfinite(plot_.values[i][p]))
                    throw std::runtime_error(file_ + ": " + plot_.names[i] +
                                             " is not finite at point " + std::to_string(p));
        for (std::size_t p = 1; p < time.size(); ++p)
            if (time[p] < time[p - 1])
                throw std::runtime_error(file_ + ": " + plot_.names[0] +
                                         " runs backwards at point " + std::to_string(p));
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

std::string name_prefix(const Arguments& arguments)
{
    return arguments.has("name-prefix") ? arguments.text("name-prefix") : "";
}

void command_inl(const Arguments& arguments)
{
    if (arguments.positional.size() != 1)
        throw std::runtime_error("inl takes one FILE.txt, got " +
                                 std::to_string(arguments.positional.size()) + " arguments");
    const int codes = whole(arguments, "codes", 72);
    const int region = whole(arguments, "region", 12);
    const double lsb = arguments.has("lsb") ? arguments.number("lsb") : 360.0 / codes;
    const std::string prefix = name_prefix(arguments);

    Linearity result = interpolator_linearity(
        read_code_phases(arguments.positional[0], codes), lsb, region);
    print(prefix + "pi_monotonic", result.monotonic ? 1 : 0);
    print(prefix + "pi_dnl_lsb", result.dnl_lsb);
    print(prefix + "pi_dnl_code", result.dnl_code);
    print(prefix + "pi_inl_lsb", result.worst_inl_lsb);
    print(prefix + "pi_inl_code", result.inl_code);
    for (std::size_t c = 0; c < result.span_deg.size(); ++c)
        print(prefix + "span_deg_" + std::to_string(c), result.span_deg[c]);
    for (std::size_t c = 0; c < result.boundary_step_deg.size(); ++c)
        print(prefix + "boundary_step_deg_" + std::to_string(c), result.boundary_step_deg[c]);
}

void command_jitter(const Arguments& arguments)
{
    const std::string node = arguments.positional.size() > 1 ? arguments.positional[1] : "";
    const std::string prefix = name_prefix(arguments);
    const bool reference = arguments.has("ref");
    if (reference && arguments.has("period"))
        throw std::runtime_error("jitter takes --ref or --period, not both");
    if (!reference && arguments.has("n"))
        throw std::runtime_error("jitter takes --n only with --ref");
    const int ratio = reference ? whole(arguments, "n", 0) : 1;
    const double period = arguments.has("period") ? arguments.number("period") : 0;

    std::vector<std::string> nodes{node};
    if (reference)
        nodes.push_back(arguments.text("ref"));
    Measurement measurement(arguments, 2, nodes);
    measurement.need_window();
    std::vector<double> rising = measurement.edges(node, Edge::rising);
    std::vector<double> ideal;
    if (reference)
        ideal = measurement.edges(nodes[1], Edge::rising);

    Jitter result;
    try {
        if (reference)
            result = jitter(deviation_from_reference(rising, ideal, ratio));
        else if (arguments.has("period"))
            result = jitter(deviation_from_period(rising, period));
        else
            result = jitter(deviation_from_line(rising));
    } catch (const std::runtime_error& problem) {
        throw std::runtime_error(measurement.file() + " " + node + ": " + problem.what());
    }
    print(prefix + "jitter_pp_ps", 1e12 * result.peak_to_peak);
    print(prefix + "jitter_rms_ps", 1e12 * result.rms);
    print(prefix + "edges", static_cast<double>(result.edges));
}

void command_spur(const Arguments& arguments)
{
    const std::string node = arguments.positional.size() > 1 ? arguments.positional[1] : "";
    const std::string prefix = name_prefix(arguments);
    const double fundamental = arguments.number("fundamental");
    const double offset = arguments.number("offset");
    const std::string method = arguments.has("method") ? arguments.text("method") : "edges";
    if (method != "edges" && method != "dft")
        throw std::runtime_error("--method must be edges or dft, not '" + method + "'");

    Measurement measurement(arguments, 2, {node});
    measurement.need_window();
    std::vector<double> rising;
    if (method == "edges")
        rising = measurement.edges(node, Edge::rising);

    Sidebands result;
    try {
        if (method == "edges")
            result = spur_from_edges(rising, fundamental, offset);
        else
            result = spur_from_waveform(measurement.wave(node), measurement.window(), fundamental,
                                        offset);
    } catch (const std::runtime_error& problem) {
        throw std::runtime_error(measurement.file() + " " + node + ": " + problem.what());
    }
    print(prefix + "spur_dbc", result.larger());
    print(prefix + "spur_lower_dbc", result.lower_dbc);
    print(prefix + "spur_upper_dbc", result.upper_dbc);
}

void command_lock(const Arguments& arguments)
{
    const std::string ref = arguments.text("ref");
    const std::string fb = arguments.text("fb");
    const std::string out = arguments.text("out");
    const int ratio = whole(arguments, "n", 0);
    const int cycles = whole(arguments, "cycles", 10);
    const std::string prefix = name_prefix(arguments);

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
        else if (command == "inl")
            command_inl(arguments);
        else if (command == "jitter")
            command_jitter(arguments);
        else if (command == "spur")
            command_spur(arguments);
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
