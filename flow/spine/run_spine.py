#!/usr/bin/env python3
"""Clock spine in a real hd block: ORFS runs of a design with its clock tree in ifpac_12t bands (variant
`ifpac`) and with an hd-only tree (variant `hd`, same flow, die and SDC), then the checks and the report.

  run_spine.py run    --design gcd|lfsr [--variants ifpac hd] [--out build/spine] [--checks ifpac|all|none]
                      [--reuse-orfs]   (checks only, on the ORFS results of the last run)
  run_spine.py report [--out build/spine] [--md reports/spine_block.md]

Designs: flow/spine/designs/<design>/config.mk (each includes flow/spine/spine.mk, the recipe).
Stages per variant (results in <out>/<design>/<variant>/, summary results.json beside the ORFS tree):
  orfs     make -C $FLOW_HOME DESIGN_CONFIG=... WORK_HOME=... SPINE_CLOCK=<variant> (synthesis to 6_final.gds)
  inspect  openroad: rows and masters per site, instances off their site, block power pins, power-aware netlist
  drc      Magic drc(full) and KLayout sky130A_mr.drc (feol beol offgrid) on the merged 6_final.gds
  lvs      Magic extraction of 6_final.gds vs the power-aware netlist (netgen; cells/*.spice for ifpac_12t,
           the kit's sky130_fd_sc_hd.spice for hd)
  sta      OpenSTA with 6_final.spef at tt and ss (hd ss_100C_1v60 with our ss_100C_1v60): latency at every
           flop clock pin, skew, worst slacks, report_power, the clock tree's cells and area
  png      KLayout picture of the routed block (<out>/<design>_<variant>.png)
--checks: which variants get drc/lvs (default ifpac; inspect, sta and png always run).
Threads: every OpenROAD run uses SPINE_THREADS (default 2) whatever the machine, so results do not depend on
it.  Exit 1 when a check fails, 2 on a tool error.
"""
import argparse, json, os, re, shutil, subprocess, sys, time
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.dirname(HERE))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
MAGICRC = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
HD = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd")
HD_SPICE = os.path.join(HD, "spice", "sky130_fd_sc_hd.spice")
HD_LYP = os.path.join(FLOW_HOME, "platforms", "sky130hd", "sky130hd.lyp")
THREADS = int(os.environ.get("SPINE_THREADS", "2"))
VARIANTS = ("ifpac", "hd")
# STA corners: the kit's library and ours at the same process, temperature and voltage
CORNERS = {
    "tt": [os.path.join(HD, "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib"),
           os.path.join(ROOT, "views", "lib", "ifpac_12t__tt_025C_1v80.lib")],
    "ss": [os.path.join(HD, "lib", "sky130_fd_sc_hd__ss_100C_1v60.lib"),
           os.path.join(ROOT, "views", "lib", "ifpac_12t__ss_100C_1v60.lib")],
}
os.environ.setdefault("OMP_WAIT_POLICY", "PASSIVE")
os.environ.setdefault("GOMP_SPINCOUNT", "0")


class ToolError(Exception):
    pass


def sh(cmd, log, env=None, cwd=None, timeout=4 * 3600):
    t0 = time.time()
    with open(log, "w") as f:
        f.write("$ " + " ".join(cmd) + "\n")
        f.flush()
        p = subprocess.run(cmd, env=env, cwd=cwd, stdin=subprocess.DEVNULL, stdout=f, stderr=subprocess.STDOUT,
                           text=True, timeout=timeout)
    text = open(log).read()
    if p.returncode:
        raise ToolError("%s failed (rc=%d), see %s:\n%s" % (os.path.basename(cmd[0]), p.returncode, log, text[-1500:]))
    return text, time.time() - t0


def design_config(design):
    cfg = os.path.join(HERE, "designs", design, "config.mk")
    if not os.path.isfile(cfg):
        raise ToolError("no design config %s" % cfg)
    return cfg


def design_name(design):
    m = re.search(r"^export DESIGN_NAME\s*=\s*(\S+)", open(design_config(design)).read(), re.M)
    return m.group(1)


def progress(msg):
    print("[spine %s] %s" % (time.strftime("%H:%M:%S"), msg), flush=True)


# ------------------------------------------------------------------------------------------------ stages

