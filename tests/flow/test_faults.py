#!/usr/bin/env python3
"""The landing gate's fault catalogue: damage copies of cells in build/faults/, run the check that
must catch each fault on the damaged copy AND on the pristine cell (which must pass, so no check is
vacuous), and print the table fault / check / caught. Any fault not caught fails the run. A limit's controls
(a spacing cut per layer kind here, the sizing and widths stages' limits in theirs) put the damaged copy just past
the limit and the pristine one just inside it; a table without a row listed in tests/cases/limit_controls/ fails.

Usage: test_faults.py --cells build/cells --pcells build/pcells --ifpac build/ifpac [--extra-faults FILE ...]
         [--cases-json FILE | --no-cases]
--cases-json FILE runs only the damage cases of this file and writes their rows to FILE (JSON lines), so they
can run beside the long gates; --no-cases then prints the whole table from the rows of every gate."""
import concurrent.futures as cf
import json
import os
import re
import shutil
import subprocess
import sys
import time

import gdstk

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
from test_cells import netgen  # noqa: E402  (netgen LVS with the kit setup, .out and .json read)
import spacing_cuts  # noqa: E402
sys.path.insert(0, os.path.join(ROOT, "flow"))
from magic_extract import w_per_net  # noqa: E402
from inputs import ArgumentParser, guard, need_dir, need_file  # noqa: E402

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
LIB = os.path.join(PDK, "libs.tech", "combined", "sky130.lib.spice")
SPINIT = os.path.join(PDK, "libs.tech", "combined", "spinit")
L_LICON, L_POLY, L_DIFF, L_DIODE = (66, 44), (66, 20), (65, 20), (81, 23)
UM = 1e-3


def run(cmd, **kw):
    return subprocess.run(cmd, capture_output=True, text=True, stdin=subprocess.DEVNULL, **kw)


def load(gds, name):
    lib = gdstk.read_gds(gds)
    return lib, next(c for c in lib.cells if c.name == name)


def rects(cell, ld):
    return [p for p in cell.polygons if (p.layer, p.datatype) == ld]


def bbox(p):
    (x1, y1), (x2, y2) = p.bounding_box()
    return x1, y1, x2, y2


def overlaps(a, b):
    return min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1])


def damaged_copy(src_dir, name, out_dir, edit):
    os.makedirs(out_dir, exist_ok=True)
    lib, cell = load(os.path.join(src_dir, name + ".gds"), name)
    what = edit(cell)
    lib.write_gds(os.path.join(out_dir, name + ".gds"))
    return what


# ------------------------------------------------------------------------------------------------ checks
def both_decks(lib, top, work):
    """Magic drc(full) and KLayout mr on `top` of `lib`: (both report 0, a detail line)."""
    gds = os.path.join(work, top + ".gds")
    lib.write_gds(gds)
    mj, kj = os.path.join(work, "magic.json"), os.path.join(work, "klayout.json")
    run([sys.executable, os.path.join(ROOT, "flow", "magic_drc.py"), "-o", mj, gds, "--cells", top])
    run([sys.executable, os.path.join(ROOT, "flow", "klayout_drc.py"), "-o", kj, "--top", top, gds])
    m = json.load(open(mj))[top]
    k = json.load(open(kj))[top]
    detail = f"Magic {m['total']} {sorted(m['rules'])[:2]}, KLayout {k['total']} {sorted(k['rules'])[:2]}"
    return m["total"] == 0 and k["total"] == 0, detail


