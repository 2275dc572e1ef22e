// tap: a p-tap or n-tap strip with contacts; guard_ring: a closed tap ring around a box.
#include "pcell/primitives.hpp"

#include <algorithm>

namespace ifpac {

namespace {

TapType tapType(const Params& p) { return p.choice("type") == "ptap" ? TapType::P : TapType::N; }
const char* implantEnc(TapType t) { return t == TapType::P ? "psd.5a" : "nsd.5a"; }
const char* implantSpace(TapType t) { return t == TapType::P ? "psd.2" : "nsd.2"; }
const char* tapArea(TapType t) { return t == TapType::P ? "psd.10b" : "nsd.10b"; }

void tooSmall(const std::string& kind, const std::string& param, Coord v, Coord min, const std::string& rule) {
    if (v < min)
        throw PCellError(param, kind + ": " + param + " = " + fmtUm(v) + " um is below " + fmtUm(min) + " um (" + rule + ")", rule);
}

class Tap : public PCell {
public:
    std::string kind() const override { return "tap"; }

    std::vector<ParamSpec> defaults(const Tech& t) const override {
        return {
            {"type", ParamSpec::Choice, "ptap", {"ptap", "ntap"}, "p-tap (substrate) or n-tap (in nwell)"},
            {"length", ParamSpec::Length, "1", {}, "strip length along x (um)"},
            {"width", ParamSpec::Length, fmtUm(minTapWidth(t.rules)), {}, "strip width across (um)"},
        };
    }

    void check(const Params& p, const Tech& t) const override {
        const Rules& r = t.rules;
        TapType ty = tapType(p);
        tooSmall("tap", "width", p.len("width"), minTapWidth(r), "licon.5a");
        tooSmall("tap", "length", p.len("length"), r.len("licon.1") + 2 * r.len("licon.7"), "licon.7");
        if (int64_t(p.len("width")) * p.len("length") < r.area(tapArea(ty)))
            throw PCellError("length", "tap: area below the minimum tap area (" + std::string(tapArea(ty)) + ")", tapArea(ty));
    }

    Cell draw(const Params& p, const Tech& t, const std::string& name) const override {
        Cell c(name);
        Rect li = drawTapStrip(c, Rect(0, 0, p.len("length"), p.len("width")), tapType(p), t.rules);
        addPortLabel(c, Layer::Li1Label, li, tapType(p) == TapType::P ? "VNB" : "VPB", 1,
                     tapType(p) == TapType::P ? "ground" : "power");
        c.properties["parameters"] = "{" + p.describe() + "}";
        return c;
    }
};

class GuardRing : public PCell {
public:
    std::string kind() const override { return "guard_ring"; }

    std::vector<ParamSpec> defaults(const Tech& t) const override {
        return {
            {"type", ParamSpec::Choice, "ptap", {"ptap", "ntap"}, "p-tap or n-tap ring"},
            {"w", ParamSpec::Length, "2", {}, "inner box width enclosed by the ring (um)"},
            {"h", ParamSpec::Length, "2", {}, "inner box height enclosed by the ring (um)"},
            {"width", ParamSpec::Length, fmtUm(minTapWidth(t.rules)), {}, "ring width (um)"},
        };
    }

    void check(const Params& p, const Tech& t) const override {
        const Rules& r = t.rules;
        TapType ty = tapType(p);
        tooSmall("guard_ring", "width", p.len("width"), minTapWidth(r), "licon.5a");
        // The hole must keep the ring's own sides apart and leave room for the implant hole.
        Coord minInner = std::max({r.len("difftap.3"), r.len(implantSpace(ty)) + 2 * r.len(implantEnc(ty)),
                                   r.len("licon.1") + 2 * r.len("licon.7")});
        tooSmall("guard_ring", "w", p.len("w"), minInner, r.len(implantSpace(ty)) + 2 * r.len(implantEnc(ty)) >= r.len("difftap.3") ? implantSpace(ty) : "difftap.3");
        tooSmall("guard_ring", "h", p.len("h"), minInner, r.len(implantSpace(ty)) + 2 * r.len(implantEnc(ty)) >= r.len("difftap.3") ? implantSpace(ty) : "difftap.3");
    }

    Cell draw(const Params& p, const Tech& t, const std::string& name) const override {
        Cell c(name);
        TapType ty = tapType(p);
        Rect li = drawGuardRing(c, Rect(0, 0, p.len("w"), p.len("h")), p.len("width"), ty, t.rules);
        addPortLabel(c, Layer::Li1Label, li, ty == TapType::P ? "VNB" : "VPB", 1, ty == TapType::P ? "ground" : "power");
        c.properties["parameters"] = "{" + p.describe() + "}";
        return c;
    }
};

}  // namespace

std::unique_ptr<PCell> makeTap() { return std::make_unique<Tap>(); }
std::unique_ptr<PCell> makeGuardRing() { return std::make_unique<GuardRing>(); }

}  // namespace ifpac
