"""ngspice benches of the characterisation: one session per (cell, corner) with, per arc (one per input pin and
sense, the other inputs held at the DC values that make the output follow it: common.cell_info), a .control loop
over the (input slew x output load) grid, plus leakage in every input state.

Per arc and grid point the arc's input gets one linear rising ramp, then, in a transient of its own from the DC
state with that input high, one falling ramp, each lasting slew/0.4 (so its 30-70 % time equals the slew index)
and starting at T0; the load is a capacitor on the output.  Each transient ends once the output has settled (past
the ramp and within SETTLE_STOP of its rail) or at the end of the window point_times allows, whichever is first.
Measured per edge:
  delay   50 % input -> 50 % output
  slew    30 % <-> 70 % of the output
  energy  from VPWR (VPWR and VPB share the supply), over the window from the start of the input ramp to
          the end of the transient, minus the static (DC) current of the state the window ends in x window length;
          internal energy = that energy - C_load x VDD^2 for a rising output, = that energy for a falling one
          (the load term uses the output level reached at the window end;
          so internal_rise + internal_fall + C_load VDD^2 = energy per cycle; the C VDD^2 part is the
          switching power an STA tool adds from the net capacitance; the side inputs' sources, at DC, are not
          counted)
  charge  delivered by the arc input's source over the window -> that pin's input capacitance Q / VDD
  settle  the output at the window end is checked to be within 0.2 % of its rail (else the point fails)
"""
import itertools
import os
import re

from . import common as C

PORTMAP = {"A": "a", "B": "b", "A0": "a0", "A1": "a1", "S": "s", "Y": "y", "X": "y", "VPWR": "vpwr", "VPB": "vpwr",
           "VGND": "0", "VNB": "0"}
T0 = 0.1e-9
SETTLE_TOL = 0.002     # output within 0.2 % of its rail at the end of each window
# an edge's transient stops once the output is this close to its rail (20x inside SETTLE_TOL): what is left
# of the swing, C_load x VDD x 1e-4, goes to the load and is not in the internal energy either way
SETTLE_STOP = 1e-4


# pessimistic switch resistance x drive (ohm) per process section: above the weakest edge (drive-1 pull-up,
# Rd/0.69) of every driver, and times the stack (common.cell_info) above that of a NAND's or NOR's series
# devices (a nor2's Rdh x drive is 2.1-2.3 x an inverter's); the window after each ramp lasts 8 of these time
# constants (plus a floor).
REST = {"tt": 12e3, "ff": 9e3, "ss": 20e3}


def point_times(slew_ns, load_pf, drive, two_stage, proc="ss", stack=1):
    """(t_rise_start, t_rise_end, t_fall_start, t_fall_end, t_stop, ramp) of the input for one grid point."""
    ramp = slew_ns * 1e-9 * C.RAMP_FULL_PER_SLEW
    rest = REST[proc] * stack / drive
    settle = 0.4e-9 + (0.4e-9 if two_stage else 0) + 8 * rest * (load_pf * 1e-12 + drive * 3e-15) + 0.5 * ramp
    q = lambda t: round(t / 1e-12) * 1e-12    # every breakpoint on the 1 ps grid (ngspice prints 6 digits)
    ta = T0
    tb = q(ta + ramp)
    tc = q(tb + settle)
    td = q(tc + ramp)
    te = q(td + settle)
    return ta, tb, tc, td, te, ramp


def source(pin):
    """The voltage source driving input pin `pin` (its node: PORTMAP)."""
    return f"vin_{pin.lower()}"


