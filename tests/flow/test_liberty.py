#!/usr/bin/env python3
"""Checks of the ifpac_12t Liberty views (issue "Timing views").

  python3 tests/flow/test_liberty.py [--corners tt ss] [--jobs N] [--no-extract]   (make test: tt ss; make ff: ff)

Per corner (names: tt = tt_025C_1v80, ss = ss_125C_1v62, ff = ff_n40C_1v98):
 0 provenance the digest in the committed Liberty's header (flow/charlib/provenance.py) equals the digest of the
              current inputs: cell layouts and widths, schematics, characterisation code, kit models, ngspice and
              Magic versions, corner; else it fails naming the inputs that changed (run `make lib`).  The full
              re-characterisation compared byte for byte is `make lib-check`.
   coverage   every cell of cells/ is a Liberty cell with each of its signal pins, and its layout and schematic
              are inputs of the digest; in every logic cell each input pin (from the Verilog model) has its
              capacitance (mean, rise, fall), and each of its arcs (common.arcs_of on the Verilog function: one
              per sense in which the output follows the pin) a timing() with that related_pin and sense and four
              tables, and an internal_power() on the output with that related_pin (and, on a pin with arcs of both
              senses, the arc's side-input state as `when`).  Fault controls (tt): copies of the Liberty without
              nand2_2, without nor2_1's B arc and without one of clkmux2_2's two S arcs must be flagged.
 1 function   ngspice on the Magic-extracted netlist with parasitics (RC; the one the Liberty comes from):
              every logic cell against its Verilog model (views/verilog/ifpac_12t.v) in every input state at DC
              (per trimmed model copy, the cells on shared inputs, dc sweeps over every state of them), and in each arc's
              pin-capacitance bench (below): its input low before the first edge, high once settled after the
              rising edge, low after the falling one, the other inputs at their DC value; tiehi/tielo DC swing:
              within 1 mV of the rail with no load, 20 mV at 1 uA, 150 mV at 10 uA (the bounds of
              cells/ifpac_12t__tie*.spice / reports/sizing.md); tap/fill/decap: no VPWR-VGND leakage path
              (|I(VPWR)| <= 100 pA at the corner's VDD, with VPB = VPWR and VNB = VGND); decap small-signal
              capacitance within 0.95 .. 1.5 x the value of the hand schematic (cells/<decap>.spice) on the same
              bench and corner.
 2 table      every arc of every logic cell (each input pin and sense -> output, the other inputs at the values
              that make the output follow it; rise and fall) re-simulated at one point of its table (a different slew/load point per arc
              and corner): a rising then a falling input edge, plain .meas, a 4x smaller maximum step than the
              characterisation's reference rule: delay and transition within 10 % of the committed Liberty table.
              The run stops once the output has passed the last threshold measured (what follows cannot change a
              measurement).
   pin cap    per arc, a bench of its own at the pin-capacitance point (flow/characterize.py PIN_CAP_POINT), run
              to the end of both settling windows: the input charge of each edge / VDD, averaged over the pin's
              arcs as the Liberty defines it (one arc but on a mux's select), against rise_capacitance and
              fall_capacitance of that pin, within 5 %; capacitance = their mean.
   models     the benches read the characterisation's trimmed copy of the kit's models (common.models_lib,
              ~0.2 s to load instead of ~7 s); for every trimmed copy used, the first bench reading it is run
              again on the whole combined lib and must print the same measurements digit for digit.
   faults     copies of the Liberty with buf_8's cell_rise raised 15 % (tt, ss) and its pin capacitance raised
              10 % (tt) must be flagged by the same comparisons.
 3 sta        OpenSTA reads the committed Liberty and times tests/cases/sta_chain.v (drivers and every logic
              cell); any warning or error fails.
Every ngspice session is one process on one thread, all of them in a pool of --jobs; the results do not
depend on the number of jobs.  Last line: "N passed, M failed"; exit 1 if any failed.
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
from charlib import bench as B  # noqa: E402
from charlib import common as C  # noqa: E402
from charlib import extract as X  # noqa: E402
from charlib import libread as LR  # noqa: E402
from charlib import provenance as P  # noqa: E402
from inputs import ArgumentParser, guard, liberty_syntax, need_dir  # noqa: E402

ALIASES = {"tt": "tt_025C_1v80", "ss": "ss_125C_1v62", "ff": "ff_n40C_1v98"}
WORK = os.path.join(C.CHAR_DIR, "test")
TIE_BOUNDS = {0.0: 0.001, 1e-6: 0.020, 10e-6: 0.150}     # DC load current (A) -> max distance from the rail (V)
PHYS_LEAK_MAX = 100e-12                                   # A
DECAP_RANGE = (0.95, 1.5)                                 # x the schematic's capacitance
INTERP_TOL = 0.10                                         # every arc: delay and transition vs the table
PINCAP_TOL = 0.05                                         # input pin capacitance vs the extracted netlist
STEP_DIV = 4                                              # re-simulation step: 1/4 of the reference rule's
DIODE_RANGE = (0.95, 1.5)                                 # x the schematic's (extracted wiring adds a little)
DIODE_LEAK_MAX = 1e-9                                     # A into the pin at VDD (reverse biased)
STA_CHAIN = os.path.join(ROOT, "tests", "cases", "sta_chain.v")
MEAS = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)

results = []


def check(name, ok, msg=""):
    results.append(ok)
    print(f"{'PASS' if ok else 'FAIL'} {name}" + (f": {msg}" if msg else ""), flush=True)


# ------------------------------------------------------------------------------------------------ verilog
def verilog_models():
    """{cell: (input pins, output pin or None, function of {pin: 0/1} -> 0/1 or None)} of every module of the
    functional model: its input/output ports (the supplies are inout) and `assign OUT = EXPR;`."""
    txt = open(C.VERILOG).read()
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
                raise SystemExit(f"test_liberty: cannot evaluate '{a.group(2)}' of {m.group(1)}")
            # Python's bitwise operators on 0/1 have Verilog's precedence; bit 0 is the 1-bit result
            fn = lambda v, e=expr: eval(f"({e}) & 1", {"__builtins__": {}}, dict(v))   # noqa: S307 (checked charset)
        out[m.group(1)] = (ins, outs[0] if outs else None, fn)
    return out


# ------------------------------------------------------------------------------------------------ benches
def lib_of(text):
    """The model file a deck reads (its .lib line)."""
    return re.search(r'^\.lib "([^"]+)"', text, re.M).group(1)


def sim(wd, text):
    """Run one deck: ({measurement: value}, the measurement lines as printed, ngspice exit status)."""
    out, _, rc = C.run_ngspice(wd, "bench.sp", text)
    return ({m.group(1).lower(): float(m.group(2)) for m in MEAS.finditer(out)},
            [m.group(0) for m in MEAS.finditer(out)], rc)


def the_arc(short, aid):
    """The arc `aid` (common.arc_id) of a timed cell (common.cell_info)."""
    return next(a for a in C.cell_info(short)["arcs"] if a["id"] == aid)


def arc_bench(short, aid, corner, slew_ns, load_pf, trimmed=True):
    """One instance of the cell at (slew, load), the arc's input rising at ta..tb and falling at tc..td (flow/charlib
    bench.py point_times) from source Vin, the other inputs at their DC value, the maximum step 1/STEP_DIV of the
    characterisation's reference rule at that point. -> (deck lines up to the analysis, the point's times, maximum
    step, inverting?)"""
    info = C.cell_info(short)
    n, arc = info["drive"], the_arc(short, aid)
    pin = arc["pin"]
    full = C.cell_name(short)
    vdd = C.corner(corner)[2]
    ta, tb, tc, td, te, ramp = B.point_times(slew_ns, load_pf, n, info["two_stage"], C.corner(corner)[0],
                                             info["stack"])
    L, _ = C.deck_header(corner, [X.netlist(full)], f"re-simulation {short} {aid}", trimmed)
    L += [f"Vpwr vpwr 0 {vdd:g}",
          f"Vin {B.PORTMAP[pin]} 0 pwl(0 0 {ta:.6e} 0 {tb:.6e} {vdd:g} {tc:.6e} {vdd:g} {td:.6e} 0)"]
    L += [f"Vside_{p.lower()} {B.PORTMAP[p]} 0 {v * vdd:g}" for p, v in arc["side"].items()]
    L += [f"Cl y 0 {load_pf:.6e}p", C.instance("X1", full, C.subckt_ports(X.netlist(full), full), B.PORTMAP)]
    return L, (ta, tb, tc, td, te), C.tmax_for(ramp, load_pf * 1e-12, n) / STEP_DIV, arc["inverting"]


def arc_deck(short, aid, corner, point, trimmed=True):
    """The arc `aid` at the table point, both edges: 50 % delays and 30-70 % output transitions of the output
    edge after the rising and after the falling input. The run stops once the second output edge is past 80 % of
    its swing (stop when: every measurement has its crossings by then, and the time points before the stop are
    those of the whole run)."""
    L, (ta, tb, tc, td, te), tmax, inv = arc_bench(short, aid, corner, *point, trimmed)
    vdd = C.corner(corner)[2]
    lo, hi, vh = C.SLEW_LO * vdd, C.SLEW_HI * vdd, vdd / 2
    node = B.PORTMAP[the_arc(short, aid)["pin"]]
    after_rise, after_fall = ("fall", "rise") if inv else ("rise", "fall")   # output edge after each input edge
    trans = {"rise": f"trig v(y) val={lo:g} rise=1 targ v(y) val={hi:g} rise=1",
             "fall": f"trig v(y) val={hi:g} fall=1 targ v(y) val={lo:g} fall=1"}
    last = f"gt {0.8 * vdd:g}" if after_fall == "rise" else f"lt {0.2 * vdd:g}"
    L += [".control", f"save v({node}) v(y)", f"stop when time gt {tc:.6e} when v(y) {last}",
          f"tran 0.25p {te:.6e} 0 {tmax:.4e}",
          f"meas tran d_{after_rise} trig v({node}) val={vh:g} rise=1 targ v(y) val={vh:g} {after_rise}=1",
          f"meas tran d_{after_fall} trig v({node}) val={vh:g} fall=1 targ v(y) val={vh:g} {after_fall}=1",
          f"meas tran t_rise {trans['rise']}", f"meas tran t_fall {trans['fall']}", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def cap_deck(short, aid, corner, point, trimmed=True):
    """The pin-capacitance point of the arc `aid`, run to the end of both windows: the charge the input source
    delivers over each edge (the Liberty's definition, flow/charlib/bench.py), and the output before the first
    edge and at the end of each window (the function check)."""
    L, (ta, tb, tc, td, te), tmax, _ = arc_bench(short, aid, corner, *point, trimmed)
    L += [f".save v({B.PORTMAP[the_arc(short, aid)['pin']]}) v(y) i(vin)", f".tran 0.25p {te:.6e} 0 {tmax:.4e}",
          f".meas tran q_rise integ i(vin) from={ta:.6e} to={tc:.6e}",
          f".meas tran q_fall integ i(vin) from={tc:.6e} to={te - 2e-12:.6e}",
          f".meas tran y_s0 find v(y) at={ta:.6e}", f".meas tran y_s1 find v(y) at={tc:.6e}",
          f".meas tran y_s2 find v(y) at={te - 2e-12:.6e}", ".end"]
    return "\n".join(L) + "\n"


def truth_groups(corner):
    """The timed cells grouped by the trimmed model copy their netlists need (so the truth-table decks read the
    copies the arc benches read): [[short, ...], ...] in library order."""
    proc, groups = C.corner(corner)[0], {}
    for k, n in C.TIMED:
        s = f"{k}_{n}"
        groups.setdefault(C.models_lib(proc, C.devices_of([X.netlist(C.cell_name(s))])), []).append(s)
    return list(groups.values())


def truth_deck(corner, shorts, trimmed=True):
    """Every input state of the cells `shorts` at DC: all of them on shared input nodes (one per pin name, each
    with its source), each with its own output node; `dc` sweeps over every state of those inputs (bench.dc_states);
    prints "TT <short> <output V per state, C.input_states order of the shared inputs>"."""
    vdd = C.corner(corner)[2]
    nets = [X.netlist(C.cell_name(s)) for s in shorts]
    pins = sorted({p for s in shorts for p in C.cell_info(s)["inputs"]})
    L, _ = C.deck_header(corner, nets, "truth tables at DC", trimmed)
    L.append(f"Vpwr vpwr 0 {vdd:g}")
    L += [f"{B.source(p)} {B.PORTMAP[p]} 0 pwl(0 0 1n 0)" for p in pins]
    for s, net in zip(shorts, nets):
        full = C.cell_name(s)
        L.append(C.instance(f"X_{s}", full, C.subckt_ports(net, full), dict(B.PORTMAP, X=f"y_{s}", Y=f"y_{s}")))
    ctl = [".control"] + B.dc_states(pins, vdd, [(f"o_{s}", f"v(y_{s})") for s in shorts])
    for s in shorts:
        ctl.append(f'echo "TT {s} ' + " ".join(f"$r_o_{s}_{k}" for k in range(2 ** len(pins))) + '"')
    return "\n".join(L + ctl + ["quit", ".endc", ".end"]) + "\n"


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


def table_point(idx, corner):
    """A different grid point per arc (and per corner): slew index i, load index j."""
    off = list(C.CORNERS).index(corner) if corner in C.CORNERS else 0
    return (idx + 2 * off) % len(C.SLEWS_NS), (3 * idx + 1 + off) % len(C.LOADS_FF_PER_DRIVE)


def points(corner):
    """[(short, arc id, table point (slew ns, load pF), pin-capacitance point)] of every arc of every timed
    cell, in library order."""
    ci, cj = CH.PIN_CAP_POINT
    arcs = [(f"{k}_{n}", n, a["id"]) for k, n in C.TIMED for a in C.cell_info(f"{k}_{n}")["arcs"]]
    out = []
    for idx, (s, n, aid) in enumerate(arcs):
        i, j = table_point(idx, corner)
        out.append((s, aid, (C.SLEWS_NS[i], C.loads_pf(n)[j]), (C.SLEWS_NS[ci], C.loads_pf(n)[cj])))
    return out


def run_truth(wd, build):
    """Run a truth-table deck: ({short: [output V per state]}, the TT lines as printed, ngspice exit status)."""
    out, _, rc = C.run_ngspice(wd, "truth.sp", build)
    lines = re.findall(r"^TT .*$", out, re.M)
    return {ln.split()[1]: [float(x) for x in ln.split()[2:]] for ln in lines}, lines, rc


def benches(corner):
    """{key (kind, corner, cell, arc id): (model file, run(trimmed))} of one corner in a fixed order (the model
    comparison takes the first bench of each model file). Decks give sim()'s result (truth tables run_truth's),
    the physical benches bench.run_static's."""
    wd = os.path.join(WORK, corner)
    out = {}

    def deck(key, d, build, run=sim):
        out[key] = (lib_of(build(True)), lambda t: run(d + ("" if t else "_whole"), build(t)))
    for s, aid, pt, cp in points(corner):
        deck(("arc", corner, s, aid), os.path.join(wd, "arc", s, aid),
             lambda t, s=s, aid=aid, pt=pt: arc_deck(s, aid, corner, pt, t))
        deck(("cap", corner, s, aid), os.path.join(wd, "cap", s, aid),
             lambda t, s=s, aid=aid, cp=cp: cap_deck(s, aid, corner, cp, t))
    for g, shorts in enumerate(truth_groups(corner)):
        deck(("truth", corner, None, g), os.path.join(wd, "truth", str(g)),
             lambda t, sh=shorts: truth_deck(corner, sh, t), run_truth)
    deck(("tie", corner, None, None), os.path.join(wd, "tie"), lambda t: tie_deck(corner, t))
    proc = C.corner(corner)[0]
    for name, spec in zip(("physical", "decap_schematic"), physical_specs()):
        out[(name, corner, None, None)] = (C.models_lib(proc, C.devices_of([p for _, _, p in spec])),
                                           lambda t, n=name, sp=spec: B.run_static(
                                               corner, sp, os.path.join(wd, n + ("" if t else "_whole")), trimmed=t))
    for name, spec in zip(("diode", "diode_schematic"), diode_specs()):
        out[(name, corner, None, None)] = (None, lambda t, n=name, sp=spec: B.run_diode(corner, sp,
                                                                                        os.path.join(wd, n)))
    return out


