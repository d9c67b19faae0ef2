// Reading what the decks print: "omber-char ID FIRST SECOND key=value ..."
#pragma once
#include <functional>
#include <map>
#include <string>
#include <vector>

namespace omber::characterise {

struct Record {
    std::string id;     // kind.index, as delay.3
    int first = 0;      // slew row, or bisection step
    int second = 0;     // load column
    std::map<std::string, double> values;

    double at(const std::string &key) const;
    std::string where() const;
};

// 'describe' names the measurement of an id for messages, as "delay D to Q rise (line 12)"
using Describe = std::function<std::string(const std::string &id)>;

// Parses every line that starts with "omber-char " and fails on a garbled
// line, an empty value (a failed meas) or a value that is not a finite number.
// The output must end with the line "omber-char done".
std::vector<Record> parseOutput(const std::string &text, const std::string &cell, const Describe &describe);

} // namespace omber::characterise
