#pragma once
#include "template.hpp"
#include <map>
#include <string>
#include <vector>

namespace omber {

struct Device {
    std::string name;
    std::string drain, gate, source, body;
    std::string model;   // without the sky130_fd_pr__ prefix
    char polarity = 'n';
    double w = 0, l = 0; // um
    std::string where;   // file:line, for messages
};

struct Cell {
    std::string family;  // the .subckt name
    std::string name;    // omber12t__FAMILY_DRIVE
    std::vector<std::string> ports;
    std::vector<Device> devices;
    std::vector<std::string> notes;   // what the generator changed, for the schematic header
    std::map<std::string, std::string> directions;   // from *.PININFO: input, output or bidirectional

    bool isSupply(const std::string &net) const { return net == "VPWR" || net == "VGND"; }
    bool isPort(const std::string &net) const;
};

// Reads cells/FAMILY.sp at one drive and checks it against the template's models.
Cell readNetlist(const std::string &path, double drive, const Template &tmpl);
Cell parseNetlist(const std::string &text, const std::string &where, double drive, const Template &tmpl);

std::string driveName(double drive);

} // namespace omber
