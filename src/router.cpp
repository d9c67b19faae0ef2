#include "router.hpp"
#include "common.hpp"
#include <algorithm>
#include <cmath>
#include <limits>
#include <queue>
#include <set>

namespace omber {
namespace {

constexpr double kStepX = 23, kStepY = 17;    // 10 nm
constexpr double kViaCost = 150;
constexpr double kMetalStep = 3 * kStepX;
constexpr double kPresentStart = 0.5, kPresentGrowth = 2.0;

class Router {
public:
    explicit Router(const RouteProblem &problem) : p_(problem) {
        size_t size = static_cast<size_t>(p_.columns) * p_.rows;
        if (p_.usable.size() != size || p_.metalRow.size() != static_cast<size_t>(p_.rows) ||
            p_.trackColumn.size() != static_cast<size_t>(p_.columns) ||
            p_.accessRow.size() != static_cast<size_t>(p_.rows))
            fail("router: problem arrays do not match the grid");
        fixed_.assign(size, -1);
        liUse_.assign(size, 0);
        metalUse_.assign(size, 0);
        viaUse_.assign(size, 0);
        history_.assign(size, 0.0);
        metalHistory_.assign(size, 0.0);
        routes_.resize(p_.nets.size());

        for (size_t k = 0; k < p_.nets.size(); ++k)
            for (const auto &terminal : p_.nets[k].terminals)
                for (const auto &node : terminal) {
                    check(node);
                    int &owner = fixed_[id(node)];
                    if (owner >= 0 && owner != static_cast<int>(k))
                        fail("router: terminals of " + p_.nets[owner].name + " and " + p_.nets[k].name + " overlap");
                    owner = static_cast<int>(k);
                }
        // fixed terminals of different nets must keep their spacing
        for (int j = 0; j < p_.rows; ++j)
            for (int i = 0; i < p_.columns; ++i) {
                int owner = fixed_[id(i, j)];
                if (owner < 0) continue;
                for (int dj = -1; dj <= 1; ++dj)
                    for (int di = -1; di <= 1; ++di) {
                        if (!inside(i + di, j + dj)) continue;
                        int other = fixed_[id(i + di, j + dj)];
                        if (other >= 0 && other != owner)
                            fail("router: terminals of " + p_.nets[owner].name + " and " + p_.nets[other].name +
                                 " are closer than li1 spacing");
                    }
            }
    }

    RouteResult run() {
        RouteResult result;
        double present = kPresentStart;
        for (size_t k = 0; k < p_.nets.size(); ++k) routeNet(static_cast<int>(k), present);

        int rounds = 0;
        while (rounds < p_.maxRounds) {
            auto conflicted = conflictingNets();
            if (conflicted.empty()) break;
            ++rounds;
            raiseHistory();
            present *= kPresentGrowth;
            for (int k : conflicted) {
                rip(k);
                routeNet(k, present);
            }
        }

        // nets still in conflict once the rounds are spent are left open, last first
        for (;;) {
            auto conflicted = conflictingNets();
            if (conflicted.empty()) break;
            int victim = conflicted.back();
            rip(victim);
            routes_[victim].routed = false;
            open_.insert(victim);
        }
        for (size_t k = 0; k < p_.nets.size(); ++k)
            if (!routes_[k].routed) open_.insert(static_cast<int>(k));

        result.rounds = rounds;
        for (size_t k = 0; k < p_.nets.size(); ++k) {
            NetRoute route;
            route.routed = !open_.count(static_cast<int>(k));
            for (int n : liNodes_(k)) route.li.push_back(node(n));
            for (int n : routes_[k].metal) route.metal.push_back(node(n));
            for (int n : routes_[k].vias) route.vias.push_back(node(n));
            route.accessPoints = accessPoints(static_cast<int>(k));
            result.nets.push_back(route);
            if (!route.routed) result.opens.push_back(p_.nets[k].name);
        }
        for (int i = 0; i < p_.columns; ++i) {
            int tracks = 0;
            for (int j = 0; j < p_.rows; ++j)
                if (metalUse_[id(i, j)] > 0) ++tracks;
            if (tracks > result.metalTracksMax) {
                result.metalTracksMax = tracks;
                result.metalTracksColumn = i;
            }
        }
        return result;
    }

private:
    struct Net {
        std::set<int> li, metal, vias;   // routed additions, terminals apart
        bool routed = false;
    };

