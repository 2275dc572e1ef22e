#!/usr/bin/env python3
"""How much the extracted resistance adds to each driver's and logic gate's delay, ours beside the kit's, and which
resistance class adds it (`make rc-report` -> reports/rc_extraction.md).

Every driver (every family and drive, standard-Vt and hvt), every logic gate, and the kit's sky130_fd_sc_hd cell
each is compared with (flow/charlib/common.py kit_ref: the same family and drive, clkbuf_20/24 against clkbuf_16)
go through the characterisation's Magic extraction (flow/charlib/extract_char.tcl, flow/charlib/extract.py): the
C-only netlist and the RC (extresist) netlist of one run.  One bench for all: tt_025C_1v80, the input a linear ramp
of 0.1 ns 30-70 % slew (0.25 ns 0-100 %) up then down, the output loaded with 20 fF x drive (the kit cell with
20 fF x its own drive), 50 % -> 50 % delay of the rising and the falling output; a gate on each arc (charlib's
cell_info: per input and sense, that input switches, the others at the values that make the output follow it),
reported on its worst arc.
  increase = (t_RC - t_C) / t_C, rise and fall.
Contributors: the same extraction again with a copy of the kit's Magic tech file in which one class of
resistance is set to 1 milliohm (per square or per contact), everything else unchanged; the share of a class
is (t_RC - t_RC without it) / (t_RC - t_C), on the worse edge.  The classes:
  poly   poly sheet resistance (gates and the poly that joins them)
  pc     poly contacts (licon on poly)
  licon  diffusion contacts (licon on n/p diffusion and taps)
  diff   diffusion sheet resistance
  li1    li1 sheet resistance and mcon
Shares need not add to 100 % (the classes interact, and extresist keeps a net's network only where its
resistance matters against its devices', tolerance 10).

Usage: python3 flow/rc_report.py [--no-extract] [--jobs N] [--out FILE] [--cells inv_16,buf_16]
                                 [--layouts DIR] [--work DIR] [--compare OLD.md]
  --layouts: the generator's output to measure (default build/cells); --work: extraction and bench folder
  (default build/char/rc); --compare: an earlier report of this script (e.g. from git history) whose
  increases are shown beside the new ones.
"""
import argparse
import concurrent.futures as cf
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from charlib import common as C  # noqa: E402
from charlib import extract as X  # noqa: E402

CORNER = "tt_025C_1v80"
SLEW_NS = 0.1
LOAD_FF_PER_DRIVE = 20.0
RC_DIR = os.path.join(C.CHAR_DIR, "rc")   # --work
OUT = os.path.join(C.REPORTS, "rc_extraction.md")
# Magic tech lines (extract section) each class sets to ~0: resist TYPES/PLANE VALUE and contact TYPES VALUE.
CLASSES = {
    "poly": (r"resist\s+\(allpolynonres\)/active",),
    "pc": (r"contact\s+pc,xpc",),
    "licon": (r"contact\s+ndc,nsc\b", r"contact\s+ndic,", r"contact\s+pdc,psc\b", r"contact\s+pdic,"),
    "diff": (r"resist\s+\(\*ndiff,nsd\)/active", r"resist\s+\(\*pdiff,\*psd\)/active"),
    "li1": (r"resist\s+\(allli\)/locali", r"contact\s+mcon\b"),
}
# Tolerances: the characterisation's (trtol=1 reltol=3e-5 chgtol=1e-17) stop with "timestep too small" on the
# kit's inv_16 with seven copies on one ideal source; every step is bounded by 1 ps instead.
OPTIONS = "reltol=1e-4"
TINY = "1"   # milliohm per square / per contact: extresist keeps its network shape, the value is nil


def variant_rc(cls):
    """A Magic rc file loading a copy of the kit's tech with the class's resistances set to TINY."""
    d = os.path.join(RC_DIR, "tech", cls)
    os.makedirs(d, exist_ok=True)
    tech_src = os.path.join(C.PDK, "libs.tech/magic/sky130A.tech")
    lines, inext, hits = open(tech_src).read().split("\n"), False, 0
    for i, ln in enumerate(lines):
        if ln.strip() == "extract":
            inext = True
        elif inext and ln.strip() == "end":
            inext = False
        if inext and any(re.match(r"\s*" + p, ln) for p in CLASSES[cls]):
            lines[i] = re.sub(r"(\S+)(\s*)$", TINY + r"\2", ln.rstrip())
            hits += 1
    if not hits:
        raise SystemExit(f"rc_report: no tech line of class {cls} in {tech_src}")
    tech = os.path.join(d, "sky130A.tech")
    with open(tech, "w") as f:
        f.write("\n".join(lines))
    rc = open(C.MAGICRC).read()
    rc2 = re.sub(r"^tech load .*$", f"tech load {tech}", rc, flags=re.M)
    if rc2 == rc:
        raise SystemExit(f"rc_report: no 'tech load' line in {C.MAGICRC}")
    path = os.path.join(d, "magicrc")
    with open(path, "w") as f:
        f.write(rc2)
    return path