def cost(key):
    """Rough relative cost of a bench (steps of its transient), so the pool starts the long ones first."""
    kind, corner, s, aid = key
    if kind not in ("arc", "cap"):
        return 0
    pt = {(x, p): (a, c) for x, p, a, c in points(corner)}[(s, aid)][0 if kind == "arc" else 1]
    _, times, tmax, _ = arc_bench(s, aid, corner, *pt)
    return times[4] / tmax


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


def simulate(corners, jobs):
    """Every ngspice session of every corner in one pool. -> ({key: result or exception}, {(corner, model
    file): key of the bench also run on the whole lib, as ("whole", corner, model file, None)})."""
    runs, first = {}, {}
    for c in corners:
        for k, (lib, run) in benches(c).items():
            runs[k] = lambda run=run: run(True)
            if lib is not None and (c, lib) not in first:
                first[(c, lib)] = k
                runs[("whole", c, lib, None)] = lambda run=run: run(False)
    # the whole-lib runs load ~7 s of models: start them first, then the longest transients
    order = sorted(runs, key=lambda k: (k[0] != "whole", -cost(k)))
    res = {}
    with ThreadPoolExecutor(jobs) as ex:
        futs = {k: ex.submit(runs[k]) for k in order}
        for k in order:
            try:
                res[k] = futs[k].result()
            except (RuntimeError, ValueError, OSError) as e:
                res[k] = e
    return res, first


