// Unit tests of the omber library, one named case per ctest entry
#include "arrange.hpp"
#include "check.hpp"
#include "expr.hpp"
#include "generate.hpp"
#include "layout.hpp"
#include "netlist.hpp"
#include "place.hpp"
#include "router.hpp"
#include "template.hpp"
#include "writers.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <random>
#include <set>
#include <sstream>
#include <string>
#include <typeinfo>
#include <unistd.h>
#include <vector>

using namespace omber;

namespace {

using check::expect;
using check::expectEqual;
using check::expectError;
using check::expectNear;

#define EXPECT_NEAR(actual, wanted) check::expectNear((actual), (wanted), #actual, __LINE__)

// fixtures
const std::string kSource = OMBER_SOURCE_DIR;

const Template &kit() {
    static const Template loaded = Template::load(kSource + "/template/omber12t.tmpl");
    return loaded;
}

double value(const std::string &text, double drive = 1) { return evaluate(text, {{"drive", drive}}); }

// Builds an li1-only router grid from a map drawn top row first. '#' is li1
// that routing may not use, and a letter is a one-node terminal of net a, b
// and so on.
RouteProblem fromMap(const std::vector<std::string> &map) {
    RouteProblem problem;
    problem.rows = static_cast<int>(map.size());
    problem.columns = static_cast<int>(map.front().size());
    problem.usable.assign(static_cast<size_t>(problem.rows) * problem.columns, false);
    problem.metalRow.assign(problem.rows, false);
    problem.accessRow.assign(problem.rows, false);
    problem.trackColumn.assign(problem.columns, false);
    for (int r = 0; r < problem.rows; ++r) {
        int j = problem.rows - 1 - r;
        for (int i = 0; i < problem.columns; ++i) {
            char c = map[r][i];
            problem.usable[j * problem.columns + i] = c != '#';
            if (c < 'a' || c > 'z') continue;
            size_t net = static_cast<size_t>(c - 'a');
            while (problem.nets.size() <= net) {
                RouteNet added;
                added.name = std::string(1, static_cast<char>('a' + problem.nets.size()));
                problem.nets.push_back(added);
            }
            problem.nets[net].terminals.push_back({{i, j}});
        }
    }
    return problem;
}

RouteProblem emptyGrid(int columns, int rows) {
    RouteProblem problem;
    problem.columns = columns;
    problem.rows = rows;
    problem.usable.assign(static_cast<size_t>(columns) * rows, false);
    for (int j = 1; j < rows - 1; ++j)
        for (int i = 1; i < columns - 1; ++i) problem.usable[j * columns + i] = true;
    problem.metalRow.assign(rows, false);
    problem.accessRow.assign(rows, false);
    problem.trackColumn.assign(columns, false);
    return problem;
}

RouteNet twoPointNet(const std::string &name, GridNode from, GridNode to) {
    RouteNet net;
    net.name = name;
    net.terminals = {{from}, {to}};
    return net;
}

// Nets run from the left edge to the right edge through one gap in an li1
// wall, with no met1. The gap is 2 * slots - 1 rows tall, so it holds exactly
// `slots` nets on rows two apart.
constexpr int kBandColumns = 21, kWallFirst = 8, kWallLast = 12;

RouteProblem bandProblem(int slots, int nets) {
    RouteProblem problem = emptyGrid(kBandColumns, 4 * (slots + 1) + 3);
    int middle = problem.rows / 2;
    int low = middle - (slots - 1), high = middle + (slots - 1);
    for (int j = 1; j < problem.rows - 1; ++j)
        for (int i = kWallFirst; i <= kWallLast; ++i)
            problem.usable[j * problem.columns + i] = j >= low && j <= high;
    int first = (problem.rows - 1 - 4 * (nets - 1)) / 2;
    for (int k = 0; k < nets; ++k)
        problem.nets.push_back(twoPointNet("net" + std::to_string(k), {1, first + 4 * k},
                                           {kBandColumns - 2, first + 4 * k}));
    return problem;
}

// Two li1 walls that nets can cross only on met1: `left` nets cross the left
// wall and `right` nets the right one. Every other row carries a met1 track and
// each net keeps to its own track, so nets on neighbouring tracks must stagger
// their vias.
constexpr int kWallsColumns = 27;
constexpr int kLeftWall[2] = {5, 7}, kRightWall[2] = {19, 21};

RouteProblem wallsProblem(int left, int right) {
    RouteProblem problem = emptyGrid(kWallsColumns, 2 * std::max(left, right) + 5);
    for (int j = 1; j < problem.rows - 1; ++j) {
        problem.metalRow[j] = j % 2 == 1;
        for (const int *wall : {kLeftWall, kRightWall})
            for (int i = wall[0]; i <= wall[1]; ++i) problem.usable[j * problem.columns + i] = false;
    }
    for (int k = 0; k < left; ++k)
        problem.nets.push_back(twoPointNet("left" + std::to_string(k), {1, 3 + 2 * k}, {11, 3 + 2 * k}));
    for (int k = 0; k < right; ++k)
        problem.nets.push_back(twoPointNet("right" + std::to_string(k), {15, 3 + 2 * k}, {25, 3 + 2 * k}));
    return problem;
}

int tracksAt(const RouteResult &result, int column) {
    std::vector<int> rows;
    for (const auto &net : result.nets)
        for (const auto &node : net.metal)
            if (node.i == column) rows.push_back(node.j);
    std::sort(rows.begin(), rows.end());
    return static_cast<int>(std::unique(rows.begin(), rows.end()) - rows.begin());
}

// Checks the spacing between every pair of nets: li1 nodes within one step in
// any direction, met1 within one column on a track, and vias within one column
// and two rows. On the 0.23 x 0.17 um grid two vias one column and one track
// apart leave 0.18 um between the mcons (mcon.2 wants 0.19) and 0.11 um
// between the met1 pads (m1.2 wants 0.14), while two columns clear both.
void expectNoShort(const RouteResult &result, int line) {
    auto liClose = [](const GridNode &a, const GridNode &b) { return std::abs(a.i - b.i) <= 1 && std::abs(a.j - b.j) <= 1; };
    auto metalClose = [](const GridNode &a, const GridNode &b) { return a.j == b.j && std::abs(a.i - b.i) <= 1; };
    auto viaClose = [](const GridNode &a, const GridNode &b) { return std::abs(a.i - b.i) <= 1 && std::abs(a.j - b.j) <= 2; };
    auto clash = [](const std::vector<GridNode> &first, const std::vector<GridNode> &second, auto &&close) {
        for (const auto &x : first)
            for (const auto &y : second)
                if (close(x, y)) return true;
        return false;
    };
    for (size_t a = 0; a < result.nets.size(); ++a)
        for (size_t b = a + 1; b < result.nets.size(); ++b) {
            const NetRoute &first = result.nets[a], &second = result.nets[b];
            std::string pair = " between nets " + std::to_string(a) + " and " + std::to_string(b);
            expect(!clash(first.li, second.li, liClose), "li1 short" + pair, line);
            expect(!clash(first.metal, second.metal, metalClose), "met1 short" + pair, line);
            expect(!clash(first.vias, second.vias, viaClose), "via short" + pair, line);
        }
}

// expression evaluator
void exprPrecedence() {
    EXPECT_NEAR(value("2 + 3 * 4"), 14);
    EXPECT_NEAR(value("(2 + 3) * 4"), 20);
    EXPECT_NEAR(value("10 - 4 - 3"), 3);
    EXPECT_NEAR(value("12 / 2 / 3"), 2);
    EXPECT_NEAR(value("1 + 2 * 3 - 4 / 2"), 5);
    EXPECT_NEAR(value("2 * (3 + 4) / 7"), 2);
    EXPECT_NEAR(value("0.65 * drive", 3), 1.95);
    EXPECT_NEAR(value("1 + DRIVE * 2", 2), 5);
    EXPECT_NEAR(value("420n"), 0.42);
    EXPECT_NEAR(value("0.42u"), 0.42);
    EXPECT_NEAR(value("1.5e-1"), 0.15);
}

void exprUnaryMinus() {
    EXPECT_NEAR(value("-2 * 3"), -6);
    EXPECT_NEAR(value("2 * -3"), -6);
    EXPECT_NEAR(value("-2 * -3"), 6);
    EXPECT_NEAR(value("-(2 + 3)"), -5);
    EXPECT_NEAR(value("-2 + 5"), 3);
    EXPECT_NEAR(value("3 - -2"), 5);
    EXPECT_NEAR(value("--4"), 4);
    EXPECT_NEAR(value("+-4"), -4);
    EXPECT_NEAR(value("-drive / 2", 3), -1.5);
}

void exprFunctions() {
    EXPECT_NEAR(value("min(3, 2)"), 2);
    EXPECT_NEAR(value("min(2, 3)"), 2);
    EXPECT_NEAR(value("max(-1, -4)"), -1);
    EXPECT_NEAR(value("max(-4, -1)"), -1);
    EXPECT_NEAR(value("ceil(1.2)"), 2);
    EXPECT_NEAR(value("ceil(-1.2)"), -1);
    EXPECT_NEAR(value("ceil(2)"), 2);
    EXPECT_NEAR(value("floor(1.8)"), 1);
    EXPECT_NEAR(value("floor(-1.2)"), -2);
    EXPECT_NEAR(value("round(2.4)"), 2);
    EXPECT_NEAR(value("round(2.5)"), 3);
    EXPECT_NEAR(value("round(-2.4)"), -2);
    EXPECT_NEAR(value("MAX(1, 2)"), 2);
    EXPECT_NEAR(value("2 * max(1, 3) + 1"), 7);
    EXPECT_NEAR(value("-min(1, 2)"), -1);
    EXPECT_NEAR(value("max(min(1, 2), ceil(0.5 * drive))", 3), 2);
    EXPECT_NEAR(value("round(0.65 * drive / 0.005) * 0.005", 1.3), 0.845);
}

void exprErrors() {
    EXPECT_ERROR(value("0.65 * drv"), "unknown parameter drv");
    EXPECT_ERROR(value("sqrt(4)"), "unknown function sqrt");
    EXPECT_ERROR(value("1 / 0"), "division by zero");
    EXPECT_ERROR(value("1 / (drive - 2)", 2), "division by zero");
    EXPECT_ERROR(value("1 / -0"), "division by zero");
    EXPECT_ERROR(value("max(1)"), "max takes 2 arguments");
    EXPECT_ERROR(value("round(1, 2)"), "round takes 1 arguments");
    EXPECT_ERROR(value("2 +"), "expression ends early");
    EXPECT_ERROR(value("(2 + 3"), "missing ')'");
    EXPECT_ERROR(value("2 3"), "unexpected '3'");
    EXPECT_ERROR(value("1..2"), "bad number");
    EXPECT_ERROR(value("3p"), "unknown unit suffix");
    EXPECT_ERROR(value(""), "expression ends early");
}

// stod reports a number out of the double range with its own exception
void exprNumberRange() {
    EXPECT_ERROR(value("1e999"), "1e999");
    EXPECT_ERROR(value("2 * 1e-400"), "1e-400");
}

// router: a band that holds exactly N nets, then N + 1
constexpr int kSlots = 4;

void routeBandFits() {
    RouteProblem problem = bandProblem(kSlots, kSlots);
    int open = 0;
    for (int j = 0; j < problem.rows; ++j) open += problem.usable[j * problem.columns + kWallFirst] ? 1 : 0;
    EXPECT_EQ(open, 2 * kSlots - 1);

    RouteResult result = route(problem);
    EXPECT(result.opens.empty());
    EXPECT_EQ(result.nets.size(), static_cast<size_t>(kSlots));
    for (const auto &net : result.nets) EXPECT(net.routed);
    expectNoShort(result, __LINE__);
}

void routeBandTooTight() {
    RouteProblem problem = bandProblem(kSlots, kSlots + 1);
    RouteResult result = route(problem);
    EXPECT(!result.opens.empty());
    EXPECT(result.rounds <= problem.maxRounds);
    size_t routed = 0;
    for (const auto &net : result.nets) routed += net.routed ? 1 : 0;
    EXPECT(routed <= static_cast<size_t>(kSlots));
    EXPECT_EQ(routed + result.opens.size(), result.nets.size());
    expectNoShort(result, __LINE__);
}

// Five nets through a gap for four never settle. The router stops once
// stallRounds rounds in a row have not beaten the fewest conflicts so far.
void routeStopsWithoutProgress() {
    RouteProblem problem = bandProblem(kSlots, kSlots + 1);
    RouteResult result = route(problem);
    EXPECT_EQ(result.stop, std::string("no progress"));
    EXPECT(result.rounds < problem.maxRounds);
    EXPECT_EQ(result.conflicts.size(), static_cast<size_t>(result.rounds + 1));
    auto fewest = std::min_element(result.conflicts.begin(), result.conflicts.end());
    int bestRound = static_cast<int>(fewest - result.conflicts.begin());
    EXPECT(*fewest > 0);
    EXPECT_EQ(result.rounds, bestRound + problem.stallRounds);
    EXPECT(!result.opens.empty());
    expectNoShort(result, __LINE__);

    // one round more of patience, and a round limit just short of the stop
    problem.stallRounds += 1;
    RouteResult patient = route(problem);
    EXPECT_EQ(patient.stop, std::string("no progress"));
    EXPECT_EQ(patient.rounds, result.rounds + 1);
    problem.stallRounds -= 1;
    problem.maxRounds = result.rounds - 1;
    RouteResult limited = route(problem);
    EXPECT_EQ(limited.stop, std::string("round limit"));
    EXPECT_EQ(limited.rounds, result.rounds - 1);
}

// Long nets get a met1 track before routing: one just at the span limit does,
// one a column short does not, and no column holds more than half the budget.
void routeReservedTracks() {
    RouteProblem problem = emptyGrid(41, 15);
    for (int j = 1; j < problem.rows - 1; ++j) problem.metalRow[j] = j % 2 == 1;
    problem.metalBudget = 4;
    problem.longSpan = 20;
    problem.nets.push_back(twoPointNet("short", {10, 3}, {29, 3}));      // span 19
    problem.nets.push_back(twoPointNet("limit", {5, 6}, {25, 6}));       // span 20
    problem.nets.push_back(twoPointNet("longest", {2, 9}, {38, 9}));     // span 36
    problem.nets.push_back(twoPointNet("third", {8, 12}, {28, 12}));     // span 20, after limit, no room left
    RouteResult result = route(problem);
    EXPECT(result.opens.empty());
    EXPECT_EQ(result.nets[0].reservedRow, -1);
    EXPECT(result.nets[1].reservedRow >= 0);
    EXPECT(result.nets[2].reservedRow >= 0);
    EXPECT_EQ(result.nets[3].reservedRow, -1);
    EXPECT(result.nets[1].reservedRow != result.nets[2].reservedRow);
    expectNoShort(result, __LINE__);

    // the same nets in the other order reserve the same tracks
    std::swap(problem.nets[1], problem.nets[2]);
    RouteResult swapped = route(problem);
    EXPECT_EQ(swapped.nets[2].reservedRow, result.nets[1].reservedRow);
    EXPECT_EQ(swapped.nets[1].reservedRow, result.nets[2].reservedRow);
    EXPECT_EQ(swapped.nets[3].reservedRow, -1);
}

// Rip-up cases, each with the number of rounds R that negotiation needs
// under the default limit. Stopped after R - 1 rounds, a net must stay open.
struct RipCase {
    int rounds;
    std::vector<std::string> map;
};

const std::vector<RipCase> kRipCases = {
    // R = 3
    {3,
     {"###########",
      "#.#.......#",
      "####..#...#",
      "#...b..a..#",
      "#.#.......#",
      "#.........#",
      "#........##",
      "#...#b....#",
      "#..a......#",
      "###########"}},
    // R = 10
    {10,
     {"###########",
      "##........#",
      "#b........#",
      "#...a...#.#",
      "#...#...#.#",
      "#.........#",
      "#.a...#...#",
      "#.##..b.#.#",
      "###########"}},
    // R = 17, the two nets swap sides so one must go round the other
    {17,
     {"###########",
      "#.........#",
      "#.....#.#.#",
      "#...b.a...#",
      "#......#..#",
      "#.........#",
      "##........#",
      "#.#.a.b...#",
      "###########"}},
};

void routeRipUp() {
    for (const auto &ripCase : kRipCases) {
        RouteProblem problem = fromMap(ripCase.map);
        RouteResult unlimited = route(problem);
        EXPECT_EQ(unlimited.rounds, ripCase.rounds);
        EXPECT_EQ(unlimited.stop, std::string("routed"));
        EXPECT(unlimited.opens.empty());
        expectNoShort(unlimited, __LINE__);

        problem.maxRounds = ripCase.rounds;
        RouteResult enough = route(problem);
        EXPECT_EQ(enough.rounds, ripCase.rounds);
        EXPECT(enough.opens.empty());
        expectNoShort(enough, __LINE__);

        problem.maxRounds = ripCase.rounds - 1;
        RouteResult tight = route(problem);
        EXPECT_EQ(tight.rounds, ripCase.rounds - 1);
        EXPECT(!tight.opens.empty());
        expectNoShort(tight, __LINE__);
    }
}

// met1 budget: seven tracks over one wall is one past the budget of six
void met1Budget() {
    int budget = static_cast<int>(kit().um("met1.budget"));
    EXPECT_EQ(budget, 6);
    struct Walls {
        int left, right;
    };
    for (Walls walls : {Walls{7, 5}, Walls{5, 7}, Walls{6, 4}, Walls{4, 6}, Walls{6, 6}}) {
        std::string name = "walls " + std::to_string(walls.left) + " and " + std::to_string(walls.right);
        RouteResult result = route(wallsProblem(walls.left, walls.right));
        int most = std::max(walls.left, walls.right);
        expect(result.opens.empty(), name + ": every net routes", __LINE__);
        expectNoShort(result, __LINE__);
        expectEqual(tracksAt(result, (kLeftWall[0] + kLeftWall[1]) / 2), walls.left, name + ": left wall tracks",
                    __LINE__);
        expectEqual(tracksAt(result, (kRightWall[0] + kRightWall[1]) / 2), walls.right,
                    name + ": right wall tracks", __LINE__);
        expectEqual(result.metalTracksMax, most, name + ": metalTracksMax", __LINE__);
        expectEqual(tracksAt(result, result.metalTracksColumn), most, name + ": tracks at metalTracksColumn",
                    __LINE__);
        int widest = 0;
        for (int i = 0; i < kWallsColumns; ++i) widest = std::max(widest, tracksAt(result, i));
        expectEqual(widest, most, name + ": most tracks at any column", __LINE__);
        if (walls.left != walls.right) {
            bool onLeft = result.metalTracksColumn < kWallsColumns / 2;
            expect(onLeft == (walls.left > walls.right), name + ": metalTracksColumn is at the fuller wall", __LINE__);
        }

        Generated generated;
        generated.layout.cell = "walls";
        generated.layout.routing = result;
        generated.layout.metalBudget = budget;
        std::string report = routeReport(generated);
        bool over = most > budget;
        expect((report.find("over_budget") != std::string::npos) == over,
               name + ": over_budget line " + (over ? "missing" : "present") + " in\n" + report, __LINE__);
        expect(report.find("met1_tracks " + std::to_string(most) + "\n") != std::string::npos,
               name + ": met1_tracks line in\n" + report, __LINE__);
        if (over) {
            std::string line = "over_budget met1 " + std::to_string(most) + " tracks at column " +
                               std::to_string(result.metalTracksColumn) + "\n";
            expect(report.find(line) != std::string::npos, name + ": '" + line + "' in\n" + report, __LINE__);
        }
    }
}

// placement of an L = 0.35 um gate between two short gates
void longGateColumns() {
    Cell cell = readNetlist(kSource + "/tests/cases/long_gate.sp", 1, kit());
    Placement placement = place(cell, kit());

    for (const auto &stack : placement.contacts)
        expect(stack.position % 2 == 0,
               "contact of " + stack.net + " at half pitch " + std::to_string(stack.position) + " is off the grid",
               __LINE__);
    for (const auto &column : placement.columns) {
        EXPECT_EQ((column.position - column.span) % 2, 0);
        EXPECT_EQ((column.position + column.span) % 2, 0);
    }

    EXPECT_EQ(placement.columns.size(), static_cast<size_t>(3));
    if (placement.columns.size() != 3) return;
    const Column &left = placement.columns[0], &middle = placement.columns[1], &right = placement.columns[2];
    EXPECT_EQ(middle.gate, std::string("B"));
    EXPECT_EQ(middle.span, 2);
    EXPECT(middle.p >= 0 && placement.fingers[middle.p].model == "pfet_01v8_lvt");
    EXPECT_EQ(left.span, 1);
    EXPECT_EQ(right.span, 1);

    int centre = middle.position;
    EXPECT_EQ(left.position, centre - 3);
    EXPECT_EQ(right.position, centre + 3);
    auto contactAt = [&](char row, int position) {
        return std::any_of(placement.contacts.begin(), placement.contacts.end(), [&](const ContactStack &stack) {
            return stack.row == row && stack.position == position;
        });
    };
    EXPECT(contactAt('n', centre - 4));
    EXPECT(contactAt('n', centre + 4));
    EXPECT(contactAt('p', centre - 2));
    EXPECT(contactAt('p', centre + 2));
    EXPECT_EQ(placement.widthHalfPitches, centre + 6);
    EXPECT_EQ(placement.sites(), 6);
}

Cell oneGate(const std::string &model, const std::string &length) {
    std::string text = ".subckt one A Y VPWR VGND\n"
                       "XMN0 Y A VGND VGND sky130_fd_pr__" + model + " w=0.42 l=" + length + "\n"
                       "XMP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
                       ".ends\n";
    return parseNetlist(text, "one", 1, kit());
}

int nSpan(const std::string &length) {
    Cell cell = oneGate("nfet_01v8", length);
    for (const auto &finger : foldDevices(cell, kit()))
        if (finger.row == 'n') return finger.span;
    return 0;
}

void longGateThreshold() {
    EXPECT_EQ(nSpan("0.15"), 1);
    EXPECT_EQ(nSpan("0.35"), 2);
    EXPECT_EQ(nSpan("0.36"), 2);
}

// A contact centre sits one half pitch (0.23 um) from a short gate's centre.
// With a 0.17 um licon that leaves 0.145 - L/2 to the gate, under the 0.055 um
// of licon.11 once L passes 0.18 um, so such a gate needs the double column or
// a clear error.
void midLengthGateColumn() {
    Cell cell = oneGate("nfet_01v8", "0.2");
    try {
        Placement placement = place(cell, kit());
        for (const auto &column : placement.columns)
            if (column.gate == "A" && column.span == 2) return;
        build(cell, placement, kit(), Options{});
        expect(false, "a gate of L = 0.2 um is drawn in a 0.46 um column", __LINE__);
    } catch (const Error &) {
    }
}

// inverter at drive 1
void inverterDrive1() {
    Cell cell = readNetlist(kSource + "/cells/inv.sp", 1, kit());
    EXPECT_EQ(cell.name, std::string("omber12t__inv_1"));
    Placement placement = place(cell, kit());
    Options options;
    options.maxRounds = static_cast<int>(kit().um("route.rounds"));
    Layout layout = build(cell, placement, kit(), options);
    EXPECT_EQ(layout.sites, 3);
    EXPECT_EQ(layout.width, 3 * kit().units("site.width"));
    EXPECT(layout.routing.opens.empty());
    EXPECT_EQ(layout.routing.nets.size(), static_cast<size_t>(4));
    for (const auto &net : layout.routing.nets) EXPECT(net.routed);
    for (const auto &port : cell.ports)
        EXPECT(std::any_of(layout.labels.begin(), layout.labels.end(),
                           [&](const Label &label) { return label.net == port; }));

    Placement again = place(cell, kit());
    Layout second = build(cell, again, kit(), options);
    EXPECT(magText(layout, kit()) == magText(second, kit()));
    Generated first, repeated;
    first.layout = layout;
    repeated.layout = second;
    EXPECT(routeReport(first) == routeReport(repeated));
}

// The TG MUX2 at drive 1 leaves a net open at its first width whatever the
// seed, and routes once generate() adds an empty column.
void retryRemovesOpen() {
    Cell cell = readNetlist(kSource + "/tests/cases/generator/gmux2.sp", 1, kit());
    Options options;
    Retries one;
    one.seeds = 1;
    one.widths = 1;
    Generated first = generate(cell, kit(), options, one);
    EXPECT(!first.layout.routing.opens.empty());
    EXPECT_EQ(first.placements, 1);
    EXPECT_EQ(first.widths, 1);

    Retries seedsOnly;
    seedsOnly.widths = 1;
    Generated seeds = generate(cell, kit(), options, seedsOnly);
    EXPECT(!seeds.layout.routing.opens.empty());
    EXPECT_EQ(seeds.placements, seedsOnly.seeds);

    Generated retried = generate(cell, kit(), options);
    EXPECT(retried.clean());
    EXPECT_EQ(retried.widths, 2);
    EXPECT(retried.placements > seedsOnly.seeds);
    EXPECT(retried.layout.sites > first.layout.sites);
    EXPECT(retried.lowerBound > 0 && retried.lowerBound <= retried.layout.sites);

    Retries none;
    none.seeds = 0;
    EXPECT_ERROR(generate(cell, kit(), options, none), "at least one seed");
}

// The latch needs two diffusion breaks in each row. Placed so that the n and p
// breaks fall on the same two boundaries, it takes 7 columns, 2 edge sites and
// 2 sites for each break. Counting a boundary that breaks in both rows twice
// gave an order with three break boundaries and 15 sites.
void latchBreakBoundaries() {
    Cell cell = readNetlist(kSource + "/cells/cfglatch.sp", 1, kit());
    Placement placement = place(cell, kit());
    EXPECT_EQ(placement.columns.size(), static_cast<size_t>(7));
    int boundaries = 0;
    for (size_t c = 1; c < placement.columns.size(); ++c)
        if (placement.columns[c].position - placement.columns[c - 1].position > 2) ++boundaries;
    EXPECT_EQ(boundaries, 2);
    EXPECT_EQ(placement.sites(), 13);
}

// D reaches only diffusion, so without *.PININFO it would be labelled an output
void latchPortDirections() {
    Cell cell = readNetlist(kSource + "/cells/cfglatch.sp", 1, kit());
    Placement placement = place(cell, kit());
    Options options;
    options.maxRounds = static_cast<int>(kit().um("route.rounds"));
    Layout layout = build(cell, placement, kit(), options);
    std::map<std::string, std::string> wanted = {
        {"D", "input"}, {"GATE", "input"}, {"Q", "output"}, {"Q_N", "output"}};
    for (const auto &[port, direction] : wanted) {
        auto label = std::find_if(layout.labels.begin(), layout.labels.end(),
                                  [&](const Label &item) { return item.net == port; });
        EXPECT(label != layout.labels.end());
        if (label != layout.labels.end()) EXPECT_EQ(label->direction, direction);
    }
}

// poly pads and bars
void polyGapAtLimit() {
    Coord space = kit().units("poly.space");
    Rect pad{0, 0, 66, 50};
    std::vector<NetShape> right = {{{66 + space, 0, 200, 50}, "B"}};
    std::vector<NetShape> tooClose = {{{66 + space - 1, 0, 200, 50}, "B"}};
    EXPECT(keepsSpace(pad, "A", right, space));
    EXPECT(!keepsSpace(pad, "A", tooClose, space));
    EXPECT(keepsSpace(pad, "B", tooClose, space));

    // both orders, and a corner that is short on both axes
    Rect above{0, 50 + space, 66, 120}, corner{66 + space - 1, 50 + space - 1, 200, 200};
    EXPECT_EQ(boxGap(pad, above), space);
    EXPECT_EQ(boxGap(above, pad), space);
    EXPECT_EQ(boxGap(pad, corner), space - 1);
    EXPECT_EQ(boxGap(corner, pad), space - 1);
    EXPECT(boxGap(pad, pad) < 0);
}

// Every pad and bar keeps poly.2 from those of other nets, and two pads of
// one net closer than poly.2 are joined by a bar. Returns the number of bars.
size_t checkPads(const std::string &netlist, double drive) {
    Coord space = kit().units("poly.space");
    Coord dx = toUnits(kit().um("gate.pitch") / 2);
    Coord halfX = kit().units("licon.size") / 2 + kit().units("licon.enc_poly_end");
    Coord halfY = kit().units("licon.size") / 2 + kit().units("licon.enc_poly");
    Cell cell = readNetlist(netlist, drive, kit());
    Placement placement = place(cell, kit());
    Layout layout = build(cell, placement, kit(), Options{});

    // one pad a column, two in a split column with the n pad below the p pad
    std::vector<std::string> rows(placement.columns.size());
    std::vector<Coord> heights(placement.columns.size() * 2, -1);
    for (const auto &contact : placement.polyContacts) {
        rows.at(contact.column) += contact.row;
        heights.at(contact.column * 2 + (contact.row == 'p')) = contact.y;
    }
    for (size_t c = 0; c < placement.columns.size(); ++c) {
        const Column &column = placement.columns[c];
        EXPECT_EQ(rows[c], std::string(column.split ? "np" : "b"));
        if (column.split) EXPECT(heights[c * 2] < heights[c * 2 + 1]);
    }

    std::vector<NetShape> pads, shapes;
    for (const auto &contact : placement.polyContacts) {
        Coord x = placement.columns[contact.column].position * dx;
        pads.push_back({{x - halfX, contact.y - halfY, x + halfX, contact.y + halfY}, contact.net});
    }
    shapes = pads;
    for (const auto &bar : placement.polyBars) shapes.push_back({{bar.x1, bar.y1, bar.x2, bar.y2}, bar.net});
    for (const auto &shape : shapes) EXPECT(keepsSpace(shape.box, shape.net, shapes, space));

    for (size_t a = 0; a < pads.size(); ++a)
        for (size_t b = a + 1; b < pads.size(); ++b) {
            if (pads[a].net != pads[b].net || boxGap(pads[a].box, pads[b].box) >= space) continue;
            Rect joined{std::min(pads[a].box.x1, pads[b].box.x1), std::min(pads[a].box.y1, pads[b].box.y1),
                        std::max(pads[a].box.x2, pads[b].box.x2), std::max(pads[a].box.y2, pads[b].box.y2)};
            EXPECT(std::any_of(placement.polyBars.begin(), placement.polyBars.end(), [&](const PolyBar &bar) {
                return bar.x1 == joined.x1 && bar.y1 == joined.y1 && bar.x2 == joined.x2 && bar.y2 == joined.y2;
            }));
        }

    // li1 over the pads: closer than li.3 only where one net's pads share a height
    Coord liSpace = kit().units("li1.space");
    Coord liHalfX = kit().units("licon.size") / 2 + kit().units("li1.enc_licon_end");
    Coord liHalfY = kit().units("li1.width") / 2;
    for (size_t a = 0; a < placement.polyContacts.size(); ++a)
        for (size_t b = a + 1; b < placement.polyContacts.size(); ++b) {
            const PolyContact &first = placement.polyContacts[a], &second = placement.polyContacts[b];
            Coord xa = placement.columns[first.column].position * dx, xb = placement.columns[second.column].position * dx;
            Rect la{xa - liHalfX, first.y - liHalfY, xa + liHalfX, first.y + liHalfY};
            Rect lb{xb - liHalfX, second.y - liHalfY, xb + liHalfX, second.y + liHalfY};
            if (boxGap(la, lb) >= liSpace) continue;
            EXPECT_EQ(first.net, second.net);
            EXPECT_EQ(first.y, second.y);

            // and li1 on the node between them
            Coord dy = toUnits(kit().um("met1.pitch") / 2);
            GridNode between{(placement.columns[first.column].position + placement.columns[second.column].position) / 2,
                             static_cast<int>(first.y / dy)};
            auto name = std::find(layout.routeNets.begin(), layout.routeNets.end(), first.net);
            EXPECT(name != layout.routeNets.end());
            if (name == layout.routeNets.end()) continue;
            const auto &li = layout.routing.nets[name - layout.routeNets.begin()].li;
            EXPECT(std::find(li.begin(), li.end(), between) != li.end());
        }
    return placement.polyBars.size();
}

// A NAND2 folded at drives 2 and 4 pairs the pads of A and B in neighbouring
// columns. Without the check a bar came 0.13 um from the next column's pad.
void foldedPolyBars() {
    size_t bars = 0;
    for (double drive : {2.0, 4.0}) bars += checkPads(kSource + "/tests/cases/folded_nand2.sp", drive);
    EXPECT(bars > 0);
}

// In the XOR2 at drive 2 the wide inverters leave four heights at the A gate
// after B, and B taking the centre left none for A. The search moves B.
void padSearchBacktracks() {
    checkPads(kSource + "/tests/cases/generator/gxor2.sp", 2);
}

// At drive 4 two A pads two columns apart came one grid row apart, their li1
// 0.13 um apart against li.3. One net's pads that close share a height and a
// li1 bridge.
void padLiBridges() {
    checkPads(kSource + "/tests/cases/generator/gxor2.sp", 4);
}

// a licon.14 that leaves no height for a contact
void padNoRoom() {
    Template narrow = kit();
    narrow.values["licon.poly_space_diff"] = "1.0";
    Cell cell = readNetlist(kSource + "/tests/cases/folded_nand2.sp", 1, narrow);
    Placement placement = place(cell, narrow);
    EXPECT_ERROR(build(cell, placement, narrow, Options{}), "no room for the poly contact of");
}

std::map<std::string, int> fingerCounts(const Cell &cell, const std::vector<Finger> &fingers) {
    std::map<std::string, int> counts;
    for (const auto &finger : fingers) ++counts[cell.devices.at(finger.device).name];
    return counts;
}

// In gdraw08 and gdraw17 at drive 2 the fewest fingers fill both rows so far
// that the channel holds two pad heights 0.17 um apart, where neighbouring
// pads of different nets need three rows (0.51 um). Place folds the p devices
// of 1.4 and 1.46 um into two fingers each, and every pad then has a height.
// At drive 1 nothing is folded again.
void padRoomAfterFolding() {
    struct Case {
        std::string family;
        std::map<std::string, int> atDrive2;
    };
    std::vector<Case> cases = {
        {"gdraw08", {{"XN0", 2}, {"XN1", 2}, {"XP0", 2}, {"XP1", 2}, {"XNO", 1}, {"XPO", 1}}},
        {"gdraw17", {{"XN0", 2}, {"XN1", 2}, {"XN2", 2}, {"XN3", 2}, {"XN4", 2},
                     {"XP0", 2}, {"XP1", 2}, {"XP2", 2}, {"XP3", 2}, {"XP4", 2}}},
    };
    for (const auto &item : cases) {
        std::string path = kSource + "/tests/cases/generator/" + item.family + ".sp";
        checkPads(path, 2);
        Cell cell = readNetlist(path, 2, kit());
        Placement placement = place(cell, kit());
        EXPECT_EQ(padFailure(cell, placement, kit(), 0, std::numeric_limits<size_t>::max(), true), -1);
        auto counts = fingerCounts(cell, placement.fingers);
        for (const auto &[device, count] : item.atDrive2) expectEqual(counts[device], count, item.family + " " + device, __LINE__);
        size_t refolded = 0;
        for (const auto &note : cell.notes) refolded += note.find("to leave room for the poly contacts") != std::string::npos;
        EXPECT_EQ(refolded, item.family == "gdraw08" ? static_cast<size_t>(2) : static_cast<size_t>(5));

        Cell small = readNetlist(path, 1, kit());
        Placement first = place(small, kit());
        for (const auto &[device, count] : fingerCounts(small, first.fingers))
            expectEqual(count, 1, item.family + " at drive 1: " + device, __LINE__);
        EXPECT(small.notes.empty());
    }
}

// A NAND2 of one finger a device, with A and B in neighbouring columns. With
// n fingers of 0.845 um and p fingers of 1.32 um the channel holds heights
// from 1.53 um, licon.14 (0.19 um) above the n diffusion, to 2.04 um, 0.235 um
// below the p diffusion: exactly the three rows that the two pads need, so
// nothing folds again. 5 nm more on either side leaves two rows, and a device
// takes a second finger.
Cell limitNand(const std::string &wn, const std::string &wp) {
    std::string text = ".subckt limitnand A B Y VPWR VGND\n"
                       "XN0 Y A n1 VGND sky130_fd_pr__nfet_01v8 w=" + wn + " l=0.15\n"
                       "XN1 n1 B VGND VGND sky130_fd_pr__nfet_01v8 w=" + wn + " l=0.15\n"
                       "XP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=" + wp + " l=0.15\n"
                       "XP1 Y B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=" + wp + " l=0.15\n"
                       ".ends\n";
    return parseNetlist(text, "limitnand", 1, kit());
}

void padRoomAtLimit() {
    Cell cell = limitNand("0.845", "1.32");
    Placement placement = place(cell, kit());
    EXPECT_EQ(placement.fingers.size(), static_cast<size_t>(4));
    EXPECT(cell.notes.empty());
    Layout layout = build(cell, placement, kit(), Options{});
    std::set<Coord> heights;
    for (const auto &contact : placement.polyContacts) heights.insert(contact.y);
    EXPECT(heights == (std::set<Coord>{toUnits(1.53), toUnits(2.04)}));

    for (auto [wn, wp] : {std::pair{"0.85", "1.32"}, std::pair{"0.845", "1.325"}}) {
        std::string name = std::string("n ") + wn + " um, p " + wp + " um";
        Cell past = limitNand(wn, wp);

        // one finger a device would fit the rows
        Cell plain = past;
        expectEqual(foldDevices(plain, kit()).size(), static_cast<size_t>(4), name + ": fewest fingers", __LINE__);

        Placement refolded = place(past, kit());
        expect(refolded.fingers.size() > 4, name + ": a device takes another finger", __LINE__);
        expectEqual(padFailure(past, refolded, kit(), 0, std::numeric_limits<size_t>::max(), true), -1,
                    name + ": pad failure", __LINE__);
        size_t refolds = 0, uneven = 0;
        for (const auto &note : past.notes) {
            refolds += note.find("to leave room for the poly contacts") != std::string::npos;
            uneven += note.find("drawn as 2 fingers of 0.665") != std::string::npos;
        }
        expectEqual(refolds, static_cast<size_t>(2), name + ": devices folded again", __LINE__);

        // 1.325 um does not split evenly on the 5 nm grid, so it is drawn as 1.33 um
        expectEqual(uneven, std::string(wp) == "1.325" ? static_cast<size_t>(2) : static_cast<size_t>(0),
                    name + ": uneven fingers", __LINE__);
        build(past, refolded, kit(), Options{});
    }
}

// The finger with the least room between its diffusion and the channel centre
// folds first. Rooms are 2.5 um less W for an n finger and 3.19 um less W for
// a p finger, in 5 nm units, so n 1.0 and p 1.345 um tie at 0.25 um.
struct FoldFinger {
    char row;
    double w;
    std::string gate;
    int column;
};

std::pair<Cell, Placement> foldPlacement(const std::vector<FoldFinger> &items, int columns) {
    Cell cell;
    cell.name = "foldcase";
    Placement placement;
    placement.columns.resize(columns);
    for (int c = 0; c < columns; ++c) placement.columns[c].position = 3 + 2 * c;
    for (const auto &item : items) {
        Device device;
        device.name = "X" + std::to_string(cell.devices.size());
        device.polarity = item.row;
        device.model = item.row == 'n' ? "nfet_01v8" : "pfet_01v8_hvt";
        device.w = item.w;
        device.l = 0.15;
        device.gate = item.gate;
        Finger finger;
        finger.row = item.row;
        finger.w = toUnits(item.w);
        finger.l = toUnits(0.15);
        finger.device = static_cast<int>(cell.devices.size());
        finger.gate = item.gate;
        finger.model = device.model;
        cell.devices.push_back(device);
        Column &column = placement.columns.at(item.column);
        column.gate = item.gate;
        (item.row == 'n' ? column.n : column.p) = static_cast<int>(placement.fingers.size());
        placement.fingers.push_back(finger);
    }
    return {cell, placement};
}

int chosenName(const std::vector<FoldFinger> &items, int columns, size_t failed) {
    auto [cell, placement] = foldPlacement(items, columns);
    return deviceToFold(cell, placement, failed, kit());
}

void deviceToFoldCases() {
    // unequal rooms in both orders, n 5 nm tighter and p 5 nm tighter
    EXPECT_EQ(chosenName({{'n', 1.0, "A", 0}, {'p', 1.35, "A", 0}}, 1, 0), 1);
    EXPECT_EQ(chosenName({{'p', 1.35, "A", 0}, {'n', 1.0, "A", 0}}, 1, 0), 0);
    EXPECT_EQ(chosenName({{'n', 1.005, "A", 0}, {'p', 1.345, "A", 0}}, 1, 0), 0);
    EXPECT_EQ(chosenName({{'p', 1.345, "A", 0}, {'n', 1.005, "A", 0}}, 1, 0), 1);

    // at a tie, the finger whose gate has more fingers in the other row, in both orders
    EXPECT_EQ(chosenName({{'n', 1.0, "A", 0}, {'p', 1.345, "A", 0}, {'n', 1.0, "A", 1}}, 2, 0), 1);
    EXPECT_EQ(chosenName({{'p', 1.345, "A", 0}, {'n', 1.0, "A", 0}, {'p', 1.345, "A", 1}}, 2, 0), 1);

    // neighbours count, two columns off does not
    EXPECT_EQ(chosenName({{'n', 0.9, "A", 0}, {'p', 1.46, "B", 1}}, 2, 0), 1);
    EXPECT_EQ(chosenName({{'n', 0.9, "A", 0}, {'n', 0.9, "B", 1}, {'p', 1.46, "C", 2}}, 3, 0), 0);
    EXPECT_EQ(chosenName({{'p', 1.46, "C", 2}, {'n', 0.9, "B", 1}, {'n', 0.9, "A", 0}}, 3, 0), 1);

    // the model's least W of 0.42 um: 0.84 um takes a second finger, 0.835 um does not
    EXPECT_EQ(chosenName({{'n', 0.84, "A", 0}, {'p', 0.9, "A", 0}}, 1, 0), 0);
    EXPECT_EQ(chosenName({{'n', 0.835, "A", 0}, {'p', 0.9, "A", 0}}, 1, 0), 1);
    EXPECT_EQ(chosenName({{'n', 0.835, "A", 0}}, 1, 0), -1);

    // fold.max fingers take no more
    std::vector<FoldFinger> four;
    for (int k = 0; k < 4; ++k) four.push_back({'p', 1.46, "A", k});
    {
        auto [cell, placement] = foldPlacement(four, 4);
        for (auto &finger : placement.fingers) finger.device = 0;
        cell.devices.resize(1);
        cell.devices[0].w = 4 * 1.46;
        EXPECT_EQ(deviceToFold(cell, placement, 1, kit()), -1);
        placement.fingers.pop_back();
        placement.columns.pop_back();
        cell.devices[0].w = 3 * 1.46;
        EXPECT_EQ(deviceToFold(cell, placement, 1, kit()), 0);
    }

    // a column that is not there
    auto [cell, placement] = foldPlacement({{'n', 1.0, "A", 0}}, 1);
    EXPECT_ERROR(deviceToFold(cell, placement, 1, kit()), "internal error, column 1 of 1");
}

// foldDevices with a least count for some devices
void foldDevicesAsked() {
    Cell cell = limitNand("0.845", "1.4");
    auto counts = fingerCounts(cell, foldDevices(cell, kit(), {{2, 2}}));
    EXPECT_EQ(counts["XP0"], 2);
    EXPECT_EQ(counts["XP1"], 1);
    EXPECT_EQ(cell.notes.size(), static_cast<size_t>(1));

    // below the fewest, at fold.max, and past it
    Cell wide = limitNand("0.845", "2.8");
    counts = fingerCounts(wide, foldDevices(wide, kit(), {{2, 1}, {3, 4}}));
    EXPECT_EQ(counts["XP0"], 2);
    EXPECT_EQ(counts["XP1"], 4);
    EXPECT_EQ(wide.notes.size(), static_cast<size_t>(1));
    EXPECT_ERROR(foldDevices(wide, kit(), {{3, 5}}), "5 fingers asked of device 3");
    EXPECT_ERROR(foldDevices(wide, kit(), {{4, 2}}), "2 fingers asked of device 4 of 4");
    EXPECT_ERROR(foldDevices(wide, kit(), {{-1, 2}}), "device -1");
    EXPECT_ERROR(foldDevices(wide, kit(), {{0, 0}}), "0 fingers asked");
}

// threshold implants
Finger vtFinger(char row, const std::string &model, double w, double l = 0.15) {
    Finger finger;
    finger.row = row;
    finger.model = model;
    finger.w = toUnits(w);
    finger.l = toUnits(l);
    return finger;
}

Template withValue(const std::string &key, const std::string &value) {
    Template changed = kit();
    changed.values[key] = value;
    return changed;
}

// split columns
Finger rowFinger(char row, double w) {
    Finger finger;
    finger.row = row;
    finger.w = toUnits(w);
    finger.l = toUnits(0.15);
    return finger;
}

// On the 0.17 um grid the lowest n pad keeps licon.14 above the n diffusion,
// the highest p pad keeps licon.9 (0.235 um) below the p diffusion, and the two
// pads need three rows between them for poly.2. Each pair is at the limit, and
// 5 nm more on the side that moves is past it. The first two have the wider p,
// the last two the wider n.
void splitFitsAtLimit() {
    struct Case {
        double n, p, nPast, pPast;
    };
    std::vector<Case> cases = {
        {0.675, 1.46, 0.68, 1.46},
        {0.7, 1.32, 0.7, 1.325},
        {1.07, 0.98, 1.07, 0.985},
        {1.015, 1.0, 1.02, 1.0},
    };
    for (const auto &item : cases) {
        std::string name = std::to_string(item.n) + " / " + std::to_string(item.p);
        expect(splitFits(rowFinger('n', item.n), rowFinger('p', item.p), kit()), name + " fits", __LINE__);
        expect(!splitFits(rowFinger('n', item.nPast), rowFinger('p', item.pPast), kit()), name + " past the limit",
               __LINE__);
    }

    // the rule values move the limit
    EXPECT(!splitFits(rowFinger('n', 0.675), rowFinger('p', 1.46), withValue("poly.space", "0.245")));
    EXPECT(!splitFits(rowFinger('n', 0.7), rowFinger('p', 1.32), withValue("licon.poly_space_pdiff", "0.24")));

    // rows swapped
    EXPECT_ERROR(splitFits(rowFinger('p', 0.42), rowFinger('n', 0.42), kit()), "wants an n finger and a p finger");
    EXPECT_ERROR(splitFits(rowFinger('n', 0.42), rowFinger('n', 0.42), kit()), "wants an n finger and a p finger");
}

std::string tgPath(bool pullUpFirst, const std::string &wn = "0.42", const std::string &wp = "0.63") {
    std::string pullUp = "XPU Y EN VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n";
    std::string path = "XN Y S A VGND sky130_fd_pr__nfet_01v8 w=" + wn + " l=0.15\n"
                       "XP Y SN A VPWR sky130_fd_pr__pfet_01v8_hvt w=" + wp + " l=0.15\n";
    return ".subckt tgpath A S EN Y VPWR VGND\n"
           "XNS SN S VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
           "XPS SN S VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15\n" +
           (pullUpFirst ? pullUp + path : path + pullUp) + ".ends\n";
}

std::vector<std::pair<std::string, std::string>> splitDevices(const Cell &cell, const Placement &placement) {
    std::vector<std::pair<std::string, std::string>> joined;
    for (const auto &column : placement.columns)
        if (column.split)
            joined.push_back({cell.devices[placement.fingers[column.n].device].name,
                              cell.devices[placement.fingers[column.p].device].name});
    return joined;
}

// The TG's n (gate S) and p (gate SN) are left over after pairing by gate net,
// as is the pull-up on EN. The TG p shares both diffusion nets with the TG n,
// the pull-up only Y, so the TG pair is joined whichever comes first.
void splitJoinsTgPath() {
    using Pairs = std::vector<std::pair<std::string, std::string>>;
    for (bool pullUpFirst : {true, false}) {
        Cell cell = parseNetlist(tgPath(pullUpFirst), "tg_path", 1, kit());
        Placement placement = place(cell, kit());
        EXPECT(splitDevices(cell, placement) == Pairs({{"XN", "XP"}}));
        for (const auto &column : placement.columns)
            if (column.split) {
                EXPECT_EQ(column.gate, std::string("S"));
                EXPECT_EQ(gateNet(placement, column, 'n'), std::string("S"));
                EXPECT_EQ(gateNet(placement, column, 'p'), std::string("SN"));
            }
        EXPECT_EQ(placement.columns.size(), static_cast<size_t>(3));
    }

    // turned off, and a row that gateNet does not know
    Cell cell = parseNetlist(tgPath(true), "tg_path", 1, kit());
    PlaceOptions off;
    off.split = false;
    Placement whole = place(cell, kit(), off);
    EXPECT(splitDevices(cell, whole).empty());
    EXPECT_EQ(whole.columns.size(), static_cast<size_t>(4));
    EXPECT_ERROR(gateNet(whole, whole.columns.front(), 'b'), "row must be n or p");
}

// TG fingers of 1.0 and 1.46 um leave no room for two pads between them, and
// the pull-up (0.42 um) with the 1.0 um n has room but shares one net only.
void splitTooWideStaysApart() {
    using Pairs = std::vector<std::pair<std::string, std::string>>;
    Cell cell = parseNetlist(tgPath(false, "1.0", "1.46"), "tg_path", 1, kit());
    EXPECT(!splitFits(rowFinger('n', 1.0), rowFinger('p', 1.46), kit()));
    Placement placement = place(cell, kit());
    EXPECT(splitDevices(cell, placement) == Pairs({{"XN", "XPU"}}));
}

// Drawn poly and gates, with the group of touching shapes that each belongs to
struct DrawnPoly {
    std::vector<Rect> rects;
    std::vector<size_t> group;
};

DrawnPoly drawnPoly(Layout &layout) {
    DrawnPoly poly;
    poly.rects = layout.layers["poly"];
    for (const char *device : {"scnmos", "scpmoshvt", "scpmos", "nmoslvt", "pmoslvt"})
        for (const auto &rect : layout.layers[device]) poly.rects.push_back(rect);
    size_t count = poly.rects.size();
    poly.group.resize(count);
    for (size_t a = 0; a < count; ++a) poly.group[a] = a;
    for (bool merged = true; merged;) {
        merged = false;
        for (size_t a = 0; a < count; ++a)
            for (size_t b = 0; b < count; ++b)
                if (poly.group[a] != poly.group[b] && boxGap(poly.rects[a], poly.rects[b]) <= 0) {
                    poly.group[a] = poly.group[b] = std::min(poly.group[a], poly.group[b]);
                    merged = true;
                }
    }
    return poly;
}

// Poly that is not joined keeps poly.2 whatever its net, and each poly contact
// keeps licon.14 from all diffusion and licon.9 from p diffusion.
void checkPolyDrawn(Layout &layout, const std::string &name) {
    DrawnPoly poly = drawnPoly(layout);
    Coord space = kit().units("poly.space");
    for (size_t a = 0; a < poly.rects.size(); ++a)
        for (size_t b = a + 1; b < poly.rects.size(); ++b)
            if (poly.group[a] != poly.group[b])
                expect(boxGap(poly.rects[a], poly.rects[b]) >= space, name + ": poly.2", __LINE__);

    Coord keep = kit().units("licon.poly_space_diff"), keepP = kit().units("licon.poly_space_pdiff");
    for (const auto &contact : layout.layers["polycont"]) {
        for (const char *diff : {"ndiff", "scnmos", "nmoslvt"})
            for (const auto &rect : layout.layers[diff])
                expect(boxGap(contact, rect) >= keep, name + ": licon.14", __LINE__);
        for (const char *diff : {"pdiff", "scpmoshvt", "scpmos", "pmoslvt"})
            for (const auto &rect : layout.layers[diff])
                expect(boxGap(contact, rect) >= keepP, name + ": licon.9", __LINE__);
    }
}

// Area of the union of some rectangles, on the grid of their own edges
double unionArea(const std::vector<Rect> &rects) {
    std::vector<Coord> xs, ys;
    for (const auto &rect : rects) {
        xs.insert(xs.end(), {rect.x1, rect.x2});
        ys.insert(ys.end(), {rect.y1, rect.y2});
    }
    std::sort(xs.begin(), xs.end());
    std::sort(ys.begin(), ys.end());
    double area = 0;
    for (size_t a = 0; a + 1 < xs.size(); ++a)
        for (size_t b = 0; b + 1 < ys.size(); ++b) {
            Coord x = (xs[a] + xs[a + 1]) / 2, y = (ys[b] + ys[b + 1]) / 2;
            bool covered = std::any_of(rects.begin(), rects.end(), [&](const Rect &rect) {
                return x >= rect.x1 && x < rect.x2 && y >= rect.y1 && y < rect.y2;
            });
            if (covered) area += toUm(xs[a + 1] - xs[a]) * toUm(ys[b + 1] - ys[b]);
        }
    return area;
}

// Each piece of li1 that touches no other has at least li.6 area.
void checkLiArea(Layout &layout, const std::string &name) {
    const std::vector<Rect> &li = layout.layers["locali"];
    std::vector<int> piece(li.size(), -1);
    int pieces = 0;
    for (size_t start = 0; start < li.size(); ++start) {
        if (piece[start] >= 0) continue;
        std::vector<size_t> members = {start};
        piece[start] = pieces;
        for (size_t next = 0; next < members.size(); ++next)
            for (size_t other = 0; other < li.size(); ++other)
                if (piece[other] < 0 && boxGap(li[members[next]], li[other]) <= 0) {
                    piece[other] = pieces;
                    members.push_back(other);
                }
        std::vector<Rect> rects;
        for (size_t m : members) rects.push_back(li[m]);
        double area = unionArea(rects);
        expect(area + 1e-9 >= kit().um("li1.area"),
               name + ": li1 piece at (" + std::to_string(toUm(li[start].x1)) + ", " + std::to_string(toUm(li[start].y1)) +
                   ") of " + std::to_string(area) + " um2",
               __LINE__);
        ++pieces;
    }
}

// the TG path cell with its one split column, whose two pads are not joined
void checkSplitDrawn(Cell cell) {
    Placement placement = place(cell, kit());
    Layout layout = build(cell, placement, kit(), Options{});
    EXPECT(layout.routing.opens.empty());
    EXPECT_EQ(splitDevices(cell, placement).size(), static_cast<size_t>(1));
    checkPolyDrawn(layout, cell.name);

    const Column *split = nullptr;
    for (const auto &column : placement.columns)
        if (column.split) split = &column;
    EXPECT(split != nullptr);
    if (!split) return;
    DrawnPoly poly = drawnPoly(layout);
    Coord x = split->position * toUnits(kit().um("gate.pitch") / 2);
    std::vector<size_t> padGroups;
    for (const auto &contact : layout.layers["polycont"])
        if ((contact.x1 + contact.x2) / 2 == x)
            for (size_t a = 0; a < poly.rects.size(); ++a)
                if (boxGap(contact, poly.rects[a]) < 0) {
                    padGroups.push_back(poly.group[a]);
                    break;
                }
    EXPECT_EQ(padGroups.size(), static_cast<size_t>(2));
    if (padGroups.size() == 2) EXPECT(padGroups[0] != padGroups[1]);
}

// A 1.365 um TG p leaves its diffusion 0.045 um past a grid row from licon.14,
// so licon.9 takes the p pad one row lower than licon.14 alone would.
void splitPadsDrawn() {
    checkSplitDrawn(readNetlist(kSource + "/tests/cases/tg_path.sp", 1, kit()));
    checkSplitDrawn(parseNetlist(tgPath(false, "0.42", "1.365"), "tg_path", 1, kit()));
    checkPads(kSource + "/tests/cases/tg_path.sp", 1);
}

// Domino cells with split columns, drawn. At drive 4 the LECTOR OR4 put a bar
// 0.13 um from a pad of its own net that it did not join.
void splitDominoDrawn() {
    for (const char *family : {"gdor4", "glector4"})
        for (double drive : {1.0, 2.0, 4.0}) {
            Cell cell = readNetlist(kSource + "/tests/cases/generator/" + family + ".sp", drive, kit());
            Placement placement = place(cell, kit());
            Layout layout = build(cell, placement, kit(), Options{});
            checkPolyDrawn(layout, cell.name);
            checkLiArea(layout, cell.name);
        }
}

// Two poly contacts in neighbouring columns whose NPC come closer than npc.2
// on a diagonal are bridged by Magic past the gap between them, by up to
// npc.2 sideways and half of it up and down. The NPC of any other contact
// near that reach is joined to one of the two. In the domino OR8 at drive 4
// two such bridges came 0.19 um apart across a column.
void npcBridgesKept() {
    Coord half = kit().units("licon.size") / 2 + kit().units("npc.enc_licon");
    Coord space = kit().units("npc.space");
    Cell cell = readNetlist(kSource + "/tests/cases/generator/gdor8.sp", 4, kit());
    Placement placement = place(cell, kit());
    Layout layout = build(cell, placement, kit(), Options{});
    std::vector<Rect> npc;
    for (const auto &contact : layout.layers["polycont"])
        npc.push_back({contact.x1 - (half - (contact.x2 - contact.x1) / 2), contact.y1 - (half - (contact.y2 - contact.y1) / 2),
                       contact.x2 + (half - (contact.x2 - contact.x1) / 2), contact.y2 + (half - (contact.y2 - contact.y1) / 2)});
    auto joined = [&](const Rect &a, const Rect &b) { return boxGap(a, b) < space; };
    int bridges = 0;
    for (size_t a = 0; a < npc.size(); ++a)
        for (size_t b = 0; b < npc.size(); ++b) {
            const Rect &p = npc[a], &q = npc[b];
            bool diagonal = p.x2 < q.x1 && p.y1 != q.y1 && joined(p, q);
            if (!diagonal) continue;
            ++bridges;
            Rect reach{std::min(p.x2, q.x2) - space, std::min(p.y2, q.y2) - space / 2, std::max(p.x1, q.x1) + space,
                       std::max(p.y1, q.y1) + space / 2};
            for (size_t c = 0; c < npc.size(); ++c)
                if (c != a && c != b && !joined(npc[c], p) && !joined(npc[c], q))
                    expect(boxGap(npc[c], reach) >= space, "NPC of the contact at x = " + std::to_string(toUm(npc[c].x1 + half)) +
                           " um near a bridge", __LINE__);
        }
    EXPECT(bridges > 0);
}

// The domino OR cells have more leftover n fingers than p fingers. Every split
// column that place keeps leaves room for all pads.
void splitPadsFit() {
    for (double drive : {1.0, 2.0}) {
        Cell cell = readNetlist(kSource + "/tests/cases/generator/gdor4.sp", drive, kit());
        Placement placement = place(cell, kit());
        EXPECT_EQ(padFailure(cell, placement, kit()), -1);
        if (drive == 1.0) EXPECT(!splitDevices(cell, placement).empty());
    }
}

// The dmux4 precharge (0.84 um) in a split column leaves the pads of the lvt
// columns beside it no height, and the placement first undid that split and
// drew 17 sites. Placed again with split columns kept apart and the precharge
// in two fingers of 0.42 um, the three hvt fingers each take a split column
// and the cell meets its bound of 15 sites.
std::string dmux4Text(const std::string &precharge) {
    std::ifstream file(kSource + "/cells/dmux4.sp");
    std::stringstream text;
    text << file.rdbuf();
    std::string netlist = text.str();
    std::string given = "wpre = {0.84 * drive}";
    size_t at = netlist.find(given);
    if (at == std::string::npos) return "";
    return netlist.replace(at, given.size(), "wpre = {" + precharge + " * drive}");
}

struct Dmux4Placed {
    int sites = 0, lowerBound = 0, prechargeFingers = 0, splits = 0;
    bool apart = true;
    int padFailed = -1;
};

Dmux4Placed placeDmux4(const std::string &precharge, const Template &tmpl) {
    Cell cell = parseNetlist(dmux4Text(precharge), "dmux4", 1, tmpl);
    Placement placement = place(cell, tmpl);
    Dmux4Placed placed;
    placed.sites = placement.sites();
    placed.lowerBound = placement.lowerBound;
    for (const auto &finger : placement.fingers)
        if (cell.devices[finger.device].name == "XMP1") ++placed.prechargeFingers;
    for (size_t c = 0; c < placement.columns.size(); ++c) {
        if (placement.columns[c].split) ++placed.splits;
        if (c > 0 && splitsCrowd(placement, placement.columns[c - 1], placement.columns[c])) placed.apart = false;
    }
    placed.padFailed = padFailure(cell, placement, tmpl, 0, std::numeric_limits<size_t>::max(), true);
    return placed;
}

void dmux4SplitsFolded() {
    EXPECT(!dmux4Text("0.84").empty());
    Dmux4Placed placed = placeDmux4("0.84", kit());
    EXPECT_EQ(placed.lowerBound, 15);
    EXPECT_EQ(placed.sites, 15);
    EXPECT_EQ(placed.prechargeFingers, 2);
    EXPECT_EQ(placed.splits, 3);
    EXPECT(placed.apart);
    EXPECT_EQ(placed.padFailed, -1);

    // 5 nm less cannot make two fingers of the model's least W (0.42 um)
    placed = placeDmux4("0.835", kit());
    EXPECT_EQ(placed.prechargeFingers, 1);
    EXPECT(placed.sites > placed.lowerBound);
    EXPECT_EQ(placed.padFailed, -1);

    // two fingers are within fold.max at 2 and past it at 1
    placed = placeDmux4("0.84", withValue("fold.max", "2"));
    EXPECT_EQ(placed.prechargeFingers, 2);
    EXPECT_EQ(placed.sites, 15);
    placed = placeDmux4("0.84", withValue("fold.max", "1"));
    EXPECT_EQ(placed.prechargeFingers, 1);
    EXPECT(placed.sites > placed.lowerBound);

    // drawn and routed at the same width
    Cell cell = readNetlist(kSource + "/cells/dmux4.sp", 1, kit());
    Generated generated = generate(cell, kit(), Options{});
    EXPECT(generated.clean());
    EXPECT_EQ(generated.layout.sites, 15);
}

// Each rule at the distance two gates have and one 5 nm step past it, with the
// two gates given in both orders. Gates at half pitches 1 and 3 with L = 0.15
// are 0.31 um apart, and full-width rows leave 0.74 um across the channel.
void vtRulesAtLimits() {
    Finger lvtN = vtFinger('n', "nfet_01v8_lvt", 0.42), stdN = vtFinger('n', "nfet_01v8", 0.42);
    Finger hvtP = vtFinger('p', "pfet_01v8_hvt", 0.42), stdP = vtFinger('p', "pfet_01v8", 0.42);
    Finger wideLvtN = vtFinger('n', "nfet_01v8_lvt", 1.07), wideHvtP = vtFinger('p', "pfet_01v8_hvt", 1.46);
    Finger wideStdP = vtFinger('p', "pfet_01v8", 1.46);
    struct Case {
        std::string rule;
        const Finger *a, *b;
        int positionB;
        std::string at, past;
    };
    std::vector<Case> cases = {
        {"vt.space_sd", &lvtN, &stdN, 3, "0.31", "0.315"},
        {"vt.space", &hvtP, &stdP, 3, "0.31", "0.315"},
        {"vt.space", &wideLvtN, &wideStdP, 1, "0.74", "0.745"},
        {"lvt.space_hvtp", &wideLvtN, &wideHvtP, 1, "0.74", "0.745"},
    };
    for (const auto &item : cases) {
        Template at = withValue(item.rule, item.at), past = withValue(item.rule, item.past);
        EXPECT_EQ(vtProblem(*item.a, 1, *item.b, item.positionB, at), std::string());
        EXPECT_EQ(vtProblem(*item.b, item.positionB, *item.a, 1, at), std::string());
        EXPECT_EQ(vtProblem(*item.a, 1, *item.b, item.positionB, past), item.rule);
        EXPECT_EQ(vtProblem(*item.b, item.positionB, *item.a, 1, past), item.rule);
    }

    // HVTP has no rule against an nfet, and one flavour has no rule against itself
    EXPECT_EQ(vtProblem(wideHvtP, 1, stdN, 1, withValue("vt.space", "2")), std::string());
    EXPECT_EQ(vtProblem(lvtN, 1, lvtN, 3, kit()), std::string());

    // two islands of one flavour: merged, or a whole hvtp.space apart
    Finger hvtA = vtFinger('p', "pfet_01v8_hvt", 0.42);
    Template gap = kit();   // gates 1.23 um apart leave 0.87 um between their implants
    gap.values["vt.merge"] = "0.5";
    gap.values["hvtp.space"] = "0.87";
    EXPECT_EQ(vtProblem(hvtA, 1, hvtA, 7, gap), std::string());
    gap.values["hvtp.space"] = "0.875";
    EXPECT_EQ(vtProblem(hvtA, 1, hvtA, 7, gap), std::string("hvtp.space"));
    gap.values["vt.merge"] = "0.87";
    EXPECT_EQ(vtProblem(hvtA, 7, hvtA, 1, gap), std::string());
}

int columnOf(const Placement &placement, const std::string &gate) {
    for (const auto &column : placement.columns)
        if (column.gate == gate) return column.position;
    return -1;
}

// The lvt and standard n gates sit 6 half pitches apart (a diffusion break,
// 1.23 um between gate edges). A rule one step over that moves B by one site.
void vtGateMovesOneSite() {
    auto spread = [](const Template &tmpl) {
        Cell cell = readNetlist(kSource + "/tests/cases/vt_row.sp", 1, tmpl);
        Placement placement = place(cell, tmpl);
        return std::abs(columnOf(placement, "B") - columnOf(placement, "A"));
    };
    EXPECT_EQ(spread(kit()), 6);
    EXPECT_EQ(spread(withValue("vt.space_sd", "1.23")), 6);
    EXPECT_EQ(spread(withValue("vt.space_sd", "1.235")), 8);
}

// An lvt gate in the first column has its edge 0.615 um from both cell edges.
void vtEdge() {
    auto layoutOf = [](const Template &tmpl) {
        Cell cell = readNetlist(kSource + "/tests/cases/vt_column.sp", 1, tmpl);
        Placement placement = place(cell, tmpl);
        return std::make_pair(placement.columns.at(0).position, placement.widthHalfPitches);
    };
    EXPECT(layoutOf(withValue("vt.edge", "0.615")) == std::make_pair(3, 6));
    EXPECT(layoutOf(withValue("vt.edge", "0.62")) == std::make_pair(5, 10));
}

// Full-width rows leave exactly lvt.space_hvtp between an lvt nfet and an hvt
// pfet on one gate. A rule one step larger cannot be met by moving the column.
void vtAcrossChannel() {
    Cell cell = readNetlist(kSource + "/tests/cases/vt_column.sp", 1, kit());
    Placement placement = place(cell, kit());
    EXPECT_EQ(placement.columns.size(), static_cast<size_t>(1));
    Template past = withValue("lvt.space_hvtp", "0.745");
    Cell again = readNetlist(kSource + "/tests/cases/vt_column.sp", 1, past);
    EXPECT_ERROR(place(again, past), "vt_column.sp:3: the n and p gates of A break lvt.space_hvtp across the channel");
}

// placement search
Finger diffusion(char row, const std::string &left, const std::string &right, double w = 0.42, int span = 1) {
    Finger finger;
    finger.row = row;
    finger.left = left;
    finger.right = right;
    finger.gate = "G";
    finger.w = toUnits(w);
    finger.model = row == 'n' ? "nfet_01v8" : "pfet_01v8_hvt";
    finger.span = span;
    return finger;
}

int bound(const std::vector<Finger> &fingers) { return lowerBoundSites(fingers, kit()); }

void lowerBoundCases() {
    // edges and gates of one chain: a lone finger is 3 sites, k fingers k + 2
    EXPECT_EQ(bound({diffusion('n', "A", "B")}), 3);
    EXPECT_EQ(bound({diffusion('n', "A", "B"), diffusion('n', "B", "C"), diffusion('n', "C", "D")}), 5);
    EXPECT_EQ(bound({diffusion('n', "A", "B", 0.42, 2)}), 4);

    // fingers of two widths, or of two models, never share, so one break of 2 sites
    EXPECT_EQ(bound({diffusion('n', "A", "B", 0.42), diffusion('n', "B", "C", 0.65)}), 6);
    Finger lvt = diffusion('n', "B", "C");
    lvt.model = "nfet_01v8_lvt";
    EXPECT_EQ(bound({diffusion('n', "A", "B"), lvt}), 6);

    // X with four fingers leaves four odd ends (A to D), so two chains
    EXPECT_EQ(bound({diffusion('n', "X", "A"), diffusion('n', "X", "B"), diffusion('n', "X", "C"), diffusion('n', "X", "D")}), 8);
    // and with a fifth finger X is odd too: still two chains
    EXPECT_EQ(bound({diffusion('n', "X", "A"), diffusion('n', "X", "B"), diffusion('n', "X", "C"), diffusion('n', "A", "B")}), 6);
    // two parts of one class that meet nowhere
    EXPECT_EQ(bound({diffusion('n', "A", "B"), diffusion('n', "C", "D")}), 6);

    // the fuller row decides, in either row, and a row of fewer fingers can be the fuller one
    std::vector<Finger> nChain = {diffusion('n', "A", "B"), diffusion('n', "B", "C"), diffusion('n', "C", "D")};
    std::vector<Finger> pChain = {diffusion('p', "A", "B"), diffusion('p', "B", "C"), diffusion('p', "C", "D")};
    std::vector<Finger> mixed = nChain;
    mixed.push_back(diffusion('p', "A", "B"));
    EXPECT_EQ(bound(mixed), 5);
    mixed = pChain;
    mixed.push_back(diffusion('n', "A", "B"));
    EXPECT_EQ(bound(mixed), 5);
    mixed = nChain;
    mixed.push_back(diffusion('p', "A", "B", 0.42));
    mixed.push_back(diffusion('p', "B", "C", 0.84));
    EXPECT_EQ(bound(mixed), 6);

    // garbled input
    EXPECT_ERROR(bound({}), "no fingers");
    EXPECT_ERROR(bound({diffusion('x', "A", "B")}), "row 'x'");
    EXPECT_ERROR(bound({diffusion('n', "A", "B", 0.42, 0)}), "span 0");
}

// Default flavours only, so that positionColumns moves no gate for an implant,
// with a folded device and a long gate.
Cell defaultFlavours() {
    std::string text = ".subckt flavours A B C Y VPWR VGND\n"
                       "XMN0 n1 A VGND VGND sky130_fd_pr__nfet_01v8 w=1.3 l=0.15\n"
                       "XMN1 Y B n1 VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.35\n"
                       "XMN2 Y C VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                       "XMP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15\n"
                       "XMP1 p1 B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15\n"
                       "XMP2 Y C p1 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15\n"
                       ".ends\n";
    return parseNetlist(text, "flavours", 1, kit());
}

// The search's width is that of positionColumns for any order, orientation and empty columns.
void arrangeWidthMatches() {
    Cell cell = defaultFlavours();
    Placement base = place(cell, kit());
    std::mt19937 random(7);
    for (int trial = 0; trial < 300; ++trial) {
        Placement placement = base;
        std::shuffle(placement.columns.begin(), placement.columns.end(), random);
        for (auto &finger : placement.fingers)
            if (random() % 2) std::swap(finger.left, finger.right);
        for (unsigned empty = random() % 3; empty > 0; --empty)
            placement.columns.insert(placement.columns.begin() + random() % (placement.columns.size() + 1), Column{});
        int width = arrangeCost(placement).width;
        positionColumns(placement, kit(), cell);
        EXPECT_EQ(width, placement.widthHalfPitches);
    }
}

// Two split columns side by side, built with default flavours so that no
// implant moves a gate. Their n fingers meet on B and their p fingers on Y.
Placement splitPair(const std::string &rightN, const std::string &rightP, bool apart) {
    Placement placement;
    placement.splitsApart = apart;
    auto add = [&](char row, const std::string &left, const std::string &right, const std::string &gate) {
        Finger finger = diffusion(row, left, right);
        finger.gate = gate;
        finger.l = toUnits(0.15);
        placement.fingers.push_back(finger);
    };
    add('n', "A", "B", "G1");
    add('n', "B", "C", rightN);
    add('p', "X", "Y", "H1");
    add('p', "Y", "Z", rightP);
    Column left, right;
    left.n = 0;
    left.p = 2;
    left.gate = "G1";
    left.split = true;
    right.n = 1;
    right.p = 3;
    right.gate = rightN;
    right.split = rightN != rightP;
    placement.columns = {left, right};
    return placement;
}

void splitsApartPositions() {
    Cell cell;
    cell.name = "splitpair";
    struct Case {
        std::string rightN, rightP;
        bool apart;
        int position, width;
    };
    std::vector<Case> cases = {
        {"G2", "H2", false, 5, 8},   // shared diffusion, pads crowded
        {"G2", "H2", true, 9, 12},   // a diffusion break between them
        {"G1", "H1", true, 5, 8},    // both rows' gates match
        {"G1", "H2", true, 9, 12},   // the n gates alone match
        {"G2", "H1", true, 9, 12},   // the p gates alone match
        {"G2", "G2", true, 5, 8},    // the right column is not split
    };
    for (const auto &item : cases) {
        Placement placement = splitPair(item.rightN, item.rightP, item.apart);
        std::string name = item.rightN + "/" + item.rightP + (item.apart ? " apart" : "");
        bool crowd = (item.rightN != "G1" || item.rightP != "H1") && item.rightN != item.rightP;
        expect(splitsCrowd(placement, placement.columns[0], placement.columns[1]) == crowd, name + ": crowd", __LINE__);
        int searched = arrangeCost(placement).width;
        positionColumns(placement, kit(), cell);
        expectEqual(placement.columns[1].position, item.position, name + ": position", __LINE__);
        expectEqual(placement.widthHalfPitches, item.width, name + ": width", __LINE__);
        expectEqual(searched, item.width, name + ": search width", __LINE__);
    }

    // a column marked split without its p finger
    Placement garbled = splitPair("G2", "H2", true);
    garbled.columns[1].p = -1;
    EXPECT_ERROR(splitsCrowd(garbled, garbled.columns[0], garbled.columns[1]), "needs an n and a p finger");
    EXPECT_ERROR(positionColumns(garbled, kit(), cell), "needs an n and a p finger");
}

// The same with n and p fingers of other gates paired at random into split
// columns, with split columns kept apart in every other trial.
void arrangeWidthSplitsApart() {
    Cell cell = defaultFlavours();
    Placement base = place(cell, kit());
    std::vector<int> nFingers, pFingers;
    for (size_t f = 0; f < base.fingers.size(); ++f)
        (base.fingers[f].row == 'n' ? nFingers : pFingers).push_back(static_cast<int>(f));
    std::mt19937 random(11);
    int crowded = 0;
    for (int trial = 0; trial < 300; ++trial) {
        Placement placement = base;
        placement.splitsApart = trial % 2 == 0;
        std::shuffle(nFingers.begin(), nFingers.end(), random);
        std::shuffle(pFingers.begin(), pFingers.end(), random);
        placement.columns.clear();
        for (size_t k = 0; k < std::max(nFingers.size(), pFingers.size()); ++k) {
            int n = k < nFingers.size() ? nFingers[k] : -1, p = k < pFingers.size() ? pFingers[k] : -1;
            if (n >= 0 && p >= 0 && random() % 4 == 0) {
                Column alone;
                alone.p = p;
                alone.gate = placement.fingers[p].gate;
                alone.span = placement.fingers[p].span;
                placement.columns.push_back(alone);
                p = -1;
            }
            Column column;
            column.n = n;
            column.p = p;
            const Finger &first = placement.fingers[n >= 0 ? n : p];
            column.gate = first.gate;
            column.split = n >= 0 && p >= 0 && placement.fingers[n].gate != placement.fingers[p].gate;
            for (int f : {n, p})
                if (f >= 0) column.span = std::max(column.span, placement.fingers[f].span);
            placement.columns.push_back(column);
        }
        std::shuffle(placement.columns.begin(), placement.columns.end(), random);
        for (auto &finger : placement.fingers)
            if (random() % 2) std::swap(finger.left, finger.right);
        if (random() % 3 == 0)
            placement.columns.insert(placement.columns.begin() + random() % (placement.columns.size() + 1), Column{});
        for (size_t c = 1; c < placement.columns.size(); ++c)
            if (placement.splitsApart && splitsCrowd(placement, placement.columns[c - 1], placement.columns[c])) {
                ++crowded;
                break;
            }
        int width = arrangeCost(placement).width;
        positionColumns(placement, kit(), cell);
        EXPECT_EQ(width, placement.widthHalfPitches);
    }
    EXPECT(crowded > 0);
}

// 32 legs in one diffusion chain, the foot at its end, then a break and the output inverter
void searchBoundDomino() {
    for (unsigned seed : {1u, 2u, 3u}) {
        Cell cell = readNetlist(kSource + "/tests/cases/dor32.sp", 1, kit());
        PlaceOptions options;
        options.seed = seed;
        Placement placement = place(cell, kit(), options);
        EXPECT(!placement.exactOrder);
        EXPECT_EQ(placement.lowerBound, 70);
        EXPECT_EQ(placement.sites(), 70);

        auto groups = repeatedSlices(placement);
        EXPECT(std::any_of(groups.begin(), groups.end(), [](const auto &group) {
            return group.size() == 32 && std::all_of(group.begin(), group.end(), [](const auto &slice) { return slice.size() == 2; });
        }));
    }
}

// 32 inverters share their supplies in pairs: 16 chains of two, 15 breaks
void searchBoundInverters() {
    for (unsigned seed : {1u, 2u, 3u}) {
        Cell cell = readNetlist(kSource + "/tests/cases/inv_chain.sp", 1, kit());
        PlaceOptions options;
        options.seed = seed;
        Placement placement = place(cell, kit(), options);
        EXPECT_EQ(placement.lowerBound, 64);
        EXPECT_EQ(placement.sites(), 64);
    }
}

std::string placementText(const Placement &placement) {
    std::ostringstream out;
    for (const auto &column : placement.columns) {
        out << column.position << " " << column.gate;
        for (int f : {column.n, column.p})
            if (f >= 0) out << " " << placement.fingers[f].left << "/" << placement.fingers[f].right;
        out << "\n";
    }
    return out.str();
}

void searchSeeds() {
    auto placed = [](unsigned seed) {
        Cell cell = readNetlist(kSource + "/tests/cases/generator/gdor8.sp", 2, kit());
        PlaceOptions options;
        options.seed = seed;
        return placementText(place(cell, kit(), options));
    };
    EXPECT(placed(1) == placed(1));
    EXPECT(placed(3) == placed(3));
    std::set<std::string> seen;
    for (unsigned seed = 1; seed <= 4; ++seed) seen.insert(placed(seed));
    EXPECT(seen.size() > 1);

    // below the exact limit every seed keeps the width of the exact order
    std::set<int> widths;
    for (unsigned seed = 1; seed <= 4; ++seed) {
        Cell cell = readNetlist(kSource + "/tests/cases/generator/gaoi21.sp", 2, kit());
        PlaceOptions options;
        options.seed = seed;
        Placement placement = place(cell, kit(), options);
        EXPECT(placement.exactOrder);
        widths.insert(placement.widthHalfPitches);
    }
    EXPECT_EQ(widths.size(), static_cast<size_t>(1));
}

// gdor8 at drive 2 is narrowed from 42 to 41 sites with one empty column, and
// the narrower placement leaves nets open. The placement it replaced comes
// next and routes, so the cell is drawn clean at 42 sites as before, after the
// eight placements without the empty column and these two.
void narrowedFallsBack() {
    Cell cell = readNetlist(kSource + "/tests/cases/generator/gdor8.sp", 2, kit());
    PlaceOptions options;
    options.extraColumns = 1;
    Cell narrowedCell = cell;
    Placement narrowed = place(narrowedCell, kit(), options);
    EXPECT(narrowed.narrowed);
    EXPECT_EQ(narrowed.sites(), 41);
    options.narrow = false;
    Cell plainCell = cell;
    Placement plain = place(plainCell, kit(), options);
    EXPECT(!plain.narrowed);
    EXPECT_EQ(plain.sites(), 42);

    Generated generated = generate(cell, kit(), Options{});
    EXPECT(generated.clean());
    EXPECT_EQ(generated.layout.sites, 42);
    EXPECT_EQ(generated.placements, 10);

    // a cell at its lower bound is placed alike either way
    for (const char *family : {"inv", "cfglatch"}) {
        Cell first = readNetlist(kSource + "/cells/" + family + ".sp", 1, kit());
        Cell second = first;
        PlaceOptions off;
        off.narrow = false;
        Placement placed = place(first, kit());
        EXPECT_EQ(placed.sites(), placed.lowerBound);
        EXPECT(!placed.narrowed);
        EXPECT(placementText(placed) == placementText(place(second, kit(), off)));
    }
}

// Width first, then span plus the busiest boundary, each way round. On a
// four-stage inverter chain the first search (seed 2 below the exact limit)
// finds the best of every order and orientation, counted here one by one.
void wiringCost() {
    ArrangeCost narrow{10, 500, 9}, wide{12, 0, 0};
    EXPECT(narrow < wide);
    EXPECT(!(wide < narrow));
    ArrangeCost shortSpan{10, 20, 3}, longSpan{10, 24, 3};
    EXPECT(shortSpan < longSpan);
    EXPECT(!(longSpan < shortSpan));
    ArrangeCost calm{10, 20, 2}, busy{10, 20, 3};
    EXPECT(calm < busy);
    EXPECT(!(busy < calm));

    std::string text = ".subckt chain4 A Y VPWR VGND\n";
    for (int stage = 1; stage <= 4; ++stage) {
        std::string in = stage == 1 ? "A" : "N" + std::to_string(stage - 1), out = stage == 4 ? "Y" : "N" + std::to_string(stage);
        text += "XN" + std::to_string(stage) + " " + out + " " + in + " VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n";
        text += "XP" + std::to_string(stage) + " " + out + " " + in + " VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15\n";
    }
    text += ".ends\n";
    Cell cell = parseNetlist(text, "chain4", 1, kit());
    PlaceOptions searched;
    searched.seed = 2;
    Placement placement = place(cell, kit(), searched);
    ArrangeCost found = arrangeCost(placement);

    Placement trial = placement;
    std::vector<int> order = {0, 1, 2, 3};
    ArrangeCost best = found;
    int sameWidth = 0;
    do {
        for (int flips = 0; flips < 256; ++flips) {
            trial.columns.clear();
            for (int k = 0; k < 4; ++k) {
                Column column = placement.columns[order[k]];
                trial.columns.push_back(column);
                for (int row = 0; row < 2; ++row) {
                    int f = row ? column.p : column.n;
                    trial.fingers[f] = placement.fingers[f];
                    if (flips >> (2 * k + row) & 1) std::swap(trial.fingers[f].left, trial.fingers[f].right);
                }
            }
            ArrangeCost cost = arrangeCost(trial);
            if (cost < best) best = cost;
            if (cost.width == found.width && cost.wiring() > found.wiring()) ++sameWidth;
        }
    } while (std::next_permutation(order.begin(), order.end()));
    EXPECT_EQ(best.width, found.width);
    EXPECT_EQ(best.wiring(), found.wiring());
    EXPECT(sameWidth > 0);
}

// Four columns of n fingers that never share. V and X cross the first
// boundary, Y the last, and nothing the middle one.
Placement crowded(bool mirrored) {
    Placement placement;
    auto add = [&](const std::string &left, const std::string &right, const std::string &gate) {
        Finger finger = diffusion('n', left, right);
        finger.gate = gate;
        finger.device = static_cast<int>(placement.fingers.size());
        placement.fingers.push_back(finger);
        Column column;
        column.n = finger.device;
        column.gate = gate;
        placement.columns.push_back(column);
    };
    add("V", "b", "X");
    add("c", "V", "X");
    add("e", "f", "Y");
    add("h", "i", "Y");
    if (mirrored) {
        std::reverse(placement.columns.begin(), placement.columns.end());
        for (auto &finger : placement.fingers) std::swap(finger.left, finger.right);
    }
    return placement;
}

std::string emptyAt(const Placement &placement) {
    std::string marks;
    for (const auto &column : placement.columns) marks += column.n < 0 && column.p < 0 ? 'E' : 'c';
    return marks;
}

void emptyColumns() {
    Cell none;
    Placement left = crowded(false), right = crowded(true);
    addEmptyColumns(left, 1);
    addEmptyColumns(right, 1);
    EXPECT_EQ(emptyAt(left), std::string("cEccc"));
    EXPECT_EQ(emptyAt(right), std::string("cccEc"));

    // a second one waits beside the first and takes the next most crowded boundary
    Placement two = crowded(false);
    addEmptyColumns(two, 2);
    EXPECT_EQ(emptyAt(two), std::string("cEccEc"));
    addEmptyColumns(two, 0);
    EXPECT_EQ(emptyAt(two), std::string("cEccEc"));

    // one site at a break
    Placement before = crowded(false), after = crowded(false);
    addEmptyColumns(after, 1);
    positionColumns(before, kit(), none);
    positionColumns(after, kit(), none);
    EXPECT_EQ(after.widthHalfPitches - before.widthHalfPitches, 2);

    // Between equally crowded boundaries the one that breaks already wins,
    // and a shared one costs three sites.
    Placement shared;
    for (const auto &[l, r, g] : std::vector<std::tuple<std::string, std::string, std::string>>{
             {"a", "s", "X"}, {"s", "d", "X"}, {"e", "f", "Y"}, {"h", "i", "Y"}}) {
        Finger finger = diffusion('n', l, r);
        finger.gate = g;
        finger.device = static_cast<int>(shared.fingers.size());
        shared.fingers.push_back(finger);
        Column column;
        column.n = finger.device;
        column.gate = g;
        shared.columns.push_back(column);
    }
    Placement atBreak = shared;
    addEmptyColumns(atBreak, 1);
    EXPECT_EQ(emptyAt(atBreak), std::string("cccEc"));
    Placement forced = shared;
    forced.columns.insert(forced.columns.begin() + 1, Column{});
    positionColumns(shared, kit(), none);
    positionColumns(forced, kit(), none);
    EXPECT_EQ(forced.widthHalfPitches - shared.widthHalfPitches, 6);
}

// An empty column gets no poly contact and no device, and the cell still routes.
void emptyColumnLayout() {
    Cell cell = readNetlist(kSource + "/tests/cases/nand2.sp", 1, kit());
    PlaceOptions options;
    options.extraColumns = 1;
    Placement placement = place(cell, kit(), options);
    Options routing;
    routing.maxRounds = static_cast<int>(kit().um("route.rounds"));
    Layout layout = build(cell, placement, kit(), routing);
    size_t empty = 0;
    for (size_t c = 0; c < placement.columns.size(); ++c) {
        const Column &column = placement.columns[c];
        if (column.n >= 0 || column.p >= 0) continue;
        ++empty;
        for (const auto &contact : placement.polyContacts) EXPECT(contact.column != static_cast<int>(c));
    }
    EXPECT_EQ(empty, static_cast<size_t>(1));
    EXPECT_EQ(placement.polyContacts.size(), placement.columns.size() - 1);
    EXPECT(layout.routing.opens.empty());

    // both rows share at every boundary, so the empty column cuts them
    Placement plain = place(cell, kit());
    EXPECT_EQ(placement.sites() - plain.sites(), 3);
}

// hostile input: nesting depth of expressions
std::string nested(int depth) { return std::string(depth, '(') + "0.42" + std::string(depth, ')'); }

void exprNestingLimit() {
    EXPECT_NEAR(value(nested(kMaxNesting)), 0.42);
    EXPECT_ERROR(value(nested(kMaxNesting + 1)), "nested more than 64 levels deep");
    EXPECT_ERROR(value(nested(100000)), "nested more than 64 levels deep");

    EXPECT_NEAR(value(std::string(kMaxNesting, '-') + "1"), 1);
    EXPECT_ERROR(value(std::string(kMaxNesting + 1, '-') + "1"), "nested more than 64 levels deep");
    EXPECT_ERROR(value(std::string(100000, '+') + "1"), "nested more than 64 levels deep");

    std::string calls;
    for (int k = 0; k < kMaxNesting; ++k) calls += "max(";
    calls += "1";
    for (int k = 0; k < kMaxNesting; ++k) calls += ", 2)";
    EXPECT_NEAR(value(calls), 2);
    EXPECT_ERROR(value("max(" + calls + ", 3)"), "nested more than 64 levels deep");

    // signs and parentheses count alike: 32 of each, then one more sign
    std::string mixed;
    for (int k = 0; k < kMaxNesting / 2; ++k) mixed += "-(";
    EXPECT_NEAR(value(mixed + "1" + std::string(kMaxNesting / 2, ')')), 1);
    EXPECT_ERROR(value(mixed + "-1" + std::string(kMaxNesting / 2, ')')), "nested more than 64 levels deep");

    // a long expression is cut short in the message
    try {
        value(nested(100000));
    } catch (const Error &error) {
        EXPECT(std::string(error.what()).size() < 200);
    }
    EXPECT_ERROR(value(std::string(100000, '7')), "number out of range 7777");
    try {
        value(std::string(100000, '7'));
    } catch (const Error &error) {
        EXPECT(std::string(error.what()).size() < 200);
    }
}

// Magic's 32-bit coordinates bound every length
void toUnitsLimits() {
    EXPECT_EQ(toUnits(0.46), 92L);
    EXPECT_EQ(toUnits(-0.46), -92L);
    EXPECT_EQ(toUnits(kMaxUnits * kUnitUm), kMaxUnits);
    EXPECT_EQ(toUnits(-kMaxUnits * kUnitUm), -kMaxUnits);
    EXPECT_ERROR(toUnits((kMaxUnits + 1) * kUnitUm), "beyond the 2147483647 units that Magic can hold");
    EXPECT_ERROR(toUnits(-(kMaxUnits + 1) * kUnitUm), "beyond the 2147483647 units");
    EXPECT_ERROR(toUnits(1e300), "length 1e+300 um is beyond");
    EXPECT_ERROR(toUnits(std::nan("")), "is not a finite number");
    EXPECT_ERROR(toUnits(HUGE_VAL), "length inf um is not a finite number");
    EXPECT_ERROR(toUnits(-HUGE_VAL), "length -inf um is not a finite number");
}

void numberChecks() {
    EXPECT_NEAR(finiteNumber("0.46"), 0.46);
    EXPECT_NEAR(finiteNumber("-1e3"), -1000);
    EXPECT_ERROR(finiteNumber(""), "'' is not a number");
    EXPECT_ERROR(finiteNumber("0.4x6"), "'0.4x6' is not a number");
    EXPECT_ERROR(finiteNumber("template"), "'template' is not a number");
    EXPECT_ERROR(finiteNumber("nan"), "nan is not a finite number");
    EXPECT_ERROR(finiteNumber("inf"), "inf is not a finite number");
    EXPECT_ERROR(finiteNumber("-inf"), "-inf is not a finite number");
    EXPECT_ERROR(finiteNumber("1e999"), "1e999 is out of range");
    EXPECT_NEAR(finiteNumber("+1."), 1);
    EXPECT_NEAR(finiteNumber(".5e-1"), 0.05);
    EXPECT_ERROR(finiteNumber("0x2"), "'0x2' is not a decimal number");
    EXPECT_ERROR(finiteNumber("0x1p1"), "'0x1p1' is not a decimal number");
    EXPECT_ERROR(finiteNumber(" 1"), "' 1' is not a decimal number");
    EXPECT_ERROR(finiteNumber("1e"), "'1e' is not a number");
    EXPECT_ERROR(finiteNumber("."), "'.' is not a number");

    EXPECT_EQ(wholeNumber(0, 0, 1000), 0L);
    EXPECT_EQ(wholeNumber(1000, 0, 1000), 1000L);
    EXPECT_ERROR(wholeNumber(1001, 0, 1000), "1001 is above the maximum of 1000");
    EXPECT_ERROR(wholeNumber(-1, 0, 1000), "-1 is below the minimum of 0");
    EXPECT_ERROR(wholeNumber(2.5, 0, 1000), "2.5 is not a whole number");
    EXPECT_ERROR(wholeNumber(1e12, 0, 1000), "1e+12 is above the maximum of 1000");
    EXPECT_ERROR(wholeNumber(1e300, 0, 1000), "1e+300 is above the maximum of 1000");
    EXPECT_ERROR(wholeNumber(std::nan(""), 0, 1000), "is not a finite number");
}

// hostile input: template values
const std::string &kitText() {
    static const std::string text = [] {
        std::ifstream in(kSource + "/template/omber12t.tmpl");
        std::stringstream read;
        read << in.rdbuf();
        return read.str();
    }();
    return text;
}

// The template with the line of key replaced by replacement, or dropped when
// replacement is empty. A key without a line fails the case.
std::string withLine(const std::string &key, const std::string &replacement) {
    std::istringstream in(kitText());
    std::string line, result;
    bool found = false;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string first;
        words >> first;
        if (first == key) {
            found = true;
            if (replacement.empty()) continue;
            line = replacement;
        }
        result += line + "\n";
    }
    if (!found) throw std::runtime_error("the template has no line for " + key);
    return result;
}

