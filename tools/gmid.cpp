// gm/ID tables of the kit's 1.8 V FETs from one ngspice DC sweep a corner.
#include "ngspice.hpp"

using namespace sizing;

namespace {

const double width = 5.0;  // um
const double drainBias = 0.9;
const double sweepStep = 0.01;
const int keepEvery = 2;  // tables at 20 mV
const double pi = 3.14159265358979323846;

struct Device {
    std::string model;
    bool pmos;
    std::vector<double> lengths;
};

// pfet_01v8_lvt has no model bin below L = 0.35 um
const std::vector<Device> devices = {
    {"nfet_01v8", false, {0.15, 0.5, 1.0}},
    {"nfet_01v8_lvt", false, {0.15, 0.5, 1.0}},
    {"pfet_01v8", true, {0.15, 0.5, 1.0}},
    {"pfet_01v8_lvt", true, {0.35, 0.5, 1.0}},
};

const std::vector<std::string> quantities = {"id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "vth"};

struct Instance {
    const Device* device;
    double length;
    std::string name;
};

std::string lengthTag(double length) {
    std::string text = number(length);
    if (text.find('.') == std::string::npos) text += ".0";
    std::replace(text.begin(), text.end(), '.', 'p');
    return text;
}

std::string parameter(const Instance& instance, const std::string& quantity) {
    return "@m." + instance.name + ".msky130_fd_pr__" + instance.device->model + "[" + quantity + "]";
}

std::string vector(const Instance& instance, const std::string& quantity) { return instance.name + "_" + quantity; }

std::string deck(const Corner& corner, const std::vector<Instance>& instances) {
    std::ostringstream text;
    double area = 0.29 * width, perimeter = 2 * (width + 0.29);
    text << "gm/ID sweep " << corner.name << "\n" << cornerHeader(corner) << "\n";

    // The PMOS sources hang from the swept node, so one sweep covers both types.
    text << "vg g 0 0\n"
         << "vdn dn 0 " << drainBias << "\n"
         << "vdp dp g " << -drainBias << "\n";
    for (const auto& instance : instances) {
        std::string terminals = instance.device->pmos ? "dp 0 g g" : "dn g 0 0";
        text << instance.name << " " << terminals << " sky130_fd_pr__" << instance.device->model << " w=" << width
             << " l=" << instance.length << " ad=" << area << " as=" << area << " pd=" << perimeter
             << " ps=" << perimeter << "\n";
    }

    text << "\n.control\nset num_threads=1\n";
    for (const auto& instance : instances)
        for (const auto& quantity : quantities) text << "save " << parameter(instance, quantity) << "\n";
    text << "dc vg 0 1.8 " << sweepStep << "\n";
    for (const auto& instance : instances)
        for (const auto& quantity : quantities)
            text << "let " << vector(instance, quantity) << " = " << parameter(instance, quantity) << "\n";
    text << "set wr_singlescale\nset wr_vecnames\nwrdata gmid.dat";
    for (const auto& instance : instances)
        for (const auto& quantity : quantities) text << " " << vector(instance, quantity);
    text << "\n.endc\n.end\n";
    return text.str();
}

// Current density where gm/ID falls through target, interpolated in log(id); NAN above the peak.
double densityAt(double target, const std::vector<double>& density, const std::vector<double>& gmId) {
    size_t peak = std::max_element(gmId.begin(), gmId.end()) - gmId.begin();
    if (gmId[peak] < target) return NAN;
    for (size_t i = peak + 1; i < gmId.size(); ++i) {
        if (gmId[i] > target) continue;
        double share = (gmId[i - 1] - target) / (gmId[i - 1] - gmId[i]);
        return std::exp(std::log(density[i - 1]) + share * (std::log(density[i]) - std::log(density[i - 1])));
    }
    fail("gm/id never falls to " + number(target) + " by the end of the sweep");
}

std::string densityText(double density) { return std::isnan(density) ? "above_peak" : number(density, 4); }

struct Result {
    std::string file, text;
    double vth, density10;
};

Result makeTable(const std::string& command, const Corner& corner, const Instance& instance, const Table& data) {
    std::vector<double> sweep = data.column("v-sweep");
    std::map<std::string, std::vector<double>> value;
    for (const auto& quantity : quantities) value[quantity] = data.column(vector(instance, quantity));

    size_t count = sweep.size();
    std::vector<double> density(count), gmId(count), gain(count), ft(count);
    for (size_t i = 0; i < count; ++i) {
        double id = std::fabs(value["id"][i]), gm = value["gm"][i], gds = value["gds"][i];
        double gate = value["cgg"][i] + value["cgso"][i] + value["cgdo"][i] + value["cgbo"][i];
        if (!(id > 0) || !(gm > 0) || !(gds > 0) || !(gate > 0))
            fail(instance.name + " (" + instance.device->model + ") has id, gm, gds or cgg <= 0 at vgs " +
                 number(sweep[i]) + " V at " + corner.name);
        density[i] = id / width;
        gmId[i] = gm / id;
        gain[i] = gm / gds;
        ft[i] = gm / (2 * pi * gate);
    }

    // BSIM4's vth moves only with vds and vbs, so take it at the point nearest itself
    double vth = NAN, nearest = 1e9;
    for (size_t i = 0; i < count; ++i) {
        double model = std::fabs(value["vth"][i]);
        if (std::fabs(sweep[i] - model) < nearest) nearest = std::fabs(sweep[i] - model), vth = model;
    }

    std::string name = "gmid_" + instance.device->model + "_l" + lengthTag(instance.length) + "_" + corner.name;
    std::ostringstream text;
    text << "# Generated by " << command << " (make -C tools tables), do not edit.\n"
         << "# " << instance.device->model << ", w " << width << " um, l " << instance.length << " um, |vds| "
         << drainBias << " V, source and bulk tied, " << corner.name << "\n"
         << "# vth " << number(vth, 4) << " V (BSIM4 model value at |vds| " << drainBias << " V)\n"
         << "# id per um at gm/id 5, 10, 15, 20:";
    for (double target : {5.0, 10.0, 15.0, 20.0}) text << " " << densityText(densityAt(target, density, gmId));
    text << " A/um\n"
         << "# vgs is |vgs| for the pfets, ft uses cgg plus the gate overlaps\n"
         << "vgs_v\tid_a_per_um\tgm_id_per_v\tgm_gds\tft_hz\n";
    for (size_t i = 0; i < count; i += keepEvery)
        text << number(std::round(sweep[i] * 1000) / 1000) << "\t" << number(density[i], 5) << "\t"
             << number(gmId[i], 5) << "\t" << number(gain[i], 5) << "\t" << number(ft[i], 5) << "\n";
    return {name + ".tsv", text.str(), vth, densityAt(10, density, gmId)};
}

}  // namespace

int main(int argc, char** argv) {
    try {
        Options options = parseOptions(argc, argv, "usage: gmid --corner NAME [--out FOLDER] [--scratch FOLDER]");
        const Corner& corner = findCorner(options.corner);
        Scratch scratch(options.scratch, "gmid");

        std::vector<Instance> instances;
        for (const auto& device : devices)
            for (double length : device.lengths)
                instances.push_back({&device, length, "x" + std::to_string(instances.size() + 1)});

        runNgspice(scratch.path(), "gmid", deck(corner, instances));
        std::vector<std::string> expected = {"v-sweep"};
        for (const auto& instance : instances)
            for (const auto& quantity : quantities) expected.push_back(vector(instance, quantity));
        Table data(scratch.path() / "gmid.dat", expected);
        size_t points = size_t(std::lround(1.8 / sweepStep)) + 1;
        if (data.size() != points)
            fail("gmid.dat has " + std::to_string(data.size()) + " points, expected " + std::to_string(points));

        std::string command = commandLine(argc, argv);
        std::vector<Result> results;
        for (const auto& instance : instances) results.push_back(makeTable(command, corner, instance, data));

        std::cout << "device\tl_um\tvth_v\tid_a_per_um_at_gmid_10\t" << corner.name << "\n";
        for (size_t i = 0; i < instances.size(); ++i) {
            writeText(fs::path(options.out) / results[i].file, results[i].text);
            std::cout << instances[i].device->model << "\t" << instances[i].length << "\t"
                      << number(results[i].vth, 4) << "\t" << densityText(results[i].density10) << "\n";
        }
        if (options.scratch.empty()) fs::remove_all(scratch.path());
    } catch (const std::exception& error) {
        std::cerr << "gmid: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
