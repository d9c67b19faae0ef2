#pragma once
#include "common.hpp"
#include <map>
#include <string>

namespace omber {

struct DeviceModel {
    std::string name;   // without the sky130_fd_pr__ prefix
    char polarity = 'n';
    double minW = 0;
    double minL = 0;
};

// Every value is checked as the template is read, so lookups of the keys that
// the generator needs do not fail on a template from load or parse.
// A netlist or template longer than this is refused before it is parsed.
constexpr size_t kMaxInputBytes = 1 << 20;

// Reads a whole input file, at most kMaxInputBytes. What names it in messages.
std::string readInput(const std::string &path, const std::string &what);

// Refuses NUL bytes, control characters and bytes that are not UTF-8, with the line.
void checkText(const std::string &text, const std::string &path, const std::string &what);

class Template {
public:
    static Template load(const std::string &path);
    static Template parse(const std::string &text, const std::string &path);

    double um(const std::string &key) const;
    Coord units(const std::string &key) const { return toUnits(um(key)); }
    long count(const std::string &key) const;
    std::string text(const std::string &key) const;
    const DeviceModel *model(const std::string &name) const;

    std::string path;
    std::map<std::string, std::string> values;
    std::map<std::string, int> lines;
    std::map<std::string, DeviceModel> models;
};

} // namespace omber
