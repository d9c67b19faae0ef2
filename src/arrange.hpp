#pragma once
#include "place.hpp"
#include <vector>

namespace omber {

// Width in sites that the fuller row needs on its own: both cell edges, its
// gates, and one diffusion break for every chain past the first.
int lowerBoundSites(const std::vector<Finger> &fingers, const Template &tmpl);

// Width without implant moves, in half pitches, and the wiring of the signal
// nets. Terminals sit at half columns: a finger in column c has its left
// diffusion at 2c, its gate at 2c + 1 and its right diffusion at 2c + 2.
struct ArrangeCost {
    int width = 0;
    int span = 0;       // sum over nets of their extent, in half columns
    int crossing = 0;   // most nets across one column boundary
    long wiring() const;
    bool operator<(const ArrangeCost &other) const;
};

// cost of placement.columns in their order, fingers as they are oriented
ArrangeCost arrangeCost(const Placement &placement);

// Orders and orients placement.columns, and may pair their fingers anew. With
// fromCurrent the search starts from the present order and never ends wider,
// and seed 1 keeps that order unless the search finds a narrower one.
// Otherwise the search starts from the repeated slices of the cell.
void arrangeColumns(Placement &placement, const Cell &cell, const Template &tmpl, const PlaceOptions &options,
                    bool fromCurrent);

// groups of column indices that repeat one slice of the netlist, in netlist order
std::vector<std::vector<std::vector<int>>> repeatedSlices(const Placement &placement);

// Empty columns at the boundaries that the most nets cross, for the router.
void addEmptyColumns(Placement &placement, int count);

} // namespace omber
