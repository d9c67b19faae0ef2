#include "writers.hpp"
#include <algorithm>
#include <iomanip>
#include <sstream>

namespace omber {
namespace {

std::string rect(const Rect &r) {
    std::ostringstream out;
    out << r.x1 << " " << r.y1 << " " << r.x2 << " " << r.y2;
    return out.str();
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

} // namespace omber
