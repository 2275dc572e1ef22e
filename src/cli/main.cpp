// ifpac: the ifpac_12t layout generator.
#include "cellgen/draw.hpp"
#include "cellgen/model.hpp"
#include "cellgen/spec.hpp"
#include "drc/rulecheck.hpp"
#include "io/layout.hpp"
#include "pcell/pcell.hpp"
#include "tech/tech.hpp"

#include <algorithm>
#include <chrono>
#include <dirent.h>
#include <map>
#include <numeric>
#include <set>
#include <sys/wait.h>
#include <unistd.h>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <fstream>
#include <iostream>
#include <sstream>
#include <sys/stat.h>

using namespace ifpac;

namespace {

constexpr int kExitBadInput = 2;
constexpr const char* kLibraryName = "ifpac_12t";   // also the SITE name

struct UsageError : std::runtime_error { using std::runtime_error::runtime_error; };
// The solver ran out of its deterministic budget: not bad input, and never a silently different layout.
struct LimitError : std::runtime_error { using std::runtime_error::runtime_error; };

const char* kUsage =
    "usage:\n"
    "  ifpac pcell KIND [key=value ...] --out DIR [--name NAME] [tech options] [fault options]\n"
    "  ifpac pcell KIND --help           list the parameters of KIND and their defaults\n"
    "  ifpac batch FILE --out DIR [tech options]\n"
    "      FILE: one instance a line, 'NAME KIND key=value ...'; prints the generation time\n"
    "  ifpac cell NAME [--cells DIR] [--out DIR] [--rlimit N] [tech options]\n"
    "      solve, save NAME.json and NAME.smt2, then draw NAME.gds and NAME.mag from the saved JSON\n"
    "  ifpac library [--cells DIR] [--out DIR] [-j N] [--rlimit N] [--reuse DIR] [tech options]\n"
    "      --reuse: keep a cell's layout from DIR/NAME.json when it satisfies this run's model\n"
    "      --rlimit: z3 resource units per solver call (deterministic; never wall time)\n"
    "  ifpac draw SOLUTION.json [--out DIR] [tech options]\n"
    "  ifpac check FILE.gds ... [--name CELL] [tech options]\n"
    "      width and spacing rules of the rule table on the cell's shapes; exit 1 on any violation\n"
    "tech options: --rules FILE --template FILE --layers FILE (default: the tech/ folder)\n"
    "bad input: one line naming the file (and line), exit status 2, nothing written\n"
    "fault options (for tests that must see a check fail):\n"
    "  --omit LAYER            drop every shape of LAYER (a layer map name, e.g. mcon)\n"
    "  --cut X1,Y1,X2,Y2       clear every layer inside the box (um)\n"
    "kinds: fet tap guard_ring via_stack\n";

struct Options {
    std::string out, name, rules, tmpl, layers, omit, cut, cells, reuse;
    unsigned long rlimit = SolveOptions().rlimit;
    int jobs = 1;
    std::vector<std::string> positional;
    bool help = false;
};

Options parseOptions(int argc, char** argv, int first) {
    Options o;
    for (int i = first; i < argc; ++i) {
        std::string a = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) throw UsageError("option " + a + " needs a value");
            return argv[++i];
        };
        if (a == "--out") o.out = value();
        else if (a == "--name") o.name = value();
        else if (a == "--rules") o.rules = value();
        else if (a == "--template") o.tmpl = value();
        else if (a == "--layers") o.layers = value();
        else if (a == "--omit") o.omit = value();
        else if (a == "--cut") o.cut = value();
        else if (a == "--cells") o.cells = value();
        else if (a == "--reuse") o.reuse = value();
        else if (a == "--rlimit") {
            std::string v = value();
            char* end = nullptr;
            o.rlimit = std::strtoul(v.c_str(), &end, 10);
            if (v.empty() || *end || o.rlimit == 0) throw UsageError("--rlimit expects a positive integer, got '" + v + "'");
        }
        else if (a == "-j" || a == "--jobs") o.jobs = std::max(1, std::atoi(value().c_str()));
        else if (a.rfind("-j", 0) == 0 && a.size() > 2) o.jobs = std::max(1, std::atoi(a.c_str() + 2));
        else if (a == "--help" || a == "-h") o.help = true;
        else if (a.rfind("--", 0) == 0) throw UsageError("unknown option " + a);
        else o.positional.push_back(a);
    }
    return o;
}

