#include "logic.h"

#include "Vmodel_logic.h"
#include "verilated.h"

// Every flop starts at one, so that the reset pulse is a falling edge at each reset synchroniser's output too.
// From zeros those outputs would never fall, and the flops behind them would keep their zeros until a clock.
struct Logic::Design {
    VerilatedContext context;
    std::unique_ptr<Vmodel_logic> model;

    Design() {
        context.randReset(1);
        model = std::make_unique<Vmodel_logic>(&context);
    }
};

Logic::Logic(const LogicConfig& config) : design_(std::make_unique<Design>()) {
    auto& top = *design_->model;
    top.warm_start = config.fast_relock;
    top.p_reset = (config.nint + config.start_y - 8) & 0x7;
    top.nint = config.nint & 0xF;
    top.nfrac = config.nfrac & 0xFFFFFF;
    top.band_cfg = config.band & 0x7;
    top.band_search_en = config.band_search;
    top.dither_en = config.dither;
    top.start_acc1 = config.start_acc1 & 0xFFFFFF;
    top.start_acc2 = config.start_acc2 & 0xFFFFFF;
    top.start_carry1 = config.start_carry1;
    top.start_carry2 = config.start_carry2;
    top.ref_clk = 0;
    top.div_clk = 0;
    top.mux_ack = 0;
    top.rst_n = 1;
    top.eval();
}

Logic::~Logic() { design_->model->final(); }

// Verilator applies reset values on the falling edge of rst_n, so the reset starts high.
void Logic::reset() {
    auto& top = *design_->model;
    top.rst_n = 0;
    top.eval();
    top.rst_n = 1;
    top.eval();
}

void Logic::ref_clock(bool level) {
    design_->model->ref_clk = level;
    design_->model->eval();
}

void Logic::div_clock(bool level) {
    design_->model->div_clk = level;
    design_->model->eval();
}

void Logic::mux_ack(bool level) {
    design_->model->mux_ack = level;
    design_->model->eval();
}

LogicOutputs Logic::outputs() const {
    const auto& top = *design_->model;
    LogicOutputs result;
    result.p = top.p;
    result.cp_hold = top.cp_hold;
    result.band = top.band;
    result.ss = top.ss;
    result.preset = top.preset;
    result.sel = top.sel;
    result.lock = top.lock;
    result.ref_lost = top.ref_lost;
    result.band_fail = top.band_fail;
    return result;
}
