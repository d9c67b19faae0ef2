#include "char/spec.hpp"
#include "common.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <set>
#include <sstream>

namespace omber::characterise {

const char *edgeName(Edge edge) { return edge == Edge::Rise ? "rise" : "fall"; }

std::map<std::string, int> Sequence::levelsAt(size_t vector) const {
    std::map<std::string, int> levels;
    for (size_t k = 0; k <= vector && k < vectors.size(); ++k)
        for (const auto &[pin, level] : vectors[k]) levels[pin] = level;
    return levels;
}

std::vector<std::string> Sequence::changedAt(size_t vector) const {
    std::vector<std::string> pins;
    for (const auto &entry : vectors.at(vector)) pins.push_back(entry.first);
    return pins;
}

const Pin &CellSpec::pin(const std::string &name) const {
    for (const auto &candidate : pins)
        if (candidate.name == name) return candidate;
    fail(source + ": " + name + " is not a pin of " + this->name);
}

std::vector<std::string> CellSpec::inputs() const {
    std::vector<std::string> names;
    for (const auto &candidate : pins)
        if (candidate.input) names.push_back(candidate.name);
    return names;
}

std::vector<std::string> CellSpec::outputs() const {
    std::vector<std::string> names;
    for (const auto &candidate : pins)
        if (!candidate.input) names.push_back(candidate.name);
    return names;
}

bool isPlainName(const std::string &name) {
    return !name.empty() && std::all_of(name.begin(), name.end(), [](char symbol) {
        return std::isalnum(static_cast<unsigned char>(symbol)) || symbol == '_';
    });
}

// expressions
namespace {

constexpr int kMaxNesting = 64;

struct ExpressionParser {
    const std::string &text;
    const std::map<std::string, int> &levels;
    size_t at = 0;
    int depth = 0;

