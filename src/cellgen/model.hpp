// The z3 model of a cell row: finger counts, stage order and flips, diffusion sharing, gate contact
// positions and the li1 channel of every in-cell net, under the rule table; minimises the width in
// sites and proves the bound (the width one site narrower is unsat, with its core of rule IDs).
#pragma once
#include "cellgen/solution.hpp"
#include "cellgen/spec.hpp"
#include "tech/tech.hpp"

namespace ifpac {

struct SolveOptions {
    double timeLimit = 10;      // seconds per cell
    int maxSites = 96;
    std::string smt2Path;       // when set, the model is dumped here as SMT-LIB2
};

Solution solveCell(const CellSpec& spec, const Tech& tech, const SolveOptions& opt);

}  // namespace ifpac
