#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace safiq {
namespace {

const double pi = 3.14159265358979323846;
const double never = std::numeric_limits<double>::infinity();

using Matrix = std::array<std::array<double, 4>, 4>;

Matrix multiply(const Matrix& a, const Matrix& b)
{
    Matrix c{};
    for (int i = 0; i < 4; ++i)
        for (int k = 0; k < 4; ++k)
            for (int j = 0; j < 4; ++j)
                c[i][j] += a[i][k] * b[k][j];
    return c;
}

// Scaling and squaring with a Taylor series, plenty for a 4 x 4 with real poles
Matrix exponential(const Matrix& m, double h)
{
    double norm = 0;
    for (int i = 0; i < 4; ++i) {
        double row = 0;
        for (int j = 0; j < 4; ++j)
            row += std::fabs(m[i][j] * h);
        norm = std::max(norm, row);
    }
    int squarings = norm > 0.5 ? static_cast<int>(std::ceil(std::log2(norm / 0.5))) : 0;
    double scale = h / std::ldexp(1.0, squarings);

    Matrix a{};
    for (int i = 0; i < 4; ++i)
        for (int j = 0; j < 4; ++j)
            a[i][j] = m[i][j] * scale;

    Matrix result{}, term{};
    for (int i = 0; i < 4; ++i)
        result[i][i] = term[i][i] = 1;
    for (int k = 1; k <= 16; ++k) {
        term = multiply(term, a);
        for (int i = 0; i < 4; ++i)
            for (int j = 0; j < 4; ++j)
                term[i][j] /= k;
        for (int i = 0; i < 4; ++i)
            for (int j = 0; j < 4; ++j)
                result[i][j] += term[i][j];
    }
    for (int s = 0; s < squarings; ++s)
        result = multiply(result, result);
    return result;
}

std::size_t segment(const std::vector<CurvePoint>& curve, double vctrl, bool from_below)
{
    if (curve.size() < 2)
        throw std::runtime_error("band curve needs two points");
    std::size_t i = 0;
    while (i + 2 < curve.size() &&
           (from_below ? vctrl > curve[i + 1].vctrl : vctrl >= curve[i + 1].vctrl))
        ++i;
    return i;
}

}  // namespace

double curve_frequency(const std::vector<CurvePoint>& curve, double vctrl)
{
    std::size_t i = segment(curve, vctrl, false);
    const CurvePoint& a = curve[i];
    const CurvePoint& b = curve[i + 1];
    return a.freq + (b.freq - a.freq) * (vctrl - a.vctrl) / (b.vctrl - a.vctrl);
}

double curve_slope(const std::vector<CurvePoint>& curve, double vctrl, bool from_below)
{
    std::size_t i = segment(curve, vctrl, from_below);
    return (curve[i + 1].freq - curve[i].freq) / (curve[i + 1].vctrl - curve[i].vctrl);
}

double curve_vctrl(const std::vector<CurvePoint>& curve, double freq)
{
    if (curve.size() < 2)
        throw std::runtime_error("band curve needs two points");
    std::size_t i = 0;
    while (i + 2 < curve.size() && freq >= curve[i + 1].freq)
        ++i;
    const CurvePoint& a = curve[i];
    const CurvePoint& b = curve[i + 1];
    return a.vctrl + (freq - a.freq) * (b.vctrl - a.vctrl) / (b.freq - a.freq);
}

Network::Network(const Fit& fit) : fit_(fit) { set_inputs(inputs_); }

void Network::set_inputs(const NetworkInputs& inputs)
{
    inputs_ = inputs;
    Matrix m{};
    double r1 = fit_.r1, rg = fit_.gate_r, c1 = fit_.c1, c2 = fit_.c2;

    if (inputs.preset) {
        double rate = 1 / fit_.preset_tau;
        m[0][0] = -rate;
        m[0][3] = rate * inputs.tap;
        m[1][1] = -rate;
        m[1][3] = rate * inputs.tap;
    } else {
        double g = 1 / (r1 + rg);
        m[0][0] = -g / c1;
        m[0][1] = g / c1;
        m[0][3] = inputs.current * rg * g / c1;
        m[1][0] = g / c2;
        m[1][1] = -g / c2;
        m[1][3] = inputs.current * r1 * g / c2;
    }

    double pole = 2 * pi * fit_.ldo_pole_hz;
    m[2][2] = -pole;
    if (inputs.en) {
        m[2][1] = pole;
        m[2][3] = pole * inputs.shift;
    }

    matrix_ = m;
    kept_valid_ = false;
}

State Network::propagate(const State& from, double h)
{
    Matrix transition;
    if (kept_valid_ && h == kept_step_) {
        transition = kept_transition_;
    } else {
        transition = exponential(matrix_, h);
        if (h == kept_step_) {
            kept_transition_ = transition;
            kept_valid_ = true;
        }
    }
    State to{};
    for (int i = 0; i < 3; ++i)
        to[i] = transition[i][0] * from[0] + transition[i][1] * from[1] +
                transition[i][2] * from[2] + transition[i][3];
    return to;
}

