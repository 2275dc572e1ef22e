"""Shared definitions of the ifpac_12t characterisation: paths, corners, cells, table grids, ngspice runner.

Everything numeric that decides what goes into the Liberty files lives here (grids, thresholds, sim steps),
so the flow, the reports and tests/flow/test_liberty.py agree by construction.
"""
import functools
import itertools
import json
import os
import re
import subprocess
import threading
import time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
SPICE_LIB = os.path.join(PDK, "libs.tech/combined/sky130.lib.spice")
SPINIT = os.path.join(PDK, "libs.tech/combined/spinit")
MAGICRC = os.path.join(PDK, "libs.tech/magic/sky130A.magicrc")
KIT = "sky130_fd_sc_hd"
KIT_GDS = os.path.join(PDK, f"libs.ref/{KIT}/gds/{KIT}.gds")
KIT_LIB_TT = os.path.join(PDK, f"libs.ref/{KIT}/lib/{KIT}__tt_025C_1v80.lib")

LIBNAME = "ifpac_12t"
ROW_H = 4.08          # um
SITE_W = 0.46         # um

CELLS_DIR = os.path.join(ROOT, "build", "cells")       # generator output (.mag/.gds/.json)
CHAR_DIR = os.path.join(ROOT, "build", "char")         # extraction + benches
LIB_DIR = os.path.join(ROOT, "views", "lib")
REPORTS = os.path.join(ROOT, "reports")
VERILOG = os.path.join(ROOT, "views", "verilog", "ifpac_12t.v")
SCHEMATICS = os.path.join(ROOT, "cells")

# name -> (process section of sky130.lib.spice, temperature C, VDD V).  Our own corners first, then the kit's
# main corners with the names and conditions of its sky130_fd_sc_hd Liberty files, so a block that mixes the
# two libraries signs off at one set of PVT names.  ss_n40C_1v62 is the cold twin of ss_125C_1v62 (the
# temperature-inversion report).
CORNERS = {
    "tt_025C_1v80": ("tt", 25.0, 1.80),
    "ss_125C_1v62": ("ss", 125.0, 1.62),
    "ff_n40C_1v98": ("ff", -40.0, 1.98),
    "ss_n40C_1v62": ("ss", -40.0, 1.62),
    "tt_100C_1v80": ("tt", 100.0, 1.80),
    "ss_100C_1v60": ("ss", 100.0, 1.60),
    "ss_n40C_1v60": ("ss", -40.0, 1.60),
    "ff_100C_1v95": ("ff", 100.0, 1.95),
    "ff_n40C_1v95": ("ff", -40.0, 1.95),
}
CI_CORNERS = ("tt_025C_1v80", "ss_125C_1v62")     # the corners make test characterises and re-checks


def corner(name):
    return CORNERS[name]


def corner_label(name):
    """'tt, 25 C, 1.8 V' for the reports."""
    proc, temp, vdd = CORNERS[name]
    return f"{proc}, {temp:g} C, {vdd:g} V"


# ------------------------------------------------------------------------------------------------ cells
# Driver families and drives; every one also comes as an hvt variant, the family name + HVT ("invh_4":
# pfet_01v8_hvt pull-ups), the drive always last.
FAMILIES = (("inv", (1, 2, 4, 8, 12, 16)), ("buf", (1, 2, 4, 8, 12, 16)), ("clkinv", (2, 4, 8, 16)),
            ("clkbuf", (2, 4, 8, 16, 20, 24)))
HVT = "h"
SVT_DRIVERS = [(k, n) for k, drives in FAMILIES for n in drives]
DRIVERS = SVT_DRIVERS + [(k + HVT, n) for k, n in SVT_DRIVERS]
KIT_LARGEST = {"clkbuf": 16}        # the kit has no clkbuf_20 / clkbuf_24: compare with its clkbuf_16


def family(kind):
    """(svt family, hvt?) of a driver kind: "clkbufh" -> ("clkbuf", True)."""
    fams = [k for k, _ in FAMILIES]
    if kind in fams:
        return kind, False
    if kind.endswith(HVT) and kind[:-len(HVT)] in fams:
        return kind[:-len(HVT)], True
    raise ValueError(f"unknown driver kind '{kind}'")


