#!/usr/bin/env python3
"""Block flow: place, route, merge, check and time one structural block on an ORFS-style platform.

  run_block.py run    [--platform ifpac_12t|sky130hd|both] [--design tests/cases/clock_tree.v] [--out build/block]
  run_block.py report [--out build/block] [--md reports/clock_tree.md]

One script for both platforms; the platform's own config.mk gives every file and cell name
(flow/block/printvars.mk): ifpac_12t = platform/ifpac_12t (ours), sky130hd = $FLOW_HOME/platforms/sky130hd
(the kit's, read in place).  For sky130hd the netlist is the same design with the kit's cell names
(tiehi/tielo -> conb_1 HI/LO).  Stages (ifpac_12t runs them all, sky130hd 1, 2 and 6):
  1 pnr      openroad flow/block/pnr.tcl: floorplan, taps, PDN, place, decap+fill, route, OpenRCX SPEF
  2 areas    from pnr
  3 gds      KLayout def2stream (ORFS util): routed DEF + our cell GDS -> <top>.gds
  4 drc      Magic drc(full) and KLayout sky130A_mr.drc (feol beol offgrid) on the merged GDS
  5 lvs      Magic extraction of the merged GDS vs write_verilog -include_pwr_gnd (netgen): with the cells from
             the library's SPICE netlist (views/spice), and with the cells as black boxes from the power-pin
             Verilog (views/verilog/ifpac_12t.pp.v; a copy without one power pin must fail)
  6 sta      OpenSTA with the SPEF at every corner of the platform (ours: all characterised corners; the kit:
             its Liberty files of the same names): latency/skew at the 64 leaves, switched capacitance
Results: <out>/<platform>/results.json; logs beside it.  Exit 1 when a check fails, 2 on tool errors.
Liberty: views/lib/*.lib (the characterised views; the flow stops if they are missing).
"""
import argparse, glob, json, os, re, shutil, subprocess, sys, time
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.dirname(HERE))
from inputs import ArgumentParser, guard, lef_syntax, need_file  # noqa: E402
from charlib.common import kit_ref  # noqa: E402
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
MAGICRC = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
MR_DECK = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "klayout", "drc", "sky130A_mr.drc")
HD_LIB_DIR = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")

