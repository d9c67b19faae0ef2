#pragma once
#include "netlist.hpp"
#include "place.hpp"
#include "router.hpp"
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

// Magic device type of a model in a standard cell
std::string magicDevice(const std::string &model);

} // namespace omber
