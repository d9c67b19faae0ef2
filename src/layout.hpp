#pragma once
#include "netlist.hpp"
#include "place.hpp"
#include "router.hpp"
#include <limits>
#include <map>
#include <string>
#include <vector>

namespace omber {

struct Rect {
    Coord x1, y1, x2, y2;
};

struct Label {
    std::string layer, net, use, direction;
    Rect box;
    int number = 0;
};

struct Layout {
    std::string cell;
    Coord width = 0, height = 0;
    std::map<std::string, std::vector<Rect>> layers;   // Magic types
    std::vector<Label> labels;
    RouteResult routing;
    std::vector<std::string> routeNets;                // names in the routing order
    int sites = 0;
    bool exactOrder = true;
    int metalBudget = 0;
    void add(const std::string &layer, Rect rect) { layers[layer].push_back(rect); }
};

struct Options {
    int maxRounds = 50;
};

Layout build(const Cell &cell, Placement &placement, const Template &tmpl, const Options &options);

// Column of the deepest poly contact that build's pad search finds no height
// for, or -1 when every pad has one. The search can be kept to the pads of
// columns first to last. A thorough search may take as many steps as build's,
// so -1 then means that build finds every height.
int padFailure(const Cell &cell, const Placement &placement, const Template &tmpl, size_t first = 0,
               size_t last = std::numeric_limits<size_t>::max(), bool thorough = false);

// Gap between two boxes as a spacing rule sees it: the larger of the x and y
// gaps, negative where they overlap on both axes.
Coord boxGap(const Rect &a, const Rect &b);

// True when every shape of another net keeps `space` from `box`.
struct NetShape {
    Rect box;
    std::string net;
};
bool keepsSpace(const Rect &box, const std::string &net, const std::vector<NetShape> &shapes, Coord space);

// Magic device type of a model in a standard cell
std::string magicDevice(const std::string &model);

} // namespace omber