# ------------------------------------------------------------------------------------------------ 0 provenance
def provenance_check(corner, text, current):
    diff = P.compare(os.path.join(C.LIB_DIR, f"{C.LIBNAME}__{corner}.lib"), text, current)
    check(f"{corner} provenance: the committed Liberty was characterised from the current inputs", not diff,
          f"{diff}; run `make lib`" if diff else f"{len(current)} inputs")


# ------------------------------------------------------------------------------------------------ 1 function
def measured(r):
    """The measurements of a deck's result, {} if it failed."""
    return r[0] if isinstance(r, tuple) and r[2] == 0 else {}


def function_check(corner, res):
    """Every timed cell against its Verilog model: at DC in every input state (truth-table decks), and in the
    pin-capacitance bench of each arc (that input low, high after its rising edge, low after its falling edge, the
    other inputs at their DC value); then the tie cells' swing under load."""
    vdd = C.corner(corner)[2]
    models = verilog_models()
    level = lambda v: None if v is None else (1 if v > 0.9 * vdd else 0 if v < 0.1 * vdd else "X")
    shorts = [f"{k}_{n}" for k, n in C.TIMED]
    bad, states = [], 0
    for g, group in enumerate(truth_groups(corner)):
        r = res[("truth", corner, None, g)]
        vals = r[0] if isinstance(r, tuple) and r[2] == 0 else {}
        pins = sorted({p for s in group for p in C.cell_info(s)["inputs"]})
        for s in group:
            ins, pin, fn = models[C.cell_name(s)]
            seen = set()
            for st, v in zip(C.input_states(pins), vals.get(s, [])):
                st = {p: st[p] for p in ins}         # the shared inputs this cell does not have do not matter
                seen.add(tuple(st.values()))
                if level(v) != fn(st):
                    bad.append(f"{s} {C.when(st)} at DC: {pin}={v} V, Verilog {fn(st)}")
            states += len(seen)
            if len(seen) != 2 ** len(ins):
                bad.append(f"{s}: {len(seen)} of {2 ** len(ins)} input states simulated")
    check(f"{corner} function: {len(shorts)} logic cells vs Verilog in every input state at DC ({states} states)",
          not bad, "; ".join(bad[:5]))
    bad, edges = [], 0
    for s in shorts:
        ins, pin, fn = models[C.cell_name(s)]
        for arc in C.cell_info(s)["arcs"]:
            vals = measured(res[("cap", corner, s, arc["id"])])
            for tag, x, what in (("s0", 0, "initial"), ("s1", 1, "after rise"), ("s2", 0, "after fall")):
                st = {**arc["side"], arc["pin"]: x}
                v = vals.get(f"y_{tag}")
                edges += 1
                if level(v) != fn(st):
                    bad.append(f"{s} {C.when(st)} ({what} of {arc['id']}): {pin}={v} V, Verilog {fn(st)}")
    check(f"{corner} function: every arc's input low, risen, fallen ({edges} states) vs Verilog", not bad,
          "; ".join(bad[:5]))
    vals = measured(res[("tie", corner, None, None)])
    for t, pin, _ in C.TIES:
        value = models[C.cell_name(f"{t}_1")][2]({})
        rail = vdd if value == 1 else 0.0
        msgs, ok = [], True
        for k, (il, bound) in enumerate(TIE_BOUNDS.items()):
            v = vals.get(f"v_{t}_{k}")
            d = None if v is None else abs(v - rail)
            ok &= d is not None and d <= bound
            msgs.append(f"{il * 1e6:g} uA: {1000 * d:.1f} mV (<= {1000 * bound:g})" if d is not None else f"{il} A: n/a")
        check(f"{corner} function: {t}_1 {pin} = {value} swing under load", ok, "; ".join(msgs))