TOP = "clock_tree"
CORE_UTILIZATION = 40      # percent, both platforms
CORE_MARGIN = 4            # um between core and die (pins on the die edge)
LEAF_PREFIX = "u_leaf_"
GATE_FROM, GATE_TO, GATE_PREFIX = "d", "gate_q", "u_g_"     # the chain of logic gates off the tree
# Both platforms run side by side: half the cores each (the design is small).  OpenMP threads must not spin
# (toolchain notes: spinning threads on a loaded machine slowed processes by 20x).
THREADS = max(1, min(4, (os.cpu_count() or 2) // 2))
os.environ.setdefault("OMP_WAIT_POLICY", "PASSIVE")
os.environ.setdefault("GOMP_SPINCOUNT", "0")

from charlib.common import CORNERS  # noqa: E402

PLATFORMS = {
    "ifpac_12t": {"dir": os.path.join(ROOT, "platform", "ifpac_12t"), "prefix": "ifpac_12t__", "full": True},
    "sky130hd": {"dir": os.path.join(FLOW_HOME, "platforms", "sky130hd"), "prefix": "sky130_fd_sc_hd__", "full": False,
                 # the kit's Liberty files read in place (ORFS ships only tt), at every corner name we also have
                 "corners": {c: os.path.join(HD_LIB_DIR, "sky130_fd_sc_hd__%s.lib" % c) for c in CORNERS
                             if os.path.isfile(os.path.join(HD_LIB_DIR, "sky130_fd_sc_hd__%s.lib" % c))},
                 "decaps": "sky130_fd_sc_hd__decap_8 sky130_fd_sc_hd__decap_4"},
}
# the corners of the detailed rows of the report: one typical and one slow corner both libraries have
DETAIL_CORNERS = ("tt_025C_1v80", "ss_100C_1v60")


class ToolError(Exception):
    pass


def sh(cmd, log, env=None, cwd=None, timeout=1800):
    t0 = time.time()
    p = subprocess.run(cmd, env=env, cwd=cwd, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout)
    with open(log, "w") as f:
        f.write("$ " + " ".join(cmd) + "\n" + p.stdout + p.stderr)
    if p.returncode:
        raise ToolError("%s failed (rc=%d), see %s:\n%s" % (os.path.basename(cmd[0]), p.returncode, log,
                                                          (p.stdout + p.stderr)[-2000:]))
    return p.stdout + p.stderr, time.time() - t0


def platform_vars(name, libdir=None, lef=None):
    pl = PLATFORMS[name]
    cmd = ["make", "-s", "-f", os.path.join(HERE, "printvars.mk"), "PLATFORM_DIR=" + pl["dir"], "PLATFORM=" + name,
           "FLOW_HOME=" + FLOW_HOME]
    if libdir:
        cmd.append("IFPAC_LIB_DIR=" + libdir)
    if lef:
        cmd.append("IFPAC_LEF=" + lef)
    p = subprocess.run(cmd, capture_output=True, text=True, check=True)
    v = dict(l.split("=", 1) for l in p.stdout.splitlines() if "=" in l)
    # ORFS defaults for what a platform may leave out
    v["MAKE_TRACKS"] = v.get("MAKE_TRACKS") or os.path.join(pl["dir"], "make_tracks.tcl")
    v["SET_RC_TCL"] = v.get("SET_RC_TCL") or os.path.join(pl["dir"], "setRC.tcl")
    v["DECAP_CELLS"] = v.get("DECAP_CELLS") or pl.get("decaps", "")
    if v.get("IFPAC_STA_CORNERS"):
        v["corners"] = dict(c.split("=", 1) for c in v["IFPAC_STA_CORNERS"].split())
    else:
        v["corners"] = pl["corners"]
    return v


def lib_dir(out):
    """views/lib: the characterised Liberty (a missing file is an error, never replaced by a stand-in)."""
    real = os.path.join(ROOT, "views", "lib")
    need = ["ifpac_12t__%s.lib" % c for c in CORNERS]
    missing = [n for n in need if not os.path.isfile(os.path.join(real, n))]
    if missing:
        sys.exit("run_block: missing %s in views/lib (make lib)" % ", ".join(missing))
    return real, False


def kit_short(kind, n):
    """The kit cell standing in for one of ours: drivers by flow/charlib (hvt -> same family, past the kit's
    largest drive -> its largest), everything else by name."""
    try:
        return kit_ref(kind, int(n))[0]
    except ValueError:
        return "%s_%s" % (kind, n)


def map_netlist(src, dst, prefix, kit_lefs):
    """Same design with the kit's cell names: ifpac_12t__X -> <prefix>X; tie cells -> conb_1 HI / LO.  An unconnected
    physical instance (tap, decap, fill) whose name the kit's LEF lacks stays out: nothing in the design needs it."""
    kit = set(re.findall(r"^MACRO\s+(\S+)", "\n".join(open(f).read() for f in kit_lefs), re.M))
    s = re.sub(r"^[ \t]*ifpac_12t__(\w+)[ \t]+\w+[ \t]*\([ \t]*\);\n",
               lambda m: m.group(0) if prefix + m.group(1) in kit else "", open(src).read(), flags=re.M)
    s = re.sub(r"ifpac_12t__tiehi_1(\s+\w+\s*\(\s*\.)HI\b", prefix + r"conb_1\1HI", s)
    s = re.sub(r"ifpac_12t__tielo_1(\s+\w+\s*\(\s*\.)LO\b", prefix + r"conb_1\1LO", s)
    # hvt variants -> the kit's cell of the same family (all its pfets are hvt); past its largest drive, its largest
    s = re.sub(r"ifpac_12t__(\w+?)_(\d+)\b", lambda m: "ifpac_12t__" + kit_short(m.group(1), m.group(2)), s)
    s = s.replace("ifpac_12t__", prefix)
    s = "// %s: %s with the kit's cell names (written by flow/block/run_block.py)\n" % (os.path.basename(dst), src) + s
    open(dst, "w").write(s)


# ------------------------------------------------------------------------------------------- stages

def st_pnr(v, design, work, res):
    env = dict(os.environ)
    for k, val in v.items():
        if isinstance(val, str):
            env[k] = val
    env.update(OMP_NUM_THREADS=str(THREADS), DESIGN_V=design, TOP=TOP, OUT_DIR=work, CORE_UTILIZATION=str(CORE_UTILIZATION),
               CORE_MARGIN=str(CORE_MARGIN), SDC_FILE=os.path.join(HERE, "clock_tree.sdc"), THREADS=str(THREADS),
               FLOW_HOME=FLOW_HOME)
    log, t = sh(["openroad", "-exit", "-no_init", "-threads", str(THREADS), os.path.join(HERE, "pnr.tcl")],
                os.path.join(work, "pnr.log"), env=env, cwd=work)
    m = re.search(r"^ROUTE_VIOLATIONS (\d+)", log, re.M)
    res["route_violations"] = int(m.group(1)) if m else None
    a = re.search(r"^AREA (.*)$", log, re.M).group(1).split()
    area = {a[i]: float(a[i + 1]) for i in range(0, len(a), 2)}
    res["area"] = area
    # a cell of the design without Liberty is placed and routed, but nothing times it (physical cells need none)
    res["no_liberty"] = sorted(set(re.findall(r"LEF master (\S+) has no liberty cell", log)) & set(res["design_cells"]))
    res["counts"] = {k: int(n) for n, k in [(re.search(p, log).group(1) if re.search(p, log) else 0, k)
                                            for p, k in [(r"Inserted (\d+) tapcells", "taps"),
                                                         (r"Placed (\d+) filler instances", "fillers")]]}
    steps = re.findall(r"^FLOWSTEP ([0-9.]+) (\w+)", log, re.M)
    res["pnr_steps_s"] = {steps[i][1]: round(float(steps[i][0]) - float(steps[i - 1][0]), 2) for i in range(1, len(steps))}
    dm = re.findall(r"^\s*-\s+\S+\s+(\S+)\s+\+\s+(?:SOURCE \w+ \+ )?(?:PLACED|FIXED)", open(os.path.join(work, TOP + ".def")).read(), re.M)
    inst = {}
    for m_ in dm:
        inst[m_] = inst.get(m_, 0) + 1
    res["instances"] = inst
    return t


def st_gds(v, work, res):
    lyt = os.path.join(work, "klayout.lyt")
    lefs = [v["TECH_LEF"]] + v["SC_LEF"].split()
    sh([sys.executable, os.path.join(FLOW_HOME, "util", "generate_klayout_tech.py"), "--template", v["KLAYOUT_TECH_FILE"],
        "--output", lyt, "--lef-files"] + lefs + ["--reference-dir", work], os.path.join(work, "lyt.log"))
    gds = os.path.join(work, TOP + ".gds")
    if os.path.exists(gds):
        os.remove(gds)
    log, t = sh(["klayout", "-zz", "-rd", "design_name=" + TOP, "-rd", "in_def=" + os.path.join(work, TOP + ".def"),
                 "-rd", "in_files=" + v["GDS_FILES"], "-rd", "config_file=", "-rd", "seal_file=", "-rd", "out_file=" + gds,
                 "-rd", "tech_file=" + lyt, "-rd", "layer_map=", "-r", os.path.join(FLOW_HOME, "util", "def2stream.py")],
                os.path.join(work, "def2stream.log"))
    res["gds"] = {"ok": "All LEF cells have matching GDS" in log and "[ERROR]" not in log and os.path.isfile(gds),
                  "errors": re.findall(r"\[ERROR\].*", log)}
    if os.path.isfile(gds):
        res["gds"]["pin_metal"] = pin_metal(gds)
    return t


def pin_metal(gds):
    """def2stream writes the block's I/O pins on the pin purpose (xx/16) only; a pin is metal too (the router
    counted it in the wire's area), so its shape goes onto the drawing purpose (xx/20) of the same layer."""
    import gdstk
    lib = gdstk.read_gds(gds)
    top = next(c for c in lib.top_level() if c.name == TOP)
    pins = [p for p in top.polygons if p.datatype == 16 and 67 <= p.layer <= 72]
    for p in pins:
        top.add(gdstk.Polygon(p.points, layer=p.layer, datatype=20))
    lib.write_gds(gds)
    return len(pins)


def st_drc(work, res):
    import magic_drc, klayout_drc
    gds = os.path.join(work, TOP + ".gds")
    t0 = time.time()

    def mag():
        t = time.time()
        r, errs = magic_drc.magic_drc(gds=[gds], cells=[TOP], log=os.path.join(work, "magic_drc.log"))
        if errs or TOP not in r:
            raise ToolError("magic drc: %s" % errs)
        return r[TOP], time.time() - t

    def kl():
        t = time.time()
        d = os.path.join(work, "kdrc")
        os.makedirs(d, exist_ok=True)
        r = klayout_drc.drc_top(gds, TOP, d, THREADS)
        return r[TOP], time.time() - t

    with ThreadPoolExecutor(2) as ex:
        fm, fk = ex.submit(mag), ex.submit(kl)
        (m, tm), (k, tk) = fm.result(), fk.result()
    res["drc"] = {"magic_full": m, "klayout_mr": k, "wall_s": {"magic": round(tm, 2), "klayout": round(tk, 2)}}
    return time.time() - t0


def st_lvs(v, work, res):
    t0 = time.time()
    ext = os.path.join(work, TOP + "_extracted.spice")
    env = dict(os.environ, BLOCK_GDS=os.path.join(work, TOP + ".gds"), BLOCK_TOP=TOP, BLOCK_SPICE=ext,
               BLOCK_WORK=os.path.join(work, "ext"))
    log, _ = sh(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, os.path.join(HERE, "extract.tcl")],
                os.path.join(work, "extract.log"), env=env)
    if "EXTRACT_DONE" not in log or not os.path.isfile(ext):
        raise ToolError("magic extraction did not finish, see extract.log")
    ref = os.path.join(work, "ref_cells.spice")
    with open(ref, "w") as f:
        for s in v["IFPAC_SPICE_FILES"].split():
            f.write(open(s).read() + "\n")
    out = os.path.join(work, "lvs.out")
    env = dict(os.environ, LVS_LAYOUT=ext, LVS_REF_CELLS=ref, LVS_VERILOG=os.path.join(work, TOP + "_pwr.v"),
               LVS_TOP=TOP, LVS_OUT=out)
    for f in (out, os.path.join(work, "lvs.json")):
        if os.path.exists(f):
            os.remove(f)
    sh(["netgen", "-batch", "source", os.path.join(HERE, "lvs.tcl")], os.path.join(work, "netgen.log"), env=env, cwd=work)
    txt = open(out).read()
    final = re.findall(r"Final result:\s*(.*)", txt)
    js = json.load(open(os.path.join(work, "lvs.json"))) if os.path.isfile(os.path.join(work, "lvs.json")) else []
    last = js[-1] if js else {}
    res["lvs_pp"] = lvs_pp(v, work, ext)
    res["lvs"] = {"final": final[-1].strip() if final else "none",
                  "match": bool(final) and final[-1].strip() == "Circuits match uniquely." and "Property errors" not in txt,
                  "property_errors": "Property errors were found" in txt,
                  "badnets": len(last.get("badnets", [])) if isinstance(last, dict) else None,
                  "devices": re.findall(r"Number of devices:\s*(\d+)\s*\|\s*Number of devices:\s*(\d+)", txt)[-1:]
                  if re.search(r"Number of devices", txt) else []}
    return time.time() - t0


def no_device_cells(spice):
    """Names of the subckts without a device line (tap, fill) in a SPICE library."""
    out = []
    for m in re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", open(spice).read(), re.M | re.S | re.I):
        if not re.search(r"^[XMRCDQ]", m.group(2), re.M | re.I):
            out.append(m.group(1))
    return out


def netgen_pp(work, ext, ppv, tag, setup):
    out = os.path.join(work, "lvs_%s.out" % tag)
    for f in (out, os.path.join(work, "lvs_%s.json" % tag)):
        if os.path.exists(f):
            os.remove(f)
    env = dict(os.environ, LVS_LAYOUT=ext, LVS_PP=ppv, LVS_VERILOG=os.path.join(work, TOP + "_pwr.v"), LVS_TOP=TOP,
               LVS_SETUP=setup, LVS_OUT=out)
    sh(["netgen", "-batch", "source", os.path.join(HERE, "lvs_pp.tcl")], os.path.join(work, "netgen_%s.log" % tag),
       env=env, cwd=work)
    txt = open(out).read()
    final = re.findall(r"Final result:\s*(.*)", txt)
    f = final[-1].strip() if final else "none"
    return f, f == "Circuits match uniquely." and "Property errors" not in txt


def lvs_pp(v, work, ext):
    """The routed block against its power-pin netlist with the cells from the pp.v models (black boxes), and the
    same with a copy of the models whose inv_1 lacks its VPB pin (must not match)."""
    setup = os.path.join(work, "lvs_pp_setup.tcl")
    with open(setup, "w") as f:
        f.write("source %s\n" % os.path.join(PDK_ROOT, "sky130A", "libs.tech", "netgen", "sky130A_setup.tcl"))
        f.write("# cells without devices: the extraction has no instance of them (the kit setup's convention)\n")
        for c in no_device_cells(v["IFPAC_SPICE_FILES"].split()[0]):
            f.write('ignore class "-circuit2 %s"\n' % c)
    ppv = v["IFPAC_PP_VERILOG"]
    final, match = netgen_pp(work, ext, ppv, "pp", setup)
    text = open(ppv).read()
    bad = os.path.join(work, "fault_no_vpb.pp.v")
    m = re.search(r"^module ifpac_12t__inv_1 \(([^)]*)\);\n(.*?)^endmodule", text, re.M | re.S)
    body = re.sub(r"^\s*inout\s+VPB;\n", "", m.group(2), flags=re.M)
    ports = ", ".join(p.strip() for p in m.group(1).split(",") if p.strip() != "VPB")
    open(bad, "w").write(text[:m.start()] + "module ifpac_12t__inv_1 (%s);\n%sendmodule" % (ports, body) + text[m.end():])
    ffinal, fmatch = netgen_pp(work, ext, bad, "pp_fault", setup)
    return {"final": final, "match": match, "fault_final": ffinal, "fault_caught": not fmatch,
            "ignored": no_device_cells(v["IFPAC_SPICE_FILES"].split()[0])}


def parse_paths(path):
    dec, txt, i, docs = json.JSONDecoder(), open(path).read(), 0, []
    while True:
        j = txt.find("{", i)
        if j < 0:
            break
        d, i = dec.raw_decode(txt, j)
        docs.extend(d.get("checks", []))
    return docs


def st_sta(v, work, res, vdd):
    t0 = time.time()
    res["sta"] = {}
    for corner, lib in v["corners"].items():
        out = os.path.join(work, "sta_%s.json" % corner)
        env = dict(os.environ, STA_LIBS=lib, STA_NETLIST=os.path.join(work, TOP + ".v"), STA_SPEF=os.path.join(work, TOP + ".spef"),
                   STA_TOP=TOP, STA_SDC=os.path.join(HERE, "clock_tree.sdc"), STA_OUT=out, STA_LEAF_PREFIX=LEAF_PREFIX,
                   STA_CLOCK_PORT="clk", STA_GATE_FROM=GATE_FROM, STA_GATE_TO=GATE_TO)
        log, _ = sh(["sta", "-no_init", "-no_splash", "-exit", os.path.join(HERE, "sta.tcl")],
                    os.path.join(work, "sta_%s.log" % corner), env=env, cwd=work)
        if "STA_DONE" not in log:
            raise ToolError("sta %s did not finish, see sta_%s.log" % (corner, corner))
        if re.search(r"^(Warning|Error).*(spef|SPEF|parasitic)", log, re.M):
            raise ToolError("sta %s: SPEF problem, see sta_%s.log" % (corner, corner))
        black = sorted(set(re.findall(r"module (\S+) not found\.\s+Creating black box", log)) & set(res["design_cells"]))
        paths = parse_paths(out)
        per = {"rise": {"A": [], "Y": []}, "fall": {"A": [], "Y": []}}
        caps, slews = {}, {"rise": [], "fall": []}
        for p in paths:
            pts = p["source_path"]
            t_src = pts[0]["arrival"]          # clk input: t = 0 for both edges (virtual clock, input delay 0)
            for q in pts:
                if "capacitance" in q:
                    caps[q["pin"]] = q["capacitance"]
            leafA = [q for q in pts if q["pin"].startswith(LEAF_PREFIX) and q["pin"].endswith("/A")]
            leafY = [q for q in pts if q["pin"].startswith(LEAF_PREFIX) and q["pin"].endswith("/Y")]
            if not leafA or not leafY:
                raise ToolError("sta %s: a path misses its leaf pins: %s" % (corner, [q["pin"] for q in pts]))
            p["_A"] = (leafA[0]["arrival"] - t_src) * 1e12
            p["_Y"] = (leafY[0]["arrival"] - t_src) * 1e12
            p["_slewA"] = leafA[0]["slew"] * 1e12
        # reports come in pairs per leaf: rise_from clk, then fall_from clk
        if len(paths) != 2 * 64:
            raise ToolError("sta %s: expected 128 leaf paths, got %d" % (corner, len(paths)))
        for i, p in enumerate(paths):
            e = "rise" if i % 2 == 0 else "fall"
            per[e]["A"].append(p["_A"]); per[e]["Y"].append(p["_Y"]); slews[e].append(p["_slewA"])
        r = {"lib": lib, "leaves": len(paths) // 2, "black_boxes": black, "gate_path": gate_path(out)}
        for e in ("rise", "fall"):
            for pin in ("A", "Y"):
                xs = per[e][pin]
                r["%s_%s" % (e, pin)] = {"max_ps": round(max(xs), 2), "min_ps": round(min(xs), 2),
                                         "skew_ps": round(max(xs) - min(xs), 2)}
            r["slew_%s_A_max_ps" % e] = round(max(slews[e]), 2)
        # switched capacitance of the tree (every net the clk edge toggles): clk input net + every driver's load
        ctot = sum(caps.values())
        r["switched_cap_fF"] = round(ctot * 1e15, 2)
        r["vdd"] = vdd[corner]
        r["energy_per_edge_fJ"] = round(0.5 * ctot * vdd[corner] ** 2 * 1e15, 2)
        pw = open(out + ".power").read()
        m = re.search(r"^Total\s+([-0-9.eE+]+)\s+([-0-9.eE+]+)\s+([-0-9.eE+]+)\s+([-0-9.eE+]+)", pw, re.M)
        if m:
            r["report_power_W"] = {"internal": float(m.group(1)), "switching": float(m.group(2)),
                                   "leakage": float(m.group(3)), "total": float(m.group(4))}
            # period 10 ns -> 2 clock edges per 10 ns
            r["report_power_energy_per_edge_fJ"] = round((float(m.group(1)) + float(m.group(2))) * 10e-9 / 2 * 1e15, 2)
        res["sta"][corner] = r
    return time.time() - t0


def gate_path(out):
    """The logic-gate chain's delay per input edge, d -> gate_q (ps), and the gate instances the path goes through;
    an edge without a path (a gate without timing arcs) is missing."""
    res = {}
    for e in ("rise", "fall"):
        paths = parse_paths(out + ".gates_" + e) if os.path.isfile(out + ".gates_" + e) else []
        if paths:
            pts = paths[0]["source_path"]
            insts = [q["pin"].rsplit("/", 1)[0] for q in pts if q["pin"].startswith(GATE_PREFIX) and q["pin"].endswith(("/X", "/Y"))]
            res[e] = {"delay_ps": round((pts[-1]["arrival"] - pts[0]["arrival"]) * 1e12, 2), "gates": insts}
    return res


def corner_vdd(libs):
    out = {}
    for c, lib in libs.items():
        m = re.search(r"_(\d)v(\d+)", os.path.basename(lib))
        out[c] = float("%s.%s" % (m.group(1), m.group(2)))
    return out


def run_platform(name, design, out, libinfo, lef=None):
    t0 = time.time()
    work = os.path.join(out, name)
    os.makedirs(work, exist_ok=True)
    pl = PLATFORMS[name]
    res = {"platform": name, "design": os.path.relpath(design, ROOT), "utilization_pct": CORE_UTILIZATION, "stages_s": {}}
    if name == "ifpac_12t":
        ldir, prov = libinfo
        # The LEF the platform gives every user (views/lef, committed), so a pin that moved in the committed
        # view breaks this block; `lef` replaces it only for the fault control (a damaged copy).
        v = platform_vars(name, ldir, lef)
        res["liberty_provisional"] = prov
        res["sc_lef"] = v["SC_LEF"]
        net = design
    else:
        v = platform_vars(name)
        res["liberty_provisional"] = False
        net = os.path.join(work, TOP + "_hd_in.v")
        map_netlist(design, net, pl["prefix"], v["SC_LEF"].split())
    # the cells the design connects (the unconnected physical instances need no Liberty: the kit's tap and fill have none)
    res["design_cells"] = sorted(set(re.findall(r"^\s*(\w+)\s+\w+\s*\(\s*\.", open(net).read(), re.M)))
    res["corners"] = {c: l for c, l in v["corners"].items()}
    for c, l in v["corners"].items():
        if not os.path.isfile(l):
            raise ToolError("liberty for corner %s not found: %s" % (c, l))
    res["stages_s"]["pnr"] = round(st_pnr(v, net, work, res), 2)
    if lef:             # fault control: does the block still route and match its netlist?
        res["stages_s"]["gds"] = round(st_gds(v, work, res), 2)
        res["stages_s"]["lvs"] = round(st_lvs(v, work, res), 2)
        res["wall_s"] = round(time.time() - t0, 2)
        json.dump(res, open(os.path.join(work, "results.json"), "w"), indent=1, sort_keys=True)
        return res
    if pl["full"]:
        res["stages_s"]["gds"] = round(st_gds(v, work, res), 2)
        with ThreadPoolExecutor(2) as ex:       # DRC (two decks) and LVS/STA side by side
            f_drc = ex.submit(st_drc, work, res)
            f_lvs = ex.submit(st_lvs, v, work, res)
            res["stages_s"]["drc"] = round(f_drc.result(), 2)
            res["stages_s"]["lvs"] = round(f_lvs.result(), 2)
    res["stages_s"]["sta"] = round(st_sta(v, work, res, corner_vdd(v["corners"])), 2)
    res["wall_s"] = round(time.time() - t0, 2)
    json.dump(res, open(os.path.join(work, "results.json"), "w"), indent=1, sort_keys=True)
    return res


# ------------------------------------------------------------------------------------------- report

def fmt(x, nd=1):
    return ("%%.%df" % nd) % x if isinstance(x, (int, float)) else str(x)


def gates(s, sep=" / "):
    """'rise / fall' delay of the logic-gate chain in one corner's STA result, 'n/a' for an edge not timed."""
    return sep.join(fmt(s.get("gate_path", {}).get(e, {}).get("delay_ps", "n/a")) for e in ("rise", "fall"))


def write_report(out, md):
    R = {}
    for name in PLATFORMS:
        p = os.path.join(out, name, "results.json")
        if os.path.isfile(p):
            R[name] = json.load(open(p))
    if "ifpac_12t" not in R:
        raise ToolError("no results for ifpac_12t in %s" % out)
    us, kit = R["ifpac_12t"], R.get("sky130hd")
    L = []
    w = L.append
    w("# clock_tree: routed proof of ifpac_12t, and the same tree in sky130_fd_sc_hd")
    w("")
    w("Written by `flow/block/run_block.py report` from `build/block/*/results.json` (`make block`). Do not edit.")
    w("")
    w("Design `tests/cases/clock_tree.v`: clk -> clkbuf_16 -> 4 x clkbuf_8 -> 16 x clkinv_4 -> 64 x inv_1 -> leaf[63:0]")
    w("(fanout 4 per level, leaves in phase with clk), plus every other logic and tie cell off the tree and every physical")
    w("cell (tap, decaps, fillers) once, unconnected (the kit's cells of the same names in its run); the logic gates")
    w("in one chain d -> nand2_1 .. and2_4 -> clkmux2_2 -> clkmux2_4 -> gate_q, each side input on a tie cell (the mux:")
    w("clkmux2_2 passes d on A0, clkmux2_4 on S and A1 with A0 low; the kit's mux2 in its place). The tree is the")
    w("design: no CTS, no resizing, no buffering. Same script, same utilization (%d %%), same SDC for both platforms" % CORE_UTILIZATION)
    w("(`flow/block/clock_tree.sdc`: 100 ps input transition, 2 fF on every output, clock period 10 ns).")
    w("")
    w("## Physical proof (ifpac_12t)")
    w("")
    d, lv = us.get("drc", {}), us.get("lvs", {})
    w("| check | result |")
    w("|---|---|")
    w("| detailed route violations (TritonRoute, met1-met5) | %s |" % us.get("route_violations"))
    w("| merged GDS (def2stream: routed DEF + our cell GDS) | %s |" % ("ok, all LEF cells have GDS" if us.get("gds", {}).get("ok") else us.get("gds")))
    w("| Magic drc(full) on the merged GDS | %s errors %s |" % (d.get("magic_full", {}).get("total"), d.get("magic_full", {}).get("rules") or ""))
    w("| KLayout sky130A_mr.drc feol beol offgrid | %s errors %s |" % (d.get("klayout_mr", {}).get("total"), d.get("klayout_mr", {}).get("rules") or ""))
    w("| netgen LVS: Magic extraction vs `write_verilog -include_pwr_gnd`, cells from `views/spice/ifpac_12t.spice` | %s%s |" % (lv.get("final"), " (property errors)" if lv.get("property_errors") else ""))
    pp = us.get("lvs_pp", {})
    w("| netgen LVS, cells as black boxes from `views/verilog/ifpac_12t.pp.v` (power pins; tap/fill ignored: no devices) | %s |" % pp.get("final"))
    w("| the same with a pp.v copy whose inv_1 lacks VPB (fault control) | %s |" % pp.get("fault_final"))
    w("| instances | %s |" % ", ".join("%s %d" % (k.replace("ifpac_12t__", ""), n) for k, n in sorted(us.get("instances", {}).items())))
    w("")
    w("## Clock tree: ours vs the kit")
    w("")
    w("Latency = arrival at the leaf minus the clk edge at the input port, with the OpenRCX parasitics of the routed")
    w("block (SPEF) in OpenSTA; skew = max - min over the 64 leaves. `A` = leaf input (the sinks of the tree);")
    w("`Y` = leaf output (includes the inv_1 and its routed wire to the output pin). Clock edge = the clk edge.")
    w("")
    cols = [("ifpac_12t", us)] + ([("sky130_fd_sc_hd", kit)] if kit else [])
    w("| quantity | " + " | ".join(c for c, _ in cols) + " |")
    w("|---|" + "---|" * len(cols))
    for corner in DETAIL_CORNERS:
        w("| **%s** liberty | " % corner + " | ".join("`%s`" % os.path.basename(r["corners"][corner]) for _, r in cols) + " |")
        for e in ("rise", "fall"):
            for pin in ("A", "Y"):
                w("| %s, clk %s: latency max / min at leaf %s (ps) | " % (corner, e, pin) +
                  " | ".join("%s / %s" % (fmt(r["sta"][corner]["%s_%s" % (e, pin)]["max_ps"]), fmt(r["sta"][corner]["%s_%s" % (e, pin)]["min_ps"])) for _, r in cols) + " |")
                w("| %s, clk %s: skew at leaf %s (ps) | " % (corner, e, pin) +
                  " | ".join(fmt(r["sta"][corner]["%s_%s" % (e, pin)]["skew_ps"]) for _, r in cols) + " |")
            w("| %s, clk %s: worst slew at leaf A (ps, lib thresholds) | " % (corner, e) +
              " | ".join(fmt(r["sta"][corner]["slew_%s_A_max_ps" % e]) for _, r in cols) + " |")
        w("| %s: switched capacitance per edge (fF) | " % corner + " | ".join(fmt(r["sta"][corner]["switched_cap_fF"]) for _, r in cols) + " |")
        w("| %s: switching energy per clock edge, 1/2 C V^2 (fJ, V = %s) | " % (corner, "/".join(fmt(r["sta"][corner]["vdd"], 2) for _, r in cols)) +
          " | ".join(fmt(r["sta"][corner]["energy_per_edge_fJ"]) for _, r in cols) + " |")
        w("| %s: report_power (internal + switching) per edge at 100 MHz (fJ) | " % corner +
          " | ".join(fmt(r["sta"][corner].get("report_power_energy_per_edge_fJ", "n/a")) for _, r in cols) + " |")
        w("| %s: logic-gate chain d -> gate_q, d rise / fall (ps) | " % corner + " | ".join(gates(r["sta"][corner]) for _, r in cols) + " |")
    w("| logic cell area, all instanced logic and tie cells (um^2) | " + " | ".join(fmt(r["area"]["logic_cells"]) for _, r in cols) + " |")
    w("| core area at %d %% utilization (um^2) | " % CORE_UTILIZATION + " | ".join("%s (%s x %s um)" % (fmt(r["area"]["core"]), fmt(r["area"]["core_w"], 2), fmt(r["area"]["core_h"], 2)) for _, r in cols) + " |")
    w("| die area (um^2) | " + " | ".join(fmt(r["area"]["die"]) for _, r in cols) + " |")
    w("| taps / decap+filler instances | " + " | ".join("%s / %s" % (r["counts"]["taps"], r["counts"]["fillers"]) for _, r in cols) + " |")
    w("| route violations | " + " | ".join(str(r["route_violations"]) for _, r in cols) + " |")
    w("")
    w("Energy method: switched capacitance = sum over every net an edge of clk toggles (the clk input net, the")
    w("outputs of the root, of the 4 + 16 inner drivers and of the 64 leaves, each with its 2 fF output load) of the")
    w("driver-pin load reported by OpenSTA (Liberty pin caps + SPEF wire caps); energy per edge = 1/2 C V^2 (a")
    w("rising edge draws C V^2 from the supply, a falling one none, so 1/2 C V^2 per edge on average). It leaves out")
    w("the cells' internal (short-circuit and internal-node) energy; `report_power` includes it where the Liberty has")
    w("power tables (both libraries have them), at a 10 ns period, 2 edges per period.")
    w("")
    w("## Every corner")
    w("")
    w("Same PVT names on both sides: the kit's Liberty files are read in place from")
    w("`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib` at every corner name we characterise that the kit also has;")
    w("ours only: %s. Latency = max over the 64 leaves at leaf A; ours / kit." % ", ".join(
        c for c in CORNERS if c in us["sta"] and not (kit and c in kit["sta"])))
    w("")
    w("| corner | latency rise (ps) | latency fall (ps) | skew rise / fall (ps) | worst slew at A rise / fall (ps) | energy per edge 1/2 C V^2 (fJ) | gate chain d rise, fall (ps) |")
    w("|---|---|---|---|---|---|---|")
    for corner in [c for c in CORNERS if c in us["sta"]]:
        a, b = us["sta"][corner], (kit["sta"].get(corner) if kit else None)

        def both(f):
            return f(a) + (" / " + f(b) if b else " / -")
        w("| %s | %s | %s | %s | %s | %s | %s |" % (
            corner, both(lambda r: fmt(r["rise_A"]["max_ps"])), both(lambda r: fmt(r["fall_A"]["max_ps"])),
            both(lambda r: "%s, %s" % (fmt(r["rise_A"]["skew_ps"]), fmt(r["fall_A"]["skew_ps"]))),
            both(lambda r: "%s, %s" % (fmt(r["slew_rise_A_max_ps"]), fmt(r["slew_fall_A_max_ps"]))),
            both(lambda r: fmt(r["energy_per_edge_fJ"])), both(lambda r: gates(r, ", "))))
    w("")
    if kit:
        w("Kit tie cells: two conb_1 (HI, LO). The kit run skips GDS/DRC/LVS (not this library's cells).")
        w("")
    w("Wall times depend on the machine and its load; the flow prints them (and keeps them in")
    w("`build/block/<platform>/results.json`), this report does not.")
    w("")
    os.makedirs(os.path.dirname(os.path.abspath(md)), exist_ok=True)
    open(md, "w").write("\n".join(L) + "\n")
    return md


def main():
    ap = ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cmd", choices=["run", "report"])
    ap.add_argument("--platform", default="both", choices=["both"] + list(PLATFORMS))
    ap.add_argument("--design", default=os.path.join(ROOT, "tests", "cases", "clock_tree.v"))
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "block"))
    ap.add_argument("--md", default=os.path.join(ROOT, "reports", "clock_tree.md"))
    ap.add_argument("--lef", help="fault control: route ifpac_12t with this LEF instead of the platform's and check "
                                  "route, GDS merge and LVS only (no report)")
    a = ap.parse_args()
    if a.lef:
        if a.platform != "ifpac_12t" or a.cmd != "run":
            ap.error("--lef goes with 'run --platform ifpac_12t'")
        lef_syntax(a.lef)
    need_file(a.design)
    out = os.path.abspath(a.out)
    os.makedirs(out, exist_ok=True)
    try:
        if a.cmd == "report":
            print("wrote " + write_report(out, a.md)); return 0
        t0 = time.time()
        if not glob.glob(os.path.join(ROOT, "build", "cells", "ifpac_12t__*.gds")):
            raise ToolError("no cell GDS in build/cells: run make cells first")
        libinfo = lib_dir(out)
        names = list(PLATFORMS) if a.platform == "both" else [a.platform]
        with ThreadPoolExecutor(len(names)) as ex:
            futs = {n: ex.submit(run_platform, n, os.path.abspath(a.design), out, libinfo,
                                 os.path.abspath(a.lef) if a.lef else None) for n in names}
            res = {n: f.result() for n, f in futs.items()}
        bad = []
        for n, r in res.items():
            if r["route_violations"] != 0:
                bad.append("%s: %s route violations" % (n, r["route_violations"]))
            if r.get("no_liberty") and not a.lef:       # the fault control checks route, merge and LVS only
                bad.append("%s: no Liberty cell for %s" % (n, ", ".join(r["no_liberty"])))
            for c, s in sorted(r.get("sta", {}).items()):
                if s["black_boxes"]:
                    bad.append("%s: STA %s: black boxes (no Liberty) %s" % (n, c, ", ".join(s["black_boxes"])))
            if PLATFORMS[n]["full"]:
                if not r["gds"]["ok"]:
                    bad.append("%s: GDS merge %s" % (n, r["gds"]["errors"]))
                if not r["lvs"]["match"]:
                    bad.append("%s: LVS %s" % (n, r["lvs"]["final"]))
                if a.lef:
                    continue
                for deck in ("magic_full", "klayout_mr"):
                    if r["drc"][deck]["total"]:
                        bad.append("%s: %s %d DRC errors %s" % (n, deck, r["drc"][deck]["total"], r["drc"][deck]["rules"]))
            print("%s: %.1f s %s" % (n, r["wall_s"], json.dumps(r["stages_s"])))
        if a.platform == "both":
            print("wrote " + write_report(out, a.md))
        print("block flow wall time %.1f s" % (time.time() - t0))
        for b in bad:
            print("FAIL " + b)
        return 1 if bad else 0
    except (ToolError, subprocess.SubprocessError, OSError) as e:
        print("error: %s" % e, file=sys.stderr)
        return 2


if __name__ == "__main__":
    guard(main)
