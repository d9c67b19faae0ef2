// From printed figures to the values Liberty holds, in ns, pF, pJ and nW
#pragma once
#include "char/deck.hpp"
#include "char/results.hpp"
#include "char/spec.hpp"
#include "char/tables.hpp"

#include <map>
#include <string>
#include <vector>

namespace omber::characterise {

struct Transition {
    double delay = 0, slew = 0, energy = 0;
};

// Figures of one delay point: delay, cross, low, high, charge, quiet, from,
// to, start.PIN and end.PIN for every output. The measured output must start
// at the other rail, cross 50% inside the window and end settled. The energy
// is that drawn from VPWR less the leakage over the window and less load times
// VDD squared for every output that rises.
Transition measureDelay(const Record &record, const std::string &output, Edge edge, double vdd, double load,
                        const std::vector<std::string> &outputs, const std::string &what);

// Energy of an input edge that must switch no output
double measureInputEnergy(const Record &record, double vdd, const std::vector<std::string> &outputs,
                          const std::string &what);

double measureCapacitance(const Record &record, Edge edge, double vdd, const std::string &what);

double measureLeakage(const Record &record, double vdd, const std::map<std::string, int> &outputs,
                      const std::string &what);

// Whether a bisection step works by our criteria; 'references' are the
// output delays at the safe end (setup only), and 'settled' also asks every
// output to stay within the rail band from the related edge on
bool judgeStep(const Record &record, bool setup, const std::map<std::string, int> &expected, double vdd,
               const std::map<std::string, double> &references, bool settled = false);

// The boundary of one bisection from the records of its steps, each judged
// again here; setup-style steps hold their delays against those of step -2
double judgedBoundary(std::vector<const Record *> steps, bool setup, const std::map<std::string, int> &expected,
                      double vdd, double unsafe, double safe, const std::string &what, bool settled = false,
                      int halvings = setting::kBisectionSteps);

// The boundary of the cell's pulse 'index' in ns, judged as a setup
double pulseBoundary(const CellSpec &cell, size_t index, const std::vector<Record> &records, double vdd);

// A published constraint: the boundary moved to the safe side onto the next
// whole picosecond, at least half a picosecond away. A settled one (a domino
// output that must be at its rail as CLK rises) first gets kSettledMargin of
// its size on the safe side.
double publishedConstraint(double boundary, bool settled = false);

struct ArcResult {
    Arc arc;
    Table cellRise, cellFall, riseTransition, fallTransition, risePower, fallPower;
};

struct PinResult {
    std::string pin;
    double riseCapacitance = 0, fallCapacitance = 0;
    bool hasPower = false;
    Table risePower, fallPower;
};

// Rows follow the related pin's slew and columns the constrained pin's. A
// scalar constraint is one point at kConstraintSlew, and an edge of the pin
// that is not constrained has no values.
struct ConstraintResult {
    std::string kind, pin, related;
    Edge relatedEdge = Edge::Fall;
    bool only = false; // one edge of the pin, the other unconstrained
    bool tabled = false;
    Table rise, fall;                 // published, ns
    Table riseBoundary, fallBoundary; // measured, ns

    bool constrains(Edge edge) const { return !(edge == Edge::Rise ? rise : fall).values.empty(); }
};

// A min_pulse_width of one pin and level, from every pulse line on it
struct PulseResult {
    std::string pin;
    Edge edge = Edge::Rise; // Rise for a high pulse, Liberty's rise_constraint
    double width = 0;       // published, ns
    std::vector<std::pair<std::string, double>> boundaries; // what each line writes, its boundary in ns
};

// Adds one measured pulse to its group. The group publishes its largest
// boundary, so the width holds for every value written.
void addPulse(std::vector<PulseResult> &pulses, const std::string &pin, Edge edge, const std::string &written,
              double boundary, bool settled = false);

struct CellResult {
    std::string name;
    double area = 0;
    std::vector<ArcResult> arcs;
    std::vector<PinResult> pins;
    std::vector<std::pair<std::string, double>> leakages;
    double leakage = 0; // mean of the states
    std::vector<ConstraintResult> constraints;
    std::vector<PulseResult> pulses;
};

// Every constraint of the cell from the records of its bisections, one for
// each point of constraintPoints; a missing, extra or garbled step fails
std::vector<ConstraintResult> measureConstraints(const CellSpec &cell, const std::vector<Record> &records, double vdd);

CellResult interpret(const CellSpec &cell, const Corner &corner, const std::vector<Record> &records);

std::string describe(const CellSpec &cell, const std::string &id);

} // namespace omber::characterise
