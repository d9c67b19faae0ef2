#include "layout.hpp"
#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <map>
#include <set>

namespace omber {

std::string magicDevice(const std::string &model) {
    if (model == "nfet_01v8") return "scnmos";
    if (model == "pfet_01v8_hvt") return "scpmoshvt";
    if (model == "pfet_01v8") return "scpmos";
    if (model == "nfet_01v8_lvt") return "nmoslvt";
    if (model == "pfet_01v8_lvt") return "pmoslvt";
    fail("no Magic device type for " + model);
}

namespace {

constexpr long kPadSteps = 100000;   // column tries in the search for poly contact heights
constexpr long kCheckSteps = 10000;  // the same when placement only asks whether the pads fit
constexpr int kLongSpanMin = 24;     // grid columns; nets this long or a third of the cell get a met1 track

struct Grid {
    Coord dx, dy, half;
    Coord x(int i) const { return i * dx; }
    Coord y(int j) const { return j * dy; }
    Rect square(int i, int j) const { return {x(i) - half, y(j) - half, x(i) + half, y(j) + half}; }
};

Rect around(Coord x, Coord y, Coord halfX, Coord halfY) { return {x - halfX, y - halfY, x + halfX, y + halfY}; }

Rect hull(const Rect &a, const Rect &b) {
    return {std::min(a.x1, b.x1), std::min(a.y1, b.y1), std::max(a.x2, b.x2), std::max(a.y2, b.y2)};
}

class Builder {
public:
    Builder(const Cell &cell, Placement &placement, const Template &tmpl, const Options &options)
        : cell_(cell), placement_(placement), tmpl_(tmpl), options_(options) {
        grid_.dx = toUnits(tmpl.um("gate.pitch") / 2);
        grid_.dy = toUnits(tmpl.um("met1.pitch") / 2);
        grid_.half = toUnits(tmpl.um("li1.width") / 2);
        height_ = tmpl.units("cell.height");
        width_ = placement.widthHalfPitches * grid_.dx;
        columns_ = placement.widthHalfPitches + 1;
        rows_ = static_cast<int>(height_ / grid_.dy) + 1;
        if ((rows_ - 1) * grid_.dy != height_) fail("template: cell height is not a whole number of half met1 pitches");
        if (tmpl.units("site.width") != 2 * grid_.dx) fail("template: site width must be two half gate pitches");
    }

    Layout run() {
        layout_.cell = cell_.name;
        layout_.width = width_;
        layout_.height = height_;
        layout_.sites = placement_.sites();
        layout_.exactOrder = placement_.exactOrder;
        layout_.metalBudget = static_cast<int>(tmpl_.um("met1.budget"));

        collectNets();
        fixStacks();
        placePolyContacts();
        routeCell();
        drawFrame();
        drawDevices();
        drawRouting();
        drawLabels();
        return layout_;
    }

    // The pad search alone, on the pads of columns first to last. Returns the
    // column of the deepest pad that found no height, or -1 when every pad has one.
    int padFailure(size_t first, size_t last, bool thorough) {
        collectNets();
        fixStacks();
        return placePolyContacts(false, first, last, thorough ? kPadSteps : kCheckSteps);
    }

private:
    int netIndex(const std::string &net) {
        auto found = index_.find(net);
        if (found != index_.end()) return found->second;
        int k = static_cast<int>(problem_.nets.size());
        index_[net] = k;
        RouteNet routeNet;
        routeNet.name = net;
        routeNet.pin = cell_.isPort(net) && !cell_.isSupply(net);
        problem_.nets.push_back(routeNet);
        return k;
    }

