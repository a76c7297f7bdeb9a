#include "logic.hpp"

#include <stdexcept>

#include "Vsafiq_ctrl.h"
#include "verilated.h"

namespace safiq {

struct Logic::Model {
    VerilatedContext context;
    Vsafiq_ctrl top{&context};
};

Logic::Logic() : model_(std::make_unique<Model>())
{
    auto& top = model_->top;
    top.ref_clk = 0;
    top.rst_n = 0;
    top.fb = 0;
    top.div2 = 0;
    top.reg_addr = 0;
    top.reg_wdata = 0;
    top.reg_we = 0;
    top.eval();
}

Logic::~Logic() { model_->top.final(); }

void Logic::set_reset(bool asserted)
{
    model_->top.rst_n = asserted ? 0 : 1;
    model_->top.eval();
}

void Logic::set_ref(bool level)
{
    model_->top.ref_clk = level;
    model_->top.eval();
}

void Logic::set_fb(bool level)
{
    model_->top.fb = level;
    model_->top.eval();
}

void Logic::set_div2(bool level)
{
    model_->top.div2 = level;
    model_->top.eval();
}

void Logic::present_write(int address, int value)
{
    if (address < 0 || address > 15 || value < 0 || value > 255)
        throw std::runtime_error("register write out of range");
    auto& top = model_->top;
    top.reg_addr = address;
    top.reg_wdata = value;
    top.reg_we = 1;
    top.eval();
}

void Logic::clear_write()
{
    model_->top.reg_we = 0;
    model_->top.eval();
}

int Logic::read(int address)
{
    auto& top = model_->top;
    top.reg_addr = address;
    top.eval();
    return top.reg_rdata;
}

LogicOutputs Logic::outputs() const
{
    const auto& top = model_->top;
    LogicOutputs out;
    out.locked = top.locked;
    out.cal_fail = top.cal_fail;
    out.en = top.en;
    out.cp_en = top.cp_en;
    out.preset = top.preset;
    out.psel = top.psel;
    out.band = top.band;
    out.icp = top.icp;
    out.msel = top.msel;
    out.t = top.t;
    out.sel_p = top.sel_p;
    out.sel_n = top.sel_n;
    return out;
}

}  // namespace safiq
