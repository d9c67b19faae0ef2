#pragma once
#include "netlist.hpp"
#include <map>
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

struct Column {
    int n = -1, p = -1;  // finger indices
    std::string gate;
    int span = 1;
    int position = 0;    // gate centre, in half pitches
};

struct ContactStack {
    char row = 'n';
    int position = 0;    // half pitches
    std::string net;
    std::vector<Coord> centres;  // licon centres in y
    Coord diffBottom = 0, diffTop = 0;
};

struct PolyContact {
    int column = -1;
    std::string net;
    Coord y = 0;         // licon centre
};

struct Placement {
    std::vector<Finger> fingers;
    std::vector<Column> columns;
    std::vector<ContactStack> contacts;
    std::vector<PolyContact> polyContacts;
    int widthHalfPitches = 0;
    int sites() const { return widthHalfPitches / 2; }
    bool exactOrder = true;
};

Placement place(Cell &cell, const Template &tmpl);

// Exposed for tests
std::vector<Finger> foldDevices(Cell &cell, const Template &tmpl);
int gateSpan(double l, const Template &tmpl);
void positionColumns(Placement &placement);

} // namespace omber