    void collectNets() {
        problem_.columns = columns_;
        problem_.rows = rows_;
        problem_.maxRounds = options_.maxRounds;
        problem_.metalBudget = static_cast<int>(tmpl_.um("met1.budget"));
        problem_.longSpan = std::max(kLongSpanMin, columns_ / 3);
        problem_.usable.assign(static_cast<size_t>(columns_) * rows_, false);
        for (int j = 1; j < rows_ - 1; ++j)
            for (int i = 1; i < columns_ - 1; ++i) problem_.usable[j * columns_ + i] = true;
        problem_.metalRow.assign(rows_, false);
        problem_.accessRow.assign(rows_, false);
        Coord low = tmpl_.units("signal.ymin"), high = tmpl_.units("signal.ymax");
        Coord offset = tmpl_.units("met1.offset"), pitch = tmpl_.units("met1.pitch");
        for (int j = 0; j < rows_; ++j) {
            Coord y = grid_.y(j);
            bool track = (y - offset) % pitch == 0 && y >= low && y <= high;
            problem_.metalRow[j] = problem_.accessRow[j] = track;
        }
        problem_.trackColumn.assign(columns_, false);
        Coord liOffset = tmpl_.units("li1.offset"), liPitch = tmpl_.units("li1.pitch");
        for (int i = 0; i < columns_; ++i)
            problem_.trackColumn[i] = i > 0 && i < columns_ - 1 && (grid_.x(i) - liOffset) % liPitch == 0;

        // ports first, in their order, then internal nets as met
        for (const auto &port : cell_.ports) netIndex(port);
        for (const auto &device : cell_.devices)
            for (const auto *net : {&device.drain, &device.gate, &device.source}) netIndex(*net);

        // rails
        std::vector<GridNode> ground, power;
        for (int i = 0; i < columns_; ++i) {
            ground.push_back({i, 0});
            power.push_back({i, rows_ - 1});
        }
        problem_.nets[netIndex("VGND")].terminals.push_back(ground);
        problem_.nets[netIndex("VPWR")].terminals.push_back(power);
        for (const auto &node : ground) fixed_[{node.i, node.j}] = "VGND";
        for (const auto &node : power) fixed_[{node.i, node.j}] = "VPWR";
    }

    int nodeBelow(Coord y) const { return static_cast<int>(std::floor(static_cast<double>(y + grid_.half) / grid_.dy)); }
    int nodeAbove(Coord y) const { return static_cast<int>(std::ceil(static_cast<double>(y - grid_.half) / grid_.dy)); }

    void fixStacks() {
        Coord halfLicon = tmpl_.units("licon.size") / 2;
        Coord extend = tmpl_.units("li1.enc_licon_end");
        for (const auto &stack : placement_.contacts) {
            Coord low = stack.centres.front() - halfLicon - extend, high = stack.centres.back() + halfLicon + extend;
            std::vector<GridNode> nodes;
            for (int j = nodeBelow(low); j <= nodeAbove(high); ++j) nodes.push_back({stack.position, j});
            addTerminal(stack.net, nodes);
        }
    }

    void addTerminal(const std::string &net, const std::vector<GridNode> &nodes) {
        for (const auto &node : nodes) {
            auto &owner = fixed_[{node.i, node.j}];
            if (!owner.empty() && owner != net)
                fail(cell_.name + ": contacts of " + owner + " and " + net + " overlap");
            owner = net;
        }
        problem_.nets[netIndex(net)].terminals.push_back(nodes);
    }

    bool clearFor(const std::string &net, int i, int j) const {
        if (i < 1 || i >= columns_ - 1 || j < 1 || j >= rows_ - 1) return false;
        for (int dj = -1; dj <= 1; ++dj)
            for (int di = -1; di <= 1; ++di) {
                auto found = fixed_.find({i + di, j + dj});
                if (found != fixed_.end() && found->second != net) return false;
            }
        return true;
    }

    // diffusion tops and bottoms that a poly contact at x must keep licon.14 and licon.9 from
    std::pair<Coord, Coord> diffusionNear(Coord x, Coord reach) const {
        Coord nTop = std::numeric_limits<Coord>::min(), pBottom = std::numeric_limits<Coord>::max();
        for (const auto &column : placement_.columns)
            for (int f : {column.n, column.p}) {
                if (f < 0) continue;
                const Finger &finger = placement_.fingers[f];
                Coord left = (column.position - column.span) * grid_.dx - diffEnd();
                Coord right = (column.position + column.span) * grid_.dx + diffEnd();
                if (right < x - reach || left > x + reach) continue;
                if (finger.row == 'n') nTop = std::max(nTop, tmpl_.units("ndiff.ymin") + finger.w);
                else pBottom = std::min(pBottom, tmpl_.units("pdiff.ymax") - finger.w);
            }
        return {nTop, pBottom};
    }

    Coord diffEnd() const { return tmpl_.units("licon.size") / 2 + tmpl_.units("licon.enc_diff"); }

