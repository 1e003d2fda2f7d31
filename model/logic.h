// Clocked logic around the loop: the Verilated control top
#pragma once

#include <cstdint>
#include <memory>

struct LogicConfig {
    bool fast_relock = false;  // warm start: regulator up, band_cfg, modulator from the start state
    int start_y = 0;           // modulator output in force before the start state loads, fast relock
    int nint = 9;
    uint32_t nfrac = 0;
    int band = 4;  // taken in fast relock, or when the search is off
    bool band_search = true;
    bool dither = false;
    uint32_t start_acc1 = 0;
    uint32_t start_acc2 = 0;
    bool start_carry1 = false;
    bool start_carry2 = false;
};

struct LogicOutputs {
    int p = 0;
    bool cp_hold = true;
    int band = 0;
    int ss = 0;
    int preset = 0;
    bool sel = false;
    bool lock = false;
    bool ref_lost = false;
    bool band_fail = false;
};

class Logic {
public:
    explicit Logic(const LogicConfig& config);
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    void reset();  // pulse rst_n low and release it
    void ref_clock(bool level);
    void div_clock(bool level);
    void mux_ack(bool level);
    LogicOutputs outputs() const;

private:
    struct Design;
    std::unique_ptr<Design> design_;
};