    [[noreturn]] void error(const std::string &why) const {
        constexpr size_t kShown = 40;
        std::string shown = text.size() > kShown ? text.substr(0, kShown) + "..." : text;
        fail("expression '" + shown + "': " + why + " at column " + std::to_string(at + 1));
    }
    void skip() {
        while (at < text.size() && std::isspace(static_cast<unsigned char>(text[at]))) ++at;
    }
    bool take(char symbol) {
        skip();
        if (at < text.size() && text[at] == symbol) {
            ++at;
            return true;
        }
        return false;
    }
    int any() {
        int value = exclusive();
        while (take('|')) value = value | exclusive();
        return value;
    }
    int exclusive() {
        int value = conjunction();
        while (take('^')) value = value ^ conjunction();
        return value;
    }
    int conjunction() {
        int value = unary();
        while (take('&')) value = value & unary();
        return value;
    }
    // Each level is a C++ call, so the depth is capped to keep a deeply
    // nested function from overflowing the stack.
    template <typename Step> int deeper(Step step) {
        if (++depth > kMaxNesting) {
            --at; // to point at the symbol just taken
            error("nested more than " + std::to_string(kMaxNesting) + " levels deep");
        }
        int value = step();
        --depth;
        return value;
    }
    int unary() {
        if (take('!')) return 1 - deeper([this] { return unary(); });
        if (take('(')) {
            int value = deeper([this] { return any(); });
            if (!take(')')) error("no closing parenthesis");
            return value;
        }
        skip();
        size_t start = at;
        while (at < text.size() && (std::isalnum(static_cast<unsigned char>(text[at])) || text[at] == '_')) ++at;
        if (start == at) error("a name or constant is missing");
        std::string name = text.substr(start, at - start);
        if (name == "0" || name == "1") return name == "1";
        auto found = levels.find(name);
        if (found == levels.end()) error(name + " is unknown");
        if (found->second < 0) error(name + " has no known level here");
        return found->second;
    }
};

} // namespace

int evaluate(const std::string &expression, const std::map<std::string, int> &levels) {
    ExpressionParser parser{expression, levels};
    int value = parser.any();
    parser.skip();
    if (parser.at != expression.size()) parser.error("unexpected text");
    return value;
}

std::map<std::string, int> CellSpec::outputsAfter(const Sequence &sequence, size_t lastVector) const {
    std::map<std::string, int> state;
    for (const auto &latch : latches) state[latch.state] = -1;

    std::map<std::string, int> levels;
    for (size_t k = 0; k <= lastVector; ++k) {
        std::map<std::string, int> before = levels;
        for (const auto &[pin, level] : sequence.vectors.at(k)) levels[pin] = level;
        for (const auto &latch : latches) {
            bool closing = k > 0 && before.at(latch.enable) == 1 && levels.at(latch.enable) == 0;
            if (closing && sequence.vectors[k].count(latch.data))
                fail(source + ": vector " + std::to_string(k + 1) + " changes " + latch.data + " and " + latch.enable +
                     " together, so the stored value is not known");
            if (levels.at(latch.enable) == 1) state[latch.state] = levels.at(latch.data);
        }
    }

    std::map<std::string, int> known = levels;
    for (const auto &latch : latches) {
        known[latch.state] = state[latch.state];
        known[latch.stateInverted] = state[latch.state] < 0 ? -1 : 1 - state[latch.state];
    }
    std::map<std::string, int> result;
    for (const auto &candidate : pins)
        if (!candidate.input) result[candidate.name] = evaluate(candidate.function, known);
    return result;
}

bool CellSpec::settledAt(const std::string &pin, Edge edge) const {
    return std::find(settled.begin(), settled.end(), std::make_pair(pin, edge)) != settled.end();
}

// parsing
namespace {

std::string trim(const std::string &text) {
    size_t first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    size_t last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

std::vector<std::string> words(const std::string &text) {
    std::istringstream stream(text);
    std::vector<std::string> result;
    std::string word;
    while (stream >> word) result.push_back(word);
    return result;
}

struct Reader {
    CellSpec &cell;
    int line = 0;

    [[noreturn]] void error(const std::string &why) const {
        fail(cell.source + ":" + std::to_string(line) + ": " + why);
    }

    Edge edge(const std::string &word) const {
        if (word == "rise") return Edge::Rise;
        if (word == "fall") return Edge::Fall;
        error("'" + word + "' is not rise or fall");
    }

    Sequence sequence(const std::string &text) const {
        Sequence result;
        std::string rest = text;
        while (true) {
            size_t bar = rest.find('|');
            std::string part = trim(rest.substr(0, bar));
            std::map<std::string, int> vector;
            for (const auto &assignment : words(part)) {
                size_t equals = assignment.find('=');
                std::string pin = assignment.substr(0, equals);
                std::string level = equals == std::string::npos ? "" : assignment.substr(equals + 1);
                if (pin.empty() || (level != "0" && level != "1"))
                    error("'" + assignment + "' is not PIN=0 or PIN=1");
                if (vector.count(pin)) error(pin + " is set twice in one vector");
                vector[pin] = level == "1";
            }
            if (vector.empty()) error("an empty vector in '" + text + "'");
            result.vectors.push_back(vector);
            if (bar == std::string::npos) break;
            rest = rest.substr(bar + 1);
        }
        return result;
    }
};

} // namespace

CellSpec parseCellSpec(const std::string &text, const std::string &source) {
    CellSpec cell;
    cell.source = source;
    Reader reader{cell};
    std::vector<int> arcLines, pinLines, settledLines;

    std::istringstream stream(text);
    std::string raw;
    while (std::getline(stream, raw)) {
        ++reader.line;
        std::string content = trim(raw.substr(0, raw.find('#')));
        if (content.empty()) continue;

        size_t colon = content.find(':');
        std::vector<std::string> head = words(content.substr(0, colon));
        if (head.empty()) reader.error("a line must begin with a keyword");
        std::string keyword = head[0];
        bool hasSequence = colon != std::string::npos;
        auto expect = [&](size_t count, bool sequence, const char *form) {
            if (head.size() != count || hasSequence != sequence)
                reader.error(std::string("expected '") + form + "'");
        };

        if (keyword == "cell") {
            expect(2, false, "cell NAME");
            if (!cell.name.empty()) reader.error("a second cell line");
            if (!isPlainName(head[1]))
                reader.error("cell name '" + head[1] + "' may hold only letters, digits and underscores");
            cell.name = head[1];
        } else if (keyword == "pin") {
            if (head.size() < 3) reader.error("expected 'pin NAME input GRID' or 'pin NAME output FUNCTION'");
            Pin pin;
            pin.name = head[1];
            if (head[2] == "input") {
                expect(4, false, "pin NAME input GRID");
                pin.grid = head[3];
                if (pin.grid != "data" && pin.grid != "clock" && pin.grid != "config")
                    reader.error("grid '" + pin.grid + "' is not data, clock or config");
            } else if (head[2] == "output") {
                pin.input = false;
                for (size_t k = 3; k < head.size(); ++k) pin.function += (k > 3 ? " " : "") + head[k];
                if (pin.function.empty()) reader.error("output " + pin.name + " has no function");
            } else {
                reader.error("'" + head[2] + "' is not input or output");
            }
            for (const auto &other : cell.pins)
                if (other.name == pin.name) reader.error(pin.name + " is declared twice");
            cell.pins.push_back(pin);
            pinLines.push_back(reader.line);
        } else if (keyword == "latch") {
            expect(5, false, "latch STATE STATE_N DATA ENABLE");
            cell.latches.push_back({head[1], head[2], head[3], head[4]});
        } else if (keyword == "arc") {
            if ((head.size() != 5 && head.size() != 6) || hasSequence)
                reader.error("expected 'arc RELATED OUTPUT SENSE TYPE [EDGE]'");
            static const std::set<std::string> senses = {"positive_unate", "negative_unate", "non_unate"};
            static const std::set<std::string> types = {"combinational", "rising_edge", "falling_edge"};
            if (!senses.count(head[3])) reader.error("'" + head[3] + "' is not a timing sense");
            if (!types.count(head[4])) reader.error("'" + head[4] + "' is not a timing type");
            Arc arc{head[1], head[2], head[3], head[4]};
            if (head.size() == 6) {
                Edge only = reader.edge(head[5]);
                arc.rise = only == Edge::Rise;
                arc.fall = only == Edge::Fall;
            }
            cell.arcs.push_back(arc);
            arcLines.push_back(reader.line);
        } else if (keyword == "delay") {
            expect(4, true, "delay RELATED OUTPUT EDGE : VECTORS");
            cell.delays.push_back({head[1], head[2], reader.edge(head[3]),
                                   reader.sequence(content.substr(colon + 1)), reader.line});
        } else if (keyword == "power" || keyword == "capacitance") {
            expect(3, true, "power|capacitance PIN EDGE : VECTORS");
            Switching entry{head[1], reader.edge(head[2]), reader.sequence(content.substr(colon + 1)), reader.line};
            (keyword == "power" ? cell.powers : cell.capacitances).push_back(entry);
        } else if (keyword == "leakage") {
            if (!hasSequence || head.size() < 2) reader.error("expected 'leakage WHEN : VECTORS'");
            std::string when;
            for (size_t k = 1; k < head.size(); ++k) when += head[k];
            cell.leakages.push_back({when, reader.sequence(content.substr(colon + 1)), reader.line});
        } else if (keyword == "setup" || keyword == "hold") {
            if (head.size() < 4 || head.size() > 6 || !hasSequence)
                reader.error("expected 'setup|hold PIN RELATED EDGE [only] [tables] : VECTORS'");
            bool only = false, tabled = false;
            for (size_t k = 4; k < head.size(); ++k) {
                bool &flag = head[k] == "only" ? only : tabled;
                if (head[k] != "only" && head[k] != "tables")
                    reader.error("'" + head[k] + "' is not 'only' or 'tables'");
                if (flag) reader.error("'" + head[k] + "' is given twice");
                flag = true;
            }
            cell.constraints.push_back({keyword, head[1], head[2], reader.edge(head[3]), Edge::Rise,
                                        reader.sequence(content.substr(colon + 1)), reader.line, only, tabled});
        } else if (keyword == "settled") {
            expect(3, false, "settled PIN EDGE");
            auto entry = std::make_pair(head[1], reader.edge(head[2]));
            if (std::find(cell.settled.begin(), cell.settled.end(), entry) != cell.settled.end())
                reader.error("settled " + head[1] + " " + head[2] + " is given twice");
            cell.settled.push_back(entry);
            settledLines.push_back(reader.line);
        } else if (keyword == "pulse") {
            expect(3, true, "pulse PIN high|low : VECTORS");
            if (head[2] != "high" && head[2] != "low") reader.error("'" + head[2] + "' is not high or low");
            cell.pulses.push_back({head[1], head[2] == "high" ? Edge::Rise : Edge::Fall,
                                   reader.sequence(content.substr(colon + 1)), reader.line});
        } else {
            reader.error("unknown keyword '" + keyword + "'");
        }
    }

    // checks on the whole cell
    auto errorAt = [&](int line, const std::string &why) {
        reader.line = line;
        reader.error(why);
    };
    if (cell.name.empty()) fail(source + ": no cell line");
    if (cell.inputs().empty() || cell.outputs().empty()) fail(source + ": the cell needs inputs and outputs");

    std::set<std::string> inputs;
    for (const auto &name : cell.inputs()) inputs.insert(name);
    for (const auto &latch : cell.latches) {
        if (!inputs.count(latch.data) || !inputs.count(latch.enable))
            fail(source + ": latch data and enable must be inputs");
        for (const auto &name : {latch.state, latch.stateInverted})
            for (const auto &pin : cell.pins)
                if (pin.name == name) fail(source + ": latch state " + name + " is also a pin");
    }
    std::map<std::string, int> anyLevels;
    for (const auto &name : inputs) anyLevels[name] = 0;
    for (const auto &latch : cell.latches) anyLevels[latch.state] = anyLevels[latch.stateInverted] = 0;
    for (size_t k = 0; k < cell.pins.size(); ++k) {
        if (cell.pins[k].input) continue;
        try {
            evaluate(cell.pins[k].function, anyLevels);
        } catch (const Error &error) {
            errorAt(pinLines[k], error.what());
        }
    }
    for (size_t k = 0; k < cell.arcs.size(); ++k) {
        const Arc &arc = cell.arcs[k];
        if (!inputs.count(arc.related)) errorAt(arcLines[k], arc.related + " is not an input");
        if (cell.pin(arc.output).input) errorAt(arcLines[k], arc.output + " is not an output");
        for (size_t j = 0; j < k; ++j) {
            const Arc &other = cell.arcs[j];
            if (other.related == arc.related && other.output == arc.output &&
                ((arc.rise && other.rise) || (arc.fall && other.fall)))
                errorAt(arcLines[k], "a second arc " + arc.related + " to " + arc.output + " for the same edge");
        }
    }

    for (size_t k = 0; k < cell.settled.size(); ++k)
        if (!inputs.count(cell.settled[k].first)) errorAt(settledLines[k], cell.settled[k].first + " is not an input");

    // every sequence starts from every input and only changes inputs
    auto checkSequence = [&](const Sequence &sequence, int line, size_t least) {
        if (sequence.vectors.size() < least)
            errorAt(line, "needs at least " + std::to_string(least) + " vectors");
        if (sequence.vectors[0].size() != inputs.size()) errorAt(line, "the first vector must set every input");
        std::map<std::string, int> levels;
        for (size_t k = 0; k < sequence.vectors.size(); ++k)
            for (const auto &[pin, level] : sequence.vectors[k]) {
                if (!inputs.count(pin)) errorAt(line, pin + " is not an input");
                if (k > 0 && levels.at(pin) == level)
                    errorAt(line, "vector " + std::to_string(k + 1) + " sets " + pin + " to the level it has");
                levels[pin] = level;
            }
    };
    auto lastChanges = [&](const Sequence &sequence, size_t vector, const std::string &pin, int line) {
        auto changed = sequence.changedAt(vector);
        if (changed.size() != 1 || changed[0] != pin)
            errorAt(line, "vector " + std::to_string(vector + 1) + " must change " + pin + " alone");
    };
    auto edgeOf = [&](const Sequence &sequence, size_t vector, const std::string &pin) {
        return sequence.vectors[vector].at(pin) ? Edge::Rise : Edge::Fall;
    };
    // Other pins may change together with the measured one, as a domino input
    // falls with the clock or a select switches with its complement.
    auto changesWith = [&](const Sequence &sequence, size_t vector, const std::string &pin, int line) {
        auto changed = sequence.changedAt(vector);
        if (std::find(changed.begin(), changed.end(), pin) == changed.end())
            errorAt(line, "vector " + std::to_string(vector + 1) + " must change " + pin);
    };
    auto outputs = [&](const Sequence &sequence, size_t vector, int line) {
        try {
            return cell.outputsAfter(sequence, vector);
        } catch (const Error &error) {
            errorAt(line, error.what());
            throw;
        }
    };

    for (const auto &delay : cell.delays) {
        checkSequence(delay.sequence, delay.line, 2);
        bool declared = std::any_of(cell.arcs.begin(), cell.arcs.end(), [&](const Arc &arc) {
            return arc.related == delay.related && arc.output == delay.output;
        });
        if (!declared) errorAt(delay.line, "no arc " + delay.related + " to " + delay.output + " is declared");
        bool edged = std::any_of(cell.arcs.begin(), cell.arcs.end(), [&](const Arc &arc) {
            return arc.related == delay.related && arc.output == delay.output && arc.has(delay.edge);
        });
        if (!edged)
            errorAt(delay.line, "the arc " + delay.related + " to " + delay.output + " has no " +
                                    edgeName(delay.edge) + " edge");
        size_t last = delay.sequence.vectors.size() - 1;
        changesWith(delay.sequence, last, delay.related, delay.line);
        int before = outputs(delay.sequence, last - 1, delay.line).at(delay.output);
        int after = outputs(delay.sequence, last, delay.line).at(delay.output);
        int wanted = delay.edge == Edge::Rise;
        if (before != 1 - wanted || after != wanted)
            errorAt(delay.line, std::string("the last vector does not make ") + delay.output + " " +
                                    edgeName(delay.edge));
    }
    for (const auto &arc : cell.arcs)
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            if (!arc.has(edge)) continue;
            bool found = std::any_of(cell.delays.begin(), cell.delays.end(), [&](const Delay &delay) {
                return delay.related == arc.related && delay.output == arc.output && delay.edge == edge;
            });
            if (!found)
                fail(source + ": arc " + arc.related + " to " + arc.output + " has no " + edgeName(edge) + " delay");
        }