def dc_states(inputs, vdd, probes):
    """ngspice control lines that take the inputs (their sources: a PWL each) through every input state at DC and
    keep, per state k (C.input_states order) and probe (tag, vector such as "i(vpwr)"), its value in the string
    variable r_<tag>_<k>.  `dc` sweeps the last two inputs (it sweeps two sources at most, the first fastest), once
    per state of the others, which hold theirs as a constant PWL."""
    swept, held = inputs[-2:], inputs[:-2]
    sweep = "dc " + " ".join(f"{source(p)} 0 {vdd:g} {vdd:g}" for p in swept)
    states = C.input_states(inputs)
    L = []
    for hv in itertools.product((0, 1), repeat=len(held)):
        L += [f"alter @{source(p)}[pwl] = [ 0 {v * vdd:g} 1 {v * vdd:g} ]" for p, v in zip(held, hv)]
        # cut short by a pause a transient before it left pending (grid_deck): run it again
        L += [sweep, f"if length({probes[0][1]}) < {2 ** len(swept)}", f"  {sweep}", "end"]
        for j in range(2 ** len(swept)):
            k = states.index({**dict(zip(held, hv)), **{p: j >> m & 1 for m, p in enumerate(swept)}})
            for tag, vec in probes:
                L += [f"let v_{tag}_{k} = {vec}[{j}]", f"set r_{tag}_{k} = $&v_{tag}_{k}"]
    return L


