#!/usr/bin/env python3
"""Flow regression for the generated library cells (build/ifpac library --out build/cells).

Usage:
  test_cells.py --cells build/cells --schematics cells [--jobs N] [--keep DIR] [--kit KIT.gds]

The cell list is the schematics: every SCHEMATICS/ifpac_12t__*.spice.  Checks:
  0 inputs     per cell: NAME.gds / .mag / .json exist; JSON cell == NAME, status optimal,
               height 4080, width == sites * 460, kind (tap_1: tap, fill_*: fill, diode_*: diode, else logic); the GDS
               has ONE
               top structure named NAME whose prBoundary 235/4 is [0, 0, width, 4080].
  A assemble   flow/assemble.py writes ONE GDS: wrap_<cell> (tap | cell | tap), the abutment array
               ifpac_array and the negative control ctl_gap (tap | L | gap | L | tap).  The array is read back
               from the GDS (independently of the builder's metadata) and asserted: rows alternate N / FS
               (shared rails), every row is gapless from x = 0 and ends flush, every unordered pair of cells
               (A == B included) is adjacent left-right at least once in N rows AND in FS rows, every
               non-tap/filler instance lies within half the tap span of a tap of its row (12 um, or the widest
               cell where two of those abut; LU.2/LU.3 need < 15 um).
  1 wrappers   Magic drc(full) (one session, also holding the array and the control) and sky130A_mr.drc
               feol/beol/offgrid (one KLayout run, every top merged flat, markers attributed per top):
               0 errors for each wrapper.
  2 array      both decks 0 on ifpac_array; markers are mapped to the instances (row, orientation, cell)
               they touch.
    control    both decks report > 0 on ctl_gap (the DRC runs are not vacuous).
  3 LVS        Magic extraction of every cell (one session, flow/magic_extract.py), netgen with the kit's
               sky130A_setup.tcl against SCHEMATICS/NAME.spice for logic and diode cells: "Circuits match uniquely."
               and no property errors (.out text and -json 'properties'); tap/fill: no device in the
               extracted netlist, ports VGND VPWR VPB VNB present in the .ext, and for the tap VPB = VPWR
               and VNB = VGND electrically.  Control: inv_1's layout against another inverter's schematic
               must NOT pass.
    W per net  for every logic cell the extracted device W summed per net (gates on it; sources/drains on it;
               per model) equals the schematic's, and no layout net is missing from the schematic: a drain
               strip that lost its contacts is named with its W shortfall.
  4 kit XOR    flow/kit_xor.py, one KLayout run: no cell equal (diff, poly, li1, met1 XOR empty, both at
               the origin) to any cell of sky130_fd_sc_hd; controls: a kit cell against itself is "equal",
               a synthetic pair with the same bbox/area but different shapes is "different".
Prints a per-cell table, a check table with the wall time of each stage, the array diagnosis and
'N passed, M failed' (every cell x check and every array/control check counts); exit 1 on any failure.
"""
import argparse
import bisect
import glob
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
FLOW = os.path.join(ROOT, "flow")
sys.path.insert(0, FLOW)
import assemble  # noqa: E402
from continuity import ext_nets  # noqa: E402
from klayout_drc import ToolError, drc_many, read_rdb  # noqa: E402
from magic_drc import magic_drc  # noqa: E402
from inputs import ArgumentParser, InputError, guard, need_dir  # noqa: E402
from magic_extract import devices, extract, parse_spice, w_per_net  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from stagetable import Stage, print_table, run, short, timed  # noqa: E402

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
SETUP = os.path.join(PDK, "libs.tech", "netgen", "sky130A_setup.tcl")
KIT_GDS = os.path.join(PDK, "libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")
KIT_CONTROL = "sky130_fd_sc_hd__inv_1"
PREFIX = "ifpac_12t__"
ROW_H, SITE = 4080, 460
POWER = ["VGND", "VPWR", "VPB", "VNB"]
PY = sys.executable


def sn(name):
    return name[len(PREFIX):] if name.startswith(PREFIX) else name