    int id(int i, int j) const { return j * p_.columns + i; }
    int id(const GridNode &n) const { return id(n.i, n.j); }
    GridNode node(int n) const { return {n % p_.columns, n / p_.columns}; }
    bool inside(int i, int j) const { return i >= 0 && j >= 0 && i < p_.columns && j < p_.rows; }
    void check(const GridNode &n) const {
        if (!inside(n.i, n.j)) fail("router: terminal node outside the grid");
    }

    std::set<int> liNodes_(size_t k) const {
        std::set<int> nodes = routes_[k].li;
        for (const auto &terminal : p_.nets[k].terminals)
            for (const auto &n : terminal) nodes.insert(id(n));
        return nodes;
    }

    bool ownsLi(int k, int n) const {
        return fixed_[n] == k || routes_[k].li.count(n);
    }

    // hard limits: the grid, and the spacing halo of other nets' terminals
    bool liOpen(int k, int n) const {
        if (!p_.usable[n] && fixed_[n] != k) return false;
        GridNode at = node(n);
        for (int dj = -1; dj <= 1; ++dj)
            for (int di = -1; di <= 1; ++di) {
                if (!inside(at.i + di, at.j + dj)) continue;
                int owner = fixed_[id(at.i + di, at.j + dj)];
                if (owner >= 0 && owner != k) return false;
            }
        return true;
    }

    int liCrowd(int k, int n) const {
        GridNode at = node(n);
        int count = 0;
        for (int dj = -1; dj <= 1; ++dj)
            for (int di = -1; di <= 1; ++di) {
                if (!inside(at.i + di, at.j + dj)) continue;
                int m = id(at.i + di, at.j + dj);
                count += liUse_[m] - (routes_[k].li.count(m) ? 1 : 0);
            }
        return count;
    }

    int metalCrowd(int k, int n) const {
        GridNode at = node(n);
        int count = 0;
        for (int di = -1; di <= 1; ++di) {
            if (!inside(at.i + di, at.j)) continue;
            int m = id(at.i + di, at.j);
            count += metalUse_[m] - (routes_[k].metal.count(m) ? 1 : 0);
        }
        return count;
    }

    int viaCrowd(int k, int n) const {
        GridNode at = node(n);
        int count = 0;
        for (int dj = -2; dj <= 2; ++dj)
            for (int di = -1; di <= 1; ++di) {
                if (!inside(at.i + di, at.j + dj)) continue;
                int m = id(at.i + di, at.j + dj);
                count += viaUse_[m] - (routes_[k].vias.count(m) ? 1 : 0);
            }
        return count;
    }

    bool ownViaNear(int k, int n, const std::vector<int> &extra) const {
        GridNode at = node(n);
        auto near = [&](int m) {
            if (m == n) return false;
            GridNode other = node(m);
            return std::abs(other.i - at.i) <= 1 && std::abs(other.j - at.j) <= 2;
        };
        for (int m : routes_[k].vias)
            if (near(m)) return true;
        for (int m : extra)
            if (near(m)) return true;
        return false;
    }

    struct Step {
        double cost;
        int node;
        bool operator>(const Step &other) const { return cost > other.cost; }
    };

