#include "cellgen/spec.hpp"
#include "cellgen/diode.hpp"
#include "tech/tech.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <map>
#include <sstream>

namespace ifpac {

bool Device::isP() const { return model.find("pfet") != std::string::npos; }

bool Device::isHvt() const { return model.find("_hvt") != std::string::npos; }

const std::vector<std::string>& drawnFetModels() {
    static const std::vector<std::string> models = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
                                                    "sky130_fd_pr__pfet_01v8_hvt"};
    return models;
}

const char* const kDiodeModel = "sky130_fd_pr__diode_pw2nd_05v5";

std::string drawnModelList() {
    std::string s;
    for (auto& m : drawnFetModels()) s += (s.empty() ? "" : ", ") + m;
    return s + ", " + kDiodeModel;
}

bool isSupply(const std::string& n) { return n == "VPWR" || n == "VGND" || n == "VPB" || n == "VNB"; }

namespace {

// SPICE values: plain um ("0.65"), with a "u" suffix, or in metres ("6.5e-07").
Coord parseLength(const std::string& v, Coord grid, const std::string& where) {
    std::string t = v;
    double scale = 1.0;
    if (!t.empty() && (t.back() == 'u' || t.back() == 'U')) t.pop_back();
    char* end = nullptr;
    double x = std::strtod(t.c_str(), &end);
    if (t.empty() || *end != '\0') throw TechError(where + ": bad length '" + v + "'");
    if (x < 1e-3) scale = 1e6;   // given in metres
    bool exact = false;
    Coord c = snapToGrid(x * scale, grid, &exact);
    if (!exact) throw TechError(where + ": length '" + v + "' is off the manufacturing grid (x.1b)", "x.1b");
    return c;
}

std::string upper(std::string s) {
    for (auto& ch : s) ch = char(std::toupper((unsigned char)ch));
    return s;
}

// What a SPICE element letter names, for the refusal of a line the generator does not draw.
std::string elementKind(char letter) {
    static const std::map<char, const char*> kinds = {
        {'R', "a resistor"}, {'C', "a capacitor"}, {'L', "an inductor"}, {'K', "a coupling"},
        {'D', "a diode element"}, {'Q', "a bipolar transistor"}, {'J', "a JFET"}, {'Z', "a MESFET"},
        {'V', "a voltage source"}, {'I', "a current source"}, {'E', "a controlled source"},
        {'F', "a controlled source"}, {'G', "a controlled source"}, {'H', "a controlled source"},
        {'B', "a behavioural source"}, {'S', "a switch"}, {'W', "a switch"}, {'T', "a transmission line"},
        {'O', "a transmission line"}, {'U', "a transmission line"}, {'Y', "a transmission line"},
        {'P', "a transmission line"}, {'A', "a code model"}, {'N', "an OSDI device"}};
    auto it = kinds.find(letter);
    return it == kinds.end() ? "an element" : it->second;
}

// ngspice's inline comments: ';' anywhere, '$' at the start of a word.
std::string stripInlineComment(const std::string& line) {
    for (size_t i = 0; i < line.size(); ++i) {
        if (line[i] == ';') return line.substr(0, i);
        if (line[i] == '$' && (i == 0 || std::isspace((unsigned char)line[i - 1]))) return line.substr(0, i);
    }
    return line;
}

}  // namespace