Template edited(const std::string &key, const std::string &value) {
    return Template::parse(withLine(key, key + " " + value), "edited.tmpl");
}

// Every key of the template is in exactly one of these lists, so that a new key
// gets its own cases here.
const std::vector<std::string> kPositiveKeys = {
    "cell.height", "site.width", "met1.pitch", "li1.pitch", "met2.pitch", "rail.met1.width", "rail.li1.width",
    "gate.pitch", "device.max_w", "device.max_l", "diff.width", "diff.space", "nwell.space_ndiff", "nwell.width",
    "nwell.space", "poly.width", "poly.space", "poly.space_diff", "licon.size", "licon.space", "licon.space_gate",
    "licon.poly_space_diff", "li1.width", "li1.space", "li1.area", "mcon.size", "mcon.space", "met1.width",
    "met1.space", "met1.area", "hvtp.width", "hvtp.space", "lvtn.width", "lvtn.space", "vt.space", "vt.space_sd",
    "lvt.space_hvtp", "npc.space", "licon.poly_space_pdiff",
};
const std::vector<std::string> kLengthKeys = {
    "met1.offset", "li1.offset", "met2.offset", "signal.ymin", "signal.ymax", "ndiff.ymin", "ndiff.ymax",
    "pdiff.ymin", "pdiff.ymax", "gate.long_l", "diff.edge", "nwell.ymin", "nwell.top_ext", "nwell.side_ext",
    "tap.half", "vt.edge", "nwell.enc_pdiff", "nwell.enc_ntap", "poly.ext_diff", "poly.endcap", "licon.enc_diff",
    "licon.enc_diff_end", "licon.enc_poly", "licon.enc_poly_end", "npc.enc_licon", "li1.enc_licon_end",
    "met1.enc_mcon", "met1.enc_mcon_end", "vt.enclose", "vt.merge",
};
const std::vector<std::string> kCountKeys = {"fold.max", "met1.budget", "route.rounds", "cell.tracks"};
const std::vector<std::string> kTextKeys = {"site.name", "vt.default_n", "vt.default_p"};

