#include "router.hpp"
#include "common.hpp"
#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <queue>

namespace omber {
namespace {

// costs in 10 nm
constexpr double kStepX = 23, kStepY = 17;
constexpr double kViaCost = 150;
constexpr double kMetalStep = 3 * kStepX;

// Negotiation: the present-congestion factor grows by a fixed ratio each round
// up to a ceiling, and history grows by one step for every resource still in
// conflict at the end of a round. Every multiplier is at least one, so the
// distance estimate of the A* search stays a lower bound.
constexpr double kPresentStart = 0.5, kPresentGrowth = 1.5, kPresentMax = 32;
constexpr double kHistoryStep = 1;
constexpr double kReservePenalty = 3;
constexpr int kPathTries = 4;   // searches of one connection after an own-via clash

class Router {
public:
    explicit Router(const RouteProblem &problem) : p_(problem) {
        columns_ = p_.columns;
        rows_ = p_.rows;
        size_t size = static_cast<size_t>(columns_) * rows_;
        if (columns_ <= 0 || rows_ <= 0 || p_.usable.size() != size || p_.metalRow.size() != static_cast<size_t>(rows_) ||
            p_.trackColumn.size() != static_cast<size_t>(columns_) ||
            p_.accessRow.size() != static_cast<size_t>(rows_))
            fail("router: problem arrays do not match the grid");
        if (p_.maxRounds < 0 || p_.stallRounds < 1 || p_.metalBudget < 0 || p_.longSpan < 0)
            fail("router: negative round limit, budget or span");
        nodes_ = static_cast<int>(size);

        for (auto *array : {&fixed_, &fixedHalo_}) array->assign(size, -1);
        for (auto *array : {&liUse_, &metalUse_, &viaUse_, &liHalo_, &metalHalo_, &viaHalo_, &ownLiHalo_,
                            &ownMetalHalo_, &ownViaHalo_})
            array->assign(size, 0);
        for (auto *array : {&ownLi_, &ownMetal_, &ownVia_, &forbidden_}) array->assign(size, 0);
        for (auto *array : {&liHistory_, &metalHistory_, &viaHistory_}) array->assign(size, 0.0);
        reservedBy_.assign(size, -1);
        columnTracks_.assign(columns_, 0);
        columnHistory_.assign(columns_, 0.0);
        treeStamp_.assign(size, 0);
        targetStamp_.assign(size, 0);
        size_t states = 5 * size;
        best_.assign(states, 0.0);
        parent_.assign(states, -1);
        lastVia_.assign(states, -1);
        seen_.assign(states, 0);
        routes_.resize(p_.nets.size());
        failed_.assign(p_.nets.size(), false);

        for (size_t k = 0; k < p_.nets.size(); ++k)
            for (const auto &terminal : p_.nets[k].terminals)
                for (const auto &node : terminal) {
                    if (!inside(node.i, node.j)) fail("router: terminal node outside the grid");
                    int &owner = fixed_[id(node)];
                    if (owner >= 0 && owner != static_cast<int>(k))
                        fail("router: terminals of " + p_.nets[owner].name + " and " + p_.nets[k].name + " overlap");
                    owner = static_cast<int>(k);
                }
        // fixed terminals of different nets must keep their spacing
        for (int n = 0; n < nodes_; ++n) {
            int owner = fixed_[n];
            if (owner < 0) continue;
            forHalo(n, 1, 1, [&](int m) {
                int &halo = fixedHalo_[m];
                if (halo == -1 || halo == owner) halo = owner;
                else halo = -2;
                if (fixed_[m] >= 0 && fixed_[m] != owner)
                    fail("router: terminals of " + p_.nets[owner].name + " and " + p_.nets[fixed_[m]].name +
                         " are closer than li1 spacing");
            });
        }
    }

