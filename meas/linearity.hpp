// Phase interpolator linearity over one cycle of codes
#pragma once

#include <string>
#include <vector>

namespace safiq {

struct Linearity {
    std::vector<double> unwrapped_deg;  // phase per code, unwrapped from code 0
    std::vector<double> steps_deg;      // code k to k + 1, the last one the wrap to code 0
    std::vector<double> inl_lsb;        // signed, mean removed
    bool monotonic = false;
    double dnl_lsb = 0;
    int dnl_code = 0;  // code the worst step leaves
    double worst_inl_lsb = 0;
    int inl_code = 0;
    std::vector<double> span_deg;           // per coarse region
    std::vector<double> boundary_step_deg;  // from the last code of region C to the first of C + 1
};

// Text file of "CODE PHASE_DEG" lines, blank lines and # comments allowed.
// Returns the phase indexed by code.
std::vector<double> read_code_phases(const std::string& path, int codes);

// A region's span is its fine slope times the region size, that is
// (phase of its last code - phase of its first) * region / (region - 1).
// The boundary step is left out, because the coarse taps alone would make
// any region look 60 degrees wide.
Linearity interpolator_linearity(const std::vector<double>& phase_deg, double lsb_deg,
                                 int region);

}  // namespace safiq
