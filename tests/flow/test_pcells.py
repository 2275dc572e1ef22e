#!/usr/bin/env python3
"""Flow regression for the PCells (run by `make pcell-tests`).

Usage:
  test_pcells.py --ifpac build/ifpac --cases build/pcells [--jobs N] [--keep DIR]

Reads CASES/cases.json (written by tests/flow/pcell_cases.py) and checks, with the verified flow/ scripts:
  0 inputs       every case has its files; the FET sweep holds every value of every FET parameter (each type
                 with 1..16 fingers, every gate side x body tie, non-minimum gate lengths).
  1 magic_drc    Magic drc(full) on every good case alone, one Magic session: total 0 for each; a body=none
                 FET (no tie by request) alone shows only the rules of the tie it lacks (LU.2; LU.3 and
                 nwell.4 for a pfet) and inside a guard ring (NAME_ringed) total 0; the faulty copies are
                 flagged with their rule (a ring edge 0.05 um toward the gate contact: licon.14; one finger
                 past the latch-up edge: LU.2 / LU.3).
  2 klayout_drc  sky130A_mr.drc (feol, beol, offgrid) on all good cases merged, one run: 0 per cell,
                 0 unattributed.
  3 extract      Magic extraction of every FET case (sweep, latch-up edge, tests/fixtures/c-02-fet-ring):
                 model, L (exact on the 0.005 grid), exactly nf devices, each of W = w / nf and their sum
                 exactly the requested w.
  4 xor          Magic's GDS of each case's .mag (one Magic session, mag2gds.tcl) XOR our GDS on
                 diff tap poly licon1 li1 mcon met1 via met2 nwell (one KLayout run, xor.py --pairs): empty.
  5 continuity   continuity=true cases: BOT-TOP connected (exit 0); the continuity=false fault: exit 1.
  6 ring         ring=true cases closed (exit 0); the ring=false fault flagged broken (exit 1).
  7 bad_params   ifpac pcell with bad parameters: exit 2, stderr names the parameter (and the rule ID in
                 parentheses for rule-based limits), no file left in the --out dir.
  8 c-06         tests/fixtures/c-06-fet-w/cases.txt, each line alone through 'ifpac batch': either written
                 and extracted to exactly the requested total W, or exit 2 with one line naming w, nf and the
                 rule (x.1b) and nothing written; controls: a FET of w = 1.305 extracted is not 1.3, and
                 another refusal (l below poly.1a) does not pass for this one.
  9 timing       generation time (re-runs pcell_cases.py into a scratch dir) and the check wall time.
Every stage also asserts it is not vacuous (number of cases checked == number listed in cases.json, and
the tools see a planted fault). Independent tool runs go through one thread pool of --jobs workers.
Ends with 'N passed, M failed'; exit 1 if any check failed (a tool error counts as a failure).
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
FLOW = os.path.join(ROOT, "flow")
sys.path.insert(0, FLOW)
from inputs import ArgumentParser, guard, need_dir, need_file, read_json  # noqa: E402
from magic_drc import RC, magic_drc  # noqa: E402
from magic_extract import devices, extract  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from stagetable import Stage, print_table, run, short, timed  # noqa: E402

GRID = 0.005
N_SWEEP = 96
TIE_RULES = {"nfet_01v8": {"LU.2"}, "pfet_01v8": {"LU.3", "nwell.4"}, "pfet_01v8_hvt": {"LU.3", "nwell.4"}}
C06 = os.path.join(ROOT, "tests", "fixtures", "c-06-fet-w", "cases.txt")
XOR_LAYERS = "65/20,65/44,66/20,66/44,67/20,67/44,68/20,68/44,69/20,64/20"  # diff tap poly licon1 li1 mcon met1 via met2 nwell
PY = sys.executable

# (arguments to 'ifpac pcell', parameter names that must all appear, rule ID that must appear in
#  parentheses: a string = that ID, True = some rule ID, None = not a rule-based limit)
BAD_PARAMS = [
    ("fet w=0.3", ["w"], "difftap.2"),
    ("fet w=1 nf=3", ["w", "nf"], "difftap.2"),
    ("fet l=0.1", ["l"], "poly.1a"),
    ("fet nf=0", ["nf"], None),
    ("fet nf=65 w=40", ["nf"], None),
    ("fet type=nfet_05v0", ["type"], None),
    ("fet foo=1", ["foo"], None),
    ("fet w=abc", ["w"], None),
    ("fet l=0.1525", ["l"], "x.1b"),
    ("fet w=1.3 nf=3", ["w", "nf"], "x.1b"),
    ("fet type=pfet_01v8_hvt w=5.0 nf=7 body=ring", ["w", "nf"], "x.1b"),
    ("fet l=0.5 nf=38 w=15.96", ["w", "l", "nf", "body"], "LU.2"),
    ("fet type=pfet_01v8 l=0.5 nf=38 w=15.96", ["w", "l", "nf", "body"], "LU.3"),
    ("fet l=4 nf=20 w=800 body=ring", ["w", "l", "nf", "body"], "LU.2"),
    ("via_stack w=0.2", ["w"], True),
    ("guard_ring w=0.1", ["w"], True),
]
RULE_IN_PARENS = re.compile(r"\(([A-Za-z][A-Za-z0-9]*\.[0-9][0-9a-z.]*)\)")


# ------------------------------------------------------------------------------------------------ tasks
def task_magic_drc(gds):
    return magic_drc(gds=gds)


def task_klayout_drc(gds, work, thr):
    out = os.path.join(work, "kdrc.json")
    p = run([PY, os.path.join(FLOW, "klayout_drc.py"), "--thr", str(thr), "--keep", os.path.join(work, "kdrc"),
             "-o", out] + gds)
    res = json.load(open(out)) if os.path.exists(out) and p.returncode in (0, 1) else None
    return p.returncode, res, p.stderr[-2000:]


def task_extract(gds, cells, work):
    paths, errs = extract(gds=gds, cells=cells, spicedir=os.path.join(work, "spice"),
                          extdir=os.path.join(work, "ext"), log=os.path.join(work, "extract.log"))
    devs = {}
    for c, p in paths.items():
        try:
            devs[c] = devices(open(p).read(), c)
        except Exception as e:
            errs.append("%s: cannot parse %s: %s" % (c, p, e))
    return devs, errs


def task_xor(casedir, names, work, sanity):
    """mag2gds (one Magic session) then xor.py --pairs (one KLayout run)."""
    gdsdir = os.path.join(work, "magic_gds")
    os.makedirs(gdsdir, exist_ok=True)
    t0 = time.time()
    env = dict(os.environ, FLOW_MAGDIR=os.path.abspath(casedir), FLOW_CELLS=" ".join(names), FLOW_GDSDIR=gdsdir)
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", RC, os.path.join(FLOW, "mag2gds.tcl")],
                       env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, cwd=work)
    written = [l.split(None, 1)[1] for l in p.stdout.splitlines() if l.startswith("MAG2GDS_OK ")]
    merrs = [l for l in p.stdout.splitlines() if l.startswith("MAG2GDS_ERROR")]
    done = "MAG2GDS_DONE" in p.stdout
    t1 = time.time()
    pairs = os.path.join(work, "xor_pairs.txt")
    with open(pairs, "w") as f:
        for n in names:
            f.write("%s %s %s\n" % (os.path.join(gdsdir, n + ".gds"), os.path.abspath(os.path.join(casedir, n + ".gds")), n))
        a, b = sanity      # Magic's GDS of a good case vs our GDS of its faulty copy: must differ
        f.write("%s %s %s %s\n" % (os.path.join(gdsdir, a + ".gds"), os.path.abspath(os.path.join(casedir, b + ".gds")), a, b))
    q = run([PY, os.path.join(FLOW, "xor.py"), "--pairs", pairs, "--layers", XOR_LAYERS])
    return dict(written=written, magic_errors=merrs, magic_done=done, magic_rc=p.returncode,
                magic_stderr=p.stderr[-1500:], xor_rc=q.returncode, xor_out=q.stdout, xor_err=q.stderr[-1500:],
                t_magic=t1 - t0, t_xor=time.time() - t1)


def task_cont(casedir, name, src):
    """continuity.py on our GDS (src='gds') or on our .mag (src='mag')."""
    if src == "gds":
        cmd = [PY, os.path.join(FLOW, "continuity.py"), os.path.join(casedir, name + ".gds"), "BOT", "TOP"]
    else:
        cmd = [PY, os.path.join(FLOW, "continuity.py"), "--magdir", casedir, "--cell", name, "BOT", "TOP"]
    p = run(cmd)
    return p.returncode, (p.stdout + p.stderr).strip()


def task_ring(gds):
    """ring_check.py on one file (plain mode) or on many files in one KLayout run (RING_RESULT lines)."""
    p = run([PY, os.path.join(FLOW, "ring_check.py")] + gds)
    return p.returncode, (p.stdout + p.stderr).strip()


def task_bad(ifpac, args):
    d = tempfile.mkdtemp(prefix="ifpac_bad")
    try:
        p = run([ifpac, "pcell"] + args.split() + ["--out", d])
        left = []
        for r, ds, fs in os.walk(d):
            left += [os.path.relpath(os.path.join(r, x), d) for x in fs + ds]
        return p.returncode, p.stderr.strip(), left
    finally:
        shutil.rmtree(d, ignore_errors=True)


def task_c06(ifpac, work):
    """Each line of tests/fixtures/c-06-fet-w/cases.txt alone through 'ifpac batch' (a batch refuses every line
    if one is bad), then the control: a refusal of another kind (l below poly.1a). Lines written are
    extracted in one Magic session."""
    rows = []
    lines = [(n, l) for n, l in enumerate(open(C06), 1) if l.split() and not l.startswith("#")]
    lines.append((0, "control_l fet type=nfet_01v8 w=1.29 nf=3 l=0.1\n"))
    for n, line in lines:
        d = os.path.join(work, "c06", line.split()[0])
        os.makedirs(d, exist_ok=True)
        with open(os.path.join(d, "line.txt"), "w") as f:
            f.write(line)
        out = os.path.join(d, "out")
        p = run([ifpac, "batch", os.path.join(d, "line.txt"), "--out", out])
        left = sorted(os.listdir(out)) if os.path.isdir(out) else []
        words = line.split()
        rows.append(dict(name=words[0], line=n, params=dict(w.split("=", 1) for w in words[2:]), rc=p.returncode,
                         err=p.stderr.strip(), left=left, gds=os.path.join(out, words[0] + ".gds")))
    written = [r for r in rows if r["rc"] == 0 and r["line"]]
    devs, errs = {}, []
    if written:
        devs, errs = task_extract([r["gds"] for r in written], [r["name"] for r in written], os.path.join(work, "c06"))
    return rows, devs, errs


def split_refusal_problems(row):
    """Why a refusal of an off-grid split is not one: exit 2, one stderr line naming w and nf and the grid
    rule (x.1b), nothing written."""
    probs = []
    if row["rc"] != 2:
        probs.append("exit %s != 2" % row["rc"])
    if len(row["err"].splitlines()) != 1:
        probs.append("%d stderr lines" % len(row["err"].splitlines()))
    for p in ("w", "nf"):
        if not re.search(r"(?<![A-Za-z0-9_])%s\s*=" % p, row["err"]):
            probs.append("%s not named" % p)
    if "x.1b" not in RULE_IN_PARENS.findall(row["err"]):
        probs.append("rule (x.1b) not named")
    if row["left"]:
        probs.append("written: %s" % short(row["left"], 3))
    return probs


def task_gen(ifpac, work):
    out = os.path.join(work, "regen")
    t0 = time.time()
    p = run([PY, os.path.join(ROOT, "tests", "flow", "pcell_cases.py"), "--ifpac", ifpac, "--out", out])
    wall = time.time() - t0
    m = re.search(r"in ([0-9.]+) s wall", p.stdout)
    cj = os.path.join(out, "cases.json")
    return p.returncode, (float(m.group(1)) if m else None), wall, p.stdout.strip() + p.stderr.strip(), \
        (json.load(open(cj)) if os.path.exists(cj) else None)


# ------------------------------------------------------------------------------------------------ checks
def rule_ids(rules):
    """Rule IDs of Magic's messages: the text in their last parentheses, e.g. 'LU.2', 'licon.9 + psdm.5a'."""
    return {m.group(1) for why in rules for m in [re.search(r"\(([^()]*)\)\s*$", why)] if m}


