// Corners, model header, ngspice runs and result parsing shared by the sizing tools.
#pragma once

#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace sizing {

namespace fs = std::filesystem;

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

[[noreturn]] inline void fail(const std::string& message) { throw Failure(message); }

struct Corner {
    std::string name;
    std::string process;
    std::string passive;  // res/cap corner: nom, high or low
    double temp;
    double vdd;
};

inline const std::vector<Corner>& corners() {
    static const std::vector<Corner> list = {
        {"tt_27c_1v80", "tt", "nom", 27, 1.80},
        {"ss_125c_1v71", "ss", "high", 125, 1.71},
        {"ff_m40c_1v89", "ff", "low", -40, 1.89},
    };
    return list;
}

inline const Corner& findCorner(const std::string& name) {
    for (const auto& corner : corners())
        if (corner.name == name) return corner;
    fail("unknown corner " + name + " (tt_27c_1v80, ss_125c_1v71 or ff_m40c_1v89)");
}

inline std::string readText(const fs::path& path) {
    std::ifstream in(path);
    if (!in) fail("cannot read " + path.string());
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

inline void writeText(const fs::path& path, const std::string& text) {
    std::ofstream out(path);
    out << text;
    if (!out) fail("cannot write " + path.string());
}

inline std::string replaceAll(std::string text, const std::string& from, const std::string& to, int& count) {
    for (size_t at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size())) {
        text.replace(at, from.size(), to);
        ++count;
    }
    return text;
}

// Model cards of one section of the kit's combined library, with whole paths.
inline std::string librarySection(const fs::path& library, const std::string& section) {
    std::istringstream lines(readText(library));
    std::string line, cards;
    bool inside = false, found = false;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string keyword, name, extra;
        words >> keyword >> name;
        if (!inside) {
            if (keyword == ".lib" && name == section && !(words >> extra)) inside = found = true;
            continue;
        }
        if (keyword == ".endl") break;
        if (keyword == ".include") {
            name.erase(std::remove(name.begin(), name.end(), '"'), name.end());
            cards += ".include \"" + (library.parent_path() / name).string() + "\"\n";
        } else if (keyword == ".lib") {
            std::string called;
            words >> called;
            name.erase(std::remove(name.begin(), name.end(), '"'), name.end());
            cards += librarySection(library.parent_path() / name, called);
        } else if (!keyword.empty() && keyword[0] == '.') {
            cards += line + "\n";
        }
    }
    if (!found) fail("no section " + section + " in " + library.string());
    return cards;
}

// The kit pairs its res/cap corners with typical transistors only, so they are swapped into the process section.
inline std::string cornerHeader(const Corner& corner) {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) fail("PDK_ROOT is not set");
    fs::path library = fs::path(root) / "sky130A/libs.tech/combined/sky130.lib.spice";
    std::string cards = librarySection(library, corner.process);
    if (corner.passive != "nom") {
        int res = 0, cap = 0, legacy = 0;
        cards = replaceAll(cards, "parameters_res_nom", "parameters_res_" + corner.passive, res);
        cards = replaceAll(cards, "parameters_cap_nom", "parameters_cap_" + corner.passive, cap);
        cards = replaceAll(cards, "res_typical__cap_typical",
                           "res_" + corner.passive + "__cap_" + corner.passive, legacy);
        if (res != 1 || cap != 1 || legacy != 2)
            fail("section " + corner.process + " of " + library.string() + " does not have the expected res/cap cards");
    }
    std::ostringstream header;
    header << "* models " << corner.process << ", res/cap " << corner.passive << "\n"
           << cards << ".temp " << corner.temp << "\n";
    return header.str();
}

inline std::string number(double value, int digits = 6) {
    std::ostringstream text;
    text.precision(digits);
    text << value;
    return text.str();
}

// Scratch folder from the command line, or a fresh one under $TMPDIR.
class Scratch {
public:
    explicit Scratch(const std::string& given, const std::string& tool) {
        if (!given.empty()) {
            path_ = given;
            fs::create_directories(path_);
            return;
        }
        const char* base = std::getenv("TMPDIR");
        std::string pattern = std::string(base && *base ? base : "/tmp") + "/" + tool + ".XXXXXX";
        std::vector<char> buffer(pattern.begin(), pattern.end());
        buffer.push_back('\0');
        if (!mkdtemp(buffer.data())) fail("cannot create a scratch folder from " + pattern);
        path_ = buffer.data();
    }
    const fs::path& path() const { return path_; }

private:
    fs::path path_;
};

inline std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

