#include "char/deck.hpp"
#include "common.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

namespace omber::characterise {

// Our cells are single drives with 0.42 um nfets, so 40 fF (about ten gate
// loads and a long route) already gives a 1 ns edge and the largest slew
// matches it. The steps grow about threefold, which keeps the bends of the
// delay surface between points small. Configuration pins switch only while
// the fabric is written, so three points each way are enough.
const Grid &gridFor(const std::string &kind) {
    static const Grid full{{0.01, 0.04, 0.12, 0.35, 1.0}, {0.0005, 0.002, 0.006, 0.015, 0.04}};
    static const Grid coarse{{0.01, 0.12, 1.0}, {0.0005, 0.006, 0.04}};
    if (kind == "data" || kind == "clock") return full;
    if (kind == "config") return coarse;
    fail("no index grid '" + kind + "'");
}

double shortestPulse() { return setting::kConstraintSlew / 0.6; }

std::vector<ConstraintPoint> constraintPoints(const CellSpec &cell, const Constraint &entry) {
    if (!entry.tabled)
        return {{setting::kConstraintSlew, setting::kConstraintSlew, setting::kConstraintSpan,
                 setting::kBisectionSteps}};
    std::vector<ConstraintPoint> points;
    for (double related : gridFor(cell.pin(entry.related).grid).slews)
        for (double pin : gridFor(cell.pin(entry.pin).grid).slews) {
            double span = setting::kConstraintSpan + (related + pin) / 0.6;
            int extra = static_cast<int>(std::ceil(std::log2(span / setting::kConstraintSpan) - 1e-9));
            points.push_back({related, pin, span, setting::kBisectionSteps + extra});
        }
    return points;
}

std::vector<std::string> readPorts(const std::string &netlistPath, const std::string &cell) {
    std::ifstream file(netlistPath);
    if (!file) fail(netlistPath + ": cannot read the extracted netlist of " + cell);
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream words(line);
        std::string keyword, name;
        words >> keyword >> name;
        std::transform(keyword.begin(), keyword.end(), keyword.begin(), ::tolower);
        if (keyword != ".subckt" || name != cell) continue;
        std::vector<std::string> ports;
        std::string port;
        while (words >> port) {
            if (port.find('=') != std::string::npos) break;
            ports.push_back(port);
        }
        return ports;
    }
    fail(netlistPath + ": no .subckt " + cell);
}

const std::vector<std::string> &processes() {
    static const std::vector<std::string> names = {"tt", "ss", "ff", "sf", "fs"};
    return names;
}

std::string processList() {
    std::string list;
    for (const auto &name : processes()) list += (list.empty() ? "" : ", ") + name;
    return list;
}

std::string modelIncludes(const Corner &corner, const std::string &pdkRoot) {
    if (std::find(processes().begin(), processes().end(), corner.process) == processes().end())
        fail("process '" + corner.process + "' is not one of " + processList());
    std::string base = pdkRoot + "/sky130A/libs.tech/combined/";
    std::ostringstream out;
    out << ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
        << ".param process_mc_factor=1\n.param mismatch_factor=1\n";
    for (const std::string &file :
         {"continuous/parameters_fet_" + corner.process + ".spice", std::string("continuous/parameters_res_nom.spice"),
          std::string("continuous/parameters_cap_nom.spice"), std::string("continuous/models_global.spice"),
          std::string("continuous/models_fet.spice"), std::string("continuous/models_bjt.spice"),
          std::string("continuous/models_diodes.spice"), std::string("continuous/models_resistors.spice"),
          std::string("continuous/models_capacitors.spice"), "corners/" + corner.process + ".spice",
          "corners/" + corner.process + "/specialized_cells.spice",
          std::string("rescap/res_typical__cap_typical.spice"),
          std::string("rescap/res_typical__cap_typical__lin.spice")})
        out << ".include " << base << file << "\n";
    return out.str();
}

namespace {

std::string number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.10g", value);
    return text;
}

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), ::tolower);
    return text;
}

std::string source(const std::string &pin) { return "vpin_" + lower(pin); }
std::string node(const std::string &pin) { return lower(pin); }

// Writes the body of one section of the control block
struct DeckWriter {
    const CellSpec &cell;
    const Corner &corner;
    std::ostringstream out;

    std::string level(int value) const { return number(value ? corner.vdd : 0.0); }
    std::string fraction(double share) const { return number(share * corner.vdd); }

