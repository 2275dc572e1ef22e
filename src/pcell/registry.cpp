#include "pcell/pcell.hpp"

namespace ifpac {

std::unique_ptr<PCell> makeFet();
std::unique_ptr<PCell> makeTap();
std::unique_ptr<PCell> makeGuardRing();
std::unique_ptr<PCell> makeViaStack();

std::vector<std::string> pcellKinds() { return {"fet", "tap", "guard_ring", "via_stack"}; }

std::unique_ptr<PCell> makePCell(const std::string& kind) {
    if (kind == "fet") return makeFet();
    if (kind == "tap") return makeTap();
    if (kind == "guard_ring") return makeGuardRing();
    if (kind == "via_stack") return makeViaStack();
    return nullptr;
}

}  // namespace ifpac
