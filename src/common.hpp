#pragma once
#include <cmath>
#include <sstream>
#include <stdexcept>
#include <string>

namespace omber {

// Geometry is kept in Magic internal units of 5 nm (magscale 1 2 on sky130A).
using Coord = long;
constexpr double kUnitUm = 0.005;

inline Coord toUnits(double um) { return static_cast<Coord>(std::llround(um / kUnitUm)); }
inline double toUm(Coord units) { return units * kUnitUm; }

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

[[noreturn]] inline void fail(const std::string &message) { throw Error(message); }

// a number as a message shows it
inline std::string text(double value) {
    std::ostringstream out;
    out << value;
    return out.str();
}

} // namespace omber
