// Logic bench around the loop model
#include <bitset>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <functional>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "analysis.hpp"
#include "fit.hpp"
#include "pll.hpp"

using namespace safiq;

namespace {

const char* usage =
    "usage: safiq_logic_bench CASE_FILE\n"
    "Runs the logic scenarios on the band curves of CASE_FILE (fit-file format) and prints\n"
    "each check, each scenario's figures, failures, failures_in_reach, scenarios and\n"
    "unreachable_flagged. A case that asks for a lock beyond band 0's top counts apart from\n"
    "failures_in_reach.\n";

const double lock_limit = 25e-6;  // lock_time, at most 25 us
const int window_cycles = 32;

class Checks {
public:
    void scenario(const std::string& name, const std::string& description)
    {
        current_ = name;
        beyond_reach_ = false;
        ++scenarios_;
        std::printf("# scenario %d, %s: %s\n", scenarios_, name.c_str(), description.c_str());
    }

    // A case that asks for a lock the curves cannot give counts its misses apart
    void reach(bool within, const std::string& why)
    {
        beyond_reach_ = !within;
        if (!within)
            std::printf("# %s: beyond reach, %s\n", current_.c_str(), why.c_str());
    }

    void check(bool ok, const std::string& what, const std::string& figure = "")
    {
        std::string line = current_ + ": " + what + (figure.empty() ? "" : " (" + figure + ")");
        std::printf("%s %s\n", ok ? "pass" : "FAIL", line.c_str());
        if (ok)
            return;
        misses_.push_back(line + (beyond_reach_ ? ", beyond reach" : ""));
        if (!beyond_reach_)
            ++misses_in_reach_;
    }

