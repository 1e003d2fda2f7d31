// Logic bench: pll_digital closed around the loop model's blocks
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <ctime>
#include <iostream>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "digital_loop.h"

namespace {

// registers
constexpr int CTRL = 0x00, NINT = 0x04, NFRAC = 0x08, BAND = 0x0C, STATUS = 0x10;
constexpr uint32_t ENABLE = 1, RELOCK = 2, FAST = 4, SEARCH = 0x10;
constexpr uint32_t LOCK = 1, REF_LOST = 2, BAND_FAIL = 4, RATIO_ERROR = 8, WRITE_ERROR = 0x10, RELOCK_ERROR = 0x20;
constexpr uint32_t BAND_VALID = 0x100;
constexpr int VLOW = 1, VMID = 2, VHIGH = 3;

uint32_t mode_of(uint32_t status) { return (status >> 8) & 3; }

// bounds
constexpr double lock_limit = 30e-6;         // enable to lock
constexpr double ratio_tolerance = 1e-3;     // mean ring frequency over fref, against N
constexpr double ratio_window = 10e-6;       // after lock, for that mean
constexpr double handoff_limit = 100e-9;     // sel to ack
constexpr int freeze_edges = 4;              // reference edges from the stop to cp_hold
constexpr double settle_after_reset = 2e-6;  // power-on mux reset done
constexpr double us = 1e-6;

std::string format(const char* pattern, ...) {
    char text[512];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(text, sizeof text, pattern, arguments);
    va_end(arguments);
    return text;
}

double microseconds(double time) { return time == never ? -1 : time / us; }

class Checks {
public:
    explicit Checks(bool verbose) : verbose_(verbose) {}

    void begin(const std::string& scenario) {
        scenario_ = scenario;
        ++scenarios_;
    }

    bool check(bool ok, const std::string& name, const std::string& detail) {
        ++checks_;
        if (!ok) ++failures_;
        if (!ok || verbose_) std::cerr << (ok ? "pass " : "FAIL ") << scenario_ << ": " << name << ": " << detail << "\n";
        return ok;
    }

    // a scenario that cannot go on counts as one failure
    void abort(const std::string& reason) {
        ++failures_;
        std::cerr << "FAIL " << scenario_ << ": stopped: " << reason << "\n";
    }

