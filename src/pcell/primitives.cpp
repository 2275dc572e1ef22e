#include "pcell/primitives.hpp"

#include <algorithm>

namespace ifpac {

namespace {
Coord fitCount(Coord span, Coord size, Coord space) {
    return span < size ? 0 : (span - size) / (size + space) + 1;
}
}  // namespace

std::vector<Rect> cutArray(const Rect& area, const CutRule& cut, Coord grid) {
    Coord spanX = area.width() - 2 * cut.encX, spanY = area.height() - 2 * cut.encY;
    Coord nx = fitCount(spanX, cut.size, cut.space), ny = fitCount(spanY, cut.size, cut.space);
    std::vector<Rect> cuts;
    if (nx == 0 || ny == 0) return cuts;
    Coord usedX = nx * cut.size + (nx - 1) * cut.space, usedY = ny * cut.size + (ny - 1) * cut.space;
    Coord x0 = area.x1 + cut.encX + floorToGrid((spanX - usedX) / 2, grid);
    Coord y0 = area.y1 + cut.encY + floorToGrid((spanY - usedY) / 2, grid);
    for (Coord j = 0; j < ny; ++j)
        for (Coord i = 0; i < nx; ++i) {
            Coord x = x0 + i * (cut.size + cut.space), y = y0 + j * (cut.size + cut.space);
            cuts.emplace_back(x, y, x + cut.size, y + cut.size);
        }
    return cuts;
}

std::vector<Rect> cutRow(const Rect& strip, Coord size, Coord space, Coord endEnc, bool alongX, Coord grid) {
    Coord across = alongX ? strip.height() : strip.width();
    Coord enc = floorToGrid((across - size) / 2, grid);
    CutRule r = alongX ? CutRule{size, space, endEnc, enc} : CutRule{size, space, enc, endEnc};
    return cutArray(strip, r, grid);
}

Rect boundsOf(const std::vector<Rect>& rs) {
    Rect b;
    for (auto& r : rs) b = b.unite(r);
    return b;
}

Rect growToArea(const Rect& r, int64_t minArea, bool alongX, Coord grid) {
    Rect g = r;
    while (g.area() < minArea) g = alongX ? g.grown(grid, 0) : g.grown(0, grid);
    return g;
}

Rect growToWidth(const Rect& r, Coord minWidth, Coord grid) {
    Coord dx = r.width() < minWidth ? ceilToGrid((minWidth - r.width() + 1) / 2, grid) : 0;
    Coord dy = r.height() < minWidth ? ceilToGrid((minWidth - r.height() + 1) / 2, grid) : 0;
    return r.grown(dx, dy);
}

CutRule liconOnDiff(const Rules& r) {
    return {r.len("licon.1"), r.len("licon.2"), r.len("licon.5a"), r.len("licon.5c")};
}
CutRule liconOnTap(const Rules& r) {
    return {r.len("licon.1"), r.len("licon.2"), r.len("licon.5a"), r.len("licon.7")};
}
CutRule mconRule(const Rules& r) {
    return {r.len("ct.1"), r.len("ct.2"), r.len("m1.5"), std::max(r.len("m1.4"), r.len("ct.4"))};
}
CutRule viaRule(const Rules& r) {
    return {r.len("via.1a"), r.len("via.2"), std::max(r.len("via.5a"), r.len("m2.5")),
            std::max(r.len("via.4a"), r.len("m2.4"))};
}

Coord minTapWidth(const Rules& r) { return r.len("licon.1") + 2 * r.len("licon.5a"); }

Coord tapLiInset(const Rules& r) {
    Coord liW = std::max(r.len("li.1"), r.len("licon.1"));
    return floorToGrid((minTapWidth(r) - liW) / 2, r.grid());
}

namespace {
void tapImplantAndWell(Cell& c, const Region& tap, TapType t, const Rules& r) {
    if (t == TapType::P) {
        c.on(Layer::Psdm).add(tap.grown(r.len("psd.5a")));
    } else {
        c.on(Layer::Nsdm).add(tap.grown(r.len("nsd.5a")));
        c.on(Layer::Nwell).add(growToWidth(tap.bbox().grown(r.len("difftap.10")), r.len("nwell.1"), r.grid()));
    }
}
}  // namespace

Rect drawTapStrip(Cell& c, const Rect& tap, TapType t, const Rules& r) {
    bool alongX = tap.width() >= tap.height();
    c.add(Layer::Tap, tap);
    auto cuts = cutRow(tap, r.len("licon.1"), r.len("licon.2"), r.len("licon.7"), alongX, r.grid());
    for (auto& k : cuts) c.add(Layer::Licon1, k);
    Rect li = boundsOf(cuts);
    Coord liW = std::max(r.len("li.1"), r.len("licon.1"));
    li = alongX ? li.grown(r.len("li.5"), (liW - li.height()) / 2) : li.grown((liW - li.width()) / 2, r.len("li.5"));
    li = growToArea(li, r.area("li.6"), alongX, r.grid());
    c.add(Layer::Li1, li);
    tapImplantAndWell(c, Region(tap), t, r);
    return li;
}

Rect drawGuardRing(Cell& c, const Rect& inner, Coord width, TapType t, const Rules& r) {
    Rect outer = inner.grown(width);
    Region ring = Region(outer) - Region(inner);
    c.on(Layer::Tap).add(ring);
    // One contact row per side, kept off the corners so rows of adjacent sides stay licon.2 apart.
    Coord enc = r.len("licon.7");
    Rect sides[] = {{inner.x1, outer.y1, inner.x2, inner.y1}, {inner.x1, inner.y2, inner.x2, outer.y2},
                    {outer.x1, inner.y1, inner.x1, inner.y2}, {inner.x2, inner.y1, outer.x2, inner.y2}};
    for (int s = 0; s < 4; ++s)
        for (auto& k : cutRow(sides[s], r.len("licon.1"), r.len("licon.2"), enc, s < 2, r.grid()))
            c.add(Layer::Licon1, k);
    Coord inset = tapLiInset(r) + (width - minTapWidth(r)) / 2;
    Region li = Region(outer.grown(-inset)) - Region(inner.grown(inset));
    c.on(Layer::Li1).add(li);
    if (t == TapType::P) {
        c.on(Layer::Psdm).add(Region(outer.grown(r.len("psd.5a"))) - Region(inner.grown(-r.len("psd.5a"))));
    } else {
        c.on(Layer::Nsdm).add(Region(outer.grown(r.len("nsd.5a"))) - Region(inner.grown(-r.len("nsd.5a"))));
        c.on(Layer::Nwell).add(growToWidth(outer.grown(r.len("difftap.10")), r.len("nwell.1"), r.grid()));
    }
    return Rect(outer.x1 + inset, inner.y1, inner.x1 - inset, inner.y2);
}

void addPortLabel(Cell& c, Layer labelLayer, const Rect& box, const std::string& text, int port,
                  const std::string& use, const std::string& cls) {
    c.labels.push_back({text, labelLayer, box, port, cls, use});
}

}  // namespace ifpac
