// Cell descriptions for omber-char, read from char/CELL.char
#pragma once
#include <map>
#include <string>
#include <vector>

namespace omber::characterise {

enum class Edge { Rise, Fall };

const char *edgeName(Edge edge);

// Input levels, one map per vector. The first vector sets every input and is
// the DC state at time zero; each later one changes some inputs.
struct Sequence {
    std::vector<std::map<std::string, int>> vectors;

    std::map<std::string, int> levelsAt(size_t vector) const;
    std::vector<std::string> changedAt(size_t vector) const;
};

struct Pin {
    std::string name;
    bool input = true;
    std::string grid;     // data, clock or config, inputs only
    std::string function; // outputs only
};

struct Latch {
    std::string state, stateInverted, data, enable;
};

struct Arc {
    std::string related, output, sense, type;
    bool rise = true, fall = true; // output edges the arc has

    bool has(Edge edge) const { return edge == Edge::Rise ? rise : fall; }
};

// A measured edge of the related pin and its output edge (delay) or of the
// pin itself (power, capacitance)
struct Delay {
    std::string related, output;
    Edge edge; // of the output
    Sequence sequence;
    int line;
};

struct Switching {
    std::string pin;
    Edge edge; // of the pin
    Sequence sequence;
    int line;
};

struct Leakage {
    std::string when;
    Sequence sequence;
    int line;
};

struct Constraint {
    std::string kind; // setup or hold
    std::string pin, related;
    Edge edge;        // of the constrained pin
    Edge relatedEdge;
    Sequence sequence;
    int line;
    bool only = false; // the other edge of the pin is never constrained
    bool tabled = false; // measured over the slews of both pins, not at kConstraintSlew alone
};

// A pulse on an input: the last two vectors start and end it
struct Pulse {
    std::string pin;
    Edge edge; // Rise for a high pulse
    Sequence sequence;
    int line;
};

struct CellSpec {
    std::string name, source;
    std::vector<Pin> pins;
    std::vector<Latch> latches;
    std::vector<Arc> arcs;
    std::vector<Delay> delays;
    std::vector<Switching> powers, capacitances;
    std::vector<Leakage> leakages;
    std::vector<Constraint> constraints;
    std::vector<Pulse> pulses;
    // Edges by which every output must have settled within the rail band, as
    // the next domino stage needs its input low when CLK rises
    std::vector<std::pair<std::string, Edge>> settled;

    bool settledAt(const std::string &pin, Edge edge) const;

    const Pin &pin(const std::string &name) const;
    std::vector<std::string> inputs() const;
    std::vector<std::string> outputs() const;
    // output levels after the vectors of a sequence applied in their order
    std::map<std::string, int> outputsAfter(const Sequence &sequence, size_t lastVector) const;
};

// letters, digits and underscores only, as every name that becomes part of a path must be
bool isPlainName(const std::string &name);

CellSpec parseCellSpec(const std::string &text, const std::string &source);
CellSpec loadCellSpec(const std::string &path);

// Liberty-style boolean expression over named levels: ! & | ^ ( ) and the
// constants 0 and 1
int evaluate(const std::string &expression, const std::map<std::string, int> &levels);

} // namespace omber::characterise
