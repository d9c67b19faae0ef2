#pragma once
#include "common.hpp"
#include <map>
#include <string>
#include <vector>

namespace omber::liberty {

// syntax tree
struct Attribute {
    std::string name;
    std::vector<std::string> values;   // one for "name : value ;", any number for "name (a, b) ;"
    bool complex = false;
    int line = 0;
};

struct Group {
    std::string kind;
    std::vector<std::string> names;
    std::vector<Attribute> attributes;
    std::vector<Group> groups;
    std::string source;
    int line = 0;

    const Attribute *attribute(const std::string &name) const;
    std::string simple(const std::string &name) const;   // empty when absent
};

Group parse(const std::string &text, const std::string &where);

// what the specify writer reads
struct Table {
    std::string kind;                  // cell_rise, cell_fall, rise_constraint, fall_constraint
    std::string where;                 // file:line
    std::vector<double> index1, index2;
    std::vector<std::vector<double>> values;   // rows along index_1, columns along index_2

    size_t rows() const { return values.size(); }
    size_t columns() const { return values.empty() ? 0 : values.front().size(); }
    double at(size_t row, size_t column) const;
};

struct Timing {
    std::string where;
    std::vector<std::string> relatedPins;
    std::string type;                  // empty means combinational
    std::string sense;
    std::string when;
    std::map<std::string, Table> tables;

    const Table &table(const std::string &kind, const std::string &arc) const;
};

struct Pin {
    std::string name;
    std::string direction;
    std::string function;
    std::vector<Timing> timings;
};

// a latch or ff group: state variables, data and clock
struct Storage {
    std::string kind;                  // latch or ff
    std::string state, stateInverted;
    std::string data;                  // data_in or next_state
    std::string clock;                 // enable or clocked_on
};

struct Cell {
    std::string name;
    std::string where;
    std::vector<Pin> pins;
    std::vector<Storage> storage;
};

struct Library {
    std::string name;
    std::string source;
    std::string timeUnit = "1ns";
    std::vector<Cell> cells;

    const Cell &cell(const std::string &name) const;
};

Library read(const std::string &path);
Library load(const std::string &text, const std::string &where);

} // namespace omber::liberty
