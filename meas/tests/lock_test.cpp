#include <cmath>

#include "lock.hpp"
#include "support.hpp"

using safiq::check_lock;
using safiq::LockResult;

namespace {

const int ratio = 12;
const int edges = 30;
const int cycles = 10;

struct Run {
    std::vector<double> ref, fb, out;
};

// Out edges spaced evenly inside each reference cycle, one dropped or one
// added in the cycles named
Run make_run(const std::vector<double>& errors_ps, double period = 20e-9, int dropped = -1,
             int added = -1)
{
    Run run;
    for (int i = 0; i < edges; ++i) {
        double t = 1e-9 + i * period;
        run.ref.push_back(t);
        run.fb.push_back(t + 1e-12 * errors_ps[i]);
        double step = period / ratio;
        for (int j = 0; j < ratio; ++j)
            if (!(i == dropped && j == 5))
                run.out.push_back(t + 0.3e-9 + j * step);
        if (i == added)
            run.out.push_back(t + 0.3e-9 + (ratio - 0.5) * step);
    }
    return run;
}

std::vector<double> small_errors()
{
    std::vector<double> errors;
    for (int i = 0; i < edges; ++i)
        errors.push_back(7.0 * (i % 3 - 1));
    return errors;
}

LockResult check(const Run& run)
{
    return check_lock(run.ref, run.fb, run.out, ratio, cycles);
}

void largest_early_and_late()
{
    std::vector<double> errors = small_errors();
    errors[edges - cycles - 1] = 150;
    errors[edges - cycles] = 80;
    errors[edges - 1] = 12;
    LockResult early = check(make_run(errors));
    test::near(early.lock_error_ps, 80, 1e-3, "largest error first in the window");
    test::near(early.last_error_ps, 12, 1e-3, "last error positive when fb is late");
    test::check(early.bad_counts == 0, "no bad counts");

    errors = small_errors();
    errors[edges - cycles - 1] = 150;
    errors[edges - 1] = -80;
    LockResult late = check(make_run(errors));
    test::near(late.lock_error_ps, 80, 1e-3, "largest error last in the window");
    test::near(late.last_error_ps, -80, 1e-3, "last error negative when fb is early");
    test::near(late.errors_ps[3], 7.0 * (3 % 3 - 1), 1e-3, "error at an early ref edge");
}

void miscounted_cycles()
{
    std::vector<double> errors = small_errors();
    LockResult missing = check(make_run(errors, 19.9e-9, edges - 5));
    test::check(missing.out_counts[edges - 5] == ratio - 1, "missing out edge counted");
    test::near(missing.lock_error_ps, 19900, 0.01, "missing out edge scores a full period");
    test::check(missing.bad_counts == 1, "missing out edge is one bad count");

    LockResult first = check(make_run(errors, 20e-9, edges - cycles - 1));
    test::check(first.bad_counts == 1, "first cycle of the window is checked");
    LockResult before = check(make_run(errors, 20e-9, edges - cycles - 2));
    test::check(before.bad_counts == 0, "cycle before the window is not checked");
    test::near(before.lock_error_ps, 7, 1e-3, "cycle before the window leaves small errors");

    LockResult extra = check(make_run(errors, 20e-9, -1, edges - 3));
    test::check(extra.bad_counts == 1 && extra.out_counts[edges - 3] == ratio + 1,
                "extra out edge is a bad count");
}

// Out edges right on the ref edges, alternately 3 ps early and late
void out_edge_on_ref_edge()
{
    Run run = make_run(small_errors());
    run.out.clear();
    double step = 20e-9 / ratio;
    for (int i = 0; i < edges; ++i)
        for (int j = 0; j < ratio; ++j)
            run.out.push_back(run.ref[i] + j * step + (j == 0 ? (i % 2 ? 3e-12 : -3e-12) : 0));
    LockResult result = check(run);
    test::check(result.bad_counts == 0, "out edge on the ref edge counts N every cycle");
    test::near(result.lock_error_ps, 7, 1e-3, "out edge on the ref edge leaves the phase errors");

    run.out.erase(run.out.begin() + (edges - 4) * ratio + 6);
    result = check(run);
    test::check(result.bad_counts == 1, "missing out edge still counted near the ref edge");
}

void settling()
{
    std::vector<double> errors(edges, 5.0);
    for (int i = 0; i < 15; ++i)
        errors[i] = 600 * std::pow(0.7, i) * (i % 2 ? -1 : 1);
    errors[15] = -120;
    Run run = make_run(errors);
    LockResult result = check(run);
    test::check(result.settled, "settles");
    test::near(result.settle_time, run.ref[16], 1e-15, "settle time after the last excursion");

    errors.back() = 150;
    result = check(make_run(errors));
    test::check(!result.settled && result.settle_time > run.ref.back(),
                "no settling reported past the run");

    errors.back() = 5;
    result = check(make_run(errors, 20e-9, 20));
    test::near(result.settle_time, run.ref[22], 1e-15, "bad count delays settling");
}

}  // namespace

void lock_tests()
{
    test::run("lock largest error", largest_early_and_late);
    test::run("lock miscounted cycles", miscounted_cycles);
    test::run("lock out edge on the ref edge", out_edge_on_ref_edge);
    test::run("lock settling", settling);
    test::run("lock too short", [] {
        Run run = make_run(small_errors());
        run.ref.resize(cycles);
        test::fails([&] { check(run); }, {"reference cycles"}, "lock needs K cycles");
    });
}