    RouteResult run() {
        RouteResult result;
        reserveTracks();

        std::vector<int> order;
        for (size_t k = 0; k < p_.nets.size(); ++k)
            if (reservedRow_.count(static_cast<int>(k))) order.push_back(static_cast<int>(k));
        for (size_t k = 0; k < p_.nets.size(); ++k)
            if (!reservedRow_.count(static_cast<int>(k))) order.push_back(static_cast<int>(k));

        double present = kPresentStart;
        for (int k : order) routeNet(k, present);

        std::vector<int> conflicted;
        int total = countConflicts(conflicted);
        result.conflicts.push_back(total);
        int fewest = total;
        auto bestRoutes = routes_;
        int rounds = 0, stall = 0;
        result.stop = total == 0 ? "routed" : "round limit";
        while (total > 0 && rounds < p_.maxRounds) {
            ++rounds;
            raiseHistory();
            present = std::min(kPresentMax, present * kPresentGrowth);
            for (int k : conflicted) {
                rip(k);
                routeNet(k, present);
            }
            total = countConflicts(conflicted);
            result.conflicts.push_back(total);
            if (total < fewest) {
                fewest = total;
                bestRoutes = routes_;
                stall = 0;
            } else if (++stall >= p_.stallRounds) {
                result.stop = "no progress";
                break;
            }
            if (total == 0) result.stop = "routed";
        }
        if (total > fewest) restore(bestRoutes);

        // nets still in conflict are left open, the most crowded first
        for (;;) {
            std::vector<int> counts(p_.nets.size(), 0);
            int worst = -1;
            for (size_t k = 0; k < p_.nets.size(); ++k) {
                counts[k] = netConflicts(static_cast<int>(k), false);
                if (counts[k] > 0 && (worst < 0 || counts[k] >= counts[worst])) worst = static_cast<int>(k);
            }
            if (worst < 0) break;
            rip(worst);
            failed_[worst] = true;
        }

        result.rounds = rounds;
        for (size_t k = 0; k < p_.nets.size(); ++k) {
            int net = static_cast<int>(k);
            NetRoute route;
            route.routed = routes_[k].routed && !failed_[k];
            std::vector<int> li = routes_[k].li;
            for (const auto &terminal : p_.nets[k].terminals)
                for (const auto &n : terminal) li.push_back(id(n));
            std::sort(li.begin(), li.end());
            li.erase(std::unique(li.begin(), li.end()), li.end());
            for (int n : li) route.li.push_back(node(n));
            for (int n : routes_[k].metal) route.metal.push_back(node(n));
            for (int n : routes_[k].vias) route.vias.push_back(node(n));
            route.accessPoints = accessPoints(net);
            if (auto found = reservedRow_.find(net); found != reservedRow_.end()) route.reservedRow = found->second;
            result.nets.push_back(route);
            if (!route.routed) result.opens.push_back(p_.nets[k].name);
        }
        for (int i = 0; i < columns_; ++i)
            if (columnTracks_[i] > result.metalTracksMax) {
                result.metalTracksMax = columnTracks_[i];
                result.metalTracksColumn = i;
            }
        return result;
    }

private:
    struct Net {
        std::vector<int> li, metal, vias;   // routed additions, terminals apart
        bool routed = false;
    };

    int id(int i, int j) const { return j * columns_ + i; }
    int id(const GridNode &n) const { return id(n.i, n.j); }
    GridNode node(int n) const { return {n % columns_, n / columns_}; }
    bool inside(int i, int j) const { return i >= 0 && j >= 0 && i < columns_ && j < rows_; }
    // met1 keeps off the edge columns, where it would meet the next cell's
    bool metalColumn(int i) const { return i > 0 && i < columns_ - 1; }

    template <typename Visit> void forHalo(int n, int reachX, int reachY, Visit visit) const {
        GridNode at = node(n);
        for (int dj = -reachY; dj <= reachY; ++dj)
            for (int di = -reachX; di <= reachX; ++di)
                if (inside(at.i + di, at.j + dj)) visit(id(at.i + di, at.j + dj));
    }

