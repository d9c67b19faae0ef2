#include "generate.hpp"
#include "layout.hpp"
#include "netlist.hpp"
#include "place.hpp"
#include "template.hpp"
#include "writers.hpp"
#include <chrono>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <optional>
#include <vector>

using namespace omber;
namespace fs = std::filesystem;

namespace {

constexpr long kMaxRepeat = 1000;
constexpr long kMaxRounds = 1000;

// exit statuses
constexpr int kDrawn = 0;
constexpr int kBadInput = 1;
constexpr int kBadCommandLine = 2;
constexpr int kOpenNets = 3;

const char *const kUsage =
    "usage: omber-gen --template FILE --netlist FILE [--drive N] [--out DIR] [--max-rounds N] [--repeat N]\n"
    "       omber-gen --help\n"
    "\n"
    "  --template FILE   template and rule values, such as template/omber12t.tmpl\n"
    "  --netlist FILE    SPICE netlist of one cell family, such as cells/inv.sp\n"
    "  --drive N         drive, a decimal number (default 1)\n"
    "  --out DIR         folder of the mag, schematic and gen views (default build)\n"
    "  --max-rounds N    rip-up rounds, 0 to the template's route.rounds (default route.rounds)\n"
    "  --repeat N        draw the cell N times, 1 to 1000, and print a bench line\n"
    "  --help            print this and exit\n"
    "\n"
    "exit status:\n"
    "  0  every view written and every net routed\n"
    "  1  bad input or a failed write, with the output folder left as it was\n"
    "  2  bad command line\n"
    "  3  every view written, but with open nets, which are named on standard error\n";

struct Arguments {
    std::string templatePath, netlist, out = "build";
    std::string driveText = "1";
    std::optional<std::string> maxRoundsText, repeatText;
    double drive = 1;
    int maxRounds = -1;   // the template's limit
    int repeat = 0;       // no bench line
};

// Every message is one line, so bytes below a space are shown as '?'.
std::string oneLine(std::string message) {
    for (auto &c : message)
        if (static_cast<unsigned char>(c) < 0x20 || c == 0x7f) c = '?';
    return message;
}

[[noreturn]] void usage(const std::string &why) {
    std::cerr << "omber-gen: error: " << oneLine(why) << " (omber-gen --help gives the usage)\n";
    std::exit(kBadCommandLine);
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
        if (flag == "--help" || flag == "-h") {
            std::cout << kUsage;
            std::exit(kDrawn);
        }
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

        // file names are checked before the cell is drawn
        std::vector<fs::path> files = viewFiles(args.out, readNetlist(args.netlist, args.drive, tmpl).name);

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

        writeViews({
            {files[0], magText(layout, tmpl)},
            {files[1], schematicText(cell, args.netlist)},
            {files[2], routeReport(generated)},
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

        // The views are written and the route report lists the open nets, so
        // the build goes on and the opens are judged against the pending list.
        if (!routing.opens.empty()) {
            std::cout.flush();
            std::cerr << "omber-gen: " << cell.name << " is drawn with " << routing.opens.size() << " open net"
                      << (routing.opens.size() == 1 ? "" : "s") << ": ";
            for (size_t k = 0; k < routing.opens.size(); ++k) std::cerr << (k ? ", " : "") << routing.opens[k];
            std::cerr << "\n";
            return kOpenNets;
        }
    } catch (const std::exception &error) {
        std::cerr << "omber-gen: error: " << oneLine(error.what()) << "\n";
        return kBadInput;
    }
    return kDrawn;
}