def orfs_env():
    """The environment for an ORFS make: never the calling make's jobserver and flags (under `make -j test` ORFS
    would run its stages in parallel, and its side-effect targets such as 2_1_floorplan.sdc then go missing)."""
    env = dict(os.environ, OMP_NUM_THREADS=str(THREADS))
    for k in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(k, None)
    return env


def st_orfs(design, variant, work, res, reuse=False):
    env = orfs_env()
    cmd = ["make", "-C", FLOW_HOME, "DESIGN_CONFIG=" + design_config(design), "WORK_HOME=" + work,
           "SPINE_CLOCK=" + variant, "NUM_CORES=%d" % THREADS, "IFPAC_HOME=" + ROOT]
    if reuse:
        log, t = open(os.path.join(work, "orfs.log")).read(), 0.0
    else:
        log, t = sh(cmd, os.path.join(work, "orfs.log"), env=env)
    top = design_name(design)
    rdir = os.path.join(work, "results", "sky130hd", top, "base")
    ldir = os.path.join(work, "logs", "sky130hd", top, "base")
    need = ["6_final.gds", "6_final.odb", "6_final.v", "6_final.sdc", "6_final.spef"]
    miss = [n for n in need if not os.path.isfile(os.path.join(rdir, n))]
    if miss:
        raise ToolError("ORFS finished without %s (see %s)" % (", ".join(miss), os.path.join(work, "orfs.log")))
    route = open(os.path.join(ldir, "5_2_route.log")).read()
    v = re.findall(r"Number of violations = (\d+)", route)
    res["route_violations"] = int(v[-1]) if v else None
    merge = open(os.path.join(ldir, "6_1_merge.log")).read()
    res["gds"] = {"ok": "All LEF cells have matching GDS" in merge and "[ERROR]" not in merge,
                  "errors": re.findall(r"\[ERROR\].*", merge)}
    stages = re.findall(r"^(\d_\w+)\s+(\d+)\s+\d+\s", log, re.M)
    res["orfs_stages_s"] = {k: int(s) for k, s in stages}
    cts = re.search(r'^clock_tree_synthesis .*-buf_list "([^"]+)" -root_buf (\S+)', open(os.path.join(ldir, "4_1_cts.log")).read(), re.M)
    res["cts"] = {"buffers": cts.group(1).split(), "root": cts.group(2)} if cts else None
    res["top"] = top
    return t, rdir


def st_inspect(work, rdir, res):
    pwr = os.path.join(work, "final_pwr.v")
    env = dict(os.environ, ODB=os.path.join(rdir, "6_final.odb"), PWR_V=pwr)
    log, t = sh(["openroad", "-exit", "-no_init", "-threads", str(THREADS), os.path.join(HERE, "inspect.tcl")],
                os.path.join(work, "inspect.log"), env=env, cwd=work)
    if "INSPECT_DONE" not in log:
        raise ToolError("inspect did not finish, see inspect.log")
    res["rows"] = {s: int(n) for s, n in re.findall(r"^ROWS (\S+) (\d+)", log, re.M)}
    masters = {}
    for m, site, n in re.findall(r"^MASTER (\S+) (\S+) (\d+)", log, re.M):
        masters[m] = {"site": site, "count": int(n)}
    res["masters"] = masters
    res["offsite"] = re.findall(r"^OFFSITE (.*)$", log, re.M)
    pins = {}
    for net, use, layer, _ in re.findall(r"^BPIN (\S+) (\S+) (\S+) (\d+)", log, re.M):
        pins.setdefault(net, {"use": use, "layers": {}})
        pins[net]["layers"][layer] = pins[net]["layers"].get(layer, 0) + 1
    res["power_pins"] = pins
    for k in ("DIE", "CORE"):
        m = re.search(r"^%s (\S+) (\S+) (\S+) (\S+)" % k, log, re.M)
        x0, y0, x1, y1 = (float(v) for v in m.groups())
        res[k.lower()] = {"box_um": [x0, y0, x1, y1], "area_um2": round((x1 - x0) * (y1 - y0), 3)}
    return t, pwr


