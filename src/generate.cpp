#include "generate.hpp"
#include <tuple>

namespace omber {

bool Generated::clean() const {
    return layout.routing.opens.empty() && layout.routing.metalTracksMax <= layout.metalBudget;
}

namespace {

std::tuple<size_t, int, int> rank(const Generated &result) {
    const RouteResult &routing = result.layout.routing;
    return {routing.opens.size(), std::max(0, routing.metalTracksMax - result.layout.metalBudget), result.layout.sites};
}

} // namespace

Generated generate(const Cell &cell, const Template &tmpl, const Options &options, const Retries &retries) {
    if (retries.seeds < 1 || retries.widths < 1) fail("generator: at least one seed and one width must be tried");
    Generated best;
    bool found = false;
    int placements = 0, widths = 0;
    for (int extra = 0; extra < retries.widths; ++extra) {
        ++widths;
        for (int seed = 1; seed <= retries.seeds; ++seed) {
            // A narrowed placement that is not clean is followed by the one it replaced
            for (bool narrow : {true, false}) {
                ++placements;
                Generated attempt;
                attempt.cell = cell;
                PlaceOptions placeOptions;
                placeOptions.seed = static_cast<unsigned>(seed);
                placeOptions.extraColumns = extra;
                placeOptions.narrow = narrow;
                Placement placement = place(attempt.cell, tmpl, placeOptions);
                attempt.layout = build(attempt.cell, placement, tmpl, options);
                attempt.lowerBound = placement.lowerBound;
                bool better = !found || rank(attempt) < rank(best);
                if (better) best = std::move(attempt);
                found = true;
                if (best.clean() || !placement.narrowed) break;
            }
            if (best.clean()) break;
        }
        if (best.clean()) break;
    }
    best.placements = placements;
    best.widths = widths;
    return best;
}

} // namespace omber
