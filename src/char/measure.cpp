#include "char/measure.hpp"
#include "common.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

namespace omber::characterise {

namespace {

double windowEnergy(const Record &record, double vdd) {
    double drawn = -vdd * record.at("charge");
    double leakage = -vdd * record.at("quiet");
    return drawn - leakage * (record.at("to") - record.at("from"));
}

void inside(const Record &record, const std::string &key, const std::string &level, const std::string &output,
            const std::string &what) {
    double time = record.at(key), from = record.at("from"), to = record.at("to");
    if (time < from || time > to)
        fail(what + ": " + output + " crosses " + level + " at " + text(time * 1e9) + " ns, outside its window from " +
             text(from * 1e9) + " to " + text(to * 1e9) + " ns");
}

} // namespace

Transition measureDelay(const Record &record, const std::string &output, Edge edge, double vdd, double load,
                        const std::vector<std::string> &outputs, const std::string &what) {
    inside(record, "cross", "50%", output, what);
    inside(record, "low", "20%", output, what);
    inside(record, "high", "80%", output, what);

    bool rising = edge == Edge::Rise;
    double start = record.at("start." + output), end = record.at("end." + output);
    if (std::abs(start - (rising ? 0 : vdd)) > setting::kRailBand * vdd)
        fail(what + ": " + output + " starts at " + text(start) + " V, not at the other rail");
    if (std::abs(end - (rising ? vdd : 0)) > setting::kSettledBand * vdd)
        fail(what + ": " + output + " is at " + text(end) + " V when the window ends, not settled");

    Transition result;
    result.delay = record.at("delay") * 1e9;
    result.slew = std::abs(record.at("high") - record.at("low")) * 1e9;
    double energy = windowEnergy(record, vdd);
    for (const auto &pin : outputs)
        if (record.at("start." + pin) < vdd / 2 && record.at("end." + pin) > vdd / 2)
            energy -= load * 1e-12 * vdd * vdd;
    result.energy = energy * 1e12;
    return result;
}

double measureInputEnergy(const Record &record, double vdd, const std::vector<std::string> &outputs,
                          const std::string &what) {
    for (const auto &pin : outputs) {
        double start = record.at("start." + pin), end = record.at("end." + pin);
        if (std::abs(end - start) > setting::kRailBand * vdd)
            fail(what + ": " + pin + " moves from " + text(start) + " to " + text(end) +
                 " V, but this edge must switch no output");
    }
    return windowEnergy(record, vdd) * 1e12;
}

double measureCapacitance(const Record &record, Edge edge, double vdd, const std::string &what) {
    double swing = edge == Edge::Rise ? vdd : -vdd;
    double capacitance = -record.at("charge") / swing * 1e12;
    if (!(capacitance > 0)) fail(what + ": the pin takes " + text(capacitance) + " pF, not a positive charge");
    return capacitance;
}

double measureLeakage(const Record &record, double vdd, const std::map<std::string, int> &outputs,
                      const std::string &what) {
    for (const auto &[pin, level] : outputs) {
        double value = record.at("end." + pin);
        if (std::abs(value - level * vdd) > setting::kRailBand * vdd)
            fail(what + ": " + pin + " is at " + text(value) + " V, not in the named state");
    }
    double power = record.at("power") * 1e9;
    if (power < 0) fail(what + ": the sources take in " + text(-power) + " nW");
    return power;
}

bool judgeStep(const Record &record, bool setup, const std::map<std::string, int> &expected, double vdd,
               const std::map<std::string, double> &references, bool settled) {
    for (const auto &[pin, level] : expected) {
        bool high = level == 1;
        double end = record.at("end." + pin);
        if (high ? end < vdd * (1 - setting::kRailBand) : end > vdd * setting::kRailBand) return false;
        if (settled) {
            double worst = record.at("settled." + pin);
            if (high ? worst < vdd * (1 - setting::kRailBand) : worst > vdd * setting::kRailBand) return false;
        }
        if (!setup) {
            double peak = record.at("peak." + pin);
            if (high ? peak < vdd * (1 - setting::kHoldGlitch) : peak > vdd * setting::kHoldGlitch) return false;
            continue;
        }
        if (record.at("cross." + pin) < 0 || record.at("second." + pin) > 0 || record.at("reach." + pin) < 0)
            return false;
        double back = record.at("back." + pin);
        if (high ? back < vdd * (0.9 - setting::kSetupDroop) : back > vdd * (0.1 + setting::kSetupDroop))
            return false;
        auto reference = references.find(pin);
        if (reference != references.end() && record.at("delay." + pin) >= (1 + setting::kPushOut) * reference->second)
            return false;
    }
    return true;
}

double judgedBoundary(std::vector<const Record *> steps, bool setup, const std::map<std::string, int> &expected,
                      double vdd, double unsafe, double safe, const std::string &what, bool settled, int halvings) {
    std::sort(steps.begin(), steps.end(), [](const Record *a, const Record *b) { return a->first < b->first; });
    std::map<std::string, double> references;
    std::vector<BisectionStep> record;
    for (const Record *step : steps) {
        bool works =
            judgeStep(*step, setup, expected, vdd, step->first == -2 ? std::map<std::string, double>{} : references,
                      settled);
        if (works != (step->at("works") == 1))
            fail(what + " at step " + std::to_string(step->first) +
                 ": ngspice and omber-char judge this step differently");
        record.push_back({step->first, step->at("offset") * 1e9, works});
        if (step->first == -2 && setup)
            for (const auto &entry : expected) references[entry.first] = step->at("delay." + entry.first);
    }
    return bisectionBoundary(record, unsafe, safe, halvings, what);
}

double pulseBoundary(const CellSpec &cell, size_t index, const std::vector<Record> &records, double vdd) {
    const Pulse &entry = cell.pulses.at(index);
    std::string id = "pulse." + std::to_string(index);
    std::vector<const Record *> steps;
    for (const auto &record : records)
        if (record.id == id) steps.push_back(&record);
    auto expected = cell.outputsAfter(entry.sequence, entry.sequence.vectors.size() - 1);
    Edge ending = entry.edge == Edge::Rise ? Edge::Fall : Edge::Rise;
    return judgedBoundary(steps, true, expected, vdd, shortestPulse(), setting::kPulseLongest,
                          cell.name + ": " + describe(cell, id), cell.settledAt(entry.pin, ending));
}

double publishedConstraint(double boundary, bool settled) {
    if (settled) boundary += setting::kSettledMargin * std::abs(boundary);
    return std::ceil((boundary + 0.0005) * 1000 - 1e-9) / 1000;
}

void addPulse(std::vector<PulseResult> &pulses, const std::string &pin, Edge edge, const std::string &written,
              double boundary, bool settled) {
    auto group = std::find_if(pulses.begin(), pulses.end(),
                              [&](const PulseResult &entry) { return entry.pin == pin && entry.edge == edge; });
    if (group == pulses.end()) {
        pulses.push_back({pin, edge, 0, {}});
        group = pulses.end() - 1;
    }
    group->boundaries.push_back({written, boundary});
    double largest = group->boundaries.front().second;
    for (const auto &entry : group->boundaries) largest = std::max(largest, entry.second);
    group->width = publishedConstraint(largest, settled);
}

std::string describe(const CellSpec &cell, const std::string &id) {
    size_t dot = id.find('.');
    std::string kind = id.substr(0, dot);
    size_t index = 0;
    try {
        index = std::stoul(id.substr(dot + 1));
    } catch (const std::exception &) {
        return id;
    }
    auto line = [](int number) { return " (line " + std::to_string(number) + ")"; };
    if (kind == "delay" && index < cell.delays.size()) {
        const Delay &entry = cell.delays[index];
        return "delay " + entry.related + " to " + entry.output + " " + edgeName(entry.edge) + line(entry.line);
    }
    if ((kind == "power" && index < cell.powers.size()) ||
        (kind == "capacitance" && index < cell.capacitances.size())) {
        const Switching &entry = kind == "power" ? cell.powers[index] : cell.capacitances[index];
        return kind + " of " + entry.pin + " " + edgeName(entry.edge) + line(entry.line);
    }
    if (kind == "leakage" && index < cell.leakages.size())
        return "leakage in " + cell.leakages[index].when + line(cell.leakages[index].line);
    if ((kind == "setup" || kind == "hold") && index < cell.constraints.size()) {
        const Constraint &entry = cell.constraints[index];
        return kind + " of " + entry.pin + " " + edgeName(entry.edge) + " against " + entry.related +
               line(entry.line);
    }
    if (kind == "pulse" && index < cell.pulses.size()) {
        const Pulse &entry = cell.pulses[index];
        return std::string(entry.edge == Edge::Rise ? "high" : "low") + " pulse of " + entry.pin + line(entry.line);
    }
    return id;
}

std::vector<ConstraintResult> measureConstraints(const CellSpec &cell, const std::vector<Record> &records, double vdd) {
    std::vector<ConstraintResult> constraints;
    for (size_t k = 0; k < cell.constraints.size(); ++k) {
        const Constraint &entry = cell.constraints[k];
        std::string id = entry.kind + "." + std::to_string(k);
        std::string what = cell.name + ": " + describe(cell, id);
        auto expected = cell.outputsAfter(entry.sequence, entry.sequence.vectors.size() - 1);
        bool settled = cell.settledAt(entry.related, entry.relatedEdge);
        auto points = constraintPoints(cell, entry);
        std::vector<std::vector<const Record *>> steps(points.size());
        for (const auto &record : records) {
            if (record.id != id) continue;
            if (record.second < 0 || static_cast<size_t>(record.second) >= points.size())
                fail(what + ": result for point " + std::to_string(record.second) + " of " +
                     std::to_string(points.size()));
            steps[record.second].push_back(&record);
        }

        auto group = std::find_if(constraints.begin(), constraints.end(), [&](const ConstraintResult &c) {
            return c.kind == entry.kind && c.pin == entry.pin && c.related == entry.related;
        });
        if (group == constraints.end()) {
            constraints.push_back(
                {entry.kind, entry.pin, entry.related, entry.relatedEdge, entry.only, entry.tabled, {}, {}, {}, {}});
            group = constraints.end() - 1;
        }
        if (group->only != entry.only)
            fail(what + " and another " + entry.kind + " of " + entry.pin + " disagree on 'only'");
        if (group->tabled != entry.tabled)
            fail(what + " and another " + entry.kind + " of " + entry.pin + " disagree on 'tables'");
        if (group->relatedEdge != entry.relatedEdge) fail(what + " uses the other edge of " + entry.related);
        Table &published = entry.edge == Edge::Rise ? group->rise : group->fall;
        Table &measured = entry.edge == Edge::Rise ? group->riseBoundary : group->fallBoundary;
        if (!published.values.empty()) fail(what + " is measured twice");

        std::vector<double> relatedSlews, pinSlews;
        for (const auto &point : points) {
            if (std::find(relatedSlews.begin(), relatedSlews.end(), point.relatedSlew) == relatedSlews.end())
                relatedSlews.push_back(point.relatedSlew);
            if (std::find(pinSlews.begin(), pinSlews.end(), point.pinSlew) == pinSlews.end())
                pinSlews.push_back(point.pinSlew);
        }
        published = measured = Table::filled(relatedSlews, pinSlews);
        for (size_t p = 0; p < points.size(); ++p) {
            const ConstraintPoint &point = points[p];
            std::string at = what;
            if (entry.tabled)
                at += " at " + entry.related + " " + text(point.relatedSlew) + " ns, " + entry.pin + " " +
                      text(point.pinSlew) + " ns";
            double boundary = judgedBoundary(steps[p], entry.kind == "setup", expected, vdd, -point.span, point.span,
                                             at, settled, point.halvings);
            size_t row = p / pinSlews.size(), column = p % pinSlews.size();
            measured.values[row][column] = boundary;
            published.values[row][column] = publishedConstraint(boundary, settled);
        }
    }
    for (const auto &group : constraints)
        if (!group.only && (!group.constrains(Edge::Rise) || !group.constrains(Edge::Fall)))
            fail(cell.name + ": " + group.kind + " of " + group.pin + " against " + group.related +
                 " needs both edges of " + group.pin);
    return constraints;
}

CellResult interpret(const CellSpec &cell, const Corner &corner, const std::vector<Record> &records) {
    CellResult result;
    result.name = cell.name;
    double vdd = corner.vdd;
    std::vector<std::string> outputs = cell.outputs();

    std::map<std::string, std::map<std::pair<int, int>, const Record *>> byId;
    for (const auto &record : records) {
        auto &slot = byId[record.id][{record.first, record.second}];
        if (slot) fail(cell.name + ": " + describe(cell, record.id) + " at " + record.where() + " is printed twice");
        slot = &record;
    }
    std::set<std::string> used;
    auto point = [&](const std::string &id, int first, int second) -> const Record & {
        used.insert(id);
        auto found = byId.find(id);
        const Record *record = nullptr;
        if (found != byId.end()) {
            auto entry = found->second.find({first, second});
            if (entry != found->second.end()) record = entry->second;
        }
        if (!record)
            fail(cell.name + ": no result for " + describe(cell, id) + " at point " + std::to_string(first) + "," +
                 std::to_string(second));
        return *record;
    };
    auto context = [&](const std::string &id, int first, int second) {
        return cell.name + ": " + describe(cell, id) + " at point " + std::to_string(first) + "," +
               std::to_string(second);
    };

    // leakage
    for (size_t k = 0; k < cell.leakages.size(); ++k) {
        std::string id = "leakage." + std::to_string(k);
        const Leakage &entry = cell.leakages[k];
        auto expected = cell.outputsAfter(entry.sequence, entry.sequence.vectors.size() - 1);
        result.leakages.push_back({entry.when, measureLeakage(point(id, 0, 0), vdd, expected, context(id, 0, 0))});
        result.leakage += result.leakages.back().second / cell.leakages.size();
    }

    // pins: capacitance, worst state of each edge, and input power
    for (const auto &name : cell.inputs()) {
        PinResult pin;
        pin.pin = name;
        for (size_t k = 0; k < cell.capacitances.size(); ++k) {
            const Switching &entry = cell.capacitances[k];
            if (entry.pin != name) continue;
            std::string id = "capacitance." + std::to_string(k);
            double value = measureCapacitance(point(id, 0, 0), entry.edge, vdd, context(id, 0, 0));
            double &slot = entry.edge == Edge::Rise ? pin.riseCapacitance : pin.fallCapacitance;
            slot = std::max(slot, value);
        }

        const Grid &grid = gridFor(cell.pin(name).grid);
        bool rise = false, fall = false;
        for (size_t k = 0; k < cell.powers.size(); ++k) {
            const Switching &entry = cell.powers[k];
            if (entry.pin != name) continue;
            std::string id = "power." + std::to_string(k);
            Table table = Table::filled(grid.slews, {});
            for (size_t r = 0; r < grid.slews.size(); ++r)
                table.values[r][0] = measureInputEnergy(point(id, r, 0), vdd, outputs, context(id, r, 0));
            bool &seen = entry.edge == Edge::Rise ? rise : fall;
            Table &slot = entry.edge == Edge::Rise ? pin.risePower : pin.fallPower;
            slot = seen ? worst(slot, table, cell.name + ": power of " + name) : table;
            seen = true;
        }
        if (rise != fall) fail(cell.name + ": " + name + " has input power for one edge only");
        pin.hasPower = rise;
        result.pins.push_back(pin);
    }

    // arcs, the slowest side state of each edge
    for (const auto &arc : cell.arcs) {
        ArcResult entry;
        entry.arc = arc;
        const Grid &grid = gridFor(cell.pin(arc.related).grid);
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            if (!arc.has(edge)) continue;
            bool seen = false;
            Table delay, slew, energy;
            for (size_t k = 0; k < cell.delays.size(); ++k) {
                const Delay &line = cell.delays[k];
                if (line.related != arc.related || line.output != arc.output || line.edge != edge) continue;
                std::string id = "delay." + std::to_string(k);
                Table d = Table::filled(grid.slews, grid.loads), s = d, e = d;
                for (size_t r = 0; r < grid.slews.size(); ++r)
                    for (size_t c = 0; c < grid.loads.size(); ++c) {
                        Transition figures = measureDelay(point(id, r, c), arc.output, edge, vdd, grid.loads[c],
                                                          outputs, context(id, r, c));
                        d.values[r][c] = figures.delay;
                        s.values[r][c] = figures.slew;
                        e.values[r][c] = figures.energy;
                    }
                std::string what = cell.name + ": " + arc.related + " to " + arc.output + " " + edgeName(edge);
                delay = seen ? worst(delay, d, what) : d;
                slew = seen ? worst(slew, s, what) : s;
                energy = seen ? worst(energy, e, what) : e;
                seen = true;
            }
            std::string what = cell.name + ": " + arc.related + " to " + arc.output + " " + edgeName(edge);
            checkMonotonic(delay, false, what + " delay");
            checkMonotonic(slew, true, what + " transition");
            (edge == Edge::Rise ? entry.cellRise : entry.cellFall) = delay;
            (edge == Edge::Rise ? entry.riseTransition : entry.fallTransition) = slew;
            (edge == Edge::Rise ? entry.risePower : entry.fallPower) = energy;
        }
        result.arcs.push_back(entry);
    }

    // constraints, one bisection for each edge of the constrained pin and each point
    result.constraints = measureConstraints(cell, records, vdd);
    for (size_t k = 0; k < cell.constraints.size(); ++k)
        used.insert(cell.constraints[k].kind + "." + std::to_string(k));

    // pulses, judged as a setup, one bisection for each value written
    for (size_t k = 0; k < cell.pulses.size(); ++k) {
        const Pulse &entry = cell.pulses[k];
        auto expected = cell.outputsAfter(entry.sequence, entry.sequence.vectors.size() - 1);
        std::string written;
        for (const auto &[pin, level] : expected)
            written += (written.empty() ? "" : " ") + pin + "=" + std::to_string(level);
        used.insert("pulse." + std::to_string(k));
        double boundary = pulseBoundary(cell, k, records, vdd);
        addPulse(result.pulses, entry.pin, entry.edge, written, boundary,
                 cell.settledAt(entry.pin, entry.edge == Edge::Rise ? Edge::Fall : Edge::Rise));
    }

    for (const auto &entry : byId)
        if (!used.count(entry.first)) fail(cell.name + ": unexpected result " + entry.first);
    return result;
}

} // namespace omber::characterise