    // Metal states follow the li1 nodes: node, direction of travel, and whether
    // the wire is two columns or more from the via it rose through.
    int metalState(int n, int direction, int far) const { return nodes_ + 4 * n + 2 * direction + far; }

    // hard limits: the grid, and the spacing halo of other nets' terminals
    bool liOpen(int k, int n) const {
        if (!p_.usable[n] && fixed_[n] != k) return false;
        return fixedHalo_[n] == -1 || fixedHalo_[n] == k;
    }

    // own vias closer than mcon spacing are a hard limit too
    static bool viaNear(const GridNode &a, const GridNode &b) { return std::abs(a.i - b.i) <= 1 && std::abs(a.j - b.j) <= 2; }
    bool viaAllowed(int n, int lastVia) const {
        if (!p_.metalRow[node(n).j] || ownViaHalo_[n] > 0 || forbidden_[n]) return false;
        return lastVia < 0 || !viaNear(node(lastVia), node(n));
    }

    double liCost(int n, double base, double present) const {
        return base * (1 + liHistory_[n]) * (1 + present * (liHalo_[n] - ownLiHalo_[n]));
    }

    double viaCost(int n, double present) const {
        return kViaCost * (1 + viaHistory_[n]) * (1 + present * (viaHalo_[n] - ownViaHalo_[n]));
    }

    double metalCost(int k, int n, double present) const {
        int i = n % columns_;
        bool newTrack = metalUse_[n] == 0;
        int over = p_.metalBudget > 0 && newTrack && columnTracks_[i] >= p_.metalBudget ? 1 : 0;
        double history = 1 + metalHistory_[n] + (newTrack ? columnHistory_[i] : 0);
        double reserve = reservedBy_[n] >= 0 && reservedBy_[n] != k ? kReservePenalty : 1;
        return kMetalStep * history * (1 + present * (metalHalo_[n] - ownMetalHalo_[n] + over)) * reserve;
    }

    struct Step {
        double cost;
        int state;
        bool operator>(const Step &other) const { return cost > other.cost; }
    };

    // A* from the net's tree to the nearest target node. Returns the target
    // reached and claims the path, or -1.
    int search(int k, const std::vector<int> &sourceLi, const std::vector<int> &sourceMetal, double present) {
        for (int attempt = 0; attempt < kPathTries; ++attempt) {
            int reached = expand(k, sourceLi, sourceMetal, present);
            if (reached < 0) return -1;

            std::vector<int> path;
            for (int s = reached; s >= 0; s = parent_[s]) path.push_back(s);
            std::reverse(path.begin(), path.end());
            std::vector<int> vias;
            for (size_t t = 1; t < path.size(); ++t) {
                bool wasLi = path[t - 1] < nodes_, isLi = path[t] < nodes_;
                if (wasLi && !isLi) vias.push_back(path[t - 1]);
                if (!wasLi && isLi) vias.push_back(path[t]);
            }
            // the search checks each via against the one before it; the rest is checked here
            int clash = -1;
            for (size_t a = 0; a < vias.size() && clash < 0; ++a)
                for (size_t b = a + 2; b < vias.size(); ++b)
                    if (viaNear(node(vias[a]), node(vias[b]))) {
                        clash = vias[b];
                        break;
                    }
            if (clash >= 0) {
                forbidden_[clash] = 1;
                forbiddenList_.push_back(clash);
                continue;
            }
            for (int s : path) {
                if (s < nodes_) claimLi(k, s);
                else claimMetal(k, (s - nodes_) / 4);
            }
            for (int n : vias) {
                claimVia(k, n);
                claimMetal(k, n);
            }
            return reached;
        }
        return -1;
    }

