#!/usr/bin/env python3
"""z3 against OR-Tools CP-SAT on result quality and time, from the same cell model (`make solver-comparison`).

For every logic cell of the library (cells/) and every stress case (tests/cases/stress/, larger drivers and
longer chains that are not library cells), each solver solves the whole problem on its own:

  z3     `ifpac cell NAME` with IFPAC_TRACE=1 (the generator as `make` runs it): the width scan from one
         site below the model-independent bound (the first satisfiable width is optimal, the ones below are
         proven unsat), then the tidy step (the secondary objective, li1 length of the net routes, pushed
         with the discrete choices of the scan held, to a quarter site, under its own resource budget).
         The run's JSON must equal the one `make` wrote to build/cells byte for byte (library cells).
  CP-SAT the SMT-LIB2 model that z3 run dumped, translated term by term (cpsat_crosscheck.Translator):
         phase 1 minimises `sites` (at least the same model-independent bound z3 starts from); phase 2
         holds `sites` at phase 1's width and minimises the same secondary objective (`objective.li1`, the
         term the generator dumps after the model) over the whole model, discrete choices free.

CP-SAT's final layout (every declared variable) is handed back to the generator (`ifpac cell --reuse`):
z3 must accept it in its own model ("reused", else the cell fails), and the generator extracts and draws
it like its own, so both layouts are measured the same way: li1 length (the objective term, evaluated by
CP-SAT on z3's assignment too), contact cuts (licon in the drawn GDS), pin access (mcon windows on the pin
grid that the pin's li1 holds, as the model's pin rule states it), and the shapes that differ.

Limits are deterministic (z3: --rlimit resource units per call; CP-SAT: deterministic time per phase, a
fixed seed); the times reported are wall seconds, which depend on the machine and its load.
Exit status 1 if the solvers disagree on a width both proved, z3's layout fails in CP-SAT, CP-SAT's in z3,
a z3 rerun differs from build/cells, or a secondary figure cannot be computed.

Usage: solver_comparison.py --ifpac build/ifpac --reference build/cells --out build/solver_comparison
         [--stress tests/cases/stress] [--cells NAME,...] [--jobs N] [--workers 1] [--md FILE] [--plot PNG]"""
from __future__ import annotations

import glob
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed

from ortools.sat.python import cp_model

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "flow"))
sys.path.insert(0, HERE)
from inputs import ArgumentParser, InputError, guard, need_dir, need_file, read_json, read_rules, read_template, write_atomic  # noqa: E402
from cpsat_crosscheck import MAX_SITES, ModelError, Translator, parse  # noqa: E402

OBJECTIVE = "objective.li1"
DET_WIDTH = 300.0      # CP-SAT deterministic time, phase 1 (width)
DET_LI1 = 60.0         # CP-SAT deterministic time, phase 2 (li1 length at that width)
DET_CHECK = 30.0       # CP-SAT deterministic time to evaluate z3's layout (every variable fixed)
SEED = 1
TRACE = re.compile(r"^(?P<cell>\S+): (?P<what>width (?P<k>\d+): (?P<r>sat|unsat|unknown)|tidy: (?P<tidy>\w+)) at [\d.]+ s "
                   r"\(since the solve began (?P<t>[\d.]+) s; reach \d+, \d+ assertions, rlimit count (?P<rl>\d+)\)$")
LICON = (66, 44)       # tech/sky130.layers: licon1


# ---------------------------------------------------------------------------------------------- z3
def run_z3(ifpac, name, cells_dir, out, rlimit):
    """The generator on one cell, traced: status, width, bound, the time of each call."""
    cmd = [ifpac, "cell", name, "--cells", cells_dir, "--out", out] + (["--rlimit", str(rlimit)] if rlimit else [])
    t0 = time.time()
    p = subprocess.run(cmd, env=dict(os.environ, IFPAC_TRACE="1"), capture_output=True, text=True)
    wall = time.time() - t0
    calls = []
    for line in p.stderr.splitlines():
        m = TRACE.match(line)
        if m:
            calls.append(m.groupdict())
    jpath = os.path.join(out, name + ".json")
    if not os.path.isfile(jpath):
        raise RuntimeError(f"{name}: z3 run wrote no JSON (exit {p.returncode}): {p.stderr.strip()[-300:]}")
    sol = read_json(jpath)
    widths = [c for c in calls if c["k"]]
    sat = [c for c in widths if c["r"] == "sat"]
    tidy = [c for c in calls if c["tidy"]]
    first = float(sat[0]["t"]) if sat else None
    r = dict(status=sol["status"], sites=sol["sites"] if sol["status"] in ("optimal", "feasible") else None,
             bound=sol["bound"], lower_bound=sol["lower_bound"], first=first,
             proof=first if sol["status"] == "optimal" else None,
             end=float(tidy[-1]["t"]) if tidy else (float(widths[-1]["t"]) if widths else None),
             tidy=sol["tidy"], rlimit_count=int(calls[-1]["rl"]) if calls else None, wall=wall,
             calls=len(widths), unknown=sum(c["r"] == "unknown" for c in widths), rc=p.returncode)
    return r, sol


