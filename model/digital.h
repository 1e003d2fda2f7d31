// The Verilated pll_digital behind a plain class
#pragma once

#include <cstdint>
#include <memory>

struct DigitalOutputs {
    int p = 0;
    bool cp_hold = true;
    int band = 0;
    int ss = 0;
    int preset = 0;
    bool sel = false;
    bool mux_reset = false;
    uint32_t prdata = 0;
    bool pready = false;
    bool pslverr = false;
};

struct BusDrive {
    bool select = false;
    bool enable = false;
    bool write = false;
    int address = 0;
    uint32_t data = 0;
};

class Digital {
public:
    Digital();
    ~Digital();
    Digital(const Digital&) = delete;
    Digital& operator=(const Digital&) = delete;

    void reset();  // pulse por_n low and release it
    void bus_clock(bool level);
    void bus(const BusDrive& drive);
    void ref_clock(bool level);
    void div_clock(bool level);
    void mux_ack(bool level);
    DigitalOutputs outputs() const;

private:
    struct Design;
    std::unique_ptr<Design> design_;
};