def kit_ref(kind, n):
    """(kit short name, drive scale): the kit cell our driver or gate is compared with, and our drive / its
    drive (the kit's Rd is divided by the scale, its leakage and area multiplied)."""
    g = _gate(kind)
    if g:
        return f"{g[5]}_{n}", 1.0
    fam, _ = family(kind)
    m = min(n, KIT_LARGEST.get(fam, n))
    return f"{fam}_{m}", n / m
# Multi-input logic families: inputs (subckt order), output, Liberty function, the kit's family of the same
# logic (its cell of the same drive is the comparison; the kit has no clock mux, its mux2 has the pins and
# function of ours). Standard-Vt only; each is timed per input and sense (arcs_of).
GATES = (("nand2", (1, 2, 4), ("A", "B"), "Y", "!(A&B)", "nand2"),
         ("nor2", (1, 2, 4), ("A", "B"), "Y", "!(A|B)", "nor2"),
         ("and2", (2, 4), ("A", "B"), "X", "(A&B)", "and2"),
         ("clkmux2", (2, 4), ("A0", "A1", "S"), "X", "(A0&!S) | (A1&S)", "mux2"))
GATE_CELLS = [(k, n) for k, drives, *_ in GATES for n in drives]
TIMED = DRIVERS + GATE_CELLS         # every cell with timing arcs, in library order


def _gate(kind):
    """The GATES entry of a gate kind, ours or the kit's family compared with it ("mux2": clkmux2's)."""
    return next((g for g in GATES if g[0] == kind), None) or next((g for g in GATES if g[5] == kind), None)


def evaluate(function, values):
    """Value (0/1) of a Liberty function ('!', '&', '|', parentheses, pin names) for {pin: 0/1}."""
    expr = re.sub(r"[A-Za-z_]\w*", lambda m: str(int(values[m.group(0)])), function)
    expr = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(eval(expr, {"__builtins__": {}}))     # only digits, operators and parentheses are left


SENSES = {False: "positive_unate", True: "negative_unate"}      # Liberty timing_sense by `inverting`


def arc_id(pin, inverting, binate):
    """An arc's name, unique within its cell: the pin, and for a pin with arcs of both senses (binate, such as
    a mux's select) the sense too ("S_pos", "S_neg"). The Liberty reader names timing groups the same way."""
    return f"{pin}_{'neg' if inverting else 'pos'}" if binate else pin


def arcs_of(inputs, function):
    """Per input pin, one arc per sense in which the output follows it: the side inputs' values of the first
    assignment in binary order (1 before 0) that makes the output follow the pin with that sense, whether it
    inverts, its timing_sense and its id (arc_id), the arcs of a pin in the order their assignments come.
    `function`: a Liberty function or a callable of {pin: 0/1}. Raises if a pin never matters."""
    f = function if callable(function) else lambda v: evaluate(function, v)
    arcs = []
    for pin in inputs:
        others = [p for p in inputs if p != pin]
        found = {}
        for vals in itertools.product((1, 0), repeat=len(others)):
            side = dict(zip(others, vals))
            lo, hi = f({**side, pin: 0}), f({**side, pin: 1})
            if lo != hi and (hi == 0) not in found:
                found[hi == 0] = side
        if not found:
            raise ValueError(f"{function}: output does not depend on {pin}")
        arcs += [dict(pin=pin, side=side, inverting=inv, sense=SENSES[inv], id=arc_id(pin, inv, len(found) > 1))
                 for inv, side in found.items()]
    return arcs


def input_states(inputs):
    """Every input state as {pin: 0/1}, in binary order with the first input the most significant bit (the
    order of the Liberty's leakage_power groups and of the characterisation's leakage results)."""
    return [dict(zip(inputs, v)) for v in itertools.product((0, 1), repeat=len(inputs))]


