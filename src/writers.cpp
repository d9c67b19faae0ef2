#include "writers.hpp"
#include <algorithm>
#include <cstdio>
#include <fcntl.h>
#include <iomanip>
#include <iostream>
#include <sstream>
#include <unistd.h>

namespace omber {
namespace {

std::string rect(const Rect &r) {
    std::ostringstream out;
    out << r.x1 << " " << r.y1 << " " << r.x2 << " " << r.y2;
    return out.str();
}

namespace fs = std::filesystem;

const std::string kStaging = ".tmp";
const std::string kBackup = ".old";

std::string shortened(const std::string &name) {
    constexpr size_t kShown = 40;
    return name.size() > kShown ? name.substr(0, kShown) + "..." : name;
}

// Makes the missing folders of path, top first, and notes each one made.
void makeFolders(const fs::path &folder, std::vector<fs::path> &made) {
    std::vector<fs::path> missing;
    for (fs::path step = folder; !step.empty(); step = step.parent_path()) {
        std::error_code code;
        auto status = fs::symlink_status(step, code);
        if (fs::is_directory(fs::status(step, code))) break;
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

bool present(const fs::path &path) {
    std::error_code code;
    return fs::exists(fs::symlink_status(path, code));
}

// Writes a new file and never one that is already there.
void writeNew(const fs::path &path, const std::string &text) {
    if (present(path)) fail(path.string() + " is in the way");
    int descriptor = ::open(path.c_str(), O_WRONLY | O_CREAT | O_EXCL, 0666);
    if (descriptor < 0) fail("cannot open " + path.string());
    std::FILE *file = ::fdopen(descriptor, "w");
    if (!file) {
        ::close(descriptor);
        fail("cannot open " + path.string());
    }
    bool written = std::fwrite(text.data(), 1, text.size(), file) == text.size();
    if (std::fclose(file) != 0 || !written) {
        std::error_code ignored;
        fs::remove(path, ignored);
        fail("cannot write " + path.string());
    }
}

std::string number(double value) {
    std::ostringstream out;
    out << std::setprecision(6) << value;
    return out.str();
}

} // namespace

std::string magText(const Layout &layout, const Template &tmpl) {
    std::ostringstream out;
    out << "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n";
    for (const auto &[layer, rects] : layout.layers) {
        out << "<< " << layer << " >>\n";
        for (const auto &r : rects) out << "rect " << rect(r) << "\n";
    }
    out << "<< labels >>\n";
    for (const auto &label : layout.labels) {
        out << "flabel " << label.layer << " s " << rect(label.box) << " 0 FreeSans 200 0 0 0 " << label.net << "\n";
        out << "port " << label.number << " nsew " << label.use << " " << label.direction << "\n";
    }
    out << "<< properties >>\n";
    out << "string FIXED_BBOX 0 0 " << layout.width << " " << layout.height << "\n";
    out << "string LEFclass CORE\n";
    out << "string LEFsite " << tmpl.text("site.name") << "\n";
    out << "string LEFsymmetry X Y\n";
    out << "<< end >>\n";
    return out.str();
}

std::string schematicText(const Cell &cell, const std::string &source) {
    std::ostringstream out;
    out << "* " << cell.name << ", written by omber-gen from " << source << "\n";
    for (const auto &note : cell.notes) out << "* " << note << "\n";
    out << ".subckt " << cell.name;
    for (const auto &port : cell.ports) out << " " << port;
    out << "\n";
    for (const auto &device : cell.devices)
        out << (device.name[0] == 'X' || device.name[0] == 'x' ? "" : "X") << device.name << " " << device.drain << " " << device.gate << " " << device.source << " "
            << device.body << " sky130_fd_pr__" << device.model << " w=" << number(device.w)
            << " l=" << number(device.l) << "\n";
    out << ".ends\n";
    return out.str();
}

std::string routeReport(const Generated &generated) {
    const Layout &layout = generated.layout;
    const RouteResult &routing = layout.routing;
    std::string stop = routing.stop;
    std::replace(stop.begin(), stop.end(), ' ', '_');
    std::ostringstream out;
    out << "# omber-gen route report\n";
    out << "cell " << layout.cell << "\n";
    out << "devices " << generated.cell.devices.size() << "\n";
    out << "sites " << layout.sites << "\n";
    out << "lower_bound " << generated.lowerBound << "\n";
    out << "order " << (layout.exactOrder ? "exact" : "heuristic") << "\n";
    out << "placements " << generated.placements << "\n";
    out << "widths " << generated.widths << "\n";
    out << "nets " << routing.nets.size() << "\n";
    out << "routed " << routing.nets.size() - routing.opens.size() << "\n";
    out << "rounds " << routing.rounds << "\n";
    out << "stop " << stop << "\n";
    out << "met1_tracks " << routing.metalTracksMax << "\n";
    out << "met1_budget " << layout.metalBudget << "\n";
    if (routing.metalTracksMax > layout.metalBudget)
        out << "over_budget met1 " << routing.metalTracksMax << " tracks at column " << routing.metalTracksColumn << "\n";
    for (const auto &name : routing.opens) out << "open " << name << "\n";
    return out.str();
}

std::vector<fs::path> viewFiles(const fs::path &out, const std::string &cell) {
    bool plain = !cell.empty() && std::all_of(cell.begin(), cell.end(), [](char c) {
        return (c >= 'a' && c <= 'z') || (c >= 'A' && c <= 'Z') || (c >= '0' && c <= '9') || c == '_';
    });
    if (!plain) fail("cell name '" + cell + "' is not a plain name");
    size_t longest = cell.size() + std::string(".spice").size() + kStaging.size();
    if (longest > kMaxFileName)
        fail("cell name " + shortened(cell) + " (" + std::to_string(cell.size()) + " bytes) gives file names of " +
             std::to_string(longest) + " bytes, over the " + std::to_string(kMaxFileName) +
             " that a file name can hold");
    return {out / "mag" / (cell + ".mag"), out / "schematic" / (cell + ".spice"), out / "gen" / (cell + ".route")};
}

// Every view is written to a staging file first. Each old view is then moved
// aside to a backup and the new one renamed into place. The backups are removed
// only when every rename succeeded. A failure puts the backups back and removes
// what the run made: staging files, new views and folders.
void writeViews(const std::vector<std::pair<fs::path, std::string>> &files) {
    std::vector<fs::path> made, staged, placed;
    std::vector<std::pair<fs::path, fs::path>> backups;   // backup, view
    fs::path current;
    try {
        for (const auto &[path, text] : files) {
            current = path;
            makeFolders(path.parent_path(), made);
            fs::path staging = path;
            staging += kStaging;
            writeNew(staging, text);
            staged.push_back(staging);
        }
        for (const auto &[path, text] : files) {
            current = path;
            fs::path backup = path;
            backup += kBackup;
            if (present(backup)) fail(backup.string() + " is in the way");
        }
        for (size_t k = 0; k < files.size(); ++k) {
            const fs::path &path = files[k].first;
            current = path;
            std::error_code code;

            // a folder in the way stays, and the rename below fails on it
            auto status = fs::symlink_status(path, code);
            if (fs::exists(status) && !fs::is_directory(status)) {
                fs::path backup = path;
                backup += kBackup;
                fs::rename(path, backup, code);
                if (code) fail("cannot move " + path.string() + " aside: " + code.message());
                backups.emplace_back(backup, path);
            }
            fs::rename(staged[k], path, code);
            if (code) fail("cannot rename " + staged[k].string() + ": " + code.message());
            placed.push_back(path);
        }
    } catch (const std::exception &error) {
        std::error_code ignored;
        for (const auto &path : placed) fs::remove(path, ignored);
        for (const auto &[backup, path] : backups) fs::rename(backup, path, ignored);
        for (const auto &path : staged) fs::remove(path, ignored);
        for (auto folder = made.rbegin(); folder != made.rend(); ++folder) fs::remove(*folder, ignored);
        fail("cannot write " + current.string() + ": " + error.what());
    }
    for (const auto &[backup, path] : backups) {
        std::error_code code;
        if (!fs::remove(backup, code) && code)
            std::cerr << "omber-gen: cannot remove the old view " << backup.string() << ": " << code.message() << "\n";
    }
}

} // namespace omber