std::map<std::string, std::string> parseKeyValues(const std::vector<std::string>& args, size_t first) {
    std::map<std::string, std::string> kv;
    for (size_t i = first; i < args.size(); ++i) {
        auto eq = args[i].find('=');
        if (eq == std::string::npos || eq == 0) throw UsageError("expected key=value, got '" + args[i] + "'");
        std::string k = args[i].substr(0, eq);
        if (kv.count(k)) throw UsageError("parameter '" + k + "' given twice");
        kv[k] = args[i].substr(eq + 1);
    }
    return kv;
}

void applyFaults(Cell& c, const Options& o, const Tech& tech) {
    if (!o.omit.empty()) {
        Layer l;
        if (!layerFromName(o.omit, &l)) throw UsageError("--omit: unknown layer '" + o.omit + "'");
        c.on(l) = Region();
    }
    if (!o.cut.empty()) {
        double v[4];
        char comma;
        std::istringstream in(o.cut);
        if (!(in >> v[0] >> comma >> v[1] >> comma >> v[2] >> comma >> v[3]))
            throw UsageError("--cut expects X1,Y1,X2,Y2 in um, got '" + o.cut + "'");
        Coord g = tech.rules.grid();
        Region window(Rect(snapToGrid(v[0], g), snapToGrid(v[1], g), snapToGrid(v[2], g), snapToGrid(v[3], g)));
        for (auto& s : c.shapes) s = s - window;
    }
}

void ensureDir(const std::string& dir) {
    if (dir.empty()) throw UsageError("--out DIR is required");
    struct stat st;
    if (stat(dir.c_str(), &st) != 0 && mkdir(dir.c_str(), 0777) != 0) throw TechError("cannot create '" + dir + "'");
}

void writeViews(const Cell& cell, const Tech& tech, const std::string& dir) {
    Library lib;
    lib.name = cell.name;
    lib.cells.push_back(std::make_shared<Cell>(cell));
    for (auto& w : {makeGdsWriter(tech.layers), makeMagWriter(tech.layers)})
        w->write(lib, dir + "/" + cell.name + "." + w->extension());
}

void printParams(const PCell& pc, const Tech& tech) {
    std::cout << pc.kind() << " parameters (default):\n";
    for (auto& s : pc.defaults(tech)) {
        std::cout << "  " << s.name << " = " << s.value;
        if (!s.choices.empty()) {
            std::cout << "  {";
            for (size_t i = 0; i < s.choices.size(); ++i) std::cout << (i ? "|" : "") << s.choices[i];
            std::cout << "}";
        }
        std::cout << "  " << s.doc << "\n";
    }
}

std::unique_ptr<PCell> pcellOrThrow(const std::string& kind) {
    auto pc = makePCell(kind);
    if (!pc) throw UsageError("unknown PCell kind '" + kind + "' (kinds: fet tap guard_ring via_stack)");
    return pc;
}

Tech loadTech(const Options& o) { return Tech::load(o.rules, o.tmpl, o.layers); }

int cmdPcell(const Options& o) {
    if (o.positional.empty()) throw UsageError("pcell needs a KIND");
    auto pc = pcellOrThrow(o.positional[0]);
    Tech tech = loadTech(o);
    if (o.help) { printParams(*pc, tech); return 0; }
    Params p = pc->resolve(parseKeyValues(o.positional, 1), tech);
    ensureDir(o.out);
    Cell cell = pc->draw(p, tech, o.name.empty() ? pc->kind() : o.name);
    applyFaults(cell, o, tech);
    writeViews(cell, tech, o.out);
    std::cout << cell.name << ": " << pc->kind() << " " << p.describe() << "\n";
    return 0;
}

