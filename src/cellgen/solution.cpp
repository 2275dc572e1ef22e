#include "cellgen/solution.hpp"
#include "tech/tech.hpp"

#include <algorithm>
#include <cctype>
#include <map>
#include <memory>
#include <sstream>

namespace ifpac {

namespace {

// A minimal JSON value: enough for the files this project writes.
struct Json {
    enum Type { Null, Bool, Num, Str, Arr, Obj } type = Null;
    bool b = false;
    double num = 0;
    std::string str;
    std::vector<Json> arr;
    std::map<std::string, Json> obj;
    std::string source;                  // for errors
    const Json& at(const std::string& k) const {
        auto it = obj.find(k);
        if (it == obj.end()) throw TechError(source + ": missing key '" + k + "'");
        return it->second;
    }
    Coord coord() const { return Coord(num); }
};

class Parser {
public:
    Parser(const std::string& t, const std::string& source) : s_(t), src_(source) {}
    Json parse() { Json v = value(); ws(); if (i_ != s_.size()) fail("trailing text"); return v; }

private:
    void ws() { while (i_ < s_.size() && std::isspace((unsigned char)s_[i_])) ++i_; }
    [[noreturn]] void fail(const std::string& m) {
        long line = 1 + std::count(s_.begin(), s_.begin() + long(std::min(i_, s_.size())), '\n');
        throw TechError(src_ + ":" + std::to_string(line) + ": " + m);
    }
    Json value() {
        ws();
        if (i_ >= s_.size()) fail("unexpected end");
        char c = s_[i_];
        Json v;
        v.source = src_;
        if (c == '{') {
            v.type = Json::Obj; ++i_; ws();
            if (s_[i_] == '}') { ++i_; return v; }
            for (;;) {
                ws(); std::string k = string(); ws();
                if (s_[i_++] != ':') fail("expected ':'");
                v.obj[k] = value(); ws();
                if (s_[i_] == ',') { ++i_; continue; }
                if (s_[i_++] != '}') fail("expected '}'");
                return v;
            }
        }
        if (c == '[') {
            v.type = Json::Arr; ++i_; ws();
            if (s_[i_] == ']') { ++i_; return v; }
            for (;;) {
                v.arr.push_back(value()); ws();
                if (s_[i_] == ',') { ++i_; continue; }
                if (s_[i_++] != ']') fail("expected ']'");
                return v;
            }
        }
        if (c == '"') { v.type = Json::Str; v.str = string(); return v; }
        if (s_.compare(i_, 4, "true") == 0) { i_ += 4; v.type = Json::Bool; v.b = true; return v; }
        if (s_.compare(i_, 5, "false") == 0) { i_ += 5; v.type = Json::Bool; return v; }
        if (s_.compare(i_, 4, "null") == 0) { i_ += 4; return v; }
        char* end = nullptr;
        v.num = std::strtod(s_.c_str() + i_, &end);
        if (end == s_.c_str() + i_) fail("bad value");
        i_ = size_t(end - s_.c_str());
        v.type = Json::Num;
        return v;
    }
    std::string string() {
        if (s_[i_] != '"') fail("expected string");
        std::string out;
        for (++i_; i_ < s_.size() && s_[i_] != '"'; ++i_) {
            if (s_[i_] == '\\' && i_ + 1 < s_.size()) ++i_;
            out += s_[i_];
        }
        if (i_ >= s_.size()) fail("unterminated string");
        ++i_;
        return out;
    }
    const std::string& s_;
    std::string src_;
    size_t i_ = 0;
};

std::string quote(const std::string& s) {
    std::string o = "\"";
    for (char c : s) { if (c == '"' || c == '\\') o += '\\'; o += c; }
    return o + "\"";
}

}  // namespace

std::string Solution::toJson() const {
    auto b = [](bool v) { return v ? "true" : "false"; };
    auto rect = [](const Rect& r) {
        return "[" + std::to_string(r.x1) + ", " + std::to_string(r.y1) + ", " + std::to_string(r.x2) + ", " +
               std::to_string(r.y2) + "]";
    };
    std::ostringstream o;
    o << "{\n  \"cell\": " << quote(cell) << ",\n  \"kind\": " << quote(kind) << ",\n  \"status\": " << quote(status)
      << ",\n  \"sites\": " << sites << ",\n  \"bound\": " << bound << ",\n  \"gap\": " << (sites - bound)
      << ",\n  \"lower_bound\": " << lowerBound << ",\n  \"lower_bound_why\": " << quote(lowerBoundWhy)
      << ",\n  \"tidy\": " << quote(tidy) << ",\n  \"width_um\": " << fmtUm(width) << ",\n  \"width\": " << width
      << ",\n  \"height\": " << height << ",\n  \"hvt\": " << b(hvt) << ",\n  \"tap\": {\"x\": " << tapX << ", \"w\": " << tapW << ", \"h\": " << tapH
      << ", \"ptap_y\": " << ptapY << ", \"ntap_y\": " << ntapY << ", \"psdm\": [" << psdmY1 << ", " << psdmY2
      << "], \"nsdm\": [" << nsdmY1 << ", " << nsdmY2 << "]},\n";
    if (kind == "diode")
        o << "  \"diode\": {\"x\": " << diodeX << ", \"y\": " << diodeY << ", \"w\": " << diodeW << ", \"h\": " << diodeH
          << ", \"pin_x\": " << diodePinX << "},\n";
    o << "  \"fingers\": [";
    for (size_t i = 0; i < stages.size(); ++i) o << (i ? ", " : "") << stages[i].fingers;
    o << "],\n  \"stages\": [";
    for (size_t i = 0; i < stages.size(); ++i) {
        auto& s = stages[i];
        o << (i ? "," : "") << "\n    {\"gate\": " << quote(s.gate) << ", \"nS\": " << quote(s.nS) << ", \"nD\": " << quote(s.nD)
          << ", \"pS\": " << quote(s.pS) << ", \"pD\": " << quote(s.pD) << ", \"has_n\": " << b(s.hasN)
          << ", \"has_p\": " << b(s.hasP) << ", \"fingers\": " << s.fingers << ", \"fn\": " << s.fn << ", \"fp\": " << s.fp
          << ", \"flip\": " << b(s.flip) << ", \"shared_left\": " << b(s.sharedLeft) << ", \"x0\": " << s.x0
          << ", \"pitch\": " << s.pitch << ", \"step\": " << s.step << ", \"wn\": " << s.wn << ", \"wp\": " << s.wp
          << ", \"l\": " << s.l << ", \"pad\": [" << s.padX << ", " << s.padY << "], \"pad_tall\": " << b(s.padTall) << "}";
    }
    o << "\n  ],\n  \"routes\": [";
    for (size_t i = 0; i < routes.size(); ++i) {
        auto& r = routes[i];
        o << (i ? "," : "") << "\n    {\"net\": " << quote(r.net) << ", \"y\": [" << r.yL << ", " << r.yU << "], \"lower\": ["
          << r.loL << ", " << r.hiL << "], \"upper\": [" << r.loU << ", " << r.hiU << "], \"riser\": " << r.xr
          << ", \"split\": " << b(r.split) << "}";
    }
    o << "\n  ],\n  \"shapes\": [";
    for (size_t i = 0; i < shapes.size(); ++i)
        o << (i ? "," : "") << "\n    {\"layer\": " << quote(shapes[i].layer) << ", \"net\": " << quote(shapes[i].net)
          << ", \"rect\": " << rect(shapes[i].r) << ", \"what\": " << quote(shapes[i].what) << "}";
    o << "\n  ],\n  \"pin_windows\": [";
    for (size_t i = 0; i < pinWindows.size(); ++i)
        o << (i ? ", " : "") << "{\"net\": " << quote(pinWindows[i].net) << ", \"rect\": " << rect(pinWindows[i].r) << "}";
    o << "],\n  \"pins\": [";
    for (size_t i = 0; i < pins.size(); ++i) o << (i ? ", " : "") << quote(pins[i]);
    o << "],\n  \"unsat_core_below_bound\": [";
    for (size_t i = 0; i < core.size(); ++i) o << (i ? ", " : "") << quote(core[i]);
    o << "],\n  \"assignment\": {";
    for (size_t i = 0; i < assignment.size(); ++i)
        o << (i ? "," : "") << (i % 6 ? " " : "\n    ") << quote(assignment[i].name) << ": "
          << (assignment[i].isBool ? (assignment[i].value ? "true" : "false") : std::to_string(assignment[i].value));
    o << "\n  }\n}\n";
    return o.str();
}

Solution Solution::fromJson(const std::string& text, const std::string& source) {
    Json j = Parser(text, source).parse();
    auto rect = [](const Json& a) {
        if (a.arr.size() != 4) throw TechError("solution JSON: a rect needs 4 numbers");
        return Rect(a.arr[0].coord(), a.arr[1].coord(), a.arr[2].coord(), a.arr[3].coord());
    };
    Solution s;
    s.cell = j.at("cell").str;
    s.kind = j.at("kind").str;
    s.status = j.at("status").str;
    s.sites = int(j.at("sites").num);
    s.bound = int(j.at("bound").num);
    s.lowerBound = int(j.at("lower_bound").num);
    s.lowerBoundWhy = j.at("lower_bound_why").str;
    s.tidy = j.at("tidy").str;
    s.width = j.at("width").coord();
    s.height = j.at("height").coord();
    s.hvt = j.at("hvt").b;
    const Json& tap = j.at("tap");
    s.tapX = tap.at("x").coord(); s.tapW = tap.at("w").coord(); s.tapH = tap.at("h").coord();
    s.ptapY = tap.at("ptap_y").coord(); s.ntapY = tap.at("ntap_y").coord();
    s.psdmY1 = tap.at("psdm").arr.at(0).coord(); s.psdmY2 = tap.at("psdm").arr.at(1).coord();
    s.nsdmY1 = tap.at("nsdm").arr.at(0).coord(); s.nsdmY2 = tap.at("nsdm").arr.at(1).coord();
    if (s.kind == "diode") {
        const Json& d = j.at("diode");
        s.diodeX = d.at("x").coord(); s.diodeY = d.at("y").coord(); s.diodeW = d.at("w").coord(); s.diodeH = d.at("h").coord();
        s.diodePinX = d.at("pin_x").coord();
    }
    for (auto& st : j.at("stages").arr) {
        StagePlacement p;
        p.gate = st.at("gate").str; p.nS = st.at("nS").str; p.nD = st.at("nD").str;
        p.pS = st.at("pS").str; p.pD = st.at("pD").str;
        p.hasN = st.at("has_n").b; p.hasP = st.at("has_p").b;
        p.fingers = int(st.at("fingers").num); p.fn = int(st.at("fn").num); p.fp = int(st.at("fp").num);
        p.flip = st.at("flip").b; p.sharedLeft = st.at("shared_left").b;
        p.x0 = st.at("x0").coord(); p.pitch = st.at("pitch").coord(); p.step = st.at("step").coord();
        p.wn = st.at("wn").coord(); p.wp = st.at("wp").coord(); p.l = st.at("l").coord();
        p.padX = st.at("pad").arr.at(0).coord(); p.padY = st.at("pad").arr.at(1).coord(); p.padTall = st.at("pad_tall").b;
        s.stages.push_back(p);
    }
    for (auto& r : j.at("routes").arr) {
        NetRoute n;
        n.net = r.at("net").str;
        n.yL = r.at("y").arr.at(0).coord(); n.yU = r.at("y").arr.at(1).coord();
        n.loL = r.at("lower").arr.at(0).coord(); n.hiL = r.at("lower").arr.at(1).coord();
        n.loU = r.at("upper").arr.at(0).coord(); n.hiU = r.at("upper").arr.at(1).coord();
        n.xr = r.at("riser").coord(); n.split = r.at("split").b;
        s.routes.push_back(n);
    }
    for (auto& sh : j.at("shapes").arr)
        s.shapes.push_back({sh.at("layer").str, sh.at("net").str, sh.at("what").str, rect(sh.at("rect"))});
    for (auto& w : j.at("pin_windows").arr) s.pinWindows.push_back({w.at("net").str, rect(w.at("rect"))});
    for (auto& p : j.at("pins").arr) s.pins.push_back(p.str);
    for (auto& c : j.at("unsat_core_below_bound").arr) s.core.push_back(c.str);
    for (auto& [name, v] : j.at("assignment").obj)
        s.assignment.push_back({name, v.type == Json::Bool ? long(v.b) : long(v.num), v.type == Json::Bool});
    return s;
}

}  // namespace ifpac
