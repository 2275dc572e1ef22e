#!/usr/bin/env python3
"""Checks of the ifpac_12t Liberty views (issue "Timing views").

  python3 tests/flow/test_liberty.py [--corners tt ss] [--jobs N] [--no-extract] [--no-regen]
                                     (make test: tt ss; make ff: ff, --no-regen)

Per corner (names: tt = tt_025C_1v80, ss = ss_125C_1v62, ff = ff_n40C_1v98):
 0 provenance the digest in the committed Liberty's header (flow/charlib/provenance.py) equals the digest of the
              current inputs: cell layouts and widths, schematics, characterisation code, kit models, ngspice and
              Magic versions, corner; else it fails naming the inputs that changed (run `make lib`).
   coverage   every cell of cells/ is a Liberty cell with each of its signal pins, and its layout and schematic
              are inputs of the digest; in every logic cell each input pin (from the Verilog model) has its
              capacitance (mean, rise, fall), and each of its arcs (common.arcs_of on the Verilog function: one
              per sense in which the output follows the pin) a timing() with that related_pin and sense and four
              tables, and an internal_power() on the output with that related_pin (and, on a pin with arcs of both
              senses, the arc's side-input state as `when`).  Fault controls (tt): copies of the Liberty without
              nand2_2, without nor2_1's B arc and without one of clkmux2_2's two S arcs must be flagged.
   regenerate the corner characterised again from the current layouts (flow/characterize.py's sessions, on this
              run's extraction, in this run's pool) into build/char/regen/: the committed file must equal it byte
              for byte; a difference is named by cell, group, attribute or table and point
              (flow/charlib/libdiff.py).  Fault controls (tt): copies of the committed file damaged by the c-01
              case's damage.py (tests/fixtures/c-01-liberty-edit: a cell_fall, a rise_power, a fall_transition
              value halved) and with a leakage_power value, a cell_leakage_power, a pin capacitance, an area and a
              max_capacitance changed must each fail the same comparison, naming the cell and what differs.
 1 function   ngspice on Magic-extracted netlists with parasitics (RC): every logic cell, on the bench's own
              extraction (part 2), against its Verilog model (views/verilog/ifpac_12t.v) in every input state at
              DC, and on each arc's benches (below) the output before, after the rising and after the falling
              input; on the characterisation's netlists (the ones the Liberty comes from): tiehi/tielo DC swing
              within 1 mV of the rail with no load, 20 mV at 1 uA, 150 mV at 10 uA (the bounds of
              cells/ifpac_12t__tie*.spice / reports/sizing.md); tap/fill/decap: no VPWR-VGND leakage path
              (|I(VPWR)| <= 100 pA at the corner's VDD, with VPB = VPWR and VNB = VGND); decap small-signal
              capacitance, antenna diode capacitance and reverse current within 0.95 .. 1.5 x the hand
              schematic's (cells/) on the same bench and corner, the diode's reverse current at most 1 nA.
 2 bench      every entry of the Liberty re-simulated by an independent bench (tests/flow/libbench.py, written to
              issue 1's definitions from tests/fixtures/c-04-spec-values/spec.txt, nothing of the characterisation's
              bench) on netlists of its own: tests/flow/libbench_extract.py extracts the shipped GDS (the
              characterisation reads the .mag files) with a Magic script of its own, every coupling and substrate C
              and the extresist R network (the C netlist alone in a cell without a device), in one Magic session per
              chunk of cells, --jobs at once; it shares Magic and the kit's extraction rules with the
              characterisation, not its netlists.  Every arc of every logic cell at two points of its tables (one
              that differs per arc and corner, and the pin-capacitance point): cell_rise/fall and
              rise/fall_transition within 10 % (or 0.5 ps), rise/fall_power (internal energy) within 5 % (or, where
              more, 0.05 % of C_load VDD^2 or 0.01 fJ), of the re-simulated value; every input pin's
              rise_capacitance, fall_capacitance and capacitance within 5 %; leakage_power in every input state and
              cell_leakage_power (logic, tie and physical cells; the antenna diode's, and its pin capacitance) within
              5 % (or 1e-4 nW).  The timing group compared is the one with the sense the simulated output followed.
              Fault controls (tt): copies with every rise_power plus C_load VDD^2, nor2_1's cell_rise and cell_fall
              swapped, inv_4's rise_power and fall_power swapped, nand2_2's timing_sense swapped, inv_4's leakage
              doubled, with time_unit 1ps, capacitive_load_unit ff, voltage_unit 1mV or leakage_power_unit 1pW, the
              numbers left as they are (every number is compared in the unit its file states), and one whose inv_16,
              clkbuf_16 and nand2_4 the characterisation's sessions characterised again on its C-only netlist (the
              extresist network left out: a Liberty of the wrong netlist; ~10 s of CPU); and for each limit (tt, ss:
              buf_8's delay and transition; tt: its energy, pin capacitance and leakage, and per kind the first value
              whose limit is a floor) a copy with that value just past the limit above and below (1.05 x the limit;
              the pin capacitance 1.1 x: 5.5 %) must fail, one just inside (0.95 x; 0.9 x: 4.5 %) must pass.
   models     the benches read the characterisation's trimmed copy of the kit's models (common.models_lib,
              ~0.2 s to load instead of ~7 s); for every trimmed copy used, the first bench reading it is run
              again on the whole combined lib and must print the same results digit for digit.
 3 sta        OpenSTA reads the committed Liberty and times tests/cases/sta_chain.v (drivers and every logic
              cell); any warning or error fails.
Every ngspice session (the regeneration's included) is one process on one thread, all of them in one pool of
--jobs; the results do not depend on the number of jobs.  Every limit of parts 1 and 2 has controls just past it
(and just inside) through the same check code on a damaged copy of the Liberty or of the measured record.
Last line: "N passed, M failed"; exit 1 if any failed.
"""
import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import characterize as CH  # noqa: E402
import libbench as LB  # noqa: E402
import libbench_extract as LBX  # noqa: E402
import libspec as S  # noqa: E402
from charlib import bench as B  # noqa: E402
from charlib import common as C  # noqa: E402
from charlib import extract as X  # noqa: E402
from charlib import libdiff as D  # noqa: E402
from charlib import liberty as LIB  # noqa: E402
from charlib import libread as LR  # noqa: E402
from charlib import provenance as P  # noqa: E402
from inputs import ArgumentParser, guard, liberty_syntax, need_dir  # noqa: E402
from sta_run import run_sta  # noqa: E402
from libbench import verilog_models  # noqa: E402,F401  (tests/flow/test_faults.py reads the model through here)

