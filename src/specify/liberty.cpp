#include "liberty.hpp"
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace omber::liberty {

namespace {

// tokens
enum class Kind { Word, Text, Punct, End };

struct Token {
    Kind kind = Kind::End;
    std::string text;
    int line = 0;
};

bool isPunct(char c) { return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ','; }

std::vector<Token> tokenize(const std::string &text, const std::string &where) {
    std::vector<Token> tokens;
    int line = 1;
    size_t k = 0;
    auto at = [&](int number) { return where + ":" + std::to_string(number); };

    while (k < text.size()) {
        char c = text[k];
        if (c == '\n') {
            ++line;
            ++k;
        } else if (std::isspace(static_cast<unsigned char>(c))) {
            ++k;
        } else if (c == '/' && k + 1 < text.size() && text[k + 1] == '*') {
            int start = line;
            size_t close = text.find("*/", k + 2);
            if (close == std::string::npos) fail(at(start) + ": comment is not closed");
            for (size_t j = k; j < close; ++j)
                if (text[j] == '\n') ++line;
            k = close + 2;
        } else if (c == '\\') {
            // line continuation: only blanks may follow the backslash
            size_t j = k + 1;
            while (j < text.size() && (text[j] == ' ' || text[j] == '\t' || text[j] == '\r')) ++j;
            if (j < text.size() && text[j] != '\n') fail(at(line) + ": stray backslash");
            k = j;
        } else if (c == '"') {
            int start = line;
            std::string value;
            size_t j = k + 1;
            for (;; ++j) {
                if (j >= text.size()) fail(at(start) + ": string is not closed");
                if (text[j] == '"') break;
                if (text[j] == '\\' && j + 1 < text.size() && text[j + 1] == '\n') {
                    ++line;
                    ++j;
                    continue;
                }
                if (text[j] == '\n') fail(at(start) + ": string runs past the end of the line");
                value += text[j];
            }
            tokens.push_back({Kind::Text, value, start});
            k = j + 1;
        } else if (isPunct(c)) {
            tokens.push_back({Kind::Punct, std::string(1, c), line});
            ++k;
        } else {
            size_t j = k;
            while (j < text.size() && !std::isspace(static_cast<unsigned char>(text[j])) && !isPunct(text[j]) &&
                   text[j] != '"' && text[j] != '\\')
                ++j;
            tokens.push_back({Kind::Word, text.substr(k, j - k), line});
            k = j;
        }
    }
    tokens.push_back({Kind::End, "", line});
    return tokens;
}

// groups and attributes
class Parser {
public:
    Parser(std::vector<Token> tokens, std::string where) : tokens_(std::move(tokens)), where_(std::move(where)) {}

    Group file() {
        Group top;
        top.source = where_;
        body(top, false);
        if (!top.attributes.empty())
            fail(at(top.attributes.front().line) + ": attribute " + top.attributes.front().name + " outside a group");
        if (top.groups.size() != 1) fail(where_ + ": wanted one library group, found " + std::to_string(top.groups.size()));
        if (top.groups.front().kind != "library")
            fail(at(top.groups.front().line) + ": top group is " + top.groups.front().kind + ", not library");
        return top.groups.front();
    }

private:
    std::vector<Token> tokens_;
    std::string where_;
    size_t next_ = 0;

    std::string at(int line) const { return where_ + ":" + std::to_string(line); }
    const Token &peek() const { return tokens_[next_]; }
    const Token &take() { return tokens_[next_ < tokens_.size() - 1 ? next_++ : next_]; }
    bool punct(const Token &token, char c) const { return token.kind == Kind::Punct && token.text[0] == c; }

    std::string describe(const Token &token) const {
        if (token.kind == Kind::End) return "end of file";
        if (token.kind == Kind::Text) return "\"" + token.text + "\"";
        return "'" + token.text + "'";
    }

    void body(Group &group, bool braced) {
        for (;;) {
            const Token &token = take();
            if (token.kind == Kind::End) {
                if (braced) fail(at(group.line) + ": group " + group.kind + " is not closed");
                return;
            }
            if (punct(token, '}')) {
                if (!braced) fail(at(token.line) + ": '}' with no group open");
                return;
            }
            if (token.kind != Kind::Word) fail(at(token.line) + ": expected a name, found " + describe(token));
            statement(group, token);
        }
    }

    std::string value(const std::string &name) {
        const Token &token = take();
        if (token.kind != Kind::Word && token.kind != Kind::Text)
            fail(at(token.line) + ": " + name + " needs a value, found " + describe(token));
        return token.text;
    }

    void semicolon(const std::string &name, int line) {
        const Token &token = take();
        if (!punct(token, ';')) fail(at(line) + ": expected ';' after " + name + ", found " + describe(token));
    }

    void statement(Group &group, const Token &name) {
        const Token &token = take();
        if (punct(token, ':')) {
            Attribute attribute{name.text, {value(name.text)}, false, name.line};
            semicolon(name.text, name.line);
            group.attributes.push_back(attribute);
            return;
        }
        if (!punct(token, '(')) fail(at(name.line) + ": expected ':' or '(' after " + name.text + ", found " + describe(token));

        std::vector<std::string> values;
        if (punct(peek(), ')')) {
            take();
        } else {
            for (;;) {
                values.push_back(value(name.text));
                const Token &separator = take();
                if (punct(separator, ')')) break;
                if (!punct(separator, ','))
                    fail(at(separator.line) + ": expected ',' or ')' in " + name.text + ", found " + describe(separator));
            }
        }

        const Token &after = take();
        if (punct(after, '{')) {
            Group child{name.text, values, {}, {}, where_, name.line};
            body(child, true);
            group.groups.push_back(std::move(child));
        } else if (punct(after, ';')) {
            group.attributes.push_back({name.text, values, true, name.line});
        } else {
            fail(at(name.line) + ": expected ';' or '{' after " + name.text + " (...), found " + describe(after));
        }
    }
};

// numbers and tables
std::string trim(const std::string &text) {
    size_t first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos) return "";
    size_t last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

double number(const std::string &text, const std::string &where) {
    std::string item = trim(text);
    char *end = nullptr;
    double result = item.empty() ? 0 : std::strtod(item.c_str(), &end);
    if (item.empty() || end != item.c_str() + item.size() || !std::isfinite(result))
        fail(where + ": '" + item + "' is not a number");
    return result;
}

std::vector<double> numbers(const std::string &text, const std::string &where) {
    std::vector<double> result;
    std::stringstream stream(text);
    std::string item;
    while (std::getline(stream, item, ',')) result.push_back(number(item, where));
    if (!text.empty() && text.back() == ',') fail(where + ": '" + text + "' ends with a comma");
    return result;
}

struct Indices {
    std::vector<double> index1, index2;
};

std::vector<double> indexOf(const Group &group, const std::string &name, const std::string &where) {
    const Attribute *attribute = group.attribute(name);
    if (!attribute) return {};
    if (attribute->values.size() != 1) fail(where + ": " + name + " needs one quoted list");
    std::vector<double> result = numbers(attribute->values.front(), where);
    if (result.empty()) fail(where + ": " + name + " is empty");
    return result;
}

Table table(const Group &group, const std::map<std::string, Indices> &templates, const std::string &source) {
    Table result;
    result.kind = group.kind;
    result.where = source + ":" + std::to_string(group.line);
    const std::string &where = result.where;
    if (group.names.size() != 1) fail(where + ": " + group.kind + " needs one template name");

    const std::string &name = group.names.front();
    Indices base;
    if (name != "scalar") {
        auto found = templates.find(name);
        if (found == templates.end()) fail(where + ": " + group.kind + " uses unknown template " + name);
        base = found->second;
    }
    result.index1 = group.attribute("index_1") ? indexOf(group, "index_1", where) : base.index1;
    result.index2 = group.attribute("index_2") ? indexOf(group, "index_2", where) : base.index2;
    if (result.index1.empty() && !result.index2.empty()) fail(where + ": " + group.kind + " has index_2 but no index_1");

    const Attribute *values = group.attribute("values");
    if (!values) fail(where + ": " + group.kind + " has no values");
    std::vector<std::vector<double>> rows;
    for (const auto &row : values->values) rows.push_back(numbers(row, where));

    size_t wantRows = result.index1.empty() ? 1 : result.index1.size();
    size_t wantColumns = result.index2.empty() ? 1 : result.index2.size();
    if (!result.index1.empty() && result.index2.empty()) {
        // one-dimensional tables list their values on one line
        if (rows.size() != 1 || rows.front().size() != wantRows)
            fail(where + ": " + group.kind + " wants one row of " + std::to_string(wantRows) + " values");
        for (double value : rows.front()) result.values.push_back({value});
        return result;
    }
    if (rows.size() != wantRows)
        fail(where + ": " + group.kind + " has " + std::to_string(rows.size()) + " rows, wanted " + std::to_string(wantRows));
    for (size_t row = 0; row < rows.size(); ++row)
        if (rows[row].size() != wantColumns)
            fail(where + ": " + group.kind + " row " + std::to_string(row + 1) + " has " +
                 std::to_string(rows[row].size()) + " values, wanted " + std::to_string(wantColumns));
    result.values = rows;
    return result;
}

std::vector<std::string> words(const std::string &text) {
    std::vector<std::string> result;
    std::stringstream stream(text);
    std::string word;
    while (stream >> word) result.push_back(word);
    return result;
}

const std::set<std::string> kTableKinds = {"cell_rise", "cell_fall", "rise_constraint", "fall_constraint"};

Timing timing(const Group &group, const std::map<std::string, Indices> &templates, const std::string &source) {
    Timing result;
    result.where = source + ":" + std::to_string(group.line);
    result.relatedPins = words(group.simple("related_pin"));
    if (result.relatedPins.empty()) fail(result.where + ": timing group has no related_pin");
    result.type = group.simple("timing_type");
    result.sense = group.simple("timing_sense");
    result.when = group.simple("when");
    for (const auto &child : group.groups) {
        if (!kTableKinds.count(child.kind)) continue;
        if (result.tables.count(child.kind)) fail(source + ":" + std::to_string(child.line) + ": second " + child.kind);
        result.tables.emplace(child.kind, table(child, templates, source));
    }
    return result;
}

Storage storage(const Group &group, const std::string &where) {
    Storage result;
    result.kind = group.kind;
    if (group.names.empty() || group.names.size() > 2) fail(where + ": " + group.kind + " needs one or two state names");
    result.state = group.names[0];
    if (group.names.size() == 2) result.stateInverted = group.names[1];
    result.data = group.simple(group.kind == "latch" ? "data_in" : "next_state");
    result.clock = group.simple(group.kind == "latch" ? "enable" : "clocked_on");
    return result;
}

Cell cell(const Group &group, const std::map<std::string, Indices> &templates, const std::string &source) {
    Cell result;
    result.where = source + ":" + std::to_string(group.line);
    if (group.names.size() != 1) fail(result.where + ": cell needs one name");
    result.name = group.names.front();

    std::set<std::string> seen;
    for (const auto &child : group.groups) {
        std::string where = source + ":" + std::to_string(child.line);
        if (child.kind == "bus" || child.kind == "bundle")
            fail(where + ": " + child.kind + " groups are not supported, list each pin");
        if (child.kind == "latch" || child.kind == "ff") result.storage.push_back(storage(child, where));
        if (child.kind != "pin") continue;
        if (child.names.empty()) fail(where + ": pin needs a name");

        Pin pin;
        pin.direction = child.simple("direction");
        pin.function = child.simple("function");
        for (const auto &grandchild : child.groups)
            if (grandchild.kind == "timing") pin.timings.push_back(timing(grandchild, templates, source));
        for (const auto &name : child.names) {
            if (!seen.insert(name).second) fail(where + ": pin " + name + " is listed twice");
            pin.name = name;
            result.pins.push_back(pin);
        }
    }
    return result;
}

} // namespace

const Attribute *Group::attribute(const std::string &name) const {
    for (const auto &item : attributes)
        if (item.name == name) return &item;
    return nullptr;
}

std::string Group::simple(const std::string &name) const {
    const Attribute *item = attribute(name);
    if (!item) return "";
    if (item->complex || item->values.size() != 1)
        fail(source + ":" + std::to_string(item->line) + ": " + name + " must be 'name : value ;'");
    return trim(item->values.front());
}

Group parse(const std::string &text, const std::string &where) { return Parser(tokenize(text, where), where).file(); }

double Table::at(size_t row, size_t column) const {
    if (row >= rows() || column >= columns())
        fail(where + ": " + kind + " has no entry (" + std::to_string(row) + ", " + std::to_string(column) + "), it is " +
             std::to_string(rows()) + " x " + std::to_string(columns()));
    return values[row][column];
}

const Table &Timing::table(const std::string &kind, const std::string &arc) const {
    auto found = tables.find(kind);
    if (found == tables.end()) fail(where + ": " + arc + " has no " + kind + " table");
    return found->second;
}

const Cell &Library::cell(const std::string &name) const {
    for (const auto &item : cells)
        if (item.name == name) return item;
    fail("cell " + name + " is not in " + source);
}

Library load(const std::string &text, const std::string &where) {
    Group top = parse(text, where);
    Library library;
    library.source = where;
    if (top.names.size() != 1) fail(where + ":" + std::to_string(top.line) + ": library needs one name");
    library.name = top.names.front();
    if (top.attribute("time_unit")) library.timeUnit = top.simple("time_unit");

    std::map<std::string, Indices> templates;
    for (const auto &group : top.groups) {
        if (group.kind != "lu_table_template") continue;
        std::string at = where + ":" + std::to_string(group.line);
        if (group.names.size() != 1) fail(at + ": lu_table_template needs one name");
        templates[group.names.front()] = {indexOf(group, "index_1", at), indexOf(group, "index_2", at)};
    }

    std::set<std::string> seen;
    for (const auto &group : top.groups) {
        if (group.kind != "cell") continue;
        Cell item = cell(group, templates, where);
        if (!seen.insert(item.name).second) fail(item.where + ": cell " + item.name + " is listed twice");
        library.cells.push_back(std::move(item));
    }
    return library;
}

Library read(const std::string &path) {
    std::ifstream in(path);
    if (!in) fail("cannot read Liberty file " + path);
    std::stringstream text;
    text << in.rdbuf();
    return load(text.str(), path);
}

} // namespace omber::liberty