    // Edge k of the sequence starts at start[k] and lasts ramp[k], both
    // ngspice expressions. Defines edgeK and edgeK_end, then every input's PWL.
    void stimulus(const Sequence &sequence, const std::vector<std::string> &start,
                  const std::vector<std::string> &ramp) {
        for (size_t k = 1; k < sequence.vectors.size(); ++k) {
            out << "let edge" << k << " = " << start[k] << "\n";
            out << "let edge" << k << "_end = edge" << k << " + " << ramp[k] << "\n";
        }
        for (const auto &pin : cell.inputs()) {
            int value = sequence.vectors[0].at(pin);
            out << "alter @" << source(pin) << "[pwl] = [ 0 " << level(value);
            for (size_t k = 1; k < sequence.vectors.size(); ++k) {
                auto changed = sequence.vectors[k].find(pin);
                if (changed == sequence.vectors[k].end()) continue;
                out << " $&edge" << k << " " << level(value) << " $&edge" << k << "_end " << level(changed->second);
                value = changed->second;
            }
            out << " 1 " << level(value) << " ]\n";
        }
    }

    // Every edge one settle apart; the last one uses 'lastRamp'
    void settledStimulus(const Sequence &sequence, const std::string &lastRamp) {
        std::vector<std::string> start(sequence.vectors.size()), ramp(sequence.vectors.size());
        for (size_t k = 1; k < sequence.vectors.size(); ++k) {
            start[k] = std::to_string(k) + " * settle";
            ramp[k] = k + 1 == sequence.vectors.size() ? lastRamp : number(setting::kSettleSlew * 1e-9 / 0.6);
        }
        stimulus(sequence, start, ramp);
    }

    void loads(const std::string &value) {
        for (const auto &pin : cell.outputs()) out << "alter cload_" << node(pin) << " " << value << "\n";
    }

    void outputLevels(const std::string &at, const std::string &prefix) {
        for (const auto &pin : cell.outputs())
            out << "meas tran m_" << prefix << "_" << node(pin) << " find v(" << node(pin) << ") at=$&" << at << "\n";
    }

    std::string outputFigures(const std::string &key, const std::string &prefix) const {
        std::string text;
        for (const auto &pin : cell.outputs()) text += " " + key + "." + pin + "=$&m_" + prefix + "_" + node(pin);
        return text;
    }

    void openGrid(const std::string &grid, bool twoDimensional) {
        out << "let row = 0\nwhile row lt length(slews_" << grid << ")\n";
        if (twoDimensional)
            out << "let column = 0\nwhile column lt length(loads_" << grid << ")\n"
                << "let load = loads_" << grid << "[column]\nlet settle = settles_" << grid << "[column]\n";
        else
            out << "let column = 0\nlet load = loads_" << grid << "[0]\nlet settle = settles_" << grid << "[0]\n";
        out << "let slew = slews_" << grid << "[row]\nlet ramp = slew / 0.6\nlet limit = steps_" << grid << "[row]\n";
    }

    void closeGrid(bool twoDimensional) {
        out << "destroy all\n";
        if (twoDimensional) out << "let column = column + 1\nend\n";
        out << "let row = row + 1\nend\n";
    }

    void delay(const Delay &entry, size_t index) {
        const std::string &grid = cell.pin(entry.related).grid;
        size_t last = entry.sequence.vectors.size() - 1;
        std::string edge = "edge" + std::to_string(last);
        std::string related = entry.sequence.vectors[last].at(entry.related) ? "rise" : "fall";
        std::string output = edgeName(entry.edge);

        out << "* delay " << entry.related << " to " << entry.output << " " << output << ", line " << entry.line
            << "\n";
        openGrid(grid, true);
        settledStimulus(entry.sequence, "ramp");
        out << "let stop = " << edge << "_end + settle\nlet quiet = " << edge << " - 0.5e-9\n";
        out << "let final = stop - 1e-12\n";
        loads("$&load");
        out << "tran $&limit $&stop 0 $&limit\n";
        std::string target = node(entry.output);
        out << "meas tran m_delay trig v(" << node(entry.related) << ") val=" << fraction(0.5) << " td=$&" << edge
            << " " << related << "=1 targ v(" << target << ") val=" << fraction(0.5) << " td=$&" << edge << " "
            << output << "=1\n";
        out << "meas tran m_cross when v(" << target << ")=" << fraction(0.5) << " td=$&" << edge << " " << output
            << "=1\n";
        out << "meas tran m_low when v(" << target << ")=" << fraction(0.2) << " td=$&" << edge << " " << output
            << "=1\n";
        out << "meas tran m_high when v(" << target << ")=" << fraction(0.8) << " td=$&" << edge << " " << output
            << "=1\n";
        energy(edge);
        out << "echo \"omber-char delay." << index << " $&row $&column delay=$&m_delay cross=$&m_cross"
            << " low=$&m_low high=$&m_high charge=$&m_charge quiet=$&m_quiet from=$&" << edge << " to=$&stop"
            << outputFigures("start", "start") << outputFigures("end", "end") << "\"\n";
        closeGrid(true);
    }