void templateKeysListed() {
    for (const auto &[key, unused] : kit().values) {
        int lists = 0;
        for (const auto *list : {&kPositiveKeys, &kLengthKeys, &kCountKeys, &kTextKeys})
            lists += static_cast<int>(std::count(list->begin(), list->end(), key));
        expect(lists == 1, "template key " + key + " is in " + std::to_string(lists) + " lists of this test",
               __LINE__);
    }
}

void templatePositiveKeys() {
    for (const auto &key : kPositiveKeys) {
        EXPECT_ERROR(edited(key, "0"), "edited.tmpl:");
        EXPECT_ERROR(edited(key, "0"), key + " must be positive, not 0");
        EXPECT_ERROR(edited(key, "-0.005"), key + " must be positive, not -0.005");
        EXPECT_ERROR(edited(key, "-0"), key + " must be positive, not -0");
        // the rows and the track count tie these two to the other keys
        if (key == "cell.height") EXPECT_ERROR(edited(key, "0.005"), "cell.height (0.005) must be above");
        else if (key == "met1.pitch") EXPECT_ERROR(edited(key, "0.005"), "must be cell.tracks");
        else EXPECT_NEAR(edited(key, "0.005").um(key), 0.005);
    }
}

// Lengths other than the positive ones may be zero. At zero the top of a band
// falls below its bottom, which the band check refuses.
void templateLengthKeys() {
    const std::vector<std::string> tops = {"signal.ymax", "ndiff.ymax", "pdiff.ymax", "pdiff.ymin"};
    for (const auto &key : kLengthKeys) {
        EXPECT_ERROR(edited(key, "-0.005"), key + " must not be negative, not -0.005");
        if (std::count(tops.begin(), tops.end(), key)) EXPECT_ERROR(edited(key, "0"), key + " (0) must be");
        else EXPECT_NEAR(edited(key, "0").um(key), 0);
    }
}

