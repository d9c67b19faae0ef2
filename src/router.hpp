#pragma once
#include <string>
#include <vector>

namespace omber {

// Grid maze router on li1 and met1. Nodes sit on a grid of columns i (0.23 um)
// and rows j (0.17 um). li1 moves in both directions; met1 only along its
// tracks (rows where metalRow is true), joined to li1 by mcon.
struct GridNode {
    int i = 0, j = 0;
    bool operator==(const GridNode &other) const { return i == other.i && j == other.j; }
    bool operator<(const GridNode &other) const { return j != other.j ? j < other.j : i < other.i; }
};

struct RouteNet {
    std::string name;
    std::vector<std::vector<GridNode>> terminals;  // li1 node groups already joined
    bool pin = false;                              // needs two met1 access points on an li1 track
};

struct RouteProblem {
    int columns = 0, rows = 0;
    std::vector<bool> usable;       // li1 nodes open to routing, columns * rows
    std::vector<bool> metalRow;     // rows that carry a met1 track
    std::vector<bool> trackColumn;  // columns that are li1 tracks (pins)
    std::vector<bool> accessRow;    // rows whose met1 tracks reach a pin
    std::vector<RouteNet> nets;
    int maxRounds = 50;
    int stallRounds = 20;           // rounds without a new fewest-conflicts count before stopping
    int metalBudget = 0;            // met1 tracks at any column, 0 for no limit
    int longSpan = 0;               // nets spanning at least this many columns get a reserved track, 0 for none
};

struct NetRoute {
    std::vector<GridNode> li, metal, vias;  // li includes the terminals
    bool routed = false;
    int accessPoints = 0;
    int reservedRow = -1;                   // met1 track reserved for the net, or -1
};

struct RouteResult {
    std::vector<NetRoute> nets;
    int rounds = 0;
    std::string stop;                       // routed, no progress or round limit
    std::vector<std::string> opens;
    int metalTracksMax = 0;                 // most met1 tracks at one column
    int metalTracksColumn = -1;
    std::vector<int> conflicts;             // conflicting grid resources after each pass, first pass included
};

RouteResult route(const RouteProblem &problem);

} // namespace omber
