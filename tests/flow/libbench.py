"""Independent re-simulation of every kind of number the Liberty views carry, written to issue 1's definitions
(tests/fixtures/c-04-spec-values/spec.txt: thresholds and corners) with constants of its own. It takes nothing
from flow/charlib/bench.py (no thresholds, ramp, windows, energy bookkeeping or measurement; only its conversion
of the antenna diode's netlist units) nor the corners of flow/charlib/common.py, nor the characterisation's
extraction: it simulates netlists of its own (libbench_extract.py: the shipped GDS through a Magic script of its
own, every coupling and substrate C and the extresist R network), so an error in the netlist the
characterisation simulated shows.  It shares only what a bench must: Magic with the kit's magicrc, the trimmed
copy of the kit's models (common.models_lib, itself checked against the whole combined lib) and the ngspice
runner.

Definitions, per arc (an input pin and a sense in which the output follows it: the side inputs at the first
state in binary order, 1 before 0, that makes it so, from the Verilog model, as the README defines the arcs):
  input        a linear ramp whose slew_lower..slew_upper % time (spec: 30-70) is the table's slew index, from
               the DC state before it; the load an ideal capacitor of the table's load index on the output
  delay        input at delay_input % (50) to output at delay_output % (50)      cell_rise / cell_fall
  transition   output between slew_lower % and slew_upper % (30-70)             rise_ / fall_transition
  internal     energy the VPWR supply delivers from the start of the input ramp until the output is settled
   energy      (within SETTLED of its rail), less the static power of the state the edge ends in over that time,
               less, on a rising output, the switching energy STA adds for the load net: C_load x VDD^2 per
               rise-fall cycle (1/2 C V^2 per transition), all of it drawn from VPWR while the output rises
                                                                                 rise_power / fall_power
  pin cap      charge the input's source delivers over the edge / VDD at the README's pin-capacitance point
               (table point [3][3]), averaged over the pin's arcs              rise_ / fall_capacitance;
               capacitance their mean
  leakage      VDD x the static VPWR current (DC) in each input state          leakage_power (when);
               cell_leakage_power their mean; tie and physical cells: the one state; the antenna diode:
               VDD x the reverse current of its pin at VDD ("DIODE"), 0 at 0 V, the mean of both; its pin
               capacitance the mean of the small-signal capacitance at 0 V and at VDD
Each arc is simulated at two points of its tables: one that differs per arc and corner, and the pin-capacitance
point; every timing and energy value of both points is compared.  Every number of the file is read in the unit
the file states (charlib.libread.units: time_unit, capacitive_load_unit, voltage_unit, leakage_power_unit; the
internal energy in capacitive_load_unit x voltage_unit^2, as Liberty defines it) and the simulations are in
seconds, farads, joules and watts, so a number is right only in its file's unit; a file whose units cannot be
read fails as a whole.
"""
import itertools
import math
import os
import re

from charlib import common as C
from charlib import libread as LR
from libbench_extract import netlist     # the bench's own extraction, never the characterisation's netlists

PORT = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
PIN_CAP_POINT = (3, 3)          # the table point whose input charge is the Liberty's pin capacitance (README)
T_START = 50e-12                # the input ramp starts here, from the DC state before it
SETTLED = 1e-4                  # an edge's run ends once the output is this fraction of VDD from its rail
LEVEL_TOL = 1e-3                # ... and fails if it is not within this at the end of the run
# the longest an edge may take to settle: the ramp, 2 ns, and 16 time constants of a weak pull (per unit of
# drive and series device, per process section) on the load and the cell's own capacitance
WEAK_OHM = {"tt": 15e3, "ss": 25e3, "ff": 12e3}
OWN_CAP_PER_DRIVE = 5e-15
# the largest time step: 1/20 of the faster of the input ramp and an output edge of a strong pull
STRONG_OHM = 1.5e3
STEP_DIV = 20
TMAX_RANGE = (0.2e-12, 10e-12)
DC_OPTIONS = "gmin=1e-16 abstol=1e-17"     # leakage: gmin's 1e-12 S default per junction adds pA


