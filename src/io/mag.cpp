// Magic .mag writer: our drawn GDS layers are turned into Magic sky130A types (diffusions split by
// implant into ndiff/pdiff/taps and by poly into transistors, licon cuts classified by what they sit on),
// so that Magic regenerates exactly our mask layers when it writes GDS.
#include "io/layout.hpp"

#include <sstream>

namespace ifpac {

namespace {

constexpr Coord kMagUnit = 5;   // magscale 1 2 on sky130A: 0.005 um per internal unit

struct MagRegion { std::string key; Region region; };

// The Magic paint of one cell, plane by plane; contacts appear on every plane they join.
std::vector<MagRegion> magicPaint(const Cell& c, const LayerMap& m) {
    auto L = [&](Layer l) -> const Region& { return c.on(l); };
    const Region& diff = L(Layer::Diff);
    const Region& tap = L(Layer::Tap);
    const Region& poly = L(Layer::Poly);
    const Region& licon = L(Layer::Licon1);
    const Region& nsdm = L(Layer::Nsdm);
    const Region& psdm = L(Layer::Psdm);

    Region gate = diff & poly;
    Region hvtGate = gate & psdm & L(Layer::Hvtp);
    // n+ diffusion under areaid.diode is a diode (the antenna cell), not a source/drain
    Region dio = diff & nsdm & L(Layer::AreaidDiode);
    Region ndc = (licon & diff & nsdm) - dio, pdc = licon & diff & psdm;
    Region psc = licon & tap & psdm, nsc = licon & tap & nsdm;
    Region pc = licon & poly;
    Region viaTile = L(Layer::Via).grown(m.magBorder("via"));
    Region mcon = L(Layer::Mcon);

    return {
        {"nwell", L(Layer::Nwell)},
        {"nfet", gate & nsdm},
        {"pfet", (gate & psdm) - hvtGate},
        {"pfethvt", hvtGate},
        {"ndiff", (((diff & nsdm) - poly) - licon) - dio},
        {"ndiode", (dio - poly) - licon},
        {"ndiodec", dio & licon},
        {"pdiff", ((diff & psdm) - poly) - licon},
        {"ptap", (tap & psdm) - licon},
        {"ntap", (tap & nsdm) - licon},
        {"ndc", ndc}, {"pdc", pdc}, {"psc", psc}, {"nsc", nsc},
        {"poly", (poly - diff) - licon},
        {"pc", pc},
        {"li1", (L(Layer::Li1) - licon) - mcon},
        {"mcon", mcon},
        {"met1", (L(Layer::Met1) - mcon) - viaTile},
        {"via", viaTile},
        {"met2", L(Layer::Met2) - viaTile},
    };
}

// Magic type a label attaches to.
std::string labelType(const Label& l, const Cell& c, const LayerMap& m) {
    switch (l.layer) {
        case Layer::Li1Label: return m.magType("li1");
        case Layer::Met1Label: return m.magType("met1");
        case Layer::Met2Label: return m.magType("met2");
        case Layer::NwellLabel: return m.magType("nwell");
        case Layer::PwellLabel: return m.magType("pwell");
        case Layer::PolyLabel: return m.magType("poly");
        case Layer::TapLabel:
            return (c.on(Layer::Nsdm) & Region(l.box)).empty() ? m.magType("ptap") : m.magType("ntap");
        default: throw TechError(std::string("label layer '") + layerName(l.layer) + "' has no Magic type");
    }
}

std::string units(const Rect& r) {
    std::ostringstream o;
    o << r.x1 / kMagUnit << ' ' << r.y1 / kMagUnit << ' ' << r.x2 / kMagUnit << ' ' << r.y2 / kMagUnit;
    return o.str();
}

class MagWriter : public LayoutWriter {
public:
    explicit MagWriter(const LayerMap& m) : map_(m) {}
    std::string extension() const override { return "mag"; }

    // Magic keeps one cell per file: the top cell goes to `path`, the cells it uses beside it.
    void write(const Library& lib, const std::string& path) const override {
        if (lib.cells.empty()) throw TechError("nothing to write");
        std::string dir = path.substr(0, path.find_last_of('/') + 1);
        for (size_t i = 0; i + 1 < lib.cells.size(); ++i)
            writeFileAtomically(dir + lib.cells[i]->name + ".mag", text(*lib.cells[i], lib));
        writeFileAtomically(path, text(*lib.cells.back(), lib));
    }

    std::string text(const Cell& c, const Library& lib) const {
        for (auto& s : c.shapes)
            for (auto& r : s.rects())
                if (r.x1 % kMagUnit || r.y1 % kMagUnit || r.x2 % kMagUnit || r.y2 % kMagUnit)
                    throw TechError("cell '" + c.name + "': edge off the 0.005 um grid");
        std::ostringstream o;
        o << "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n";
        for (auto& mr : magicPaint(c, map_)) {
            if (mr.region.empty()) continue;
            o << "<< " << map_.magType(mr.key) << " >>\n";
            for (auto& r : mr.region.rects()) o << "rect " << units(r) << '\n';
        }
        for (auto& inst : c.instances) {
            const Cell* sub = lib.find(inst.cell);
            if (!sub) throw TechError("cell '" + c.name + "' uses unknown cell '" + inst.cell + "'");
            Rect b = sub->bbox();
            o << "use " << inst.cell << "  " << inst.name << "\ntimestamp 0\n"
              << "transform 1 0 " << inst.x / kMagUnit << " 0 " << (inst.mirrorX ? -1 : 1) << ' ' << inst.y / kMagUnit
              << "\nbox " << units(b) << '\n';
        }
        if (!c.labels.empty()) o << "<< labels >>\n";
        for (auto& l : c.labels) {
            o << "flabel " << labelType(l, c, map_) << " s " << units(l.box) << " 0 FreeSans 200 0 0 0 " << l.text << '\n';
            if (l.port > 0)
                o << "port " << l.port << " nsew " << (l.portUse.empty() ? "signal" : l.portUse) << ' '
                  << (l.portClass.empty() ? "bidirectional" : l.portClass) << '\n';
        }
        o << "<< properties >>\n";
        if (!c.boundary.empty()) o << "string FIXED_BBOX " << units(c.boundary) << '\n';
        for (auto& [k, v] : c.properties) o << "string " << k << ' ' << v << '\n';
        o << "<< end >>\n";
        return o.str();
    }

private:
    const LayerMap& map_;
};

}  // namespace

std::unique_ptr<LayoutWriter> makeMagWriter(const LayerMap& layers) { return std::make_unique<MagWriter>(layers); }

}  // namespace ifpac
