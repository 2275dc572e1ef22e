// Parameterised cells, each a defaults / check / draw trio like the kit's Magic device generators.
#pragma once
#include "io/layout.hpp"
#include "tech/tech.hpp"

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace ifpac {

// A bad parameter: names the parameter and, where one applies, the rule it breaks.
struct PCellError : TechError {
    std::string param;
    PCellError(std::string p, const std::string& msg, const std::string& ruleId = "")
        : TechError(msg, ruleId), param(std::move(p)) {}
};

struct ParamSpec {
    enum Kind { Length, Integer, Choice };
    std::string name;
    Kind kind;
    std::string value;                  // default, as text
    std::vector<std::string> choices;   // for Choice
    std::string doc;
};

// Parameter values after parsing: lengths on the grid (dbu), integers, choices.
class Params {
public:
    Coord len(const std::string& n) const { return lengths_.at(n); }
    int integer(const std::string& n) const { return integers_.at(n); }
    const std::string& choice(const std::string& n) const { return choices_.at(n); }
    std::string describe() const;       // key=value list, for reports and names

private:
    friend class PCell;
    std::map<std::string, Coord> lengths_;
    std::map<std::string, int> integers_;
    std::map<std::string, std::string> choices_;
    std::vector<std::string> order_;
};

class PCell {
public:
    virtual ~PCell() = default;
    virtual std::string kind() const = 0;
    // Complete defaults: every parameter with its default value.
    virtual std::vector<ParamSpec> defaults(const Tech& tech) const = 0;
    // Rejects parameters that cannot give a rule-clean device (throws PCellError).
    virtual void check(const Params& p, const Tech& tech) const = 0;
    // Pure geometry from checked parameters.
    virtual Cell draw(const Params& p, const Tech& tech, const std::string& name) const = 0;

    // Merges `given` (key=value text) over the defaults, parsing each value; unknown keys,
    // non-numbers and off-grid lengths are errors. Then runs check().
    Params resolve(const std::map<std::string, std::string>& given, const Tech& tech) const;
};

std::unique_ptr<PCell> makePCell(const std::string& kind);   // nullptr if unknown
std::vector<std::string> pcellKinds();

}  // namespace ifpac