def st_drc(work, rdir, res):
    import magic_drc, klayout_drc
    gds, top = os.path.join(rdir, "6_final.gds"), res["top"]

    def mag():
        t = time.time()
        r, errs = magic_drc.magic_drc(gds=[gds], cells=[top], log=os.path.join(work, "magic_drc.log"))
        if errs or top not in r:
            raise ToolError("magic drc: %s" % errs)
        return r[top], time.time() - t

    def kl():
        t = time.time()
        d = os.path.join(work, "kdrc")
        os.makedirs(d, exist_ok=True)
        return klayout_drc.drc_top(gds, top, d, THREADS)[top], time.time() - t

    t0 = time.time()
    with ThreadPoolExecutor(2) as ex:
        fm, fk = ex.submit(mag), ex.submit(kl)
        (m, tm), (k, tk) = fm.result(), fk.result()
    res["drc"] = {"magic_full": m, "klayout_mr": k, "wall_s": {"magic": round(tm, 1), "klayout": round(tk, 1)},
                  "offgrid_cells": offgrid_cells(gds)}
    return time.time() - t0


def offgrid_cells(gds, grid_nm=5):
    """Cells with a shape or label off the manufacturing grid (Magic snaps them and says so; this names them)."""
    import gdstk
    bad = set()
    for c in gdstk.read_gds(gds).cells:
        pts = [pt for p in c.polygons for pt in p.points] + [l.origin for l in c.labels]
        if any(round(v * 1000) % grid_nm for pt in pts for v in pt):
            bad.add(c.name)
    return sorted(bad)


def ref_cells(path):
    """Transistor-level references: our hand schematics and the kit's hd netlists, as one SPICE file."""
    with open(path, "w") as f:
        for s in sorted(os.listdir(os.path.join(ROOT, "cells"))):
            if s.startswith("ifpac_12t__") and s.endswith(".spice"):
                f.write(open(os.path.join(ROOT, "cells", s)).read() + "\n")
        f.write(open(HD_SPICE).read())


def st_lvs(work, rdir, pwr, res):
    t0 = time.time()
    top = res["top"]
    ext = os.path.join(work, top + "_extracted.spice")
    env = dict(os.environ, BLOCK_GDS=os.path.join(rdir, "6_final.gds"), BLOCK_TOP=top, BLOCK_SPICE=ext,
               BLOCK_WORK=os.path.join(work, "ext"))
    log, _ = sh(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, os.path.join(ROOT, "flow", "block", "extract.tcl")],
                os.path.join(work, "extract.log"), env=env)
    if "EXTRACT_DONE" not in log or not os.path.isfile(ext):
        raise ToolError("magic extraction did not finish, see extract.log")
    ref = os.path.join(work, "ref_cells.spice")
    ref_cells(ref)
    res["lvs"] = netgen(ext, ref, pwr, top, os.path.join(work, "lvs.out"))
    return time.time() - t0


def netgen(ext, ref, verilog, top, out):
    js = os.path.splitext(out)[0] + ".json"
    for f in (out, js):
        if os.path.exists(f):
            os.remove(f)
    env = dict(os.environ, LVS_LAYOUT=ext, LVS_REF_CELLS=ref, LVS_VERILOG=verilog, LVS_TOP=top, LVS_OUT=out)
    sh(["netgen", "-batch", "source", os.path.join(ROOT, "flow", "block", "lvs.tcl")], out + ".log", env=env,
       cwd=os.path.dirname(out))
    txt = open(out).read() if os.path.isfile(out) else ""
    final = re.findall(r"Final result:\s*(.*)", txt)
    return {"final": final[-1].strip() if final else "none",
            "match": bool(final) and final[-1].strip() == "Circuits match uniquely." and "Property errors" not in txt,
            "property_errors": "Property errors were found" in txt,
            "devices": [list(map(int, d)) for d in re.findall(r"Number of devices:\s*(\d+)\s*\|\s*Number of devices:\s*(\d+)", txt)[-1:]]}