def physical_check(corner, res):
    ext, ref = res[("physical", corner, None, None)], res[("decap_schematic", corner, None, None)]
    dext, dref = res[("diode", corner, None, None)], res[("diode_schematic", corner, None, None)]
    for r in (ext, ref, dext, dref):
        if isinstance(r, Exception):
            check(f"{corner} DC: physical cells", False, str(r))
            return
    # antenna diodes: the extracted cell against its hand schematic on the same bench
    for s in C.DIODES:
        for key, label, unit, scale in (("cap_pF", "pin capacitance (mean of 0 V and VDD)", "fF", 1e3),
                                        ("i_diode_A", "reverse current at VDD", "pA", 1e12)):
            v, v0 = dext[s][key] * scale, dref[s][key] * scale
            lo, hi = DIODE_RANGE[0] * v0, DIODE_RANGE[1] * v0
            check(f"{corner} DC: {s} {label}", v0 > 0 and lo <= v <= hi,
                  f"{v:.4g} {unit} extracted, schematic {v0:.4g} {unit}, range {lo:.4g} .. {hi:.4g} {unit}")
        check(f"{corner} DC: {s} reverse leakage below {DIODE_LEAK_MAX:g} A", 0 < dext[s]["i_diode_A"] <= DIODE_LEAK_MAX,
              f"{dext[s]['i_diode_A']:.3g} A")
    for s in C.PHYSICAL:
        i = ext[s]["i_vpwr_A"]
        check(f"{corner} DC: {s} no VPWR-VGND leakage path", abs(i) <= PHYS_LEAK_MAX,
              f"I(VPWR) = {i:.3g} A (bound {PHYS_LEAK_MAX:g} A)")
        if s.startswith("decap"):
            c, c0 = ext[s]["cap_pF"] * 1e3, ref[s]["cap_pF"] * 1e3
            lo, hi = DECAP_RANGE[0] * c0, DECAP_RANGE[1] * c0
            check(f"{corner} DC: {s} capacitance", lo <= c <= hi,
                  f"{c:.2f} fF extracted, schematic {c0:.2f} fF, range {lo:.2f} .. {hi:.2f} fF")


