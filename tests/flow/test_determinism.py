#!/usr/bin/env python3
"""Determinism of the library build: the layouts must not depend on load, cores or -j.

  test_determinism.py --ifpac build/ifpac --reference build/cells --out build/determinism [--fault-json FILE]

Builds the whole library twice at the same time, into OUT/j1 (`ifpac library -j1`) and OUT/j16
(`taskset -c 0 ifpac library -j16`: sixteen solver threads fighting for one core, so every solve runs slowly
and at a different pace), and compares every file of both with the normal build (REFERENCE, `make cells`)
byte for byte: GDS, .mag, JSON, the library LEF and the SMT-LIB2 models. solve_times.tsv is compared by its
effort column alone (z3 resource units per cell, the same in every build: the widths check judges solver effort
on it); its CPU times are run-dependent. Every differing, missing or extra file is listed.
Fault control: a copy of the -j16 build with one byte of one GDS changed must be reported as different.
Limit: buf_16 solved with a resource budget far too small (--rlimit 1000) must stop with exit status 1, say
so, and draw no layout (never a different one).
Last line 'N passed, M failed'; exit 1 on a difference, 2 on bad input.
"""
import argparse
import json
import os
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(HERE)), "flow"))
from inputs import ArgumentParser, guard, need_dir, need_file  # noqa: E402

RUN_DEPENDENT = {"solve_times.tsv"}
MUST_HAVE = (".gds", ".mag", ".json", ".lef")


def files(d):
    return sorted(f for f in os.listdir(d) if os.path.isfile(os.path.join(d, f)) and f not in RUN_DEPENDENT)


def efforts(d):
    """{cell: z3 resource units} of a build's solve_times.tsv (columns cell, cpu_s, effort)."""
    rows = [l.split("\t") for l in open(os.path.join(d, "solve_times.tsv")).read().splitlines()[1:] if l.strip()]
    return {r[0]: int(r[2]) for r in rows}


def compare(a, b):
    """-> (compared file count, [differences])"""
    fa, fb = files(a), files(b)
    diff = ["only in %s: %s" % (os.path.basename(a), f) for f in sorted(set(fa) - set(fb))]
    diff += ["only in %s: %s" % (os.path.basename(b), f) for f in sorted(set(fb) - set(fa))]
    for f in sorted(set(fa) & set(fb)):
        x, y = open(os.path.join(a, f), "rb").read(), open(os.path.join(b, f), "rb").read()
        if x != y:
            at = next((i for i in range(min(len(x), len(y))) if x[i] != y[i]), min(len(x), len(y)))
            diff.append("%s differs from byte %d (%d vs %d bytes)" % (f, at, len(x), len(y)))
    return len(set(fa) & set(fb)), diff


def main():
    ap = ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--ifpac", required=True)
    ap.add_argument("--reference", required=True, help="the normal build (build/cells)")
    ap.add_argument("--out", required=True)
    ap.add_argument("--fault-json", help="append the fault-control row as a JSON line (for the fault gate)")
    a = ap.parse_args()
    need_file(a.ifpac)
    need_dir(a.reference)
    t0 = time.time()
    shutil.rmtree(a.out, ignore_errors=True)
    os.makedirs(a.out)
    runs = {"j1": [a.ifpac, "library", "-j1"], "j16": ["taskset", "-c", "0", a.ifpac, "library", "-j16"]}
    procs = {}
    for k, cmd in runs.items():
        procs[k] = subprocess.Popen(cmd + ["--out", os.path.join(a.out, k)], stdout=subprocess.PIPE,
                                    stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
    rows = []

    def check(name, ok, detail):
        rows.append(ok)
        print("%s  %-60s %s" % ("PASS" if ok else "FAIL", name, detail), flush=True)
    for k, p in procs.items():
        out = p.communicate()[0]
        last = [l for l in out.splitlines() if l.startswith("library:")]
        check("ifpac library %s built" % " ".join(runs[k][runs[k].index("library") + 1:]), p.returncode == 0,
              last[0] if last else out.strip()[-200:])
    dirs = {"reference": a.reference, "j1": os.path.join(a.out, "j1"), "j16": os.path.join(a.out, "j16")}
    if not all(os.path.isdir(d) for d in dirs.values()):
        check("every build written", False, "missing output")
    else:
        kinds = {e: sum(f.endswith(e) for f in files(dirs["reference"])) for e in MUST_HAVE}
        check("reference build holds every kind of view", all(kinds.values()),
              ", ".join("%d %s" % (n, e) for e, n in kinds.items()))
        for x, y in (("reference", "j1"), ("reference", "j16"), ("j1", "j16")):
            n, diff = compare(dirs[x], dirs[y])
            check("%s == %s byte for byte" % (x, y), n > 0 and not diff,
                  "%d files compared" % n + (": " + "; ".join(diff[:6]) + (" ... (+%d)" % (len(diff) - 6) if len(diff) > 6 else "")
                                             if diff else ""))
        eff = {k: efforts(d) for k, d in dirs.items()}
        differ = sorted(c for c in eff["reference"] if len({e.get(c) for e in eff.values()}) != 1)
        check("solver effort per cell (z3 resource units) the same in every build", eff["reference"] and not differ,
              "%d cells, %d units in all" % (len(eff["reference"]), sum(eff["reference"].values())) +
              (": differs for " + ", ".join(differ[:6]) if differ else ""))
        # fault control: one byte of one GDS changed in a copy of the -j16 build
        bad = os.path.join(a.out, "j16_damaged")
        shutil.copytree(dirs["j16"], bad)
        victim = os.path.join(bad, "ifpac_12t__buf_8.gds")
        data = bytearray(open(victim, "rb").read())
        data[len(data) // 2] ^= 0x01
        open(victim, "wb").write(bytes(data))
        _, pristine = compare(dirs["reference"], dirs["j16"])
        _, damaged = compare(dirs["reference"], bad)
        caught = any("ifpac_12t__buf_8.gds" in d for d in damaged)
        check("fault control: one byte of buf_8.gds flipped in a copy is reported", caught and not pristine,
              "; ".join(damaged) or "NOT CAUGHT")
        if a.fault_json:
            with open(a.fault_json, "a") as f:
                f.write(json.dumps(dict(fault="one byte of buf_8.gds changed in a rebuilt library",
                                        check="determinism: builds compared byte for byte", pristine_ok=not pristine,
                                        damaged_ok=not caught, detail="; ".join(damaged) or "not caught")) + "\n")
    lim = os.path.join(a.out, "limit")
    p = subprocess.run([a.ifpac, "cell", "ifpac_12t__buf_16", "--rlimit", "1000", "--out", lim], capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    drawn = [f for f in os.listdir(lim) if f.endswith((".gds", ".mag"))] if os.path.isdir(lim) else []
    check("resource limit hit: an error, no layout", p.returncode == 1 and "resource limit" in p.stderr and not drawn,
          "exit %d, %s%s" % (p.returncode, p.stderr.strip()[:120], "; drew " + " ".join(drawn) if drawn else ""))
    print("wall time %.1f s" % (time.time() - t0))
    print("%d passed, %d failed" % (sum(rows), len(rows) - sum(rows)))
    return 0 if all(rows) else 1


if __name__ == "__main__":
    guard(main)