def parse_sta(out, log):
    r = {"sinks": {}, "clock_cells": []}
    for line in open(out):
        w = line.split()
        if w[0] == "SINK":
            r["sinks"][w[1]] = [float(x) for x in w[2:6]]
        elif w[0] == "CLOCKCELL":
            r["clock_cells"].append({"inst": w[1], "ref": w[2], "area": float(w[3])})
        elif w[0] == "AREA":
            r["design_area_um2"] = round(float(w[2]), 3)
        elif w[0] == "NOLIB":
            r["instances_without_liberty"] = int(w[1])
    text = open(log).read()
    for kind in ("max", "min"):
        m = re.search(r"^worst slack %s (\S+)" % kind, text, re.M)
        r["worst_slack_%s_ns" % ("setup" if kind == "max" else "hold")] = float(m.group(1)) if m else None
    m = re.search(r"^\s*(-?[0-9.]+) setup skew", text, re.M)
    r["report_clock_skew_ps"] = round(abs(float(m.group(1))) * 1e3, 2) if m else None
    pw = {}
    num = r"([-+0-9.]+(?:e[-+]?\d+)?)"
    for g, a, b, c, d in re.findall(r"^(Sequential|Combinational|Clock|Total)" + r"\s+" * 1 + r"\s+".join([num] * 4), text, re.M):
        pw[g.lower()] = {"internal_W": float(a), "switching_W": float(b), "leakage_W": float(c), "total_W": float(d)}
    r["power"] = pw
    arr = list(r["sinks"].values())
    if arr:
        rise_max = [a[0] for a in arr]
        rise_min = [a[1] for a in arr]
        # arrivals in the Liberty time unit, ns
        r["latency_ps"] = {"max": round(max(rise_max) * 1e3, 2), "min": round(min(rise_min) * 1e3, 2),
                           "mean": round(sum(rise_max) / len(rise_max) * 1e3, 2)}
        r["skew_ps"] = round((max(rise_max) - min(rise_max)) * 1e3, 2)
    r["clock_cell_area_um2"] = round(sum(c["area"] for c in r["clock_cells"]), 3)
    r["clock_cell_count"] = len(r["clock_cells"])
    r["sink_count"] = len(r["sinks"])
    return r


def st_sta(work, rdir, res):
    t0 = time.time()
    res["sta"] = {}
    for corner, libs in CORNERS.items():
        for l in libs:
            if not os.path.isfile(l):
                raise ToolError("liberty for corner %s not found: %s (make lib)" % (corner, l))
        out = os.path.join(work, "sta_%s.txt" % corner)
        env = dict(os.environ, STA_LIBS=" ".join(libs), STA_NETLIST=os.path.join(rdir, "6_final.v"),
                   STA_SDC=os.path.join(rdir, "6_final.sdc"), STA_SPEF=os.path.join(rdir, "6_final.spef"),
                   STA_TOP=res["top"], STA_OUT=out)
        log, _ = sh(["sta", "-no_init", "-no_splash", "-exit", os.path.join(HERE, "sta.tcl")],
                    os.path.join(work, "sta_%s.log" % corner), env=env, cwd=work)
        if "STA_DONE" not in log:
            raise ToolError("sta %s did not finish, see sta_%s.log" % (corner, corner))
        bad = re.findall(r"^(?:Warning|Error).*", log, re.M)
        r = parse_sta(out, os.path.join(work, "sta_%s.log" % corner))
        r["libs"] = [os.path.basename(l) for l in libs]
        r["warnings"] = bad
        res["sta"][corner] = r
    return time.time() - t0


def st_png(work, rdir, png, res):
    jobs = os.path.join(work, "png.jobs")
    open(jobs, "w").write("%s %s %s 1600\n" % (os.path.join(rdir, "6_final.gds"), res["top"], png))
    _, t = sh(["klayout", "-zz", "-rd", "jobs=" + jobs, "-rd", "lyp=" + HD_LYP, "-r",
               os.path.join(ROOT, "flow", "block", "render.py")], os.path.join(work, "png.log"))
    res["png"] = os.path.relpath(png, ROOT) if os.path.isfile(png) else None
    return t


