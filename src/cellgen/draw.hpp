// Layout of a library cell, drawn only from its saved solution.
#pragma once
#include "cellgen/solution.hpp"
#include "io/layout.hpp"

namespace ifpac {

Cell drawCell(const Solution& sol, const Tech& tech);

}  // namespace ifpac