    int expand(int k, const std::vector<int> &sourceLi, const std::vector<int> &sourceMetal, double present) {
        ++generation_;
        int iLow = columns_, iHigh = -1, jLow = rows_, jHigh = -1;
        for (int t : targets_) {
            GridNode g = node(t);
            iLow = std::min(iLow, g.i);
            iHigh = std::max(iHigh, g.i);
            jLow = std::min(jLow, g.j);
            jHigh = std::max(jHigh, g.j);
        }
        auto estimate = [&](int s) {
            GridNode g = node(s < nodes_ ? s : (s - nodes_) / 4);
            int dx = g.i < iLow ? iLow - g.i : g.i > iHigh ? g.i - iHigh : 0;
            int dy = g.j < jLow ? jLow - g.j : g.j > jHigh ? g.j - jHigh : 0;
            return dx * kStepX + dy * kStepY;
        };
        heap_ = {};
        auto relax = [&](int from, int s, double cost, int via) {
            if (seen_[s] == generation_ && best_[s] <= cost + 1e-9) return;
            seen_[s] = generation_;
            best_[s] = cost;
            parent_[s] = from;
            lastVia_[s] = via;
            heap_.push({cost + estimate(s), s});
        };
        for (int n : sourceLi) relax(-1, n, 0, -1);
        for (int n : sourceMetal)
            for (int direction = 0; direction < 2; ++direction) relax(-1, metalState(n, direction, 1), 0, -1);

        while (!heap_.empty()) {
            Step step = heap_.top();
            heap_.pop();
            int s = step.state;
            double g = best_[s];
            if (step.cost > g + estimate(s) + 1e-9) continue;
            if (s < nodes_ && targetStamp_[s] == targetGeneration_) return s;

            if (s < nodes_) {
                GridNode at = node(s);
                const int moves[4][2] = {{1, 0}, {-1, 0}, {0, 1}, {0, -1}};
                for (const auto &move : moves) {
                    int i = at.i + move[0], j = at.j + move[1];
                    if (!inside(i, j)) continue;
                    int m = id(i, j);
                    if (!liOpen(k, m)) continue;
                    relax(s, m, g + liCost(m, move[0] ? kStepX : kStepY, present), lastVia_[s]);
                }
                if (!viaAllowed(s, lastVia_[s])) continue;
                double up = g + viaCost(s, present) + metalCost(k, s, present);
                for (int direction = 0; direction < 2; ++direction) {
                    int i = at.i + (direction ? 1 : -1);
                    if (!metalColumn(i)) continue;
                    int m = id(i, at.j);
                    relax(s, metalState(m, direction, 0), up + metalCost(k, m, present), s);
                }
                continue;
            }

            int n = (s - nodes_) / 4, direction = ((s - nodes_) / 2) % 2, far = (s - nodes_) % 2;
            GridNode at = node(n);
            int i = at.i + (direction ? 1 : -1);
            if (metalColumn(i)) {
                int m = id(i, at.j);
                relax(s, metalState(m, direction, 1), g + metalCost(k, m, present), lastVia_[s]);
            }
            if (far && liOpen(k, n) && viaAllowed(n, lastVia_[s]))
                relax(s, n, g + viaCost(n, present) + liCost(n, kStepX, present), n);
        }
        return -1;
    }

    // usage and the halos that spacing rules read
    void claimLi(int k, int n) {
        if (fixed_[n] == k || ownLi_[n]) return;
        ownLi_[n] = 1;
        routes_[k].li.push_back(n);
        ++liUse_[n];
        forHalo(n, 1, 1, [&](int m) {
            ++liHalo_[m];
            ++ownLiHalo_[m];
        });
    }
    void claimMetal(int k, int n) {
        if (ownMetal_[n]) return;
        ownMetal_[n] = 1;
        routes_[k].metal.push_back(n);
        if (metalUse_[n]++ == 0) ++columnTracks_[n % columns_];
        forHalo(n, 1, 0, [&](int m) {
            ++metalHalo_[m];
            ++ownMetalHalo_[m];
        });
    }
    void claimVia(int k, int n) {
        if (ownVia_[n]) return;
        ownVia_[n] = 1;
        routes_[k].vias.push_back(n);
        ++viaUse_[n];
        forHalo(n, 1, 2, [&](int m) {
            ++viaHalo_[m];
            ++ownViaHalo_[m];
        });
    }