def run_variant(design, variant, out, checks, reuse=False):
    work = os.path.join(out, design, variant)
    old = os.path.join(work, "results.json")
    prev = json.load(open(old)) if reuse and os.path.isfile(old) else {"stages_s": {"orfs": None}}
    if reuse and not os.path.isfile(os.path.join(work, "orfs.log")):
        raise ToolError("--reuse-orfs: no earlier ORFS run in %s" % work)
    if not reuse:
        if os.path.isdir(work):
            shutil.rmtree(work)
        os.makedirs(work)
    res = {"design": design, "variant": variant, "stages_s": {}, "threads": THREADS}
    t0 = time.time()
    progress("%s/%s: ORFS (synthesis to GDS)%s" % (design, variant, ", reused" if reuse else ""))
    t, rdir = st_orfs(design, variant, work, res, reuse)
    res["stages_s"]["orfs"] = prev["stages_s"]["orfs"] if reuse else round(t, 1)
    progress("%s/%s: ORFS done in %.0f s; inspect, STA, picture%s" % (design, variant, t, ", DRC, LVS" if checks else ""))
    t, pwr = st_inspect(work, rdir, res)
    res["stages_s"]["inspect"] = round(t, 1)
    with ThreadPoolExecutor(4) as ex:
        jobs = {"sta": ex.submit(st_sta, work, rdir, res),
                "png": ex.submit(st_png, work, rdir, os.path.join(out, "%s_%s.png" % (design, variant)), res)}
        if checks:
            jobs["drc"] = ex.submit(st_drc, work, rdir, res)
            jobs["lvs"] = ex.submit(st_lvs, work, rdir, pwr, res)
        for k, f in jobs.items():
            res["stages_s"][k] = round(f.result(), 1)
    res["wall_s"] = round(time.time() - t0, 1)
    json.dump(res, open(os.path.join(work, "results.json"), "w"), indent=1, sort_keys=True)
    progress("%s/%s: done in %.0f s" % (design, variant, res["wall_s"]))
    return res


def failures(res, checks):
    bad = []
    n = "%s/%s" % (res["design"], res["variant"])
    if res.get("route_violations") != 0:
        bad.append("%s: %s route violations" % (n, res.get("route_violations")))
    if not res.get("gds", {}).get("ok"):
        bad.append("%s: GDS merge %s" % (n, res.get("gds")))
    if res.get("offsite"):
        bad.append("%s: instances off their site's rows: %s" % (n, res["offsite"][:3]))
    if checks:
        for deck in ("magic_full", "klayout_mr"):
            d = res["drc"][deck]
            if d["total"]:
                bad.append("%s: %s %d DRC errors %s" % (n, deck, d["total"], d["rules"]))
        if not res["lvs"]["match"]:
            bad.append("%s: LVS %s" % (n, res["lvs"]["final"]))
    return bad


# ------------------------------------------------------------------------------------------------ report

def fmt(x, nd=1):
    return ("%%.%df" % nd) % x if isinstance(x, (int, float)) and not isinstance(x, bool) else str(x)


def ours(r):
    return sum(v["count"] for k, v in r["masters"].items() if k.startswith("ifpac_12t__"))