def when(state):
    """Liberty `when` condition of an input state: {"A": 0, "B": 1} -> "!A&B"."""
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def cell_info(short):
    """Logic view of a timed cell ("nand2_2", "clkbuf_8"; the kit's "mux2_2" too): inputs, output, Liberty
    function, drive, the arcs (arcs_of: per input and sense, side-input values, inverting, id), two-stage (a cell
    with a non-inverting arc has an internal stage), stack (the devices in series in the output stage: a
    single-stage NAND's or NOR's inputs, 1 behind an output inverter), the Liberty cell_footprint."""
    kind, n = short.rsplit("_", 1)
    g = _gate(kind)
    if g:
        inputs, out, func = g[2], g[3], g[4]
    else:
        d = driver_info(kind, int(n))
        inputs, out, func = (d["inp"],), d["out"], d["function"]
    arcs = arcs_of(inputs, func)
    two_stage = any(not a["inverting"] for a in arcs)
    # hvt variants share the footprint of their standard-Vt cells (a resizer may swap them)
    return dict(kind=kind, drive=int(n), short=short, inputs=inputs, out=out, function=func, arcs=arcs,
                two_stage=two_stage, stack=1 if two_stage else len(inputs), footprint=kind if g else family(kind)[0])


TIES = (("tiehi", "HI", "1"), ("tielo", "LO", "0"))
PHYSICAL = ("tap_1", "fill_1", "fill_2", "fill_4", "fill_8", "decap_4", "decap_8")
DIODES = ("diode_2",)     # antenna cells: pin capacitance and reverse leakage (bench.run_diode)


def cell_name(short, lib=LIBNAME):
    return f"{lib}__{short}"


def kit_shorts(cells=DRIVERS):
    """The kit cells our `cells` ((kind, drive) pairs; default the drivers) are compared with (each once)."""
    return list(dict.fromkeys(kit_ref(k, n)[0] for k, n in cells))


def driver_info(kind, n):
    """Logic view of a driver: output pin, inverting, Liberty function."""
    inv = family(kind)[0] in ("inv", "clkinv")
    out = "Y" if inv else "X"
    return dict(kind=kind, drive=n, short=f"{kind}_{n}", inp="A", out=out, inverting=inv,
                function=f"!A" if inv else "A")


def all_cells():
    """Short names of every cell in library order."""
    return ([f"{k}_{n}" for k, n in TIMED] + [f"{t}_1" for t, _, _ in TIES] + list(PHYSICAL) + list(DIODES))


def cell_width_um(short):
    with open(os.path.join(CELLS_DIR, cell_name(short) + ".json")) as f:
        return float(json.load(f)["width_um"])


def cell_area(short):
    return round(cell_width_um(short) * ROW_H, 6)


# ------------------------------------------------------------------------------------------------ grids
# Input slew index (ns, 30-70 % of VDD): the same for every cell -- it is set by whatever drives the pin.
SLEWS_NS = (0.01, 0.025, 0.06, 0.15, 0.35, 0.7, 1.4)
# Output load index (pF) = drive x these (fF per unit drive): the table spans from almost no load to the
# load where a drive-1 output at the ss corner slews ~1 ns (30-70 %), i.e. the useful range of each drive.
LOADS_FF_PER_DRIVE = (0.5, 1.2, 3.0, 7.0, 15.0, 32.0, 70.0)
SLEW_LO, SLEW_HI = 0.3, 0.7       # slew thresholds (fraction of VDD)
RAMP_FULL_PER_SLEW = 1.0 / (SLEW_HI - SLEW_LO)   # linear ramp 0-100 % lasts slew / 0.4
MAX_TRANSITION_NS = SLEWS_NS[-1]


def loads_pf(drive):
    return tuple(round(drive * c * 1e-3, 7) for c in LOADS_FF_PER_DRIVE)


