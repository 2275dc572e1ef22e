#!/usr/bin/env python3
"""Checks of the library views beside LEF and Liberty: SPICE/CDL netlist, power-pin Verilog, Magic maglef.

  python3 tests/flow/test_views.py [--cells build/cells] [--fault-json FILE]

 1 regenerate  views/spice/ifpac_12t.spice and views/verilog/ifpac_12t.pp.v equal the text flow/views.py
               writes from cells/ and the functional model; views/maglef/<cell>.mag equal the generator's
               (build/cells/maglef, written by src/io/maglef.cpp).
 2 pp.v        iverilog compiles the power-pin models with a testbench: every logic and tie cell with the
               supplies up gives the functional model's output in every input state (views/verilog/ifpac_12t.v,
               USE_POWER_PINS), and x with VPWR = 0.
 3 maglef      Magic loads every maglef view (one session) and writes its LEF; per cell the macro equals the
               committed views/lef/ifpac_12t.lef: class, size, site, symmetry, every pin's direction and use and
               its shapes per layer (as areas, whatever the rectangle split), and the obstructions.
 4 fault       a copy of one maglef view with pin A moved by one site must fail check 3.
Last line "N passed, M failed"; exit 1 if any failed.
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import views as V  # noqa: E402
from charlib import common as C  # noqa: E402

MAGLEF = os.path.join(ROOT, "views", "maglef")
LEF = os.path.join(ROOT, "views", "lef", "ifpac_12t.lef")
FUNC = os.path.join(ROOT, "views", "verilog", "ifpac_12t.v")
PPV = os.path.join(ROOT, "views", "verilog", "ifpac_12t.pp.v")
DBU = 1000           # LEF coordinates compared in nm

results = []


def check(name, ok, msg=""):
    results.append(bool(ok))
    print(f"{'PASS' if ok else 'FAIL'} {name}" + (f": {msg}" if msg else ""), flush=True)


# ------------------------------------------------------------------------------------------------ LEF
def parse_lef(text):
    """{macro: {class, size, site, symmetry, pins: {name: (direction, use, {layer: rects})}, obs: {layer: rects}}}"""
    out = {}
    for m in re.finditer(r"^MACRO\s+(\S+)\s*\n(.*?)^END\s+\1\s*$", text, re.M | re.S):
        body = m.group(2)
        d = dict(pins={}, obs={})
        d["class"] = re.search(r"^\s*CLASS\s+([^;]+?)\s*;", body, re.M).group(1)
        d["size"] = tuple(round(float(x) * DBU) for x in re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)", body).groups())
        d["site"] = (re.search(r"^\s*SITE\s+(\S+)\s*;", body, re.M) or [None, None])[1]
        d["symmetry"] = " ".join(sorted(re.search(r"SYMMETRY\s+([^;]+);", body).group(1).split()))
        for p in re.finditer(r"^\s*PIN\s+(\S+)\s*\n(.*?)^\s*END\s+\1\s*$", body, re.M | re.S):
            pb = p.group(2)
            dire = re.search(r"DIRECTION\s+(\S+)", pb).group(1)
            use = re.search(r"USE\s+(\S+)", pb).group(1)
            d["pins"][p.group(1)] = (dire, use, layer_rects(pb))
        ob = re.search(r"^\s*OBS\s*\n(.*?)^\s*END\s*$", body, re.M | re.S)
        if ob:
            d["obs"] = layer_rects(ob.group(1))
        out[m.group(1)] = d
    return out


def layer_rects(text):
    res, cur = {}, None
    for ln in text.splitlines():
        t = ln.split()
        if t[:1] == ["LAYER"]:
            cur = t[1]
        elif t[:1] == ["RECT"]:
            res.setdefault(cur, []).append(tuple(round(float(x) * DBU) for x in t[1:5]))
    return res


def same_area(a, b):
    """Two lists of rectangles cover the same area (compared on the grid of all their edges)."""
    xs = sorted({r[0] for r in a + b} | {r[2] for r in a + b})
    ys = sorted({r[1] for r in a + b} | {r[3] for r in a + b})

    def cover(rs):
        return {(i, j) for r in rs for i in range(xs.index(r[0]), xs.index(r[2]))
                for j in range(ys.index(r[1]), ys.index(r[3]))}
    return cover(a) == cover(b)


def compare_macro(ours, magic):
    """List of differences between our LEF macro and Magic's LEF of the maglef view."""
    diff = []
    for k in ("class", "size", "site", "symmetry"):
        if ours[k] != magic[k]:
            diff.append(f"{k} {ours[k]} vs {magic[k]}")
    if set(ours["pins"]) != set(magic["pins"]):
        diff.append(f"pins {sorted(ours['pins'])} vs {sorted(magic['pins'])}")
    for name in set(ours["pins"]) & set(magic["pins"]):
        (d1, u1, g1), (d2, u2, g2) = ours["pins"][name], magic["pins"][name]
        if (d1, u1) != (d2, u2):
            diff.append(f"pin {name} {d1}/{u1} vs {d2}/{u2}")
        for layer in set(g1) | set(g2):
            if not same_area(g1.get(layer, []), g2.get(layer, [])):
                diff.append(f"pin {name} shapes on {layer} differ")
    for layer in set(ours["obs"]) | set(magic["obs"]):
        if not same_area(ours["obs"].get(layer, []), magic["obs"].get(layer, [])):
            diff.append(f"obstruction on {layer} differs")
    return diff


