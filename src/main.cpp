#include "generate.hpp"
#include "layout.hpp"
#include "netlist.hpp"
#include "place.hpp"
#include "template.hpp"
#include "writers.hpp"
#include <chrono>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <optional>

using namespace omber;
namespace fs = std::filesystem;

namespace {

constexpr long kMaxRepeat = 1000;
constexpr long kMaxRounds = 1000;

struct Arguments {
    std::string templatePath, netlist, out = "build";
    std::string driveText = "1";
    std::optional<std::string> maxRoundsText, repeatText;
    double drive = 1;
    int maxRounds = -1;   // the template's limit
    int repeat = 0;       // no bench line
};

[[noreturn]] void usage(const std::string &why) {
    std::cerr << "omber-gen: " << why << "\n"
              << "usage: omber-gen --template FILE --netlist cells/FAMILY.sp --drive N [--out DIR]\n"
              << "                 [--max-rounds N] [--repeat N]\n";
    std::exit(2);
}

// Only the shape of the command line is checked here. Values are checked in
// checkValues, which fails with exit 1 like any other bad input.
Arguments parse(int argc, char **argv) {
    Arguments args;
    for (int k = 1; k < argc; ++k) {
        std::string flag = argv[k];
        auto value = [&]() -> std::string {
            if (k + 1 >= argc) usage(flag + " needs a value");
            return argv[++k];
        };
        if (flag == "--template") args.templatePath = value();
        else if (flag == "--netlist") args.netlist = value();
        else if (flag == "--out") args.out = value();
        else if (flag == "--max-rounds") args.maxRoundsText = value();
        else if (flag == "--repeat") args.repeatText = value();
        else if (flag == "--drive") args.driveText = value();
        else usage("unknown option " + flag);
    }
    if (args.templatePath.empty() || args.netlist.empty()) usage("--template and --netlist are required");
    return args;
}

void checkValues(Arguments &args) {
    auto whole = [](const std::string &flag, const std::string &text, long low, long high) {
        try {
            return static_cast<int>(wholeNumber(finiteNumber(text), low, high));
        } catch (const Error &error) {
            fail(flag + " " + error.what());
        }
    };
    if (args.maxRoundsText) args.maxRounds = whole("--max-rounds", *args.maxRoundsText, 0, kMaxRounds);
    if (args.repeatText) args.repeat = whole("--repeat", *args.repeatText, 1, kMaxRepeat);
    try {
        args.drive = finiteNumber(args.driveText);
    } catch (const Error &error) {
        fail(std::string("--drive ") + error.what());
    }
    if (!(args.drive > 0)) fail("--drive must be positive, not " + args.driveText);
}

// Makes the missing folders of path, top first, and notes each one made.
void makeFolders(const fs::path &folder, std::vector<fs::path> &made) {
    std::vector<fs::path> missing;
    for (fs::path step = folder; !step.empty(); step = step.parent_path()) {
        std::error_code code;
        auto status = fs::status(step, code);
        if (fs::is_directory(status)) break;
        if (fs::exists(status)) fail(step.string() + " is not a folder");
        missing.push_back(step);
        if (step == step.parent_path()) break;
    }
    for (auto step = missing.rbegin(); step != missing.rend(); ++step) {
        std::error_code code;
        if (!fs::create_directory(*step, code) && code)
            fail("cannot make folder " + step->string() + ": " + code.message());
        made.push_back(*step);
    }
}

// Writes every view to a staging file first, then renames them all into place.
// A failure removes the staging files, the views this run already renamed and
// the folders it made, so a failed run leaves the output folder as it found it.
void writeAll(const std::vector<std::pair<fs::path, std::string>> &files) {
    std::vector<fs::path> made, staged, renamed;
    fs::path current;
    try {
        for (const auto &[path, text] : files) {
            current = path;
            makeFolders(path.parent_path(), made);
            fs::path staging = path;
            staging += ".tmp";
            std::ofstream out(staging);
            if (!out) fail("cannot open " + staging.string());
            staged.push_back(staging);
            out << text;
            out.close();
            if (!out) fail("cannot write " + staging.string());
        }
        for (size_t k = 0; k < files.size(); ++k) {
            current = files[k].first;
            std::error_code code;
            fs::rename(staged[k], files[k].first, code);
            if (code) fail("cannot rename " + staged[k].string() + ": " + code.message());
            renamed.push_back(files[k].first);
        }
    } catch (const Error &error) {
        std::error_code ignored;
        for (const auto &path : renamed) fs::remove(path, ignored);
        for (const auto &path : staged) fs::remove(path, ignored);
        for (auto folder = made.rbegin(); folder != made.rend(); ++folder) fs::remove(*folder, ignored);
        fail("cannot write " + current.string() + ": " + error.what());
    }
}

} // namespace

int main(int argc, char **argv) {
    Arguments args = parse(argc, argv);
    try {
        checkValues(args);
        Template tmpl = Template::load(args.templatePath);
        int limit = static_cast<int>(tmpl.count("route.rounds"));
        Options options;
        options.maxRounds = limit;
        if (args.maxRounds >= 0) {
            if (args.maxRounds > limit)
                fail("--max-rounds " + std::to_string(args.maxRounds) + " is above the template's limit of " +
                     std::to_string(limit));
            options.maxRounds = args.maxRounds;
        }

        auto run = [&]() {
            Cell cell = readNetlist(args.netlist, args.drive, tmpl);
            return generate(cell, tmpl, options);
        };

        auto start = std::chrono::steady_clock::now();
        Generated generated = run();
        for (int k = 1; k < args.repeat; ++k) run();
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        const Cell &cell = generated.cell;
        const Layout &layout = generated.layout;

        fs::path out(args.out);
        writeAll({
            {out / "mag" / (cell.name + ".mag"), magText(layout, tmpl)},
            {out / "schematic" / (cell.name + ".spice"), schematicText(cell, args.netlist)},
            {out / "gen" / (cell.name + ".route"), routeReport(generated)},
        });

        const RouteResult &routing = layout.routing;
        size_t routed = routing.nets.size() - routing.opens.size();
        std::cout << "omber-gen: " << cell.name << ": " << layout.sites << " sites, " << routed << " of "
                  << routing.nets.size() << " nets routed, " << routing.rounds << " rip-up rounds, "
                  << routing.metalTracksMax << " met1 tracks";
        for (const auto &name : routing.opens) std::cout << ", open " << name;
        std::cout << "\n";
        if (routing.metalTracksMax > layout.metalBudget)
            std::cerr << "omber-gen: " << cell.name << " needs " << routing.metalTracksMax
                      << " met1 tracks at one cut, over the budget of " << layout.metalBudget << "\n";
        if (args.repeat > 0)
            std::printf("bench %s: devices %zu, runs %d, ms %.1f, sites %d, lower_bound %d, rounds %d, placements %d, "
                        "widths %d, routed %zu of %zu, met1 %d\n",
                        cell.name.c_str(), cell.devices.size(), args.repeat, 1000 * seconds / args.repeat, layout.sites,
                        generated.lowerBound, routing.rounds, generated.placements, generated.widths, routed,
                        routing.nets.size(), routing.metalTracksMax);
    } catch (const Error &error) {
        std::cerr << "omber-gen: error: " << error.what() << "\n";
        return 1;
    } catch (const std::exception &error) {
        std::cerr << "omber-gen: error: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
