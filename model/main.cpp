// safiq_model command line
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "analysis.hpp"
#include "fit.hpp"
#include "noise.hpp"
#include "pll.hpp"

using namespace safiq;

namespace {

const char* usage =
    "usage:\n"
    "  safiq_model FIT_FILE\n"
    "  safiq_model step FIT_FILE --band B --icp C --m M --step-s T --cycles K\n"
    "              [--freq-error-pct E]\n"
    "  safiq_model spectrum FIT_FILE --band B --icp C --m M\n"
    "\n"
    "The first form runs a cold start through the Verilated logic at M = 4, 5 and 6 and prints\n"
    "the lock times, the phase margins in the bands and icp codes that the logic chose, and,\n"
    "when the fit file has the noise lines, the jitter estimate at 600 MHz (an estimate from\n"
    "the ring's impulse sensitivity function and the blocks' noise, not a simulation).\n"
    "\n"
    "step starts in lock with the oscillator E percent off N x ref_hz, delays the reference by\n"
    "T from the first reference edge on, and prints the PFD error (fb minus reference) at the\n"
    "next K reference edges. The controls are held, so the logic takes no part.\n"
    "\n"
    "spectrum prints the output phase noise of each source in lock at M x 2 x ref_hz, in dBc/Hz\n"
    "(single sideband), from 10 kHz to 100 MHz: the same estimate as the jitter figures.\n"
    "\n"
    "The fit-file format is in model/README.md.\n";

const double lock_run = 80e-6;   // s after reset release
const double lock_kept = 10e-6;  // s of lock before a run stops early

double cpu_seconds() { return static_cast<double>(std::clock()) / CLOCKS_PER_SEC; }

void print(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
}

struct ColdStart {
    int m = 6;
    bool locked = false;
    double lock_time = 0;  // s from reset release, the run length when it never locked
    LogicOutputs outputs;
    double vctrl = 0;
};

ColdStart cold_start(const Fit& fit, int m)
{
    Pll pll(fit);
    pll.cold_start(m);
    LockWatch watch;
    ColdStart result;
    result.m = m;
    double release = pll.released_at();
    pll.run_until(release + lock_run, [&](const CycleRecord& cycle) {
        watch.add(cycle.time, cycle.error, cycle.outputs.locked);
        result.outputs = cycle.outputs;
        result.vctrl = cycle.vctrl;
        return !(watch.locked() && cycle.time - watch.since() >= lock_kept);
    });
    result.locked = watch.locked();
    result.lock_time = result.locked ? watch.since() - release : lock_run;
    return result;
}

int run_figures(const std::string& path)
{
    Fit fit = read_fit(path);
    fit.require_all_bands();

    // Cold starts
    std::vector<ColdStart> starts;
    std::vector<double> lock_times;
    for (int m : {4, 5, 6}) {
        starts.push_back(cold_start(fit, m));
        const ColdStart& start = starts.back();
        std::string mhz = std::to_string(static_cast<int>(std::lround(2 * m * fit.ref_hz / 1e6)));
        print("lock_time_" + mhz + "_us", 1e6 * start.lock_time);
        print("locked_" + mhz, start.locked ? 1 : 0);
        print("band_" + mhz, start.outputs.band);
        print("icp_" + mhz, start.outputs.icp);
        print("cal_fail_" + mhz, start.outputs.cal_fail ? 1 : 0);
        print("vctrl_" + mhz + "_v", start.vctrl);
        if (!start.locked)
            std::cerr << "safiq_model: no lock at " << mhz << " MHz within "
                      << 1e6 * lock_run << " us\n";
        lock_times.push_back(start.lock_time);
    }
    print("lock_time_us", 1e6 * lock_times[highest(lock_times)]);

    // Margins in the bands and codes the logic chose
    std::vector<double> worst_per_m;
    std::vector<MarginCase> worst_cases;
    for (const ColdStart& start : starts) {
        int band = start.outputs.band, icp = start.outputs.icp, m = start.m;
        double lock_vctrl = curve_vctrl(fit.bands[band], 2 * m * fit.ref_hz);
        auto cases = margin_cases(fit, band, icp, m, lock_vctrl);
        std::vector<double> margins;
        for (const MarginCase& entry : cases) {
            margins.push_back(entry.margin.phase_margin_deg);
            std::string prefix = "m" + std::to_string(m) + "_" + entry.where;
            print(prefix + "_kvco_mhz_v", entry.kvco / 1e6);
            print(prefix + "_phase_margin_deg", entry.margin.phase_margin_deg);
        }
        const MarginCase& worst = cases[lowest(margins)];
        print("phase_margin_m" + std::to_string(m) + "_deg", worst.margin.phase_margin_deg);
        worst_per_m.push_back(worst.margin.phase_margin_deg);
        worst_cases.push_back(worst);
    }
    const MarginCase& worst = worst_cases[lowest(worst_per_m)];
    print("phase_margin_deg", worst.margin.phase_margin_deg);
    print("crossover_mhz", worst.margin.crossover_hz / 1e6);

    // Jitter estimate at the 600 MHz lock point
    if (fit.noise) {
        const ColdStart& start = starts.back();
        double f0 = 12 * fit.ref_hz;
        const auto& curve = fit.bands[start.outputs.band];
        double kvco = curve_slope(curve, curve_vctrl(curve, f0));
        LinearLoop loop = linear_loop(fit, start.outputs.icp, 6, kvco);
        JitterTerms terms = jitter_terms(fit, loop, f0, 10e3, 25e6);
        print("ring_l1mhz_dbc_hz", ring_phase_noise_dbc(*fit.noise, 1e6));
        print("jitter_ring_ps", 1e12 * terms.ring);
        print("jitter_pump_ps", 1e12 * terms.pump);
        print("jitter_vosc_ps", 1e12 * terms.vosc);
        print("jitter_r1_ps", 1e12 * terms.r1);
        print("jitter_bias_ps", 1e12 * terms.bias);
        print("jitter_rms_ps", 1e12 * terms.total);
    }

    print("model_run_cpu_s", cpu_seconds());
    return 0;
}

double number_option(const std::map<std::string, std::string>& options, const std::string& name)
{
    auto found = options.find(name);
    if (found == options.end())
        throw std::runtime_error("step needs " + name);
    const char* text = found->second.c_str();
    char* end = nullptr;
    double value = std::strtod(text, &end);
    if (end == text || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error(name + " '" + found->second + "' is not a number");
    return value;
}

int whole_option(const std::map<std::string, std::string>& options, const std::string& name,
                 int low, int high)
{
    double value = number_option(options, name);
    if (value != std::floor(value) || value < low || value > high)
        throw std::runtime_error(name + " must be a whole number from " + std::to_string(low) +
                                 " to " + std::to_string(high));
    return static_cast<int>(value);
}

std::map<std::string, std::string> read_options(const std::vector<std::string>& arguments,
                                                const std::vector<std::string>& known)
{
    std::map<std::string, std::string> options;
    for (std::size_t i = 2; i < arguments.size(); i += 2) {
        const std::string& name = arguments[i];
        bool ok = false;
        for (const std::string& option : known)
            ok = ok || name == option;
        if (!ok)
            throw std::runtime_error("unknown option '" + name + "'");
        if (i + 1 >= arguments.size())
            throw std::runtime_error(name + " needs a value");
        options[name] = arguments[i + 1];
    }
    return options;
}

int run_spectrum(const std::vector<std::string>& arguments)
{
    if (arguments.size() < 2)
        throw std::runtime_error("spectrum needs a fit file");
    auto options = read_options(arguments, {"--band", "--icp", "--m"});
    Fit fit = read_fit(arguments[1]);
    int band = whole_option(options, "--band", 0, 7);
    int icp = whole_option(options, "--icp", 0, 3);
    int m = whole_option(options, "--m", 4, 6);
    fit.require_band(band);

    double f0 = 2 * m * fit.ref_hz;
    const auto& curve = fit.bands[band];
    double kvco = curve_slope(curve, curve_vctrl(curve, f0));
    LinearLoop loop = linear_loop(fit, icp, m, kvco);
    auto dbc = [](double density) { return 10 * std::log10(density / 2); };
    std::printf("# offset_hz ring pump bias vosc r1 total (dBc/Hz)\n");
    for (int k = 0; k <= 40; ++k) {
        double f = 1e4 * std::pow(10.0, k / 10.0);
        NoiseDensity density = output_phase_noise(fit, loop, f);
        std::printf("%.6g %.4f %.4f %.4f %.4f %.4f %.4f\n", f, dbc(density.ring), dbc(density.pump),
                    dbc(density.bias), dbc(density.vosc), dbc(density.r1), dbc(density.total()));
    }
    return 0;
}

int run_step(const std::vector<std::string>& arguments)
{
    if (arguments.size() < 2)
        throw std::runtime_error("step needs a fit file");
    auto options = read_options(arguments, {"--band", "--icp", "--m", "--step-s", "--cycles",
                                            "--freq-error-pct"});

    Fit fit = read_fit(arguments[1]);
    Controls controls;
    controls.en = controls.cp_en = true;
    controls.band = whole_option(options, "--band", 0, 7);
    controls.icp = whole_option(options, "--icp", 0, 3);
    controls.m = whole_option(options, "--m", 4, 6);
    double step = number_option(options, "--step-s");
    int cycles = whole_option(options, "--cycles", 1, 100000);
    double error_pct = options.count("--freq-error-pct") ? number_option(options, "--freq-error-pct") : 0;
    if (std::fabs(step) >= 0.5 / fit.ref_hz)
        throw std::runtime_error("--step-s must be under half a reference period");
    fit.require_band(controls.band);

    Loop loop(fit);
    loop.start_locked(controls, error_pct / 100);
    print("step_start_vctrl_v", loop.vctrl());
    loop.delay_reference(step);

    // Half a reference period past the last edge, so its nearest fb rise is known
    long edges = 0;
    double stop = -1;
    while (stop < 0 || loop.time() < stop) {
        Edge edge = loop.next_edge();
        if (edge.signal == Signal::ref && edge.rising && ++edges == cycles)
            stop = edge.time + 0.5 * loop.ref_period();
    }
    for (int k = 1; k <= cycles; ++k)
        print("step_error_ps_" + std::to_string(k),
              1e12 * phase_error(loop.ref_rises()[k - 1], loop.fb_rises()));
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    std::vector<std::string> arguments(argv + 1, argv + argc);
    if (arguments.empty() || arguments[0] == "--help" || arguments[0] == "-h") {
        std::cout << usage;
        return arguments.empty() ? 2 : 0;
    }
    try {
        if (arguments[0] == "step")
            return run_step(arguments);
        if (arguments[0] == "spectrum")
            return run_spectrum(arguments);
        if (arguments.size() != 1)
            throw std::runtime_error("the default command takes one fit file");
        return run_figures(arguments[0]);
    } catch (const std::exception& problem) {
        std::cerr << "safiq_model: " << problem.what() << "\n";
        return 1;
    }
}