ALIASES = {"tt": "tt_025C_1v80", "ss": "ss_125C_1v62", "ff": "ff_n40C_1v98"}
WORK = os.path.join(C.CHAR_DIR, "test")
TIE_BOUNDS = {0.0: 0.001, 1e-6: 0.020, 10e-6: 0.150}     # DC load current (A) -> max distance from the rail (V)
TIE_CONTROLS = {0.0: (0.00105, 0.00095), 1e-6: (0.021, 0.019), 10e-6: (0.155, 0.145)}   # just past, just inside
PHYS_LEAK_MAX = 100e-12                                   # A
DECAP_RANGE = (0.95, 1.5)                                 # x the schematic's capacitance
DIODE_RANGE = (0.95, 1.5)                                 # x the schematic's (extracted wiring adds a little)
DIODE_LEAK_MAX = 1e-9                                     # A into the pin at VDD (reverse biased)
STA_CHAIN = os.path.join(ROOT, "tests", "cases", "sta_chain.v")
C01 = os.path.join(ROOT, "tests", "fixtures", "c-01-liberty-edit", "damage.py")
# controls of a limit: a copy this far past it (x the limit's span) must fail, one this far inside must pass
PAST, INSIDE = 1.05, 0.95

results = []
FAULTS = []


def check(name, ok, msg=""):
    results.append(ok)
    print(f"{'PASS' if ok else 'FAIL'} {name}" + (f": {msg}" if msg else ""), flush=True)


def control(corner, fault, what, pristine_ok, damaged_fails, detail, inside_ok=True, inside=""):
    """One fault-control row: the damaged copy must fail the check `what`, the pristine input (and the copy just
    inside the limit, if any) pass it."""
    caught = damaged_fails and pristine_ok and inside_ok
    check(f"{corner} fault control: {fault}" + (f" ({inside} passes)" if inside else "") + " is flagged", caught,
          detail)
    FAULTS.append(dict(fault=f"{fault} ({corner})" + (f"; {inside} passes" if inside else ""), check=what,
                       pristine_ok=pristine_ok and inside_ok, damaged_ok=not damaged_fails, detail=detail))


# ------------------------------------------------------------------------------------------------ Liberty copies
def cell_span(text, cell):
    a = text.index(f'cell ("{cell}")')
    b = text.find("\n    cell (", a + 1)
    return a, len(text) if b < 0 else b


def group_end(text, start):
    """The index just past the '}' closing the group whose head starts at `start`."""
    depth, k = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        k += 1
        if depth == 0:
            return k


def find_group(text, cell, gtype, name=None, **attrs):
    """(start, end) of the first `gtype` group of `cell` with that name and those simple attributes."""
    a, b = cell_span(text, cell)
    for m in re.finditer(rf"\b{gtype} \(\"?([^\")]*)\"?\) \{{", text[a:b]):
        s0 = a + m.start()
        s1 = group_end(text, s0)
        body = text[s0:s1]
        if (name is None or m.group(1) == name) and all(
                re.search(rf'^\s*{k} : "?{re.escape(v)}"?;', body, re.M) for k, v in attrs.items()):
            return s0, s1
    raise ValueError(f"{cell}: no {gtype} {name or ''} {attrs}")


def set_point(text, span, table, i, j, value):
    """Copy with value [i][j] of the table `table` inside span set."""
    t = text.index(f"{table} (", span[0])
    v0 = text.index("values (", t)
    v1 = text.index(");", v0)
    block = text[v0:v1]
    row = list(re.finditer(r'"([^"]*)"', block))[i]
    vals = [x.strip() for x in row.group(1).split(",")]
    vals[j] = f"{value:.6g}"
    return text[:v0] + block[:row.start(1)] + ", ".join(vals) + block[row.end(1):] + text[v1:]


def set_attr(text, span, attr, value):
    """Copy with the first simple attribute `attr` inside span set to value."""
    m = re.compile(rf"(\b{attr} : )([^;]*);").search(text, span[0], span[1])
    return text[:m.start(2)] + (f"{value:.6g}" if isinstance(value, float) else str(value)) + text[m.end(2):]


def scale_values(text, span, attrs, factor):
    """Copy with every simple attribute of `attrs` inside span times factor."""
    body = re.sub(rf"(\b(?:{'|'.join(attrs)}) : )([-0-9.eE+]+);", lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.6g};",
                  text[span[0]:span[1]])
    return text[:span[0]] + body + text[span[1]:]


def add_load_energy(text, vdd):
    """Copy with C_load x VDD^2 added to every rise_power value (the load's switching energy counted inside)."""
    out, pos = [], 0
    for m in re.finditer(r'rise_power \("[^"]*"\) \{', text):
        end = group_end(text, m.start())
        block = text[m.start():end]
        idx2 = [float(x) for x in re.search(r'index_2 \("([^"]*)"\)', block).group(1).split(",")]
        v0 = block.index("values (")
        body = re.sub(r'"([^"]*)"', lambda r: '"' + ", ".join(
            f"{float(x) + c * vdd ** 2:.6g}" for x, c in zip(r.group(1).split(","), idx2)) + '"', block[v0:])
        out += [text[pos:m.start()], block[:v0], body]
        pos = end
    return "".join(out + [text[pos:]])


def swap_tables(text, span, t1, t2):
    """Copy with the values of tables t1 and t2 inside span exchanged."""
    def vals(t):
        a = text.index("values (", text.index(f"{t} (", span[0]))
        return a, text.index(");", a)
    (a0, a1), (b0, b1) = sorted((vals(t1), vals(t2)))
    return text[:a0] + text[b0:b1] + text[a1:b0] + text[a0:a1] + text[b1:]


# ------------------------------------------------------------------------------------------------ sessions
MEAS = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


def lib_of(text):
    """The model file a deck reads (its .lib line)."""
    return re.search(r'^\.lib "([^"]+)"', text, re.M).group(1)


def sim(wd, text):
    """Run one deck: ({measurement: value}, the measurement lines as printed, ngspice exit status)."""
    out, _, rc = C.run_ngspice(wd, "bench.sp", text)
    return ({m.group(1).lower(): float(m.group(2)) for m in MEAS.finditer(out)},
            [m.group(0) for m in MEAS.finditer(out)], rc)


