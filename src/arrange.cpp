#include "arrange.hpp"
#include <algorithm>
#include <climits>
#include <cmath>
#include <functional>
#include <map>
#include <numeric>
#include <random>
#include <set>
#include <tuple>

namespace omber {
namespace {

// search limits, by count
constexpr long kMovesPerColumn = 1500;
constexpr long kSliceMovesPerColumn = 300;
constexpr int kSegmentMove = 8;        // longest segment that a move takes elsewhere

// A net with more device diffusions than this (a supply, the dynamic node, a
// shared node) ties no slice together.
constexpr int kHeavyTerminals = 4;

// One half pitch of width outweighs the wiring changes of a move, and the walk
// starts cool enough that a break is taken back only rarely (e^-8 at first).
// It wanders on the plateaus of equal width while the wiring settles.
constexpr long kWidthWeight = 1000;
constexpr long kCrossingWeight = 8;    // half columns of span worth one net at the busiest boundary
constexpr double kStartTemperature = 500, kEndTemperature = 0.5;

bool isSupply(const std::string &net) { return net == "VPWR" || net == "VGND"; }

struct Slot {
    int n = -1, p = -1;
    bool nFlip = false, pFlip = false;
    bool empty() const { return n < 0 && p < 0; }
};

// Fingers as numbers, and the cost of a row of slots.
class Problem {
public:
    explicit Problem(const Placement &placement) : splitsApart(placement.splitsApart), fingers_(placement.fingers) {
        std::map<std::string, int> nets;
        std::map<std::pair<Coord, std::string>, int> classes;
        auto id = [&](const std::string &net) {
            auto found = nets.emplace(net, static_cast<int>(nets.size()));
            if (found.second) supply.push_back(isSupply(net));
            return found.first->second;
        };
        for (const auto &finger : fingers_) {
            left.push_back(id(finger.left));
            right.push_back(id(finger.right));
            gate.push_back(id(finger.gate));
            klass.push_back(classes.emplace(std::make_pair(finger.w, finger.model), static_cast<int>(classes.size())).first->second);
            span.push_back(finger.span);
        }
        int count = static_cast<int>(fingers_.size());
        partners.resize(count);
        for (int f = 0; f < count; ++f)
            for (int g = 0; g < count; ++g)
                if (g != f && fingers_[f].row == fingers_[g].row && klass[f] == klass[g] &&
                    (left[f] == left[g] || left[f] == right[g] || right[f] == left[g] || right[f] == right[g]))
                    partners[f].push_back(g);
        low_.assign(nets.size(), INT_MAX);
        high_.assign(nets.size(), INT_MIN);
        weight.assign(nets.size(), 1);
    }

    int leftOf(int f, bool flip) const { return flip ? right[f] : left[f]; }
    int rightOf(int f, bool flip) const { return flip ? left[f] : right[f]; }
    const Finger &finger(int f) const { return fingers_[f]; }

    int slotSpan(const Slot &slot) const {
        int s = 1;
        for (int f : {slot.n, slot.p})
            if (f >= 0) s = std::max(s, span[f]);
        return s;
    }

    bool shares(int a, bool aFlip, int b, bool bFlip) const {
        return klass[a] == klass[b] && rightOf(a, aFlip) == leftOf(b, bFlip);
    }

    bool split(const Slot &slot) const { return slot.n >= 0 && slot.p >= 0 && gate[slot.n] != gate[slot.p]; }

    // as splitsCrowd, for PlaceOptions::splitsApart
    bool crowded(const Slot &left, const Slot &right) const {
        return splitsApart && split(left) && split(right) && (gate[left.n] != gate[right.n] || gate[left.p] != gate[right.p]);
    }

