#include <cmath>
#include <limits>

#include "analysis.hpp"
#include "support.hpp"

using safiq::LockWatch;

namespace {

void nearest_fb()
{
    std::vector<double> fb = {10e-9, 30e-9, 50e-9};
    test::near(safiq::phase_error(29e-9, fb), 1e-9, 1e-18, "fb late");
    test::near(safiq::phase_error(31e-9, fb), -1e-9, 1e-18, "fb early");
    test::near(safiq::phase_error(5e-9, fb), 5e-9, 1e-18, "before the first fb");
    test::near(safiq::phase_error(60e-9, fb), -10e-9, 1e-18, "after the last fb");
    test::check(std::isnan(safiq::phase_error(1e-9, {})), "no fb gives NaN");
}

// One reference edge every 20 ns from 0 to stop with error and flag from functions of time
template <typename Error, typename Flag>
LockWatch watch(double stop, Error error, Flag flag)
{
    LockWatch result;
    for (long k = 0; k * 20e-9 <= stop + 1e-15; ++k) {
        double t = k * 20e-9;
        result.add(t, error(t), flag(t));
    }
    return result;
}

void rules()
{
    // Flag at 10 us, settled from 4 us: lock at 10 us
    auto a = watch(20e-6, [](double t) { return t < 4e-6 ? 1e-9 : 10e-12; },
                   [](double t) { return t >= 10e-6 - 1e-15; });
    test::near(a.since(), 10e-6, 1e-12, "lock when the flag rises after settling");

    // Flag early, settled from 12 us: lock at 14 us, after 2 us settled
    auto b = watch(20e-6, [](double t) { return t < 12e-6 - 1e-15 ? 60e-12 : -40e-12; },
                   [](double t) { return t >= 3e-6; });
    test::near(b.since(), 14e-6, 1e-12, "lock 2 us after the error settles");

    // A kick of 51 ps at 16 us restarts the 2 us
    auto c = watch(20e-6, [](double t) { return std::fabs(t - 16e-6) < 1e-12 ? -51e-12 : 0.0; },
                   [](double) { return true; });
    test::near(c.since(), 16e-6 + 20e-9 + 2e-6, 1e-12, "a kick past the band restarts");

    // Flag drops at the end
    auto d = watch(20e-6, [](double) { return 0.0; }, [](double t) { return t < 19e-6; });
    test::check(!d.locked(), "no lock once the flag drops");

    auto e = watch(20e-6, [](double) { return std::numeric_limits<double>::quiet_NaN(); },
                   [](double) { return true; });
    test::check(!e.locked(), "no lock without fb");
}

}  // namespace

void watch_tests()
{
    test::run("nearest fb", nearest_fb);
    test::run("lock rules", rules);
}
