#pragma once
#include <map>
#include <string>

namespace omber {

// deepest nesting of parentheses, function calls and signs
constexpr int kMaxNesting = 64;

// Evaluates a SPICE parameter expression: numbers, names, + - * /, parentheses
// and the functions min, max, ceil, floor and round.
double evaluate(const std::string &text, const std::map<std::string, double> &names);

} // namespace omber