    // as positionColumns places the columns, without the implant moves
    int width(const std::vector<Slot> &slots) const {
        struct Row {
            int contact = 0, column = -2, finger = -1;
            bool flip = false;
        };
        Row rows[2];
        int previousGate = 0, previousSpan = 0, widest = 0, clear = 0;
        for (int c = 0; c < static_cast<int>(slots.size()); ++c) {
            const Slot &slot = slots[c];
            int members[2] = {slot.n, slot.p};
            bool flips[2] = {slot.nFlip, slot.pFlip};
            int s = slotSpan(slot);
            int gate = c == 0 ? 2 + s : previousGate + previousSpan + s;
            if (slot.empty()) {
                for (const auto &row : rows)
                    if (row.finger >= 0) gate = std::max(gate, row.contact + 2 + s);
                clear = gate + s + 2;
            } else {
                gate = std::max(gate, clear + s);
                bool share[2];
                bool apart = c > 0 && crowded(slots[c - 1], slot);
                for (int r = 0; r < 2; ++r)
                    share[r] = members[r] >= 0 && rows[r].finger >= 0 && rows[r].column == c - 1 && !apart &&
                               shares(rows[r].finger, rows[r].flip, members[r], flips[r]);
                int base = gate;
                for (;;) {
                    gate = base;
                    for (int r = 0; r < 2; ++r)
                        if (members[r] >= 0 && rows[r].finger >= 0) gate = std::max(gate, rows[r].contact + (share[r] ? 0 : 4) + s);
                    bool stable = true;
                    for (int r = 0; r < 2; ++r)
                        if (share[r] && rows[r].contact + s != gate) {
                            share[r] = false;
                            stable = false;
                        }
                    if (stable) break;
                }
                for (int r = 0; r < 2; ++r)
                    if (members[r] >= 0) rows[r] = {gate + s, c, members[r], flips[r]};
            }
            previousGate = gate;
            previousSpan = s;
            widest = std::max(widest, gate + s);
        }
        return widest + 2;
    }

    // Nets across each boundary; entry k is the boundary left of slot k.
    const std::vector<int> &crossings(const std::vector<Slot> &slots, int *span = nullptr) const {
        int count = static_cast<int>(slots.size());
        touched_.clear();
        auto touch = [&](int net, int at) {
            if (supply[net]) return;
            if (low_[net] == INT_MAX) touched_.push_back(net);
            low_[net] = std::min(low_[net], at);
            high_[net] = std::max(high_[net], at);
        };
        for (int c = 0; c < count; ++c) {
            const Slot &slot = slots[c];
            for (auto [f, flip] : {std::pair{slot.n, slot.nFlip}, std::pair{slot.p, slot.pFlip}}) {
                if (f < 0) continue;
                touch(leftOf(f, flip), 2 * c);
                touch(gate[f], 2 * c + 1);
                touch(rightOf(f, flip), 2 * c + 2);
            }
        }
        auto &across = across_;
        across.assign(count + 1, 0);
        int total = 0;
        for (int net : touched_) {
            total += weight[net] * (high_[net] - low_[net]);
            int first = low_[net] / 2 + 1, last = (high_[net] - 1) / 2;
            if (first <= last) {
                ++across[first];
                --across[last + 1];
            }
            low_[net] = INT_MAX;
            high_[net] = INT_MIN;
        }
        for (int k = 1; k <= count; ++k) across[k] += across[k - 1];
        across[0] = 0;
        across[count] = 0;
        if (span) *span = total;
        return across;
    }

    void wire(const std::vector<Slot> &slots, ArrangeCost &cost) const {
        const auto &across = crossings(slots, &cost.span);
        cost.crossing = *std::max_element(across.begin(), across.end());
    }

    ArrangeCost cost(const std::vector<Slot> &slots) const {
        ArrangeCost result;
        result.width = width(slots);
        wire(slots, result);
        return result;
    }

    bool splitsApart;
    std::vector<int> left, right, gate, klass, span;
    std::vector<int> weight;   // of each net's span
    std::vector<bool> supply;
    std::vector<std::vector<int>> partners;   // fingers of one row and class that meet on a diffusion net

private:
    const std::vector<Finger> &fingers_;
    mutable std::vector<int> low_, high_, touched_, across_;
};

long score(const ArrangeCost &cost) { return cost.width * kWidthWeight + cost.wiring(); }

double uniform(std::mt19937 &random) { return random() / 4294967296.0; }

int below(std::mt19937 &random, int count) { return static_cast<int>(random() % static_cast<unsigned>(count)); }

void reverseSlots(std::vector<Slot> &slots, int first, int last) {
    std::reverse(slots.begin() + first, slots.begin() + last + 1);
    for (int k = first; k <= last; ++k) {
        slots[k].nFlip = !slots[k].nFlip;
        slots[k].pFlip = !slots[k].pFlip;
    }
}

// Simulated annealing over orders, orientations and pairings, with a fixed
// number of moves. The best arrangement seen is kept, width first.
class Search {
public:
    Search(const Problem &problem, const Template &tmpl, bool split, const std::set<int> &whole,
           std::mt19937 &random)
        : problem_(problem), tmpl_(tmpl), split_(split), whole_(whole), random_(random) {}

