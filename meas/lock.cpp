#include "lock.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace safiq {

LockResult check_lock(const std::vector<double>& ref, const std::vector<double>& fb,
                      const std::vector<double>& out, int ratio, int cycles,
                      double settle_band_ps)
{
    if (ratio < 1 || cycles < 1)
        throw std::runtime_error("divide ratio and cycle count must be positive");
    if (ref.size() < static_cast<std::size_t>(cycles) + 1)
        throw std::runtime_error("only " + std::to_string(ref.empty() ? 0 : ref.size() - 1) +
                                 " reference cycles, " + std::to_string(cycles) + " needed");
    if (fb.empty())
        throw std::runtime_error("no fb edges");

    LockResult result;
    result.ref_period_ps = 1e12 * (ref.back() - ref.front()) / static_cast<double>(ref.size() - 1);

    // PFD error against the nearest fb edge
    for (double t : ref) {
        auto after = std::lower_bound(fb.begin(), fb.end(), t);
        double nearest;
        if (after == fb.end())
            nearest = fb.back();
        else if (after == fb.begin())
            nearest = *after;
        else
            nearest = (*after - t < t - *(after - 1)) ? *after : *(after - 1);
        result.errors_ps.push_back(1e12 * (nearest - t));
    }

    // Out cycles between the out edges nearest each ref edge. Counting from the
    // ref edges themselves would flip between N - 1 and N + 1 whenever an out
    // edge sits within a few picoseconds of the ref edge, as it can in lock.
    if (out.empty())
        throw std::runtime_error("no out edges");
    std::vector<long> nearest_out;
    for (double t : ref) {
        auto after = std::lower_bound(out.begin(), out.end(), t);
        if (after == out.end() || (after != out.begin() && t - *(after - 1) < *after - t))
            --after;
        nearest_out.push_back(static_cast<long>(after - out.begin()));
    }
    for (std::size_t i = 0; i + 1 < ref.size(); ++i)
        result.out_counts.push_back(static_cast<int>(nearest_out[i + 1] - nearest_out[i]));

    // Score per ref edge: |error|, or a full period after a miscounted cycle
    std::vector<double> score(ref.size());
    score[0] = std::fabs(result.errors_ps[0]);
    for (std::size_t i = 1; i < ref.size(); ++i)
        score[i] = result.out_counts[i - 1] == ratio ? std::fabs(result.errors_ps[i])
                                                     : result.ref_period_ps;

    for (std::size_t i = ref.size() - cycles; i < ref.size(); ++i) {
        result.lock_error_ps = std::max(result.lock_error_ps, score[i]);
        if (result.out_counts[i - 1] != ratio)
            ++result.bad_counts;
    }
    result.last_error_ps = result.errors_ps.back();

    std::size_t first_good = ref.size();
    while (first_good > 0 && score[first_good - 1] <= settle_band_ps)
        --first_good;
    result.settled = first_good < ref.size();
    result.settle_time = result.settled ? ref[first_good]
                                        : ref.back() + 1e-12 * result.ref_period_ps;
    return result;
}

}  // namespace safiq
