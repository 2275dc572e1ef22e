#include "tech/tech.hpp"

#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

namespace ifpac {

namespace {

std::string readFile(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw TechError(path + ": cannot open");
    std::stringstream ss;
    ss << in.rdbuf();
    return ss.str();
}

std::string trim(const std::string& s) {
    auto b = s.find_first_not_of(" \t\r");
    if (b == std::string::npos) return "";
    auto e = s.find_last_not_of(" \t\r");
    return s.substr(b, e - b + 1);
}

// Area rules are the only values given in um^2.
const std::set<std::string> kAreaRules = {"nsd.10b", "psd.10b", "li.6", "m1.6", "m2.6"};

}  // namespace

ValueTable ValueTable::parse(const std::string& text, const std::string& sourceName) {
    ValueTable t;
    t.source_ = sourceName;
    std::istringstream in(text);
    std::string raw;
    int lineNo = 0;
    while (std::getline(in, raw)) {
        ++lineNo;
        std::string desc;
        auto hash = raw.find('#');
        if (hash != std::string::npos) { desc = trim(raw.substr(hash + 1)); raw = raw.substr(0, hash); }
        std::istringstream ls(raw);
        std::string id, value, extra;
        if (!(ls >> id)) continue;
        std::string where = sourceName + ":" + std::to_string(lineNo);
        if (!(ls >> value)) throw TechError(where + ": rule '" + id + "' has no value", id);
        if (ls >> extra) throw TechError(where + ": rule '" + id + "': unexpected '" + extra + "'", id);
        char* end = nullptr;
        double v = std::strtod(value.c_str(), &end);
        if (*end != '\0' || !std::isfinite(v))
            throw TechError(where + ": rule '" + id + "': '" + value + "' is not a number", id);
        if (v < 0) throw TechError(where + ": rule '" + id + "' is negative", id);
        if (t.index_.count(id)) throw TechError(where + ": rule '" + id + "' defined twice", id);
        t.index_[id] = t.entries_.size();
        t.entries_.push_back({id, v, value, desc, lineNo});
    }
    return t;
}

ValueTable ValueTable::load(const std::string& path) { return parse(readFile(path), path); }

const ValueTable::Entry& ValueTable::entry(const std::string& id) const {
    auto it = index_.find(id);
    if (it == index_.end()) throw TechError(source_ + ": rule '" + id + "' is missing", id);
    return entries_[it->second];
}

Rules::Rules(ValueTable table, Coord grid) : table_(std::move(table)), grid_(grid) {
    for (auto& e : table_.entries()) {
        if (kAreaRules.count(e.id)) continue;
        bool exact = false;
        Coord v = snapToGrid(e.value, 1, &exact);
        if (!exact || !onGrid(v, grid_))
            throw TechError(table_.source() + ":" + std::to_string(e.line) + ": rule '" + e.id + "' = " + e.text +
                                " um is off the " + fmtUm(grid_) + " um grid", e.id);
    }
}

Rules Rules::load(const std::string& path, Coord grid) { return Rules(ValueTable::load(path), grid); }

Coord Rules::len(const std::string& id) const {
    read_.insert(id);
    if (kAreaRules.count(id)) throw TechError("rule '" + id + "' is an area, not a length", id);
    return snapToGrid(table_.entry(id).value, 1);
}

int64_t Rules::area(const std::string& id) const {
    read_.insert(id);
    if (!kAreaRules.count(id)) throw TechError("rule '" + id + "' is not an area rule", id);
    return int64_t(std::llround(table_.entry(id).value * kDbuPerUm * kDbuPerUm));
}

Template Template::load(const std::string& path) {
    ValueTable t = ValueTable::load(path);
    auto get = [&](const char* key) { return snapToGrid(t.entry(key).value, 1); };
    Template tp{get("grid"), get("row_height"), get("site_width"), get("rail_width"),
                get("li1_pin_pitch"), get("met1_pitch"), get("well_edge_y")};
    for (const char* key : {"row_height", "site_width", "rail_width", "li1_pin_pitch", "met1_pitch", "well_edge_y"}) {
        const auto& e = t.entry(key);
        bool exact = false;
        Coord v = snapToGrid(e.value, 1, &exact);
        if (!exact || !onGrid(v, tp.grid))
            throw TechError(path + ":" + std::to_string(e.line) + ": '" + key + "' = " + e.text + " um is off the " +
                            fmtUm(tp.grid) + " um grid");
    }
    return tp;
}

namespace {
const char* kLayerNames[] = {
    "nwell", "nwell.label", "nwell.pin", "pwell.label", "pwell.pin", "diff", "tap", "tap.label", "poly",
    "poly.label", "poly.pin", "licon1", "li1", "li1.label", "li1.pin", "mcon", "met1", "met1.label",
    "met1.pin", "via", "met2", "met2.label", "met2.pin", "nsdm", "psdm", "npc", "hvtp", "areaid.standardc",
    "prBoundary", "areaid.diode"};
static_assert(sizeof(kLayerNames) / sizeof(kLayerNames[0]) == size_t(Layer::Count), "layer names");
}  // namespace

const char* layerName(Layer l) { return kLayerNames[size_t(l)]; }

bool layerFromName(const std::string& name, Layer* out) {
    for (size_t i = 0; i < size_t(Layer::Count); ++i)
        if (name == kLayerNames[i]) { *out = Layer(i); return true; }
    return false;
}

LayerMap LayerMap::parse(const std::string& text, const std::string& sourceName) {
    LayerMap m;
    std::istringstream in(text);
    std::string raw;
    int lineNo = 0;
    while (std::getline(in, raw)) {
        ++lineNo;
        auto hash = raw.find('#');
        if (hash != std::string::npos) raw = raw.substr(0, hash);
        std::istringstream ls(raw);
        std::string kind, name;
        if (!(ls >> kind)) continue;
        std::string where = sourceName + ":" + std::to_string(lineNo) + ": ";
        if (!(ls >> name)) throw TechError(where + "missing name");
        if (kind == "gds") {
            Layer l;
            if (!layerFromName(name, &l)) throw TechError(where + "unknown layer '" + name + "'");
            GdsPair p;
            if (!(ls >> p.layer >> p.datatype) || p.layer < 0 || p.layer > 255 || p.datatype < 0 || p.datatype > 255)
                throw TechError(where + "layer '" + name + "' needs a GDS layer and datatype in 0..255");
            m.gds_[size_t(l)] = p;
        } else if (kind == "mag") {
            std::string type;
            double border = 0;
            if (!(ls >> type)) throw TechError(where + "magic key '" + name + "' has no type");
            ls >> border;
            m.mag_[name] = {type, snapToGrid(border, 1)};
        } else {
            throw TechError(where + "expected 'gds' or 'mag', got '" + kind + "'");
        }
    }
    for (size_t i = 0; i < size_t(Layer::Count); ++i)
        if (m.gds_[i].layer < 0) throw TechError(sourceName + ": layer '" + kLayerNames[i] + "' has no GDS pair");
    return m;
}

LayerMap LayerMap::load(const std::string& path) { return parse(readFile(path), path); }

const std::string& LayerMap::magType(const std::string& key) const {
    auto it = mag_.find(key);
    if (it == mag_.end()) throw TechError("layer map: no Magic type for '" + key + "'");
    return it->second.first;
}

Coord LayerMap::magBorder(const std::string& key) const {
    auto it = mag_.find(key);
    if (it == mag_.end()) throw TechError("layer map: no Magic type for '" + key + "'");
    return it->second.second;
}

std::string Tech::defaultDir() {
    if (const char* env = std::getenv("IFPAC_TECH_DIR")) return env;
    return IFPAC_TECH_DIR;
}

Tech Tech::load(const std::string& rulesPath, const std::string& templatePath, const std::string& layersPath) {
    std::string dir = defaultDir();
    Tech t;
    t.tmpl = Template::load(templatePath.empty() ? dir + "/ifpac_12t.template" : templatePath);
    t.rules = Rules::load(rulesPath.empty() ? dir + "/sky130_12t.rules" : rulesPath, t.tmpl.grid);
    t.layers = LayerMap::load(layersPath.empty() ? dir + "/sky130.layers" : layersPath);
    return t;
}

}  // namespace ifpac