    std::vector<Slot> run(std::vector<Slot> slots, long moves, bool pairing) {
        pairing_ = pairing;
        ArrangeCost current = problem_.cost(slots);
        std::vector<Slot> best = slots;
        ArrangeCost bestCost = current;
        if (slots.size() < 2) return best;
        double temperature = kStartTemperature;
        double cooling = std::pow(kEndTemperature / kStartTemperature, 1.0 / static_cast<double>(moves));
        std::vector<Slot> next;
        for (long move = 0; move < moves; ++move, temperature *= cooling) {
            next = slots;
            if (!mutate(next)) continue;

            // Metropolis with the threshold drawn first, so that a move whose
            // width alone exceeds it is refused before its wiring is counted.
            double threshold = -temperature * std::log(1 - uniform(random_));
            ArrangeCost cost;
            cost.width = problem_.width(next);
            if ((cost.width - current.width) * kWidthWeight - current.wiring() > threshold) continue;
            problem_.wire(next, cost);
            if (static_cast<double>(score(cost) - score(current)) > threshold) continue;
            slots.swap(next);
            current = cost;
            if (current < bestCost) {
                bestCost = current;
                best = slots;
            }
        }
        return best;
    }

private:
    bool pairs(int n, int p) const {
        if (n < 0 || p < 0 || problem_.gate[n] == problem_.gate[p]) return true;
        return split_ && !whole_.count(n) && !whole_.count(p) &&
               splitFits(problem_.finger(n), problem_.finger(p), tmpl_);
    }

    bool mutate(std::vector<Slot> &slots) {
        int count = static_cast<int>(slots.size());
        if (count < 2) return false;
        int kind = below(random_, pairing_ ? 100 : 90);
        if (kind < 25) return attach(slots);
        if (kind < 45) {
            int a = below(random_, count), b = below(random_, count);
            reverseSlots(slots, std::min(a, b), std::max(a, b));
            return true;
        }
        if (kind < 60) {
            int length = 1 + below(random_, std::min(kSegmentMove, count - 1));
            int first = below(random_, count - length + 1);
            std::vector<Slot> segment(slots.begin() + first, slots.begin() + first + length);
            slots.erase(slots.begin() + first, slots.begin() + first + length);
            int at = below(random_, static_cast<int>(slots.size()) + 1);
            if (at == first) return false;
            slots.insert(slots.begin() + at, segment.begin(), segment.end());
            return true;
        }
        if (kind < 75) {
            int a = below(random_, count), b = below(random_, count);
            if (a == b) return false;
            std::swap(slots[a], slots[b]);
            return true;
        }
        if (kind < 90) {
            Slot &slot = slots[below(random_, count)];
            bool p = slot.n < 0 || (slot.p >= 0 && random_() % 2);
            if (p) slot.pFlip = !slot.pFlip;
            else slot.nFlip = !slot.nFlip;
            return true;
        }
        return repair(slots);
    }

