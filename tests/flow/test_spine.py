#!/usr/bin/env python3
"""Clock-spine regression (issue 12): the band floorplan and the taps, then ORFS's gcd with its clock tree in
ifpac_12t bands and with an hd-only tree (flow/spine/run_spine.py), every check on the results, and fault
controls that show the checks can fail.

  test_spine.py [--out build/spine] [--reuse] [--fault-json FILE] [--variants ifpac [hd]] [--md FILE]
                (--reuse: check the last run's results; make test runs the ifpac variant, make spine-gcd both)

1 floorplan  flow/spine/bands.py: the DEF and the Tcl give the same rows in OpenROAD (read_def
             -floorplan_initialize vs sourcing the Tcl); orientation alternates over the whole stack (the hd rows
             above a band of 2 are oriented by their place in the stack, not by their height); bad input exits 2
             and writes nothing; control: a stack oriented by height (y / 2.72) fails the parity check.
2 antenna    OpenROAD reads ifpac_12t__diode_2 as CORE_ANTENNACELL with an ANTENNADIFFAREA on DIODE.
3 gcd        run_spine.py run --design gcd (the ifpac variant; with --variants ifpac hd also the hd-only tree):
             0 route violations; merged GDS complete; Magic drc(full) 0 and KLayout sky130A_mr 0 on the whole GDS;
             netgen LVS matches uniquely; rows of both sites; every instance on rows of its own site; taps and
             fillers of both libraries; block power pins VDD/VSS; the clock tree is ifpac_12t cells only, its
             root an ifpac_12t clkbuf, its sinks the hd flops; the hd variant has no ifpac_12t cell; STA at
             tt and ss for both (latency, skew, clock power, slacks; ss slower); reports/spine_block.md written.
4 keep tree  ORFS on the ifpac_12t platform with the hand-built tree tests/cases/clock_tree.v and the keep-tree
             hooks (flow/block/keep_tree/config.mk, REMOVE_ABC_BUFFERS=1): the routed netlist holds the source's
             logic instances exactly, 0 route violations; control: without the floorplan hook it does not.
5 controls   the DRC check on the merged GDS with the band taps deleted (Magic must report nwell.4/LU.*);
             LVS against a netlist with one clock buffer's input moved to another net (must not match).
Last line 'N passed, M failed'.
"""
import argparse, json, os, re, shutil, subprocess, sys, tempfile, time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SPINE = os.path.join(ROOT, "flow", "spine")
sys.path.insert(0, SPINE)
sys.path.insert(0, os.path.join(ROOT, "flow"))
import run_spine as RS  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
TLEF = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")
LEF = os.path.join(ROOT, "views", "lef", "ifpac_12t.lef")
HD_FLOP = re.compile(r"^sky130_fd_sc_hd__(df|ed|sdf)")


class T:
    def __init__(self):
        self.rows = []

    def check(self, name, ok, detail=""):
        self.rows.append((name, bool(ok)))
        print("%s  %-70s %s" % ("PASS" if ok else "FAIL", name, detail), flush=True)


def run(cmd, **kw):
    return subprocess.run(cmd, capture_output=True, text=True, stdin=subprocess.DEVNULL, **kw)


# ------------------------------------------------------------------------------------------------ 1 floorplan
ROWS_TCL = r"""
read_lef $::env(TLEF)
read_lef $::env(LEF)
read_verilog $::env(EMPTY_V)
link_design top
if {$::env(MODE) eq "def"} { read_def -floorplan_initialize $::env(FP) } else { source $::env(FP) }
set block [ord::get_db_block]
set d [$block getDieArea]
puts "DIE [$d xMin] [$d yMin] [$d xMax] [$d yMax]"
foreach r [$block getRows] {
    puts "ROW [$r getName] [[$r getSite] getName] [$r getOrigin] [$r getOrient] [$r getSiteCount] [$r getSpacing]"
}
"""


