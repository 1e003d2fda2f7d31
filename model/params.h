// Corner parameter file of the loop model
#pragma once

#include <array>
#include <map>
#include <string>
#include <vector>

// Phase convention shared with the characterisation: phase_s is the reference edge time minus the divider edge
// time at the PFD inputs, so it is negative when the reference leads. UP charge and current into the pump output
// are positive, and cp_dn is the magnitude of the current drawn out.
struct CurveRow {
    double x;
    double y;
};

// cp_charge rows at one vout: x is phase_s, y the charge
struct ChargeCurve {
    double vout;
    std::vector<CurveRow> rows;
};

struct Params {
    std::string corner;
    double temp_c = 0;
    double vdd_v = 0;
    double fref_hz = 0;

    std::vector<CurveRow> cp_up;    // vout, amps
    std::vector<CurveRow> cp_dn;
    std::vector<CurveRow> cp_leak;
    std::vector<ChargeCurve> cp_charge;  // vout ascending
    double pfd_reset_s = 0;

    double lpf_c1_f = 0;
    double lpf_r2_ohm = 0;
    double lpf_c2_f = 0;
    double lpf_r3_ohm = 0;
    double lpf_c3_f = 0;
    double preset_tau_s = 0;
    double vlow_v = 0;
    double vmid_v = 0;
    double vhigh_v = 0;

    std::array<std::vector<CurveRow>, 8> ring_freq;  // vctrl, Hz
    double div_delay_s = 0;
    double refbuf_delay_s = 0;
    double reg_step_s = 0;

    // noise rows, all or none
    bool has_noise = false;
    double ring_pn_carrier_hz = 0;
    std::vector<CurveRow> ring_pn;   // offset, dBc/Hz
    std::vector<CurveRow> cp_noise;  // offset, A^2/Hz
    std::vector<CurveRow> ref_pn;    // offset, dBc/Hz
};

// Throws std::runtime_error naming the file and line (or the missing key). A warm-start step needs neither the
// presets nor the regulator, only the ring bands that the file gives, and may have cp_charge at one vout alone.
Params read_params(const std::string& path, bool warm_start_only = false);
