// NLDM tables, side states and the bisection record
#pragma once
#include <string>
#include <vector>

namespace omber::characterise {

// rows follow index_1 (slew), columns index_2 (load); a table of one
// dimension has no columns and one value a row
struct Table {
    std::vector<double> rows, columns;
    std::vector<std::vector<double>> values;

    static Table filled(const std::vector<double> &rows, const std::vector<double> &columns);
    bool twoDimensional() const { return !columns.empty(); }
    // the value at a grid point; anything off the grid fails
    double at(double row, double column = 0) const;
};

// A delay or transition may not fall as the load grows, and a transition may
// not fall as the slew grows. Buffered outputs give transitions that hardly
// depend on the input slew, so a step down of up to kMonotonicSlack (ns) or
// kMonotonicShare of the value is taken as simulator noise.
constexpr double kMonotonicSlack = 0.0005;
constexpr double kMonotonicShare = 0.01;
void checkMonotonic(const Table &table, bool transition, const std::string &what);

// Point by point the larger value of two side states on the same grid
Table worst(const Table &first, const Table &second, const std::string &what);

struct BisectionStep {
    int step = 0; // -2 checks the safe end, -1 the unsafe end, then 0, 1, ...
    double offset = 0;
    bool works = false;
};

// The last working offset of a bisection between 'unsafe' and 'safe', after
// exactly 'steps' halvings. Fails on a missing or extra step, an offset that
// is not the middle of its bracket, or ends that do not bracket the boundary.
double bisectionBoundary(std::vector<BisectionStep> record, double unsafe, double safe, int steps,
                         const std::string &what);

} // namespace omber::characterise