int cmdBatch(const Options& o) {
    if (o.positional.size() != 1) throw UsageError("batch needs one FILE");
    const std::string& file = o.positional[0];
    std::ifstream in(file);
    if (!in) throw TechError(file + ": cannot open");
    Tech tech = loadTech(o);
    // Every line is checked before anything is written, so a bad line leaves no partial output.
    struct Job { std::string name; std::unique_ptr<PCell> pc; Params p; };
    std::vector<Job> jobs;
    std::string line;
    int count = 0, lineNo = 0;
    while (std::getline(in, line)) {
        ++lineNo;
        std::istringstream ls(line);
        std::vector<std::string> words;
        for (std::string w; ls >> w;) words.push_back(w);
        if (words.empty() || words[0][0] == '#') continue;
        std::string where = file + ":" + std::to_string(lineNo) + ": ";
        if (words.size() < 2) throw TechError(where + "expected NAME KIND key=value ...");
        try {
            auto pc = pcellOrThrow(words[1]);
            Params p = pc->resolve(parseKeyValues(words, 2), tech);
            jobs.push_back({words[0], std::move(pc), p});
        } catch (const std::runtime_error& e) {
            throw TechError(where + e.what());
        }
    }
    ensureDir(o.out);
    double drawSeconds = 0, totalSeconds = 0;
    for (auto& job : jobs) {
        auto t0 = std::chrono::steady_clock::now();
        Cell cell = job.pc->draw(job.p, tech, job.name);
        auto t1 = std::chrono::steady_clock::now();
        writeViews(cell, tech, o.out);
        auto t2 = std::chrono::steady_clock::now();
        drawSeconds += std::chrono::duration<double>(t1 - t0).count();
        totalSeconds += std::chrono::duration<double>(t2 - t0).count();
        ++count;
    }
    std::printf("generated %d instances: %.3f ms per instance to draw, %.3f ms with writing (%.1f ms in all)\n", count,
                1e3 * drawSeconds / std::max(count, 1), 1e3 * totalSeconds / std::max(count, 1), 1e3 * totalSeconds);
    return 0;
}

std::string cellsDir(const Options& o) { return o.cells.empty() ? Tech::defaultDir() + "/../cells" : o.cells; }

std::string slurp(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw TechError(path + ": cannot open");
    std::stringstream ss;
    ss << in.rdbuf();
    return ss.str();
}

// The schematic of a library cell; a name without one in the cells folder is bad input.
CellSpec readCell(const std::string& name, const Tech& tech, const Options& o) {
    std::string path = cellsDir(o) + "/" + name + ".spice";
    if (!std::ifstream(path)) throw TechError(path + ": unknown cell name '" + name + "' (no schematic)");
    CellSpec spec = readSchematic(path, tech.tmpl.grid);
    if (spec.name != name) throw TechError(path + ": defines '" + spec.name + "', not '" + name + "'");
    return spec;
}

// Solve, save the solution, and draw the views from the saved file only.
Solution buildCell(const std::string& name, const Tech& tech, const Options& o, Cell* drawn = nullptr) {
    CellSpec spec = readCell(name, tech, o);
    SolveOptions so;
    so.rlimit = unsigned(o.rlimit);
    so.smt2Path = o.out + "/" + name + ".smt2";
    Solution old;
    if (!o.reuse.empty()) {
        std::ifstream in(o.reuse + "/" + name + ".json");
        if (in) {
            old = Solution::fromJson(slurp(o.reuse + "/" + name + ".json"), o.reuse + "/" + name + ".json");
            if (old.kind == "logic") so.reuse = &old;
        }
    }
    // Solver time is the CPU time of solving this cell (building the model, the scan and the tidy step):
    // writing the model as SMT-LIB2 and what the process around it does (reading, drawing, writing
    // views) are not the solver's.
    std::clock_t c0 = std::clock();
    Solution sol = solveCell(spec, tech, so);
    sol.seconds = double(std::clock() - c0) / CLOCKS_PER_SEC - sol.dumpSeconds;
    std::string jsonPath = o.out + "/" + name + ".json";
    writeFileAtomically(jsonPath, sol.toJson());
    if (sol.status == "unknown")
        throw LimitError(name + ": the solver's resource limit (--rlimit " + std::to_string(o.rlimit) +
                         " per call) stopped it before any width was proven; no layout written");
    if (sol.status == "unsat") {
        std::string core;
        for (auto& c : sol.core) core += " " + c;
        throw TechError(name + ": unsat (no layout narrower than " + std::to_string(sol.bound) +
                        " sites; rules in the unsat core:" + core + ")");
    }
    Solution saved = Solution::fromJson(slurp(jsonPath), jsonPath);
    Cell cell = drawCell(saved, tech);
    writeViews(cell, tech, o.out);
    if (drawn) *drawn = cell;
    return sol;
}