def magic_lefs(maglef_dir, cells, out):
    """Magic loads each maglef view from maglef_dir and writes out/<cell>.lef; returns {cell: text}."""
    tcl = os.path.join(out, "w.tcl")
    with open(tcl, "w") as f:
        f.write(f"addpath {maglef_dir}\n")
        for c in cells:
            f.write(f"load {c} -silent\nlef write {os.path.join(out, c + '.lef')}\n")
        f.write("quit -noprompt\n")
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", C.MAGICRC, tcl], cwd=out,
                       stdin=subprocess.DEVNULL, capture_output=True, text=True)
    with open(os.path.join(out, "magic.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    return {c: open(os.path.join(out, c + ".lef")).read() for c in cells if os.path.exists(os.path.join(out, c + ".lef"))}


def maglef_check(cells_dir, faults):
    names = [C.cell_name(s) for s in C.all_cells()]
    fresh = os.path.join(cells_dir, "maglef")
    bad = [n for n in names if not os.path.exists(os.path.join(MAGLEF, n + ".mag"))
           or not os.path.exists(os.path.join(fresh, n + ".mag"))
           or open(os.path.join(MAGLEF, n + ".mag")).read() != open(os.path.join(fresh, n + ".mag")).read()]
    check(f"regenerate: views/maglef equals the generator's {os.path.relpath(fresh, ROOT)} ({len(names)} cells)",
          not bad, f"differ or missing: {bad[:4]}" if bad else "")
    ours = parse_lef(open(LEF).read())
    with tempfile.TemporaryDirectory(prefix="maglef", dir=os.path.join(ROOT, "build")) as tmp:
        lefs = magic_lefs(MAGLEF, names, tmp)
        for n in names:
            if n not in lefs:
                check(f"maglef: Magic loads {n} and writes its LEF", False, f"no LEF (see {tmp}/magic.log)")
                continue
            mg = parse_lef(lefs[n]).get(n)
            d = compare_macro(ours[n], mg) if mg else ["macro missing in Magic's LEF"]
            check(f"maglef: {n} read by Magic equals its LEF macro", not d,
                  "; ".join(d[:3]) or f"{len(ours[n]['pins'])} pins, obstructions on {sorted(ours[n]['obs'])}")
        # fault control: pin A of inv_1 moved by one site in a copy of its view
        victim = C.cell_name("inv_1")
        dmg = os.path.join(tmp, "damaged")
        os.makedirs(dmg)
        text = open(os.path.join(MAGLEF, victim + ".mag")).read()
        site = round(C.SITE_W * 200)        # one site in Magic internal units (0.005 um)
        a_rects = re.findall(r"^rlabel locali s (-?\d+) (-?\d+) (-?\d+) (-?\d+) 0 A$", text, re.M)
        text2 = text
        for r in a_rects:                   # the painted pin rectangle and its label move together
            x1, y1, x2, y2 = map(int, r)
            old, new = f"{x1} {y1} {x2} {y2}", f"{x1 + site} {y1} {x2 + site} {y2}"
            text2 = re.sub(rf"^rect {old}$", f"rect {new}", text2, flags=re.M)
            text2 = text2.replace(f"rlabel locali s {old} 0 A", f"rlabel locali s {new} 0 A")
        with open(os.path.join(dmg, victim + ".mag"), "w") as f:
            f.write(text2)
        mg = parse_lef(magic_lefs(dmg, [victim], dmg).get(victim, "")).get(victim)
        d = compare_macro(ours[victim], mg) if mg else ["no LEF"]
        caught = bool(d) and bool(a_rects)
        check(f"maglef fault control: {victim} with pin A moved by one site is flagged", caught, "; ".join(d[:2]))
        faults.append(dict(fault=f"maglef {victim} pin A moved by one site", check="maglef read by Magic = LEF",
                           pristine_ok=True, damaged_ok=not caught, detail="; ".join(d[:2])))


# ------------------------------------------------------------------------------------------------ pp.v
TB = """`timescale 1ns/1ps
module tb;
  reg [7:0] in;                   // in[k]: the k-th input of a cell, in its port order
  reg vp, vg;
  wire vpwr = vp, vgnd = vg;      // inout supply ports take nets
  integer errors = 0;
{decl}
  initial begin
{body}
    if (errors == 0) $display("PP_PASS"); else $display("PP_FAIL %0d", errors);
    $finish;
  end
endmodule
"""


def ppv_check():
    mods = V.functional_modules()
    logic = [(n, p, a) for n, p, a, _, bb in mods if a]
    decl, body = [], []
    for k, (n, ports, (lhs, rhs)) in enumerate(logic):
        ins = [p for d, p in ports if d == "input"]
        decl.append(f"  wire f{k}, p{k};")
        conn = "".join(f".{p}(in[{j}]), " for j, p in enumerate(ins))
        decl.append(f"  {n} ref{k} ({conn}.{lhs}(f{k}));")                       # functional model
        decl.append(f"  pp_{n} dut{k} ({conn}.{lhs}(p{k}), .VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd));")
        for v in range(2 ** len(ins)):          # every input state
            state = " ".join(f"{p}={v >> j & 1}" for j, p in enumerate(ins))
            body.append(f"    in = {v}; vp = 1; vg = 0; #1;")
            body.append(f"    if (p{k} !== f{k} || f{k} === 1'bx) begin errors = errors + 1; "
                        f"$display(\"{n} {state}: pp %b functional %b\", p{k}, f{k}); end")
        body.append(f"    in = {2 ** len(ins) - 1}; vp = 0; vg = 0; #1;")
        body.append(f"    if (p{k} !== 1'bx) begin errors = errors + 1; $display(\"{n} VPWR=0: %b, not x\", p{k}); end")
    with tempfile.TemporaryDirectory(prefix="ppv", dir=os.path.join(ROOT, "build")) as tmp:
        # the pp models under a prefix, so that both libraries live in one simulation
        pp = re.sub(r"^module (ifpac_12t__\w+)", r"module pp_\1", open(PPV).read(), flags=re.M)
        open(os.path.join(tmp, "pp.v"), "w").write(pp)
        open(os.path.join(tmp, "tb.v"), "w").write(TB.format(decl="\n".join(decl), body="\n".join(body)))
        exe = os.path.join(tmp, "sim")
        p = subprocess.run(["iverilog", "-g2012", "-o", exe, "-s", "tb", FUNC, os.path.join(tmp, "pp.v"),
                            os.path.join(tmp, "tb.v")], capture_output=True, text=True)
        if p.returncode:
            check("pp.v: compiles with the functional model (iverilog)", False, p.stderr[-400:])
            return
        p = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True)
        msg = [ln for ln in p.stdout.splitlines() if not ln.startswith("PP_") and "$finish" not in ln]
        check(f"pp.v: {len(logic)} logic and tie cells follow the functional model with the supplies up, x without",
              "PP_PASS" in p.stdout, "; ".join(msg[:3]))


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells", default=os.path.join(ROOT, "build", "cells"))
    ap.add_argument("--fault-json")
    a = ap.parse_args()
    for rel, fn in ((V.SPICE, V.spice_text), (V.PPV, V.ppv_text)):
        path = os.path.join(ROOT, "views", rel)
        same = os.path.exists(path) and open(path).read() == fn()
        check(f"regenerate: views/{rel} equals the text flow/views.py writes", same,
              "" if same else "run: python3 flow/views.py")
    faults = []
    if shutil.which("iverilog"):
        ppv_check()
    else:
        check("pp.v: iverilog on PATH", False, "iverilog missing")
    maglef_check(os.path.abspath(a.cells), faults)
    if a.fault_json:
        with open(a.fault_json, "a") as f:
            for row in faults:
                f.write(json.dumps(row) + "\n")
    n = sum(results)
    print(f"{n} passed, {len(results) - n} failed")
    return 0 if n == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
