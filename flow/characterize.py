#!/usr/bin/env python3
"""Characterise the ifpac_12t library and write its Liberty views (and, with --reports, the timing reports).

  python3 flow/characterize.py [--corners NAME ...] [--jobs N] [--out views/lib] [--no-extract] [--reports]
                               [--check]

Corners: every corner of flow/charlib/common.py CORNERS by default (ours and the kit's main corners).
Steps: (1) Magic extraction of every cell's layout (build/cells/<cell>.mag) with parasitic C and extresist
R into build/char/<cell>/ (flow/charlib/extract.py); (2) per corner, one ngspice session per timed cell
(drivers and logic gates: per arc, one per input pin and sense, a .control loop over the 7x7 slew x load grid,
then the leakage in every input state; flow/charlib/bench.py) plus one session for the tie and physical cells, in a
process pool of --jobs (default nproc), OMP_NUM_THREADS=1; (3) the Liberty file
<out>/ifpac_12t__<corner>.lib and the raw results build/char/results/<corner>.json.  The Liberty header records
a digest of every input of the numbers (flow/charlib/provenance.py), taken before the extraction.
--check (make lib-check) writes into build/char/regen/ instead and requires each file to equal <out>'s byte for
byte (first differing line printed).
--reports (needs the results of every corner) additionally characterises the kit's hd cells of the same
kinds and drives at tt (their layouts extracted from the kit GDS in place, into build/char/kit/), the C-only netlists
of the biggest cells (extraction decision) and the step check, and writes reports/timing.md and
reports/char_extraction.md.
Progress: one line per finished ngspice session (wall and CPU seconds), then "corner <name>: <s> s wall, <s> s
ngspice cpu" per corner.  Exit 1 on any failure.
"""
import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from charlib import bench as B  # noqa: E402
from charlib import common as C  # noqa: E402
from charlib import extract as X  # noqa: E402
from charlib import liberty as LIB  # noqa: E402
from charlib import provenance as P  # noqa: E402
from inputs import ArgumentParser, guard, need_dir, write_atomic  # noqa: E402

RESULTS = os.path.join(C.CHAR_DIR, "results")
REGEN = os.path.join(C.CHAR_DIR, "regen")
PIN_CAP_POINT = (3, 3)        # grid point whose input charge gives the pin capacitance (see reports)


def do_extract(kit=False):
    if kit:
        cells = [C.cell_name(s, C.KIT) for s in C.kit_shorts(C.TIMED)]
        return X.extract(cells, kit=True, log=os.path.join(C.CHAR_DIR, "magic_kit.log"))
    cells = [C.cell_name(s) for s in C.all_cells()]
    skip = [C.cell_name(s) for s in C.PHYSICAL if not s.startswith("decap")]   # no devices: C only
    return X.extract(cells, log=os.path.join(C.CHAR_DIR, "magic.log"), rc_skip=skip)


def grid_task(short, corner, lib=C.LIBNAME, kind=None, tag="", tmax_div=None, slews_ns=None, loads_pf=None,
              trimmed=True, options=None):
    """bench.run_grid of one cell (every arc), each arc with its pin's capacitance (cin_rise_pf, cin_fall_pf) at
    PIN_CAP_POINT."""
    full = C.cell_name(short, lib)
    kit = lib != C.LIBNAME
    wd = os.path.join(X.out_dir(full, kit), corner + tag)
    r = B.run_grid(full, X.netlist(full, kind, kit), C.cell_info(short), corner, wd, slews_ns=slews_ns,
                   loads_pf=loads_pf, tmax_div=tmax_div, trimmed=trimmed, options=options)
    i, j = min(PIN_CAP_POINT[0], len(r["slews"]) - 1), min(PIN_CAP_POINT[1], len(r["loads"]) - 1)
    for a in r["arcs"]:
        a["cin_rise_pf"], a["cin_fall_pf"] = a["cin_rise"][i][j], a["cin_fall"][i][j]
    return r


def session_size(short, lib=C.LIBNAME, kind=None):
    """The size of a cell's netlist times its number of arcs (the grid is run once per arc)."""
    full = C.cell_name(short, lib)
    path = X.netlist(full, kind, lib != C.LIBNAME)
    return (os.path.getsize(path) if os.path.exists(path) else 0) * len(C.cell_info(short)["arcs"])


def static_task(corner, stats=None):
    cells = []
    for t, _, _ in C.TIES:
        cells.append(f"{t}_1")
    cells += list(C.PHYSICAL)
    spec = []
    for s in cells:
        full = C.cell_name(s)
        path = X.netlist(full, "RC" if os.path.exists(X.netlist(full, "RC")) else "C")
        spec.append((s, full, path))
    res = B.run_static(corner, spec, os.path.join(C.CHAR_DIR, "static", corner), stats)
    dio = [(s, C.cell_name(s), X.netlist(C.cell_name(s), "RC")) for s in C.DIODES]
    res.update(B.run_diode(corner, dio, os.path.join(C.CHAR_DIR, "static", corner)))
    return res