    // The own arrays hold the net being routed or checked, and are empty between nets.
    void clearOwn(int k) {
        for (int n : routes_[k].li) {
            ownLi_[n] = 0;
            forHalo(n, 1, 1, [&](int m) { --ownLiHalo_[m]; });
        }
        for (int n : routes_[k].metal) {
            ownMetal_[n] = 0;
            forHalo(n, 1, 0, [&](int m) { --ownMetalHalo_[m]; });
        }
        for (int n : routes_[k].vias) {
            ownVia_[n] = 0;
            forHalo(n, 1, 2, [&](int m) { --ownViaHalo_[m]; });
        }
        for (int n : forbiddenList_) forbidden_[n] = 0;
        forbiddenList_.clear();
    }
    void loadOwn(int k) {
        for (int n : routes_[k].li) {
            ownLi_[n] = 1;
            forHalo(n, 1, 1, [&](int m) { ++ownLiHalo_[m]; });
        }
        for (int n : routes_[k].metal) {
            ownMetal_[n] = 1;
            forHalo(n, 1, 0, [&](int m) { ++ownMetalHalo_[m]; });
        }
        for (int n : routes_[k].vias) {
            ownVia_[n] = 1;
            forHalo(n, 1, 2, [&](int m) { ++ownViaHalo_[m]; });
        }
    }

    void rip(int k) {
        for (int n : routes_[k].li) {
            --liUse_[n];
            forHalo(n, 1, 1, [&](int m) { --liHalo_[m]; });
        }
        for (int n : routes_[k].metal) {
            if (--metalUse_[n] == 0) --columnTracks_[n % columns_];
            forHalo(n, 1, 0, [&](int m) { --metalHalo_[m]; });
        }
        for (int n : routes_[k].vias) {
            --viaUse_[n];
            forHalo(n, 1, 2, [&](int m) { --viaHalo_[m]; });
        }
        routes_[k] = Net{};
    }

    void restore(const std::vector<Net> &saved) {
        for (size_t k = 0; k < routes_.size(); ++k) rip(static_cast<int>(k));
        for (size_t k = 0; k < routes_.size(); ++k) {
            int net = static_cast<int>(k);
            for (int n : saved[k].li) claimLi(net, n);
            for (int n : saved[k].metal) claimMetal(net, n);
            for (int n : saved[k].vias) claimVia(net, n);
            routes_[k].routed = saved[k].routed;
            if (saved[k].routed) failed_[k] = false;
            clearOwn(net);
        }
    }

    int accessPoints(int k) const {
        std::vector<int> points;
        auto add = [&](int n) {
            GridNode g = node(n);
            if (p_.trackColumn[g.i] && p_.accessRow[g.j]) points.push_back(n);
        };
        for (int n : routes_[k].li) add(n);
        for (const auto &terminal : p_.nets[k].terminals)
            for (const auto &g : terminal) add(id(g));
        std::sort(points.begin(), points.end());
        return static_cast<int>(std::unique(points.begin(), points.end()) - points.begin());
    }

    // li1 squares of one net that share an edge or a corner merge
    bool touchesTree(const GridNode &g) const {
        for (int dj = -1; dj <= 1; ++dj)
            for (int di = -1; di <= 1; ++di)
                if (inside(g.i + di, g.j + dj) && treeStamp_[id(g.i + di, g.j + dj)] == treeGeneration_) return true;
        return false;
    }

    void routeNet(int k, double present) {
        const RouteNet &net = p_.nets[k];
        routes_[k].routed = false;
        if (failed_[k]) return;
        bool done = routeTree(k, net, present) && (!net.pin || reachAccess(k, present));
        clearOwn(k);
        routes_[k].routed = done;
        if (!done) {
            rip(k);
            failed_[k] = true;
        }
    }