    int checks() const { return checks_; }
    int failures() const { return failures_; }
    int scenarios() const { return scenarios_; }

private:
    bool verbose_;
    std::string scenario_;
    int checks_ = 0, failures_ = 0, scenarios_ = 0;
};

struct Ratio {
    int nint;
    uint32_t nfrac;
    double value;
};

Ratio ratio_of(double value) {
    const int nint = static_cast<int>(std::floor(value));
    const auto nfrac = static_cast<uint32_t>(std::llround((value - nint) * 16777216.0));
    return {nint, nfrac, value};
}

// polls STATUS back to back until (status & mask) == value, up to `until`
std::optional<double> wait_status(DigitalLoop& loop, uint32_t mask, uint32_t value, double until,
                                  uint32_t* last = nullptr) {
    while (loop.time() < until) {
        const uint32_t status = loop.read(STATUS);
        if (last) *last = status;
        if ((status & mask) == value) return loop.time();
    }
    return std::nullopt;
}

bool any_after(const DigitalLoop& loop, const std::string& name, int value, double from, double to = never) {
    for (const auto& change : loop.trace(name))
        if (change.time >= from && change.time <= to && change.value == value) return true;
    return false;
}

int value_at(const DigitalLoop& loop, const std::string& name, double time) {
    int value = 0;
    for (const auto& change : loop.trace(name))
        if (change.time <= time) value = change.value;
    return value;
}

std::string phase_text(const OutputPhase& phase) {
    return format("%s phase of %.3f ns from %.4f us", phase.high ? "high" : "low", phase.length * 1e9,
                  phase.start / us);
}

void check_output(Checks& checks, const DigitalLoop& loop, const std::string& label, const std::string& window) {
    const auto& short_phases = loop.short_phases();
    checks.check(short_phases.empty(), label + "no output phase under 0.5 ns " + window,
                 short_phases.empty() ? "shortest a " + phase_text(loop.shortest_phase())
                                      : format("%zu short phases, first a ", short_phases.size()) +
                                            phase_text(short_phases.front()));
}

// ring frequency over fref, averaged from now over `window`
double measured_ratio(DigitalLoop& loop, double window) {
    const double start = loop.time(), cycles = loop.ring_cycles_total();
    loop.run_for(window);
    return (loop.ring_cycles_total() - cycles) / ((loop.time() - start) / loop.reference_period());
}

// band that puts the lock voltage nearest to vmid
int band_for(const Params& params, double ratio) {
    int best = -1;
    double distance = 0;
    for (int band = 0; band < 8; ++band) {
        const auto vctrl = lock_voltage(params, band, ratio * params.fref_hz);
        if (vctrl && (best < 0 || std::abs(*vctrl - params.vmid_v) < distance)) {
            best = band;
            distance = std::abs(*vctrl - params.vmid_v);
        }
    }
    return best;
}

struct Start {
    bool locked = false;
    double enable = never;
    double lock = never;
};

// Writes the ratio and enables with the band search. With `full`, every step of the start is judged.
Start cold_start(DigitalLoop& loop, Checks& checks, const Ratio& ratio, bool full) {
    const std::string label = format("N = %g: ", ratio.value);
    Start start;
    bool error = loop.write(NINT, ratio.nint);
    error = loop.write(NFRAC, ratio.nfrac) || error;
    loop.watch_output(true);
    error = loop.write(CTRL, ENABLE | SEARCH) || error;
    start.enable = loop.time();
    if (!checks.check(!error, label + "ratio and enable accepted", format("pslverr %d", error))) return start;

    uint32_t status = 0;
    const auto locked = wait_status(loop, LOCK, LOCK, start.enable + lock_limit, &status);
    start.locked = locked.has_value();
    checks.check(start.locked, label + "locks within 30 us of the enable",
                 format("STATUS %03x at %.2f us, enable at %.2f us", status, microseconds(loop.time()),
                        microseconds(start.enable)));
    if (!start.locked) return start;
    start.lock = *locked;
    loop.run_for(1 * us);
    loop.watch_output(false);
    if (!full) return start;

    const double period = loop.reference_period();

    // soft-start: 1 to 7, 25 reference cycles a step
    std::vector<Change> steps;
    for (const auto& change : loop.trace("ss"))
        if (change.time > start.enable && change.time < start.lock) steps.push_back(change);
    bool ramp = steps.size() == 7;
    for (size_t i = 0; ramp && i < steps.size(); ++i) {
        ramp = steps[i].value == static_cast<int>(i) + 1;
        if (i > 0) ramp = ramp && std::abs((steps[i].time - steps[i - 1].time) / period - 25) <= 1;
    }
    std::string seen;
    for (const auto& step : steps) seen += format(" %d@%.2f", step.value, microseconds(step.time));
    checks.check(ramp, label + "soft-start steps ss 1 to 7, 25 cycles apart", "ss changes" + seen);

    // every start from off leaves the mux reset before the regulator ramps
    const double released = loop.first_change("mux_reset", 0, start.enable);
    const double first_step = steps.empty() ? never : steps.front().time;
    checks.check(value_at(loop, "mux_reset", start.enable) == 1 && released < first_step,
                 label + "mux_reset released before the ramp",
                 format("mux_reset %d at the enable, released %.3f us, ss 1 at %.3f us",
                        value_at(loop, "mux_reset", start.enable), microseconds(released),
                        microseconds(first_step)));

    // band search at the presets, then the loop closes with the presets open
    const double ramp_done = steps.empty() ? start.enable : steps.back().time;
    const double closed = loop.first_change("cp_hold", 0, start.enable);
    checks.check(any_after(loop, "preset", VMID, start.enable, closed) && value_at(loop, "preset", closed) == 0 &&
                     closed > ramp_done,
                 label + "band search at vmid, then the loop closes",
                 format("ss 7 at %.2f us, loop closed at %.2f us, preset at close %d", microseconds(ramp_done),
                        microseconds(closed), value_at(loop, "preset", closed)));
    const uint32_t band = loop.read(BAND);
    checks.check((band & BAND_VALID) && static_cast<int>(band & 7) == loop.outputs().band,
                 label + "search leaves its band valid", format("BAND %03x, band out %d", band,
                                                                 loop.outputs().band));
    checks.check(!(status & (REF_LOST | BAND_FAIL | RATIO_ERROR | WRITE_ERROR | RELOCK_ERROR)) &&
                     mode_of(status) == 1,
                 label + "status at lock", format("STATUS %03x", status));

    // sel to the loop clock after lock, and the mux follows
    const double sel = loop.first_change("sel", 1, start.enable);
    const double ack = loop.first_change("ack", 1, start.enable);
    // Lock comes 128 reference cycles after the reference domain closes the loop, and the pump's release
    // trails that by two and a half divider cycles, so sel can rise 126.5 cycles after cp_hold falls.
    checks.check(sel >= closed + 126 * period && std::abs(start.lock - sel) < handoff_limit,
                 label + "sel rises with lock",
                 format("loop closed %.3f us, sel %.3f us, lock read %.3f us", microseconds(closed),
                        microseconds(sel), microseconds(start.lock)));
    checks.check(ack > sel && ack - sel < handoff_limit, label + "ack follows sel",
                 format("sel %.4f us, ack %.4f us", microseconds(sel), microseconds(ack)));
    check_output(checks, loop, label, "from the enable to 1 us after lock");

    const double measured = measured_ratio(loop, ratio_window);
    checks.check(std::abs(measured - ratio.value) < ratio_tolerance, label + "ring at N fref",
                 format("mean ratio %.6f over %.0f us", measured, ratio_window / us));
    return start;
}

// 1. register access

void registers(const Params& params, Checks& checks, uint64_t seed) {
    checks.begin("registers");
    DigitalLoop loop(params, seed);
    loop.run_for(settle_after_reset);

    struct Expect {
        int address;
        uint32_t value;
        const char* name;
    };
    for (const auto& reset : {Expect{CTRL, 0x10, "CTRL"}, Expect{NINT, 10, "NINT"}, Expect{NFRAC, 0, "NFRAC"},
                              Expect{BAND, 4, "BAND"}, Expect{STATUS, 0, "STATUS"}}) {
        bool error = true;
        const uint32_t value = loop.read(reset.address, &error);
        checks.check(value == reset.value && !error, std::string(reset.name) + " reset value",
                     format("%08x, pslverr %d", value, error));
    }

    // write and read back, reserved bits read as zero
    struct Access {
        int address;
        uint32_t write;
        uint32_t read;
        const char* name;
    };
    for (const auto& access : {Access{NINT, 0xFFFFFFF5, 0x5, "NINT"}, Access{NINT, 0x0000000A, 0xA, "NINT"},
                               Access{NFRAC, 0xFFFFFFFF, 0xFFFFFF, "NFRAC"},
                               Access{NFRAC, 0x5AA5A55A, 0xA5A55A, "NFRAC"}, Access{NFRAC, 0, 0, "NFRAC"},
                               Access{BAND, 0xFFFFFFFB, 0x103, "BAND"}, Access{BAND, 0x00000004, 0x104, "BAND"},
                               Access{CTRL, 0xFFFFFFF8, 0x18, "CTRL"}, Access{CTRL, 0x00000010, 0x10, "CTRL"}}) {
        const bool error = loop.write(access.address, access.write);
        bool read_error = true;
        const uint32_t value = loop.read(access.address, &read_error);
        checks.check(!error && !read_error && value == access.read,
                     format("%s write %08x reads %08x", access.name, access.write, access.read),
                     format("read %08x, pslverr %d on write, %d on read", value, error, read_error));
    }

    // a ratio write clears the band's valid bit
    loop.write(BAND, 5);
    loop.write(NINT, 10);
    uint32_t band = loop.read(BAND);
    checks.check(band == 5, "NINT write clears the band's valid bit", format("BAND %03x", band));
    loop.write(BAND, 4);
    loop.write(NFRAC, 0);
    band = loop.read(BAND);
    checks.check(band == 4, "NFRAC write clears the band's valid bit", format("BAND %03x", band));

    // STATUS is read-only apart from its error flags
    bool error = loop.write(STATUS, 0xFFFFFFC7);
    uint32_t status = loop.read(STATUS);
    checks.check(!error && status == 0, "STATUS ignores writes to its read-only bits",
                 format("STATUS %03x, pslverr %d", status, error));

    // bad addresses
    for (int address : {0x14, 0x18, 0x1C, 0x01, 0x02, 0x03, 0x11, 0x1F}) {
        bool read_error = false;
        const uint32_t value = loop.read(address, &read_error);
        const bool write_error = loop.write(address, 0xFFFFFFFF);
        checks.check(read_error && write_error && value == 0, format("pslverr at address %02x", address),
                     format("read %08x, pslverr %d on read, %d on write", value, read_error, write_error));
    }
    bool unchanged = loop.read(CTRL) == 0x10 && loop.read(NINT) == 10 && loop.read(NFRAC) == 0 &&
                     loop.read(BAND) == 4 && loop.read(STATUS) == 0;
    checks.check(unchanged, "bad addresses change nothing", format("registers unchanged %d", unchanged));

    // a refused control word sets write_error, which clears on writing one
    error = loop.write(CTRL, ENABLE | RELOCK);
    status = loop.read(STATUS);
    checks.check(error && (status & WRITE_ERROR) && mode_of(status) == 0, "enable with relock refused",
                 format("pslverr %d, STATUS %03x", error, status));
    loop.write(STATUS, WRITE_ERROR);
    status = loop.read(STATUS);
    checks.check(status == 0, "write_error clears on writing one", format("STATUS %03x", status));

    // running: the ratio and band are closed, CTRL shows the mode
    error = loop.write(CTRL, ENABLE | SEARCH);
    uint32_t control = loop.read(CTRL);
    status = loop.read(STATUS);
    checks.check(!error && control == 0x11 && mode_of(status) == 1, "enable",
                 format("pslverr %d, CTRL %08x, STATUS %03x", error, control, status));
    for (int address : {NINT, NFRAC, BAND}) {
        const uint32_t before = loop.read(address);
        error = loop.write(address, 0x7);
        const uint32_t after = loop.read(address);
        status = loop.read(STATUS);
        checks.check(error && after == before && (status & WRITE_ERROR),
                     format("write to %02x refused while running", address),
                     format("pslverr %d, %08x then %08x, STATUS %03x", error, before, after, status));
        loop.write(STATUS, WRITE_ERROR);
    }
    error = loop.write(CTRL, SEARCH);
    loop.run_for(0.2 * us);
    status = loop.read(STATUS);
    control = loop.read(CTRL);
    checks.check(!error && control == 0x10 && mode_of(status) == 0, "disable",
                 format("pslverr %d, CTRL %08x, STATUS %03x", error, control, status));
    checks.check(!loop.bus_ready_seen_low(), "pready high on every transfer",
                 format("pready low seen %d", loop.bus_ready_seen_low()));
}

// 2. cold start at four ratios

void cold_starts(const Params& params, Checks& checks, uint64_t seed, double* worst_lock) {
    checks.begin("cold start");
    for (double value : {9.8304, 9.03168, 9.0, 12.0}) {
        DigitalLoop loop(params, seed++);
        loop.run_for(settle_after_reset);
        const auto start = cold_start(loop, checks, ratio_of(value), true);
        if (start.locked) *worst_lock = std::max(*worst_lock, start.lock - start.enable);
    }
}

// 3. a target beyond every band

void out_of_band(const Params& short_params, Checks& checks, uint64_t seed) {
    checks.begin("outside every band");
    DigitalLoop loop(short_params, seed);
    loop.run_for(settle_after_reset);
    const auto ratio = ratio_of(12.0);
    bool error = loop.write(NINT, ratio.nint);
    error = loop.write(NFRAC, ratio.nfrac) || error;
    error = loop.write(CTRL, ENABLE | SEARCH) || error;
    const double enable = loop.time();
    if (!checks.check(!error, "ratio and enable accepted", format("pslverr %d", error))) return;

    uint32_t status = 0;
    const auto failed = wait_status(loop, BAND_FAIL, BAND_FAIL, enable + lock_limit, &status);
    checks.check(failed.has_value(), "STATUS flags the failed search",
                 format("STATUS %03x at %.2f us", status, microseconds(loop.time())));
    const double end = enable + lock_limit + 10 * us;
    bool locked = false;
    while (loop.time() < end) locked = (loop.read(STATUS) & LOCK) || locked;
    const uint32_t band = loop.read(BAND);
    checks.check(!locked && !any_after(loop, "sel", 1, enable) && !any_after(loop, "ack", 1, enable),
                 "no lock and the output stays on the reference",
                 format("lock seen %d, sel %d, up to %.1f us", locked, loop.outputs().sel, microseconds(end)));
    checks.check(any_after(loop, "preset", VHIGH, enable) && loop.outputs().band == 7 && !(band & BAND_VALID),
                 "top code counted again at vhigh, no band made valid",
                 format("vhigh preset %d, band out %d, BAND %03x", any_after(loop, "preset", VHIGH, enable),
                        loop.outputs().band, band));
}

// 4. loss of lock and its return

void lock_loss(const Params& params, Checks& checks, uint64_t seed) {
    checks.begin("loss of lock");
    DigitalLoop loop(params, seed);
    loop.run_for(settle_after_reset);
    const auto ratio = ratio_of(9.8304);
    const auto start = cold_start(loop, checks, ratio, false);
    if (!start.locked) return checks.abort("no lock to lose");

    loop.run_for(1 * us);
    const double step = loop.time();
    loop.scale_ring(0.85);
    uint32_t status = 0;
    const auto lost = wait_status(loop, LOCK, 0, step + 10 * us, &status);
    checks.check(lost.has_value(), "lock drops after a 15% step down of the ring",
                 format("STATUS %03x at %.2f us", status, microseconds(loop.time())));
    if (!lost) return;
    const auto back = wait_status(loop, LOCK, LOCK, *lost + lock_limit, &status);
    checks.check(back.has_value(), "lock returns within 30 us",
                 format("lost at %.2f us, STATUS %03x at %.2f us", microseconds(*lost), status,
                        microseconds(loop.time())));
    checks.check(!any_after(loop, "sel", 0, start.lock) && !any_after(loop, "cp_hold", 1, start.lock),
                 "the loop stays closed and on the loop clock",
                 format("sel dropped %d, pump held %d", any_after(loop, "sel", 0, start.lock),
                        any_after(loop, "cp_hold", 1, start.lock)));
    if (!back) return;
    const double measured = measured_ratio(loop, ratio_window);
    checks.check(std::abs(measured - ratio.value) < ratio_tolerance, "ring back at N fref",
                 format("mean ratio %.6f", measured));
}

// 5. loss of the reference and its return

void reference_loss(const Params& params, Checks& checks, uint64_t seed, int* worst_missed) {
    checks.begin("loss of reference");
    DigitalLoop loop(params, seed);
    loop.run_for(settle_after_reset);
    const auto ratio = ratio_of(9.8304);
    const auto start = cold_start(loop, checks, ratio, false);
    if (!start.locked) return checks.abort("no lock before the reference stops");
    const double period = loop.reference_period();

    // eight stopping phases, half of them with ref_in held high
    for (int phase = 0; phase < 8; ++phase) {
        const double offset = (phase + 0.5) / 8;
        const std::string label = format("stop %.4f of a period after a rising edge: ", offset);
        const double stop = loop.first_reference_rise(loop.time() + 16 * period) + offset * period;
        loop.run_until(stop);
        loop.reference_present(false);
        const double stopped = loop.time();
        loop.run_until(stopped + 1 * us, [&] { return loop.outputs().cp_hold; });
        const double hold = loop.outputs().cp_hold ? loop.time() : never;
        int missed = 0;
        for (double edge = loop.first_reference_rise(stopped); edge <= hold && missed < 100; edge += period) ++missed;
        *worst_missed = std::max(*worst_missed, missed);
        checks.check(hold != never && missed <= freeze_edges, label + "cp_hold within 4 reference edges",
                     format("%d reference edges missed before cp_hold", missed));

        uint32_t status = 0;
        const auto flagged = wait_status(loop, REF_LOST, REF_LOST, stopped + 1 * us, &status);
        checks.check(flagged.has_value(), label + "STATUS flags ref_lost", format("STATUS %03x", status));
        // The pulse that ran alone before the hold spreads from C1 into C2 over about 50 ns, so we compare
        // vctrl only after that.
        loop.run_until(stopped + 1 * us);
        const double vctrl = loop.vctrl();
        loop.run_until(stopped + 2 * us);
        checks.check(loop.outputs().cp_hold && std::abs(loop.vctrl() - vctrl) < 1e-3 && loop.outputs().sel &&
                         loop.ack(),
                     label + "pump held, output stays on the loop clock",
                     format("cp_hold %d, vctrl moved %.2f mV, sel %d, ack %d", loop.outputs().cp_hold,
                            (loop.vctrl() - vctrl) * 1e3, loop.outputs().sel, loop.ack()));

        loop.reference_present(true);
        const double back = loop.time();
        const auto cleared = wait_status(loop, REF_LOST, 0, back + 1 * us, &status);
        checks.check(cleared.has_value() && !loop.outputs().cp_hold, label + "ref_lost clears on the return",
                     format("STATUS %03x, cp_hold %d", status, loop.outputs().cp_hold));
        // The lock flag stays set while the reference is away, because the detector runs on it. Only a flag
        // that the detector has renewed over its 128 cycles after the return shows the loop back in lock.
        loop.run_until(back + 128 * period);
        const auto relocked = wait_status(loop, LOCK, LOCK, back + lock_limit, &status);
        loop.run_for(1 * us);
        const uint32_t later = loop.read(STATUS);
        checks.check(relocked.has_value() && (later & (LOCK | REF_LOST)) == LOCK,
                     label + "lock within 30 us of the return",
                     format("STATUS %03x at %.2f us, %03x 1 us later, return at %.2f us", status,
                            microseconds(relocked.value_or(loop.time())), later, microseconds(back)));
        if (!relocked) return;
    }
    const double measured = measured_ratio(loop, ratio_window);
    checks.check(std::abs(measured - ratio.value) < ratio_tolerance, "ring back at N fref",
                 format("mean ratio %.6f", measured));
}

// 6. ratio change through relock

// Relocks to `next`, first trying a fast relock without a valid band when `refuse_first` is set.
bool relock_to(DigitalLoop& loop, Checks& checks, const Params& params, const Ratio& next, bool refuse_first) {
    const std::string label = format("to N = %g: ", next.value);
    loop.watch_output(true);
    bool error = loop.write(CTRL, ENABLE | RELOCK | SEARCH);
    const double request = loop.time();
    loop.run_for(1 * us);
    uint32_t status = loop.read(STATUS);
    const double sel = loop.first_change("sel", 0, request), ack = loop.first_change("ack", 0, request);
    checks.check(!error && mode_of(status) == 2 && loop.outputs().cp_hold && loop.outputs().preset == VMID &&
                     loop.outputs().ss == 7 && !any_after(loop, "ss", 0, request),
                 label + "relock opens the loop at vmid with the regulator up",
                 format("pslverr %d, STATUS %03x, cp_hold %d, preset %d, ss %d", error, status,
                        loop.outputs().cp_hold, loop.outputs().preset, loop.outputs().ss));
    checks.check(sel != never && ack > sel && ack - sel < handoff_limit,
                 label + "relock hands the output to the reference",
                 format("sel low %.4f us, ack low %.4f us", microseconds(sel), microseconds(ack)));
    check_output(checks, loop, label, "through the handoff");
    loop.watch_output(false);

    error = loop.write(NINT, next.nint);
    error = loop.write(NFRAC, next.nfrac) || error;
    uint32_t band = loop.read(BAND);
    checks.check(!error && !(band & BAND_VALID), label + "ratio written in relock, band no longer valid",
                 format("pslverr %d, BAND %03x", error, band));

    if (refuse_first) {
        error = loop.write(CTRL, ENABLE | FAST | SEARCH);
        loop.run_for(1 * us);
        status = loop.read(STATUS);
        checks.check(error && (status & RELOCK_ERROR) && mode_of(status) == 2 && loop.outputs().cp_hold,
                     label + "fast relock refused without a valid band",
                     format("pslverr %d, STATUS %03x, cp_hold %d", error, status, loop.outputs().cp_hold));
        loop.write(STATUS, RELOCK_ERROR);
        status = loop.read(STATUS);
        checks.check(!(status & RELOCK_ERROR), label + "relock_error clears on writing one", format("STATUS %03x", status));
    }

    const int chosen = band_for(params, next.value);
    error = loop.write(BAND, chosen);
    band = loop.read(BAND);
    error = loop.write(CTRL, ENABLE | FAST | SEARCH) || error;
    const double fast = loop.time();
    loop.watch_output(true);
    checks.check(!error && band == (BAND_VALID | chosen), label + "fast relock accepted with band " +
                                                              std::to_string(chosen) + " written",
                 format("pslverr %d, BAND %03x", error, band));
    loop.run_for(0.5 * us);
    const double closed = loop.first_change("cp_hold", 0, fast);
    checks.check(closed - fast < 0.2 * us && loop.outputs().band == chosen && loop.outputs().preset == 0 &&
                     !any_after(loop, "preset", VLOW, fast) && !any_after(loop, "preset", VHIGH, fast),
                 label + "fast relock closes the loop on the written band without a search",
                 format("closed after %.3f us, band %d, preset %d", microseconds(closed - fast),
                        loop.outputs().band, loop.outputs().preset));

    status = 0;
    const auto locked = wait_status(loop, LOCK, LOCK, fast + lock_limit, &status);
    checks.check(locked.has_value(), label + "lock within 30 us of the fast relock",
                 format("STATUS %03x at %.2f us", status, microseconds(loop.time())));
    if (!locked) return false;
    loop.run_for(1 * us);
    const double sel_up = loop.first_change("sel", 1, fast);
    checks.check(sel_up >= closed + 126 * loop.reference_period() && std::abs(*locked - sel_up) < handoff_limit &&
                     loop.ack(),
                 label + "output back on the loop clock after lock",
                 format("loop closed %.3f us, sel %.3f us, lock read %.3f us, ack %d", microseconds(closed),
                        microseconds(sel_up), microseconds(*locked), loop.ack()));
    check_output(checks, loop, label, "from the fast relock to 1 us after lock");
    loop.watch_output(false);
    const double measured = measured_ratio(loop, ratio_window);
    checks.check(std::abs(measured - next.value) < ratio_tolerance, label + "ring at the new N fref",
                 format("mean ratio %.6f", measured));
    return true;
}

// From 48 kHz to 44.1 kHz audio on the same band, then to 11.0 on the next band up.
void relock(const Params& params, Checks& checks, uint64_t seed) {
    checks.begin("relock");
    DigitalLoop loop(params, seed);
    loop.run_for(settle_after_reset);
    const auto start = cold_start(loop, checks, ratio_of(9.8304), false);
    if (!start.locked) return checks.abort("no lock before the relock");
    if (relock_to(loop, checks, params, ratio_of(9.03168), true)) relock_to(loop, checks, params, ratio_of(11.0), false);
}

// 7. refused enable

void refused_enable(const Params& params, Checks& checks, uint64_t seed) {
    checks.begin("refused enable");
    DigitalLoop loop(params, seed);
    loop.run_for(settle_after_reset);
    const double begin = loop.time();

    struct Case {
        int nint;
        uint32_t nfrac;
        const char* text;
    };
    for (const auto& wrong : {Case{12, 1, "12 + 2^-24"}, Case{8, 0xFFFFFF, "9 - 2^-24"}, Case{13, 0, "13"},
                              Case{15, 0xFFFFFF, "16 - 2^-24"}, Case{0, 0, "0"}}) {
        bool ratio_error = loop.write(NINT, wrong.nint);
        ratio_error = loop.write(NFRAC, wrong.nfrac) || ratio_error;
        const bool error = loop.write(CTRL, ENABLE | SEARCH);
        loop.run_for(1 * us);
        const uint32_t status = loop.read(STATUS);
        const uint32_t control = loop.read(CTRL);
        checks.check(!ratio_error && error && (status & RATIO_ERROR) && mode_of(status) == 0 && !(control & ENABLE),
                     std::string("enable refused at N = ") + wrong.text,
                     format("pslverr %d, STATUS %03x, CTRL %08x", error, status, control));
        loop.write(STATUS, RATIO_ERROR);
        const uint32_t cleared = loop.read(STATUS);
        checks.check(!(cleared & RATIO_ERROR), "ratio_error clears on writing one", format("STATUS %03x", cleared));
    }
    loop.run_for(2 * us);
    checks.check(!any_after(loop, "ss", 1, begin) && !any_after(loop, "sel", 1, begin) &&
                     !any_after(loop, "cp_hold", 0, begin) && !loop.ring_running(),
                 "nothing starts", format("ss %d, sel %d, cp_hold %d, ring %d", loop.outputs().ss,
                                          loop.outputs().sel, loop.outputs().cp_hold, loop.ring_running()));

    // the ends of the range are taken
    loop.write(NINT, 12);
    loop.write(NFRAC, 0);
    const bool error = loop.write(CTRL, ENABLE | SEARCH);
    const uint32_t status = loop.read(STATUS);
    checks.check(!error && mode_of(status) == 1 && !(status & RATIO_ERROR), "enable taken at N = 12",
                 format("pslverr %d, STATUS %03x", error, status));
}

// 8. disable while locked

void disable(const Params& params, Checks& checks, uint64_t seed) {
    checks.begin("disable");
    DigitalLoop loop(params, seed);
    loop.run_for(settle_after_reset);
    const auto start = cold_start(loop, checks, ratio_of(9.8304), false);
    if (!start.locked) return checks.abort("no lock before the disable");
    const double period = loop.reference_period();

    loop.watch_output(true);
    const bool error = loop.write(CTRL, SEARCH);
    const double request = loop.time();
    loop.run_until(request + 5 * us, [&] { return loop.outputs().mux_reset; });
    const double reset = loop.outputs().mux_reset ? loop.time() : never;
    loop.run_for(0.2 * us);
    loop.watch_output(false);

    const double sel = loop.first_change("sel", 0, request);
    const double ack = loop.first_change("ack", 0, request);
    const double ss = loop.first_change("ss", 0, request);
    checks.check(!error && sel - request < 0.2 * us, "sel drops first",
                 format("pslverr %d, sel low %.3f us after the write", error, microseconds(sel - request)));
    checks.check(ack > sel && ack - sel < handoff_limit, "ack follows sel down",
                 format("sel %.4f us, ack %.4f us", microseconds(sel), microseconds(ack)));
    checks.check(ss > ack && value_at(loop, "ss", ack) == 7, "ss to 0 only after the ack",
                 format("ack low %.4f us, ss 0 at %.4f us", microseconds(ack), microseconds(ss)));
    checks.check(reset != never && reset > loop.ring_stopped_at() && reset - ss >= 64 * period - 1e-9,
                 "mux_reset once ss has been 0 for 64 reference cycles and the ring has stopped",
                 format("ss 0 at %.4f us, ring stopped %.4f us, mux_reset %.4f us", microseconds(ss),
                        microseconds(loop.ring_stopped_at()), microseconds(reset)));
    check_output(checks, loop, "", "from the disable to 0.2 us after mux_reset");
    const uint32_t status = loop.read(STATUS);
    checks.check(mode_of(status) == 0 && !(status & LOCK) && loop.outputs().cp_hold, "disabled",
                 format("STATUS %03x, cp_hold %d", status, loop.outputs().cp_hold));
}

double cpu_seconds() { return static_cast<double>(std::clock()) / CLOCKS_PER_SEC; }

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> paths;
    uint64_t seed = 1;
    bool verbose = false;
    for (int i = 1; i < argc; ++i) {
        const std::string argument = argv[i];
        if (argument == "--verbose") verbose = true;
        else if (argument == "--seed" && i + 1 < argc) seed = std::stoull(argv[++i]);
        else paths.push_back(argument);
    }
    if (paths.size() != 2) {
        std::cerr << "usage: logic_bench PARAMS SHORT_PARAMS [--seed S] [--verbose]\n";
        return 2;
    }
    try {
        const Params params = read_params(paths[0]);
        const Params short_params = read_params(paths[1]);
        Checks checks(verbose);
        double worst_lock = 0;
        int worst_missed = 0;

        // one seed a run, each scenario from its own
        registers(params, checks, seed * 100 + 1);
        cold_starts(params, checks, seed * 100 + 20, &worst_lock);
        out_of_band(short_params, checks, seed * 100 + 3);
        lock_loss(params, checks, seed * 100 + 4);
        reference_loss(params, checks, seed * 100 + 5, &worst_missed);
        relock(params, checks, seed * 100 + 6);
        refused_enable(params, checks, seed * 100 + 7);
        disable(params, checks, seed * 100 + 8);

        std::printf("checks = %d\n", checks.checks());
        std::printf("failures = %d\n", checks.failures());
        std::printf("scenarios = %d\n", checks.scenarios());
        std::printf("lock_time_us = %.3f\n", worst_lock / us);
        std::printf("freeze_edges = %d\n", worst_missed);
        std::printf("cpu_s = %.2f\n", cpu_seconds());
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "logic_bench: " << error.what() << "\n";
        return 1;
    }
}
