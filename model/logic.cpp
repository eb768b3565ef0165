// Verilated control logic
#include "logic.h"

#include <cmath>
#include <limits>

#include "Vshrike_logic.h"
#include "verilated.h"

namespace shrike {

struct Logic::Model {
    VerilatedContext context;
    std::unique_ptr<Vshrike_logic> top;
    double tick = 1e-12;
};

Logic::Logic(const std::string& cell_corner) : model_(new Model)
{
    // The delay cell model reads its corner at time 0
    std::string argument = cell_corner.empty() ? "" : "+dlygate=" + cell_corner;
    const char* arguments[] = {"shrike_logic", argument.c_str()};
    model_->context.commandArgs(cell_corner.empty() ? 1 : 2, arguments);
    model_->top.reset(new Vshrike_logic(&model_->context, "shrike_logic"));
    model_->tick = std::pow(10.0, model_->context.timeprecision());
}

Logic::~Logic()
{
    model_->top->final();
}

LogicOutputs Logic::eval(double time)
{
    Vshrike_logic& top = *model_->top;

    // Keep logic time monotonic after rounding
    uint64_t ticks = static_cast<uint64_t>(std::llround(time / model_->tick));
    if (ticks > model_->context.time()) model_->context.time(ticks);

    top.ref_clk_i = in.ref_clk;
    top.fb_clk_i = in.fb_clk;
    top.pclk_i = in.pclk;
    top.rst_ni = in.rst_n;
    top.psel_i = in.psel;
    top.penable_i = in.penable;
    top.pwrite_i = in.pwrite;
    top.paddr_i = in.paddr & 0x1F;
    top.pwdata_i = in.pwdata;
    top.eval();

    LogicOutputs out;
    out.prdata = top.prdata_o;
    out.pready = top.pready_o;
    out.pslverr = top.pslverr_o;
    out.band = top.band_o;
    out.icp = top.icp_o;
    out.hold = top.hold_o;
    out.preset = top.preset_o;
    out.gate_en = top.gate_en_o;
    out.gate_clr = top.gate_clr_o;
    out.bias_en = top.bias_en_o;
    out.reg_en = top.reg_en_o;
    out.n = top.n_o;
    out.cnt_rstb = top.cnt_rstb_o;
    out.ref_lost = top.ref_lost_o;
    out.locked = top.locked_o;
    return out;
}

double Logic::next_event()
{
    if (!model_->top->eventsPending()) return std::numeric_limits<double>::infinity();
    return static_cast<double>(model_->top->nextTimeSlot()) * model_->tick;
}

}  // namespace shrike