# ------------------------------------------------------------------------------------------------ cells, arcs
def verilog_models(path=C.VERILOG):
    """{cell: (input pins, output pin or None, function of {pin: 0/1} -> 0/1 or None)} of every module of the
    functional model: its input/output ports (the supplies are inout) and `assign OUT = EXPR;`."""
    txt = open(path).read()
    out = {}
    for m in re.finditer(r"module\s+(\w+)\s*\((.*?)endmodule", txt, re.S):
        body = m.group(2)
        ins = tuple(re.findall(r"\binput\s+wire\s+(\w+)", body))
        outs = re.findall(r"\boutput\s+wire\s+(\w+)", body)
        a = re.search(r"assign\s+(\w+)\s*=\s*([^;]+);", body)
        fn = None
        if a:
            expr = a.group(2).strip().replace("1'b1", "1").replace("1'b0", "0")
            names = set(re.findall(r"[A-Za-z_]\w*", expr))
            if not re.fullmatch(r"[\w\s()~&|^]+", expr) or not names <= set(ins):
                raise SystemExit(f"libbench: cannot evaluate '{a.group(2)}' of {m.group(1)}")
            # Python's bitwise operators on 0/1 have Verilog's precedence; bit 0 is the 1-bit result
            fn = lambda v, e=expr: eval(f"({e}) & 1", {"__builtins__": {}}, dict(v))   # noqa: S307 (checked charset)
        out[m.group(1)] = (ins, outs[0] if outs else None, fn)
    return out


def logic_cells(models):
    """[(cell, inputs, output, function)] of the modules that compute their output from inputs."""
    return [(c, ins, out, fn) for c, (ins, out, fn) in models.items() if fn is not None and ins and out]


def arcs(ins, fn):
    """Per input pin, per sense the output follows it in: dict(pin, side, inverting, id); the id as the Liberty
    reader names timing groups (the pin, with _pos/_neg on a pin that has both senses)."""
    out = []
    for pin in ins:
        others, found = [p for p in ins if p != pin], {}
        for vals in itertools.product((1, 0), repeat=len(others)):
            side = dict(zip(others, vals))
            lo, hi = fn({**side, pin: 0}), fn({**side, pin: 1})
            if lo != hi:
                found.setdefault(hi == 0, side)
        for inv, side in found.items():
            out.append(dict(pin=pin, side=side, inverting=inv,
                            id=f"{pin}_{'neg' if inv else 'pos'}" if len(found) > 1 else pin))
    return out


def states(pins):
    """Every input state, first pin the most significant bit."""
    return [dict(zip(pins, v)) for v in itertools.product((0, 1), repeat=len(pins))]


def parse_when(w):
    """{pin: 0/1} of a Liberty `when` such as "!A0&A1"."""
    return {t.strip().lstrip("!"): 0 if t.strip().startswith("!") else 1 for t in w.split("&") if t.strip()}


def drive_of(cell):
    return int(cell.rsplit("_", 1)[1])


def node(pin):
    return PORT.get(pin, pin.lower())


# ------------------------------------------------------------------------------------------------ decks
def header(cond, nets, title, trimmed):
    """Models of the corner's process section (the trimmed copy, or the whole combined lib), the netlists,
    the temperature."""
    proc, temp, _ = cond
    lib = C.models_lib(proc, C.devices_of(nets)) if trimmed else C.SPICE_LIB
    return [f"* {title}", f'.lib "{lib}" {proc}'] + [f'.include "{n}"' for n in nets] + [f".temp {temp:g}"]


def edge_times(cond, slew, load, drive, stack, spec):
    """(ramp, tstop, tmax) of one edge at (slew s, load F)."""
    th = spec["thresholds"]
    ramp = slew / ((th["slew_upper_threshold_pct"] - th["slew_lower_threshold_pct"]) / 100)
    own = OWN_CAP_PER_DRIVE * drive
    tstop = T_START + ramp + 2e-9 + 16 * WEAK_OHM[cond[0]] * stack / drive * (load + own)
    fast = 1.2 * STRONG_OHM / drive * (load + own)
    tmax = min(TMAX_RANGE[1], max(TMAX_RANGE[0], min(ramp, fast) / STEP_DIV))
    return ramp, tstop, tmax