    // A* from the net's present tree to any target node; hops on met1 are single moves
    int search(int k, const std::set<int> &sources, const std::set<int> &targets, double present) {
        size_t size = static_cast<size_t>(p_.columns) * p_.rows;
        std::vector<double> best(size, std::numeric_limits<double>::infinity());
        std::vector<int> parent(size, -1);
        std::vector<int> hopFrom(size, -1);     // previous node when reached by a met1 hop
        std::priority_queue<Step, std::vector<Step>, std::greater<Step>> open;

        int tiLo = p_.columns, tiHi = -1, tjLo = p_.rows, tjHi = -1;
        for (int t : targets) {
            GridNode g = node(t);
            tiLo = std::min(tiLo, g.i); tiHi = std::max(tiHi, g.i);
            tjLo = std::min(tjLo, g.j); tjHi = std::max(tjHi, g.j);
        }
        auto estimate = [&](int n) {
            GridNode g = node(n);
            int dx = g.i < tiLo ? tiLo - g.i : g.i > tiHi ? g.i - tiHi : 0;
            int dy = g.j < tjLo ? tjLo - g.j : g.j > tjHi ? g.j - tjHi : 0;
            return dx * kStepX + dy * kStepY;
        };

        for (int n : sources) {
            best[n] = 0;
            open.push({estimate(n), n});
        }
        int reached = -1;
        while (!open.empty()) {
            Step step = open.top();
            open.pop();
            int n = step.node;
            double g = best[n];
            if (step.cost > g + estimate(n) + 1e-9) continue;
            if (targets.count(n)) {
                reached = n;
                break;
            }
            GridNode at = node(n);

            auto relax = [&](int m, double cost, int hop) {
                if (g + cost < best[m] - 1e-9) {
                    best[m] = g + cost;
                    parent[m] = n;
                    hopFrom[m] = hop;
                    open.push({best[m] + estimate(m), m});
                }
            };

            // li1 moves
            const int moves[4][2] = {{1, 0}, {-1, 0}, {0, 1}, {0, -1}};
            for (auto &move : moves) {
                int i = at.i + move[0], j = at.j + move[1];
                if (!inside(i, j)) continue;
                int m = id(i, j);
                if (!liOpen(k, m)) continue;
                int crowd = liCrowd(k, m);
                double base = move[0] ? kStepX : kStepY;
                relax(m, base * (1 + history_[m]) * (1 + present * crowd), -1);
            }

            // met1 hops along a track
            if (!p_.metalRow[at.j]) continue;
            std::vector<int> pathVias = viasOnPath(n, parent, hopFrom);
            if (viaBlocked(k, n, pathVias)) continue;
            for (int direction : {-1, 1}) {
                double cost = kViaCost * (1 + history_[n]) * (1 + present * viaCrowd(k, n));
                for (int i = at.i + direction; inside(i, at.j); i += direction) {
                    int m = id(i, at.j);
                    int crowd = metalCrowd(k, m);
                    cost += kMetalStep * (1 + metalHistory_[m]) * (1 + present * crowd);
                    if (std::abs(i - at.i) < 2) continue;
                    if (!liOpen(k, m)) continue;
                    std::vector<int> withStart = pathVias;
                    withStart.push_back(n);
                    if (viaBlocked(k, m, withStart)) continue;
                    double down = kViaCost * (1 + history_[m]) * (1 + present * (viaCrowd(k, m) + liCrowd(k, m)));
                    relax(m, cost + down, n);
                }
            }
        }
        if (reached < 0) return -1;

        // claim the path
        for (int n = reached; n >= 0 && best[n] > 0; n = parent[n]) {
            claimLi(k, n);
            if (hopFrom[n] >= 0) {
                int from = hopFrom[n];
                GridNode a = node(from), b = node(n);
                for (int i = std::min(a.i, b.i); i <= std::max(a.i, b.i); ++i) claimMetal(k, id(i, a.j));
                claimVia(k, from);
                claimVia(k, n);
            }
        }
        return reached;
    }

    std::vector<int> viasOnPath(int n, const std::vector<int> &parent, const std::vector<int> &hopFrom) const {
        std::vector<int> vias;
        for (int m = n; m >= 0; m = parent[m])
            if (hopFrom[m] >= 0) {
                vias.push_back(m);
                vias.push_back(hopFrom[m]);
            }
        return vias;
    }

    bool viaBlocked(int k, int n, const std::vector<int> &pathVias) const {
        return !p_.metalRow[node(n).j] || ownViaNear(k, n, pathVias);
    }

    void claimLi(int k, int n) {
        if (fixed_[n] == k || routes_[k].li.count(n)) return;
        routes_[k].li.insert(n);
        ++liUse_[n];
    }
    void claimMetal(int k, int n) {
        if (routes_[k].metal.insert(n).second) ++metalUse_[n];
    }
    void claimVia(int k, int n) {
        if (routes_[k].vias.insert(n).second) ++viaUse_[n];
    }

