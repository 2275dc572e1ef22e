// via_stack: licon (on poly or tap) to li1, mcon to met1, via to met2, each level an array of cuts
// filling the given area.
#include "pcell/primitives.hpp"

#include <algorithm>

namespace ifpac {

namespace {

const std::vector<std::string> kLevels = {"li1", "met1", "met2"};

class ViaStack : public PCell {
public:
    std::string kind() const override { return "via_stack"; }

    std::vector<ParamSpec> defaults(const Tech&) const override {
        return {
            {"base", ParamSpec::Choice, "poly", {"poly", "ptap", "ntap"}, "bottom layer the licon sits on"},
            {"top", ParamSpec::Choice, "met2", kLevels, "top layer of the stack"},
            {"w", ParamSpec::Length, "0.6", {}, "stack width (um)"},
            {"h", ParamSpec::Length, "0.6", {}, "stack height (um)"},
        };
    }

    // Each level's cut, with the enclosure both layers around it need.
    std::vector<std::pair<std::string, CutRule>> levels(const Params& p, const Rules& r) const {
        CutRule licon = p.choice("base") == "poly"
                            ? CutRule{r.len("licon.1"), r.len("licon.2"), std::max(r.len("licon.8a"), r.len("li.5")), r.len("licon.8")}
                            : CutRule{r.len("licon.1"), r.len("licon.2"), std::max(r.len("licon.7"), r.len("li.5")), r.len("licon.5a")};
        std::vector<std::pair<std::string, CutRule>> out = {{"licon.1", licon}};
        int top = int(std::find(kLevels.begin(), kLevels.end(), p.choice("top")) - kLevels.begin());
        if (top >= 1) out.push_back({"ct.1", mconRule(r)});
        if (top >= 2) out.push_back({"via.1a", viaRule(r)});
        return out;
    }

    void check(const Params& p, const Tech& t) const override {
        const Rules& r = t.rules;
        for (auto& [rule, cut] : levels(p, r)) {
            for (const char* dim : {"w", "h"}) {
                Coord need = cut.size + 2 * (dim[0] == 'w' ? cut.encX : cut.encY);
                if (p.len(dim) < need)
                    throw PCellError(dim, std::string("via_stack: ") + dim + " = " + fmtUm(p.len(dim)) + " um cannot hold one cut of " +
                                              rule + " with its enclosure: needs " + fmtUm(need) + " um (" + rule + ")", rule);
            }
        }
        int64_t a = int64_t(p.len("w")) * p.len("h");
        for (const char* rule : {"li.6", "m1.6", "m2.6"})
            if (a < r.area(rule))
                throw PCellError("w", "via_stack: area " + fmtUm(Coord(a / 1000)) + "e-3 um^2 is below the minimum " +
                                          fmtUm(Coord(r.area(rule) / 1000)) + "e-3 um^2 (" + rule + ")", rule);
    }

    Cell draw(const Params& p, const Tech& t, const std::string& name) const override {
        const Rules& r = t.rules;
        Cell c(name);
        Rect box(0, 0, p.len("w"), p.len("h"));
        const std::string& base = p.choice("base");
        Layer baseLayer = base == "poly" ? Layer::Poly : Layer::Tap;
        c.add(baseLayer, box);
        Layer cutLayers[] = {Layer::Licon1, Layer::Mcon, Layer::Via};
        Layer metals[] = {Layer::Li1, Layer::Met1, Layer::Met2};
        auto lv = levels(p, r);
        Rect liconCuts;
        for (size_t i = 0; i < lv.size(); ++i) {
            auto cuts = cutArray(box, lv[i].second, r.grid());
            for (auto& k : cuts) c.add(cutLayers[i], k);
            c.add(metals[i], box);
            if (i == 0) liconCuts = boundsOf(cuts);
        }
        if (base == "poly") c.add(Layer::Npc, liconCuts.grown(r.len("licon.15")));
        if (base == "ptap") c.add(Layer::Psdm, box.grown(r.len("psd.5a")));
        if (base == "ntap") {
            c.add(Layer::Nsdm, box.grown(r.len("nsd.5a")));
            c.add(Layer::Nwell, growToWidth(box.grown(r.len("difftap.10")), r.len("nwell.1"), r.grid()));
        }
        // Labels just inside opposite corners, on the bottom and top conductors, for the continuity test;
        // Magic attaches a label only to paint under its whole box.
        Coord g = r.grid();
        Layer topLabel = lv.size() == 3 ? Layer::Met2Label : lv.size() == 2 ? Layer::Met1Label : Layer::Li1Label;
        // Magic reads every tap-purpose text as one tap type, so an n-tap's label goes on its nwell.
        Layer botLabel = base == "poly" ? Layer::PolyLabel : base == "ptap" ? Layer::TapLabel : Layer::NwellLabel;
        addPortLabel(c, botLabel,
                     Rect(box.x1 + g, box.y1 + g, box.x1 + 2 * g, box.y1 + 2 * g), "BOT", 1);
        addPortLabel(c, topLabel, Rect(box.x2 - 2 * g, box.y2 - 2 * g, box.x2 - g, box.y2 - g), "TOP", 2);
        c.properties["parameters"] = "{" + p.describe() + "}";
        return c;
    }
};

}  // namespace

std::unique_ptr<PCell> makeViaStack() { return std::make_unique<ViaStack>(); }

}  // namespace ifpac