def tie_deck(corner, trimmed=True):
    """tiehi/tielo with DC load currents (HI sinks to ground, LO is fed from VPWR): operating point."""
    vdd = C.corner(corner)[2]
    nets = [X.netlist(C.cell_name(f"{t}_1")) for t, _, _ in C.TIES]
    L, _ = C.deck_header(corner, nets, "tie cells under load", trimmed)
    L.append(f"Vpwr vpwr 0 {vdd:g}")
    ctl = [".control", "op"]
    for (t, pin, _), net in zip(C.TIES, nets):
        full = C.cell_name(f"{t}_1")
        ports = C.subckt_ports(net, full)
        for k, il in enumerate(TIE_BOUNDS):
            node = f"t_{t}_{k}"
            L.append(C.instance(f"X_{t}_{k}", full, ports, dict(B.PORTMAP, HI=node, LO=node)))
            if il:
                L.append(f"I_{t}_{k} " + (f"{node} 0" if pin == "HI" else f"vpwr {node}") + f" dc {il:g}")
            ctl += [f"let v_{t}_{k} = v({node})", f'echo "v_{t}_{k} = $&v_{t}_{k}"']
    return "\n".join(L + ctl + ["quit", ".endc", ".end"]) + "\n"



def physical_specs():
    """(extracted, schematic) specs of the physical cells for bench.run_static."""
    ext = []
    for s in C.PHYSICAL:
        full = C.cell_name(s)
        ext.append((s, full, X.netlist(full, "RC" if os.path.exists(X.netlist(full, "RC")) else "C")))
    sch = [(s, C.cell_name(s), os.path.join(C.SCHEMATICS, C.cell_name(s) + ".spice"))
           for s in C.PHYSICAL if s.startswith("decap")]
    return ext, sch


def diode_specs():
    """(extracted, schematic) specs of the antenna cells for bench.run_diode."""
    ext = [(s, C.cell_name(s), X.netlist(C.cell_name(s), "RC")) for s in C.DIODES]
    sch = [(s, C.cell_name(s), os.path.join(C.SCHEMATICS, C.cell_name(s) + ".spice")) for s in C.DIODES]
    return ext, sch


def sessions(corners, texts, spec, regen):
    """{key (kind, corner, cell, detail): (model file or None, run(trimmed))} of every ngspice session: the
    independent bench's (libbench.plan), the tie and physical benches, on the first corner the characterisation's
    sessions of NETLIST_FAULT_CELLS on their C-only netlists (netlist_fault), and with regen its sessions of each
    corner (flow/characterize.py: one per timed cell, one for the ties and physical cells)."""
    out = {}
    for c in corners:
        out.update(LB.plan(c, spec["corners"][c], spec, texts[c]))
        wd = os.path.join(WORK, c)
        out[("tie", c, None, None)] = (lib_of(tie_deck(c)), lambda t, c=c, wd=wd: sim(
            os.path.join(wd, "tie" + ("" if t else "_whole")), tie_deck(c, t)))
        proc = C.corner(c)[0]
        for name, spec_ in zip(("physical", "decap_schematic"), physical_specs()):
            out[(name, c, None, None)] = (C.models_lib(proc, C.devices_of([p for _, _, p in spec_])),
                                          lambda t, n=name, sp=spec_, c=c, wd=wd: B.run_static(
                                              c, sp, os.path.join(wd, n + ("" if t else "_whole")), trimmed=t))
        for name, spec_ in zip(("diode", "diode_schematic"), diode_specs()):
            out[(name + "_bench", c, None, None)] = (None, lambda t, n=name, sp=spec_, c=c, wd=wd: B.run_diode(
                c, sp, os.path.join(wd, n)))
        if c == corners[0]:
            for s in NETLIST_FAULT_CELLS:
                out[("netlist_fault", c, s, None)] = (None, lambda t, s=s, c=c: CH.grid_task(s, c, kind="C",
                                                                                              tag="_netlist_fault"))
        if regen:
            for k, n in C.TIMED:
                out[("regen", c, f"{k}_{n}", None)] = (None, lambda t, s=f"{k}_{n}", c=c: CH.grid_task(s, c))
            out[("regen", c, None, "static")] = (None, lambda t, c=c: CH.static_task(c))
    return out


def cost(key):
    """Start order: the whole-lib runs (~7 s of models each), the characterisation's sessions (the longest: size of
    netlist x arcs), the bench's arcs by netlist size, the rest."""
    kind, _, cell, _ = key
    if kind == "whole":
        return 0, 0
    if kind == "regen":
        return 1, -CH.session_size(cell) if cell else 0
    if kind == "netlist_fault":
        return 1, -CH.session_size(cell, kind="C")
    if kind == "arc":
        return 2, -os.path.getsize(LB.netlist(cell))
    return 3, 0


def simulate(corners, texts, spec, jobs, regen):
    """Every ngspice session of every corner in one pool. -> ({key: result or exception}, {(corner, model
    file): key of the bench also run on the whole lib, as ("whole", corner, model file, None)})."""
    runs, first = {}, {}
    for k, (lib, run) in sessions(corners, texts, spec, regen).items():
        runs[k] = lambda run=run: run(True)
        if lib is not None and (k[1], lib) not in first:
            first[(k[1], lib)] = k
            runs[("whole", k[1], lib, None)] = lambda run=run: run(False)
    order = sorted(runs, key=cost)
    res = {}
    with ThreadPoolExecutor(jobs) as ex:
        futs = {k: ex.submit(runs[k]) for k in order}
        for k in order:
            try:
                res[k] = futs[k].result()
            except (RuntimeError, ValueError, OSError, KeyError) as e:
                res[k] = e
    return res, first


# ------------------------------------------------------------------------------------------------ 0 provenance
def provenance_check(corner, text, current):
    diff = P.compare(os.path.join(C.LIB_DIR, f"{C.LIBNAME}__{corner}.lib"), text, current)
    check(f"{corner} provenance: the committed Liberty was characterised from the current inputs", not diff,
          f"{diff}; run `make lib`" if diff else f"{len(current)} inputs")


# ------------------------------------------------------------------------------------------------ 0 regenerate
def regen_check(corner, text, res, current, controls):
    """The corner characterised again (this run's sessions) must equal the committed Liberty byte for byte."""
    shorts = [f"{k}_{n}" for k, n in C.TIMED]
    got = {s: res[("regen", corner, s, None)] for s in shorts}
    st = res[("regen", corner, None, "static")]
    errs = [str(r) for r in list(got.values()) + [st] if isinstance(r, Exception)]
    if errs:
        check(f"{corner} regenerate: characterisation of the current layouts", False, "; ".join(errs[:3]))
        return
    path = CH.write_lib(dict(corner=corner, cells=got, static=st), CH.REGEN, current)
    regen = open(path).read()
    diffs = D.differences(text, regen)
    committed = os.path.relpath(os.path.join(C.LIB_DIR, os.path.basename(path)), ROOT)
    cpu = sum(r["cpu_s"] for r in got.values())
    check(f"{corner} regenerate: {committed} equals the corner characterised again from the current layouts "
          f"({os.path.relpath(path, ROOT)}; its logic cells: {cpu:.0f} s of ngspice CPU)", not diffs,
          f"{len(diffs)} differences: " + "; ".join(diffs[:6]) if diffs else "byte for byte")
    if controls:
        c01_controls(corner, text, regen, not diffs)


