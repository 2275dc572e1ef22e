#!/usr/bin/env python3
"""Per-corner checks of the ifpac_12t Liberty views (every corner of flow/charlib/common.py CORNERS).

  python3 tests/flow/test_corners.py [--corners NAME ... | all] [--sta-all] [--regen] [--seed S] [--jobs N]
                                     [--report reports/corners.md] [--fault-json FILE] [--no-extract]

Per corner given:
 spot     one arc (an input pin and sense of a logic cell, the other inputs at the values that make the output
          follow it) at a point of its tables (slew and load as the file's indices and units give them)
          re-simulated in a deck of its own on the netlist the independent bench extracts from the GDS (the kit's
          combined lib read whole, ngspice's default tolerances, every step at most 1/32 of the fastest edge):
          delay and transition within 10 % of the re-simulated value at that grid point.
          Arc (among every arc of every logic cell), edge and point are drawn at random, seeded by the date and
          the corner (--seed overrides the date), among the points whose table delay and transition are both
          above 20 ps (a relative error of a delay near 0 says nothing).
 models   the characterisation's bench of that cell (every arc) and point run twice, on the trimmed model copy
          (build/char/models/) and on the kit's combined lib: identical output required.
 fault    the same comparison against copies of the Liberty with that table value halved, 10.5 % above and
          10.5 % below the re-simulated delay must fail; 9.5 % above and below must pass.
 sta      OpenSTA reads views/lib/ifpac_12t__<corner>.lib and times tests/cases/sta_chain.v with no warning.
 seconds  OpenSTA (commands in ns and pF by set_cmd_units, whatever the file's units) times the six drivers of
          tests/cases/sta_spice_chain.v (50 ps input slew, 20 fF load) and ngspice simulates them on the
          netlists the independent bench extracts from the cells' GDS (tests/flow/libbench_extract.py): each edge's
          arrival within 10 % (issue 1's limit for a re-simulated delay).
 watts    every leakage_power state and cell_leakage_power of every cell (the antenna diode's too) against the
          independent bench's DC (tests/flow/libbench.py on its own extraction, tests/flow/libbench_extract.py,
          always run, even with --no-extract; 5 % or 1e-4 nW), in watts through the file's
          leakage_power_unit.  Fault controls (--sta-all) on copies of ff_100C_1v95 with time_unit "1ps",
          capacitive_load_unit (1, "ff") and leakage_power_unit "1pW", every number left as it is: each must fail.
 provenance  the digest in that Liberty's header equals the digest of the current inputs
          (flow/charlib/provenance.py); else it fails naming the inputs that changed (run `make lib`).
 coverage every cell of cells/ is in that Liberty with every input pin's capacitance, timing and internal_power
          arcs (tests/flow/test_liberty.py coverage, whose fault controls show it failing).
 spec     every committed views/lib/*.lib against issue 1's values (tests/fixtures/c-04-spec-values/spec.txt,
          tests/flow/libspec.py; never the characterisation's constants): one file per corner of the spec and no
          other, the corner its name encodes (process, temperature, VDD: ours from the spec, the kit's from the
          kit's sky130_fd_sc_hd Liberty file of that name) in nom_temperature, nom_voltage, its operating_conditions
          (the default), voltage_map (in volts through its voltage_unit) and the models section in its header;
          every unit (time, voltage, current, pulling resistance, leakage power, capacitive load) stated as a
          unit of its quantity; delay thresholds 50 %, slew thresholds
          30 % and 70 % (rise and fall); every table template and every table 7 x 7 with index_1 the input slew and
          index_2 the output load; every cell's area equal to its LEF SIZE (views/lef).  Fault controls on copies
          of ss_125C_1v62: slew thresholds at 20/80 %, each threshold 1 % either side, a 6x7, an 8x7 and a 7x6
          table, the template's axes swapped, 1.60 V in place of 1.62 V, 10 mV and 1 C either side, voltage_unit
          "1mV" with the numbers left in volts, a time_unit that is not a time, no leakage_power_unit, a
          capacitive_load_unit that is not a capacitance, the models
          of tt named in its header, the tt file under the ss name, an area changed: each must fail.
 derived  in every committed file the entries derived from others agree with them (4 significant digits: within
          0.1 %): cell_leakage_power the mean of the cell's leakage_power states, an input pin's capacitance the
          mean of its rise and fall capacitance, max_capacitance and max_transition the last load and slew of the
          cell's tables.  Fault controls on copies of ff_100C_1v95 (a corner make test does not characterise
          again): a cell_leakage_power and a pin capacitance 0.11 % above and below the mean (0.09 % passes),
          max_capacitance and max_transition halved: each must fail.
 regen    (--regen) the whole corner is characterised again into build/char/regen/ and must equal the committed
          Liberty byte for byte (a difference named by cell, group and table: flow/charlib/libdiff.py); the time of
          every cell and of the corner is printed.
--sta-all runs the sta, seconds, watts, provenance, coverage and spec checks on every corner's committed Liberty
(also those not given).  Every Liberty number is read in the unit its file states (libread.units).  --report writes the
times, the spot checks and the results as markdown.  Last line "N passed, M failed"; exit 1 if any failed.
"""
import argparse
import json
import os
import random
import re
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import characterize as CH  # noqa: E402
import libbench as LB  # noqa: E402
import libbench_extract as LBX  # noqa: E402
from charlib import bench as B  # noqa: E402
from charlib import common as C  # noqa: E402
from charlib import extract as X  # noqa: E402
from charlib import libread as LR  # noqa: E402
from charlib import provenance as P  # noqa: E402
from inputs import ArgumentParser, guard, liberty_syntax  # noqa: E402
import libspec as S  # noqa: E402
from sta_run import run_sta  # noqa: E402
from charlib import libdiff as D  # noqa: E402
from test_liberty import coverage, find_group, set_point  # noqa: E402  (one coverage rule for both gates)