def arc_deck(cond, cell, ins, arc, stack, pts, spec, trimmed=True):
    """One session per arc: for each point (slew s, load F), the input rising, then in a run of its own from DC
    the input falling; prints "RES <point> <r|f> dly trn q qin t_end y_end i0 y0" per run. stack: the devices
    in series of a one-stage cell's output (its inputs), 1 behind an output stage."""
    vdd = cond[2]
    th = spec["thresholds"]
    net = netlist(cell)
    drive = drive_of(cell)
    pin = arc["pin"]
    L = header(cond, [net], f"independent re-simulation {cell} {arc['id']}", trimmed)
    L += [f"Vpwr vpwr 0 {vdd:g}", f"Vin {node(pin)} 0 pwl(0 0 1 0)"]
    L += [f"Vside_{p.lower()} {node(p)} 0 {v * vdd:g}" for p, v in arc["side"].items()]
    ports = C.subckt_ports(net, cell)
    L += ["X1 " + " ".join("y" if p not in ins and p not in PORT else node(p) for p in ports) + f" {cell}",
          "Cl y 0 1e-15"]
    vin, vout = vdd * th["delay_input_threshold_pct"] / 100, vdd * th["delay_output_threshold_pct"] / 100
    lo, hi = vdd * th["slew_lower_threshold_pct"] / 100, vdd * th["slew_upper_threshold_pct"] / 100
    ctl = [".control", "set noaskquit", f"save v({node(pin)}) v(y) i(vpwr) i(vin)"]
    for k, (slew, load) in enumerate(pts):
        ramp, tstop, tmax = edge_times(cond, slew, load, drive, stack, spec)
        ctl.append(f"alter cl = {load:.6e}")
        for e, (v0, v1) in (("r", (0, vdd)), ("f", (vdd, 0))):
            out_rises = (e == "r") != arc["inverting"]
            settled = f"gt {vdd * (1 - SETTLED):.9g}" if out_rises else f"lt {vdd * SETTLED:.9g}"
            oe, ie = ("rise" if out_rises else "fall"), ("rise" if e == "r" else "fall")
            trn = (f"trig v(y) val={lo:.9g} rise=1 targ v(y) val={hi:.9g} rise=1" if out_rises else
                   f"trig v(y) val={hi:.9g} fall=1 targ v(y) val={lo:.9g} fall=1")
            tb = T_START + ramp
            tran = f"tran {tmax / 4:.4e} {tstop:.6e} 0 {tmax:.4e}"
            ctl += [f"alter @vin[pwl] = [ 0 {v0:g} {T_START:.6e} {v0:g} {tb:.6e} {v1:g} ]",
                    f"stop when time gt {tb:.6e} when v(y) {settled}",
                    tran,
                    # a stop met on the last point of a run leaves a pause that ends the next one at once
                    "if length(time) < 2", f"  {tran}", "end",
                    "delete all"]
            names = ("dly", "trn", "q", "qin")
            ctl += [f"let {n} = -999" for n in names]
            ctl += [f"meas tran dly trig v({node(pin)}) val={vin:.9g} {ie}=1 targ v(y) val={vout:.9g} {oe}=1",
                    f"meas tran trn {trn}",
                    f"meas tran q integ i(vpwr) from={T_START:.6e}",
                    f"meas tran qin integ i(vin) from={T_START:.6e}",
                    "let t_end = time[length(time) - 1]", "let y_end = v(y)[length(time) - 1]",
                    "let i0 = i(vpwr)[0]", "let y0 = v(y)[0]",
                    f'echo "RES {k} {e} $&dly $&trn $&q $&qin $&t_end $&y_end $&i0 $&y0"', "destroy all"]
    ctl += ["quit", ".endc", ".end"]
    return "\n".join(L + ctl) + "\n"


def run_arc(cond, cell, ins, arc, stack, pts, spec, wd, trimmed=True):
    """{point index: {"r"|"f": {dly, trn, q, qin, t_end, y_end, i0, y0}}}, the RES lines as printed, exit status."""
    out, _, rc = C.run_ngspice(wd, "bench.sp", arc_deck(cond, cell, ins, arc, stack, pts, spec, trimmed))
    res, lines = {}, []
    for m in re.finditer(r"^RES (\d+) ([rf]) (.*)$", out, re.M):
        vals = m.group(3).split()
        lines.append(m.group(0))
        if len(vals) == 8:
            res.setdefault(int(m.group(1)), {})[m.group(2)] = dict(zip(
                ("dly", "trn", "q", "qin", "t_end", "y_end", "i0", "y0"), map(float, vals)))
    return res, lines, rc


def arc_values(cond, arc, load, r):
    """The Liberty quantities of one point (load in F) from its two runs: {cell_rise, rise_transition, rise_power,
    cell_fall, fall_transition, fall_power, cin_rise, cin_fall} in s, J and F, or a string saying what failed."""
    vdd = cond[2]
    if set(r) != {"r", "f"}:
        return "no result"
    bad = [f"{e}.{k}" for e in "rf" for k in ("dly", "trn", "q", "qin") if r[e][k] == -999]
    if bad:
        return f"measurement failed: {', '.join(bad)}"
    out = {}
    for e, other in (("r", "f"), ("f", "r")):
        x = r[e]
        out_rises = (e == "r") != arc["inverting"]
        rail = vdd if out_rises else 0.0
        if abs(x["y_end"] - rail) > LEVEL_TOL * vdd or abs(x["y0"] - (vdd - rail)) > LEVEL_TOL * vdd:
            return f"output {x['y0']:.4g} V -> {x['y_end']:.4g} V on the {'rising' if e == 'r' else 'falling'} input"
        static = -r[other]["i0"]                      # the state this edge ends in is the other run's start
        energy = vdd * (-x["q"] - static * (x["t_end"] - T_START))
        if out_rises:
            energy -= load * vdd ** 2
        oe = "rise" if out_rises else "fall"
        out[f"cell_{oe}"] = x["dly"]
        out[f"{oe}_transition"] = x["trn"]
        out[f"{oe}_power"] = energy
        out["cin_rise" if e == "r" else "cin_fall"] = (-x["qin"] if e == "r" else x["qin"]) / vdd
    return out