# Transient settings of the timing benches.
# Characterisation (the Liberty tables): ngspice's own error control does the work, with tolerances tightened
# so that it follows the fastest edges: trtol 1 (default 7: the local truncation error may be 7x the
# tolerance), reltol 3e-5 (default 1e-3) and chgtol 1e-17 C (default 1e-14, more than the charge a small cell
# moves in one step); the largest step CHAR_TMAX bounds the interpolation of slow crossings.  Against the
# reference below with a 4x finer step (reports/char_extraction.md) it is as close as the per-point step
# bound of the reference rule itself was, with about 5x fewer time points.
TSTEP = 1e-12
CHAR_TMAX = 25e-12
CHAR_OPTIONS = "trtol=1 reltol=3e-5 chgtol=1e-17"
# Reference step (the step check, tmax_div 32, and the independent re-simulation of tests/flow/test_liberty.py):
# ngspice's truncation-error control alone (default tolerances) lets 50 %/30-70 % crossings drift by >10 %
# when the output edge is much faster than the input ramp (measured on inv_16 at tt: a max step of ramp/10
# moved a 14 ps transition by 14 %), so the largest internal step is bounded by the fastest edge of the
# point: 1/8 of min(input ramp, estimated output 30-70 % time), where the estimate uses a strong pull
# (2.2 kohm / drive, about the ff fall) on the load plus 2 fF per unit of drive.
TMAX_DIV = 8.0
TMAX_MIN, TMAX_MAX = 1e-12, 25e-12


def tmax_for(ramp, load_f, drive, div=None):
    out = 1.2 * (2.2e3 / drive) * (load_f + drive * 2e-15)
    return min(TMAX_MAX, max(TMAX_MIN, min(ramp, out) / (div or TMAX_DIV)))


# Leakage: DC with gmin 1e-15 S (the default 1e-12 S per junction adds pA, as large as the leakage of a
# small cell); below LEAK_RES_NW (~5 fA at 1.8 V) a value is numerical residue and is written as 0.
LEAK_GMIN = 1e-15
LEAK_ABSTOL = 1e-16
LEAK_RES_NW = 1e-5


def leak_nw(watts):
    nw = watts * 1e9
    return 0.0 if abs(nw) < LEAK_RES_NW else nw


# ------------------------------------------------------------------------------------------------ formatting
def sig(x, n=4):
    """Round to n significant digits, printed without exponent noise (stable text for regeneration)."""
    if x == 0 or x != x:
        return "0"
    s = f"{float(f'{x:.{n}g}'):.12f}".rstrip("0").rstrip(".")
    if s in ("-0", ""):
        s = "0"
    return s