def c01_controls(corner, text, regen, pristine_ok):
    """Hand edits of the committed file, each caught by the same comparison, which names the cell and what."""
    lib = os.path.join(C.LIB_DIR, f"{C.LIBNAME}__{corner}.lib")
    wd = os.path.join(WORK, corner, "c01")
    os.makedirs(wd, exist_ok=True)
    edits = []
    # the case's own script: its default point, an internal_power value, a transition at another point
    for args in ((), ("ifpac_12t__clkmux2_2", "rise_power", "2", "3"), ("ifpac_12t__nor2_1", "fall_transition", "0", "6")):
        out = os.path.join(wd, f"damage{len(edits)}.lib")
        p = subprocess.run([sys.executable, C01, lib, out, *args], capture_output=True, text=True)
        if p.returncode != 0:
            check(f"{corner} c-01: damage.py {' '.join(args)}", False, p.stderr.strip()[-300:])
            continue
        cell, table = p.stdout.split()[:2]
        edits.append((f"c-01 damage.py: {p.stdout.strip()}", open(out).read(), cell, table))
    full = C.cell_name
    span = lambda s: cell_span(text, full(s))
    edits += [
        ("leakage_power of nand2_2 when A&!B doubled",
         scale_values(text, find_group(text, full("nand2_2"), "leakage_power", when="A&!B"), ("value",), 2.0),
         full("nand2_2"), "leakage_power"),
        ("cell_leakage_power of clkbuf_8 1 % higher", scale_values(text, span("clkbuf_8"), ("cell_leakage_power",), 1.01),
         full("clkbuf_8"), "cell_leakage_power"),
        ("rise_capacitance of buf_8 pin A 2 % higher",
         scale_values(text, find_group(text, full("buf_8"), "pin", "A"), ("rise_capacitance",), 1.02),
         full("buf_8"), "rise_capacitance"),
        ("area of inv_1 doubled", scale_values(text, span("inv_1"), ("area",), 2.0), full("inv_1"), "area"),
        ("max_capacitance of clkbuf_16 halved", scale_values(text, span("clkbuf_16"), ("max_capacitance",), 0.5),
         full("clkbuf_16"), "max_capacitance")]
    for fault, damaged, cell, what in edits:
        diffs = D.differences(damaged, regen)
        named = [d for d in diffs if cell in d and what in d]
        control(corner, f"Liberty hand edit: {fault}", "committed Liberty = regenerated, naming cell and table",
                pristine_ok, bool(named), named[0] if named else (diffs[0] if diffs else "no difference found"))


# ------------------------------------------------------------------------------------------------ 1 function
def level(v, vdd):
    return None if v is None else (1 if v > 0.9 * vdd else 0 if v < 0.1 * vdd else "X")


def function_check(corner, res, spec):
    """Every logic cell against its Verilog model: at DC in every input state (the bench's DC decks), and on each
    arc's runs (the output before and after the rising input, before and after the falling one); then the tie
    cells' swing under load."""
    vdd = spec["corners"][corner][2]
    models = verilog_models()
    bad, states, cells = [], 0, set()
    for key in sorted(k for k in res if k[0] == "dc" and k[1] == corner):
        r = res[key]
        if isinstance(r, Exception) or r["run"][2] != 0:
            bad.append(f"DC deck {key[2]}: {r if isinstance(r, Exception) else 'ngspice failed'}")
            continue
        for cell, vals in r["run"][0].items():
            ins, out, fn = models.get(cell, ((), None, None))
            if fn is None or not ins:
                continue
            cells.add(cell)
            sts = LB.states(r["pins"])
            states += len(vals)
            if len(vals) != len(sts) or set(r["pins"]) != set(ins):
                bad.append(f"{cell}: {len(vals)} of {2 ** len(ins)} input states simulated")
            for st, (_, v) in zip(sts, vals):
                if level(v, vdd) != fn(st):
                    bad.append(f"{cell} {st} at DC: {out}={v} V, Verilog {fn(st)}")
    missing = sorted({c for c, *_ in LB.logic_cells(models)} - cells)
    check(f"{corner} function: {len(cells)} logic cells vs Verilog in every input state at DC ({states} states)",
          not bad and not missing, "; ".join(bad[:5] + [f"not simulated: {', '.join(missing)}"] * bool(missing)))
    bad, edges = [], 0
    for key in sorted(k for k in res if k[0] == "arc" and k[1] == corner):
        r, cell = res[key], key[2]
        if isinstance(r, Exception) or r["run"][2] != 0:
            bad.append(f"{cell} {key[3]}: no result")
            continue
        ins, out, fn = models[cell]
        arc = r["arc"]
        for k in range(len(r["points"])):
            runs = r["run"][0].get(k, {})
            for e, (a, b) in (("r", (0, 1)), ("f", (1, 0))):
                for tag, x in (("y0", a), ("y_end", b)):
                    st = {**arc["side"], arc["pin"]: x}
                    v = runs.get(e, {}).get(tag)
                    edges += 1
                    if level(v, vdd) != fn(st):
                        bad.append(f"{cell} {st} ({'before' if tag == 'y0' else 'after'} the "
                                   f"{'rising' if e == 'r' else 'falling'} {arc['pin']}): {out}={v} V, Verilog {fn(st)}")
    check(f"{corner} function: every arc's output before and after each input edge ({edges} states) vs Verilog",
          not bad and edges > 0, "; ".join(bad[:5]))


def tie_rows(vals, vdd):
    """[(tie, load current, ok, message)] of the tie cells' swing under load (vals: the tie deck's measurements)."""
    models = verilog_models()
    rows = []
    for t, pin, _ in C.TIES:
        rail = vdd if models[C.cell_name(f"{t}_1")][2]({}) == 1 else 0.0
        for k, (il, bound) in enumerate(TIE_BOUNDS.items()):
            v = vals.get(f"v_{t}_{k}")
            d = None if v is None else abs(v - rail)
            rows.append((f"{t}_1", il, d is not None and d <= bound,
                         f"{il * 1e6:g} uA: {1000 * d:.2f} mV (<= {1000 * bound:g})" if d is not None else f"{il} A: n/a"))
    return rows