    for (const auto &power : cell.powers) {
        checkSequence(power.sequence, power.line, 2);
        size_t last = power.sequence.vectors.size() - 1;
        lastChanges(power.sequence, last, power.pin, power.line);
        if (edgeOf(power.sequence, last, power.pin) != power.edge)
            errorAt(power.line, std::string("the last vector does not make ") + power.pin + " " + edgeName(power.edge));
        if (outputs(power.sequence, last - 1, power.line) != outputs(power.sequence, last, power.line))
            errorAt(power.line, "the last vector switches an output; its energy belongs to an arc");
    }
    for (const auto &capacitance : cell.capacitances) {
        checkSequence(capacitance.sequence, capacitance.line, 2);
        size_t last = capacitance.sequence.vectors.size() - 1;
        lastChanges(capacitance.sequence, last, capacitance.pin, capacitance.line);
        if (edgeOf(capacitance.sequence, last, capacitance.pin) != capacitance.edge)
            errorAt(capacitance.line, std::string("the last vector does not make ") + capacitance.pin + " " +
                                          edgeName(capacitance.edge));
    }
    for (const auto &name : cell.inputs())
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            bool found = std::any_of(cell.capacitances.begin(), cell.capacitances.end(),
                                     [&](const Switching &entry) { return entry.pin == name && entry.edge == edge; });
            if (!found) fail(source + ": input " + name + " has no " + edgeName(edge) + " capacitance");
        }