// Runs one deck in batch mode; any error line in the log fails the run.
inline void runNgspice(const fs::path& folder, const std::string& name, const std::string& deck) {
    writeText(folder / ".spiceinit", "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n");
    writeText(folder / (name + ".sp"), deck);
    std::string command = "cd '" + folder.string() + "' && SPICE_USERINIT_DIR='" + folder.string() +
                          "' ngspice -b " + name + ".sp -o " + name + ".log > " + name + ".out 2>&1";
    int status = std::system(command.c_str());
    fs::path log = folder / (name + ".log");
    if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
        fail("ngspice failed on " + (folder / (name + ".sp")).string() + ", see " + log.string());

    static const std::vector<std::string> faults = {"error", "abort", "too small", "not found", "no such",
                                                    "singular", "unknown", "cannot", "can't", "fatal"};
    for (const fs::path& path : {log, folder / (name + ".out")}) {
        std::istringstream lines(readText(path));
        std::string line;
        while (std::getline(lines, line)) {
            std::string text = lower(line);
            for (const auto& fault : faults)
                if (text.find(fault) != std::string::npos) fail("ngspice reported in " + path.string() + ": " + line);
        }
    }
}

// Output of `wrdata` with wr_singlescale and wr_vecnames: a name row, then one number row a point.
class Table {
public:
    Table(const fs::path& path, const std::vector<std::string>& expected) {
        std::istringstream lines(readText(path));
        std::string line;
        if (!std::getline(lines, line)) fail(path.string() + " is empty");
        std::istringstream header(line);
        std::string name;
        while (header >> name) names_.push_back(lower(name));
        for (const auto& wanted : expected)
            if (index(wanted) < 0) fail(path.string() + " has no vector " + wanted);
        int row = 1;
        while (std::getline(lines, line)) {
            ++row;
            if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
            std::istringstream fields(line);
            std::vector<double> values;
            std::string field;
            while (fields >> field) {
                char* end = nullptr;
                double value = std::strtod(field.c_str(), &end);
                if (end == field.c_str() || *end != '\0' || !std::isfinite(value))
                    fail(path.string() + " line " + std::to_string(row) + ": cannot parse '" + field + "'");
                values.push_back(value);
            }
            if (values.size() != names_.size())
                fail(path.string() + " line " + std::to_string(row) + ": " + std::to_string(values.size()) +
                     " fields for " + std::to_string(names_.size()) + " names");
            rows_.push_back(values);
        }
        if (rows_.empty()) fail(path.string() + " holds no data");
    }

    int index(const std::string& name) const {
        auto at = std::find(names_.begin(), names_.end(), lower(name));
        return at == names_.end() ? -1 : int(at - names_.begin());
    }

    std::vector<double> column(const std::string& name) const {
        int at = index(name);
        if (at < 0) fail("no vector " + name);
        std::vector<double> values;
        for (const auto& row : rows_) values.push_back(row[at]);
        return values;
    }

    size_t size() const { return rows_.size(); }

private:
    std::vector<std::string> names_;
    std::vector<std::vector<double>> rows_;
};

// Time of the first crossing of level after start, rising or falling, by linear interpolation.
inline double crossing(const std::vector<double>& time, const std::vector<double>& value, double level, bool rising,
                       double start, const std::string& what) {
    for (size_t i = 1; i < time.size(); ++i) {
        if (time[i] <= start) continue;
        double before = value[i - 1], after = value[i];
        bool crossed = rising ? (before < level && after >= level) : (before > level && after <= level);
        if (crossed) return time[i - 1] + (level - before) / (after - before) * (time[i] - time[i - 1]);
    }
    fail(what + " never crosses " + number(level) + " V " + (rising ? "rising" : "falling") + " after " +
         number(start) + " s");
}

// Times of every crossing of level in one direction.
inline std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value, double level,
                                     bool rising) {
    std::vector<double> times;
    for (size_t i = 1; i < time.size(); ++i) {
        double before = value[i - 1], after = value[i];
        bool crossed = rising ? (before < level && after >= level) : (before > level && after <= level);
        if (crossed) times.push_back(time[i - 1] + (level - before) / (after - before) * (time[i] - time[i - 1]));
    }
    return times;
}

// Common command line: --corner NAME, --out FOLDER, --scratch FOLDER.
struct Options {
    std::string corner;
    std::string out = "tables";
    std::string scratch;
};

inline Options parseOptions(int argc, char** argv, const std::string& usage) {
    Options options;
    for (int i = 1; i < argc; ++i) {
        std::string word = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) fail(word + " needs a value\n" + usage);
            return argv[++i];
        };
        if (word == "--corner") options.corner = value();
        else if (word == "--out") options.out = value();
        else if (word == "--scratch") options.scratch = value();
        else fail("unknown argument " + word + "\n" + usage);
    }
    if (options.corner.empty()) fail("--corner is required\n" + usage);
    findCorner(options.corner);
    fs::create_directories(options.out);
    return options;
}

inline std::string commandLine(int argc, char** argv) {
    std::string text = "build/tools/" + fs::path(argv[0]).filename().string();
    for (int i = 1; i < argc; ++i) {
        std::string word = argv[i];
        if (word == "--scratch" || word == "--out") {
            ++i;
            continue;
        }
        text += " " + word;
    }
    return text;
}

}  // namespace sizing
