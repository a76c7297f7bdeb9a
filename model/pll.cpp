#include "pll.hpp"

#include <stdexcept>
#include <string>

#include "analysis.hpp"

namespace safiq {

Controls controls_from(const LogicOutputs& outputs)
{
    if (outputs.psel > 2)
        throw std::runtime_error("logic drives psel = 3, which has no tap");
    if (outputs.msel > 2)
        throw std::runtime_error("logic drives msel = 3, which has no divide ratio");
    Controls controls;
    controls.en = outputs.en;
    controls.cp_en = outputs.cp_en;
    controls.preset = outputs.preset;
    controls.psel = outputs.psel;
    controls.band = outputs.band;
    controls.icp = outputs.icp;
    controls.m = 4 + outputs.msel;
    return controls;
}

Pll::Pll(const Fit& fit) : loop_(fit) {}

void Pll::cold_start(int m)
{
    if (m < 4 || m > 6)
        throw std::runtime_error("M must be 4, 5 or 6");
    loop_.start_cold();
    writes_.clear();
    write_presented_ = false;
    have_pending_ = false;
    cycles_ = 0;
    logic_.clear_write();
    logic_.set_reset(true);
    last_outputs_ = logic_.outputs();
    loop_.set_controls(controls_from(last_outputs_));

    int falls = 0;
    while (falls < 2) {
        Edge edge = loop_.next_edge();
        if (edge.signal == Signal::ref) {
            logic_.set_ref(edge.rising);
            if (!edge.rising)
                ++falls;
        } else if (edge.signal == Signal::fb) {
            logic_.set_fb(edge.rising);
        } else {
            logic_.set_div2(edge.rising);
        }
    }
    logic_.set_reset(false);
    released_at_ = loop_.time();
    apply_outputs();
    queue_write(1, m - 4);
}

void Pll::queue_write(int address, int value) { writes_.emplace_back(address, value); }

void Pll::apply_outputs()
{
    LogicOutputs outputs = logic_.outputs();
    if (outputs.en != last_outputs_.en || outputs.cp_en != last_outputs_.cp_en ||
        outputs.preset != last_outputs_.preset || outputs.psel != last_outputs_.psel ||
        outputs.band != last_outputs_.band || outputs.icp != last_outputs_.icp ||
        outputs.msel != last_outputs_.msel)
        loop_.set_controls(controls_from(outputs));
    last_outputs_ = outputs;
}

void Pll::run_until(double stop, const std::function<bool(const CycleRecord&)>& on_cycle)
{
    for (;;) {
        Edge edge = loop_.next_edge();
        if (edge.signal == Signal::ref) {
            if (!edge.rising && !write_presented_ && !writes_.empty()) {
                logic_.present_write(writes_.front().first, writes_.front().second);
                write_presented_ = true;
            }
            logic_.set_ref(edge.rising);
            if (edge.rising && write_presented_) {
                logic_.clear_write();
                writes_.pop_front();
                write_presented_ = false;
            }
        } else if (edge.signal == Signal::fb) {
            logic_.set_fb(edge.rising);
        } else {
            logic_.set_div2(edge.rising);
        }
        apply_outputs();

        if (edge.signal != Signal::ref || !edge.rising)
            continue;

        // Every fb rise near the previous edge has happened by now, so its cycle is complete
        bool go_on = true;
        if (have_pending_) {
            pending_.error = phase_error(pending_.time, loop_.fb_rises());
            if (on_cycle)
                go_on = on_cycle(pending_);
        }
        pending_.index = cycles_++;
        pending_.time = edge.time;
        pending_.outputs = last_outputs_;
        pending_.vctrl = loop_.vgate();
        pending_.frequency = loop_.frequency();
        have_pending_ = true;
        if (!go_on || edge.time >= stop)
            return;
    }
}

}  // namespace safiq