double Network::vctrl(const State& state) const
{
    if (inputs_.preset)
        return state[1];
    double r1 = fit_.r1, rg = fit_.gate_r;
    return (inputs_.current * r1 * rg + state[0] * rg + state[1] * r1) / (r1 + rg);
}

Loop::Loop(const Fit& fit)
    : fit_(fit), ref_period_(1 / fit.ref_hz), vdd_(fit.vdd), network_(fit), jitter_random_(1)
{
    // Phase is integrated in steps well inside the regulator pole and the gate RC
    double regulator_tau = 1 / (2 * pi * fit.ldo_pole_hz);
    double gate_tau = fit.gate_r > 0 ? fit.r1 * fit.gate_r / (fit.r1 + fit.gate_r) * fit.c2 : never;
    step_max_ = std::min({0.5e-9, 0.25 * regulator_tau, 0.25 * gate_tau});
    network_.keep_step(0.5 * step_max_);

    const Pump& code0 = fit.icp[0];
    extra_current_ = (fit.pump_offset_charge - (code0.up - code0.down) * fit.pfd_reset) /
                     fit.pfd_reset;
    start_cold();
}

void Loop::start_cold()
{
    controls_ = Controls{};
    time_ = 0;
    state_ = {0, 0, 0};
    phase_ = 0;
    next_cycle_ = 1;
    ref_index_ = ref_fall_index_ = 0;
    ref_offset_ = 0;
    up_ = down_ = false;
    reset_at_ = -1;
    count_ = 0;
    divide_ = 2 * controls_.m;
    div2_ = false;
    fb_pending_.clear();
    ref_rises_.clear();
    fb_rises_.clear();
    rebuild();
}

void Loop::start_locked(const Controls& controls, double freq_error)
{
    start_cold();
    controls_ = controls;
    divide_ = 2 * controls.m;
    double freq = divide_ * fit_.ref_hz * (1 + freq_error);
    double vctrl = vctrl_for(controls.band, freq);
    state_ = {vctrl, vctrl, vctrl + rail_shift()};

    // The divider's Nth edge lands so that fb rises with the first reference edge
    double edge_time = 0.5 * ref_period_ - fit_.divider_delay;
    if (edge_time <= 0)
        throw std::runtime_error("divider delay is longer than half a reference period");
    phase_ = -freq * edge_time;
    next_cycle_ = std::floor(phase_) + 1;
    int before = static_cast<int>(-std::floor(phase_));
    if (before > divide_)
        throw std::runtime_error("oscillator too fast for the start in lock");
    count_ = (divide_ - before) % divide_;
    rebuild();
}

void Loop::use_external_fb(const ExternalFb& external)
{
    external_ = true;
    external_fb_ = external;
    jitter_random_.seed(external.seed);
    external_index_ = 0;
    external_start_ = next_ref_rise();
    fb_pending_.clear();
    external_next_div2_ = external_start_ + external.offset;
}

void Loop::set_controls(const Controls& controls)
{
    if (controls.band < 0 || controls.band > 7 || controls.icp < 0 || controls.icp > 3 ||
        controls.m < 4 || controls.m > 6 || controls.psel < 0 || controls.psel > 2)
        throw std::runtime_error("control word out of range (band " +
                                 std::to_string(controls.band) + ", icp " +
                                 std::to_string(controls.icp) + ", M " +
                                 std::to_string(controls.m) + ", psel " +
                                 std::to_string(controls.psel) + ")");
    if (!fit_.has_band(controls.band))
        throw std::runtime_error("the fit file has no curve for band " +
                                 std::to_string(controls.band));
    bool changed = controls.en != controls_.en || controls.cp_en != controls_.cp_en ||
                   controls.preset != controls_.preset || controls.psel != controls_.psel ||
                   controls.icp != controls_.icp;
    controls_ = controls;
    if (changed)
        rebuild();
}

void Loop::set_vdd(double vdd)
{
    vdd_ = vdd;
    rebuild();
}

void Loop::set_curve_scale(double scale) { curve_scale_ = scale; }

void Loop::delay_reference(double seconds) { ref_offset_ += seconds; }

double Loop::vctrl() const { return network_.vctrl(state_); }

double Loop::rail_shift() const { return fit_.ldo_rail_gain / fit_.ldo_gain * (vdd_ - fit_.vdd); }

double Loop::vctrl_for(int band, double freq) const
{
    return curve_vctrl(fit_.bands.at(band), freq / curve_scale_) - rail_shift();
}

double Loop::frequency_at(const State& state) const
{
    if (!controls_.en)
        return 0;
    double f = curve_scale_ * curve_frequency(fit_.bands[controls_.band], state[2]);
    return std::max(f, 0.0);
}

