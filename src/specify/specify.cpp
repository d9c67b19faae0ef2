#include "specify.hpp"
#include <algorithm>
#include <charconv>
#include <filesystem>
#include <fstream>
#include <map>
#include <ostream>
#include <regex>
#include <sstream>

namespace omber::specify {

namespace fs = std::filesystem;
using liberty::Cell;
using liberty::Pin;
using liberty::Table;
using liberty::Timing;

namespace {

// Comments and strings become blanks of the same length, so that offsets
// into the masked text are offsets into the model.
std::string masked(const std::string &text, const std::string &where) {
    std::string result = text;
    size_t k = 0;
    auto blank = [&](size_t from, size_t to) {
        for (size_t j = from; j < to; ++j)
            if (result[j] != '\n') result[j] = ' ';
    };
    while (k < text.size()) {
        if (text.compare(k, 2, "//") == 0) {
            size_t end = text.find('\n', k);
            if (end == std::string::npos) end = text.size();
            blank(k, end);
            k = end;
        } else if (text.compare(k, 2, "/*") == 0) {
            size_t end = text.find("*/", k + 2);
            if (end == std::string::npos) fail(where + ": comment is not closed");
            blank(k, end + 2);
            k = end + 2;
        } else if (text[k] == '"') {
            size_t end = k + 1;
            while (end < text.size() && text[end] != '"' && text[end] != '\n') end += text[end] == '\\' ? 2 : 1;
            if (end >= text.size() || text[end] != '"') fail(where + ": string is not closed");
            blank(k, end + 1);
            k = end + 1;
        } else {
            ++k;
        }
    }
    return result;
}

std::vector<size_t> wordPositions(const std::string &text, const std::string &word) {
    std::vector<size_t> found;
    std::regex pattern("\\b" + word + "\\b");
    for (auto it = std::sregex_iterator(text.begin(), text.end(), pattern); it != std::sregex_iterator(); ++it)
        found.push_back(static_cast<size_t>(it->position()));
    return found;
}

// Values are printed in the shortest form that reads back to the same double,
// so a delay taken from a table lies exactly on that table's entry.
std::string format(double value) {
    if (value == 0) value = 0;
    char buffer[64];
    auto result = std::to_chars(buffer, buffer + sizeof buffer, value, std::chars_format::fixed);
    return std::string(buffer, result.ptr);
}

std::string sense(const std::string &name, const std::string &where) {
    if (name == "positive_unate") return "+=>";
    if (name == "negative_unate") return "-=>";
    if (name.empty() || name == "non_unate") return "=>";
    fail(where + ": timing_sense " + name + " is not known");
}

void needPort(const Model &model, const std::string &pin, const std::string &where) {
    if (!model.ports.count(pin)) fail(where + ": pin " + pin + " is not a port of module " + model.module);
}

// Q of a latch or flip-flop follows its data pin with this sign
struct DataPath {
    std::string pin;
    char sign = '+';
};

std::string stripNot(const std::string &text, bool &inverted) {
    std::string item = text;
    inverted = false;
    while (!item.empty() && (item.front() == '!' || item.front() == ' ')) {
        if (item.front() == '!') inverted = !inverted;
        item.erase(0, 1);
    }
    while (!item.empty() && item.back() == ' ') item.pop_back();
    if (item.size() >= 2 && item.back() == '\'') {
        inverted = !inverted;
        item.pop_back();
    }
    return item;
}

bool identifier(const std::string &text) { return std::regex_match(text, std::regex("[A-Za-z_][A-Za-z0-9_]*")); }

DataPath dataPath(const Cell &cell, const Pin &pin, const std::string &where) {
    bool outputInverted = false;
    std::string state = stripNot(pin.function, outputInverted);
    for (const auto &storage : cell.storage) {
        bool inverted = outputInverted;
        if (state == storage.stateInverted && !state.empty()) inverted = !inverted;
        else if (state != storage.state) continue;

        bool dataInverted = false;
        std::string data = stripNot(storage.data, dataInverted);
        if (!identifier(data))
            fail(where + ": data of " + storage.kind + " " + storage.state + " is '" + storage.data + "', not one pin");
        if (dataInverted) inverted = !inverted;
        return {data, inverted ? '-' : '+'};
    }
    fail(where + ": function '" + pin.function + "' of pin " + pin.name + " names no latch or ff state of " + cell.name);
}

struct Check {
    const Timing *setup = nullptr;
    const Timing *hold = nullptr;
    std::string where;
};

} // namespace

Model parseModel(const std::string &text, const std::string &where) {
    Model model;
    model.text = text;
    std::string plain = masked(text, where);

    std::smatch match;
    std::regex timescale("`timescale\\s+(1|10|100)\\s*(s|ms|us|ns|ps|fs)\\s*/\\s*(1|10|100)\\s*(s|ms|us|ns|ps|fs)\\b");
    if (!std::regex_search(plain, match, timescale)) fail(where + ": no `timescale");
    model.timeUnit = match[1].str() + match[2].str();

    std::regex module("\\bmodule\\s+([A-Za-z_][A-Za-z0-9_$]*)");
    auto modules = std::sregex_iterator(plain.begin(), plain.end(), module);
    if (modules == std::sregex_iterator()) fail(where + ": no module");
    model.module = (*modules)[1].str();
    size_t headerStart = static_cast<size_t>(modules->position() + modules->length());
    if (std::next(modules) != std::sregex_iterator()) fail(where + ": more than one module");

    std::vector<size_t> ends = wordPositions(plain, "endmodule");
    if (ends.empty()) fail(where + ": no endmodule");
    if (ends.size() > 1) fail(where + ": more than one endmodule");
    if (!wordPositions(plain, "specify").empty()) fail(where + ": the model already has a specify block");

    size_t headerEnd = plain.find(';', headerStart);
    if (headerEnd == std::string::npos || headerEnd > ends.front()) fail(where + ": module header has no ';'");
    std::string header = plain.substr(headerStart, headerEnd - headerStart);
    std::regex name("[A-Za-z_][A-Za-z0-9_$]*");
    for (auto it = std::sregex_iterator(header.begin(), header.end(), name); it != std::sregex_iterator(); ++it)
        model.ports.insert(it->str());

    // the block goes on its own lines when endmodule starts its line
    size_t lineStart = plain.rfind('\n', ends.front());
    lineStart = lineStart == std::string::npos ? 0 : lineStart + 1;
    bool alone = plain.find_first_not_of(" \t", lineStart) == ends.front();
    model.insertAt = alone ? lineStart : ends.front();
    return model;
}

// Which entry a delay is. A combinational or edge arc takes cell_rise as its
// rise delay and cell_fall as its fall delay, each at the middle entry of
// index_1 and the middle entry of index_2, where the middle of n entries is
// entry (n - 1) / 2 counted from 0, rounded down. On the 5 x 5 tables of
// omber-char that is the third input slew and the third output load. Setup
// and hold are rise_constraint (data rising) and fall_constraint (data
// falling), each the largest entry of its table, so that the check holds at
// every slew that the table covers. A min_pulse_width gives $width, with the
// scalar rise_constraint as the high pulse and fall_constraint as the low one.
size_t middle(size_t count) { return count == 0 ? 0 : (count - 1) / 2; }

namespace {

double delay(const Table &table) { return table.at(middle(table.rows()), middle(table.columns())); }

double largest(const Timing &timing, const std::string &kind, const std::string &arc) {
    const Table &table = timing.table(kind, arc);
    double value = table.at(0, 0);
    for (const auto &row : table.values)
        for (double entry : row) value = std::max(value, entry);
    return value;
}

double constraint(const Timing &timing, const std::string &kind, const std::string &arc) {
    const Table &table = timing.table(kind, arc);
    if (table.rows() != 1 || table.columns() != 1)
        fail(table.where + ": " + kind + " of " + arc + " must be scalar, it is " + std::to_string(table.rows()) + " x " +
             std::to_string(table.columns()));
    return table.at(0, 0);
}

// An arc with one output edge, as a domino output rising from a select, gives
// one delay, which Verilog applies to both edges.
std::string delays(const Timing &timing, const std::string &arc) {
    bool rise = timing.tables.count("cell_rise") > 0, fall = timing.tables.count("cell_fall") > 0;
    if (!rise && !fall) fail(timing.where + ": " + arc + " has neither a cell_rise nor a cell_fall table");
    if (rise != fall) return format(delay(timing.table(rise ? "cell_rise" : "cell_fall", arc)));
    return "(" + format(delay(timing.table("cell_rise", arc))) + ", " + format(delay(timing.table("cell_fall", arc))) + ")";
}

} // namespace

Block specifyBlock(const Cell &cell, const Model &model) {
    Block block;
    std::ostringstream lines;
    std::map<std::string, Check> checks;   // by "edge reference data"
    std::vector<std::string> order;
    std::set<std::string> paths;
    std::vector<std::string> widths;
    std::set<std::string> pulsed;

    for (const auto &pin : cell.pins) {
        for (const auto &timing : pin.timings) {
            for (const auto &related : timing.relatedPins) {
                std::string arc = related + " to " + pin.name;
                const std::string &type = timing.type;
                needPort(model, related, timing.where);
                needPort(model, pin.name, timing.where);
                if (!timing.when.empty()) fail(timing.where + ": " + arc + " has a when condition, which is not supported");

                bool isPath = type.empty() || type == "combinational" || type == "rising_edge" || type == "falling_edge";
                if (isPath && !paths.insert((type.empty() ? "combinational" : type) + " " + arc).second)
                    fail(timing.where + ": second " + (type.empty() ? "combinational" : type) + " arc " + arc);

                if (type.empty() || type == "combinational") {
                    lines << "        (" << related << " " << sense(timing.sense, timing.where) << " " << pin.name
                          << ") = " << delays(timing, arc) << ";\n";
                    ++block.paths;
                } else if ((type == "rising_edge" || type == "falling_edge") && cell.storage.empty()) {
                    // A clocked cell with no storage, as a domino stage's CLK to Y. Icarus
                    // takes an edge path only with a data source, so the clock is named.
                    std::string polarity = sense(timing.sense, timing.where);
                    polarity = polarity == "=>" ? "" : polarity.substr(0, 1);
                    lines << "        (" << (type == "rising_edge" ? "posedge " : "negedge ") << related << " => ("
                          << pin.name << " " << polarity << ": " << related << ")) = " << delays(timing, arc)
                          << ";\n";
                    ++block.paths;
                } else if (type == "rising_edge" || type == "falling_edge") {
                    DataPath data = dataPath(cell, pin, timing.where);
                    needPort(model, data.pin, timing.where);
                    lines << "        (" << (type == "rising_edge" ? "posedge " : "negedge ") << related << " => ("
                          << pin.name << " " << data.sign << ": " << data.pin << ")) = " << delays(timing, arc) << ";\n";
                    ++block.paths;
                } else if (type == "setup_rising" || type == "setup_falling" || type == "hold_rising" ||
                           type == "hold_falling") {
                    bool setup = type.compare(0, 5, "setup") == 0;
                    bool rising = type.size() > 6 && type.compare(type.size() - 6, 6, "rising") == 0;
                    std::string key = std::string(rising ? "posedge " : "negedge ") + related + " " + pin.name;
                    Check &check = checks[key];
                    if (check.where.empty()) {
                        order.push_back(key);
                        check.where = timing.where;
                    }
                    const Timing *&slot = setup ? check.setup : check.hold;
                    if (slot) fail(timing.where + ": second " + type + " of " + pin.name + " against " + related);
                    slot = &timing;
                } else if (type == "min_pulse_width") {
                    if (related != pin.name)
                        fail(timing.where + ": min_pulse_width of " + pin.name + " is related to " + related +
                             ", not to the pin itself");
                    if (!pulsed.insert(pin.name).second) fail(timing.where + ": second min_pulse_width of " + pin.name);
                    if (!timing.tables.count("rise_constraint") && !timing.tables.count("fall_constraint"))
                        fail(timing.where + ": min_pulse_width of " + pin.name +
                             " has neither a rise_constraint nor a fall_constraint table");
                    for (const char *edge : {"posedge", "negedge"}) {
                        std::string kind = std::string(edge) == "posedge" ? "rise_constraint" : "fall_constraint";
                        if (!timing.tables.count(kind)) continue;
                        widths.push_back("        $width(" + std::string(edge) + " " + pin.name + ", " +
                                         format(constraint(timing, kind, "min_pulse_width of " + pin.name)) + ");\n");
                    }
                } else {
                    fail(timing.where + ": timing_type " + type + " of " + arc + " is not supported");
                }
            }
        }
    }

    // setup and hold, rise constraints with the data rising
    for (const auto &key : order) {
        const Check &check = checks.at(key);
        std::string reference = key.substr(0, key.rfind(' '));
        std::string data = key.substr(key.rfind(' ') + 1);
        std::string arc = data + " against " + reference;
        for (const Timing *timing : {check.setup, check.hold})
            if (timing && !timing->tables.count("rise_constraint") && !timing->tables.count("fall_constraint"))
                fail(timing->where + ": " + arc + " has neither a rise_constraint nor a fall_constraint table");
        for (const char *edge : {"posedge", "negedge"}) {
            std::string kind = std::string(edge) == "posedge" ? "rise_constraint" : "fall_constraint";
            std::string event = std::string(edge) + " " + data;
            bool setupHere = check.setup && check.setup->tables.count(kind);
            bool holdHere = check.hold && check.hold->tables.count(kind);
            if (!setupHere && !holdHere) continue;
            if (setupHere != holdHere && check.setup && check.hold)
                fail(check.where + ": " + arc + " has a " + (setupHere ? "setup" : "hold") + " but no " +
                     (setupHere ? "hold" : "setup") + " for " + event);
            if (check.setup && check.hold)
                lines << "        $setuphold(" << reference << ", " << event << ", "
                      << format(largest(*check.setup, kind, "setup of " + arc)) << ", "
                      << format(largest(*check.hold, kind, "hold of " + arc)) << ");\n";
            else if (check.setup)
                lines << "        $setup(" << event << ", " << reference << ", "
                      << format(largest(*check.setup, kind, "setup of " + arc)) << ");\n";
            else
                lines << "        $hold(" << reference << ", " << event << ", "
                      << format(largest(*check.hold, kind, "hold of " + arc)) << ");\n";
            ++block.checks;
        }
    }

    // pulse widths, rise_constraint for the high pulse
    for (const auto &line : widths) {
        lines << line;
        ++block.checks;
    }

    block.text = "    specify\n" + lines.str() + "    endspecify\n";
    return block;
}

std::string generate(const liberty::Library &library, const std::string &modelText, const std::string &modelPath,
                     const std::string &libPath, Block *summary) {
    Model model = parseModel(modelText, modelPath);
    const Cell &cell = library.cell(model.module);
    if (model.timeUnit != library.timeUnit)
        fail(modelPath + ": `timescale unit " + model.timeUnit + " differs from the time_unit " + library.timeUnit +
             " of " + libPath);

    Block block = specifyBlock(cell, model);
    if (summary) *summary = block;

    std::string before = model.text.substr(0, model.insertAt);
    std::string after = model.text.substr(model.insertAt);
    bool ownLine = !before.empty() && before.back() == '\n';
    std::string body = before + (ownLine ? "\n" : "\n\n") + block.text + (ownLine ? "" : "    ") + after;
    return "// Generated by omber-specify from " + modelPath + " and " + libPath + ". Do not edit.\n" + body;
}

namespace {

std::string readText(const std::string &path, const std::string &what) {
    std::ifstream in(path);
    if (!in) fail("cannot read " + what + " " + path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

} // namespace

int run(const std::vector<std::string> &args, std::ostream &out, std::ostream &err) {
    std::map<std::string, std::string> options = {{"--lib", ""}, {"--model", ""}, {"--out", ""}};
    const std::string synopsis = "usage: omber-specify --lib LIB --model verilog/models/CELL.v --out build/verilog/CELL.v\n";
    auto usage = [&](const std::string &why) {
        err << "omber-specify: " << why << "\n" << synopsis;
        return 2;
    };
    auto help = [&] {
        out << synopsis << "\n"
            << "Writes the Verilog model of one cell: the hand-written model with a specify block\n"
            << "taken from the cell's timing in the Liberty file. Every option is required and has\n"
            << "no default.\n\n"
            << "  --lib LIB     Liberty file that holds the cell\n"
            << "  --model FILE  hand-written model, one module named as the cell\n"
            << "  --out FILE    model to write, in a folder made if needed; nothing is written on an error\n"
            << "  --help, -h    this text\n";
        return 0;
    };
    for (size_t k = 0; k < args.size(); ++k) {
        if (args[k] == "--help" || args[k] == "-h") return help();
        auto found = options.find(args[k]);
        if (found == options.end()) return usage("unknown option " + args[k]);
        if (k + 1 >= args.size()) return usage(args[k] + " needs a value");
        found->second = args[++k];
    }
    for (const auto &[flag, value] : options)
        if (value.empty()) return usage(flag + " is required");

    const std::string &libPath = options["--lib"], &modelPath = options["--model"], &outPath = options["--out"];
    fs::path staging = outPath + ".tmp";
    try {
        liberty::Library library = liberty::read(libPath);
        Block block;
        std::string text = generate(library, readText(modelPath, "model"), modelPath, libPath, &block);

        fs::path target(outPath);
        if (target.has_parent_path()) fs::create_directories(target.parent_path());
        std::ofstream file(staging);
        file << text;
        file.close();
        if (!file) fail("cannot write " + staging.string());
        fs::rename(staging, target);
        out << "omber-specify: " << outPath << ": " << block.paths << " paths, " << block.checks << " timing checks\n";
    } catch (const std::exception &error) {
        std::error_code ignored;
        fs::remove(staging, ignored);
        err << "omber-specify: error: " << error.what() << "\n";
        return 1;
    }
    return 0;
}

} // namespace omber::specify