def dc_deck(cond, cells, pins, trimmed=True):
    """Every input state of `pins` at DC (shared input nodes; first pin the most significant bit), each cell on a
    VPWR source of its own, its output (if it has one) on a node of its own; prints per state
    "DC <k> <VPWR current of each cell> <output voltage of each cell>". cells: [(cell, netlist)]."""
    vdd = cond[2]
    L = header(cond, [n for _, n in cells], "independent DC: function and leakage", trimmed)
    L += [f".option {DC_OPTIONS}"] + [f"Vin_{p.lower()} {node(p)} 0 dc 0" for p in pins]
    outs = []
    for k, (c, n) in enumerate(cells):
        ports = C.subckt_ports(n, c)
        conn = dict(PORT, VPWR=f"p{k}", VPB=f"p{k}", **{p: node(p) for p in pins})
        outs.append(any(p not in conn for p in ports))
        L += [f"Vp{k} p{k} 0 {vdd:g}", f"X{k} " + " ".join(conn.get(p, f"y{k}") for p in ports) + f" {c}"]
    ctl = [".control", "set noaskquit"]
    for k, st in enumerate(states(pins)):
        # each op starts from the solution before it; the first from none can end in ngspice's transient-op
        # fallback, which is no DC solution (ss, -40 C: nA left in the supplies), so that state is solved twice
        ctl += [f"alter vin_{p.lower()} = {v * vdd:g}" for p, v in st.items()] + ["op"] * (2 if k == 0 else 1)
        ctl += [f"let i{j} = i(vp{j})" for j in range(len(cells))]
        ctl += [f"let o{j} = v(y{j})" if has else f"let o{j} = 0" for j, has in enumerate(outs)]
        ctl.append(f'echo "DC {k} ' + " ".join(f"$&i{j}" for j in range(len(cells))) + " " +
                   " ".join(f"$&o{j}" for j in range(len(cells))) + '"')
        ctl.append("destroy all")
    return "\n".join(L + ctl + ["quit", ".endc", ".end"]) + "\n"


def run_dc(cond, cells, pins, wd, trimmed=True):
    """{cell: [(VPWR current delivered A, output V) per state of `pins`]}, the DC lines, exit status."""
    out, _, rc = C.run_ngspice(wd, "dc.sp", dc_deck(cond, cells, pins, trimmed))
    lines = re.findall(r"^DC \d+ .*$", out, re.M)
    res = {c: [] for c, _ in cells}
    for ln in lines:
        v = [float(x) for x in ln.split()[2:]]
        if len(v) == 2 * len(cells):
            for j, (c, _) in enumerate(cells):
                res[c].append((-v[j], v[len(cells) + j]))
    return res, lines, rc


def diode_deck(cond, cells, trimmed=True):
    """Antenna diodes, each twice, its pin on a source of its own at 0 V and at VDD: the current into the pin at
    VDD (DC) and the small-signal capacitance at both (1 MHz): "DIOI <cell> <A>", "DIOC <cell> <F at 0> <F at VDD>"."""
    vdd = cond[2]
    L = header(cond, [n for _, n in cells], "independent antenna diodes", trimmed)
    L += [f".option {DC_OPTIONS}", f"Vpwr vpwr 0 {vdd:g}"]
    ctl = [".control", "set noaskquit", "op"]
    for k, (c, n) in enumerate(cells):
        for tag, v in (("lo", 0.0), ("hi", vdd)):
            L += [f"Vd{k}{tag} d{k}{tag} 0 dc {v:g} ac 1",
                  f"X{k}{tag} " + " ".join(PORT.get(p, f"d{k}{tag}") for p in C.subckt_ports(n, c)) + f" {c}"]
        ctl += [f"let i{k} = -i(vd{k}hi)", f'echo "DIOI {c} $&i{k}"']
    ctl.append("ac lin 1 1e6 1e6")
    for k, (c, _) in enumerate(cells):
        ctl += [f"let c{k}lo = -imag(i(vd{k}lo)) / (2 * pi * 1e6)", f"let c{k}hi = -imag(i(vd{k}hi)) / (2 * pi * 1e6)",
                f'echo "DIOC {c} $&c{k}lo $&c{k}hi"']
    return "\n".join(L + ctl + ["quit", ".endc", ".end"]) + "\n"


