// Verilated safiq_ctrl
#pragma once

#include <cstdint>
#include <memory>

namespace safiq {

struct LogicOutputs {
    bool locked = false;
    bool cal_fail = false;
    bool en = false;
    bool cp_en = false;
    bool preset = false;
    int psel = 0;
    int band = 0;
    int icp = 0;
    int msel = 0;
    std::uint32_t t = 0;
    int sel_p = 0;
    int sel_n = 0;
};

class Logic {
public:
    Logic();
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    void set_reset(bool asserted);
    void set_ref(bool level);
    void set_fb(bool level);
    void set_div2(bool level);
    // Held on the register port until clear_write, so the next ref rise takes it
    void present_write(int address, int value);
    void clear_write();
    int read(int address);

    LogicOutputs outputs() const;

private:
    struct Model;
    std::unique_ptr<Model> model_;
};

}  // namespace safiq
