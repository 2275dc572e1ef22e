// fet: a multi-finger MOSFET with vertical gates, source/drain contact columns between them,
// gate contact bars above and/or below, and an optional body tie (tap strips or a guard ring).
#include "pcell/primitives.hpp"

#include <algorithm>
#include <cstdio>

namespace ifpac {

namespace {

struct FetGeom {
    Coord wf, sd, end, pitch, diffW;
};

class Fet : public PCell {
public:
    std::string kind() const override { return "fet"; }

    std::vector<ParamSpec> defaults(const Tech& t) const override {
        const Rules& r = t.rules;
        return {
            {"type", ParamSpec::Choice, "nfet_01v8", {"nfet_01v8", "pfet_01v8", "pfet_01v8_hvt"}, "device model"},
            {"w", ParamSpec::Length, fmtUm(r.len("difftap.2")), {}, "total width (um): nf equal fingers on the grid, so a "
                                                                      "multiple of nf x " + fmtUm(r.grid()) +
                                                                      " um (else refused, x.1b)"},
            {"l", ParamSpec::Length, fmtUm(r.len("poly.1a")), {}, "gate length (um)"},
            {"nf", ParamSpec::Integer, "1", {}, "number of fingers (1..64)"},
            {"gate", ParamSpec::Choice, "top", {"top", "bottom", "both"}, "side(s) of the gate contact bar"},
            {"body", ParamSpec::Choice, "tap", {"tap", "ring", "none"},
             "body tie: tap strips at both ends, guard ring or none; refused when the tie cannot reach the whole "
             "diffusion within LU.2/LU.3 (none: no tie, so those rules and, for a pfet, nwell.4 need a tap beside it)"},
        };
    }

    void check(const Params& p, const Tech& t) const override {
        const Rules& r = t.rules;
        const Coord g = r.grid();
        int nf = p.integer("nf");
        if (nf < 1 || nf > 64) throw PCellError("nf", "fet: parameter 'nf' = " + std::to_string(nf) + " must be 1..64");
        Coord l = p.len("l"), w = p.len("w");
        if (l < r.len("poly.1a"))
            throw PCellError("l", "fet: l = " + fmtUm(l) + " um is below the minimum gate length " +
                                      fmtUm(r.len("poly.1a")) + " um (poly.1a)", "poly.1a");
        if (w < r.len("difftap.2"))
            throw PCellError("w", "fet: w = " + fmtUm(w) + " um is below the minimum device width " +
                                      fmtUm(r.len("difftap.2")) + " um (difftap.2)", "difftap.2");
        std::string split = "fet: w = " + fmtUm(w) + " um over nf = " + std::to_string(nf) + " gives " + perFinger(w, nf) +
                            " um per finger";
        if (w < int64_t(nf) * r.len("difftap.2"))
            throw PCellError("w", split + ", below " + fmtUm(r.len("difftap.2")) + " um (difftap.2)", "difftap.2");
        // The fingers share one rectangular diffusion, so they are equal: a total that does not split onto
        // the grid is refused rather than rounded (the extraction must carry the requested W).
        Coord step = nf * g;
        if (w % step != 0)
            throw PCellError("w", split + ", off the " + fmtUm(g) + " um manufacturing grid (x.1b): w must be a multiple "
                                      "of nf x " + fmtUm(g) + " um, e.g. " + fmtUm(w / step * step) + " or " +
                                      fmtUm((w / step + 1) * step) + " um", "x.1b");
        if (w / nf < r.len("licon.1") + 2 * r.len("licon.5c"))
            throw PCellError("w", "fet: finger width " + fmtUm(w / nf) + " um cannot hold a contact (licon.5c)", "licon.5c");
        checkLatchUp(p, t);
    }