def run_diode(cond, cells, wd, trimmed=True):
    """{cell: (reverse current A into the pin at VDD, C at 0 V, C at VDD)}, the result lines, exit status. The
    netlists are simulated from copies in wd with their diode lines in simulation units."""
    from charlib.bench import diode_sim_units      # netlist units only (Magic writes area in 1e-12 um^2)
    os.makedirs(wd, exist_ok=True)
    sim = []
    for c, n in cells:
        p = os.path.join(wd, f"{c}.sim.spice")
        with open(p, "w") as f:
            f.write(diode_sim_units(open(n).read()))
        sim.append((c, p))
    out, _, rc = C.run_ngspice(wd, "diode.sp", diode_deck(cond, sim, trimmed))
    i = {m.group(1): float(m.group(2)) for m in re.finditer(r"^DIOI (\S+) (\S+)$", out, re.M)}
    cap = {m.group(1): (float(m.group(2)), float(m.group(3))) for m in re.finditer(r"^DIOC (\S+) (\S+) (\S+)$", out, re.M)}
    res = {c: (i[c],) + cap[c] for c in i if c in cap}
    return res, sorted(res.items()), rc if len(res) == len(cells) else (rc or 1)


# ------------------------------------------------------------------------------------------------ sessions
def classify(lib, models):
    """(logic [(cell, inputs, output, function)], static cells (no input pin: ties, tap, fill, decap), antenna
    cells (an input pin, no function)) among the Liberty's cells."""
    logic = [x for x in logic_cells(models) if x[0] in lib]
    names = {x[0] for x in logic}
    inputs = lambda g: [p for p in g.sub("pin") if p.attrs.get("direction") == "input"]
    static = [c for c, g in lib.items() if c not in names and not inputs(g)]
    antenna = [c for c, g in lib.items() if c not in names and inputs(g)]
    return logic, static, antenna


def plan(corner, cond, spec, lib_text, cells=None, kinds=("arc", "dc", "diode")):
    """The sessions of one corner: {key: (model file or None, run(trimmed) -> result)}; keys ("arc", corner,
    cell, arc id), ("dc", corner, k, None), ("diode", corner, None, None). The points come from the Liberty's
    own indices (the spec check holds their axes and size), read in seconds and farads through the file's units:
    per arc a table point that differs per arc and corner, and the pin-capacitance point. cells: only these logic
    cells (no DC of the others); kinds: only these kinds of session. A file whose units cannot be read gets no
    session (compare names the unit)."""
    lib = LR.cells(lib_text)
    try:
        unit = LR.units(LR.parse(lib_text))
    except LR.UnitError:
        return {}                            # no physical point to simulate: compare names the unit
    logic, static, antenna = classify(lib, verilog_models())
    if cells is not None:
        logic, static, antenna = [x for x in logic if x[0] in cells], [], []
    out = {}
    off = sorted(spec["corners"]).index(corner)
    wd = os.path.join(C.CHAR_DIR, "test", corner, "indep")
    n = 0
    for cell, ins, o, fn in (logic if "arc" in kinds else []):
        t = next((tm for p in lib[cell].sub("pin") for tm in p.sub("timing") if tm.sub("cell_rise")), None)
        if t is None:
            continue                         # a cell without tables: the coverage check names it
        i1, i2, _ = t.table("cell_rise")
        cell_arcs = arcs(ins, fn)
        stack = len(ins) if all(a["inverting"] for a in cell_arcs) else 1
        net = netlist(cell)
        for arc in cell_arcs:
            ij = ((n + 2 * off) % len(i1), (3 * n + 1 + off) % len(i2))
            n += 1
            pts = [ij] + ([PIN_CAP_POINT] if ij != PIN_CAP_POINT else [])
            sl = [(i1[a] * unit["time"], i2[b] * unit["capacitance"]) for a, b in pts]
            out[("arc", corner, cell, arc["id"])] = (C.models_lib(cond[0], C.devices_of([net])), (
                lambda t_, cell=cell, ins=ins, arc=arc, stack=stack, sl=sl, pts=pts: dict(
                    points=pts, arc=arc, run=run_arc(cond, cell, ins, arc, stack, sl, spec,
                                                     os.path.join(wd, cell, arc["id"] + ("" if t_ else "_whole")), t_))))
    groups = {}
    for cell, ins, o, fn in (logic if "dc" in kinds else []):
        net = netlist(cell)
        groups.setdefault((C.models_lib(cond[0], C.devices_of([net])), tuple(ins)), []).append((cell, net))
    if static and "dc" in kinds:
        nets = [(c, netlist(c)) for c in static]
        groups[(C.models_lib(cond[0], C.devices_of([n for _, n in nets])), ())] = nets
    for k, ((mlib, pins), members) in enumerate(sorted(groups.items())):
        out[("dc", corner, k, None)] = (mlib, lambda t_, m=members, p=pins, k=k: dict(
            pins=p, run=run_dc(cond, m, p, os.path.join(wd, f"dc{k}" + ("" if t_ else "_whole")), t_)))
    if antenna and "diode" in kinds:
        nets = [(c, netlist(c)) for c in antenna]
        out[("diode", corner, None, None)] = (C.models_lib(cond[0], C.devices_of([n for _, n in nets])), (
            lambda t_: dict(run=run_diode(cond, nets, os.path.join(wd, "diode" + ("" if t_ else "_whole")), t_))))
    return out


