#!/usr/bin/env python3
"""netgen self-check of the hand-written schematics cells/ifpac_12t__*.spice (kit setup sky130A_setup.tcl).

Per cell:
  1. static checks: the file holds exactly `.subckt <cell>` with the kit's pin names (A / Y / X / HI / LO plus
     VGND VNB VPB VPWR), only sky130_fd_pr__nfet_01v8 / pfet_01v8 devices, nfet bulk VNB, pfet bulk VPB,
     L = 0.15 (decap: any L), every W on the 0.005 um grid and splittable into fingers of 0.42..1.28 (n) /
     0.42..1.64 (p) um on the grid;
  2. self LVS: netgen on the schematic against a verbatim copy (netgen refuses to compare a netlist with
     itself) -> "Circuits match uniquely." and no property errors.  Cells without devices (tap, fill) are
     compared through a one-instance wrapper, because netgen reports an empty cell as "not checked"; the
     wrapper still checks the pin list;
  3. finger LVS: the schematic against the same circuit split into its fingers (what the layout extracts
     to) -> match uniquely with no property errors, i.e. netgen's parallel merge gives back our total W.
Two negative controls (a W changed by 10 %, A and Y swapped) must be reported as failures, so the check is
known to be able to fail.

Usage: python3 flow/lvs_selfcheck.py      (scratch in build/lvs_selfcheck/; exit 1 on any failure)
"""
import glob
import json
import os
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import sizing_bench as sb  # noqa: E402  (read_subckt, fingers: the same finger rule as the bench)

PDK = sb.PDK
SETUP = os.path.join(PDK, "libs.tech/netgen/sky130A_setup.tcl")
CELLS = os.path.join(ROOT, "cells")
WD = os.path.join(ROOT, "build", "lvs_selfcheck")
POWER = ["VGND", "VNB", "VPB", "VPWR"]

EXPECTED = {}
for n in (1, 2, 4, 8, 12, 16):
    EXPECTED[f"inv_{n}"] = ["A", "Y"]
    EXPECTED[f"buf_{n}"] = ["A", "X"]
for n in (2, 4, 8):
    EXPECTED[f"clkinv_{n}"] = ["A", "Y"]
for n in (2, 4, 8, 16):
    EXPECTED[f"clkbuf_{n}"] = ["A", "X"]
EXPECTED["tiehi_1"] = ["HI"]
EXPECTED["tielo_1"] = ["LO"]
EXPECTED["tap_1"] = []
for n in (1, 2, 4, 8):
    EXPECTED[f"fill_{n}"] = []
for n in (4, 8):
    EXPECTED[f"decap_{n}"] = []


def static_check(name, cell, path):
    errs = []
    pins, devs = sb.read_subckt(path, cell)
    want = EXPECTED[name] + POWER
    if sorted(pins) != sorted(want):
        errs.append(f"pins {pins} != {want}")
    with open(path) as f:
        n_sub = sum(1 for l in f if l.lower().startswith(".subckt"))
    if n_sub != 1:
        errs.append(f"{n_sub} .subckt lines (want 1)")
    if name.startswith(("tap", "fill")) and devs:
        errs.append("tap/fill must have no devices")
    for d in devs:
        kind = sb.dev_kind(d["model"])
        if d["model"] not in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"):
            errs.append(f"{d['name']}: model {d['model']}")
        if d["b"] != ("VNB" if kind == "nfet" else "VPB"):
            errs.append(f"{d['name']}: bulk {d['b']}")
        if not name.startswith("decap") and abs(d["l"] - 0.15) > 1e-9:
            errs.append(f"{d['name']}: L = {d['l']} (want 0.15)")
        try:
            sb.fingers(d["w"], kind)
        except ValueError as e:
            errs.append(f"{d['name']}: {e}")
    return pins, devs, errs


def netgen(a, b, top, tag):
    """Run netgen LVS of (a, top) vs (b, top); return (ok, summary)."""
    out = os.path.join(WD, tag + ".out")
    log = os.path.join(WD, tag + ".log")
    for f in (out, out.replace(".out", ".json")):
        if os.path.exists(f):
            os.remove(f)
    with open(log, "w") as lf:
        subprocess.run(["netgen", "-batch", "lvs", f"{a} {top}", f"{b} {top}", SETUP, out, "-json"],
                       cwd=WD, stdout=lf, stderr=subprocess.STDOUT)
    if not os.path.exists(out):
        return False, f"no netgen output (see {log})"
    text = open(out).read()
    final = [l for l in text.splitlines() if l.startswith("Final result")]
    final = final[-1] if final else "no Final result line"
    props = "Property errors were found" in text
    try:
        js = json.load(open(out.replace(".out", ".json")))
        props = props or "properties" in js[-1]
        badnets = js[-1].get("badnets", [])
    except (OSError, ValueError, IndexError):
        badnets = ["(no json)"]
    ok = final == "Final result: Circuits match uniquely." and not props and not badnets
    return ok, final + (" + property errors" if props else "")


