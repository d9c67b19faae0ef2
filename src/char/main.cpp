#include "char/deck.hpp"
#include "char/liberty.hpp"
#include "char/measure.hpp"
#include "char/results.hpp"
#include "char/run.hpp"
#include "common.hpp"

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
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

[[noreturn]] void usage(const std::string &why) {
    std::cerr << "omber-char: " << why << "\n"
              << "usage: omber-char [--corner NAME] [--process tt|ss|ff|sf|fs] [--vdd V] [--temp C]\n"
              << "                  [--library PREFIX] [--netlists DIR] [--lef DIR] [--work DIR] [--out DIR]\n"
              << "                  [--ngspice PROGRAM] [--jobs N] char/CELL.char ...\n";
    std::exit(2);
}

double real(const std::string &flag, const std::string &text) {
    try {
        size_t used = 0;
        double value = std::stod(text, &used);
        if (used == text.size()) return value;
    } catch (const std::exception &) {
    }
    usage(flag + " takes a number, not " + text);
}

Arguments parse(int argc, char **argv) {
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
        } else if (flag == "--vdd") args.corner.vdd = real(flag, value());
        else if (flag == "--temp") args.corner.temperature = real(flag, value());
        else if (flag == "--library") args.library = value();
        else if (flag == "--netlists") args.netlists = value();
        else if (flag == "--lef") args.lef = value();
        else if (flag == "--work") args.work = value();
        else if (flag == "--out") args.out = value();
        else if (flag == "--ngspice") args.ngspice = value();
        else if (flag == "--jobs") {
            double jobs = real(flag, value());
            if (jobs < 1 || jobs != static_cast<int>(jobs)) usage("--jobs takes a whole number from 1");
            args.jobs = static_cast<int>(jobs);
        } else if (!flag.empty() && flag[0] == '-') usage("unknown option " + flag);
        else args.cells.push_back(flag);
    }
    if (args.cells.empty()) usage("no cell descriptions given");
    if (!processGiven) args.corner.process = args.corner.name;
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
    const char *pdkRoot = std::getenv("PDK_ROOT");
    if (!pdkRoot || !*pdkRoot) fail("PDK_ROOT is not set");
    std::string ngspice = findProgram(args.ngspice);

    std::vector<CellSpec> cells;
    std::vector<Run> runs;
    std::vector<std::string> netlists;
    for (const auto &path : args.cells) {
        CellSpec cell = loadCellSpec(path);
        std::string netlist = args.netlists + "/" + cell.name + ".spice";
        auto ports = readPorts(netlist, cell.name);
        std::string deck = writeDeck(cell, args.corner, fs::absolute(netlist).string(), ports, pdkRoot);

        fs::path folder = fs::path(args.work) / args.corner.name / cell.name;
        fs::remove_all(folder);
        fs::create_directories(folder);
        std::ofstream(folder / (cell.name + ".sp")) << deck;
        runs.push_back({cell.name + " at " + args.corner.name, folder.string(), cell.name + ".sp"});
        netlists.push_back(netlist);
        cells.push_back(cell);
    }

    std::vector<RunResult> finished = runAll(ngspice, runs, args.jobs);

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
                bool rise = edge == Edge::Rise;
                char line[200];
                std::snprintf(line, sizeof line, "%s %s %s against %s %s: boundary %.2f ps, published %.0f ps\n",
                              constraint.kind.c_str(), constraint.pin.c_str(), edgeName(edge),
                              constraint.related.c_str(), edgeName(constraint.relatedEdge),
                              (rise ? constraint.riseBoundary : constraint.fallBoundary) * 1e3,
                              (rise ? constraint.rise : constraint.fall) * 1e3);
                summary << line;
            }
        for (const auto &pulse : result.pulses)
            for (const auto &[written, boundary] : pulse.boundaries) {
                char line[200];
                std::snprintf(line, sizeof line, "%s pulse of %s writing %s: boundary %.2f ps, published %.0f ps\n",
                              pulse.edge == Edge::Rise ? "high" : "low", pulse.pin.c_str(), written.c_str(),
                              boundary * 1e3, pulse.width * 1e3);
                summary << line;
            }
        std::printf("char: %s %s %.1f s\n", cell.name.c_str(), args.corner.name.c_str(), finished[k].seconds);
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