def run_extract(cells, kit, top, magicrc, log):
    """flow/charlib/extract.py into `top` with `magicrc` (its folder and rc file are module settings)."""
    saved = C.CHAR_DIR, C.MAGICRC
    C.CHAR_DIR, C.MAGICRC = top, magicrc
    try:
        return X.extract(cells, kit=kit, log=log)
    finally:
        C.CHAR_DIR, C.MAGICRC = saved


def extract_job(job):
    top, rcf, ours, kit = job
    return run_extract(ours, False, top, rcf, os.path.join(top, "magic.log")) + \
        run_extract(kit, True, top, rcf, os.path.join(top, "magic_kit.log"))


def netlist(top, cell, kind, kit):
    return os.path.join(top, "kit", cell, f"{cell}.pex{kind}.spice") if kit else \
        os.path.join(top, cell, f"{cell}.pex{kind}.spice")


def renamed(src, cell, tag, wd):
    """A copy of the netlist with its subckt named <cell>__<tag> (several views in one deck)."""
    dst = os.path.join(wd, f"{cell}__{tag}.spice")
    text = re.sub(r"^(\.subckt\s+)" + re.escape(cell) + r"\b", r"\g<1>" + f"{cell}__{tag}", open(src).read(),
                  flags=re.M | re.I)
    with open(dst, "w") as f:
        f.write(text)
    return dst


def bench(cell, drive, arcs, views, wd):
    """{(tag, arc id): (rise_s, fall_s)} for the views [(tag, netlist)] of one cell and its arcs (cell_info), one
    ngspice session."""
    os.makedirs(wd, exist_ok=True)
    paths = [(tag, renamed(p, cell, tag, wd)) for tag, p in views]
    L, vdd = C.deck_header(CORNER, [p for _, p in paths], f"{cell} RC vs C delay")
    ramp = SLEW_NS * 1e-9 * C.RAMP_FULL_PER_SLEW
    t1 = 0.1e-9
    t2 = t1 + ramp + 2.0e-9
    tend = t2 + ramp + 2.0e-9
    L += [f".option {OPTIONS}", "Vpwr vpwr 0 {vdd}",
          f"Vin a 0 pwl(0 0 {t1:g} 0 {t1 + ramp:g} {vdd:g} {t2:g} {vdd:g} {t2 + ramp:g} 0)"]
    out = C.cell_info(cell.split("__", 1)[1])["out"]
    load = LOAD_FF_PER_DRIVE * drive * 1e-15
    runs = [(tag, p, arc) for tag, p in paths for arc in arcs]
    for i, (tag, p, arc) in enumerate(runs):
        ports = C.subckt_ports(p, f"{cell}__{tag}")
        conn = {arc["pin"]: "a", out: f"y{i}", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0",
                **{q: "vpwr" if v else "0" for q, v in arc["side"].items()}}
        L += [C.instance(f"X{i}", f"{cell}__{tag}", ports, conn), f"Cl{i} y{i} 0 {load:g}"]
    ctl = [".control", "set noaskquit", f"tran 1p {tend:g} 0 1p"]
    for i, (tag, _, arc) in enumerate(runs):
        rin, fin = ("fall", "rise") if arc["inverting"] else ("rise", "fall")
        ctl += [f"meas tran r{i} trig v(a) val={vdd / 2:g} {rin}=1 targ v(y{i}) val={vdd / 2:g} rise=1",
                f"meas tran f{i} trig v(a) val={vdd / 2:g} {fin}=1 targ v(y{i}) val={vdd / 2:g} fall=1",
                f'echo "DL {tag} {arc["id"]} $&r{i} $&f{i}"']
    ctl += ["quit", ".endc"]
    text, _, rc = C.run_ngspice(wd, "rc.sp", "\n".join(L + ctl + [".end"]) + "\n")
    res = {(m.group(1), m.group(2)): (float(m.group(3)), float(m.group(4)))
           for m in re.finditer(r"^DL (\S+) (\S+) (\S+) (\S+)$", text, re.M)}
    if rc or len(res) != len(runs):
        raise SystemExit(f"rc_report: {cell}: ngspice rc={rc}, got {sorted(res)} (see {wd}/rc.sp.log)")
    return res


