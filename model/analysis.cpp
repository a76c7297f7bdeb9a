#include "analysis.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

#include "loop.hpp"

namespace safiq {

LinearLoop linear_loop(const Fit& fit, int icp, int m, double kvco)
{
    LinearLoop loop;
    const Pump& pump = fit.icp.at(icp);
    loop.icp = 0.5 * (pump.up + pump.down);
    loop.kvco = kvco;
    loop.n = 2 * m;
    loop.r1 = fit.r1;
    loop.c1 = fit.c1;
    loop.gate_r = fit.gate_r;
    loop.c2 = fit.c2;
    loop.ldo_pole_hz = fit.ldo_pole_hz;
    loop.delay = 0.5 / fit.ref_hz + fit.pfd_reset + fit.divider_delay;
    loop.ref_hz = fit.ref_hz;
    return loop;
}

std::vector<MarginCase> margin_cases(const Fit& fit, int band, int icp, int m, double lock_vctrl)
{
    fit.require_band(band);
    const auto& curve = fit.bands[band];
    std::vector<MarginCase> cases;
    auto add = [&](const std::string& where, double vctrl, bool from_below) {
        MarginCase entry;
        entry.where = where;
        entry.vctrl = vctrl;
        entry.kvco = curve_slope(curve, vctrl, from_below);
        entry.margin = phase_margin(linear_loop(fit, icp, m, entry.kvco));
        cases.push_back(entry);
    };
    add("lock", lock_vctrl, false);
    add("window_low", fit.window_low, false);
    add("window_high", fit.window_high, true);
    return cases;
}

std::size_t lowest(const std::vector<double>& values)
{
    if (values.empty())
        throw std::runtime_error("no values to pick from");
    return static_cast<std::size_t>(std::min_element(values.begin(), values.end()) - values.begin());
}

std::size_t highest(const std::vector<double>& values)
{
    if (values.empty())
        throw std::runtime_error("no values to pick from");
    return static_cast<std::size_t>(std::max_element(values.begin(), values.end()) - values.begin());
}

double phase_error(double ref, const std::vector<double>& fb_rises)
{
    if (fb_rises.empty())
        return std::numeric_limits<double>::quiet_NaN();
    auto after = std::lower_bound(fb_rises.begin(), fb_rises.end(), ref);
    if (after == fb_rises.end())
        return fb_rises.back() - ref;
    if (after == fb_rises.begin())
        return *after - ref;
    double late = *after - ref, early = *(after - 1) - ref;
    return late < -early ? late : early;
}

void LockWatch::add(double time, double error, bool flag)
{
    if (std::isnan(error) || std::fabs(error) > band_)
        settled_from_ = -1;
    else if (settled_from_ < 0)
        settled_from_ = time;

    // A picosecond of slack, so a hold of whole reference periods is not lost to rounding
    bool holds = flag && settled_from_ >= 0 && time - settled_from_ >= hold_ - 1e-12;
    if (!holds)
        since_ = -1;
    else if (since_ < 0)
        since_ = time;
}

}  // namespace safiq