WORK = os.path.join(C.CHAR_DIR, "corners")
STA_CHAIN = os.path.join(ROOT, "tests", "cases", "sta_chain.v")
SPICE_CHAIN = os.path.join(ROOT, "tests", "cases", "sta_spice_chain.v")
CHAIN_SLEW, CHAIN_LOAD = 50e-12, 20e-15    # the chain's input slew (s) and output load (F), both sides
# issue 1's limit for a re-simulated delay; measured on the committed views: 0.1 to 2.6 % (ff_n40C_1v98 rise)
CHAIN_TOL = 0.10
TOL = 0.10                 # re-simulation against the table, relative to the re-simulated value
PAST, INSIDE = 1.05, 0.95  # fault controls: this far past the limit must fail, this far inside must pass
MIN_S = 20e-12             # spot points: table delay and transition above this
RESIM_DIV = C.TMAX_DIV * 4  # re-simulation step: 1/32 of the fastest edge

results = []


def check(name, ok, msg=""):
    results.append((name, bool(ok), msg))
    print(f"{'PASS' if ok else 'FAIL'} {name}" + (f": {msg}" if msg else ""), flush=True)


def lib_path(corner, d=C.LIB_DIR):
    return os.path.join(d, f"{C.LIBNAME}__{corner}.lib")


