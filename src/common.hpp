#pragma once
#include <cmath>
#include <sstream>
#include <stdexcept>
#include <string>

namespace omber {

// Geometry is kept in Magic internal units of 5 nm (magscale 1 2 on sky130A).
using Coord = long;
constexpr double kUnitUm = 0.005;

// Magic holds coordinates in 32-bit ints, so no length may exceed this many units.
constexpr Coord kMaxUnits = 2147483647;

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

// a sign, digits with at most one point, and an exponent, as in -1.5e3
inline bool decimalNumber(const std::string &word) {
    size_t at = 0, digits = 0;
    auto isDigit = [&](size_t k) { return k < word.size() && word[k] >= '0' && word[k] <= '9'; };
    if (at < word.size() && (word[at] == '+' || word[at] == '-')) ++at;
    for (; isDigit(at); ++at) ++digits;
    if (at < word.size() && word[at] == '.')
        for (++at; isDigit(at); ++at) ++digits;
    if (digits == 0) return false;
    if (at < word.size() && (word[at] == 'e' || word[at] == 'E')) {
        ++at;
        if (at < word.size() && (word[at] == '+' || word[at] == '-')) ++at;
        if (!isDigit(at)) return false;
        while (isDigit(at)) ++at;
    }
    return at == word.size();
}

// A whole word as a finite decimal number. The message names the word, and the
// caller adds where it came from. std::stod alone would also take hexadecimal
// (0x2) and leading blanks.
inline double finiteNumber(const std::string &word) {
    double value = 0;
    try {
        size_t used = 0;
        value = std::stod(word, &used);
        if (used != word.size()) fail("'" + word + "' is not a number");
    } catch (const std::invalid_argument &) {
        fail("'" + word + "' is not a number");
    } catch (const std::out_of_range &) {
        fail(word + " is out of range");
    }
    if (!std::isfinite(value)) fail(word + " is not a finite number");
    if (!decimalNumber(word)) fail("'" + word + "' is not a decimal number");
    return value;
}

// Checks a count before any cast to an integer type.
inline long wholeNumber(double value, long low, long high) {
    if (!std::isfinite(value)) fail(text(value) + " is not a finite number");
    if (value != std::floor(value)) fail(text(value) + " is not a whole number");
    if (value < low) fail(text(value) + " is below the minimum of " + std::to_string(low));
    if (value > high) fail(text(value) + " is above the maximum of " + std::to_string(high));
    return static_cast<long>(value);
}

inline bool fitsUnits(double um) { return std::fabs(um / kUnitUm) < kMaxUnits + 0.5; }

inline std::string unitsLimit() { return "beyond the " + std::to_string(kMaxUnits) + " units that Magic can hold"; }

inline Coord toUnits(double um) {
    if (!std::isfinite(um)) fail("length " + text(um) + " um is not a finite number");
    if (!fitsUnits(um)) fail("length " + text(um) + " um is " + unitsLimit());
    return static_cast<Coord>(std::llround(um / kUnitUm));
}

inline double toUm(Coord units) { return units * kUnitUm; }

} // namespace omber
