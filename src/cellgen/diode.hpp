// The antenna diode cell: an n+ diffusion diode in the pwell (sky130_fd_pr__diode_pw2nd_05v5), its anode the
// well (VNB), its cathode the signal pin.  A small z3 model of its own (like the tap cell's): the schematic
// gives the junction area and perimeter, the model places the diffusion, its contacts and the pin track
// under the rule table and minimises the width in sites (the width one site narrower is unsat, with its core).
#pragma once
#include "cellgen/model.hpp"
#include "cellgen/solution.hpp"
#include "cellgen/spec.hpp"
#include "io/layout.hpp"

#include <string>
#include <vector>

namespace ifpac {

// A schematic device line (its words); false when its model is no diode.  Diode lines are
// `XNAME ANODE CATHODE MODEL area=A perim=P` (pj= also; um^2 and um, or the kit's units: see diode.cpp).
bool readDiodeDevice(const std::vector<std::string>& words, Coord grid, const std::string& where, CellSpec& spec);

Solution solveDiode(const CellSpec& spec, const Tech& tech, const SolveOptions& opt);

// The diffusion, its diode marker, contacts, li1 and pin label, on a cell whose template is drawn.
void drawDiode(const Solution& sol, const Tech& tech, Cell& cell);

}  // namespace ifpac