void templateCounts() {
    struct Limit {
        std::string key;
        long low, high;
    };
    for (const auto &[key, low, high] : std::vector<Limit>{{"fold.max", 1, 64}, {"met1.budget", 1, 100},
                                                             {"route.rounds", 0, 1000}}) {
        EXPECT_EQ(edited(key, std::to_string(low)).count(key), low);
        EXPECT_EQ(edited(key, std::to_string(high)).count(key), high);
        std::string below = std::to_string(low - 1), above = std::to_string(high + 1);
        EXPECT_ERROR(edited(key, below), key + " " + below + " is below the minimum of " + std::to_string(low));
        EXPECT_ERROR(edited(key, above), key + " " + above + " is above the maximum of " + std::to_string(high));
        EXPECT_ERROR(edited(key, "1e12"), key + " 1e+12 is above the maximum of " + std::to_string(high));
        EXPECT_ERROR(edited(key, "-1e12"), key + " -1e+12 is below the minimum of " + std::to_string(low));
        EXPECT_ERROR(edited(key, "2.5"), key + " 2.5 is not a whole number");
        EXPECT_ERROR(edited(key, "nan"), key + " value nan is not a finite number");
    }
    EXPECT_EQ(edited("route.rounds", "1e3").count("route.rounds"), 1000L);
    EXPECT_ERROR(kit().count("gate.pitch"), "gate.pitch is not a count");
}

