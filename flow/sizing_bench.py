#!/usr/bin/env python3
"""Sizing bench for the ifpac_12t driver cells (inv, buf, clkinv, clkbuf), the logic gates (nand2, nor2, and2,
clkmux2) and the tie cells.

Every driver cell is measured against these benches (tt, 25 C, 1.8 V, combined sky130.lib.spice):
  kit    sky130_fd_sc_hd__<name>_<N> from the kit's sky130_fd_sc_hd.spice (past the kit's largest drive, its
         largest cell: clkbuf_20/24 against clkbuf_16, Rd divided by N / 16),
  ours   cells/ifpac_12t__<name>_<N>.spice exactly as written (one device line per transistor, total W),
  fing   the same schematic with every device split into its intended fingers (nf = the least count that
         fits the template maxima, W/nf on the 0.005 um grid) -- what the layout and its extraction will be,
  svt / svtf  for an hvt variant (<family>h_<N>), its standard-Vt cell as written and fingered;
the middle-load copy of each has its own sources (pin capacitance, internal energy).  A logic gate has one bench
per arc (charlib's cell_info: per input and sense, that input switches, the others sit at the values that make the
output follow it) against the kit's gate of the same drive (kit_ref: clkmux2 beside the kit's mux2), as written and
fingered alike.  Each bench is simulated
once (the kit cell of inv_4 and invh_4 is one bench), all of them in a few transients (DECK_SIZE), one ngspice
process each, so that the model load is paid a few times, not once per cell.
Two more processes (tt and ss_125C_1v62) take the DC leakage of every driver and gate (fingered) and kit cell
in every input state.
Each is driven by an ideal 50 ps (0-100 %) ramp and loaded by 10/20/40 fF x N. The output resistances are
the least-squares slope of the 50 % delay against the load:  Rdl from the falling output, Rdh from the
rising output (Rd = d t50 / d C, in ohm; the RC-step 50 % delay is 0.69 R C, so this is ~0.69x a "switch
resistance").  The tpLH / tpHL at the middle load (20 fF x N) give the rise/fall balance of the clk cells.

Pass criteria (exit 1 otherwise):
  * ours AND fing: Rdh <= kit Rdh and Rdl <= kit Rdl (no tolerance; a gate on every arc); hvt variants: Rdl <= kit Rdl and Rdh
    within HVT_RDH_TOL (5 %) of their standard-Vt cell's (ours against svt, fing against svtf);
  * hvt variants: leakage <= HVT_LEAK_MAX (2) x the kit cell's in both input states at tt and ss;
  * clk cells, ours AND fing: |tpLH - tpHL| / min(tpLH, tpHL) <= CLK_BALANCE (10 %) (the gates' imbalance, the
    clock mux's included, is reported per arc, not bounded);
  * every device: total W on the 0.005 um grid and splittable into nf fingers of 0.42..max um on the grid;
  * tiehi / tielo: DC output within TIE_SWING_MAX of the rail under a resistive load to the other rail that
    draws 1 uA / 10 uA at full swing (1.8 Mohm / 180 kohm), measured after a 0 -> 1.8 V supply ramp
    (the feedback tie must start up by itself with the load attached).
  * decaps: small-signal capacitance at least the kit cell's.

--fault-json FILE: every limit above gets controls just past it on each side it bounds (must be flagged) and just
inside (must pass), judged by the same code on this run's own measurements moved to that point (limit_controls);
their fault-table rows go to FILE, and a control not caught fails the run.

Usage:  python3 flow/sizing_bench.py [--jobs N] [--schematics DIR] [--scratch DIR] [--fault-json FILE] [cell ...]
Writes  build/sizing_bench/ (decks, logs), reports/sizing.json, reports/sizing.md, reports/hvt.md.
"""
import copy
import itertools
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from charlib.common import CORNERS as LIB_CORNERS, DRIVERS, GATE_CELLS, cell_info, family, kit_ref  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
LIB = os.path.join(PDK, "libs.tech/combined/sky130.lib.spice")
SPINIT = os.path.join(PDK, "libs.tech/combined/spinit")
KIT_SPICE = os.path.join(PDK, "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
CELLS = os.path.join(ROOT, "cells")
SCRATCH = os.path.join(ROOT, "build", "sizing_bench")
REPORTS = os.path.join(ROOT, "reports")
sys.path.insert(0, os.path.join(ROOT, "flow"))
from inputs import ArgumentParser, cell_names, guard, read_rules, read_template  # noqa: E402
from faultrows import write_rows  # noqa: E402

LIBNAME = "ifpac_12t"
CORNER, TEMP, VDD = "tt", 25, 1.8   # --corner / --temp / --vdd change them (exploration only)
SLEW = 50e-12               # input ramp 0-100 %
LOADS_PER_DRIVE = (10e-15, 20e-15, 40e-15)
BAL_LOAD_INDEX = 1          # 20 fF x N for the balance
CLK_BALANCE = 0.10
GRID = read_template(os.path.join(ROOT, "tech", "ifpac_12t.template"))["grid"]
WMIN = read_rules(os.path.join(ROOT, "tech", "sky130_12t.rules"), GRID)["difftap.2"]   # least finger width
# per finger: the template's room for each row; hvt pfets also leave hvtp's enclosure and half its spacing
# below the top edge (0.095 um less than standard-Vt ones)
WMAX = {"nfet": 1.28, "pfet": 1.64, "pfet_hvt": 1.545}
TIE_LOADS = (1e-6, 10e-6)
TIE_SWING_MAX = {"noload": 0.001, "1uA": 0.02, "10uA": 0.15}   # V from the rail, per DC load

HVT_RDH_TOL = 0.05          # hvt variant: Rdh within 5 % of its standard-Vt cell's
HVT_LEAK_MAX = 2.0          # hvt variant: leakage within 2 x the kit cell's, each input state, tt and ss
LEAK_CORNERS = ("tt_025C_1v80", "ss_125C_1v62")
TIES = ("tiehi_1", "tielo_1")
DECK_SIZE = 100             # device instances per transient deck: few model loads (one per ngspice process),
                            # yet small decks (ngspice's time per device grows with the deck)


# ----------------------------------------------------------------------------------------------- netlists
def read_subckt(path, name):
    """Return (pins, devices) of .subckt NAME in PATH; devices = list of dict(name, d, g, s, b, model, w, l, extra)."""
    lines = []
    with open(path) as f:
        for raw in f:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    pins, devs, inside = None, [], False
    for line in lines:
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt" and tok[1] == name:
            pins, inside = tok[2:], True
            continue
        if inside and tok[0].lower() == ".ends":
            break
        if inside and tok[0][0] in "Xx" and len(tok) >= 6:
            params = dict(p.lower().split("=", 1) for p in tok[6:] if "=" in p)
            devs.append(dict(name=tok[0], d=tok[1], g=tok[2], s=tok[3], b=tok[4], model=tok[5],
                             w=to_um(params.get("w")), l=to_um(params.get("l")),
                             extra={k: v for k, v in params.items() if k not in ("w", "l")}))
    if pins is None:
        raise SystemExit(f"sizing_bench: .subckt {name} not found in {path}")
    return pins, devs


def to_um(v):
    if v is None:
        return None
    v = v.strip().lower()
    if v.endswith("u"):
        return float(v[:-1])          # kit style: 650000u with scale 1e-6 -> um
    return float(v)


def kit_um(w):
    """The kit netlist gives w=650000u; with the hsa scale that is 0.65 um."""
    return w / 1e6 if w > 1000 else w


def dev_kind(model):
    return "pfet" if "pfet" in model else "nfet"


def wmax(model):
    return WMAX["pfet_hvt" if model.endswith("_hvt") else dev_kind(model)]


def stage_fingers(devs):
    """Finger count per device as the generator splits them: its stages pair the devices as it does (a device
    joins the first stage on its gate net and length without one of its kind: an n and a p on the same gate
    columns), and a stage's devices take one common count, the least that splits every width evenly on the grid
    into fingers of WMIN..WMAX.  Returns {device name: (nf, wf)}; raises ValueError if none."""
    stages = []
    for d in devs:
        if abs(d["w"] / GRID - round(d["w"] / GRID)) > 1e-6:
            raise ValueError(f"{d['name']}: W={d['w']} is not on the {GRID} um grid")
        st = next((st for st in stages if st[0] == (d["g"], d["l"]) and
                   all(dev_kind(x["model"]) != dev_kind(d["model"]) for x in st[1])), None)
        if st is None:
            st = ((d["g"], d["l"]), [])
            stages.append(st)
        st[1].append(d)
    out = {}
    for (gate, _), ds in stages:
        for nf in range(1, 65):
            steps = [round(d["w"] / GRID) for d in ds]
            if all(st % nf == 0 and WMIN - 1e-9 <= st // nf * GRID <= wmax(d["model"]) + 1e-9
                   for st, d in zip(steps, ds)):
                for st, d in zip(steps, ds):
                    out[d["name"]] = (nf, round(st // nf * GRID, 4))
                break
        else:
            raise ValueError(f"gate {gate}: widths {[d['w'] for d in ds]} share no even finger split of "
                             f"{WMIN}..{WMAX} um on the grid")
    return out


def group_widths(devs, wconv=lambda w: w):
    """Total W per (kind, gate net, output net): a compact sizing summary."""
    out = {}
    for d in devs:
        kind = dev_kind(d["model"])
        rail = {"VPWR", "VGND"}
        outnet = d["d"] if d["d"] not in rail else d["s"]
        key = f"{kind[0]}:{d['g']}->{outnet}"
        out[key] = round(out.get(key, 0.0) + wconv(d["w"]), 4)
    return out


def stage_summary(devs, wconv, inp="A"):
    """Stage 1 / output stage n and p total widths (buffers have an internal net)."""
    s = {}
    for d in devs:
        kind = dev_kind(d["model"])[0]
        stage = "in" if d["g"] == inp else "mid"
        s[f"{stage}_{kind}"] = round(s.get(f"{stage}_{kind}", 0.0) + wconv(d["w"]), 4)
    return s


# ----------------------------------------------------------------------------------------------- decks
def fingered(devs):
    """(the split of every device, the devices as one per finger: name_i, W/nf)."""
    split, out = [], []
    per = stage_fingers(devs)
    for d in devs:
        nf, wf = per[d["name"]]
        split.append(dict(dev=d["name"], kind=dev_kind(d["model"]), w=d["w"], l=d["l"], nf=nf, wf=wf))
        out += [dict(d, name=f"{d['name']}_{i}", w=wf) for i in range(nf)]
    return split, out


def write_fingered(cell, pins, devs, path):
    split, fingers = fingered(devs)
    lines = [f".subckt {cell}__fing {' '.join(pins)}"]
    lines += [f"{d['name']} {d['d']} {d['g']} {d['s']} {d['b']} {d['model']} w={d['w']} l={d['l']}" for d in fingers]
    lines.append(".ends")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return split


def write_parallel(name, pins, devs, path, um=lambda x: x):
    """.subckt NAME with the devices that are one transistor in parallel (same gate, bulk, model, W, L and
    drain / source in either order: fingers, or the kit's repeated devices) as one instance with m = their
    count: the same circuit, whose device ngspice evaluates once instead of m times.  Returns the instance
    count.  um converts W and L to um (the kit netlist's 650000u)."""
    groups = {}
    for d in devs:
        key = (d["g"], frozenset((d["d"], d["s"])), d["b"], d["model"], d["w"], d["l"], tuple(sorted(d["extra"].items())))
        groups.setdefault(key, []).append(d)
    lines = [f".subckt {name} {' '.join(pins)}"]
    for ds in groups.values():
        d = ds[0]
        m = len(ds) * int(float(d["extra"].get("m", 1)))
        extra = "".join(f" {k}={v}" for k, v in d["extra"].items() if k != "m")
        lines.append(f"{d['name']} {d['d']} {d['g']} {d['s']} {d['b']} {d['model']} w={um(d['w'])} l={um(d['l'])}{extra} m={m}")
    lines.append(".ends")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return len(groups)


def inst(name, subckt, pins, conn):
    return f"{name} {' '.join(conn[p] for p in pins)} {subckt}"


def driver_units(kind, n, fdir):
    """The benches a driver cell's checks read: the kit cell (or, past its largest drive, its largest cell), ours
    as written, ours fingered, and for an hvt cell its standard-Vt cell as written and fingered, each at drive N.
    A bench is keyed (subckt, N): the kit cell shared by a standard-Vt cell and its hvt variant, and the
    standard-Vt cell an hvt cell is held against, are simulated once.  Returns (info, {variant: unit})."""
    cell = f"{LIBNAME}__{kind}_{n}"
    kshort, scale = kit_ref(kind, n)
    kit = f"sky130_fd_sc_hd__{kshort}"
    fam, hvt = family(kind)
    out = "Y" if fam in ("inv", "clkinv") else "X"

    def unit(sub, path, pins, size):
        return dict(key=(sub, n), sub=sub, path=path, pins=pins, out=out, n=n, size=size, inp="A", side={},
                    inverting=out == "Y")

    def parallel(sub, pins, devs, um=lambda x: x):
        path = os.path.join(fdir, sub + ".spice")
        return unit(sub, path, pins, write_parallel(sub, pins, devs, path, um))

    ours_path = os.path.join(CELLS, cell + ".spice")
    pins, devs = read_subckt(ours_path, cell)
    kpins, kdevs = read_subckt(KIT_SPICE, kit)
    split, fingers = fingered(devs)
    units = {"kit": parallel(kit + "__par", kpins, kdevs, kit_um), "ours": unit(cell, ours_path, pins, len(devs)),
             "fing": parallel(cell + "__fing", pins, fingers)}
    if hvt:
        svt = f"{LIBNAME}__{fam}_{n}"
        svt_path = os.path.join(CELLS, svt + ".spice")
        spins, sdevs = read_subckt(svt_path, svt)
        units.update(svt=unit(svt, svt_path, spins, len(sdevs)), svtf=parallel(svt + "__fing", spins, fingered(sdevs)[1]))
    info = dict(cell=cell, kit_cell=kit, kit_scale=scale, kind=kind, family=fam, hvt=hvt, drive=n,
                loads_fF=[round(c * n * 1e15, 3) for c in LOADS_PER_DRIVE], variants=list(units),
                ours_devices=[dict(name=d["name"], kind=dev_kind(d["model"]), g=d["g"], w=d["w"], l=d["l"]) for d in devs],
                fingers=split,
                ours_w=stage_summary(devs, lambda w: w), kit_w=stage_summary(kdevs, kit_um),
                kit_models=sorted({d["model"] for d in kdevs}), ours_models=sorted({d["model"] for d in devs}))
    return info, units


def gate_widths(devs, inputs, um=lambda x: x):
    """Total W per device kind and gate net, the kit's fingers summed: {"n A": 0.7, ..., "p inner": 1.6} (inner: the
    gate net of a second stage, whatever its name), n before p, inputs before the inner stage."""
    out = {}
    for d in devs:
        key = (dev_kind(d["model"])[0], d["g"] not in inputs, d["g"] if d["g"] in inputs else "inner")
        out[key] = round(out.get(key, 0.0) + um(d["w"]), 4)
    return {f"{k} {g}": w for (k, _, g), w in sorted(out.items())}


def gate_units(kind, n, fdir):
    """The benches of a logic gate: per arc (charlib's cell_info: one per input and sense, that input switches, the
    others at the values that make the output follow it) the kit's gate of the same drive, ours as written and
    ours fingered.  A bench is keyed (subckt, N, arc id).  Returns (info, {(variant, arc id): unit})."""
    cell = f"{LIBNAME}__{kind}_{n}"
    kit = f"sky130_fd_sc_hd__{kit_ref(kind, n)[0]}"
    ci = cell_info(f"{kind}_{n}")

    def unit(sub, path, pins, size, arc):
        return dict(key=(sub, n, arc["id"]), sub=sub, path=path, pins=pins, out=ci["out"], n=n, size=size,
                    inp=arc["pin"], side=arc["side"], inverting=arc["inverting"])

    ours_path = os.path.join(CELLS, cell + ".spice")
    pins, devs = read_subckt(ours_path, cell)
    kpins, kdevs = read_subckt(KIT_SPICE, kit)
    split, fingers = fingered(devs)
    kpath, fpath = os.path.join(fdir, kit + "__par.spice"), os.path.join(fdir, cell + "__fing.spice")
    ksize, fsize = write_parallel(kit + "__par", kpins, kdevs, kpath, kit_um), write_parallel(cell + "__fing", pins, fingers, fpath)
    units = {}
    for arc in ci["arcs"]:
        units[("kit", arc["id"])] = unit(kit + "__par", kpath, kpins, ksize, arc)
        units[("ours", arc["id"])] = unit(cell, ours_path, pins, len(devs), arc)
        units[("fing", arc["id"])] = unit(cell + "__fing", fpath, pins, fsize, arc)
    info = dict(cell=cell, kit_cell=kit, kit_scale=1.0, kind=kind, family=kind, hvt=False, gate=True, drive=n,
                inputs=list(ci["inputs"]), arcs=[dict(id=a["id"], pin=a["pin"], side=a["side"], inverting=a["inverting"])
                                                 for a in ci["arcs"]],
                loads_fF=[round(c * n * 1e15, 3) for c in LOADS_PER_DRIVE], variants=["kit", "ours", "fing"],
                fingers=split, ours_w=gate_widths(devs, ci["inputs"]), kit_w=gate_widths(kdevs, ci["inputs"], kit_um),
                kit_models=sorted({d["model"] for d in kdevs}), ours_models=sorted({d["model"] for d in devs}))
    return info, units


def tran_deck(units, wd):
    """One transient for many benches: each unit on 10/20/40 fF x N.  The 20 fF x N copy (the probe) has its own
    input and supply sources, the others share one ideal pair: its input charge gives the pin capacitance, its
    supply energy per cycle the internal energy.  The benches share only ideal sources and the time step stays
    at its 1 ps maximum throughout, so a unit's waveforms are those of its own bench: which units share a deck
    moves a number only within ngspice's Newton tolerance (the last digit in reports/sizing.json at most)."""
    t1, t2, tstop = 0.2e-9, 2.2e-9, 4.2e-9
    pwl = f"pwl(0 0 {t1} 0 {t1 + SLEW} {VDD} {t2} {VDD} {t2 + SLEW} 0)"
    L = [f"* sizing bench: {', '.join(u['sub'] for u in units)}", f'.lib "{LIB}" {CORNER}'] + \
        [f'.include "{p}"' for p in dict.fromkeys(u["path"] for u in units)] + \
        [f".temp {TEMP}", f"Vdd vpwr 0 {VDD}", f"Vin a 0 {pwl}"]
    meas = []
    for j, u in enumerate(units):
        var, sub, p, out = f"u{j}", u["sub"], u["pins"], u["out"]
        inverting = u["inverting"]
        for i, c in enumerate(c * u["n"] for c in LOADS_PER_DRIVE):
            node, inp, vdd = f"o_{var}_{i}", "a", "vpwr"
            if i == BAL_LOAD_INDEX:
                inp, vdd = f"a_{var}", f"p_{var}"
                L.append(f"Vin_{var} {inp} 0 {pwl}")
                L.append(f"Vdd_{var} {vdd} 0 {VDD}")
                meas.append(f".measure tran qinr_{var} integ i(vin_{var}) from=0 to={t2}")
                meas.append(f".measure tran qinf_{var} integ i(vin_{var}) from={t2} to={tstop}")
                meas.append(f".measure tran qdd_{var} integ i(vdd_{var}) from=0 to={tstop}")
            # side inputs on the shared ideal rails: the probe's own sources see only the switching pin
            conn = {u["inp"]: inp, out: node, "VGND": "0", "VNB": "0", "VPB": vdd, "VPWR": vdd,
                    **{q: "vpwr" if v else "0" for q, v in u["side"].items()}}
            L.append(inst(f"X{var}_{i}", sub, p, conn))
            L.append(f"C{var}_{i} {node} 0 {c:.4e}")
            # input rise -> output fall (inverting) or rise (buffer); input fall -> the other edge
            ein, eout = ("rise", "fall") if inverting else ("rise", "rise")
            meas.append(f".measure tran {'tphl' if inverting else 'tplh'}_{var}_{i} trig v({inp}) val={VDD/2} {ein}=1 "
                        f"targ v({node}) val={VDD/2} {eout}=1")
            ein, eout = ("fall", "rise") if inverting else ("fall", "fall")
            meas.append(f".measure tran {'tplh' if inverting else 'tphl'}_{var}_{i} trig v({inp}) val={VDD/2} {ein}=1 "
                        f"targ v({node}) val={VDD/2} {eout}=1")
    L.append(f".tran 1p {tstop}")
    L += meas
    L.append(".end")
    with open(os.path.join(wd, "bench.sp"), "w") as f:
        f.write("\n".join(l for l in L if l) + "\n")


def tie_deck():
    """Per tie cell: (a) no load; (b) a DC current load of 1 uA / 10 uA switched on (1 ns ramp) at 3 ns, after the
    0 -> 1.8 V supply ramp (0..1 ns) -- the swing we state; (c) start-up check: a resistive load to the other
    rail, drawing 1 uA / 10 uA at full swing, attached from t = 0 (the feedback tie must start by itself).
    Returns (netlist lines, control lines)."""
    L = [f"Vdd vpwr 0 pwl(0 0 1n {VDD})"]
    meas = []
    for t in TIES:
        cell = f"{LIBNAME}__{t}"
        path = os.path.join(CELLS, cell + ".spice")
        L.append(f'.include "{path}"')
        pins, _ = read_subckt(path, cell)
        out = "HI" if t.startswith("tiehi") else "LO"
        hi = out == "HI"

        def x(tag):
            node = f"{out.lower()}_{tag}"
            conn = {out: node, "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
            L.append(inst(f"X{t}_{tag}", cell, pins, conn))
            meas.append(f".measure tran v_{t}_{tag} find v({node}) at=9.5n")
            return node

        x("noload")
        for il in TIE_LOADS:
            tag = f"{il * 1e6:g}uA"
            node = x(tag)
            # SPICE: I n+ n- flows from n+ through the source to n-: HI sinks to ground, LO is fed from VDD.
            L.append(f"I{t}_{tag} {node + ' 0' if hi else 'vpwr ' + node} pwl(0 0 3n 0 4n {il:.3e})")
            node = x(f"start{tag}")
            r = VDD / il
            L.append(f"R{t}_{tag} {node + ' 0' if hi else 'vpwr ' + node} {r:.4e}")
    return L + meas, ["tran 10p 10n"]


DECAPS = ("decap_4", "decap_8")


def decap_deck():
    """Small-signal capacitance VPWR-VGND (VPB=VPWR, VNB=VGND) at 1.8 V DC, 1 MHz: ours and the kit's.
    Returns (netlist lines, control lines)."""
    L = [f'.include "{KIT_SPICE}"']
    ctl = ["ac lin 1 1e6 1e6"]
    for d in DECAPS:
        for var, cell, path in (("ours", f"{LIBNAME}__{d}", os.path.join(CELLS, f"{LIBNAME}__{d}.spice")),
                                ("kit", f"sky130_fd_sc_hd__{d}", KIT_SPICE)):
            if var == "ours":
                L.append(f'.include "{path}"')
            pins, _ = read_subckt(path, cell)
            node = f"n_{var}_{d}"
            L.append(f"V{var}_{d} {node} 0 dc {VDD} ac 1")
            L.append(inst(f"X{var}_{d}", cell, pins, {"VPWR": node, "VPB": node, "VGND": "0", "VNB": "0"}))
            ctl.append(f"let c_{var}_{d} = -imag(v{var}_{d}#branch)/(2*pi*1e6)")
            ctl.append(f"echo c_{var}_{d} = $&c_{var}_{d}")
    return L, ctl


def run_ties_decaps(do_ties, do_decaps):
    """The tie and decap benches (both tt) in one ngspice process, which pays the model load once: the decaps'
    ac, then the ties' transient (each circuit idle in the other's analysis).  Returns (ties, decaps, the run:
    (measured values, seconds, ngspice status, folder), which the limit controls judge again when moved)."""
    wd = os.path.join(SCRATCH, "tie_decap")
    os.makedirs(wd, exist_ok=True)
    L, ctl = ["* tie cells DC swing under load; decap capacitance", f'.lib "{LIB}" {CORNER}', f".temp {TEMP}"], []
    for lines, c in ([decap_deck()] if do_decaps else []) + ([tie_deck()] if do_ties else []):
        L += lines
        ctl += c
    with open(os.path.join(wd, "bench.sp"), "w") as f:
        f.write("\n".join(L + [".control"] + ctl + [".endc", ".end"]) + "\n")
    vals, dt, rc = run_ngspice(wd)
    return (tie_results(vals, dt, rc, wd) if do_ties else {"errors": []}), \
        (decap_results(vals, dt, rc, wd) if do_decaps else {"errors": []}), (vals, dt, rc, wd)


def decap_results(vals, dt, rc, wd):
    out = {"runtime_s": round(dt, 2), "errors": []}
    for d in DECAPS:
        r = {v: vals.get(f"c_{v}_{d}") for v in ("ours", "kit")}
        if None in r.values():
            out["errors"].append(f"{d}: capacitance measurement failed (rc={rc}, see {wd}/bench.log)")
            continue
        r = {k: round(v * 1e15, 2) for k, v in r.items()}
        if r["ours"] < r["kit"]:
            out["errors"].append(f"{d}: {r['ours']} fF < kit {r['kit']} fF")
        out[d] = r
    return out


def ngspice(wd):
    """Run wd/bench.sp; (stdout, seconds, rc), the output kept in wd/bench.log."""
    with open(SPINIT) as f, open(os.path.join(wd, ".spiceinit"), "w") as g:
        # ngspice runs BSIM4 on 2 OpenMP threads by default, whatever OMP_NUM_THREADS says: the same numbers
        # at more CPU time (the threads hand over at every device load), and processes already run in parallel
        g.write(f.read() + "set num_threads=1\n")
    env = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="PASSIVE", GOMP_SPINCOUNT="0")
    t0 = time.time()
    p = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=wd, env=env, capture_output=True, text=True)
    with open(os.path.join(wd, "bench.log"), "w") as f:
        f.write(p.stdout + "\n---- stderr ----\n" + p.stderr)
    return p.stdout, time.time() - t0, p.returncode


def run_ngspice(wd):
    out, dt, rc = ngspice(wd)
    vals = {}
    for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", out, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    for m in re.finditer(r"^(\w+)\s*=\s*failed", out, re.M):
        vals[m.group(1).lower()] = None
    return vals, dt, rc


def slope(xs, ys):
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    return sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs)


def split_units(units):
    """The units in decks of about DECK_SIZE device instances (largest unit first to the smallest deck): the
    split follows from the units alone, so the decks, and with them every number, are the same at any --jobs."""
    decks = [[] for _ in range(math.ceil(sum(u["size"] for u in units) / DECK_SIZE))]
    size = [0] * len(decks)
    for u in sorted(units, key=lambda u: -u["size"]):
        i = size.index(min(size))
        decks[i].append(u)
        size[i] += u["size"]
    return decks


def run_tran(units, wd):
    """Simulate the units in one deck; {unit key: ({measure name without the unit: value}, rc, log path)}."""
    os.makedirs(wd, exist_ok=True)
    tran_deck(units, wd)
    vals, _, rc = run_ngspice(wd)
    out = {}
    for j, u in enumerate(units):
        tag = f"_u{j}"
        got = {k.replace(tag, "", 1): v for k, v in vals.items() if k.endswith(tag) or tag + "_" in k}
        out[u["key"]] = (got, rc, os.path.join(wd, "bench.log"))
    return out


def bench_numbers(res, sim, what):
    """Rdh / Rdl (slopes of the 50 % delays against the load), the delays, the imbalance at the middle load, the
    pin capacitance and internal energy of one bench's run; a failed measurement goes into res["errors"]."""
    vals, rc, log = sim
    loads = [c * 1e-15 for c in res["loads_fF"]]
    cbal = loads[BAL_LOAD_INDEX]
    r = {}
    for edge in ("tplh", "tphl"):
        ys = [vals.get(f"{edge}_{i}") for i in range(len(loads))]
        if rc != 0 or any(y is None for y in ys):
            res["errors"].append(f"{what}: {edge} measurement failed (ngspice rc={rc}, see {log})")
            continue
        r[edge + "_ps"] = [round(y * 1e12, 2) for y in ys]
        r["Rdh" if edge == "tplh" else "Rdl"] = round(slope(loads, ys), 1)
    if "tplh_ps" in r and "tphl_ps" in r:
        a, b = r["tplh_ps"][BAL_LOAD_INDEX], r["tphl_ps"][BAL_LOAD_INDEX]
        r["imbalance"] = round(abs(a - b) / min(a, b), 4)
    q = [vals.get(m) for m in ("qinr", "qinf", "qdd")]
    if rc != 0 or None in q:
        res["errors"].append(f"{what}: probe measurement failed (see {log})")
    else:
        # the source current flows out of its + node as negative i(): charge into the pin is -q
        r["cin_fF"] = round((-q[0] + q[1]) / 2 / VDD * 1e15, 3)
        r["energy_fJ"] = round((-q[2] * VDD - cbal * VDD ** 2) / 2 * 1e15, 2)
    return r


def gate_result(res, units, sims):
    """Per arc, the numbers of the kit's gate, ours and ours fingered; pass: ours and fingered Rdh and Rdl each at
    most the kit's on every arc (no tolerance)."""
    for arc in res["arcs"]:
        for var in res["variants"]:
            arc[var] = bench_numbers(res, sims[units[(var, arc["id"])]["key"]], f"{var} {arc['id']}")
    if res["errors"]:
        return res
    for arc in res["arcs"]:
        arc["errors"] = [f"{var} {arc['id']}: {R} {arc[var][R]:.0f} ohm > {arc['kit'][R]:.0f} ohm (kit)"
                         for var in ("ours", "fing") for R in ("Rdh", "Rdl") if arc[var][R] > arc["kit"][R]]
        res["errors"] += arc["errors"]
    return res


def driver_result(res, units, sims):
    """The Rd, balance, pin capacitance and energy of every variant of a driver cell from its units' runs;
    the pass criteria add to res["errors"]."""
    for var in res["variants"]:
        res[var] = bench_numbers(res, sims[units[var]["key"]], var)
    if not res["errors"]:
        kit = {R: res["kit"][R] / res["kit_scale"] for R in ("Rdh", "Rdl")}
        res["kit_scaled"] = {R: round(v, 1) for R, v in kit.items()}
        for var, ref in (("ours", "svt"), ("fing", "svtf")):
            checks = [("Rdl", kit["Rdl"], "kit")] + ([] if res["hvt"] else [("Rdh", kit["Rdh"], "kit")])
            for R, bound, what in checks:
                if res[var][R] > bound:
                    res["errors"].append(f"{var}: {R} {res[var][R]:.0f} ohm > {bound:.0f} ohm ({what})")
            if res["hvt"] and abs(res[var]["Rdh"] / res[ref]["Rdh"] - 1) > HVT_RDH_TOL:
                res["errors"].append(f"{var}: Rdh {res[var]['Rdh']:.0f} ohm is not within {100 * HVT_RDH_TOL:g} % "
                                     f"of the standard-Vt cell's {res[ref]['Rdh']:.0f} ohm")
            if res["family"].startswith("clk") and res[var]["imbalance"] > CLK_BALANCE:
                res["errors"].append(f"{var}: rise/fall imbalance {100 * res[var]['imbalance']:.1f} % > "
                                     f"{100 * CLK_BALANCE:.0f} %")
    return res


def input_states(cell):
    """Every input state of a timed cell, ours or the kit's: [(key "A0B1", {pin: 0/1})]; a driver's are A0, A1;
    with pin names of more than a letter the key spells each out ("A0=0,A1=1,S=0")."""
    inputs = cell_info(cell.split("__", 1)[1])["inputs"]
    sep, eq = ("", "") if all(len(p) == 1 for p in inputs) else (",", "=")
    return [(sep.join(f"{p}{eq}{v}" for p, v in zip(inputs, vals)), dict(zip(inputs, vals)))
            for vals in itertools.product((0, 1), repeat=len(inputs))]


def leakage_deck(corner, cells, wd):
    """DC supply current of every driver and gate (ours fingered, as the layout is) and of the kit cells, in every
    input state: each instance has its own VPWR source (VPB = VPWR); gmin 1e-15 S as the characterisation."""
    proc, temp, vdd = LIB_CORNERS[corner]
    subs = {}
    for c in cells:
        if c.startswith("sky130_fd_sc_hd__"):
            subs[c] = (KIT_SPICE, c, read_subckt(KIT_SPICE, c)[0])
            continue
        pins, devs = read_subckt(os.path.join(CELLS, c + ".spice"), c)
        path = os.path.join(wd, c + "__fing.spice")
        try:
            write_fingered(c, pins, devs, path)
        except ValueError:
            continue                  # no finger split: the cell's own bench reports it
        subs[c] = (path, c + "__fing", pins)
    L = [f"* leakage {corner}", f'.lib "{LIB}" {proc}'] + [f'.include "{p}"' for p in sorted({p for p, _, _ in subs.values()})]
    L += [f".temp {temp:g}", f"Vhi hi 0 {vdd:g}"]
    ctl = [".control", "set noaskquit", "option gmin=1e-15 abstol=1e-16", "op"]
    for k, (c, (_, sub, pins)) in enumerate(subs.items()):
        for a, (state, vals) in enumerate(input_states(c)):
            src = f"V{k}_{a}"
            conn = {"Y": f"y{k}_{a}", "X": f"y{k}_{a}", "VGND": "0", "VNB": "0", "VPB": f"p{k}_{a}", "VPWR": f"p{k}_{a}",
                    **{q: "hi" if v else "0" for q, v in vals.items()}}
            L.append(f"{src} p{k}_{a} 0 {vdd:g}")
            L.append(inst(f"X{k}_{a}", sub, pins, conn))
            ctl.append(f'echo "LEAK {c} {state} $&i({src.lower()})"')
    ctl += ["quit", ".endc"]
    with open(os.path.join(wd, "bench.sp"), "w") as f:
        f.write("\n".join(L + ctl + [".end"]) + "\n")
    return vdd


def run_leakage(corner, cells):
    """{cell: {state: nW}} at the corner, states as input_states ("A0", "A1"; "A0B0" ...) (one ngspice process)."""
    wd = os.path.join(SCRATCH, "leak_" + corner)
    os.makedirs(wd, exist_ok=True)
    vdd = leakage_deck(corner, cells, wd)
    stdout, _, rc = ngspice(wd)
    out = {}
    for m in re.finditer(r"^LEAK\s+(\S+)\s+(\S+)\s+(\S+)$", stdout, re.M):
        out.setdefault(m.group(1), {})[m.group(2)] = -float(m.group(3)) * vdd * 1e9
    missing = [c for c in cells if len(out.get(c, {})) != len(input_states(c))]
    errors = [f"leakage {corner}: rc={rc}, missing {missing[:4]} (see {wd}/bench.log)"] if rc or missing else []
    return out, errors


def check_leakage(results, leak):
    """hvt cells: leakage within HVT_LEAK_MAX x the kit cell's (x the drive scale), each state and corner;
    a failure goes into the cell's errors."""
    for r in results:
        if not r.get("hvt"):
            continue
        for corner, lk in leak.items():
            ours, kit = lk.get(r["cell"]), lk.get(r["kit_cell"])
            if not ours or not kit:
                continue
            for st in ("A0", "A1"):
                ratio = ours[st] / (kit[st] * r["kit_scale"])
                r.setdefault("leak_ratio", {})[f"{corner}_{st}"] = round(ratio, 3)
                if ratio > HVT_LEAK_MAX:
                    msg = (f"leakage {corner} {st}: {ours[st]:.4g} nW = {ratio:.2f} x the kit's "
                           f"{kit[st] * r['kit_scale']:.4g} nW (> {HVT_LEAK_MAX:g} x)")
                    r["errors"].append(msg)


def tie_results(vals, dt, rc, wd):
    out = {"runtime_s": round(dt, 2), "errors": [], "warnings": []}
    for t in TIES:
        hi = t.startswith("tiehi")
        r = {}
        for tag in ["noload"] + [f"{il * 1e6:g}uA" for il in TIE_LOADS] + [f"start{il * 1e6:g}uA" for il in TIE_LOADS]:
            v = vals.get(f"v_{t}_{tag}".lower())
            r[tag] = round(v, 5) if v is not None else None
            if v is None:
                out["errors"].append(f"{t}: measurement {tag} failed (rc={rc}, see {wd}/bench.log)")
                continue
            loss = VDD - v if hi else v
            if tag.startswith("start"):
                # start-up: must reach a valid level; required for the light load, reported for the heavy one
                ok = loss < VDD / 2
                msg = f"{t}: does not start up with the {tag[5:]} resistive load attached (settles at {v:.3f} V)"
                if not ok:
                    (out["errors"] if tag == f"start{TIE_LOADS[0] * 1e6:g}uA" else out["warnings"]).append(msg)
                continue
            bound = TIE_SWING_MAX.get(tag, TIE_SWING_MAX["noload"])
            if loss > bound:
                out["errors"].append(f"{t}: {tag} output {v:.4f} V is {1000 * loss:.3g} mV from the rail "
                                     f"(> {1000 * bound:g} mV)")
        out[t] = r
    return out


# ----------------------------------------------------------------------------------------------- limit controls
# Every limit the bench judges has controls just past it on each side it bounds (must fail) and just inside (must
# pass). A control is a copy of a run's measured values -- ngspice's output, before any of the judging code --
# with one value moved to that point from its pristine measurement, and judged by the same functions as the real
# run (the delays moved so that the fitted Rd, or the middle-load delay, lands there). The gross end-to-end controls
# (a damaged schematic simulated) are the damage cases of tests/flow/test_faults.py.
PAST, INSIDE = 1.05, 0.95                 # the relative limits: 5 % of the bound past it and inside it
HVT_RDH_PAST, HVT_RDH_INSIDE = 1.1, 0.9   # of HVT_RDH_TOL: 5.5 % and 4.5 %
DRIVE_PAST = 1.01                         # Rd 1 % weaker than the kit's; equal passes
TIE_PAST = {"noload": (1.05, 0.95), "1uA": (1.05, 0.95), "10uA": (155 / 150, 145 / 150)}


class Control:
    """One row of the fault table: copies past the limit (each must be flagged by the check: an error holding
    every string of `expect`) and copies just inside (each must pass with no error at all)."""

    def __init__(self, fault, check, expect):
        self.fault, self.check, self.expect = fault, check, expect
        self.past, self.inside = [], []          # (what, errors)

    def judge(self, what, errors, past):
        (self.past if past else self.inside).append((what, list(errors)))

    def row(self):
        hit = [(w, next((e for e in errs if all(x in e for x in self.expect)), None)) for w, errs in self.past]
        missed = [w for w, e in hit if e is None]
        bad_inside = [(w, errs) for w, errs in self.inside if errs]
        caught = bool(hit) and not missed
        detail = (f"{len(hit) - len(missed)} of {len(hit)} copies flagged" +
                  (f", e.g. {next(e for _, e in hit if e)}" if len(missed) < len(hit) else "") +
                  (f"; not flagged: {', '.join(missed[:3])}" if missed else ""))
        pdet = (f"{len(self.inside) - len(bad_inside)} of {len(self.inside)} just-inside copies pass" +
                (f"; {bad_inside[0][0]}: {bad_inside[0][1][0]}" if bad_inside else ""))
        return dict(fault=self.fault, check=self.check, pristine_ok=bool(self.inside) and not bad_inside,
                    damaged_ok=not caught, detail=detail, pristine_detail=pdet)


def with_values(sims, key, edit):
    """sims with the measured values of one bench replaced by an edited copy."""
    vals, rc, log = sims[key]
    vals = dict(vals)
    edit(vals)
    return {**sims, key: (vals, rc, log)}


def set_rd(edge, loads, target):
    """Move the delays of one edge by a line through the middle load, so that their fitted slope is target (ohm)
    and the middle-load delay, which the balance reads, stays."""
    def edit(vals):
        ys = [vals[f"{edge}_{i}"] for i in range(len(loads))]
        d = target - slope(loads, ys)
        for i, c in enumerate(loads):
            vals[f"{edge}_{i}"] = ys[i] + d * (c - loads[BAL_LOAD_INDEX])
    return edit


def set_imbalance(slow, fast, ratio, n):
    """Shift every delay of edge `slow` so that at the middle load it is `ratio` x that of edge `fast` (the fitted
    Rd stays)."""
    def edit(vals):
        d = ratio * vals[f"{fast}_{BAL_LOAD_INDEX}"] - vals[f"{slow}_{BAL_LOAD_INDEX}"]
        for i in range(n):
            vals[f"{slow}_{i}"] += d
    return edit


def limit_controls(infos, results, cell_units, sims, leak, small_run):
    """The controls of every limit the run judged, on its own measurements; returns the fault-table rows."""
    pct = lambda f: f"{100 * abs(f - 1):.3g} %"                 # noqa: E731
    tol = HVT_RDH_TOL
    C = {}

    def control(key, fault, check, *expect):
        return C.setdefault(key, Control(fault, check, expect))
    rdh_up = control("rdh+", f"hvt Rdh {pct(1 + tol * HVT_RDH_PAST)} above its standard-Vt cell's (limit "
                     f"{pct(1 + tol)}; {pct(1 + tol * HVT_RDH_INSIDE)} passes)", "sizing: hvt Rdh within "
                     f"{pct(1 + tol)} (driver_result)", "of the standard-Vt cell's")
    rdh_dn = control("rdh-", f"hvt Rdh {pct(1 + tol * HVT_RDH_PAST)} below its standard-Vt cell's (limit "
                     f"{pct(1 + tol)}; {pct(1 + tol * HVT_RDH_INSIDE)} passes)", rdh_up.check, *rdh_up.expect)
    for R in ("Rdh", "Rdl"):
        control(R, f"drive: {R} {pct(DRIVE_PAST)} weaker than the kit's (limit: the kit's; equal passes)",
                "sizing: Rdh, Rdl at most the kit's (every arc)", f"{R} ", "(kit)")
    for slow, fast in (("tplh", "tphl"), ("tphl", "tplh")):
        control(slow, f"clock cell {'rise' if slow == 'tplh' else 'fall'} {pct(1 + CLK_BALANCE * PAST)} slower than "
                f"{'fall' if slow == 'tplh' else 'rise'} (limit {pct(1 + CLK_BALANCE)}; "
                f"{pct(1 + CLK_BALANCE * INSIDE)} passes)", f"sizing: clock balance <= {pct(1 + CLK_BALANCE)}",
                "rise/fall imbalance")
    for info, res, units in zip(infos, results, cell_units):
        if not units or res["errors"]:
            continue                          # a failed cell is reported by the run itself
        loads = [c * 1e-15 for c in res["loads_fF"]]
        if res.get("gate"):
            for arc in res["arcs"]:
                for var in ("ours", "fing"):
                    key = units[(var, arc["id"])]["key"]
                    for R, edge in (("Rdh", "tplh"), ("Rdl", "tphl")):
                        bound = arc["kit"][R]
                        for past, target in ((True, bound * DRIVE_PAST), (False, math.floor(bound * 10) / 10)):
                            got = gate_result(copy.deepcopy(info), units, with_values(sims, key, set_rd(edge, loads, target)))
                            C[R].judge(f"{res['cell']} {arc['id']} {var}", got["errors"], past)
            continue
        kit = {R: res["kit"][R] / res["kit_scale"] for R in ("Rdh", "Rdl")}
        for var, ref in (("ours", "svt"), ("fing", "svtf")):
            key = units[var]["key"]

            def judge(c, edit, past):
                got = driver_result(copy.deepcopy(info), units, with_values(sims, key, edit))
                c.judge(f"{res['cell']} {var}", got["errors"], past)
            for R, edge in (("Rdl", "tphl"),) + (() if res["hvt"] else (("Rdh", "tplh"),)):
                judge(C[R], set_rd(edge, loads, kit[R] * DRIVE_PAST), True)
                judge(C[R], set_rd(edge, loads, math.floor(kit[R] * 10) / 10), False)
            if res["hvt"]:
                for c, sign in ((rdh_up, 1), (rdh_dn, -1)):
                    for f, past in ((HVT_RDH_PAST, True), (HVT_RDH_INSIDE, False)):
                        judge(c, set_rd("tplh", loads, res[ref]["Rdh"] * (1 + sign * tol * f)), past)
            if res["family"].startswith("clk"):
                for slow, fast in (("tplh", "tphl"), ("tphl", "tplh")):
                    for f, past in ((PAST, True), (INSIDE, False)):
                        judge(C[slow], set_imbalance(slow, fast, 1 + CLK_BALANCE * f, len(loads)), past)
    lk = control("leak", f"hvt leakage {HVT_LEAK_MAX * PAST:g} x the kit's (limit {HVT_LEAK_MAX:g} x; "
                 f"{HVT_LEAK_MAX * INSIDE:g} x passes)", f"sizing: hvt leakage <= {HVT_LEAK_MAX:g} x the kit's",
                 "x the kit's")
    for res in results:
        if not res.get("hvt") or res["errors"]:
            continue
        for corner in leak:
            for st in ("A0", "A1"):
                for f, past in ((PAST, True), (INSIDE, False)):
                    moved = copy.deepcopy(leak)
                    moved[corner][res["cell"]][st] = f * HVT_LEAK_MAX * leak[corner][res["kit_cell"]][st] * res["kit_scale"]
                    r = dict(copy.deepcopy(res), errors=[])
                    check_leakage([r], moved)
                    lk.judge(f"{res['cell']} {corner} {st}", [e for e in r["errors"] if f"leakage {corner} {st}:" in e]
                             if past else r["errors"], past)
    if small_run:
        vals, dt, rc, wd = small_run
        for tag, (fp, fi) in TIE_PAST.items():
            lim = TIE_SWING_MAX[tag]
            load = "with no load" if tag == "noload" else f"at {tag[:-2]} uA"
            c = control("tie" + tag, f"tie swing {1000 * lim * fp:g} mV {load} (limit {1000 * lim:g} mV; "
                        f"{1000 * lim * fi:g} mV passes)", "sizing: tie swing from the rail", f": {tag} output")
            for t in TIES:
                for f, past in ((fp, True), (fi, False)):
                    v = lim * f
                    moved = {**vals, f"v_{t}_{tag}".lower(): VDD - v if t.startswith("tiehi") else v}
                    c.judge(f"{t} {tag}", tie_results(moved, dt, rc, wd)["errors"], past)
        tag = f"start{TIE_LOADS[0] * 1e6:g}uA"
        c = control("start", f"tie start-up at {TIE_LOADS[0] * 1e6:g} uA: {pct(PAST)} past mid-rail (limit VDD/2; "
                    f"{pct(INSIDE)} inside passes)", "sizing: tie start-up beyond VDD/2", "does not start up",
                    tag[5:] + " ")
        for t in TIES:
            for f, past in ((PAST, True), (INSIDE, False)):
                loss = VDD / 2 * f
                moved = {**vals, f"v_{t}_{tag}".lower(): VDD - loss if t.startswith("tiehi") else loss}
                c.judge(f"{t} {tag}", tie_results(moved, dt, rc, wd)["errors"], past)
        c = control("decap", f"decap capacitance {pct(DRIVE_PAST)} below the kit's (limit: the kit's; equal passes)",
                    "sizing: decap capacitance at least the kit's", "< kit")
        for d in DECAPS:
            for f, past in ((1 / DRIVE_PAST, True), (1, False)):
                moved = {**vals, f"c_ours_{d}": vals[f"c_kit_{d}"] * f}
                c.judge(d, decap_results(moved, dt, rc, wd)["errors"], past)
    finger_controls(C)
    return [c.row() for c in C.values()]


def finger_controls(C):
    """The finger split's limits (WMIN, WMAX per device kind, the grid) on inv_1 and invh_1 as written, their
    widths set past and at each limit: a finger one grid step under WMIN, one over WMAX (the other device of the
    stage at WMIN, which allows only one finger), a width half a grid step off the grid."""
    lo = C.setdefault("wmin", Control(f"finger {WMIN - GRID:g} um wide (limit {WMIN:g} um; {WMIN:g} um passes)",
                                      "sizing: finger split of every device", ("share no even finger split",)))
    hi = C.setdefault("wmax", Control(f"finger {GRID:g} um over its row's room, " + "/".join(WMAX) + " (at it passes)",
                                      lo.check, ("share no even finger split",)))
    off = C.setdefault("grid", Control(f"device W half a grid step off the {GRID:g} um grid (on it passes)", lo.check,
                                       ("not on the",)))

    def judge(c, what, devs, past):
        try:
            stage_fingers(devs)
            errs = []
        except ValueError as e:
            errs = [str(e)]
        c.judge(what, errs, past)
    for cell in (f"{LIBNAME}__inv_1", f"{LIBNAME}__invh_1"):
        _, devs = read_subckt(os.path.join(CELLS, cell + ".spice"), cell)
        for d in devs:
            other = [x for x in devs if x is not d]
            kind = "pfet_hvt" if d["model"].endswith("_hvt") else dev_kind(d["model"])

            def set_w(w, w_other=None):
                return [dict(d, w=w)] + [dict(x, w=w_other if w_other is not None else x["w"]) for x in other]
            judge(lo, f"{cell} {d['name']} {WMIN - GRID:g}", set_w(round(WMIN - GRID, 4)), True)
            judge(lo, f"{cell} {d['name']} {WMIN:g}", set_w(WMIN), False)
            judge(hi, f"{cell} {d['name']} {WMAX[kind] + GRID:g}", set_w(round(WMAX[kind] + GRID, 4), WMIN), True)
            judge(hi, f"{cell} {d['name']} {WMAX[kind]:g}", set_w(WMAX[kind], WMIN), False)
            judge(off, f"{cell} {d['name']} {WMIN + GRID / 2:g}", set_w(WMIN + GRID / 2), True)
            judge(off, f"{cell} {d['name']} {WMIN:g}", set_w(WMIN), False)


# ----------------------------------------------------------------------------------------------- reports
def fmtw(s, keys):
    return " / ".join(f"{s.get(k, 0):g}" for k in keys)


def without_runtime(r):
    """Run times depend on the machine and its load: printed, never written to the committed reports."""
    return {k: v for k, v in r.items() if k != "runtime_s"}


def gate_rows(gates, leak):
    """The logic-gate section of reports/sizing.md: per input arc beside the kit's gate, then the leakage in
    every input state."""
    rows = ["| cell | kit cell | arc (side inputs) | kit W (um) | ours W (um) | fingers | kit Rdl/Rdh (ohm) | ours Rdl/Rdh | "
            "fingered Rdl/Rdh | Cin ours/fing/kit (fF) | imbalance ours/fing/kit | ok |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|"]

    def rr(x):
        return f"{x.get('Rdl', float('nan')):.0f} / {x.get('Rdh', float('nan')):.0f}"
    for r in gates:
        if "arcs" not in r or any("kit" not in a for a in r["arcs"]):
            rows.append(f"| {r['cell']} | | | | | | | | | | | FAIL: {'; '.join(r['errors'])} |")
            continue
        ws = lambda w: ", ".join(f"{k} {v:g}" for k, v in w.items())  # noqa: E731
        fstr = " ".join(f"{f['dev']} {f['nf']}x{f['wf']:g}" for f in r["fingers"])
        for a in r["arcs"]:
            side = ", ".join(f"{p}={v}" for p, v in a["side"].items())
            cin = " / ".join(f"{a[v].get('cin_fF', float('nan')):.2f}" for v in ("ours", "fing", "kit"))
            imb = " / ".join(f"{100 * a[v].get('imbalance', float('nan')):.1f}%" for v in ("ours", "fing", "kit"))
            rows.append(f"| {r['cell']} | {r['kit_cell'].split('__')[1]} | {a['id']} ({side}) | {ws(r['kit_w'])} | "
                        f"{ws(r['ours_w'])} | {fstr} | {rr(a['kit'])} | {rr(a['ours'])} | {rr(a['fing'])} | {cin} | {imb} | "
                        f"{'ok' if not a.get('errors') else 'FAIL: ' + '; '.join(a['errors'])} |")
    lrows = []
    for r in gates:
        for c, lk in leak.items():
            o, k = lk.get(r["cell"]), lk.get(r["kit_cell"])
            if not o or not k:
                lrows.append(f"| {r['cell']} | {c} | n/a |")
                continue
            cells = [f"{st}: {o[st]:.4g} / {k[st]:.4g}" for st in o]
            lrows.append(f"| {r['cell']} | {c} | {'; '.join(cells)} | "
                         f"{min(o[st] / k[st] for st in o):.2f} .. {max(o[st] / k[st] for st in o):.2f} |")
    return rows, ["| cell | corner | state: ours / kit (nW) | ours / kit |", "|---|---|---|---|"] + lrows


def report(results, ties, decaps, leak, leak_errs):
    drivers = [r for r in results if not r.get("gate")]
    gates = [r for r in results if r.get("gate")]
    rows = []
    hdr = ("| cell | reference | kit n/p (um) | ours n/p (um) | fingers n/p | reference Rdl/Rdh (ohm) | ours Rdl/Rdh | "
           "fingered Rdl/Rdh | tpHL/tpLH @20fF*N ours (ps) | kit | imbalance ours/fing/kit | ok |")
    rows.append(hdr)
    rows.append("|" + "|".join("---" for _ in range(hdr.count("|") - 1)) + "|")
    for r in drivers:
        if "kit" not in r:
            rows.append(f"| {r['cell']} | | | | | | | | | | | FAIL: {'; '.join(r['errors'])} |")
            continue
        two = r["family"] in ("buf", "clkbuf")
        kw, ow = r["kit_w"], r["ours_w"]
        keys = ["mid_n", "mid_p"] if two else ["in_n", "in_p"]
        kits = fmtw(kw, keys) + (f" (stage1 {fmtw(kw, ['in_n', 'in_p'])})" if two else "")
        ours = fmtw(ow, keys) + (f" (stage1 {fmtw(ow, ['in_n', 'in_p'])})" if two else "")
        fstr = " ".join(f"{f['nf']}x{f['wf']:g}" for f in r["fingers"])
        k, o, g = r.get("kit", {}), r.get("ours", {}), r.get("fing", {})
        bi = BAL_LOAD_INDEX

        def rr(x):
            return f"{x.get('Rdl', float('nan')):.0f} / {x.get('Rdh', float('nan')):.0f}"

        ref = r["kit_cell"].split("__")[1] + (f" x {r['kit_scale']:g}" if r["kit_scale"] != 1 else "")
        refr = rr(r.get("kit_scaled", {}))
        if r["hvt"]:
            ref += f"; Rdh: {r['family']}_{r['drive']} +- {100 * HVT_RDH_TOL:g} %"
            refr = f"{r.get('kit_scaled', {}).get('Rdl', float('nan')):.0f} / {r['svt'].get('Rdh', float('nan')):.0f}"
        imb = " / ".join(f"{100 * x.get('imbalance', float('nan')):.1f}%" for x in (o, g, k))
        rows.append(f"| {r['cell']} | {ref} | {kits} | {ours} | {fstr} | {refr} | {rr(o)} | {rr(g)} | "
                    f"{o['tphl_ps'][bi]:.1f} / {o['tplh_ps'][bi]:.1f} | {k['tphl_ps'][bi]:.1f} / {k['tplh_ps'][bi]:.1f} | "
                    f"{imb} | {'ok' if not r['errors'] else 'FAIL: ' + '; '.join(r['errors'])} |")
    leak_rows = ["| cell | kit cell | " + " | ".join(f"{c} A=0 / A=1 ours (nW) | kit x scale (nW) | ours / kit"
                                                    for c in leak) + " |", "|---|---|" + "---|---|---|" * len(leak)]
    for r in drivers:
        if "kit" not in r:
            continue
        row = [r["cell"], r["kit_cell"].split("__")[1] + (f" x {r['kit_scale']:g}" if r["kit_scale"] != 1 else "")]
        for c, lk in leak.items():
            o, k = lk.get(r["cell"]), lk.get(r["kit_cell"])
            if not o or not k:
                row += ["n/a"] * 3
                continue
            ks = {st: k[st] * r["kit_scale"] for st in ("A0", "A1")}
            row += [f"{o['A0']:.4g} / {o['A1']:.4g}", f"{ks['A0']:.4g} / {ks['A1']:.4g}",
                    f"{o['A0'] / ks['A0']:.2f} / {o['A1'] / ks['A1']:.2f}"]
        leak_rows.append("| " + " | ".join(row) + " |")
    tie_rows = ["| cell | no load (V) | 1 uA (V) | 10 uA (V) | start-up with 1 uA / 10 uA resistive load (V) |",
                "|---|---|---|---|---|"]
    for t in TIES:
        v = ties.get(t, {})
        tie_rows.append(f"| {LIBNAME}__{t} | " + " | ".join(
            f"{v.get(k):.4f}" if v.get(k) is not None else "n/a" for k in ("noload", "1uA", "10uA")) +
                        " | " + " / ".join(f"{v.get(k):.4f}" if v.get(k) is not None else "n/a"
                                           for k in ("start1uA", "start10uA")) + " |")
    md = [f"# ifpac_12t sizing bench", "",
          f"Generated by `python3 flow/sizing_bench.py` ({CORNER}, {TEMP:g} C, {VDD} V, `libs.tech/combined/sky130.lib.spice`; "
          f"input ramp {SLEW * 1e12:.0f} ps 0-100 %; loads {', '.join(f'{c * 1e15:g}' for c in LOADS_PER_DRIVE)} fF x N).", "",
          "Rd = slope of the 50 % delay against the load (ohm; ~0.69 x switch resistance). Rdl: falling output, "
          "Rdh: rising output. *ours* = the schematic as written (one device per transistor, total W); *fingered* = "
          "the same with each device split into the least finger count that fits (what the layout extracts to). "
          "Widths: output stage n / p (and stage 1 for buffers). The kit's pfets are `pfet_01v8_hvt`; ours are "
          "`pfet_01v8`, and `pfet_01v8_hvt` in the hvt variants (family name + h). Reference: the kit cell of the same "
          "drive, or past the kit's largest drive its largest cell with Rd divided by the drive ratio (x scale). "
          "Pass: ours and fingered Rdl <= reference; Rdh <= reference (hvt variants: within "
          f"{100 * HVT_RDH_TOL:g} % of their standard-Vt cell's, as written and fingered alike); clk cells |tpLH - tpHL| / min "
          f"<= {100 * CLK_BALANCE:.0f} % at 20 fF x N.", ""] + rows + \
        ["", "## Leakage", "",
         "DC supply power (VPWR current x VDD, VPB = VPWR, gmin 1e-15 S) of each schematic as written and of the kit "
         "cell (x the drive scale), ours fingered as the layout is, input low (A=0) and high (A=1), at " + " and ".join(
             f"{c} ({LIB_CORNERS[c][0]}, {LIB_CORNERS[c][1]:g} C, {LIB_CORNERS[c][2]:g} V)" for c in leak) +
         f". Pass: hvt variants <= {HVT_LEAK_MAX:g} x the kit in every state and corner (standard-Vt cells: reported).",
         ""] + leak_rows + ["", f"## Tie cells (DC, {CORNER} {TEMP:g} C)", "",
          f"Supply ramps 0 -> {VDD} V in 1 ns with no load; the DC current load (HI: sunk to VGND, LO: fed from VPWR) "
          "is then switched on. Bounds from the rail: " + ", ".join(f"{k} {1000 * v:g} mV" for k, v in TIE_SWING_MAX.items()) +
          ". Start-up: a resistor to the other rail drawing the current at full swing is attached from t = 0; "
          "start-up with the 1 uA one is required, the 10 uA one is reported only.", ""] + tie_rows + \
          [f"", *[f"Warning: {w}" for w in ties.get("warnings", [])]]
    if gates:
        grows, glrows = gate_rows(gates, leak)
        md += ["", "## Logic gates", "",
               "Per arc: that input switches, the side inputs sit at the values that make the output follow it, one arc "
               "per sense (`cell_info` of flow/charlib/common.py: the first such assignment in binary order, 1 before 0); "
               "the same bench, loads and method as the drivers, against the kit's gate of the "
               "same drive (`kit_ref`; its pull-ups are `pfet_01v8_hvt`, ours standard-Vt). W: total per device kind and "
               "gate net (the kit's fingers summed). Cin: the switching pin's input charge per edge / VDD on the probe "
               "copy (20 fF x N), Miller included. Imbalance: |tpLH - tpHL| / min at 20 fF x N, reported. Pass: ours and "
               "fingered Rdl <= kit and Rdh <= kit on every arc.", ""] + \
            grows + ["", "Leakage of the gates, DC as above (ours fingered), in every input state (A0B1: A low, B high); "
                     "reported beside the kit's, no bound (standard-Vt pull-ups against the kit's hvt ones).", ""] + glrows
    md += ["", "## Decap cells (small-signal C between VPWR and VGND at 1.8 V, 1 MHz)", "",
           "| cell | ours (fF) | kit (fF) |", "|---|---|---|"]
    for d in DECAPS:
        v = decaps.get(d, {})
        md.append(f"| {LIBNAME}__{d} | {v.get('ours', 'n/a')} | {v.get('kit', 'n/a')} |")
    errs = [e for r in results for e in r["errors"]] + ties.get("errors", []) + decaps.get("errors", []) + leak_errs
    md += ["", f"Result: {'PASS' if not errs else 'FAIL (' + str(len(errs)) + ' errors)'}", ""]
    os.makedirs(REPORTS, exist_ok=True)
    with open(os.path.join(REPORTS, "sizing.md"), "w") as f:
        f.write("\n".join(md))
    with open(os.path.join(REPORTS, "sizing.json"), "w") as f:
        json.dump(dict(corner=CORNER, temp=TEMP, vdd=VDD, slew_s=SLEW, loads_per_drive_F=LOADS_PER_DRIVE,
                       clk_balance=CLK_BALANCE, tie_swing_max_V=TIE_SWING_MAX,
                       hvt_rdh_tol=HVT_RDH_TOL, hvt_leak_max=HVT_LEAK_MAX, cells=[without_runtime(r) for r in results],
                       leakage_nW=leak, ties=without_runtime(ties), decaps=without_runtime(decaps), passed=not errs), f, indent=1)
    return errs


def hvt_report(results, leak):
    """reports/hvt.md: every hvt variant beside its standard-Vt cell and the kit's; the clock drivers past the
    kit's largest with their balance at tt (here) and at tt/ss/ff (the committed Liberty tables)."""
    from cell_report import KIT_LEF, ROW_H, kit_sizes
    from charlib.common import LIB_DIR
    from charlib.reports import kit_tables
    kit_area = {k: w * h for k, (w, h) in kit_sizes(KIT_LEF).items()}
    by = {r["cell"]: r for r in results if "kit" in r}

    def area(cell):
        if cell.startswith("sky130_fd_sc_hd__"):
            return kit_area.get(cell, float("nan"))
        try:
            return json.load(open(os.path.join(ROOT, "build", "cells", cell + ".json")))["width_um"] * ROW_H
        except (OSError, ValueError, KeyError):
            return float("nan")

    def trio(vals, fmt):
        return " / ".join(fmt(v) for v in vals)

    f1 = lambda v: f"{v:.1f}"                     # noqa: E731
    f0 = lambda v: f"{v:.0f}"                     # noqa: E731
    fg = lambda v: f"{v:.3g}"                     # noqa: E731
    corners = list(leak)
    md = ["# hvt pull-up variants beside the standard-Vt cells and the kit", "",
          "Generated by `python3 flow/sizing_bench.py` (the sizing bench, part of `make test`). Each cell: "
          "standard-Vt / hvt / kit (`sky130_fd_sc_hd`, whose pfets are all `pfet_01v8_hvt`; past the kit's largest "
          "drive its largest cell, scaled by the drive ratio: Rd divided, leakage multiplied, area as is). "
          f"tt ({TEMP:g} C, {VDD} V) bench of reports/sizing.md: Rdh / Rdl and, on a probe copy at 20 fF x N with "
          "its own sources, pin capacitance (input charge per edge / VDD, mean of rise and fall, Miller included) "
          "and internal energy per output transition ((supply energy per cycle - C_load VDD^2) / 2); ours are the "
          "fingered schematics (what the layout extracts to, without wiring). Area: our layouts (build/cells) and the "
          "kit LEF. Leakage: the fingered schematics, DC, input low (A=0) and high (A=1), at " + " and ".join(
              f"{c}" for c in corners) + ". The same leakage comparison on the RC-extracted layouts (ours and the kit's, junctions included): "
          "reports/hvt_leakage.md (`make hvt-leakage`).", "",
          "| cell | area (um2) | Rdh (ohm) | Rdh hvt - svt | Rdl (ohm) | Cin (fF) | energy (fJ) | " +
          " | ".join(f"leakage {c.split('_')[0]} A=0 (nW) | {c.split('_')[0]} A=1 (nW)" for c in corners) +
          " | hvt / kit leakage, worst |",
          "|---|---|---|---|---|---|---|" + "---|---|" * len(corners) + "---|"]
    worst_rdh, worst_leak, cost = [], [], []
    for r in results:
        if not r.get("hvt") or "kit" not in r or "svtf" not in r:
            continue
        svt = f"{LIBNAME}__{r['family']}_{r['drive']}"
        sc = r["kit_scale"]
        k, h, v = r["kit"], r["fing"], r["svtf"]
        d = (h["Rdh"] - v["Rdh"]) / v["Rdh"] * 100
        worst_rdh.append((d, r["cell"]))
        cost.append((area(r["cell"]) / area(svt), h["cin_fF"] / v["cin_fF"], h["energy_fJ"] / v["energy_fJ"]))
        row = [r["cell"], trio([area(svt), area(r["cell"]), area(r["kit_cell"])], f1),
               trio([v["Rdh"], h["Rdh"], k["Rdh"] / sc], f0), f"{d:+.1f} %",
               trio([v["Rdl"], h["Rdl"], k["Rdl"] / sc], f0),
               trio([v["cin_fF"], h["cin_fF"], k["cin_fF"]], lambda x: f"{x:.2f}"),
               trio([v["energy_fJ"], h["energy_fJ"], k["energy_fJ"]], lambda x: f"{x:.1f}")]
        ratios = []
        for c in corners:
            lk = leak[c]
            for st in ("A0", "A1"):
                vals = [lk.get(svt, {}).get(st, float("nan")), lk.get(r["cell"], {}).get(st, float("nan")),
                        lk.get(r["kit_cell"], {}).get(st, float("nan")) * sc]
                row.append(trio(vals, fg))
                ratios.append((vals[1] / vals[2], f"{c.split('_')[0]} {st}"))
        w = max(ratios)
        worst_leak.append((w[0], r["cell"], w[1]))
        row.append(f"{w[0]:.2f} ({w[1]})")
        md.append("| " + " | ".join(row) + " |")
    if worst_rdh:
        md += ["", f"Rdh hvt against standard-Vt: {min(worst_rdh)[0]:+.1f} .. {max(worst_rdh)[0]:+.1f} % "
               f"(bound +-{100 * HVT_RDH_TOL:g} %). hvt leakage / kit: worst {max(worst_leak)[0]:.2f} "
               f"({max(worst_leak)[1]}, {max(worst_leak)[2]}); the lowest worst-state ratio of a cell {min(worst_leak)[0]:.2f} "
               f"({min(worst_leak)[1]}) (target <= {HVT_LEAK_MAX:g}).",
               "", "The cost of the equal pull-up (wider hvt pfets, and hvt fingers at most "
               f"{WMAX['pfet_hvt']:g} um against {WMAX['pfet']:g}): hvt / standard-Vt area "
               f"{min(c[0] for c in cost):.2f} .. {max(c[0] for c in cost):.2f} x, pin capacitance "
               f"{min(c[1] for c in cost):.2f} .. {max(c[1] for c in cost):.2f} x, internal energy "
               f"{min(c[2] for c in cost):.2f} .. {max(c[2] for c in cost):.2f} x."]
    # clock drivers past the kit's largest clock buffer
    big = [r for r in results if "kit" in r and r["family"].startswith("clk") and
           (r["kit_scale"] != 1 or r["cell"].endswith(("clkinv_16", "clkinvh_16")))]
    if big:
        libs = {c: os.path.join(LIB_DIR, f"{LIBNAME}__{c}.lib") for c in LIB_CORNERS}
        md += ["", "## Clock drivers x16 and up", "",
               "Beside the kit's largest clock buffer `sky130_fd_sc_hd__clkbuf_16` (and its clkinv_16). Rd, "
               "imbalance |tpLH - tpHL| / min at 20 fF x N from the tt bench (fingered); Liberty imbalance = "
               "(cell_rise - cell_fall) / min at the table's middle point (slew index 4, load index 4) of the "
               "committed views/lib at each corner (RC-extracted layouts).", "",
               "| cell | sites | area (um2) | kit cell area (um2) | Rdh / Rdl (ohm) | kit Rdh / Rdl at its drive (ohm) | "
               "drive vs kit clkbuf_16 (Rdh, Rdl) | imbalance bench tt | Liberty imbalance " +
               " / ".join(c.split("_")[0] for c in libs) + " |", "|---|---|---|---|---|---|---|---|---|"]
        kb = by.get(f"{LIBNAME}__clkbuf_16", {}).get("kit", {})
        for r in big:
            h, k = r["fing"], r["kit"]
            sites = "n/a"
            try:
                sites = json.load(open(os.path.join(ROOT, "build", "cells", r["cell"] + ".json")))["sites"]
            except (OSError, ValueError, KeyError):
                pass
            drive = (f"{kb['Rdh'] / h['Rdh']:.2f} x, {kb['Rdl'] / h['Rdl']:.2f} x" if kb else "n/a")
            imb = []
            for c, path in libs.items():
                t = (kit_tables(path, r["cell"]) if os.path.exists(path) and
                     f'cell ("{r["cell"]}")' in open(path).read() else {})
                if "cell_rise" in t and "cell_fall" in t:
                    a_, b_ = t["cell_rise"][3][3], t["cell_fall"][3][3]
                    imb.append(f"{(a_ - b_) / min(a_, b_) * 100:+.1f} %")
                else:
                    imb.append("n/a")
            md.append(f"| {r['cell']} | {sites} | {area(r['cell']):.1f} | {area(r['kit_cell']):.1f} | {h['Rdh']:.0f} / {h['Rdl']:.0f} | "
                      f"{k['Rdh']:.0f} / {k['Rdl']:.0f} | {drive} | {100 * h['imbalance']:.1f} % | {' / '.join(imb)} |")
    md.append("")
    with open(os.path.join(REPORTS, "hvt.md"), "w") as f:
        f.write("\n".join(md))


def main():
    global CORNER, TEMP, VDD, SCRATCH, REPORTS, CELLS
    ap = ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("cells", nargs="*", help="subset, e.g. inv_4 clkbuf_8 tie decap (default: all)")
    ap.add_argument("--corner", default=CORNER, help="sky130.lib.spice section (default tt)")
    ap.add_argument("--temp", type=float, default=TEMP)
    ap.add_argument("--vdd", type=float, default=VDD)
    ap.add_argument("--schematics", help="read the schematics from this folder (default cells/; reports go to build/)")
    ap.add_argument("--scratch", help="scratch and report folder of a non-sign-off run (default build/sizing_bench_<tag>)")
    ap.add_argument("--fault-json", help="run every limit's controls on this run's measurements and write their "
                    "fault-table rows here (JSON lines); a control not caught fails the run")
    a = ap.parse_args()
    CORNER, TEMP, VDD = a.corner, a.temp, a.vdd
    if a.schematics:
        CELLS = os.path.abspath(a.schematics)
    cell_names(a.cells, {f"{k}_{n}" for k, n in DRIVERS + GATE_CELLS} | {"tie", "decap"}, "the subset of "
               "sizing_bench.py (driver and gate cells such as inv_4, nand2_1, or tie, decap)")
    if (CORNER, TEMP, VDD) != ("tt", 25, 1.8) or a.cells or a.schematics:
        # the sign-off report (all cells at tt, cells/) is written only by a full tt run; others go to build/
        tag = f"{CORNER}_{TEMP:g}C_{VDD:g}V" + ("_subset" if a.cells else "")
        SCRATCH = os.path.abspath(a.scratch) if a.scratch else os.path.join(ROOT, "build", "sizing_bench_" + tag)
        REPORTS = os.path.join(SCRATCH, "reports")
    t0 = time.time()
    todo = [(k, n) for k, n in DRIVERS if not a.cells or f"{k}_{n}" in a.cells]
    gates = [(k, n) for k, n in GATE_CELLS if not a.cells or f"{k}_{n}" in a.cells]
    do_ties = not a.cells or "tie" in a.cells
    do_decaps = not a.cells or "decap" in a.cells
    leak_cells = []
    for k, n in todo:
        fam, hvt = family(k)
        leak_cells += [f"{LIBNAME}__{k}_{n}", f"sky130_fd_sc_hd__{kit_ref(k, n)[0]}"] + ([f"{LIBNAME}__{fam}_{n}"] if hvt else [])
    leak_cells += [c for k, n in gates for c in (f"{LIBNAME}__{k}_{n}", f"sky130_fd_sc_hd__{kit_ref(k, n)[0]}")]
    leak_cells = list(dict.fromkeys(leak_cells))
    fdir = os.path.join(SCRATCH, "netlists")
    os.makedirs(fdir, exist_ok=True)
    results, cell_units, units = [], [], {}
    for k, n in todo:
        res = dict(cell=f"{LIBNAME}__{k}_{n}", errors=[])
        try:
            info, u = driver_units(k, n, fdir)
        except ValueError as e:
            res["errors"].append(f"finger split: {e}")
            u = {}
        else:
            res.update(info)
            units.update((x["key"], x) for x in u.values())
        results.append(res)
        cell_units.append(u)
    for k, n in gates:
        res = dict(cell=f"{LIBNAME}__{k}_{n}", gate=True, errors=[])
        try:
            info, u = gate_units(k, n, fdir)
        except ValueError as e:
            res["errors"].append(f"finger split: {e}")
            u = {}
        else:
            res.update(info)
            units.update((x["key"], x) for x in u.values())
        results.append(res)
        cell_units.append(u)
    decks = split_units(list(units.values()))
    with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        tran_f = [ex.submit(run_tran, d, os.path.join(SCRATCH, f"tran_{i}")) for i, d in enumerate(decks)]
        leak_f = {c: ex.submit(run_leakage, c, leak_cells) for c in LEAK_CORNERS} if leak_cells else {}
        small_f = ex.submit(run_ties_decaps, do_ties, do_decaps) if do_ties or do_decaps else None
        sims = {}
        for f in tran_f:
            sims.update(f.result())
        ties, decaps, small_run = small_f.result() if small_f else ({"errors": []}, {"errors": []}, None)
        leak, leak_errs = {}, []
        for c, f in leak_f.items():
            leak[c], e = f.result()
            leak_errs += e
    infos = copy.deepcopy(results)             # before judging: what the limit controls judge again
    for res, u in zip(results, cell_units):
        if u:
            (gate_result if res.get("gate") else driver_result)(res, u, sims)
    check_leakage(results, leak)
    wall = time.time() - t0
    errs = report(results, ties, decaps, leak, leak_errs)
    if a.fault_json:
        c0 = time.process_time()
        rows = limit_controls(infos, results, cell_units, sims, leak, small_run)
        print(f"limit controls: {len(rows)} rows in {time.process_time() - c0:.2f} s of CPU")
        errs += write_rows(a.fault_json, rows)
    hvt_report(results, leak)
    print(open(os.path.join(REPORTS, "sizing.md")).read())
    for e in errs:
        print("ERROR:", e, file=sys.stderr)
    print(f"sizing_bench: {len(todo)} driver cells + {len(gates)} gates{' + ties' if do_ties else ''}{' + decaps' if do_decaps else ''} in {wall:.1f} s: "
          f"{'PASS' if not errs else 'FAIL'}")
    return 1 if errs else 0


if __name__ == "__main__":
    guard(main)
