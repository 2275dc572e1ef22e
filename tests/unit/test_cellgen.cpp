#include "cellgen/draw.hpp"
#include "cellgen/model.hpp"
#include "cellgen/spec.hpp"
#include "check.hpp"
#include "drc/rulecheck.hpp"
#include "io/layout.hpp"

#include <fstream>
#include <sstream>

using namespace ifpac;

namespace {
Tech& tech() { static Tech t = Tech::load(); return t; }
CellSpec spec(const char* name) { return readSchematic(std::string("tests/cases/") + name + ".spice", 5); }
// The schematic at `path` is refused with an error naming path:line and containing `needle`.
void checkRefused(const std::string& path, int line, const std::string& needle) {
    try {
        readSchematic(path, 5);
        CHECK(false);
    } catch (const TechError& e) {
        std::string m = e.what();
        CHECK(m.find(path + ":" + std::to_string(line) + ":") != std::string::npos);
        CHECK(m.find(needle) != std::string::npos);
    }
}
Tech tightened(const std::string& rule, const std::string& value) {
    std::ifstream in(Tech::defaultDir() + "/sky130_12t.rules");
    std::stringstream ss;
    ss << in.rdbuf();
    std::string text = ss.str();
    auto at = text.find("\n" + rule + " ");
    auto end = text.find('#', at);
    text.replace(at + 1, end - at - 1, rule + " " + value + " ");
    Tech t = tech();
    t.rules = Rules(ValueTable::parse(text, "tightened"), 5);
    return t;
}
}  // namespace

TEST(schematic_becomes_stages) {
    CellSpec s = spec("inv_test");
    CHECK_EQ(s.stages.size(), size_t(1));
    CHECK_EQ(s.stages[0].gate, std::string("A"));
    CHECK_EQ(s.stages[0].nD, std::string("Y"));
    CHECK_EQ(s.stages[0].pS, std::string("VPWR"));
    CHECK_EQ(s.stages[0].wn, 1300);
    CHECK_EQ(s.signalPins.size(), size_t(2));
    CellSpec t = spec("tie_test");
    CHECK_EQ(t.stages.size(), size_t(1));
    CHECK_EQ(t.stages[0].nD, std::string("net1"));
    CHECK_EQ(t.stages[0].pD, std::string("HI"));
}

TEST(solver_proves_its_width) {
    Solution s = solveCell(spec("inv_test"), tech(), SolveOptions{});
    CHECK_EQ(s.status, std::string("optimal"));
    CHECK_EQ(s.bound, s.sites);
    CHECK(s.sites >= 2);
    CHECK(!s.core.empty());   // the rules that forbid one site less
    CHECK_EQ(s.stages[0].fingers * (s.stages[0].wn / s.stages[0].fingers), s.stages[0].wn);
}

TEST(solution_round_trips_through_json) {
    Solution s = solveCell(spec("tie_test"), tech(), SolveOptions{});
    Solution r = Solution::fromJson(s.toJson());
    CHECK_EQ(r.toJson(), s.toJson());
    CHECK_EQ(r.stages.size(), s.stages.size());
}

TEST(drawing_follows_the_solution) {
    Solution s = solveCell(spec("inv_test"), tech(), SolveOptions{});
    Cell c = drawCell(s, tech());
    CHECK((c.boundary == Rect(0, 0, s.width, tech().tmpl.rowHeight)));
    Region gates = c.on(Layer::Diff) & c.on(Layer::Poly);
    CHECK_EQ(gates.pieceCount(), s.stages[0].fn + s.stages[0].fp);   // each n and each p finger is one gate
    int pins = 0;
    for (auto& l : c.labels) pins += l.text == "A" || l.text == "Y";
    CHECK_EQ(pins, 2);
}

TEST(tightened_rule_never_narrows_and_infeasible_rule_is_in_core) {
    Solution base = solveCell(spec("inv_test"), tech(), SolveOptions{});
    Solution wider = solveCell(spec("inv_test"), tightened("poly.2", "0.4"), SolveOptions{});
    CHECK(wider.sites >= base.sites);
    Solution none = solveCell(spec("inv_test"), tightened("difftap.9", "1.9"), SolveOptions{});
    CHECK_EQ(none.status, std::string("unsat"));
    CHECK(std::find(none.core.begin(), none.core.end(), "difftap.9") != none.core.end());
}

TEST(bad_schematic_is_rejected) {
    CHECK_THROWS(readSchematic("tests/cases/does_not_exist.spice", 5));
    CHECK_THROWS(spec("mixed_vt_test"));   // one hvtp region per cell: all pfets hvt or none
    CHECK_THROWS(spec("wrong_rail_test"));  // an nfet on VPWR
}