# ------------------------------------------------------------------------------------------------ 2 table
def lib_tables(text):
    """{cell: {arc id: {table name: (index_1, index_2, rows)}}} of the timing tables of a Liberty text."""
    out = {}
    for name, cell in LR.cells(text).items():
        for (aid, _), t in LR.arcs(cell).items():
            out.setdefault(name, {})[aid] = {k: t.table(k) for k in
                                             ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    return out


def pin_caps(text):
    """{cell: {input pin: {"capacitance", "rise_capacitance", "fall_capacitance"}}} (pF) of a Liberty text."""
    out = {}
    for name, cell in LR.cells(text).items():
        for p in cell.sub("pin"):
            if p.attrs.get("direction") == "input":
                out.setdefault(name, {})[p.name] = {k: float(v) for k, v in p.attrs.items() if k.endswith("capacitance")}
    return out


def bilinear(tab, x, y):
    i1, i2, v = tab
    i = max(0, min(len(i1) - 2, max(k for k in range(len(i1)) if i1[k] <= x)))
    j = max(0, min(len(i2) - 2, max(k for k in range(len(i2)) if i2[k] <= y)))
    tx = (x - i1[i]) / (i1[i + 1] - i1[i])
    ty = (y - i2[j]) / (i2[j + 1] - i2[j])
    return ((1 - tx) * (1 - ty) * v[i][j] + tx * (1 - ty) * v[i + 1][j] +
            (1 - tx) * ty * v[i][j + 1] + tx * ty * v[i + 1][j + 1])


def scale_table(text, cell, table, factor):
    """Copy of a Liberty text with every value of one cell's first table `table` (cell_rise, ...) times factor."""
    start = text.index(f'cell ("{cell}")')
    t = text.index(f"{table} (", start)
    v0 = text.index("values (", t)
    v1 = text.index(");", v0)
    scaled = re.sub(r"-?[0-9]+\.?[0-9]*(?:[eE][-+]?[0-9]+)?", lambda m: f"{float(m.group(0)) * factor:.6g}", text[v0 + 8:v1])
    return text[:v0 + 8] + scaled + text[v1:]


def scale_pin_cap(text, cell, factor):
    """Copy of a Liberty text with pin A's capacitance, rise_capacitance and fall_capacitance times factor."""
    start = text.index(f'cell ("{cell}")')
    p0 = text.index('pin ("A")', start)
    p1 = text.index("}", p0)
    body = re.sub(r"((?:rise_|fall_)?capacitance : )([0-9.eE+-]+)", lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.6g}",
                  text[p0:p1])
    return text[:p0] + body + text[p1:]