    // Moves a segment that starts or ends with a finger next to a finger that
    // can share a diffusion net with it, turned so that they do.
    bool attach(std::vector<Slot> &slots) {
        int count = static_cast<int>(slots.size());
        int a = below(random_, count);
        bool pRow = slots[a].n < 0 || (slots[a].p >= 0 && random_() % 2);
        int f = pRow ? slots[a].p : slots[a].n;
        bool fFlip = pRow ? slots[a].pFlip : slots[a].nFlip;
        const auto &partners = problem_.partners[f];
        if (partners.empty()) return false;
        int g = partners[below(random_, static_cast<int>(partners.size()))];
        int b = 0;
        while (b < count && (pRow ? slots[b].p : slots[b].n) != g) ++b;
        if (b == count) return false;
        bool gFlip = pRow ? slots[b].pFlip : slots[b].nFlip;

        int fLeft = problem_.leftOf(f, fFlip), fRight = problem_.rightOf(f, fFlip);
        int gLeft = problem_.leftOf(g, gFlip), gRight = problem_.rightOf(g, gFlip);
        int length = 1 + below(random_, std::min(kSegmentMove, count - 1));
        bool after = random_() % 2;
        int first = a, last = a + length - 1;
        bool turn = false;
        if (after && fRight == gRight) turn = true;
        else if (!after && fLeft == gLeft) turn = true;
        else if (after ? fLeft != gRight : fRight != gLeft) return false;
        if (after == turn) {
            first = a - length + 1;
            last = a;
        }
        first = std::max(first, 0);
        last = std::min(last, count - 1);
        if (b >= first && b <= last) return false;

        std::vector<Slot> segment(slots.begin() + first, slots.begin() + last + 1);
        if (turn) reverseSlots(segment, 0, static_cast<int>(segment.size()) - 1);
        slots.erase(slots.begin() + first, slots.begin() + last + 1);
        if (b > last) b -= last - first + 1;
        slots.insert(slots.begin() + b + (after ? 1 : 0), segment.begin(), segment.end());
        return true;
    }

    // swap the p fingers of two columns, join an n-only and a p-only column, or separate a column
    bool repair(std::vector<Slot> &slots) {
        int count = static_cast<int>(slots.size());
        int a = below(random_, count), b = below(random_, count);
        if (split_ && a == b) {
            Slot &slot = slots[a];
            if (slot.n < 0 || slot.p < 0) return false;
            Slot alone;
            alone.p = slot.p;
            alone.pFlip = slot.pFlip;
            slot.p = -1;
            slots.insert(slots.begin() + below(random_, count + 1), alone);
            return true;
        }
        if (a == b || (slots[a].p < 0 && slots[b].p < 0)) return false;
        if (!pairs(slots[a].n, slots[b].p) || !pairs(slots[b].n, slots[a].p)) return false;
        std::swap(slots[a].p, slots[b].p);
        std::swap(slots[a].pFlip, slots[b].pFlip);
        for (int k : {std::max(a, b), std::min(a, b)})
            if (slots[k].empty()) slots.erase(slots.begin() + k);
        return true;
    }

