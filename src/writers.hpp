#pragma once
#include "generate.hpp"
#include "layout.hpp"
#include <string>

namespace omber {

std::string magText(const Layout &layout, const Template &tmpl);
std::string schematicText(const Cell &cell, const std::string &source);
std::string routeReport(const Generated &generated);

} // namespace omber