    void energy(const std::string &edge) {
        out << "meas tran m_charge integ i(vvpwr) from=$&" << edge << " to=$&stop\n";
        out << "meas tran m_quiet avg i(vvpwr) from=$&quiet to=$&" << edge << "\n";
        outputLevels(edge, "start");
        outputLevels("final", "end");
    }

    void power(const Switching &entry, size_t index) {
        const std::string &grid = cell.pin(entry.pin).grid;
        size_t last = entry.sequence.vectors.size() - 1;
        std::string edge = "edge" + std::to_string(last);
        out << "* power of " << entry.pin << " " << edgeName(entry.edge) << ", line " << entry.line << "\n";
        openGrid(grid, false);
        settledStimulus(entry.sequence, "ramp");
        out << "let stop = " << edge << "_end + settle\nlet quiet = " << edge << " - 0.5e-9\n";
        out << "let final = stop - 1e-12\n";
        loads("$&load");
        out << "tran $&limit $&stop 0 $&limit\n";
        energy(edge);
        out << "echo \"omber-char power." << index << " $&row 0 charge=$&m_charge quiet=$&m_quiet from=$&" << edge
            << " to=$&stop" << outputFigures("start", "start") << outputFigures("end", "end") << "\"\n";
        closeGrid(false);
    }

    void capacitance(const Switching &entry, size_t index) {
        const std::string &grid = cell.pin(entry.pin).grid;
        size_t last = entry.sequence.vectors.size() - 1;
        std::string edge = "edge" + std::to_string(last);
        out << "* capacitance of " << entry.pin << " " << edgeName(entry.edge) << ", line " << entry.line << "\n";
        out << "let settle = settles_" << grid << "[0]\nlet load = loads_" << grid << "[0]\n";
        settledStimulus(entry.sequence, number(setting::kCapacitanceSlew * 1e-9 / 0.6));
        out << "let stop = " << edge << "_end + settle\n";
        loads("$&load");
        out << "tran 1e-12 $&stop 0 1e-12\n";
        // The charge is counted until the cell has settled, not only over the ramp,
        // because a pass-gate input goes on charging inner nodes after its own edge.
        out << "meas tran m_charge integ i(" << source(entry.pin) << ") from=$&" << edge << " to=$&stop\n";
        out << "echo \"omber-char capacitance." << index << " 0 0 charge=$&m_charge from=$&" << edge
            << " to=$&stop\"\n";
        out << "destroy all\n";
    }

    void leakage(const Leakage &entry, size_t index) {
        const std::string &grid = cell.pin(cell.inputs()[0]).grid;
        size_t last = entry.sequence.vectors.size() - 1;
        out << "* leakage in " << entry.when << ", line " << entry.line << "\n";
        // ngspice's default gmin of 1e-12 S puts picoamps across every junction,
        // as much as an off device leaks, so leakage runs at 1e-15 S. Its default
        // abstol of 1 pA is about the whole leakage of a domino cell with Y high
        // (7 pA at tt), so abstol is lowered with it.
        out << "option gmin=" << number(setting::kLeakageGmin) << " abstol=" << number(setting::kLeakageAbstol)
            << "\n";
        out << "let settle = settles_" << grid << "[0]\nlet load = loads_" << grid << "[0]\n";
        settledStimulus(entry.sequence, number(setting::kSettleSlew * 1e-9 / 0.6));
        out << "let stop = " << (last ? "edge" + std::to_string(last) + "_end + " : "")
            << number(setting::kLeakageHold * 1e-9) << "\nlet average = stop - "
            << number(setting::kLeakageAverage * 1e-9) << "\nlet final = stop - 1e-12\n";
        loads("$&load");
        out << "tran 1e-11 $&stop 0 1e-11\n";

        // power of every source, the input drivers' included
        out << "let supplied = -v(vpwr) * i(vvpwr)";
        for (const auto &pin : cell.inputs()) out << " - v(" << node(pin) << ") * i(" << source(pin) << ")";
        out << "\nmeas tran m_power avg supplied from=$&average to=$&stop\n";
        outputLevels("final", "end");
        out << "echo \"omber-char leakage." << index << " 0 0 power=$&m_power from=$&average to=$&stop"
            << outputFigures("end", "end") << "\"\n";
        out << "destroy all\noption gmin=" << number(setting::kDefaultGmin) << " abstol="
            << number(setting::kDefaultAbstol) << "\n";
    }

