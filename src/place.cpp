#include "place.hpp"
#include "arrange.hpp"
#include "layout.hpp"
#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <set>
#include <tuple>

namespace omber {
namespace {

constexpr int kExactLimit = 12;     // columns; more than this take the search alone
constexpr int kVtSteps = 64;        // one-site moves for an implant rule

const Finger *fingerOf(const Placement &placement, int index) {
    return index < 0 ? nullptr : &placement.fingers[index];
}

bool shareable(const Finger &a, const Finger &b) {
    return a.right == b.left && a.w == b.w && a.model == b.model;
}

void flip(Finger &finger) { std::swap(finger.left, finger.right); }

// Orientation o: bit 0 flips the n finger, bit 1 the p finger.
struct Oriented {
    const Finger *n = nullptr, *p = nullptr;
    Finger nf, pf;
};

Oriented orient(const Placement &placement, const Column &column, int o) {
    Oriented result;
    if (column.n >= 0) {
        result.nf = placement.fingers[column.n];
        if (o & 1) flip(result.nf);
        result.n = &result.nf;
    }
    if (column.p >= 0) {
        result.pf = placement.fingers[column.p];
        if (o & 2) flip(result.pf);
        result.p = &result.pf;
    }
    return result;
}

// A break in either row moves every later column by the same step, so the cost
// counts the boundaries that break, not the rows that break there.
bool split(const Oriented &column) { return column.n && column.p && column.n->gate != column.p->gate; }

int breaks(const Oriented &a, const Oriented &b, bool splitsApart) {
    bool crowded = splitsApart && split(a) && split(b) && (a.n->gate != b.n->gate || a.p->gate != b.p->gate);
    bool nShared = a.n && b.n && !crowded && shareable(*a.n, *b.n);
    bool pShared = a.p && b.p && !crowded && shareable(*a.p, *b.p);
    bool nBreak = a.n && b.n && !nShared;
    bool pBreak = a.p && b.p && !pShared;
    if (nBreak || pBreak) return 1;
    return nShared || pShared ? 0 : 1;
}

int orientations(const Column &column) {
    return (column.n >= 0 ? 2 : 1) * (column.p >= 0 ? 2 : 1);
}

int orientationCode(const Column &column, int index) {
    if (column.n >= 0 && column.p >= 0) return index;
    if (column.n >= 0) return index;        // 0 or 1
    return index << 1;                       // 0 or 2
}

struct Order {
    std::vector<int> columns;
    std::vector<int> codes;
    int cost = std::numeric_limits<int>::max();
};

Order exactOrder(const Placement &placement) {
    const auto &columns = placement.columns;
    int count = static_cast<int>(columns.size());
    int states = 1 << count;
    const int inf = std::numeric_limits<int>::max() / 2;
    // best[mask][last][o]
    std::vector<int> best(static_cast<size_t>(states) * count * 4, inf);
    std::vector<int> from(best.size(), -1);
    auto at = [&](int mask, int last, int o) { return (static_cast<size_t>(mask) * count + last) * 4 + o; };

    for (int c = 0; c < count; ++c)
        for (int k = 0; k < orientations(columns[c]); ++k)
            best[at(1 << c, c, orientationCode(columns[c], k))] = 0;

    for (int mask = 1; mask < states; ++mask)
        for (int last = 0; last < count; ++last) {
            if (!(mask & (1 << last))) continue;
            for (int o = 0; o < 4; ++o) {
                int cost = best[at(mask, last, o)];
                if (cost >= inf) continue;
                Oriented a = orient(placement, columns[last], o);
                for (int next = 0; next < count; ++next) {
                    if (mask & (1 << next)) continue;
                    for (int k = 0; k < orientations(columns[next]); ++k) {
                        int code = orientationCode(columns[next], k);
                        int total = cost + breaks(a, orient(placement, columns[next], code), placement.splitsApart);
                        size_t target = at(mask | (1 << next), next, code);
                        if (total < best[target]) {
                            best[target] = total;
                            from[target] = static_cast<int>(at(mask, last, o));
                        }
                    }
                }
            }
        }

    Order order;
    int full = states - 1;
    size_t end = 0;
    for (int last = 0; last < count; ++last)
        for (int o = 0; o < 4; ++o)
            if (best[at(full, last, o)] < order.cost) {
                order.cost = best[at(full, last, o)];
                end = at(full, last, o);
            }
    for (long state = static_cast<long>(end); state >= 0; state = from[state]) {
        order.columns.push_back(static_cast<int>((state / 4) % count));
        order.codes.push_back(static_cast<int>(state % 4));
    }
    std::reverse(order.columns.begin(), order.columns.end());
    std::reverse(order.codes.begin(), order.codes.end());
    return order;
}

double rowTop(const Template &tmpl, char row) { return row == 'n' ? tmpl.um("ndiff.ymax") : tmpl.um("pdiff.ymax"); }
double rowBottom(const Template &tmpl, char row) { return row == 'n' ? tmpl.um("ndiff.ymin") : tmpl.um("pdiff.ymin"); }

Coord fingerBottom(const Template &tmpl, const Finger &finger) {
    return finger.row == 'n' ? tmpl.units("ndiff.ymin") : tmpl.units("pdiff.ymax") - finger.w;
}

} // namespace

// Threshold implants. Magic draws HVTP around pfet_01v8_hvt gates and LVTN
// around *_lvt gates, grown by vt.enclose. The rules between gates of other
// flavours and between islands of one flavour are kept here, as distances
// between gate edges.
Implant implantOf(const std::string &model) {
    auto endsWith = [&](const std::string &tail) {
        return model.size() >= tail.size() && model.compare(model.size() - tail.size(), tail.size(), tail) == 0;
    };
    if (endsWith("_lvt")) return Implant::lvt;
    if (endsWith("_hvt")) return Implant::hvt;
    return Implant::none;
}

bool defaultVt(const Finger &finger, const Template &tmpl) {
    return finger.model == tmpl.text(finger.row == 'n' ? "vt.default_n" : "vt.default_p");
}

static Coord fingerLeft(const Finger &finger, int position, Coord halfPitch) { return position * halfPitch - finger.l / 2; }

VtGap vtGap(const Finger &a, int positionA, const Finger &b, int positionB, const Template &tmpl) {
    Coord half = toUnits(tmpl.um("gate.pitch") / 2);
    VtGap gap;
    Coord ax = positionA * half, bx = positionB * half;
    gap.dx = std::abs(ax - bx) - (a.l + b.l) / 2;
    Coord aBottom = fingerBottom(tmpl, a), bBottom = fingerBottom(tmpl, b);
    gap.dy = std::max(aBottom - (bBottom + b.w), bBottom - (aBottom + a.w));
    return gap;
}

std::string vtProblem(const Finger &a, int positionA, const Finger &b, int positionB, const Template &tmpl) {
    Implant ia = implantOf(a.model), ib = implantOf(b.model);
    VtGap gap = vtGap(a, positionA, b, positionB, tmpl);
    Coord distance = std::max(gap.dx, gap.dy);
    bool sourceDrain = gap.dy < 0;   // side by side in one row

    if (ia == ib) {
        if (ia == Implant::none) return "";
        // one island, or two kept apart
        Coord apart = distance - 2 * tmpl.units("vt.enclose");
        std::string space = ia == Implant::hvt ? "hvtp.space" : "lvtn.space";
        if (apart <= tmpl.units("vt.merge") || apart >= tmpl.units(space)) return "";
        return space;
    }
    std::string rule;
    if ((ia == Implant::lvt && ib == Implant::hvt) || (ia == Implant::hvt && ib == Implant::lvt))
        rule = "lvt.space_hvtp";
    else if (ia == Implant::lvt || ib == Implant::lvt)
        rule = sourceDrain ? "vt.space_sd" : "vt.space";
    else if (a.row == 'p' && b.row == 'p')
        rule = "vt.space";
    if (rule.empty() || distance >= tmpl.units(rule)) return "";
    return rule;
}

// Half pitches from a gate's centre to its contacts: licon.11 must clear the gate,
// and the template gives long gates two whatever their length.
int gateSpan(double l, const Template &tmpl) {
    Coord half = toUnits(tmpl.um("gate.pitch") / 2);
    Coord reach = tmpl.units("licon.size") / 2 + tmpl.units("licon.space_gate") + toUnits(l) / 2;
    int span = static_cast<int>((reach + half - 1) / half);
    if (l + 1e-9 >= tmpl.um("gate.long_l")) span = std::max(span, 2);
    return std::max(span, 1);
}

std::vector<Finger> foldDevices(Cell &cell, const Template &tmpl, const std::map<int, int> &least) {
    std::vector<Finger> fingers;
    int most = static_cast<int>(tmpl.um("fold.max"));
    for (const auto &[index, wanted] : least)
        if (index < 0 || static_cast<size_t>(index) >= cell.devices.size() || wanted < 1 || wanted > most)
            fail(cell.name + ": internal error, " + std::to_string(wanted) + " fingers asked of device " +
                 std::to_string(index) + " of " + std::to_string(cell.devices.size()));
    for (size_t index = 0; index < cell.devices.size(); ++index) {
        Device &device = cell.devices[index];
        char row = device.polarity;
        Coord room = toUnits(rowTop(tmpl, row) - rowBottom(tmpl, row));
        Coord w = toUnits(device.w);
        int fewest = static_cast<int>((w + room - 1) / room);
        if (fewest > most)
            fail(device.where + ": " + cell.name + ": " + device.name + " needs " + std::to_string(fewest) + " fingers of at most " +
                 std::to_string(toUm(room)) + " um, more than the " + std::to_string(most) +
                 " that the template allows, so this drive does not fit the rows");

        // equal fingers on the 5 nm grid, else the nearest total that splits evenly
        auto asked = least.find(static_cast<int>(index));
        int start = asked == least.end() ? fewest : std::max(fewest, asked->second);
        int count = start;
        while (count <= most && w % count != 0) ++count;
        Coord each;
        if (count <= most) {
            each = w / count;
        } else {
            count = start;
            each = (w + count / 2) / count;
            if (each * count > count * room) each = room;
            Coord drawn = each * count;
            cell.notes.push_back(device.name + ": W of " + std::to_string(toUm(w)).substr(0, 6) + " um drawn as " +
                                 std::to_string(count) + " fingers of " + std::to_string(toUm(each)).substr(0, 6) +
                                 " um");
            device.w = toUm(drawn);
        }
        if (start > fewest)
            cell.notes.push_back(device.name + ": " + std::to_string(count) + " fingers where " + std::to_string(fewest) +
                                 " would fit, to leave room for the poly contacts");
        Implant implant = implantOf(device.model);
        if (implant != Implant::none) {
            std::string width = implant == Implant::hvt ? "hvtp.width" : "lvtn.width";
            if (toUnits(device.l) + 2 * tmpl.units("vt.enclose") < tmpl.units(width))
                fail(device.where + ": " + cell.name + ": the implant around " + device.name + " is narrower than " + width);
        }
        for (int k = 0; k < count; ++k) {
            Finger finger;
            finger.device = static_cast<int>(index);
            finger.row = row;
            finger.gate = device.gate;
            finger.left = k % 2 ? device.drain : device.source;
            finger.right = k % 2 ? device.source : device.drain;
            finger.w = each;
            finger.l = toUnits(device.l);
            finger.model = device.model;
            finger.span = gateSpan(device.l, tmpl);
            fingers.push_back(finger);
        }
    }
    return fingers;
}

void positionColumns(Placement &placement, const Template &tmpl, const Cell &cell) {
    struct RowState {
        int contact = -1;     // right contact of the last finger in the row
        int column = -1;
        const Finger *finger = nullptr;
    };
    RowState rows[2];
    int previousGate = 0, previousSpan = 0, widest = 0;
    int clear = 0;   // leftmost contact after an empty column
    Coord half = toUnits(tmpl.um("gate.pitch") / 2);
    Coord edge = tmpl.units("vt.edge");

    for (size_t c = 0; c < placement.columns.size(); ++c) {
        Column &column = placement.columns[c];
        int s = column.span;

        // An empty column keeps a site from the contacts on either side, so it widens a break by one site
        if (column.n < 0 && column.p < 0) {
            int gate = c == 0 ? 2 + s : previousGate + previousSpan + s;
            for (const auto &row : rows)
                if (row.finger) gate = std::max(gate, row.contact + 2 + s);
            column.position = gate;
            clear = gate + s + 2;
            previousGate = gate;
            previousSpan = s;
            widest = std::max(widest, gate + s);
            continue;
        }

        const Finger *members[2] = {fingerOf(placement, column.n), fingerOf(placement, column.p)};
        bool crowded = placement.splitsApart && c > 0 && splitsCrowd(placement, placement.columns[c - 1], column);
        bool share[2] = {false, false};
        for (int r = 0; r < 2; ++r)
            share[r] = members[r] && rows[r].finger && rows[r].column == static_cast<int>(c) - 1 && !crowded &&
                       shareable(*rows[r].finger, *members[r]);

        int gate = 0;
        for (;;) {
            gate = std::max(c == 0 ? 2 + s : previousGate + previousSpan + s, clear + s);
            for (int r = 0; r < 2; ++r) {
                if (!members[r] || !rows[r].finger) continue;
                if (share[r]) gate = std::max(gate, rows[r].contact + s);
                else gate = std::max(gate, rows[r].contact + 4 + s);
            }
            bool stable = true;
            for (int r = 0; r < 2; ++r)
                if (share[r] && rows[r].contact + s != gate) {
                    share[r] = false;
                    stable = false;
                }
            if (stable) break;
        }

        // A gate of another flavour moves right in steps of one site until
        // every implant rule holds against the gates already placed and the
        // left cell edge. A move ends any diffusion shared with the left.
        auto vtClash = [&](int at) -> std::string {
            for (int r = 0; r < 2; ++r) {
                const Finger *finger = members[r];
                if (!finger) continue;
                if (!defaultVt(*finger, tmpl) && fingerLeft(*finger, at, half) < edge) return "vt.edge";
                for (size_t d = 0; d < c; ++d)
                    for (int f : {placement.columns[d].n, placement.columns[d].p}) {
                        if (f < 0) continue;
                        std::string rule = vtProblem(*finger, at, placement.fingers[f], placement.columns[d].position, tmpl);
                        if (!rule.empty()) return rule;
                    }
            }
            if (members[0] && members[1]) {
                std::string rule = vtProblem(*members[0], at, *members[1], at, tmpl);
                if (!rule.empty()) fail(cell.devices[members[0]->device].where + ": the n and p gates of " + column.gate + " break " + rule +
                                          " across the channel");
            }
            return "";
        };
        std::string clash = vtClash(gate);
        if (!clash.empty()) {
            for (int r = 0; r < 2; ++r)
                if (members[r] && rows[r].finger) gate = std::max(gate, rows[r].contact + 4 + s);
            for (int step = 0; !(clash = vtClash(gate)).empty(); ++step) {
                if (step >= kVtSteps) fail(cell.name + ": gate " + column.gate + " finds no place that keeps " + clash);
                gate += 2;
            }
        }

        column.position = gate;
        for (int r = 0; r < 2; ++r)
            if (members[r]) rows[r] = {gate + s, static_cast<int>(c), members[r]};
        previousGate = gate;
        previousSpan = s;
        widest = std::max(widest, gate + s);
    }

    // right cell edge
    int width = widest + 2;
    auto rightClear = [&]() {
        for (const auto &column : placement.columns)
            for (int f : {column.n, column.p}) {
                if (f < 0) continue;
                const Finger &finger = placement.fingers[f];
                if (!defaultVt(finger, tmpl) && width * half - (column.position * half + finger.l / 2) < edge)
                    return false;
            }
        return true;
    };
    for (int step = 0; !rightClear(); ++step) {
        if (step >= kVtSteps) fail(cell.name + ": no cell width keeps vt.edge at the right edge");
        width += 2;
    }
    placement.widthHalfPitches = width;
}

std::string gateNet(const Placement &placement, const Column &column, char row) {
    if (row != 'n' && row != 'p') fail("gateNet: row must be n or p, not '" + std::string(1, row) + "'");
    if (row == 'p' && column.split) return placement.fingers.at(column.p).gate;
    return column.gate;
}

bool splitsCrowd(const Placement &placement, const Column &left, const Column &right) {
    if (!left.split || !right.split) return false;
    for (const Column *column : {&left, &right})
        if (column->n < 0 || column->p < 0) fail("splitsCrowd: a split column needs an n and a p finger");
    return left.gate != right.gate || gateNet(placement, left, 'p') != gateNet(placement, right, 'p');
}

static Coord floorDiv(Coord a, Coord b) { return a / b - (a % b != 0 && (a < 0) != (b < 0)); }
static Coord ceilDiv(Coord a, Coord b) { return -floorDiv(-a, b); }

bool splitFits(const Finger &n, const Finger &p, const Template &tmpl) {
    if (n.row != 'n' || p.row != 'p') fail("splitFits: wants an n finger and a p finger, in that order");
    Coord dy = toUnits(tmpl.um("met1.pitch") / 2);
    Coord halfLicon = tmpl.units("licon.size") / 2;
    Coord keep = tmpl.units("licon.poly_space_diff");
    Coord keepP = std::max(keep, tmpl.units("licon.poly_space_pdiff"));
    Coord nTop = tmpl.units("ndiff.ymin") + n.w;
    Coord pBottom = tmpl.units("pdiff.ymax") - p.w;

    // lowest n pad and highest p pad that keep licon.14, and licon.9 to the p diffusion
    Coord lowest = ceilDiv(nTop + keep + halfLicon, dy);
    Coord highest = floorDiv(pBottom - keepP - halfLicon, dy);

    // rows between the two pads for poly.2, and for li.3 between their li1
    Coord padHeight = 2 * (halfLicon + tmpl.units("licon.enc_poly"));
    Coord steps = std::max(ceilDiv(padHeight + tmpl.units("poly.space"), dy),
                           ceilDiv(tmpl.units("li1.width") + tmpl.units("li1.space"), dy));
    return highest - lowest >= steps;
}

namespace {

int sharedDiffusion(const Finger &a, const Finger &b) {
    int count = 0;
    for (const auto &net : std::set<std::string>{a.left, a.right})
        if (net == b.left || net == b.right) ++count;
    return count;
}

// n and p fingers on one gate net share a column
std::vector<Column> pairByGate(const Placement &placement) {
    std::vector<Column> columns;
    std::vector<std::string> gates;
    std::map<std::string, std::vector<int>> nByGate, pByGate;
    for (size_t f = 0; f < placement.fingers.size(); ++f) {
        const Finger &finger = placement.fingers[f];
        if (!nByGate.count(finger.gate) && !pByGate.count(finger.gate)) gates.push_back(finger.gate);
        (finger.row == 'n' ? nByGate : pByGate)[finger.gate].push_back(static_cast<int>(f));
    }
    for (const auto &gate : gates) {
        auto &ns = nByGate[gate];
        auto &ps = pByGate[gate];
        for (size_t k = 0; k < std::max(ns.size(), ps.size()); ++k) {
            Column column;
            column.gate = gate;
            column.n = k < ns.size() ? ns[k] : -1;
            column.p = k < ps.size() ? ps[k] : -1;
            for (int f : {column.n, column.p})
                if (f >= 0) column.span = std::max(column.span, placement.fingers[f].span);
            columns.push_back(column);
        }
    }
    return columns;
}

// Leftover n-only and p-only columns become split columns, partners that share
// both diffusion nets first, then one, then any in order.
void joinSplitColumns(Placement &placement, const Template &tmpl, const std::set<int> &whole) {
    std::vector<size_t> nOnly, pOnly;
    for (size_t c = 0; c < placement.columns.size(); ++c) {
        const Column &column = placement.columns[c];
        if (column.n >= 0 && column.p < 0) nOnly.push_back(c);
        if (column.p >= 0 && column.n < 0) pOnly.push_back(c);
    }
    std::vector<bool> gone(placement.columns.size(), false);
    for (int wanted : {2, 1, 0})
        for (size_t a : nOnly) {
            Column &column = placement.columns[a];
            if (column.p >= 0) continue;
            const Finger &n = placement.fingers[column.n];
            for (size_t b : pOnly) {
                if (gone[b]) continue;
                const Column &other = placement.columns[b];
                const Finger &p = placement.fingers[other.p];
                if (wanted > 0 && sharedDiffusion(n, p) != wanted) continue;
                if (whole.count(column.n) || whole.count(other.p)) continue;
                if (!splitFits(n, p, tmpl) || !vtProblem(n, 0, p, 0, tmpl).empty()) continue;
                column.p = other.p;
                column.span = std::max(column.span, other.span);
                column.split = true;
                gone[b] = true;
                break;
            }
        }
    std::vector<Column> kept;
    for (size_t c = 0; c < placement.columns.size(); ++c)
        if (!gone[c]) kept.push_back(placement.columns[c]);
    placement.columns = kept;
}

// Two neighbouring split columns put four pads in one stretch of channel, more
// than it holds unless both rows' gates match. Of each such pair, the one
// whose fingers share fewer diffusion nets is returned.
std::vector<const Column *> crowdedSplits(const Placement &placement, const Template &tmpl) {
    Coord half = toUnits(tmpl.um("gate.pitch") / 2);
    Coord padHalf = tmpl.units("licon.size") / 2 + tmpl.units("licon.enc_poly_end");
    auto padHalfWidth = [&](const Column &column) {
        Coord widest = padHalf;
        for (int f : {column.n, column.p})
            if (f >= 0) widest = std::max(widest, placement.fingers[f].l / 2);
        return widest;
    };
    std::vector<const Column *> crowded;
    const auto &columns = placement.columns;
    for (size_t c = 1; c < columns.size(); ++c) {
        const Column &left = columns[c - 1], &right = columns[c];
        if (!splitsCrowd(placement, left, right)) continue;
        Coord gap = (right.position - left.position) * half - padHalfWidth(left) - padHalfWidth(right);
        if (gap >= tmpl.units("poly.space")) continue;
        auto shared = [&](const Column &column) {
            return sharedDiffusion(placement.fingers[column.n], placement.fingers[column.p]);
        };
        crowded.push_back(shared(right) <= shared(left) ? &right : &left);
    }
    return crowded;
}

// diffusion contact sites
void placeDiffusionContacts(Placement &placement, const Template &tmpl, const Cell &cell) {
    struct Site {
        std::string net;
        Coord bottom = std::numeric_limits<Coord>::max(), top = std::numeric_limits<Coord>::min();
    };
    std::map<std::pair<char, int>, Site> sites;
    std::map<std::string, int> uses;
    for (const auto &column : placement.columns)
        for (int f : {column.n, column.p}) {
            if (f < 0) continue;
            const Finger &finger = placement.fingers[f];
            Coord bottom = fingerBottom(tmpl, finger);
            for (int side = 0; side < 2; ++side) {
                int position = column.position + (side ? column.span : -column.span);
                const std::string &net = side ? finger.right : finger.left;
                Site &site = sites[{finger.row, position}];
                if (!site.net.empty() && site.net != net)
                    fail(cell.name + ": internal error, two nets at one diffusion contact");
                if (site.net.empty()) ++uses[net];
                site.net = net;
                site.bottom = std::min(site.bottom, bottom);
                site.top = std::max(site.top, bottom + finger.w);
            }
        }
    for (const auto &column : placement.columns) {
        if (!column.gate.empty()) ++uses[column.gate];
        if (column.split) ++uses[gateNet(placement, column, 'p')];
    }

    // licon stacks keep out of the channel nodes so that li1 can cross there
    Coord pitch = toUnits(tmpl.um("met1.pitch") / 2);
    Coord half = toUnits(tmpl.um("li1.width") / 2);
    Coord licon = tmpl.units("licon.size");
    Coord space = tmpl.units("licon.space");
    Coord enclose = tmpl.units("licon.enc_diff_end");
    Coord nTop = tmpl.units("ndiff.ymax"), pBottom = tmpl.units("pdiff.ymin");
    // channel nodes: centres above nTop - half and below pBottom + half
    Coord firstChannel = (nTop - half) / pitch + 1;
    Coord lastChannel = (pBottom + half) / pitch;
    while (lastChannel * pitch >= pBottom + half) --lastChannel;
    Coord liEnd = tmpl.units("li1.enc_licon_end");
    Coord nLimit = firstChannel * pitch - half - liEnd;
    Coord pLimit = lastChannel * pitch + half + liEnd;

    for (const auto &[key, site] : sites) {
        bool needed = cell.isPort(site.net) || uses[site.net] > 1;
        if (!needed) continue;
        ContactStack stack;
        stack.row = key.first;
        stack.position = key.second;
        stack.net = site.net;
        stack.diffBottom = site.bottom;
        stack.diffTop = site.top;
        Coord low = site.bottom + enclose, high = site.top - enclose;
        if (stack.row == 'n') high = std::min(high, nLimit);
        else low = std::max(low, pLimit);
        if (high - low < licon)
            fail(cell.name + ": diffusion of net " + site.net + " is too short for a contact");
        int count = static_cast<int>((high - low - licon) / (licon + space)) + 1;
        Coord total = licon + (count - 1) * (licon + space);
        Coord start = low + (high - low - total) / 2;
        for (int k = 0; k < count; ++k) stack.centres.push_back(start + licon / 2 + k * (licon + space));
        placement.contacts.push_back(stack);
    }
}

// the split column nearest a column, preferring one whose fingers share fewer diffusion nets
const Column *nearestSplit(const Placement &placement, int near) {
    const Column *best = nullptr;
    int position = placement.columns.at(near).position;
    auto score = [&](const Column &column) {
        return std::make_pair(std::abs(column.position - position),
                              sharedDiffusion(placement.fingers[column.n], placement.fingers[column.p]));
    };
    for (const auto &column : placement.columns)
        if (column.split && (!best || score(column) <= score(*best))) best = &column;
    return best;
}

} // namespace

// whether a device can be drawn as this many fingers, within fold.max and its model's least W
static bool foldsTo(const Device &device, int fingers, const Template &tmpl) {
    const DeviceModel *model = tmpl.model(device.model);
    return model && fingers <= static_cast<int>(tmpl.um("fold.max")) && toUnits(device.w) >= fingers * toUnits(model->minW);
}

int deviceToFold(const Cell &cell, const Placement &placement, size_t column, const Template &tmpl) {
    const auto &columns = placement.columns;
    if (column >= columns.size())
        fail(cell.name + ": internal error, column " + std::to_string(column) + " of " + std::to_string(columns.size()));
    Coord middle = (tmpl.units("ndiff.ymax") + tmpl.units("pdiff.ymin")) / 2;
    Coord keep = tmpl.units("licon.poly_space_diff");
    Coord keepP = std::max(keep, tmpl.units("licon.poly_space_pdiff"));

    std::map<int, int> count;
    std::map<std::pair<std::string, char>, int> byGate;
    for (const auto &finger : placement.fingers) {
        ++count[finger.device];
        ++byGate[{finger.gate, finger.row}];
    }

    // the tightest finger first, then one that fills a column the other row leaves empty
    struct Choice {
        Coord room;
        bool widens;
        int device;
        bool operator<(const Choice &other) const {
            return std::tie(room, widens, device) < std::tie(other.room, other.widens, other.device);
        }
    };
    std::set<Choice> choices;
    size_t low = column == 0 ? 0 : column - 1, high = std::min(column + 1, columns.size() - 1);
    for (size_t c = low; c <= high; ++c)
        for (int f : {columns[c].n, columns[c].p}) {
            if (f < 0) continue;
            const Finger &finger = placement.fingers[f];
            const Device &device = cell.devices.at(finger.device);
            int next = count[finger.device] + 1;
            if (!foldsTo(device, next, tmpl)) continue;
            Coord room = finger.row == 'n' ? middle - tmpl.units("ndiff.ymin") - finger.w - keep
                                           : tmpl.units("pdiff.ymax") - finger.w - middle - keepP;
            char other = finger.row == 'n' ? 'p' : 'n';
            bool widens = byGate[{finger.gate, finger.row}] >= byGate[{finger.gate, other}];
            choices.insert({room, widens, finger.device});
        }
    return choices.empty() ? -1 : choices.begin()->device;
}

namespace {

Placement placeFolded(Cell &cell, const Template &tmpl, const PlaceOptions &options, const std::map<int, int> &least,
                      std::set<int> *undone = nullptr) {
    const std::vector<Finger> folded = foldDevices(cell, tmpl, least);

    // A split column that leaves a neighbour's pads no room is undone, and the
    // columns are paired and ordered again with its two fingers kept whole.
    // The search makes split columns of its own only in the first round, so
    // that the rounds end after a few.
    PlaceOptions current = options;
    Placement placement;
    for (int round = 0;; ++round) {
        if (round == 1) current.searchSplits = false;
        placement = Placement{};
        placement.fingers = folded;
        placement.splitsApart = current.splitsApart;
        placement.lowerBound = lowerBoundSites(placement.fingers, tmpl);
        placement.columns = pairByGate(placement);
        if (current.split) joinSplitColumns(placement, tmpl, current.whole);

        // order for diffusion sharing, then for wiring
        placement.exactOrder = static_cast<int>(placement.columns.size()) < kExactLimit;
        if (placement.exactOrder) {
            Order order = exactOrder(placement);
            std::vector<Column> ordered;
            for (size_t k = 0; k < order.columns.size(); ++k) {
                Column column = placement.columns[order.columns[k]];
                if (column.n >= 0 && (order.codes[k] & 1)) flip(placement.fingers[column.n]);
                if (column.p >= 0 && (order.codes[k] & 2)) flip(placement.fingers[column.p]);
                ordered.push_back(column);
            }
            placement.columns = ordered;
        }
        arrangeColumns(placement, cell, tmpl, current, placement.exactOrder);
        addEmptyColumns(placement, current.extraColumns);
        positionColumns(placement, tmpl, cell);
        placeDiffusionContacts(placement, tmpl, cell);

        bool anySplit = std::any_of(placement.columns.begin(), placement.columns.end(),
                                    [](const Column &column) { return column.split; });
        if (!anySplit) break;
        std::vector<const Column *> crowded = crowdedSplits(placement, tmpl);

        // the pads of each split column and two columns either side, quicker to refute than the whole cell
        if (crowded.empty())
            for (size_t c = 0; c < placement.columns.size(); ++c)
                if (placement.columns[c].split && padFailure(cell, placement, tmpl, c < 2 ? 0 : c - 2, c + 2) >= 0)
                    crowded.push_back(&placement.columns[c]);
        if (crowded.empty()) {
            int failed = padFailure(cell, placement, tmpl);
            if (failed < 0) break;
            const Column *nearest = nearestSplit(placement, failed);
            if (!nearest) break;
            crowded.push_back(nearest);
        }
        for (const Column *column : crowded) {
            current.whole.insert(column->n);
            current.whole.insert(column->p);
        }
    }
    if (undone) *undone = current.whole;
    return placement;
}

} // namespace

// A pad that finds no height sends the placement back to fold a device near
// it into one more finger, until every pad has a height or no device there
// can take one. The build then reports the pad without room. Each step tries
// the device alone and with every device of the same row, model, W and L,
// which fold alike the first time and may then still share diffusion, and
// keeps the one where the pads fit, then the narrower.
Placement place(Cell &cell, const Template &tmpl, const PlaceOptions &options) {
    const Cell given = cell;
    PlaceOptions current = options;
    std::map<int, int> least;
    std::set<int> undone;
    Placement placement = placeFolded(cell, tmpl, current, least, &undone);
    int failed = padFailure(cell, placement, tmpl, 0, std::numeric_limits<size_t>::max(), true);

    while (failed >= 0) {
        int chosen = deviceToFold(cell, placement, static_cast<size_t>(failed), tmpl);
        if (chosen < 0) break;
        std::map<int, int> count;
        for (const auto &finger : placement.fingers) ++count[finger.device];
        int next = count[chosen] + 1;

        // finger indices change with the folding
        current.whole.clear();

        struct Refold {
            std::map<int, int> least;
            Cell cell;
            Placement placement;
            int failed = -1;
            std::set<int> undone;
        };
        std::vector<Refold> refolds;
        for (bool alike : {false, true}) {
            Refold refold{least, given, {}, -1, {}};
            const Device &model = given.devices[chosen];
            for (size_t d = 0; d < given.devices.size(); ++d) {
                const Device &device = given.devices[d];
                bool same = static_cast<int>(d) == chosen ||
                            (alike && device.polarity == model.polarity && device.model == model.model &&
                             device.w == model.w && device.l == model.l);
                if (same && count[static_cast<int>(d)] < next) refold.least[static_cast<int>(d)] = next;
            }
            if (alike && refold.least == refolds.front().least) break;
            refold.placement = placeFolded(refold.cell, tmpl, current, refold.least, &refold.undone);
            refold.failed = padFailure(refold.cell, refold.placement, tmpl, 0, std::numeric_limits<size_t>::max(), true);
            refolds.push_back(std::move(refold));
        }
        auto rank = [](const Refold &refold) { return std::make_pair(refold.failed >= 0, refold.placement.sites()); };
        Refold &kept = *std::min_element(refolds.begin(), refolds.end(),
                                         [&](const Refold &a, const Refold &b) { return rank(a) < rank(b); });
        least = std::move(kept.least);
        cell = std::move(kept.cell);
        placement = std::move(kept.placement);
        failed = kept.failed;
        undone = std::move(kept.undone);
    }

    // A split column undone for its pads can leave the cell wider than its
    // bound. The cell is then placed again with split columns kept apart, as
    // it is and with each device of an undone split folded once more, since a
    // narrower finger leaves its neighbours' pads more room. The narrowest of
    // these whose pads all fit replaces the placement only when it is narrower.
    if (failed >= 0 || !options.narrow || !options.split || options.splitsApart || undone.empty() ||
        placement.sites() <= placement.lowerBound)
        return placement;
    std::map<int, int> count;
    std::set<int> devices;
    for (const auto &finger : placement.fingers) ++count[finger.device];
    for (int f : undone) devices.insert(placement.fingers.at(f).device);
    std::vector<std::map<int, int>> tries = {least};
    for (int device : devices)
        if (foldsTo(given.devices[device], count[device] + 1, tmpl)) {
            std::map<int, int> folded = least;
            folded[device] = count[device] + 1;
            tries.push_back(folded);
        }
    for (const auto &tried : tries) {
        PlaceOptions apart = options;
        apart.splitsApart = true;
        if (tried != least) apart.whole.clear();
        Cell again = given;
        Placement retried = placeFolded(again, tmpl, apart, tried);
        if (retried.sites() >= placement.sites()) continue;
        if (padFailure(again, retried, tmpl, 0, std::numeric_limits<size_t>::max(), true) >= 0) continue;
        cell = std::move(again);
        placement = std::move(retried);
        placement.narrowed = true;
    }
    return placement;
}

} // namespace omber
