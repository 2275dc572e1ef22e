#include "cellgen/model.hpp"
#include "cellgen/diode.hpp"
#include "cellgen/draw.hpp"

#include <z3++.h>

#include <algorithm>
#include <chrono>
#include <ctime>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <limits>
#include <map>
#include <memory>
#include <set>
#include <sstream>

namespace ifpac {

unsigned long long rlimitCount(const z3::stats& st) {
    for (unsigned i = 0; i < st.size(); ++i)
        if (st.key(i) == "rlimit count") return st.is_uint(i) ? st.uint_value(i) : (unsigned long long)st.double_value(i);
    return 0;
}

namespace {

using Clock = std::chrono::steady_clock;
using E = z3::expr;

// A rectangle whose edges are solver terms, in grid steps.
struct Box {
    E x1, y1, x2, y2;
};

enum class Role { Diff, Gate, Bar, PadCut, Npc, Cont, Strip, Trunk, Riser, PadLi, Met1, Mcon };

struct Shape {
    Role role;
    std::string net;    // the li1 shapes' net; the gate net for poly
    int stage = -1;     // owning stage; -1 for a net's route
    int row = -1;       // 0: n, 1: p (diffusion, contacts, strips)
    int index = -1;     // gate or contact column
    E on;               // present in this layout
    Box b;
    std::string what;
};

const char* layerOf(Role r) {
    switch (r) {
        case Role::Diff: return "diff";
        case Role::Gate: case Role::Bar: return "poly";
        case Role::PadCut: return "licon.poly";
        case Role::Cont: return "licon.diff";
        case Role::Npc: return "npc";
        case Role::Met1: return "met1";
        case Role::Mcon: return "mcon";
        default: return "li1";
    }
}

bool isLi(Role r) { return r == Role::Strip || r == Role::Trunk || r == Role::Riser || r == Role::PadLi; }

// Some row holds a series device (a source off the rails).
bool hasSeriesStack(const CellSpec& spec) {
    return std::any_of(spec.stages.begin(), spec.stages.end(), [](const Stage& st) {
        return (st.hasN && !isSupply(st.nS)) || (st.hasP && !isSupply(st.pS));
    });
}

// One finger split: fingers per row (0 where the row is absent) and the finger widths (grid steps).
struct Split { int fn, fp, f; long wnF, wpF; };

class Model {
public:
    // `reach`: the widest cell (sites) this model will be asked about; finger splits that cannot fit in
    // it are left out (they are infeasible at every width the model checks).
    // `start`: when solving the cell began (IFPAC_TRACE times its calls from there).
    Model(const CellSpec& spec, const Tech& tech, int reach, Clock::time_point start = Clock::now())
        : spec_(spec), t_(tech), r_(tech.rules), s_(ctx_), reach_(reach), start_(start) {}
    void build(const SolveOptions& opt);
    double dump(const std::string& path);   // the model as SMT-LIB2; returns the CPU seconds it took
    // Checks the widths from..to in turn; returns the first satisfiable one drawn into *out (tidied), or
    // false. `core` collects the unsat core of the last unsat width, `unknownAt` the first width the
    // resource limit stopped.
    bool scan(int from, int to, const SolveOptions& opt, std::vector<std::string>* core, int* unknownAt, Solution* out);
    bool anyWidth(int maxSites, std::vector<std::string>* core);
    // Does the layout of `old` (its variable values) satisfy this model at its width?
    bool reuse(const Solution& old, Solution* out);
    // Resource units spent in this model's context so far (every solver of the model shares it).
    unsigned long long effort() { return rlimitUsed(); }

private:
    struct StageVars {
        const Stage* st;
        std::vector<Split> splits;
        std::vector<E> sel;
        E f, fn, fp, wnF, wpF, x, flip, pos, step, stepRight, sharedLeft, alignN, alignP;
        E padX, padY, padTall, padOnU;
        E cD1[2], cD2[2], cS1[2], cS2[2];   // drain and source contact ranges per row
        std::vector<std::vector<E>> endPad;  // [row][left, right]: the end node contacted in a pad toward the rail
        long pitch, l;
        int maxF;
        // Per row (n, p): contact column 0 is a drain. One flip for both rows unless a row holds a series
        // device (a source off the rails): then each row takes its own.
        std::vector<E> flipOf;
        // The gate contact's poly enclosure: licon.8a across the gate (along x), or, in a cell with series
        // stacks, along the gate (the bar then clears a neighbouring gate at the column pitch).
        E barAlongY;
    };
    struct Route {
        std::string net;
        bool supply;
        E yL, yU, loL, hiL, loU, hiU, xr, split;
        // The lower / upper trunk on met1 instead of li1 (a signal net of a cell with series stacks):
        // the same box holds a row of mcons, one on each li1 shape that joins the trunk.
        bool met1;
        E m1L, m1U;
    };

    long g(Coord v) const { return long((v + t_.tmpl.grid - 1) / t_.tmpl.grid); }   // ceil to grid steps
    long rule(const char* id) const { return g(r_.len(id)); }
    long half(const char* id) const { return (rule(id) + 1) / 2; }   // edge keep-out: half a spacing rule
    E num(long v) { return ctx_.int_val(int64_t(v)); }
    E intVar(const std::string& n) { return ctx_.int_const(n.c_str()); }
    E boolVar(const std::string& n) { return ctx_.bool_const(n.c_str()); }
    E yes() { return ctx_.bool_val(true); }
    // Every assertion of a rule is guarded by one literal named after the rule ID (the model's own
    // restrictions by "model"), assumed true in every check: an unsat core is a list of rules.
    void require(const E& e, const std::string& ruleId) {
        auto it = guards_.find(ruleId);
        if (it == guards_.end()) it = guards_.emplace(ruleId, boolVar(ruleId)).first;
        E a = z3::implies(it->second, e);
        if (kRoutingRules.count(ruleId)) routing_.insert(a.id());
        s_.add(a);
    }
    z3::expr_vector assumptions(const E& extra) {
        z3::expr_vector v(ctx_);
        for (auto& [id, lit] : guards_) v.push_back(lit);
        v.push_back(extra);
        return v;
    }
    static E zmin(const E& a, const E& b) { return z3::ite(a < b, a, b); }
    static E zabs(const E& a) { return z3::ite(a < 0, -a, a); }
    static E zmax(const E& a, const E& b) { return z3::ite(a > b, a, b); }
    E apart(const Box& a, const Box& b, long d) {
        return a.x2 + num(d) <= b.x1 || b.x2 + num(d) <= a.x1 || a.y2 + num(d) <= b.y1 || b.y2 + num(d) <= a.y1;
    }
    E overlap(const Box& a, const Box& b) { return a.x1 < b.x2 && b.x1 < a.x2 && a.y1 < b.y2 && b.y1 < a.y2; }
    E inside(const Box& in, const Box& out) { return in.x1 >= out.x1 && in.y1 >= out.y1 && in.x2 <= out.x2 && in.y2 <= out.y2; }

    // Stage helpers (grid steps).
    E colX(const StageVars& v, const E& j) { return v.x + j * num(v.pitch); }
    E gateX(const StageVars& v, const E& i) { return v.x + i * num(v.pitch) + num(lc_ + l11_); }
    E isEven(const StageVars& v) {
        E e = ctx_.bool_val(false);
        for (size_t i = 0; i < v.splits.size(); ++i)
            if (v.splits[i].f % 2 == 0) e = e || v.sel[i];
        return e;
    }
    E isDrain(const StageVars& v, int row, int j) { return j % 2 == 0 ? v.flipOf[row] : !v.flipOf[row]; }
    E rightIsD(const StageVars& v, int row) { return z3::ite(isEven(v), v.flipOf[row], !v.flipOf[row]); }
    E rowOn(const StageVars& v, int row) { return row ? z3::ite(v.alignP, v.f - v.fp, num(0)) : z3::ite(v.alignN, v.f - v.fn, num(0)); }
    E rowF(const StageVars& v, int row) { return row ? v.fp : v.fn; }
    E rowAt(StageVars& v, int row, const E& j) { E on = rowOn(v, row); return rowF(v, row) >= 1 && on <= j && j <= on + rowF(v, row); }
    E gateRow(StageVars& v, int row, int i) { E on = rowOn(v, row); return on <= num(i) && num(i) < on + rowF(v, row); }
    bool hasRow(const StageVars& v, int row) const { return row ? v.st->hasP : v.st->hasN; }
    const std::string& rowNet(const StageVars& v, int row, bool drain) const {
        return row ? (drain ? v.st->pD : v.st->pS) : (drain ? v.st->nD : v.st->nS);
    }
    E nBot(const StageVars& v) { return *nTop_ - v.wnF; }
    E pTop(const StageVars& v) { return *pBot_ + v.wpF; }
    E rowW(const StageVars& v, int row) { return row ? v.wpF : v.wnF; }
    unsigned long rlimitUsed() { return ifpac::rlimitCount(s_.statistics()); }
    std::string rlimitCount() { return std::to_string(rlimitUsed()); }
    // An mcon on li1 at (x, y), the lower left of an li1-wide square (a strip, pad, riser or trunk end),
    // and the met1 of a trunk: its x range and m1.5 beyond it, m1.4 above and below its mcons.
    Box mconAt(const E& x, const E& y) { return {x + num(mconOff_), y + num(mconOff_), x + num(mconOff_ + ct1_), y + num(mconOff_ + ct1_)}; }
    Box met1Trunk(const E& lo, const E& hi, const E& y) {
        E y1 = y + num(mconOff_ - (m1H_ - ct1_) / 2);
        return {lo - num(rule("m1.5")), y1, hi + num(rule("m1.5")), y1 + num(m1H_)};
    }
    Route* routeOf(const std::string& net) {
        for (auto& r : routes_)
            if (r.net == net) return &r;
        return nullptr;
    }

    void buildRows();
    void buildStages();
    void buildSharing();
    void buildRoutes();
    void buildBare(const std::vector<std::string>& names);
    void buildMet1Trunks(const Route& r);
    void buildShapes();
    void buildEndPads(size_t k);
    void buildRules();
    void buildPins();
    Solution extract(const z3::model& m, int sites);
    std::vector<std::string> coreIds();
    std::string tidy(int sites, unsigned rlimit, z3::model* best, const std::vector<E>& kept);
    z3::check_result checkWidth(int sites, z3::model* m, std::vector<std::string>* core,
                                const std::function<void(const std::string&)>& trace);
    z3::check_result route(const z3::model& placement, int sites, z3::expr_vector* values, std::set<std::string>* core);
    std::vector<E> placementVars();
    std::vector<E> prefer(int sites, unsigned rlimit, z3::model* best);
    E liLength();   // the tidy step's objective: li1 length of the net routes (grid steps)