    // grow a tree from the first terminal, joining the nearest terminal each time
    bool routeTree(int k, const RouteNet &net, double present) {
        if (net.terminals.empty()) return true;
        ++treeGeneration_;
        std::vector<bool> joined(net.terminals.size(), false);
        std::vector<int> sourceLi;
        auto addTree = [&](int n) {
            if (treeStamp_[n] == treeGeneration_) return;
            treeStamp_[n] = treeGeneration_;
            sourceLi.push_back(n);
        };
        auto join = [&](size_t t) {
            joined[t] = true;
            for (const auto &g : net.terminals[t]) addTree(id(g));
        };
        join(0);
        for (;;) {
            for (int n : routes_[k].li) addTree(n);
            bool grew = true;
            while (grew) {
                grew = false;
                for (size_t t = 0; t < net.terminals.size(); ++t) {
                    if (joined[t]) continue;
                    for (const auto &g : net.terminals[t])
                        if (touchesTree(g)) {
                            join(t);
                            grew = true;
                            break;
                        }
                }
            }

            ++targetGeneration_;
            targets_.clear();
            for (size_t t = 0; t < net.terminals.size(); ++t)
                if (!joined[t])
                    for (const auto &g : net.terminals[t]) {
                        targetStamp_[id(g)] = targetGeneration_;
                        targets_.push_back(id(g));
                    }
            if (targets_.empty()) return true;
            int reached = search(k, sourceLi, routes_[k].metal, present);
            if (reached < 0) return false;
            for (size_t t = 0; t < net.terminals.size(); ++t)
                if (!joined[t])
                    for (const auto &g : net.terminals[t])
                        if (id(g) == reached) {
                            join(t);
                            break;
                        }
        }
    }

    bool reachAccess(int k, double present) {
        while (accessPoints(k) < 2) {
            ++targetGeneration_;
            targets_.clear();
            std::vector<int> sourceLi = routes_[k].li;
            for (const auto &terminal : p_.nets[k].terminals)
                for (const auto &g : terminal) sourceLi.push_back(id(g));
            for (int j = 0; j < rows_; ++j)
                for (int i = 0; i < columns_; ++i) {
                    int n = id(i, j);
                    if (!p_.trackColumn[i] || !p_.accessRow[j] || fixed_[n] == k || ownLi_[n] || !liOpen(k, n)) continue;
                    targetStamp_[n] = targetGeneration_;
                    targets_.push_back(n);
                }
            if (targets_.empty()) return false;
            if (search(k, sourceLi, routes_[k].metal, present) < 0) return false;
        }
        return true;
    }

    // conflicting resources of one net: li1, met1 and via nodes within another
    // net's spacing halo, and, with budget, met1 in a column over the budget
    int netConflicts(int k, bool withBudget, bool raise = false) {
        loadOwn(k);
        int count = 0;
        for (int n : routes_[k].li)
            if (liHalo_[n] - ownLiHalo_[n] > 0) {
                ++count;
                if (raise) liHistory_[n] += kHistoryStep;
            }
        for (int n : routes_[k].metal) {
            bool crowded = metalHalo_[n] - ownMetalHalo_[n] > 0;
            bool over = withBudget && p_.metalBudget > 0 && columnTracks_[n % columns_] > p_.metalBudget;
            if (crowded || over) ++count;
            if (raise && crowded) metalHistory_[n] += kHistoryStep;
        }
        for (int n : routes_[k].vias)
            if (viaHalo_[n] - ownViaHalo_[n] > 0) {
                ++count;
                if (raise) viaHistory_[n] += kHistoryStep;
            }
        clearOwn(k);
        return count;
    }

    int countConflicts(std::vector<int> &conflicted) {
        conflicted.clear();
        int total = 0;
        for (size_t k = 0; k < p_.nets.size(); ++k) {
            if (failed_[k]) continue;
            int count = netConflicts(static_cast<int>(k), true);
            if (count > 0) conflicted.push_back(static_cast<int>(k));
            total += count;
        }
        return total;
    }