    Cell draw(const Params& p, const Tech& t, const std::string& name) const override {
        const Rules& r = t.rules;
        const Coord g = r.grid();
        const std::string& type = p.choice("type");
        const bool isP = type != "nfet_01v8";
        const int nf = p.integer("nf");
        const Coord l = p.len("l");
        FetGeom f = geometry(p, t);
        Cell c(name);

        Rect diff(0, 0, f.diffW, f.wf);
        c.add(Layer::Diff, diff);

        // Source/drain contact columns: column j sits left of gate j (the last one right of the last gate).
        std::vector<Rect> sdLi;
        Coord liTop = 0, liBot = 0;
        for (int j = 0; j <= nf; ++j) {
            Coord x1 = j == 0 ? f.end - r.len("licon.11") - r.len("licon.1") : gateX(f, j - 1) + l + r.len("licon.11");
            Rect column(x1, 0, x1 + r.len("licon.1"), f.wf);
            CutRule rule = liconOnDiff(r);
            rule.encX = 0;
            auto cuts = cutArray(column, rule, g);
            for (auto& k : cuts) c.add(Layer::Licon1, k);
            Rect li = boundsOf(cuts).grown(0, r.len("li.5"));
            Coord liW = std::max(r.len("li.1"), r.len("licon.1"));
            li = li.grown((liW - li.width()) / 2, 0);
            li = growToArea(li, r.area("li.6"), false, g);
            c.add(Layer::Li1, li);
            sdLi.push_back(li);
            liTop = li.y2;
            liBot = li.y1;
        }
        Coord cutTop = 0, cutBot = 0;
        {
            auto cuts = cutArray(Rect(0, 0, r.len("licon.1"), f.wf), liconOnDiff(r), g);
            cutTop = boundsOf(cuts).y2;
            cutBot = boundsOf(cuts).y1;
        }

        // Gates, and the contact bars that join them.
        Coord polyY1 = -r.len("poly.8"), polyY2 = f.wf + r.len("poly.8");
        Rect gateLi;
        Region gateCuts, gateNpc;
        bool top = p.choice("gate") != "bottom", bottom = p.choice("gate") != "top";
        Coord spanX1 = gateX(f, 0), spanX2 = gateX(f, nf - 1) + l;
        Coord barW = std::max(spanX2 - spanX1, r.len("licon.1") + 2 * r.len("licon.8a"));
        Coord barX1 = spanX1 - ceilToGrid((barW - (spanX2 - spanX1)) / 2, g);
        Coord barX2 = barX1 + ceilToGrid(barW, g);
        for (int side = 0; side < 2; ++side) {
            if ((side == 0 && !top) || (side == 1 && !bottom)) continue;
            // Nearest position of the poly contact row that keeps every rule to the device below it.
            Coord gap = std::max({r.len("licon.14"), isP ? r.len("licon.9") + r.len("psd.5a") : 0,
                                  (side == 0 ? liTop - f.wf : -liBot) + r.len("li.3"),
                                  r.len("poly.4") + r.len("licon.8"),
                                  (side == 0 ? cutTop - f.wf : -cutBot) + r.len("licon.4") + r.len("licon.15")});
            gap = ceilToGrid(gap, g);
            Coord cy1 = side == 0 ? f.wf + gap : -gap - r.len("licon.1");
            Rect bar(barX1, cy1 - r.len("licon.8"), barX2, cy1 + r.len("licon.1") + r.len("licon.8"));
            c.add(Layer::Poly, bar);
            auto cuts = cutRow(Rect(barX1, cy1, barX2, cy1 + r.len("licon.1")), r.len("licon.1"), r.len("licon.2"),
                               r.len("licon.8a"), true, g);
            for (auto& k : cuts) {
                c.add(Layer::Licon1, k);
                gateCuts.add(k);
            }
            Rect cb = boundsOf(cuts);
            c.add(Layer::Npc, cb.grown(r.len("licon.15")));
            gateNpc.add(cb.grown(r.len("licon.15")));
            Rect li = growToArea(cb.grown(r.len("li.5"), 0), r.area("li.6"), true, g);
            c.add(Layer::Li1, li);
            gateLi = li;
            if (side == 0) polyY2 = bar.y1; else polyY1 = bar.y2;
        }
        for (int i = 0; i < nf; ++i) c.add(Layer::Poly, Rect(gateX(f, i), polyY1, gateX(f, i) + l, polyY2));

        // Body tie, then implants split halfway between device and tap.
        Rect core = c.bbox();
        Region polyR = c.on(Layer::Poly);
        TapType tapType = isP ? TapType::N : TapType::P;
        Rect bodyLi;
        const std::string& body = p.choice("body");
        Coord implantEnc = r.len(isP ? "psd.5a" : "nsd.5a");
        Coord tapImplantEnc = r.len(isP ? "nsd.5a" : "psd.5a");
        Coord gapX = ceilToGrid(std::max({r.len("difftap.3"), implantEnc + tapImplantEnc}), g);
        // What the tie (tap diffusion, its contacts, li1 and implant) must clear, each grown by its rule: the
        // device diffusion and implant, field poly (poly.5), the gate contacts (licon.14 to any diffusion; a
        // p-tap's psdm reaches psd.5a inside it, and licon.9 holds to psdm) and their npc (licon.4 to the tie's
        // contacts), li1 (li.3 to the tie's li1, inset in the tap) and every other contact (licon.2).
        Coord cutToTie = std::max(r.len("licon.14"), tapType == TapType::P ? r.len("licon.9") + r.len("psd.5a") : 0);
        Rect keep = diff.grown(gapX)
                        .unite(polyR.bbox().grown(r.len("poly.5")))
                        .unite(gateCuts.bbox().grown(cutToTie))
                        .unite(gateNpc.bbox().grown(r.len("licon.4")))
                        .unite(c.on(Layer::Li1).bbox().grown(r.len("li.3") - tapLiInset(r)))
                        .unite(c.on(Layer::Licon1).bbox().grown(r.len("licon.2")));
        Region deviceImplant(diff.grown(implantEnc));
        if (body == "tap") {
            Coord tw = minTapWidth(r);
            Coord th = std::max({f.wf, r.len("licon.1") + 2 * r.len("licon.7")});
            Coord gl = ceilToGrid(diff.x1 - keep.x1, g), gr = ceilToGrid(keep.x2 - diff.x2, g);
            Coord ty1 = floorToGrid((f.wf - th) / 2, g);
            Rect left(diff.x1 - gl - tw, ty1, diff.x1 - gl, ty1 + th);
            Rect right(diff.x2 + gr, ty1, diff.x2 + gr + tw, ty1 + th);
            while (left.area() < r.area(isP ? "nsd.10b" : "psd.10b")) { left = left.grown(0, g); right = right.grown(0, g); }
            bodyLi = drawTapStrip(c, left, tapType, r);
            drawTapStrip(c, right, tapType, r);
            // The device implant stops where the tap implant starts (no overlap, no notch).
            Region tapImplant = Region(left.grown(tapImplantEnc)) | Region(right.grown(tapImplantEnc));
            deviceImplant = deviceImplant - tapImplant;
        } else if (body == "ring") {
            Rect inner = core.unite(keep);
            inner = Rect(floorToGrid(inner.x1, g), floorToGrid(inner.y1, g), ceilToGrid(inner.x2, g), ceilToGrid(inner.y2, g));
            bodyLi = drawGuardRing(c, inner, minTapWidth(r), tapType, r);
        }
        c.on(isP ? Layer::Psdm : Layer::Nsdm).add(deviceImplant);
        if (isP) c.on(Layer::Nwell).add(diff.grown(r.len("difftap.8")));
        if (type == "pfet_01v8_hvt") c.add(Layer::Hvtp, diff.grown(r.len("hvtp.3")));
        // One nwell rectangle over device and n-taps, so no notch is left between them.
        if (!c.on(Layer::Nwell).empty())
            c.on(Layer::Nwell) = Region(growToWidth(c.on(Layer::Nwell).bbox(), r.len("nwell.1"), g));

        addPortLabel(c, Layer::Li1Label, gateLi, "G", 1, "signal", "input");
        addPortLabel(c, Layer::Li1Label, sdLi[0], "S", 2);
        addPortLabel(c, Layer::Li1Label, sdLi[1], "D", 3);
        if (!bodyLi.empty()) addPortLabel(c, Layer::Li1Label, bodyLi, "B", 4);
        c.properties["parameters"] = "{" + p.describe() + "}";
        return c;
    }

private:
    // Finger width, exact: check() refuses a w that does not split onto the grid.
    static Coord fingerWidth(const Params& p) { return p.len("w") / p.integer("nf"); }