    // The bisection loop, from the safe end to the unsafe one. Each step
    // simulates at 'offset' and echoes it with 'works'.
    void openBisection(double unsafe, double safe) {
        openBisection(number(unsafe), number(safe), std::to_string(setting::kBisectionSteps));
    }

    void openBisection(const std::string &unsafe, const std::string &safe, const std::string &halvings) {
        out << "let lower = " << unsafe << "\nlet upper = " << safe << "\nlet step = -2\n";
        out << "while step lt " << halvings << "\n";
        out << "let offset = (lower + upper) / 2\n";
        out << "if step eq -2\nlet offset = upper\nend\nif step eq -1\nlet offset = lower\nend\n";
    }

    void closeBisection() {
        out << "set decision = \"$&works\"\ndestroy all\n";
        out << "if step ge 0\nif $decision\nlet upper = offset\nelse\nlet lower = offset\nend\nend\n";
        out << "let step = step + 1\nend\n";
    }

    // Whether the outputs reach 'expected' cleanly, as a setup is judged, with
    // each delay taken from 'cause' and held against that of the safe end; or
    // with 'cause' empty, whether they stay near their rails, as a hold is.
    // With 'settledFrom' set, every output must also stay within the rail band
    // from that time on.
    void judge(const std::string &id, const std::map<std::string, int> &expected, const std::string &cause,
               const std::string &settledFrom = "", const std::string &point = "0") {
        bool clean = !cause.empty();
        std::string figures;
        std::vector<std::string> checks;
        for (const auto &pin : cell.outputs()) {
            std::string name = node(pin);
            bool high = expected.at(pin) == 1;
            out << "meas tran m_end_" << name << " find v(" << name << ") at=$&final\n";
            checks.push_back("m_end_" + name + (high ? " lt " + fraction(1 - setting::kRailBand)
                                                       : " gt " + fraction(setting::kRailBand)));
            figures += " end." + pin + "=$&m_end_" + name;
            if (!settledFrom.empty()) {
                out << "meas tran m_settled_" << name << " " << (high ? "min" : "max") << " v(" << name
                    << ") from=$&" << settledFrom << " to=$&stop\n";
                checks.push_back("m_settled_" + name + (high ? " lt " + fraction(1 - setting::kRailBand)
                                                               : " gt " + fraction(setting::kRailBand)));
                figures += " settled." + pin + "=$&m_settled_" + name;
            }
            if (clean) {
                std::string direction = high ? "rise" : "fall";
                out << "let m_cross_" << name << " = -1\nmeas tran m_cross_" << name << " when v(" << name
                    << ")=" << fraction(0.5) << " td=$&window cross=1\n";
                out << "let m_second_" << name << " = -1\nmeas tran m_second_" << name << " when v(" << name
                    << ")=" << fraction(0.5) << " td=$&window cross=2\n";
                out << "let m_reach_" << name << " = -1\nmeas tran m_reach_" << name << " when v(" << name
                    << ")=" << fraction(high ? 0.9 : 0.1) << " td=$&window " << direction << "=1\n";
                out << "let m_back_" << name << " = " << level(!high) << "\n";
                out << "if m_reach_" << name << " gt 0\nmeas tran m_back_" << name << " " << (high ? "min" : "max")
                    << " v(" << name << ") from=$&m_reach_" << name << " to=$&stop\nend\n";
                out << "let delay_" << name << " = m_cross_" << name << " - " << cause << "\n";
                checks.push_back("m_cross_" + name + " lt 0");
                checks.push_back("m_second_" + name + " gt 0");
                checks.push_back("m_reach_" + name + " lt 0");
                checks.push_back("m_back_" + name +
                                 (high ? " lt " + fraction(0.9 - setting::kSetupDroop)
                                       : " gt " + fraction(0.1 + setting::kSetupDroop)));
                checks.push_back("delay_" + name + " ge " + number(1 + setting::kPushOut) + " * $reference_" + name);
                figures += " cross." + pin + "=$&m_cross_" + name + " second." + pin + "=$&m_second_" + name +
                           " reach." + pin + "=$&m_reach_" + name + " back." + pin + "=$&m_back_" + name +
                           " delay." + pin + "=$&delay_" + name;
            } else {
                out << "meas tran m_peak_" << name << " " << (high ? "min" : "max") << " v(" << name
                    << ") from=$&window to=$&stop\n";
                checks.push_back("m_peak_" + name + (high ? " lt " + fraction(1 - setting::kHoldGlitch)
                                                          : " gt " + fraction(setting::kHoldGlitch)));
                figures += " peak." + pin + "=$&m_peak_" + name;
            }
        }
        // Each figure is judged as echoed, to six digits, because omber-char judges
        // the echoed figures again and a bisection ends right at a limit.
        out << "let works = 1\n";
        for (const auto &check : checks) {
            size_t space = check.find(' ');
            out << "set judged = \"$&" << check.substr(0, space) << "\"\nif $judged" << check.substr(space)
                << "\nlet works = 0\nend\n";
        }
        out << "echo \"omber-char " << id << " $&step " << point << " offset=$&offset works=$&works" << figures
            << "\"\n";
        if (clean) {
            out << "if step eq -2\n";
            for (const auto &pin : cell.outputs())
                out << "set reference_" << node(pin) << " = \"$&delay_" << node(pin) << "\"\n";
            out << "end\n";
        }
    }

