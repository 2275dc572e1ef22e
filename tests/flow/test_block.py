#!/usr/bin/env python3
"""Block regression: tests/cases/clock_tree.v placed, routed, merged, checked and timed on the ifpac_12t
platform, and the same tree on the kit's sky130hd platform (flow/block/run_block.py), then reports/clock_tree.md.

  test_block.py [--out build/block] [--reuse] [--fault-json FILE]
        (--reuse: check the results of the last run, do not rerun)

Checks: the netlist simulates right (iverilog, when on PATH); 0 detailed-route violations (both platforms);
every cell of the design has a Liberty cell (OpenROAD places and routes a cell without one, untimed);
the tree is untouched (same logic instances in the routed netlist as in the source: no CTS, no buffering);
merged GDS complete; Magic drc(full) 0 and KLayout sky130A_mr (feol beol offgrid) 0 on the merged GDS; netgen
LVS 'Circuits match uniquely' without property errors, with the cells from views/spice and as black boxes from
the power-pin Verilog views/verilog/ifpac_12t.pp.v (and a copy of it missing one power pin is caught); STA at
every corner: ours at all characterised corners, the kit at every one of them it has a Liberty of that name for,
latency and skew at the 64 leaves present and sane (ss slower than tt), each STA figure (leaf latency, the logic
chain's delay, report_power's energy per edge) within 0.5 to 2 x the kit tree's at every corner both have (controls:
our record with every figure / 150, and moved 5 % past either end of the band, must fail; 5 % inside passes), no
black box (a cell without Liberty),
the chain of logic gates (d -> gate_q) timed through every one of its gates at every corner (ss slower than tt);
every cell of the library (each cells/*.spice) placed at least once in the routed DEF (controls: a DEF copy without
fill_8's instances, and a cells/ copy with one cell more, must each fail, naming the cell); the report written; the
block read the platform's committed LEF (views/lef). Fault control: the ifpac_12t block routed again (route, merge,
LVS) with a copy of views/lef in which pin A of inv_1 (the 64 leaves and more) is moved one li1 pin pitch to the right (still
on the pin grid, so only the layout can tell; the moved pin must not overlap where it was, else a route to it
could still reach the real pin) must fail.  Prints the flow's wall time; last line 'N passed, M failed'.
"""
import argparse, json, os, re, shutil, subprocess, sys, tempfile, time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_lef import shift_one_pin  # noqa: E402
sys.path.insert(0, os.path.join(ROOT, "flow"))
from inputs import ArgumentParser, guard, need_file, read_template  # noqa: E402
COMMITTED_LEF = os.path.join(ROOT, "views", "lef", "ifpac_12t.lef")
CELLS = os.path.join(ROOT, "cells")
RUN = os.path.join(ROOT, "flow", "block", "run_block.py")
DESIGN = os.path.join(ROOT, "tests", "cases", "clock_tree.v")
REPORT = os.path.join(ROOT, "reports", "clock_tree.md")

TB = r"""
`timescale 1ns/1ps
module tb;
  reg clk = 0, d = 0;
  wire [63:0] leaf; wire q, hi, lo, g;
  integer errors = 0;
  clock_tree dut (.clk(clk), .d(d), .leaf(leaf), .q(q), .tie_hi_q(hi), .tie_lo_q(lo), .gate_q(g));
  task check; begin
    #1;
    if (leaf !== {64{clk}}) begin errors = errors + 1; $display("leaf %h clk %b", leaf, clk); end
    if (q !== ~d) begin errors = errors + 1; $display("q %b d %b", q, d); end
    if (hi !== 1'b0 || lo !== 1'b1) begin errors = errors + 1; $display("tie_hi_q %b tie_lo_q %b", hi, lo); end
    if (g !== d) begin errors = errors + 1; $display("gate_q %b d %b", g, d); end
  end endtask
  initial begin
    repeat (2) begin clk = 0; d = 0; check; clk = 1; check; d = 1; check; clk = 0; check; end
    if (errors == 0) $display("SIM_PASS"); else $display("SIM_FAIL %0d", errors);
    $finish;
  end
endmodule
"""


class T:
    def __init__(self):
        self.rows = []

    def check(self, name, ok, detail=""):
        self.rows.append((name, bool(ok), detail))
        print("%s  %-58s %s" % ("PASS" if ok else "FAIL", name, detail))