    void figure(const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

    int scenarios() const { return scenarios_; }
    const std::vector<std::string>& misses() const { return misses_; }
    int misses_in_reach() const { return misses_in_reach_; }

private:
    std::string current_;
    bool beyond_reach_ = false;
    int scenarios_ = 0;
    int misses_in_reach_ = 0;
    std::vector<std::string> misses_;
};

std::string text(double value, const char* unit)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.4g %s", value, unit);
    return buffer;
}

// What a cold start did, from reset release
struct Run {
    bool ever_locked = false;    // flag ever asserted
    bool cal_fail_rose = false;
    bool locked = false;         // flag and settled phase at the end
    double lock_time = -1;       // s, start of the final lock
    LogicOutputs last;
    double vctrl = 0;
    double vdd = 0;
    double release = 0;  // s, absolute
};

using Hook = std::function<void(Pll&, const CycleRecord&, const Run&)>;

// Cold start at M, stopped once lock has held for hold, or at limit
Run cold_run(const Fit& fit, int m, double scale, double limit, double hold, const Hook& hook = {},
             double vdd = 0)
{
    Pll pll(fit);
    pll.loop().set_curve_scale(scale);
    if (vdd > 0)
        pll.loop().set_vdd(vdd);
    pll.cold_start(m);
    double release = pll.released_at();
    LockWatch watch;
    Run run;
    run.release = release;
    pll.run_until(release + limit, [&](const CycleRecord& cycle) {
        watch.add(cycle.time, cycle.error, cycle.outputs.locked);
        run.ever_locked = run.ever_locked || cycle.outputs.locked;
        run.cal_fail_rose = run.cal_fail_rose || cycle.outputs.cal_fail;
        run.last = cycle.outputs;
        run.vctrl = cycle.vctrl;
        run.vdd = pll.loop().vdd();
        run.locked = watch.locked();
        run.lock_time = watch.locked() ? watch.since() - release : -1;
        if (hook)
            hook(pll, cycle, run);
        return !(hold > 0 && watch.locked() && cycle.time - watch.since() >= hold);
    });
    return run;
}

double mid_frequency(const Fit& fit, int band)
{
    return curve_frequency(fit.bands[band], fit.preset[tap_mid]);
}

// The window's top follows vdd, its bottom does not
bool in_window(const Fit& fit, const Run& run, double vdd)
{
    double top = fit.window_high + (vdd - fit.vdd);
    return run.vctrl >= fit.window_low && run.vctrl <= top;
}

std::string lock_text(double seconds)
{
    return seconds < 0 ? "no lock" : text(1e6 * seconds, "us");
}

// Lock time only when there is one, so a missing lock never reads as a time
void lock_figures(Checks& checks, const std::string& name, const Run& run)
{
    checks.figure(name + "_locked", run.locked);
    if (run.locked)
        checks.figure(name + "_lock_us", 1e6 * run.lock_time);
}

std::string percent_name(double value)
{
    char buffer[16];
    std::snprintf(buffer, sizeof buffer, "%03d", static_cast<int>(std::lround(value * 100)));
    return buffer;
}

// Targets around a band's preset frequency lock inside the window
void band_reach(Checks& checks, const Fit& fit)
{
    checks.scenario("R1 band reach", "targets at 0.91, 0.98 and 1.09 of band 3 at the mid preset");
    const int band = 3;
    for (double ratio : {0.91, 0.98, 1.09}) {
        double scale = 12 * fit.ref_hz / (ratio * mid_frequency(fit, band));
        Run run = cold_run(fit, 6, scale, 80e-6, 4e-6);
        std::string name = "r1_" + percent_name(ratio);
        lock_figures(checks, name, run);
        checks.figure(name + "_band", run.last.band);
        checks.figure(name + "_vctrl_v", run.vctrl);
        checks.check(run.locked, "locks at " + text(ratio, "x"), lock_text(run.lock_time));
        checks.check(!run.cal_fail_rose, "no cal_fail at " + text(ratio, "x"));
        checks.check(in_window(fit, run, fit.vdd), "vctrl inside the window at " + text(ratio, "x"),
                     text(run.vctrl, "V"));
    }
}

// Beyond band 0's reach the search fails and lock never shows
bool unreachable(Checks& checks, const Fit& fit)
{
    checks.scenario("unreachable", "target 15 % beyond band 0 at the high preset");
    double top = curve_frequency(fit.bands[0], fit.preset[tap_high]);
    double scale = 12 * fit.ref_hz / (1.15 * top);
    Run run = cold_run(fit, 6, scale, 60e-6, 0);
    checks.figure("unreachable_cal_fail", run.cal_fail_rose);
    checks.figure("unreachable_band", run.last.band);
    checks.check(run.cal_fail_rose, "cal_fail rises");
    checks.check(!run.ever_locked, "locked never asserts");
    return run.cal_fail_rose && !run.ever_locked;
}

// Forced band, divided clock from a generator, for the lock detector alone
struct Detector {
    bool ever_locked = false;
    double first_lock = -1;  // s from release
    bool dropped = false;
    long windows_held = 0;
};

Detector detector_run(const Fit& fit, const ExternalFb& external, long windows)
{
    Pll pll(fit);
    pll.cold_start(6);
    pll.queue_write(2, 2);    // band 2, icp 0
    pll.queue_write(0, 0x7);  // run, force, relock
    pll.loop().use_external_fb(external);
    double release = pll.released_at();
    Detector result;
    long held_cycles = 0;
    double stop = release + (2000 + windows * window_cycles) * pll.loop().ref_period();
    pll.run_until(stop, [&](const CycleRecord& cycle) {
        if (cycle.outputs.locked) {
            if (!result.ever_locked)
                result.first_lock = cycle.time - release;
            result.ever_locked = true;
            ++held_cycles;
        } else if (result.ever_locked) {
            result.dropped = true;
        }
        return !(result.ever_locked && held_cycles >= windows * window_cycles);
    });
    result.windows_held = held_cycles / window_cycles;
    return result;
}

// fb at the reference edge with jitter locks and holds
void near_edge(Checks& checks, const Fit& fit)
{
    checks.scenario("R7 fb at the reference edge", "divided clock -200 to +200 ps from ref with 20 ps rms jitter");
    unsigned seed = 1;
    for (double offset : {-200e-12, -50e-12, 0.0, 50e-12, 200e-12}) {
        ExternalFb external;
        external.period = 1 / fit.ref_hz;
        external.offset = offset;
        external.jitter_rms = 20e-12;
        external.seed = seed++;
        Detector run = detector_run(fit, external, 1000);
        std::string label = text(1e12 * offset, "ps");
        std::string name = "r7_" + std::string(offset < 0 ? "minus_" : "plus_") +
                           std::to_string(static_cast<int>(std::lround(std::fabs(offset) * 1e12)));
        checks.figure(name + "_windows_held", run.windows_held);
        checks.check(run.ever_locked, "locks at " + label, lock_text(run.first_lock));
        checks.check(!run.dropped && run.windows_held >= 1000, "holds 1000 windows at " + label,
                     std::to_string(run.windows_held) + " windows");
    }
}

// A loop off frequency never shows lock
void off_frequency(Checks& checks, const Fit& fit)
{
    checks.scenario("S5/F2 off frequency", "divided clock 0.5 % and 1 % off frequency");
    unsigned seed = 11;
    for (double error : {0.005, -0.005, 0.01, -0.01}) {
        ExternalFb external;
        external.period = 1 / (fit.ref_hz * (1 + error));
        external.jitter_rms = 20e-12;
        external.seed = seed++;
        Detector run = detector_run(fit, external, 300);
        std::string label = text(100 * error, "%");
        checks.check(!run.ever_locked, "never locks at " + label);
    }
}

// A target between two bands' preset frequencies locks without cal_fail
void band_gap(Checks& checks, const Fit& fit)
{
    checks.scenario("F3 band gap", "target in the middle of the gap between bands 3 and 4");
    double middle = std::sqrt(mid_frequency(fit, 3) * mid_frequency(fit, 4));
    Run run = cold_run(fit, 6, 12 * fit.ref_hz / middle, 80e-6, 4e-6);
    lock_figures(checks, "f3", run);
    checks.figure("f3_band", run.last.band);
    checks.figure("f3_vctrl_v", run.vctrl);
    checks.check(run.locked, "locks", lock_text(run.lock_time));
    checks.check(!run.cal_fail_rose, "no cal_fail");
    checks.check(in_window(fit, run, fit.vdd), "vctrl inside the window", text(run.vctrl, "V"));
}

// Lock at 1.89 V, then the rail falls to 1.71 V
void supply_drift(Checks& checks, const Fit& fit)
{
    checks.scenario("S2 supply", "rail falling from 1.89 to 1.71 V after lock");
    const double high = 1.89, low = 1.71, ramp = 20e-6;
    double ramp_start = -1, vctrl_before = 0;
    bool dropped_in_ramp = false;
    Run run = cold_run(
        fit, 6, 1.0, 90e-6, 0,
        [&](Pll& pll, const CycleRecord& cycle, const Run& so_far) {
            if (ramp_start < 0 && so_far.locked) {
                ramp_start = cycle.time;
                vctrl_before = cycle.vctrl;
            }
            if (ramp_start < 0)
                return;
            double share = std::min(1.0, (cycle.time - ramp_start) / ramp);
            pll.loop().set_vdd(high + (low - high) * share);
            dropped_in_ramp = dropped_in_ramp || !cycle.outputs.locked;
        },
        high);
    checks.figure("s2_band", run.last.band);
    checks.figure("s2_vctrl_1v89_v", vctrl_before);
    checks.figure("s2_vctrl_v", run.vctrl);
    checks.figure("s2_vdd_v", run.vdd);
    checks.check(ramp_start >= 0, "locks at 1.89 V");
    checks.check(std::fabs(run.vdd - low) < 1e-9, "rail reached 1.71 V", text(run.vdd, "V"));
    checks.check(!dropped_in_ramp, "lock flag holds through the ramp");
    checks.check(run.locked, "phase settled at 1.71 V");
    checks.check(in_window(fit, run, low), "vctrl inside the window at 1.71 V", text(run.vctrl, "V"));
}

// Straight band curves of one gain through each band's mid-preset frequency
Fit with_gain(const Fit& fit, double kvco)
{
    Fit copy = fit;
    for (int band = 0; band < 8; ++band) {
        double centre = fit.preset[tap_mid], f = mid_frequency(fit, band);
        copy.bands[band] = {{fit.window_low, f + kvco * (fit.window_low - centre)},
                            {centre, f},
                            {fit.window_high, f + kvco * (fit.window_high - centre)}};
    }
    return copy;
}

// The gain count's icp choice keeps the margin
void gain_count(Checks& checks, const Fit& fit)
{
    checks.scenario("S6 gain count", "gain counts at Kvco 300 and 1000 MHz/V");
    for (double kvco : {300e6, 1000e6}) {
        Fit curves = with_gain(fit, kvco);
        Run run = cold_run(curves, 6, 1.0, 80e-6, 4e-6);
        int icp = run.last.icp;
        double lock_vctrl = curve_vctrl(curves.bands[run.last.band], 12 * fit.ref_hz);
        auto cases = margin_cases(curves, run.last.band, icp, 6, lock_vctrl);
        const Pump& pump = curves.icp[icp];
        double product = 0.5 * (pump.up + pump.down) * kvco / (50.8e-6 * 600e6);
        std::string name = "s6_kvco_" + std::to_string(static_cast<int>(kvco / 1e6));
        double margin = cases[0].margin.phase_margin_deg;
        checks.figure(name + "_icp", icp);
        checks.figure(name + "_gain_ratio", product);
        checks.figure(name + "_phase_margin_deg", margin);
        checks.check(run.locked, "locks at " + text(kvco / 1e6, "MHz/V"));
        checks.check(margin >= 55, "margin at least 55 degrees at " + text(kvco / 1e6, "MHz/V"),
                     "icp " + std::to_string(icp) + ", " + text(margin, "deg"));
    }
}

// Coarse steps of the phase code
void phase_steps(Checks& checks, const Fit& fit)
{
    checks.scenario("S1 phase steps", "phase code across coarse boundaries both ways and through the wrap");
    Pll pll(fit);
    pll.cold_start(6);
    pll.loop().use_external_fb(ExternalFb{1 / fit.ref_hz, 0, 0, 1});

    int empty = 0, wide = 0, not_adjacent = 0, mismatch = 0, not_thermometer = 0;
    int switches = 0, wrong_end = 0, jumps = 0;
    int previous_sel = 1;
    std::uint32_t previous_t = 0;

    // A tap switch goes straight from one neighbour to the next with t at the far end in the same
    // cycle, and t moves by one unit in every other cycle
    auto watch = [&](const CycleRecord& cycle) {
        int sel = cycle.outputs.sel_p;
        std::uint32_t t = cycle.outputs.t;
        int units = static_cast<int>(std::bitset<12>(t).count()) -
                    static_cast<int>(std::bitset<12>(previous_t).count());
        if (sel == 0)
            ++empty;
        if (std::bitset<6>(sel).count() > 1)
            ++wide;
        if (cycle.outputs.sel_n != sel)
            ++mismatch;
        if ((t & (t + 1)) != 0)
            ++not_thermometer;

        if (sel != previous_sel) {
            ++switches;
            int up = ((previous_sel << 1) | (previous_sel >> 5)) & 0x3f;
            int down = ((previous_sel >> 1) | (previous_sel << 5)) & 0x3f;
            if (sel == up) {
                if (previous_t != 0x7ff || t != 0)
                    ++wrong_end;
            } else if (sel == down) {
                if (previous_t != 0 || t != 0x7ff)
                    ++wrong_end;
            } else {
                ++not_adjacent;
            }
        } else if (std::abs(units) > 1) {
            ++jumps;
        }

        previous_sel = sel;
        previous_t = t;
        return true;
    };

    double period = pll.loop().ref_period();
    struct Move {
        int code;
        int boundaries;
    };
    int expected_switches = 0;
    for (Move move : {Move{30, 2}, Move{6, 2}, Move{66, 1}, Move{6, 1}}) {
        pll.queue_write(3, move.code);
        pll.run_until(pll.loop().time() + 80 * period, watch);
        expected_switches += move.boundaries;
        LogicOutputs out = pll.logic().outputs();
        int tap = move.code / 12, fine = move.code % 12;
        bool here = out.sel_p == (1 << tap) && out.t == (1u << fine) - 1;
        checks.check(here, "reaches code " + std::to_string(move.code));
    }

    checks.figure("s1_switches", switches);
    checks.figure("s1_empty_select_cycles", empty);
    checks.check(empty == 0, "sel_p never empty", std::to_string(empty) + " cycles");
    checks.check(wide == 0, "never more than one tap", std::to_string(wide) + " cycles");
    checks.check(switches == expected_switches, "one tap switch at every boundary",
                 std::to_string(switches) + " of " + std::to_string(expected_switches));
    checks.check(not_adjacent == 0, "switching taps are neighbours");
    checks.check(wrong_end == 0, "t goes to the far end with the tap switch", std::to_string(wrong_end) + " switches");
    checks.check(mismatch == 0, "sel_n follows sel_p");
    checks.check(not_thermometer == 0, "t stays a thermometer code");
    checks.check(jumps == 0, "one unit a cycle away from boundaries", std::to_string(jumps) + " jumps");
}

// Sequencer state from the status register
const int status_address = 4;
const int state_search = 2;
const int state_release = 3;

int sequencer_state(Pll& pll) { return pll.logic().read(status_address) >> 4; }

// A step of the oscillator curves after lock, from before to after times the case file's curves.
// When the band in use cannot reach the target on the new curves, the flag must drop and a new
// search must lock again. When it can, the loop may also hold its lock through the step.
void curve_step(Checks& checks, const Fit& fit, const std::string& name, int m, double before, double after)
{
    double target = 2 * m * fit.ref_hz;
    std::string at = " at " + std::to_string(100 * m) + " MHz";
    auto reach = [&](double scale) {
        double top = scale * curve_frequency(fit.bands[0], fit.window_high);
        checks.reach(target <= top, "band 0 tops out at " + text(top / 1e6, "MHz") + " against " +
                                        text(target / 1e6, "MHz"));
    };

    double jumped_at = -1, lost_at = -1, searched_at = -1, found_at = -1, relocked_at = -1;
    int band_before = -1;
    bool cal_fail = false;
    Run run = cold_run(fit, m, before, 110e-6, 0, [&](Pll& pll, const CycleRecord& cycle, const Run& so_far) {
        if (jumped_at < 0 && so_far.locked && cycle.time - pll.released_at() - so_far.lock_time > 2e-6) {
            pll.loop().set_curve_scale(after);
            jumped_at = cycle.time;
            band_before = cycle.outputs.band;
        }
        if (jumped_at < 0)
            return;

        int state = sequencer_state(pll);
        cal_fail = cal_fail || cycle.outputs.cal_fail;
        if (lost_at < 0 && !cycle.outputs.locked)
            lost_at = cycle.time;
        if (lost_at >= 0 && searched_at < 0 && state == state_search)
            searched_at = cycle.time;
        if (searched_at >= 0 && found_at < 0 && state == state_release)
            found_at = cycle.time;
        if (found_at >= 0 && relocked_at < 0 && cycle.outputs.locked)
            relocked_at = cycle.time;
    });

    checks.figure(name + "_band_before", band_before);
    checks.figure(name + "_lost_after_us", lost_at < 0 ? -1 : 1e6 * (lost_at - jumped_at));
    if (relocked_at >= 0)
        checks.figure(name + "_relock_us", 1e6 * (relocked_at - jumped_at));
    checks.figure(name + "_band", run.last.band);
    checks.figure(name + "_vctrl_v", run.vctrl);

    reach(before);
    checks.check(jumped_at >= 0, "locks before the jump" + at);
    if (jumped_at < 0)
        return;

    reach(after);

    double band_top = after * curve_frequency(fit.bands[band_before], fit.window_high);
    std::string band_text =
        "band " + std::to_string(band_before) + " tops out at " + text(band_top / 1e6, "MHz");
    bool must_drop = band_top < target;
    if (must_drop)
        checks.check(lost_at >= 0, "lock flag drops after the jump" + at, band_text);

    // The final stretch of lock must start after the new search, so the old lock never counts
    bool locked_at_end = false;
    if (lost_at >= 0 || must_drop) {
        checks.check(searched_at >= 0, "a new band search runs" + at);
        checks.check(found_at >= 0 && !cal_fail, "the search finds a band" + at, cal_fail ? "cal_fail" : "");
        locked_at_end = relocked_at >= 0 && run.locked && run.release + run.lock_time > found_at;
        std::string relock_text =
            relocked_at < 0 ? "no lock" : text(1e6 * (relocked_at - jumped_at), "us after the jump");
        checks.check(locked_at_end, "locked asserts again and holds" + at, relock_text);
    } else {
        locked_at_end = run.locked && !cal_fail;
        checks.check(locked_at_end, "lock holds through the jump" + at, band_text);
    }
    checks.check(locked_at_end && in_window(fit, run, fit.vdd), "vctrl inside the window at the end" + at,
                 locked_at_end ? text(run.vctrl, "V") : "no lock");
}

// Lock on the fast curves of ss at 1.89 V and -40 C, then back to the case file's curves. The
// speed is band 1's top there against ss (742 and 619 MHz).
void cold_to_slow(Checks& checks, const Fit& fit)
{
    const double cold = 742.0 / 619.0;
    checks.scenario("relock_cold", "lock at 400, 500 and 600 MHz on curves " + text(cold, "x") +
                                       " as fast, then back to them");
    for (int m : {4, 5, 6})
        curve_step(checks, fit, "relock_cold_" + std::to_string(100 * m), m, cold, 1.0);
}

// Cold-start lock time at each output frequency
void lock_times(Checks& checks, const Fit& fit)
{
    checks.scenario("lock time", "cold start at 400, 500 and 600 MHz");
    for (int m : {4, 5, 6}) {
        Run run = cold_run(fit, m, 1.0, 80e-6, 4e-6);
        std::string mhz = std::to_string(100 * m);
        lock_figures(checks, "cold_" + mhz, run);
        checks.check(run.locked && run.lock_time <= lock_limit, "locks within 25 us at " + mhz + " MHz",
                     lock_text(run.lock_time));
        checks.check(!run.cal_fail_rose, "no cal_fail at " + mhz + " MHz");
    }
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2 || std::string(argv[1]) == "--help") {
        std::cout << usage;
        return argc == 2 ? 0 : 2;
    }
    try {
        Fit fit = read_fit(argv[1]);
        fit.require_all_bands();
        Checks checks;

        // A scenario that throws is a listed miss, and the rest still run
        auto guarded = [&](const std::function<void()>& scenario) {
            try {
                scenario();
            } catch (const std::exception& problem) {
                checks.reach(true, "");
                checks.check(false, "runs to its end", problem.what());
            }
        };
        bool flagged = false;
        guarded([&] { band_reach(checks, fit); });
        guarded([&] { flagged = unreachable(checks, fit); });
        guarded([&] { near_edge(checks, fit); });
        guarded([&] { off_frequency(checks, fit); });
        guarded([&] { band_gap(checks, fit); });
        guarded([&] { supply_drift(checks, fit); });
        guarded([&] { gain_count(checks, fit); });
        guarded([&] { phase_steps(checks, fit); });
        // At 600 MHz the 25 % drop asks band 0 for 800 MHz of its own curve, beyond the slow curves
        guarded([&] {
            checks.scenario("relock",
                            "loss of lock at 600 MHz after the oscillator drops 25 %, then a new search");
            curve_step(checks, fit, "relock", 6, 1.0, 0.75);
        });
        guarded([&] {
            checks.scenario("relock_400", "the same at 400 MHz, where faster bands are left");
            curve_step(checks, fit, "relock_400", 4, 1.0, 0.75);
        });
        guarded([&] { cold_to_slow(checks, fit); });
        guarded([&] { lock_times(checks, fit); });

        for (const std::string& miss : checks.misses())
            std::printf("miss: %s\n", miss.c_str());
        std::printf("failures = %zu\n", checks.misses().size());
        std::printf("failures_in_reach = %d\n", checks.misses_in_reach());
        std::printf("scenarios = %d\n", checks.scenarios());
        std::printf("unreachable_flagged = %d\n", flagged ? 1 : 0);
        std::printf("logic_bench_cpu_s = %.3f\n", static_cast<double>(std::clock()) / CLOCKS_PER_SEC);
        return 0;
    } catch (const std::exception& problem) {
        std::cerr << "safiq_logic_bench: " << problem.what() << "\n";
        return 1;
    }
}