    // fingers that a pad in this row serves
    std::vector<int> padFingers(const Column &column, char row) const {
        std::vector<int> fingers;
        if (column.n >= 0 && row != 'p') fingers.push_back(column.n);
        if (column.p >= 0 && row != 'n') fingers.push_back(column.p);
        return fingers;
    }

    Coord padHalfWidth(const Column &column, char row) const {
        Coord half = tmpl_.units("licon.size") / 2 + tmpl_.units("licon.enc_poly_end");
        for (int f : padFingers(column, row)) half = std::max(half, placement_.fingers[f].l / 2);
        return half;
    }

    Coord padHalfHeight() const { return tmpl_.units("licon.size") / 2 + tmpl_.units("licon.enc_poly"); }

    Rect padBox(const Column &column, char row, Coord y) const {
        return around(grid_.x(column.position), y, padHalfWidth(column, row), padHalfHeight());
    }

    // vertical poly from the served fingers' diffusion to the pad
    Rect connectorBox(const Column &column, char row, Coord y) const {
        Coord low = y - padHalfHeight(), high = y + padHalfHeight();
        Coord narrow = std::numeric_limits<Coord>::max();
        for (int f : padFingers(column, row)) {
            const Finger &finger = placement_.fingers[f];
            narrow = std::min(narrow, finger.l / 2);
            if (finger.row == 'n') low = std::min(low, tmpl_.units("ndiff.ymin") + finger.w);
            else high = std::max(high, tmpl_.units("pdiff.ymax") - finger.w);
        }
        Coord x = grid_.x(column.position);
        return {x - narrow, low, x + narrow, high};
    }

    // li1 over a poly contact reaches past the licon sideways (li.5)
    Rect liPadBox(const Column &column, Coord y) const {
        Coord halfX = tmpl_.units("licon.size") / 2 + tmpl_.units("li1.enc_licon_end");
        return around(grid_.x(column.position), y, halfX, grid_.half);
    }

    std::vector<Rect> diffusionBoxes() const {
        std::vector<Rect> boxes;
        for (const auto &column : placement_.columns)
            for (int f : {column.n, column.p}) {
                if (f < 0) continue;
                const Finger &finger = placement_.fingers[f];
                Coord bottom = finger.row == 'n' ? tmpl_.units("ndiff.ymin") : tmpl_.units("pdiff.ymax") - finger.w;
                boxes.push_back({(column.position - column.span) * grid_.dx - diffEnd(), bottom,
                                 (column.position + column.span) * grid_.dx + diffEnd(), bottom + finger.w});
            }
        return boxes;
    }