def expected_kind(name):
    s = sn(name)
    return ("tap" if s.startswith("tap_") else "fill" if s.startswith("fill_") else "diode" if s.startswith("diode_")
            else "logic")


# ------------------------------------------------------------------------------------------------ inputs
def check_inputs(cells_dir, names):
    """{cell: {check: (ok, detail)}}, {cell: json}."""
    res, js = {}, {}
    for n in names:
        r = res.setdefault(n, {})
        miss = [e for e in (".gds", ".mag", ".json") if not os.path.isfile(os.path.join(cells_dir, n + e))]
        r["files"] = (not miss, "missing " + " ".join(miss) if miss else "")
        if miss:
            continue
        try:
            j = json.load(open(os.path.join(cells_dir, n + ".json")))
        except (OSError, ValueError) as e:
            r["json"] = (False, "unreadable: %s" % e); continue
        js[n] = j
        bad = []
        if j.get("cell") != n:
            bad.append("cell=%s" % j.get("cell"))
        if j.get("status") != "optimal":
            bad.append("status=%s" % j.get("status"))
        if j.get("height") != ROW_H:
            bad.append("height=%s" % j.get("height"))
        if not isinstance(j.get("sites"), int) or j.get("width") != j["sites"] * SITE:
            bad.append("width=%s sites=%s" % (j.get("width"), j.get("sites")))
        if j.get("kind") != expected_kind(n):
            bad.append("kind=%s (expected %s)" % (j.get("kind"), expected_kind(n)))
        named = re.match(r".*__(?:fill|decap)_(\d+)$", n)
        if named and j.get("sites") != int(named.group(1)):   # a filler or decap fills the width its name says
            bad.append("sites=%s, the name says %s" % (j.get("sites"), named.group(1)))
        r["json"] = (not bad, "; ".join(bad) or j.get("status"))
        try:
            lib = gdstk.read_gds(os.path.join(cells_dir, n + ".gds"), unit=1e-6)
            tops = lib.top_level()
            bad = []
            if len(tops) != 1 or tops[0].name != n:
                bad.append("top structures %s" % [t.name for t in tops])
            else:
                pb = [p.bounding_box() for p in tops[0].polygons if (p.layer, p.datatype) == assemble.PRB]
                want = ((0, 0), (j.get("width", -1), ROW_H))
                got = [tuple(tuple(int(round(v * 1000)) for v in q) for q in b) for b in pb]
                if got != [want]:
                    bad.append("prBoundary %s != %s nm" % (got, want))
            r["gds"] = (not bad, "; ".join(bad))
        except Exception as e:
            r["gds"] = (False, "unreadable: %s" % e)
    return res, js