// Every line of the cell's one .subckt is drawn or refused: a line the generator cannot draw is never
// dropped, since the layout would then silently differ from the schematic LVS is held to.
CellSpec readSchematic(const std::string& path, Coord grid) {
    std::ifstream in(path);
    if (!in) throw TechError(path + ": cannot open schematic");
    CellSpec spec;
    struct Logical { int lineNo; std::string text; };
    std::vector<Logical> lines;
    std::string raw;
    for (int n = 1; std::getline(in, raw); ++n) {
        auto first = raw.find_first_not_of(" \t\r");
        bool comment = first != std::string::npos && raw[first] == '*';
        if (!comment && first != std::string::npos && raw[first] == '+') {
            if (lines.empty()) throw TechError(path + ":" + std::to_string(n) + ": continuation line with nothing to continue");
            lines.back().text += " " + stripInlineComment(raw.substr(first + 1));
            continue;
        }
        lines.push_back({n, comment ? std::string() : stripInlineComment(raw)});
    }
    enum class Place { Before, Inside, After } place = Place::Before;
    int subcktLine = 0;
    for (auto& line : lines) {
        std::istringstream ls(line.text);
        std::vector<std::string> w;
        for (std::string t; ls >> t;) w.push_back(t);
        if (w.empty()) continue;
        std::string key = upper(w[0]);
        std::string where = path + ":" + std::to_string(line.lineNo);
        if (key == ".SUBCKT") {
            if (place != Place::Before)
                throw TechError(where + ": a second .subckt (a schematic holds one cell, and nothing is nested)");
            if (w.size() < 2) throw TechError(where + ": .subckt needs a name");
            spec.name = w[1];
            spec.pins.assign(w.begin() + 2, w.end());
            place = Place::Inside;
            subcktLine = line.lineNo;
        } else if (key == ".ENDS") {
            if (place != Place::Inside) throw TechError(where + ": .ends with no .subckt open");
            place = Place::After;
        } else if (key == ".END" && place != Place::Inside) {
            continue;
        } else if (key[0] == '.') {
            throw TechError(where + ": '" + w[0] + "' is not read by the generator (a schematic holds one .subckt of " +
                            "X and M device lines)");
        } else if (place != Place::Inside) {
            throw TechError(where + ": element '" + w[0] + "' lies outside the .subckt and would not be drawn");
        } else if (key[0] != 'X' && key[0] != 'M') {
            throw TechError(where + ": element '" + w[0] + "' (" + elementKind(key[0]) +
                            ") cannot be drawn (the generator draws X and M lines of " + drawnModelList() + ")");
        } else {
            if (readDiodeDevice(w, grid, where, spec)) continue;
            Device d;
            d.name = w[0];
            std::vector<std::string> nodes;
            for (size_t i = 1; i < w.size(); ++i) {
                auto eq = w[i].find('=');
                if (eq == std::string::npos) { nodes.push_back(w[i]); continue; }
                std::string k = upper(w[i].substr(0, eq)), v = w[i].substr(eq + 1);
                if (k == "W") d.w = parseLength(v, grid, where);
                else if (k == "L") d.l = parseLength(v, grid, where);
                else if (k == "M" || k == "MULT" || k == "NF")
                    if (v != "1") throw TechError(where + ": " + k + "=" + v + " is not supported: give the total W");
            }
            if (nodes.size() != 5) throw TechError(where + ": device '" + d.name + "' needs D G S B and a model");
            d.d = nodes[0]; d.g = nodes[1]; d.s = nodes[2]; d.b = nodes[3]; d.model = nodes[4];
            const auto& fets = drawnFetModels();
            if (std::find(fets.begin(), fets.end(), d.model) == fets.end())
                throw TechError(where + ": device '" + d.name + "' model '" + d.model +
                                "' cannot be drawn (the generator draws " + drawnModelList() + ")");
            if (d.w <= 0 || d.l <= 0) throw TechError(where + ": device '" + d.name + "' needs w= and l=");
            // One hvtp region per cell: its pfets are all hvt or all standard-Vt.
            bool firstP = std::none_of(spec.devices.begin(), spec.devices.end(), [](const Device& o) { return o.isP(); });
            if (d.isP() && !firstP && d.isHvt() != spec.hvt)
                throw TechError(where + ": device '" + d.name + "' mixes hvt and standard-Vt pfets in one cell");
            if (d.isP()) spec.hvt = d.isHvt();
            spec.devices.push_back(d);
        }
    }
    if (spec.name.empty()) throw TechError(path + ": no .subckt found");
    if (place == Place::Inside) throw TechError(path + ":" + std::to_string(subcktLine) + ": .subckt '" + spec.name + "' has no .ends");
    for (auto& p : spec.pins)
        if (!isSupply(p)) spec.signalPins.push_back(p);

    // Source is the rail side of each device (a decap ties both sides to its rail); a series device
    // (neither side on its rail) keeps the schematic's order. The other row's rail is never a terminal.
    for (auto& d : spec.devices) {
        const char* rail = d.isP() ? kVpwr : kVgnd;
        const char* other = d.isP() ? kVgnd : kVpwr;
        if (d.d == rail && d.s != rail) std::swap(d.d, d.s);
        if (d.d == other || d.s == other)
            throw TechError(path + ": device '" + d.name + "' has a terminal on " + other + " (an " +
                            (d.isP() ? "pfet" : "nfet") + " connects to " + rail + " only)");
    }
    // One stage per gate net and row pairing, in order of first appearance.
    for (auto& d : spec.devices) {
        auto it = std::find_if(spec.stages.begin(), spec.stages.end(), [&](const Stage& s) {
            return s.gate == d.g && s.l == d.l && (d.isP() ? !s.hasP : !s.hasN);
        });
        if (it == spec.stages.end()) {
            Stage st;
            st.gate = d.g;
            st.l = d.l;
            spec.stages.push_back(st);
            it = spec.stages.end() - 1;
        }
        if (d.isP()) { it->hasP = true; it->pS = d.s; it->pD = d.d; it->wp = d.w; }
        else { it->hasN = true; it->nS = d.s; it->nD = d.d; it->wn = d.w; }
    }
    auto base = spec.name.substr(spec.name.find("__") == std::string::npos ? 0 : spec.name.find("__") + 2);
    if (base.rfind("tap", 0) == 0) spec.kind = CellKind::Tap;
    else if (base.rfind("fill", 0) == 0) spec.kind = CellKind::Fill;
    else if (base.rfind("diode", 0) == 0) spec.kind = CellKind::Diode;
    if (spec.kind == CellKind::Fill) {
        auto us = base.rfind('_');
        spec.sites = std::atoi(base.c_str() + us + 1);
        if (spec.sites < 1) throw TechError(path + ": fill cell name must end in _<sites>");
    }
    if (spec.kind == CellKind::Logic && spec.stages.empty()) throw TechError(path + ": logic cell with no devices");
    return spec;
}

}  // namespace ifpac
