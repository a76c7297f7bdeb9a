// Event-driven analog loop
#pragma once

#include <array>
#include <deque>
#include <random>
#include <vector>

#include "fit.hpp"

namespace safiq {

// Band curves, linear between points and extended along the end segments
double curve_frequency(const std::vector<CurvePoint>& curve, double vctrl);
double curve_slope(const std::vector<CurvePoint>& curve, double vctrl, bool from_below = false);
double curve_vctrl(const std::vector<CurvePoint>& curve, double freq);

using State = std::array<double, 3>;  // vc1, vgate, vosc as a vctrl equivalent

struct NetworkInputs {
    double current = 0;  // A into vctrl
    bool preset = false;
    double tap = 0;      // V, the preset tap at the present vdd
    bool en = false;
    double shift = 0;    // V, the rail's pull on vosc as a vctrl equivalent
};

// Filter and regulator, advanced exactly for inputs held over the step
class Network {
public:
    explicit Network(const Fit& fit);
    void set_inputs(const NetworkInputs& inputs);
    const NetworkInputs& inputs() const { return inputs_; }
    State propagate(const State& from, double h);
    double vctrl(const State& state) const;
    void keep_step(double h) { kept_step_ = h; }

private:
    using Matrix = std::array<std::array<double, 4>, 4>;

    const Fit& fit_;
    NetworkInputs inputs_;
    Matrix matrix_{};
    double kept_step_ = -1;
    bool kept_valid_ = false;
    Matrix kept_transition_{};
};

struct Controls {
    bool en = false;
    bool cp_en = false;
    bool preset = false;
    int psel = tap_mid;
    int band = 0;
    int icp = 0;
    int m = 6;
};

enum class Signal { ref, fb, div2 };

struct Edge {
    Signal signal = Signal::ref;
    bool rising = false;
    double time = 0;
};

// Divided clock from a generator in place of the oscillator, for the lock-detector cases
struct ExternalFb {
    double period = 20e-9;
    double offset = 0;  // s, fb rise after the reference rise, from the next reference rise on
    double jitter_rms = 0;
    unsigned seed = 1;
};

class Loop {
public:
    explicit Loop(const Fit& fit);

    // Everything at 0 V with the oscillator stopped
    void start_cold();
    // In lock with the oscillator freq_error (fraction) off N ref_hz, fb on the first reference edge
    void start_locked(const Controls& controls, double freq_error);
    void use_external_fb(const ExternalFb& external);

    void set_controls(const Controls& controls);
    Edge next_edge();

    void set_vdd(double vdd);
    void set_curve_scale(double scale);
    void delay_reference(double seconds);

    double time() const { return time_; }
    double vctrl() const;
    const State& state() const { return state_; }
    double vgate() const { return state_[1]; }
    double vosc_equivalent() const { return state_[2]; }
    double frequency() const { return frequency_at(state_); }
    double vdd() const { return vdd_; }
    const Controls& controls() const { return controls_; }
    const Fit& fit() const { return fit_; }
    double ref_period() const { return ref_period_; }

    const std::vector<double>& ref_rises() const { return ref_rises_; }
    const std::vector<double>& fb_rises() const { return fb_rises_; }

    // vctrl at which the band, scaled, runs at freq
    double vctrl_for(int band, double freq) const;

private:
    void rebuild();
    double rail_shift() const;  // V of vctrl that the rail's pull on vosc is worth
    double frequency_at(const State& state) const;
    double pump_current() const;
    bool advance(double until);
    void oscillator_edge();
    double next_ref_rise() const;
    double next_ref_fall() const;
    void pfd_set(bool up_edge);

    const Fit& fit_;
    double ref_period_;
    double step_max_;

    Controls controls_;
    double vdd_;
    double curve_scale_ = 1;
    double extra_current_ = 0;  // A during the up and down overlap, from the offset charge
    Network network_;

    double time_ = 0;
    State state_{};
    double phase_ = 0;  // oscillator cycles
    double next_cycle_ = 1;

    // Reference
    long ref_index_ = 0;      // next rise
    long ref_fall_index_ = 0;  // next fall
    double ref_offset_ = 0;

    // PFD
    bool up_ = false, down_ = false;
    double reset_at_ = -1;

    // Divider
    int count_ = 0;
    int divide_ = 12;
    bool div2_ = false;
    std::deque<std::pair<double, bool>> fb_pending_;

    bool external_ = false;
    ExternalFb external_fb_;
    std::mt19937 jitter_random_;
    long external_index_ = 0;
    double external_start_ = 0;
    double external_next_div2_ = 0;

    std::vector<double> ref_rises_;
    std::vector<double> fb_rises_;
};

}  // namespace safiq
