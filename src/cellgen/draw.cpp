#include "cellgen/draw.hpp"
#include "cellgen/diode.hpp"
#include "cellgen/spec.hpp"
#include "pcell/primitives.hpp"

#include <algorithm>
#include <map>

namespace ifpac {

namespace {

struct Ctx {
    const Solution& s;
    const Rules& r;
    const Template& t;
    Cell& c;
    Coord lc, liW, liRailHalf;
};

// Rails (met1 with li1 and an mcon per site beneath), wells, implants, cell outline, supply pins.
void drawTemplate(Ctx& x, bool logicImplants) {
    const Template& t = x.t;
    Cell& c = x.c;
    Coord W = x.s.width, H = t.rowHeight;
    for (Coord y : {Coord(0), H}) {
        c.add(Layer::Met1, Rect(0, y - t.railWidth / 2, W, y + t.railWidth / 2));
        c.add(Layer::Li1, Rect(0, y - x.liRailHalf, W, y + x.liRailHalf));
        // One mcon per site under each rail, or per few sites if ct.2 asks for more room.
        Coord cut = x.r.len("ct.1");
        Coord step = t.siteWidth * ((cut + x.r.len("ct.2") + t.siteWidth - 1) / t.siteWidth);
        Coord lo = floorToGrid(cut / 2, t.grid);
        for (Coord xc = t.siteWidth / 2; xc < W; xc += step)
            c.add(Layer::Mcon, Rect(xc - lo, y - lo, xc - lo + cut, y - lo + cut));
    }
    // The nwell overhangs the outline like the kit's cells, so it merges with neighbours and rows above.
    Coord over = x.r.len("difftap.10");
    c.add(Layer::Nwell, growToWidth(Rect(-over, t.wellEdgeY, W + over, H + over), x.r.len("nwell.1"), t.grid));
    if (logicImplants) {
        c.add(Layer::Nsdm, Rect(0, 0, W, t.wellEdgeY));
        c.add(Layer::Psdm, Rect(0, t.wellEdgeY, W, H));
    }
    // hvt: hvtp over the full width from the well edge to half its spacing below the top edge, so it merges
    // with hvt neighbours, ends flush beside standard-Vt ones, and keeps hvtp.2 to the mirrored row above.
    if (x.s.hvt) c.add(Layer::Hvtp, Rect(0, t.wellEdgeY, W, H - ceilToGrid((x.r.len("hvtp.2") + 1) / 2, t.grid)));
    c.add(Layer::AreaidStdcell, Rect(0, 0, W, H));
    c.boundary = Rect(0, 0, W, H);
    Coord lab = t.grid * 4;
    Coord mid = std::min(t.siteWidth / 2, W / 2);
    addPortLabel(c, Layer::Met1Label, Rect(0, H - t.railWidth / 2, W, H + t.railWidth / 2), kVpwr, 0, "power", "inout");
    addPortLabel(c, Layer::Met1Label, Rect(0, -t.railWidth / 2, W, t.railWidth / 2), kVgnd, 0, "ground", "inout");
    addPortLabel(c, Layer::NwellLabel, Rect(mid - lab, H - lab * 2, mid + lab, H), "VPB", 0, "power", "inout");
    addPortLabel(c, Layer::PwellLabel, Rect(mid - lab, 0, mid + lab, lab * 2), "VNB", 0, "ground", "inout");
}

// Every shape of the solved layout, as the model placed it: diffusion, poly, contacts (cut arrays in
// each column's contact range), li1, and npc merged where its openings come closer than npc.2.
void drawLogic(Ctx& x) {
    const Solution& s = x.s;
    const Rules& r = x.r;
    Cell& c = x.c;
    Region npc;
    CutRule cut = liconOnDiff(r);
    cut.encX = cut.encY = 0;   // the model's contact range already keeps licon.5a/licon.5c inside
    for (auto& sh : s.shapes) {
        if (sh.layer == "diff") c.add(Layer::Diff, sh.r);
        else if (sh.layer == "poly") c.add(Layer::Poly, sh.r);
        else if (sh.layer == "licon.poly") c.add(Layer::Licon1, sh.r);
        else if (sh.layer == "licon.diff") {
            auto cuts = cutArray(sh.r, cut, x.t.grid);
            if (cuts.empty()) throw TechError(s.cell + ": " + sh.what + " holds no cut", "licon.1");
            for (auto& k : cuts) c.add(Layer::Licon1, k);
        } else if (sh.layer == "li1") c.add(Layer::Li1, sh.r);
        else if (sh.layer == "mcon") c.add(Layer::Mcon, sh.r);
        else if (sh.layer == "met1") c.add(Layer::Met1, sh.r);
        else if (sh.layer == "npc") npc.add(sh.r);
        else throw TechError(s.cell + ": solution shape on unknown layer '" + sh.layer + "'");
    }
    // Openings side by side at one height closer than npc.2 are bridged, as the model allows; any
    // other pair is at least npc.2 apart.
    std::vector<Rect> openings;
    for (auto& sh : s.shapes)
        if (sh.layer == "npc") openings.push_back(sh.r);
    for (size_t i = 0; i < openings.size(); ++i)
        for (size_t j = 0; j < openings.size(); ++j) {
            const Rect &a = openings[i], &b = openings[j];
            if (a.y1 == b.y1 && a.y2 == b.y2 && a.x2 < b.x1 && b.x1 - a.x2 < r.len("npc.2")) npc.add(Rect(a.x2, a.y1, b.x1, a.y2));
        }
    c.on(Layer::Npc) = npc;
    // Signal pins: the mcon-sized window the model left on an li1 column and a met1 track.
    int port = 1;
    for (auto& pin : s.pins) {
        auto w = std::find_if(s.pinWindows.begin(), s.pinWindows.end(), [&](const PinWindow& p) { return p.net == pin; });
        if (w == s.pinWindows.end()) throw TechError(s.cell + ": pin " + pin + " has no window in the solution");
        bool input = std::any_of(s.stages.begin(), s.stages.end(), [&](const StagePlacement& st) { return st.gate == pin; });
        addPortLabel(c, Layer::Li1Label, w->r, pin, port++, "signal", input ? "input" : "output");
    }
}

void drawTap(Ctx& x) {
    const Solution& s = x.s;
    const Rules& r = x.r;
    Cell& c = x.c;
    Coord H = x.t.rowHeight;
    Rect ptap(s.tapX, s.ptapY, s.tapX + s.tapW, s.ptapY + s.tapH), ntap(s.tapX, s.ntapY, s.tapX + s.tapW, s.ntapY + s.tapH);
    for (auto [tap, toTop] : {std::pair<Rect, bool>{ptap, false}, {ntap, true}}) {
        c.add(Layer::Tap, tap);
        auto cuts = cutRow(tap, x.lc, r.len("licon.2"), r.len("licon.7"), false, x.t.grid);
        for (auto& k : cuts) c.add(Layer::Licon1, k);
        Rect b = boundsOf(cuts);
        Coord xl = tap.x1 - floorToGrid((x.liW - x.lc) / 2, x.t.grid);
        c.add(Layer::Li1, toTop ? Rect(xl, b.y1 - r.len("li.5"), xl + x.liW, H + x.liRailHalf)
                                : Rect(xl, -x.liRailHalf, xl + x.liW, b.y2 + r.len("li.5")));
    }
    Coord W = s.width, well = x.t.wellEdgeY;
    c.add(Layer::Nsdm, Rect(0, 0, W, s.psdmY1));
    c.add(Layer::Psdm, Rect(0, s.psdmY1, W, s.psdmY2));
    c.add(Layer::Nsdm, Rect(0, s.psdmY2, W, well));
    c.add(Layer::Psdm, Rect(0, well, W, s.nsdmY1));
    c.add(Layer::Nsdm, Rect(0, s.nsdmY1, W, s.nsdmY2));
    c.add(Layer::Psdm, Rect(0, s.nsdmY2, W, H));
}

// The LEF class from what the cell is: a tap, a spacer (fill, or a decap with no signal pin), a tie
// (one output, HI or LO, and no input), or a core cell.
std::string lefClass(const Solution& s) {
    if (s.kind == "tap") return "CORE WELLTAP";
    if (s.kind == "diode") return "CORE ANTENNACELL";
    if (s.kind == "fill" || s.pins.empty()) return "CORE SPACER";
    bool hasInput = std::any_of(s.pins.begin(), s.pins.end(), [&](const std::string& p) {
        return std::any_of(s.stages.begin(), s.stages.end(), [&](const StagePlacement& st) { return st.gate == p; });
    });
    if (!hasInput && s.pins.size() == 1 && s.pins[0] == "HI") return "CORE TIEHIGH";
    if (!hasInput && s.pins.size() == 1 && s.pins[0] == "LO") return "CORE TIELOW";
    return "CORE";
}

}  // namespace

// li.1, the rail mcons with their li1 enclosure (ct.4), and li.3: strips of both rows meet the band from
// either side, offset along it, and their facing sides are then the band's height apart.
Coord railLiHalf(const Rules& r, Coord grid) {
    return ceilToGrid((std::max({r.len("li.1"), r.len("ct.1") + 2 * r.len("ct.4"), r.len("li.3")}) + 1) / 2, grid);
}

Cell drawCell(const Solution& s, const Tech& tech) {
    if (s.status != "optimal" && s.status != "feasible")
        throw TechError(s.cell + ": no layout to draw (solver status " + s.status + ")");
    Cell c(s.cell);
    const Rules& r = tech.rules;
    Ctx x{s, r, tech.tmpl, c, r.len("licon.1"), std::max(r.len("li.1"), r.len("licon.1")),
          railLiHalf(r, tech.tmpl.grid)};
    drawTemplate(x, s.kind != "tap");
    if (s.kind == "logic") drawLogic(x);
    if (s.kind == "tap") drawTap(x);
    if (s.kind == "diode") drawDiode(s, tech, c);
    // Ports: signal pins first (numbered as drawn), then the supplies.
    int port = 0;
    for (auto& l : c.labels) port = std::max(port, l.port);
    for (auto& l : c.labels)
        if (l.port == 0) l.port = ++port;
    c.properties["LEFclass"] = lefClass(s);
    c.properties["LEFsite"] = "ifpac_12t";
    c.properties["LEFsymmetry"] = "X Y";
    return c;
}

}  // namespace ifpac