    const CellSpec& spec_;
    const Tech& t_;
    const Rules& r_;
    z3::context ctx_;
    z3::solver s_;
    std::map<std::string, E> guards_;
    std::vector<StageVars> sv_;
    std::vector<Route> routes_;
    std::vector<Shape> shapes_;
    std::map<std::pair<int, int>, E> adj_;    // (left, right) stages share a column
    std::vector<E> sharedRight_;              // a stage's last column is shared with its right neighbour
    std::vector<std::pair<std::string, Box>> pinWindows_;
    // Grid indices (pin columns and tracks, met1 tracks) with their number of values in the widest cell.
    std::vector<std::pair<E, long>> indices_;
    // The rules of the li1 and met1 routing and the pins; the assertions under them (by expression id), which
    // the placement relaxation of a cell with series stacks leaves out, and that relaxation's solver.
    static inline const std::set<std::string> kRoutingRules = {"li.3", "ct.1", "ct.2", "ct.4", "m1.2", "m1.5", "m1.6"};
    std::set<unsigned> routing_;
    std::unique_ptr<z3::solver> placement_;
    static constexpr unsigned long kPlacementCalls = 20;
    static constexpr int kPlacementsPerWidth = 16;
    unsigned placementRlimit_ = 0;
    // Layout preferences at the proven width (one-stage cells), tried in this order (less series
    // resistance): rail ends in contact columns rather than end pads; a drain net's pin in the middle third
    // of its trunk, its n and p strips on one trunk, else its riser in the middle third (the last two are
    // model rules in a one-stage cell); gate contacts between the rows (where the bar fills the gap).
    std::vector<E> prefs_, padPrefs_, pinPrefs_, splitPrefs_, centrePrefs_, betweenPrefs_;
    std::unique_ptr<E> sites_, width_, nTop_, pBot_;
    // Some row holds a series device (hasSeriesStack). Such a cell (a multi-input gate) also gets
    // the wider routing model: met1 trunks, gate-contact poly along the gate, the width checked placement
    // first (checkWidth). The inverters and buffers keep the model they were released with: one li1 trunk
    // pair per net suffices there, and their layouts (and views) stay as they are.
    bool series_ = false;
    // Internal nets of a series stack (no gate, no pin) with one terminal in each of two stages: joined
    // in diffusion alone, uncontacted, when the two stages share the column that holds them.
    std::map<std::string, E> bare_;
    int reach_;
    Clock::time_point start_;
    unsigned rlimit_ = 0;   // per call, for the scan
    long lc_ = 0, l11_ = 0, liW_ = 0, liOff_ = 0, endExt_ = 0, height_ = 0, railLi_ = 0, minLiLen_ = 0, npcHalf_ = 0;
    long ct1_ = 0, mconOff_ = 0, m1H_ = 0;
};

// ------------------------------------------------------------------------------------------ vertical

void Model::buildRows() {
    const Template& tp = t_.tmpl;
    lc_ = rule("licon.1");
    l11_ = rule("licon.11");
    // One li1 width for strips, trunks and the narrow side of gate-contact pads: li.1, a licon, and an
    // mcon with its li1 enclosure (ct.4), so any of them can hold a pin.
    liW_ = std::max({rule("li.1"), lc_, rule("ct.1") + 2 * rule("ct.4")});
    liOff_ = (liW_ - lc_) / 2;
    endExt_ = std::max(rule("licon.5a"), rule("poly.7") - l11_ - lc_);
    height_ = g(tp.rowHeight);
    railLi_ = g(railLiHalf(r_, t_.tmpl.grid));
    // li1 of one strip width must run this long to hold li.6 on its own.
    long liWnm = liW_ * t_.tmpl.grid;
    minLiLen_ = g(Coord((r_.area("li.6") + liWnm - 1) / liWnm));
    // The npc opening around a gate contact: licon.15 of enclosure, and at least npc.1 wide.
    npcHalf_ = std::max(rule("licon.15"), (rule("npc.1") - lc_ + 1) / 2);
    sites_ = std::make_unique<E>(intVar("sites"));
    width_ = std::make_unique<E>(*sites_ * num(g(tp.siteWidth)));
    s_.add(*sites_ >= 1);
    nTop_ = std::make_unique<E>(intVar("n_top"));
    pBot_ = std::make_unique<E>(intVar("p_bot"));
    long well = g(tp.wellEdgeY);
    require(*nTop_ <= num(well - rule("difftap.9")), "difftap.9");
    require(*pBot_ >= num(well + rule("difftap.8")), "difftap.8");
    // hvt: hvtp runs from the well edge and encloses the pfet gates by hvtp.3.
    if (spec_.hvt) require(*pBot_ >= num(well + rule("hvtp.3")), "hvtp.3");
}

void Model::buildStages() {
    long well = g(t_.tmpl.wellEdgeY);
    long maxN = well - rule("difftap.9") - half("difftap.3");
    long maxP = height_ - half("difftap.3") - well - rule("difftap.8");
    series_ = hasSeriesStack(spec_);
    for (size_t k = 0; k < spec_.stages.size(); ++k) {
        const Stage& st = spec_.stages[k];
        std::string p = "s" + std::to_string(k) + "_";
        // Splits whose fingers are taller than the row can hold (difftap.9/difftap.8 from the well edge,
        // half of difftap.3 from the rail edge) are left out, unless none fits: then the solver gets them
        // all, so that its unsat core names the rules that forbid them.
        auto splitsOf = [&](bool has, long w, long maxH) {
            std::vector<int> out, fits;
            if (!has) return std::vector<int>{0};
            for (int f = 1; f <= 64; ++f)
                if (w % f == 0 && w / f >= rule("difftap.2")) {
                    out.push_back(f);
                    if (w / f <= maxH) fits.push_back(f);
                }
            return fits.empty() ? out : fits;
        };
        if (g(st.l) < rule("poly.1a"))
            throw TechError(spec_.name + ": gate length " + fmtUm(st.l) + " of stage '" + st.gate + "' is below poly.1a", "poly.1a");
        long wn = g(st.wn), wp = g(st.wp);
        auto fns = splitsOf(st.hasN, wn, maxN), fps = splitsOf(st.hasP, wp, maxP);
        if (fns.empty() || fps.empty())
            throw TechError(spec_.name + ": stage on gate '" + st.gate + "' (wn " + fmtUm(st.wn) + ", wp " + fmtUm(st.wp) +
                                ") has no finger split: every finger must be at least difftap.2 wide and the width "
                                "must split evenly on the grid", "difftap.2");
        StageVars v{&st, {}, {}, intVar(p + "f"), intVar(p + "fn"), intVar(p + "fp"), intVar(p + "wnF"), intVar(p + "wpF"),
                    intVar(p + "x"), boolVar(p + "flip"), intVar(p + "pos"), intVar(p + "step"), intVar(p + "step_right"),
                    boolVar(p + "shared_left"), boolVar(p + "align_n"), boolVar(p + "align_p"), intVar(p + "pad_x"),
                    intVar(p + "pad_y"), boolVar(p + "pad_tall"), boolVar(p + "pad_on_upper"),
                    {intVar(p + "cnD1"), intVar(p + "cpD1")}, {intVar(p + "cnD2"), intVar(p + "cpD2")},
                    {intVar(p + "cnS1"), intVar(p + "cpS1")}, {intVar(p + "cnS2"), intVar(p + "cpS2")},
                    {{boolVar(p + "n_left_end_pad"), boolVar(p + "n_right_end_pad")},
                     {boolVar(p + "p_left_end_pad"), boolVar(p + "p_right_end_pad")}},
                    0, g(st.l), 0, {}, ctx_.bool_val(false)};
        v.flipOf = {v.flip, series_ ? boolVar(p + "flip_p") : v.flip};
        if (series_) v.barAlongY = boolVar(p + "bar_along_y");
        long pitch = std::max({lc_ + 2 * l11_ + g(st.l), rule("poly.2") + g(st.l), lc_ + rule("licon.2"), liW_ + rule("li.3")});
        for (int fn : fns)
            for (int fp : fps) {
                int f = std::max(fn, fp);
                // The narrowest a run of f gates can be: pitches between them, poly.7 outside (end pads)
                // and half of difftap.3 to the edges.
                if ((f - 1) * pitch + g(st.l) + 2 * (rule("poly.7") + half("difftap.3")) > reach_ * g(t_.tmpl.siteWidth)) continue;
                v.splits.push_back({fn, fp, f, fn ? wn / fn : 0, fp ? wp / fp : 0});
                v.maxF = std::max(v.maxF, f);
            }
        // Column pitch: contact, gate and contact, and neither the gates, the cuts nor the li1 strips of
        // neighbouring columns may come closer than their spacing rules.
        v.pitch = std::max({lc_ + 2 * l11_ + v.l, rule("poly.2") + v.l, lc_ + rule("licon.2"), liW_ + rule("li.3")});
        z3::expr_vector sel(ctx_);
        E fSum = num(0), fnSum = num(0), fpSum = num(0), wnSum = num(0), wpSum = num(0);
        for (auto& sp : v.splits) {
            E b = boolVar(p + "split_" + std::to_string(sp.fn) + "_" + std::to_string(sp.fp));
            v.sel.push_back(b);
            sel.push_back(b);
            fSum = fSum + z3::ite(b, num(sp.f), num(0));
            fnSum = fnSum + z3::ite(b, num(sp.fn), num(0));
            fpSum = fpSum + z3::ite(b, num(sp.fp), num(0));
            wnSum = wnSum + z3::ite(b, num(sp.wnF), num(0));
            wpSum = wpSum + z3::ite(b, num(sp.wpF), num(0));
        }
        // No split fits the widest cell this model is asked about: every width it checks is impossible.
        if (v.splits.empty()) require(ctx_.bool_val(false), "model");
        else s_.add(z3::atmost(sel, 1) && z3::atleast(sel, 1));
        s_.add(v.f == fSum && v.fn == fnSum && v.fp == fpSum && v.wnF == wnSum && v.wpF == wpSum);
        s_.add(v.pos >= 0 && v.pos < num(long(spec_.stages.size())));
        s_.add(v.step >= 0 && v.stepRight >= 0);
        if (st.hasN) {
            require(nBot(v) >= num(half("difftap.3")), "difftap.3");
        }
        if (st.hasP) {
            require(pTop(v) + num(half("difftap.3")) <= num(height_), "difftap.3");
            // hvt: hvtp stops half of hvtp.2 below the top edge (mirrored rows) and encloses the pfets.
            if (spec_.hvt) require(pTop(v) + num(rule("hvtp.3") + half("hvtp.2")) <= num(height_), "hvtp.3");
        }
        // Contact ranges: licon.5c of diffusion above and below, at least one cut.
        for (int row = 0; row < 2; ++row) {
            if (!hasRow(v, row)) continue;
            E lo = row ? *pBot_ : nBot(v), hi = row ? pTop(v) : *nTop_;
            for (auto [c1, c2] : {std::pair<E*, E*>{&v.cD1[row], &v.cD2[row]}, {&v.cS1[row], &v.cS2[row]}}) {
                require(*c1 >= lo + num(rule("licon.5c")) && *c2 + num(rule("licon.5c")) <= hi, "licon.5c");
                require(*c2 - *c1 >= num(lc_), "licon.1");
                // Its strip alone (li.5 beyond the cuts) holds li1's minimum area.
                require(*c2 - *c1 + num(2 * rule("li.5")) >= num(minLiLen_), "li.6");
            }
            // As many cuts as the diffusion holds (contact resistance is most of a cell's series R). A
            // source strip runs to its rail over the whole column anyway; a drain strip is asked to.
            s_.add(v.cS1[row] == lo + num(rule("licon.5c")) && v.cS2[row] + num(rule("licon.5c")) == hi);
            require(v.cD1[row] == lo + num(rule("licon.5c")) && v.cD2[row] + num(rule("licon.5c")) == hi, "model");
        }
        sv_.push_back(v);
    }
    for (size_t a = 0; a < sv_.size(); ++a)
        for (size_t b = a + 1; b < sv_.size(); ++b)
            s_.add(sv_[a].pos != sv_[b].pos);
    // Every rule and the template are symmetric under a mirror in x (the li1 columns too), so the
    // mirror image of any layout is one: the first stage may be taken left of the second.
    if (sv_.size() >= 2) s_.add(sv_[0].pos < sv_[1].pos);
}

// ------------------------------------------------------------------------------------------ placement

void Model::buildSharing() {
    long stepGap = std::max(0L, rule("poly.7") + rule("poly.4") - lc_ - 2 * l11_);
    for (size_t a = 0; a < sv_.size(); ++a) {
        StageVars& A = sv_[a];
        E hasLeft = ctx_.bool_val(false), hasRight = ctx_.bool_val(false);
        for (size_t b = 0; b < sv_.size(); ++b) {
            if (a == b) continue;
            StageVars& B = sv_[b];
            // a is directly left of b and they share a' last / b's first contact column
            E adj = B.pos == A.pos + 1 && B.sharedLeft;
            adj_.emplace(std::make_pair(int(a), int(b)), adj);
            hasRight = hasRight || adj;
            hasLeft = hasLeft || (A.pos == B.pos + 1);
            E rightEnd = colX(A, A.f);
            s_.add(z3::implies(B.pos > A.pos, B.x >= rightEnd));
            const Stage &sa = *A.st, &sb = *B.st;
            bool sameRows = sa.hasN == sb.hasN && sa.hasP == sb.hasP;
            if (!sameRows) {
                require(!adj, "model");
                continue;
            }
            E ok = B.x == rightEnd + B.step && A.stepRight == B.step;
            for (int row = 0; row < 2; ++row) {
                if (!hasRow(A, row)) continue;
                E match = ctx_.bool_val(false);
                for (int ra = 0; ra < 2; ++ra)
                    for (int rb = 0; rb < 2; ++rb)
                        if (rowNet(A, row, ra) == rowNet(B, row, rb))
                            match = match || ((rightIsD(A, row) == ctx_.bool_val(ra)) && (B.flipOf[row] == ctx_.bool_val(rb)));
                require(z3::implies(adj, rowAt(A, row, A.f) && rowAt(B, row, num(0))), "model");
                ok = ok && match;
                // Unequal widths: the wider diffusion steps out poly.4 beyond the narrower gate and still
                // overhangs its own gate by poly.7.
                require(z3::implies(adj && rowW(A, row) != rowW(B, row), B.step >= num(stepGap)), "poly.7");
                // The shared column's contacts (drawn once, by the left stage) lie in both diffusions.
                E c1 = z3::ite(rightIsD(A, row), A.cD1[row], A.cS1[row]), c2 = z3::ite(rightIsD(A, row), A.cD2[row], A.cS2[row]);
                E lo = row ? *pBot_ : nBot(B), hi = row ? pTop(B) : *nTop_;
                require(z3::implies(adj, c1 >= lo + num(rule("licon.5c")) && c2 + num(rule("licon.5c")) <= hi), "licon.5c");
            }
            s_.add(z3::implies(adj, ok));
        }
        s_.add(z3::implies(A.sharedLeft, hasLeft));
        s_.add(z3::implies(!A.sharedLeft, A.step == 0));
        s_.add(z3::implies(!hasRight, A.stepRight == 0));
        sharedRight_.push_back(hasRight);
    }
}

// ------------------------------------------------------------------------------------------ routes

void Model::buildRoutes() {
    std::vector<std::string> names;
    auto add = [&](const std::string& n) {
        if (!n.empty() && std::find(names.begin(), names.end(), n) == names.end()) names.push_back(n);
    };
    for (auto& st : spec_.stages) {
        add(st.gate);
        if (st.hasN && !isSupply(st.nD)) add(st.nD);
        if (st.hasP && !isSupply(st.pD)) add(st.pD);
    }
    // The inner nodes of series stacks.
    for (auto& st : spec_.stages) {
        if (st.hasN && !isSupply(st.nS)) add(st.nS);
        if (st.hasP && !isSupply(st.pS)) add(st.pS);
    }
    buildBare(names);
    if (series_) {
        // An mcon centred in an li1-wide square (ct.4 around it), and the height of a met1 wire over a row
        // of them: m1.4 above and below, at least m1.1.
        ct1_ = rule("ct.1");
        mconOff_ = (liW_ - ct1_) / 2;
        m1H_ = std::max(rule("m1.1"), ct1_ + 2 * rule("m1.4"));
    }
    for (auto& n : names) {
        std::string p = "r_" + n + "_";
        bool supply = isSupply(n);
        if (supply && n != kVpwr && n != kVgnd) throw TechError(spec_.name + ": gate tied to body net " + n);
        // A pin's window stays on its li1 (where the router reaches it); met1 may join its li1 pieces.
        bool met1 = series_ && !supply;
        Route r{n, supply, intVar(p + "yL"), intVar(p + "yU"), intVar(p + "loL"), intVar(p + "hiL"), intVar(p + "loU"),
                intVar(p + "hiU"), intVar(p + "xr"), boolVar(p + "split"), met1,
                met1 ? boolVar(p + "m1_lower") : ctx_.bool_val(false), met1 ? boolVar(p + "m1_upper") : ctx_.bool_val(false)};
        if (met1) buildMet1Trunks(r);
        require(r.hiL - r.loL >= num(liW_) && r.hiU - r.loU >= num(liW_), "li.1");
        s_.add(z3::implies(!r.split, r.yU == r.yL && r.loU == r.loL && r.hiU == r.hiL));
        s_.add(r.yU >= r.yL);
        s_.add(r.loL <= r.xr && r.xr + num(liW_) <= r.hiL && r.loU <= r.xr && r.xr + num(liW_) <= r.hiU);
        if (supply) s_.add(!r.split);
        // A net of gate contacts only (an input) has no strip to hold li.6: its trunk does.
        bool drains = false;
        for (auto& st : spec_.stages)
            drains = drains || (st.hasN && (st.nD == n || st.nS == n)) || (st.hasP && (st.pD == n || st.pS == n));
        if (!drains) require(r.hiL - r.loL >= num(minLiLen_), "li.6");
        if (drains && !supply) {
            splitPrefs_.push_back(!r.split);
            // split trunks: the riser within the middle third of both
            E c2 = num(2) * r.xr + num(liW_);
            E centred = z3::implies(r.split, num(3) * zabs(c2 - r.loL - r.hiL) <= r.hiL - r.loL &&
                                                 num(3) * zabs(c2 - r.loU - r.hiU) <= r.hiU - r.loU);
            // model: so is a one-stage cell's riser (when its trunks are split).
            if (spec_.stages.size() == 1) require(centred, "model");
            else centrePrefs_.push_back(centred);
        }
        routes_.push_back(r);
    }
}

// The met1 trunks of a route: one wire when the trunks are one, each on a met1 track (the router's
// tracks stay whole beside it; model), m1.2 from the rails' met1, long enough for m1.6.
void Model::buildMet1Trunks(const Route& r) {
    const Template& tp = t_.tmpl;
    long m1Pitch = g(tp.met1Pitch), railM1 = g(tp.railWidth) / 2, m1s = rule("m1.2");
    long m1Hnm = m1H_ * tp.grid;
    long minLen = g(Coord((r_.area("m1.6") + m1Hnm - 1) / m1Hnm)) - 2 * rule("m1.5");
    s_.add(z3::implies(!r.split, r.m1U == r.m1L));
    for (int upper = 0; upper < 2; ++upper) {
        E on = upper ? r.m1U : r.m1L, y = upper ? r.yU : r.yL, lo = upper ? r.loU : r.loL, hi = upper ? r.hiU : r.hiL;
        E track = intVar("r_" + r.net + (upper ? "_m1_upper_track" : "_m1_lower_track"));
        s_.add(track >= 0);
        indices_.push_back({track, height_ / m1Pitch});
        require(z3::implies(on, mconAt(lo, y).y1 == num(m1Pitch / 2 - ct1_ / 2) + track * num(m1Pitch)), "model");
        Box m = met1Trunk(lo, hi, y);
        require(z3::implies(on, m.y1 >= num(railM1 + m1s) && m.y2 + num(railM1 + m1s) <= num(height_)), "m1.2");
        require(z3::implies(on, hi - lo >= num(minLen)), "m1.6");
    }
}

// An inner node of a series stack with one terminal in each of two stages is left uncontacted exactly
// when the two stages share the column that holds it, each with a single finger in that row (else the
// node would appear in more columns than the shared one): the diffusion joins them, and a contact there
// would only add li1 to route.
void Model::buildBare(const std::vector<std::string>& names) {
    for (auto& n : names) {
        if (isSupply(n) || std::count(spec_.signalPins.begin(), spec_.signalPins.end(), n)) continue;
        bool gate = false;
        struct Terminal { int stage, row; bool drain; };
        std::vector<Terminal> ts;
        for (size_t k = 0; k < sv_.size(); ++k) {
            gate = gate || sv_[k].st->gate == n;
            for (int row = 0; row < 2; ++row)
                for (int drain = 0; drain < 2; ++drain)
                    if (hasRow(sv_[k], row) && rowNet(sv_[k], row, drain) == n) ts.push_back({int(k), row, bool(drain)});
        }
        if (gate || ts.size() != 2 || ts[0].stage == ts[1].stage || ts[0].row != ts[1].row) continue;
        int row = ts[0].row;
        E joined = ctx_.bool_val(false);
        for (auto [l, r] : {std::pair<Terminal, Terminal>{ts[0], ts[1]}, {ts[1], ts[0]}}) {
            auto adj = adj_.find({l.stage, r.stage});
            if (adj == adj_.end()) continue;
            StageVars &L = sv_[l.stage], &R = sv_[r.stage];
            joined = joined || (adj->second && rightIsD(L, row) == ctx_.bool_val(l.drain) &&
                                R.flipOf[row] == ctx_.bool_val(r.drain) && rowF(L, row) == 1 && rowF(R, row) == 1);
        }
        E bare = boolVar("r_" + n + "_bare");
        s_.add(bare == joined);
        bare_.emplace(n, bare);
    }
}

// ------------------------------------------------------------------------------------------ shapes

// A rail node at the end of a row may be contacted in a diffusion pad beyond the finger, toward its
// rail, instead of in a contact column: the diffusion then ends poly.7 past the gate. A neck poly.4 clear
// of the gate joins the pad, which holds one cut with licon.5a across and licon.5c along it.
void Model::buildEndPads(size_t k) {
    StageVars& v = sv_[k];
    long p4 = rule("poly.4"), p7 = rule("poly.7"), p8 = rule("poly.8"), c5a = rule("licon.5a"), c5c = rule("licon.5c");
    long li5 = rule("li.5"), padW = lc_ + 2 * c5a, padH = lc_ + 2 * c5c;
    for (int row = 0; row < 2; ++row)
        for (int end = 0; end < 2; ++end) {
            E use = v.endPad[row][end];
            if (!hasRow(v, row) || p7 - p4 < rule("difftap.1")) { s_.add(!use); continue; }
            padPrefs_.push_back(!use);
            std::string p = "s" + std::to_string(k) + (row ? " p " : " n ") + (end ? "right" : "left") + " end pad";
            // The end node must be a rail: column 0 or f is a drain iff the flip (parity) says so.
            const std::string &dn = rowNet(v, row, true), &sn = rowNet(v, row, false);
            E endIsDrain = end ? rightIsD(v, row) : v.flipOf[row];
            E rail = z3::ite(endIsDrain, ctx_.bool_val(isSupply(dn)), ctx_.bool_val(isSupply(sn)));
            s_.add(z3::implies(use, rail));
            if (end == 0) s_.add(z3::implies(use, !v.sharedLeft));
            else s_.add(z3::implies(use, !sharedRight_[k]));
            require(z3::implies(use, rowOn(v, row) == 0 && rowF(v, row) == v.f), "model");   // ends of a full row only
            E edgeX = end ? gateX(v, v.f - 1) + num(v.l + p7) : gateX(v, num(0)) - num(p7);
            E padX1 = end ? edgeX - num(padW) : edgeX;
            E neckX1 = end ? gateX(v, v.f - 1) + num(v.l + p4) : edgeX;
            E neckX2 = end ? edgeX : gateX(v, num(0)) - num(p4);
            // n: below the finger (toward VGND); p: above it (toward VPWR).
            E fingerEdge = row ? pTop(v) : nBot(v);
            // The neck clears the endcap by poly.4, and the notch it leaves beside the gate faces the finger
            // across its length: at least difftap.3.
            long neckLen = std::max(p8 + p4, rule("difftap.3"));
            E neckFar = row ? fingerEdge + num(neckLen) : fingerEdge - num(neckLen);
            Box neck = row ? Box{neckX1, fingerEdge, neckX2, neckFar} : Box{neckX1, neckFar, neckX2, fingerEdge};
            Box pad = row ? Box{padX1, neckFar, padX1 + num(padW), neckFar + num(padH)}
                          : Box{padX1, neckFar - num(padH), padX1 + num(padW), neckFar};
            Box cut{padX1 + num(c5a), pad.y1 + num(c5c), padX1 + num(c5a + lc_), pad.y2 - num(c5c)};
            const std::string& net = isSupply(dn) ? dn : sn;
            Box li = row ? Box{cut.x1 - num(liOff_), cut.y1 - num(li5), cut.x1 - num(liOff_) + num(liW_), num(height_ + railLi_)}
                         : Box{cut.x1 - num(liOff_), num(-railLi_), cut.x1 - num(liOff_) + num(liW_), cut.y2 + num(li5)};
            shapes_.push_back({Role::Diff, "", int(k), row, 2 + end, use, neck, p + " neck"});
            shapes_.push_back({Role::Diff, "", int(k), row, 2 + end, use, pad, p});
            shapes_.push_back({Role::Cont, net, int(k), row, -1, use, cut, p + " contact"});
            shapes_.push_back({Role::Strip, net, int(k), row, -1, use, li, p + " li1"});
        }
}

void Model::buildShapes() {
    long p8 = rule("poly.8"), l8 = rule("licon.8"), l8a = rule("licon.8a"), li5 = rule("li.5");
    long p4 = rule("poly.4"), p7 = rule("poly.7");
    for (size_t k = 0; k < sv_.size(); ++k) {
        StageVars& v = sv_[k];
        const Stage& st = *v.st;
        std::string p = "s" + std::to_string(k);
        E one = yes();
        // Diffusion: at a shared column with a step, the wider one starts poly.4 past the narrower gate.
        for (int row = 0; row < 2; ++row) {
            if (!hasRow(v, row)) continue;
            E widerL = ctx_.bool_val(false), widerR = ctx_.bool_val(false);
            for (auto& [ab, adj] : adj_) {
                if (ab.second == int(k)) widerL = widerL || (adj && rowW(v, row) > rowW(sv_[ab.first], row));
                if (ab.first == int(k)) widerR = widerR || (adj && rowW(v, row) > rowW(sv_[ab.second], row));
            }
            E on = rowOn(v, row);
            // A shared column is drawn by the left stage; the right one's diffusion starts there. An end
            // contacted in a pad stops poly.7 beyond its gate.
            E x1 = z3::ite(widerL, v.x - v.step - num(l11_) + num(p4),
                           z3::ite(v.sharedLeft, v.x - v.step - num(endExt_), colX(v, on) - num(endExt_)));
            E x2 = z3::ite(widerR, colX(v, v.f) + v.stepRight + num(lc_ + l11_ - p4), colX(v, on + rowF(v, row)) + num(lc_ + endExt_));
            x1 = z3::ite(v.endPad[row][0], gateX(v, num(0)) - num(p7), x1);
            x2 = z3::ite(v.endPad[row][1], gateX(v, v.f - 1) + num(v.l + p7), x2);
            E y1 = row ? *pBot_ : nBot(v), y2 = row ? pTop(v) : *nTop_;
            shapes_.push_back({Role::Diff, "", int(k), row, -1, one, {x1, y1, x2, y2}, p + (row ? " p diffusion" : " n diffusion")});
        }
        buildEndPads(k);
        // Gate contact, its poly bar, npc and li1.
        Route* gr = routeOf(st.gate);
        // The contact sits in its trunk's li1, liOff_ above the trunk's lower edge.
        if (gr->supply) s_.add(v.padY == gr->yL + num(liOff_) && !v.padOnU);
        else if (!gr->met1) s_.add(v.padY == z3::ite(v.padOnU, gr->yU, gr->yL) + num(liOff_));
        E lo = z3::ite(v.padOnU, gr->loU, gr->loL), hi = z3::ite(v.padOnU, gr->hiU, gr->hiL);
        s_.add(lo <= v.padX && v.padX + num(lc_) <= hi);
        Box cut{v.padX, v.padY, v.padX + num(lc_), v.padY + num(lc_)};
        shapes_.push_back({Role::PadCut, st.gate, int(k), -1, -1, one, cut, p + " gate contact"});
        shapes_.push_back({Role::Npc, st.gate, int(k), -1, -1, one,
                           {cut.x1 - num(npcHalf_), cut.y1 - num(npcHalf_), cut.x2 + num(npcHalf_), cut.y2 + num(npcHalf_)}, p + " npc"});
        // li.5 beyond the cut along one axis; across it, the li1 width.
        E x1 = z3::ite(v.padTall, cut.x1 - num(liOff_), cut.x1 - num(li5)), x2 = z3::ite(v.padTall, x1 + num(liW_), cut.x2 + num(li5));
        E y1 = z3::ite(v.padTall, cut.y1 - num(li5), cut.y1 - num(liOff_)), y2 = z3::ite(v.padTall, cut.y2 + num(li5), y1 + num(liW_));
        shapes_.push_back({Role::PadLi, st.gate, int(k), -1, -1, one, {x1, y1, x2, y2},
                           p + " gate contact li1"});
        if (gr->met1) {
            // On an li1 trunk as above; on a met1 trunk, an mcon on the contact's li1 at the wire's height,
            // within the wire, and that li1 alone holds li.6.
            E onM1 = z3::ite(v.padOnU, gr->m1U, gr->m1L), trunkY = z3::ite(v.padOnU, gr->yU, gr->yL);
            s_.add(z3::implies(!onM1, v.padY == trunkY + num(liOff_)));
            Box m = mconAt(cut.x1 - num(liOff_), trunkY);
            shapes_.push_back({Role::Mcon, st.gate, int(k), -1, -1, onM1, m, p + " gate contact mcon"});
            require(z3::implies(onM1, lo <= m.x1 && m.x2 <= hi), "m1.5");
            require(z3::implies(onM1, inside(Box{m.x1 - num(rule("ct.4")), m.y1 - num(rule("ct.4")), m.x2 + num(rule("ct.4")),
                                                 m.y2 + num(rule("ct.4"))}, Box{x1, y1, x2, y2})),
                    "ct.4");
            if (lc_ + 2 * li5 < minLiLen_) require(!onM1, "li.6");
        }
        E barY1 = v.padY - num(l8), barY2 = v.padY + num(lc_ + l8);
        if (series_) {
            barY1 = z3::ite(v.barAlongY, v.padY - num(l8a), barY1);
            barY2 = z3::ite(v.barAlongY, v.padY + num(lc_ + l8a), barY2);
        }
        // model: in a one-stage cell, a bar whose gate contact lies between the rows fills the gap between
        // them, poly.4 from both diffusions: the gates' common poly is then several squares wide instead
        // of one contact high (less series R from the contact to the far gates). (In larger cells the
        // conditional shape made the width scan markedly slower.)
        if (st.hasN && st.hasP && sv_.size() == 1) {
            E gapLo = *nTop_ + num(p4), gapHi = *pBot_ - num(p4);
            E between = barY1 >= gapLo && barY2 <= gapHi;
            betweenPrefs_.push_back(between);
            barY1 = z3::ite(between, gapLo, barY1);
            barY2 = z3::ite(between, gapHi, barY2);
        }
        Box bar{zmin(gateX(v, num(0)), v.padX - num(l8a)), barY1, zmax(gateX(v, v.f - 1) + num(v.l), v.padX + num(lc_ + l8a)), barY2};
        if (series_) {
            bar.x1 = zmin(gateX(v, num(0)), z3::ite(v.barAlongY, v.padX - num(l8), v.padX - num(l8a)));
            bar.x2 = zmax(gateX(v, v.f - 1) + num(v.l), z3::ite(v.barAlongY, v.padX + num(lc_ + l8), v.padX + num(lc_ + l8a)));
        }
        shapes_.push_back({Role::Bar, st.gate, int(k), -1, -1, one, bar, p + " poly bar"});
        // Gates: each reaches its fingers (poly.8 beyond them) and the bar.
        for (int i = 0; i < v.maxF; ++i) {
            E y1 = barY1, y2 = barY2;
            if (st.hasN) {
                E g = gateRow(v, 0, i);
                y1 = z3::ite(g, zmin(y1, nBot(v) - num(p8)), y1);
                y2 = z3::ite(g, zmax(y2, *nTop_ + num(p8)), y2);
            }
            if (st.hasP) {
                E g = gateRow(v, 1, i);
                y1 = z3::ite(g, zmin(y1, *pBot_ - num(p8)), y1);
                y2 = z3::ite(g, zmax(y2, pTop(v) + num(p8)), y2);
            }
            E gx = gateX(v, num(i));
            shapes_.push_back({Role::Gate, st.gate, int(k), -1, i, num(i) < v.f, {gx, y1, gx + num(v.l), y2},
                               p + " gate " + std::to_string(i)});
        }
        // Contact columns: a cut range and its li1 strip, drain (to the net's trunk) or source (to the rail).
        for (int j = 0; j <= v.maxF; ++j)
            for (int row = 0; row < 2; ++row) {
                if (!hasRow(v, row)) continue;
                for (int drain = 0; drain < 2; ++drain) {
                    const std::string& net = rowNet(v, row, drain);
                    E role = drain ? isDrain(v, row, j) : !isDrain(v, row, j);
                    E on = num(j) <= v.f && rowAt(v, row, num(j)) && role && !(num(j) == v.f && v.endPad[row][1]);
                    if (j == 0) on = on && !v.sharedLeft && !v.endPad[row][0];
                    if (auto b = bare_.find(net); b != bare_.end()) on = on && !b->second;
                    E c1 = drain ? v.cD1[row] : v.cS1[row], c2 = drain ? v.cD2[row] : v.cS2[row];
                    E cx = colX(v, num(j));
                    std::string what = p + (row ? " p " : " n ") + (drain ? "drain " : "source ") + std::to_string(j);
                    shapes_.push_back({Role::Cont, net, int(k), row, j, on, {cx, c1, cx + num(lc_), c2}, what + " contacts"});
                    E y1 = c1 - num(li5), y2 = c2 + num(li5);
                    Route* route = nullptr;
                    if (isSupply(net)) {
                        if ((net == kVgnd) != (row == 0))
                            throw TechError(spec_.name + ": " + net + " on the " + (row ? "p" : "n") + " row is not supported");
                        if (row == 0) y1 = num(-railLi_); else y2 = num(height_ + railLi_);
                    } else {
                        Route* r = route = routeOf(net);
                        E ty = row ? r->yU : r->yL;
                        y1 = zmin(y1, ty);
                        y2 = zmax(y2, ty + num(liW_));
                        E tlo = row ? r->loU : r->loL, thi = row ? r->hiU : r->hiL;
                        require(z3::implies(on, tlo <= cx - num(liOff_) && cx - num(liOff_) + num(liW_) <= thi), "li.1");
                    }
                    shapes_.push_back({Role::Strip, net, int(k), row, j, on, {cx - num(liOff_), y1, cx - num(liOff_) + num(liW_), y2},
                                       what + " li1"});
                    // On a met1 trunk the strip reaches its height and holds an mcon there.
                    if (route && route->met1)
                        shapes_.push_back({Role::Mcon, net, int(k), row, j, on && (row ? route->m1U : route->m1L),
                                           mconAt(cx - num(liOff_), row ? route->yU : route->yL), what + " mcon"});
                }
            }
    }
    // Net routes: trunks and risers (a supply used as a gate rises from its rail).
    for (auto& r : routes_) {
        auto b = bare_.find(r.net);
        E drawn = b == bare_.end() ? yes() : !b->second, upper = b == bare_.end() ? r.split : !b->second && r.split;
        shapes_.push_back({Role::Trunk, r.net, -1, 0, -1, r.met1 ? drawn && !r.m1L : drawn, {r.loL, r.yL, r.hiL, r.yL + num(liW_)},
                           r.net + " lower trunk"});
        if (r.met1) {
            shapes_.push_back({Role::Met1, r.net, -1, 0, -1, drawn && r.m1L, met1Trunk(r.loL, r.hiL, r.yL), r.net + " lower met1 trunk"});
            shapes_.push_back({Role::Met1, r.net, -1, 1, -1, upper && r.m1U, met1Trunk(r.loU, r.hiU, r.yU), r.net + " upper met1 trunk"});
            // The riser reaches each met1 trunk with an mcon; between two of them it is an li1 piece of its own.
            shapes_.push_back({Role::Mcon, r.net, -1, 0, -1, upper && r.m1L, mconAt(r.xr, r.yL), r.net + " riser lower mcon"});
            shapes_.push_back({Role::Mcon, r.net, -1, 1, -1, upper && r.m1U, mconAt(r.xr, r.yU), r.net + " riser upper mcon"});
            require(z3::implies(upper && r.m1L && r.m1U, r.yU - r.yL + num(liW_) >= num(minLiLen_)), "li.6");
        }
        if (r.supply) {
            Box riser = r.net == kVgnd ? Box{r.xr, num(-railLi_), r.xr + num(liW_), r.yL + num(liW_)}
                                       : Box{r.xr, r.yL, r.xr + num(liW_), num(height_ + railLi_)};
            shapes_.push_back({Role::Riser, r.net, -1, -1, -1, yes(), riser, r.net + " rail drop"});
            continue;
        }
        shapes_.push_back({Role::Trunk, r.net, -1, 1, -1, r.met1 ? upper && !r.m1U : upper, {r.loU, r.yU, r.hiU, r.yU + num(liW_)},
                           r.net + " upper trunk"});
        shapes_.push_back({Role::Riser, r.net, -1, -1, -1, upper, {r.xr, r.yL, r.xr + num(liW_), r.yU + num(liW_)}, r.net + " riser"});
    }
}

// ------------------------------------------------------------------------------------------ rules

void Model::buildRules() {
    E W = *width_;
    long li3 = rule("li.3"), p2 = rule("poly.2"), p4 = rule("poly.4"), npc2 = rule("npc.2"), l4 = rule("licon.4");
    long hLi = half("li.3"), hP2 = half("poly.2"), hNpc = half("npc.2"), hDiff = half("difftap.3");
    // Keep-outs from every cell edge: half the spacing rule, so any cell abuts any cell, itself and its
    // mirror, in both row orientations. li1 keeps li.3 from the rails' li1 (shared with the next row).
    for (auto& s : shapes_) {
        E on = s.on;
        if (isLi(s.role)) {
            require(z3::implies(on, s.b.x1 >= num(hLi) && s.b.x2 + num(hLi) <= W), "li.3");
            // Other nets keep li.3 from the rails' li1; the rail's own net joins it or keeps li.3 (no notch).
            E offBottom = s.b.y1 >= num(railLi_ + li3), offTop = s.b.y2 + num(railLi_ + li3) <= num(height_);
            require(z3::implies(on, s.net == kVgnd ? offBottom || s.b.y1 <= num(railLi_) : offBottom), "li.3");
            require(z3::implies(on, s.net == kVpwr ? offTop || s.b.y2 >= num(height_ - railLi_) : offTop), "li.3");
        } else if (s.role == Role::Diff) {
            require(z3::implies(on, s.b.x1 >= num(hDiff) && s.b.x2 + num(hDiff) <= W && s.b.y1 >= num(hDiff) &&
                                        s.b.y2 + num(hDiff) <= num(height_)),
                    "difftap.3");
        } else if (s.role == Role::Gate || s.role == Role::Bar) {
            require(z3::implies(on, s.b.x1 >= num(hP2) && s.b.x2 + num(hP2) <= W), "poly.2");
            require(z3::implies(on, s.b.y1 >= num(hP2) && s.b.y2 + num(hP2) <= num(height_)), "poly.2");
            // A side neighbour's hvtp may end at the outline: pfet gates keep hvtp.3 and half of hvtp.4
            // from the side edges (hvt or not: either neighbour may be the other kind).
            if (s.role == Role::Gate && sv_[s.stage].st->hasP) {
                long side = std::max(rule("hvtp.3"), half("hvtp.4"));
                require(z3::implies(on && gateRow(sv_[s.stage], 1, s.index), s.b.x1 >= num(side) && s.b.x2 + num(side) <= W),
                        "hvtp.4");
            }
        } else if (s.role == Role::Npc) {
            require(z3::implies(on, s.b.x1 >= num(hNpc) && s.b.x2 + num(hNpc) <= W && s.b.y1 >= num(hNpc) &&
                                        s.b.y2 + num(hNpc) <= num(height_)),
                    "npc.2");
        } else if (s.role == Role::Met1) {
            require(z3::implies(on, s.b.x1 >= num(half("m1.2")) && s.b.x2 + num(half("m1.2")) <= W), "m1.2");
        } else if (s.role == Role::Mcon) {
            require(z3::implies(on, s.b.x1 >= num(half("ct.2")) && s.b.x2 + num(half("ct.2")) <= W), "ct.2");
        }
    }
    long minPitch = 0;
    for (auto& v : sv_) minPitch = minPitch ? std::min(minPitch, v.pitch) : v.pitch;
    auto shared = [&](int a, int b) {
        E e = ctx_.bool_val(false);
        auto i = adj_.find({a, b}), j = adj_.find({b, a});
        if (i != adj_.end()) e = e || i->second;
        if (j != adj_.end()) e = e || j->second;
        return e;
    };
    for (size_t i = 0; i < shapes_.size(); ++i)
        for (size_t j = i + 1; j < shapes_.size(); ++j) {
            const Shape *a = &shapes_[i], *b = &shapes_[j];
            E both = a->on && b->on;
            auto rule2 = [&](Role x, Role y) {
                if (a->role == y && b->role == x) std::swap(a, b);
                return a->role == x && b->role == y;
            };
            if (isLi(a->role) && isLi(b->role)) {
                // Strips of one stage sit a column pitch apart, of different stages further (placement);
                // only the n and p strips of one column meet.
                if (a->role == Role::Strip && b->role == Role::Strip && a->index >= 0 && b->index >= 0 &&
                    !(a->stage == b->stage && a->index == b->index && a->row != b->row))
                    continue;
                // A drain strip reaches into its own row's trunk by construction.
                if (a->role == Role::Trunk && b->role == Role::Strip) std::swap(a, b);
                if (a->role == Role::Strip && b->role == Role::Trunk && a->net == b->net && a->row == b->row) continue;
                if (a->net != b->net) require(z3::implies(both, apart(a->b, b->b, li3)), "li.3");
                else require(z3::implies(both, overlap(a->b, b->b) || apart(a->b, b->b, li3)), "li.3");
            } else if (rule2(Role::PadCut, Role::Diff)) {
                if (b->row == 0) require(z3::implies(both, apart(a->b, b->b, rule("licon.14"))), "licon.14");
                else require(z3::implies(both, apart(a->b, b->b, rule("licon.9") + rule("psd.5a"))), "licon.9");
            } else if (rule2(Role::Bar, Role::Diff)) {
                require(z3::implies(both, apart(a->b, b->b, p4)), "poly.4");
            } else if (rule2(Role::Gate, Role::Diff)) {
                if (a->stage == b->stage) {
                    // A gate without a finger in this row stays off its own stage's diffusion there.
                    // (An end pad and its neck are never under a gate.)
                    StageVars& v = sv_[a->stage];
                    E free = b->index >= 2 ? yes() : !gateRow(v, b->row, a->index);
                    require(z3::implies(both && free, apart(a->b, b->b, p4)), "poly.4");
                } else {
                    // At a shared column the two diffusions are one: each gate sits on it.
                    require(z3::implies(both && !shared(a->stage, b->stage), apart(a->b, b->b, p4)), "poly.4");
                }
            } else if (rule2(Role::Bar, Role::Gate)) {
                if (a->stage != b->stage) require(z3::implies(both, apart(a->b, b->b, p2)), "poly.2");
            } else if (rule2(Role::Bar, Role::Bar)) {
                if (a->net == b->net) require(z3::implies(both, overlap(a->b, b->b) || apart(a->b, b->b, p2)), "poly.2");
                else require(z3::implies(both, apart(a->b, b->b, p2)), "poly.2");
            } else if (rule2(Role::Gate, Role::Gate)) {
                // Gates of stages in different rows are not held apart by a diffusion break.
                const Stage &sa = *sv_[a->stage].st, &sb = *sv_[b->stage].st;
                if (a->stage != b->stage && (sa.hasN != sb.hasN || sa.hasP != sb.hasP))
                    require(z3::implies(both, apart(a->b, b->b, p2)), "poly.2");
            } else if (rule2(Role::Npc, Role::Cont)) {
                require(z3::implies(both, apart(a->b, b->b, l4)), "licon.4");
            } else if (rule2(Role::PadCut, Role::PadCut)) {
                require(z3::implies(both, apart(a->b, b->b, rule("licon.2"))), "licon.2");
            } else if (rule2(Role::Diff, Role::Diff)) {
                if (a->row == b->row && a->stage != b->stage)
                    require(z3::implies(both && !shared(a->stage, b->stage), apart(a->b, b->b, rule("difftap.3"))),
                            "difftap.3");
            } else if (rule2(Role::Met1, Role::Met1)) {
                if (a->net == b->net) require(z3::implies(both, overlap(a->b, b->b) || apart(a->b, b->b, rule("m1.2"))), "m1.2");
                else require(z3::implies(both, apart(a->b, b->b, rule("m1.2"))), "m1.2");
            } else if (rule2(Role::Mcon, Role::Mcon)) {
                // Two mcons of one net may be the same cut (a riser's on a strip's), never overlap otherwise.
                const Box &A = a->b, &B = b->b;
                // Implied, and left out: mcons of two nets sit in met1 kept m1.2 apart, each enclosed by m1.4
                // or m1.5; two contact columns' mcons in one row are a column pitch apart.
                if (a->net != b->net && rule("m1.2") + 2 * std::min(rule("m1.4"), rule("m1.5")) >= rule("ct.2")) continue;
                if (a->net == b->net && a->index >= 0 && b->index >= 0 && a->row == b->row && minPitch - ct1_ >= rule("ct.2"))
                    continue;
                E same = A.x1 == B.x1 && A.y1 == B.y1;
                if (a->net == b->net) require(z3::implies(both, same || apart(A, B, rule("ct.2"))), "ct.2");
                else require(z3::implies(both, apart(A, B, rule("ct.2"))), "ct.2");
            } else if (rule2(Role::Npc, Role::Npc)) {
                // Openings closer than npc.2 are merged when drawn; only side by side at one height, and
                // the merged gap keeps licon.4 from every diffusion contact.
                const Box &A = a->b, &B = b->b;
                Box fill{zmin(A.x2, B.x2), A.y1, zmax(A.x1, B.x1), A.y2};
                E clear = yes();
                for (auto& c : shapes_)
                    if (c.role == Role::Cont) clear = clear && z3::implies(c.on, apart(fill, c.b, l4));
                E sameRow = A.y1 == B.y1;
                E touch = A.x2 >= B.x1 && B.x2 >= A.x1;
                require(z3::implies(both, apart(A, B, npc2) || (sameRow && (touch || clear))), "npc.2");
            }
        }
}

// ------------------------------------------------------------------------------------------ pins

void Model::buildPins() {
    const Template& tp = t_.tmpl;
    long ct1 = rule("ct.1"), pinPitch = g(tp.li1PinPitch), m1Pitch = g(tp.met1Pitch), railM1 = g(tp.railWidth) / 2;
    for (auto& pin : spec_.signalPins) {
        E k = intVar("pin_" + pin + "_column"), m = intVar("pin_" + pin + "_track");
        s_.add(k >= 0 && m >= 0);
        if (series_) {
            indices_.push_back({k, reach_ * g(tp.siteWidth) / pinPitch});
            indices_.push_back({m, height_ / m1Pitch});
        }
        E wx = num(pinPitch / 2 - ct1 / 2) + k * num(pinPitch), wy = num(m1Pitch / 2 - ct1 / 2) + m * num(m1Pitch);
        Box w{wx, wy, wx + num(ct1), wy + num(ct1)};
        long c4 = rule("ct.4");
        Box enclosed{wx - num(c4), wy - num(c4), wx + num(ct1 + c4), wy + num(ct1 + c4)};
        E held = ctx_.bool_val(false);
        for (auto& s : shapes_)
            if (isLi(s.role) && s.net == pin) held = held || (s.on && inside(enclosed, s.b));
        require(held, "ct.1");
        require(wy - num(rule("m1.4")) >= num(railM1 + rule("m1.2")) &&
                    wy + num(ct1 + rule("m1.4") + railM1 + rule("m1.2")) <= num(height_),
                "m1.2");
        pinWindows_.push_back({pin, w});
        // The router's mcon in the window and its met1 around it (m1.5 on every side, whichever way it
        // turns the via) keep clear of the cell's own mcons and met1.
        if (series_) {
            long m15 = rule("m1.5");
            Box pad{w.x1 - num(m15), w.y1 - num(m15), w.x2 + num(m15), w.y2 + num(m15)};
            for (auto& s : shapes_) {
                if (s.role == Role::Met1) require(z3::implies(s.on, apart(pad, s.b, rule("m1.2"))), "m1.2");
                if (s.role == Role::Mcon) require(z3::implies(s.on, apart(w, s.b, rule("ct.2"))), "ct.2");
            }
        }
        // A drain net's pin within the middle third of its lower trunk (current from both ends).
        if (Route* r = routeOf(pin); r && !r->supply) {
            bool drains = false;
            for (auto& st : spec_.stages) drains = drains || (st.hasN && st.nD == pin) || (st.hasP && st.pD == pin);
            E centred = num(3) * zabs(num(2) * wx + num(ct1) - r->loL - r->hiL) <= r->hiL - r->loL;
            // model: a one-stage cell's output pin is held there (its search is small); a larger cell
            // prefers it.
            if (drains && spec_.stages.size() == 1) require(centred, "model");
            else if (drains) pinPrefs_.push_back(centred);
        }
    }
}

// ------------------------------------------------------------------------------------------ solve

Solution Model::extract(const z3::model& m, int sites) {
    Coord grid = t_.tmpl.grid;
    auto val = [&](const E& e) { return Coord(m.eval(e, true).get_numeral_int64()) * grid; };
    auto truth = [&](const E& e) { return m.eval(e, true).is_true(); };
    Solution sol;
    sol.cell = spec_.name;
    sol.kind = "logic";
    sol.sites = sites;
    sol.width = sites * t_.tmpl.siteWidth;
    sol.height = t_.tmpl.rowHeight;
    sol.hvt = spec_.hvt;
    for (auto& v : sv_) {
        StagePlacement p;
        const Stage& st = *v.st;
        p.gate = st.gate;
        p.hasN = st.hasN; p.hasP = st.hasP;
        p.nS = st.nS; p.nD = st.nD; p.pS = st.pS; p.pD = st.pD;
        p.fingers = int(m.eval(v.f, true).get_numeral_int64());
        p.fn = int(m.eval(v.fn, true).get_numeral_int64());
        p.fp = int(m.eval(v.fp, true).get_numeral_int64());
        p.flip = truth(v.flip);
        p.sharedLeft = truth(v.sharedLeft);
        p.x0 = val(v.x);
        p.pitch = v.pitch * grid;
        p.step = val(v.step);
        p.wn = st.wn; p.wp = st.wp; p.l = st.l;
        p.padX = val(v.padX); p.padY = val(v.padY); p.padTall = truth(v.padTall);
        sol.stages.push_back(p);
    }
    for (auto& r : routes_)
        sol.routes.push_back({r.net, val(r.yL), val(r.yU), val(r.loL), val(r.hiL), val(r.loU), val(r.hiU), val(r.xr), truth(r.split)});
    for (auto& s : shapes_)
        if (truth(s.on)) sol.shapes.push_back({layerOf(s.role), s.net, s.what, Rect(val(s.b.x1), val(s.b.y1), val(s.b.x2), val(s.b.y2))});
    for (auto& [net, w] : pinWindows_) sol.pinWindows.push_back({net, Rect(val(w.x1), val(w.y1), val(w.x2), val(w.y2))});
    sol.pins = spec_.signalPins;
    for (unsigned i = 0; i < m.num_consts(); ++i) {
        z3::func_decl d = m.get_const_decl(i);
        std::string name = d.name().str();
        if (guards_.count(name)) continue;
        z3::expr v = m.get_const_interp(d);
        if (v.is_bool()) sol.assignment.push_back({name, v.is_true() ? 1L : 0L, true});
        else if (v.is_numeral()) sol.assignment.push_back({name, long(v.get_numeral_int64()), false});
    }
    std::sort(sol.assignment.begin(), sol.assignment.end(),
              [](const Solution::Value& a, const Solution::Value& b) { return a.name < b.name; });
    return sol;
}

bool Model::reuse(const Solution& old, Solution* out) {
    z3::expr_vector assume = assumptions(*sites_ == old.sites);
    for (auto& a : old.assignment) {
        if (a.isBool) assume.push_back(ctx_.bool_const(a.name.c_str()) == ctx_.bool_val(a.value != 0));
        else assume.push_back(ctx_.int_const(a.name.c_str()) == ctx_.int_val(int64_t(a.value)));
    }
    if (s_.check(assume) != z3::sat) return false;
    *out = extract(s_.get_model(), old.sites);
    out->tidy = "reused";
    return true;
}

// At the proven width, each preference in turn (prefs_) is asserted if the layout still exists with it and
// the ones kept before, every probe under the resource limit (reproducible whatever the load). Returns the
// preferences kept; *best is a layout holding them.
std::vector<E> Model::prefer(int sites, unsigned rlimit, z3::model* best) {
    std::vector<E> kept;
    // The probes share a budget of resource units; each may spend what is left, up to a third of it.
    unsigned long spent0 = rlimitUsed();
    auto probe = [&](const std::vector<E>& extra) {
        unsigned long used = rlimitUsed() - spent0;
        if (used >= rlimit) return false;
        z3::expr_vector assume = assumptions(*sites_ == sites);
        for (auto& k : kept) assume.push_back(k);
        for (auto& e : extra) assume.push_back(e);
        z3::params p(ctx_);
        p.set("rlimit", unsigned(std::min<unsigned long>(rlimit - used, rlimit / 3)));
        s_.set(p);
        if (s_.check(assume) != z3::sat) return false;
        *best = s_.get_model();
        return true;
    };
    for (auto& pref : prefs_)
        if (best->eval(pref, true).is_true() || probe({pref})) kept.push_back(pref);
    z3::params p(ctx_);
    p.set("rlimit", rlimit_);
    s_.set(p);
    return kept;
}

// At the proven width, for the discrete choices the scan made: as little li1 as the routes need (less
// capacitance, and a reproducible layout among the equally narrow ones). The length is pushed by probing
// the solver with a bound on it, every probe under the resource limit: the result is reproducible
// whatever the load. Returns "optimal", or "limited" when a probe hit the limit (the best layout found
// so far is kept).
E Model::liLength() {
    E li = num(0);
    for (auto& r : routes_) {
        li = li + (r.hiL - r.loL) + z3::ite(r.split, (r.hiU - r.loU) + (r.yU - r.yL), num(0));
        if (r.supply) li = li + (r.net == kVgnd ? r.yL : num(height_) - r.yL);
    }
    return li;
}

std::string Model::tidy(int sites, unsigned rlimit, z3::model* best, const std::vector<E>& kept) {
    E li = liLength();
    // The tidy step has a budget of resource units; each probe may spend what is left of it, up to a
    // third of the budget (so one hard probe cannot take it all).
    unsigned long spent0 = rlimitUsed(), budget = rlimit;
    // The layout's discrete choices (finger splits, order, flips, sharing, route shapes) stay as the
    // width scan found them; the tidy step moves only the coordinates.
    std::vector<E> fixed{*sites_ == sites};
    fixed.insert(fixed.end(), kept.begin(), kept.end());
    z3::expr_vector from(ctx_), to(ctx_);
    for (unsigned i = 0; i < best->num_consts(); ++i) {
        z3::func_decl d = best->get_const_decl(i);
        if (d.range().is_bool() && !guards_.count(d.name().str())) {
            fixed.push_back(d() == best->get_const_interp(d));
            from.push_back(d());
            to.push_back(best->get_const_interp(d));
        }
    }
    // A cell with series stacks is tidied in a solver of its own, the model with those choices substituted
    // and simplified (in the whole model even the first probe runs out).
    z3::solver* ts = &s_;
    std::unique_ptr<z3::solver> own;
    if (series_) {
        from.push_back(*sites_);
        to.push_back(num(sites));
        own = std::make_unique<z3::solver>(ctx_);
        z3::params q(ctx_);
        q.set("arith.solver", 2u);
        own->set(q);
        for (auto a : s_.assertions()) {
            E b = a.substitute(from, to).simplify();
            if (!b.is_true()) own->add(b);
        }
        for (E k : kept) own->add(k.substitute(from, to));
        fixed.clear();
        li = li.substitute(from, to).simplify();
        ts = own.get();
    }
    bool limited = false, improved = false;
    auto value = [&](const E& e) { return long(best->eval(e, true).get_numeral_int64()); };
    auto probe = [&](const E& cond) {
        z3::expr_vector assume = assumptions(cond);
        for (auto& f : fixed) assume.push_back(f);
        unsigned long used = rlimitUsed() - spent0;
        if (used >= budget) { limited = true; return false; }
        z3::params p(ctx_);
        p.set("rlimit", unsigned(std::min(budget - used, budget / 3)));
        ts->set(p);
        z3::check_result r = ts->check(assume);
        if (r == z3::sat) *best = ts->get_model();
        if (r == z3::unknown) limited = true;
        improved = improved || r == z3::sat;
        return r == z3::sat;
    };
    // Shorter routes, from the best layout so far (every sat probe improves on it): an exponential then
    // a binary search on the total, to a quarter site.
    long quantum = g(t_.tmpl.siteWidth) / 4;
    long lo = value(-li), step = quantum, hi = lo;
    for (bool bounded = false; !limited && !bounded;) {
        if (probe(-li >= num(lo + step))) { lo = value(-li); step *= 2; }
        else { hi = lo + step - 1; bounded = true; }
    }
    while (!limited && hi - lo >= quantum) {
        long mid = lo + (hi - lo + 1) / 2;
        if (probe(-li >= num(mid))) lo = value(-li);
        else hi = mid - 1;
    }
    z3::params p(ctx_);
    p.set("rlimit", rlimit_);
    s_.set(p);
    if (own && improved) {
        // The tidied coordinates with the held choices, as a model of the whole cell.
        z3::expr_vector assume = assumptions(*sites_ == sites);
        for (unsigned i = 0; i + 1 < from.size(); ++i) assume.push_back(from[i] == to[i]);
        for (unsigned i = 0; i < best->num_consts(); ++i) {
            z3::func_decl d = best->get_const_decl(i);
            if (!guards_.count(d.name().str())) assume.push_back(d() == best->get_const_interp(d));
        }
        if (s_.check(assume) != z3::sat) throw TechError(spec_.name + ": a tidied layout fails the whole model");
        *best = s_.get_model();
    }
    return limited ? "limited" : "optimal";
}

void Model::build(const SolveOptions& opt) {
    buildRows();
    buildStages();
    buildSharing();
    buildRoutes();
    buildShapes();
    buildRules();
    buildPins();
    for (auto* v : {&padPrefs_, &pinPrefs_, &splitPrefs_, &centrePrefs_, &betweenPrefs_}) prefs_.insert(prefs_.end(), v->begin(), v->end());
    z3::params p(ctx_);
    p.set("rlimit", opt.rlimit);
    // The legacy simplex (arith.solver 2) searches these placement models about a fifth faster than the
    // default one: most of the work is bound propagation over many small difference constraints.
    p.set("arith.solver", 2u);
    s_.set(p);
    rlimit_ = opt.rlimit;
    if (series_) {
        // The placement relaxation (checkWidth): every assertion but those of the routing and pin rules.
        // It and each routing call may spend kPlacementCalls per-call limits: they are few, and large.
        placementRlimit_ = unsigned(std::min<unsigned long>(std::numeric_limits<unsigned>::max(),
                                                            (unsigned long)opt.rlimit * kPlacementCalls));
        placement_ = std::make_unique<z3::solver>(ctx_);
        z3::params q(ctx_);
        q.set("rlimit", placementRlimit_);
        q.set("arith.solver", 2u);
        placement_->set(q);
        for (auto a : s_.assertions())
            if (!routing_.count(a.id())) placement_->add(a);
    }
}

// Each rule assertion is guarded by a literal named after the rule (for unsat cores); asserting the
// literals makes the file the complete model. Add (assert (= sites N)) to check a width.
// The file ends with the tidy step's objective as a defined integer `objective.li1` (an equation on a
// fresh variable, so it constrains nothing): another solver can minimise the same secondary objective.
double Model::dump(const std::string& path) {
    if (path.empty()) return 0;
    std::clock_t c0 = std::clock();
    std::ofstream out(path);
    out << "; ifpac_12t cell " << spec_.name << ": assertions are guarded by literals named after their rule IDs;\n"
        << "; finger splits that cannot fit in " << reach_ << " sites are left out\n" << s_.to_smt2();
    for (auto& [id, lit] : guards_) out << "(assert |" << id << "|)\n";
    // Printed by the same SMT-LIB2 printer from a solver of its own (never the one that solves); its
    // declarations of the model's variables are already above, so only the new one is kept.
    const char* obj = "objective.li1";
    z3::solver defs(ctx_);
    defs.add(intVar(obj) == liLength());
    std::istringstream text(defs.to_smt2());
    out << "; secondary objective (minimised at the optimum width by the tidy step): li1 length of the net routes\n";
    for (std::string line; std::getline(text, line);) {
        bool decl = line.rfind("(declare-fun ", 0) == 0;
        if (decl && line.rfind(std::string("(declare-fun ") + obj + " ", 0) != 0 &&
            line.rfind(std::string("(declare-fun |") + obj + "| ", 0) != 0)
            continue;
        if (line.empty() || line[0] == ';' || line.rfind("(set-info", 0) == 0 || line.rfind("(check-sat", 0) == 0) continue;
        out << line << "\n";
    }
    return double(std::clock() - c0) / CLOCKS_PER_SEC;
}

bool Model::anyWidth(int maxSites, std::vector<std::string>* core) {
    if (s_.check(assumptions(*sites_ <= maxSites)) != z3::unsat) return true;
    *core = coreIds();
    return false;
}

std::vector<std::string> Model::coreIds() {
    std::set<std::string> ids;
    for (auto e : s_.unsat_core()) {
        std::string n = e.decl().name().str();
        if (guards_.count(n)) ids.insert(n);
    }
    return std::vector<std::string>(ids.begin(), ids.end());
}

bool Model::scan(int from, int to, const SolveOptions& opt, std::vector<std::string>* core, int* unknownAt, Solution* out) {
    auto start = Clock::now();
    // IFPAC_TRACE=1 prints each solver call with its time and resource count (for tuning --rlimit).
    bool tracing = std::getenv("IFPAC_TRACE") != nullptr;
    auto trace = [&](const std::string& what) {
        if (!tracing) return;
        auto now = Clock::now();
        std::fprintf(stderr, "%s: %s at %.3f s (since the solve began %.3f s; reach %d, %zu assertions, rlimit count %s)\n",
                     spec_.name.c_str(), what.c_str(), std::chrono::duration<double>(now - start).count(),
                     std::chrono::duration<double>(now - start_).count(), reach_, size_t(s_.assertions().size()),
                     rlimitCount().c_str());
    };
    for (int k = from; k <= to; ++k) {
        z3::model m(ctx_);
        std::vector<std::string> widthCore;
        z3::check_result r = checkWidth(k, &m, &widthCore, trace);
        trace("width " + std::to_string(k) + ": " + (r == z3::sat ? "sat" : r == z3::unsat ? "unsat" : "unknown"));
        if (r == z3::unsat && !*unknownAt) *core = widthCore;
        if (r == z3::unknown && !*unknownAt) *unknownAt = k;
        if (r != z3::sat) continue;
        // A one-stage cell shares the tidy budget: half for the preferences, half for the li1 length. (In
        // larger cells the probes cost the first release's cells a fifth more solver time than its limit
        // allows; they are left as the scan found them.)
        unsigned forPrefs = sv_.size() == 1 ? opt.tidyRlimit / 2 : 0;
        std::vector<E> kept = forPrefs ? prefer(k, forPrefs, &m) : std::vector<E>{};
        // A cell with series stacks tidies in a solver of its own whose first check alone takes tens of
        // millions of units: its budget is that of a placement call.
        std::string how = tidy(k, series_ ? placementRlimit_ : opt.tidyRlimit - forPrefs, &m, kept);
        trace("tidy: " + how);
        *out = extract(m, k);
        out->tidy = how;
        return true;
    }
    return false;
}

// The discrete choices of the placement: order, flips, finger splits, shared columns, row alignment.
std::vector<E> Model::placementVars() {
    std::vector<E> out;
    for (auto& v : sv_) {
        out.insert(out.end(), {v.pos, v.flip, v.flipOf[1], v.sharedLeft, v.alignN, v.alignP});
        out.insert(out.end(), v.sel.begin(), v.sel.end());
    }
    return out;
}

// One width. A cell without series stacks is checked whole. In a cell with them the li1 routing is most
// of the search. The width is checked first without the routing and pin rules (a relaxation: unsat there
// is unsat here), then whole under the per-call limit; if that runs out, each placement the relaxation
// finds is routed in a solver of its own (route), up to kPlacementsPerWidth of them, until one routes or
// none is left. The width is then unsat when every placement offered was proven unroutable, with the
// union of their cores.
z3::check_result Model::checkWidth(int sites, z3::model* m, std::vector<std::string>* core,
                                   const std::function<void(const std::string&)>& trace) {
    if (!series_) {
        z3::check_result r = s_.check(assumptions(*sites_ == sites));
        if (r == z3::sat) *m = s_.get_model();
        if (r == z3::unsat) *core = coreIds();
        return r;
    }
    auto verdict = [](z3::check_result r) { return r == z3::sat ? "sat" : r == z3::unsat ? "unsat" : "unknown"; };
    z3::solver& ps = *placement_;
    z3::expr_vector relaxed(ctx_);
    for (auto& [id, lit] : guards_)
        if (!kRoutingRules.count(id)) relaxed.push_back(lit);
    relaxed.push_back(*sites_ == sites);
    std::set<std::string> cores;
    auto place = [&](int tried) {
        z3::check_result r = ps.check(relaxed);
        trace("width " + std::to_string(sites) + ", placement " + std::to_string(tried) + " without routing: " + verdict(r));
        if (r == z3::unsat)
            for (auto e : ps.unsat_core())
                if (guards_.count(e.decl().name().str())) cores.insert(e.decl().name().str());
        return r;
    };
    z3::check_result r = place(0);
    if (r != z3::sat) {
        core->assign(cores.begin(), cores.end());
        return r;
    }
    z3::model placement = ps.get_model();
    r = s_.check(assumptions(*sites_ == sites));
    trace("width " + std::to_string(sites) + " whole: " + verdict(r));
    if (r == z3::sat) *m = s_.get_model();
    if (r == z3::unsat) *core = coreIds();
    if (r != z3::unknown) return r;
    bool proven = true;
    z3::expr_vector values(ctx_);
    ps.push();
    for (int tried = 0;; ++tried) {
        if (tried) {
            if (tried == kPlacementsPerWidth) { proven = false; break; }
            if ((r = place(tried)) != z3::sat) { proven = proven && r == z3::unsat; break; }
            placement = ps.get_model();
        }
        r = route(placement, sites, &values, &cores);
        trace("width " + std::to_string(sites) + ", placement " + std::to_string(tried) + " routed: " + verdict(r));
        if (r == z3::sat) break;
        proven = proven && r == z3::unsat;
        z3::expr_vector same(ctx_);
        for (auto& v : placementVars()) same.push_back(v == placement.eval(v, true));
        ps.add(!z3::mk_and(same));
    }
    ps.pop();
    if (r == z3::sat) {
        // The routed layout, every variable held, in the whole model (for the tidy step and the drawing).
        z3::expr_vector assume = assumptions(*sites_ == sites);
        for (auto v : values) assume.push_back(v);
        if (s_.check(assume) != z3::sat) throw TechError(spec_.name + ": a routed layout fails the whole model");
        *m = s_.get_model();
        return z3::sat;
    }
    if (!proven) return z3::unknown;
    core->assign(cores.begin(), cores.end());
    return z3::unsat;
}

// The routing of one placement: the model with the placement's choices and the width substituted and
// simplified, in a solver of its own (much of the model falls away), the grid indices as finite choices
// (the search branches on them instead of on integer multiples). sat: *values holds every variable's
// value as an equation.
z3::check_result Model::route(const z3::model& placement, int sites, z3::expr_vector* values, std::set<std::string>* core) {
    z3::expr_vector from(ctx_), to(ctx_);
    for (auto& v : placementVars()) {
        from.push_back(v);
        to.push_back(placement.eval(v, true));
    }
    from.push_back(*sites_);
    to.push_back(num(sites));
    z3::solver r(ctx_);
    z3::params p(ctx_);
    p.set("rlimit", placementRlimit_);
    p.set("arith.solver", 2u);
    r.set(p);
    for (auto a : s_.assertions()) {
        E b = a.substitute(from, to).simplify();
        if (!b.is_true()) r.add(b);
    }
    for (auto& [index, n] : indices_) {
        z3::expr_vector values(ctx_);
        for (long i = 0; i < n; ++i) values.push_back(index == num(i));
        r.add(z3::mk_or(values));
    }
    z3::expr_vector all(ctx_);
    for (auto& [id, lit] : guards_) all.push_back(lit);
    z3::check_result res = r.check(all);
    if (res == z3::unsat)
        for (auto e : r.unsat_core()) core->insert(e.decl().name().str());
    if (res != z3::sat) return res;
    z3::model rm = r.get_model();
    for (unsigned i = 0; i < from.size(); ++i) values->push_back(from[i] == to[i]);
    for (unsigned i = 0; i < rm.num_consts(); ++i) {
        z3::func_decl d = rm.get_const_decl(i);
        if (!guards_.count(d.name().str())) values->push_back(d() == rm.get_const_interp(d));
    }
    return res;
}

// The tap cell: a p-tap by VGND and an n-tap by VPWR in one column, each in an implant band that spans
// the cell, so the nsdm/psdm split at the well edge matches every logic cell.
Solution solveTap(const CellSpec& spec, const Tech& t, const SolveOptions& opt) {
    auto start = Clock::now();
    const Rules& r = t.rules;
    const Template& tp = t.tmpl;
    Coord grid = tp.grid;
    z3::context ctx;
    z3::optimize o(ctx);
    auto num = [&](Coord v) { return ctx.int_val(int64_t(v / grid)); };
    z3::expr sites = ctx.int_const("sites"), x = ctx.int_const("tap_x");
    Coord tw = std::max(r.len("licon.1"), r.len("difftap.1"));
    Coord th = ceilToGrid(std::max<Coord>(r.len("licon.1") + 2 * r.len("licon.7"),
                                          Coord((std::max(r.area("psd.10b"), r.area("nsd.10b")) + tw - 1) / tw)), grid);
    Coord liW = std::max(r.len("li.1"), r.len("licon.1"));
    Coord margin = std::max({ceilToGrid((r.len("difftap.3") + 1) / 2, grid), r.len("psd.5a"), r.len("nsd.5a"),
                             ceilToGrid((r.len("li.3") + 1) / 2, grid) + ceilToGrid((liW - tw + 1) / 2, grid)});
    o.add(x >= num(margin));
    o.add(x + num(tw + margin) <= sites * num(tp.siteWidth));
    o.add(sites >= 1);
    auto h = o.minimize(sites);
    z3::params p(ctx);
    p.set("rlimit", opt.rlimit);
    o.set(p);
    Solution sol;
    sol.cell = spec.name;
    sol.kind = "tap";
    if (o.check() != z3::sat) throw TechError(spec.name + ": no tap placement fits");
    sol.effort = rlimitCount(o.statistics());
    z3::model m = o.get_model();
    sol.sites = int(m.eval(sites).get_numeral_int64());
    sol.bound = int(o.lower(h).get_numeral_int64());
    sol.lowerBound = sol.bound;
    sol.lowerBoundWhy = "a tap column and its margins";
    sol.tidy = "optimal";
    sol.status = sol.bound == sol.sites ? "optimal" : "feasible";
    sol.width = sol.sites * tp.siteWidth;
    sol.height = tp.rowHeight;
    sol.tapX = Coord(m.eval(x).get_numeral_int64()) * grid;
    sol.tapW = tw;
    sol.tapH = th;
    // Every rail edge keeps a full-width strip of the logic cells' implant (nsdm at VGND, psdm at VPWR),
    // so taps in neighbouring rows never meet an implant of the other kind corner to corner.
    Coord H = tp.rowHeight, well = tp.wellEdgeY;
    sol.psdmY1 = r.len("nsd.1");
    sol.ptapY = sol.psdmY1 + r.len("psd.5a");
    sol.psdmY2 = std::max(sol.ptapY + th + r.len("psd.5a"), sol.psdmY1 + r.len("psd.1"));
    sol.nsdmY2 = H - r.len("psd.1");
    sol.ntapY = sol.nsdmY2 - r.len("nsd.5a") - th;
    sol.nsdmY1 = std::min(sol.ntapY - r.len("nsd.5a"), sol.nsdmY2 - r.len("nsd.1"));
    if (well - sol.psdmY2 < r.len("nsd.1") || sol.nsdmY1 - well < r.len("psd.1"))
        throw TechError(spec.name + ": tap implant bands leave no room for the well-edge split (nsd.1/psd.1)", "nsd.1");
    sol.seconds = std::chrono::duration<double>(Clock::now() - start).count();
    return sol;
}

}  // namespace

// Any layout of the netlist on this row: gates run vertically (poly.11 forbids bends in a transistor,
// and the row is only 4.08 um tall), each row's fingers together are at least as wide as the row's
// devices (fingers may stack, so only their total W over the tallest possible finger counts), the
// outermost gates keep poly.7 of diffusion outside them and that diffusion keeps half of difftap.3
// from the cell edge, and neighbouring gates keep poly.2. The n fingers fit under the well edge less
// difftap.9, the p fingers above it plus difftap.8, both half of difftap.3 from the rail edge.
int modelIndependentBound(const CellSpec& spec, const Tech& tech, std::string* why) {
    const Rules& r = tech.rules;
    const Template& tp = tech.tmpl;
    auto half = [&](const char* id) { return ceilToGrid((r.len(id) + 1) / 2, tp.grid); };
    Coord maxH[2] = {tp.wellEdgeY - r.len("difftap.9") - half("difftap.3"),
                     tp.rowHeight - half("difftap.3") - tp.wellEdgeY - r.len("difftap.8")};
    Coord best = 0;
    std::string text;
    for (int row = 0; row < 2; ++row) {
        int64_t w = 0;
        Coord l = 0;
        for (auto& d : spec.devices)
            if (d.isP() == bool(row)) {
                w += d.w;
                l = l ? std::min(l, d.l) : d.l;
            }
        if (w == 0) continue;
        int gates = int((w + maxH[row] - 1) / maxH[row]);
        Coord x = 2 * (half("difftap.3") + r.len("poly.7")) + gates * l + (gates - 1) * r.len("poly.2");
        if (x > best) {
            best = x;
            text = std::string(row ? "p" : "n") + " row: " + std::to_string(gates) + " gate(s) of L " + fmtUm(l) +
                   " (total W " + fmtUm(Coord(w)) + " over fingers of at most " + fmtUm(maxH[row]) + "), 2 x (difftap.3/2 " +
                   fmtUm(half("difftap.3")) + " + poly.7 " + fmtUm(r.len("poly.7")) + ") + " + std::to_string(gates - 1) +
                   " x poly.2 " + fmtUm(r.len("poly.2")) + " = " + fmtUm(x) + " um";
        }
    }
    int sites = std::max(1, int((best + tp.siteWidth - 1) / tp.siteWidth));
    if (why) *why = text.empty() ? "no devices" : text;
    return sites;
}

Solution solveCell(const CellSpec& spec, const Tech& tech, const SolveOptions& opt) {
    if (spec.kind == CellKind::Tap) return solveTap(spec, tech, opt);
    if (spec.kind == CellKind::Diode) return solveDiode(spec, tech, opt);
    if (spec.kind == CellKind::Fill) {
        Solution sol;
        sol.cell = spec.name;
        sol.kind = "fill";
        sol.status = "optimal";
        sol.tidy = "optimal";
        sol.sites = sol.bound = sol.lowerBound = spec.sites;   // a filler's width is its name
        sol.lowerBoundWhy = "the width its name gives";
        sol.width = spec.sites * tech.tmpl.siteWidth;
        sol.height = tech.tmpl.rowHeight;
        return sol;
    }
    auto start = Clock::now();
    std::string why;
    int lb = modelIndependentBound(spec, tech, &why);
    Solution out;
    out.cell = spec.name;
    out.kind = "logic";
    std::vector<std::string> core;
    int unknownAt = 0;
    auto finish = [&](const std::string& status, int bound) {
        out.status = status;
        out.bound = bound;
        out.core = core;
        out.lowerBound = lb;
        out.lowerBoundWhy = why;
        out.seconds = std::chrono::duration<double>(Clock::now() - start).count();
        return out;
    };
    // Every width below the model-independent bound is impossible for any layout; the scan starts one
    // below it, so the core names what forbids the width just under the model's optimum. Each model
    // holds the finger splits that fit its reach (a few sites past the last width checked); when no
    // width up to there is satisfiable, a larger one takes over from the last width checked (its core
    // then comes from a model with every split that fits). The model that finds the width is dumped.
    // A cell with series stacks reaches a site further per stage (room for a diffusion break each: its
    // width is far from the bound, and a first model that falls short is built again).
    int from = std::max(1, lb - 1), reach = std::min(opt.maxSites, lb + 4 + (hasSeriesStack(spec) ? int(spec.stages.size()) : 0));
    if (opt.reuse) {
        Model m(spec, tech, std::max(reach, opt.reuse->sites), start);
        m.build(opt);
        bool kept = m.reuse(*opt.reuse, &out);
        out.effort += m.effort();
        if (kept) {
            out.dumpSeconds = m.dump(opt.smt2Path);
            core = opt.reuse->core;
            return finish("optimal", opt.reuse->bound);
        }
    }
    for (;;) {
        Model m(spec, tech, reach, start);
        m.build(opt);
        bool found = m.scan(from, reach, opt, &core, &unknownAt, &out);
        out.effort += m.effort();
        if (found) {
            out.dumpSeconds = m.dump(opt.smt2Path);
            if (out.sites < lb) throw TechError(spec.name + ": the model found " + std::to_string(out.sites) + " sites, below " + why);
            return finish(unknownAt ? "feasible" : "optimal", unknownAt ? unknownAt : out.sites);
        }
        if (reach == opt.maxSites) {
            // Nothing satisfiable: "unknown" if the resource limit stopped any check (no layout then),
            // else unsat, with the core of the whole model.
            out.dumpSeconds = m.dump(opt.smt2Path);
            if (unknownAt) return finish("unknown", unknownAt);
            unsigned long long before = m.effort();
            m.anyWidth(opt.maxSites, &core);
            out.effort += m.effort() - before;
            return finish("unsat", opt.maxSites + 1);
        }
        from = reach;
        reach = std::min(opt.maxSites, reach + std::max(4, reach / 2));
    }
}

}  // namespace ifpac