FAULTS = []
FAULT_CELL = "buf_8"
FAULT_RISE = 1.15         # cell_rise raised 15 %: must leave the 10 % band
FAULT_CAP = 1.10          # pin capacitance raised 10 %: must leave the 5 % band


def table_check(corner, text, res):
    tabs, caps = lib_tables(text), pin_caps(text)
    vdd = C.corner(corner)[2]
    todo = points(corner)
    sims = {}
    for s, aid, _, _ in todo:
        v = dict(measured(res[("arc", corner, s, aid)]))
        q = measured(res[("cap", corner, s, aid)])
        if "q_rise" in q:
            v["c_rise"] = -q["q_rise"] / vdd
        if "q_fall" in q:
            v["c_fall"] = q["q_fall"] / vdd
        sims[(s, aid)] = v
    worst = {"delay": 0, "cap": 0}
    for s, aid, (sl, ld), _ in todo:
        full, v = C.cell_name(s), sims[(s, aid)]
        tab = tabs.get(full, {}).get(aid)
        for e in ("rise", "fall"):
            d, t = v.get(f"d_{e}"), v.get(f"t_{e}")
            name = f"{corner} arc {s} {aid}->{C.cell_info(s)['out']} {e} at slew {sl:g} ns, load {ld * 1e3:g} fF"
            if d is None or t is None or tab is None:
                check(name, False, "measurement failed" if tab else "no such arc in the Liberty")
                continue
            td, tt = bilinear(tab[f"cell_{e}"], sl, ld), bilinear(tab[f"{e}_transition"], sl, ld)
            ed, et = abs(d * 1e9 - td) / abs(td), abs(t * 1e9 - tt) / abs(tt)
            worst["delay"] = max(worst["delay"], ed, et)
            check(name, ed <= INTERP_TOL and et <= INTERP_TOL,
                  f"delay sim {d * 1e12:.2f} ps vs table {td * 1e3:.2f} ps ({100 * ed:.1f} %), transition sim "
                  f"{t * 1e12:.2f} ps vs table {tt * 1e3:.2f} ps ({100 * et:.1f} %)")
    # per input pin: the mean of its arcs' benches (the Liberty's definition) against the Liberty's capacitance
    for s, pin in ((s, p) for s in dict.fromkeys(x for x, _, _, _ in todo) for p in C.cell_info(s)["inputs"]):
        full = C.cell_name(s)
        ids = [a["id"] for a in C.cell_info(s)["arcs"] if a["pin"] == pin]
        msgs, ok = [], True
        pc = caps.get(full, {}).get(pin, {})
        for e in ("rise", "fall"):
            cs, lc = [sims[(s, i)].get(f"c_{e}") for i in ids], pc.get(f"{e}_capacitance")
            if None in cs or lc is None:
                ok = False; msgs.append(f"{e}: {'no measurement' if None in cs else 'not in the Liberty'}"); continue
            c = sum(cs) / len(cs)
            err = abs(lc * 1e-12 - c) / c
            worst["cap"] = max(worst["cap"], err)
            ok &= err <= PINCAP_TOL
            msgs.append(f"{e} {lc * 1e3:.3f} fF vs sim {c * 1e15:.3f} fF ({100 * err:.1f} %)" +
                        (" (mean of " + ", ".join(f"{i} {x * 1e15:.3f}" for i, x in zip(ids, cs)) + ")"
                         if len(ids) > 1 else ""))
        mean, lr, lf = pc.get("capacitance"), pc.get("rise_capacitance"), pc.get("fall_capacitance")
        if mean is None or lr is None or lf is None or abs(mean - (lr + lf) / 2) > 1e-3 * mean:   # 4 significant digits
            ok = False; msgs.append(f"capacitance {mean} is not the mean of rise and fall")
        check(f"{corner} pin cap {s} {pin} within {100 * PINCAP_TOL:g} % of the extracted netlist", ok, "; ".join(msgs))
    print(f"{corner}: worst arc error {100 * worst['delay']:.1f} %, worst pin capacitance error {100 * worst['cap']:.1f} %",
          flush=True)
    # Fault controls on the buf_8 re-simulation: copies of the Liberty with cell_rise raised 15 % and with the
    # input capacitance raised 10 %.
    s = FAULT_CELL
    full, v = C.cell_name(s), sims[(s, "A")]
    sl, ld = next(pt for x, _, pt, _ in todo if x == s)
    td = bilinear(tabs[full]["A"]["cell_rise"], sl, ld)
    pristine = v.get("d_rise") is not None and abs(v["d_rise"] * 1e9 - td) / td <= INTERP_TOL
    bad = os.path.join(WORK, corner, "fault_cell_rise.lib")
    os.makedirs(os.path.dirname(bad), exist_ok=True)
    with open(bad, "w") as f:
        f.write(scale_table(text, full, "cell_rise", FAULT_RISE))
    hd = bilinear(lib_tables(open(bad).read())[full]["A"]["cell_rise"], sl, ld)
    ehd = abs(v.get("d_rise", 0) * 1e9 - hd) / hd
    caught = ehd > INTERP_TOL
    check(f"{corner} fault control: {s} cell_rise x{FAULT_RISE:g} in a copy is flagged", caught and pristine,
          f"table {hd * 1e3:.2f} ps vs sim {v.get('d_rise', 0) * 1e12:.2f} ps ({100 * ehd:.1f} %)")
    FAULTS.append(dict(fault=f"Liberty {s} cell_rise raised {100 * (FAULT_RISE - 1):.0f} % ({corner})",
                       check=f"re-simulation of every arc within {100 * INTERP_TOL:g} %", pristine_ok=pristine,
                       damaged_ok=not caught, detail=f"table {hd * 1e3:.2f} ps vs re-simulated {v.get('d_rise', 0) * 1e12:.2f} ps "
                                                    f"({100 * ehd:.1f} %)"))
    if corner == list(C.CORNERS)[0]:
        lr = caps[full]["A"]["rise_capacitance"]
        c = v.get("c_rise")
        pristine = c is not None and abs(lr * 1e-12 - c) / c <= PINCAP_TOL
        bad_caps = pin_caps(scale_pin_cap(text, full, FAULT_CAP))[full]["A"]
        err = abs(bad_caps["rise_capacitance"] * 1e-12 - (c or 0)) / (c or 1)
        caught = err > PINCAP_TOL
        check(f"{corner} fault control: {s} pin capacitance x{FAULT_CAP:g} in a copy is flagged", caught and pristine,
              f"{bad_caps['rise_capacitance'] * 1e3:.3f} fF vs sim {(c or 0) * 1e15:.3f} fF ({100 * err:.1f} %)")
        FAULTS.append(dict(fault=f"Liberty {s} pin A capacitance raised {100 * (FAULT_CAP - 1):.0f} % ({corner})",
                           check=f"pin capacitance within {100 * PINCAP_TOL:g} % of the extracted netlist",
                           pristine_ok=pristine, damaged_ok=not caught,
                           detail=f"{bad_caps['rise_capacitance'] * 1e3:.3f} fF vs re-simulated {(c or 0) * 1e15:.3f} fF"))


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