    // Same-net pads in neighbouring columns are either joined by one bar or kept
    // poly.2 apart, and every bar keeps poly.2 from the pads, bars and
    // connectors of other nets. A pad whose bar would not fit is staggered, and
    // li1 joins the two. A split column has two pads, the n pad below the p
    // pad, each of its own net. Heights are tried nearest the channel centre
    // first, pad by pad, and a pad that finds no height sends the search back to
    // the one before.
    int placePolyContacts(bool strict = true, size_t first = 0, size_t last = std::numeric_limits<size_t>::max(),
                          long limit = kPadSteps) {
        Coord halfLicon = tmpl_.units("licon.size") / 2;
        Coord keep = tmpl_.units("licon.poly_space_diff");
        Coord keepP = std::max(keep, tmpl_.units("licon.poly_space_pdiff"));
        Coord polySpace = tmpl_.units("poly.space");
        Coord diffSpace = tmpl_.units("poly.space_diff");
        Coord liSpace = tmpl_.units("li1.space");
        double middle = (tmpl_.um("ndiff.ymax") + tmpl_.um("pdiff.ymin")) / 2;
        int home = static_cast<int>(std::lround(toUnits(middle) / static_cast<double>(grid_.dy)));
        std::vector<Rect> diffusion = diffusionBoxes();
        const auto &columns = placement_.columns;

        struct Pad {
            size_t column;
            char row;
            std::string net;
            int i;
        };
        std::vector<Pad> pads;
        for (size_t c = first; c < columns.size() && c <= last; ++c) {
            const Column &column = columns[c];
            if (column.n < 0 && column.p < 0) continue;
            if (column.split) {
                pads.push_back({c, 'n', gateNet(placement_, column, 'n'), column.position});
                pads.push_back({c, 'p', gateNet(placement_, column, 'p'), column.position});
            } else {
                pads.push_back({c, 'b', column.gate, column.position});
            }
        }
        size_t count = pads.size();

        // Magic joins the NPC of two contacts on a diagonal closer than npc.2
        // with a bridge that reaches up to npc.2 sideways past the gap between
        // them, and the NPC of a third contact must keep npc.2 from it unless
        // it joins one of the two. Contacts at one height in neighbouring
        // columns, or in one column, merge without a bridge. Pads of split
        // columns and of their neighbours take no bridge at all.
        Coord npcHalf = halfLicon + tmpl_.units("npc.enc_licon");
        Coord npcSpace = tmpl_.units("npc.space");
        auto npcBox = [&](size_t m, Coord y) { return around(grid_.x(pads[m].i), y, npcHalf, npcHalf); };
        auto npcGap = [&](size_t a, Coord ya, size_t b, Coord yb) { return boxGap(npcBox(a, ya), npcBox(b, yb)); };
        auto npcJoined = [&](size_t a, Coord ya, size_t b, Coord yb) { return npcGap(a, ya, b, yb) < npcSpace; };
        auto npcBridge = [&](size_t a, Coord ya, size_t b, Coord yb, Rect &reach) {
            if (pads[a].i == pads[b].i || ya == yb || !npcJoined(a, ya, b, yb)) return false;
            Rect p = npcBox(a, ya), q = npcBox(b, yb);
            reach = {std::min(p.x2, q.x2) - npcSpace, std::min(p.y2, q.y2) - npcSpace / 2,
                     std::max(p.x1, q.x1) + npcSpace, std::max(p.y1, q.y1) + npcSpace / 2};
            return true;
        };
        struct NpcBridge {
            size_t a, b;
            Rect reach;
        };
        std::vector<std::vector<NpcBridge>> npcBridges(count);   // made by each pad with earlier ones
        std::vector<bool> nearSplit(columns.size(), false);
        for (size_t c = 0; c < columns.size(); ++c)
            for (size_t s = 0; s < columns.size(); ++s)
                if (columns[s].split &&
                    std::abs(grid_.x(columns[c].position) - grid_.x(columns[s].position)) - 2 * npcHalf < npcSpace)
                    nearSplit[c] = true;

        std::vector<int> order(rows_);
        for (int j = 0; j < rows_; ++j) order[j] = j;
        std::stable_sort(order.begin(), order.end(), [&](int a, int b) { return std::abs(a - home) < std::abs(b - home); });

        // heights that keep licon.14 to the diffusion and sit clear of other nets' contacts
        std::vector<std::vector<int>> candidates(count);
        for (size_t k = 0; k < count; ++k) {
            auto [nTop, pBottom] = diffusionNear(grid_.x(pads[k].i), halfLicon + keepP);
            for (int j : order) {
                Coord y = grid_.y(j);
                if (nTop != std::numeric_limits<Coord>::min() && y - halfLicon < nTop + keep) continue;
                if (pBottom != std::numeric_limits<Coord>::max() && y + halfLicon > pBottom - keepP) continue;
                if (clearFor(pads[k].net, pads[k].i, j)) candidates[k].push_back(j);
            }
        }

        std::vector<size_t> pick(count, 0);
        std::vector<size_t> mark(count + 1, 0);   // shapes placed before each pad
        std::vector<std::vector<Rect>> bars(count);
        std::vector<std::vector<size_t>> bridges(count);   // earlier pads joined on li1
        std::vector<NetShape> shapes, liShapes;

        // Poly of one net that is not joined to the new pad, connector or bars,
        // directly or through other shapes, must keep poly.2 from them as well.
        auto joinsOrKeeps = [&](const std::vector<Rect> &group, const std::string &net) {
            std::vector<bool> joined(shapes.size(), false);
            std::vector<Rect> reached = group;
            for (size_t next = 0; next < reached.size(); ++next)
                for (size_t m = 0; m < shapes.size(); ++m)
                    if (!joined[m] && shapes[m].net == net && boxGap(reached[next], shapes[m].box) <= 0) {
                        joined[m] = true;
                        reached.push_back(shapes[m].box);
                    }
            for (size_t m = 0; m < shapes.size(); ++m) {
                if (shapes[m].net != net || joined[m]) continue;
                for (const auto &box : group) {
                    Coord gap = boxGap(box, shapes[m].box);
                    if (gap > 0 && gap < polySpace) return false;
                }
            }
            return true;
        };
        size_t deepest = 0;
        long steps = 0;
        size_t k = 0;
        auto heightOf = [&](size_t m) { return grid_.y(candidates[m][pick[m]]); };
        while (k < count) {
            if (++steps > limit) {
                if (!strict) return static_cast<int>(pads[std::max(deepest, k)].column);
                fail(cell_.name + ": no poly contact heights found in " + std::to_string(kPadSteps) + " steps");
            }
            shapes.resize(mark[k]);
            liShapes.resize(k);
            const Pad &pad = pads[k];
            const Column &column = columns[pad.column];
            bool placed = false;
            for (; pick[k] < candidates[k].size(); ++pick[k]) {
                Coord y = heightOf(k);
                if (pad.row == 'p' && y <= heightOf(k - 1)) continue;
                Rect box = padBox(column, pad.row, y);
                Rect li = liPadBox(column, y);
                Rect connector = connectorBox(column, pad.row, y);
                if (!keepsSpace(box, pad.net, shapes, polySpace)) continue;
                if (!keepsSpace(connector, pad.net, shapes, polySpace)) continue;
                if (!keepsSpace(li, pad.net, liShapes, liSpace)) continue;
                bool fits = true;
                bars[k].clear();
                bridges[k].clear();
                npcBridges[k].clear();
                for (size_t d = 0; d < k && fits; ++d) {
                    Rect reach;
                    if (npcBridge(k, y, d, heightOf(d), reach)) {
                        if (nearSplit[pad.column] || nearSplit[pads[d].column]) fits = false;
                        for (size_t e = 0; e < k && fits; ++e)
                            if (e != d && !npcJoined(e, heightOf(e), d, heightOf(d)) && !npcJoined(e, heightOf(e), k, y) &&
                                boxGap(npcBox(e, heightOf(e)), reach) < npcSpace)
                                fits = false;
                        npcBridges[k].push_back({k, d, reach});
                    }
                    for (const auto &bridge : npcBridges[d])
                        if (!npcJoined(k, y, bridge.a, heightOf(bridge.a)) && !npcJoined(k, y, bridge.b, heightOf(bridge.b)) &&
                            boxGap(npcBox(k, y), bridge.reach) < npcSpace)
                            fits = false;
                    if (pads[d].net != pad.net) continue;

                    // li1 pads of one net closer than li.3 must be one shape
                    if (boxGap(li, liShapes[d].box) < liSpace) {
                        int between = (pads[d].i + pad.i) / 2;
                        fits = heightOf(d) == y && pad.i - pads[d].i == 2 &&
                               clearFor(pad.net, between, candidates[k][pick[k]]);
                        bridges[k].push_back(d);
                    }
                    Rect otherPad = padBox(columns[pads[d].column], pads[d].row, heightOf(d));
                    if (boxGap(box, otherPad) >= polySpace) continue;
                    Rect bar = hull(box, otherPad);
                    if (!keepsSpace(bar, pad.net, shapes, polySpace)) fits = false;
                    for (const auto &diff : diffusion)
                        if (boxGap(bar, diff) < diffSpace) fits = false;
                    bars[k].push_back(bar);
                }
                std::vector<Rect> group = {box, connector};
                group.insert(group.end(), bars[k].begin(), bars[k].end());
                if (fits && joinsOrKeeps(group, pad.net)) {
                    placed = true;
                    break;
                }
            }
            if (placed) {
                Coord y = heightOf(k);
                shapes.push_back({padBox(column, pad.row, y), pad.net});
                shapes.push_back({connectorBox(column, pad.row, y), pad.net});
                for (const auto &bar : bars[k]) shapes.push_back({bar, pad.net});
                liShapes.push_back({liPadBox(column, y), pad.net});
                mark[k + 1] = shapes.size();
                ++k;
                if (k < count) pick[k] = 0;
                continue;
            }
            deepest = std::max(deepest, k);
            if (k == 0 && !strict) return static_cast<int>(pads[deepest].column);
            if (k == 0)
                fail(cell_.name + ": no room for the poly contact of " + pads[deepest].net + " at x = " +
                     std::to_string(toUm(grid_.x(pads[deepest].i))) + " um");
            pick[k] = 0;
            --k;
            ++pick[k];
        }

        // bridged pads become one terminal with the node between them
        std::vector<size_t> group(count);
        for (size_t m = 0; m < count; ++m) group[m] = m;
        std::function<size_t(size_t)> root = [&](size_t m) { return group[m] == m ? m : group[m] = root(group[m]); };
        for (size_t m = 0; m < count; ++m)
            for (size_t d : bridges[m]) group[root(m)] = root(d);
        std::map<size_t, std::vector<GridNode>> terminals;
        for (size_t m = 0; m < count; ++m) {
            int j = candidates[m][pick[m]];
            placement_.polyContacts.push_back({static_cast<int>(pads[m].column), pads[m].net, grid_.y(j), pads[m].row});
            for (const auto &bar : bars[m])
                placement_.polyBars.push_back({bar.x1, bar.y1, bar.x2, bar.y2, pads[m].net});
            auto &nodes = terminals[root(m)];
            nodes.push_back({pads[m].i, j});
            for (size_t d : bridges[m]) nodes.push_back({(pads[m].i + pads[d].i) / 2, j});
        }
        for (const auto &[first, nodes] : terminals) addTerminal(pads[first].net, nodes);
        return -1;
    }

