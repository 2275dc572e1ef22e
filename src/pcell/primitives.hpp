// Geometry shared by the PCells: cut arrays, tap strips, rings, labels. All sizes come from the rules.
#pragma once
#include "pcell/pcell.hpp"

namespace ifpac {

// How a cut is held: its size, spacing, and the enclosure it needs in x and y.
struct CutRule { Coord size, space, encX, encY; };

// Largest centred array of cuts that fits in `area` with the enclosures; empty if none fits.
std::vector<Rect> cutArray(const Rect& area, const CutRule& cut, Coord grid);
// Cuts spread along one axis of a strip, keeping `endEnc` from its ends.
std::vector<Rect> cutRow(const Rect& strip, Coord size, Coord space, Coord endEnc, bool alongX, Coord grid);
Rect boundsOf(const std::vector<Rect>& rs);

// Grows `r` symmetrically (on the grid) until its area reaches `minArea`, along the given axis.
Rect growToArea(const Rect& r, int64_t minArea, bool alongX, Coord grid);

// Grows `r` symmetrically (on the grid) until both sides reach `minWidth`.
Rect growToWidth(const Rect& r, Coord minWidth, Coord grid);

// Rule-derived cut recipes.
CutRule liconOnDiff(const Rules& r);     // licon.1/2, licon.5c along y, licon.5a along x
CutRule liconOnTap(const Rules& r);      // licon.7 along the strip, licon.5a across
CutRule mconRule(const Rules& r);
CutRule viaRule(const Rules& r);

enum class TapType { P, N };
// A tap strip with its contacts, li1 and implant; an n-tap also gets its nwell. Returns its li1.
Rect drawTapStrip(Cell& c, const Rect& tap, TapType t, const Rules& r);
// A closed tap ring whose inner edge is `inner`, width `width`. Returns the li1 of its left side.
Rect drawGuardRing(Cell& c, const Rect& inner, Coord width, TapType t, const Rules& r);
// Minimum width of a tap strip or ring (a contact and its enclosure across the strip).
Coord minTapWidth(const Rules& r);
// Distance from a tap edge to its li1 strip edge.
Coord tapLiInset(const Rules& r);

void addPortLabel(Cell& c, Layer labelLayer, const Rect& box, const std::string& text, int port,
                  const std::string& use = "signal", const std::string& cls = "inout");

}  // namespace ifpac
