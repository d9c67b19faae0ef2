// ngspice decks for one cell at one corner
#pragma once
#include "char/spec.hpp"

#include <string>
#include <vector>

namespace omber::characterise {

struct Corner {
    std::string name, process;
    double vdd = 1.8, temperature = 25;
};

// Index values in ns and pF
struct Grid {
    std::vector<double> slews, loads;
};

const Grid &gridFor(const std::string &kind);

// Stimulus and search settings shared by the deck and the reading of its results
namespace setting {
constexpr double kSettleSlew = 0.05;       // ns, every edge that is not measured
constexpr double kConstraintSlew = 0.05;   // ns, both pins of a setup or hold
constexpr double kCapacitanceSlew = 0.04;  // ns
constexpr double kSettleBase = 1.5;        // ns after an edge, plus kSettlePerLoad times the load
constexpr double kSettlePerLoad = 60.0;    // ns per pF
constexpr double kLeakageHold = 20.0;      // ns held in the leakage state
constexpr double kLeakageAverage = 5.0;    // ns at the end of the hold
constexpr double kLeakageGmin = 1e-15;     // S, while leakage is measured
constexpr double kDefaultGmin = 1e-12;     // S, ngspice's own, for every other point
constexpr double kLeakageAbstol = 1e-15;   // A, while leakage is measured
constexpr double kDefaultAbstol = 1e-12;   // A, ngspice's own
constexpr double kConstraintSpan = 0.5;    // ns either side of the related edge
constexpr int kBisectionSteps = 14;
constexpr double kPulseLongest = 1.0;      // ns, the safe end of a pulse width
constexpr double kPushOut = 0.01;          // of the delay at a long setup
constexpr double kHoldGlitch = 0.1;        // of VDD, largest excursion of a held output
constexpr double kSetupDroop = 0.1;        // of VDD, drop back after an output reaches 90%
constexpr double kRailBand = 0.1;          // of VDD, an output at a rail is this close to it
// A setup_hold bench with its own time steps needed 1.6% more than the settled
// boundary of a dmux4 setup (119.9 against 118.0 ps at tt), so settled
// constraints are published this share of their size beyond the boundary.
constexpr double kSettledMargin = 0.05;
constexpr double kSettledBand = 0.02;      // of VDD, the same at the end of an energy window
} // namespace setting

// ns, the unsafe end of a pulse width: the shortest pulse whose ramps at
// kConstraintSlew still reach the rail
double shortestPulse();

// One bisection of a constraint, in ns. A tabled constraint has one for each
// pair of slews, the related pin's first (Liberty's index_1), and its span
// grows with both ramps so that the safe end still has the constrained edge
// wholly before or after the related one. Longer spans get more halvings to
// keep the step near that of the scalar bisection.
struct ConstraintPoint {
    double relatedSlew = 0, pinSlew = 0, span = 0;
    int halvings = 0;
};

std::vector<ConstraintPoint> constraintPoints(const CellSpec &cell, const Constraint &entry);

// the process corners of the kit
const std::vector<std::string> &processes();

// the process corners as a message lists them
std::string processList();

// Port order of the cell's .subckt line in an extracted netlist
std::vector<std::string> readPorts(const std::string &netlistPath, const std::string &cell);

std::string modelIncludes(const Corner &corner, const std::string &pdkRoot);

std::string writeDeck(const CellSpec &cell, const Corner &corner, const std::string &netlistPath,
                      const std::vector<std::string> &ports, const std::string &pdkRoot);

} // namespace omber::characterise
