#pragma once
#include "layout.hpp"
#include "netlist.hpp"
#include "place.hpp"

namespace omber {

// Placements tried at each width before one more column, and widths in all.
struct Retries {
    int seeds = 4;
    int widths = 2;
};

struct Generated {
    Cell cell;               // as drawn, with the generator's notes
    Layout layout;
    int placements = 0;      // placements routed, over every width
    int widths = 0;          // widths tried
    int lowerBound = 0;      // sites that the fuller row alone needs
    bool clean() const;      // every net routed within the met1 budget
};

// Places and routes the cell, and while a net stays open or the met1 budget
// is exceeded, tries the next seed, then one more column. A narrowed
// placement (Placement::narrowed) that is not clean is followed by the one it
// replaced, at the same seed and width. The first clean layout wins; failing
// that, the one with the fewest open nets, then the least met1 over the
// budget, then the fewest sites.
Generated generate(const Cell &cell, const Template &tmpl, const Options &options, const Retries &retries = {});

} // namespace omber