def eval_magic_drc(st, r, good, drc_fault, flagged):
    """good: the good cases; a body=none FET must show alone only its missing tie's rules, and 0 ringed.
    flagged: (name, rule ID) of faulty copies Magic must flag with that rule."""
    res, errs = r
    st.check("Magic ran without tool errors", not errs, len(errs), short(errs, 3))
    names = [c["name"] for c in good] + [c["ringed"] for c in good if "ringed" in c]
    missing = [c for c in names if c not in res]
    st.check("cells checked == good cases (and ringed body=none FETs) in cases.json", not missing and len(good) > 0,
             "%d/%d" % (len(names) - len(missing), len(names)), short(missing))
    untied = {c["name"]: TIE_RULES[c["params"]["type"]] for c in good if "ringed" in c}
    dirty = ["%s:%d (%s)" % (c, res[c]["total"], short(res[c]["rules"], 3)) for c in names
             if c in res and c not in untied and res[c]["total"]]
    st.check("drc(full) total == 0 on every good case alone (body=none: in its ring)", not dirty and not missing,
             "%d dirty" % len(dirty), short(dirty, 4))
    wrong = ["%s: %s" % (c, sorted(rule_ids(res[c]["rules"]))) for c, tie in untied.items()
             if c in res and (rule_ids(res[c]["rules"]) != tie or not res[c]["total"])]
    st.check("body=none alone: exactly its missing tie's rules (LU.2; LU.3, nwell.4)", untied and not wrong and not missing,
             "%d/%d differ" % (len(wrong), len(untied)), short(wrong, 3))
    ft = res.get(drc_fault, {}).get("total", 0)
    st.check("drc(full) flags the planted fault %s" % drc_fault, ft > 0, ft, "total %d" % ft)
    for name, rule in flagged:
        got = rule_ids(res.get(name, {}).get("rules", {}))
        st.check("drc(full) flags %s with %s" % (name, rule), any(rule in g for g in got), sorted(got) or "none")