    for (const auto &leakage : cell.leakages) {
        checkSequence(leakage.sequence, leakage.line, 1);
        auto levels = leakage.sequence.levelsAt(leakage.sequence.vectors.size() - 1);
        for (const auto &[pin, level] : outputs(leakage.sequence, leakage.sequence.vectors.size() - 1, leakage.line))
            levels[pin] = level;
        for (size_t start = 0; start < leakage.when.size();) {
            size_t end = leakage.when.find('&', start);
            std::string literal = leakage.when.substr(start, end == std::string::npos ? end : end - start);
            std::string name = literal.substr(literal.rfind('!') == 0 ? 1 : 0);
            if (literal.empty() || !levels.count(name))
                errorAt(leakage.line, "'" + leakage.when + "' must be a product of pins, as A&!B");
            if (end == std::string::npos) break;
            start = end + 1;
        }
        if (evaluate(leakage.when, levels) != 1)
            errorAt(leakage.line, "the vectors do not reach the state " + leakage.when);
    }
    if (cell.leakages.empty()) fail(source + ": no leakage state");

    for (auto &constraint : cell.constraints) {
        checkSequence(constraint.sequence, constraint.line, 3);
        if (cell.pin(constraint.pin).input == false || cell.pin(constraint.related).input == false)
            errorAt(constraint.line, "a constraint is between two inputs");
        size_t last = constraint.sequence.vectors.size() - 1;
        bool setup = constraint.kind == "setup";
        const std::string &first = setup ? constraint.pin : constraint.related;
        const std::string &second = setup ? constraint.related : constraint.pin;
        lastChanges(constraint.sequence, last - 1, first, constraint.line);
        lastChanges(constraint.sequence, last, second, constraint.line);
        size_t pinVector = setup ? last - 1 : last;
        if (edgeOf(constraint.sequence, pinVector, constraint.pin) != constraint.edge)
            errorAt(constraint.line, std::string("the vectors do not make ") + constraint.pin + " " +
                                         edgeName(constraint.edge));
        constraint.relatedEdge = edgeOf(constraint.sequence, setup ? last : last - 1, constraint.related);
        outputs(constraint.sequence, last, constraint.line);
    }