def tie_check(corner, res, controls):
    vdd = C.corner(corner)[2]
    r = res[("tie", corner, None, None)]
    vals = r[0] if isinstance(r, tuple) and r[2] == 0 else {}
    rows = tie_rows(vals, vdd)
    for t, pin, _ in C.TIES:
        mine = [x for x in rows if x[0] == f"{t}_1"]
        check(f"{corner} function: {t}_1 {pin} swing under load", all(x[2] for x in mine), "; ".join(x[3] for x in mine))
    if not controls:
        return
    # a record with the output just past each bound (and just inside it), judged by the same rows
    for t, pin, _ in C.TIES:
        rail = vdd if pin == "HI" else 0.0
        toward = -1 if pin == "HI" else 1
        for k, (il, bound) in enumerate(TIE_BOUNDS.items()):
            name = f"v_{t}_{k}"
            judge = lambda d: next(x for x in tie_rows({**vals, name: rail + toward * d}, vdd)
                                   if x[0] == f"{t}_1" and x[1] == il)
            (dp, di) = TIE_CONTROLS[il]
            past, inside = judge(dp), judge(di)
            load = f"at {il * 1e6:g} uA" if il else "with no load"
            control(corner, f"{t}_1 (extracted) swing {1000 * dp:g} mV {load} in its record",
                    f"tie swing <= {1000 * bound:g} mV at {il * 1e6:g} uA", all(x[2] for x in rows if x[0] == f"{t}_1"),
                    not past[2], past[3], inside[2], f"{1000 * di:g} mV")


def physical_rows(ext, ref, dext, dref):
    """[(name, ok, message)] of the physical and antenna cells: the extracted against the schematic on the same
    bench, the diode's reverse current, and no VPWR-VGND leakage path in tap/fill/decap."""
    rows = []
    for s in C.DIODES:
        for key, label, unit, scale in (("cap_pF", "pin capacitance (mean of 0 V and VDD)", "fF", 1e3),
                                        ("i_diode_A", "reverse current at VDD", "pA", 1e12)):
            v, v0 = dext[s][key] * scale, dref[s][key] * scale
            lo, hi = DIODE_RANGE[0] * v0, DIODE_RANGE[1] * v0
            rows.append((f"{s} {label}", v0 > 0 and lo <= v <= hi,
                         f"{v:.4g} {unit} extracted, schematic {v0:.4g} {unit}, range {lo:.4g} .. {hi:.4g} {unit}"))
        rows.append((f"{s} reverse leakage below {DIODE_LEAK_MAX:g} A", 0 < dext[s]["i_diode_A"] <= DIODE_LEAK_MAX,
                     f"{dext[s]['i_diode_A']:.3g} A"))
    for s in C.PHYSICAL:
        i = ext[s]["i_vpwr_A"]
        rows.append((f"{s} no VPWR-VGND leakage path", abs(i) <= PHYS_LEAK_MAX,
                     f"I(VPWR) = {i:.3g} A (bound {PHYS_LEAK_MAX:g} A)"))
        if s.startswith("decap"):
            c, c0 = ext[s]["cap_pF"] * 1e3, ref[s]["cap_pF"] * 1e3
            lo, hi = DECAP_RANGE[0] * c0, DECAP_RANGE[1] * c0
            rows.append((f"{s} capacitance", lo <= c <= hi,
                         f"{c:.2f} fF extracted, schematic {c0:.2f} fF, range {lo:.2f} .. {hi:.2f} fF"))
    return rows


def physical_check(corner, res, controls):
    recs = [res[(k, corner, None, None)] for k in ("physical", "decap_schematic", "diode_bench", "diode_schematic_bench")]
    bad = [r for r in recs if isinstance(r, Exception)]
    if bad:
        check(f"{corner} DC: physical cells", False, str(bad[0]))
        return
    rows = physical_rows(*recs)
    for name, ok, msg in rows:
        check(f"{corner} DC: {name}", ok, msg)
    if not controls:
        return
    pristine = dict((n, ok) for n, ok, _ in rows)
    ext, ref, dext, dref = recs
    decap, diode, tap = next(s for s in C.PHYSICAL if s.startswith("decap")), C.DIODES[0], C.PHYSICAL[0]

    def judge(row, which, cell, key, value):
        copies = [dict((s, dict(v)) for s, v in r.items()) for r in recs]
        copies[which][cell][key] = value
        return next((ok, msg) for n, ok, msg in physical_rows(*copies) if n == row)
    # (row, record, cell, key, [values that must fail], value that must pass, what)
    cases = [(f"{decap} capacitance", 0, decap, "cap_pF", ref[decap]["cap_pF"], DECAP_RANGE),
             (f"{diode} pin capacitance (mean of 0 V and VDD)", 2, diode, "cap_pF", dref[diode]["cap_pF"], DIODE_RANGE),
             (f"{diode} reverse current at VDD", 2, diode, "i_diode_A", dref[diode]["i_diode_A"], DIODE_RANGE)]
    for row, which, cell, key, v0, (lo, hi) in cases:
        inside = judge(row, which, cell, key, v0)
        for f in (lo - 0.01, hi + 0.01):
            ok, msg = judge(row, which, cell, key, f * v0)
            control(corner, f"{row}: {f:g} x the schematic's in its record", f"{lo:g} .. {hi:g} x the schematic's",
                    pristine[row], not ok, msg, inside[0], "1.0 x")
    for sign in (1, -1):
        v, pv = sign * 1.1 * PHYS_LEAK_MAX, sign * 0.9 * PHYS_LEAK_MAX
        ok, msg = judge(f"{tap} no VPWR-VGND leakage path", 0, tap, "i_vpwr_A", v)
        inside = judge(f"{tap} no VPWR-VGND leakage path", 0, tap, "i_vpwr_A", pv)
        control(corner, f"{tap} I(VPWR) {v * 1e12:g} pA in its record", f"|I(VPWR)| <= {PHYS_LEAK_MAX * 1e12:g} pA",
                pristine[f"{tap} no VPWR-VGND leakage path"], not ok, msg, inside[0], f"{pv * 1e12:g} pA")
    row = f"{diode} reverse leakage below {DIODE_LEAK_MAX:g} A"
    for what, v, pv in ((f"{1.1 * DIODE_LEAK_MAX:g} A", 1.1 * DIODE_LEAK_MAX, 0.9 * DIODE_LEAK_MAX),
                        ("of the opposite sign", -dext[diode]["i_diode_A"], dext[diode]["i_diode_A"])):
        ok, msg = judge(row, 2, diode, "i_diode_A", v)
        inside = judge(row, 2, diode, "i_diode_A", pv)
        control(corner, f"{diode} reverse current {what} in its record", f"0 < reverse current <= {DIODE_LEAK_MAX:g} A",
                pristine[row], not ok, msg, inside[0], f"{pv:.3g} A")


# ------------------------------------------------------------------------------------------------ 2 bench
FAULT_CELL = "buf_8"         # the limits' controls: values of its arc A