std::string describe(const Solution& s) {
    char buf[160];
    std::snprintf(buf, sizeof buf, "%-24s %3d sites  bound %3d  lower bound %3d  %-8s %7.3f s cpu", s.cell.c_str(), s.sites,
                  s.bound, s.lowerBound, s.status.c_str(), s.seconds);
    return buf;
}

int cmdCell(const Options& o) {
    if (o.positional.size() != 1) throw UsageError("cell needs one NAME");
    Tech tech = loadTech(o);
    readCell(o.positional[0], tech, o);
    ensureDir(o.out);
    std::cout << describe(buildCell(o.positional[0], tech, o)) << "\n";
    return 0;
}

std::vector<std::string> libraryCells(const Options& o) {
    std::vector<std::string> names;
    DIR* d = opendir(cellsDir(o).c_str());
    if (!d) throw TechError(cellsDir(o) + ": no such cells folder");
    while (dirent* e = readdir(d)) {
        std::string n = e->d_name;
        if (n.size() > 6 && n.compare(n.size() - 6, 6, ".spice") == 0) names.push_back(n.substr(0, n.size() - 6));
    }
    closedir(d);
    std::sort(names.begin(), names.end());
    return names;
}

// One process per cell (z3 contexts in threads of one process contend for its allocator); each child
// solves, saves and draws its cell, and reports through a pipe its line, its solver CPU time and the rules
// it read. The parent then draws every cell again from its saved JSON for the LEF.
int cmdLibrary(const Options& o) {
    Tech tech = loadTech(o);
    auto names = libraryCells(o);
    if (names.empty()) throw TechError(cellsDir(o) + ": no schematics (*.spice)");
    // Every schematic read before anything is written. The solves start costliest first (cells with a series
    // stack, whose routing is most of their search, then by stage count), so that with a few jobs the longest
    // one does not start last; each cell is solved on its own, whatever the order.
    std::vector<std::pair<bool, size_t>> cost;
    for (auto& n : names) {
        CellSpec spec = readCell(n, tech, o);
        bool series = std::any_of(spec.stages.begin(), spec.stages.end(), [](const Stage& st) {
            return (st.hasN && st.nS != kVgnd) || (st.hasP && st.pS != kVpwr);
        });
        cost.push_back({series, spec.stages.size()});
    }
    std::vector<size_t> order(names.size());
    std::iota(order.begin(), order.end(), size_t(0));
    std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) { return cost[a] > cost[b]; });
    ensureDir(o.out);
    struct Child { size_t cell; int fd; };
    std::map<pid_t, Child> running;
    std::vector<std::string> failures;
    std::vector<double> cpu(names.size(), 0);
    std::vector<unsigned long long> effort(names.size(), 0);
    std::set<std::string> rulesRead;
    size_t next = 0;
    int done = 0;
    auto t0 = std::chrono::steady_clock::now();
    auto start = [&](size_t i) {
        int fds[2];
        if (pipe(fds) != 0) throw TechError("library: cannot create a pipe");
        std::fflush(stdout);
        pid_t pid = fork();
        if (pid < 0) throw TechError("library: cannot fork");
        if (pid == 0) {
            close(fds[0]);
            std::string line;
            int rc = 0;
            try {
                Solution sol = buildCell(names[i], tech, o);
                line = describe(sol) + "\nsolver cpu: " + std::to_string(sol.seconds) + "\nsolver effort: " +
                       std::to_string(sol.effort) + "\nrules read:";
                for (auto& id : tech.rules.read()) line += " " + id;
            } catch (const std::exception& e) {
                line = names[i] + ": FAILED: " + e.what();
                rc = 1;
            }
            if (write(fds[1], line.data(), line.size()) < 0) rc = 1;
            close(fds[1]);
            _exit(rc);
        }
        close(fds[1]);
        running[pid] = {i, fds[0]};
    };
    while (next < names.size() || !running.empty()) {
        while (next < names.size() && int(running.size()) < o.jobs) start(order[next++]);
        int status = 0;
        pid_t pid = waitpid(-1, &status, 0);
        if (pid < 0) throw TechError("library: wait failed");
        auto it = running.find(pid);
        if (it == running.end()) continue;
        std::string line;
        char buf[4096];
        for (ssize_t n; (n = read(it->second.fd, buf, sizeof buf)) > 0;) line.append(buf, size_t(n));
        close(it->second.fd);
        size_t i = it->second.cell;
        running.erase(it);
        if (line.empty()) line = names[i] + ": FAILED: the solver process ended without a result";
        auto nl = line.find('\n');
        if (nl != std::string::npos) {
            std::istringstream rest(line.substr(nl + 1));
            std::string word;
            rest >> word >> word >> cpu[i] >> word >> word >> effort[i] >> word >> word;   // "solver cpu: S" "solver effort: N" "rules read:"
            for (std::string id; rest >> id;) rulesRead.insert(id);
            line.resize(nl);
        }
        if (!WIFEXITED(status) || WEXITSTATUS(status) != 0) failures.push_back(line);
        std::printf("[%2d/%zu] %s\n", ++done, names.size(), line.c_str());
        std::fflush(stdout);
    }
    double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    size_t slowest = 0;
    double total = 0;
    std::ostringstream times;   // run-dependent: kept out of the solutions so that builds are byte-identical
    times << "cell\tcpu_s\teffort\n";
    for (size_t i = 0; i < names.size(); ++i) {
        times << names[i] << "\t" << cpu[i] << "\t" << effort[i] << "\n";
        total += cpu[i];
        if (cpu[i] > cpu[slowest]) slowest = i;
    }
    writeFileAtomically(o.out + "/solve_times.tsv", times.str());
    std::printf("library: %zu cells, %zu failed; solver cpu time %.2f s in all, slowest %s %.2f s; wall %.2f s with %d jobs\n",
                names.size(), failures.size(), total, names[slowest].c_str(), cpu[slowest], wall, o.jobs);
    if (!failures.empty()) return 1;
    Library lib;
    lib.name = kLibraryName;
    for (auto& n : names)
        lib.cells.push_back(std::make_shared<Cell>(drawCell(Solution::fromJson(slurp(o.out + "/" + n + ".json"), o.out + "/" + n + ".json"), tech)));
    std::string lef = o.out + "/" + kLibraryName + ".lef";
    makeLefWriter(tech.tmpl)->write(lib, lef);
    // The rules any part of the generator read: a rule outside this list cannot change the library.
    rulesRead.insert(tech.rules.read().begin(), tech.rules.read().end());
    std::string ids;
    for (auto& id : rulesRead) ids += id + "\n";
    writeFileAtomically(o.out + "/rules_read.txt", ids);
    std::printf("library: wrote %s\n", lef.c_str());
    std::string maglef = o.out + "/maglef";
    ensureDir(maglef);
    makeMaglefWriter(tech.layers)->write(lib, maglef + "/" + lib.cells.back()->name + ".mag");
    std::printf("library: wrote %zu abstract views into %s\n", lib.cells.size(), maglef.c_str());
    return 0;
}

