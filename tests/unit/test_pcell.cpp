#include "check.hpp"
#include "pcell/pcell.hpp"

using namespace ifpac;

namespace {

Tech& tech() { static Tech t = Tech::load(); return t; }

std::string errorParam(const std::string& kind, const std::map<std::string, std::string>& kv, std::string* rule = nullptr) {
    try {
        makePCell(kind)->resolve(kv, tech());
    } catch (const PCellError& e) {
        if (rule) *rule = e.rule;
        return e.param;
    }
    return "";
}

}  // namespace

TEST(every_kind_has_complete_defaults_that_draw) {
    for (auto& k : pcellKinds()) {
        auto pc = makePCell(k);
        Params p = pc->resolve({}, tech());
        Cell c = pc->draw(p, tech(), k);
        CHECK(!c.on(Layer::Li1).empty());
        CHECK(!c.on(Layer::Licon1).empty());
    }
    CHECK(makePCell("bogus") == nullptr);
}

TEST(fet_rejects_bad_parameters_naming_param_and_rule) {
    std::string rule;
    CHECK_EQ(errorParam("fet", {{"w", "0.3"}}, &rule), std::string("w"));
    CHECK_EQ(rule, std::string("difftap.2"));
    CHECK_EQ(errorParam("fet", {{"w", "1"}, {"nf", "3"}}, &rule), std::string("w"));   // 0.335 per finger
    CHECK_EQ(rule, std::string("difftap.2"));
    CHECK_EQ(errorParam("fet", {{"l", "0.1"}}, &rule), std::string("l"));
    CHECK_EQ(rule, std::string("poly.1a"));
    CHECK_EQ(errorParam("fet", {{"nf", "0"}}), std::string("nf"));
    CHECK_EQ(errorParam("fet", {{"nf", "65"}, {"w", "40"}}), std::string("nf"));
    CHECK_EQ(errorParam("fet", {{"nf", "2.5"}}), std::string("nf"));
    CHECK_EQ(errorParam("fet", {{"type", "nfet_05v0"}}), std::string("type"));
    CHECK_EQ(errorParam("fet", {{"width", "1"}}), std::string("width"));
    CHECK_EQ(errorParam("fet", {{"w", "abc"}}), std::string("w"));
    CHECK_EQ(errorParam("fet", {{"l", "0.1525"}}, &rule), std::string("l"));
    CHECK_EQ(rule, std::string("x.1b"));
    CHECK_EQ(errorParam("fet", {{"w", "1.0"}, {"nf", "2"}, {"l", "0.15000000001"}}), std::string(""));
}

TEST(fet_gates_add_up_to_requested_width) {
    for (int nf : {1, 2, 5, 16})
        for (const char* type : {"nfet_01v8", "pfet_01v8"}) {
            Coord w = nf * 650 + 500;
            auto pc = makePCell("fet");
            Params p = pc->resolve({{"type", type}, {"nf", std::to_string(nf)}, {"w", fmtUm(w)}, {"l", "0.5"}}, tech());
            Cell c = pc->draw(p, tech(), "f");
            Region gates = c.on(Layer::Diff) & c.on(Layer::Poly);
            CHECK_EQ(gates.pieceCount(), nf);
            auto rs = gates.rects();
            Coord total = 0;
            for (auto& r : rs) { total += r.height(); CHECK_EQ(r.width(), 500); }
            CHECK(std::abs(total - w) <= nf * tech().rules.grid() / 2);
        }
}

TEST(other_pcells_reject_bad_parameters) {
    std::string rule;
    CHECK_EQ(errorParam("via_stack", {{"w", "0.2"}}, &rule), std::string("w"));
    CHECK_EQ(errorParam("via_stack", {{"base", "diff"}}), std::string("base"));
    CHECK_EQ(errorParam("tap", {{"width", "0.2"}}, &rule), std::string("width"));
    CHECK_EQ(errorParam("guard_ring", {{"w", "0.1"}}), std::string("w"));
}

TEST(guard_ring_is_one_closed_loop) {
    auto pc = makePCell("guard_ring");
    Cell c = pc->draw(pc->resolve({{"w", "3"}, {"h", "1.5"}}, tech()), tech(), "r");
    CHECK_EQ(c.on(Layer::Tap).pieceCount(), 1);
    CHECK_EQ(c.on(Layer::Tap).holeCount(), 1);
    CHECK_EQ(c.on(Layer::Li1).holeCount(), 1);
}

TEST_MAIN