# ------------------------------------------------------------------------------------------------ comparison
TIMING_TOL = 0.10        # delay and transition, relative to the re-simulated value, beyond TIMING_FLOOR_S
# where a delay crosses zero (a slow input into a strong cell: ff clkinvh_16 at 1.4 ns, 48 fF, -0.2 ps): 0.5 ps,
# under 10 % of the fastest value at tt and ss (7.2 ps)
TIMING_FLOOR_S = 0.5e-12
PINCAP_TOL = 0.05        # rise and fall capacitance
# internal energy: 5 %, 2.9 x the worst agreement measured on the committed files (1.75 %, ss nand2_1's fall_power
# of -0.11 fJ at 0.5 fF; 0.9 % at tt; every other point below 0.5 %), so a factor of two, a swapped edge, or the
# load's C VDD^2 left in are caught wherever the energy is more than the floors: 0.05 % of C_load VDD^2 (where the
# energy is a small difference of large ones: the worst absolute error measured is 0.01 % of it) and 0.01 fJ (where
# an energy crosses zero along the table; the smallest measured is 0.11 fJ)
ENERGY_TOL = 0.05
ENERGY_FLOOR = 5e-4      # x C_load VDD^2
ENERGY_FLOOR_J = 1e-17
LEAK_TOL = 0.05          # leakage per state and the cell's mean (worst measured 1.6 %), beyond LEAK_FLOOR_W
# the resolution of a DC leakage: the characterisation's gmin (1e-15 S per junction) moves a cell's VPWR current
# by up to ~1e-13 A (ff at -40 C, clkinv_8 with A low: 66 fW in the Liberty, 98 / 70 fW here with gmin 1e-15 / 1e-16)
LEAK_FLOOR_W = 1e-13
KINDS = ("timing", "energy", "pincap", "leakage")
# the unit of the file each kind is read in (libread.units)
UNIT_OF = dict(timing="time", energy="energy", pincap="capacitance", leakage="leakage_power")
BASE = dict(time="s", energy="J", capacitance="F", leakage_power="W")


def si_text(value, base):
    """A unit's size written as Liberty writes units: 1e-09 s -> '1ns'."""
    for p, f in (("", 1.0), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)):
        if value >= f * (1 - 1e-9):
            return f"{value / f:.4g}{p}{base}"
    return f"{value:.4g}{base}"


UNIT_ATTR = dict(time="time_unit", energy="capacitive_load_unit x voltage_unit^2", capacitance="capacitive_load_unit",
                 leakage_power="leakage_power_unit")


TOL = dict(timing=TIMING_TOL, pincap=PINCAP_TOL, energy=ENERGY_TOL, leakage=LEAK_TOL)


def limit(kind, sim, floor=0.0, unit=1.0):
    """The largest |Liberty - re-simulated| a value may show, in the unit `unit` (SI) that sim and floor (the
    energy's C_load VDD^2 part) are given in."""
    least = dict(timing=TIMING_FLOOR_S, energy=ENERGY_FLOOR_J, leakage=LEAK_FLOOR_W).get(kind, 0.0) / unit
    return max(TOL[kind] * abs(sim), floor, least)