double Loop::pump_current() const
{
    if (!controls_.en || !controls_.cp_en || controls_.preset)
        return 0;
    const Pump& pump = fit_.icp[controls_.icp];
    double current = 0;
    if (up_)
        current += pump.up;
    if (down_)
        current -= pump.down;
    if (up_ && down_)
        current += extra_current_;
    return current;
}

void Loop::rebuild()
{
    NetworkInputs inputs;
    inputs.current = pump_current();
    inputs.preset = controls_.preset;
    inputs.tap = fit_.preset[controls_.psel] * vdd_ / fit_.vdd;
    inputs.en = controls_.en;
    inputs.shift = rail_shift();
    network_.set_inputs(inputs);
}

// Moves the analog state to until, or to the first oscillator edge before it (returns true)
bool Loop::advance(double until)
{
    while (time_ < until) {
        double h = std::min(step_max_, until - time_);
        State middle = network_.propagate(state_, 0.5 * h);
        State end = network_.propagate(middle, 0.5 * h);
        double f0 = frequency_at(state_), fm = frequency_at(middle), f1 = frequency_at(end);
        double gained = h / 6 * (f0 + 4 * fm + f1);

        if (phase_ + gained >= next_cycle_) {
            // f is a parabola through the three points, so the phase is a cubic in tau
            double a = (-3 * f0 + 4 * fm - f1) / h;
            double b = (2 * f0 - 4 * fm + 2 * f1) / (h * h);
            double wanted = next_cycle_ - phase_;
            double low = 0, high = h;
            for (int i = 0; i < 60; ++i) {
                double tau = 0.5 * (low + high);
                double phase = tau * (f0 + tau * (a / 2 + tau * b / 3));
                (phase < wanted ? low : high) = tau;
            }
            double tau = high;
            state_ = network_.propagate(state_, tau);
            time_ += tau;
            phase_ = next_cycle_;
            return true;
        }

        state_ = end;
        time_ += h;
        phase_ += gained;
    }
    time_ = until;
    return false;
}

void Loop::oscillator_edge()
{
    next_cycle_ += 1;
    div2_ = !div2_;
    ++count_;
    if (count_ >= divide_) {
        count_ = 0;
        divide_ = 2 * controls_.m;
        fb_pending_.emplace_back(time_ + fit_.divider_delay, true);
    } else if (count_ == divide_ / 2) {
        fb_pending_.emplace_back(time_ + fit_.divider_delay, false);
    }
}

double Loop::next_ref_rise() const { return (ref_index_ + 0.5) * ref_period_ + ref_offset_; }

double Loop::next_ref_fall() const { return (ref_fall_index_ + 1.0) * ref_period_ + ref_offset_; }

void Loop::pfd_set(bool up_edge)
{
    if (reset_at_ >= 0)
        return;
    (up_edge ? up_ : down_) = true;
    if (up_ && down_)
        reset_at_ = time_ + fit_.pfd_reset;
    rebuild();
}

Edge Loop::next_edge()
{
    for (;;) {
        if (external_ && fb_pending_.empty()) {
            std::normal_distribution<double> jitter(0, external_fb_.jitter_rms);
            double rise = external_start_ + external_fb_.offset +
                          external_index_ * external_fb_.period +
                          (external_fb_.jitter_rms > 0 ? jitter(jitter_random_) : 0);
            ++external_index_;
            fb_pending_.emplace_back(rise, true);
            fb_pending_.emplace_back(rise + 0.5 * external_fb_.period, false);
        }

        double ref_rise = next_ref_rise(), ref_fall = next_ref_fall();
        double fb = fb_pending_.empty() ? never : fb_pending_.front().first;
        double reset = reset_at_ >= 0 ? reset_at_ : never;
        double div2 = external_ ? external_next_div2_ : never;
        double until = std::min({ref_rise, ref_fall, fb, reset, div2});

        if (external_) {
            time_ = until;
        } else if (advance(until)) {
            oscillator_edge();
            return {Signal::div2, div2_, time_};
        }

        if (until == reset) {
            up_ = down_ = false;
            reset_at_ = -1;
            rebuild();
            continue;
        }
        if (until == fb) {
            bool rising = fb_pending_.front().second;
            fb_pending_.pop_front();
            if (rising) {
                fb_rises_.push_back(time_);
                pfd_set(false);
            }
            return {Signal::fb, rising, time_};
        }
        if (until == ref_rise) {
            ++ref_index_;
            ref_rises_.push_back(time_);
            pfd_set(true);
            return {Signal::ref, true, time_};
        }
        if (until == ref_fall) {
            ++ref_fall_index_;
            return {Signal::ref, false, time_};
        }
        div2_ = !div2_;
        external_next_div2_ += external_fb_.period / (2.0 * controls_.m);
        return {Signal::div2, div2_, time_};
    }
}

}  // namespace safiq