def sim(t):
    if not shutil.which("iverilog"):
        print("note: iverilog not on PATH, functional check skipped")
        return
    with tempfile.TemporaryDirectory(prefix="cttb") as d:
        tb = os.path.join(d, "tb.v")
        open(tb, "w").write(TB)
        exe = os.path.join(d, "sim")
        p = subprocess.run(["iverilog", "-o", exe, "-s", "tb", os.path.join(ROOT, "views", "verilog", "ifpac_12t.v"), DESIGN, tb],
                           capture_output=True, text=True)
        if p.returncode:
            t.check("netlist simulates (leaves = clk, q = !d, ties, gate_q = d)", False, p.stderr[-300:]); return
        p = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True)
        msg = [l for l in p.stdout.splitlines() if l.startswith("SIM_")]
        t.check("netlist simulates (leaves = clk, q = !d, ties, gate_q = d)", "SIM_PASS" in p.stdout, msg[0] if msg else p.stderr[-200:])


def block_power_pins(deff):
    """{net: USE} of the DEF's PINS that carry + SPECIAL power/ground with a placed shape."""
    if not os.path.isfile(deff):
        return {}
    txt = open(deff).read()
    m = re.search(r"^PINS \d+ ;(.*?)^END PINS", txt, re.M | re.S)
    out = {}
    for p in re.split(r"^\s*- ", m.group(1) if m else "", flags=re.M):
        u = re.search(r"\+ USE (POWER|GROUND)", p)
        n = re.search(r"\+ NET (\S+)", p)
        if u and n and re.search(r"\+ (?:PLACED|FIXED)", p) and re.search(r"\+ LAYER met5", p):
            out[n.group(1)] = u.group(1)
    return out


def logic_instances(verilog, prefix):
    """(master, instance) of every logic cell (not tap, fill or decap) in a Verilog netlist."""
    s = open(verilog).read()
    return sorted(x for x in re.findall(r"^\s*(%s\w+)\s+(\w+)\s*\(" % re.escape(prefix), s, re.M)
                  if not re.match(r"%s(tap|fill|decap)_" % re.escape(prefix), x[0]))


def def_masters(def_text):
    """{master: instance count} of a DEF's COMPONENTS."""
    m = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", def_text, re.M | re.S)
    out = {}
    for master in re.findall(r"^\s*-\s+\S+\s+(\S+)", m.group(1) if m else "", re.M):
        out[master] = out.get(master, 0) + 1
    return out


def absent_cells(deff, cells_dir):
    """(the library: every cells_dir/*.spice, those of its cells without an instance in the DEF file, DEF instances)."""
    lib = sorted(os.path.basename(f)[:-len(".spice")] for f in os.listdir(cells_dir) if f.endswith(".spice"))
    placed = def_masters(open(deff).read() if os.path.isfile(deff) else "")
    return lib, [c for c in lib if not placed.get(c)], sum(placed.values())


ABSENT_FAULT_CELL = "ifpac_12t__fill_8"       # a filler the filler step never chooses (a decap of its width first)


def library_in_block(t, a, deff):
    """Every cell of cells/ in the routed DEF; controls: a DEF copy without one cell's instances, and a cells/ copy
    with one cell more, must each fail naming that cell."""
    lib, absent, n = absent_cells(deff, CELLS)
    ok = bool(lib) and n > 0 and not absent
    t.check("ifpac_12t: every cell of cells/ (%d) placed in the routed DEF" % len(lib), ok,
            ("absent: %s (rewrite tests/cases/clock_tree.v with flow/block/gen_clock_tree.py: it instances every cell "
             "without a signal pin; a logic cell must join a chain there)" % ", ".join(c.replace("ifpac_12t__", "")
                                                                                       for c in absent)) if absent else
            "%d instances" % n)
    work = os.path.join(a.out, "fault_library")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    rows = []
    # the routed DEF without the instances of one cell
    text = open(deff).read() if os.path.isfile(deff) else ""
    dropped = re.subn(r"^\s*-\s+\S+\s+%s\b.*?;\n" % re.escape(ABSENT_FAULT_CELL), "", text, flags=re.M | re.S)
    bad_def = os.path.join(work, "clock_tree_without_%s.def" % ABSENT_FAULT_CELL.replace("ifpac_12t__", ""))
    open(bad_def, "w").write(dropped[0])
    _, fabsent, _ = absent_cells(bad_def, CELLS)
    caught = dropped[1] > 0 and fabsent == [ABSENT_FAULT_CELL]
    detail = "%d instances of %s dropped: absent %s" % (dropped[1], ABSENT_FAULT_CELL, ", ".join(fabsent) or "none")
    t.check("control: a DEF copy without %s fails that check" % ABSENT_FAULT_CELL, caught, detail)
    rows.append(dict(fault="routed DEF without the instances of %s" % ABSENT_FAULT_CELL,
                     check="block: every cell of cells/ in the routed DEF", pristine_ok=ok, damaged_ok=not caught,
                     detail=detail))
    # a library of one cell more than the block holds
    extra_dir, extra = os.path.join(work, "cells"), "ifpac_12t__fault_extra_1"
    shutil.copytree(CELLS, extra_dir)
    shutil.copy(os.path.join(CELLS, ABSENT_FAULT_CELL + ".spice"), os.path.join(extra_dir, extra + ".spice"))
    _, xabsent, _ = absent_cells(deff, extra_dir)
    caught = xabsent == [extra]
    detail = "absent %s" % (", ".join(xabsent) or "none")
    t.check("control: a cells/ copy with %s more fails that check" % extra, caught, detail)
    rows.append(dict(fault="cells/ copy with a cell the block lacks (%s)" % extra,
                     check="block: every cell of cells/ in the routed DEF", pristine_ok=ok, damaged_ok=not caught,
                     detail=detail))
    if a.fault_json:
        with open(a.fault_json, "a") as f:
            for r in rows:
                f.write(json.dumps(r) + "\n")