    void routeCell() {
        layout_.routing = route(problem_);
        for (const auto &net : problem_.nets) layout_.routeNets.push_back(net.name);
    }

    void drawFrame() {
        Coord tap = tmpl_.units("tap.half");
        Coord rail = tmpl_.units("rail.met1.width") / 2;
        Coord railLi = tmpl_.units("rail.li1.width") / 2;
        Coord half = tmpl_.units("licon.size") / 2;
        Coord side = tmpl_.units("nwell.side_ext");
        layout_.add("nwell", {-side, tmpl_.units("nwell.ymin"), width_ + side, height_ + tmpl_.units("nwell.top_ext")});
        layout_.add("psubdiff", {0, -tap, width_, tap});
        layout_.add("nsubdiff", {0, height_ - tap, width_, height_ + tap});
        layout_.add("locali", {0, -railLi, width_, railLi});
        layout_.add("locali", {0, height_ - railLi, width_, height_ + railLi});
        layout_.add("metal1", {0, -rail, width_, rail});
        layout_.add("metal1", {0, height_ - rail, width_, height_ + rail});
        for (int i = 0; i < columns_; ++i) {
            if (!problem_.trackColumn[i]) continue;
            Coord x = grid_.x(i);
            layout_.add("psubdiffcont", around(x, 0, half, half));
            layout_.add("nsubdiffcont", around(x, height_, half, half));
            layout_.add("viali", around(x, 0, half, half));
            layout_.add("viali", around(x, height_, half, half));
        }
    }

