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
    // A total that does not split into equal fingers on the grid is refused, never rounded.
    CHECK_EQ(errorParam("fet", {{"w", "1.3"}, {"nf", "3"}}, &rule), std::string("w"));
    CHECK_EQ(rule, std::string("x.1b"));
    CHECK_EQ(errorParam("fet", {{"w", "1.005"}, {"nf", "2"}}, &rule), std::string("w"));
    CHECK_EQ(rule, std::string("x.1b"));
    CHECK_EQ(errorParam("fet", {{"w", "1.305"}, {"nf", "3"}}), std::string(""));
}

TEST(fet_keeps_its_diffusion_within_the_latch_up_reach_of_its_tie) {
    // Tap strips at both ends: 37 fingers of l = 0.5 reach, 38 do not (Magic agrees: tests/flow/test_pcells.py).
    std::string rule;
    for (auto [type, lu] : {std::pair{"nfet_01v8", "LU.2"}, std::pair{"pfet_01v8", "LU.3"}}) {
        CHECK_EQ(errorParam("fet", {{"type", type}, {"l", "0.5"}, {"nf", "37"}, {"w", "15.54"}}), std::string(""));
        CHECK_EQ(errorParam("fet", {{"type", type}, {"l", "0.5"}, {"nf", "38"}, {"w", "15.96"}}, &rule), std::string("body"));
        CHECK_EQ(rule, std::string(lu));
        CHECK_EQ(errorParam("fet", {{"type", type}, {"l", "0.5"}, {"nf", "38"}, {"w", "15.96"}, {"body", "ring"}}), std::string(""));
        CHECK_EQ(errorParam("fet", {{"type", type}, {"l", "0.5"}, {"nf", "38"}, {"w", "15.96"}, {"body", "none"}}), std::string(""));
    }
    // A ring reaches a long device from its long sides, but not the middle of a wide and tall one.
    CHECK_EQ(errorParam("fet", {{"l", "4"}, {"nf", "20"}, {"w", "800"}, {"body", "ring"}}, &rule), std::string("body"));
    CHECK_EQ(rule, std::string("LU.2"));
}

TEST(fet_gates_add_up_to_requested_width) {
    for (int nf : {1, 2, 5, 16})
        for (const char* type : {"nfet_01v8", "pfet_01v8", "pfet_01v8_hvt"}) {
            Coord wf = 650 + 5 * nf, w = nf * wf;
            auto pc = makePCell("fet");
            Params p = pc->resolve({{"type", type}, {"nf", std::to_string(nf)}, {"w", fmtUm(w)}, {"l", "0.5"}}, tech());
            Cell c = pc->draw(p, tech(), "f");
            Region gates = c.on(Layer::Diff) & c.on(Layer::Poly);
            CHECK_EQ(gates.pieceCount(), nf);
            Coord total = 0;
            for (auto& r : gates.rects()) { total += r.height(); CHECK_EQ(r.width(), 500); CHECK_EQ(r.height(), wf); }
            CHECK_EQ(total, w);
        }
}

// The body tie (tap strips or ring) keeps every rule to the device, on every gate side, type and length:
// the gate contacts' licon.14 to any diffusion and licon.9 to psdm (a p-tap's implant reaches into the
// ring), their npc's licon.4 to the tie's contacts, poly.5, difftap.3. Grown as squares: stricter than the
// rules' Euclidean distance.
TEST(fet_body_tie_clears_the_device) {
    const Rules& r = tech().rules;
    auto pc = makePCell("fet");
    for (const char* type : {"nfet_01v8", "pfet_01v8", "pfet_01v8_hvt"})
        for (const char* gate : {"top", "bottom", "both"})
            for (const char* body : {"tap", "ring"})
                for (auto [l, nf] : {std::pair{"0.15", "1"}, std::pair{"1", "4"}}) {
                    Params p = pc->resolve({{"type", type}, {"gate", gate}, {"body", body}, {"l", l}, {"nf", nf}, {"w", "2"}}, tech());
                    Cell c = pc->draw(p, tech(), "f");
                    Region tap = c.on(Layer::Tap), diff = c.on(Layer::Diff);
                    Region gateCuts = (c.on(Layer::Licon1) & c.on(Layer::Poly)) - diff;
                    CHECK(!tap.empty() && !gateCuts.empty());
                    CHECK((gateCuts.grown(r.len("licon.14")) & tap).empty());
                    CHECK((gateCuts.grown(r.len("licon.9")) & c.on(Layer::Psdm)).empty());
                    CHECK((c.on(Layer::Npc).grown(r.len("licon.4")) & c.on(Layer::Licon1) & tap).empty());
                    CHECK((c.on(Layer::Poly).grown(r.len("poly.5")) & tap).empty());
                    CHECK((diff.grown(r.len("difftap.3")) & tap).empty());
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