TT, SS = "tt_025C_1v80", "ss_100C_1v60"     # corners both libraries have, same names and conditions


# Our tree against the kit's: the same design, die, SDC and flow with cells of the same drives, so each STA figure
# of ours is within this factor of the kit's (measured: 0.70 to 1.23). Our Liberty's figures are only as true as
# its numbers in the units it states; the kit's views are a reference made apart from ours.
KIT_RATIO = (0.5, 2.0)


def kit_figures(r, corner):
    """{figure: value} of one platform's STA at a corner: the latest leaf latency (A, Y; clk rise, fall, ps), the
    logic-gate chain's delay (d rise, fall, ps) and report_power's energy per clock edge (fJ)."""
    s = r.get("sta", {}).get(corner, {})
    out = {f"latency max at leaf {pin}, clk {e}": s.get(f"{e}_{pin}", {}).get("max_ps")
           for e in ("rise", "fall") for pin in ("A", "Y")}
    out.update({f"logic-gate chain, d {e}": s.get("gate_path", {}).get(e, {}).get("delay_ps") for e in ("rise", "fall")})
    out["report_power energy per edge"] = s.get("report_power_energy_per_edge_fJ")
    return out


def kit_ratio_problems(us, kit, corners):
    """[(corner, figure, ours, the kit's, ratio)] of the figures outside KIT_RATIO (or missing), and the ratios."""
    bad, ratios = [], []
    for c in corners:
        k = kit_figures(kit, c)
        for name, u in kit_figures(us, c).items():
            ok = isinstance(u, (int, float)) and isinstance(k.get(name), (int, float)) and u > 0 and k[name] > 0
            ratio = u / k[name] if ok else None
            if ratio is not None:
                ratios.append(ratio)
            if ratio is None or not KIT_RATIO[0] <= ratio <= KIT_RATIO[1]:
                bad.append((c, name, u, k.get(name), ratio))
    return bad, ratios


def scaled_record(r, f):
    """A copy of a platform's results with every figure kit_figures reads multiplied by f."""
    r = json.loads(json.dumps(r))
    for s in r.get("sta", {}).values():
        for key, x in s.items():
            if isinstance(x, dict) and "max_ps" in x:
                x["max_ps"] *= f
        for x in s.get("gate_path", {}).values():
            x["delay_ps"] *= f
        if isinstance(s.get("report_power_energy_per_edge_fJ"), (int, float)):
            s["report_power_energy_per_edge_fJ"] *= f
    return r