# ---------------------------------------------------------------------------------------------- CP-SAT
class Progress(cp_model.CpSolverSolutionCallback):
    """Wall time of the first and of every improving solution."""

    def __init__(self):
        super().__init__()
        self.times = []

    def on_solution_callback(self):
        self.times.append((self.WallTime(), self.ObjectiveValue()))


def cpsat(model, workers, det, objective, extra=(), hints=None, fix=False):
    m = model.clone()
    for c in extra:
        m.Add(c)
    if hints:
        for var, v in hints:
            m.AddHint(var, v)
    if objective is not None:
        m.Minimize(objective)
    s = cp_model.CpSolver()
    s.parameters.num_workers = workers
    s.parameters.max_deterministic_time = det
    s.parameters.random_seed = SEED
    s.parameters.fix_variables_to_their_hinted_value = fix
    cb = Progress()
    st = s.Solve(m, cb)
    return s, s.StatusName(st), cb.times


def translate(smt2):
    tr = Translator()
    sites = tr.load(parse(open(smt2).read()))
    if OBJECTIVE not in tr.ints:
        raise ModelError(f"no '{OBJECTIVE}' (the generator dumps it after the model)")
    return tr, sites


def run_cpsat(tr, sites, lower_bound, workers, z3_assignment, z3_sites):
    out = {}
    m = tr.m
    obj = tr.ints[OBJECTIVE]
    sidx, oidx = sites.Index(), obj.Index()
    decl = {n: v for n, v in list(tr.ints.items()) + list(tr.bools.items()) if n != OBJECTIVE and n not in tr.asserted}

    def fixed(mm):
        for name, v in z3_assignment.items():
            if name in tr.ints:
                yield mm.GetIntVarFromProtoIndex(tr.ints[name].Index()), int(v)
            elif name in tr.bools:
                yield mm.GetBoolVarFromProtoIndex(tr.bools[name].Index()), bool(v)

    # z3's layout in the translated model, every variable held: accepted, and its li1 length.
    if z3_assignment:
        mm = m.clone()
        s, st, _ = cpsat(mm, 1, DET_CHECK, None, hints=list(fixed(mm)), fix=True)
        out["z3_layout"] = st
        out["z3_li1"] = s.Value(mm.GetIntVarFromProtoIndex(oidx)) if st in ("OPTIMAL", "FEASIBLE") else None
        # The tidy step's own problem: li1 with z3's discrete choices (every Boolean) and width held, the
        # coordinates free. Its optimum says whether the tidy step reached it.
        if out["z3_li1"] is not None:
            mm = m.clone()
            held = [(v, val) for v, val in fixed(mm) if isinstance(val, bool)]
            s, st, _ = cpsat(mm, workers, DET_LI1, mm.GetIntVarFromProtoIndex(oidx),
                             extra=[mm.GetIntVarFromProtoIndex(sidx) == z3_sites] + [v == int(val) for v, val in held],
                             hints=[(v, val) for v, val in fixed(mm)])
            out["tidy_opt"] = int(s.ObjectiveValue()) if st == "OPTIMAL" else None
            out["tidy_opt_status"] = st
    # Phase 1: the narrowest width.
    mm = m.clone()
    sv = mm.GetIntVarFromProtoIndex(sidx)
    t0 = time.time()
    s, st, times = cpsat(mm, workers, DET_WIDTH, sv, extra=[sv >= lower_bound])
    out.update(width_status=st, width_wall=time.time() - t0, width_det=s.ResponseProto().deterministic_time,
               first=times[0][0] if times else None, first_sites=int(times[0][1]) if times else None)
    if st in ("OPTIMAL", "FEASIBLE"):
        out["sites"] = int(s.ObjectiveValue())
        out["bound"] = int(-(-s.BestObjectiveBound() // 1))
        out["proof"] = s.WallTime() if st == "OPTIMAL" else None
        hint = [(v.Index(), name in tr.bools, s.Value(v)) for name, v in decl.items()]
    else:
        out.update(sites=None, bound=lower_bound if st == "UNKNOWN" else None, proof=None)
        if st == "INFEASIBLE":
            out["bound"] = MAX_SITES + 1
            out["proof"] = s.WallTime()
        return out, None
    # Phase 2: the same secondary objective at that width, from phase 1's layout.
    mm = m.clone()
    sv, ov = mm.GetIntVarFromProtoIndex(sidx), mm.GetIntVarFromProtoIndex(oidx)
    hint = [(mm.GetBoolVarFromProtoIndex(i) if isbool else mm.GetIntVarFromProtoIndex(i), val) for i, isbool, val in hint]
    s, st, times = cpsat(mm, workers, DET_LI1, ov, extra=[sv == out["sites"]], hints=hint)
    out.update(li1_status=st, li1_first=times[0][0] if times else None,
               li1_proof=s.WallTime() if st == "OPTIMAL" else None, li1_det=s.ResponseProto().deterministic_time)
    if st not in ("OPTIMAL", "FEASIBLE"):
        return out, None
    out["li1"] = int(s.Value(ov))
    out["li1_bound"] = int(-(-s.BestObjectiveBound() // 1))
    assignment = {}
    for name, v in decl.items():
        val = s.Value(mm.GetIntVarFromProtoIndex(v.Index())) if name in tr.ints else s.BooleanValue(
            mm.GetBoolVarFromProtoIndex(v.Index()))
        assignment[name] = bool(val) if name in tr.bools else int(val)
    return out, assignment


# ---------------------------------------------------------------------------------------------- figures
def licon_cuts(gds):
    import gdstk
    lib = gdstk.read_gds(gds)
    n = 0
    for c in lib.top_level():
        n += sum(1 for p in c.polygons if (p.layer, p.datatype) == LICON)
    return n


def pin_access(sol, tech):
    """Mcon windows on the pin grid (li1 column x met1 track) that a pin's li1 holds (one li1 shape encloses
    the window with ct.4) clear of the rails (m1.2, m1.4): the pin rule of the model (buildPins), counted
    over every position instead of one. Returns (total, {pin: count}, z3's chosen windows all counted)."""
    t, r = tech
    g = t["grid"]
    step = lambda um: int(-(-round(um / g * 1e6) // 1000000))          # ceil to grid steps, as the model
    nm = round(g * 1000)
    ct1, ct4, m12, m14 = step(r["ct.1"]), step(r["ct.4"]), step(r["m1.2"]), step(r["m1.4"])
    pitch, m1p, rail, height = step(t["li1_pin_pitch"]), step(t["met1_pitch"]), step(t["rail_width"]) // 2, step(t["row_height"])
    shapes = [[v // nm for v in s["rect"]] for s in sol["shapes"] if s["layer"] == "li1"]
    nets = [s["net"] for s in sol["shapes"] if s["layer"] == "li1"]
    per, ok = {}, True
    for pin in sol["pins"]:
        mine = [b for b, n in zip(shapes, nets) if n == pin]
        held = set()
        for k in range(sol["width"] // (pitch * nm) + 1):
            for m in range(height // m1p + 1):
                wx, wy = pitch // 2 - ct1 // 2 + k * pitch, m1p // 2 - ct1 // 2 + m * m1p
                if not (wy - m14 >= rail + m12 and wy + ct1 + m14 + rail + m12 <= height):
                    continue
                e = (wx - ct4, wy - ct4, wx + ct1 + ct4, wy + ct1 + ct4)
                if any(b[0] <= e[0] and b[1] <= e[1] and e[2] <= b[2] and e[3] <= b[3] for b in mine):
                    held.add((wx, wy))
        per[pin] = len(held)
        for w in sol["pin_windows"]:
            if w["net"] == pin and (w["rect"][0] // nm, w["rect"][1] // nm) not in held:
                ok = False
    return sum(per.values()), per, ok


def shape_key(s):
    return (s["layer"], s["net"], tuple(s["rect"]))


def shape_diff(a, b):
    from collections import Counter
    ca, cb = Counter(map(shape_key, a["shapes"])), Counter(map(shape_key, b["shapes"]))
    return sum((ca - cb).values()), sum((cb - ca).values()), len(a["shapes"])


# ---------------------------------------------------------------------------------------------- one cell
def compare_cell(job):
    sys.setrecursionlimit(max(sys.getrecursionlimit(), 50000))
    name, cells_dir, kind, a = job["name"], job["cells"], job["kind"], job["args"]
    base = os.path.join(a["out"], name)
    z3dir, indir, cpdir = (os.path.join(base, d) for d in ("z3", "cpsat_in", "cpsat"))
    for d in (z3dir, indir, cpdir):
        shutil.rmtree(d, ignore_errors=True)
        os.makedirs(d)
    res = dict(cell=name, kind=kind, problems=[])
    z3r, z3sol = run_z3(a["ifpac"], name, cells_dir, z3dir, a["rlimit"])
    res["z3"] = z3r
    if kind == "library" and a["reference"]:
        ref = os.path.join(a["reference"], name + ".json")
        if open(ref, "rb").read() != open(os.path.join(z3dir, name + ".json"), "rb").read():
            res["problems"].append("z3 rerun differs from " + ref)
    t0 = time.time()
    tr, sites = translate(os.path.join(z3dir, name + ".smt2"))
    res["translate"] = time.time() - t0
    res["size"] = dict(vars=len(tr.ints) + len(tr.bools), aux=tr.n_aux, constraints=len(tr.m.Proto().constraints))
    z3_has_layout = z3r["sites"] is not None
    cp, assignment = run_cpsat(tr, sites, z3sol["lower_bound"], a["workers"], z3sol["assignment"] if z3_has_layout else None,
                               z3r["sites"])
    res["cpsat"] = cp
    tech = (read_template(os.path.join(ROOT, "tech", "ifpac_12t.template")),)
    tech = (tech[0], read_rules(os.path.join(ROOT, "tech", "sky130_12t.rules"), tech[0]["grid"]))
    if z3_has_layout:
        if cp.get("z3_layout") not in ("OPTIMAL", "FEASIBLE"):
            res["problems"].append(f"z3's layout in CP-SAT: {cp.get('z3_layout')}")
        total, per, ok = pin_access(z3sol, tech)
        res["z3"].update(li1=cp.get("z3_li1"), cuts=licon_cuts(os.path.join(z3dir, name + ".gds")), pins=total, pins_per=per)
        if not ok:
            res["problems"].append("z3's pin window is not among the counted pin positions")
    if assignment is not None:
        # CP-SAT's layout back into the generator: z3 checks it in its own model, extracts and draws it.
        mine = dict(z3sol)
        mine.update(sites=cp["sites"], bound=cp["bound"], status="optimal" if cp["proof"] is not None else "feasible",
                    assignment=assignment)
        write_atomic(os.path.join(indir, name + ".json"), json.dumps(mine))
        p = subprocess.run([a["ifpac"], "cell", name, "--cells", cells_dir, "--out", cpdir, "--reuse", indir] +
                           (["--rlimit", str(a["rlimit"])] if a["rlimit"] else []), capture_output=True, text=True)
        cpath = os.path.join(cpdir, name + ".json")
        csol = read_json(cpath) if os.path.isfile(cpath) else None
        if p.returncode or csol is None or csol["tidy"] != "reused" or csol["sites"] != cp["sites"]:
            res["problems"].append("z3 does not accept CP-SAT's layout" + (f" (exit {p.returncode})" if p.returncode else ""))
        else:
            total, per, ok = pin_access(csol, tech)
            cp.update(cuts=licon_cuts(os.path.join(cpdir, name + ".gds")), pins=total, pins_per=per, z3_accepts=True)
            if not ok:
                res["problems"].append("CP-SAT's pin window is not among the counted pin positions")
            if z3_has_layout:
                only_z3, only_cp, n = shape_diff(z3sol, csol)
                diffvars = sum(1 for k, v in z3sol["assignment"].items() if k in assignment and int(assignment[k]) != int(v))
                res["diff"] = dict(only_z3=only_z3, only_cp=only_cp, shapes=n, vars=diffvars,
                                   common_vars=sum(1 for k in z3sol["assignment"] if k in assignment))
    # The one disagreement that is an error: both proved an optimum width and they differ.
    if z3r["status"] == "optimal" and cp.get("proof") is not None and cp["sites"] != z3r["sites"]:
        res["problems"].append(f"optimum width: z3 {z3r['sites']}, CP-SAT {cp['sites']}")
    # li1 at one width: the whole model's optimum <= the optimum with z3's choices held <= z3's layout.
    if z3_has_layout and cp.get("sites") == z3r["sites"]:
        full = cp.get("li1") if cp.get("li1_proof") is not None else None
        held, z3li = cp.get("tidy_opt"), cp.get("z3_li1")
        chain = [v for v in (full, held, z3li) if v is not None]
        if chain != sorted(chain):
            res["problems"].append(f"li1 out of order: whole-model optimum {full}, with z3's choices held {held}, z3's {z3li}")
        if full is not None and z3li is not None and full > z3li:
            res["problems"].append(f"CP-SAT's proven li1 optimum {full} above z3's layout ({z3li})")
    # Each solver's proven bound may not exceed the other's layout.
    if z3r["sites"] is not None and cp.get("bound") is not None and cp["bound"] > z3r["sites"]:
        res["problems"].append(f"CP-SAT's bound {cp['bound']} above z3's layout ({z3r['sites']} sites)")
    if cp.get("sites") is not None and z3r["bound"] > cp["sites"] and z3r["status"] != "unknown":
        res["problems"].append(f"z3's bound {z3r['bound']} above CP-SAT's layout ({cp['sites']} sites)")
    return res


# ---------------------------------------------------------------------------------------------- report
def fs(v, nd=2):
    return "-" if v is None else f"{v:.{nd}f}"


def um(steps, grid):
    return "-" if steps is None else f"{steps * grid:.3f}"


def width_cell(r, who):
    x = r[who]
    if x.get("sites") is None:
        return f"none (bound {x.get('bound')})"
    proven = x.get("proof") is not None
    return f"{x['sites']}" if proven else f"{x['sites']} (bound {x['bound']})"


def verdict(r):
    z, c = r["z3"], r["cpsat"]
    if r["problems"]:
        return "FAIL"
    if z["sites"] is None or c.get("sites") is None:
        return "one solver without a layout"
    if z["proof"] is None and c.get("proof") is None:
        return "same width, neither proven" if z["sites"] == c["sites"] else "widths differ, neither proven"
    if z["proof"] is None or c.get("proof") is None:
        who, other = ("CP-SAT", "z3") if z["proof"] is None else ("z3", "CP-SAT")
        rel = "same width" if z["sites"] == c["sites"] else f"{other}'s layout wider"
        return f"only {who} proved ({rel})"
    return "agree"


def layout_cell(r):
    d = r.get("diff")
    if not d:
        return "-"
    if d["only_z3"] == 0 and d["only_cp"] == 0:
        return "identical"
    return f"{d['only_z3']}/{d['shapes']} shapes, {d['vars']}/{d['common_vars']} vars"


def li1_cell(r, grid):
    z, c = r["z3"].get("li1"), r["cpsat"].get("li1")
    if z is None or c is None:
        return "-"
    return "equal" if z == c else ("CP-SAT shorter" if c < z else "z3 shorter")


def table(rows, grid):
    L = ["| cell | sites z3 | sites CP-SAT | z3 first / proof (s) | CP-SAT first / proof (s) | li1 um z3 | li1 um, z3's "
         "choices held | li1 um CP-SAT (proof s) | li1 | cuts z3 / CP-SAT | pin access z3 / CP-SAT | layouts | result |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        z, c = r["z3"], r["cpsat"]
        li1c = um(c.get("li1"), grid)
        if c.get("li1") is not None:
            li1c += f" ({fs(c.get('li1_proof'))})" if c.get("li1_proof") is not None else f" (bound {um(c.get('li1_bound'), grid)})"
        L.append(f"| {r['cell']} | {width_cell(r, 'z3')} | {width_cell(r, 'cpsat')} | {fs(z['first'])} / {fs(z['proof'])} | "
                 f"{fs(c.get('first'))} / {fs(c.get('proof'))} | {um(z.get('li1'), grid)} | {um(c.get('tidy_opt'), grid)} | {li1c} | {li1_cell(r, grid)} | "
                 f"{z.get('cuts', '-')} / {c.get('cuts', '-')} | {z.get('pins', '-')} / {c.get('pins', '-')} | {layout_cell(r)} | "
                 f"{verdict(r)} |")
    return L


def totals(rows):
    s = lambda xs: sum(x for x in xs if x is not None)
    z, c = [r["z3"] for r in rows], [r["cpsat"] for r in rows]
    li = [(r["z3"].get("li1"), r["cpsat"].get("li1")) for r in rows if r["z3"].get("li1") is not None and r["cpsat"].get("li1") is not None]
    return dict(
        n=len(rows), agree=sum(verdict(r) == "agree" for r in rows),
        z3_first=s(x["first"] for x in z), z3_proof=s(x["proof"] for x in z), z3_end=s(x["end"] for x in z),
        z3_proved=sum(x["proof"] is not None for x in z),
        cp_first=s(x.get("first") for x in c), cp_proof=s(x.get("proof") for x in c),
        cp_proved=sum(x.get("proof") is not None for x in c),
        cp_li1=s(x.get("li1_proof") for x in c), cp_li1_proved=sum(x.get("li1_proof") is not None for x in c),
        translate=s(r["translate"] for r in rows),
        tidy_reached=sum(r["z3"].get("li1") is not None and r["z3"].get("li1") == r["cpsat"].get("tidy_opt") for r in rows),
        tidy_solved=sum(r["cpsat"].get("tidy_opt") is not None for r in rows),
        li_equal=sum(a == b for a, b in li), li_cp_shorter=sum(b < a for a, b in li), li_z3_shorter=sum(a < b for a, b in li),
        li_z3=sum(a for a, _ in li), li_cp=sum(b for _, b in li), li_n=len(li),
        cuts_equal=sum(r["z3"].get("cuts") == r["cpsat"].get("cuts") for r in rows if "cuts" in r["cpsat"]),
        cuts_z3=sum(r["z3"].get("cuts", 0) for r in rows if "cuts" in r["cpsat"]),
        cuts_cp=sum(r["cpsat"].get("cuts", 0) for r in rows if "cuts" in r["cpsat"]),
        pins_equal=sum(r["z3"].get("pins") == r["cpsat"].get("pins") for r in rows if "pins" in r["cpsat"]),
        pins_z3=sum(r["z3"].get("pins", 0) for r in rows if "pins" in r["cpsat"]),
        pins_cp=sum(r["cpsat"].get("pins", 0) for r in rows if "pins" in r["cpsat"]),
        identical=sum(layout_cell(r) == "identical" for r in rows), compared=sum(1 for r in rows if r.get("diff")),
        tidy_limited=sum(r["z3"]["tidy"] == "limited" for r in rows))


def stress_table(rows, lib_by_name):
    L = ["| case | devices W n / p (um) | z3: sites (bound), status | z3 first / proof / end (s) | z3 rlimit count | "
         "CP-SAT: sites (bound), phase 1 | CP-SAT first / proof (s) | CP-SAT det. time | model vars / CP-SAT constraints |",
         "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        z, c = r["z3"], r["cpsat"]
        zs = f"{z['sites'] if z['sites'] is not None else 'none'} ({z['bound']}), {z['status']}"
        if z["unknown"]:
            zs += f", {z['unknown']} width(s) stopped by the resource limit"
        cs = f"{c.get('sites') if c.get('sites') is not None else 'none'} ({c.get('bound')}), {c['width_status']}"
        L.append(f"| {r['cell']}{' (library)' if r['kind'] == 'library' else ''} | {r.get('devices', '-')} | {zs} | "
                 f"{fs(z['first'])} / {fs(z['proof'])} / {fs(z['end'])} | {z['rlimit_count']} | {cs} | "
                 f"{fs(c.get('first'))} / {fs(c.get('proof'))} | {fs(c.get('width_det'), 1)} | "
                 f"{r['size']['vars']} / {r['size']['constraints']} |")
    return L


def devices(path):
    wn = wp = 0.0
    for line in open(path):
        w = line.split()
        if w and w[0][0] in "XxMm" and len(w) >= 6:
            width = next(float(x[2:]) for x in w if x.lower().startswith("w="))
            if "pfet" in w[5]:
                wp += width
            else:
                wn += width
    return f"{wn:.3f} / {wp:.3f}"


def xof(r):
    return min(x for x in (r["z3"]["sites"], r["cpsat"].get("sites"), r["z3"]["bound"]) if x is not None)


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(12, 4.8))
    for ax, key, title in ((axes[0], "proof", "time to a proven optimum width"), (axes[1], "first", "time to a first layout")):
        for who, mk, col in (("z3", "o", "tab:blue"), ("cpsat", "s", "tab:red")):
            for kind, fill in (("library", True), ("stress", False)):
                pts = [(xof(r), r[who].get(key)) for r in rows if r["kind"] == kind]
                done = [(x, y) for x, y in pts if y is not None]
                lab = f"{'z3' if who == 'z3' else 'CP-SAT'} {kind}"
                if done:
                    ax.scatter(*zip(*done), marker=mk, facecolors=col if fill else "none", edgecolors=col, label=lab)
            # not proven within the limit: drawn at the top
            miss = [r for r in rows if r[who].get(key) is None]
            if miss:
                top = max([r[w].get(key) or 0 for r in rows for w in ("z3", "cpsat")] + [1]) * 2
                ax.scatter([xof(r) for r in miss], [top] * len(miss), marker="x", color=col,
                           label=f"{'z3' if who == 'z3' else 'CP-SAT'}: not within its limit")
        for r in rows:
            if r["kind"] == "stress":
                ys = [r[w].get(key) for w in ("z3", "cpsat") if r[w].get(key) is not None]
                if ys:
                    ax.annotate(r["cell"].split("__")[-1], (xof(r), max(ys)), fontsize=6, xytext=(3, 3), textcoords="offset points")
        ax.set_yscale("log")
        ax.set_xlabel("cell width (sites; the narrower solver's layout)")
        ax.set_ylabel("wall seconds")
        ax.set_title(title)
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=110)


def main():
    ap = ArgumentParser(description=__doc__)
    ap.add_argument("--ifpac", required=True)
    ap.add_argument("--reference", help="build/cells: each library cell's z3 rerun must equal it byte for byte")
    ap.add_argument("--library", default=os.path.join(ROOT, "cells"))
    ap.add_argument("--stress", default=os.path.join(ROOT, "tests", "cases", "stress"))
    ap.add_argument("--out", required=True)
    ap.add_argument("--cells", help="comma-separated names (default: every logic cell and every stress case)")
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--workers", type=int, default=1, help="CP-SAT workers (1: deterministic, like z3 single-threaded)")
    ap.add_argument("--rlimit", type=int, default=0, help="z3 resource units per call (default: the generator's)")
    ap.add_argument("--md")
    ap.add_argument("--plot")
    ap.add_argument("--json", help="every measured figure, for later plots")
    a = ap.parse_args()
    need_file(a.ifpac, "generator")
    need_dir(a.library, "schematics folder")
    need_dir(a.stress, "stress cases folder")
    if a.reference:
        need_dir(a.reference, "reference build")
    os.makedirs(a.out, exist_ok=True)
    jobs = []
    for kind, d in (("library", a.library), ("stress", a.stress)):
        for sp in sorted(glob.glob(os.path.join(d, "*.spice"))):
            name = os.path.basename(sp)[:-6]
            if a.cells and name not in a.cells.split(","):
                continue
            text = open(sp).read()
            if kind == "library" and not re.search(r"^\s*[XM]", text, re.M | re.I):
                continue
            base = name.split("__")[-1]
            if base.startswith(("tap", "fill", "diode")):
                continue          # not the cell model: the tap's width is a closed form, a filler's its name,
                                  # the antenna diode has a junction model of its own (no transistors)
            jobs.append(dict(name=name, cells=d, kind=kind, devices=devices(sp)))
    if a.cells:
        missing = set(a.cells.split(",")) - {j["name"] for j in jobs}
        if missing:
            raise InputError(",".join(sorted(missing)), "unknown cell name (no schematic in the library or the stress set)")
    args = dict(ifpac=os.path.abspath(a.ifpac), out=os.path.abspath(a.out), reference=a.reference, workers=a.workers,
                rlimit=a.rlimit)
    # The stress cases first: they take longest.
    jobs.sort(key=lambda j: j["kind"] != "stress")
    print(f"solver_comparison: {len(jobs)} cells ({sum(j['kind'] == 'stress' for j in jobs)} stress cases), {a.jobs} at a time, "
          f"CP-SAT {a.workers} worker(s), deterministic limits {DET_WIDTH:g} + {DET_LI1:g}", flush=True)
    results, t0 = [], time.time()
    with ProcessPoolExecutor(a.jobs) as ex:
        futs = {ex.submit(compare_cell, dict(j, args=args)): j for j in jobs}
        for f in as_completed(futs):
            j = futs[f]
            try:
                r = f.result()
            except ModelError as e:
                raise InputError(os.path.join(a.out, j["name"], "z3", j["name"] + ".smt2"), str(e), e.line)
            r["devices"] = j["devices"]
            results.append(r)
            z, c = r["z3"], r["cpsat"]
            print(f"[{len(results):3}/{len(jobs)}] {r['cell']:26} z3 {width_cell(r, 'z3'):>14} first {fs(z['first']):>7} "
                  f"proof {fs(z['proof']):>7} | CP-SAT {width_cell(r, 'cpsat'):>14} first {fs(c.get('first')):>7} "
                  f"proof {fs(c.get('proof')):>7} li1 {li1_cell(r, 1):>14} | {verdict(r)}"
                  + ("".join("\n      " + p for p in r["problems"])), flush=True)
    results.sort(key=lambda r: (r["kind"] != "library", r["cell"]))
    lib = [r for r in results if r["kind"] == "library"]
    stress = [r for r in results if r["kind"] == "stress"]
    failed = [r for r in results if r["problems"]]
    grid = read_template(os.path.join(ROOT, "tech", "ifpac_12t.template"))["grid"]
    if a.json:
        write_atomic(a.json, json.dumps(results, indent=1, default=str))
    if a.plot:
        plot(results, a.plot)
    T = totals(lib) if lib else None
    if a.md:
        md(a, lib, stress, T, grid, failed)
    if T:
        print(f"solver_comparison: {T['n']} library cells: widths agree (both proven) on {T['agree']}; "
              f"z3 first {T['z3_first']:.1f} s, proof {T['z3_proof']:.1f} s ({T['z3_proved']} proven); "
              f"CP-SAT first {T['cp_first']:.1f} s, proof {T['cp_proof']:.1f} s ({T['cp_proved']} proven); "
              f"li1 equal {T['li_equal']}, CP-SAT shorter {T['li_cp_shorter']}, z3 shorter {T['li_z3_shorter']}; "
              f"identical layouts {T['identical']}/{T['compared']}")
    print(f"solver_comparison: {len(results)} cells in {time.time() - t0:.0f} s wall; {len(failed)} with problems")
    return 1 if failed else 0


def md(a, lib, stress, T, grid, failed):
    by = {r["cell"]: r for r in lib}
    L = ["# z3 against CP-SAT: result quality and time", "",
         "`make solver-comparison` (`tests/flow/solver_comparison.py`). Every logic cell of the library and every stress "
         "case (`tests/cases/stress/`) is solved by both solvers from the same model: z3 as the generator runs it "
         "(`ifpac cell`, traced), CP-SAT on the SMT-LIB2 model that run dumped, translated term by term "
         "(`tests/flow/cpsat_crosscheck.py`). Each solver finds the narrowest width and proves it on its own, then "
         "minimises the model's secondary objective at that width. CP-SAT's final layout goes back into the generator "
         "(`ifpac cell --reuse`): z3 accepts it in its own model, extracts and draws it, so both layouts are measured "
         "the same way. The times are wall seconds of this run (machine- and load-dependent; this report is written "
         "only by its own target). The widths, bounds and quality figures do not depend on time: every limit is deterministic.", ""]
    L += ["## Settings", "",
          f"- z3 {z3_version()}: the generator's settings, `--rlimit` {a.rlimit or 'default (40000000)'} resource units per solver "
          "call, tidy budget 600000 units, `arith.solver` 2 (legacy simplex), one thread, one process per cell. "
          "Width scan upward from one site below the model-independent bound; then the tidy step (li1 length, the "
          "discrete choices of the scan held, exponential then binary search to a quarter site).",
          f"- OR-Tools CP-SAT {ortools_version()}: {a.workers} worker(s), random seed {SEED}; phase 1 minimises `sites` "
          f"(`sites` >= the same model-independent bound z3's scan starts from, `sites` <= {MAX_SITES}) within "
          f"{DET_WIDTH:g} deterministic seconds; phase 2 holds the width and minimises `objective.li1` over the whole model "
          f"(discrete choices free), hinted with phase 1's layout, within {DET_LI1:g} deterministic seconds. z3's layout is "
          f"checked in the translated model with every variable fixed ({DET_CHECK:g} deterministic seconds).",
          f"- {a.jobs} cells at a time on {os.cpu_count()} cores (each solver single-threaded"
          f"{'' if a.workers == 1 else '; CP-SAT with ' + str(a.workers) + ' workers'}).", ""]
    L += ["## Columns", "",
          "- **sites**: the optimum width in sites (0.46 um); `N (bound B)` when the solver found a layout of N sites but "
          "proved only that none narrower than B exists within its limit. The proven bound equals the width when it is "
          "proven.",
          "- **first / proof**: wall seconds from the start of the solve to the first layout found, and to the proof that "
          "its width is optimal (`-`: not proven within the limit). z3's clock starts before it builds its model (the trace "
          "of `IFPAC_TRACE=1`); its first layout is its proven one (the scan goes upward). CP-SAT's clock starts after "
          "the translation (the translation is z3-model parsing, not solving: "
          f"{T['translate']:.1f} s in all for the library) and includes its presolve." if T else "",
          "- **li1 um**: the secondary objective of the model (the tidy step's): the li1 length of the net routes "
          "(lower and upper trunk, riser, a supply gate's drop), the dumped term `objective.li1` evaluated on each "
          "solver's layout, in um. CP-SAT's is proven optimal at that width (its proof time in brackets) or shown with "
          "its proven bound. **li1**: which is shorter. **z3's choices held**: the optimum of the tidy step's own "
          "problem (the width and every Boolean of z3's layout held, the coordinates free), proven by CP-SAT: where z3's "
          "li1 is above it, the tidy step stopped early (its budget, or its quarter-site resolution); where it equals it "
          "but CP-SAT's is shorter, the difference comes from the discrete choices the tidy step does not revisit.",
          "- **cuts**: licon cuts in the drawn GDS (diffusion contact arrays and gate contacts). The model asks for "
          "full contact ranges as a constraint, so the count follows from the finger splits and the sharing.",
          "- **pin access**: positions on the pin grid (0.46 um li1 column x 0.34 um met1 track) where the pin's li1 "
          "holds an mcon with ct.4 clear of the rails (m1.2): the model's pin rule counted over every position, summed "
          "over the signal pins (a router's choices; not optimised by either solver).",
          "- **layouts**: `identical`, or how many of z3's shapes CP-SAT's layout does not have, and how many of the model's "
          "variables differ.",
          "- **result**: `agree` when both solvers proved the same optimum width and each accepts the other's layout; "
          "`FAIL` on any contradiction (listed below).", ""]
    if T:
        L += ["## Totals (library, logic cells)", "",
              "| | z3 | CP-SAT |", "|---|---|---|",
              f"| optimum width proven | {T['z3_proved']} of {T['n']} | {T['cp_proved']} of {T['n']} |",
              f"| time to first layout, sum (s) | {T['z3_first']:.1f} | {T['cp_first']:.1f} |",
              f"| time to proven width, sum (s) | {T['z3_proof']:.1f} | {T['cp_proof']:.1f} |",
              f"| secondary objective: z3 tidy end / CP-SAT li1 proofs, sum (s) | {T['z3_end']:.1f} (tidy {T['n'] - T['tidy_limited']} optimal, "
              f"{T['tidy_limited']} limited by its budget) | {T['cp_li1']:.1f} ({T['cp_li1_proved']} proven) |",
              f"| li1 length, sum (um) | {T['li_z3'] * grid:.3f} | {T['li_cp'] * grid:.3f} |",
              f"| z3's tidy at the optimum of its own problem (z3's discrete choices held) | {T['tidy_reached']} of "
              f"{T['tidy_solved']} | |",
              f"| licon cuts, sum | {T['cuts_z3']} | {T['cuts_cp']} |",
              f"| pin access positions, sum | {T['pins_z3']} | {T['pins_cp']} |", "",
              f"Both proved the same optimum width on **{T['agree']} of {T['n']}** cells. li1 length: equal on {T['li_equal']}, "
              f"shorter with CP-SAT on {T['li_cp_shorter']}, shorter with z3 on {T['li_z3_shorter']} (of {T['li_n']}). "
              f"Contact cuts equal on {T['cuts_equal']}, pin access equal on {T['pins_equal']}. Layouts identical on "
              f"{T['identical']} of {T['compared']}.", ""]
        L += ["## Per cell", ""] + table(lib, grid) + [""]
    if stress:
        L += ["## Stress set: how time grows with size", "",
              "Cases that are not library cells (`tests/cases/stress/`: x32 and x48 inverters and buffers, chains of three and "
              "four inverters), beside the library cells they grow from. A solver that ran into its limit shows the width it "
              "found and the bound it proved. The z3 rlimit count is its deterministic effort (resource units over every "
              "call); CP-SAT's is its deterministic time over phase 1.", ""]
        grow = [by[n] for n in ("ifpac_12t__inv_16", "ifpac_12t__buf_16", "ifpac_12t__clkbuf_24") if n in by]
        L += stress_table(grow + stress, by) + [""]
        L += ["Secondary figures on the stress cases:", ""] + table(stress, grid) + [""]
    if a.plot:
        L += [f"Plot (not committed): `{os.path.relpath(a.plot, ROOT)}`, time to a proven width and to a first layout "
              "against the cell width, both solvers, library (filled) and stress (open) cells; crosses at the top: not "
              "within the limit.", ""]
    if failed:
        L += ["## Problems", ""] + [f"- {r['cell']}: {p}" for r in failed for p in r["problems"]] + [""]
    write_atomic(a.md, "\n".join(L))


def z3_version():
    try:
        import z3
        return z3.get_version_string()
    except ImportError:
        return "?"


def ortools_version():
    import ortools
    return ortools.__version__


if __name__ == "__main__":
    guard(main)