    void drawDevices() {
        Coord endcap = tmpl_.units("poly.endcap");
        Coord halfLicon = tmpl_.units("licon.size") / 2;

        for (size_t c = 0; c < placement_.columns.size(); ++c) {
            const Column &column = placement_.columns[c];
            Coord x = grid_.x(column.position);
            for (int f : {column.n, column.p}) {
                if (f < 0) continue;
                const Finger &finger = placement_.fingers[f];
                if (finger.l % 2) fail(cell_.name + ": L must be a multiple of 10 nm");
                Coord bottom = finger.row == 'n' ? tmpl_.units("ndiff.ymin") : tmpl_.units("pdiff.ymax") - finger.w;
                Coord top = bottom + finger.w;
                Coord halfL = finger.l / 2;
                std::string diff = finger.row == 'n' ? "ndiff" : "pdiff";
                Coord left = (column.position - column.span) * grid_.dx - diffEnd();
                Coord right = (column.position + column.span) * grid_.dx + diffEnd();
                layout_.add(diff, {left, bottom, x - halfL, top});
                layout_.add(diff, {x + halfL, bottom, right, top});
                layout_.add(magicDevice(finger.model), {x - halfL, bottom, x + halfL, top});
                layout_.add("poly", {x - halfL, bottom - endcap, x + halfL, bottom});
                layout_.add("poly", {x - halfL, top, x + halfL, top + endcap});
            }

            // connector from the diffusion to each pad of the column
            for (const auto &contact : placement_.polyContacts) {
                if (contact.column != static_cast<int>(c)) continue;
                layout_.add("poly", connectorBox(column, contact.row, contact.y));
                layout_.add("poly", padBox(column, contact.row, contact.y));
                layout_.add("polycont", around(x, contact.y, halfLicon, halfLicon));

                // li1 reaches past the contact sideways (li.5); the spacing halo keeps both sides free
                layout_.add("locali", liPadBox(column, contact.y));
            }
        }
        for (const auto &bar : placement_.polyBars) layout_.add("poly", {bar.x1, bar.y1, bar.x2, bar.y2});

        for (const auto &stack : placement_.contacts) {
            std::string type = stack.row == 'n' ? "ndiffc" : "pdiffc";
            for (Coord y : stack.centres)
                layout_.add(type, around(grid_.x(stack.position), y, halfLicon, halfLicon));
        }
    }