// values that are each fine alone but do not fit together
void templateAcrossKeys() {
    EXPECT_ERROR(edited("cell.height", "4.075"), "cell.height (4.075) must be cell.tracks (12) times met1.pitch (0.34)");
    EXPECT_ERROR(edited("cell.height", "4080"), "cell.height (4080) must be cell.tracks");
    EXPECT_ERROR(edited("cell.tracks", "11"), "must be cell.tracks (11) times met1.pitch");
    EXPECT_ERROR(edited("cell.tracks", "0"), "cell.tracks 0 is below the minimum of 1");
    EXPECT_ERROR(edited("cell.tracks", "101"), "cell.tracks 101 is above the maximum of 100");
    EXPECT_ERROR(edited("ndiff.ymax", "2.22"), "pdiff.ymin (2.22) must be above ndiff.ymax (2.22)");
    EXPECT_NEAR(edited("ndiff.ymax", "2.215").um("ndiff.ymax"), 2.215);
    EXPECT_ERROR(edited("pdiff.ymax", "4.08"), "cell.height (4.08) must be above pdiff.ymax (4.08)");
    EXPECT_NEAR(edited("pdiff.ymax", "4.075").um("pdiff.ymax"), 4.075);
    EXPECT_ERROR(edited("signal.ymax", "4.08"), "cell.height (4.08) must be above signal.ymax (4.08)");
}