    const Problem &problem_;
    const Template &tmpl_;
    bool split_;
    const std::set<int> &whole_;
    bool pairing_ = true;
    std::mt19937 &random_;
};

// a boundary across which neither row breaks
bool joins(const Problem &problem, const Slot &a, const Slot &b) {
    if (problem.crowded(a, b)) return false;
    bool shared = false;
    for (auto [x, xFlip, y, yFlip] : {std::tuple{a.n, a.nFlip, b.n, b.nFlip}, std::tuple{a.p, a.pFlip, b.p, b.pFlip}}) {
        if (x < 0 || y < 0) continue;
        if (!problem.shares(x, xFlip, y, yFlip)) return false;
        shared = true;
    }
    return shared;
}

std::vector<Slot> reversed(std::vector<Slot> block) {
    reverseSlots(block, 0, static_cast<int>(block.size()) - 1);
    return block;
}

// Repeated slices side by side, each turned to share diffusion with the one
// before where it can, otherwise alternately. Slices of one kind take the
// order that the search finds for the first of them.
std::vector<Slot> sliceSeed(const Placement &placement, const Problem &problem, Search &search) {
    auto groups = repeatedSlices(placement);
    std::vector<std::vector<Slot>> chains;
    std::vector<std::set<int>> netsOf;
    for (const auto &group : groups) {
        std::vector<Slot> first;
        for (int c : group.front()) first.push_back({placement.columns[c].n, placement.columns[c].p});
        std::vector<Slot> inner = first;
        if (first.size() > 1)
            inner = search.run(first, kSliceMovesPerColumn * static_cast<long>(first.size()), false);

        // the order as positions in the slice, to carry over to its repeats
        std::vector<std::pair<int, std::pair<bool, bool>>> pattern;
        for (const auto &slot : inner)
            for (size_t k = 0; k < first.size(); ++k)
                if (first[k].n == slot.n && first[k].p == slot.p) pattern.push_back({static_cast<int>(k), {slot.nFlip, slot.pFlip}});

        std::set<int> nets;
        std::vector<std::vector<Slot>> blocks;
        for (const auto &slice : group) {
            std::vector<Slot> block;
            for (const auto &[k, flips] : pattern) {
                const Column &column = placement.columns[slice[k]];
                block.push_back({column.n, column.p, flips.first, flips.second});
                for (int f : {column.n, column.p})
                    if (f >= 0) nets.insert({problem.left[f], problem.right[f], problem.gate[f]});
            }
            blocks.push_back(block);
        }
        auto lay = [&](bool turnFirst) {
            std::vector<Slot> chain;
            bool turned = !turnFirst;
            for (const auto &block : blocks) {
                std::vector<Slot> other = reversed(block);
                bool useOther = !turned;
                if (!chain.empty()) {
                    bool plain = joins(problem, chain.back(), block.front());
                    bool flipped = joins(problem, chain.back(), other.front());
                    if (plain != flipped) useOther = flipped;
                }
                turned = useOther;
                const auto &chosen = useOther ? other : block;
                chain.insert(chain.end(), chosen.begin(), chosen.end());
            }
            return chain;
        };
        std::vector<Slot> chain = lay(false), turnedChain = lay(true);
        if (problem.width(turnedChain) < problem.width(chain)) chain = turnedChain;
        chains.push_back(chain);
        netsOf.push_back(nets);
    }

    // the largest group first, then the group that joins the end and shares the most nets with what is placed
    std::vector<bool> used(chains.size(), false);
    size_t start = 0;
    for (size_t g = 1; g < chains.size(); ++g)
        if (chains[g].size() > chains[start].size()) start = g;
    std::vector<Slot> seed = chains[start];
    std::set<int> placed = netsOf[start];
    used[start] = true;
    for (size_t step = 1; step < chains.size(); ++step) {
        long bestScore = LONG_MIN;
        size_t bestGroup = 0;
        bool bestTurned = false;
        for (size_t g = 0; g < chains.size(); ++g) {
            if (used[g]) continue;
            long common = 0;
            for (int net : netsOf[g])
                if (!problem.supply[net] && placed.count(net)) ++common;
            for (bool turn : {false, true}) {
                const Slot &head = turn ? chains[g].back() : chains[g].front();
                Slot oriented = head;
                if (turn) {
                    oriented.nFlip = !oriented.nFlip;
                    oriented.pFlip = !oriented.pFlip;
                }
                long value = (joins(problem, seed.back(), oriented) ? 1000000 : 0) + common;
                if (value > bestScore) {
                    bestScore = value;
                    bestGroup = g;
                    bestTurned = turn;
                }
            }
        }
        used[bestGroup] = true;
        const auto chain = bestTurned ? reversed(chains[bestGroup]) : chains[bestGroup];
        seed.insert(seed.end(), chain.begin(), chain.end());
        placed.insert(netsOf[bestGroup].begin(), netsOf[bestGroup].end());
    }
    return seed;
}

std::vector<Slot> slotsOf(const Placement &placement) {
    std::vector<Slot> slots;
    for (const auto &column : placement.columns) slots.push_back({column.n, column.p});
    return slots;
}

// Columns and finger orientations from slots. Fingers turn relative to the placement given.
Placement applied(const Placement &placement, const std::vector<Slot> &slots) {
    Placement result = placement;
    result.columns.clear();
    for (const auto &slot : slots) {
        Column column;
        column.n = slot.n;
        column.p = slot.p;
        if (!slot.empty()) {
            const Finger &n = placement.fingers[slot.n >= 0 ? slot.n : slot.p];
            const Finger &p = placement.fingers[slot.p >= 0 ? slot.p : slot.n];
            column.gate = n.gate;
            column.split = n.gate != p.gate;
        }
        for (auto [f, flip] : {std::pair{slot.n, slot.nFlip}, std::pair{slot.p, slot.pFlip}}) {
            if (f < 0) continue;
            column.span = std::max(column.span, placement.fingers[f].span);
            if (flip) std::swap(result.fingers[f].left, result.fingers[f].right);
        }
        result.columns.push_back(column);
    }
    return result;
}

// the real width, with implant moves, or -1 where no position keeps the implant rules
int placedWidth(Placement placement, const Cell &cell, const Template &tmpl) {
    try {
        positionColumns(placement, tmpl, cell);
    } catch (const Error &) {
        return -1;
    }
    return placement.widthHalfPitches;
}

} // namespace

long ArrangeCost::wiring() const { return span + kCrossingWeight * crossing; }

bool ArrangeCost::operator<(const ArrangeCost &other) const {
    if (width != other.width) return width < other.width;
    return wiring() < other.wiring();
}

int lowerBoundSites(const std::vector<Finger> &fingers, const Template &) {
    if (fingers.empty()) fail("lower bound: no fingers");
    for (const auto &finger : fingers)
        if ((finger.row != 'n' && finger.row != 'p') || finger.span < 1)
            fail("lower bound: finger of device " + std::to_string(finger.device) + " has row '" + std::string(1, finger.row) +
                 "' and span " + std::to_string(finger.span));
    int widest = 0;
    for (char row : {'n', 'p'}) {
        int halfPitches = 4, chains = 0;
        std::map<std::pair<Coord, std::string>, std::map<std::string, std::vector<std::string>>> classes;
        for (const auto &finger : fingers) {
            if (finger.row != row) continue;
            halfPitches += 2 * finger.span;
            auto &graph = classes[{finger.w, finger.model}];
            graph[finger.left].push_back(finger.right);
            graph[finger.right].push_back(finger.left);
        }
        if (classes.empty()) continue;

        // fewest chains of each connected part: half its odd-degree nets, and at least one
        for (const auto &[key, graph] : classes) {
            std::set<std::string> seen;
            for (const auto &[net, ends] : graph) {
                if (seen.count(net)) continue;
                int odd = 0;
                std::vector<std::string> stack = {net};
                seen.insert(net);
                while (!stack.empty()) {
                    std::string at = stack.back();
                    stack.pop_back();
                    const auto &next = graph.at(at);
                    if (next.size() % 2) ++odd;
                    for (const auto &other : next)
                        if (seen.insert(other).second) stack.push_back(other);
                }
                chains += std::max(1, odd / 2);
            }
        }
        widest = std::max(widest, halfPitches + 4 * (chains - 1));
    }
    return widest / 2;
}

ArrangeCost arrangeCost(const Placement &placement) {
    Problem problem(placement);
    return problem.cost(slotsOf(placement));
}

std::vector<std::vector<std::vector<int>>> repeatedSlices(const Placement &placement) {
    const auto &fingers = placement.fingers;
    const auto &columns = placement.columns;
    int count = static_cast<int>(columns.size());

    // device diffusions on each net
    std::map<std::string, int> terminals;
    std::set<int> devices;
    for (const auto &finger : fingers)
        if (devices.insert(finger.device).second) {
            ++terminals[finger.left];
            ++terminals[finger.right];
        }
    auto light = [&](const std::string &net) { return !isSupply(net) && terminals[net] <= kHeavyTerminals; };

    // columns joined by the light nets of their diffusion
    std::vector<int> parent(count);
    std::iota(parent.begin(), parent.end(), 0);
    std::function<int(int)> root = [&](int k) { return parent[k] == k ? k : parent[k] = root(parent[k]); };
    std::map<std::string, int> firstColumn;
    for (int c = 0; c < count; ++c)
        for (int f : {columns[c].n, columns[c].p}) {
            if (f < 0) continue;
            for (const auto *net : {&fingers[f].left, &fingers[f].right}) {
                if (!light(*net)) continue;
                auto found = firstColumn.emplace(*net, c);
                parent[root(c)] = root(found.first->second);
            }
        }

    // slices in netlist order, their columns by first finger
    auto firstFinger = [&](int c) {
        int lowest = INT_MAX;
        for (int f : {columns[c].n, columns[c].p})
            if (f >= 0) lowest = std::min(lowest, f);
        return lowest;
    };
    std::vector<int> order(count);
    std::iota(order.begin(), order.end(), 0);
    std::stable_sort(order.begin(), order.end(), [&](int a, int b) { return firstFinger(a) < firstFinger(b); });
    std::map<int, int> sliceOf;
    std::vector<std::vector<int>> slices;
    for (int c : order) {
        auto found = sliceOf.emplace(root(c), static_cast<int>(slices.size()));
        if (found.second) slices.emplace_back();
        slices[found.first->second].push_back(c);
    }

    // a gate net is private when no other slice touches it
    std::map<std::string, std::set<int>> touching;
    for (size_t s = 0; s < slices.size(); ++s)
        for (int c : slices[s])
            for (int f : {columns[c].n, columns[c].p}) {
                if (f < 0) continue;
                for (const auto *net : {&fingers[f].left, &fingers[f].right, &fingers[f].gate})
                    touching[*net].insert(static_cast<int>(s));
            }

    // slices with one sequence of (model, W, span, gate role) repeat each other
    std::map<std::string, size_t> kinds;
    std::vector<std::vector<std::vector<int>>> groups;
    for (const auto &slice : slices) {
        std::string signature;
        for (int c : slice) {
            for (int f : {columns[c].n, columns[c].p}) {
                if (f < 0) {
                    signature += "-|";
                    continue;
                }
                signature += fingers[f].model + " " + std::to_string(fingers[f].w) + " " + std::to_string(fingers[f].span) + "|";
            }
            signature += touching[columns[c].gate].size() == 1 ? "private;" : "shared;";
        }
        auto found = kinds.emplace(signature, groups.size());
        if (found.second) groups.emplace_back();
        groups[found.first->second].push_back(slice);
    }
    return groups;
}

void arrangeColumns(Placement &placement, const Cell &cell, const Template &tmpl, const PlaceOptions &options,
                    bool fromCurrent) {
    if (placement.columns.empty()) return;
    Problem problem(placement);
    std::mt19937 random(options.seed);
    Search search(problem, tmpl, options.split && options.searchSplits, options.whole, random);

    // Seeds 1 and 2 weigh every net's span alike. Later seeds weigh each net
    // by 1 to 3, so that a retry gets another order of the same width.
    if (options.seed > 2)
        for (auto &weight : problem.weight) weight = 1 + below(random, 3);

    std::vector<Slot> start = fromCurrent ? slotsOf(placement) : sliceSeed(placement, problem, search);
    long moves = kMovesPerColumn * static_cast<long>(start.size());
    std::vector<Slot> best = search.run(start, moves, true);

    // The search does not see implant moves, so it keeps its start where those
    // make it wider. Seed 1 also keeps a given start of equal width: that is
    // the exact order, blind to wiring, which the library cells were
    // characterised in and which the router finished where the orders of least
    // wiring were left with open nets (gaoi21 and gtglatch at drive 2).
    Placement found = applied(placement, best);
    Placement first = applied(placement, start);
    int foundWidth = placedWidth(found, cell, tmpl), firstWidth = placedWidth(first, cell, tmpl);
    bool keep = fromCurrent && options.seed == 1;
    bool better = foundWidth >= 0 && (firstWidth < 0 || foundWidth < firstWidth || (!keep && foundWidth == firstWidth));
    placement = better ? found : first;
}

void addEmptyColumns(Placement &placement, int count) {
    if (count <= 0) return;
    Problem problem(placement);
    std::vector<Slot> slots = slotsOf(placement);
    std::vector<int> from(slots.size());   // column of each slot, -1 for an empty one
    std::iota(from.begin(), from.end(), 0);

    // One at a time, at the boundary that the most nets cross, and of those
    // where the cell widens least: an empty column costs one site where the
    // diffusion breaks already and three where it is shared. Boundaries next
    // to an empty column wait until no other is left.
    for (int added = 0; added < count; ++added) {
        std::vector<int> across = problem.crossings(slots);
        int size = static_cast<int>(slots.size());
        std::vector<std::tuple<bool, int, int, int>> ranked;   // beside an empty column, -crossing, width, boundary
        for (int k = 1; k < size; ++k) {
            std::vector<Slot> widened = slots;
            widened.insert(widened.begin() + k, Slot{});
            bool beside = slots[k - 1].empty() || slots[k].empty();
            ranked.emplace_back(beside, -across[k], problem.width(widened), k);
        }
        int at = ranked.empty() ? size : std::get<3>(*std::min_element(ranked.begin(), ranked.end()));
        slots.insert(slots.begin() + at, Slot{});
        from.insert(from.begin() + at, -1);
    }

    std::vector<Column> widened;
    for (int c : from) widened.push_back(c < 0 ? Column{} : placement.columns[c]);
    placement.columns = widened;
}

} // namespace omber