// Each FILE.gds holds the cell named like the file (or --name, with one file).
int cmdCheck(const Options& o) {
    if (o.positional.empty()) throw UsageError("check needs FILE.gds ...");
    if (!o.name.empty() && o.positional.size() != 1) throw UsageError("check: --name goes with one FILE.gds");
    Tech tech = loadTech(o);
    size_t total = 0;
    for (auto& path : o.positional) {
        std::string name = o.name;
        if (name.empty()) {
            name = path.substr(path.find_last_of('/') + 1);
            if (name.size() < 5 || name.compare(name.size() - 4, 4, ".gds") != 0) throw UsageError("check: '" + path + "' is not a .gds file");
            name.resize(name.size() - 4);
        }
        auto v = checkCell(cellFromGds(path, name, tech.layers), tech.rules);
        for (auto& x : v)
            std::printf("%s: %s on %s at (%s,%s)-(%s,%s): %s um < %s um\n", name.c_str(), x.rule.c_str(), layerName(x.layer),
                        fmtUm(x.where.x1).c_str(), fmtUm(x.where.y1).c_str(), fmtUm(x.where.x2).c_str(), fmtUm(x.where.y2).c_str(),
                        fmtUm(x.measured).c_str(), fmtUm(x.required).c_str());
        std::printf("%s: %zu rule violation(s) against %s\n", name.c_str(), v.size(), tech.rules.table().source().c_str());
        total += v.size();
    }
    return total ? 1 : 0;
}

