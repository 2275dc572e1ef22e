// LEF abstract of library cells: the SITE, then one MACRO per cell with the pins and obstructions of
// abstractOf (abstract.cpp).
#include "io/layout.hpp"

#include <cctype>
#include <cstdio>
#include <sstream>

namespace ifpac {

namespace {

// The kit's tech LEF names for our drawing layers.
const char* lefLayerName(Layer l) {
    switch (l) {
        case Layer::Li1: return "li1";
        case Layer::Met1: return "met1";
        case Layer::Met2: return "met2";
        case Layer::Nwell: return "nwell";
        case Layer::PwellPin: return "pwell";
        default: return nullptr;
    }
}

std::string um(Coord v) {
    std::string s = fmtUm(v);
    if (s.find('.') == std::string::npos) s += ".0";
    return s;
}

// Pins as their maximal rectangles (overlapping, as LEF allows): a router's access window on a pin lies
// in one of them. Obstructions as slices.
void rects(std::ostringstream& o, Layer l, const Region& r, const char* indent, bool maximal = false) {
    if (r.empty()) return;
    o << indent << "LAYER " << lefLayerName(l) << " ;\n";
    for (auto& b : maximal ? r.maxRects() : r.rects())
        o << indent << "  RECT " << um(b.x1) << ' ' << um(b.y1) << ' ' << um(b.x2) << ' ' << um(b.y2) << " ;\n";
}

std::string upper(std::string s) {
    for (auto& c : s) c = char(std::toupper((unsigned char)c));
    return s;
}

class LefWriter : public LayoutWriter {
public:
    explicit LefWriter(const Template& t) : t_(t) {}
    std::string extension() const override { return "lef"; }

    void write(const Library& lib, const std::string& path) const override {
        std::ostringstream o;
        o << "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
        o << "SITE " << lib.name << "\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE " << um(t_.siteWidth) << " BY "
          << um(t_.rowHeight) << " ;\nEND " << lib.name << "\n\n";
        for (auto& c : lib.cells) macro(o, *c, lib.name);
        o << "END LIBRARY\n";
        writeFileAtomically(path, o.str());
    }

private:
    void macro(std::ostringstream& o, const Cell& c, const std::string& site) const {
        if (c.boundary.empty()) throw TechError("LEF: cell '" + c.name + "' has no boundary");
        auto prop = [&](const char* k, const char* d) {
            auto it = c.properties.find(k);
            return it == c.properties.end() ? std::string(d) : it->second;
        };
        o << "MACRO " << c.name << "\n  CLASS " << prop("LEFclass", "CORE") << " ;\n  ORIGIN 0.0 0.0 ;\n  FOREIGN " << c.name
          << " 0.0 0.0 ;\n  SIZE " << um(c.boundary.width()) << " BY " << um(c.boundary.height()) << " ;\n  SYMMETRY "
          << prop("LEFsymmetry", "X Y") << " ;\n  SITE " << site << " ;\n";
        CellAbstract ab = abstractOf(c);
        for (auto& p : ab.pins) {
            const Label* l = p.label;
            o << "  PIN " << l->text << "\n    DIRECTION " << upper(l->portClass == "bidirectional" ? "inout" : l->portClass)
              << " ;\n    USE " << upper(l->portUse) << " ;\n";
            if (p.abutment) o << "    SHAPE ABUTMENT ;\n";
            // An antenna cell's pin: the diode area the antenna checker may count (diffusion under areaid.diode).
            if (l->portUse == "signal" && prop("LEFclass", "").find("ANTENNACELL") != std::string::npos) {
                Region dio = c.on(Layer::Diff) & c.on(Layer::AreaidDiode);
                if (dio.empty()) throw TechError("LEF: antenna cell " + c.name + " has no diode (diff under areaid.diode)");
                char buf[32];
                std::snprintf(buf, sizeof buf, "%.6f", double(dio.area()) / 1e6);
                o << "    ANTENNADIFFAREA " << buf << " ;\n";
            }
            o << "    PORT\n";
            rects(o, p.layer, p.shape, "      ", true);
            o << "    END\n  END " << l->text << "\n";
        }
        if (!ab.obsLi1.empty() || !ab.obsMet1.empty()) {
            o << "  OBS\n";
            rects(o, Layer::Li1, ab.obsLi1, "    ");
            rects(o, Layer::Met1, ab.obsMet1, "    ");
            o << "  END\n";
        }
        o << "END " << c.name << "\n\n";
    }

    const Template& t_;
};

}  // namespace

std::unique_ptr<LayoutWriter> makeLefWriter(const Template& t) { return std::make_unique<LefWriter>(t); }

}  // namespace ifpac
