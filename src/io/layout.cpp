#include "io/layout.hpp"

#include <cstdio>
#include <fstream>

namespace ifpac {

Rect Cell::bbox() const {
    Rect b = boundary;
    for (auto& s : shapes)
        if (!s.empty()) b = b.unite(s.bbox());
    return b;
}

const Cell* Library::find(const std::string& n) const {
    for (auto& c : cells)
        if (c->name == n) return c.get();
    return nullptr;
}

void writeFileAtomically(const std::string& path, const std::string& content) {
    std::string tmp = path + ".tmp";
    {
        std::ofstream out(tmp, std::ios::binary);
        if (!out) throw TechError("cannot write '" + tmp + "'");
        out.write(content.data(), std::streamsize(content.size()));
        if (!out) throw TechError("write failed for '" + tmp + "'");
    }
    if (std::rename(tmp.c_str(), path.c_str()) != 0) {
        std::remove(tmp.c_str());
        throw TechError("cannot rename '" + tmp + "' to '" + path + "'");
    }
}

}  // namespace ifpac
