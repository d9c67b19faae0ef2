// Liberty text of the characterised cells
#pragma once
#include "char/deck.hpp"
#include "char/measure.hpp"
#include "char/spec.hpp"

#include <string>
#include <vector>

namespace omber::characterise {

// library name as PREFIX__tt_025C_1v80
std::string libraryName(const std::string &prefix, const Corner &corner);

// cell area in um2 from the SIZE line of its LEF macro
double readLefArea(const std::string &path, const std::string &cell);

std::string writeLiberty(const std::string &name, const Corner &corner, const std::vector<CellSpec> &cells,
                         const std::vector<CellResult> &results, const std::vector<std::string> &netlists);

} // namespace omber::characterise
