#!/usr/bin/env python3
"""Datasheet of ifpac_12t, the page a user reads instead of the Liberty: a KLayout picture of every cell (and of
the routed clock_tree block when it has been built), size and pins from the LEF, area beside the kit's hd cell,
the generator's solution (JSON), and from the Liberty of every corner (views/lib): Rdh / Rdl (slope of the 50 %
delay against load, as reports/timing.md), leakage, input capacitance, delays at one operating point, and a
plot of delay against load at tt, ss and ff.
Writes build/datasheet/<cell>.png, <cell>_delay.png, clock_tree.png and datasheet.md (with the pictures), and
the short index without pictures --index (reports/datasheet.md).

  datasheet.py [--lef views/lef/ifpac_12t.lef] [--cells build/cells] [--lib-dir views/lib]
               [--block build/block/ifpac_12t/clock_tree.gds] [--out build/datasheet] [--index reports/datasheet.md]
Pictures: klayout -zz with pya.LayoutView (flow/block/render.py), layer colours from the kit's
sky130hd.lyp (ORFS, read in place); plots: matplotlib (Agg).
"""
import argparse, glob, json, os, re, subprocess, sys, time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
sys.path.insert(0, os.path.join(ROOT, "tests", "flow"))
sys.path.insert(0, os.path.join(ROOT, "flow"))
from test_lef import parse_lef  # noqa: E402  (one LEF reader for the test and the datasheet)
from inputs import ArgumentParser, InputError, guard, lef_syntax, liberty_syntax, need_dir, write_atomic  # noqa: E402
from charlib import common as C  # noqa: E402
from charlib import libread as LR  # noqa: E402
from charlib import reports as R  # noqa: E402

PLOT_CORNERS = ("tt_025C_1v80", "ss_125C_1v62", "ff_n40C_1v98")
PLOT_SLEW_IDX = 2                  # delay against load at the 0.06 ns input-slew row
KIT_LIB_DIR = os.path.join(C.PDK, "libs.ref", C.KIT, "lib")
KIT_NAME = {"tiehi_1": "conb_1", "tielo_1": "conb_1", "tap_1": "tapvpwrvgnd_1"}   # the kit's cell for ours
KIT_NAME.update({f"{k}_{n}": C.kit_ref(k, n)[0] for k, n in C.GATE_CELLS})         # clkmux2 beside its mux2

SLEW_NS, LOAD_PF = 0.1, 0.01      # the datasheet's operating point for delays


def lef_details(text):
    """{macro: {"class", "pins": {pin: (direction, use, layers)}}}"""
    out, cur, pin = {}, None, None
    for line in text.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0] == "MACRO":
            cur = out.setdefault(t[1], {"class": "", "pins": {}}); pin = None
        elif cur is None:
            continue
        elif t[0] == "CLASS" and pin is None:
            cur["class"] = " ".join(t[1:]).rstrip(" ;")
        elif t[0] == "PIN":
            pin = t[1]; cur["pins"][pin] = ["", "", []]
        elif t[0] == "DIRECTION" and pin:
            cur["pins"][pin][0] = t[1]
        elif t[0] == "USE" and pin:
            cur["pins"][pin][1] = t[1]
        elif t[0] == "LAYER" and pin:
            if t[1] not in cur["pins"][pin][2]:
                cur["pins"][pin][2].append(t[1])
        elif t[0] == "END" and len(t) > 1 and t[1] == pin:
            pin = None
        elif t[0] == "OBS":
            pin = None
    return out


def blocks(text, kind):
    """Yield (name, body) of every 'kind (name) { ... }' group at any depth (brace matched)."""
    for m in re.finditer(r"\b%s\s*\(\s*\"?([^\")]+)\"?\s*\)\s*\{" % kind, text):
        i, depth = m.end(), 1
        while depth and i < len(text):
            depth += {"{": 1, "}": -1}.get(text[i], 0)
            i += 1
        yield m.group(1), text[m.end():i - 1]


def floats(s):
    return [float(x) for x in re.findall(r"-?[0-9.]+(?:[eE][-+]?[0-9]+)?", s)]


