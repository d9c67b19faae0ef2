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

using namespace omber;
namespace fs = std::filesystem;

namespace {

struct Arguments {
    std::string templatePath, netlist, out = "build";
    double drive = 1;
    int maxRounds = -1;
    int repeat = 0;
};

[[noreturn]] void usage(const std::string &why) {
    std::cerr << "omber-gen: " << why << "\n"
              << "usage: omber-gen --template FILE --netlist cells/FAMILY.sp --drive N [--out DIR]\n"
              << "                 [--max-rounds N] [--repeat N]\n";
    std::exit(2);
}

Arguments parse(int argc, char **argv) {
    Arguments args;
    for (int k = 1; k < argc; ++k) {
        std::string flag = argv[k];
        auto value = [&]() -> std::string {
            if (k + 1 >= argc) usage(flag + " needs a value");
            return argv[++k];
        };
        auto integer = [&](const std::string &text) {
            try {
                size_t used = 0;
                int result = std::stoi(text, &used);
                if (used != text.size()) throw std::invalid_argument(text);
                return result;
            } catch (const std::exception &) {
                usage(flag + " takes a whole number, not " + text);
            }
        };
        if (flag == "--template") args.templatePath = value();
        else if (flag == "--netlist") args.netlist = value();
        else if (flag == "--out") args.out = value();
        else if (flag == "--max-rounds") args.maxRounds = integer(value());
        else if (flag == "--repeat") args.repeat = integer(value());
        else if (flag == "--drive") {
            std::string text = value();
            try {
                size_t used = 0;
                args.drive = std::stod(text, &used);
                if (used != text.size()) throw std::invalid_argument(text);
            } catch (const std::exception &) {
                usage("--drive takes a number, not " + text);
            }
        } else usage("unknown option " + flag);
    }
    if (args.templatePath.empty() || args.netlist.empty()) usage("--template and --netlist are required");
    return args;
}

void writeAll(const std::vector<std::pair<fs::path, std::string>> &files) {
    std::vector<fs::path> temporary;
    for (const auto &[path, text] : files) {
        fs::create_directories(path.parent_path());
        fs::path staging = path;
        staging += ".tmp";
        std::ofstream out(staging);
        out << text;
        out.close();
        if (!out) fail("cannot write " + staging.string());
        temporary.push_back(staging);
    }
    for (size_t k = 0; k < files.size(); ++k) fs::rename(temporary[k], files[k].first);
}

} // namespace

int main(int argc, char **argv) {
    Arguments args = parse(argc, argv);
    try {
        Template tmpl = Template::load(args.templatePath);
        int limit = static_cast<int>(tmpl.um("route.rounds"));
        Options options;
        options.maxRounds = limit;
        if (args.maxRounds >= 0) {
            if (args.maxRounds > limit)
                fail("--max-rounds " + std::to_string(args.maxRounds) + " is above the template's limit of " +
                     std::to_string(limit));
            options.maxRounds = args.maxRounds;
        }

        auto generate = [&]() {
            Cell cell = readNetlist(args.netlist, args.drive, tmpl);
            Placement placement = place(cell, tmpl);
            Layout layout = build(cell, placement, tmpl, options);
            return std::make_pair(cell, layout);
        };

        auto start = std::chrono::steady_clock::now();
        auto [cell, layout] = generate();
        for (int k = 1; k < args.repeat; ++k) generate();
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

        fs::path out(args.out);
        writeAll({
            {out / "mag" / (cell.name + ".mag"), magText(layout, tmpl)},
            {out / "schematic" / (cell.name + ".spice"), schematicText(cell, args.netlist)},
            {out / "gen" / (cell.name + ".route"), routeReport(layout)},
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
            std::printf("bench %s: %d runs, %.3f ms per run, %zu of %zu nets routed, %d rip-up rounds\n",
                        cell.name.c_str(), args.repeat, 1000 * seconds / args.repeat, routed, routing.nets.size(),
                        routing.rounds);
    } catch (const Error &error) {
        std::cerr << "omber-gen: error: " << error.what() << "\n";
        return 1;
    } catch (const std::exception &error) {
        std::cerr << "omber-gen: error: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
