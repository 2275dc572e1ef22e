// The solver's answer for one cell: the chosen placement and routing, and every shape the layout is
// drawn from (evaluated from the model's own terms), saved as JSON.
#pragma once
#include "geom/geom.hpp"

#include <string>
#include <vector>

namespace ifpac {

struct StagePlacement {
    std::string gate, nS, nD, pS, pD;   // nets ("" where a row is absent)
    bool hasN = false, hasP = false;
    int fingers = 0;                     // gate columns (the larger of the n and p finger counts)
    int fn = 0, fp = 0;                  // fingers in each row
    bool flip = false;                   // true: contact column 0 is a drain
    bool sharedLeft = false;             // contact column 0 is the left neighbour's last column
    Coord x0 = 0, pitch = 0, step = 0;   // x1 of contact column 0, column pitch, extra gap at a shared column
    Coord wn = 0, wp = 0, l = 0;         // total widths (split over the fingers), gate length
    Coord padX = 0, padY = 0;            // gate contact (licon on poly), lower left
    bool padTall = false;                // its li1 enclosure runs along y (else along x)
};

// One signal net's li1 route: a lower trunk (n strips join it), an upper trunk (p strips join it) and,
// when the two differ, a riser between them.
struct NetRoute {
    std::string net;
    Coord yL = 0, yU = 0, loL = 0, hiL = 0, loU = 0, hiU = 0, xr = 0;
    bool split = false;
};

// A shape of the solved layout. Layers: diff, poly, licon.diff (a column's contact range, drawn as
// a cut array), licon.poly (one gate contact), li1, npc, and an internal net's mcon and met1.
struct SolvedShape {
    std::string layer, net, what;
    Rect r;
};

struct PinWindow { std::string net; Rect r; };   // an mcon-sized window on an li1 column and a met1 track

struct Solution {
    std::string cell, kind, status;      // status: optimal, feasible, unsat, unknown (resource limit)
    int sites = 0, bound = 0;            // bound: proven by the model (every narrower width unsat)
    int lowerBound = 0;                  // model-independent bound (rule distances along x)
    std::string lowerBoundWhy;
    std::string tidy;                    // secondary objectives: optimal, or limited by the resource limit
    double seconds = 0;                  // run-dependent: never written to the JSON
    double dumpSeconds = 0;              // CPU time of writing the model as SMT-LIB2 (run-dependent too)
    // z3 resource units the solve spent (every check of every model of the cell): the same on any machine and
    // under any load, so limits on solver effort are judged on it; kept out of the JSON like the time.
    unsigned long long effort = 0;
    Coord width = 0, height = 0;
    bool hvt = false;                    // hvt pull-ups: drawn with hvtp
    // Tap cell: a p-tap in a psdm band above VGND and an n-tap in an nsdm band below VPWR, in column
    // tapX. The bands stop short of the rails so the edges carry the logic cells' implants.
    Coord tapX = 0, tapW = 0, tapH = 0, ptapY = 0, ntapY = 0, psdmY1 = 0, psdmY2 = 0, nsdmY1 = 0, nsdmY2 = 0;
    // Antenna diode cell (cellgen/diode.hpp): its diffusion and the x centre of its pin window.
    Coord diodeX = 0, diodeY = 0, diodeW = 0, diodeH = 0, diodePinX = 0;
    std::vector<StagePlacement> stages;
    std::vector<NetRoute> routes;
    std::vector<SolvedShape> shapes;
    std::vector<PinWindow> pinWindows;
    std::vector<std::string> pins;       // signal pins
    std::vector<std::string> core;       // rule IDs (and model restrictions) in the unsat core at width bound-1
    // Every solver variable's value (integers; booleans as 0/1): the layout as the model saw it, so that
    // a later run with a tightened rule table can ask whether this layout still satisfies it.
    struct Value { std::string name; long value; bool isBool; };
    std::vector<Value> assignment;
    std::string toJson() const;
    static Solution fromJson(const std::string& text, const std::string& source = "solution JSON");
};

}  // namespace ifpac