def grid_deck(cell, dut, info, corner, slews_ns, loads_pf, tmax_div=None, trimmed=True, options=None):
    """Deck text with, per arc of info (C.cell_info), a .control loop over every (slew, load) pair; index
    k = i_slew * nload + j_load, printed as "PT <arc id> k ...".  The side inputs of an arc hold their DC value.
    tmax_div None: the characterisation step (C.CHAR_TMAX); else the reference step C.tmax_for(.., tmax_div).
    options: the transient tolerances (default C.CHAR_OPTIONS; "" = ngspice's defaults)."""
    ports = C.subckt_ports(dut, cell)
    drive, inputs = info["drive"], info["inputs"]
    L, vdd = C.deck_header(corner, [dut], f"{cell} timing/power grid", trimmed)
    opts = C.CHAR_OPTIONS if options is None else options
    L += ([f".option {opts}"] if opts else [])
    L += ["Vpwr vpwr 0 {vdd}"] + [f"{source(p)} {PORTMAP[p]} 0 pwl(0 0 1n 0)" for p in inputs]
    L += [C.instance("X1", cell, ports, PORTMAP), "Cl y 0 1f",
          # only what is measured is kept: storing every node at every time point costs time, not accuracy
          ".save " + " ".join(f"v({PORTMAP[p]})" for p in inputs) + " v(y) i(vpwr) " +
          " ".join(f"i({source(p)})" for p in inputs)]
    pts = []
    for s in slews_ns:
        for c in loads_pf:
            ta, tb, tc, td, te, ramp = point_times(s, c, drive, info["two_stage"], C.corner(corner)[0], info["stack"])
            tmax = C.CHAR_TMAX if tmax_div is None else C.tmax_for(ramp, c * 1e-12, drive, tmax_div)
            pts.append((c * 1e-12, ta, tb, tc, td, te, tmax))
    # per edge, the end of its transient at the latest: the window of point_times (the second edge's window
    # shifted to start at ta like the first)
    cols = ([[p[k] for p in pts] for k in (0, 1, 2, 6)] +
            [[tc for _, _, _, tc, _, _, _ in pts], [ta + te - 2e-12 - tc for _, ta, _, tc, _, te, _ in pts]])
    names = ("vcl", "vta", "vtb", "vtmax", "vw1", "vw2")
    vh, v3, v7 = vdd / 2, C.SLEW_LO * vdd, C.SLEW_HI * vdd
    ctl = [".control", "set noaskquit"]
    for n, col in zip(names, cols):
        ctl.append(f"compose {n} values " + " ".join(f"{x:.6e}" for x in col))
    ctl.append(f"let npt = {len(pts)}")
    # Each edge is a transient of its own from the DC state before it, and ends once the output has settled
    # (stop: past the input ramp and within SETTLE_STOP of its rail) or at the window of point_times, whichever
    # comes first: what follows is a flat output (hundreds of steps of tmax) that changes no measurement.
    # The time points before the stop are those of the whole window (stop only interrupts), so a later stop
    # could not move them.  The window then lasts from the start of the ramp to the last time point.
    settled = {"rise": f"gt {vdd * (1 - SETTLE_STOP):.9g}", "fall": f"lt {vdd * SETTLE_STOP:.9g}"}
    for arc in info["arcs"]:
        pin, node, src = arc["pin"], PORTMAP[arc["pin"]], source(arc["pin"])
        e_out1 = "fall" if arc["inverting"] else "rise"     # output edge for the rising input
        e_out2 = "rise" if arc["inverting"] else "fall"
        # the side inputs: a constant PWL at their non-controlling value for the whole arc
        ctl += [f"alter @{source(p)}[pwl] = [ 0 {v * vdd:g} 1 {v * vdd:g} ]" for p, v in arc["side"].items()]
        ctl += ["let k = 0", "while k < npt",
                "  let cl = vcl[k]", "  let ta = vta[k]", "  let tb = vtb[k]", "  let tm = vtmax[k]",
                "  let w1 = vw1[k]", "  let w2 = vw2[k]", "  alter cl = $&cl"]
        edges = (("1", "rise", e_out1, f"0 0 $&ta 0 $&tb {vdd:g}"),
                 ("2", "fall", e_out2, f"0 {vdd:g} $&ta {vdd:g} $&tb 0"))
        meas = []
        for i, e_in, e_out, pwl in edges:
            tran = f"tran {C.TSTEP:g} $&w{i} 0 $&tm"
            ctl += [f"  alter @{src}[pwl] = [ {pwl} ]",
                    f"  stop when time gt $&tb when v(y) {settled[e_out]}",
                    f"  {tran}",
                    # a stop met at the last time point of the previous transient leaves a pause pending that
                    # cuts the next analysis at its first point: run it again (the pause is spent)
                    "  if length(time) < 2", f"    {tran}", "  end",
                    "  delete all",
                    f"  let e{i} = time[length(time) - 1]", f"  let y{i} = v(y)[length(time) - 1]"]
            m = [(f"d{i}", f"trig v({node}) val={vh:g} {e_in}=1 targ v(y) val={vh:g} {e_out}=1"),
                 (f"s{i}", (f"trig v(y) val={v7:g} fall=1 targ v(y) val={v3:g} fall=1" if e_out == "fall" else
                            f"trig v(y) val={v3:g} rise=1 targ v(y) val={v7:g} rise=1")),
                 (f"q{i}", "integ i(vpwr) from=$&ta"),      # to the last time point
                 (f"c{i}", f"integ i({src}) from=$&ta")]
            for n, mm in m:
                ctl.append(f"  let {n} = -999")
                ctl.append(f"  meas tran {n} {mm}")
            m += [(f"y{i}", None), (f"e{i}", None)]
            # kept as (string) variables: the vectors go with their plot
            ctl += [f"  set r_{n} = $&{n}" for n, _ in m] + ["  destroy all"]
            meas += m
        ctl.append(f'  echo "PT {arc["id"]} $&k ' + " ".join(f"$r_{n}" for n, _ in meas) + '"')
        ctl += ["  let k = k + 1", "end"]
    # leakage per input state (DC), VPWR current; the default gmin (1e-12 S per junction) would add pA-level
    # currents of the same size as the leakage itself
    ctl += [f"option gmin={C.LEAK_GMIN:g} abstol={C.LEAK_ABSTOL:g}"] + dc_states(inputs, vdd, [("il", "i(vpwr)")])
    ctl += ['echo "LEAK ' + " ".join(f"$r_il_{k}" for k in range(2 ** len(inputs))) + '"', "quit", ".endc"]
    return "\n".join(L + [".tran 1p 1n"] + ctl + [".end"]) + "\n", pts, [n for n, _ in meas]


TABLES = ("cell_rise", "rise_transition", "rise_power", "cell_fall", "fall_transition", "fall_power")