def eval_klayout_drc(st, r, good, fault):
    rc, res, err = r
    st.check("KLayout ran without tool errors (exit 0/1)", res is not None, "rc=%d" % rc, err.strip().splitlines()[-1] if res is None and err.strip() else "")
    res = res or {}
    missing = [c for c in good if c not in res]
    st.check("cells checked == good cases in cases.json", not missing and len(good) > 0,
             "%d/%d" % (len(good) - len(missing), len(good)), short(missing))
    dirty = ["%s:%d (%s)" % (c, res[c]["total"], short(res[c]["rules"], 3)) for c in good if c in res and res[c]["total"]]
    st.check("mr (feol beol offgrid) == 0 on every good case", not dirty and not missing, "%d dirty" % len(dirty), short(dirty, 4))
    un = res.get("_unattributed", {})
    st.check("0 unattributed markers", not un, un.get("total", 0),
             short(["%s@%s" % (i["rule"], i["points"][:1]) for i in un.get("items", [])], 4))
    ft = res.get(fault, {}).get("total", 0)
    st.check("mr flags the planted fault %s" % fault, ft > 0, ft, short(res.get(fault, {}).get("rules", {}), 4))


def w_exact(d, e):
    """Problems with the extracted W of one FET: each finger w / nf and the sum the requested w, on the grid."""
    ws = [x.get("w") for x in d]
    if None in ws:
        return "W missing: %s" % ws
    units = [round(w / GRID) for w in ws]
    if any(abs(w - u * GRID) > 1e-9 for w, u in zip(ws, units)):
        return "W off the grid: %s" % ws
    if sum(units) != round(e["w"] / GRID) or len(set(units)) != 1:
        return "W %s, sum %s, expected %g in %d equal fingers" % (ws, round(sum(units) * GRID, 4), e["w"], e["nf"])
    return ""


