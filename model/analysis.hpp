// Margins, lock rule and worst picks
#pragma once

#include <string>
#include <vector>

#include "fit.hpp"
#include "linear.hpp"

namespace safiq {

// Sampling delay of half a reference period, then the PFD's reset and the divider
LinearLoop linear_loop(const Fit& fit, int icp, int m, double kvco);

struct MarginCase {
    std::string where;  // lock, window_low or window_high
    double vctrl = 0;
    double kvco = 0;
    Margin margin;
};

// At the lock point and at both ends of the usable window of the band
std::vector<MarginCase> margin_cases(const Fit& fit, int band, int icp, int m, double lock_vctrl);

// Index of the smallest or largest value, the first one on a tie
std::size_t lowest(const std::vector<double>& values);
std::size_t highest(const std::vector<double>& values);

// PFD error of the reference edge at ref: nearest fb rise minus ref, or a NaN with no fb rise
double phase_error(double ref, const std::vector<double>& fb_rises);

// Lock means the flag is asserted and every error has been within band for hold
class LockWatch {
public:
    explicit LockWatch(double band = 50e-12, double hold = 2e-6) : band_(band), hold_(hold) {}
    void add(double time, double error, bool flag);
    bool locked() const { return since_ >= 0; }
    // Start of the present stretch of lock, or -1
    double since() const { return since_; }

private:
    double band_, hold_;
    double settled_from_ = -1;
    double since_ = -1;
};

}  // namespace safiq