def models_check(corner, res, first):
    """Each trimmed model copy the corner's benches read gave the same results as the whole combined lib."""
    for (c, lib), k in first.items():
        if c != corner:
            continue
        a, b = res[k], res[("whole", c, lib, None)]
        # decks: the measurement lines as printed; physical benches: their results
        sa, sb = ((r[1] if r[2] == 0 else None) if isinstance(r, tuple) else
                  None if isinstance(r, Exception) else sorted(r.items()) for r in (a, b))
        same = sa is not None and sa == sb and len(sa) > 0
        check(f"{corner} models: {os.path.basename(lib)} = whole combined lib on the {k[0]} bench"
              + (f" of {k[2]} {k[3]}" if k[2] else ""), same,
              f"{len(sa)} identical results" if same else f"trimmed {sa or a} vs whole {sb or b}")


# ------------------------------------------------------------------------------------------------ 3 sta
def sta_check(corner):
    lib = os.path.join(C.LIB_DIR, f"{C.LIBNAME}__{corner}.lib")
    wd = os.path.join(WORK, corner, "sta")
    os.makedirs(wd, exist_ok=True)
    tcl = os.path.join(wd, "sta.tcl")
    with open(tcl, "w") as f:
        f.write(f"""read_liberty {lib}
read_verilog {STA_CHAIN}
link_design sta_chain
create_clock -name vclk -period 5
set_input_delay 0 -clock vclk [get_ports in]
set_output_delay 0 -clock vclk [get_ports {{out out2}}]
set_input_transition 0.05 [get_ports in]
set_load 0.02 [get_ports out]
set_load 0.005 [get_ports out2]
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
set_power_activity -input -activity 0.1
report_power
""")
    p = subprocess.run(["sta", "-no_init", "-exit", tcl], capture_output=True, text=True, cwd=wd)
    text = p.stdout + p.stderr
    with open(os.path.join(wd, "sta.log"), "w") as f:
        f.write(text)
    warn = [l for l in text.splitlines() if re.search(r"\b(warning|error)\b", l, re.I)]
    arr = [float(x) for x in re.findall(r"^\s*([0-9.]+)\s+data arrival time", text, re.M)]
    ok = p.returncode == 0 and not warn and len(arr) >= 2 and all(a > 0 for a in arr)
    check(f"{corner} sta: OpenSTA reads the Liberty without warnings and times sta_chain.v", ok,
          "; ".join(warn[:3]) or (f"arrivals {arr} ns" if ok else f"rc={p.returncode}, arrivals {arr}"))


