#include "check.hpp"
#include "geom/geom.hpp"

using namespace ifpac;

TEST(snap_on_grid_values_are_exact) {
    bool exact = false;
    CHECK_EQ(snapToGrid(0.15, 5, &exact), 150);
    CHECK(exact);
    CHECK_EQ(snapToGrid(0.42, 5, &exact), 420);
    CHECK(exact);
    CHECK_EQ(snapToGrid(1.0 / 3, 5, &exact), 335);   // 333.3 nm rounds to the nearest 5 nm step
    CHECK(!exact);
    CHECK_EQ(snapToGrid(-0.0025001, 5, &exact), -5);
    CHECK_EQ(snapToGrid(0.4200000001, 5, &exact), 420);
    CHECK(exact);
}

TEST(floor_and_ceil_to_grid) {
    CHECK_EQ(floorToGrid(7, 5), 5);
    CHECK_EQ(floorToGrid(-7, 5), -10);
    CHECK_EQ(ceilToGrid(7, 5), 10);
    CHECK_EQ(ceilToGrid(10, 5), 10);
    CHECK(onGrid(415, 5));
    CHECK(!onGrid(416, 5));
}

TEST(format_um) {
    CHECK_EQ(fmtUm(415), std::string("0.415"));
    CHECK_EQ(fmtUm(4080), std::string("4.08"));
    CHECK_EQ(fmtUm(-50), std::string("-0.05"));
    CHECK_EQ(fmtUm(0), std::string("0"));
}

TEST(region_boolean_operations) {
    Region a(Rect(0, 0, 100, 100)), b(Rect(50, 50, 150, 150));
    CHECK_EQ((a | b).area(), 17500);
    CHECK_EQ((a & b).area(), 2500);
    CHECK_EQ((a - b).area(), 7500);
    CHECK_EQ((a ^ b).area(), 15000);
    CHECK((a & Region(Rect(200, 200, 300, 300))).empty());
    CHECK(((a | b).bbox() == Rect(0, 0, 150, 150)));
}

TEST(region_grow_and_shrink) {
    Region a(Rect(0, 0, 100, 40));
    CHECK((a.grown(10).bbox() == Rect(-10, -10, 110, 50)));
    CHECK((a.grown(-10).bbox() == Rect(10, 10, 90, 30)));
    CHECK(a.grown(-20).empty());
}

TEST(region_rects_do_not_overlap_and_cover) {
    Region l = Region(Rect(0, 0, 300, 100)) | Region(Rect(0, 0, 100, 300));
    auto rs = l.rects();
    int64_t sum = 0;
    for (auto& r : rs) sum += r.area();
    CHECK_EQ(sum, l.area());
    CHECK_EQ(l.area(), 50000);
    Region rebuilt(rs);
    CHECK((rebuilt ^ l).empty());
}

TEST(region_pieces_and_holes) {
    Region ring = Region(Rect(0, 0, 100, 100)) - Region(Rect(20, 20, 80, 80));
    CHECK_EQ(ring.pieceCount(), 1);
    CHECK_EQ(ring.holeCount(), 1);
    Region broken = ring - Region(Rect(80, 40, 100, 60));
    CHECK_EQ(broken.pieceCount(), 1);
    CHECK_EQ(broken.holeCount(), 0);
    Region two = Region(Rect(0, 0, 10, 10)) | Region(Rect(20, 0, 30, 10));
    CHECK_EQ(two.pieceCount(), 2);
}

TEST_MAIN