    void drawRouting() {
        Coord halfMcon = tmpl_.units("mcon.size") / 2;
        Coord padX = halfMcon + tmpl_.units("met1.enc_mcon_end");
        Coord padY = halfMcon + tmpl_.units("met1.enc_mcon");
        Coord wire = tmpl_.units("met1.width") / 2;

        std::map<std::pair<int, int>, size_t> owner;
        for (size_t k = 0; k < layout_.routing.nets.size(); ++k)
            for (const auto &node : layout_.routing.nets[k].li) owner[{node.i, node.j}] = k;
        auto clean = [&](int i, int j, size_t k) {
            for (int dj = -1; dj <= 1; ++dj)
                for (int di = -1; di <= 1; ++di) {
                    auto found = owner.find({i + di, j + dj});
                    if (found != owner.end() && found->second != k) return false;
                }
            return i > 0 && i < columns_ - 1 && j > 0 && j < rows_ - 1;
        };

        for (size_t k = 0; k < layout_.routing.nets.size(); ++k) {
            const NetRoute &net = layout_.routing.nets[k];
            std::set<std::pair<int, int>> nodes;
            for (const auto &node : net.li) nodes.insert({node.i, node.j});

            // a corner-to-corner join goes through one clean corner node
            std::vector<std::pair<int, int>> corners;
            for (const auto &[i, j] : nodes)
                for (int di : {-1, 1}) {
                    if (!nodes.count({i + di, j + 1}) || nodes.count({i + di, j}) || nodes.count({i, j + 1})) continue;
                    if (clean(i + di, j, k)) corners.push_back({i + di, j});
                    else if (clean(i, j + 1, k)) corners.push_back({i, j + 1});
                    else fail(cell_.name + ": li1 of " + layout_.routeNets[k] + " meets itself corner to corner with no room to join");
                }
            for (const auto &corner : corners) nodes.insert(corner);

            // The router can reach a pin's access point over met1 and leave a
            // lone li1 square under the via, below li.6. Such a square takes
            // one clean neighbour node.
            std::set<std::pair<int, int>> terminal;
            for (const auto &group : problem_.nets[k].terminals)
                for (const auto &node : group) terminal.insert({node.i, node.j});
            std::vector<std::pair<int, int>> grown;
            for (const auto &[i, j] : nodes) {
                if (terminal.count({i, j})) continue;
                bool alone = true;
                for (auto [di, dj] : {std::pair{1, 0}, std::pair{-1, 0}, std::pair{0, 1}, std::pair{0, -1}})
                    if (nodes.count({i + di, j + dj})) alone = false;
                if (!alone) continue;
                for (auto [di, dj] : {std::pair{0, 1}, std::pair{0, -1}, std::pair{1, 0}, std::pair{-1, 0}})
                    if (clean(i + di, j + dj, k)) {
                        grown.push_back({i + di, j + dj});
                        owner[{i + di, j + dj}] = k;
                        break;
                    }
            }
            for (const auto &node : grown) nodes.insert(node);

            for (const auto &[i, j] : nodes) {
                Rect square = grid_.square(i, j);
                if (j == 0 || j == rows_ - 1) {
                    square.x1 = std::max<Coord>(square.x1, 0);
                    square.x2 = std::min(square.x2, width_);
                }
                layout_.add("locali", square);
                for (auto [di, dj] : {std::pair{1, 0}, std::pair{0, 1}}) {
                    if (!nodes.count({i + di, j + dj})) continue;
                    Rect joined = hull(square, grid_.square(i + di, j + dj));
                    if (j == 0 || j == rows_ - 1 || j + dj == 0 || j + dj == rows_ - 1) {
                        joined.x1 = std::max<Coord>(joined.x1, 0);
                        joined.x2 = std::min(joined.x2, width_);
                    }
                    layout_.add("locali", joined);
                }
            }
            for (const auto &via : net.vias) {
                layout_.add("viali", around(grid_.x(via.i), grid_.y(via.j), halfMcon, halfMcon));
                layout_.add("metal1", around(grid_.x(via.i), grid_.y(via.j), padX, padY));
            }
            std::set<std::pair<int, int>> metal;
            for (const auto &node : net.metal) metal.insert({node.j, node.i});
            for (const auto &[j, i] : metal)
                if (metal.count({j, i + 1}))
                    layout_.add("metal1", {grid_.x(i), grid_.y(j) - wire, grid_.x(i + 1), grid_.y(j) + wire});
        }
    }