def spacing_cut_rows(cells, work):
    """The DRC decks' spacing controls (tests/flow/spacing_cuts.py): per layer kind the cells draw, a gap one grid
    step below its rule (each deck that has the rule must flag it by name) and the same construction at the rule
    (both decks 0), on a real cell between taps; all copies in one Magic and one KLayout run. Returns table rows
    (fault, check, pristine passes, caught, detail, pristine detail)."""
    names = [l.split("#", 1)[0].strip() for l in open(TIGHTENING_CELLS)]
    names = [n for n in names if n and n != TAP] + sorted(
        f[:-5] for f in os.listdir(cells) if f.endswith(".json") and f[:-5] not in names and f[:-5] != TAP)
    made, gds, rules = spacing_cuts.write_rows(cells, names, work)
    tops = [t for *_, ts in made for t in ts.values()]
    mj, kj = os.path.join(work, "magic.json"), os.path.join(work, "klayout.json")
    for cmd, out in (([os.path.join(ROOT, "flow", "magic_drc.py"), "-o", mj, gds, "--cells"] + tops, mj),
                     ([os.path.join(ROOT, "flow", "klayout_drc.py"), "-o", kj] + [f"{gds}:{t}" for t in tops], kj)):
        r = run([sys.executable] + cmd)
        if r.returncode not in (0, 1) or not os.path.exists(out):
            raise RuntimeError(f"{os.path.basename(cmd[0])}: exit {r.returncode}: {r.stderr.strip()[-200:]}")
    res = {"Magic": json.load(open(mj)), "KLayout": json.load(open(kj))}
    # a deck's message names the rule: Magic's in parentheses at its end, KLayout's as the category
    named = {"Magic": lambda why, rule: why.endswith(f"({rule})"), "KLayout": lambda cat, rule: cat == rule}
    rows = []
    for kind, cell, what, ts in made:
        bad, ok = ts[min(ts)], ts[max(ts)]
        decks = {d: r for d, r in (("Magic", kind.magic), ("KLayout", kind.klayout)) if r}
        flagged = {d: sum(n for why, n in res[d][bad]["rules"].items() if named[d](why, r)) for d, r in decks.items()}
        others = {d: sorted(why for why in res[d][bad]["rules"] if not (d in decks and named[d](why, decks[d])))
                  for d in res}
        caught = all(flagged.values())
        clean = all(res[d][ok]["total"] == 0 for d in res)
        rows.append((f"{kind.name} spacing {min(ts):g} um in {cell[len('ifpac_12t__'):]} ({kind.rule} {rules[kind.rule]:g} um; "
                     f"{max(ts):g} passes)",
                     "DRC: " + " + ".join(f"{d} {r}" for d, r in decks.items()) +
                     ("" if kind.magic else " (Magic has no such rule)"),
                     clean, caught,
                     f"{what}, tap|cell|tap; " + "; ".join(f"{d} {r} x{flagged[d]}" for d, r in decks.items()) +
                     "".join(f"; {d} also {', '.join(o)}" for d, o in others.items() if o),
                     "; ".join(f"{d} {res[d][ok]['total']} {sorted(res[d][ok]['rules'])[:2]}" for d in res)))
    return rows


