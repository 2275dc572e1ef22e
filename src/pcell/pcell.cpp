#include "pcell/pcell.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace ifpac {

std::string Params::describe() const {
    std::ostringstream o;
    for (auto& n : order_) {
        if (o.tellp() > 0) o << ' ';
        o << n << '=';
        if (lengths_.count(n)) o << fmtUm(lengths_.at(n));
        else if (integers_.count(n)) o << integers_.at(n);
        else o << choices_.at(n);
    }
    return o.str();
}

Params PCell::resolve(const std::map<std::string, std::string>& given, const Tech& tech) const {
    auto specs = defaults(tech);
    for (auto& [k, v] : given) {
        bool known = std::any_of(specs.begin(), specs.end(), [&](const ParamSpec& s) { return s.name == k; });
        if (!known) {
            std::string names;
            for (auto& s : specs) names += (names.empty() ? "" : ", ") + s.name;
            throw PCellError(k, kind() + ": unknown parameter '" + k + "' (parameters: " + names + ")");
        }
    }
    Params p;
    for (auto& s : specs) {
        auto it = given.find(s.name);
        const std::string& text = it == given.end() ? s.value : it->second;
        p.order_.push_back(s.name);
        std::string what = kind() + ": parameter '" + s.name + "' = '" + text + "'";
        if (s.kind == ParamSpec::Choice) {
            if (std::find(s.choices.begin(), s.choices.end(), text) == s.choices.end()) {
                std::string cs;
                for (auto& c : s.choices) cs += (cs.empty() ? "" : ", ") + c;
                throw PCellError(s.name, what + " is not one of: " + cs);
            }
            p.choices_[s.name] = text;
            continue;
        }
        char* end = nullptr;
        double v = std::strtod(text.c_str(), &end);
        if (text.empty() || *end != '\0' || !std::isfinite(v)) throw PCellError(s.name, what + " is not a number");
        if (s.kind == ParamSpec::Integer) {
            if (v != std::floor(v) || std::fabs(v) > 1e6) throw PCellError(s.name, what + " is not an integer");
            p.integers_[s.name] = int(v);
        } else {
            bool exact = false;
            Coord c = snapToGrid(v, tech.rules.grid(), &exact);
            if (!exact)
                throw PCellError(s.name, what + " um is off the " + fmtUm(tech.rules.grid()) +
                                             " um manufacturing grid and cannot be snapped (x.1b)", "x.1b");
            p.lengths_[s.name] = c;
        }
    }
    check(p, tech);
    return p;
}

}  // namespace ifpac