    for (const auto &pulse : cell.pulses) {
        checkSequence(pulse.sequence, pulse.line, 3);
        if (!cell.pin(pulse.pin).input) errorAt(pulse.line, pulse.pin + " is not an input");
        size_t last = pulse.sequence.vectors.size() - 1;
        std::string name = std::string(pulse.edge == Edge::Rise ? "high" : "low") + " pulse of " + pulse.pin;
        Edge ending = pulse.edge == Edge::Rise ? Edge::Fall : Edge::Rise;
        if (pulse.sequence.changedAt(last) != std::vector<std::string>{pulse.pin} ||
            edgeOf(pulse.sequence, last, pulse.pin) != ending)
            errorAt(pulse.line, "the last vector does not end the " + name);
        changesWith(pulse.sequence, last - 1, pulse.pin, pulse.line);
        if (outputs(pulse.sequence, last - 2, pulse.line) == outputs(pulse.sequence, last, pulse.line))
            errorAt(pulse.line, "the " + name + " writes no new value");
    }
    return cell;
}

CellSpec loadCellSpec(const std::string &path) {
    std::ifstream file(path);
    if (!file) fail(path + ": cannot read");
    std::stringstream text;
    text << file.rdbuf();
    return parseCellSpec(text.str(), path);
}

} // namespace omber::characterise
