// GDSII stream: record-level reader used by tests and checks (the writer sits behind LayoutWriter).
#pragma once
#include "geom/geom.hpp"

#include <string>
#include <vector>

namespace ifpac {

struct GdsBoundary { int layer, datatype; std::vector<std::pair<Coord, Coord>> xy; };
struct GdsText { int layer, texttype; Coord x, y; std::string text; };
struct GdsSref { std::string sname; Coord x, y; bool reflected; };
struct GdsStruct {
    std::string name;
    std::vector<GdsBoundary> boundaries;
    std::vector<GdsText> texts;
    std::vector<GdsSref> srefs;
};
struct GdsFile {
    std::string libname;
    double userUnit = 0, meterUnit = 0;
    std::vector<GdsStruct> structs;
};

GdsFile readGds(const std::string& path);
double gdsRealToDouble(const unsigned char* p);
void doubleToGdsReal(double v, unsigned char* out);

}  // namespace ifpac
