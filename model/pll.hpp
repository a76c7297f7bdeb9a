// The loop model closed around the Verilated logic
#pragma once

#include <deque>
#include <functional>
#include <utility>

#include "fit.hpp"
#include "logic.hpp"
#include "loop.hpp"

namespace safiq {

struct CycleRecord {
    long index = 0;
    double time = 0;   // reference rise
    double error = 0;  // s, nearest fb rise minus the reference rise
    LogicOutputs outputs;  // just after the rise
    double vctrl = 0;  // V, the gate voltage, which is vctrl without the pump's ripple
    double frequency = 0;
};

Controls controls_from(const LogicOutputs& outputs);

class Pll {
public:
    explicit Pll(const Fit& fit);

    Loop& loop() { return loop_; }
    Logic& logic() { return logic_; }

    // Reset over two reference cycles, released at a falling edge, then M is written
    void cold_start(int m);
    double released_at() const { return released_at_; }
    void queue_write(int address, int value);
    bool writes_pending() const { return !writes_.empty(); }

    // Runs until the reference rise at or after stop, or until on_cycle returns false.
    // on_cycle sees each reference cycle once the fb edges around it are known.
    void run_until(double stop, const std::function<bool(const CycleRecord&)>& on_cycle = {});

private:
    void apply_outputs();

    Loop loop_;
    Logic logic_;
    std::deque<std::pair<int, int>> writes_;
    bool write_presented_ = false;
    double released_at_ = 0;
    long cycles_ = 0;
    bool have_pending_ = false;
    CycleRecord pending_;
    LogicOutputs last_outputs_;
};

}  // namespace safiq