def tables(text, cell, aid):
    """{table: rows in s} of the timing tables of one cell's arc `aid` (common.arc_id) in a Liberty text, and
    "slew" (s) and "load" (F), the indices of its cell_rise: every number in SI through the file's units
    (libread.units; a UnitError names the unit the file does not state)."""
    unit = LR.units(LR.parse(text))
    t = next(t for (i, _), t in LR.arcs(LR.cells(text)[cell]).items() if i == aid)
    out = {k: [[x * unit["time"] for x in r] for r in t.table(k)[2]]
           for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    i1, i2, _ = t.table("cell_rise")
    out.update(slew=[x * unit["time"] for x in i1], load=[x * unit["capacitance"] for x in i2], time_unit=unit["time"])
    return out


# ------------------------------------------------------------------------------------------------ spot check
def pick(corner, seed, text):
    """(short, arc id, edge, i_slew, j_load) drawn with a generator seeded by seed and corner; the point None
    when no point of the arc's tables is above MIN_S (every cell is slower than that somewhere in its table, so a
    table that is not says its numbers are not seconds in its time_unit)."""
    rng = random.Random(f"{seed}/{corner}")
    arcs = [(f"{k}_{n}", a["id"]) for k, n in C.TIMED for a in C.cell_info(f"{k}_{n}")["arcs"]]
    short, aid = rng.choice(arcs)
    edge = rng.choice(("rise", "fall"))
    t = tables(text, C.cell_name(short), aid)
    pts = [(i, j) for i in range(len(t["slew"])) for j in range(len(t["load"]))
           if t[f"cell_{edge}"][i][j] > MIN_S and t[f"{edge}_transition"][i][j] > MIN_S]
    i, j = rng.choice(pts) if pts else (None, None)
    return short, aid, edge, i, j


def resim(short, aid, corner, slew_ns, load_pf, edge, wd):
    """One edge of the input of arc `aid` (the other inputs at their DC value) on the netlist the independent bench
    extracts from the cell's GDS, with the whole kit lib: (delay, transition) in s or None."""
    info = C.cell_info(short)
    n = info["drive"]
    arc = next(a for a in info["arcs"] if a["id"] == aid)
    full = C.cell_name(short)
    vdd = C.corner(corner)[2]
    in_rise = (edge == "rise") != arc["inverting"]
    ta, tb, tc, _, _, ramp = B.point_times(slew_ns, load_pf, n, info["two_stage"], C.corner(corner)[0],
                                           info["stack"])
    tmax = C.tmax_for(ramp, load_pf * 1e-12, n, RESIM_DIV)
    v0, v1 = (0, vdd) if in_rise else (vdd, 0)
    net = LBX.netlist(full)             # the bench's own extraction of the GDS, not the characterisation's
    node = B.PORTMAP[arc["pin"]]
    L, _ = C.deck_header(corner, [net], f"spot check {short} {aid} {edge}")
    lo, hi = C.SLEW_LO * vdd, C.SLEW_HI * vdd
    ie = "rise" if in_rise else "fall"
    L += [f"Vpwr vpwr 0 {vdd:g}", f"Vin {node} 0 pwl(0 {v0:g} {ta:.6e} {v0:g} {tb:.6e} {v1:g})"]
    L += [f"Vside_{p.lower()} {B.PORTMAP[p]} 0 {v * vdd:g}" for p, v in arc["side"].items()]
    L += [C.instance("X1", full, C.subckt_ports(net, full), B.PORTMAP), f"Cl y 0 {load_pf:.6e}p",
          f".tran {tmax / 4:.4e} {tc:.6e} 0 {tmax:.4e}",
          f".meas tran dly trig v({node}) val={vdd / 2:g} {ie}=1 targ v(y) val={vdd / 2:g} {edge}=1",
          (f".meas tran trn trig v(y) val={lo:g} rise=1 targ v(y) val={hi:g} rise=1" if edge == "rise" else
           f".meas tran trn trig v(y) val={hi:g} fall=1 targ v(y) val={lo:g} fall=1"), ".end"]
    out, _, rc = C.run_ngspice(wd, "resim.sp", "\n".join(L) + "\n")
    vals = {m.group(1).lower(): float(m.group(2)) for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", out, re.M)}
    return (vals.get("dly"), vals.get("trn")) if rc == 0 else (None, None)


def bench_lines(short, corner, slew_ns, load_pf, trimmed, wd):
    """The characterisation bench of one cell (every arc) at one point: its PT and LEAK result lines."""
    info = C.cell_info(short)
    full = C.cell_name(short)
    text, _, _ = B.grid_deck(full, X.netlist(full), info, corner, (slew_ns,), (load_pf,), trimmed=trimmed)
    out, _, rc = C.run_ngspice(wd, "bench.sp", text)
    return rc, [ln for ln in out.splitlines() if ln.startswith(("PT ", "LEAK "))]


def spot_errors(text, short, aid, edge, i, j, d, tr):
    """(delay error, transition error, table delay, table transition) of a Liberty text's values at [i][j] of the
    arc (s, through the file's time_unit) against the re-simulated delay d and transition tr (s), relative to the
    re-simulated values."""
    t = tables(text, C.cell_name(short), aid)
    td, tt = t[f"cell_{edge}"][i][j], t[f"{edge}_transition"][i][j]
    return abs(td - d) / d, abs(tt - tr) / tr, td, tt


def spot(corner, seed, faults):
    """Spot check, model identity and fault control of one corner; returns a summary dict for the report."""
    lib = lib_path(corner)
    text = open(lib).read()
    try:
        short, aid, edge, i, j = pick(corner, seed, text)
    except LR.UnitError as e:
        check(f"{corner} spot: the Liberty's units", False, str(e))
        return dict(corner=corner, ok=False)
    t = tables(text, C.cell_name(short), aid)
    if i is None:
        check(f"{corner} spot: {short} {aid} {edge}", False, f"no point of its tables above {MIN_S * 1e12:g} ps in "
              f"seconds (the longest cell_{edge}: {max(map(max, t[f'cell_{edge}'])) * 1e12:.3g} ps)")
        return dict(corner=corner, ok=False)
    # the point where the file puts it, in ns and pF for the benches
    sl, ld = t["slew"][i] * 1e9, t["load"][j] * 1e12
    td, tt = t[f"cell_{edge}"][i][j], t[f"{edge}_transition"][i][j]
    unit = t["time_unit"]
    wd = os.path.join(WORK, corner, short)
    d, tr = resim(short, aid, corner, sl, ld, edge, os.path.join(wd, "resim", aid))
    where = f"{short} {aid} {edge} at slew {C.sig(sl)} ns, load {C.sig(ld * 1e3)} fF (point {i + 1},{j + 1})"
    row = dict(corner=corner, arc=where, table_ps=(td * 1e12, tt * 1e12))
    if d is None or tr is None:
        check(f"{corner} spot: {where}", False, "measurement failed")
        row.update(ok=False)
        return row
    ed, et, _, _ = spot_errors(text, short, aid, edge, i, j, d, tr)
    ok = ed <= TOL and et <= TOL
    check(f"{corner} spot: {where}", ok,
          f"delay sim {d * 1e12:.2f} ps vs table {td * 1e12:.2f} ps ({100 * ed:.2f} %), transition sim "
          f"{tr * 1e12:.2f} ps vs table {tt * 1e12:.2f} ps ({100 * et:.2f} %), limit {100 * TOL:g} % (the table in "
          f"its time_unit of {unit * 1e12:g} ps)")
    row.update(ok=ok, sim_ps=(d * 1e12, tr * 1e12), err_pct=(100 * ed, 100 * et))
    # fault controls: copies with that table value halved, and just past (and inside) the limit either side of
    # the re-simulated delay, through the same comparison
    arc = next(a for a in C.cell_info(short)["arcs"] if a["id"] == aid)
    span = find_group(text, C.cell_name(short), "timing", related_pin=arc["pin"], timing_sense=arc["sense"])
    flagged = lambda v: spot_errors(set_point(text, span, f"cell_{edge}", i, j, v), short, aid, edge, i, j, d, tr)[0] > TOL
    check_name = f"corner spot check: re-simulation within {100 * TOL:g} %"
    # the values written into the copies are in the file's time_unit
    for fault, value, inside in (("delay halved", td / 2 / unit, None),
                                 (f"delay {100 * PAST * TOL:g} % above the re-simulated value",
                                  d / unit * (1 + PAST * TOL), d / unit * (1 + INSIDE * TOL)),
                                 (f"delay {100 * PAST * TOL:g} % below the re-simulated value",
                                  d / unit * (1 - PAST * TOL), d / unit * (1 - INSIDE * TOL))):
        caught, inside_ok = flagged(value), inside is None or not flagged(inside)
        label = (f"Liberty spot check: {fault}: {short} {aid} cell_{edge} point {i + 1},{j + 1}" +
                 (f" ({100 * INSIDE * TOL:g} % passes)" if inside else ""))
        check(f"{corner} fault control: {label} is flagged", caught and ok and inside_ok,
              f"table {value * unit * 1e12:.2f} ps vs sim {d * 1e12:.2f} ps")
        faults.append(dict(fault=f"{label} ({corner})", check=check_name, pristine_ok=ok and inside_ok,
                           damaged_ok=not caught, detail=f"table {value * unit * 1e12:.2f} ps vs re-simulated "
                                                         f"{d * 1e12:.2f} ps"))
    # the trimmed model copy gives the same numbers as the whole lib
    (ra, la), (rb, lb) = (bench_lines(short, corner, sl, ld, tr_, os.path.join(wd, "trimmed" if tr_ else "whole"))
                          for tr_ in (True, False))
    # one PT line per arc and the LEAK line
    same = ra == rb == 0 and la == lb and len(la) == len(C.cell_info(short)["arcs"]) + 1
    check(f"{corner} models: trimmed model copy = whole combined lib on the {short} bench", same,
          "identical PT and LEAK lines" if same else f"rc {ra}/{rb}; {la} vs {lb}")
    row.update(models_same=same)
    return row


# ------------------------------------------------------------------------------------------------ in seconds
def chain_stages(path=SPICE_CHAIN):
    """[(cell, instance, input net, output net)] of the chain netlist, in order."""
    return [(C.cell_name(m.group(1)), m.group(2), m.group(3), m.group(5)) for m in re.finditer(
        r"^\s*ifpac_12t__(\w+)\s+(\w+)\s*\(\.A\((\w+)\),\s*\.(X|Y)\((\w+)\)\);", open(path).read(), re.M)]


def chain_sta(lib, wd):
    """OpenSTA's arrival at the chain's output (s) for the input rising and falling, the commands in seconds and
    farads whatever the file's units (set_cmd_units), or the reason it has none."""
    rc, text = run_sta(lib, SPICE_CHAIN, "sta_spice_chain", wd, [
        "set_output_delay 0 -clock vclk [get_ports out]",
        f"set_input_transition {CHAIN_SLEW * 1e9:.6g} [get_ports in]",
        f"set_load {CHAIN_LOAD * 1e12:.6g} [get_ports out]",
        "foreach edge {rise fall} {",
        "    report_checks -${edge}_from [get_ports in] -to [get_ports out] -path_delay max -digits 6",
        "}"], period=20)
    # each report prints the arrival twice, the second time negated in the slack sum
    arr = [float(x) * 1e-9 for x in re.findall(r"^\s*([0-9.]+)\s+data arrival time", text, re.M)]
    if rc != 0 or len(arr) != 2:
        return f"OpenSTA rc={rc}, arrivals {arr}: {text[-300:]}"
    return arr


def chain_spice(corner, cond, spec, wd):
    """ngspice's delay (s) from the input's to the output's 50 % crossing of the chain on the cells' netlists as
    the independent bench extracts them from their GDS (libbench_extract, never the characterisation's), an ideal
    ramp of CHAIN_SLEW (spec slew thresholds) rising, then falling, into the input and CHAIN_LOAD on the output,
    or the reason it has none."""
    vdd = cond[2]
    th = spec["thresholds"]
    stages = chain_stages()
    nets = sorted({LBX.netlist(c) for c, *_ in stages})
    ramp = CHAIN_SLEW / ((th["slew_upper_threshold_pct"] - th["slew_lower_threshold_pct"]) / 100)
    t0, t1, tstop = 50e-12, 4e-9, 8e-9
    L = LB.header(cond, nets, f"chain {corner}", True)
    L += [f"Vpwr vpwr 0 {vdd:g}",
          f"Vin in 0 pwl(0 0 {t0:.6e} 0 {t0 + ramp:.6e} {vdd:g} {t1:.6e} {vdd:g} {t1 + ramp:.6e} 0)"]
    for cell, inst, a, y in stages:
        conn = dict(LB.PORT, A=a, X=y, Y=y)
        L.append(C.instance(f"X{inst}", cell, C.subckt_ports(LBX.netlist(cell), cell), conn))
    mid_in, mid_out = vdd * th["delay_input_threshold_pct"] / 100, vdd * th["delay_output_threshold_pct"] / 100
    # measured in control mode: ngspice sometimes gives up on the run's very last step ("timestep too small" at
    # tstop), after both edges; the measurements of what it did simulate stand, a run cut short before an edge
    # has no measurement and fails
    L += [f"Cl out 0 {CHAIN_LOAD:.6e}", ".control", "set noaskquit", f"tran 0.5p {tstop:.6e} 0 2p",
          "let drise = -1", "let dfall = -1",
          f"meas tran drise trig v(in) val={mid_in:.6g} rise=1 targ v(out) val={mid_out:.6g} cross=1",
          f"meas tran dfall trig v(in) val={mid_in:.6g} fall=1 targ v(out) val={mid_out:.6g} cross=2",
          'echo "CHAIN $&drise $&dfall"', "quit", ".endc", ".end"]
    out, _, rc = C.run_ngspice(wd, "chain.sp", "\n".join(L) + "\n")
    m = re.search(r"^CHAIN (\S+) (\S+)$", out, re.M)
    vals = [float(x) for x in m.groups()] if m else []
    if len(vals) != 2 or min(vals) <= 0:
        return f"ngspice rc={rc}, measured {vals or 'nothing'}"
    return vals


def chain_errors(sta_s, spice_s):
    """Relative errors of OpenSTA's arrivals against ngspice's delays, or None."""
    if isinstance(sta_s, str) or isinstance(spice_s, str):
        return None
    return [abs(a - b) / b for a, b in zip(sta_s, spice_s)]


def seconds_check(corner, spec, faults, controls):
    """The corner's Liberty in seconds and watts: OpenSTA's arrival over the chain against ngspice on the
    extracted cells (CHAIN_TOL), and every leakage_power state and cell_leakage_power of every cell (and the
    antenna diode's) against the independent bench's DC (libbench, 5 %). With controls, copies of the file with
    time_unit 1ps, capacitive_load_unit ff and leakage_power_unit 1pW, the numbers unchanged, must fail."""
    cond = spec["corners"][corner]
    lib = lib_path(corner)
    text = open(lib).read()
    wd = os.path.join(WORK, corner, "seconds")
    spice_s = chain_spice(corner, cond, spec, os.path.join(wd, "spice"))
    judge = lambda path, tag: _judge_chain(path, os.path.join(wd, tag), spice_s)
    sta_s, errs = judge(lib, "sta")
    ok = errs is not None and max(errs) <= CHAIN_TOL
    detail = (f"rise/fall: OpenSTA {sta_s[0] * 1e12:.1f} / {sta_s[1] * 1e12:.1f} ps, ngspice {spice_s[0] * 1e12:.1f} / "
              f"{spice_s[1] * 1e12:.1f} ps ({100 * errs[0]:.1f} / {100 * errs[1]:.1f} %, limit {100 * CHAIN_TOL:g} %)"
              if errs is not None else f"{sta_s if isinstance(sta_s, str) else spice_s}")
    check(f"{corner} seconds: OpenSTA on the Liberty against ngspice on the extracted cells, "
          f"{len(chain_stages())}-cell chain", ok, detail)
    sessions = LB.plan(corner, cond, spec, text, kinds=("dc", "diode"))
    sims = {}
    for key, (_, run) in sorted(sessions.items()):
        try:
            sims[key] = run(True)
        except Exception as e:      # noqa: BLE001  (a failed session is a failing row of compare)
            sims[key] = e
    leak = lambda t: [r for r in LB.compare(t, sims, cond) if r["kind"] == "leakage" or r["cell"] == "library"]
    rows = leak(text)
    bad = [r for r in rows if not r["ok"]]
    worst = max(rows, key=lambda r: r["err"]) if rows else None
    check(f"{corner} watts: every leakage state of every cell re-simulated at DC (independent bench) within "
          f"{100 * LB.LEAK_TOL:g} %", rows and not bad,
          "; ".join(f"{r['cell']} {r['what']}: {r['detail']}" for r in (bad or [worst])[:3]) if rows else "no rows")
    if not controls:
        return
    for fault, damaged, how in (
            ('time_unit "1ps" (the numbers left in ns)', text.replace('time_unit : "1ns";', 'time_unit : "1ps";', 1),
             "chain"),
            ('capacitive_load_unit (1, "ff") (the numbers left in pF)',
             text.replace('capacitive_load_unit (1, "pf");', 'capacitive_load_unit (1, "ff");', 1), "chain"),
            ('leakage_power_unit "1pW" (the numbers left in nW)',
             text.replace('leakage_power_unit : "1nW";', 'leakage_power_unit : "1pW";', 1), "leakage")):
        path = os.path.join(wd, "damaged.lib")
        with open(path, "w") as f:
            f.write(damaged)
        if how == "chain":
            d_sta, d_errs = judge(path, "damaged")
            caught = d_errs is None or max(d_errs) > CHAIN_TOL
            msg = (f"OpenSTA {d_sta[0] * 1e12:.3g} / {d_sta[1] * 1e12:.3g} ps against ngspice "
                   f"{spice_s[0] * 1e12:.1f} / {spice_s[1] * 1e12:.1f} ps" if d_errs is not None else str(d_sta))
            name = "Liberty in seconds: OpenSTA chain against ngspice"
        else:
            d_bad = [r for r in leak(damaged) if not r["ok"]]
            caught = damaged != text and bool(d_bad)
            msg = f"{len(d_bad)} leakage values flagged" + (f", e.g. {d_bad[0]['cell']} {d_bad[0]['what']}: "
                                                            f"{d_bad[0]['detail']}" if d_bad else "")
            name = "Liberty in watts: leakage re-simulated at DC"
        pristine = ok if how == "chain" else bool(rows) and not bad
        caught = caught and damaged != text
        check(f"{corner} fault control: a copy with {fault} fails", caught and pristine, msg)
        faults.append(dict(fault=f"Liberty {corner} copy: {fault}", check=name, pristine_ok=pristine,
                           damaged_ok=not caught, detail=msg))


def _judge_chain(path, wd, spice_s):
    sta_s = chain_sta(path, wd)
    return sta_s, chain_errors(sta_s, spice_s)


# ------------------------------------------------------------------------------------------------ sta, regen
def sta(corner):
    lib = lib_path(corner)
    wd = os.path.join(WORK, corner, "sta")
    if not os.path.exists(lib):
        check(f"{corner} sta: OpenSTA reads {os.path.relpath(lib, ROOT)}", False, "missing")
        return False
    rc, text = run_sta(lib, STA_CHAIN, "sta_chain", wd, [
        "set_output_delay 0 -clock vclk [get_ports {out out2}]", "set_input_transition 0.05 [get_ports in]",
        "set_load 0.02 [get_ports out]", "report_checks -path_delay max -digits 4", "report_power"])
    warn = [ln for ln in text.splitlines() if re.search(r"\b(warning|error)\b", ln, re.I)]
    arr = [float(x) for x in re.findall(r"^\s*([0-9.]+)\s+data arrival time", text, re.M)]
    ok = rc == 0 and not warn and len(arr) == 1 and arr[0] > 0
    check(f"{corner} sta: OpenSTA reads {os.path.relpath(lib, ROOT)} with no warning and times sta_chain.v", ok,
          "; ".join(warn[:3]) or (f"arrival {arr[0]} ns" if ok else f"rc={rc}, arrivals {arr}"))
    return ok


def provenance(corner, current):
    lib = lib_path(corner)
    if not os.path.exists(lib):
        check(f"{corner} provenance: {os.path.relpath(lib, ROOT)}", False, "missing")
        return
    text = liberty_syntax(lib)
    diff = P.compare(lib, text, current)
    check(f"{corner} provenance: {os.path.relpath(lib, ROOT)} was characterised from the current inputs", not diff,
          f"{diff}; run `make lib`" if diff else "")
    probs = coverage(text, current)
    check(f"{corner} coverage: every cell of cells/ in {os.path.relpath(lib, ROOT)}, every input pin with its "
          "capacitance, timing and internal_power arcs", not probs, "; ".join(probs[:5]))


def regen(corner, jobs, inputs):
    res, errs, wall = CH.characterise_corner(corner, jobs)
    cpu = CH.cpu_sum(res)
    print(f"corner {corner}: {wall:.1f} s wall, {cpu:.1f} s ngspice cpu ({jobs} jobs)", flush=True)
    row = dict(wall=wall, cpu=cpu, cells={s: (r["runtime_s"], r["cpu_s"]) for s, r in res["cells"].items()},
               static_cpu=res.get("static_cpu_s", 0.0), load=os.getloadavg()[1])
    if errs:
        check(f"{corner} regenerate", False, "; ".join(errs[:3]))
        return dict(row, same=False)
    path = CH.write_lib(res, CH.REGEN, inputs)
    ref = lib_path(corner)
    diff = D.differences(open(ref).read(), open(path).read()) if os.path.exists(ref) else [f"{ref} missing"]
    check(f"{corner} regenerate: {os.path.relpath(ref, ROOT)} equals the regenerated file", not diff,
          (f"{len(diff)} differences: " + "; ".join(diff[:6])) if diff else f"{wall:.1f} s wall")
    return dict(row, same=not diff)


# ------------------------------------------------------------------------------------------------ spec
SPEC_CONTROL = "ss_125C_1v62"      # the corner whose file the spec check's controls damage


def spec_check(corners, faults, controls):
    """Every committed Liberty file of `corners` against issue 1's values (libspec.problems); with controls, the
    folder holds one file per corner of the spec and no other, and damaged copies of SPEC_CONTROL's file fail."""
    spec = S.read_spec()
    sizes = S.lef_sizes()
    if controls:
        have = sorted(f[len(C.LIBNAME) + 2:-4] for f in os.listdir(C.LIB_DIR) if f.endswith(".lib"))
        missing, extra = sorted(set(spec["corners"]) - set(have)), sorted(set(have) - set(spec["corners"]))
        check(f"spec: {os.path.relpath(C.LIB_DIR, ROOT)} holds one Liberty file per corner of "
              f"{os.path.relpath(S.SPEC, ROOT)} ({len(spec['corners'])}) and no other", not missing and not extra,
              (f"missing {missing} " if missing else "") + (f"not in the spec {extra}" if extra else ""))
    for c in corners:
        path = lib_path(c)
        if not os.path.exists(path):
            continue
        probs = S.problems(path, open(path).read(), spec, sizes)
        proc, temp, vdd = spec["corners"].get(c, ("?", 0, 0))
        check(f"{c} spec: thresholds, 7x7 slew x load tables, {proc} {temp:g} C {vdd:g} V as the spec and the name say,"
              f" areas = LEF", not probs, "; ".join(probs[:5]) or f"{len(sizes)} LEF sizes")
        probs = S.derived_problems(open(path).read())
        check(f"{c} derived entries: cell_leakage_power, pin capacitance, max_capacitance, max_transition agree with "
              f"the numbers they come from", not probs, "; ".join(probs[:5]))
    if not controls:
        return
    derived_controls(faults)
    name = f"{C.LIBNAME}__{SPEC_CONTROL}.lib"
    text = open(lib_path(SPEC_CONTROL)).read()
    head = text.index('    cell ("')

    def attrs(subs):
        """The header with `attr : value;` of each (attr, value) replaced (every occurrence)."""
        h = text[:head]
        for a, v in subs:
            h = re.sub(rf"(\b{a} : )[^;]*;", lambda m: f"{m.group(1)}{v};", h)
        return h + text[head:]

    def table(edit):
        """The first cell_rise table of inv_4 edited: edit(index_1, index_2, rows) -> the same, changed."""
        a = text.index("cell_rise (", text.index(f'cell ("{C.cell_name("inv_4")}")'))
        b = text.index("}", a)
        blk = text[a:b]
        i1 = re.search(r'index_1 \("([^"]*)"\)', blk).group(1).split(", ")
        i2 = re.search(r'index_2 \("([^"]*)"\)', blk).group(1).split(", ")
        rows = [r.split(", ") for r in re.findall(r'"([^"]*)"', blk[blk.index("values"):])]
        i1, i2, rows = edit(i1, i2, rows)
        ind = re.search(r"\n(\s*)index_1", blk).group(1)
        new = (blk[:blk.index("index_1")] + f'index_1 ("{", ".join(i1)}");\n{ind}index_2 ("{", ".join(i2)}");\n'
               f'{ind}values ( \\\n' + ", \\\n".join(f'{ind}    "{", ".join(r)}"' for r in rows) + f' \\\n{ind});\n'
               + blk[blk.index(");", blk.index("values")) + 3:].lstrip("\n"))
        return text[:a] + new + text[b:]
    th = lambda key, v: attrs([(f"{key}_rise", v), (f"{key}_fall", v)])
    volt = lambda v: attrs([("nom_voltage", v), ("voltage", v)]).replace("VDD 1.62 V", f"VDD {v} V").replace(
        'voltage_map ("VPWR", 1.62)', f'voltage_map ("VPWR", {v})').replace('voltage_map ("VPB", 1.62)',
                                                                           f'voltage_map ("VPB", {v})')
    temp = lambda v: attrs([("nom_temperature", v), ("temperature", v)]).replace("125 C, VDD", f"{v} C, VDD")
    damaged = [("slew thresholds 20 % and 80 %", name, th("slew_lower_threshold_pct", 20).replace(
                    "slew_upper_threshold_pct_rise : 70", "slew_upper_threshold_pct_rise : 80").replace(
                    "slew_upper_threshold_pct_fall : 70", "slew_upper_threshold_pct_fall : 80"))]
    for key, v in (("slew_lower_threshold_pct", 30), ("slew_upper_threshold_pct", 70),
                   ("input_threshold_pct", 50), ("output_threshold_pct", 50)):
        damaged += [(f"{key}_rise/fall {v + d}", name, th(key, v + d)) for d in (-1, 1)]
    damaged += [("inv_4 cell_rise 6x7 (last slew dropped)", name, table(lambda a, b, r: (a[:-1], b, r[:-1]))),
                ("inv_4 cell_rise 8x7 (a slew added)", name, table(lambda a, b, r: (a + ["2.8"], b, r + [r[-1]]))),
                ("inv_4 cell_rise 7x6 (last load dropped)", name, table(lambda a, b, r: (a, b[:-1], [x[:-1] for x in r]))),
                ("table template with index_1 the load, index_2 the slew", name, text.replace(
                    'variable_1 : "input_net_transition";\n        variable_2 : "total_output_net_capacitance";',
                    'variable_1 : "total_output_net_capacitance";\n        variable_2 : "input_net_transition";', 1)),
                ("1.60 V in place of 1.62 V", name, volt(1.6))]
    damaged += [(f"{v:g} V in place of 1.62 V", name, volt(v)) for v in (1.61, 1.63)]
    damaged += [(f"{v} C in place of 125 C", name, temp(v)) for v in (124, 126)]
    damaged += [("models of section tt named in the header", name, text.replace("section ss,", "section tt,", 1)),
                ("the tt file under the ss name", name, open(lib_path("tt_025C_1v80")).read()),
                ("inv_4 area 1 % larger than its LEF SIZE", name, re.sub(
                    r"(cell \(\"%s\"\) \{\n\s*area : )([0-9.]+)" % C.cell_name("inv_4"),
                    lambda m: m.group(1) + f"{float(m.group(2)) * 1.01:.6g}", text))]
    # units: volts stated as millivolts (every voltage 1000 times too small), a unit of another quantity, none
    damaged += [('voltage_unit "1mV" (the numbers left in volts)', name, attrs([("voltage_unit", '"1mV"')])),
                ('time_unit "1nV" (not a time)', name, attrs([("time_unit", '"1nV"')])),
                ("leakage_power_unit not stated", name, re.sub(r"\n\s*leakage_power_unit : [^;]*;", "", text, 1)),
                ('capacitive_load_unit (1, "pv")', name, re.sub(r'capacitive_load_unit \(1, "pf"\)',
                                                                'capacitive_load_unit (1, "pv")', text, 1))]
    pristine = not S.problems(name, text, spec, sizes)
    for fault, fname, t in damaged:
        probs = S.problems(fname, t, spec, sizes) if t != text else []
        check(f"{SPEC_CONTROL} fault control: spec check of a copy with {fault} fails", bool(probs) and pristine,
              "; ".join(probs[:2]) or "unchanged copy / nothing flagged")
        faults.append(dict(fault=f"Liberty {SPEC_CONTROL} copy: {fault}", check="spec values (c-04) of every Liberty",
                           pristine_ok=pristine, damaged_ok=not probs, detail="; ".join(probs[:2])))


DERIVED_CONTROL = "ff_100C_1v95"   # a corner make test does not characterise again


def derived_controls(faults):
    """Copies of DERIVED_CONTROL's file with one derived entry edited by hand: just past the rounding limit of
    derived_problems on either side of the value it recomputes (and just inside it, which passes), and
    max_capacitance / max_transition halved: each edit fails."""
    text = open(lib_path(DERIVED_CONTROL)).read()
    rel = 1e-3                          # derived_problems' limit (4 significant digits)

    def edit(cell, attr, value, pin=None):
        a = text.index(f'cell ("{C.cell_name(cell)}")')
        if pin:
            a = text.index(f'pin ("{pin}")', a)
        m = re.compile(rf"(\b{attr} : )([-0-9.eE+]+);").search(text, a)
        return text[:m.start(2)] + f"{value:.8g}" + text[m.end(2):], float(m.group(2))
    lib = LR.cells(text)
    inv, buf = lib[C.cell_name("inv_4")], lib[C.cell_name("buf_8")]
    leak = [float(w.attrs["value"]) for w in inv.sub("leakage_power")]
    pa = next(iter(buf.sub("pin", "A")))
    cases = [("inv_4 cell_leakage_power", "inv_4", "cell_leakage_power", None, sum(leak) / len(leak)),
             ("buf_8 pin A capacitance", "buf_8", "capacitance", "A",
              (float(pa.attrs["rise_capacitance"]) + float(pa.attrs["fall_capacitance"])) / 2)]
    pristine = not S.derived_problems(text)
    rows = []
    for what, cell, attr, pin, v in cases:
        for sign, side in ((1, "above"), (-1, "below")):
            damaged, inside = (edit(cell, attr, v * (1 + sign * f * rel), pin)[0] for f in (1.1, 0.9))
            rows.append((f"{what} {110 * rel:g} % {side} the mean it is ({90 * rel:g} % passes)", damaged,
                         not S.derived_problems(inside)))
    half = lambda cell, pin, attr: float(next(iter(lib[C.cell_name(cell)].sub("pin", pin))).attrs[attr]) / 2
    rows += [("clkbuf_16 max_capacitance halved",
              edit("clkbuf_16", "max_capacitance", half("clkbuf_16", "X", "max_capacitance"), "X")[0], True),
             ("nand2_1 pin B max_transition halved",
              edit("nand2_1", "max_transition", half("nand2_1", "B", "max_transition"), "B")[0], True)]
    for fault, damaged, inside_ok in rows:
        probs = S.derived_problems(damaged)
        check(f"{DERIVED_CONTROL} fault control: derived entries of a copy with {fault} fail",
              bool(probs) and pristine and inside_ok, "; ".join(probs[:2]) or "nothing flagged")
        faults.append(dict(fault=f"Liberty {DERIVED_CONTROL} copy: {fault}", check="derived entries of every Liberty",
                           pristine_ok=pristine and inside_ok, damaged_ok=not probs, detail="; ".join(probs[:2])))


# ------------------------------------------------------------------------------------------------ report
def write_report(path, seed, jobs, spots, regens, stas):
    L = ["# Corners: characterisation time and spot checks", "",
         "Written by `make corners` (`tests/flow/test_corners.py --corners all --regen --report`). Times depend on "
         "the machine and its load; the Liberty files do not.", "",
         f"Characterisation of one corner: one ngspice session per logic cell (every arc) plus one for the tie and "
         f"physical cells, {jobs} in parallel on {len(os.sched_getaffinity(0))} cores (the target: under 120 s wall on 2). "
         f"Other work on the machine shares those cores and slows every session: load is the machine's 5-minute load "
         f"average when the corner ended ({os.cpu_count()} cores in all). Spot checks seeded with `{seed}`.", "",
         "| corner | conditions | wall (s) | ngspice CPU (s) | load | committed = regenerated | OpenSTA, no warning | "
         "spot check | delay / transition error (%) | trimmed models = whole lib |", "|---" * 10 + "|"]
    for c in C.CORNERS:
        g, s, st = regens.get(c, {}), spots.get(c, {}), stas.get(c)
        err = "%.2f / %.2f" % s["err_pct"] if "err_pct" in s else "-"
        load = f"{g['load']:.1f}" if "load" in g else "-"
        L.append(f"| {c} | {C.corner_label(c)} | {g.get('wall', 0):.1f} | {g.get('cpu', 0):.1f} | {load} | "
                 f"{'yes' if g.get('same') else 'NO'} | {'yes' if st else 'NO'} | {s.get('arc', '-')} | {err} | "
                 f"{'yes' if s.get('models_same') else 'NO'} |")
    cs = [c for c in C.CORNERS if c in regens]
    L += ["", "## ngspice CPU seconds per cell and corner", "", "| cell | " + " | ".join(cs) + " |",
          "|---|" + "---|" * len(cs)]
    for k, n in C.TIMED:
        s = f"{k}_{n}"
        # a session that failed has no time: the table says so (its corner row above says NO)
        L.append(f"| {s} | " + " | ".join(f"{regens[c]['cells'][s][1]:.1f}" if s in regens[c].get("cells", {}) else "failed"
                                        for c in cs) + " |")
    L.append("| ties + physical (one session) | " + " | ".join(
        f"{regens[c]['static_cpu']:.1f}" if "static_cpu" in regens[c] else "failed" for c in cs) + " |")
    L.append("")
    with open(path, "w") as f:
        f.write("\n".join(L))
    print(f"wrote {os.path.relpath(path, ROOT)}")


def main():
    ap = ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", nargs="*", default=list(C.CI_CORNERS))
    ap.add_argument("--sta-all", action="store_true")
    ap.add_argument("--regen", action="store_true")
    ap.add_argument("--seed", default=time.strftime("%Y-%m-%d"))
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--report")
    ap.add_argument("--fault-json")
    ap.add_argument("--no-extract", action="store_true", help="reuse the characterisation's netlists in build/char/ "
                    "(make: after liberty-tests, which extracts them); the bench extracts its own always")
    a = ap.parse_args()
    corners = list(C.CORNERS) if a.corners == ["all"] else a.corners
    for c in corners:
        if c not in C.CORNERS:
            ap.error(f"unknown corner {c} (known: {' '.join(C.CORNERS)})")
    t0 = time.time()
    print(f"spot-check seed: {a.seed}", flush=True)
    read = list(C.CORNERS) if a.sta_all else corners
    current = P.inputs(read)
    errs = [] if a.no_extract else CH.do_extract()
    check(f"extraction of the {len(C.all_cells())} cells (C and RC netlists)", not errs, "; ".join(errs[:3]))
    own, st = LBX.extract([C.cell_name(s) for s in C.all_cells()], a.jobs)     # the seconds and watts checks' netlists
    check(f"the bench's own extraction of the {len(C.all_cells())} cells from their GDS" + (
          f" ({st['sessions']} Magic sessions: {st['wall_s']:.1f} s wall, {st['cpu_s']:.1f} s CPU)" if st else ""),
          not own, "; ".join(own[:3]))
    errs += own
    spots, regens, stas, faults = {}, {}, {}, []
    if not errs:
        for c in read:
            provenance(c, current[c])
            stas[c] = sta(c)
        spec_check(read, faults, a.sta_all)
        spec = S.read_spec()
        for c in read:
            if os.path.exists(lib_path(c)):
                seconds_check(c, spec, faults, controls=a.sta_all and c == DERIVED_CONTROL)
        for c in corners:
            if a.regen:
                regens[c] = regen(c, a.jobs, current[c])
            if os.path.exists(lib_path(c)):
                spots[c] = spot(c, a.seed, faults)
    if a.fault_json:
        with open(a.fault_json, "a") as f:
            for row in faults:
                f.write(json.dumps(row) + "\n")
    if a.report:
        write_report(a.report, a.seed, a.jobs, spots, regens, stas)
    n_pass = sum(1 for _, ok, _ in results if ok)
    print(f"test_corners: {time.time() - t0:.1f} s")
    print(f"{n_pass} passed, {len(results) - n_pass} failed")
    return 0 if n_pass == len(results) else 1


if __name__ == "__main__":
    guard(main)