def write_report(out, md):
    designs = {}
    for d in sorted(os.listdir(out)) if os.path.isdir(out) else []:
        for v in VARIANTS:
            p = os.path.join(out, d, v, "results.json")
            if os.path.isfile(p):
                designs.setdefault(d, {})[v] = json.load(open(p))
    if not designs:
        raise ToolError("no results in %s" % out)
    L = []
    w = L.append
    w("# Clock spine in an hd block: ifpac_12t clock cells in bands of 4.08 um rows between sky130_fd_sc_hd rows")
    w("")
    w("Written by `flow/spine/run_spine.py report` from `build/spine/*/*/results.json` (`make spine-gcd`,")
    w("`make spine-large`; `make test` runs gcd). Do not edit. Pictures: `build/spine/<design>_<variant>.png`.")
    w("")
    w("Both variants of a design go through the same ORFS recipe (`flow/spine/spine.mk`), die, SDC and settings:")
    w("`ifpac` = hd rows with bands of 2 ifpac_12t rows, CTS from ifpac_12t clock buffers; `hd` = the same die with")
    w("hd rows only, CTS from sky130_fd_sc_hd clock buffers of the same drives (each design's buffers below).")
    w("Sinks are the design's hd flops in both. STA: OpenSTA on 6_final.v with the OpenRCX SPEF; tt = both")
    w("libraries at tt_025C_1v80, ss = both at ss_100C_1v60. Latency = clock arrival at a flop clock pin (rising")
    w("edge, propagated, from the clock port); skew = max - min over all flops; `report_clock_skew` = OpenSTA's")
    w("setup skew. Clock power = the `Clock` group of `report_power` (the clock-tree cells with the switching of")
    w("the nets they drive, flop clock pins included), default activities. Clock cells = every buffer/inverter")
    w("reached from the clock port through buffers/inverters (CTS's dummy loads included).")
    w("")
    for d, vs in sorted(designs.items()):
        a = vs.get("ifpac")
        w("## %s" % d)
        w("")
        if a:
            w("### Physical proof (ifpac variant)")
            w("")
            w("| check | result |")
            w("|---|---|")
            w("| rows | %s |" % ", ".join("%s %d" % kv for kv in sorted(a["rows"].items())))
            w("| die / core (um) | %s / %s |" % (" ".join(fmt(v, 2) for v in a["die"]["box_um"]),
                                               " ".join(fmt(v, 2) for v in a["core"]["box_um"])))
            w("| detailed route violations | %s |" % a["route_violations"])
            w("| merged GDS | %s |" % ("ok, all LEF cells have GDS" if a["gds"]["ok"] else a["gds"]["errors"]))
            if "drc" in a:
                for deck, label in (("magic_full", "Magic drc(full), whole merged GDS"),
                                    ("klayout_mr", "KLayout sky130A_mr.drc feol beol offgrid, whole merged GDS")):
                    x = a["drc"][deck]
                    w("| %s | %s errors %s |" % (label, x["total"], x["rules"] or ""))
                og = a["drc"].get("offgrid_cells")
                if og is not None:
                    w("| cells with shapes off the 5 nm grid (Magic snaps them with a warning) | %s |" % (
                        ", ".join(og) + (" (kit cells)" if og and all(c.startswith("sky130_fd_sc_hd__") for c in og) else "")
                        if og else "none"))
            if "lvs" in a:
                w("| netgen LVS: Magic extraction vs power-aware netlist (cells/ + kit hd spice) | %s%s, devices %s |" % (
                    a["lvs"]["final"], " (property errors)" if a["lvs"]["property_errors"] else "",
                    " / ".join(str(x) for x in (a["lvs"]["devices"][0] if a["lvs"]["devices"] else []))))
            w("| instances off their site's rows | %d |" % len(a["offsite"]))
            w("| block power pins | %s |" % ", ".join("%s (%s) %s" % (n, p["use"].lower(), ", ".join(
                "%s x%d" % kv for kv in sorted(p["layers"].items()))) for n, p in sorted(a["power_pins"].items())))
            w("| ifpac_12t instances | %s |" % ", ".join("%s %d" % (k.replace("ifpac_12t__", ""), v["count"])
                                                        for k, v in sorted(a["masters"].items()) if k.startswith("ifpac_12t__")))
            w("")
        cols = [(v, vs[v]) for v in VARIANTS if v in vs]
        w("### ifpac_12t spine vs hd-only clock tree")
        w("")
        w("| quantity | " + " | ".join(c for c, _ in cols) + " |")
        w("|---|" + "---|" * len(cols) + "")
        w("| flops (sinks) | " + " | ".join(str(r["sta"]["tt"]["sink_count"]) for _, r in cols) + " |")
        w("| CTS buffers (root) | " + " | ".join(
            "%s (%s)" % (", ".join(r["cts"]["buffers"]), r["cts"]["root"]) if r.get("cts") else "?" for _, r in cols) + " |")
        for corner in ("tt", "ss"):
            S = [r["sta"][corner] for _, r in cols]
            w("| %s: clock latency max / mean / min (ps) | " % corner + " | ".join(
                "%s / %s / %s" % (fmt(s["latency_ps"]["max"]), fmt(s["latency_ps"]["mean"]), fmt(s["latency_ps"]["min"])) for s in S) + " |")
            w("| %s: skew, max - min over the flops (ps) | " % corner + " | ".join(fmt(s["skew_ps"]) for s in S) + " |")
            w("| %s: report_clock_skew -setup (ps) | " % corner + " | ".join(fmt(s["report_clock_skew_ps"]) for s in S) + " |")
            w("| %s: clock-tree power, total (uW) | " % corner + " | ".join(fmt(s["power"]["clock"]["total_W"] * 1e6) for s in S) + " |")
            w("| %s: clock-tree power, internal / switching (uW) | " % corner + " | ".join(
                "%s / %s" % (fmt(s["power"]["clock"]["internal_W"] * 1e6), fmt(s["power"]["clock"]["switching_W"] * 1e6)) for s in S) + " |")
            w("| %s: worst setup / hold slack (ns) | " % corner + " | ".join(
                "%s / %s" % (fmt(s["worst_slack_setup_ns"], 3), fmt(s["worst_slack_hold_ns"], 3)) for s in S) + " |")
        T = [r["sta"]["tt"] for _, r in cols]
        w("| clock cells (count, area um^2) | " + " | ".join("%d, %s" % (s["clock_cell_count"], fmt(s["clock_cell_area_um2"])) for s in T) + " |")
        w("| clock cells by type | " + " | ".join(", ".join("%s %d" % (k, n) for k, n in sorted(
            {c["ref"]: sum(1 for x in s["clock_cells"] if x["ref"] == c["ref"]) for c in s["clock_cells"]}.items())) for s in T) + " |")
        w("| total cell area, netlist instances with Liberty (um^2) | " + " | ".join(fmt(s["design_area_um2"]) for s in T) + " |")
        w("| die / core area (um^2) | " + " | ".join("%s / %s" % (fmt(r["die"]["area_um2"]), fmt(r["core"]["area_um2"])) for _, r in cols) + " |")
        w("| route violations | " + " | ".join(str(r["route_violations"]) for _, r in cols) + " |")
        w("| ORFS wall time (s, %d threads) | " % cols[0][1]["threads"] + " | ".join(fmt(r["stages_s"]["orfs"], 0) for _, r in cols) + " |")
        w("| checks wall time: DRC / LVS / STA (s) | " + " | ".join(" / ".join(fmt(r["stages_s"].get(k, "-"), 0) for k in ("drc", "lvs", "sta")) for _, r in cols) + " |")
        w("")
        if "ifpac" in vs and "hd" in vs:
            A, H = vs["ifpac"]["sta"], vs["hd"]["sta"]
            goals = [("%s latency (max)" % c, A[c]["latency_ps"]["max"], H[c]["latency_ps"]["max"], "ps") for c in ("tt", "ss")]
            goals += [("%s skew (max - min)" % c, A[c]["skew_ps"], H[c]["skew_ps"], "ps") for c in ("tt", "ss")]
            goals += [("%s report_clock_skew" % c, A[c]["report_clock_skew_ps"], H[c]["report_clock_skew_ps"], "ps") for c in ("tt", "ss")]
            goals += [("tt clock-tree power", A["tt"]["power"]["clock"]["total_W"] * 1e6, H["tt"]["power"]["clock"]["total_W"] * 1e6, "uW")]
            w("Goal (ours ahead on latency and skew at both corners and on clock power at tt):")
            w("")
            w("| quantity | ifpac / hd | ahead |")
            w("|---|---|---|")
            for name, x, y, u in goals:
                w("| %s | %s / %s %s (%+.1f %%) | %s |" % (name, fmt(x), fmt(y), u, 100.0 * (x - y) / y if y else 0.0,
                                                         "yes" if x < y else "no"))
            w("")
    os.makedirs(os.path.dirname(os.path.abspath(md)), exist_ok=True)
    open(md, "w").write("\n".join(L) + "\n")
    return md


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cmd", choices=["run", "report"])
    ap.add_argument("--design", default="gcd")
    ap.add_argument("--variants", nargs="+", default=list(VARIANTS), choices=VARIANTS)
    ap.add_argument("--checks", default="ifpac", choices=["ifpac", "all", "none"])
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "spine"))
    ap.add_argument("--md", default=os.path.join(ROOT, "reports", "spine_block.md"))
    ap.add_argument("--reuse-orfs", action="store_true", help="keep the last ORFS results, rerun only the checks")
    a = ap.parse_args()
    out = os.path.abspath(a.out)
    try:
        if a.cmd == "report":
            print("wrote " + write_report(out, a.md))
            return 0
        design_config(a.design)
        t0 = time.time()
        chk = {v: a.checks == "all" or a.checks == v for v in a.variants}
        with ThreadPoolExecutor(len(a.variants)) as ex:
            futs = {v: ex.submit(run_variant, a.design, v, out, chk[v], a.reuse_orfs) for v in a.variants}
            res = {v: f.result() for v, f in futs.items()}
        bad = []
        for v, r in res.items():
            bad += failures(r, chk[v])
            print("%s/%s: %.0f s %s" % (a.design, v, r["wall_s"], json.dumps(r["stages_s"])))
        print("wrote " + write_report(out, a.md))
        print("spine flow wall time %.0f s" % (time.time() - t0))
        for b in bad:
            print("FAIL " + b)
        return 1 if bad else 0
    except (ToolError, subprocess.SubprocessError, OSError) as e:
        print("error: %s" % e, file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