void templateGarbled() {
    EXPECT_ERROR(Template::parse(withLine("gate.pitch", ""), "edited.tmpl"), "edited.tmpl: gate.pitch is missing");
    EXPECT_ERROR(Template::parse(withLine("gate.pitch", "gate.pitch"), "edited.tmpl"),
                 "the value of gate.pitch is missing");
    EXPECT_ERROR(edited("gate.pitch", "template"), "the number of gate.pitch is missing, found 'template'");
    EXPECT_ERROR(edited("gate.pitch", "0.4x6"), "gate.pitch value '0.4x6' is not a number");
    EXPECT_ERROR(edited("gate.pitch", ".46.0"), "gate.pitch value '.46.0' is not a number");
    EXPECT_ERROR(edited("gate.pitch", "inferno"), "gate.pitch value 'inferno' is not a number");
    EXPECT_ERROR(edited("gate.pitch", "nan"), "gate.pitch value nan is not a finite number");
    EXPECT_ERROR(edited("gate.pitch", "-inf"), "gate.pitch value -inf is not a finite number");
    EXPECT_ERROR(edited("gate.pitch", "1e999"), "gate.pitch value 1e999 is out of range");
    EXPECT_ERROR(edited("gate.pitch", "0.463"), "gate.pitch 0.463 is not on the 5 nm grid");
    EXPECT_NEAR(edited("gate.pitch", "0.465").um("gate.pitch"), 0.465);
    EXPECT_NEAR(edited("li1.area", "0.0563").um("li1.area"), 0.0563);
    EXPECT_ERROR(edited("cell.height", "10737418.235"), "cell.height (10737418.235) must be cell.tracks");
    EXPECT_ERROR(edited("cell.height", "10737418.24"), "cell.height 10737418.24 um is beyond the 2147483647 units");
    EXPECT_ERROR(edited("site.name", "unit-12t"), "site.name 'unit-12t' is not a plain name");
    EXPECT_EQ(edited("vt.default_n", "nfet_01v8_lvt").text("vt.default_n"), std::string("nfet_01v8_lvt"));
    EXPECT_ERROR(edited("vt.default_n", "pfet_01v8"),
                 "vt.default_n pfet_01v8 does not name a model of polarity n in the template");
    EXPECT_ERROR(edited("vt.default_p", "nfet_01v8"),
                 "vt.default_p nfet_01v8 does not name a model of polarity p in the template");
    EXPECT_ERROR(edited("vt.default_p", "nokit_pfet"), "vt.default_p nokit_pfet does not name a model of polarity p");
    EXPECT_ERROR(edited("vt.default_n", "0.42"), "vt.default_n '0.42' is not a plain name");
    EXPECT_ERROR(Template::parse(kitText() + "gate.pitch 0.46\n", "edited.tmpl"), "gate.pitch is given twice");
    EXPECT_ERROR(edited("gate.pitch", "0x10"), "gate.pitch value '0x10' is not a decimal number");
    int last = static_cast<int>(std::count(kitText().begin(), kitText().end(), '\n')) + 1;
    EXPECT_ERROR(Template::parse(kitText() + "met1.pitchh 0.34\n", "edited.tmpl"),
                 "edited.tmpl:" + std::to_string(last) + ": met1.pitchh is not a key of the template");
    EXPECT_ERROR(Template::parse(kitText() + "Met1.pitch 0.34\n", "edited.tmpl"), "Met1.pitch is not a key");
    EXPECT_ERROR(Template::parse(kitText() + std::string("x\0 0.34\n", 8), "edited.tmpl"), "NUL byte in the template");

    // the line of a value is given
    int line = kit().lines.at("gate.pitch");
    EXPECT_ERROR(edited("gate.pitch", "0"), "edited.tmpl:" + std::to_string(line) + ": gate.pitch");
}