def eval_extract(st, r, fets, n_sweep):
    devs, errs = r
    st.check("Magic extraction without tool errors", not errs, len(errs), short(errs, 3))
    st.check("FET sweep cases in cases.json == %d" % N_SWEEP, n_sweep == N_SWEEP, n_sweep)
    missing = [c["name"] for c in fets if c["name"] not in devs]
    st.check("cells extracted == FET cases (sweep, edge, c-02)", not missing, "%d/%d" % (len(fets) - len(missing), len(fets)),
             short(missing))
    bad = {"model": [], "l": [], "nf": [], "w": []}
    for c in fets:
        d, e = devs.get(c["name"]), c["expect"]
        if d is None:
            continue
        n = c["name"]
        mods = sorted({x["model"] for x in d})
        if mods != [e["model"]]:
            bad["model"].append("%s: %s" % (n, mods))
        ls = sorted({x.get("l") for x in d}, key=str)
        if any(l is None or round(l / GRID) != round(e["l"] / GRID) or abs(l - round(l / GRID) * GRID) > 1e-9 for l in ls):
            bad["l"].append("%s: L %s != %g" % (n, ls, e["l"]))
        merged = [x["name"] for x in d if any(k in x and x[k] != 1 for k in ("m", "mult", "nf"))]
        if len(d) != e["nf"] or merged:
            bad["nf"].append("%s: %d devices%s, expected %d" % (n, len(d), " (m/nf>1 on %s)" % merged if merged else "", e["nf"]))
        why = w_exact(d, e)
        if why:
            bad["w"].append("%s: %s" % (n, why))
    ok = not missing and len(devs) > 0
    st.check("every device has model expect.model", ok and not bad["model"], len(bad["model"]), short(bad["model"], 3))
    st.check("every device has L == expect.l (0.005 grid)", ok and not bad["l"], len(bad["l"]), short(bad["l"], 3))
    st.check("exactly expect.nf devices", ok and not bad["nf"], len(bad["nf"]), short(bad["nf"], 3))
    st.check("each W == w / nf, sum of W == expect.w exactly", ok and not bad["w"], len(bad["w"]), short(bad["w"], 3))