def kit_ratio_check(t, us, kit, corners, rows):
    bad, ratios = kit_ratio_problems(us, kit, corners)
    t.check("ifpac_12t: every STA figure within %g to %g x the kit tree's at %s" % (
        KIT_RATIO[0], KIT_RATIO[1], ", ".join(corners)), ratios and not bad,
        "; ".join("%s %s: %s vs %s" % (c, n, u, k) for c, n, u, k, _ in bad[:3]) or
        "ratios %.2f .. %.2f" % (min(ratios), max(ratios)) if ratios else "no figures")
    if not ratios:
        return
    lo, hi = min(ratios), max(ratios)
    # the issue-30 damage (every delay 150 times too short), and the record moved just past each end of the band
    # and just inside it
    for what, f, inside in (("every figure / 150 (a Liberty read in the wrong unit)", 1 / 150, None),
                            ("the largest ratio 5 %% above %g" % KIT_RATIO[1], KIT_RATIO[1] * 1.05 / hi,
                             KIT_RATIO[1] * 0.95 / hi),
                            ("the smallest ratio 5 %% below %g" % KIT_RATIO[0], KIT_RATIO[0] / 1.05 / lo,
                             KIT_RATIO[0] / 0.95 / lo)):
        caught = bool(kit_ratio_problems(scaled_record(us, f), kit, corners)[0])
        inside_ok = inside is None or not kit_ratio_problems(scaled_record(us, inside), kit, corners)[0]
        t.check("ifpac_12t: control: a results copy with %s fails the kit comparison%s" % (
            what, "" if inside is None else " (5 % inside passes)"), caught and not bad and inside_ok,
            "x %.4g" % f)
        rows.append(dict(fault="block STA record: %s" % what, check="block: STA figures against the kit tree's",
                         pristine_ok=not bad and inside_ok, damaged_ok=not caught, detail="x %.4g" % f))


def gate_chain():
    """The logic-gate instances of the design, in chain order (d -> gate_q)."""
    return re.findall(r"^\s*\w+\s+(u_g_\w+)\s*\(", open(DESIGN).read(), re.M)


def sane_sta(t, plat, r):
    for corner in sorted(r.get("corners", {})):
        s = r.get("sta", {}).get(corner)
        if not s:
            t.check("%s %s: latency and skew reported" % (plat, corner), False, "no STA result"); continue
        ok, det = s.get("leaves") == 64, []
        for e in ("rise", "fall"):
            for pin in ("A", "Y"):
                x = s.get("%s_%s" % (e, pin), {})
                mx, mn, sk = x.get("max_ps"), x.get("min_ps"), x.get("skew_ps")
                good = all(isinstance(v, (int, float)) for v in (mx, mn, sk)) and 0 < mn <= mx < 5000 and 0 <= sk < mx \
                    and abs((mx - mn) - sk) < 0.05
                ok = ok and good
                det.append("%s@%s %s/%s/%s" % (e, pin, mx, mn, sk))
        t.check("%s %s: latency/skew at 64 leaves present and sane" % (plat, corner), ok, "; ".join(det[:2]) + " ps (max/min/skew)")
        t.check("%s %s: every cell of the design has a Liberty cell (no black box)" % (plat, corner), not s.get("black_boxes"),
                ", ".join(s.get("black_boxes", [])) or "none")
        g, chain = s.get("gate_path", {}), gate_chain()
        ok = bool(chain) and all(g.get(e, {}).get("gates") == chain and 0 < g[e]["delay_ps"] < 5000 for e in ("rise", "fall"))
        t.check("%s %s: logic-gate chain timed through its %d gates" % (plat, corner, len(chain)), ok,
                "d -> gate_q rise %s ps, fall %s ps" % tuple(g.get(e, {}).get("delay_ps", "missing") for e in ("rise", "fall")))
    tt, ss = r.get("sta", {}).get(TT), r.get("sta", {}).get(SS)
    if tt and ss:
        t.check("%s: %s slower than %s" % (plat, SS, TT), ss["rise_A"]["max_ps"] > tt["rise_A"]["max_ps"] and ss["fall_A"]["max_ps"] > tt["fall_A"]["max_ps"],
                "rise latency tt %s ps, ss %s ps" % (tt["rise_A"]["max_ps"], ss["rise_A"]["max_ps"]))
        gt, gs = tt.get("gate_path", {}).get("rise", {}), ss.get("gate_path", {}).get("rise", {})
        t.check("%s: logic-gate chain %s slower than %s" % (plat, SS, TT), gt and gs and gs["delay_ps"] > gt["delay_ps"],
                "rise tt %s ps, ss %s ps" % (gt.get("delay_ps"), gs.get("delay_ps")))
        t.check("%s: switched capacitance and energy reported" % plat,
                all(isinstance(x.get("energy_per_edge_fJ"), float) and x["energy_per_edge_fJ"] > 0 for x in (tt, ss)),
                "tt %s fJ/edge (%s fF)" % (tt.get("energy_per_edge_fJ"), tt.get("switched_cap_fF")))