TEST(device_model_it_cannot_draw_is_refused_naming_line_and_model) {
    // A kit device outside the drawn set (low-Vt) and a name no kit has: drawing either as nfet_01v8 would be wrong.
    for (const char* dir : {"lvt", "nokit"})
        checkRefused(std::string("tests/fixtures/c-03-unknown-device/") + dir + "/ifpac_12t__inv_1.spice", 3,
                     std::string("sky130_fd_pr__nfet_") + (dir == std::string("lvt") ? "01v8_lvt" : "nokit"));
    CHECK_EQ(spec("inv_test").devices.size(), size_t(2));   // the drawn models themselves are read
}

TEST(element_line_it_cannot_draw_is_refused_naming_its_line) {
    // c-09: an R, C, D or V line inside the .subckt would otherwise be dropped and the cell drawn without it.
    const std::pair<const char*, const char*> lines[] = {{"res", "'R1'"}, {"cap", "'C1'"}, {"dio", "'D1'"}, {"vsrc", "'V1'"}};
    for (auto& [dir, element] : lines)
        checkRefused(std::string("tests/fixtures/c-09-schematic-elements/") + dir + "/ifpac_12t__inv_1.spice", 5, element);
    // comments, inline comments, continuation lines and .end are the forms that are read, not refused
    CellSpec forms = readSchematic("tests/cases/schematic_forms/ifpac_12t__inv_1.spice", 5);
    CHECK_EQ(forms.devices.size(), size_t(2));
    CHECK_EQ(forms.devices[0].l, spec("inv_test").devices[0].l);
}

TEST(series_stack_shares_its_inner_node_uncontacted) {
    CellSpec n = spec("nand2_test");
    CHECK_EQ(n.stages.size(), size_t(2));
    CHECK_EQ(n.stages[0].nS, std::string("mid"));   // a series device keeps the schematic's order
    CHECK_EQ(n.stages[1].nD, std::string("mid"));
    Solution s = solveCell(n, tech(), SolveOptions{});
    CHECK_EQ(s.status, std::string("optimal"));
    CHECK_EQ(s.bound, s.sites);
    // Three contact columns and two gates: the stages share the column of the inner node, which holds
    // no contact and no li1 (the diffusion joins the two nfets).
    CHECK_EQ(s.sites, 3);
    for (auto& sh : s.shapes) CHECK(sh.net != "mid");
    Cell c = drawCell(Solution::fromJson(s.toJson()), tech());
    Region gates = c.on(Layer::Diff) & c.on(Layer::Poly);
    CHECK_EQ(gates.pieceCount(), 4);
    CHECK(checkCell(c, tech().rules).empty());
}

TEST(series_cell_joins_a_spread_inner_node_on_met1) {
    // The inner node of two two-finger series stacks sits in three contact columns: li1 alone cannot join
    // them past the output's columns, a met1 trunk does (the width is the model-independent bound).
    Solution s = solveCell(spec("nand2_wide_test"), tech(), SolveOptions{});
    CHECK_EQ(s.status, std::string("optimal"));
    CHECK_EQ(s.sites, s.lowerBound);
    int met1 = 0, mcons = 0;
    for (auto& sh : s.shapes) {
        met1 += sh.layer == "met1" && sh.net == "n1";
        mcons += sh.layer == "mcon" && sh.net == "n1";
    }
    CHECK_EQ(met1, 1);
    CHECK_EQ(mcons, 3);
    Cell c = drawCell(Solution::fromJson(s.toJson()), tech());
    CHECK(checkCell(c, tech().rules).empty());
    CHECK(!abstractOf(c).obsMet1.empty());   // the cell's own met1 is an obstruction in its LEF
}

TEST(hvt_cell_carries_hvtp_over_its_pfets_only) {
    CHECK(!spec("inv_test").hvt);
    CellSpec h = spec("invh_test");
    CHECK(h.hvt);
    Solution s = solveCell(h, tech(), SolveOptions{});
    CHECK_EQ(s.status, std::string("optimal"));
    Cell c = drawCell(Solution::fromJson(s.toJson()), tech());
    const Rules& r = tech().rules;
    const Template& t = tech().tmpl;
    Region hvtp = c.on(Layer::Hvtp);
    CHECK_EQ(hvtp.pieceCount(), 1);
    Rect b = hvtp.bbox();
    // full width from the well edge; half of hvtp.2 below the top edge, so mirrored rows keep their spacing
    CHECK((b == Rect(0, t.wellEdgeY, s.width, t.rowHeight - ceilToGrid((r.len("hvtp.2") + 1) / 2, t.grid))));
    Region pgates = c.on(Layer::Diff) & c.on(Layer::Poly) & c.on(Layer::Psdm);
    CHECK(!pgates.empty());
    CHECK(((pgates.grown(r.len("hvtp.3")) - hvtp).empty()));   // hvtp.3 enclosure of every pfet gate
    CHECK(checkCell(c, r).empty());
    CHECK(drawCell(solveCell(spec("inv_test"), tech(), SolveOptions{}), tech()).on(Layer::Hvtp).empty());
}

TEST_MAIN