def eval_xor(st, r, names, faults, sanity):
    st.notes.append("mag2gds %.2f s, xor %.2f s" % (r["t_magic"], r["t_xor"]))
    st.check("mag2gds: one Magic session wrote every case", r["magic_done"] and not r["magic_errors"] and len(r["written"]) == len(names) + len(faults),
             "%d/%d" % (len(r["written"]), len(names) + len(faults)), short(r["magic_errors"], 3) or (r["magic_stderr"] if not r["magic_done"] else ""))
    lines = r["xor_out"].splitlines()
    per = {}
    cur = None
    for l in lines:
        m = re.match(r"XOR (IDENTICAL|DIFFERENT): (\S+) \((\S+)\) vs (\S+) \((\S+)\) \[A has shapes on (\d+)/(\d+) layers\]", l)
        if m:
            cur = (m.group(2), m.group(4)); per[cur] = [m.group(1), int(m.group(6)), []]
        elif l.startswith("  ") and cur:
            per[cur][2].append(l.strip().split(":")[0])
        elif l.startswith("XOR ERROR"):
            cur = None
    errors = [l for l in lines if l.startswith("XOR ERROR")]
    st.check("xor.py --pairs ran (one KLayout run, no pair errors)", r["xor_rc"] in (0, 1) and not errors,
             "rc=%d" % r["xor_rc"], short(errors, 3) or r["xor_err"].strip()[-300:])
    got = [n for n in names if (n, n) in per]
    st.check("pairs compared == cases in cases.json", len(got) == len(names) and names,
             "%d/%d" % (len(got), len(names)), short(set(names) - set(got)))
    empty = [n for n in got if per[(n, n)][1] == 0]
    st.check("Magic's GDS is not empty on the XOR layers", not empty and got, len(empty), short(empty))
    diff = ["%s (%s)" % (n, " ".join(per[(n, n)][2])) for n in got if per[(n, n)][0] != "IDENTICAL"]
    st.check("XOR empty on diff tap poly licon1 li1 mcon met1 via met2 nwell", not diff and got, "%d differ" % len(diff), short(diff, 4))
    for f in faults:   # informational: faults are broken on purpose (e.g. a cut leaving a clipped contact)
        p = per.get((f, f))
        st.notes.append("fault %s (not asserted): %s" % (f, "missing" if p is None else
                        p[0] + (" on " + " ".join(p[2]) if p[2] else "")))
    s = per.get(sanity)
    st.check("XOR sees the planted fault (%s vs %s)" % sanity, s is not None and s[0] == "DIFFERENT", s[0] if s else "missing",
             " ".join(s[2]) if s else "")


def eval_c06(st, r, control, control_devs):
    rows, devs, errs = r
    st.check("Magic extraction of the lines written (if any) without tool errors", not errs, len(errs), short(errs, 3))
    cases = [x for x in rows if x["line"]]
    st.check("every line of %s run" % os.path.relpath(C06, ROOT), len(cases) >= 4, len(cases))
    for x in cases:
        if x["rc"] == 0:
            d = devs.get(x["name"])
            why = "not extracted" if d is None else w_exact(d, dict(w=float(x["params"]["w"]), nf=int(x["params"].get("nf", 1))))
            st.check("line %d %s: written, extracts to exactly w = %s" % (x["line"], x["name"], x["params"]["w"]), not why,
                     "written", why)
        else:
            probs = split_refusal_problems(x)
            st.check("line %d %s: refused naming w, nf and (x.1b), nothing written" % (x["line"], x["name"]), not probs,
                     "rc=%s" % x["rc"], "; ".join(probs) or x["err"][-150:])
    other = next((x for x in rows if not x["line"]), None)
    st.check("control: another refusal (l below poly.1a) is not taken for a split refusal",
             other is not None and other["rc"] == 2 and split_refusal_problems(other), other and other["rc"],
             other and other["err"][-120:])
    if control_devs is None:
        st.check("control FET %s extracted" % control["name"], False, "missing")
        return
    asked = dict(control["expect"], w=round(control["expect"]["w"] - GRID, 3))
    st.check("control: %s (w = %g) extracts exactly and is not taken for w = %g" % (control["name"], control["expect"]["w"], asked["w"]),
             not w_exact(control_devs, control["expect"]) and bool(w_exact(control_devs, asked)), "")