// the template with its nfet_01v8 model line replaced
Template withModel(const std::string &line) {
    const std::string original = "model nfet_01v8      n 0.42 0.15";
    std::string text = kitText();
    auto found = text.find(original);
    if (found == std::string::npos) throw std::runtime_error("the template has no line '" + original + "'");
    return Template::parse(text.replace(found, original.size(), line), "edited.tmpl");
}

void templateModels() {
    EXPECT_NEAR(withModel("model nfet_01v8 n 0.005 0.005").model("nfet_01v8")->minW, 0.005);
    EXPECT_ERROR(withModel("model nfet_01v8 n 0 0.15"),
                 "minimum W and L of nfet_01v8 must be positive, not 0 and 0.15");
    EXPECT_ERROR(withModel("model nfet_01v8 n 0.42 -0.15"), "must be positive, not 0.42 and -0.15");
    EXPECT_ERROR(withModel("model nfet_01v8 n nan 0.15"), "minimum W of nfet_01v8 nan is not a finite number");
    EXPECT_ERROR(withModel("model nfet_01v8 n 0.4x2 0.15"), "minimum W of nfet_01v8 '0.4x2' is not a number");
    EXPECT_ERROR(withModel("model nfet_01v8 x 0.42 0.15"), "model line needs name, n or p");
    EXPECT_ERROR(withModel("model nfet_01v8 n 0.42"), "model line needs name, n or p");
    EXPECT_ERROR(withModel("model pfet_01v8 p 0.42 0.15"), "model pfet_01v8 is given twice");
}

// The band checks compare each pair in both orders and at equal values.
void templateBands() {
    EXPECT_ERROR(edited("ndiff.ymax", "0.41"), "ndiff.ymax (0.41) must be above ndiff.ymin (0.41)");
    EXPECT_NEAR(edited("ndiff.ymax", "0.415").um("ndiff.ymax"), 0.415);
    EXPECT_ERROR(edited("ndiff.ymin", "1.485"), "ndiff.ymax (1.48) must be above ndiff.ymin (1.485)");
    EXPECT_ERROR(edited("pdiff.ymin", "3.68"), "pdiff.ymax (3.68) must be above pdiff.ymin (3.68)");
    EXPECT_NEAR(edited("pdiff.ymin", "3.675").um("pdiff.ymin"), 3.675);
    EXPECT_NEAR(edited("signal.ymin", "3.57").um("signal.ymin"), 3.57);
    EXPECT_ERROR(edited("signal.ymin", "3.575"), "signal.ymax (3.57) must be at or above signal.ymin (3.575)");
    EXPECT_ERROR(edited("signal.ymax", "0.505"), "signal.ymax (0.505) must be at or above signal.ymin (0.51)");
}

// hostile input: netlist values
Cell oneDevice(const std::string &lines, double drive = 1) {
    std::string text = ".subckt one A Y VPWR VGND\n" + lines +
                       "XMP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
                       ".ends\n";
    return parseNetlist(text, "one.sp", drive, kit());
}

std::string nDevice(const std::string &w, const std::string &l) {
    return "XMN0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=" + w + " l=" + l + "\n";
}

void netlistMaxima() {
    EXPECT_NEAR(oneDevice(nDevice("100", "0.15")).devices[0].w, 100);
    EXPECT_ERROR(oneDevice(nDevice("100.005", "0.15")),
                 "one.sp:2: W of XMN0 (100.005 um) is above the maximum of 100 um (device.max_w)");
    EXPECT_ERROR(oneDevice(nDevice("1e300", "0.15")), "W of XMN0 (1e+300 um) is above the maximum of 100 um");
    EXPECT_NEAR(oneDevice(nDevice("0.42", "1.0")).devices[0].l, 1.0);
    EXPECT_ERROR(oneDevice(nDevice("0.42", "1.005")),
                 "one.sp:2: L of XMN0 (1.005 um) is above the maximum of 1 um (device.max_l)");
    EXPECT_ERROR(oneDevice(nDevice("0.42", "1000")), "L of XMN0 (1000 um) is above the maximum of 1 um");

    // W at the maximum is refused by the row fit, before any overflow
    Cell wide = oneDevice(nDevice("100", "0.15"));
    EXPECT_ERROR(foldDevices(wide, kit()), "XMN0 needs 94 fingers");
}

void netlistNotFinite() {
    EXPECT_ERROR(oneDevice(nDevice("{1e200 * 1e200}", "0.15")), "one.sp:2: w of XMN0 is not a finite number (inf)");
    EXPECT_ERROR(oneDevice(nDevice("0.42", "{-1e200 * 1e200}")), "one.sp:2: l of XMN0 is not a finite number (-inf)");
    EXPECT_ERROR(oneDevice(nDevice("{1e200 * 1e200 - 1e200 * 1e200}", "0.15")), "w of XMN0 is not a finite number");
    EXPECT_ERROR(oneDevice(".param wn = {1e200 * 1e200 - 1e200 * 1e200}\n" + nDevice("{wn}", "0.15")),
                 "one.sp:2: .param wn is not a finite number");
    EXPECT_ERROR(oneDevice(".param wn = {1e200 * 1e200}\n" + nDevice("{wn}", "0.15")),
                 "one.sp:2: .param wn is not a finite number (inf)");
}

