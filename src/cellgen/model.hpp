// The z3 model of a library cell on the ifpac_12t row.
//
// Placement: each stage (the transistors sharing a gate net, from the hand-written schematic) is a run
// of gate columns; z3 chooses the n and p finger counts (they may differ), the stage order and flips
// (per row in a series stack), and whether neighbouring stages share a contact column (also at unequal
// widths: a diffusion step); a series stack's inner node in a shared column is left uncontacted.
// Routing: every signal net has a lower and an upper li1 trunk (n strips reach the lower, p strips the
// upper) joined by a riser when they differ; gate contacts sit on either trunk, above, below or between
// the diffusions, enclosed along x or y. Every shape is a rectangle of solver terms, and every rule of
// the rule table between them is an assertion named after its rule ID; what the model itself
// restricts is asserted under a name starting "model:". The width is scanned upward from the
// model-independent lower bound: the first satisfiable width is optimal, and the one below is unsat
// with a core of rule IDs.
#pragma once
#include "cellgen/solution.hpp"
#include "cellgen/spec.hpp"
#include "tech/tech.hpp"

namespace z3 { class stats; }

namespace ifpac {

// z3's "rlimit count" statistic: the resource units a context has spent so far (0 if absent).
unsigned long long rlimitCount(const z3::stats& st);

struct SolveOptions {
    // z3 resource units per solver call: deterministic, whatever the load (never wall time). The hardest
    // whole-model check of the library takes about 30 M; a cell whose optimum check ran out would be only
    // "feasible", so the limit keeps room above that. A cell with series stacks checks its widths in
    // fewer, larger calls (a placement relaxation, then routing per placement): each may spend 20 times
    // the limit (the hardest, clkmux2_4's relaxation at its width, about 0.9 G).
    unsigned rlimit = 100000000;
    unsigned tidyRlimit = 600000;     // budget for the secondary objectives at the proven width (a cell
                                      // with series stacks: 20 x rlimit, that of its placement calls)
    int maxSites = 96;
    std::string smt2Path;             // when set, the model is dumped here as SMT-LIB2
    // A solution of the same cell under another rule table: when its layout satisfies this model it is
    // kept (same width; tidy "reused"), else the cell is solved afresh.
    const Solution* reuse = nullptr;
};

Solution solveCell(const CellSpec& spec, const Tech& tech, const SolveOptions& opt);

// The narrowest width any layout of the cell's netlist can have on this row, from rule distances along
// x alone (independent of the model); `why` spells the sum out with rule IDs.
int modelIndependentBound(const CellSpec& spec, const Tech& tech, std::string* why);

}  // namespace ifpac
