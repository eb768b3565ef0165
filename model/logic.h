// Verilated control logic
#pragma once

#include <cstdint>
#include <memory>
#include <string>

namespace shrike {

struct LogicInputs {
    bool ref_clk = false;
    bool fb_clk = false;
    bool pclk = false;
    bool rst_n = false;
    bool psel = false;
    bool penable = false;
    bool pwrite = false;
    uint32_t paddr = 0;
    uint32_t pwdata = 0;
};

struct LogicOutputs {
    uint32_t prdata = 0;
    bool pready = false;
    bool pslverr = false;
    uint32_t band = 0;
    uint32_t icp = 0;
    bool hold = false;
    bool preset = false;
    bool gate_en = false;
    bool gate_clr = false;
    bool bias_en = false;
    bool reg_en = false;
    uint32_t n = 0;
    bool cnt_rstb = false;
    bool ref_lost = false;
    bool locked = false;
};

// shrike_logic behind a plain interface, so that only logic.cpp sees the Verilated headers
class Logic {
public:
    // cell_corner picks the delay cells' timing (fast, typical or slow), empty for typical
    explicit Logic(const std::string& cell_corner = "");
    ~Logic();

    LogicInputs in;

    // Evaluate at a time in seconds, rounded to the logic's time precision
    LogicOutputs eval(double time);

    // Time of the logic's next own event (delays), or infinity
    double next_event();

private:
    struct Model;
    std::unique_ptr<Model> model_;
};

}  // namespace shrike
