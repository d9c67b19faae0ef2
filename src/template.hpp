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