def last(out):
    return out.strip().splitlines()[-1] if out and out.strip() else ""


def eval_expected_rc(st, label, results, want_good, listed_good):
    """results: {name: (rc, output)} for the good cases; each must be exit 0."""
    st.check("%s: cases checked == listed in cases.json" % label, len(want_good) == listed_good and listed_good > 0
             and all(n in results for n in want_good), "%d/%d" % (sum(n in results for n in want_good), listed_good))
    errs = ["%s rc=%s: %s" % (n, results[n][0], last(results[n][1])) for n in want_good if results.get(n, (None,))[0] != 0]
    st.check("%s: every case passes (exit 0)" % label, not errs and want_good, "%d failed" % len(errs), short(errs, 4))


def eval_fault(st, label, fault_name, what, r):
    if fault_name is None:
        st.check("%s: a %s fault is listed in cases.json" % (label, what), False, 0, "no fault with %s" % what)
        return
    rc, out = r
    st.check("%s: fault %s flagged (exit 1, not 2)" % (label, fault_name), rc == 1, "rc=%s" % rc, last(out))


def eval_bad(st, results):
    st.check("bad-parameter cases run == %d" % len(BAD_PARAMS), len(results) == len(BAD_PARAMS), len(results))
    for (args, params, rule), (rc, err, left) in zip(BAD_PARAMS, results):
        probs = []
        if rc != 2:
            probs.append("exit %s != 2" % rc)
        for p in params:
            if not re.search(r"(?<![A-Za-z0-9_])'?%s'?\s*=|parameter '%s'" % (re.escape(p), re.escape(p)), err):
                probs.append("parameter %s not named" % p)
        ids = RULE_IN_PARENS.findall(err)
        if rule is True and not ids:
            probs.append("no rule ID in parentheses")
        elif isinstance(rule, str) and rule not in ids:
            probs.append("rule (%s) not named" % rule)
        if left:
            probs.append("out dir not empty: %s" % short(left, 3))
        st.check("ifpac pcell %s" % args, not probs, "rc=%s" % rc, "; ".join(probs) + (" | stderr: %s" % err.splitlines()[-1] if probs and err else ""))