    void resetReferences() {
        for (const auto &pin : cell.outputs()) out << "set reference_" << node(pin) << " = \"1\"\n";
    }

    void constraint(const Constraint &entry, size_t index) {
        const std::string &grid = cell.pin(entry.pin).grid;
        size_t last = entry.sequence.vectors.size() - 1;
        bool setup = entry.kind == "setup";
        double ramp = setting::kConstraintSlew * 1e-9 / 0.6;
        double span = setting::kConstraintSpan * 1e-9;

        out << "* " << entry.kind << " of " << entry.pin << " " << edgeName(entry.edge) << " against " << entry.related
            << " " << edgeName(entry.relatedEdge) << ", line " << entry.line << "\n";
        out << "let settle = settles_" << grid << "[0]\nlet load = loads_" << grid << "[0]\n";
        loads("$&load");
        resetReferences();
        openBisection(-span, span);

        // the related edge is centred at 'base'; the constrained one is offset from it
        out << "let base = " << (last - 1) << " * settle + " << number(span + 0.2e-9) << "\n";
        out << "let middle = base " << (setup ? "-" : "+") << " offset\n";
        std::vector<std::string> start(last + 1), ramps(last + 1, number(ramp));
        for (size_t k = 1; k + 1 < last; ++k) start[k] = std::to_string(k) + " * settle";
        start[last - 1] = (setup ? "middle" : "base") + std::string(" - ") + number(ramp / 2);
        start[last] = (setup ? "base" : "middle") + std::string(" - ") + number(ramp / 2);
        stimulus(entry.sequence, start, ramps);
        out << "let window = base - " << number(span + ramp) << "\n";
        out << "let stop = base + " << number(span + ramp) << " + settle\nlet final = stop - 1e-12\n";
        out << "tran 1e-12 $&stop 0 4e-12\n";

        judge(entry.kind + "." + std::to_string(index), cell.outputsAfter(entry.sequence, last),
              setup ? "middle" : "", cell.settledAt(entry.related, entry.relatedEdge) ? "base" : "");
        closeBisection();
    }

