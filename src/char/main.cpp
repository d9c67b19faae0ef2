#include "char/deck.hpp"
#include "char/liberty.hpp"
#include "char/measure.hpp"
#include "char/results.hpp"
#include "char/run.hpp"
#include "common.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <limits>
#include <sstream>

using namespace omber;
using namespace omber::characterise;
namespace fs = std::filesystem;

namespace {

struct Arguments {
    Corner corner{"tt", "tt", 1.8, 25};
    std::string library = "omber12t";
    std::string netlists = "build/extracted", lef = "build/lef", work = "build/char", out = "build/lib";
    std::string ngspice = "ngspice";
    int jobs = 1;
    std::vector<std::string> cells;
};

void help() {
    const Arguments defaults;
    char vdd[32];
    std::snprintf(vdd, sizeof vdd, "%.2f", defaults.corner.vdd);
    std::cout << "usage: omber-char [OPTION ...] char/CELL.char ...\n"
              << "  --corner NAME      the process, alone or with _TAG (default " << defaults.corner.name << ")\n"
              << "  --process P        " << processList() << " (default the corner name up to any _TAG)\n"
              << "  --vdd V            supply in V (default " << vdd << ")\n"
              << "  --temp C           temperature in C (default " << text(defaults.corner.temperature) << ")\n"
              << "  --library PREFIX   names the library PREFIX__tt_025C_1v80 (default " << defaults.library << ")\n"
              << "  --netlists DIR     extracted CELL.spice (default " << defaults.netlists << ")\n"
              << "  --lef DIR          CELL.lef for the areas (default " << defaults.lef << ")\n"
              << "  --work DIR         run folders DIR/CORNER/CELL (default " << defaults.work << ")\n"
              << "  --out DIR          where the Liberty goes (default " << defaults.out << ")\n"
              << "  --ngspice PROGRAM  (default " << defaults.ngspice << ")\n"
              << "  --jobs N           ngspice runs at once (default " << defaults.jobs << ")\n"
              << "  --help             prints this and exits\n"
              << "Cell, corner and library names may hold only letters, digits and underscores.\n";
}

[[noreturn]] void usage(const std::string &why) {
    std::cerr << "omber-char: " << why << " (omber-char --help shows the usage)\n";
    std::exit(2);
}

double finite(const std::string &flag, const std::string &text) {
    try {
        size_t used = 0;
        double value = std::stod(text, &used);
        if (used == text.size() && std::isfinite(value)) return value;
    } catch (const std::exception &) {
    }
    usage(flag + " takes a finite number, not " + text);
}

void checkName(const std::string &flag, const std::string &name) {
    if (!isPlainName(name)) usage(flag + " '" + name + "' may hold only letters, digits and underscores");
}

// The corner name is the process, alone or followed by an underscore and a
// tag (tt, tt_hot), so that a Liberty named by the process is never filed
// under another corner's name.
void checkCorner(const Corner &corner, bool processGiven) {
    const auto &known = processes();
    checkName("--corner", corner.name);
    if (std::find(known.begin(), known.end(), corner.process) == known.end()) {
        if (processGiven) usage("--process '" + corner.process + "' is not one of " + processList());
        usage("--corner '" + corner.name + "' does not begin with one of the processes " + processList());
    }
    bool tagged = corner.name.size() > corner.process.size() + 1 &&
                  corner.name.compare(0, corner.process.size() + 1, corner.process + "_") == 0;
    if (corner.name != corner.process && !tagged)
        usage("--corner '" + corner.name + "' does not begin with the process " + corner.process +
              ", as " + corner.process + " or " + corner.process + "_TAG would");
    if (!(corner.vdd > 0)) usage("--vdd must be above 0 V, not " + text(corner.vdd));
    if (!(corner.temperature > -273.15)) usage("--temp must be above -273.15 C, not " + text(corner.temperature));
}

Arguments parse(int argc, char **argv) {
    for (int k = 1; k < argc; ++k)
        if (std::string(argv[k]) == "--help" || std::string(argv[k]) == "-h") {
            help();
            std::exit(0);
        }

    Arguments args;
    bool processGiven = false;
    for (int k = 1; k < argc; ++k) {
        std::string flag = argv[k];
        auto value = [&]() -> std::string {
            if (k + 1 >= argc) usage(flag + " needs a value");
            return argv[++k];
        };
        if (flag == "--corner") args.corner.name = value();
        else if (flag == "--process") {
            args.corner.process = value();
            processGiven = true;
        } else if (flag == "--vdd") args.corner.vdd = finite(flag, value());
        else if (flag == "--temp") args.corner.temperature = finite(flag, value());
        else if (flag == "--library") args.library = value();
        else if (flag == "--netlists") args.netlists = value();
        else if (flag == "--lef") args.lef = value();
        else if (flag == "--work") args.work = value();
        else if (flag == "--out") args.out = value();
        else if (flag == "--ngspice") args.ngspice = value();
        else if (flag == "--jobs") {
            std::string given = value();
            double jobs = 0;
            try {
                size_t used = 0;
                jobs = std::stod(given, &used);
                if (used != given.size()) jobs = 0;
            } catch (const std::exception &) {
            }
            const int most = std::numeric_limits<int>::max();
            if (!(jobs >= 1 && jobs <= most && jobs == std::floor(jobs)))
                usage("--jobs takes a whole number from 1 to " + std::to_string(most) + ", not " + given);
            args.jobs = static_cast<int>(jobs);
        } else if (!flag.empty() && flag[0] == '-') usage("unknown option " + flag);
        else args.cells.push_back(flag);
    }
    if (!processGiven) args.corner.process = args.corner.name.substr(0, args.corner.name.find('_'));
    checkCorner(args.corner, processGiven);
    checkName("--library", args.library);
    if (args.cells.empty()) usage("no cell descriptions given");
    return args;
}

std::string readText(const fs::path &path) {
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

void writeAtomically(const fs::path &path, const std::string &text) {
    fs::create_directories(path.parent_path());
    fs::path temporary = path;
    temporary += ".part";
    {
        std::ofstream file(temporary);
        file << text;
        if (!file) fail(temporary.string() + ": cannot write");
    }
    fs::rename(temporary, path);
}

int run(const Arguments &args) {
    std::vector<CellSpec> cells;
    for (const auto &path : args.cells) {
        cells.push_back(loadCellSpec(path));
        for (size_t k = 0; k + 1 < cells.size(); ++k)
            if (cells[k].name == cells.back().name)
                fail(cells.back().name + " is described twice, in " + cells[k].source + " and " + path);
    }

    const char *pdkRoot = std::getenv("PDK_ROOT");
    if (!pdkRoot || !*pdkRoot) fail("PDK_ROOT is not set");
    std::string ngspice = findProgram(args.ngspice);

    std::vector<std::string> netlists, decks;
    for (const auto &cell : cells) {
        std::string netlist = args.netlists + "/" + cell.name + ".spice";
        auto ports = readPorts(netlist, cell.name);
        decks.push_back(writeDeck(cell, args.corner, fs::absolute(netlist).string(), ports, pdkRoot));
        netlists.push_back(netlist);
    }

    // Each run folder is cleared first, so the corner folder must be a real
    // folder inside the work folder and not a link that leads elsewhere.
    fs::path cornerFolder = fs::path(args.work) / args.corner.name;
    fs::create_directories(cornerFolder);
    if (fs::canonical(cornerFolder) != fs::canonical(args.work) / args.corner.name)
        fail(cornerFolder.string() + " leads outside " + args.work + ", so its run folders are not cleared");

    std::vector<Run> runs;
    for (size_t k = 0; k < cells.size(); ++k) {
        const std::string &name = cells[k].name;
        fs::path folder = cornerFolder / name;
        fs::remove_all(folder);
        fs::create_directories(folder);
        std::ofstream deck(folder / (name + ".sp"));
        deck << decks[k];
        if (!deck) fail((folder / (name + ".sp")).string() + ": cannot write");
        runs.push_back({name + " at " + args.corner.name, folder.string(), name + ".sp"});
    }

    // each cell's time as its run ends, for make to show while the others run
    auto report = [&](size_t index, const RunResult &result) {
        if (result.status != 0) return;
        std::printf("char: %s %s %.1f s\n", cells[index].name.c_str(), args.corner.name.c_str(), result.seconds);
        std::fflush(stdout);
    };
    std::vector<RunResult> finished = runAll(ngspice, runs, args.jobs, report);

    std::vector<CellResult> results;
    for (size_t k = 0; k < cells.size(); ++k) {
        const CellSpec &cell = cells[k];
        fs::path folder = runs[k].folder;
        if (finished[k].status == 127) fail(cell.name + ": ngspice could not be started");
        if (finished[k].status != 0)
            fail(cell.name + ": ngspice exited with " + std::to_string(finished[k].status) + ", see " +
                 (folder / "run.err").string());
        if (!fs::exists(folder / "run.log")) fail(cell.name + ": " + folder.string() + " holds no run.log");
        auto describeId = [&](const std::string &id) { return describe(cell, id); };
        auto records = parseOutput(readText(folder / "run.log"), cell.name, describeId);
        CellResult result = interpret(cell, args.corner, records);
        result.area = readLefArea(args.lef + "/" + cell.name + ".lef", cell.name);
        results.push_back(result);

        // constraint boundaries beside the published values, for review
        std::ofstream summary(folder / "constraints.txt");
        for (const auto &constraint : result.constraints)
            for (Edge edge : {Edge::Rise, Edge::Fall}) {
                if (!constraint.constrains(edge)) continue;
                bool rise = edge == Edge::Rise;
                const Table &published = rise ? constraint.rise : constraint.fall;
                const Table &measured = rise ? constraint.riseBoundary : constraint.fallBoundary;
                for (size_t r = 0; r < published.rows.size(); ++r)
                    for (size_t c = 0; c < published.columns.size(); ++c) {
                        char at[120] = "";
                        if (constraint.tabled)
                            std::snprintf(at, sizeof at, " at %s %g ns, %s %g ns", constraint.related.c_str(),
                                          published.rows[r], constraint.pin.c_str(), published.columns[c]);
                        char line[300];
                        std::snprintf(line, sizeof line,
                                      "%s %s %s against %s %s%s: boundary %.2f ps, published %.0f ps\n",
                                      constraint.kind.c_str(), constraint.pin.c_str(), edgeName(edge),
                                      constraint.related.c_str(), edgeName(constraint.relatedEdge), at,
                                      measured.values[r][c] * 1e3, published.values[r][c] * 1e3);
                        summary << line;
                    }
            }
        for (const auto &pulse : result.pulses)
            for (const auto &[written, boundary] : pulse.boundaries) {
                char line[200];
                std::snprintf(line, sizeof line, "%s pulse of %s writing %s: boundary %.2f ps, published %.0f ps\n",
                              pulse.edge == Edge::Rise ? "high" : "low", pulse.pin.c_str(), written.c_str(),
                              boundary * 1e3, pulse.width * 1e3);
                summary << line;
            }
    }

    std::string name = libraryName(args.library, args.corner);
    fs::path target = fs::path(args.out) / (name + ".lib");
    writeAtomically(target, writeLiberty(name, args.corner, cells, results, netlists));
    std::printf("char: wrote %s\n", target.c_str());
    return 0;
}

} // namespace

int main(int argc, char **argv) {
    Arguments args = parse(argc, argv);
    try {
        return run(args);
    } catch (const std::exception &error) {
        std::cerr << "omber-char: " << error.what() << "\n";
        return 1;
    }
}