def run_grid(cell, dut, info, corner, workdir, slews_ns=None, loads_pf=None, tmax_div=None, trimmed=True,
             options=None):
    """Simulate the grid of every arc of info (C.cell_info). Returns {slews, loads, arcs: [{id, pin, side,
    inverting, sense, cell_rise, rise_transition, rise_power, cell_fall, fall_transition, fall_power, cin_rise,
    cin_fall}] (ns, pF, pJ), leak_nw: [per input state, C.input_states order], runtime_s, cpu_s}, or raises
    RuntimeError."""
    drive, inputs = info["drive"], info["inputs"]
    slews_ns = tuple(slews_ns or C.SLEWS_NS)
    loads_pf = tuple(loads_pf or C.loads_pf(drive))
    text, pts, names = grid_deck(cell, dut, info, corner, slews_ns, loads_pf, tmax_div, trimmed, options)
    stats = {}
    out, dt, rc = C.run_ngspice(workdir, "grid.sp", text, stats)
    vdd = C.corner(corner)[2]
    rows = {}
    for m in re.finditer(r"^PT\s+(\w+)\s+(\d+)\s+(.*)$", out, re.M):
        vals = m.group(3).split()
        if len(vals) == len(names):
            rows[(m.group(1), int(m.group(2)))] = dict(zip(names, map(float, vals)))
    errs = []
    if rc != 0:
        errs.append(f"ngspice rc={rc}")
    states = C.input_states(inputs)
    lk = re.search(r"^LEAK\s+(.*)$", out, re.M)
    il = [float(x) for x in lk.group(1).split()] if lk else []
    if len(il) != len(states):
        errs.append("leakage not measured")
        il = [0.0] * len(states)
    # static VPWR current of each input state
    static = {tuple(sorted(st.items())): i for st, i in zip(states, il)}
    ns, nl = len(slews_ns), len(loads_pf)
    arcs = []
    for arc in info["arcs"]:
        aid, pin, inv = arc["id"], arc["pin"], arc["inverting"]
        T = {k: [[None] * nl for _ in range(ns)] for k in
             ("d_in_rise", "s_in_rise", "d_in_fall", "s_in_fall", "e_in_rise", "e_in_fall", "cin_rise", "cin_fall")}
        # the states the windows of the rising and of the falling input end in
        il1 = static[tuple(sorted({**arc["side"], pin: 1}.items()))]
        il0 = static[tuple(sorted({**arc["side"], pin: 0}.items()))]
        for i in range(ns):
            for j in range(nl):
                k = i * nl + j
                r = rows.get((aid, k))
                where = f"{aid} point {k} (slew {slews_ns[i]} ns, load {loads_pf[j]} pF)"
                if r is None:
                    errs.append(f"{where}: no result")
                    continue
                bad = [n for n in names if r[n] == -999]
                if bad:
                    errs.append(f"{where}: failed {bad}")
                    continue
                cl, ta, tb, tc, td, te, _ = pts[k]
                y1_rail = 0.0 if inv else vdd
                y2_rail = vdd if inv else 0.0
                for yv, rail, tag in ((r["y1"], y1_rail, "first"), (r["y2"], y2_rail, "second")):
                    if abs(yv - rail) > SETTLE_TOL * vdd:
                        errs.append(f"{where}: output not settled after the {tag} edge ({yv:.3f} V)")
                # static current of the state each window ends in (DC sweep), times the window
                e1 = -vdd * (r["q1"] - il1 * (r["e1"] - ta))         # J, window of the rising input
                e2 = -vdd * (r["q2"] - il0 * (r["e2"] - ta))         # J, window of the falling input
                # minus the charge that went into the load capacitor (rail -> level at the window end) on the
                # edge whose output rises
                if inv:
                    e2 -= cl * vdd * r["y2"]
                else:
                    e1 -= cl * vdd * r["y1"]
                T["d_in_rise"][i][j] = r["d1"] * 1e9
                T["s_in_rise"][i][j] = r["s1"] * 1e9
                T["d_in_fall"][i][j] = r["d2"] * 1e9
                T["s_in_fall"][i][j] = r["s2"] * 1e9
                T["e_in_rise"][i][j] = e1 * 1e12
                T["e_in_fall"][i][j] = e2 * 1e12
                T["cin_rise"][i][j] = -r["c1"] / vdd * 1e12
                T["cin_fall"][i][j] = r["c2"] / vdd * 1e12
        # map input edges to output edges
        rise, fall = ("in_fall", "in_rise") if inv else ("in_rise", "in_fall")
        arcs.append(dict(id=aid, pin=pin, side=arc["side"], inverting=inv, sense=arc["sense"],
                         cell_rise=T["d_" + rise], rise_transition=T["s_" + rise], rise_power=T["e_" + rise],
                         cell_fall=T["d_" + fall], fall_transition=T["s_" + fall], fall_power=T["e_" + fall],
                         cin_rise=T["cin_rise"], cin_fall=T["cin_fall"]))
    if errs:
        raise RuntimeError(f"{cell} {corner}: " + "; ".join(errs[:6]) + f" (see {workdir}/grid.sp.log)")
    return dict(slews=list(slews_ns), loads=list(loads_pf), arcs=arcs,
                leak_nw=[C.leak_nw(-i * vdd) for i in il], runtime_s=round(dt, 2), cpu_s=round(stats["cpu_s"], 2))