    // A constraint over the slews of both pins, one bisection for each point
    // of constraintPoints. Each step echoes the point's index after its step.
    // The earlier of the two ramps starts at 'first', and the run stops a
    // settle after the later one ends, so a step near the boundary is short
    // however wide the span is.
    void constraintTable(const Constraint &entry, size_t index) {
        const std::string &grid = cell.pin(entry.pin).grid;
        size_t last = entry.sequence.vectors.size() - 1;
        bool setup = entry.kind == "setup";
        std::string name = "constraint" + std::to_string(index);
        auto points = constraintPoints(cell, entry);

        out << "* " << entry.kind << " of " << entry.pin << " " << edgeName(entry.edge) << " against " << entry.related
            << " " << edgeName(entry.relatedEdge) << " over both slews, line " << entry.line << "\n";
        out << "let settle = settles_" << grid << "[0]\nlet load = loads_" << grid << "[0]\n";
        loads("$&load");
        std::map<std::string, std::vector<double>> columns;
        for (const auto &point : points) {
            columns["related"].push_back(point.relatedSlew * 1e-9 / 0.6);
            columns["pin"].push_back(point.pinSlew * 1e-9 / 0.6);
            columns["span"].push_back(point.span * 1e-9);
            columns["halvings"].push_back(point.halvings);
        }
        for (const auto &[column, values] : columns) {
            out << "compose " << name << "_" << column << " values";
            for (double value : values) out << " " << number(value);
            out << "\n";
        }

        // a list of two vectors starts from its DC state, longer ones settle first
        std::string first = (last > 2 ? std::to_string(last - 1) + " * settle + " : std::string()) + number(0.2e-9);
        out << "let point = 0\nwhile point lt " << points.size() << "\n";
        out << "let ramp_related = " << name << "_related[point]\nlet ramp_pin = " << name << "_pin[point]\n";
        out << "let span = " << name << "_span[point]\nlet halvings = " << name << "_halvings[point]\n";
        resetReferences();
        openBisection("-span", "span", "halvings");

        // the constrained edge is centred 'offset' before (setup) or after (hold) the related one at 'base'
        std::string ahead = setup ? "offset" : "-offset";
        out << "let lead = " << ahead << " + ramp_pin / 2\nif lead lt ramp_related / 2\nlet lead = ramp_related / 2\nend\n";
        out << "let trail = -(" << ahead << ") + ramp_pin / 2\nif trail lt ramp_related / 2\n"
            << "let trail = ramp_related / 2\nend\n";
        out << "let base = " << first << " + lead\n";
        out << "let middle = base - (" << ahead << ")\n";
        std::vector<std::string> start(last + 1), ramps(last + 1, number(setting::kConstraintSlew * 1e-9 / 0.6));
        for (size_t k = 1; k + 1 < last; ++k) start[k] = std::to_string(k) + " * settle";
        size_t pinEdge = setup ? last - 1 : last, relatedEdge = setup ? last : last - 1;
        start[pinEdge] = "middle - ramp_pin / 2";
        start[relatedEdge] = "base - ramp_related / 2";
        ramps[pinEdge] = "ramp_pin";
        ramps[relatedEdge] = "ramp_related";
        stimulus(entry.sequence, start, ramps);
        out << "let window = base - lead - " << number(0.1e-9) << "\n";
        out << "let stop = base + trail + settle\nlet final = stop - 1e-12\n";
        out << "tran 1e-12 $&stop 0 4e-12\n";

        judge(entry.kind + "." + std::to_string(index), cell.outputsAfter(entry.sequence, last),
              setup ? "middle" : "", cell.settledAt(entry.related, entry.relatedEdge) ? "base" : "", "$&point");
        closeBisection();
        out << "let point = point + 1\nend\n";
    }

    // The pulse starts at 'base' and lasts 'offset', both at 50%. It is judged
    // as a setup, with the delays taken from the start of the pulse.
    void pulse(const Pulse &entry, size_t index) {
        const std::string &grid = cell.pin(entry.pin).grid;
        size_t last = entry.sequence.vectors.size() - 1;
        double ramp = setting::kConstraintSlew * 1e-9 / 0.6;
        double longest = setting::kPulseLongest * 1e-9;

        out << "* " << (entry.edge == Edge::Rise ? "high" : "low") << " pulse of " << entry.pin << ", line "
            << entry.line << "\n";
        out << "let settle = settles_" << grid << "[0]\nlet load = loads_" << grid << "[0]\n";
        loads("$&load");
        resetReferences();
        openBisection(shortestPulse() * 1e-9, longest);

        out << "let base = " << (last - 1) << " * settle\n";
        std::vector<std::string> start(last + 1), ramps(last + 1, number(ramp));
        for (size_t k = 1; k + 1 < last; ++k) start[k] = std::to_string(k) + " * settle";
        start[last - 1] = "base - " + number(ramp / 2);
        start[last] = "base + offset - " + number(ramp / 2);
        stimulus(entry.sequence, start, ramps);
        out << "let window = base - " << number(ramp) << "\n";
        out << "let stop = base + " << number(longest + ramp) << " + settle\nlet final = stop - 1e-12\n";
        out << "tran 1e-12 $&stop 0 4e-12\n";

        Edge ending = entry.edge == Edge::Rise ? Edge::Fall : Edge::Rise;
        out << "let pulse_end = base + offset\n";
        judge("pulse." + std::to_string(index), cell.outputsAfter(entry.sequence, last), "base",
              cell.settledAt(entry.pin, ending) ? "pulse_end" : "");
        closeBisection();
    }
};

} // namespace