def bench_check(corner, text, res, spec, controls):
    """Every Liberty entry against the independent bench (libbench.compare): one check per cell and kind."""
    cond = spec["corners"][corner]
    sims = {k: v for k, v in res.items() if k[1] == corner and k[0] in ("arc", "dc", "diode")}
    rows = LB.compare(text, sims, cond)
    by = {}
    for r in rows:
        by.setdefault((r["kind"], r["cell"]), []).append(r)
    worst = {}
    for (kind, cell), rs in sorted(by.items()):
        bad = [r for r in rs if not r["ok"]]
        w = max(rs, key=lambda r: r["err"])
        worst[kind] = max(worst.get(kind, (0, None)), (w["err"], w), key=lambda x: x[0])
        check(f"{corner} bench {kind}: {cell} ({len(rs)} values)", not bad,
              "; ".join(f"{r['what']}: {r['detail']}" for r in (bad or [w])[:3]))
    print(f"{corner}: worst agreement per kind, as a fraction of its limit: " + "; ".join(
        f"{k} {e:.3f} ({r['cell']} {r['what']})" for k, (e, r) in sorted(worst.items()) if r), flush=True)
    bench_controls(corner, text, sims, cond, rows, full=controls)
    if controls:
        bench_faults(corner, text, sims, cond)
        netlist_fault(corner, text, res, sims, cond)


def copy_with(text, row, value):
    """Copy of a Liberty text with the value a bench row compares (libbench.compare's loc) set."""
    loc, cell = row["loc"], row["cell"]
    g = loc["group"]
    if g is None:
        span = cell_span(text, cell)
    elif g[0] == "pin":
        span = find_group(text, cell, "pin", g[1])
    else:
        keys = dict(timing=("related_pin", "timing_sense"), internal_power=("related_pin", "when"),
                    leakage_power=(None, "when"))[g[0]]
        span = find_group(text, cell, g[0], **{k: v for k, v in zip(keys, g[1:]) if k and v})
    if "table" in loc:
        return set_point(text, span, loc["table"], *loc["point"], value)
    return set_attr(text, span, loc["attr"], value)


def bench_controls(corner, text, sims, cond, rows, full):
    """Copies of the Liberty with one value just past its limit, above and below the re-simulated value (and just
    inside it, which passes): FAULT_CELL's delay and transition at every corner; with full its internal energy,
    pin capacitance and leakage, and per kind the first value whose limit is a floor (the relative part below it),
    if any."""
    cell = C.cell_name(FAULT_CELL)
    point = sims[("arc", corner, cell, "A")]["points"][0]
    mine = lambda r: r["cell"] == cell and r["loc"] and r["ok"]
    at = lambda r, table: mine(r) and r["loc"].get("table") == table and r["loc"]["point"] == point
    picks = [lambda r: at(r, "cell_rise"), lambda r: at(r, "rise_transition")]
    if full:
        picks += [lambda r: at(r, "rise_power"),
                  lambda r: mine(r) and r["loc"].get("attr") == "rise_capacitance",
                  lambda r: mine(r) and r["loc"]["group"] == ("leakage_power", None, "A")]
        picks += [lambda r, k=k: r["kind"] == k and r["ok"] and r["loc"] and r["limit"] > LB.TOL[k] * abs(r["sim"])
                  for k in LB.KINDS]
    for pick in picks:
        r = next((x for x in rows if pick(x)), None)
        if r is None:
            continue
        c, v, lim, kind = r["cell"], r["sim"], r["limit"], r["kind"]
        past, inside = (1.1, 0.9) if kind == "pincap" else (PAST, INSIDE)
        passes = lambda t, c=c: all(x["ok"] for x in LB.compare(t, sims, cond, only=[c]))
        pristine = passes(text)
        rel = LB.TOL[kind] * abs(v) >= lim                 # the relative part of the limit holds
        amount = lambda f: f"{100 * f * lim / abs(v):.3g} %" if rel else f"{f:g} x its floor {lim:.3g}"
        short = c[len(C.LIBNAME) + 2:]
        what = re.sub(r" \([^)]*\)", "", r["what"])
        table = r["loc"].get("table", "")
        label = ("delay" if table.startswith("cell_") else "transition" if table.endswith("transition") else
                 "internal energy" if table else {"pincap": "pin capacitance"}.get(kind, kind))
        for sign, side in ((1, "above"), (-1, "below")):
            caught = not passes(copy_with(text, r, v + sign * past * lim))
            ok_inside = passes(copy_with(text, r, v + sign * inside * lim))
            control(corner, f"Liberty {label} {amount(past)} {side} the re-simulated value: {short} {what} {v:.4g}",
                    f"independent re-simulation: {kind} within " + (f"{100 * lim / abs(v):.3g} %" if rel else
                                                                     f"the floor {lim:.3g}"),
                    pristine, caught, f"Liberty {v + sign * past * lim:.5g} vs re-simulated {v:.5g}, limit {lim:.3g}",
                    ok_inside, f"{amount(inside)} {side}")


def bench_faults(corner, text, sims, cond):
    """Copies of the Liberty damaged as a characterisation gone wrong would damage it, each caught by the bench."""
    full = C.cell_name
    vdd = cond[2]
    tsp = lambda s, **a: find_group(text, full(s), "timing", related_pin="A", **a)
    cases = [("every rise_power + C_load x VDD^2 (the load's switching energy counted as internal)",
              add_load_energy(text, vdd), None),
             ("nor2_1 A: cell_rise and cell_fall swapped", swap_tables(text, tsp("nor2_1"), "cell_rise", "cell_fall"),
              [full("nor2_1")]),
             ("inv_4 A: rise_power and fall_power swapped",
              swap_tables(text, find_group(text, full("inv_4"), "internal_power", related_pin="A"), "rise_power",
                          "fall_power"), [full("inv_4")]),
             ("nand2_2 A: timing_sense positive_unate (the tables kept)",
              (lambda sp: text[:sp[0]] + text[sp[0]:sp[1]].replace("negative_unate", "positive_unate") + text[sp[1]:])(
                  tsp("nand2_2")), [full("nand2_2")]),
             ("inv_4: every leakage_power and cell_leakage_power doubled",
              scale_values(text, cell_span(text, full("inv_4")), ("value", "cell_leakage_power"), 2.0), [full("inv_4")])]
    # a unit the numbers are not in (each number left as it is): the file then says something else in seconds,
    # farads, joules or watts
    for unit, stated in (('time_unit : "1ns";', 'time_unit : "1ps";'),
                         ('capacitive_load_unit (1, "pf");', 'capacitive_load_unit (1, "ff");'),
                         ('voltage_unit : "1V";', 'voltage_unit : "1mV";'),
                         ('leakage_power_unit : "1nW";', 'leakage_power_unit : "1pW";')):
        cases.append((f"{stated.split()[0]} {stated.split(None, 1)[1].strip(' ;:')} (the numbers left as they are)",
                      text.replace(unit, stated, 1), None))
    for fault, damaged, only in cases:
        pristine = all(r["ok"] for r in LB.compare(text, sims, cond, only))
        bad = [r for r in LB.compare(damaged, sims, cond, only) if not r["ok"]]
        control(corner, f"Liberty {fault}", "independent re-simulation of every entry", pristine, bool(bad),
                f"{len(bad)} values flagged, e.g. {bad[0]['cell']} {bad[0]['what']}: {bad[0]['detail']}" if bad else
                "nothing flagged")