def characterise_corner(corner, jobs, lib=C.LIBNAME, kind=None, tag="", cells=None, static=True, progress=True):
    """Returns (results dict, errors, wall seconds). With progress, one line per finished session:
    "[k/n] <corner> <cell>: <wall> s wall, <cpu> s cpu"."""
    t0 = time.time()
    shorts = cells or [f"{k}_{n}" for k, n in C.TIMED]
    errs, timed, st, sst = [], {}, {}, {}
    n = len(shorts) + (1 if static else 0)
    label = corner + (f" {lib}" if lib != C.LIBNAME else "") + tag
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        # longest sessions first, so the pool does not end on one long tail: a session's time follows the size
        # of its netlist (devices and RC network; hvt and two-stage cells included) within a factor of 1.5, per arc
        order = sorted(shorts, key=lambda s: (-session_size(s, lib, kind), s))
        futs = {ex.submit(grid_task, s, corner, lib, kind, tag): s for s in order}
        if static:
            futs[ex.submit(static_task, corner, sst)] = None
        for k, f in enumerate(as_completed(futs), 1):
            s = futs[f]
            try:
                if s is None:
                    st = f.result()
                    w, cpu = sst["runtime_s"], sst["cpu_s"]
                else:
                    timed[s] = f.result()
                    w, cpu = timed[s]["runtime_s"], timed[s]["cpu_s"]
                if progress:
                    print(f"  [{k}/{n}] {label} {s or 'ties+physical'}: {w:.1f} s wall, {cpu:.1f} s cpu", flush=True)
            except (RuntimeError, ValueError, OSError) as e:
                errs.append(str(e))
                if progress:
                    print(f"  [{k}/{n}] {label} {s or 'ties+physical'}: FAILED", flush=True)
    timed = {s: timed[s] for s in shorts if s in timed}
    return (dict(corner=corner, lib=lib, cells=timed, static=st, static_cpu_s=sst.get("cpu_s", 0.0)), errs,
            time.time() - t0)


def cpu_sum(res):
    """CPU seconds of every ngspice session of one corner's results."""
    return sum(r["cpu_s"] for r in res["cells"].values()) + res.get("static_cpu_s", 0.0)


def save_results(res, name):
    os.makedirs(RESULTS, exist_ok=True)
    with open(os.path.join(RESULTS, name + ".json"), "w") as f:
        json.dump(res, f, indent=0, sort_keys=True)


def load_results(name):
    with open(os.path.join(RESULTS, name + ".json")) as f:
        return json.load(f)


def write_lib(res, outdir, inputs):
    """inputs: the corner's provenance entries (provenance.inputs)."""
    os.makedirs(outdir, exist_ok=True)
    path = os.path.join(outdir, f"{C.LIBNAME}__{res['corner']}.lib")
    write_atomic(path, LIB.library(res["corner"], res["cells"], res["static"], provenance=P.block(inputs)))
    return path


def same_lib(path, ref):
    """'' if the Liberty file `path` equals `ref` byte for byte, else where they first differ."""
    if not os.path.exists(ref):
        return f"{ref} missing"
    if open(ref, "rb").read() == open(path, "rb").read():
        return ""
    a, b = open(ref).read().splitlines(), open(path).read().splitlines()
    k = next((i for i, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
    return (f"first difference at line {k + 1}: committed {a[k] if k < len(a) else 'EOF'!r} vs regenerated "
            f"{b[k] if k < len(b) else 'EOF'!r}")


def main():
    ap = ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", nargs="*", default=list(C.CORNERS))
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--out", default=C.LIB_DIR)
    ap.add_argument("--no-extract", action="store_true", help="reuse build/char/ netlists")
    ap.add_argument("--reports", action="store_true")
    ap.add_argument("--reports-only", action="store_true",
                    help="rewrite the reports from the results of the last --reports run (no simulation)")
    ap.add_argument("--check", action="store_true",
                    help=f"write into {os.path.relpath(REGEN, C.ROOT)}/ and compare with --out byte for byte")
    a = ap.parse_args()
    for c in a.corners:
        if c not in C.CORNERS:
            ap.error(f"unknown corner {c} (known: {' '.join(C.CORNERS)})")
    need_dir(C.CELLS_DIR)
    if a.check:
        need_dir(a.out)
    errs = []
    t0 = time.time()
    if a.reports_only:
        from charlib import reports as R
        errs = R.make_all(a.jobs, characterise_corner, save_results, load_results, reuse=True)
        for x in errs:
            print("ERROR:", x, file=sys.stderr)
        return 1 if errs else 0
    inputs = P.inputs(a.corners)
    if not a.no_extract:
        e = do_extract()
        if a.reports:
            e += do_extract(kit=True)
        print(f"extraction: {time.time() - t0:.1f} s wall{'' if not e else ' FAILED'}", flush=True)
        if e:
            for x in e:
                print("ERROR:", x, file=sys.stderr)
            return 1
    walls = {}
    for c in a.corners:
        res, e, wall = characterise_corner(c, a.jobs)
        walls[c] = wall
        errs += e
        if not e:
            save_results(res, c)
            path = write_lib(res, REGEN if a.check else a.out, inputs[c])
            print(f"corner {c}: {wall:.1f} s wall, {cpu_sum(res):.1f} s ngspice cpu -> {path}", flush=True)
            if a.check:
                diff = same_lib(path, os.path.join(a.out, os.path.basename(path)))
                print(f"{'FAIL' if diff else 'PASS'} {c}: {os.path.basename(path)} in {a.out} equals the regenerated "
                      f"file" + (f": {diff}" if diff else ""), flush=True)
                if diff:
                    errs.append(f"{c}: committed Liberty differs from the regenerated one")
        else:
            print(f"corner {c}: {wall:.1f} s wall FAILED", flush=True)
    if a.reports and not errs:
        from charlib import reports as R
        errs += R.make_all(a.jobs, characterise_corner, save_results, load_results)
    for x in errs:
        print("ERROR:", x, file=sys.stderr)
    print(f"characterize: {len(a.corners)} corner(s) in {time.time() - t0:.1f} s: {'FAIL' if errs else 'OK'}")
    return 1 if errs else 0


if __name__ == "__main__":
    guard(main)