def interp(body, name, x, y):
    m = re.search(r"\b%s\s*\([^)]*\)\s*\{(.*?)\}" % name, body, re.S)
    if not m:
        return None
    b = m.group(1)
    i1 = floats(re.search(r"index_1\s*\(\s*\"([^\"]*)\"", b).group(1))
    i2 = floats(re.search(r"index_2\s*\(\s*\"([^\"]*)\"", b).group(1))
    vals = floats(" ".join(re.findall(r"\"([^\"]*)\"", re.search(r"values\s*\((.*?)\)\s*;", b, re.S).group(1))))
    if len(vals) != len(i1) * len(i2):
        return None

    def seg(ix, v):
        k = max(0, min(len(ix) - 2, sum(1 for a in ix if a <= v) - 1))
        return k, (v - ix[k]) / (ix[k + 1] - ix[k])
    (a, fa), (b2, fb) = seg(i1, x), seg(i2, y)
    g = lambda r, c: vals[r * len(i2) + c]
    return (g(a, b2) * (1 - fa) * (1 - fb) + g(a + 1, b2) * fa * (1 - fb) + g(a, b2 + 1) * (1 - fa) * fb
            + g(a + 1, b2 + 1) * fa * fb)


def table(body, name):
    """(index_1, index_2, rows) of one NLDM table in a timing group, or None."""
    m = re.search(r"\b%s\s*\([^)]*\)\s*\{(.*?)\}" % name, body, re.S)
    if not m:
        return None
    b = m.group(1)
    i1 = floats(re.search(r"index_1\s*\(\s*\"([^\"]*)\"", b).group(1))
    i2 = floats(re.search(r"index_2\s*\(\s*\"([^\"]*)\"", b).group(1))
    rows = [floats(r) for r in re.findall(r"\"([^\"]*)\"", re.search(r"values\s*\((.*?)\)\s*;", b, re.S).group(1))]
    return i1, i2, rows


def rdh_rdl(c):
    """{arc id: (Rdh, Rdl)} in ohm from a cell's Liberty tables, one entry per timing arc (the fit of
    reports/timing.md); empty without tables."""
    out = {}
    for aid, t in c.get("tables", {}).items():
        if "cell_rise" in t and "cell_fall" in t:
            r = {"loads": t["cell_rise"][1], "cell_rise": t["cell_rise"][2], "cell_fall": t["cell_fall"][2]}
            out[aid] = (R.rd(r, "cell_rise")["R"], R.rd(r, "cell_fall")["R"])
    return out


def rd_text(rr, worst=False):
    """'Rdh / Rdl' of a one-input cell; a gate's per arc ('A 6454 / 4890; B ...'), or with worst=True the largest
    Rdh and Rdl over its arcs; '-' without tables."""
    if not rr:
        return "-"
    if len(rr) == 1 or worst:
        return "%.0f / %.0f" % (max(h for h, _ in rr.values()), max(l for _, l in rr.values()))
    return "; ".join("%s %.0f / %.0f" % (p, h, l) for p, (h, l) in sorted(rr.items()))


def kit_areas():
    """{our short name: (kit cell, area um^2)} from the kit's tt Liberty."""
    text = open(C.KIT_LIB_TT).read()
    out = {}
    for s in C.all_cells():
        k = C.cell_name(KIT_NAME.get(s, s), C.KIT)
        i = text.find('cell ("%s")' % k)
        m = re.compile(r"^\s*area\s*:\s*([0-9.]+)", re.M).search(text, i) if i >= 0 else None
        out[s] = (k, float(m.group(1)) if m else None)
    return out


