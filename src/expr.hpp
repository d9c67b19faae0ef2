#pragma once
#include <map>
#include <string>

namespace omber {

// Evaluates a SPICE parameter expression: numbers, names, + - * /, parentheses
// and the functions min, max, ceil, floor and round.
double evaluate(const std::string &text, const std::map<std::string, double> &names);

} // namespace omber
