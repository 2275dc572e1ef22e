// What a cell must contain, read from its hand-written SPICE schematic: stages of transistors that
// share a gate net, with the nets on the n and p rows. The layout follows the schematic, never the reverse.
#pragma once
#include "geom/geom.hpp"

#include <string>
#include <vector>

namespace ifpac {

struct Device {
    std::string name, model, d, g, s, b;
    Coord w = 0, l = 0;
    bool isP() const;
    bool isHvt() const;
};

// One gate net driving an nfet and/or a pfet. Each finger of the stage is a gate column holding
// one n finger and one p finger (a row may be absent, as in a decap or a split tie cell).
struct Stage {
    std::string gate;
    bool hasN = false, hasP = false;
    std::string nS, nD, pS, pD;   // source (rail side) and drain nets per row
    Coord wn = 0, wp = 0, l = 0;  // total widths and gate length
};

// A junction diode (the antenna cell): anode, cathode, model, and its junction area (nm^2) and perimeter.
struct DiodeDevice {
    std::string name, model, anode, cathode;
    int64_t area = 0;
    Coord perimeter = 0;
};

enum class CellKind { Logic, Tap, Fill, Diode };

struct CellSpec {
    std::string name;
    CellKind kind = CellKind::Logic;
    std::vector<std::string> pins;        // subckt port order
    std::vector<std::string> signalPins;  // non-supply pins
    std::vector<Device> devices;
    std::vector<Stage> stages;
    std::vector<DiodeDevice> diodes;
    int sites = 0;                        // fixed width for fill cells (from the name), else 0
    bool hvt = false;                     // pull-ups are pfet_01v8_hvt: the cell carries hvtp
};

// The kit devices the generator draws (and Magic extracts back): a schematic naming any other model is refused,
// since its layout would silently hold one of these instead.
const std::vector<std::string>& drawnFetModels();   // nfet_01v8, pfet_01v8, pfet_01v8_hvt
extern const char* const kDiodeModel;               // diode_pw2nd_05v5 (n+ diffusion in the pwell)
std::string drawnModelList();                       // all of them, for error messages

constexpr const char* kVpwr = "VPWR";
constexpr const char* kVgnd = "VGND";
bool isSupply(const std::string& net);   // VPWR VGND VPB VNB

// Reads `.subckt NAME pins` ... `.ends` (devices as X lines with w= l=); groups devices into stages.
CellSpec readSchematic(const std::string& path, Coord grid);

}  // namespace ifpac
