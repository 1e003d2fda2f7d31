#include "digital.h"

#include "Vpll_digital.h"
#include "verilated.h"

// Every flop starts at one, as in logic.cpp, so that the reset pulse falls at each synchroniser's output.
struct Digital::Design {
    VerilatedContext context;
    std::unique_ptr<Vpll_digital> model;

    Design() {
        context.randReset(1);
        model = std::make_unique<Vpll_digital>(&context);
    }
};

Digital::Digital() : design_(std::make_unique<Design>()) {
    auto& top = *design_->model;
    top.por_n = 1;
    top.pclk = 0;
    top.psel = 0;
    top.penable = 0;
    top.pwrite = 0;
    top.paddr = 0;
    top.pwdata = 0;
    top.ref_clk = 0;
    top.div_clk = 0;
    top.mux_ack = 0;
    top.eval();
}

Digital::~Digital() { design_->model->final(); }

void Digital::reset() {
    auto& top = *design_->model;
    top.por_n = 0;
    top.eval();
    top.por_n = 1;
    top.eval();
}

void Digital::bus_clock(bool level) {
    design_->model->pclk = level;
    design_->model->eval();
}

void Digital::bus(const BusDrive& drive) {
    auto& top = *design_->model;
    top.psel = drive.select;
    top.penable = drive.enable;
    top.pwrite = drive.write;
    top.paddr = drive.address & 0x1F;
    top.pwdata = drive.data;
    top.eval();
}

void Digital::ref_clock(bool level) {
    design_->model->ref_clk = level;
    design_->model->eval();
}

void Digital::div_clock(bool level) {
    design_->model->div_clk = level;
    design_->model->eval();
}

void Digital::mux_ack(bool level) {
    design_->model->mux_ack = level;
    design_->model->eval();
}

DigitalOutputs Digital::outputs() const {
    const auto& top = *design_->model;
    DigitalOutputs result;
    result.p = top.p;
    result.cp_hold = top.cp_hold;
    result.band = top.band;
    result.ss = top.ss;
    result.preset = top.preset;
    result.sel = top.sel;
    result.mux_reset = top.mux_reset;
    result.prdata = top.prdata;
    result.pready = top.pready;
    result.pslverr = top.pslverr;
    return result;
}