    void drawLabels() {
        int number = 0;
        Coord rail = tmpl_.units("rail.met1.width") / 2;
        for (const auto &port : cell_.ports) {
            ++number;
            Label label;
            label.net = port;
            label.number = number;
            if (port == "VPWR" || port == "VGND") {
                label.layer = "metal1";
                label.use = port == "VPWR" ? "power" : "ground";
                label.direction = "bidirectional";
                Coord y = port == "VPWR" ? height_ : 0;
                label.box = {0, y - rail, width_, y + rail};
                layout_.labels.push_back(label);
                continue;
            }
            bool driven = std::any_of(cell_.devices.begin(), cell_.devices.end(), [&](const Device &device) {
                return device.drain == port || device.source == port;
            });
            label.layer = "locali";
            label.use = "signal";
            label.direction = driven ? "output" : "input";
            if (auto declared = cell_.directions.find(port); declared != cell_.directions.end())
                label.direction = declared->second;
            const NetRoute &net = layout_.routing.nets[index_.at(port)];
            const GridNode *best = nullptr;
            for (const auto &node : net.li)
                if (problem_.trackColumn[node.i] && problem_.accessRow[node.j]) {
                    best = &node;
                    break;
                }
            if (!best && !net.li.empty()) best = &net.li.front();
            if (!best) fail(cell_.name + ": port " + port + " has no li1 to label");
            label.box = grid_.square(best->i, best->j);
            layout_.labels.push_back(label);
        }
    }

    const Cell &cell_;
    Placement &placement_;
    const Template &tmpl_;
    Options options_;
    Grid grid_{};
    Coord width_ = 0, height_ = 0;
    int columns_ = 0, rows_ = 0;
    RouteProblem problem_;
    std::map<std::string, int> index_;
    std::map<std::pair<int, int>, std::string> fixed_;
    Layout layout_;
};

} // namespace

Coord boxGap(const Rect &a, const Rect &b) {
    Coord dx = std::max(a.x1 - b.x2, b.x1 - a.x2);
    Coord dy = std::max(a.y1 - b.y2, b.y1 - a.y2);
    return std::max(dx, dy);
}

bool keepsSpace(const Rect &box, const std::string &net, const std::vector<NetShape> &shapes, Coord space) {
    for (const auto &shape : shapes)
        if (shape.net != net && boxGap(box, shape.box) < space) return false;
    return true;
}

int padFailure(const Cell &cell, const Placement &placement, const Template &tmpl, size_t first, size_t last,
               bool thorough) {
    Placement copy = placement;
    copy.polyContacts.clear();
    copy.polyBars.clear();
    Builder builder(cell, copy, tmpl, Options{});
    return builder.padFailure(first, last, thorough);
}

Layout build(const Cell &cell, Placement &placement, const Template &tmpl, const Options &options) {
    Builder builder(cell, placement, tmpl, options);
    return builder.run();
}

} // namespace omber