    void rip(int k) {
        for (int n : routes_[k].li) --liUse_[n];
        for (int n : routes_[k].metal) --metalUse_[n];
        for (int n : routes_[k].vias) --viaUse_[n];
        routes_[k] = Net{};
    }

    int accessPoints(int k) const {
        int count = 0;
        for (int n : liNodes_(k)) {
            GridNode g = node(n);
            if (p_.trackColumn[g.i] && p_.accessRow[g.j]) ++count;
        }
        return count;
    }

    void routeNet(int k, double present) {
        const RouteNet &net = p_.nets[k];
        // a net joined by shared diffusion alone has nothing to route
        routes_[k].routed = net.terminals.empty();
        if (net.terminals.empty()) return;

        // grow a tree from the first terminal, joining the nearest terminal each time
        std::vector<bool> joined(net.terminals.size(), false);
        std::set<int> tree;
        auto join = [&](size_t t) {
            joined[t] = true;
            for (const auto &n : net.terminals[t]) tree.insert(id(n));
        };
        join(0);
        for (;;) {
            for (int n : routes_[k].li) tree.insert(n);
            bool touched = false;
            for (size_t t = 0; t < net.terminals.size(); ++t) {
                if (joined[t]) continue;
                for (const auto &n : net.terminals[t])
                    if (touches(tree, n)) {
                        touched = true;
                        break;
                    }
                if (touched) {
                    join(t);
                    break;
                }
            }
            if (touched) continue;

            std::set<int> targets;
            for (size_t t = 0; t < net.terminals.size(); ++t)
                if (!joined[t])
                    for (const auto &n : net.terminals[t]) targets.insert(id(n));
            if (targets.empty()) break;
            int reached = search(k, tree, targets, present);
            if (reached < 0) return;
            for (size_t t = 0; t < net.terminals.size(); ++t)
                if (!joined[t])
                    for (const auto &n : net.terminals[t])
                        if (id(n) == reached) join(t);
        }

        // pin access
        if (net.pin) {
            while (accessPoints(k) < 2) {
                std::set<int> targets;
                auto nodes = liNodes_(k);
                for (int j = 0; j < p_.rows; ++j)
                    for (int i = 0; i < p_.columns; ++i) {
                        int n = id(i, j);
                        if (p_.trackColumn[i] && p_.accessRow[j] && !nodes.count(n) && liOpen(k, n)) targets.insert(n);
                    }
                if (targets.empty()) return;
                int reached = search(k, nodes, targets, present);
                if (reached < 0) return;
                claimLi(k, reached);
            }
        }
        routes_[k].routed = true;
    }

    // li1 squares of one net that share an edge or a corner merge
    bool touches(const std::set<int> &tree, const GridNode &n) const {
        for (int dj = -1; dj <= 1; ++dj)
            for (int di = -1; di <= 1; ++di)
                if (inside(n.i + di, n.j + dj) && tree.count(id(n.i + di, n.j + dj))) return true;
        return false;
    }

    std::vector<int> conflictingNets() const {
        std::set<int> nets;
        for (size_t k = 0; k < p_.nets.size(); ++k) {
            int kk = static_cast<int>(k);
            for (int n : routes_[k].li)
                if (liCrowd(kk, n) > 0) nets.insert(kk);
            for (int n : routes_[k].metal)
                if (metalCrowd(kk, n) > 0) nets.insert(kk);
            for (int n : routes_[k].vias)
                if (viaCrowd(kk, n) > 0) nets.insert(kk);
        }
        return {nets.begin(), nets.end()};
    }

    void raiseHistory() {
        for (size_t k = 0; k < p_.nets.size(); ++k) {
            int kk = static_cast<int>(k);
            for (int n : routes_[k].li)
                if (liCrowd(kk, n) > 0) history_[n] += 1;
            for (int n : routes_[k].metal)
                if (metalCrowd(kk, n) > 0) metalHistory_[n] += 1;
        }
    }

    const RouteProblem &p_;
    std::vector<int> fixed_, liUse_, metalUse_, viaUse_;
    std::vector<double> history_, metalHistory_;
    std::vector<Net> routes_;
    std::set<int> open_;
};

} // namespace

RouteResult route(const RouteProblem &problem) {
    Router router(problem);
    return router.run();
}

} // namespace omber