std::string writeDeck(const CellSpec &cell, const Corner &corner, const std::string &netlistPath,
                      const std::vector<std::string> &ports, const std::string &pdkRoot) {
    DeckWriter writer{cell, corner, {}};
    std::ostringstream &out = writer.out;

    out << "* omber-char " << cell.name << " at " << corner.name << ", " << number(corner.vdd) << " V, "
        << number(corner.temperature) << " C\n";
    out << modelIncludes(corner, pdkRoot);
    out << ".temp " << number(corner.temperature) << "\n";
    out << ".include " << netlistPath << "\n";
    out << ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=" << number(setting::kDefaultAbstol) << "\n";

    // the cell, its supplies, a source on every input and a load on every output
    std::vector<std::string> nodes;
    for (const auto &port : ports) {
        if (port == "VPWR" || port == "VGND") {
            nodes.push_back(lower(port));
            continue;
        }
        cell.pin(port);
        nodes.push_back(node(port));
    }
    for (const auto &pin : cell.pins)
        if (std::find(ports.begin(), ports.end(), pin.name) == ports.end())
            fail(netlistPath + ": " + pin.name + " is not a port of " + cell.name);
    for (const char *supply : {"VPWR", "VGND"})
        if (std::find(ports.begin(), ports.end(), supply) == ports.end())
            fail(netlistPath + ": " + supply + " is not a port of " + cell.name);
    out << "xcell";
    for (const auto &name : nodes) out << " " << name;
    out << " " << cell.name << "\n";
    out << "vvpwr vpwr 0 " << number(corner.vdd) << "\nvvgnd vgnd 0 0\n";
    for (const auto &pin : cell.inputs()) out << source(pin) << " " << node(pin) << " 0 pwl(0 0 1 0)\n";
    for (const auto &pin : cell.outputs()) out << "cload_" << node(pin) << " " << node(pin) << " 0 1e-15\n";

    out << ".control\nset num_threads=1\n";
    std::vector<std::string> grids;
    for (const auto &pin : cell.pins)
        if (pin.input && std::find(grids.begin(), grids.end(), pin.grid) == grids.end()) grids.push_back(pin.grid);
    for (const auto &name : grids) {
        const Grid &grid = gridFor(name);
        out << "compose slews_" << name << " values";
        for (double slew : grid.slews) out << " " << number(slew * 1e-9);
        out << "\ncompose loads_" << name << " values";
        for (double load : grid.loads) out << " " << number(load * 1e-12);
        out << "\ncompose settles_" << name << " values";
        for (double load : grid.loads)
            out << " " << number((setting::kSettleBase + setting::kSettlePerLoad * load) * 1e-9);
        // largest time step: a quarter of the input ramp, within 2 to 20 ps
        out << "\ncompose steps_" << name << " values";
        for (double slew : grid.slews)
            out << " " << number(std::clamp(slew / 0.6 / 4, 0.002, 0.02) * 1e-9);
        out << "\n";
    }

    for (size_t k = 0; k < cell.leakages.size(); ++k) writer.leakage(cell.leakages[k], k);
    for (size_t k = 0; k < cell.capacitances.size(); ++k) writer.capacitance(cell.capacitances[k], k);
    for (size_t k = 0; k < cell.delays.size(); ++k) writer.delay(cell.delays[k], k);
    for (size_t k = 0; k < cell.powers.size(); ++k) writer.power(cell.powers[k], k);
    for (size_t k = 0; k < cell.constraints.size(); ++k) {
        if (cell.constraints[k].tabled)
            writer.constraintTable(cell.constraints[k], k);
        else
            writer.constraint(cell.constraints[k], k);
    }
    for (size_t k = 0; k < cell.pulses.size(); ++k) writer.pulse(cell.pulses[k], k);
    out << "echo \"omber-char done\"\nquit\n.endc\n.end\n";
    return out.str();
}

} // namespace omber::characterise