def wrap(path, cell, pins, dst):
    """A one-instance wrapper around CELL (for cells without devices)."""
    with open(dst, "w") as f:
        f.write(open(path).read())
        f.write(f"\n.subckt wrap_{cell} {' '.join(pins)}\nXW {' '.join(pins)} {cell}\n.ends\n")
    return f"wrap_{cell}"


def fingered_copy(cell, pins, devs, dst):
    lines = [f".subckt {cell} {' '.join(pins)}"]
    for d in devs:
        nf, wf = sb.fingers(d["w"], sb.dev_kind(d["model"]))
        for i in range(nf):
            lines.append(f"{d['name']}_{i} {d['d']} {d['g']} {d['s']} {d['b']} {d['model']} w={wf} l={d['l']}")
    lines.append(".ends")
    with open(dst, "w") as f:
        f.write("\n".join(lines) + "\n")


def main():
    t0 = time.time()
    os.makedirs(WD, exist_ok=True)
    files = sorted(glob.glob(os.path.join(CELLS, f"{sb.LIBNAME}__*.spice")))
    names = [os.path.basename(f)[len(sb.LIBNAME) + 2:-6] for f in files]
    fails = []
    missing = sorted(set(EXPECTED) - set(names))
    extra = sorted(set(names) - set(EXPECTED))
    if missing or extra:
        fails.append(f"cell set: missing {missing}, unexpected {extra}")
    print(f"{'cell':26s} {'static':8s} {'self LVS':40s} finger LVS")
    for name, path in zip(names, files):
        if name not in EXPECTED:
            continue
        cell = f"{sb.LIBNAME}__{name}"
        pins, devs, errs = static_check(name, cell, path)
        a, b = os.path.join(WD, f"{name}.a.spice"), os.path.join(WD, f"{name}.b.spice")
        if devs:
            shutil.copy(path, a)
            shutil.copy(path, b)
            top = cell
        else:
            top = wrap(path, cell, pins, a)
            wrap(path, cell, pins, b)
        ok_self, s_self = netgen(a, b, top, f"{name}.self")
        ok_f, s_f = True, "n/a (no devices)"
        if devs and not errs:
            fc = os.path.join(WD, f"{name}.fing.spice")
            fingered_copy(cell, pins, devs, fc)
            ok_f, s_f = netgen(path, fc, cell, f"{name}.fing")
        print(f"{cell:26s} {'ok' if not errs else 'FAIL':8s} {s_self.replace('Final result: ', ''):40s} "
              f"{s_f.replace('Final result: ', '')}")
        for e in errs:
            fails.append(f"{cell}: {e}")
        if not ok_self:
            fails.append(f"{cell}: self LVS: {s_self}")
        if not ok_f:
            fails.append(f"{cell}: finger LVS: {s_f}")

    # Negative controls: the check must catch a wrong width and swapped pins.
    inv = os.path.join(CELLS, f"{sb.LIBNAME}__inv_1.spice")
    txt = open(inv).read()
    cell = f"{sb.LIBNAME}__inv_1"
    _, devs = sb.read_subckt(inv, cell)
    w = devs[0]["w"]
    bad_w = txt.replace(f"w={w:g} ", f"w={round(w * 1.1, 3):g} ", 1)
    bad_pin = txt.replace("XMN Y A VGND", "XMN A Y VGND", 1)
    for tag, bad in (("neg_width", bad_w), ("neg_pins", bad_pin)):
        p = os.path.join(WD, f"{tag}.spice")
        open(p, "w").write(bad)
        if bad == txt:
            fails.append(f"negative control {tag}: could not plant the fault")
            continue
        ok, s = netgen(inv, p, cell, tag)
        print(f"negative control {tag:12s}: {'caught' if not ok else 'NOT CAUGHT'} ({s})")
        if ok:
            fails.append(f"negative control {tag} was not caught")
    for f in fails:
        print("FAIL:", f, file=sys.stderr)
    print(f"lvs_selfcheck: {len(names)} cells in {time.time() - t0:.1f} s: {'PASS' if not fails else 'FAIL'}")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
