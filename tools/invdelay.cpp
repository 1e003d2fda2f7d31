// Inverter delay and starved-ring stage delay tables from ngspice transients.
#include "ngspice.hpp"

using namespace sizing;

namespace {

const double minLength = 0.15;
const double ringSupply = 1.5;

std::string fet(const std::string& name, const std::string& terminals, const std::string& model, double width,
                double length) {
    double area = 0.29 * width, perimeter = 2 * (width + 0.29);
    std::ostringstream line;
    line << name << " " << terminals << " sky130_fd_pr__" << model << " w=" << width << " l=" << length
         << " ad=" << number(area) << " as=" << number(area) << " pd=" << number(perimeter)
         << " ps=" << number(perimeter) << "\n";
    return line.str();
}

std::string inverter(const std::string& name, const std::string& in, const std::string& out, const std::string& vdd,
                     double wn, double wp) {
    return fet("xp" + name, out + " " + in + " " + vdd + " " + vdd, "pfet_01v8", wp, minLength) +
           fet("xn" + name, out + " " + in + " 0 0", "nfet_01v8", wn, minLength);
}

// Inverter delay

struct Size {
    double wn, wp;
};

const std::vector<Size> sizes = {{0.5, 1.0}, {1.0, 2.0}, {1.0, 3.0}};
const std::vector<int> fanouts = {1, 2, 4, 0};  // 0 stands for the 10 fF load
const double fixedLoad = 10e-15;

// input edges of the shaping stage, s
const double edgeStart = 100e-12, edgeTime = 30e-12, secondEdge = 1.6e-9, stopTime = 3.2e-9;

struct Bench {
    Size size;
    double vdd;
    int fanout;
    std::string tag;
};

std::string loadName(int fanout) { return fanout ? "fo" + std::to_string(fanout) : "10ff"; }

std::string supplyNode(double vdd) { return "vdd" + number(vdd * 100); }

std::string inverterDeck(const Corner& corner, const std::vector<double>& supplies, const std::vector<Bench>& benches) {
    std::ostringstream text;
    text << "inverter delay " << corner.name << "\n" << cornerHeader(corner) << "\n";

    for (double vdd : supplies) {
        std::string node = supplyNode(vdd);
        text << "v" << node << " " << node << " 0 " << vdd << "\n"
             << "vin" << node << " in" << node << " 0 pwl(0 0 " << edgeStart << " 0 " << edgeStart + edgeTime << " "
             << vdd << " " << secondEdge << " " << vdd << " " << secondEdge + edgeTime << " 0)\n";
    }

    // The shaping stage carries the same load as the stage measured, so the input slew is that of a chain.
    for (const auto& bench : benches) {
        std::string vdd = supplyNode(bench.vdd), in = "b" + bench.tag, out = "y" + bench.tag;
        text << "* " << bench.size.wn << "/" << bench.size.wp << " at " << bench.vdd << " V, "
             << loadName(bench.fanout) << "\n";
        text << inverter("s" + bench.tag, "in" + vdd, in, vdd, bench.size.wn, bench.size.wp)
             << inverter("d" + bench.tag, in, out, vdd, bench.size.wn, bench.size.wp);
        if (bench.fanout == 0) {
            text << "cs" << bench.tag << " " << in << " 0 " << fixedLoad << "\n"
                 << "cd" << bench.tag << " " << out << " 0 " << fixedLoad << "\n";
            continue;
        }
        for (int i = 1; i < bench.fanout; ++i)
            text << inverter("t" + bench.tag + "_" + std::to_string(i), in, "u" + bench.tag + "_" + std::to_string(i),
                             vdd, bench.size.wn, bench.size.wp);
        for (int i = 1; i <= bench.fanout; ++i)
            text << inverter("f" + bench.tag + "_" + std::to_string(i), out, "z" + bench.tag + "_" + std::to_string(i),
                             vdd, bench.size.wn, bench.size.wp);
    }

    text << "\n.control\nset num_threads=1\n"
         << "tran 1p " << stopTime << " 0 1p\n"
         << "set wr_singlescale\nset wr_vecnames\nwrdata invdelay.dat";
    for (const auto& bench : benches) text << " b" << bench.tag << " y" << bench.tag;
    text << "\n.endc\n.end\n";
    return text.str();
}

struct Edge {
    double delay, slew;
};

// Delay from the input's 50% point and 20-80% output slew of the edge after start.
Edge measureEdge(const std::vector<double>& time, const std::vector<double>& in, const std::vector<double>& out,
                 double vdd, bool outRising, double start, const std::string& what) {
    double half = vdd / 2;
    double inCross = crossing(time, in, half, !outRising, start, what + " input");
    double outCross = crossing(time, out, half, outRising, start, what + " output");
    double low = crossing(time, out, (outRising ? 0.2 : 0.8) * vdd, outRising, start, what + " output");
    double high = crossing(time, out, (outRising ? 0.8 : 0.2) * vdd, outRising, start, what + " output");
    return {outCross - inCross, high - low};
}

double valueAt(const std::vector<double>& time, const std::vector<double>& value, double when) {
    size_t at = std::lower_bound(time.begin(), time.end(), when) - time.begin();
    if (at >= time.size()) fail("no point at " + number(when) + " s");
    return value[at];
}

void inverterTable(const Options& options, const std::string& command, const Corner& corner,
                   const fs::path& folder) {
    std::vector<double> supplies = {ringSupply, 1.8};
    if (std::find(supplies.begin(), supplies.end(), corner.vdd) == supplies.end()) supplies.push_back(corner.vdd);

    std::vector<Bench> benches;
    for (const auto& size : sizes)
        for (double vdd : supplies)
            for (int fanout : fanouts) benches.push_back({size, vdd, fanout, std::to_string(benches.size() + 1)});

    runNgspice(folder, "invdelay", inverterDeck(corner, supplies, benches));
    std::vector<std::string> expected = {"time"};
    for (const auto& bench : benches) expected.insert(expected.end(), {"b" + bench.tag, "y" + bench.tag});
    Table data(folder / "invdelay.dat", expected);
    std::vector<double> time = data.column("time");

    std::ostringstream text;
    text << "# Generated by " << command << " (make -C tools tables), do not edit.\n"
         << "# " << corner.name << ", l " << minLength << " um, input from an identical stage with the same load, "
         << "delays at 50%, slews 20-80%, loads without wire\n"
         << "wn_um\twp_um\tvdd_v\tload\ttplh_ps\ttphl_ps\ttp_ps\ttrise_ps\ttfall_ps\n";
    std::cout << "inverter\tvdd_v\tload\ttp_ps\t" << corner.name << "\n";
    for (const auto& bench : benches) {
        std::string what = "bench " + bench.tag + " (" + number(bench.size.wn) + "/" + number(bench.size.wp) + ", " +
                           number(bench.vdd) + " V, " + loadName(bench.fanout) + ")";
        std::vector<double> in = data.column("b" + bench.tag), out = data.column("y" + bench.tag);

        // each edge must settle before the next one starts
        if (valueAt(time, out, secondEdge) < 0.95 * bench.vdd || out.back() > 0.05 * bench.vdd)
            fail(what + " does not settle within the window");

        Edge rise = measureEdge(time, in, out, bench.vdd, true, edgeStart, what);
        Edge fall = measureEdge(time, in, out, bench.vdd, false, secondEdge, what);
        double average = (rise.delay + fall.delay) / 2;
        text << bench.size.wn << "\t" << bench.size.wp << "\t" << bench.vdd << "\t" << loadName(bench.fanout) << "\t"
             << number(rise.delay * 1e12, 4) << "\t" << number(fall.delay * 1e12, 4) << "\t"
             << number(average * 1e12, 4) << "\t" << number(rise.slew * 1e12, 4) << "\t"
             << number(fall.slew * 1e12, 4) << "\n";
        if (bench.fanout == 4 && bench.size.wn == 1.0 && bench.size.wp == 2.0)
            std::cout << "1/2\t" << bench.vdd << "\tfo4\t" << number(average * 1e12, 4) << "\n";
    }
    writeText(fs::path(options.out) / ("invdelay_" + corner.name + ".tsv"), text.str());
}

// Starved ring

const int stages = 5;
const double switchWn = 1.0, switchWp = 2.0;
const double starveLength = 0.5, starveWn = 8.0, starveWp = 16.0;  // 25 and 12.5 uA/um at 200 uA
const double wireLoad = 10e-15;
const std::vector<double> currents = {5e-6,  7e-6,   10e-6,  15e-6,  20e-6, 30e-6,
                                      50e-6, 70e-6, 100e-6, 150e-6, 200e-6};

struct Ring {
    std::string tag;
    double wire;
};

const std::vector<Ring> rings = {{"a", 0}, {"b", wireLoad}};

std::string node(const Ring& ring, int stage) { return "r" + ring.tag + std::to_string(stage % stages + 1); }

std::string starvedDeck(const Corner& corner) {
    std::ostringstream text;
    text << "starved ring " << corner.name << "\n" << cornerHeader(corner) << "\n";

    // bias mirror, 1:1 into every stage; the lvt pfet keeps the mirror out of triode at ff_m40c
    text << "vbias vbias 0 " << ringSupply << "\n"
         << "iref vbias vbn dc " << currents.front() << "\n"
         << fet("xbd", "vbn vbn 0 0", "nfet_01v8", starveWn, starveLength)
         << fet("xbm", "vbp vbn 0 0", "nfet_01v8", starveWn, starveLength)
         << fet("xbp", "vbp vbp vbias vbias", "pfet_01v8_lvt", starveWp, starveLength);

    for (const auto& ring : rings) {
        std::string supply = "s" + ring.tag;
        text << "* ring " << ring.tag << ", wire " << number(ring.wire * 1e15) << " fF a node\n"
             << "vr" << ring.tag << " " << supply << " 0 " << ringSupply << "\n";
        for (int stage = 0; stage < stages; ++stage) {
            std::string in = node(ring, stage), out = node(ring, stage + 1);
            std::string name = ring.tag + std::to_string(stage + 1);
            std::string top = "p" + name, bottom = "n" + name;
            text << fet("xsp" + name, top + " vbp " + supply + " " + supply, "pfet_01v8_lvt", starveWp, starveLength)
                 << fet("xip" + name, out + " " + in + " " + top + " " + supply, "pfet_01v8", switchWp, minLength)
                 << fet("xin" + name, out + " " + in + " " + bottom + " 0", "nfet_01v8", switchWn, minLength)
                 << fet("xsn" + name, bottom + " vbn 0 0", "nfet_01v8", starveWn, starveLength);
            if (ring.wire > 0) text << "cw_" << out << " " << out << " 0 " << ring.wire << "\n";
        }
        text << ".ic v(" << node(ring, 0) << ")=0 v(" << node(ring, 1) << ")=" << ringSupply << " v("
             << node(ring, 2) << ")=0 v(" << node(ring, 3) << ")=" << ringSupply << "\n";
    }

    // Stop time and step follow a rough period estimate (20 fF a node), the C++ side checks the cycle count.
    text << "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n";
    for (size_t i = 0; i < currents.size(); ++i) {
        double period = 2 * stages * (20e-15 * ringSupply / 2 / currents[i] + 25e-12);
        double fastest = 2 * stages * (8e-15 * ringSupply / 2 / currents[i] + 15e-12);
        text << "alter iref dc=" << currents[i] << "\n"
             << "tran " << number(fastest / 400) << " " << number(25 * period) << " 0 " << number(fastest / 400)
             << "\n"
             << "wrdata starved" << i + 1 << ".dat";
        for (const auto& ring : rings) text << " " << node(ring, 0) << " vr" << ring.tag << "#branch";
        text << "\n";
    }
    text << ".endc\n.end\n";
    return text.str();
}

void starvedTable(const Options& options, const std::string& command, const Corner& corner, const fs::path& folder) {
    runNgspice(folder, "starved", starvedDeck(corner));

    std::ostringstream text;
    text << "# Generated by " << command << " (make -C tools tables), do not edit.\n"
         << "# " << corner.name << ", " << stages << "-stage ring at " << ringSupply << " V, switches " << switchWn
         << "/" << switchWp << " um l " << minLength << ", starving fets " << starveWn << "/" << starveWp << " um l "
         << starveLength << " mirrored 1:1 from iref, stage delay = period / " << 2 * stages
         << ", i_ring excludes the bias\n"
         << "iref_ua\twire_ff\tstage_ps\tf_ring_mhz\ti_ring_ua\tvmin_v\tvmax_v\n";
    std::cout << "starved\tiref_ua\twire_ff\tstage_ps\tf_ring_mhz\t" << corner.name << "\n";

    for (size_t i = 0; i < currents.size(); ++i) {
        std::vector<std::string> expected = {"time"};
        for (const auto& ring : rings) expected.insert(expected.end(), {node(ring, 0), "vr" + ring.tag + "#branch"});
        Table data(folder / ("starved" + std::to_string(i + 1) + ".dat"), expected);
        std::vector<double> time = data.column("time");

        for (const auto& ring : rings) {
            std::string what = "ring " + ring.tag + " at " + number(currents[i] * 1e6) + " uA";
            std::vector<double> voltage = data.column(node(ring, 0));
            std::vector<double> current = data.column("vr" + ring.tag + "#branch");

            // skip three start-up cycles, then average whole periods
            std::vector<double> edges = crossings(time, voltage, ringSupply / 2, true);
            if (edges.size() < 10)
                fail(what + " gives " + std::to_string(edges.size()) + " rising edges, at least 10 needed");
            edges.erase(edges.begin(), edges.begin() + 3);
            double first = edges.front(), last = edges.back();
            double period = (last - first) / (edges.size() - 1);
            double lastPeriod = last - edges[edges.size() - 2];
            if (std::fabs(lastPeriod - period) > 0.02 * period)
                fail(what + " has not settled: last period " + number(lastPeriod) + " s against " + number(period));

            double charge = 0, low = 1e9, high = -1e9;
            for (size_t k = 1; k < time.size(); ++k) {
                if (time[k] <= first || time[k - 1] >= last) continue;
                charge += -0.5 * (current[k] + current[k - 1]) * (time[k] - time[k - 1]);
                low = std::min(low, voltage[k]);
                high = std::max(high, voltage[k]);
            }
            double stage = period / (2 * stages);
            text << number(currents[i] * 1e6) << "\t" << number(ring.wire * 1e15) << "\t" << number(stage * 1e12, 4)
                 << "\t" << number(1e-6 / period, 4) << "\t" << number(charge / (last - first) * 1e6, 4) << "\t"
                 << number(low, 3) << "\t" << number(high, 3) << "\n";
            std::cout << "\t" << number(currents[i] * 1e6) << "\t" << number(ring.wire * 1e15) << "\t"
                      << number(stage * 1e12, 4) << "\t" << number(1e-6 / period, 4) << "\n";
        }
    }
    writeText(fs::path(options.out) / ("starved_" + corner.name + ".tsv"), text.str());
}

}  // namespace

int main(int argc, char** argv) {
    try {
        Options options = parseOptions(argc, argv, "usage: invdelay --corner NAME [--out FOLDER] [--scratch FOLDER]");
        const Corner& corner = findCorner(options.corner);
        Scratch scratch(options.scratch, "invdelay");
        std::string command = commandLine(argc, argv);
        inverterTable(options, command, corner, scratch.path());
        starvedTable(options, command, corner, scratch.path());
        if (options.scratch.empty()) fs::remove_all(scratch.path());
    } catch (const std::exception& error) {
        std::cerr << "invdelay: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
