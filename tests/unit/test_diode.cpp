// The antenna diode cell: schematic reading, its own z3 model, drawing from the saved solution.
#include "cellgen/diode.hpp"
#include "cellgen/draw.hpp"
#include "check.hpp"

using namespace ifpac;

namespace {
Tech& tech() { static Tech t = Tech::load(); return t; }
CellSpec spec(const char* name) { return readSchematic(std::string("tests/cases/") + name + ".spice", 5); }
}  // namespace

TEST(diode_schematic_is_read) {
    CellSpec s = spec("diode_test");
    CHECK(s.kind == CellKind::Diode);   // from the name: diode_*
    CHECK_EQ(s.diodes.size(), size_t(1));
    CHECK_EQ(s.diodes[0].anode, std::string("VNB"));
    CHECK_EQ(s.diodes[0].cathode, std::string("DIODE"));
    CHECK_EQ(s.diodes[0].area, int64_t(500000));
    CHECK_EQ(s.diodes[0].perimeter, 3000);
    CHECK(s.stages.empty());
}

TEST(diode_solver_meets_the_schematic_and_proves_its_width) {
    Solution s = solveDiode(spec("diode_test"), tech(), SolveOptions{});
    CHECK_EQ(s.status, std::string("optimal"));
    CHECK_EQ(s.bound, s.sites);
    CHECK(!s.core.empty());
    CHECK_EQ(int64_t(s.diodeW) * s.diodeH, int64_t(500000));
    CHECK_EQ(2 * (s.diodeW + s.diodeH), 3000);
    CHECK(s.diodeX >= 0 && s.diodeX + s.diodeW <= s.width);
    CHECK(s.diodeY + s.diodeH <= tech().tmpl.wellEdgeY);
    Solution r = Solution::fromJson(s.toJson());
    CHECK_EQ(r.toJson(), s.toJson());
}

TEST(diode_drawing_marks_the_junction) {
    Solution s = Solution::fromJson(solveDiode(spec("diode_test"), tech(), SolveOptions{}).toJson());
    Cell c = drawCell(s, tech());
    Region dio = c.on(Layer::Diff) & c.on(Layer::AreaidDiode);
    CHECK_EQ(dio.area(), int64_t(500000));
    CHECK(!(c.on(Layer::Licon1) & c.on(Layer::Diff)).empty());
    CHECK_EQ(c.properties["LEFclass"], std::string("CORE ANTENNACELL"));
    bool pin = false;
    for (auto& l : c.labels) pin = pin || (l.text == "DIODE" && l.port > 0);
    CHECK(pin);
}

TEST(diode_off_the_grid_is_rejected) {
    CHECK_THROWS(spec("diode_offgrid"));
}

TEST_MAIN