# ------------------------------------------------------------------------------------------------ static cells
def static_deck(corner, cells, trimmed=True):
    """One deck for the tie and physical cells: each instance has its own VPWR source (VPB = VPWR,
    VGND = VNB = 0); DC operating point -> supply current (leakage), AC 1 MHz -> VPWR-VGND capacitance.
    cells: list of (short, full name, netlist path).  Tie outputs are left open."""
    L, vdd = C.deck_header(corner, sorted({p for _, _, p in cells}), "static: ties, tap, fill, decap", trimmed)
    ctl = [".control", "set noaskquit", f"option gmin={C.LEAK_GMIN:g} abstol={C.LEAK_ABSTOL:g}", "op"]
    for short, full, path in cells:
        ports = C.subckt_ports(path, full)
        conn = {"VPWR": f"p_{short}", "VPB": f"p_{short}", "VGND": "0", "VNB": "0", "HI": f"o_{short}",
                "LO": f"o_{short}"}
        L.append(f"V_{short} p_{short} 0 dc {vdd:g} ac 1")
        L.append(C.instance(f"X_{short}", full, ports, conn))
        ctl.append(f'let i_{short} = i(v_{short})')
        ctl.append(f'echo "DC {short} $&i_{short}"')
    ctl.append("ac lin 1 1e6 1e6")
    for short, _, _ in cells:
        ctl.append(f"let c_{short} = -imag(i(v_{short}))/(2*pi*1e6)")
        ctl.append(f'echo "AC {short} $&c_{short}"')
    ctl += ["quit", ".endc"]
    return "\n".join(L + ctl + [".end"]) + "\n"


DIODE_LINE = re.compile(r"^(X\S*\s+\S+\s+\S+\s+sky130_fd_pr__diode_\S+)(.*)$", re.M | re.I)


def diode_sim_units(text):
    """Diode lines in simulation units.  Magic's extraction (ext2spice scale off, lengths in um) and the kit's
    netlists write area and perimeter with the 1e12 / 1e6 factors meant for metres (area=7.2e+11 for
    0.72 um^2); the combined diode models take um^2 and um, and with the big numbers simulate a junction
    1e12 times too large.  Values already in um^2 / um (below 1e6 / 1e3) are left alone."""
    def fix(m):
        def val(key, big, scale):
            def sub(k):
                v = float(k.group(2))
                return "%s=%.6g" % (k.group(1), v * scale if v >= big else v)
            return lambda s: re.sub(r"\b(%s)=([0-9.eE+-]+)" % key, sub, s)
        rest = val("area", 1e6, 1e-12)(m.group(2))
        return m.group(1) + val("perim|pj", 1e3, 1e-6)(rest)
    return DIODE_LINE.sub(fix, text)