int cmdDraw(const Options& o) {
    if (o.positional.size() != 1) throw UsageError("draw needs one SOLUTION.json");
    Tech tech = loadTech(o);
    Cell cell = drawCell(Solution::fromJson(slurp(o.positional[0]), o.positional[0]), tech);
    ensureDir(o.out);
    writeViews(cell, tech, o.out);
    return 0;
}

// z3's search walks large arrays of small objects; on transparent huge pages it runs 5-10 % faster with
// the very same steps (the layouts are byte for byte those without). glibc sets its heap up for them only
// from the GLIBC_TUNABLES of the process start, so a solving command starts itself again with them once
// (never when GLIBC_TUNABLES already names hugetlb, and nothing changes if the exec fails).
void solveOnHugePages(char** argv) {
    const char* had = std::getenv("GLIBC_TUNABLES");
    std::string tunables = had ? had : "";
    if (tunables.find("glibc.malloc.hugetlb") != std::string::npos) return;
    tunables += std::string(tunables.empty() ? "" : ":") +
                "glibc.malloc.hugetlb=1:glibc.malloc.trim_threshold=1073741824:glibc.malloc.top_pad=33554432";
    if (setenv("GLIBC_TUNABLES", tunables.c_str(), 1) != 0) return;
    execv("/proc/self/exe", argv);
    if (had) setenv("GLIBC_TUNABLES", had, 1); else unsetenv("GLIBC_TUNABLES");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) { std::cerr << kUsage; return kExitBadInput; }
    std::string cmd = argv[1];
    if (cmd == "cell" || cmd == "library") solveOnHugePages(argv);
    try {
        Options o = parseOptions(argc, argv, 2);
        if (cmd == "pcell") return cmdPcell(o);
        if (cmd == "batch") return cmdBatch(o);
        if (cmd == "cell") return cmdCell(o);
        if (cmd == "library") return cmdLibrary(o);
        if (cmd == "draw") return cmdDraw(o);
        if (cmd == "check") return cmdCheck(o);
        if (cmd == "--help" || cmd == "-h" || cmd == "help") { std::cout << kUsage; return 0; }
        throw UsageError("unknown command '" + cmd + "'");
    } catch (const PCellError& e) {
        std::cerr << "ifpac: error: " << e.what() << "\n";
        return kExitBadInput;
    } catch (const UsageError& e) {
        std::cerr << "ifpac: error: " << e.what() << " (ifpac --help for usage)\n";
        return kExitBadInput;
    } catch (const TechError& e) {
        std::cerr << "ifpac: error: " << e.what() << "\n";
        return kExitBadInput;
    } catch (const LimitError& e) {
        std::cerr << "ifpac: error: " << e.what() << "\n";
        return 1;
    } catch (const std::exception& e) {
        std::cerr << "ifpac: internal error: " << e.what() << "\n";
        return 1;
    }
}