def plot(name, libs, png):
    """Delay against load at tt / ss / ff (rise and fall) at the PLOT_SLEW_IDX input-slew row."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for corner, colour in zip(PLOT_CORNERS, ("tab:green", "tab:red", "tab:blue")):
        arcs = libs.get(corner, {}).get(name, {}).get("tables", {})
        for (aid, t), marker in zip(sorted(arcs.items()), ".x+^"):
            for key, style in (("cell_rise", "-"), ("cell_fall", "--")):
                if key in t:
                    i1, i2, rows = t[key]
                    ax.plot([x * 1e3 for x in i2], [y * 1e3 for y in rows[PLOT_SLEW_IDX]], style, color=colour,
                            marker=marker, label="%s %s%s" % (corner, key.split("_")[1], " from %s" % aid if len(arcs) > 1 else ""))
    ax.set_xlabel("load (fF)")
    ax.set_ylabel("delay 50 %% (ps), input slew %g ns" % C.SLEWS_NS[PLOT_SLEW_IDX])
    ax.set_title(name)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def liberty(path):
    """{cell: {"area", "leakage" (nW), "caps": {pin: pF}, "arcs": [(arc id, to, rise_ns, fall_ns)],
    "tables": {arc id: {"cell_rise"/"cell_fall": (index_1 ns, index_2 pF, rows ns)}}}}, every number converted from
    the unit the file states (libread.units); an arc's id as common.arc_id names it (the related pin, and its sense
    on a pin with timing groups of both senses)."""
    text = liberty_syntax(path)
    try:
        unit = LR.units(LR.parse(text))
    except LR.UnitError as e:
        raise InputError(path, str(e)) from None
    ns, pf, nw = unit["time"] / 1e-9, unit["capacitance"] / 1e-12, unit["leakage_power"] / 1e-9
    out = {}
    for cname, body in blocks(text, "cell"):
        c = {"area": None, "leakage": None, "caps": {}, "arcs": [], "tables": {}}
        m = re.search(r"\barea\s*:\s*([0-9.eE+-]+)", body)
        c["area"] = float(m.group(1)) if m else None
        m = re.search(r"\bcell_leakage_power\s*:\s*([0-9.eE+-]+)", body)
        c["leakage"] = float(m.group(1)) * nw if m else None
        for pname, pb in blocks(body, "pin"):
            m = re.search(r"\bcapacitance\s*:\s*([0-9.eE+-]+)", pb)
            if m and re.search(r"direction\s*:\s*\"?input", pb):
                c["caps"][pname] = float(m.group(1)) * pf
            groups = []
            for m_ in re.finditer(r"timing\s*\(\s*\)\s*\{", pb):
                i, depth = m_.end(), 1
                while depth and i < len(pb):
                    depth += {"{": 1, "}": -1}.get(pb[i], 0)
                    i += 1
                tb = pb[m_.end():i - 1]
                rp = re.search(r"related_pin\s*:\s*\"?(\w+)", tb)
                sense = re.search(r"timing_sense\s*:\s*\"?(\w+)", tb)
                groups.append((rp.group(1) if rp else "?", sense.group(1) if sense else "", tb))
            for rel, sense, tb in groups:
                aid = C.arc_id(rel, sense == C.SENSES[True], len({s for r, s, _ in groups if r == rel}) > 1)
                at = lambda key: (lambda d: d * ns if d is not None else None)(interp(tb, key, SLEW_NS / ns, LOAD_PF / pf))
                c["arcs"].append((aid, pname, at("cell_rise"), at("cell_fall")))
                for key in ("cell_rise", "cell_fall"):
                    t = table(tb, key)
                    if t:
                        c["tables"].setdefault(aid, {})[key] = ([x * ns for x in t[0]], [x * pf for x in t[1]],
                                                                [[x * ns for x in r] for r in t[2]])
        out[cname] = c
    return out


def render(jobs, out_dir):
    jf = os.path.join(out_dir, "render_jobs.txt")
    with open(jf, "w") as f:
        for j in jobs:
            f.write(" ".join(str(x) for x in j) + "\n")
    lyp = os.path.join(FLOW_HOME, "platforms", "sky130hd", "sky130hd.lyp")
    p = subprocess.run(["klayout", "-zz", "-rd", "jobs=" + jf, "-rd", "lyp=" + (lyp if os.path.isfile(lyp) else ""),
                        "-r", os.path.join(ROOT, "flow", "block", "render.py")], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    if p.returncode:
        raise RuntimeError("klayout render failed: " + (p.stdout + p.stderr)[-1500:])
    return p.stdout.count("PNG ")


def main():
    ap = ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lef", default=os.path.join(ROOT, "views", "lef", "ifpac_12t.lef"))
    ap.add_argument("--cells", default=os.path.join(ROOT, "build", "cells"))
    ap.add_argument("--lib-dir", default=os.path.join(ROOT, "views", "lib"))
    ap.add_argument("--block", default=os.path.join(ROOT, "build", "block", "ifpac_12t", "clock_tree.gds"))
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "datasheet"))
    ap.add_argument("--index", help="also write the short index without pictures (reports/datasheet.md)")
    a = ap.parse_args()
    t0 = time.time()
    text = lef_syntax(a.lef)
    need_dir(a.cells)
    geo, det = parse_lef(text), lef_details(text)
    libs = {}
    for lp in sorted(glob.glob(os.path.join(need_dir(a.lib_dir), "ifpac_12t__*.lib"))):
        corner = os.path.basename(lp)[len("ifpac_12t__"):-4]
        libs[corner] = liberty(lp)
    os.makedirs(a.out, exist_ok=True)
    jobs = []
    for name in sorted(geo):
        g = os.path.join(a.cells, name + ".gds")
        if os.path.isfile(g):
            jobs.append((os.path.abspath(g), name, os.path.join(os.path.abspath(a.out), name + ".png"), 360))
    block = os.path.isfile(a.block)
    if block:
        jobs.append((os.path.abspath(a.block), "clock_tree", os.path.join(os.path.abspath(a.out), "clock_tree.png"), 1400))
    n = render(jobs, a.out)
    corners = [c for c in C.CORNERS if c in libs]
    kit = kit_areas()
    plots = 0
    for name in sorted(geo):
        if any(libs[c].get(name, {}).get("tables") for c in corners):
            plot(name, libs, os.path.join(a.out, name + "_delay.png"))
            plots += 1
    L = ["# ifpac_12t datasheet", "",
         "SKY130 standard cells on a 12-track row: SITE `ifpac_12t` 0.46 x 4.08 um. Generated by `flow/datasheet.py`"
         " (`make datasheet`) from `%s`, the generator's solutions in `%s` and %s." %
         (os.path.relpath(a.lef, ROOT), os.path.relpath(a.cells, ROOT),
          ("the Liberty `%s` (delays at input slew %g ns, load %g pF, bilinear in the NLDM tables)" %
           (", ".join(sorted(libs)), SLEW_NS, LOAD_PF)) if libs else "no Liberty (views/lib/*.lib not present yet)"), ""]
    if block:
        L += ["## Routed block: clock_tree", "", "![clock_tree](clock_tree.png)", "",
              "Results: `reports/clock_tree.md`.", ""]
    L += ["## Cells", "", "| cell | class | size (um) | sites | area (um^2) | pins |", "|---|---|---|---|---|---|"]
    for name in sorted(geo):
        w, h = geo[name]["size"]
        pins = ", ".join("%s %s" % (p, (d[0] or d[1]).lower()) for p, d in det[name]["pins"].items())
        L.append("| [%s](#%s) | %s | %.2f x %.2f | %d | %.3f | %s |" % (name, name, det[name]["class"], w, h, round(w / 0.46), w * h, pins))
    L.append("")
    for name in sorted(geo):
        w, h = geo[name]["size"]
        L += ["### %s" % name, "", "<a id=\"%s\"></a>" % name, "",
              "![%s](%s.png)" % (name, name), "",
              "- class `%s`, size %.2f x %.2f um (%d sites), area %.3f um^2" % (det[name]["class"], w, h, round(w / 0.46), w * h)]
        L.append("- pins:")
        for p, (d, u, lays) in det[name]["pins"].items():
            nrect = len(geo[name]["pins"].get(p, []))
            L.append("  - `%s` %s %s on %s (%d rect%s)" % (p, d.lower(), u.lower(), "/".join(lays), nrect, "" if nrect == 1 else "s"))
        js = os.path.join(a.cells, name + ".json")
        if os.path.isfile(js):
            try:
                j = json.load(open(js))
                st = j.get("stages", [])
                dev = "; ".join("stage %s: %s finger%s, wn %.3f / wp %.3f um" % (s.get("gate", "?"), s.get("fingers", "?"),
                                "" if s.get("fingers") == 1 else "s", s.get("wn", 0) / 1e3, s.get("wp", 0) / 1e3)
                                for s in st if "wn" in s)
                L.append("- generator: %s, solver %s, %s sites (bound %s)%s" % (j.get("kind", "?"), j.get("status", "?"),
                                                                              j.get("sites", "?"), j.get("bound", "?"),
                                                                              ("; " + dev) if dev else ""))
            except (ValueError, TypeError) as e:
                L.append("- generator JSON unreadable: %s" % e)
        short = name[len(C.LIBNAME) + 2:]
        kn, ka = kit.get(short, (None, None))
        L.append("- area beside the kit: %.3f um^2 here, %s" % (w * h, "%.3f um^2 `%s` (%.2fx)" % (ka, kn, w * h / ka)
                                                                if ka else "no hd cell of that name"))
        if any(libs[c].get(name, {}).get("tables") for c in corners):
            L += ["", "![%s delay against load](%s_delay.png)" % (name, name), "",
                  "| corner | Rdh / Rdl (ohm) | leakage (nW) | input cap (fF) |", "|---|---|---|---|"]
            for corner in corners:
                c = libs[corner][name]
                L.append("| %s | %s | %s | %s |" % (corner, rd_text(rdh_rdl(c)),
                                                    C.sig(c["leakage"], 3) if c["leakage"] is not None else "-",
                                                    ", ".join("%s %.2f" % (p, v * 1e3) for p, v in sorted(c["caps"].items())) or "-"))
            L.append("")
        elif corners:
            L.append("- leakage (nW): " + ", ".join("%s %s" % (c, C.sig(libs[c][name]["leakage"], 3))
                                                    for c in corners if libs[c].get(name, {}).get("leakage") is not None))
        for corner, lib in sorted(libs.items()):
            c = lib.get(name)
            if not c:
                L.append("- %s: not in the Liberty" % corner); continue
            caps = ", ".join("%s %.2f fF" % (p, v * 1e3) for p, v in sorted(c["caps"].items()))
            arcs = ", ".join("%s->%s rise %s / fall %s ps" % (f, t, "%.1f" % (r * 1e3) if r is not None else "-",
                             "%.1f" % (fl * 1e3) if fl is not None else "-") for f, t, r, fl in c["arcs"])
            L.append("- %s: %s%s%s" % (corner, ("input cap " + caps) if caps else "no inputs",
                                      ("; " + arcs) if arcs else "",
                                      ("; leakage %g" % c["leakage"]) if c["leakage"] is not None else ""))
        L.append("")
    md = os.path.join(a.out, "datasheet.md")
    write_atomic(md, "\n".join(L) + "\n")
    if a.index:
        write_index(a.index, geo, det, libs, corners, kit)
    print("datasheet: %d pictures, %d plots, %s (%.1f s)" % (n, plots, md, time.time() - t0))
    return 0


def write_index(path, geo, det, libs, corners, kit):
    """Short index without pictures: per cell area beside hd, pins, input cap and Rdh / Rdl at tt, ss, ff."""
    shown = [c for c in PLOT_CORNERS if c in corners]
    L = ["# ifpac_12t datasheet index", "",
         "Written by `make datasheet` (`flow/datasheet.py --index`); the full datasheet with a picture of every cell, "
         "Rdh / Rdl, leakage and input capacitance at every corner and delay-against-load plots is "
         "`build/datasheet/datasheet.md`. Every corner's tables: `reports/timing.md`. A logic gate: the largest Rdh and "
         "Rdl over its input arcs (each arc in the full datasheet).", "",
         "| cell | class | size (um) | area (um^2) / hd cell (um^2) | pins | input cap tt (fF) | " +
         " | ".join("Rdh / Rdl %s (ohm)" % c for c in shown) + " |", "|---|---|---|---|---|---|" + "---|" * len(shown)]
    for name in [C.cell_name(s) for s in C.all_cells() if C.cell_name(s) in geo]:
        w, h = geo[name]["size"]
        short = name[len(C.LIBNAME) + 2:]
        kn, ka = kit.get(short, (None, None))
        tt = libs.get("tt_025C_1v80", {}).get(name, {})
        row = [short, det[name]["class"], "%.2f x %.2f" % (w, h),
               "%.3f / %s" % (w * h, "%.3f `%s`" % (ka, kn.replace(C.KIT + "__", "")) if ka else "-"),
               ", ".join(p for p in det[name]["pins"]),
               ", ".join("%.2f" % (v * 1e3) for _, v in sorted(tt.get("caps", {}).items())) or "-"]
        for c in shown:
            row.append(rd_text(rdh_rdl(libs[c].get(name, {})), worst=True))
        L.append("| " + " | ".join(row) + " |")
    open(path, "w").write("\n".join(L) + "\n")
    print("datasheet: index %s" % os.path.relpath(path, ROOT))


if __name__ == "__main__":
    guard(main)
