// A geometric rule check that reads the same rule table as the generator: widths and spacings of
// merged shapes per layer, each violation named by its rule ID.
#pragma once
#include "io/layout.hpp"

#include <string>
#include <vector>

namespace ifpac {

struct Violation { std::string rule; Layer layer; Rect where; Coord measured; Coord required; };

// The width and spacing rules checked, each on the layers it governs.
struct LayerRule { std::string id; bool spacing; std::vector<Layer> layers; };
const std::vector<LayerRule>& checkedRules();

std::vector<Violation> checkCell(const Cell& cell, const Rules& rules);

// Flattens one structure of a GDS file written by us (no references) into a cell.
Cell cellFromGds(const std::string& path, const std::string& name, const LayerMap& layers);

}  // namespace ifpac