# ------------------------------------------------------------------------------------------------ array
def verify_array(gds, top, names, kinds, lu_max):
    """Read the array back from the GDS; returns (checks [(name, ok, count, detail)], info)."""
    lib = gdstk.read_gds(gds, unit=1e-6)
    cell = {c.name: c for c in lib.cells}.get(top)
    if cell is None:
        return [("array top %s in the GDS" % top, False, "", "not found")], {}
    width = {}
    for c in lib.cells:
        pb = [p.bounding_box() for p in c.polygons if (p.layer, p.datatype) == assemble.PRB]
        if len(pb) == 1:
            width[c.name] = int(round(pb[0][1][0] * 1000))
    rows, bad_ref = {}, []
    for r in cell.references:
        nm_ = r.cell.name if isinstance(r.cell, gdstk.Cell) else r.cell
        x, y = (int(round(v * 1000)) for v in r.origin)
        if r.rotation or r.magnification != 1 or r.repetition.size > 1 or nm_ not in names:
            bad_ref.append(nm_); continue
        fs = bool(r.x_reflection)
        row, rem = divmod(y - (ROW_H if fs else 0), ROW_H)
        if rem:
            bad_ref.append("%s@y=%d" % (nm_, y)); continue
        rows.setdefault(row, []).append((x, nm_, "FS" if fs else "N"))
    checks = [("array instances: R0 or MX, unit magnification, on the row grid, known cells",
               not bad_ref and rows, sum(len(v) for v in rows.values()), short(bad_ref))]
    nrow = len(rows)
    bad_rows, widths = [], set()
    pairs = {"N": set(), "FS": set()}
    lu_bad, lu_max = [], 0
    for r in range(nrow):
        inst = sorted(rows.get(r, []))
        want = "N" if r % 2 == 0 else "FS"
        if not inst or any(o != want for _, _, o in inst):
            bad_rows.append("row %d: orientation / missing" % r); continue
        x = 0
        for xi, n, o in inst:
            if xi != x:
                bad_rows.append("row %d: %s at x=%d, expected %d" % (r, n, xi, x)); break
            x += width[n]
        widths.add(x)
        for (_, a, _), (_, b, _) in zip(inst, inst[1:]):
            pairs[want].add(frozenset((a, b)))
        taps = [(xi, xi + width[n]) for xi, n, _ in inst if kinds[n] == "tap"]
        starts = [t[0] for t in taps]
        for xi, n, _ in inst:
            if kinds[n] in ("tap", "fill"):
                continue
            a, b = xi, xi + width[n]
            pts = [a, b] + [(t0[1] + t1[0]) / 2 for t0, t1 in zip(taps, taps[1:]) if a <= (t0[1] + t1[0]) / 2 <= b]

            def dist(p):
                i = bisect.bisect_right(starts, p)
                return min([max(0, taps[j][0] - p, p - taps[j][1]) for j in (i - 1, i) if 0 <= j < len(taps)]
                           or [float("inf")])
            d = max(dist(p) for p in pts)
            lu_max = max(lu_max, d)
            if d > lu_max:
                lu_bad.append("row %d %s x=%d: %.2f um" % (r, sn(n), xi, d / 1000))
    checks.append(("rows 0..%d alternate N / FS (shared rails), gapless abutment from x=0" % (nrow - 1),
                   not bad_rows and nrow >= 2, nrow, short(bad_rows, 3)))
    checks.append(("all rows end flush", len(widths) == 1, "%.2f um" % (max(widths) / 1000) if widths else "",
                   "" if len(widths) == 1 else "row widths %s" % sorted(widths)))
    need = {frozenset(p) for p in itertools.combinations_with_replacement(names, 2)}
    for o in ("N", "FS"):
        miss = need - pairs[o]
        checks.append(("every unordered pair (A==B incl.) adjacent in %s rows" % o, not miss,
                       "%d/%d" % (len(need) - len(miss), len(need)),
                       short(sorted("|".join(sorted(sn(c) for c in p)) if len(p) == 2 else sn(next(iter(p))) * 1
                                    for p in miss))))
    checks.append(("every non-tap/filler instance <= %g um from a tap of its row (half the tap span)" % (lu_max / 1000), not lu_bad,
                   "max %.2f um" % (lu_max / 1000), short(lu_bad, 3)))
    count = {}
    for v in rows.values():
        for _, n, _ in v:
            count[n] = count.get(n, 0) + 1
    info = {"rows": nrow, "width": max(widths) if widths else 0, "height": nrow * ROW_H,
            "instances": sum(count.values()), "count": count, "rowmap": {r: sorted(v) for r, v in rows.items()},
            "width_of": width}
    return checks, info


