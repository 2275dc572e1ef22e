#include "check.hpp"
#include "tech/tech.hpp"

using namespace ifpac;

TEST(parses_ids_values_and_descriptions) {
    auto t = ValueTable::parse("# header\npoly.2  0.21  # min poly spacing\n\nli.6 0.0561 # min li area\n", "t");
    CHECK_EQ(t.entries().size(), size_t(2));
    CHECK_EQ(t.entry("poly.2").description, std::string("min poly spacing"));
    CHECK_EQ(t.entry("poly.2").line, 2);
    Rules r(t, 5);
    CHECK_EQ(r.len("poly.2"), 210);
    CHECK_EQ(r.area("li.6"), int64_t(56100));
}

TEST(rejects_malformed_rules) {
    CHECK_THROWS(ValueTable::parse("poly.2\n", "t"));
    CHECK_THROWS(ValueTable::parse("poly.2 abc\n", "t"));
    CHECK_THROWS(ValueTable::parse("poly.2 0.21 0.3\n", "t"));
    CHECK_THROWS(ValueTable::parse("poly.2 -0.21\n", "t"));
    CHECK_THROWS(ValueTable::parse("poly.2 0.21\npoly.2 0.22\n", "t"));
}

TEST(error_names_the_rule) {
    try {
        Rules r(ValueTable::parse("poly.2 0.212\n", "t"), 5);
        CHECK(false);
    } catch (const TechError& e) {
        CHECK_EQ(e.rule, std::string("poly.2"));
        CHECK(std::string(e.what()).find("off the 0.005 um grid") != std::string::npos);
    }
    Rules r(ValueTable::parse("poly.2 0.21\n", "t"), 5);
    try {
        r.len("licon.1");
        CHECK(false);
    } catch (const TechError& e) {
        CHECK_EQ(e.rule, std::string("licon.1"));
    }
    CHECK_THROWS(r.area("poly.2"));
}

TEST(shipped_tech_loads) {
    Tech t = Tech::load();
    CHECK_EQ(t.tmpl.rowHeight, 4080);
    CHECK_EQ(t.tmpl.siteWidth, 460);
    CHECK_EQ(t.tmpl.wellEdgeY, 1900);
    CHECK_EQ(t.rules.len("licon.1"), 170);
    CHECK_EQ(t.layers.gds(Layer::Li1).layer, 67);
    CHECK_EQ(t.layers.gds(Layer::AreaidStdcell).datatype, 4);
    CHECK_EQ(t.layers.magType("via"), std::string("via1"));
    CHECK_EQ(t.layers.magBorder("via"), 55);
}

TEST(layer_map_requires_every_layer) {
    CHECK_THROWS(LayerMap::parse("gds diff 65 20\n", "m"));
    CHECK_THROWS(LayerMap::parse("gds nolayer 1 2\n", "m"));
    CHECK_THROWS(LayerMap::parse("xyz diff 65 20\n", "m"));
}

TEST_MAIN
