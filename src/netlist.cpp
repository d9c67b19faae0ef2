#include "netlist.hpp"
#include "expr.hpp"
#include <algorithm>
#include <cmath>
#include <cctype>
#include <map>
#include <set>
#include <sstream>

namespace omber {
namespace {

const std::string kPrefix = "sky130_fd_pr__";

std::string lower(std::string text) {
    for (auto &c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

struct Line {
    int number;
    std::string text;
};

// Joins '+' continuations and drops comments.
std::vector<Line> logicalLines(const std::string &text, const std::string &where) {
    std::vector<Line> lines;
    std::istringstream in(text);
    std::string raw;
    int number = 0;
    while (std::getline(in, raw)) {
        ++number;
        if (!raw.empty() && raw.back() == '\r') raw.pop_back();
        auto semicolon = raw.find(';');
        if (semicolon != std::string::npos) raw.erase(semicolon);
        auto first = raw.find_first_not_of(" \t");
        if (first == std::string::npos || raw[first] == '*') continue;
        raw = raw.substr(first);
        if (raw[0] == '+') {
            if (lines.empty()) fail(where + ":" + std::to_string(number) + ": continuation with nothing before it");
            lines.back().text += " " + raw.substr(1);
        } else {
            lines.push_back({number, raw});
        }
    }
    return lines;
}

// Splits "a b w={x*2} l = 0.15" into words, keeping braces whole and joining "k = v".
std::vector<std::string> words(const std::string &text, const std::string &where) {
    std::vector<std::string> result;
    std::string current;
    int depth = 0;
    for (char c : text) {
        if (c == '{' || c == '(') ++depth;
        if (c == '}' || c == ')') --depth;
        if (depth < 0) fail(where + ": unbalanced brackets");
        if (depth == 0 && std::isspace(static_cast<unsigned char>(c))) {
            if (!current.empty()) result.push_back(current);
            current.clear();
        } else {
            current += c;
        }
    }
    if (depth != 0) fail(where + ": unbalanced brackets");
    if (!current.empty()) result.push_back(current);

    // The statement head (.param, a device name) never takes a value, so '='
    // joins only the words after it.
    std::vector<std::string> joined;
    for (size_t i = 0; i < result.size(); ++i) {
        bool afterHead = joined.size() >= 2;
        if (result[i] == "=" && afterHead && i + 1 < result.size()) {
            joined.back() += "=" + result[++i];
        } else if (!result[i].empty() && result[i].back() == '=' && i + 1 < result.size()) {
            joined.push_back(result[i] + result[i + 1]);
            ++i;
        } else if (!result[i].empty() && result[i][0] == '=' && afterHead) {
            joined.back() += result[i];
        } else {
            joined.push_back(result[i]);
        }
    }
    return joined;
}

std::string stripBraces(std::string value) {
    if (value.size() >= 2 && ((value.front() == '{' && value.back() == '}') ||
                              (value.front() == '\'' && value.back() == '\'')))
        value = value.substr(1, value.size() - 2);
    return value;
}

// what names the value in messages, such as ".param wn" or "w of XMN0"
double located(const std::string &at, const std::string &what, const std::string &text,
               const std::map<std::string, double> &params) {
    double value = 0;
    try {
        value = evaluate(text, params);
    } catch (const Error &error) {
        fail(at + ": " + error.what());
    }
    if (!std::isfinite(value)) fail(at + ": " + what + " is not a finite number (" + omber::text(value) + ")");
    return value;
}

bool asciiWord(char c) { return (c >= 'a' && c <= 'z') || (c >= 'A' && c <= 'Z') || (c >= '0' && c <= '9') || c == '_'; }

// net, port and device names, which may index a bus
bool validName(const std::string &name) {
    if (name.empty()) return false;
    for (char c : name)
        if (!(asciiWord(c) || c == '[' || c == ']')) return false;
    return true;
}

// the family, which goes into file names
bool plainName(const std::string &name) {
    return !name.empty() && std::all_of(name.begin(), name.end(), asciiWord);
}

// A declared direction must fit the devices on the pin. A pin on gates alone is
// an input, and an output or bidirectional pin needs a source or drain. A pin
// that a device connects to a rail is driven by the cell, so it is no input.
// A pin on pass devices alone may be either (the data input of a
// transmission-gate latch or MUX). The supplies are always bidirectional.
void checkDirection(const Cell &cell, const std::string &port, const std::string &direction, const std::string &at) {
    std::string named = direction == "input" ? "an input" : direction == "output" ? "an output" : "bidirectional";
    if (cell.isSupply(port)) {
        if (direction != "bidirectional") fail(at + ": .PININFO declares the supply " + port + " " + named + ", not B");
        return;
    }
    bool channel = std::any_of(cell.devices.begin(), cell.devices.end(),
                               [&](const Device &device) { return device.drain == port || device.source == port; });
    if (!channel && direction != "input")
        fail(at + ": .PININFO declares " + port + " " + named + ", but " + port + " reaches only gates");
    if (direction != "input") return;
    for (const auto &device : cell.devices) {
        std::string other = device.drain == port ? device.source : device.source == port ? device.drain : "";
        if (cell.isSupply(other))
            fail(at + ": .PININFO declares " + port + " an input, but " + device.name + " drives it from " + other);
    }
}

} // namespace

bool Cell::isPort(const std::string &net) const {
    return std::find(ports.begin(), ports.end(), net) != ports.end();
}

// The drive goes into the cell name with 'p' for the point. It is printed
// with the fewest digits that read back as the same number, and a drive that
// prints only with an exponent is refused.
std::string driveName(double drive) {
    if (!std::isfinite(drive) || !(drive > 0)) fail("drive " + text(drive) + " is not a positive number");
    for (int digits = 1; digits <= 17; ++digits) {
        std::ostringstream out;
        out.precision(digits);
        out << drive;
        std::string name = out.str();
        if (name.find_first_not_of("0123456789.") != std::string::npos || std::stod(name) != drive) continue;
        std::replace(name.begin(), name.end(), '.', 'p');
        return name;
    }
    fail("drive " + text(drive) + " does not give a plain cell name");
}

Cell readNetlist(const std::string &path, double drive, const Template &tmpl) {
    return parseNetlist(readInput(path, "netlist"), path, drive, tmpl);
}

Cell parseNetlist(const std::string &text, const std::string &where, double drive, const Template &tmpl) {
    std::string suffix;
    try {
        suffix = driveName(drive);
    } catch (const Error &error) {
        fail(where + ": " + error.what());
    }
    std::string driveText = suffix;
    std::replace(driveText.begin(), driveText.end(), 'p', '.');
    checkText(text, where, "netlist");
    double maxW = tmpl.um("device.max_w"), maxL = tmpl.um("device.max_l");
    Cell cell;
    std::map<std::string, double> params{{"drive", drive}};
    bool inside = false, ended = false;
    std::set<std::string> names;

    // *.PININFO NAME:I|O|B, the CDL comment that declares port directions
    struct Declared {
        std::string port, direction;
        int line;
    };
    std::vector<Declared> declared;
    {
        std::istringstream in(text);
        std::string raw;
        int number = 0;
        while (std::getline(in, raw)) {
            ++number;
            std::istringstream fields(raw);
            std::string head;
            fields >> head;
            if (lower(head) != "*.pininfo") continue;
            std::string item;
            while (fields >> item) {
                auto colon = item.find(':');
                std::string code = colon == std::string::npos ? "" : lower(item.substr(colon + 1));
                std::string direction = code == "i" ? "input" : code == "o" ? "output" : code == "b" ? "bidirectional" : "";
                if (direction.empty())
                    fail(where + ":" + std::to_string(number) + ": .PININFO entry " + item + " is not NAME:I, NAME:O or NAME:B");
                declared.push_back({item.substr(0, colon), direction, number});
            }
        }
    }

    for (const auto &line : logicalLines(text, where)) {
        std::string at = where + ":" + std::to_string(line.number);
        auto items = words(line.text, at);
        std::string head = lower(items[0]);

        if (head == ".subckt") {
            if (inside || ended) fail(at + ": only one .subckt is allowed");
            if (items.size() < 2) fail(at + ": .subckt needs a name");
            if (!plainName(items[1]))
                fail(at + ": subckt name '" + items[1] + "' may hold only ASCII letters, digits and underscores");
            cell.family = items[1];
            for (size_t i = 2; i < items.size(); ++i) {
                if (items[i].find('=') != std::string::npos) fail(at + ": subcircuit parameters go on .param lines");
                if (!validName(items[i])) fail(at + ": bad port name " + items[i]);
                if (cell.isPort(items[i])) fail(at + ": port " + items[i] + " is listed twice");
                cell.ports.push_back(items[i]);
            }
            inside = true;
            continue;
        }
        if (!inside) fail(at + ": statement outside .subckt: " + items[0]);
        if (head == ".ends") {
            inside = false;
            ended = true;
            continue;
        }
        if (head == ".param") {
            if (items.size() < 2) fail(at + ": .param without assignments");
            for (size_t i = 1; i < items.size(); ++i) {
                auto equal = items[i].find('=');
                if (equal == std::string::npos) fail(at + ": expected name=value, got " + items[i]);
                if (equal == 0) fail(at + ": .param assignment '" + items[i] + "' has no name before '='");
                std::string name = lower(items[i].substr(0, equal));
                if (name == "drive") fail(at + ": drive is set by the caller, not the netlist");
                params[name] = located(at, ".param " + name, stripBraces(items[i].substr(equal + 1)), params);
            }
            continue;
        }
        if (head[0] != 'x') fail(at + ": only X lines of sky130_fd_pr devices are read, got " + items[0]);

        // device
        if (items.size() < 6) fail(at + ": device line needs drain, gate, source, body and model");
        Device device;
        device.name = items[0];
        device.where = at;
        if (!validName(device.name))
            fail(at + ": device name '" + device.name +
                 "' may hold only ASCII letters, digits, underscores and brackets");
        if (!names.insert(lower(device.name)).second) fail(at + ": device " + device.name + " is listed twice");
        device.drain = items[1];
        device.gate = items[2];
        device.source = items[3];
        device.body = items[4];
        for (const auto *net : {&device.drain, &device.gate, &device.source, &device.body})
            if (!validName(*net) || net->find('=') != std::string::npos) fail(at + ": bad net name " + *net);
        std::string model = items[5];
        if (model.rfind(kPrefix, 0) != 0) fail(at + ": unknown device model " + model);
        device.model = model.substr(kPrefix.size());
        const DeviceModel *known = tmpl.model(device.model);
        if (!known) fail(at + ": unknown device model " + model);
        device.polarity = known->polarity;

        bool haveW = false, haveL = false;
        for (size_t i = 6; i < items.size(); ++i) {
            auto equal = items[i].find('=');
            if (equal == std::string::npos) fail(at + ": expected name=value, got " + items[i]);
            std::string key = lower(items[i].substr(0, equal));
            if ((key == "w" && haveW) || (key == "l" && haveL))
                fail(at + ": " + key + " of " + device.name + " is given twice");
            double value = located(at, key + " of " + device.name, stripBraces(items[i].substr(equal + 1)), params);
            if (key == "w") { device.w = value; haveW = true; }
            else if (key == "l") { device.l = value; haveL = true; }
            else fail(at + ": unknown device parameter " + key);
        }
        if (!haveW || !haveL) fail(at + ": device " + device.name + " needs w and l");

        // maxima, the 5 nm grid and the model bins, all before any conversion to units
        if (device.w > maxW + 1e-9)
            fail(at + ": W of " + device.name + " (" + omber::text(device.w) + " um) is above the maximum of " +
                 omber::text(maxW) + " um (device.max_w)");
        if (device.l > maxL + 1e-9)
            fail(at + ": L of " + device.name + " (" + omber::text(device.l) + " um) is above the maximum of " +
                 omber::text(maxL) + " um (device.max_l)");
        auto onGrid = [](double um) { return std::fabs(um * 200 - std::round(um * 200)) < 1e-6; };
        for (const auto &[name, value] : {std::pair{"W", device.w}, std::pair{"L", device.l}})
            if (!onGrid(value))
                fail(at + ": " + name + " of " + device.name + " (" + omber::text(value) + " um at drive " + driveText +
                     ") is not on the 5 nm grid");
        if (device.w < known->minW - 1e-9)
            fail(at + ": W of " + device.name + " (" + std::to_string(device.w) + " um) is below the bin of " +
                 model + " (" + std::to_string(known->minW) + " um)");
        if (device.l < known->minL - 1e-9)
            fail(at + ": L of " + device.name + " (" + std::to_string(device.l) + " um) is below the bin of " +
                 model + " (" + std::to_string(known->minL) + " um)");

        // a gate is centred on its column, so half of L must be on the grid too
        if (!onGrid(device.l / 2))
            fail(at + ": L of " + device.name + " (" + omber::text(device.l) + " um) must be a multiple of 10 nm");

        std::string wantBody = device.polarity == 'n' ? "VGND" : "VPWR";
        if (device.body != wantBody)
            fail(at + ": body of " + device.name + " must be " + wantBody + ", because bodies are tied inside the cell");
        cell.devices.push_back(device);
    }
    if (inside) fail(where + ": .subckt has no .ends");
    if (cell.family.empty()) fail(where + ": no .subckt found");
    if (cell.devices.empty()) fail(where + ": " + cell.family + " has no devices");
    for (const char *supply : {"VPWR", "VGND"})
        if (!cell.isPort(supply)) fail(where + ": " + cell.family + " has no " + supply + " port");

    // every port reaches a device
    for (const auto &port : cell.ports) {
        bool used = std::any_of(cell.devices.begin(), cell.devices.end(), [&](const Device &device) {
            return device.drain == port || device.gate == port || device.source == port || device.body == port;
        });
        if (!used) fail(where + ": port " + port + " has no device");
    }
    for (const auto &[port, direction, line] : declared) {
        if (!cell.isPort(port)) fail(where + ": .PININFO names " + port + ", which is not a port");
        if (!cell.directions.emplace(port, direction).second) fail(where + ": .PININFO lists " + port + " twice");
    }
    for (const auto &[port, direction, line] : declared)
        checkDirection(cell, port, direction, where + ":" + std::to_string(line));
    cell.name = "omber12t__" + cell.family + "_" + suffix;
    return cell;
}

} // namespace omber