NETLIST_FAULT_CELLS = ("inv_16", "clkbuf_16", "nand2_4")


def netlist_fault(corner, text, res, sims, cond):
    """A copy of the Liberty whose NETLIST_FAULT_CELLS the characterisation's own sessions characterised on its
    C-only netlist (build/char/<cell>/<cell>.pexC.spice: the extresist network left out, issue 29's damage) must
    fail the bench, which simulates its own extraction; the committed file passes on the same cells."""
    got = {s: res.get(("netlist_fault", corner, s, None)) for s in NETLIST_FAULT_CELLS}
    bad = [f"{s}: {r}" for s, r in got.items() if not isinstance(r, dict)]
    fault = f"Liberty of {', '.join(NETLIST_FAULT_CELLS)} characterised on the C-only netlist (no extresist R)"
    if bad:
        check(f"{corner} fault control: {fault}: characterisation", False, "; ".join(bad))
        return
    damaged = text
    for s, r in got.items():
        a, b = cell_span(damaged, C.cell_name(s))
        damaged = damaged[:a] + "\n".join(LIB.timed_cell(s, r)).lstrip() + damaged[b:]
    os.makedirs(os.path.join(WORK, corner), exist_ok=True)
    with open(os.path.join(WORK, corner, "netlist_fault.lib"), "w") as f:
        f.write(damaged)
    only = [C.cell_name(s) for s in NETLIST_FAULT_CELLS]
    before, rows = LB.compare(text, sims, cond, only), LB.compare(damaged, sims, cond, only)
    # caught on its numbers: every entry is still there, and some differ from the bench beyond their limits
    intact = [r["what"] for r in rows] == [r["what"] for r in before] and all(r["lib"] is not None for r in rows)
    flagged = sorted((r for r in rows if not r["ok"]), key=lambda r: -r["err"])
    cpu = sum(r["cpu_s"] for r in got.values())
    kinds = ", ".join(f"{k} {n}" for k in LB.KINDS if (n := sum(r["kind"] == k for r in flagged)))
    detail = (f"{len(flagged)} of {len(rows)} values flagged ({kinds}; {cpu:.1f} s of ngspice CPU), the worst "
              f"{flagged[0]['cell']} {flagged[0]['what']}: {flagged[0]['detail']}" if flagged else
              f"nothing flagged among {len(rows)} values ({cpu:.1f} s of ngspice CPU)")
    control(corner, fault, "independent re-simulation (its own extraction) of every entry",
            all(r["ok"] for r in before), intact and bool(flagged),
            detail if intact else f"the copy lost entries of the bench's: {detail}")


def models_check(corner, res, first):
    """Each trimmed model copy the corner's benches read gave the same results as the whole combined lib."""
    def printed(r):
        if isinstance(r, Exception):
            return None
        if isinstance(r, tuple):                     # a deck's measurement lines
            return r[1] if r[2] == 0 else None
        if "run" in r:                               # a bench session's result lines
            return r["run"][1] if r["run"][2] == 0 else None
        return sorted(r.items())                     # bench.run_static's results
    for (c, lib), k in first.items():
        if c != corner:
            continue
        a, b = (printed(res[x]) for x in (k, ("whole", c, lib, None)))
        same = a is not None and a == b and len(a) > 0
        check(f"{corner} models: {os.path.basename(lib)} = whole combined lib on the {k[0]} bench"
              + (f" of {k[2]} {k[3]}" if k[2] else ""), same,
              f"{len(a)} identical results" if same else f"trimmed {a or res[k]} vs whole {b or res[('whole', c, lib, None)]}")


# ------------------------------------------------------------------------------------------------ coverage
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
FAULT_DROP_CELL = "nand2_2"            # a copy of the Liberty without this cell
# copies without one timing arc each: (cell, related pin, timing_sense or None for the pin's only one)
FAULT_DROP_ARCS = (("nor2_1", "B", None), ("clkmux2_2", "S", "positive_unate"))


def schematic_cells():
    """{cell: signal ports} of every schematic in cells/ (the supplies left out)."""
    out = {}
    for f in sorted(os.listdir(C.SCHEMATICS)):
        if f.endswith(".spice"):
            name = f[:-len(".spice")]
            out[name] = [p for p in C.subckt_ports(os.path.join(C.SCHEMATICS, f), name)
                         if p not in ("VPWR", "VGND", "VPB", "VNB")]
    return out


def coverage(text, current):
    """Problems (strings) of a Liberty text against the library: every cell of cells/ is a Liberty cell with each
    of its signal pins; in a cell whose Verilog model assigns its output, each input pin has its capacitance (mean,
    rise, fall), and each of its arcs (common.arcs_of on the Verilog function: one per sense in which the output
    follows the pin) a timing() with that related_pin and sense (and the four tables) and an internal_power()
    (rise and fall) on the output with that related_pin (on a pin with arcs of both senses, `when` the arc's
    side-input state); and the provenance inputs list every cell's layout and schematic."""
    lib, models, names = LR.cells(text), verilog_models(), {n for n, _ in current}
    probs = []
    for full, ports in schematic_cells().items():
        short = full[len(C.LIBNAME) + 2:]
        for what in ("layout", "schematic"):
            if f"{what} {short}" not in names:
                probs.append(f"{short}: its {what} is not an input of the Liberty's digest")
        cell = lib.get(full)
        if cell is None:
            probs.append(f"{short} (cells/{full}.spice) has no Liberty cell")
            continue
        pins = {p.name for p in cell.sub("pin")}
        probs += [f"{short}: pin {p} not in the Liberty" for p in ports if p not in pins]
        if full not in models:
            probs.append(f"{short}: no Verilog model")
            continue
        ins, out, fn = models[full]
        if fn is None or not ins:
            continue
        arcs, powers = LR.arcs(cell), LR.powers(cell)
        for p in ins:
            pa = next(iter(cell.sub("pin", p)), None)
            if pa is None or any(k not in pa.attrs for k in ("capacitance", "rise_capacitance", "fall_capacitance")):
                probs.append(f"{short}: pin {p} without its capacitance (mean, rise, fall)")
        for arc in C.arcs_of(ins, fn):
            p, what = arc["pin"], f"{arc['id']} -> {out} ({arc['sense']})"
            t = arcs.get((arc["id"], out))
            if t is None or t.attrs.get("timing_sense") != arc["sense"]:
                probs.append(f"{short}: no timing arc {what}")
            elif any(t.table(k) is None for k in TABLES):
                probs.append(f"{short}: timing arc {what} without its tables")
            w = powers.get((p, C.when(arc["side"]) if arc["id"] != p else None, out))
            if w is None or any(not w.sub(k) for k in POWER_TABLES):
                probs.append(f"{short}: no internal_power {what} (rise and fall)")
    return probs