def rows_in_openroad(fp, mode, work):
    tcl, v = os.path.join(work, "rows.tcl"), os.path.join(work, "empty.v")
    open(tcl, "w").write(ROWS_TCL)
    open(v, "w").write("module top (); endmodule\n")
    p = run(["openroad", "-exit", "-no_init", tcl], env=dict(os.environ, TLEF=TLEF, LEF=LEF, EMPTY_V=v, MODE=mode, FP=fp))
    return sorted(l for l in p.stdout.splitlines() if l.startswith(("ROW ", "DIE "))), p


def parity_errors(def_text):
    """Rows bottom to top must alternate N / FS (MX), starting with N: every shared edge then carries one rail
    kind on both sides, whatever the row heights."""
    rows = sorted((int(y), o, n) for n, y, o in re.findall(r"^ROW (\S+) \S+ \d+ (\d+) (\S+)", def_text, re.M))
    return ["%s at y=%d is %s" % (n, y, o) for i, (y, o, n) in enumerate(rows) if o != ("N" if i % 2 == 0 else "FS")]


def floorplan_checks(t, work):
    d = os.path.join(work, "bands")
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    base = [sys.executable, os.path.join(SPINE, "bands.py"), "--die", "60", "70", "--margin", "2", "--lef", TLEF,
            "--lef", LEF, "--design", "top"]
    fdef, ftcl = os.path.join(d, "fp.def"), os.path.join(d, "fp.tcl")
    p = run(base + ["--bands", "2", "--def", fdef, "--tcl", ftcl])
    t.check("bands.py writes DEF and Tcl (2 bands of 2 rows)", p.returncode == 0 and os.path.isfile(fdef) and os.path.isfile(ftcl),
            p.stdout.strip() or p.stderr.strip()[-200:])
    if p.returncode:
        return
    a, pa = rows_in_openroad(fdef, "def", d)
    b, pb = rows_in_openroad(ftcl, "tcl", d)
    nb = sum(1 for l in a if " ifpac_12t " in l)
    t.check("OpenROAD: the DEF and the Tcl give the same die and rows", a and a == b and nb == 4,
            "%d rows, %d ifpac_12t" % (len(a) - 1, nb) if a == b else "DEF %d / Tcl %d lines differ: %s" % (
                len(a), len(b), (pa.stderr + pb.stderr).strip()[-200:]))
    txt = open(fdef).read()
    bad = parity_errors(txt)
    # the hd rows right above each band: by height they would be (y - y0) / 2.72 rows up, a half row off
    above = []
    rows = sorted((int(y), s, o) for s, y, o in re.findall(r"^ROW \S+ (\S+) \d+ (\d+) (\S+)", txt, re.M))
    for i in range(1, len(rows)):
        if rows[i][1] == "unithd" and rows[i - 1][1] == "ifpac_12t":
            above.append("y=%d %s" % (rows[i][0], rows[i][2]))
    t.check("rail parity: N/FS alternate over the whole stack (hd rows above bands too)", not bad and len(above) == 2,
            "; ".join(bad[:3]) or "rows above the bands: " + ", ".join(above))
    # control: orientation by height (parity of (y - y0) / 2.72) must be caught
    y0 = rows[0][0]
    naive = re.sub(r"^(ROW \S+ \S+ \d+ )(\d+) (\S+)",
                   lambda m: m.group(1) + m.group(2) + " " + ("N" if ((int(m.group(2)) - y0) // 2720) % 2 == 0 else "FS"),
                   txt, flags=re.M)
    nbad = parity_errors(naive)
    t.check("control: rows oriented by height fail the parity check", len(nbad) > 0, "%d rows flagged" % len(nbad))
    # bad input: one line, exit 2, nothing written
    out = os.path.join(d, "bad.def")
    p = run(base + ["--bands", "9", "--def", out])
    t.check("bad input (9 bands in 70 um): exit 2, one line, no output", p.returncode == 2 and not os.path.exists(out)
            and len(p.stderr.strip().splitlines()) == 1, p.stderr.strip())


# ------------------------------------------------------------------------------------------------ 2 antenna
def antenna_check(t, work):
    tcl = os.path.join(work, "antenna.tcl")
    open(tcl, "w").write("read_lef $::env(TLEF)\nread_lef $::env(LEF)\n"
                         "set m [[ord::get_db] findMaster ifpac_12t__diode_2]\n"
                         "puts \"DIODE [$m getType] [[$m findMTerm DIODE] getIoType]\"\n")
    p = run(["openroad", "-exit", "-no_init", tcl], env=dict(os.environ, TLEF=TLEF, LEF=LEF))
    m = re.search(r"^DIODE (\S+) (\S+)$", p.stdout, re.M)
    mac = re.search(r"^MACRO ifpac_12t__diode_2$(.*?)^END ifpac_12t__diode_2$", open(LEF).read(), re.M | re.S)
    area = re.search(r"PIN DIODE.*?ANTENNADIFFAREA ([0-9.]+) ;", mac.group(1), re.S) if mac else None
    sol = json.load(open(os.path.join(ROOT, "build", "cells", "ifpac_12t__diode_2.json")))["diode"]
    want = sol["w"] * sol["h"] / 1e6
    t.check("OpenROAD: ifpac_12t__diode_2 is CORE_ANTENNACELL, ANTENNADIFFAREA = its diode",
            m and m.group(1) == "CORE_ANTENNACELL" and m.group(2) == "INPUT" and area and abs(float(area.group(1)) - want) < 1e-6,
            "%s; ANTENNADIFFAREA %s um^2 (diode %.4f um^2)" % (m.group(0) if m else (p.stdout + p.stderr).strip()[-120:],
                                                            area.group(1) if area else "none", want))


# ------------------------------------------------------------------------------------------------ 3 gcd
def sane_sta(t, name, r):
    ok, det = True, []
    for c in ("tt", "ss"):
        s = r.get("sta", {}).get(c)
        good = bool(s) and s["sink_count"] > 0 and 0 < s["latency_ps"]["min"] <= s["latency_ps"]["max"] < 5000 \
            and 0 <= s["skew_ps"] < s["latency_ps"]["max"] and s["power"].get("clock", {}).get("total_W", 0) > 0 \
            and isinstance(s.get("worst_slack_setup_ns"), float) and isinstance(s.get("worst_slack_hold_ns"), float) \
            and not s.get("warnings")
        ok = ok and good
        det.append("%s lat %s ps skew %s ps" % (c, s["latency_ps"]["max"], s["skew_ps"]) if s else "%s missing" % c)
    if ok:
        ok = r["sta"]["ss"]["latency_ps"]["max"] > r["sta"]["tt"]["latency_ps"]["max"]
    t.check("%s: STA tt and ss (latency, skew, clock power, slacks, no warning; ss slower)" % name, ok, "; ".join(det))


def gcd_checks(t, out, reuse, variants, md):
    flow_wall = None
    if not reuse:
        t0 = time.time()
        p = run([sys.executable, os.path.join(SPINE, "run_spine.py"), "run", "--design", "gcd", "--out", out, "--md", md,
                 "--variants"] + variants)
        flow_wall = time.time() - t0
        sys.stdout.write(p.stdout)
        if p.returncode == 2:
            t.check("spine flow ran", False, p.stderr.strip()[-800:])
    R = {}
    for v in variants:
        f = os.path.join(out, "gcd", v, "results.json")
        R[v] = json.load(open(f)) if os.path.isfile(f) else None
        t.check("gcd/%s: flow finished" % v, R[v] is not None, os.path.relpath(f, ROOT))
    a, h = R.get("ifpac"), R.get("hd")
    for v, r in R.items():
        if r:
            t.check("gcd/%s: 0 detailed-route violations" % v, r.get("route_violations") == 0, str(r.get("route_violations")))
            t.check("gcd/%s: every instance on rows of its own site" % v, not r["offsite"], "; ".join(r["offsite"][:3]))
            pins = r.get("power_pins", {})
            t.check("gcd/%s: block power pins VDD (POWER) and VSS (GROUND)" % v,
                    pins.get("VDD", {}).get("use") == "POWER" and pins.get("VSS", {}).get("use") == "GROUND",
                    ", ".join("%s %s" % (n, p["use"]) for n, p in sorted(pins.items())))
            sane_sta(t, "gcd/" + v, r)
    if a:
        M = a["masters"]
        cnt = lambda pre: sum(x["count"] for k, x in M.items() if re.match(pre, k))  # noqa: E731
        t.check("gcd/ifpac: rows of both sites", a["rows"].get("unithd", 0) > 0 and a["rows"].get("ifpac_12t", 0) >= 2,
                json.dumps(a["rows"]))
        t.check("gcd/ifpac: taps of both libraries", cnt(r"sky130_fd_sc_hd__tapvpwrvgnd_1$") > 0 and cnt(r"ifpac_12t__tap_1$") > 0,
                "hd %d, ifpac_12t %d" % (cnt(r"sky130_fd_sc_hd__tapvpwrvgnd_1$"), cnt(r"ifpac_12t__tap_1$")))
        t.check("gcd/ifpac: fillers of both libraries", cnt(r"sky130_fd_sc_hd__fill_") > 0 and cnt(r"ifpac_12t__fill_") > 0,
                "hd %d, ifpac_12t %d" % (cnt(r"sky130_fd_sc_hd__fill_"), cnt(r"ifpac_12t__fill_")))
        g = a.get("gds", {})
        t.check("gcd/ifpac: merged GDS complete", g.get("ok"), "; ".join(g.get("errors", [])) or "all LEF cells have GDS")
        for deck, label in (("magic_full", "Magic drc(full)"), ("klayout_mr", "KLayout sky130A_mr feol beol offgrid")):
            x = a.get("drc", {}).get(deck, {})
            t.check("gcd/ifpac: %s = 0 on the whole merged GDS" % label, x.get("total") == 0, "%s %s" % (x.get("total"), x.get("rules") or ""))
        lv = a.get("lvs", {})
        t.check("gcd/ifpac: LVS matches uniquely (no property errors)", lv.get("match"), "%s %s" % (lv.get("final"), lv.get("devices")))
        tree = a["sta"]["tt"]["clock_cells"]
        buffers = [c for c in tree if not c["inst"].startswith("clkload")]
        root = [c for c in tree if c["inst"] == "clkbuf_0_clk"]
        t.check("gcd/ifpac: clock tree buffers and root are ifpac_12t clkbufs",
                buffers and all(c["ref"].startswith("ifpac_12t__clkbuf_") for c in buffers)
                and root and root[0]["ref"].startswith("ifpac_12t__clkbuf_"),
                ", ".join(sorted({c["ref"].replace("ifpac_12t__", "") for c in buffers})) + "; root " + (root[0]["ref"] if root else "?"))
        refs = sinks_refs(out, "gcd", "ifpac", a)
        t.check("gcd/ifpac: the clock sinks are the hd flops", refs and all(HD_FLOP.match(x) for x in refs),
                "%d sinks: %s" % (len(refs), ", ".join(sorted(set(refs)))))
    if h:
        ours = [k for k in h["masters"] if k.startswith("ifpac_12t__")]
        t.check("gcd/hd: no ifpac_12t cell, no band", not ours and "ifpac_12t" not in h["rows"], ", ".join(ours))
    if os.path.isfile(md):
        txt = open(md).read()
        both = r"skew, max - min.*\| [0-9.]+ \| [0-9.]+ \|" if len(variants) > 1 else r"skew, max - min.*\| [0-9.]+ \|"
        t.check("spine report written (%s)" % " and ".join(variants), "## gcd" in txt and re.search(both, txt),
                os.path.relpath(md, ROOT))
    if flow_wall is not None:
        print("spine flow wall time %.0f s" % flow_wall)
    return a


def sinks_refs(out, design, variant, r):
    """Master of every flop whose clock pin is a sink in the STA (from the routed netlist)."""
    rdir = os.path.join(out, design, variant, "results", "sky130hd", r["top"], "base")
    inst = {}
    for m in re.finditer(r"^\s*(\w+)\s+(\S+)\s*\(", open(os.path.join(rdir, "6_final.v")).read(), re.M):
        inst[m.group(2).lstrip("\\")] = m.group(1)
    return [inst.get(p.rsplit("/", 1)[0].replace("\\", ""), "?") for p in r["sta"]["tt"]["sinks"]]


# ------------------------------------------------------------------------------------------------ 4 keep tree
KEEP_CFG = os.path.join(ROOT, "flow", "block", "keep_tree", "config.mk")
TREE_V = os.path.join(ROOT, "tests", "cases", "clock_tree.v")


def logic_instances(verilog):
    s = open(verilog).read()
    return sorted((m, i.lstrip("\\")) for m, i in re.findall(r"^\s*(ifpac_12t__\w+)\s+(\S+)\s*\(", s, re.M)
                  if not re.match(r"ifpac_12t__(tap|fill|decap|diode)_", m))


def keep_tree_run(out, keep):
    """ORFS run of the hand-built tree; returns (routed netlist's logic instances, route violations, error)."""
    work = os.path.join(out, "keep_tree", "keep" if keep else "control")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    p = run(["make", "-C", RS.FLOW_HOME, "DESIGN_CONFIG=" + KEEP_CFG, "WORK_HOME=" + work, "NUM_CORES=%d" % RS.THREADS,
             "KEEP_TREE=%d" % keep], env=RS.orfs_env())
    open(os.path.join(work, "orfs.log"), "w").write(p.stdout + p.stderr)
    final = os.path.join(work, "results", "ifpac_12t", "clock_tree", "base", "6_final.v")
    if p.returncode or not os.path.isfile(final):
        return None, None, (p.stdout + p.stderr).strip()[-300:]
    route = open(os.path.join(work, "logs", "ifpac_12t", "clock_tree", "base", "5_2_route.log")).read()
    v = re.findall(r"Number of violations = (\d+)", route)
    return logic_instances(final), int(v[-1]) if v else None, ""


def keep_tree_checks(t, kept, control, fault_json):
    src = logic_instances(TREE_V)
    inst, viol, err = kept
    ok = inst == src
    t.check("keep tree: ORFS keeps the hand-built tree as written (hooks, REMOVE_ABC_BUFFERS=1)", ok and viol == 0,
            err or "%d of %d logic instances, %s route violations" % (len(set(inst) & set(src)), len(src), viol))
    cinst, _, cerr = control
    caught = cinst is None or cinst != src
    t.check("control: without the floorplan hook the tree is changed", caught,
            cerr[-120:] if cinst is None else "%d logic instances left of %d" % (len(set(cinst) & set(src)), len(src)))
    if fault_json:
        with open(fault_json, "a") as f:
            f.write(json.dumps(dict(fault="keep-tree floorplan hook dropped (ORFS, REMOVE_ABC_BUFFERS=1)",
                                    check="routed netlist == hand-built clock tree", pristine_ok=ok, damaged_ok=not caught,
                                    detail=cerr[-80:] if cinst is None else "%d instances left" % len(set(cinst) & set(src)))) + "\n")


# ------------------------------------------------------------------------------------------------ 5 controls
def controls(t, out, a, fault_json):
    """Each check shown to fail on a damaged copy (and pass on the pristine one, above)."""
    import gdstk
    import magic_drc
    rows = []
    work = os.path.join(out, "gcd", "controls")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    rdir = os.path.join(out, "gcd", "ifpac", "results", "sky130hd", a["top"], "base")
    # DRC: the merged GDS without the taps of the bands
    lib = gdstk.read_gds(os.path.join(rdir, "6_final.gds"))
    top = next(c for c in lib.top_level() if c.name == a["top"])
    taps = [r for r in top.references if (r.cell.name if hasattr(r.cell, "name") else r.cell) == "ifpac_12t__tap_1"]
    for r in taps:
        top.remove(r)
    bad = os.path.join(work, "no_band_taps.gds")
    lib.write_gds(bad)
    res, errs = magic_drc.magic_drc(gds=[bad], cells=[a["top"]], log=os.path.join(work, "magic_drc.log"))
    m = res.get(a["top"], {"total": 0, "rules": {}})
    caught = m["total"] > 0 and any(re.search(r"nwell\.4|LU\.", k) for k in m["rules"])
    t.check("control: %d band taps deleted -> Magic drc(full) finds nwell.4 / LU.*" % len(taps), caught and taps,
            "%d errors %s" % (m["total"], sorted(m["rules"])[:3]))
    rows.append(dict(fault="spine gcd: the %d ifpac_12t taps of the bands deleted from the merged GDS" % len(taps),
                     check="Magic drc(full) on the merged GDS (nwell.4 / LU.*)", pristine_ok=a["drc"]["magic_full"]["total"] == 0,
                     damaged_ok=not caught, detail="%d errors %s" % (m["total"], sorted(m["rules"])[:2])))
    # LVS: one clock buffer's input moved onto another clock net in the reference netlist
    pwr = os.path.join(out, "gcd", "ifpac", "final_pwr.v")
    txt = open(pwr).read()
    mm = re.search(r"(ifpac_12t__clkbuf_\d+\s+clkbuf_1_\w+\s*\(\s*\.A\()(\w+)(\))", txt)
    if not mm:
        mm = re.search(r"(ifpac_12t__clkbuf_\d+\s+clkbuf_\w+__f_\w+\s*\(\s*\.A\()([\w\\.\[\]]+)(\))", txt)
    other = "clk" if mm and mm.group(2) != "clk" else None
    if mm and other:
        dmg = os.path.join(work, "damaged_pwr.v")
        open(dmg, "w").write(txt[:mm.start(2)] + other + txt[mm.end(2):])
        ref = os.path.join(work, "ref_cells.spice")
        RS.ref_cells(ref)
        ext = os.path.join(out, "gcd", "ifpac", a["top"] + "_extracted.spice")
        lv = RS.netgen(ext, ref, dmg, a["top"], os.path.join(work, "lvs.out"))
        caught = not lv["match"]
        detail = "net %s -> %s: %s" % (mm.group(2), other, lv["final"])
    else:
        caught, detail = False, "no clock buffer input found to move"
    t.check("control: a clock buffer input moved in the netlist -> LVS does not match", caught, detail)
    rows.append(dict(fault="spine gcd: one clock buffer input moved to another net in the reference netlist",
                     check="netgen LVS of the merged GDS", pristine_ok=bool(a["lvs"]["match"]), damaged_ok=not caught, detail=detail))
    if fault_json:
        with open(fault_json, "a") as f:
            for r in rows:
                f.write(json.dumps(r) + "\n")


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "spine"))
    ap.add_argument("--reuse", action="store_true")
    ap.add_argument("--fault-json")
    ap.add_argument("--variants", nargs="+", default=["ifpac"], choices=RS.VARIANTS,
                    help="gcd variants to run (the hd-only comparison run is `make spine-gcd`)")
    ap.add_argument("--md", help="report to write (default: spine_block.md in --out; the committed one is make spine-report's)")
    a = ap.parse_args()
    out = os.path.abspath(a.out)
    os.makedirs(out, exist_ok=True)
    T0 = time.time()
    t = T()
    with tempfile.TemporaryDirectory(prefix="spine") as work:
        floorplan_checks(t, work)
        antenna_check(t, work)
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(2) as ex:   # the small keep-tree runs beside the gcd pair
        kept, control = ex.submit(keep_tree_run, out, 1), ex.submit(keep_tree_run, out, 0)
        res = gcd_checks(t, out, a.reuse, a.variants, a.md or os.path.join(out, "spine_block.md"))
        keep_tree_checks(t, kept.result(), control.result(), a.fault_json)
    if res and res.get("drc") and res.get("lvs"):
        controls(t, out, res, a.fault_json)
    print("test wall time %.0f s" % (time.time() - T0))
    np_ = sum(1 for r in t.rows if r[1])
    nf = len(t.rows) - np_
    print("%d passed, %d failed" % (np_, nf))
    return 1 if nf else 0


if __name__ == "__main__":
    sys.exit(main())