def locate(info, x, y, kinds=None):
    """Instances (row, orient, cell, local x) whose outline (+0.2 um) holds the point (um, array frame)."""
    X, Y = int(round(x * 1000)), int(round(y * 1000))
    out = []
    for r in (Y // ROW_H - 1, Y // ROW_H, Y // ROW_H + 1):
        if not (r * ROW_H - 200 <= Y <= (r + 1) * ROW_H + 200):
            continue
        for xi, n, o in info["rowmap"].get(r, []):
            if xi - 200 <= X <= xi + info["width_of"][n] + 200:
                out.append((r, o, sn(n), X - xi))
    return out


def diagnose(markers, info):
    """markers: [(deck, rule, [(x, y) um])] -> one line per (deck, rule, cells touched, where), with a count
    and the first location: 'where' is the shared rail (VGND/VPWR) for markers on a row edge, else 'in row'."""
    groups = {}
    for deck, rule, pts in markers:
        if not pts:
            groups.setdefault((deck, rule, "?", ""), []).append(None); continue
        x = sum(p[0] for p in pts) / len(pts)
        y = sum(p[1] for p in pts) / len(pts)
        loc = locate(info, x, y)
        ry = round(y * 1000 / ROW_H)
        where = ("across the shared %s rail" % ("VGND" if ry % 2 == 0 else "VPWR")
                 if abs(y * 1000 - ry * ROW_H) < 400 else "in a row")
        key = (deck, rule, " | ".join(sorted({c for _, _, c, _ in loc})), where)
        groups.setdefault(key, []).append((x, y, loc))
    merged = {}                 # same deck, cells and place: one line listing every rule
    for (deck, rule, cells, where), v in groups.items():
        m = re.search(r"\(([^()]+)\)\s*$", rule)
        merged.setdefault((deck, cells, where), []).append(("%s %d" % (m.group(1) if m else rule[:48], len(v)), v))
    lines = []
    for (deck, cells, where), rv in sorted(merged.items()):
        ex = rv[0][1][0]
        eg = "" if ex is None else "; first at (%.3f, %.3f) um: %s" % (
            ex[0], ex[1], ", ".join("row %d %s %s @x=%.3f" % (r, o, c, lx / 1000) for r, o, c, lx in ex[2]))
        lines.append("%-7s {%s} %s: %s%s" % (deck, cells, where, ", ".join(sorted(r for r, _ in rv)), eg))
    return lines


# ------------------------------------------------------------------------------------------------ tasks
def task_magic(gds, tops):
    return magic_drc(gds=[gds], cells=tops, boxes=50)


def task_klayout(gds, tops, work, thr):
    kw = os.path.join(work, "kdrc")
    os.makedirs(kw, exist_ok=True)
    res = drc_many(["%s:%s" % (gds, t) for t in tops], kw, thr)
    items = list(read_rdb(os.path.join(kw, "IFP_DRC_TOP.lyrdb")))
    return res, items


def lvs_eval(outf, jsonf):
    """(ok, detail) from netgen's .out and .json."""
    txt = open(outf).read() if os.path.exists(outf) else ""
    final = [l.strip() for l in txt.splitlines() if l.startswith("Final result")]
    uniq = any("Circuits match uniquely" in l for l in final)
    prop_txt = "Property errors were found" in txt or "with property errors" in txt
    prop_js, top = None, {}
    try:
        js = json.load(open(jsonf))
        top = js[-1] if isinstance(js, list) and js else {}
        prop_js = bool(top.get("properties"))
    except (OSError, ValueError):
        pass
    ok = uniq and not prop_txt and prop_js is False
    why = []
    if not uniq:
        why.append(final[-1] if final else "no 'Final result' line")
    if prop_txt or prop_js:
        why.append("property errors: %s" % json.dumps(top.get("properties"))[:200])
    if prop_js is None:
        why.append("no netgen json")
    return ok, "; ".join(why) or "match uniquely, no property errors"


def netgen(lay, lcell, ref, rcell, out):
    p = run(["netgen", "-batch", "lvs", "%s %s" % (lay, lcell), "%s %s" % (ref, rcell), SETUP, out, "-json"],
            cwd=os.path.dirname(out))
    open(out + ".log", "w").write(p.stdout + p.stderr)
    return lvs_eval(out, os.path.splitext(out)[0] + ".json")


def task_lvs(cells_dir, schem_dir, names, kinds, work):
    sp, ext, lv = (os.path.join(work, d) for d in ("spice", "ext", "lvs"))
    os.makedirs(lv, exist_ok=True)
    paths, errs = extract(gds=[os.path.join(cells_dir, n + ".gds") for n in names], cells=names, spicedir=sp,
                          extdir=ext, log=os.path.join(work, "extract.log"))
    res, wres = {}, {}
    for n in names:
        if n not in paths:
            res[n] = (False, "not extracted: %s" % short([e for e in errs if e.startswith(n + ":")] or errs, 2))
            continue
        text = open(paths[n]).read()
        devs = devices(text, n)
        if kinds[n] in ("logic", "diode"):
            ok, why = netgen(paths[n], n, os.path.join(schem_dir, n + ".spice"), n, os.path.join(lv, n + ".out"))
            res[n] = (ok and len(devs) > 0, "%d dev; %s" % (len(devs), why))
            okw, badw, rows = w_per_net(text, n, os.path.join(schem_dir, n + ".spice"))
            wres[n] = (okw and len(rows) > 0, "; ".join(badw) or "%d net/model/role W sums equal" % len(rows))
            continue
        subs, _, _ = parse_spice(text)
        sports = subs.get(n, ([], []))[0]
        extf = os.path.join(ext, n + ".ext")
        eports = [l.split()[1].strip('"') for l in open(extf) if l.startswith("port ")] if os.path.exists(extf) else []
        find, parent, _ = ext_nets(extf) if os.path.exists(extf) else (None, {}, set())
        bad = []
        if devs:
            bad.append("%d devices" % len(devs))
        if sorted(set(eports)) != sorted(POWER):
            bad.append(".ext ports %s" % eports)
        if not set(sports) <= set(POWER) or not sports:
            bad.append("subckt ports %s" % sports)
        if kinds[n] == "tap":
            for a, b in (("VPB", "VPWR"), ("VNB", "VGND")):
                if a not in parent or b not in parent or find(a) != find(b):
                    bad.append("%s not tied to %s" % (a, b))
        elif set(sports) != set(POWER):
            bad.append("subckt ports %s" % sports)
        res[n] = (not bad, "; ".join(bad) or "0 dev, ports %s%s" % (" ".join(sports),
                                                                     " (VPB=VPWR, VNB=VGND)" if kinds[n] == "tap" else ""))
    # control: a logic cell's layout against another cell's schematic (renamed) must fail
    control = None
    invs = [n for n in names if sn(n).startswith("inv_") and n in paths]
    if len(invs) >= 2:
        a, b = invs[0], invs[1]
        ref = os.path.join(lv, "control_ref.spice")
        txt = open(os.path.join(schem_dir, b + ".spice")).read().replace(b, a)
        open(ref, "w").write(txt)
        ok, why = netgen(paths[a], a, ref, a, os.path.join(lv, "control.out"))
        control = (a, b, ok, why)
    return res, errs, control, wres


def task_xor(cells_dir, names, work):
    out = os.path.join(work, "kit_xor.json")
    p = run([PY, os.path.join(FLOW, "kit_xor.py"), "--kit", KIT_GDS, "--control", KIT_CONTROL, "-o", out]
            + [os.path.join(cells_dir, n + ".gds") for n in names])
    res = json.load(open(out)) if os.path.exists(out) else None
    return p.returncode, res, (p.stdout + p.stderr)[-1500:]


# ------------------------------------------------------------------------------------------------ main
def main():
    ap = ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells", required=True, help="dir with NAME.gds / .mag / .json")
    ap.add_argument("--schematics", required=True, help="dir with the hand-written NAME.spice")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--keep", help="keep scratch files in this dir")
    ap.add_argument("--kit", default=KIT_GDS)
    a = ap.parse_args()
    T0 = time.time()
    jobs = max(1, a.jobs)
    cells_dir, schem = os.path.abspath(need_dir(a.cells)), os.path.abspath(need_dir(a.schematics))
    work = os.path.abspath(a.keep) if a.keep else tempfile.mkdtemp(prefix="test_cells")
    os.makedirs(work, exist_ok=True)
    names = sorted(os.path.splitext(os.path.basename(f))[0] for f in glob.glob(os.path.join(schem, PREFIX + "*.spice")))
    if not names:
        raise InputError(schem, "no %s*.spice schematics" % PREFIX)
    kinds = {n: expected_kind(n) for n in names}
    S = {k: Stage(t) for k, t in [("inputs", "0 inputs"), ("assemble", "A assemble+readback"),
                                  ("wrap", "1 wrappers DRC"), ("array", "2 array DRC"), ("lvs", "3 LVS"),
                                  ("xor", "4 kit XOR")]}
    table = {n: {} for n in names}          # cell -> column -> (ok, detail)

    # 0 inputs
    t0 = time.time()
    inp, js = check_inputs(cells_dir, names)
    S["inputs"].span(t0, time.time())
    S["inputs"].check("schematics found", len(names) > 0, len(names))
    for n in names:
        ok = all(v[0] for v in inp[n].values()) and len(inp[n]) == 3
        table[n]["inputs"] = (ok, "; ".join(v[1] for v in inp[n].values() if not v[0] and v[1]))
    good = [n for n in names if table[n]["inputs"][0]]
    if len(good) != len(names):
        S["inputs"].check("all cells' inputs valid", False, "%d/%d" % (len(good), len(names)),
                          short(n for n in names if n not in good))
        return finish(S, table, names, js, T0, work, a.keep, [])
    S["inputs"].check("all cells' inputs valid (files, JSON, GDS top == name, prBoundary)", True, len(names))

    # A assemble + readback
    t0 = time.time()
    gds = os.path.join(work, "assembly.gds")
    meta, info = None, {}
    try:
        meta = assemble.build(cells_dir, gds, names=names, control=True)
    except Exception as e:
        S["assemble"].check("flow/assemble.py builds the assembly", False, "", repr(e))
    if meta:
        S["assemble"].check("flow/assemble.py builds %d wrappers + array + control in one GDS" % len(meta["wrappers"]),
                            len(meta["wrappers"]) == len(names), len(meta["wrappers"]))
        try:
            checks, info = verify_array(gds, assemble.ARRAY_TOP, names, kinds,
                                        round(meta["array"]["tap_span_um"] * 1000) / 2)
        except Exception as e:
            checks = [("array read back", False, "", repr(e))]
        for c in checks:
            S["assemble"].check(*c)
        if info:
            S["assemble"].notes.append(
                "array %s: %.2f x %.2f um, %d rows (N/FS pairs), %d instances (walk of %d cells over %d edges; "
                "taps %d, fillers %d)" % (assemble.ARRAY_TOP, info["width"] / 1000, info["height"] / 1000, info["rows"],
                                           info["instances"], meta["array"]["walk_len"], meta["array"]["walk_edges"],
                                           sum(v for k, v in info["count"].items() if kinds[k] == "tap"),
                                           sum(v for k, v in info["count"].items() if kinds[k] == "fill")))
    S["assemble"].span(t0, time.time())
    if not meta:
        return finish(S, table, names, js, T0, work, a.keep, [])
    wraps = {w["cell"]: w["top"] for w in meta["wrappers"]}
    tops = [wraps[n] for n in names] + [assemble.ARRAY_TOP, assemble.CONTROL_TOP]

    futs = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futs["klayout"] = pool.submit(timed, task_klayout, gds, tops, work, jobs)
        futs["magic"] = pool.submit(timed, task_magic, gds, tops)
        futs["lvs"] = pool.submit(timed, task_lvs, cells_dir, schem, names, kinds, work)
        futs["xor"] = pool.submit(timed, task_xor, cells_dir, names, work)
    T_tools = time.time()

    def get(key, stages):
        r, t0, t1 = futs[key].result()
        for s in stages:
            S[s].span(t0, t1)
        if isinstance(r, Exception):
            S[stages[0]].check("task %s crashed" % key, False, "", repr(r))
            return None
        return r

    # 1/2 DRC
    diag = []
    m = get("magic", ["wrap", "array"])
    k = get("klayout", ["wrap", "array"])
    mres, merr = m if m else ({}, ["magic task crashed"])
    kres, kitems = k if k else ({}, [])
    if merr:
        S["wrap"].check("Magic session ran without tool errors", False, "", short(merr, 2))
    for n in names:
        w = wraps[n]
        mr, kr = mres.get(w), kres.get(w)
        table[n]["magic"] = (mr is not None and mr["total"] == 0,
                             "no result" if mr is None else "%d: %s" % (mr["total"], short(mr["rules"])) if mr["total"] else "0")
        table[n]["klayout"] = (kr is not None and kr["total"] == 0,
                               "no result" if kr is None else "%d: %s" % (kr["total"], short(
                                   "%s %d" % x for x in kr["rules"].items())) if kr["total"] else "0")
    for deck, col in (("Magic drc(full)", "magic"), ("KLayout sky130A_mr", "klayout")):
        bad = [sn(n) for n in names if not table[n][col][0]]
        S["wrap"].check("%s: tap|cell|tap 0 errors" % deck, not bad, "%d/%d" % (len(names) - len(bad), len(names)), short(bad))
    unat = kres.get("_unattributed")
    S["wrap"].check("KLayout: every marker attributed to a top", not unat, unat["total"] if unat else 0,
                    short(unat["items"], 2) if unat else "")
    A, C = assemble.ARRAY_TOP, assemble.CONTROL_TOP
    ma, ka = mres.get(A), kres.get(A)
    S["array"].check("Magic drc(full) on %s: 0 errors" % A, ma is not None and ma["total"] == 0,
                     ma["total"] if ma else "-", short("%s %d" % x for x in ma["rules"].items()) if ma else "no result")
    S["array"].check("KLayout sky130A_mr on %s: 0 errors" % A, ka is not None and ka["total"] == 0,
                     ka["total"] if ka else "-", short("%s %d" % x for x in ka["rules"].items()) if ka else "no result")
    mc, kc = mres.get(C), kres.get(C)
    S["array"].check("control %s (one-site gap): Magic reports errors" % C, mc is not None and mc["total"] > 0,
                     mc["total"] if mc else "-", short(mc["rules"]) if mc else "no result")
    S["array"].check("control %s (one-site gap): KLayout reports errors" % C, kc is not None and kc["total"] > 0,
                     kc["total"] if kc else "-", short(kc["rules"]) if kc else "no result")
    if info and ((ma and ma["total"]) or (ka and ka["total"])):
        markers = [("KLayout", cat, pts) for cat, cell, pts in kitems if cell == A]
        for why, boxes in (ma or {}).get("boxes", {}).items():
            markers += [("Magic", why, [(b[0], b[1]), (b[2], b[3])]) for b in boxes]
        diag = diagnose(markers, info)
        if ma and ma["total"]:
            diag.append("(Magic boxes: at most 50 listed per rule)")

    # 3 LVS
    r = get("lvs", ["lvs"])
    if r:
        res, errs, control, wres = r
        for n in names:
            table[n]["lvs"] = res.get(n, (False, "no result"))
            if kinds[n] == "logic":
                table[n]["wnet"] = wres.get(n, (False, "no result"))
        for kind, what in (("logic", "netgen vs schematic: match uniquely, no property errors"),
                           ("diode", "antenna diode: netgen vs schematic (diode_pw2nd_05v5 area, perim), no property errors"),
                           ("tap", "tap: no devices, 4 power ports, VPB=VPWR and VNB=VGND"),
                           ("fill", "fill: no devices, ports VGND VPWR VPB VNB")):
            sel = [n for n in names if kinds[n] == kind]
            bad = [sn(n) for n in sel if not table[n]["lvs"][0]]
            S["lvs"].check(what, sel and not bad, "%d/%d" % (len(sel) - len(bad), len(sel)), short(bad))
        sel = [n for n in names if kinds[n] == "logic"]
        bad = ["%s: %s" % (sn(n), table[n]["wnet"][1]) for n in sel if not table[n]["wnet"][0]]
        S["lvs"].check("extracted device W per net (gate, source/drain; per model) = schematic", sel and not bad,
                       "%d/%d" % (len(sel) - len(bad), len(sel)), short(bad, 2))
        S["lvs"].check("Magic extraction without tool errors", not errs, len(errs), short(errs, 2))
        S["lvs"].check("control: %s layout vs %s schematic is NOT passed" % (sn(control[0]), sn(control[1]))
                       if control else "control ran", control is not None and not control[2], "",
                       control[3] if control else "")
    # 4 XOR
    r = get("xor", ["xor"])
    if r:
        rc, res, out = r
        if res is None:
            S["xor"].check("kit_xor.py ran", False, "rc=%s" % rc, out.strip().splitlines()[-1] if out.strip() else "")
        else:
            eq = {}
            for o, kc_ in res["equal"]:
                eq.setdefault(o, []).append(kc_)
            for n in names:
                table[n]["xor"] = (n not in eq, "== " + short(eq[n]) if n in eq else "no kit equal")
            S["xor"].check("no cell equal to a sky130_fd_sc_hd cell (XOR diff/poly/li1/met1)", not res["equal"],
                           "%d pairs" % res["pairs"], "%d of ours x %d kit cells; %d with equal bbox+area, %d XORs"
                           % (res["ours"], res["kit"], res["signature_equal"], res["xor_computed"]))
            S["xor"].check("all cells compared", res["ours"] == len(names) and res["kit"] > 400, res["ours"])
            c1 = res["controls"].get("kit_self", {})
            S["xor"].check("control: %s vs itself reports 'equal' (XOR computed)" % KIT_CONTROL,
                           c1.get("verdict") == "equal" and c1.get("xor_computed") == 1, c1.get("verdict"),
                           "shapes on %s/4 layers" % c1.get("layers_with_shapes"))
            c2 = res["controls"].get("synthetic_same_bbox_area", {})
            S["xor"].check("control: same bbox+area, different shapes reports 'different'",
                           c2.get("verdict") == "different" and c2.get("signature_equal") == 1, c2.get("verdict"))
            S["xor"].check("kit_xor.py exit 0", rc == 0, "rc=%s" % rc)
    S["wrap"].notes.append("stages 1 and 2 share one Magic session and one KLayout run (%d tops); stages 1-4 ran "
                           "concurrently on --jobs %d workers: %.2f s wall for all tool runs"
                           % (len(tops), jobs, T_tools - min(s.t0 for s in S.values() if s.t0)))
    return finish(S, table, names, js, T0, work, a.keep, diag)


COLS = [("inputs", "inputs"), ("magic", "Magic wrap"), ("klayout", "KLayout wrap"), ("lvs", "LVS"), ("wnet", "W per net"),
        ("xor", "kit XOR")]


def finish(S, table, names, js, T0, work, keep, diag):
    # per-cell table
    hdr = ["cell", "kind", "sites", "status"] + [t for _, t in COLS]
    rows = []
    for n in names:
        j = js.get(n, {})
        rows.append([sn(n), j.get("kind", "?"), str(j.get("sites", "?")), str(j.get("status", "?"))] +
                    [("ok" if table[n][c][0] else "FAIL") if c in table[n] else "-" for c, _ in COLS])
    w = [max(len(r[i]) for r in rows + [hdr]) for i in range(len(hdr))]
    fmt = "  ".join("%%-%ds" % x for x in w)
    print(fmt % tuple(hdr))
    print("-" * (sum(w) + 2 * len(w)))
    for r in rows:
        print(fmt % tuple(r))
    fails = [(sn(n), t, table[n][c][1]) for n in names for c, t in COLS if c in table[n] and not table[n][c][0]]
    if fails:
        print("\ncell failures:")
        for n, t, d in fails:
            print("  %-12s %-13s %s" % (n, t, d))
    lvsd = [(sn(n), table[n]["lvs"][1]) for n in names if "lvs" in table[n] and table[n]["lvs"][0]]
    # check table
    print()
    print_table(S.values(), 70)
    if diag:
        print("\narray DRC diagnosis (markers mapped to the instances they touch; local x in the cell's frame):")
        for l in diag:
            print("  " + l)
    if not keep:
        shutil.rmtree(work, ignore_errors=True)
    else:
        print("scratch files kept in %s" % work)
    cell_checks = [table[n][c][0] for n in names for c, _ in COLS if c in table[n]]
    glob_checks = [ok for s in S.values() for _, ok, _, _ in s.checks]
    npass = sum(cell_checks) + sum(glob_checks)
    nfail = len(cell_checks) + len(glob_checks) - npass
    print("total wall time %.2f s" % (time.time() - T0))
    print("%d passed, %d failed" % (npass, nfail))
    return 1 if nfail else 0


if __name__ == "__main__":
    guard(main)