    static std::string perFinger(Coord w, int nf) {
        char buf[32];
        std::snprintf(buf, sizeof buf, "%.5g", toUm(w) / nf);
        return buf;
    }

    // Every point of the diffusion lies within the latch-up reach of the tie's contacts (Magic grows the
    // tap contacts by LU.2 / LU.3 and flags the diffusion outside); without a tie it is the user's tap's.
    void checkLatchUp(const Params& p, const Tech& t) const {
        const std::string& body = p.choice("body");
        if (body == "none") return;
        const bool isP = p.choice("type") != "nfet_01v8";
        const char* rule = isP ? "LU.3" : "LU.2";
        Cell c = draw(p, t, kind());
        Region reach = (c.on(Layer::Licon1) & c.on(Layer::Tap)).grown(t.rules.len(rule));
        if ((c.on(Layer::Diff) - reach).empty()) return;
        throw PCellError("body", "fet: body=" + body + " with w = " + fmtUm(p.len("w")) + " um, l = " + fmtUm(p.len("l")) +
                                     " um, nf = " + std::to_string(p.integer("nf")) + " leaves " + (isP ? "p" : "n") +
                                     "-diffusion farther than " + fmtUm(t.rules.len(rule)) + " um from the " +
                                     (isP ? "n" : "p") + "-tap contacts (" + rule + "): fewer fingers or a shorter l" +
                                     (body == "tap" ? ", or body=ring" : ", or a smaller w"),
                         rule);
    }

    FetGeom geometry(const Params& p, const Tech& t) const {
        const Rules& r = t.rules;
        FetGeom f;
        f.wf = fingerWidth(p);
        f.sd = std::max(r.len("licon.1") + 2 * r.len("licon.11"), r.len("poly.2"));
        f.end = std::max(r.len("poly.7"), r.len("licon.11") + r.len("licon.1") + r.len("licon.5a"));
        f.pitch = p.len("l") + f.sd;
        f.diffW = 2 * f.end + p.integer("nf") * p.len("l") + (p.integer("nf") - 1) * f.sd;
        return f;
    }

    static Coord gateX(const FetGeom& f, int i) { return f.end + i * f.pitch; }
};

}  // namespace

std::unique_ptr<PCell> makeFet() { return std::make_unique<Fet>(); }

}  // namespace ifpac