# ------------------------------------------------------------------------------------------------ netlists
def subckt_ports(path, name):
    """Ports of .subckt NAME in PATH (handles '+' continuation lines)."""
    text = open(path).read().replace("\n+", " ")
    m = re.search(r"^\.subckt\s+" + re.escape(name) + r"\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise ValueError(f".subckt {name} not in {path}")
    return [p for p in m.group(1).split() if "=" not in p]


def instance(iname, sub, ports, conn):
    """X line: ports mapped through conn (unmapped port -> error)."""
    return f"{iname} " + " ".join(conn[p] for p in ports) + f" {sub}"


# ------------------------------------------------------------------------------------------------ ngspice
NG_ENV = dict(OMP_NUM_THREADS="1", OMP_WAIT_POLICY="PASSIVE", GOMP_SPINCOUNT="0")


def run_ngspice(workdir, deck="bench.sp", text=None, stats=None):
    """Run `ngspice -b deck` in workdir (with the kit's spinit as .spiceinit). Returns (stdout, seconds, rc);
    stats (a dict), if given, gets the process's CPU seconds as "cpu_s". The log goes to workdir/<deck>.log."""
    os.makedirs(workdir, exist_ok=True)
    if text is not None:
        with open(os.path.join(workdir, deck), "w") as f:
            f.write(text)
    # ngspice runs its device evaluation on 2 OpenMP threads unless told otherwise (OMP_NUM_THREADS does not
    # apply): on a busy machine the threads' handshakes cost more CPU than they save. One thread, same numbers.
    with open(SPINIT) as f, open(os.path.join(workdir, ".spiceinit"), "w") as g:
        g.write(f.read() + "set num_threads=1\n")
    env = dict(os.environ, **NG_ENV)
    t0 = time.time()
    log = os.path.join(workdir, deck + ".log")
    with open(log, "w") as fo, open(log + ".err", "w") as fe:
        # files rather than pipes, so that wait4 can reap the process and report its CPU time
        p = subprocess.Popen(["ngspice", "-b", deck], cwd=workdir, env=env, stdout=fo, stderr=fe,
                             stdin=subprocess.DEVNULL)
        _, status, ru = os.wait4(p.pid, 0)
        p.returncode = os.waitstatus_to_exitcode(status)
    dt = time.time() - t0
    if stats is not None:
        stats["cpu_s"] = ru.ru_utime + ru.ru_stime
    out = open(log).read()
    err = open(log + ".err").read()
    os.remove(log + ".err")
    with open(log, "w") as f:
        f.write(out + "\n---- stderr ----\n" + err)
    return out, dt, p.returncode


# Model load: the process section of the combined lib takes ~4.5 s of CPU per ngspice session, almost all of it
# parsing continuous/models_fet.spice (2 MB, every FET of the kit).  The characterisation sessions read a copy
# of the section (build/char/models/) in which that one file is replaced by the .subckt blocks, copied
# verbatim, of the FETs the netlists instantiate; every other include of the section is read in place.  The
# Liberty checks (tests/flow/test_liberty.py, test_corners.py) run the same benches on both and require identical
# output.
MODELS_DIR = os.path.join(CHAR_DIR, "models")
FET_FILE = "continuous/models_fet.spice"


@functools.lru_cache(maxsize=None)      # 2 MB of text: parsed once per process, not once per deck
def _fet_blocks():
    text = open(os.path.join(os.path.dirname(SPICE_LIB), FET_FILE)).read()
    return {m.group(1): m.group(0) for m in
            re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*$", text, re.M | re.S | re.I)}


def devices_of(paths):
    """Kit device names (sky130_fd_pr__*) instantiated in the netlists `paths`."""
    names = set()
    for p in paths:
        names |= set(re.findall(r"\b(sky130_fd_pr__\w+)", open(p).read()))
    return names


def models_lib(proc, devices):
    """Path of the trimmed copy of section `proc` of SPICE_LIB holding the FET models `devices` (and the FETs
    those instantiate). Written once (atomically) per process section and device set."""
    blocks = _fet_blocks()
    keep, todo = set(), [d for d in devices if d in blocks]
    while todo:
        d = todo.pop()
        if d not in keep:
            keep.add(d)
            todo += [n for n in re.findall(r"\b(sky130_fd_pr__\w+)", blocks[d]) if n in blocks and n != d]
    tag = "+".join(sorted(k.replace("sky130_fd_pr__", "") for k in keep)) or "none"
    path = os.path.join(MODELS_DIR, f"{proc}__{tag}.lib.spice")
    if os.path.exists(path):
        return path
    base = os.path.dirname(SPICE_LIB)
    lib = open(SPICE_LIB).read()
    m = re.search(rf"^\.lib\s+{re.escape(proc)}\s*$(.*?)^\.endl\b", lib, re.M | re.S)
    if not m:
        raise ValueError(f"{SPICE_LIB}: no section .lib {proc}")
    fets = os.path.join(MODELS_DIR, f"fets__{tag}.spice")

    def inc(mm):
        f = mm.group(2)
        return f'.include "{fets if f == FET_FILE else os.path.join(base, f)}"'
    body = re.sub(r'^\.include\s+("?)([^"\s]+)\1', inc, m.group(1), flags=re.M)
    os.makedirs(MODELS_DIR, exist_ok=True)
    for dst, text in ((fets, "\n".join(blocks[k] for k in sorted(keep)) + "\n"),
                      (path, f"* section {proc} of {SPICE_LIB}, {FET_FILE} trimmed to: {tag}\n"
                             f".lib {proc}{body}.endl {proc}\n")):
        tmp = f"{dst}.{os.getpid()}.{threading.get_ident()}"
        with open(tmp, "w") as f:
            f.write(text)
        os.replace(tmp, dst)
    return path


def deck_header(corner_name, includes, title, trimmed=False):
    """Deck head: models (the kit's combined lib, or with trimmed=True its copy from models_lib), the
    netlists, temperature and VDD."""
    proc, temp, vdd = corner(corner_name)
    lib = models_lib(proc, devices_of(includes)) if trimmed else SPICE_LIB
    L = [f"* {title} -- corner {corner_name}", f'.lib "{lib}" {proc}']
    L += [f'.include "{p}"' for p in includes]
    L += [f".temp {temp:g}", f".param vdd={vdd:g}", ".option noinit klu"]
    return L, vdd
