// PLL lock check from ref, fb and out edge times
#pragma once

#include <vector>

namespace safiq {

struct LockResult {
    double ref_period_ps = 0;
    std::vector<double> errors_ps;  // signed fb - ref, one per ref edge
    std::vector<int> out_counts;    // out cycles between the out edges nearest ref edges i and i + 1
    double lock_error_ps = 0;
    int bad_counts = 0;
    double last_error_ps = 0;
    bool settled = false;
    double settle_time = 0;  // s
};

// Edge times in seconds. A cycle whose out count is not ratio scores one
// full reference period. Without settling, settle_time is one reference
// period after the last ref edge.
LockResult check_lock(const std::vector<double>& ref, const std::vector<double>& fb,
                      const std::vector<double>& out, int ratio, int cycles,
                      double settle_band_ps = 100);

}  // namespace safiq
