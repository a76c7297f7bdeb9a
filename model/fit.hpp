// Fit file of one corner
#pragma once

#include <array>
#include <optional>
#include <string>
#include <vector>

namespace safiq {

struct CurvePoint {
    double vctrl = 0;  // V
    double freq = 0;   // Hz
};

struct Pump {
    double up = 0;    // A
    double down = 0;  // A
};

struct RingNoise {
    double kick_charge = 0;  // C
    double swing_charge = 0;  // C
    std::vector<std::array<double, 2>> isf_points;  // cycle fraction, phase shift in rad
    double node_white = 0;  // A^2/Hz
    double node_corner = 0;  // Hz
    int nodes = 0;
    double pump_white = 0;  // A^2/Hz
    double vosc_white = 0;  // V^2/Hz
    double vosc_corner = 0;  // Hz
    double bias_white = 0;  // A^2/Hz
};

enum Tap { tap_mid = 0, tap_high = 1, tap_low = 2 };

struct Fit {
    std::string source;
    std::string corner;
    double vdd = 0;
    double temp_c = 0;
    double ref_hz = 0;
    std::array<std::vector<CurvePoint>, 8> bands;
    std::array<Pump, 4> icp;
    double pump_offset_charge = 0;
    double pfd_reset = 0;
    double divider_delay = 0;
    double r1 = 0, c1 = 0, gate_r = 0, c2 = 0;
    double ldo_pole_hz = 0;
    double ldo_gain = 0;
    double ldo_rail_gain = 0;
    std::array<double, 3> preset{};
    double preset_tau = 0;
    double window_low = 0, window_high = 0;
    std::optional<RingNoise> noise;

    bool has_band(int band) const { return bands.at(band).size() >= 2; }
    void require_all_bands() const;
    void require_band(int band) const;
};

Fit parse_fit(const std::string& text, const std::string& source);
Fit read_fit(const std::string& path);

}  // namespace safiq
