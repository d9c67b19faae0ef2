#pragma once
#include "generate.hpp"
#include "layout.hpp"
#include <filesystem>
#include <string>
#include <utility>
#include <vector>

namespace omber {

std::string magText(const Layout &layout, const Template &tmpl);
std::string schematicText(const Cell &cell, const std::string &source);
std::string routeReport(const Generated &generated);

// The layout, schematic and route report of a cell under out. The name must be
// plain, and the longest file that writeViews makes, NAME.spice.tmp, must fit
// the 255 bytes of a file name.
constexpr size_t kMaxFileName = 255;
std::vector<std::filesystem::path> viewFiles(const std::filesystem::path &out, const std::string &cell);

// Writes every file or none. A failed write leaves the output folder as it was.
void writeViews(const std::vector<std::pair<std::filesystem::path, std::string>> &files);

} // namespace omber