def diode_deck(corner, cells):
    """Antenna diodes: each instance twice, its pin held by its own source at 0 V and at VDD (VPWR = VPB = VDD,
    VGND = VNB = 0).  DC: the current into the pin at VDD (reverse leakage); AC 1 MHz: the pin capacitance at
    both biases (the junction capacitance falls with reverse bias; the Liberty takes the mean over the swing)."""
    L, vdd = C.deck_header(corner, sorted({p for _, _, p in cells}), "diodes: reverse leakage, pin capacitance")
    L.append(f"Vpwr vpwr 0 dc {vdd:g}")
    ctl = [".control", "set noaskquit", f"option gmin={C.LEAK_GMIN:g} abstol={C.LEAK_ABSTOL:g}", "op"]
    for short, full, path in cells:
        ports = C.subckt_ports(path, full)
        for tag, v in (("lo", 0.0), ("hi", vdd)):
            conn = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", "DIODE": f"d_{short}_{tag}"}
            L.append(f"V_{short}_{tag} d_{short}_{tag} 0 dc {v:g} ac 1")
            L.append(C.instance(f"X_{short}_{tag}", full, ports, conn))
        ctl.append(f'let i_{short} = i(v_{short}_hi)')
        ctl.append(f'echo "DC {short} $&i_{short}"')
    ctl.append("ac lin 1 1e6 1e6")
    for short, _, _ in cells:
        for tag in ("lo", "hi"):
            ctl.append(f"let c_{short}_{tag} = -imag(i(v_{short}_{tag}))/(2*pi*1e6)")
            ctl.append(f'echo "AC {short} {tag} $&c_{short}_{tag}"')
    ctl += ["quit", ".endc"]
    return "\n".join(L + ctl + [".end"]) + "\n"


def run_diode(corner, cells, workdir):
    """Returns {short: {"leak_nW", "i_diode_A" (into the pin at VDD), "cap_lo_pF", "cap_hi_pF", "cap_pF" (mean)}}.
    The netlists are simulated from copies in workdir with their diode lines in simulation units."""
    os.makedirs(workdir, exist_ok=True)
    sim = []
    for short, full, path in cells:
        copy = os.path.join(workdir, "%s.sim.spice" % short)
        with open(copy, "w") as f:
            f.write(diode_sim_units(open(path).read()))
        sim.append((short, full, copy))
    out, dt, rc = C.run_ngspice(workdir, "diode.sp", diode_deck(corner, sim))
    vdd = C.corner(corner)[2]
    res = {}
    for m in re.finditer(r"^DC\s+(\S+)\s+(\S+)$", out, re.M):
        i = -float(m.group(2))   # ngspice: current into the source's + node; the pin draws the opposite
        res.setdefault(m.group(1), {}).update(leak_nW=C.leak_nw(i * vdd), i_diode_A=i)
    for m in re.finditer(r"^AC\s+(\S+)\s+(lo|hi)\s+(\S+)$", out, re.M):
        res.setdefault(m.group(1), {})["cap_%s_pF" % m.group(2)] = float(m.group(3)) * 1e12
    for d in res.values():
        if "cap_lo_pF" in d and "cap_hi_pF" in d:
            d["cap_pF"] = (d["cap_lo_pF"] + d["cap_hi_pF"]) / 2
    need = {"leak_nW", "i_diode_A", "cap_lo_pF", "cap_hi_pF", "cap_pF"}
    missing = [s for s, _, _ in cells if set(res.get(s, {})) != need]
    if rc != 0 or missing:
        raise RuntimeError(f"diode {corner}: rc={rc}, missing {missing} (see {workdir}/diode.sp.log)")
    return res


def run_static(corner, cells, workdir, stats=None, trimmed=True):
    """Returns {short: {"leak_nW": .., "cap_pF": ..}}; stats (a dict), if given, gets runtime_s and cpu_s."""
    st = {}
    out, dt, rc = C.run_ngspice(workdir, "static.sp", static_deck(corner, cells, trimmed), st)
    if stats is not None:
        stats.update(runtime_s=round(dt, 2), cpu_s=round(st["cpu_s"], 2))
    vdd = C.corner(corner)[2]
    res = {}
    for m in re.finditer(r"^(DC|AC)\s+(\S+)\s+(\S+)$", out, re.M):
        d = res.setdefault(m.group(2), {})
        if m.group(1) == "DC":
            d["leak_nW"] = C.leak_nw(-float(m.group(3)) * vdd)
            d["i_vpwr_A"] = -float(m.group(3))
        else:
            d["cap_pF"] = float(m.group(3)) * 1e12
    missing = [s for s, _, _ in cells if set(res.get(s, {})) != {"leak_nW", "i_vpwr_A", "cap_pF"}]
    if rc != 0 or missing:
        raise RuntimeError(f"static {corner}: rc={rc}, missing {missing} (see {workdir}/static.sp.log)")
    return res