def drop_group(text, start):
    """Copy of a Liberty text without the group whose head is at `start` (to its matching '}' and the line's end)."""
    a = text.rindex("\n", 0, start) + 1
    depth, k = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            break
        k += 1
    return text[:a] + text[text.index("\n", k) + 1:]


def coverage_check(corner, text, current):
    probs = coverage(text, current)
    n = len(schematic_cells())
    check(f"{corner} coverage: every cell of cells/ ({n}) in the Liberty, every input pin with its capacitance, "
          f"timing and internal_power arcs", not probs, "; ".join(probs[:5]))
    if corner != list(C.CORNERS)[0]:
        return
    # fault controls: a copy without a cell, and copies without a cell's timing arc of one input (and sense)
    cell_start = text.index(f'cell ("{C.cell_name(FAULT_DROP_CELL)}")')
    faults = [(f"Liberty without {FAULT_DROP_CELL} (a cell of cells/ not characterised)", drop_group(text, cell_start))]
    for s, pin, sense in FAULT_DROP_ARCS:
        c0 = text.index(f'cell ("{C.cell_name(s)}")')
        arc_start = next(m.start() for m in re.finditer(r"timing \(\) \{", text[c0:])
                         if re.match(r'\s*related_pin : "%s";\s*timing_sense : "%s";' % (pin, sense or r'\w+'),
                                     text[c0 + m.end():]))
        faults.append((f"Liberty without the {pin} timing arc of {s}" + (f" ({sense}; the other sense kept)" if sense else ""),
                       drop_group(text, c0 + arc_start)))
    for fault, damaged in faults:
        got = coverage(damaged, current)
        caught = len(got) > 0
        check(f"{corner} fault control: {fault} is flagged", caught and not probs, "; ".join(got[:2]))
        FAULTS.append(dict(fault=f"{fault} ({corner})", check="coverage of cells/ and of every input pin's arcs",
                           pristine_ok=not probs, damaged_ok=not caught, detail="; ".join(got[:2])))


# ------------------------------------------------------------------------------------------------ 3 sta
def sta_check(corner):
    lib = os.path.join(C.LIB_DIR, f"{C.LIBNAME}__{corner}.lib")
    wd = os.path.join(WORK, corner, "sta")
    rc, text = run_sta(lib, STA_CHAIN, "sta_chain", wd, [
        "set_output_delay 0 -clock vclk [get_ports {out out2}]", "set_input_transition 0.05 [get_ports in]",
        "set_load 0.02 [get_ports out]", "set_load 0.005 [get_ports out2]", "report_checks -path_delay max -digits 4",
        "report_checks -path_delay min -digits 4", "set_power_activity -input -activity 0.1", "report_power"])
    warn = [l for l in text.splitlines() if re.search(r"\b(warning|error)\b", l, re.I)]
    arr = [float(x) for x in re.findall(r"^\s*([0-9.]+)\s+data arrival time", text, re.M)]
    ok = rc == 0 and not warn and len(arr) >= 2 and all(a > 0 for a in arr)
    check(f"{corner} sta: OpenSTA reads the Liberty without warnings and times sta_chain.v", ok,
          "; ".join(warn[:3]) or (f"arrivals {arr} ns" if ok else f"rc={rc}, arrivals {arr}"))


def main():
    ap = ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", nargs="*", default=["tt", "ss"])
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--fault-json", help="append the fault-control rows as JSON lines (for the fault gate)")
    ap.add_argument("--lib-dir", default=C.LIB_DIR, help="the Liberty files to check (default views/lib)")
    ap.add_argument("--no-extract", action="store_true",
                    help="reuse the characterisation's netlists in build/char/ (the bench extracts its own always)")
    ap.add_argument("--no-regen", action="store_true", help="do not characterise the corners again (development)")
    a = ap.parse_args()
    corners = [ALIASES.get(c, c) for c in a.corners]
    for c in corners:
        if c not in C.CORNERS:
            ap.error(f"unknown corner {c}")
    C.LIB_DIR = need_dir(a.lib_dir)
    texts = {}
    for c in corners:
        path = os.path.join(C.LIB_DIR, f"{C.LIBNAME}__{c}.lib")
        texts[c] = liberty_syntax(path)
        P.read(path, texts[c])
    spec = S.read_spec()
    for c in corners:
        if c not in spec["corners"]:
            ap.error(f"corner {c} is not one of the spec's ({os.path.relpath(S.SPEC, ROOT)})")
    need_dir(C.CELLS_DIR)
    t0 = time.time()
    current = P.inputs(corners)
    errs = [] if a.no_extract else CH.do_extract()
    check(f"extraction of the {len(C.all_cells())} cells (C and RC netlists)", not errs, "; ".join(errs[:3]))
    own, st = LBX.extract([C.cell_name(s) for s in C.all_cells()], a.jobs)
    check(f"the bench's own extraction of the {len(C.all_cells())} cells from their GDS" + (
          f" ({st['sessions']} Magic sessions: {st['wall_s']:.1f} s wall, {st['cpu_s']:.1f} s CPU)" if st else ""),
          not own, "; ".join(own[:3]))
    errs += own
    for c in corners:
        provenance_check(c, texts[c], current[c])
        coverage_check(c, texts[c], current[c])
    if not errs:
        res, first = simulate(corners, texts, spec, a.jobs, not a.no_regen)
        for c in corners:
            controls = c == corners[0]
            if not a.no_regen:
                regen_check(c, texts[c], res, current[c], controls)
            function_check(c, res, spec)
            tie_check(c, res, controls)
            physical_check(c, res, controls)
            bench_check(c, texts[c], res, spec, controls)
            models_check(c, res, first)
            sta_check(c)
    if a.fault_json:
        with open(a.fault_json, "a") as f:
            for row in FAULTS:
                f.write(json.dumps(row) + "\n")
    n_pass = sum(results)
    print(f"test_liberty: {time.time() - t0:.1f} s")
    print(f"{n_pass} passed, {len(results) - n_pass} failed")
    return 0 if n_pass == len(results) else 1


if __name__ == "__main__":
    guard(main)
