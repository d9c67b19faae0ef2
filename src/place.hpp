#pragma once
#include "netlist.hpp"
#include <map>
#include <set>
#include <string>
#include <vector>

namespace omber {

// Horizontal positions are in half gate pitches (0.23 um): contact columns
// sit on even positions, short gates on odd ones.
struct Finger {
    int device = -1;
    char row = 'n';
    std::string left, right, gate;
    Coord w = 0, l = 0;
    std::string model;
    int span = 1;        // 1, or 2 for L of 0.35 um and more
};

// A split column holds an n and a p gate of different nets, with the poly cut
// in the channel. Its gate is the n finger's, and the p finger keeps its own.
struct Column {
    int n = -1, p = -1;  // finger indices
    std::string gate;
    int span = 1;
    int position = 0;    // gate centre, in half pitches
    bool split = false;
};

struct ContactStack {
    char row = 'n';
    int position = 0;    // half pitches
    std::string net;
    std::vector<Coord> centres;  // licon centres in y
    Coord diffBottom = 0, diffTop = 0;
};

// 'b' serves both fingers of the column; 'n' or 'p' one finger of a split column
struct PolyContact {
    int column = -1;
    std::string net;
    Coord y = 0;         // licon centre
    char row = 'b';
};

// poly joining two pads of one gate net
struct PolyBar {
    Coord x1 = 0, y1 = 0, x2 = 0, y2 = 0;
    std::string net;
};

struct Placement {
    std::vector<Finger> fingers;
    std::vector<Column> columns;
    std::vector<ContactStack> contacts;
    std::vector<PolyContact> polyContacts;
    std::vector<PolyBar> polyBars;
    int widthHalfPitches = 0;
    int sites() const { return widthHalfPitches / 2; }
    bool exactOrder = true;
    int lowerBound = 0;  // sites that the fuller row alone needs
    bool splitsApart = false;   // see PlaceOptions
    bool narrowed = false;      // placed again with split columns apart, and narrower for it
};

struct PlaceOptions {
    unsigned seed = 1;
    int extraColumns = 0;   // empty columns added where most nets cross
    bool split = true;      // n and p gates of different nets may share a column
    std::set<int> whole;    // fingers that stay out of split columns, until a refold renumbers them
    bool searchSplits = true;   // the placement search may make split columns as well
    // The diffusion breaks between two neighbouring split columns that would
    // crowd their pads, so that order and width already keep them apart.
    bool splitsApart = false;
    bool narrow = true;         // a cell left wider by an undone split column is placed again
};

Placement place(Cell &cell, const Template &tmpl, const PlaceOptions &options = {});

// gate net of the n or p finger of a column
std::string gateNet(const Placement &placement, const Column &column, char row);

// Two split columns side by side, whose pads crowd one stretch of channel
// unless the gates of both rows match.
bool splitsCrowd(const Placement &placement, const Column &left, const Column &right);

// Whether the two pads of a split column and the poly cut between them can fit
// between these two fingers' diffusion on the row grid. Neighbouring columns'
// diffusion is left to the pad search.
bool splitFits(const Finger &n, const Finger &p, const Template &tmpl);

// The device to fold into one more finger when the poly contact of this
// column finds no height, or -1 when no device of the column or its two
// neighbours can take one within fold.max and its model's least W. The finger
// with the least room between its diffusion and the channel centre goes first.
int deviceToFold(const Cell &cell, const Placement &placement, size_t column, const Template &tmpl);

// Exposed for tests. least raises the finger count of some devices, by index.
std::vector<Finger> foldDevices(Cell &cell, const Template &tmpl, const std::map<int, int> &least = {});
int gateSpan(double l, const Template &tmpl);
void positionColumns(Placement &placement, const Template &tmpl, const Cell &cell);

// threshold implants
enum class Implant { none, hvt, lvt };
Implant implantOf(const std::string &model);
bool defaultVt(const Finger &finger, const Template &tmpl);
struct VtGap {
    Coord dx = 0, dy = 0;   // between gate edges; negative where they overlap
};
VtGap vtGap(const Finger &a, int positionA, const Finger &b, int positionB, const Template &tmpl);
// the template rule that two gates at these positions break, or ""
std::string vtProblem(const Finger &a, int positionA, const Finger &b, int positionB, const Template &tmpl);

} // namespace omber