def drc_mirrored_diagonal(cells, gds_dir, hvt, svt, work):
    """Magic drc(full) and KLayout mr on two mirrored rows sharing VPWR, where an hvt cell ends in the lower
    row exactly where another begins in the upper: tap | H | S | tap under tap | S | H | tap (FS). Their hvtp
    meet only at a corner unless they keep off the shared edge. The hvt cell is read from gds_dir."""
    os.makedirs(work, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    got = {}
    for n, d in (("ifpac_12t__tap_1", cells), (svt, cells), (hvt, gds_dir)):
        got[n] = gdstk.read_gds(os.path.join(d, n + ".gds"))[n]
        lib.add(got[n])
    w = {n: json.load(open(os.path.join(cells, n + ".json")))["width"] * UM for n in got}
    if w[hvt] != w[svt]:
        raise RuntimeError(f"{hvt} and {svt} differ in width: the corner would not meet")
    top = lib.new_cell("diag")
    H = 4.08
    for row, order in ((0, ("ifpac_12t__tap_1", hvt, svt, "ifpac_12t__tap_1")), (1, ("ifpac_12t__tap_1", svt, hvt, "ifpac_12t__tap_1"))):
        x = 0
        for n in order:
            top.add(gdstk.Reference(got[n], (x, 2 * H if row else 0), x_reflection=bool(row)))
            x += w[n]
    return both_decks(lib, "diag", work)


def sizing(schematics, cell, work, expect):
    """The sizing bench on one cell, reading the schematics from a folder; it passes unless it reports an error
    naming `expect` (the check under test), so a fault is caught only by that check."""
    r = run([sys.executable, os.path.join(ROOT, "flow", "sizing_bench.py"), "--jobs", "1", "--schematics", schematics,
             "--scratch", work, cell])
    if r.returncode not in (0, 1):
        raise RuntimeError(f"sizing_bench.py: exit {r.returncode}: {r.stderr.strip()[-160:]}")
    errs = [l for l in r.stderr.splitlines() if l.startswith("ERROR") and expect in l]
    return not errs, "; ".join(errs)[:160] or (r.stdout.strip().splitlines() or [""])[-1]


def damaged_schematic(name, out_dir, edit):
    """cells/ copied into out_dir with NAME.spice edited (text -> text); returns the folder."""
    shutil.copytree(os.path.join(ROOT, "cells"), out_dir)
    path = os.path.join(out_dir, name + ".spice")
    text = open(path).read()
    new = edit(text)
    if new == text:
        raise RuntimeError(f"{name}: schematic edit changed nothing")
    open(path, "w").write(new)
    return out_dir


def lvs(gds_dir, name, work):
    os.makedirs(work, exist_ok=True)
    r = run([sys.executable, os.path.join(ROOT, "flow", "magic_extract.py"), "-d", work, os.path.join(gds_dir, name + ".gds")])
    lay = os.path.join(work, name + ".spice")
    if not os.path.exists(lay):
        return False, "extraction failed: " + r.stderr[-200:]
    return netgen(lay, name, os.path.join(ROOT, "cells", name + ".spice"), name, os.path.join(work, "lvs.out"))


def w_check(gds_dir, name, work):
    """Extracted device W per net against the schematic (flow/magic_extract.py w_per_net)."""
    os.makedirs(work, exist_ok=True)
    run([sys.executable, os.path.join(ROOT, "flow", "magic_extract.py"), "-d", work, os.path.join(gds_dir, name + ".gds")])
    lay = os.path.join(work, name + ".spice")
    if not os.path.exists(lay):
        return False, "extraction failed"
    ok, bad, rows = w_per_net(open(lay).read(), name, os.path.join(ROOT, "cells", name + ".spice"))
    return ok and bool(rows), "; ".join(bad) or "%d W sums equal" % len(rows)


def buffer_function(gds_dir, name, work):
    """ngspice on the extracted netlist: X follows A (high and low), tt, 1.8 V."""
    os.makedirs(work, exist_ok=True)
    run([sys.executable, os.path.join(ROOT, "flow", "magic_extract.py"), "-d", work, os.path.join(gds_dir, name + ".gds")])
    net = os.path.join(work, name + ".spice")
    if not os.path.exists(net):
        return False, "extraction failed"
    pins = next(l.split()[2:] for l in open(net) if l.lower().startswith(".subckt"))
    conn = {"A": "a", "X": "x", "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    shutil.copy(SPINIT, os.path.join(work, ".spiceinit"))
    deck = os.path.join(work, "func.sp")
    with open(deck, "w") as f:
        f.write(f"* {name} function\n.lib \"{LIB}\" tt\n.include \"{net}\"\nVdd vdd 0 1.8\n"
                f"Va a 0 pwl(0 0 1n 0 1.05n 1.8 3n 1.8 3.05n 0)\n"
                f"X1 {' '.join(conn[p] for p in pins)} {name}\nC1 x 0 5f\n.tran 10p 5n\n"
                f".control\nrun\nmeas tran hi find v(x) at=2.5n\nmeas tran lo find v(x) at=4.5n\n"
                f"echo RESULT $&hi $&lo\n.endc\n.end\n")
    r = run(["ngspice", "-b", deck], cwd=work, env=dict(os.environ, OMP_NUM_THREADS="1"))
    line = next((l for l in r.stdout.splitlines() if l.startswith("RESULT")), None)
    if not line:
        return False, "no simulation result"
    hi, lo = (float(v) for v in line.split()[1:3])
    return hi > 1.62 and lo < 0.18, f"X = {hi:.3f} V with A high, {lo:.3f} V with A low"


def logic_function(gds_dir, name, work):
    """ngspice on the extracted netlist: the output in every input state at DC (one instance per state, tt,
    1.8 V) against the Verilog model (views/verilog/ifpac_12t.v)."""
    from test_liberty import verilog_models
    os.makedirs(work, exist_ok=True)
    run([sys.executable, os.path.join(ROOT, "flow", "magic_extract.py"), "-d", work, os.path.join(gds_dir, name + ".gds")])
    net = os.path.join(work, name + ".spice")
    if not os.path.exists(net):
        return False, "extraction failed"
    ins, out, fn = verilog_models()[name]
    pins = next(l.split()[2:] for l in open(net) if l.lower().startswith(".subckt"))
    states = [dict(zip(ins, (k >> (len(ins) - 1 - i) & 1 for i in range(len(ins))))) for k in range(2 ** len(ins))]
    L = [f"* {name} truth table", f'.lib "{LIB}" tt', f'.include "{net}"', "Vdd vdd 0 1.8"]
    for k, st in enumerate(states):
        conn = {out: f"y{k}", "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0",
                **{p: "vdd" if v else "0" for p, v in st.items()}}
        L.append(f"X{k} {' '.join(conn[p] for p in pins)} {name}")
    L += [".control", "op"] + [f'echo "Y {k} $&v(y{k})"' for k in range(len(states))] + [".endc", ".end"]
    shutil.copy(SPINIT, os.path.join(work, ".spiceinit"))
    with open(os.path.join(work, "truth.sp"), "w") as f:
        f.write("\n".join(L) + "\n")
    r = run(["ngspice", "-b", "truth.sp"], cwd=work, env=dict(os.environ, OMP_NUM_THREADS="1"))
    got = {int(m.group(1)): float(m.group(2)) for m in re.finditer(r"^Y (\d+) (\S+)$", r.stdout, re.M)}
    if len(got) != len(states):
        return False, "no simulation result"
    bad = [f"{'&'.join(f'{p}={v}' for p, v in st.items())}: {out} = {got[k]:.2f} V, Verilog {fn(st)}"
           for k, st in enumerate(states) if (got[k] > 1.62) != bool(fn(st)) or 0.18 <= got[k] <= 1.62]
    return not bad, "; ".join(bad[:2]) + (f" ({len(bad)} of {len(states)} states wrong)" if bad else "") or \
        f"{out} as the Verilog model in all {len(states)} input states"


# ------------------------------------------------------------------------------------------------ faults
def remove_gate_contact(cell):
    """Delete the only licon on poly (the gate contact) of a one-stage cell."""
    diffs = [bbox(p) for p in rects(cell, L_DIFF)]
    pcs = [p for p in rects(cell, L_LICON) if not any(overlaps(bbox(p), d) for d in diffs)]
    polys = [bbox(p) for p in rects(cell, L_POLY)]
    pcs = [p for p in pcs if any(overlaps(bbox(p), q) for q in polys)]
    if len(pcs) != 1:
        raise RuntimeError(f"expected one gate contact, found {len(pcs)}")
    cell.remove(pcs[0])
    return f"gate licon at {bbox(pcs[0])[0]:.3f},{bbox(pcs[0])[1]:.3f} removed"


L_HVTP = (78, 44)
TAP = "ifpac_12t__tap_1"
# the cells that hold every structure the generator draws: the spacing cuts are looked for in them first
TIGHTENING_CELLS = os.path.join(ROOT, "tests", "cases", "tightening_cells.txt")
# the fault rows the limits' controls must write (case c-05): one file per gate, each line the text a row's fault
# begins with
LIMIT_ROWS = os.path.join(ROOT, "tests", "cases", "limit_controls")
SWAP_FAULT = "two inputs of an asymmetric cell swapped"
# (cell, the two pin labels exchanged); each cell present in cells/ must have its row in the table. In nand2_1 A
# gates the nfet beside the output and B the one at the rail (the same function, another circuit); in clkmux2_2
# the select drives the S inverter and a series pair, A0 one pair (another function too)
SWAP_CASES = (("nand2_1", "A", "B"), ("clkmux2_2", "S", "A0"))


def remove_hvtp(cell):
    hit = rects(cell, L_HVTP)
    if not hit:
        raise RuntimeError("no hvtp")
    for p in hit:
        cell.remove(p)
    return f"{len(hit)} hvtp shape(s) removed"


def hvtp_to_top_edge(cell):
    """Stretch the hvtp up to the top edge (the row's shared VPWR edge), as a full-height implant would be."""
    hit = rects(cell, L_HVTP)
    if len(hit) != 1:
        raise RuntimeError(f"expected one hvtp shape, found {len(hit)}")
    x1, y1, x2, _ = bbox(hit[0])
    cell.remove(hit[0])
    cell.add(gdstk.rectangle((x1, y1), (x2, 4.08), layer=L_HVTP[0], datatype=L_HVTP[1]))
    return f"hvtp stretched from y={y1:.3f} to the top edge"


def solution_shape(sol, layer, what):
    """The rectangle (um) of the solution's shape `what` on `layer` (the JSON lists every drawn shape)."""
    hit = [sh["rect"] for sh in sol["shapes"] if sh["layer"] == layer and sh["what"] == what]
    if len(hit) != 1:
        raise RuntimeError(f"{sol['cell']}: expected one {layer} shape '{what}', found {len(hit)}")
    return [v * UM for v in hit[0]]


def cut_inner_node(sol):
    """Delete the gate contact of the buffer's second stage: the node between the stages is cut."""
    k, st2 = next((i, s) for i, s in enumerate(sol["stages"]) if s["gate"] != "A")
    x, y = solution_shape(sol, "licon.poly", f"s{k} gate contact")[:2]

    def edit(cell):
        hit = [p for p in rects(cell, L_LICON) if abs(bbox(p)[0] - x) < 1e-4 and abs(bbox(p)[1] - y) < 1e-4]
        if len(hit) != 1:
            raise RuntimeError("second-stage gate contact not found")
        cell.remove(hit[0])
        return f"stage-2 gate licon at x={x:.3f} removed (net {st2['gate']} cut)"
    return edit


def strip_drain_contacts(sol):
    """Delete every licon of one n-row drain column of the output stage."""
    k = max(range(len(sol["stages"])), key=lambda i: sol["stages"][i]["fingers"])
    drains = sorted((sh for sh in sol["shapes"] if sh["layer"] == "licon.diff" and sh["what"].startswith(f"s{k} n drain ")),
                    key=lambda sh: sh["rect"][0])
    if not drains:
        raise RuntimeError(f"{sol['cell']}: no n drain column in stage s{k}")
    x1, y1, x2, y2 = [v * UM for v in drains[0]["rect"]]

    def edit(cell):
        hit = [p for p in rects(cell, L_LICON) if x1 - 1e-4 <= bbox(p)[0] and bbox(p)[2] <= x2 + 1e-4
               and y1 - 1e-4 <= bbox(p)[1] and bbox(p)[3] <= y2 + 1e-4]
        if not hit:
            raise RuntimeError("drain contacts not found")
        for p in hit:
            cell.remove(p)
        return f"{len(hit)} licon(s) of the n drain column at x={x1:.3f} removed"
    return edit


def swap_pin_labels(a, b):
    """Exchange the texts of pin labels a and b: each pin's name lands on the other's net."""
    def edit(cell):
        got = {t: [l for l in cell.labels if l.text == t] for t in (a, b)}
        if any(len(v) != 1 for v in got.values()):
            raise RuntimeError(f"expected one label each of {a} and {b}, found {[len(v) for v in got.values()]}")
        got[a][0].text, got[b][0].text = b, a
        return f"labels {a} and {b} exchanged"
    return edit


def drop_diode_marker(cell):
    """Delete areaid.diode: the n+ diffusion is then a plain diffusion, no diode device."""
    hit = rects(cell, L_DIODE)
    if not hit:
        raise RuntimeError("no areaid.diode shape")
    for p in hit:
        cell.remove(p)
    return f"{len(hit)} areaid.diode shape(s) removed"


def main():
    ap = ArgumentParser(description=__doc__)
    ap.add_argument("--cells", required=True)
    ap.add_argument("--pcells", required=True)
    ap.add_argument("--ifpac", required=True)
    ap.add_argument("--extra-faults", action="append", default=[],
                    help="JSON lines {fault, check, pristine_ok, damaged_ok, detail} from other gates")
    mode = ap.add_mutually_exclusive_group()
    mode.add_argument("--cases-json", help="run the damage cases only and write their rows here")
    mode.add_argument("--no-cases", action="store_true", help="the table from --extra-faults rows only")
    a = ap.parse_args()
    if a.no_cases:
        return table(extra_rows([], a.extra_faults), time.time())
    need_dir(a.cells)
    need_dir(a.pcells)
    need_file(a.ifpac, "generator")
    t0 = time.time()
    work = os.path.join(os.path.dirname(os.path.abspath(a.cells)), "faults")
    shutil.rmtree(work, ignore_errors=True)
    rows = []
    pool = cf.ThreadPoolExecutor(os.cpu_count())
    pending = []

    def case(fault, check, pristine, damaged):
        """pristine/damaged: futures of (passes, detail). Caught = pristine passes and damaged fails."""
        pending.append((fault, check, pristine, damaged))

    sol = lambda n: json.load(open(os.path.join(a.cells, f"ifpac_12t__{n}.json")))  # noqa: E731
    # 1. a spacing cut one grid step below its rule on each layer kind, and the same at the rule
    cuts = pool.submit(spacing_cut_rows, a.cells, os.path.join(work, "spacing"))
    # 2. the only contact of a node removed
    n = "ifpac_12t__inv_1"
    d = os.path.join(work, "contact")
    what = damaged_copy(a.cells, n, d, remove_gate_contact)
    case(f"only contact of node A removed in inv_1 ({what})", "LVS: netgen vs cells/ schematic",
         pool.submit(lvs, a.cells, n, os.path.join(d, "pristine")), pool.submit(lvs, d, n, os.path.join(d, "damaged")))
    # 3. the inner node of buf_4 cut
    n = "ifpac_12t__buf_4"
    d = os.path.join(work, "inner")
    what = damaged_copy(a.cells, n, d, cut_inner_node(sol("buf_4")))
    case(f"inner node of buf_4 cut ({what})", "LVS: netgen vs cells/ schematic",
         pool.submit(lvs, a.cells, n, os.path.join(d, "pristine")), pool.submit(lvs, d, n, os.path.join(d, "damaged")))
    case(f"inner node of buf_4 cut ({what})", "extracted simulation: X follows A (ngspice, tt)",
         pool.submit(buffer_function, a.cells, n, os.path.join(d, "sim_pristine")), pool.submit(buffer_function, d, n, os.path.join(d, "sim_damaged")))
    # 4. every contact on one drain strip of buf_8 deleted
    n = "ifpac_12t__buf_8"
    d = os.path.join(work, "drain")
    what = damaged_copy(a.cells, n, d, strip_drain_contacts(sol("buf_8")))
    case(f"drain strip contacts of buf_8 deleted ({what})", "LVS: netgen W / topology mismatch",
         pool.submit(lvs, a.cells, n, os.path.join(d, "pristine")), pool.submit(lvs, d, n, os.path.join(d, "damaged")))
    case(f"drain strip contacts of buf_8 deleted ({what})", "W per net: extracted device W vs schematic",
         pool.submit(w_check, a.cells, n, os.path.join(d, "w_pristine")), pool.submit(w_check, d, n, os.path.join(d, "w_damaged")))
    # 5. hvt: the implant lost (the pfets turn standard-Vt), and hvtp up to the shared VPWR edge (mirrored rows)
    n = "ifpac_12t__invh_4"
    d = os.path.join(work, "hvtp_lost")
    what = damaged_copy(a.cells, n, d, remove_hvtp)
    case(f"hvtp of invh_4 deleted ({what})", "LVS: netgen, pfet_01v8_hvt vs pfet_01v8",
         pool.submit(lvs, a.cells, n, os.path.join(d, "pristine")), pool.submit(lvs, d, n, os.path.join(d, "damaged")))
    d = os.path.join(work, "hvtp_edge")
    what = damaged_copy(a.cells, n, d, hvtp_to_top_edge)
    case(f"hvtp of invh_4 up to the top edge ({what})", "DRC: mirrored rows, hvt cells meeting at a corner",
         pool.submit(drc_mirrored_diagonal, a.cells, a.cells, n, "ifpac_12t__inv_4", os.path.join(d, "pristine")),
         pool.submit(drc_mirrored_diagonal, a.cells, d, n, "ifpac_12t__inv_4", os.path.join(d, "damaged")))
    # 6. hvt sizing: a pull-up 20 % narrow (Rdh), a standard-Vt pfet in an hvt schematic (leakage)
    def narrow(text):
        return re.sub(r"(pfet_01v8_hvt w=)([0-9.]+)", lambda m: m.group(1) + f"{round(float(m.group(2)) * 0.8 / 0.005) * 0.005:g}", text)
    d = os.path.join(work, "sizing")
    for tag, fault, edit, check, expect in (
            ("narrow", "pull-up of invh_4 20 % narrower", narrow, "sizing bench: Rdh within 5 % of inv_4's", "Rdh"),
            ("svt", "pfet of invh_4 standard-Vt (model pfet_01v8)", lambda t: t.replace("pfet_01v8_hvt", "pfet_01v8"),
             "sizing bench: leakage <= 2 x the kit's", "leakage")):
        sch = damaged_schematic(n, os.path.join(d, tag, "cells"), edit)
        case(f"{fault} in the schematic", check,
             pool.submit(sizing, os.path.join(ROOT, "cells"), "invh_4", os.path.join(d, tag, "pristine"), expect),
             pool.submit(sizing, sch, "invh_4", os.path.join(d, tag, "damaged"), expect))
    # 7. the antenna diode without its diode marker (areaid.diode)
    n = "ifpac_12t__diode_2"
    d = os.path.join(work, "diode")
    what = damaged_copy(a.cells, n, d, drop_diode_marker)
    case(f"antenna diode_2 without its marker ({what})", "LVS: netgen vs cells/ schematic (diode device)",
         pool.submit(lvs, a.cells, n, os.path.join(d, "pristine")), pool.submit(lvs, d, n, os.path.join(d, "damaged")))
    # 8. two inputs swapped in a cell where they are not interchangeable (SWAP_CASES): LVS, and where the swap
    # changes the function, the extracted layout's truth table
    for short, p, q in SWAP_CASES:
        n = f"ifpac_12t__{short}"
        d = os.path.join(work, "swap_" + short)
        what = damaged_copy(a.cells, n, d, swap_pin_labels(p, q))
        case(f"{SWAP_FAULT}: {short} ({what})", "LVS: netgen vs cells/ schematic (pin matching)",
             pool.submit(lvs, a.cells, n, os.path.join(d, "pristine")), pool.submit(lvs, d, n, os.path.join(d, "damaged")))
        if short.startswith("clkmux2"):
            case(f"{SWAP_FAULT}: {short} ({what})", "extracted layout vs Verilog in every input state (ngspice, tt)",
                 pool.submit(logic_function, a.cells, n, os.path.join(d, "func_pristine")),
                 pool.submit(logic_function, d, n, os.path.join(d, "func_damaged")))
    # 9. a guard ring with a one-site break; 9. a via stack without its mcon (PCell cases)
    def tool(script, *args):
        """(passes, last line); exit 2 is a tool error, which neither passes nor counts as a catch."""
        r = run([sys.executable, os.path.join(ROOT, "flow", script)] + list(args))
        last = (r.stdout.strip().splitlines() or [r.stderr.strip()])[-1][-90:]
        if r.returncode == 2:
            raise RuntimeError(f"{script}: tool error: {last}")
        return r.returncode == 0, last
    pc = lambda f: os.path.join(a.pcells, f + ".gds")  # noqa: E731
    case("guard ring with a one-site (0.46 um) break", "ring continuity (tap, li1 closed loops)",
         pool.submit(tool, "ring_check.py", pc("ring_ptap_200x120")), pool.submit(tool, "ring_check.py", pc("fault_ring_break")))
    case("via stack with its mcon deleted", "extracted continuity BOT-TOP",
         pool.submit(tool, "continuity.py", pc("via_poly_60x60"), "BOT", "TOP"),
         pool.submit(tool, "continuity.py", pc("fault_via_no_mcon"), "BOT", "TOP"))
    # 10. the solver cross-check: z3's width reported one site wider than its optimum, and a dumped model
    # whose rule guards are no longer asserted (every rule can be switched off)
    def crosscheck(sols, cell):
        r = run([sys.executable, os.path.join(HERE, "cpsat_crosscheck.py"), "--solutions", sols, "--cells", cell, "--jobs", "1"])
        last = (r.stdout.strip().splitlines() or [r.stderr.strip()])[-1][-90:]
        if r.returncode == 2:
            raise RuntimeError(f"cpsat_crosscheck.py: tool error: {last}")
        return r.returncode == 0, last
    n = "ifpac_12t__inv_4"
    for tag, fault, edit_json, edit_smt2 in (
            ("wider", "z3's width of inv_4 one site wider than its optimum (JSON and its assignment)",
             lambda j: dict(j, sites=j["sites"] + 1, assignment=dict(j["assignment"], sites=j["sites"] + 1)), lambda t: t),
            ("unguarded", "model of inv_4 with its rule guards unasserted", lambda j: j,
             lambda t: re.sub(r"^\(assert \|[^|]+\|\)\n", "", t, flags=re.M))):
        d = os.path.join(work, "crosscheck_" + tag)
        os.makedirs(d, exist_ok=True)
        with open(os.path.join(d, n + ".json"), "w") as f:
            json.dump(edit_json(json.load(open(os.path.join(a.cells, n + ".json")))), f)
        with open(os.path.join(d, n + ".smt2"), "w") as f:
            f.write(edit_smt2(open(os.path.join(a.cells, n + ".smt2")).read()))
        case(fault, "CP-SAT cross-check: z3's layout accepted, one site narrower infeasible",
             pool.submit(crosscheck, a.cells, n), pool.submit(crosscheck, d, n))
    rows += cuts.result()
    for fault, check, pristine, damaged in pending:
        p, dmg = pristine.result(), damaged.result()
        rows.append((fault, check, p[0], not dmg[0], dmg[1], p[1]))
    if a.cases_json:
        with open(a.cases_json, "w") as f:
            for fault, check, pristine_ok, caught, det, pdet in rows:
                f.write(json.dumps(dict(fault=fault, check=check, pristine_ok=pristine_ok, damaged_ok=not caught,
                                        detail=det, pristine_detail=pdet)) + "\n")
        for fault, check, pristine_ok, caught, det, pdet in rows:
            print("%s  %s | %s: %s" % ("caught" if pristine_ok and caught else "NOT CAUGHT", fault, check, det))
        return 0 if all(p and c for _, _, p, c, _, _ in rows) else 1
    return table(extra_rows(rows, a.extra_faults), t0)


def extra_rows(rows, paths):
    """Faults whose checks live in other gates (LEF, Liberty, ...) report through --extra-faults."""
    for path in paths:
        lines = [l for l in open(path)] if os.path.exists(path) else []
        if not any(l.strip() for l in lines):
            rows.append((f"fault rows expected from {path}", "the gate that writes them did not report", False, False, "", "missing"))
        for line in lines:
            if line.strip():
                e = json.loads(line)
                rows.append((e["fault"], e["check"], e["pristine_ok"], not e["damaged_ok"], e.get("detail", ""),
                             e.get("pristine_detail", "")))
    # Once a cell with two inputs exists the swapped-input case must have run: a table without its row fails.
    multi = sorted(n for n in os.listdir(os.path.join(ROOT, "cells")) if n.endswith(".spice") and len(
        [p for p in next(l.split()[2:] for l in open(os.path.join(ROOT, "cells", n)) if l.lower().startswith(".subckt"))
         if p not in ("VPWR", "VGND", "VPB", "VNB")]) > 2)
    if not any(r[0].startswith(SWAP_FAULT) for r in rows):
        if multi:
            rows.append((SWAP_FAULT, "no row from the damage cases for " + ", ".join(multi),
                         False, False, "cells with two inputs exist: the swapped-input case did not report", "missing"))
        else:
            rows.append((SWAP_FAULT, "n/a until a two-input cell exists (none in cells/)", None, None, "", ""))
    for short, p, q in SWAP_CASES:
        if os.path.exists(os.path.join(ROOT, "cells", f"ifpac_12t__{short}.spice")) and \
                not any(r[0].startswith(f"{SWAP_FAULT}: {short} ") for r in rows):
            rows.append((f"{SWAP_FAULT}: {short} ({p} and {q})", "no row from the damage cases", False, False,
                         f"{short} is in cells/: its swapped-input case did not report", "missing"))
    # every limit's controls just past and just inside it (case c-05): a table without one of their rows fails
    for name in sorted(f for f in os.listdir(LIMIT_ROWS) if f.endswith(".txt")):
        path = os.path.join(LIMIT_ROWS, name)
        for n, line in enumerate(open(path), 1):
            key = line.split("#", 1)[0].strip()
            if key and not any(r[0].startswith(key) for r in rows):
                rows.append((key, f"no row ({os.path.relpath(path, ROOT)}:{n})", False, False,
                             "the gate that runs this limit's control did not report it", "missing"))
    return rows


def table(rows, t0):
    """Print fault / check / caught; every row must be caught with its pristine data passing."""
    print(f"{'fault':<72} {'check':<52} caught")
    passed = failed = 0
    for fault, check, pristine_ok, caught, det, pdet in rows:
        if pristine_ok is None:
            print(f"{fault[:72]:<72} {check[:52]:<52} n/a")
            continue
        ok = pristine_ok and caught
        passed += ok
        failed += not ok
        verdict = "yes" if ok else ("NO (pristine fails: " + pdet + ")" if not pristine_ok else "NO")
        print(f"{fault[:72]:<72} {check[:52]:<52} {verdict}")
        print(f"    damaged: {det}")
    print(f"fault gate: {len(rows)} rows in {time.time() - t0:.1f} s")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    guard(main)
