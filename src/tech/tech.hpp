// Technology data read at run time: the rule table, the cell template and the layer map.
#pragma once
#include "geom/geom.hpp"

#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace ifpac {

// Any error in technology files or in a request that breaks a rule; `rule` names the rule ID.
struct TechError : std::runtime_error {
    std::string rule;
    TechError(const std::string& msg, std::string ruleId = "")
        : std::runtime_error(msg), rule(std::move(ruleId)) {}
};

// A table of `ID VALUE  # description` lines (values in um or um^2).
class ValueTable {
public:
    struct Entry { std::string id; double value; std::string text; std::string description; int line; };
    static ValueTable parse(const std::string& text, const std::string& sourceName);
    static ValueTable load(const std::string& path);
    bool has(const std::string& id) const { return index_.count(id) > 0; }
    const Entry& entry(const std::string& id) const;
    const std::vector<Entry>& entries() const { return entries_; }
    const std::string& source() const { return source_; }

private:
    std::string source_;
    std::vector<Entry> entries_;
    std::map<std::string, size_t> index_;
};

// Design rules: lengths in dbu, areas in dbu^2, each looked up by its kit rule ID.
class Rules {
public:
    Rules() = default;
    Rules(ValueTable table, Coord grid);
    static Rules load(const std::string& path, Coord grid);
    Coord len(const std::string& id) const;      // throws naming the id if missing
    int64_t area(const std::string& id) const;
    Coord grid() const { return grid_; }
    const ValueTable& table() const { return table_; }
    // Every rule ID looked up so far: a rule never read cannot change what was generated.
    const std::set<std::string>& read() const { return read_; }

private:
    ValueTable table_;
    Coord grid_ = 5;
    mutable std::set<std::string> read_;
};

// The fixed row template (ifpac_12t).
struct Template {
    Coord grid, rowHeight, siteWidth, railWidth, li1PinPitch, met1Pitch, wellEdgeY;
    static Template load(const std::string& path);
};

// Layers the generator draws; the layer map gives each its GDS pair.
enum class Layer {
    Nwell, NwellLabel, NwellPin, PwellLabel, PwellPin, Diff, Tap, TapLabel, Poly, PolyLabel, PolyPin,
    Licon1, Li1, Li1Label, Li1Pin, Mcon, Met1, Met1Label, Met1Pin, Via, Met2, Met2Label, Met2Pin,
    Nsdm, Psdm, Npc, Hvtp, AreaidStdcell, PrBoundary, AreaidDiode, Count
};
const char* layerName(Layer l);                 // the layer map's name, e.g. "li1.pin"
bool layerFromName(const std::string& name, Layer* out);

struct GdsPair { int layer = -1, datatype = -1; };

class LayerMap {
public:
    static LayerMap parse(const std::string& text, const std::string& sourceName);
    static LayerMap load(const std::string& path);
    GdsPair gds(Layer l) const { return gds_[size_t(l)]; }
    // Magic type for a derived region key (see the layer map file), and its contact tile border.
    const std::string& magType(const std::string& key) const;
    Coord magBorder(const std::string& key) const;

private:
    GdsPair gds_[size_t(Layer::Count)];
    std::map<std::string, std::pair<std::string, Coord>> mag_;
};

// Everything a generator needs, with default file locations from the source tree.
struct Tech {
    Rules rules;
    Template tmpl;
    LayerMap layers;
    static std::string defaultDir();
    static Tech load(const std::string& rulesPath = "", const std::string& templatePath = "",
                     const std::string& layersPath = "");
};

}  // namespace ifpac
