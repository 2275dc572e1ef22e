#include "cellgen/diode.hpp"
#include "pcell/primitives.hpp"

#include <z3++.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>

namespace ifpac {

namespace {

std::string upper(std::string s) {
    for (auto& ch : s) ch = char(std::toupper((unsigned char)ch));
    return s;
}

double parseValue(const std::string& v, const std::string& where) {
    char* end = nullptr;
    double x = std::strtod(v.c_str(), &end);
    if (v.empty() || *end != '\0' || !(x > 0)) throw TechError(where + ": bad diode value '" + v + "'");
    return x;
}

// Any layout: the junction is a rectangle of the schematic's area and perimeter, so its narrower side is
// fixed; it keeps nsd.5a (or half of difftap.3) from both cell edges.
int lowerBound(const DiodeDevice& d, const Tech& t, std::string* why) {
    double half = d.perimeter / 2.0, disc = std::max(0.0, half * half - 4.0 * double(d.area));
    Coord side = Coord(std::floor((half - std::sqrt(disc)) / 2.0));
    Coord margin = std::max(t.rules.len("nsd.5a"), (t.rules.len("difftap.3") + 1) / 2);
    Coord x = side + 2 * margin;
    *why = "junction side " + fmtUm(side) + " + 2 x max(nsd.5a, difftap.3/2) " + fmtUm(margin) + " = " + fmtUm(x) + " um";
    return int((x + t.tmpl.siteWidth - 1) / t.tmpl.siteWidth);
}

}  // namespace

bool readDiodeDevice(const std::vector<std::string>& w, Coord grid, const std::string& where, CellSpec& spec) {
    std::vector<std::string> nodes;
    double area = 0, pj = 0;
    for (size_t i = 1; i < w.size(); ++i) {
        auto eq = w[i].find('=');
        if (eq == std::string::npos) { nodes.push_back(w[i]); continue; }
        std::string k = upper(w[i].substr(0, eq)), v = w[i].substr(eq + 1);
        if (k == "AREA") area = parseValue(v, where);
        else if (k == "PJ" || k == "PERIM") pj = parseValue(v, where);
        else if (k == "M" || k == "MULT") { if (v != "1") throw TechError(where + ": " + k + "=" + v + " is not supported"); }
    }
    if (nodes.empty() || nodes.back().find("diode") == std::string::npos) return false;
    if (nodes.size() != 3) throw TechError(where + ": diode '" + w[0] + "' needs ANODE CATHODE and a model");
    if (nodes[2] != kDiodeModel)
        throw TechError(where + ": diode '" + w[0] + "' model '" + nodes[2] + "' cannot be drawn (the generator draws " +
                        drawnModelList() + ")");
    if (area <= 0 || pj <= 0) throw TechError(where + ": diode '" + w[0] + "' needs area= and pj=");
    // The kit's netlists (and Magic's extraction) write area in 1e-12 um^2 and perim in 1e-6 um (the diode
    // models scale by 1e12 and 1e6); plain values are um^2 and um.
    if (area >= 1e6) area *= 1e-12;
    if (pj >= 1e3) pj *= 1e-6;
    DiodeDevice d;
    d.name = w[0];
    d.anode = nodes[0];
    d.cathode = nodes[1];
    d.model = nodes[2];
    double a = area * 1e6, p = pj * 1e3;   // nm^2, nm
    d.area = int64_t(std::llround(a));
    d.perimeter = Coord(std::llround(p));
    int64_t g2 = int64_t(grid) * grid;
    if (std::fabs(a - double(d.area)) > 0.5 || d.area % g2 || std::fabs(p - d.perimeter) > 0.5 || d.perimeter % (2 * grid))
        throw TechError(where + ": diode area/pj are not a rectangle on the manufacturing grid (x.1b)", "x.1b");
    spec.diodes.push_back(d);
    return true;
}

Solution solveDiode(const CellSpec& spec, const Tech& t, const SolveOptions& opt) {
    auto start = std::chrono::steady_clock::now();
    if (spec.diodes.size() != 1 || !spec.stages.empty())
        throw TechError(spec.name + ": an antenna cell holds exactly one diode and no transistor");
    const DiodeDevice& d = spec.diodes[0];
    if (d.anode != "VNB" || isSupply(d.cathode))
        throw TechError(spec.name + ": the diode's anode must be VNB (the pwell) and its cathode a signal pin");
    const Rules& r = t.rules;
    const Template& tp = t.tmpl;
    Coord grid = tp.grid;
    auto g = [&](Coord v) { return int64_t((v + grid - 1) / grid); };   // ceil to grid steps
    auto rule = [&](const char* id) { return g(r.len(id)); };
    z3::context ctx;
    z3::solver s(ctx);
    std::vector<std::string> trackers;
    auto num = [&](int64_t v) { return ctx.int_val(v); };
    auto require = [&](const z3::expr& e, const std::string& id, const std::string& what) {
        std::string name = id + ": " + what + " #" + std::to_string(trackers.size());
        s.add(e, ctx.bool_const(name.c_str()));
        trackers.push_back(name);
    };
    z3::expr sites = ctx.int_const("sites"), x = ctx.int_const("diode_x"), y = ctx.int_const("diode_y"),
             w = ctx.int_const("diode_w"), h = ctx.int_const("diode_h"), k = ctx.int_const("pin_track");
    z3::expr W = sites * num(g(tp.siteWidth));
    int64_t well = g(tp.wellEdgeY), pitch = g(tp.li1PinPitch), ct = rule("ct.1");
    int64_t liRail = std::max(rule("li.1"), rule("ct.1")) / 2;
    int64_t mDiff = (rule("difftap.3") + 1) / 2, mLi = (rule("li.3") + 1) / 2;
    s.add(sites >= 1 && k >= 0);
    require(w * h == num(d.area / (int64_t(grid) * grid)), "schematic", "junction area of " + d.name);
    require(num(2) * (w + h) == num(d.perimeter / grid), "schematic", "junction perimeter of " + d.name);
    require(w >= num(rule("difftap.1")) && h >= num(rule("difftap.1")), "difftap.1", "diffusion width");
    require(w >= num(rule("licon.1") + 2 * rule("licon.5a")), "licon.5a", "a contact across the diffusion");
    require(h >= num(rule("licon.1") + 2 * rule("licon.5c")), "licon.5c", "a contact along the diffusion");
    require(x >= num(mDiff) && x + w + num(mDiff) <= W, "difftap.3", "diffusion to the cell edges (abutment)");
    require(x >= num(rule("nsd.5a")) && x + w + num(rule("nsd.5a")) <= W, "nsd.5a",
            "nsdm enclosure at the cell edges (a neighbour may carry psdm there)");
    require(y >= num(mDiff), "difftap.3", "diffusion to the bottom edge (mirrored row)");
    require(y + h <= num(well - rule("difftap.9")), "difftap.9", "n diffusion below the nwell edge");
    require(y + num(rule("licon.5c") - rule("li.5")) >= num(liRail + rule("li.3")), "li.3", "diode li1 to the VGND rail li1");
    require(x >= num(mLi) && x + num(rule("licon.5a") - rule("li.5")) >= num(mLi), "li.3", "diode li1 to the left edge");
    require(x + w <= W - num(mLi) && x + w - num(rule("licon.5a") - rule("li.5")) <= W - num(mLi), "li.3",
            "diode li1 to the right edge");
    // The pin: an mcon-sized window on an li1 pin track, inside the li1 over the diffusion.
    z3::expr xc = num(pitch / 2) + k * num(pitch);
    require(xc - num(ct / 2) >= x && xc + num(ct - ct / 2) <= x + w, "ct.1", "the pin window on an li1 track over the diode");
    if (!opt.smt2Path.empty()) {
        std::ofstream out(opt.smt2Path);
        out << "; ifpac_12t cell " << spec.name << ": assertions are guarded by literals named 'RULE: what #n'\n"
            << s.to_smt2();
        for (auto& n : trackers) out << "(assert |" << n << "|)\n";
    }
    auto elapsed = [&] { return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count(); };
    Solution sol;
    sol.cell = spec.name;
    sol.kind = "diode";
    sol.height = tp.rowHeight;
    std::vector<std::string> core;
    z3::params p(ctx);
    p.set("rlimit", opt.rlimit);   // resource units, never wall time: the same answer under any load
    s.set(p);
    for (int n = 1; n <= opt.maxSites; ++n) {
        z3::expr_vector assume(ctx);
        assume.push_back(sites == n);
        for (auto& tr : trackers) assume.push_back(ctx.bool_const(tr.c_str()));
        z3::check_result res = s.check(assume);
        if (res == z3::unsat) {
            std::set<std::string> ids;
            for (auto e : s.unsat_core()) {
                std::string nm = e.decl().name().str();
                if (nm.find(':') != std::string::npos) ids.insert(nm.substr(0, nm.find(':')));
            }
            core.assign(ids.begin(), ids.end());
            sol.bound = n + 1;
            continue;
        }
        if (res != z3::sat) throw TechError(spec.name + ": the solver's resource limit was hit at " + std::to_string(n) + " sites");
        // The narrowest width: centre the diode (as near as the grid allows), lowest on the row, pin track leftmost.
        z3::optimize o(ctx);
        for (auto e : s.assertions()) o.add(e);
        for (auto& tr : trackers) o.add(ctx.bool_const(tr.c_str()));
        o.add(sites == n);
        z3::expr off = num(2) * x + w - W;
        o.minimize(z3::ite(off >= 0, off, -off));
        o.minimize(y);
        o.minimize(k);
        o.set(p);
        if (o.check() != z3::sat) throw TechError(spec.name + ": the placement at " + std::to_string(n) + " sites was not found within the resource limit");
        sol.effort = rlimitCount(o.statistics());
        z3::model m = o.get_model();
        auto val = [&](const z3::expr& e) { return Coord(m.eval(e).get_numeral_int64()) * grid; };
        sol.sites = n;
        sol.bound = std::max(sol.bound, 1);
        sol.status = sol.bound == n ? "optimal" : "feasible";
        sol.tidy = "optimal";
        sol.lowerBound = lowerBound(d, t, &sol.lowerBoundWhy);
        sol.width = n * tp.siteWidth;
        sol.diodeX = val(x);
        sol.diodeY = val(y);
        sol.diodeW = val(w);
        sol.diodeH = val(h);
        sol.diodePinX = val(xc);
        sol.pins = {d.cathode};
        sol.core = core;
        sol.seconds = elapsed();
        return sol;
    }
    sol.status = "unsat";
    sol.effort = rlimitCount(s.statistics());
    sol.core = core;
    sol.seconds = elapsed();
    return sol;
}

void drawDiode(const Solution& s, const Tech& t, Cell& c) {
    const Rules& r = t.rules;
    Coord grid = t.tmpl.grid;
    Rect diff(s.diodeX, s.diodeY, s.diodeX + s.diodeW, s.diodeY + s.diodeH);
    c.add(Layer::Diff, diff);
    c.add(Layer::AreaidDiode, diff);   // areaid.diode: n+ diffusion here is the diode device, not a source/drain
    auto cuts = cutArray(diff, liconOnDiff(r), grid);
    if (cuts.empty()) throw TechError(s.cell + ": no contact fits the diode diffusion");
    for (auto& k : cuts) c.add(Layer::Licon1, k);
    Rect b = boundsOf(cuts);
    Coord li5 = r.len("li.5");
    Rect li(std::min(diff.x1, b.x1 - li5), b.y1 - li5, std::max(diff.x2, b.x2 + li5), b.y2 + li5);
    c.add(Layer::Li1, li);
    Coord half = r.len("ct.1") / 2, yc = (li.y1 + li.y2) / 2 / grid * grid;
    addPortLabel(c, Layer::Li1Label, Rect(s.diodePinX - half, yc - half, s.diodePinX + half, yc + half), s.pins.at(0), 1,
                 "signal", "input");
}

}  // namespace ifpac
