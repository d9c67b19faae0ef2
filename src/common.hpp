#pragma once
#include <stdexcept>
#include <string>
#include <cmath>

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

} // namespace omber
