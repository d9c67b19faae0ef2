// Unit tests of omber-char, one named case per ctest entry
#include "check.hpp"
#include "char/deck.hpp"
#include "char/liberty.hpp"
#include "char/measure.hpp"
#include "char/results.hpp"
#include "char/spec.hpp"
#include "char/tables.hpp"
#include "common.hpp"

#include <cmath>
#include <cstdlib>
#include <fcntl.h>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <typeinfo>
#include <unistd.h>
#include <vector>

using namespace omber;
using namespace omber::characterise;
namespace fs = std::filesystem;

namespace {

using check::expect;
using check::expectEqual;
using check::expectError;
using check::expectNear;

#define EXPECT_NEAR(actual, wanted, tolerance) check::expectNear((actual), (wanted), (tolerance), #actual, __LINE__)

// fixtures
const std::string kSource = OMBER_SOURCE_DIR;
const std::string kCaseFolder = kSource + "/tests/cases/char";
const std::string kOut = OMBER_TEST_OUT;
const std::string kProgram = OMBER_CHAR;
const std::string kFakeNgspice = kCaseFolder + "/fake_ngspice.sh";
const std::string kInverter = kSource + "/char/omber12t__inv_1.char";

std::string fixture(const std::string &name) {
    std::ifstream file(kSource + "/tests/cases/char/" + name);
    if (!file) throw std::runtime_error("no fixture " + name);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

std::vector<Record> parse(const std::string &text) {
    return parseOutput(text, "omber12t__inv_1", [](const std::string &id) { return "measurement " + id; });
}

Record record(const std::string &line) {
    return parse(line + "\nomber-char done\n").at(0);
}

Table table(const std::vector<std::vector<double>> &values) {
    Table result = Table::filled({0.01, 0.04, 0.12}, {0.0005, 0.002, 0.006});
    result.values = values;
    return result;
}

const std::string kRising = "omber-char delay.0 0 0 delay=2.61442E-11 cross=2.08448E-09 low=2.07541E-09 "
                            "high=2.09695E-09 charge=-4.9693E-15 quiet=-3.30435E-12 from=2.05E-09 to=4.11667E-09 "
                            "start.Y=4.62955E-09 end.Y=1.8";

// output lines
void parseGood() {
    auto records = parse(fixture("good.out"));
    EXPECT(records.size() == 2);
    EXPECT(records[1].id == "delay.0");
    EXPECT_NEAR(records[1].at("delay"), 2.61442e-11, 1e-17);
    EXPECT_NEAR(records[1].at("end.Y"), 1.8, 1e-12);
}

void parseGarbled() {
    EXPECT_ERROR(parse(fixture("garbled.out")), "output line 3 is garbled");
    EXPECT_ERROR(parse(fixture("glued.out")), "measurement cross is not a number");
}

void parseMissing() {
    EXPECT_ERROR(parse(fixture("missing.out")), "measurement delay.0 at point 0,0: measurement delay is missing");
}

void parseNan() {
    EXPECT_ERROR(parse(fixture("nan.out")), "measurement delay.1 at point 2,3: measurement delay is NaN");
}

void parseUnfinished() { EXPECT_ERROR(parse(fixture("unfinished.out")), "ends before 'omber-char done'"); }

// tables
void monotonicLoad() {
    Table good = table({{0.02, 0.03, 0.05}, {0.03, 0.04, 0.06}, {0.05, 0.06, 0.08}});
    checkMonotonic(good, true, "good");
    Table bad = good;
    bad.values[1][2] = 0.038; // one step below its left neighbour
    EXPECT_ERROR(checkMonotonic(bad, false, "delay"), "delay falls from 0.04 to 0.038 as the load grows");
}

void monotonicSlew() {
    Table bad = table({{0.02, 0.03, 0.05}, {0.03, 0.04, 0.06}, {0.03, 0.036, 0.08}});
    EXPECT_ERROR(checkMonotonic(bad, true, "transition"), "transition falls from 0.04 to 0.036 as the slew grows");
    checkMonotonic(bad, false, "a delay may fall as the slew grows");
}

void monotonicSlack() {
    // just inside and just past 1% below a 0.1 ns neighbour
    Table inside = table({{0.1, 0.1, 0.1}, {0.0991, 0.1, 0.1}, {0.1, 0.1, 0.1}});
    checkMonotonic(inside, true, "inside");
    Table past = table({{0.1, 0.1, 0.1}, {0.0989, 0.1, 0.1}, {0.1, 0.1, 0.1}});
    EXPECT_ERROR(checkMonotonic(past, true, "past"), "past falls from 0.1 to 0.0989");
    // and the half picosecond floor on a small value
    Table floor = table({{0.01, 0.0096, 0.02}, {0.02, 0.03, 0.04}, {0.03, 0.04, 0.05}});
    checkMonotonic(floor, false, "floor");
    Table under = table({{0.01, 0.0094, 0.02}, {0.02, 0.03, 0.04}, {0.03, 0.04, 0.05}});
    EXPECT_ERROR(checkMonotonic(under, false, "under"), "under falls");
}

void lookupOffGrid() {
    Table grid = table({{1, 2, 3}, {4, 5, 6}, {7, 8, 9}});
    EXPECT_NEAR(grid.at(0.12, 0.006), 9, 0);
    EXPECT_ERROR(grid.at(0.35, 0.006), "slew 0.35 is not a point of the table");
    EXPECT_ERROR(grid.at(0.12, 0.015), "load 0.015 is not a point of the table");
}

void slowestSideState() {
    Table first = table({{1, 5, 3}, {4, 2, 6}, {7, 8, 1}});
    Table second = table({{2, 4, 3}, {3, 9, 6}, {8, 1, 2}});
    Table wanted = table({{2, 5, 3}, {4, 9, 6}, {8, 8, 2}});
    for (const Table &result : {worst(first, second, "arc"), worst(second, first, "arc")})
        for (size_t r = 0; r < 3; ++r)
            for (size_t c = 0; c < 3; ++c) EXPECT_NEAR(result.values[r][c], wanted.values[r][c], 0);
    Table other = Table::filled({0.01, 0.04}, {0.0005, 0.002, 0.006});
    EXPECT_ERROR(worst(first, other, "arc"), "different grids");
}

// bisection
std::vector<BisectionStep> bisect(double boundary, int steps) {
    std::vector<BisectionStep> record = {{-2, 0.5, true}, {-1, -0.5, false}};
    double failing = -0.5, working = 0.5;
    for (int k = 0; k < steps; ++k) {
        double middle = (failing + working) / 2;
        bool works = middle >= boundary;
        record.push_back({k, middle, works});
        (works ? working : failing) = middle;
    }
    return record;
}

void bisectionFull() {
    double found = bisectionBoundary(bisect(0.0956, 14), -0.5, 0.5, 14, "setup");
    EXPECT(found >= 0.0956);
    EXPECT_NEAR(found, 0.0956, 1.0 / 16384);
}

void bisectionShort() {
    EXPECT_ERROR(bisectionBoundary(bisect(0.0956, 13), -0.5, 0.5, 14, "setup"), "took 13 of its 14 steps");
}

void bisectionGarbled() {
    auto moved = bisect(0.0956, 14);
    moved[5].offset += 0.01;
    EXPECT_ERROR(bisectionBoundary(moved, -0.5, 0.5, 14, "setup"), "is not the middle of its bracket");
    auto unsafe = bisect(0.0956, 14);
    unsafe[1].works = true;
    EXPECT_ERROR(bisectionBoundary(unsafe, -0.5, 0.5, 14, "setup"), "still works at the unsafe end");
}

void publishedRounding() {
    EXPECT_NEAR(publishedConstraint(0.09558), 0.097, 1e-12);
    EXPECT_NEAR(publishedConstraint(0.0962), 0.097, 1e-12);
    EXPECT_NEAR(publishedConstraint(-0.02563), -0.025, 1e-12);
    EXPECT_NEAR(publishedConstraint(-0.06647), -0.065, 1e-12);

    // settled constraints get 5% of their size on the safe side first
    EXPECT_NEAR(publishedConstraint(0.11804, true), 0.125, 1e-12);
    EXPECT_NEAR(publishedConstraint(0.1190, true), 0.126, 1e-12);
    EXPECT_NEAR(publishedConstraint(-0.0200, true), -0.018, 1e-12);
    std::vector<PulseResult> pulses;
    addPulse(pulses, "CLK", Edge::Fall, "Y=0", 0.19042, true);
    addPulse(pulses, "CLK", Edge::Fall, "Y=0", 0.18762, true);
    EXPECT_NEAR(pulses[0].width, 0.201, 1e-12);
}

// measurements
void delayPoint() {
    Transition result = measureDelay(record(kRising), "Y", Edge::Rise, 1.8, 0.0005, {"Y"}, "A to Y");
    EXPECT_NEAR(result.delay, 0.0261442, 1e-9);
    EXPECT_NEAR(result.slew, 0.02154, 1e-9);
    // 1.8 V times 4.9693 fC, less leakage over the window, less 0.5 fF times 1.8 V squared
    double wanted = 1.8 * 4.9693e-15 - 1.8 * 3.30435e-12 * (4.11667e-9 - 2.05e-9) - 0.5e-15 * 3.24;
    EXPECT_NEAR(result.energy, wanted * 1e12, 1e-9);
}

void windowTooShort() {
    // the window ends one picosecond before the output crosses 50%
    std::string early = kRising;
    early.replace(early.find("to=4.11667E-09"), 14, "to=2.08348E-09");
    EXPECT_ERROR(measureDelay(record(early), "Y", Edge::Rise, 1.8, 0.0005, {"Y"}, "A to Y"),
                 "Y crosses 50% at 2.08448 ns, outside its window");
}

void startRail() {
    std::string wrong = kRising;
    wrong.replace(wrong.find("start.Y=4.62955E-09"), 19, "start.Y=0.19");
    EXPECT_ERROR(measureDelay(record(wrong), "Y", Edge::Rise, 1.8, 0.0005, {"Y"}, "A to Y"),
                 "Y starts at 0.19 V, not at the other rail");
    std::string inside = kRising;
    inside.replace(inside.find("start.Y=4.62955E-09"), 19, "start.Y=0.17");
    measureDelay(record(inside), "Y", Edge::Rise, 1.8, 0.0005, {"Y"}, "A to Y");
}

void unsettled() {
    std::string wrong = kRising;
    wrong.replace(wrong.find("end.Y=1.8"), 9, "end.Y=1.76");
    EXPECT_ERROR(measureDelay(record(wrong), "Y", Edge::Rise, 1.8, 0.0005, {"Y"}, "A to Y"), "not settled");
}

void inputEnergySwitches() {
    Record moving = record("omber-char power.0 0 0 charge=1E-15 quiet=-1E-11 from=4E-09 to=6E-09 "
                           "start.Q=0 start.Q_N=1.8 end.Q=1.8 end.Q_N=0");
    EXPECT_ERROR(measureInputEnergy(moving, 1.8, {"Q", "Q_N"}, "GATE rise"), "must switch no output");
}

void capacitanceSign() {
    Record rising = record("omber-char capacitance.0 0 0 charge=-4.51855E-15 from=2E-09 to=2.1E-09");
    EXPECT_NEAR(measureCapacitance(rising, Edge::Rise, 1.8, "A"), 4.51855e-3 / 1.8, 1e-12);
    EXPECT_ERROR(measureCapacitance(rising, Edge::Fall, 1.8, "A"), "not a positive charge");
}

void leakageState() {
    Record state = record("omber-char leakage.0 0 0 power=2.71106E-12 from=1.5E-08 to=2E-08 end.Y=1.79");
    EXPECT_NEAR(measureLeakage(state, 1.8, {{"Y", 1}}, "A"), 2.71106e-3, 1e-12);
    Record taking = record("omber-char leakage.0 0 0 power=-1E-15 from=1.5E-08 to=2E-08 end.Y=1.79");
    EXPECT_ERROR(measureLeakage(taking, 1.8, {{"Y", 1}}, "A"), "the sources take in");
    EXPECT_ERROR(measureLeakage(state, 1.8, {{"Y", 0}}, "A"), "not in the named state");
}

// setup and hold steps
Record setupStep(double delayQ, double backQ) {
    std::ostringstream line;
    line << "omber-char setup.0 3 0 offset=1E-10 works=1 end.Q=1.8 cross.Q=3.3E-09 second.Q=-1 reach.Q=3.4E-09 back.Q="
         << backQ << " delay.Q=" << delayQ;
    return record(line.str());
}

void pushOut() {
    std::map<std::string, double> reference = {{"Q", 100e-12}};
    EXPECT(judgeStep(setupStep(100.9e-12, 1.7), true, {{"Q", 1}}, 1.8, reference));
    EXPECT(!judgeStep(setupStep(101.1e-12, 1.7), true, {{"Q", 1}}, 1.8, reference));
    EXPECT(judgeStep(setupStep(101.1e-12, 1.7), true, {{"Q", 1}}, 1.8, {}));
}

void setupDroop() {
    std::map<std::string, double> reference = {{"Q", 100e-12}};
    EXPECT(judgeStep(setupStep(100e-12, 1.45), true, {{"Q", 1}}, 1.8, reference));
    EXPECT(!judgeStep(setupStep(100e-12, 1.43), true, {{"Q", 1}}, 1.8, reference));
}

// a domino output must already be at its rail as CLK rises
void settledOutputs() {
    auto step = [](double settled) {
        std::ostringstream line;
        line << "omber-char setup.0 3 0 offset=1E-10 works=1 end.Y=0.01 cross.Y=3.3E-09 second.Y=-1 reach.Y=3.4E-09"
             << " back.Y=0.02 delay.Y=1E-10 settled.Y=" << settled;
        return record(line.str());
    };
    std::map<std::string, double> reference = {{"Y", 100e-12}};
    EXPECT(judgeStep(step(0.17), true, {{"Y", 0}}, 1.8, reference, true));
    EXPECT(!judgeStep(step(0.19), true, {{"Y", 0}}, 1.8, reference, true));
    EXPECT(judgeStep(step(0.19), true, {{"Y", 0}}, 1.8, reference, false));
    EXPECT_ERROR(judgeStep(setupStep(100e-12, 1.7), true, {{"Q", 1}}, 1.8, {}, true), "settled.Q");

    auto high = [](double settled) {
        std::ostringstream line;
        line << "omber-char setup.0 3 0 offset=1E-10 works=1 end.Q=1.8 cross.Q=3.3E-09 second.Q=-1 reach.Q=3.4E-09"
             << " back.Q=1.7 delay.Q=1E-10 settled.Q=" << settled;
        return record(line.str());
    };
    EXPECT(judgeStep(high(1.63), true, {{"Q", 1}}, 1.8, {}, true));
    EXPECT(!judgeStep(high(1.61), true, {{"Q", 1}}, 1.8, {}, true));

    CellSpec cell = parseCellSpec(fixture("one_edge_arc.char") + "settled CLK rise\n", "settled.char");
    EXPECT(cell.settledAt("CLK", Edge::Rise));
    EXPECT(!cell.settledAt("CLK", Edge::Fall));
    EXPECT(!cell.settledAt("D", Edge::Rise));
    EXPECT_ERROR(parseCellSpec(fixture("one_edge_arc.char") + "settled CLK rise\nsettled CLK rise\n", "twice.char"),
                 "twice.char:21: settled CLK rise is given twice");
    EXPECT_ERROR(parseCellSpec(fixture("one_edge_arc.char") + "settled Y rise\n", "output.char"),
                 "output.char:20: Y is not an input");
    EXPECT_ERROR(parseCellSpec(fixture("one_edge_arc.char") + "settled CLK\n", "short.char"),
                 "short.char:20: expected 'settled PIN EDGE'");

    // the deck measures the settled level from the CLK edge of the setup and the end of the pulse
    CellSpec dmux4 = loadCellSpec(kSource + "/char/omber12t__dmux4_1.char");
    Corner corner{"tt", "tt", 1.8, 25};
    std::string deck = writeDeck(dmux4, corner, "dmux4.spice",
                                 {"CLK", "D0", "D1", "D2", "D3", "S0", "S0_N", "S1", "S1_N", "Y", "VPWR", "VGND"}, "/pdk");
    EXPECT(deck.find("meas tran m_settled_y max v(y) from=$&base to=$&stop") != std::string::npos);
    EXPECT(deck.find("let pulse_end = base + offset\n") != std::string::npos);
    EXPECT(deck.find("meas tran m_settled_y max v(y) from=$&pulse_end to=$&stop") != std::string::npos);
}

void holdGlitch() {
    auto step = [](double peak) {
        std::ostringstream line;
        line << "omber-char hold.0 4 0 offset=-2E-11 works=1 end.Q_N=1.8 peak.Q_N=" << peak;
        return record(line.str());
    };
    EXPECT(judgeStep(step(1.63), false, {{"Q_N", 1}}, 1.8, {}));
    EXPECT(!judgeStep(step(1.61), false, {{"Q_N", 1}}, 1.8, {}));
}

// pulse widths
void pulseDescriptions() {
    auto load = [](const std::string &name) { return parseCellSpec(fixture(name), name); };
    CellSpec good = load("pulse_good.char");
    EXPECT_EQ(good.pulses.size(), 1u);
    EXPECT(good.pulses[0].pin == "GATE" && good.pulses[0].edge == Edge::Rise && good.pulses[0].line == 15);
    EXPECT_EQ(good.pulses[0].sequence.vectors.size(), 5u);

    CellSpec latch = loadCellSpec(kSource + "/char/omber12t__cfglatch_1.char");
    EXPECT_EQ(latch.pulses.size(), 2u);
    for (const auto &pulse : latch.pulses) EXPECT(pulse.pin == "GATE" && pulse.edge == Edge::Rise);

    EXPECT_ERROR(load("pulse_garbled.char"), "pulse_garbled.char:15: 'wide' is not high or low");
    std::string text = fixture("pulse_good.char");
    std::string noColon = text.replace(text.find("high :"), 6, "high");
    EXPECT_ERROR(parseCellSpec(noColon, "no_colon.char"), "no_colon.char:15: expected 'pulse PIN high|low : VECTORS'");
    EXPECT_ERROR(load("pulse_not_ended.char"),
                 "pulse_not_ended.char:15: the last vector does not end the high pulse of GATE");
    EXPECT_ERROR(load("pulse_same_value.char"), "pulse_same_value.char:15: the high pulse of GATE writes no new value");
}

// The records of a pulse bisection of the latch writing Q=1, with a boundary
// in ns; a step works from the boundary up
std::vector<Record> pulseSteps(double boundary, int steps) {
    std::vector<Record> records;
    auto add = [&](int step, double width) {
        bool works = width >= boundary;
        std::ostringstream line;
        line.precision(17);
        line << "omber-char pulse.0 " << step << " 0 offset=" << width * 1e-9 << " works=" << works;
        if (works)
            line << " end.Q=1.8 cross.Q=4.8E-09 second.Q=-1 reach.Q=4.82E-09 back.Q=1.8 delay.Q=2.2E-10"
                 << " end.Q_N=0 cross.Q_N=4.71E-09 second.Q_N=-1 reach.Q_N=4.73E-09 back.Q_N=0 delay.Q_N=1.26E-10";
        else
            line << " end.Q=0 cross.Q=-1 second.Q=-1 reach.Q=-1 back.Q=0 delay.Q=-1"
                 << " end.Q_N=1.8 cross.Q_N=-1 second.Q_N=-1 reach.Q_N=-1 back.Q_N=1.8 delay.Q_N=-1";
        records.push_back(record(line.str()));
    };
    double failing = shortestPulse(), working = setting::kPulseLongest;
    add(-2, working);
    add(-1, failing);
    for (int k = 0; k < steps; ++k) {
        double middle = (failing + working) / 2;
        add(k, middle);
        (middle >= boundary ? working : failing) = middle;
    }
    return records;
}

void pulseBisection() {
    CellSpec latch = loadCellSpec(kSource + "/char/omber12t__cfglatch_1.char");
    double found = pulseBoundary(latch, 0, pulseSteps(0.1257, 14), 1.8);
    EXPECT(found >= 0.1257);
    EXPECT_NEAR(found, 0.1257, (setting::kPulseLongest - shortestPulse()) / 16384);
    EXPECT_ERROR(pulseBoundary(latch, 0, pulseSteps(0.1257, 13), 1.8),
                 "high pulse of GATE (line 52): the bisection took 13 of its 14 steps, so it gives no value");
    EXPECT_ERROR(pulseBoundary(latch, 0, {}, 1.8), "does not start by checking both ends");

    // a step that ngspice passed but whose Q falls back past the droop limit
    auto drooping = pulseSteps(0.1257, 14);
    drooping[0].values["back.Q"] = 1.4;
    EXPECT_ERROR(pulseBoundary(latch, 0, drooping, 1.8), "judge this step differently");
}

void pulsePublished() {
    for (bool longFirst : {true, false}) {
        std::vector<PulseResult> pulses;
        addPulse(pulses, "GATE", Edge::Rise, longFirst ? "Q=0 Q_N=1" : "Q=1 Q_N=0", longFirst ? 0.20978 : 0.12569);
        addPulse(pulses, "GATE", Edge::Rise, longFirst ? "Q=1 Q_N=0" : "Q=0 Q_N=1", longFirst ? 0.12569 : 0.20978);
        EXPECT_EQ(pulses.size(), 1u);
        EXPECT_NEAR(pulses[0].width, 0.211, 1e-12);
        EXPECT_EQ(pulses[0].boundaries.size(), 2u);
    }
    std::vector<PulseResult> levels;
    addPulse(levels, "GATE", Edge::Rise, "Q=1 Q_N=0", 0.12569);
    addPulse(levels, "GATE", Edge::Fall, "Q=1 Q_N=0", 0.3);
    EXPECT_EQ(levels.size(), 2u);
    EXPECT_NEAR(levels[0].width, 0.127, 1e-12);
}

// The latch's result with its name, area and input pins set, as the
// Liberty writer needs them
CellResult latchResult(const CellSpec &latch) {
    CellResult result;
    result.name = latch.name;
    result.area = 24.4;
    result.pins = {{"D", 0.009, 0.009, false, {}, {}}, {"GATE", 0.002, 0.002, false, {}, {}}};
    return result;
}

// How often 'what' occurs in 'text'
size_t occurrences(const std::string &text, const std::string &what) {
    size_t found = 0;
    for (size_t at = text.find(what); at != std::string::npos; at = text.find(what, at + 1)) ++found;
    return found;
}

void pulseLiberty() {
    CellSpec latch = loadCellSpec(kSource + "/char/omber12t__cfglatch_1.char");
    CellResult result = latchResult(latch);
    addPulse(result.pulses, "GATE", Edge::Rise, "Q=1 Q_N=0", 0.12569);
    addPulse(result.pulses, "GATE", Edge::Rise, "Q=0 Q_N=1", 0.20978);
    std::string text = writeLiberty("omber12t__tt_025C_1v80", {"tt", "tt", 1.8, 25}, {latch}, {result}, {"x.spice"});

    size_t gate = text.find("pin (GATE)");
    size_t next = text.find("pin (", gate + 1);
    size_t type = text.find("timing_type : min_pulse_width;");
    EXPECT(gate != std::string::npos && gate < type && type < next);
    EXPECT(text.find("timing_type : min_pulse_width;", type + 1) == std::string::npos);
    std::string group = text.substr(text.rfind("timing ()", type), next - text.rfind("timing ()", type));
    EXPECT(group.find("related_pin : \"GATE\";") != std::string::npos);
    EXPECT(group.find("rise_constraint (scalar) {\n                    values (\"0.211\");") != std::string::npos);
    EXPECT(group.find("fall_constraint") == std::string::npos);
}

// the data and the clock grid are alike, so their templates are written once
void templatesOnce() {
    CellSpec latch = loadCellSpec(kSource + "/char/omber12t__cfglatch_1.char");
    CellResult result;
    result.name = latch.name;
    result.area = 24.4;
    std::string text = writeLiberty("omber12t__tt_025C_1v80", {"tt", "tt", 1.8, 25}, {latch}, {result}, {"x.spice"});
    auto count = [&](const std::string &what) { return occurrences(text, what); };
    EXPECT_EQ(count("lu_table_template (delay_5x5)"), 1u);
    EXPECT_EQ(count("power_lut_template (power_5x5)"), 1u);
    EXPECT_EQ(count("power_lut_template (power_5)"), 1u);
}

// Records of every constraint bisection of the latch, each point's boundary
// in ns from 'boundary'; 'halvings' replaces the point's own count where set
using Boundary = std::function<double(const Constraint &, const ConstraintPoint &)>;

std::vector<Record> constraintSteps(const CellSpec &cell, const Boundary &boundary, int halvings = 0) {
    std::vector<Record> records;
    for (size_t k = 0; k < cell.constraints.size(); ++k) {
        const Constraint &entry = cell.constraints[k];
        bool setup = entry.kind == "setup";
        auto expected = cell.outputsAfter(entry.sequence, entry.sequence.vectors.size() - 1);
        auto points = constraintPoints(cell, entry);
        for (size_t p = 0; p < points.size(); ++p) {
            double wanted = boundary(entry, points[p]);
            auto add = [&](int step, double offset) {
                bool works = offset >= wanted;
                std::ostringstream line;
                line.precision(17);
                line << "omber-char " << entry.kind << "." << k << " " << step << " " << p
                     << " offset=" << offset * 1e-9 << " works=" << works;
                for (const auto &[pin, level] : expected) {
                    double rail = level * 1.8, other = 1.8 - rail;
                    if (!setup)
                        line << " end." << pin << "=" << rail << " peak." << pin << "=" << (works ? rail : 0.9);
                    else if (works)
                        line << " end." << pin << "=" << rail << " cross." << pin << "=1E-09 second." << pin
                             << "=-1 reach." << pin << "=1.1E-09 back." << pin << "=" << rail << " delay." << pin
                             << "=1E-10";
                    else
                        line << " end." << pin << "=" << other << " cross." << pin << "=-1 second." << pin
                             << "=-1 reach." << pin << "=-1 back." << pin << "=" << other << " delay." << pin << "=-1";
                }
                records.push_back(record(line.str()));
            };
            double failing = -points[p].span, working = points[p].span;
            add(-2, working);
            add(-1, failing);
            for (int step = 0; step < (halvings ? halvings : points[p].halvings); ++step) {
                double middle = (failing + working) / 2;
                add(step, middle);
                (middle >= wanted ? working : failing) = middle;
            }
        }
    }
    return records;
}

// setup and hold grow with the related slew and the setup with the pin's, by unequal amounts
double latchBoundary(const Constraint &entry, const ConstraintPoint &point) {
    double edge = entry.edge == Edge::Rise ? 0 : 0.01;
    return entry.kind == "setup" ? 0.09 + edge + 0.1 * point.relatedSlew + 0.3 * point.pinSlew
                                 : -0.03 - edge + 0.15 * point.relatedSlew - 0.02 * point.pinSlew;
}

void constraintDescriptions() {
    CellSpec latch = loadCellSpec(kSource + "/char/omber12t__cfglatch_1.char");
    EXPECT_EQ(latch.constraints.size(), 4u);
    for (const auto &constraint : latch.constraints) EXPECT(constraint.tabled && !constraint.only);
    CellSpec dmux4 = loadCellSpec(kSource + "/char/omber12t__dmux4_1.char");
    for (const auto &constraint : dmux4.constraints) EXPECT(!constraint.tabled && constraint.only);

    std::string text = fixture("one_edge_arc.char");
    auto with = [&](const std::string &words) {
        std::string changed = text;
        changed.replace(changed.find("fall only :"), 11, "fall " + words + " :");
        return parseCellSpec(changed, "words.char");
    };
    EXPECT(with("only tables").constraints[0].tabled);
    EXPECT(with("tables only").constraints[0].only);
    EXPECT(!with("").constraints[0].tabled);
    EXPECT_ERROR(with("tables tables"), "words.char:12: 'tables' is given twice");
    EXPECT_ERROR(with("only only"), "words.char:12: 'only' is given twice");
    EXPECT_ERROR(with("table"), "words.char:12: 'table' is not 'only' or 'tables'");
    EXPECT_ERROR(with("only tables only"), "expected 'setup|hold PIN RELATED EDGE [only] [tables] : VECTORS'");
}

void constraintGrid() {
    CellSpec latch = loadCellSpec(kSource + "/char/omber12t__cfglatch_1.char");
    auto points = constraintPoints(latch, latch.constraints[0]);
    const auto &slews = gridFor("data").slews;
    EXPECT_EQ(points.size(), slews.size() * slews.size());
    // the related pin's slew first, as Liberty's index_1
    EXPECT_NEAR(points[1].relatedSlew, 0.01, 0);
    EXPECT_NEAR(points[1].pinSlew, 0.04, 0);
    EXPECT_NEAR(points[5].relatedSlew, 0.04, 0);
    EXPECT_NEAR(points[5].pinSlew, 0.01, 0);
    // spans of 1.07, 1.8, 2.2 and 7.67 times the scalar one take 1, 1, 2 and 3 more halvings
    EXPECT_NEAR(points[0].span, 0.5 + 0.02 / 0.6, 1e-12);
    EXPECT_EQ(points[0].halvings, 15);
    EXPECT_NEAR(points[12].span, 0.9, 1e-12);
    EXPECT_EQ(points[12].halvings, 15);
    EXPECT_NEAR(points[15].span, 1.1, 1e-12);
    EXPECT_EQ(points[15].halvings, 16);
    EXPECT_NEAR(points[24].span, 0.5 + 2 / 0.6, 1e-12);
    EXPECT_EQ(points[24].halvings, 17);

    CellSpec dmux4 = loadCellSpec(kSource + "/char/omber12t__dmux4_1.char");
    auto scalar = constraintPoints(dmux4, dmux4.constraints[0]);
    EXPECT_EQ(scalar.size(), 1u);
    EXPECT_NEAR(scalar[0].span, setting::kConstraintSpan, 0);
    EXPECT_EQ(scalar[0].halvings, setting::kBisectionSteps);
}

void constraintTables() {
    CellSpec latch = loadCellSpec(kSource + "/char/omber12t__cfglatch_1.char");
    auto results = measureConstraints(latch, constraintSteps(latch, latchBoundary), 1.8);
    EXPECT_EQ(results.size(), 2u);
    const auto &slews = gridFor("data").slews;
    for (const auto &result : results) {
        EXPECT(result.tabled);
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            const Table &published = edge == Edge::Rise ? result.rise : result.fall;
            const Table &measured = edge == Edge::Rise ? result.riseBoundary : result.fallBoundary;
            EXPECT(published.rows == gridFor("clock").slews && published.columns == slews);
            Constraint entry{result.kind, "D", "GATE", edge, Edge::Fall, {}, 0};
            for (size_t r = 0; r < slews.size(); ++r)
                for (size_t c = 0; c < slews.size(); ++c) {
                    double wanted = latchBoundary(entry, {published.rows[r], published.columns[c], 0, 0});
                    EXPECT(measured.values[r][c] >= wanted);
                    EXPECT_NEAR(measured.values[r][c], wanted, 1e-4);
                    EXPECT_NEAR(published.values[r][c], publishedConstraint(measured.values[r][c]), 1e-12);
                }
        }
    }

    auto records = constraintSteps(latch, latchBoundary);
    std::vector<Record> gap;
    for (const auto &entry : records)
        if (!(entry.id == "hold.2" && entry.second == 7)) gap.push_back(entry);
    EXPECT_ERROR(measureConstraints(latch, gap, 1.8),
                 "hold of D rise against GATE (line 48) at GATE 0.04 ns, D 0.12 ns: the bisection does not start");
    auto extra = records;
    extra.push_back(record("omber-char hold.2 -2 25 offset=1E-10 works=1 end.Q=0 peak.Q=0 end.Q_N=1.8 peak.Q_N=1.8"));
    EXPECT_ERROR(measureConstraints(latch, extra, 1.8), "hold of D rise against GATE (line 48): result for point 25 of 25");
    EXPECT_ERROR(measureConstraints(latch, constraintSteps(latch, latchBoundary, 14), 1.8), "took 14 of its 15 steps");

    // one edge tabled and the other not
    std::ifstream file(kSource + "/char/omber12t__cfglatch_1.char");
    std::string text((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
    text.replace(text.find("hold D GATE fall tables"), 23, "hold D GATE fall");
    CellSpec mixed = parseCellSpec(text, "mixed.char");
    EXPECT_ERROR(measureConstraints(mixed, constraintSteps(mixed, latchBoundary), 1.8), "disagree on 'tables'");
}

void constraintLiberty() {
    CellSpec latch = loadCellSpec(kSource + "/char/omber12t__cfglatch_1.char");
    CellResult result = latchResult(latch);
    result.constraints = measureConstraints(latch, constraintSteps(latch, latchBoundary), 1.8);
    std::string text = writeLiberty("omber12t__tt_025C_1v80", {"tt", "tt", 1.8, 25}, {latch}, {result}, {"x.spice"});
    EXPECT_EQ(occurrences(text, "lu_table_template (constraint_5x5)"), 1u);
    size_t templ = text.find("lu_table_template (constraint_5x5)");
    EXPECT(text.find("variable_1 : related_pin_transition;\n        variable_2 : constrained_pin_transition;", templ) <
           text.find("}", templ));
    size_t hold = text.find("timing_type : hold_falling;");
    size_t table = text.find("rise_constraint (constraint_5x5) {", hold);
    EXPECT(hold != std::string::npos && table != std::string::npos);
    EXPECT(text.find("index_1 (\"0.01, 0.04, 0.12, 0.35, 1\");", table) < text.find("values (", table));
    // hold of D rise at GATE 0.01 ns: -0.03 + 0.0015 - 0.0002 ps and on, rounded to the safe side
    std::string first = text.substr(text.find("values (\"", table) + 9, 6);
    EXPECT_EQ(first, std::string("-0.028"));
    EXPECT(text.find("(scalar)") == std::string::npos);
}

void constraintDecks() {
    Corner corner{"tt", "tt", 1.8, 25};
    CellSpec latch = loadCellSpec(kSource + "/char/omber12t__cfglatch_1.char");
    std::string deck = writeDeck(latch, corner, "latch.spice", {"D", "GATE", "Q", "Q_N", "VPWR", "VGND"}, "/pdk");
    EXPECT(deck.find("* hold of D rise against GATE fall over both slews, line 48") != std::string::npos);
    EXPECT(deck.find("compose constraint2_halvings values 15 15 15 16 17 15 15 15 16 17") != std::string::npos);
    EXPECT(deck.find("echo \"omber-char hold.2 $&step $&point offset=") != std::string::npos);
    EXPECT(deck.find("while point lt 25") != std::string::npos);

    CellSpec dmux4 = loadCellSpec(kSource + "/char/omber12t__dmux4_1.char");
    std::string scalar = writeDeck(dmux4, corner, "dmux4.spice",
                                   {"CLK", "D0", "D1", "D2", "D3", "S0", "S0_N", "S1", "S1_N", "Y", "VPWR", "VGND"}, "/pdk");
    EXPECT(scalar.find("over both slews") == std::string::npos);
    EXPECT(scalar.find("echo \"omber-char setup.0 $&step 0 offset=") != std::string::npos);
}

// cell descriptions
void committedDescriptions() {
    for (const char *name : {"omber12t__inv_1", "omber12t__cfglatch_1"}) {
        CellSpec cell = loadCellSpec(kSource + "/char/" + name + ".char");
        EXPECT(cell.name == name);
        EXPECT(!cell.arcs.empty());
        EXPECT(!cell.leakages.empty());
    }
}

void latchOutputs() {
    CellSpec cell = loadCellSpec(kSource + "/char/omber12t__cfglatch_1.char");
    for (const auto &constraint : cell.constraints) {
        auto outputs = cell.outputsAfter(constraint.sequence, constraint.sequence.vectors.size() - 1);
        int stored = constraint.kind == "setup" ? constraint.edge == Edge::Rise : constraint.edge == Edge::Fall;
        EXPECT(outputs.at("Q") == stored);
        EXPECT(outputs.at("Q_N") == 1 - stored);
        EXPECT(constraint.relatedEdge == Edge::Fall);
    }
}

// a domino input falls with the clock, so both move in the measured vector
void pinsTogether() {
    CellSpec cell = parseCellSpec(fixture("two_pins_at_once.char"), "two_pins_at_once.char");
    EXPECT_EQ(cell.delays[0].sequence.changedAt(1).size(), size_t(2));
}

void oneEdgeArcs() {
    CellSpec cell = parseCellSpec(fixture("one_edge_arc.char"), "one_edge_arc.char");
    EXPECT(cell.arcs[0].rise && !cell.arcs[0].fall);
    EXPECT(cell.constraints[0].only);
    auto load = [](const std::string &name) { return parseCellSpec(fixture(name), name); };
    EXPECT_ERROR(load("one_edge_arc_fall_delay.char"), "one_edge_arc_fall_delay.char:10: the arc S to Y has no fall edge");
    EXPECT_ERROR(load("one_edge_arc_twice.char"), "one_edge_arc_twice.char:8: a second arc S to Y for the same edge");
    EXPECT_ERROR(load("one_edge_arc_bad_word.char"), "one_edge_arc_bad_word.char:7: 'up' is not rise or fall");
    EXPECT_ERROR(load("constraint_bad_only.char"), "constraint_bad_only.char:12: 'alone' is not 'only' or 'tables'");
}

void badDescriptions() {
    auto load = [](const std::string &name) { return parseCellSpec(fixture(name), name); };
    EXPECT_ERROR(load("delay_misses_pin.char"), "delay_misses_pin.char:7: vector 3 must change A");
    EXPECT_ERROR(load("no_output_edge.char"), "no_output_edge.char:7: the last vector does not make Y rise");
    EXPECT_ERROR(load("unknown_keyword.char"), "unknown_keyword.char:6: unknown keyword 'dealy'");
    EXPECT_ERROR(load("garbled_vector.char"), "garbled_vector.char:6: 'A=low' is not PIN=0 or PIN=1");
    EXPECT_ERROR(load("latch_data_with_enable.char"), "changes D and GATE together");
}

void expressions() {
    std::map<std::string, int> levels = {{"A", 1}, {"B", 0}, {"IQ", -1}};
    EXPECT(evaluate("!A | B", levels) == 0);
    EXPECT(evaluate("A & !B", levels) == 1);
    EXPECT(evaluate("(A ^ B) & 1", levels) == 1);
    EXPECT_ERROR(evaluate("IQ", levels), "IQ has no known level");
    EXPECT_ERROR(evaluate("A & C", levels), "C is unknown");
    EXPECT_ERROR(evaluate("(A", levels), "no closing parenthesis");
}

// decks and Liberty
void deckSettings() {
    CellSpec cell = loadCellSpec(kSource + "/char/omber12t__inv_1.char");
    Corner corner{"tt", "tt", 1.8, 25};
    std::string deck = writeDeck(cell, corner, "inv.spice", {"A", "Y", "VPWR", "VGND"}, "/pdk");
    EXPECT(deck.find("set num_threads=1") != std::string::npos);
    EXPECT(deck.find("method=gear reltol=1e-3") != std::string::npos);
    EXPECT(deck.find("/pdk/sky130A/libs.tech/combined/corners/tt.spice") != std::string::npos);
    EXPECT(deck.find("xcell a y vpwr vgnd omber12t__inv_1") != std::string::npos);

    // leakage at a gmin of 1e-15 S and an abstol of 1e-15 A from every source, and
    // the defaults back before the delays
    size_t leakage = deck.find("* leakage in");
    size_t gmin = deck.find("option gmin=1e-15 abstol=1e-15\n", leakage);
    size_t tran = deck.find("\ntran ", leakage);
    size_t restored = deck.find("option gmin=1e-12 abstol=1e-12\n", leakage);
    size_t delay = deck.find("* delay");
    EXPECT(leakage != std::string::npos && gmin < tran && tran < restored && restored < delay);
    EXPECT(deck.find("let supplied = -v(vpwr) * i(vvpwr) - v(a) * i(vpin_a)") != std::string::npos);
    EXPECT_ERROR(writeDeck(cell, corner, "inv.spice", {"A", "VPWR", "VGND"}, "/pdk"), "Y is not a port");
    Corner wrong{"tt", "nokit", 1.8, 25};
    EXPECT_ERROR(writeDeck(cell, wrong, "inv.spice", {"A", "Y", "VPWR", "VGND"}, "/pdk"), "process 'nokit'");
}

void libraryNames() {
    EXPECT(libraryName("omber12t", {"tt", "tt", 1.8, 25}) == "omber12t__tt_025C_1v80");
    EXPECT(libraryName("omber12t", {"ss", "ss", 1.6, 100}) == "omber12t__ss_100C_1v60");
    EXPECT(libraryName("omber12t", {"ff", "ff", 1.95, -40}) == "omber12t__ff_n40C_1v95");
}

void lefArea() {
    EXPECT_NEAR(readLefArea(kSource + "/lef/omber12t__inv_1.lef", "omber12t__inv_1"), 1.38 * 4.08, 1e-9);
    EXPECT_ERROR(readLefArea(kSource + "/lef/omber12t__inv_1.lef", "omber12t__nand2_1"), "no SIZE for MACRO");
}

// omber-char as a program, in a folder of its own for each case
std::string readText(const fs::path &path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot read " + path.string());
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

fs::path runFolder(const std::string &name) {
    fs::path folder = fs::path(kOut) / name;
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

struct Outcome {
    int status = -1; // exit code, or 128 plus the signal
    std::string out, errors;
};

// Runs omber-char in the folder. The fake ngspice notes each deck it is given
// in trace.txt there, with what omber-char had printed by then.
Outcome runProgram(const fs::path &folder, const std::vector<std::string> &args) {
    fs::path out = folder / "stdout.txt", errors = folder / "stderr.txt";
    pid_t child = fork();
    if (child < 0) throw std::runtime_error("cannot start " + kProgram);
    if (child == 0) {
        // the fake ngspice reads no models, so the kit folder need not exist
        setenv("PDK_ROOT", (folder / "kit").c_str(), 1);
        setenv("OMBER_TEST_STDOUT", out.c_str(), 1);
        setenv("OMBER_TEST_TRACE", (folder / "trace.txt").c_str(), 1);
        int outFile = open(out.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        int errorFile = open(errors.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (outFile < 0 || errorFile < 0 || chdir(folder.c_str()) != 0) _exit(126);
        dup2(outFile, 1);
        dup2(errorFile, 2);
        std::vector<char *> argv{const_cast<char *>(kProgram.c_str())};
        for (const auto &arg : args) argv.push_back(const_cast<char *>(arg.c_str()));
        argv.push_back(nullptr);
        execv(kProgram.c_str(), argv.data());
        _exit(127);
    }
    int status = 0;
    if (waitpid(child, &status, 0) != child) throw std::runtime_error("lost " + kProgram);
    Outcome outcome;
    outcome.status = WIFEXITED(status) ? WEXITSTATUS(status) : 128 + WTERMSIG(status);
    outcome.out = readText(out);
    outcome.errors = readText(errors);
    return outcome;
}

// the options of a run with the fake ngspice, ahead of the descriptions
std::vector<std::string> faked(std::vector<std::string> args) {
    std::vector<std::string> all = {"--ngspice", kFakeNgspice, "--netlists", kCaseFolder, "--lef", kSource + "/lef",
                                    "--work", "work", "--out", "lib"};
    all.insert(all.end(), args.begin(), args.end());
    return all;
}

void expectFailure(const Outcome &outcome, int status, const std::string &fragment, int line) {
    std::string quoted = "'" + outcome.errors + "'";
    check::expectEqual(outcome.status, status, "exit status with " + quoted, line);
    bool oneLine = outcome.errors.rfind("omber-char: ", 0) == 0 && outcome.errors.find('\n') == outcome.errors.size() - 1;
    check::expect(oneLine, "one line 'omber-char: ...' on stderr, got " + quoted, line);
    check::expect(outcome.errors.find(fragment) != std::string::npos, quoted + " holds '" + fragment + "'", line);
}

#define EXPECT_FAILURE(outcome, status, fragment) expectFailure((outcome), (status), (fragment), __LINE__)

bool simulated(const fs::path &folder) { return fs::exists(folder / "trace.txt"); }

// names that become paths
void cellOutsideWork() {
    // a cell name that leads from work/tt to a file beside the work folder
    fs::path folder = runFolder("cell_outside_work");
    fs::remove(fs::path(kOut) / "victim.sp");
    fs::create_directories(folder / "netlists" / "extracted");
    fs::create_directories(folder / "work" / "tt");
    std::ofstream(folder / "victim") << "kept\n";
    fs::copy_file(kCaseFolder + "/cell_beside_work.spice", folder / "victim.spice");
    Outcome outcome = runProgram(folder, {"--ngspice", kFakeNgspice, "--netlists", "netlists/extracted", "--work",
                                          "work", "--out", "lib", kCaseFolder + "/cell_beside_work.char"});
    EXPECT_FAILURE(outcome, 1, "cell name '../../victim'");
    EXPECT(fs::is_regular_file(folder / "victim") && readText(folder / "victim") == "kept\n");
    EXPECT(!fs::exists(fs::path(kOut) / "victim.sp"));
    EXPECT(!simulated(folder));

    // with the default folders, the cell name ../../.. leads to the folder omber-char runs in
    fs::path root = runFolder("cell_at_root");
    fs::create_directories(root / "build" / "char" / "tt");
    fs::create_directories(root / "build" / "extracted");
    std::ofstream(root / "kept.txt") << "kept\n";
    fs::copy_file(kCaseFolder + "/cell_at_root.spice", root / "...spice");
    outcome = runProgram(root, {"--ngspice", kFakeNgspice, kCaseFolder + "/cell_at_root.char"});
    EXPECT_FAILURE(outcome, 1, "cell name '../../..'");
    EXPECT(fs::exists(root / "kept.txt") && fs::exists(root / "...spice"));
    EXPECT(!simulated(root));
}

void workLinkOutside() {
    // work/tt is a link to a folder outside the work folder
    fs::path folder = runFolder("work_link_outside");
    fs::create_directories(folder / "elsewhere" / "omber12t__inv_1");
    std::ofstream(folder / "elsewhere" / "omber12t__inv_1" / "kept.txt") << "kept\n";
    fs::create_directories(folder / "work");
    fs::create_directory_symlink("../elsewhere", folder / "work" / "tt");
    Outcome outcome = runProgram(folder, faked({kInverter}));
    EXPECT_FAILURE(outcome, 1, "work/tt leads outside work");
    EXPECT(fs::exists(folder / "elsewhere" / "omber12t__inv_1" / "kept.txt"));
    EXPECT(!simulated(folder));
}

void namesInPaths() {
    fs::path folder = runFolder("names_in_paths");
    Outcome outcome = runProgram(folder, faked({"--library", "../escaped", kInverter}));
    EXPECT_FAILURE(outcome, 2, "--library '../escaped'");
    outcome = runProgram(folder, faked({"--library", "", kInverter}));
    EXPECT_FAILURE(outcome, 2, "--library ''");
    outcome = runProgram(folder, faked({"--corner", "../escaped", "--process", "tt", kInverter}));
    EXPECT_FAILURE(outcome, 2, "--corner '../escaped'");
    EXPECT(!fs::exists(folder / "escaped__tt_025C_1v80.lib") && !fs::exists(folder / "escaped"));
    EXPECT(!simulated(folder));
}

void sameCellTwice() {
    // both runs would share one folder
    fs::path folder = runFolder("same_cell_twice");
    Outcome outcome = runProgram(folder, faked({"--jobs", "2", kInverter, kInverter}));
    EXPECT_FAILURE(outcome, 1, "omber12t__inv_1 is described twice");
    EXPECT(!simulated(folder));
}

// descriptions that crashed the parser
void colonFirst() {
    EXPECT_ERROR(parseCellSpec(fixture("colon_first.char"), "colon_first.char"),
                 "colon_first.char:5: a line must begin with a keyword");
    fs::path folder = runFolder("colon_first");
    EXPECT_FAILURE(runProgram(folder, faked({kCaseFolder + "/colon_first.char"})), 1,
                   "colon_first.char:5: a line must begin with a keyword");
}

std::string repeated(const std::string &text, int count) {
    std::string result;
    for (int k = 0; k < count; ++k) result += text;
    return result;
}

std::string nested(int depth) {
    std::string text = fixture("nested_function.char");
    text.replace(text.find("@OPEN@"), 6, repeated("(", depth));
    text.replace(text.find("@CLOSE@"), 7, repeated(")", depth));
    return text;
}

void nestedFunction() {
    EXPECT(parseCellSpec(nested(64), "nested_function.char").outputs().size() == 1);
    EXPECT_ERROR(parseCellSpec(nested(65), "nested_function.char"),
                 "nested_function.char:4: expression '((((((((((((((((((((((((((((((((((((((((...': "
                 "nested more than 64 levels deep at column 65");
    EXPECT(evaluate(repeated("!", 64) + "A", {{"A", 1}}) == 1);
    EXPECT_ERROR(evaluate(repeated("!", 65) + "A", {{"A", 1}}), "nested more than 64 levels deep");
    std::string mixed = repeated("!(", 32) + "A" + repeated(")", 32);
    EXPECT(evaluate(mixed, {{"A", 0}}) == 0);
    EXPECT_ERROR(evaluate("(" + mixed + ")", {{"A", 0}}), "nested more than 64 levels deep");

    fs::path folder = runFolder("nested_function");
    std::ofstream(folder / "nested.char") << nested(100000);
    EXPECT_FAILURE(runProgram(folder, faked({"nested.char"})), 1, "nested more than 64 levels deep");
}

// corner, supply and temperature
void cornerNames() {
    fs::path folder = runFolder("corner_names");
    EXPECT_FAILURE(runProgram(folder, faked({"--corner", "nokit", "--process", "tt", kInverter})), 2,
                   "--corner 'nokit' does not begin with the process tt");
    EXPECT_FAILURE(runProgram(folder, faked({"--corner", "ss", "--process", "tt", kInverter})), 2,
                   "--corner 'ss' does not begin with the process tt");
    EXPECT_FAILURE(runProgram(folder, faked({"--corner", "ttx", "--process", "tt", kInverter})), 2,
                   "--corner 'ttx' does not begin with the process tt");
    EXPECT_FAILURE(runProgram(folder, faked({"--corner", "tt_", "--process", "tt", kInverter})), 2,
                   "--corner 'tt_' does not begin with the process tt");
    EXPECT_FAILURE(runProgram(folder, faked({"--corner", "nokit", kInverter})), 2,
                   "--corner 'nokit' does not begin with one of the processes tt, ss, ff, sf, fs");
    EXPECT_FAILURE(runProgram(folder, faked({"--corner", "nokit_tt", kInverter})), 2,
                   "--corner 'nokit_tt' does not begin with one of the processes tt, ss, ff, sf, fs");
    EXPECT_FAILURE(runProgram(folder, faked({"--corner", "tt", "--process", "nokit", kInverter})), 2,
                   "--process 'nokit' is not one of tt, ss, ff, sf, fs");
    EXPECT(!fs::exists(folder / "lib"));
    EXPECT(!simulated(folder));

    // accepted names reach ngspice, which the fake leaves without output
    const std::vector<std::pair<std::vector<std::string>, std::string>> accepted = {
        {{"--corner", "tt_hot", "--process", "tt", "--temp", "100"}, "tt"},
        {{"--corner", "ss"}, "ss"},
        {{"--corner", "ff_cold", "--temp", "-40"}, "ff"},
    };
    for (const auto &[options, process] : accepted) {
        fs::path run = runFolder("corner_names_" + options[1]);
        std::vector<std::string> args = options;
        args.push_back(kInverter);
        EXPECT_FAILURE(runProgram(run, faked(args)), 1, "ends before 'omber-char done'");
        fs::path deck = run / "work" / options[1] / "omber12t__inv_1" / "omber12t__inv_1.sp";
        EXPECT(fs::exists(deck) && readText(deck).find("/corners/" + process + ".spice\n") != std::string::npos);
    }
}

void supplyAndTemperature() {
    fs::path folder = runFolder("supply_and_temperature");
    const std::vector<std::pair<std::vector<std::string>, std::string>> refused = {
        {{"--vdd", "nan"}, "--vdd takes a finite number, not nan"},
        {{"--vdd", "inf"}, "--vdd takes a finite number, not inf"},
        {{"--vdd", "-inf"}, "--vdd takes a finite number, not -inf"},
        {{"--vdd", "1e999"}, "--vdd takes a finite number, not 1e999"},
        {{"--vdd", "0"}, "--vdd must be above 0 V, not 0"},
        {{"--vdd", "-1.8"}, "--vdd must be above 0 V, not -1.8"},
        {{"--vdd", "1.8V"}, "--vdd takes a finite number, not 1.8V"},
        {{"--temp", "nan"}, "--temp takes a finite number, not nan"},
        {{"--temp", "inf"}, "--temp takes a finite number, not inf"},
        {{"--temp", "-273.15"}, "--temp must be above -273.15 C, not -273.15"},
        {{"--temp", "-300"}, "--temp must be above -273.15 C, not -300"},
        {{"--jobs", "nan"}, "--jobs takes a whole number from 1 to 2147483647, not nan"},
        {{"--jobs", "0"}, "--jobs takes a whole number from 1 to 2147483647, not 0"},
        {{"--jobs", "1.5"}, "--jobs takes a whole number from 1 to 2147483647, not 1.5"},
        {{"--jobs", "1e10"}, "--jobs takes a whole number from 1 to 2147483647, not 1e10"},
    };
    for (const auto &[option, message] : refused) {
        std::vector<std::string> args = option;
        args.push_back(kInverter);
        EXPECT_FAILURE(runProgram(folder, faked(args)), 2, message);
    }
    EXPECT(!simulated(folder));

    // just inside the limits
    for (const std::vector<std::string> &option :
         {std::vector<std::string>{"--vdd", "0.001"}, std::vector<std::string>{"--temp", "-273"}}) {
        fs::path run = runFolder("supply_and_temperature_inside");
        std::vector<std::string> args = option;
        args.push_back(kInverter);
        EXPECT_FAILURE(runProgram(run, faked(args)), 1, "ends before 'omber-char done'");
        EXPECT(simulated(run));
    }
}

void libraryNameExtremes() {
    EXPECT_EQ(libraryName("omber12t", {"tt", "tt", 1e20, 25}), std::string("omber12t__tt_025C_100000000000000000000v00"));
    EXPECT_EQ(libraryName("omber12t", {"tt", "tt", 1.8, 1e12}), std::string("omber12t__tt_1000000000000C_1v80"));
    EXPECT_EQ(libraryName("omber12t", {"tt", "tt", 1.8, -273}), std::string("omber12t__tt_n273C_1v80"));
    EXPECT_EQ(libraryName("omber12t", {"tt", "tt", 0.004, 24.5}), std::string("omber12t__tt_025C_0v00"));
    EXPECT_ERROR(libraryName("omber12t", {"tt", "tt", NAN, 25}), "no finite supply and temperature");
    EXPECT_ERROR(libraryName("omber12t", {"tt", "tt", 1.8, INFINITY}), "no finite supply and temperature");
}

// usage and progress
void help() {
    fs::path folder = runFolder("help");
    for (const char *flag : {"--help", "-h"}) {
        Outcome outcome = runProgram(folder, {flag});
        EXPECT_EQ(outcome.status, 0);
        EXPECT_EQ(outcome.errors, std::string(""));
        EXPECT(outcome.out.rfind("usage: omber-char ", 0) == 0);
        for (const char *shown : {"--corner NAME", "(default tt)", "--process", "(default the corner name up to any _TAG)",
                                  "(default 1.80)", "(default 25)", "(default omber12t)", "(default build/extracted)",
                                  "(default build/lef)", "(default build/char)", "(default build/lib)",
                                  "(default ngspice)", "(default 1)"})
            EXPECT(outcome.out.find(shown) != std::string::npos);
    }
    EXPECT_FAILURE(runProgram(folder, {"--bogus", kInverter}), 2, "unknown option --bogus");
    EXPECT_FAILURE(runProgram(folder, {}), 2, "no cell descriptions given");
    EXPECT_FAILURE(runProgram(folder, {"--vdd"}), 2, "--vdd needs a value");
    EXPECT(!simulated(folder));
}

void progress() {
    // the fake ngspice notes what omber-char had printed when the second run began
    fs::path folder = runFolder("progress");
    Outcome outcome = runProgram(folder, faked({"--jobs", "1", kInverter, kCaseFolder + "/progress_second.char"}));
    EXPECT_FAILURE(outcome, 1, "omber12t__inv_1: the ngspice output ends before 'omber-char done'");
    std::string trace = simulated(folder) ? readText(folder / "trace.txt") : "";
    size_t second = trace.find("deck progress_second.sp\n");
    EXPECT(trace.rfind("deck omber12t__inv_1.sp\n", 0) == 0 && second != std::string::npos);
    std::string printed = second == std::string::npos ? "" : trace.substr(second);
    EXPECT(std::regex_search(printed, std::regex("\nchar: omber12t__inv_1 tt [0-9]+\\.[0-9] s\n")));
    EXPECT(std::regex_search(outcome.out, std::regex("^char: omber12t__inv_1 tt [0-9]+\\.[0-9] s\n"
                                                     "char: progress_second tt [0-9]+\\.[0-9] s\n$")));
}

const check::Cases kCases = {
    {"char_parse_good", parseGood},
    {"char_parse_garbled", parseGarbled},
    {"char_parse_missing", parseMissing},
    {"char_parse_nan", parseNan},
    {"char_parse_unfinished", parseUnfinished},
    {"char_monotonic_load", monotonicLoad},
    {"char_monotonic_slew", monotonicSlew},
    {"char_monotonic_slack", monotonicSlack},
    {"char_lookup_off_grid", lookupOffGrid},
    {"char_slowest_side_state", slowestSideState},
    {"char_bisection_full", bisectionFull},
    {"char_bisection_short", bisectionShort},
    {"char_bisection_garbled", bisectionGarbled},
    {"char_published_rounding", publishedRounding},
    {"char_delay_point", delayPoint},
    {"char_window_too_short", windowTooShort},
    {"char_start_rail", startRail},
    {"char_unsettled", unsettled},
    {"char_input_energy_switches", inputEnergySwitches},
    {"char_capacitance_sign", capacitanceSign},
    {"char_leakage_state", leakageState},
    {"char_push_out", pushOut},
    {"char_setup_droop", setupDroop},
    {"char_hold_glitch", holdGlitch},
    {"char_pulse_descriptions", pulseDescriptions},
    {"char_pulse_bisection", pulseBisection},
    {"char_pulse_published", pulsePublished},
    {"char_pulse_liberty", pulseLiberty},
    {"char_committed_descriptions", committedDescriptions},
    {"char_constraint_descriptions", constraintDescriptions},
    {"char_constraint_grid", constraintGrid},
    {"char_constraint_tables", constraintTables},
    {"char_constraint_liberty", constraintLiberty},
    {"char_constraint_decks", constraintDecks},
    {"char_latch_outputs", latchOutputs},
    {"char_bad_descriptions", badDescriptions},
    {"char_pins_together", pinsTogether},
    {"char_one_edge_arcs", oneEdgeArcs},
    {"char_settled_outputs", settledOutputs},
    {"char_expressions", expressions},
    {"char_deck_settings", deckSettings},
    {"char_library_names", libraryNames},
    {"char_lef_area", lefArea},
    {"char_templates_once", templatesOnce},
    {"char_cell_outside_work", cellOutsideWork},
    {"char_work_link_outside", workLinkOutside},
    {"char_names_in_paths", namesInPaths},
    {"char_same_cell_twice", sameCellTwice},
    {"char_colon_first", colonFirst},
    {"char_nested_function", nestedFunction},
    {"char_corner_names", cornerNames},
    {"char_supply_and_temperature", supplyAndTemperature},
    {"char_library_name_extremes", libraryNameExtremes},
    {"char_help", help},
    {"char_progress", progress},
};

} // namespace

int main(int argc, char **argv) { return check::run(kCases, argc, argv, "char_tests"); }