def main():
    ap = ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", nargs="*", default=["tt", "ss"])
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--fault-json", help="append the fault-control rows as JSON lines (for the fault gate)")
    ap.add_argument("--lib-dir", default=C.LIB_DIR, help="the Liberty files to check (default views/lib)")
    ap.add_argument("--no-extract", action="store_true", help="reuse the netlists in build/char/")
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
    need_dir(C.CELLS_DIR)
    t0 = time.time()
    current = P.inputs(corners)
    errs = [] if a.no_extract else CH.do_extract()
    check(f"extraction of the {len(C.all_cells())} cells (C and RC netlists)", not errs, "; ".join(errs[:3]))
    for c in corners:
        provenance_check(c, texts[c], current[c])
        coverage_check(c, texts[c], current[c])
    if not errs:
        res, first = simulate(corners, a.jobs)
        for c in corners:
            function_check(c, res)
            physical_check(c, res)
            table_check(c, texts[c], res)
            models_check(c, res, first)
            sta_check(c)
    if a.fault_json:
        with open(a.fault_json, "a") as f:
            for row in FAULTS:
                f.write(json.dumps({k: v for k, v in row.items() if k != "corner"}) + "\n")
    n_pass = sum(results)
    print(f"test_liberty: {time.time() - t0:.1f} s")
    print(f"{n_pass} passed, {len(results) - n_pass} failed")
    return 0 if n_pass == len(results) else 1


if __name__ == "__main__":
    guard(main)
