#include "params.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>
#include <stdexcept>

namespace {

struct Line {
    int number;
    std::vector<std::string> words;
};

[[noreturn]] void fail(const std::string& path, int line, const std::string& message) {
    std::ostringstream text;
    text << path;
    if (line > 0) text << ":" << line;
    text << ": " << message;
    throw std::runtime_error(text.str());
}

double number(const std::string& path, const Line& line, size_t index) {
    const std::string& word = line.words.at(index);
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(word, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != word.size() || !std::isfinite(value))
        fail(path, line.number, "'" + word + "' is not a number");
    return value;
}

void need_values(const std::string& path, const Line& line, size_t count) {
    if (line.words.size() != count + 1) {
        std::ostringstream text;
        text << line.words[0] << " takes " << count << " value" << (count == 1 ? "" : "s") << ", found "
             << line.words.size() - 1;
        fail(path, line.number, text.str());
    }
}

// x ascending and distinct, at least `rows` rows
void check_curve(const std::string& path, const std::string& key, std::vector<CurveRow>& curve, size_t rows) {
    std::stable_sort(curve.begin(), curve.end(), [](const CurveRow& a, const CurveRow& b) { return a.x < b.x; });
    if (curve.size() < rows)
        fail(path, 0, key + " needs at least " + std::to_string(rows) + " rows, found " +
                          std::to_string(curve.size()));
    for (size_t i = 1; i < curve.size(); ++i)
        if (curve[i].x == curve[i - 1].x) fail(path, 0, key + " repeats the row at " + std::to_string(curve[i].x));
}

void check_same_rows(const std::string& path, const std::string& key, const std::vector<CurveRow>& curve,
                     const std::vector<CurveRow>& reference) {
    bool same = curve.size() == reference.size();
    for (size_t i = 0; same && i < curve.size(); ++i) same = std::abs(curve[i].x - reference[i].x) < 1e-6;
    if (!same) fail(path, 0, key + " must use the vout rows of cp_up");
}

}  // namespace