FAULT_CELL, FAULT_PIN = "ifpac_12t__inv_1", "A"


def pin_rects(lef_text, macro, pin):
    """[(x1, y1, x2, y2)] of every RECT of PIN pin in MACRO macro."""
    m = re.search(r"^MACRO %s\n(.*?)^END %s\n" % (macro, macro), lef_text, re.M | re.S)
    p = re.search(r"^  PIN %s\n(.*?)^  END %s\n" % (pin, pin), m.group(1) if m else "", re.M | re.S)
    return [tuple(float(v) for v in r) for r in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", p.group(1) if p else "")]


def fault_control(t, a, us):
    """Route the block again with pin A of inv_1 moved one pin pitch in a copy of views/lef: it must fail."""
    out = os.path.join(a.out, "fault_lef")
    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(out)
    bad = os.path.join(out, "ifpac_12t_pin_moved.lef")
    pitch = read_template(os.path.join(ROOT, "tech", "ifpac_12t.template"))["li1_pin_pitch"]
    committed = open(COMMITTED_LEF).read()
    text, moved = shift_one_pin(committed, FAULT_CELL, FAULT_PIN, pitch)
    before, after = pin_rects(committed, FAULT_CELL, FAULT_PIN), pin_rects(text, FAULT_CELL, FAULT_PIN)
    overlap = [(b, m) for b in before for m in after if b[0] < m[2] and m[0] < b[2] and b[1] < m[3] and m[1] < b[3]]
    if overlap:
        t.check("fault control: the moved pin leaves its old place", False, "%s overlaps %s" % overlap[0])
        return
    open(bad, "w").write(text)
    p = subprocess.run([sys.executable, RUN, "run", "--platform", "ifpac_12t", "--lef", bad, "--out", out],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    fails = [l[5:] for l in p.stdout.splitlines() if l.startswith("FAIL ")]
    err = p.stderr.strip().splitlines()[-1:] if p.returncode == 2 else []
    caught = p.returncode == 1 and bool(fails)       # exit 2 is a tool error, no catch
    detail = "; ".join(fails + err)[:300] or ("exit %d" % p.returncode)
    pristine = us.get("route_violations") == 0 and us.get("lvs", {}).get("match")
    t.check("fault control: inv_1/A moved %g um in a views/lef copy fails the block" % pitch, caught and pristine, detail)
    if a.fault_json:
        with open(a.fault_json, "a") as f:
            f.write(json.dumps(dict(fault="pin inv_1/A moved %g um in views/lef (block routed with it)" % pitch,
                                    check="block: route + LVS on the committed LEF", pristine_ok=bool(pristine),
                                    damaged_ok=not caught, detail=detail)) + "\n")


def main():
    ap = ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "block"))
    ap.add_argument("--reuse", action="store_true")
    ap.add_argument("--fault-json", help="append the fault-control rows as JSON lines (for the fault gate)")
    a = ap.parse_args()
    need_file(DESIGN)
    T0 = time.time()
    t = T()
    sim(t)
    flow_wall = None
    if not a.reuse:
        for plat in ("ifpac_12t", "sky130hd"):
            f = os.path.join(a.out, plat, "results.json")
            if os.path.exists(f):
                os.remove(f)
        t1 = time.time()
        p = subprocess.run([sys.executable, RUN, "run", "--out", a.out, "--md", REPORT], capture_output=True, text=True,
                           stdin=subprocess.DEVNULL)
        flow_wall = time.time() - t1
        sys.stdout.write(p.stdout)
        if p.returncode == 2:
            t.check("block flow ran", False, p.stderr.strip()[-800:])
    R = {}
    for plat in ("ifpac_12t", "sky130hd"):
        f = os.path.join(a.out, plat, "results.json")
        R[plat] = json.load(open(f)) if os.path.isfile(f) else None
        t.check("%s: flow finished" % plat, R[plat] is not None, f)
    us, kit = R["ifpac_12t"], R["sky130hd"]
    if us:
        t.check("ifpac_12t: 0 detailed-route violations", us.get("route_violations") == 0, "%s" % us.get("route_violations"))
        t.check("ifpac_12t: every cell of the design has a Liberty cell (OpenROAD)", not us.get("no_liberty"),
                ", ".join(us.get("no_liberty", [])) or "none")
        library_in_block(t, a, os.path.join(a.out, "ifpac_12t", "clock_tree.def"))
        pins = block_power_pins(os.path.join(a.out, "ifpac_12t", "clock_tree.def"))
        t.check("ifpac_12t: block power pins (VDD POWER, VSS GROUND) from the PDN", pins.get("VDD") == "POWER" and pins.get("VSS") == "GROUND",
                ", ".join("%s %s" % kv for kv in sorted(pins.items())) or "none")
        src = logic_instances(DESIGN, "ifpac_12t__")
        routed = logic_instances(os.path.join(a.out, "ifpac_12t", "clock_tree.v"), "ifpac_12t__")
        t.check("ifpac_12t: tree untouched (no CTS/buffering/resizing)", src == routed, "%d logic instances" % len(src))
        t.check("ifpac_12t: routed with the platform's committed LEF (views/lef)",
                os.path.abspath(us.get("sc_lef", "")) == COMMITTED_LEF, us.get("sc_lef", "none"))
        t.check("ifpac_12t: timed with the characterised Liberty (views/lib)", not us.get("liberty_provisional"),
                "views/lib" if not us.get("liberty_provisional") else "stand-in used")
        g = us.get("gds", {})
        t.check("ifpac_12t: merged GDS complete (def2stream)", g.get("ok"), "; ".join(g.get("errors", [])) or "all LEF cells have GDS")
        d = us.get("drc", {})
        for deck, label in (("magic_full", "Magic drc(full)"), ("klayout_mr", "KLayout sky130A_mr feol beol offgrid")):
            x = d.get(deck, {})
            t.check("ifpac_12t: %s = 0 on the merged GDS" % label, x.get("total") == 0, "%s %s" % (x.get("total"), x.get("rules") or ""))
        lv = us.get("lvs", {})
        t.check("ifpac_12t: LVS matches uniquely (no property errors)", lv.get("match"), lv.get("final", ""))
        pp = us.get("lvs_pp", {})
        t.check("ifpac_12t: LVS with the cells from the power-pin Verilog (black boxes) matches uniquely", pp.get("match"),
                "%s (ignored, no devices: %s)" % (pp.get("final", ""), ", ".join(x.replace("ifpac_12t__", "") for x in pp.get("ignored", []))))
        t.check("ifpac_12t: fault control: pp.v copy with inv_1 missing VPB fails that LVS", pp.get("fault_caught"),
                pp.get("fault_final", ""))
        if a.fault_json:
            with open(a.fault_json, "a") as f:
                f.write(json.dumps(dict(fault="pp.v: inv_1 without its VPB port", check="block LVS with pp.v black boxes",
                                        pristine_ok=bool(pp.get("match")), damaged_ok=not pp.get("fault_caught"),
                                        detail=pp.get("fault_final", ""))) + "\n")
        sane_sta(t, "ifpac_12t", us)
    if kit:
        t.check("sky130hd: 0 detailed-route violations", kit.get("route_violations") == 0, "%s" % kit.get("route_violations"))
        sane_sta(t, "sky130hd", kit)
        if us:
            common = sorted(set(kit.get("sta", {})) & set(us.get("sta", {})))
            t.check("both libraries timed at the same PVT names", len(common) >= 2 and TT in common and SS in common
                    and set(kit.get("sta", {})) <= set(us.get("sta", {})), ", ".join(common))
            rows = []
            kit_ratio_check(t, us, kit, common, rows)
            if a.fault_json:
                with open(a.fault_json, "a") as f:
                    for r in rows:
                        f.write(json.dumps(r) + "\n")
    if os.path.isfile(REPORT):
        txt = open(REPORT).read()
        t.check("reports/clock_tree.md written with both platforms", "sky130_fd_sc_hd" in txt and re.search(r"skew at leaf A \(ps\) \| [0-9.]+ \| [0-9.]+", txt),
                os.path.relpath(REPORT, ROOT))
    else:
        t.check("reports/clock_tree.md written", False, "missing")
    if us and not a.reuse:
        fault_control(t, a, us)
    if us and kit:
        print("flow wall time: %s s (ifpac_12t %s s, sky130hd %s s, run side by side)" %
              ("%.1f" % flow_wall if flow_wall is not None else "(reused)", us.get("wall_s"), kit.get("wall_s")))
        print("ifpac_12t stages: %s" % json.dumps(us.get("stages_s")))
    print("test wall time %.1f s" % (time.time() - T0))
    np_ = sum(1 for r in t.rows if r[1])
    nf = len(t.rows) - np_
    print("%d passed, %d failed" % (np_, nf))
    return 1 if nf else 0


if __name__ == "__main__":
    guard(main)
