// Minimal assertion harness for the unit tests: each failed CHECK prints and the test exits non-zero.
#pragma once
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

namespace unit {
inline int& failures() { static int f = 0; return f; }
inline std::vector<std::pair<std::string, std::function<void()>>>& cases() {
    static std::vector<std::pair<std::string, std::function<void()>>> c;
    return c;
}
struct Register {
    Register(const char* n, std::function<void()> f) { cases().emplace_back(n, std::move(f)); }
};
inline int runAll() {
    int passed = 0, failed = 0;
    for (auto& [name, fn] : cases()) {
        int before = failures();
        try { fn(); } catch (const std::exception& e) { std::printf("  exception: %s\n", e.what()); ++failures(); }
        bool ok = failures() == before;
        std::printf("%s %s\n", ok ? "PASS" : "FAIL", name.c_str());
        (ok ? passed : failed)++;
    }
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
}  // namespace unit

#define TEST(name) \
    static void name(); \
    static unit::Register reg_##name(#name, name); \
    static void name()
#define CHECK(cond) \
    do { if (!(cond)) { std::printf("  %s:%d: CHECK(%s) failed\n", __FILE__, __LINE__, #cond); ++unit::failures(); } } while (0)
#define CHECK_EQ(a, b) \
    do { auto va = (a); auto vb = (b); if (!(va == vb)) { \
        std::printf("  %s:%d: %s == %s failed\n", __FILE__, __LINE__, #a, #b); ++unit::failures(); } } while (0)
#define CHECK_THROWS(expr) \
    do { bool threw = false; try { expr; } catch (...) { threw = true; } \
         if (!threw) { std::printf("  %s:%d: %s did not throw\n", __FILE__, __LINE__, #expr); ++unit::failures(); } } while (0)
#define TEST_MAIN int main() { return unit::runAll(); }