void driveNames() {
    EXPECT_EQ(driveName(1), std::string("1"));
    EXPECT_EQ(driveName(10), std::string("10"));
    EXPECT_EQ(driveName(1234567), std::string("1234567"));
    EXPECT_EQ(driveName(0.5), std::string("0p5"));
    EXPECT_EQ(driveName(5.845), std::string("5p845"));
    EXPECT_EQ(driveName(1.0000001), std::string("1p0000001"));
    EXPECT_ERROR(driveName(1e300), "drive 1e+300 does not give a plain cell name");
    EXPECT_ERROR(driveName(1e-7), "drive 1e-07 does not give a plain cell name");
    EXPECT_ERROR(driveName(0), "drive 0 is not a positive number");
    EXPECT_ERROR(driveName(-1), "drive -1 is not a positive number");
    EXPECT_ERROR(driveName(std::nan("")), "is not a positive number");
    EXPECT_ERROR(driveName(HUGE_VAL), "drive inf is not a positive number");
    EXPECT_ERROR(oneDevice(nDevice("0.42", "0.15"), 0), "one.sp: drive 0 is not a positive number");
    EXPECT_ERROR(oneDevice(nDevice("0.42", "0.15"), 1e300), "one.sp: drive 1e+300 does not give a plain cell name");
}

void readFolders() {
    EXPECT_ERROR(readNetlist(kSource + "/tests/cases", 1, kit()), "/tests/cases is a folder, not a file");
    EXPECT_ERROR(Template::load(kSource + "/template"), "/template is a folder, not a file");
    EXPECT_ERROR(Template::load(kSource + "/template/nokit.tmpl"), "cannot read template");
    EXPECT_ERROR(readNetlist(kSource + "/cells/nokit.sp", 1, kit()), "cannot read netlist");
}

// Declared directions against the devices. A pin on gates alone is an input, an
// output needs a source or drain, a pin that a device drives from a rail is no
// input, and the supplies are bidirectional. Pins on pass devices only may be
// declared either way.
Cell declared(const std::string &pininfo, const std::string &devices) {
    return parseNetlist(".subckt cell A0 A1 S Y VPWR VGND\n*.PININFO " + pininfo + "\n" + devices + ".ends\n",
                        "cell.sp", 1, kit());
}

const std::string kPassMux = "XNS SN S VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                             "XPS SN S VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
                             "XN0 Y SN A0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                             "XP0 Y S A0 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
                             "XN1 Y S A1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                             "XP1 Y SN A1 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n";

// Y is driven from VGND by XN2 and from VPWR by XP2, in the order given
std::string withDriver(const std::string &first, const std::string &second) {
    return kPassMux + first + second;
}
const std::string kDriverN = "XN2 Y A1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n";
const std::string kDriverP = "XP2 VPWR A1 Y VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n";

void pininfoDirections() {
    EXPECT_EQ(declared("A0:I A1:I S:I Y:O VPWR:B VGND:B", kPassMux).directions.at("A0"), std::string("input"));
    EXPECT_EQ(declared("A0:B Y:I", kPassMux).directions.at("Y"), std::string("input"));
    EXPECT_EQ(declared("A0:O", kPassMux).directions.at("A0"), std::string("output"));
    EXPECT_ERROR(declared("S:O", kPassMux), "cell.sp:2: .PININFO declares S an output, but S reaches only gates");
    EXPECT_ERROR(declared("S:B", kPassMux), "cell.sp:2: .PININFO declares S bidirectional, but S reaches only gates");
    EXPECT_ERROR(declared("VPWR:I", kPassMux), ".PININFO declares the supply VPWR an input, not B");
    EXPECT_ERROR(declared("VGND:O", kPassMux), ".PININFO declares the supply VGND an output, not B");
    EXPECT_EQ(declared("VGND:B", kPassMux).directions.at("VGND"), std::string("bidirectional"));

    // a pin driven from a rail, with the first driver named
    EXPECT_ERROR(declared("Y:I", withDriver(kDriverN, kDriverP)), ".PININFO declares Y an input, but XN2 drives it from VGND");
    EXPECT_ERROR(declared("Y:I", withDriver(kDriverP, kDriverN)), ".PININFO declares Y an input, but XP2 drives it from VPWR");
    EXPECT_EQ(declared("Y:O", withDriver(kDriverN, kDriverP)).directions.at("Y"), std::string("output"));
    EXPECT_EQ(declared("Y:B", withDriver(kDriverN, kDriverP)).directions.at("Y"), std::string("bidirectional"));

    // one source or drain is enough for an output; the line is that of the .PININFO
    EXPECT_EQ(declared("A1:O", kPassMux + kDriverN).directions.at("A1"), std::string("output"));
    EXPECT_ERROR(parseNetlist(".subckt cell A Y VPWR VGND\n*.PININFO A:I\n*.PININFO Y:I\n"
                                  "XMN0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                                  "XMP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n.ends\n",
                              "cell.sp", 1, kit()),
                 "cell.sp:3: .PININFO declares Y an input, but XMN0 drives it from VGND");

    // every cell of the library and of the generator tests keeps its directions
    std::vector<std::string> netlists = {kSource + "/cells/inv.sp", kSource + "/cells/cfglatch.sp"};
    for (const auto &entry : std::filesystem::directory_iterator(kSource + "/tests/cases/generator"))
        if (entry.path().extension() == ".sp" && entry.path().stem() != "glut4_tb") netlists.push_back(entry.path());
    for (const auto &netlist : netlists) {
        try {
            readNetlist(netlist, 1, kit());
        } catch (const Error &error) {
            expect(false, netlist + ": " + error.what(), __LINE__);
        }
    }
}

// bytes that are no text, and names outside ASCII
void netlistBytes() {
    auto withLineText = [](const std::string &line) {
        return parseNetlist(".subckt one A Y VPWR VGND\n" + line + "\n" + nDevice("0.42", "0.15") +
                                "XMP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n.ends\n",
                            "one.sp", 1, kit());
    };
    EXPECT_EQ(withLineText("* 0.42 \xc2\xb5m, \xe2\x80\x94 a comment in UTF-8").devices.size(), size_t(2));
    EXPECT_EQ(withLineText("*\ta comment with a tab\r").devices.size(), size_t(2));
    EXPECT_ERROR(withLineText(std::string("* a NUL \0 byte", 15)), "one.sp:2: NUL byte in the netlist");
    EXPECT_ERROR(withLineText("* a \x01 byte"), "one.sp:2: control character 0x01 in the netlist");
    EXPECT_ERROR(withLineText("* a \xff byte"), "one.sp:2: byte 0xff is not UTF-8 text");
    EXPECT_ERROR(withLineText("* a cut \xc3"), "one.sp:2: byte 0xc3 is not UTF-8 text");
    EXPECT_ERROR(withLineText("* an overlong \xc0\x80"), "one.sp:2: byte 0xc0 is not UTF-8 text");
    EXPECT_ERROR(withLineText("* a stray \x80"), "one.sp:2: byte 0x80 is not UTF-8 text");
    EXPECT_ERROR(oneDevice("XMN\xc3\xa9 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"),
                 "one.sp:2: device name 'XMN\xc3\xa9' may hold only ASCII letters, digits, underscores and brackets");
    EXPECT_EQ(oneDevice("XMN_0[1] Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n").devices[0].name,
              std::string("XMN_0[1]"));
    EXPECT_ERROR(parseNetlist(".subckt inv\xc3\xa9 A VPWR VGND\n.ends\n", "one.sp", 1, kit()),
                 "one.sp:1: subckt name 'inv\xc3\xa9' may hold only ASCII letters, digits and underscores");
    EXPECT_ERROR(parseNetlist(".subckt ../x A VPWR VGND\n.ends\n", "one.sp", 1, kit()),
                 "one.sp:1: subckt name '../x' may hold only ASCII letters, digits and underscores");
    EXPECT_ERROR(parseNetlist(".subckt\n.ends\n", "one.sp", 1, kit()), "one.sp:1: .subckt needs a name");
}

// Netlist and template reads stop at 1 MiB, so an endless file fails with a message.
void readLimit() {
    namespace fs = std::filesystem;
    fs::path folder = fs::temp_directory_path() / ("omber_read_limit_" + std::to_string(::getpid()));
    fs::create_directories(folder);
    std::string netlist = ".subckt one A Y VPWR VGND\n" + nDevice("0.42", "0.15") +
                          "XMP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n.ends\n";
    constexpr size_t kLimit = 1 << 20;
    auto padded = [&](size_t size) {
        fs::path path = folder / ("one_" + std::to_string(size) + ".sp");
        std::ofstream out(path, std::ios::binary);
        std::string comment = "*" + std::string(size - netlist.size() - 2, ' ') + "\n";
        out << comment << netlist;
        return path.string();
    };
    std::string atLimit = padded(kLimit), overLimit = padded(kLimit + 1);
    EXPECT_EQ(fs::file_size(atLimit), kLimit);
    EXPECT_EQ(readNetlist(atLimit, 1, kit()).devices.size(), size_t(2));
    EXPECT_ERROR(readNetlist(overLimit, 1, kit()), "netlist " + overLimit + " is longer than 1048576 bytes");
    EXPECT_ERROR(readNetlist("/dev/zero", 1, kit()), "netlist /dev/zero is longer than 1048576 bytes");
    EXPECT_ERROR(Template::load("/dev/zero"), "template /dev/zero is longer than 1048576 bytes");
    fs::remove_all(folder);
}

// a device parameter or a .param name given twice, and '=' without a name
void netlistRepeats() {
    EXPECT_ERROR(oneDevice(nDevice("0.42", "0.15 w=0.65")), "one.sp:2: w of XMN0 is given twice");
    EXPECT_ERROR(oneDevice(nDevice("0.42", "0.15 L=0.15")), "one.sp:2: l of XMN0 is given twice");
    EXPECT_ERROR(oneDevice(".param = 3\n" + nDevice("0.42", "0.15")),
                 "one.sp:2: .param assignment '=3' has no name before '='");
    EXPECT_ERROR(oneDevice(".param =3\n" + nDevice("0.42", "0.15")),
                 "one.sp:2: .param assignment '=3' has no name before '='");
    EXPECT_NEAR(oneDevice(".param wn = 0.5\n" + nDevice("{wn}", "0.15")).devices[0].w, 0.5);
    EXPECT_NEAR(oneDevice(".param wn= 0.5\n" + nDevice("{wn}", "0.15")).devices[0].w, 0.5);
}

// the message of a value off the grid names the drive that put it there
void driveOffGrid() {
    EXPECT_NEAR(oneDevice(nDevice("{0.65 * drive}", "0.15"), 1.2).devices[0].w, 0.78);
    EXPECT_ERROR(oneDevice(nDevice("{0.65 * drive}", "0.15"), 1.001),
                 "one.sp:2: W of XMN0 (0.65065 um at drive 1.001) is not on the 5 nm grid");
    EXPECT_ERROR(oneDevice(nDevice("0.42", "{0.15 * drive}"), 1.01),
                 "one.sp:2: L of XMN0 (0.1515 um at drive 1.01) is not on the 5 nm grid");
    EXPECT_ERROR(oneDevice(nDevice("0.4225", "0.15")), "one.sp:2: W of XMN0 (0.4225 um at drive 1) is not on the 5 nm grid");
}

// The longest file of a view is NAME.spice.tmp, at most 255 bytes.
void viewFileNames() {
    std::string atLimit = "omber12t__" + std::string(233, 'a') + "_1";
    EXPECT_EQ(viewFiles("out", atLimit).size(), size_t(3));
    EXPECT_ERROR(viewFiles("out", atLimit + "b"), "(246 bytes) gives file names of 256 bytes, over the 255");
    EXPECT_ERROR(viewFiles("out", "omber12t__inv/1"), "cell name 'omber12t__inv/1' is not a plain name");
    EXPECT_ERROR(viewFiles("out", ""), "cell name '' is not a plain name");
}

const check::Cases kCases = {
    {"expr_precedence", exprPrecedence},
    {"expr_unary_minus", exprUnaryMinus},
    {"expr_functions", exprFunctions},
    {"expr_errors", exprErrors},
    {"expr_number_range", exprNumberRange},
    {"route_band_fits", routeBandFits},
    {"route_band_too_tight", routeBandTooTight},
    {"route_stops_without_progress", routeStopsWithoutProgress},
    {"route_reserved_tracks", routeReservedTracks},
    {"route_rip_up_rounds", routeRipUp},
    {"met1_budget", met1Budget},
    {"long_gate_columns", longGateColumns},
    {"long_gate_threshold", longGateThreshold},
    {"mid_length_gate_column", midLengthGateColumn},
    {"inverter_drive_1", inverterDrive1},
    {"latch_break_boundaries", latchBreakBoundaries},
    {"latch_port_directions", latchPortDirections},
    {"template_across_keys", templateAcrossKeys},
    {"poly_gap_at_limit", polyGapAtLimit},
    {"folded_poly_bars", foldedPolyBars},
    {"pad_search_backtracks", padSearchBacktracks},
    {"pad_no_room", padNoRoom},
    {"pad_li_bridges", padLiBridges},
    {"pad_room_after_folding", padRoomAfterFolding},
    {"pad_room_at_limit", padRoomAtLimit},
    {"device_to_fold", deviceToFoldCases},
    {"fold_devices_asked", foldDevicesAsked},
    {"split_fits_at_limit", splitFitsAtLimit},
    {"split_joins_tg_path", splitJoinsTgPath},
    {"split_too_wide_stays_apart", splitTooWideStaysApart},
    {"split_pads_drawn", splitPadsDrawn},
    {"split_pads_fit", splitPadsFit},
    {"split_domino_drawn", splitDominoDrawn},
    {"dmux4_splits_folded", dmux4SplitsFolded},
    {"splits_apart_positions", splitsApartPositions},
    {"npc_bridges_kept", npcBridgesKept},
    {"vt_rules_at_limits", vtRulesAtLimits},
    {"vt_gate_moves_one_site", vtGateMovesOneSite},
    {"vt_edge", vtEdge},
    {"vt_across_channel", vtAcrossChannel},
    {"lower_bound_sites", lowerBoundCases},
    {"arrange_width_matches", arrangeWidthMatches},
    {"arrange_width_splits_apart", arrangeWidthSplitsApart},
    {"search_bound_domino", searchBoundDomino},
    {"search_bound_inverters", searchBoundInverters},
    {"search_seeds", searchSeeds},
    {"narrowed_falls_back", narrowedFallsBack},
    {"retry_removes_open", retryRemovesOpen},
    {"wiring_cost", wiringCost},
    {"empty_columns", emptyColumns},
    {"empty_column_layout", emptyColumnLayout},
    {"expr_nesting_limit", exprNestingLimit},
    {"to_units_limits", toUnitsLimits},
    {"number_checks", numberChecks},
    {"template_keys_listed", templateKeysListed},
    {"template_positive_keys", templatePositiveKeys},
    {"template_length_keys", templateLengthKeys},
    {"template_counts", templateCounts},
    {"template_garbled", templateGarbled},
    {"template_models", templateModels},
    {"template_bands", templateBands},
    {"netlist_maxima", netlistMaxima},
    {"netlist_not_finite", netlistNotFinite},
    {"drive_names", driveNames},
    {"read_folders", readFolders},
    {"pininfo_directions", pininfoDirections},
    {"netlist_bytes", netlistBytes},
    {"read_limit", readLimit},
    {"netlist_repeats", netlistRepeats},
    {"drive_grid_message", driveOffGrid},
    {"view_file_names", viewFileNames},
};

} // namespace

int main(int argc, char **argv) { return check::run(kCases, argc, argv, "unit_tests"); }