# ------------------------------------------------------------------------------------------------ main
def main():
    ap = ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--ifpac", required=True)
    ap.add_argument("--cases", required=True, help="dir with cases.json, NAME.gds, NAME.mag")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--keep", help="keep scratch files (netlists, Magic GDS, reports) in this dir")
    a = ap.parse_args()
    T0 = time.time()
    jobs = max(1, a.jobs)
    ifpac = os.path.abspath(a.ifpac)
    need_file(a.ifpac, "generator")
    need_file(C06, "c-06 case file")
    cases = read_json(os.path.join(need_dir(a.cases), "cases.json"))
    good, faults = cases["cases"], cases["faults"]
    work = os.path.abspath(a.keep) if a.keep else tempfile.mkdtemp(prefix="test_pcells")
    os.makedirs(work, exist_ok=True)
    gds = lambda n: os.path.join(a.cases, n + ".gds")

    stages = {k: Stage(t, key=k) for k, t in [
        ("inputs", "0 inputs"), ("magic_drc", "1 Magic drc(full)"), ("klayout_drc", "2 KLayout mr"),
        ("extract", "3 FET extraction"), ("xor", "4 Magic GDS XOR"), ("continuity", "5 continuity"),
        ("ring", "6 guard ring"), ("bad_params", "7 bad parameters"), ("c06", "8 c-06 W split"), ("timing", "9 timing")]}

    # inputs: every listed case has its GDS and .mag
    allnames = [c["name"] for c in good + faults]
    miss = [n + ext for n in allnames for ext in (".gds", ".mag") if not os.path.isfile(os.path.join(a.cases, n + ext))]
    si = stages["inputs"]
    si.check("cases.json lists cases and faults", len(good) > 0 and len(faults) > 0, "%d+%d" % (len(good), len(faults)))
    si.check("every case has NAME.gds and NAME.mag", not miss, len(miss), short(miss))
    si.check("case names unique", len(set(allnames)) == len(allnames), len(allnames))
    sw = [c for c in good if c.get("group") == "sweep"]
    gaps = []
    for t in TIE_RULES:
        mine = [c["params"] for c in sw if c["params"]["type"] == t]
        if sorted({p["nf"] for p in mine}) != list(range(1, 17)):
            gaps.append("%s: nf %s" % (t, sorted({p["nf"] for p in mine})))
        combos = {(p["gate"], p["body"]) for p in mine}
        if len(combos) != 9:
            gaps.append("%s: %d of 9 gate x body" % (t, len(combos)))
        if len({p["l"] for p in mine}) < 3 or max((p["l"] for p in mine), default=0) < 0.5:
            gaps.append("%s: l %s" % (t, sorted({p["l"] for p in mine})))
    si.check("FET sweep: each type, nf 1..16, every gate x body, l up to >= 0.5 um", sw and not gaps, len(sw), short(gaps, 3))
    si.t0 = si.t1 = T0
    if miss:
        return finish(stages, T0, work, a.keep)

    names_good = [c["name"] for c in good]
    fets = [c for c in good if c["kind"] == "fet" and "expect" in c]
    ringed = [c["ringed"] for c in good if "ringed" in c]
    drc_faults = cases.get("drc_faults", [])
    flagged = [(f["name"], f["drc_rule"]) for f in faults + drc_faults if "drc_rule" in f]
    c06_control = next((c for c in good if c.get("group") == "c-06-control"), None)
    cont_good = [c["name"] for c in good if c.get("continuity") is True]
    ring_good = [c["name"] for c in good if c.get("ring") is True]
    cont_fault = next((f["name"] for f in faults if f.get("continuity") is False), None)
    ring_fault = next((f["name"] for f in faults if f.get("ring") is False), None)
    drc_fault = ring_fault or faults[0]["name"]      # cut through all layers: DRC must see it
    xor_sanity = None
    if cont_fault:   # Magic's GDS of the good twin (same params) vs our GDS of the fault: must differ
        fp = next(f for f in faults if f["name"] == cont_fault)
        twin = next((c["name"] for c in good if c["kind"] == fp["kind"] and c["params"] == fp["params"]), None)
        xor_sanity = (twin, cont_fault) if twin else None

    futs = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        sub = lambda key, tag, fn, *args: futs.setdefault((key, tag), pool.submit(timed, fn, *args))
        # longest first
        sub("klayout_drc", "", task_klayout_drc, [gds(n) for n in names_good + [drc_fault]], work, jobs)
        sub("xor", "", task_xor, a.cases, allnames, work, xor_sanity or (names_good[0], names_good[-1]))
        sub("magic_drc", "", task_magic_drc, [gds(n) for n in names_good + ringed + [drc_fault] + [f for f, _ in flagged]])
        sub("extract", "", task_extract, [gds(c["name"]) for c in fets], [c["name"] for c in fets], work)
        sub("c06", "", task_c06, ifpac, work)
        for n in cont_good + ([cont_fault] if cont_fault else []):
            for src in ("gds", "mag"):
                sub("continuity", (n, src), task_cont, a.cases, n, src)
        if ring_good:
            sub("ring", "batch", task_ring, [gds(n) for n in ring_good])
        if ring_fault:
            sub("ring", ring_fault, task_ring, [gds(ring_fault)])
        sub("timing", "", task_gen, ifpac, work)
        for i, (args, _, _) in enumerate(BAD_PARAMS):
            sub("bad_params", i, task_bad, ifpac, args)
    T_checks = time.time() - T0

    def get(key, tag=""):
        r, t0, t1 = futs[(key, tag)].result()
        stages[key].span(t0, t1)
        if isinstance(r, Exception):
            stages[key].check("task %s%s crashed" % (key, " " + str(tag) if tag != "" else ""), False, "", repr(r))
            return None
        return r

    r = get("magic_drc")
    if r is not None:
        eval_magic_drc(stages["magic_drc"], r, good, drc_fault, flagged)
    r = get("klayout_drc")
    if r is not None:
        eval_klayout_drc(stages["klayout_drc"], r, names_good, drc_fault)
    r = get("extract")
    if r is not None:
        eval_extract(stages["extract"], r, fets, len(sw))
    r6 = get("c06")
    if r6 is not None:
        if c06_control is None:
            stages["c06"].check("a c-06 control FET in cases.json", False, "missing")
        else:
            eval_c06(stages["c06"], r6, c06_control, r[0].get(c06_control["name"]) if r is not None else None)
    r = get("xor")
    if r is not None:
        if xor_sanity is None:
            stages["xor"].check("a fault with a good twin for the XOR sanity pair", False, "", "none in cases.json")
        eval_xor(stages["xor"], r, names_good, [f["name"] for f in faults], xor_sanity or (names_good[0], names_good[-1]))
    st = stages["continuity"]
    listed = sum(1 for c in good if c.get("continuity") is True)
    for src, label in (("gds", "our GDS"), ("mag", "our .mag")):
        res = {n: get("continuity", (n, src)) or (None, "crashed") for n in cont_good}
        eval_expected_rc(st, label, res, cont_good, listed)
        eval_fault(st, label, cont_fault, "continuity=false",
                   (get("continuity", (cont_fault, src)) or (None, "crashed")) if cont_fault else None)
    st = stages["ring"]
    listed = sum(1 for c in good if c.get("ring") is True)
    res = {}
    if ring_good:
        r = get("ring", "batch") or (None, "crashed")
        st.check("ring_check.py on all ring cases, one KLayout run (exit 0)", r[0] == 0, "rc=%s" % r[0],
                 "" if r[0] == 0 else last(r[1]))
        for l in r[1].splitlines():
            m = re.match(r"RING_RESULT (\d) (.*)$", l)
            if m:
                res[os.path.splitext(os.path.basename(m.group(2)))[0]] = (int(m.group(1)), "\n".join(
                    x for x in r[1].splitlines() if x.startswith(os.path.splitext(os.path.basename(m.group(2)))[0] + " ")))
    eval_expected_rc(st, "ring", res, ring_good, listed)
    eval_fault(st, "ring", ring_fault, "ring=false", (get("ring", ring_fault) or (None, "crashed")) if ring_fault else None)
    bad = [get("bad_params", i) for i in range(len(BAD_PARAMS))]
    eval_bad(stages["bad_params"], [b if b is not None else (None, "crashed", []) for b in bad])

    st = stages["timing"]
    r = get("timing")
    if r is not None:
        rc, gen_t, gen_wall, out, regen = r
        st.check("pcell_cases.py regenerates (exit 0)", rc == 0 and gen_t is not None, "rc=%d" % rc, out.splitlines()[-1] if out else "")
        same = regen is not None and regen == cases
        st.check("regenerated cases.json == --cases/cases.json (cases are current)", same, "",
                 "" if same else "the case list in %s differs from pcell_cases.py's" % a.cases)
        st.notes.append("generate %d cases + %d faults (%d FET sweep): %s s (ifpac, as printed by pcell_cases.py), %.2f s wall "
                        "with Python" % (len(good), len(faults), len(sw), "%.2f" % gen_t if gen_t is not None else "?", gen_wall))
    held = [stages[k] for k in ("magic_drc", "klayout_drc", "extract", "xor")]
    st.notes.append("check all %d cases incl. the %d-instance FET sweep (stages 1-8, --jobs %d): %.2f s wall; "
                    "FET extraction %.2f s; DRC/XOR stages holding the sweep: %s"
                    % (len(allnames), len(sw), jobs, T_checks, stages["extract"].wall,
                       ", ".join("%s %.2f s" % (s.title.split(" ", 1)[1], s.wall) for s in held)))
    return finish(stages, T0, work, a.keep)


def finish(stages, T0, work, keep):
    print_table(stages.values(), 62)
    if not keep:
        shutil.rmtree(work, ignore_errors=True)
    else:
        print("scratch files kept in %s" % work)
    checks = [ok for s in stages.values() for _, ok, _, _ in s.checks]
    npass = sum(checks)
    nfail = len(checks) - npass
    print("total wall time %.2f s" % (time.time() - T0))
    print("%d passed, %d failed" % (npass, nfail))
    return 1 if nfail else 0


if __name__ == "__main__":
    guard(main)