    void raiseHistory() {
        for (size_t k = 0; k < p_.nets.size(); ++k)
            if (!failed_[k]) netConflicts(static_cast<int>(k), false, true);
        if (p_.metalBudget > 0)
            for (int i = 0; i < columns_; ++i)
                if (columnTracks_[i] > p_.metalBudget) columnHistory_[i] += kHistoryStep;
    }

    // Long nets get a met1 track over their span before routing, where the
    // tracks reserved at every column stay within half the budget. Other nets
    // pay more to use it. The track chosen crosses the most terminal nodes.
    void reserveTracks() {
        if (p_.longSpan <= 0) return;
        int most = p_.metalBudget > 0 ? std::max(1, p_.metalBudget / 2) : 2;
        struct Long {
            int net, low, high;
        };
        std::vector<Long> nets;
        for (size_t k = 0; k < p_.nets.size(); ++k) {
            int low = columns_, high = -1;
            bool rail = false;
            for (const auto &terminal : p_.nets[k].terminals)
                for (const auto &g : terminal) {
                    low = std::min(low, g.i);
                    high = std::max(high, g.i);
                    rail = rail || g.j == 0 || g.j == rows_ - 1;
                }
            if (!rail && p_.nets[k].terminals.size() > 1 && high - low >= p_.longSpan)
                nets.push_back({static_cast<int>(k), low, high});
        }
        std::stable_sort(nets.begin(), nets.end(), [](const Long &a, const Long &b) { return a.high - a.low > b.high - b.low; });
        std::vector<int> reservedAt(columns_, 0);
        for (const auto &entry : nets) {
            int bestRow = -1, bestHits = -1;
            bool room = true;
            for (int i = entry.low; i <= entry.high; ++i) room = room && reservedAt[i] < most;
            if (!room) continue;
            for (int j = 0; j < rows_; ++j) {
                if (!p_.metalRow[j]) continue;
                bool free = true;
                for (int i = entry.low; i <= entry.high && free; ++i) free = reservedBy_[id(i, j)] < 0;
                if (!free) continue;
                int hits = 0;
                for (const auto &terminal : p_.nets[entry.net].terminals)
                    for (const auto &g : terminal) hits += g.j == j ? 1 : 0;
                if (hits > bestHits) {
                    bestHits = hits;
                    bestRow = j;
                }
            }
            if (bestRow < 0) continue;
            for (int i = entry.low; i <= entry.high; ++i) {
                reservedBy_[id(i, bestRow)] = entry.net;
                ++reservedAt[i];
            }
            reservedRow_[entry.net] = bestRow;
        }
    }

    const RouteProblem &p_;
    int columns_ = 0, rows_ = 0, nodes_ = 0;
    std::vector<int> fixed_, fixedHalo_;
    std::vector<int> liUse_, metalUse_, viaUse_, liHalo_, metalHalo_, viaHalo_;
    std::vector<int> ownLiHalo_, ownMetalHalo_, ownViaHalo_;
    std::vector<char> ownLi_, ownMetal_, ownVia_, forbidden_;
    std::vector<int> forbiddenList_;
    std::vector<double> liHistory_, metalHistory_, viaHistory_;
    std::vector<int> reservedBy_, columnTracks_;
    std::vector<double> columnHistory_;
    std::map<int, int> reservedRow_;
    std::vector<Net> routes_;
    std::vector<bool> failed_;

    // search scratch
    std::vector<double> best_;
    std::vector<int> parent_, lastVia_, seen_, treeStamp_, targetStamp_, targets_;
    int generation_ = 0, treeGeneration_ = 0, targetGeneration_ = 0;
    std::priority_queue<Step, std::vector<Step>, std::greater<Step>> heap_;
};

} // namespace

RouteResult route(const RouteProblem &problem) {
    Router router(problem);
    return router.run();
}

} // namespace omber