def pct(a, b):
    return 100.0 * (a - b) / b


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--no-extract", action="store_true", help="reuse the netlists under build/char/rc")
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--out", default=OUT)
    ap.add_argument("--cells", help="comma-separated short names (default: every driver and gate)")
    ap.add_argument("--layouts", help="folder of the layouts (.mag) to measure (default build/cells)")
    ap.add_argument("--work", help="extraction and bench folder (default build/char/rc)")
    ap.add_argument("--compare", help="an earlier report of this script: its increases beside the new ones")
    a = ap.parse_args()
    global RC_DIR
    if a.layouts:
        C.CELLS_DIR = os.path.abspath(a.layouts)
    if a.work:
        RC_DIR = os.path.abspath(a.work)
    old = {}
    if a.compare:
        for ln in open(a.compare):
            c = [x.strip() for x in ln.split("|")]
            if len(c) >= 11 and c[1] and c[2] and "/" in c[5] and c[1] != "cell":   # the drivers' table only
                old[c[1]] = c[5]
    drivers, gates = list(C.DRIVERS), list(C.GATE_CELLS)
    if a.cells:
        want = a.cells.split(",")
        drivers = [(k, n) for k, n in drivers if f"{k}_{n}" in want]
        gates = [(k, n) for k, n in gates if f"{k}_{n}" in want]
    ours = [C.cell_name(f"{k}_{n}") for k, n in drivers + gates]
    kits = list(dict.fromkeys(C.kit_ref(k, n)[0] for k, n in drivers + gates))
    kit = [C.cell_name(s, C.KIT) for s in kits]
    tops = {"RC": RC_DIR}
    tops.update({cls: os.path.join(RC_DIR, "no_" + cls) for cls in CLASSES})
    if not a.no_extract:
        jobs = [("RC", C.MAGICRC)] + [(cls, variant_rc(cls)) for cls in CLASSES]

        # one process per extraction: run_extract changes module settings
        with cf.ProcessPoolExecutor(a.jobs) as pool:
            errs = [e for r in pool.map(extract_job, [(tops[t], rcf, ours, kit) for t, rcf in jobs]) for e in r]
        if errs:
            raise SystemExit("rc_report: extraction failed: " + "; ".join(errs[:3]))

    def views(cell, kitcell):
        v = [("C", netlist(RC_DIR, cell, "C", kitcell)), ("RC", netlist(RC_DIR, cell, "RC", kitcell))]
        return v + [(cls, netlist(tops[cls], cell, "RC", kitcell)) for cls in CLASSES]

    work = [(C.cell_name(f"{k}_{n}"), n, C.cell_info(f"{k}_{n}")["arcs"], False) for k, n in drivers + gates]
    work += [(C.cell_name(s, C.KIT), int(s.rsplit("_", 1)[1]), C.cell_info(s)["arcs"], True) for s in kits]
    with cf.ThreadPoolExecutor(a.jobs) as pool:
        futs = {w[0]: pool.submit(bench, w[0], w[1], w[2], views(w[0], w[3]), os.path.join(RC_DIR, "bench", w[0]))
                for w in work}
        res = {c: f.result() for c, f in futs.items()}

    def row(cell, aid):
        r = {tag: v for (tag, a), v in res[cell].items() if a == aid}
        (cr, cf_), (rr, rf) = r["C"], r["RC"]
        inc = (pct(rr, cr), pct(rf, cf_))
        edge = 0 if rr - cr >= rf - cf_ else 1
        added = r["RC"][edge] - r["C"][edge]
        shares = {cls: 100.0 * (r["RC"][edge] - r[cls][edge]) / added if added > 0 else 0.0 for cls in CLASSES}
        dom = max(shares, key=shares.get)
        return (cr, cf_, rr, rf), inc, edge, shares, dom

    def worst(cell):
        """(arc id, row) of the cell's arc whose delay the resistance raises most (max of rise, fall)."""
        return max(((p, row(cell, p)) for p in dict.fromkeys(p for _, p in res[cell])), key=lambda t: max(t[1][1]))

    def f1(x):
        return f"{x:.1f}"

    L = ["# RC extraction: what the resistance adds to each driver's and gate's delay", "",
         "Generated by `make rc-report` (flow/rc_report.py). Ours (build/cells) and the kit's `sky130_fd_sc_hd` "
         "cell of the same family and drive (GDS read in place; clkbuf_20/24 beside clkbuf_16) through the "
         "characterisation's Magic extraction (`flow/charlib/extract_char.tcl`): the C-only netlist and the RC "
         f"(extresist) netlist of one run. Bench: {CORNER}, input slew {SLEW_NS:g} ns (30-70 %), load "
         f"{LOAD_FF_PER_DRIVE:g} fF x drive, 50 % delay of the rising and falling output. Increase = "
         "(t_RC - t_C) / t_C.", "",
         "Contributors: the extraction again with one resistance class of the Magic tech set to 1 milliohm "
         "(poly: poly sheet; pc: poly contacts; licon: diffusion contacts; diff: diffusion sheet; li1: li1 sheet "
         "and mcon). Share = (t_RC - t_RC without the class) / (t_RC - t_C) on the edge with the larger added "
         "delay (r or f); shares need not add to 100 %.", "",
         "| cell | kit cell | rise C / RC (ps) | fall C / RC (ps) | increase rise / fall (%) | kit increase rise / fall (%) "
         "| shares on edge (%): poly / pc / licon / diff / li1 | dominant | kit dominant |"
         + (" before: increase rise / fall (%) |" if old else ""),
         "|---|---|---|---|---|---|---|---|---|" + ("---|" if old else "")]
    summary = []
    for k, n in drivers:
        cell = C.cell_name(f"{k}_{n}")
        ks = C.kit_ref(k, n)[0]
        kc = C.cell_name(ks, C.KIT)
        (cr, cf_, rr, rf), inc, edge, sh, dom = row(cell, "A")
        _, kinc, _, ksh, kdom = row(kc, "A")
        summary.append((f"{k}_{n}", max(inc), max(kinc)))
        L.append(f"| {k}_{n} | {ks} | {cr * 1e12:.1f} / {rr * 1e12:.1f} | {cf_ * 1e12:.1f} / {rf * 1e12:.1f} | "
                 f"{f1(inc[0])} / {f1(inc[1])} | {f1(kinc[0])} / {f1(kinc[1])} | "
                 + " / ".join(f1(sh[c]) for c in CLASSES) + f" ({'rf'[edge]}) | {dom} | {kdom} |"
                 + (f" {old.get(f'{k}_{n}', '-')} |" if old else ""))
    gsummary = []
    if gates:
        L += ["", "## Logic gates, worst arc", "",
              "Each arc benched (per input and sense: that input switches, the side inputs at the values that make the "
              "output follow it); the row is "
              "the arc whose delay the resistance raises most (max of rise, fall), for ours and, on its own worst arc, "
              "for the kit's gate of the same drive.", "",
              "| cell | kit cell | worst arc | rise C / RC (ps) | fall C / RC (ps) | increase rise / fall (%) | kit worst "
              "arc: increase rise / fall (%) | shares on edge (%): poly / pc / licon / diff / li1 | dominant | "
              "kit dominant |", "|---|---|---|---|---|---|---|---|---|---|"]
    for k, n in gates:
        ks = C.kit_ref(k, n)[0]
        pin, ((cr, cf_, rr, rf), inc, edge, sh, dom) = worst(C.cell_name(f"{k}_{n}"))
        kpin, (_, kinc, _, _, kdom) = worst(C.cell_name(ks, C.KIT))
        gsummary.append((f"{k}_{n}", max(inc), max(kinc)))
        L.append(f"| {k}_{n} | {ks} | {pin} | {cr * 1e12:.1f} / {rr * 1e12:.1f} | {cf_ * 1e12:.1f} / {rf * 1e12:.1f} | "
                 f"{f1(inc[0])} / {f1(inc[1])} | {kpin}: {f1(kinc[0])} / {f1(kinc[1])} | "
                 + " / ".join(f1(sh[c]) for c in CLASSES) + f" ({'rf'[edge]}) | {dom} | {kdom} |")
    L += ["", "Kit cells, shares (a gate: its worst arc):", "", "| kit cell | rise C / RC (ps) | fall C / RC (ps) | "
          "increase rise / fall (%) | shares (%): poly / pc / licon / diff / li1 | dominant |", "|---|---|---|---|---|---|"]
    for s in kits:
        kc = C.cell_name(s, C.KIT)
        _, ((cr, cf_, rr, rf), inc, edge, sh, dom) = worst(kc)
        L.append(f"| {s} | {cr * 1e12:.1f} / {rr * 1e12:.1f} | {cf_ * 1e12:.1f} / {rf * 1e12:.1f} | {f1(inc[0])} / "
                 f"{f1(inc[1])} | " + " / ".join(f1(sh[c]) for c in CLASSES) + f" ({'rf'[edge]}) | {dom} |")
    L.append("")
    for what, sm in (("drivers", summary), ("gates", gsummary)):
        if sm:
            L += [f"Worst increase (max of rise, fall), {what}: ours {max(o for _, o, _ in sm):.1f} % "
                  f"({max(sm, key=lambda t: t[1])[0]}), kit {max(kv for _, _, kv in sm):.1f} %; "
                  f"{sum(1 for _, o, kv in sm if o > kv)} of {len(sm)} {what} above their kit cell.", ""]
    with open(a.out, "w") as f:
        f.write("\n".join(L))
    print(f"rc_report: {len(summary)} drivers, {len(gsummary)} gates -> {os.path.relpath(a.out, C.ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