Params read_params(const std::string& path, bool warm_start_only) {
    std::ifstream file(path);
    if (!file) fail(path, 0, "cannot open parameter file");

    Params params;
    std::set<std::string> seen;
    std::map<std::string, double*> scalars = {
        {"temp_c", &params.temp_c},           {"vdd_v", &params.vdd_v},
        {"fref_hz", &params.fref_hz},         {"pfd_reset_s", &params.pfd_reset_s},
        {"lpf_c1_f", &params.lpf_c1_f},       {"lpf_r2_ohm", &params.lpf_r2_ohm},
        {"lpf_c2_f", &params.lpf_c2_f},       {"lpf_r3_ohm", &params.lpf_r3_ohm},
        {"lpf_c3_f", &params.lpf_c3_f},       {"preset_tau_s", &params.preset_tau_s},
        {"vlow_v", &params.vlow_v},           {"vmid_v", &params.vmid_v},
        {"vhigh_v", &params.vhigh_v},         {"div_delay_s", &params.div_delay_s},
        {"refbuf_delay_s", &params.refbuf_delay_s}, {"reg_step_s", &params.reg_step_s},
        {"ring_pn_carrier_hz", &params.ring_pn_carrier_hz},
    };
    std::map<std::string, std::vector<CurveRow>*> curves = {
        {"cp_up", &params.cp_up},     {"cp_dn", &params.cp_dn},       {"cp_leak", &params.cp_leak},
        {"ring_pn", &params.ring_pn}, {"cp_noise", &params.cp_noise}, {"ref_pn", &params.ref_pn},
    };

    // read
    std::string text;
    int line_number = 0;
    while (std::getline(file, text)) {
        ++line_number;
        const size_t hash = text.find('#');
        if (hash != std::string::npos) text.erase(hash);
        Line line{line_number, {}};
        std::istringstream words(text);
        for (std::string word; words >> word;) line.words.push_back(word);
        if (line.words.empty()) continue;

        const std::string& key = line.words[0];
        const bool table = curves.count(key) || key == "cp_charge" || key == "ring_freq";
        if (!table && seen.count(key)) fail(path, line.number, "repeated key " + key);
        seen.insert(key);

        if (key == "corner") {
            need_values(path, line, 1);
            params.corner = line.words[1];
        } else if (scalars.count(key)) {
            need_values(path, line, 1);
            *scalars[key] = number(path, line, 1);
        } else if (curves.count(key)) {
            need_values(path, line, 2);
            curves[key]->push_back({number(path, line, 1), number(path, line, 2)});
        } else if (key == "cp_charge") {
            need_values(path, line, 3);
            const double vout = number(path, line, 1);
            auto curve = std::find_if(params.cp_charge.begin(), params.cp_charge.end(),
                                      [&](const ChargeCurve& c) { return c.vout == vout; });
            if (curve == params.cp_charge.end()) curve = params.cp_charge.insert(params.cp_charge.end(), {vout, {}});
            curve->rows.push_back({number(path, line, 2), number(path, line, 3)});
        } else if (key == "ring_freq") {
            need_values(path, line, 3);
            const double band = number(path, line, 1);
            if (band != std::floor(band) || band < 0 || band > 7) fail(path, line.number, "band must be 0 to 7");
            params.ring_freq[static_cast<int>(band)].push_back({number(path, line, 2), number(path, line, 3)});
        } else {
            fail(path, line.number, "unknown key " + key);
        }
    }

    // required keys
    for (const char* key : {"corner", "temp_c", "vdd_v", "fref_hz", "cp_up", "cp_dn", "cp_leak", "cp_charge",
                            "pfd_reset_s", "lpf_c1_f", "lpf_r2_ohm", "lpf_c2_f", "lpf_r3_ohm", "lpf_c3_f",
                            "ring_freq", "div_delay_s", "refbuf_delay_s"})
        if (!seen.count(key)) fail(path, 0, std::string("missing key ") + key);
    if (!warm_start_only)
        for (const char* key : {"preset_tau_s", "vlow_v", "vmid_v", "vhigh_v", "reg_step_s"})
            if (!seen.count(key)) fail(path, 0, std::string("missing key ") + key);

    const std::vector<std::string> noise_keys = {"ring_pn_carrier_hz", "ring_pn", "cp_noise", "ref_pn"};
    size_t noise_found = 0;
    for (const auto& key : noise_keys) noise_found += seen.count(key);
    if (noise_found != 0 && noise_found != noise_keys.size())
        for (const auto& key : noise_keys)
            if (!seen.count(key)) fail(path, 0, "noise rows are incomplete, missing key " + key);
    params.has_noise = noise_found == noise_keys.size();

    // values
    for (const auto& [key, value] : scalars)
        if (key != "temp_c" && key != "ring_pn_carrier_hz" && seen.count(key) && !(*value > 0))
            fail(path, 0, key + " must be positive");
    if (!warm_start_only && !(params.vlow_v < params.vmid_v && params.vmid_v < params.vhigh_v))
        fail(path, 0, "taps must rise from vlow_v to vhigh_v");

    check_curve(path, "cp_up", params.cp_up, 10);
    check_curve(path, "cp_dn", params.cp_dn, 10);
    check_curve(path, "cp_leak", params.cp_leak, 10);
    check_same_rows(path, "cp_dn", params.cp_dn, params.cp_up);
    check_same_rows(path, "cp_leak", params.cp_leak, params.cp_up);
    for (const auto& row : params.cp_up)
        if (!(row.y > 0)) fail(path, 0, "cp_up must be positive");
    for (const auto& row : params.cp_dn)
        if (!(row.y > 0)) fail(path, 0, "cp_dn must be positive (the current drawn out)");

    for (int band = 0; band < 8; ++band) {
        auto& curve = params.ring_freq[band];
        if (warm_start_only && curve.empty()) continue;
        check_curve(path, "ring_freq band " + std::to_string(band), curve, 5);
        for (const auto& row : curve)
            if (!(row.y > 0)) fail(path, 0, "ring_freq must be positive");
    }

    // cp_charge: each measured vout with its own phases, which need not match from one vout to the next. A
    // warm-start step or the linear loop may take one vout, which then stands for every vout, and needs to reach
    // only the +-1 ns over which the linear loop takes the pump's gain.
    auto& charge = params.cp_charge;
    std::sort(charge.begin(), charge.end(), [](const ChargeCurve& a, const ChargeCurve& b) { return a.vout < b.vout; });
    const bool one_vout = warm_start_only && charge.size() == 1;
    if (charge.size() < 3 && !one_vout)
        fail(path, 0, warm_start_only ? "cp_charge needs 1 or at least 3 vout values"
                                      : "cp_charge needs at least 3 vout values");
    const double reach = one_vout ? 1e-9 : 1.5e-9;
    for (auto& curve : charge) {
        const std::string name = "cp_charge at " + std::to_string(curve.vout) + " V";
        check_curve(path, name, curve.rows, 9);
        if (std::none_of(curve.rows.begin(), curve.rows.end(), [](const CurveRow& row) { return row.x == 0; }))
            fail(path, 0, name + " needs phase 0");
        if (curve.rows.front().x > -reach || curve.rows.back().x < reach)
            fail(path, 0, name + (one_vout ? " must reach -1 and +1 ns" : " must reach -1.5 and +1.5 ns"));
    }

    if (params.has_noise) {
        check_curve(path, "ring_pn", params.ring_pn, 8);
        check_curve(path, "cp_noise", params.cp_noise, 2);
        check_curve(path, "ref_pn", params.ref_pn, 2);
        for (const auto* curve : {&params.ring_pn, &params.cp_noise, &params.ref_pn})
            if (curve->front().x <= 0) fail(path, 0, "noise offsets must be positive");
    }
    return params;
}
