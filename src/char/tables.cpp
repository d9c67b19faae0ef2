#include "char/tables.hpp"
#include "common.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace omber::characterise {

namespace {

size_t indexOf(const std::vector<double> &axis, double value, const char *name) {
    for (size_t k = 0; k < axis.size(); ++k)
        if (std::abs(axis[k] - value) <= 1e-9 * std::max(1.0, std::abs(value))) return k;
    fail(std::string(name) + " " + text(value) + " is not a point of the table");
}

} // namespace

Table Table::filled(const std::vector<double> &rows, const std::vector<double> &columns) {
    Table table;
    table.rows = rows;
    table.columns = columns;
    table.values.assign(rows.size(), std::vector<double>(std::max<size_t>(columns.size(), 1), 0.0));
    return table;
}

double Table::at(double row, double column) const {
    size_t r = indexOf(rows, row, "slew");
    size_t c = twoDimensional() ? indexOf(columns, column, "load") : 0;
    if (!twoDimensional() && column != 0) fail("a table of one dimension has no load " + text(column));
    return values.at(r).at(c);
}

void checkMonotonic(const Table &table, bool transition, const std::string &what) {
    auto falls = [](double before, double after) {
        return after < before - std::max(kMonotonicSlack, kMonotonicShare * std::abs(before));
    };
    for (size_t r = 0; r < table.rows.size(); ++r)
        for (size_t c = 1; c < table.columns.size(); ++c)
            if (falls(table.values[r][c - 1], table.values[r][c]))
                fail(what + " falls from " + text(table.values[r][c - 1]) + " to " + text(table.values[r][c]) +
                     " as the load grows from " + text(table.columns[c - 1]) + " to " + text(table.columns[c]) +
                     " pF at slew " + text(table.rows[r]) + " ns");
    if (!transition) return;
    for (size_t r = 1; r < table.rows.size(); ++r)
        for (size_t c = 0; c < table.values[r].size(); ++c)
            if (falls(table.values[r - 1][c], table.values[r][c]))
                fail(what + " falls from " + text(table.values[r - 1][c]) + " to " + text(table.values[r][c]) +
                     " as the slew grows from " + text(table.rows[r - 1]) + " to " + text(table.rows[r]) + " ns" +
                     (table.twoDimensional() ? " at load " + text(table.columns[c]) + " pF" : ""));
}

Table worst(const Table &first, const Table &second, const std::string &what) {
    if (first.rows.size() != second.rows.size() || first.columns.size() != second.columns.size())
        fail(what + ": side states on different grids");
    Table result = first;
    for (size_t r = 0; r < first.rows.size(); ++r)
        for (size_t c = 0; c < first.values[r].size(); ++c) {
            double other = second.at(first.rows[r], first.twoDimensional() ? first.columns[c] : 0);
            result.values[r][c] = std::max(first.values[r][c], other);
        }
    return result;
}

double bisectionBoundary(std::vector<BisectionStep> record, double unsafe, double safe, int steps,
                         const std::string &what) {
    std::sort(record.begin(), record.end(),
              [](const BisectionStep &a, const BisectionStep &b) { return a.step < b.step; });
    double tolerance = 1e-5 * std::abs(safe - unsafe);
    auto near = [&](double a, double b) { return std::abs(a - b) <= tolerance; };

    if (record.size() < 2 || record[0].step != -2 || record[1].step != -1)
        fail(what + ": the bisection does not start by checking both ends");
    if (!near(record[0].offset, safe) || !record[0].works)
        fail(what + ": the cell does not work at the safe end " + text(safe));
    if (!near(record[1].offset, unsafe) || record[1].works)
        fail(what + ": the cell still works at the unsafe end " + text(unsafe));

    int taken = static_cast<int>(record.size()) - 2;
    if (taken != steps)
        fail(what + ": the bisection took " + std::to_string(taken) + " of its " + std::to_string(steps) +
             " steps, so it gives no value");
    double failing = unsafe, working = safe;
    for (int k = 0; k < steps; ++k) {
        const BisectionStep &entry = record[k + 2];
        if (entry.step != k) fail(what + ": bisection step " + std::to_string(k) + " is missing");
        if (!near(entry.offset, (failing + working) / 2))
            fail(what + ": step " + std::to_string(k) + " at " + text(entry.offset) +
                 " is not the middle of its bracket");
        (entry.works ? working : failing) = entry.offset;
    }
    return working;
}

} // namespace omber::characterise