def _group_for(g, out_pin, arc):
    """(timing group, internal_power group) of an arc in a Liberty cell group: the timing group of its pin with
    the sense it was simulated in; the internal_power group of its pin whose `when` holds in its side state
    (a pin with one arc: the one without `when`)."""
    pins = g.sub("pin", out_pin) if g is not None else []
    sense = "negative_unate" if arc["inverting"] else "positive_unate"
    timing = next((t for p in pins for t in p.sub("timing")
                   if t.attrs.get("related_pin") == arc["pin"] and t.attrs.get("timing_sense") == sense), None)
    pws = [w for p in pins for w in p.sub("internal_power") if w.attrs.get("related_pin") == arc["pin"]]
    power = next((w for w in pws if "when" in w.attrs and parse_when(w.attrs["when"]).items() <= arc["side"].items()),
                 next((w for w in pws if "when" not in w.attrs), None))
    return timing, power, sense


def compare(lib_text, sims, cond, only=None):
    """Every Liberty entry the simulations of one corner cover, against them. sims: {key: plan's result or an
    exception}; only: these cells. -> [dict(cell, what, ok, detail, kind, err, lib, sim, limit, loc)] (err:
    |Liberty - sim| over its limit, above 1 fails; loc: where the value is, dict(group=(type, name or related pin,
    sense or when) or None for the cell's own attribute, table and point, or attr). The simulations are in
    seconds, joules, farads and watts; each is compared in the unit the file states for its kind (lib, sim and
    limit are in that unit), so a number is right only if it is right in its file's unit."""
    vdd = cond[2]
    rows = []

    def fail(cell, what, detail, kind):
        rows.append(dict(cell=cell, what=what, ok=False, detail=detail, kind=kind, err=math.inf, lib=None, sim=None,
                         limit=None, loc=None))

    try:
        unit = LR.units(LR.parse(lib_text))
    except LR.UnitError as e:
        fail("library", "units", f"{e}: no number of the file can be compared", "timing")
        return rows
    lib = LR.cells(lib_text)
    models = verilog_models()

    def row(cell, what, lib_val, sim_si, kind, loc, floor_si=0.0):
        u = unit[UNIT_OF[kind]]
        sim_val = sim_si / u
        lim = limit(kind, sim_val, floor_si / u, u)
        name = f"[{UNIT_ATTR[UNIT_OF[kind]]} = {si_text(u, BASE[UNIT_OF[kind]])}]"
        if lib_val is None:
            rows.append(dict(cell=cell, what=what, ok=False, detail="not in the Liberty", kind=kind, err=math.inf,
                             lib=None, sim=sim_val, limit=lim, loc=loc))
            return
        d = abs(lib_val - sim_val)
        err = d / lim if lim > 0 else (0.0 if d == 0 else math.inf)
        rel = f"{100 * d / abs(sim_val):.1f} %" if sim_val else "sim 0"
        detail = f"Liberty {lib_val:.5g} vs re-simulated {sim_val:.5g} {name} ({rel}, limit {lim:.3g})"
        ratio = abs(sim_val / lib_val) if lib_val and sim_val else 1.0
        if err > 1.0 and (ratio >= 100 or ratio <= 0.01):
            detail += (f": off by a factor of {ratio:.3g}, the numbers are not in the unit the file states "
                       f"({name[1:-1]})")
        rows.append(dict(cell=cell, what=what, ok=err <= 1.0, kind=kind, err=err, lib=lib_val, sim=sim_val, limit=lim,
                         loc=loc, detail=detail))

    caps = {}
    for key in sorted(k for k in sims if k[0] == "arc"):
        _, _, cell, aid = key
        if only and cell not in only:
            continue
        r = sims[key]
        if isinstance(r, Exception):
            fail(cell, f"arc {aid}", f"simulation failed: {r}", "timing")
            continue
        arc, g, out_pin = r["arc"], lib.get(cell), models[cell][1]
        timing, power, sense = _group_for(g, out_pin, arc)
        if timing is None:
            fail(cell, f"arc {aid}", f"no timing group of related_pin {arc['pin']} with the simulated sense {sense}",
                 "timing")
        if power is None:
            fail(cell, f"arc {aid}", f"no internal_power group of related_pin {arc['pin']} for side state "
                                     f"{arc['side']}", "energy")
        if r["run"][2] != 0:
            fail(cell, f"arc {aid}", f"ngspice exit status {r['run'][2]}", "timing")
            continue
        for k, (i, j) in enumerate(r["points"]):
            src = timing.table("cell_rise") if timing is not None else power.table("rise_power") if power is not None \
                else None
            if src is None:
                break
            load = src[1][j] * unit["capacitance"]
            at = f"arc {aid} point [{i}][{j}] ({src[0][i] * unit['time'] * 1e9:g} ns, {load * 1e15:g} fF)"
            v = arc_values(cond, arc, load, r["run"][0].get(k, {}))
            if isinstance(v, str):
                fail(cell, at, v, "timing")
                continue
            for tname in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                tab = timing.table(tname) if timing is not None else None
                if timing is not None:
                    row(cell, f"{at} {tname}", tab[2][i][j] if tab else None, v[tname], "timing",
                        dict(group=("timing", arc["pin"], sense), table=tname, point=(i, j)))
            for pname in ("rise_power", "fall_power"):
                tab = power.table(pname) if power is not None else None
                if power is not None:
                    row(cell, f"{at} {pname}", tab[2][i][j] if tab else None, v[pname], "energy",
                        dict(group=("internal_power", arc["pin"], power.attrs.get("when")), table=pname, point=(i, j)),
                        ENERGY_FLOOR * load * vdd ** 2)
            if (i, j) == PIN_CAP_POINT:
                caps.setdefault((cell, arc["pin"]), []).append((v["cin_rise"], v["cin_fall"]))
    for (cell, pin), vals in sorted(caps.items()):
        p = next(iter(lib[cell].sub("pin", pin)), None) if cell in lib else None
        got = {k: float(p.attrs[k]) if p is not None and k in p.attrs else None
               for k in ("capacitance", "rise_capacitance", "fall_capacitance")}
        mr, mf = (sum(x[k] for x in vals) / len(vals) for k in (0, 1))
        for k, v in (("rise_capacitance", mr), ("fall_capacitance", mf), ("capacitance", (mr + mf) / 2)):
            row(cell, f"pin {pin} {k}", got[k], v, "pincap", dict(group=("pin", pin, None), attr=k))
    for key in sorted(k for k in sims if k[0] == "dc"):
        r = sims[key]
        if isinstance(r, Exception) or r["run"][2] != 0:
            fail(f"DC deck {key[2]}", "leakage", f"simulation failed: {r if isinstance(r, Exception) else 'rc'}",
                 "leakage")
            continue
        sts = states(r["pins"])
        for cell, vals in r["run"][0].items():
            if (only and cell not in only) or cell not in lib:
                continue
            g = lib[cell]
            if len(vals) != len(sts):
                fail(cell, "leakage", f"{len(vals)} of {len(sts)} input states simulated", "leakage")
                continue
            watts = [i * vdd for i, _ in vals]
            if r["pins"]:
                when = {tuple(sorted(parse_when(w.attrs.get("when", "")).items())): w for w in g.sub("leakage_power")}
                for st, x in zip(sts, watts):
                    w = when.get(tuple(sorted(st.items())))
                    row(cell, "leakage_power when " + "&".join(p if v else "!" + p for p, v in st.items()),
                        float(w.attrs["value"]) if w is not None and "value" in w.attrs else None, x, "leakage",
                        dict(group=("leakage_power", None, w.attrs.get("when") if w is not None else None), attr="value"))
            cl = g.attrs.get("cell_leakage_power")
            row(cell, "cell_leakage_power", float(cl) if cl is not None else None, sum(watts) / len(watts), "leakage",
                dict(group=None, attr="cell_leakage_power"))
    r = sims.get(next((k for k in sims if k[0] == "diode"), None))
    if r is not None:
        if isinstance(r, Exception) or r["run"][2] != 0:
            if not only:
                fail("antenna cells", "leakage", f"simulation failed: {r if isinstance(r, Exception) else 'rc'}",
                     "leakage")
        else:
            for cell, (i, clo, chi) in sorted(r["run"][0].items()):
                if only and cell not in only:
                    continue
                g = lib.get(cell)
                ws = {w.attrs.get("when"): w for w in g.sub("leakage_power")} if g else {}
                val = lambda w: float(ws[w].attrs["value"]) if w in ws and "value" in ws[w].attrs else None
                watts = i * vdd
                for w, x in (("DIODE", watts), ("!DIODE", 0.0)):
                    row(cell, f"leakage_power when {w}", val(w), x, "leakage",
                        dict(group=("leakage_power", None, w), attr="value"))
                cl = g.attrs.get("cell_leakage_power") if g else None
                row(cell, "cell_leakage_power", float(cl) if cl is not None else None, watts / 2, "leakage",
                    dict(group=None, attr="cell_leakage_power"))
                p = next(iter(g.sub("pin", "DIODE")), None) if g else None
                row(cell, "pin DIODE capacitance", float(p.attrs["capacitance"]) if p is not None else None,
                    (clo + chi) / 2, "pincap", dict(group=("pin", "DIODE", None), attr="capacitance"))
    return rows
