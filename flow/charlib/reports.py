"""Reports of the characterisation (written by `flow/characterize.py --reports`):

reports/timing.md           Rdh/Rdl per arc (every timed cell, one arc per input pin and sense) and corner
                            (slope of the delay tables against load, with fit error); clk cells rise/fall
                            imbalance; temperature inversion (ss 1.62 V at -40 C vs 125 C); the linear model
                            delay = Rout x C_load against the tables; our cells beside the kit's hd cells of the
                            same drive on the same bench (tt).
reports/char_extraction.md  C-only vs RC extraction on the biggest cells (the extraction decision) and the
                            transient step check.
"""
import math
import os
import re
import time

from . import common as C

SLEW_FIT_IDX = 1            # Rd fit on the 25 ps (30-70 %) slew row, all 7 loads
REF_POINT = (2, 3)          # kit comparison point: slew 0.06 ns, load 7 fF x drive
BIG = ("inv_16", "buf_16", "clkinv_8", "clkbuf_16")
STEP_CHECK = ("inv_1", "inv_16", "buf_1", "buf_16")        # against the fine reference, whole grid
STEP_CORNERS = ("tt_025C_1v80", "ff_n40C_1v98")            # ff: the fastest edges
STEP_DIV_FINE = C.TMAX_DIV * 4    # reference step: 1/32 of the fastest edge of the point
DETAIL = ("tt_025C_1v80", "ss_125C_1v62", "ff_n40C_1v98")  # the corners of the detailed tables
SHORTS = [f"{k}_{n}" for k, n in C.TIMED]
ARCS = [(s, a["id"]) for s in SHORTS for a in C.cell_info(s)["arcs"]]     # every arc, library order
MIN_DELAY = 0.02            # ns: ratios only where both delays exceed this


def arc(r, aid=None):
    """One arc of a run_grid result as one dict (its tables and pin capacitance with the grid's slews and loads
    and the session's cpu_s): the arc `aid` (common.arc_id), or the first (a driver's only one)."""
    a = next(x for x in r["arcs"] if aid is None or x["id"] == aid)
    return dict(a, slews=r["slews"], loads=r["loads"], cpu_s=r["cpu_s"])


def leak_mean(r):
    """Leakage (nW) of a run_grid result: the mean over the input states (the Liberty's cell_leakage_power)."""
    return sum(r["leak_nw"]) / len(r["leak_nw"])


def label(short, aid):
    """A row's name: the cell, with the arc's id (its input pin, and sense on a mux's select) when the cell has
    more than one input."""
    return short if len(C.cell_info(short)["inputs"]) == 1 else f"{short} {aid}"


def fit(xs, ys):
    """Least squares y = a + b x -> (b, a, rms residual, max |residual|)."""
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    b = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs)
    a = my - b * mx
    res = [y - (a + b * x) for x, y in zip(xs, ys)]
    return b, a, math.sqrt(sum(r * r for r in res) / n), max(abs(r) for r in res)


def rd(r, key, row=SLEW_FIT_IDX):
    """Rd in ohm (ns/pF = kohm) from table `key` at slew row `row`; fit error as % of the largest delay."""
    b, a, rms, mx = fit(r["loads"], r[key][row])
    return dict(R=b * 1e3, d0_ps=a * 1e3, rms_pct=100 * rms / r[key][row][-1], max_pct=100 * mx / r[key][row][-1])


def kit_areas():
    txt = open(C.KIT_LIB_TT).read()
    out = {}
    for s in C.kit_shorts(C.TIMED):
        k = txt.find(f'cell ("{C.cell_name(s, C.KIT)}")')
        m = re.compile(r"^\s*area\s*:\s*([0-9.]+)", re.M).search(txt, k) if k >= 0 else None
        out[s] = float(m.group(1)) if m else float("nan")
    return out


def f(x, d=1):
    return "n/a" if x is None or x != x else f"{x:.{d}f}"


def section_rd(res):
    L = ["## Output resistance Rdh / Rdl per corner", "",
         f"Rd = least-squares slope of the 50 % delay against the output load on the {C.SLEWS_NS[SLEW_FIT_IDX]} ns "
         "input-slew row of the table, over its 7 loads (ohm; Rdh from cell_rise, Rdl from cell_fall). "
         "Fit error = rms / max residual as % of the delay at the largest load.", ""]
    cs = [c for c in DETAIL if c in res]
    L.append("| cell | " + " | ".join(f"{c} Rdh / Rdl (ohm) | fit err rms/max (%)" for c in cs) + " |")
    L.append("|---|" + "---|---|" * len(cs))
    for s, pin in ARCS:
        row = [label(s, pin)]
        for c in cs:
            r = arc(res[c]["cells"][s], pin)
            h, lo = rd(r, "cell_rise"), rd(r, "cell_fall")
            row.append(f"{h['R']:.0f} / {lo['R']:.0f}")
            row.append(f"{h['rms_pct']:.1f}/{h['max_pct']:.1f} , {lo['rms_pct']:.1f}/{lo['max_pct']:.1f}")
        L.append("| " + " | ".join(row) + " |")
    return L + [""]


def section_clk(res):
    L = ["## Clock cells: rise against fall", "",
         "Imbalance = (cell_rise - cell_fall) / min(cell_rise, cell_fall) over the table points where both "
         f"delays are above {MIN_DELAY * 1e3:g} ps (at slow input slews and small loads the delays approach 0 and "
         "a ratio means nothing; the absolute difference covers all 49 points), and at the middle point "
         "(slew 0.15 ns, load index 4); the same for the transitions (all points). The clock mux: every arc.", "",
         "| cell | corner | delay Tr-Tf min .. max (ps) | delay imbalance min .. max (%) | at mid (%) | "
         "transition imbalance min .. max (%) | at mid (%) |",
         "|---|---|---|---|---|---|---|"]
    for s, aid in ARCS:
        if not s.startswith("clk"):
            continue
        for c in [c for c in DETAIL if c in res]:
            r = arc(res[c]["cells"][s], aid)
            dd = [(x - y) * 1e3 for ra, rb in zip(r["cell_rise"], r["cell_fall"]) for x, y in zip(ra, rb)]
            out = [f"{min(dd):+.1f} .. {max(dd):+.1f}"]
            for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
                v = [(x - y) / min(x, y) * 100 for ra, rb in zip(r[a], r[b]) for x, y in zip(ra, rb)
                     if min(x, y) > MIN_DELAY]
                mid = (r[a][3][3] - r[b][3][3]) / min(r[a][3][3], r[b][3][3]) * 100
                out += [f"{min(v):+.1f} .. {max(v):+.1f}", f"{mid:+.1f}"]
            L.append(f"| {label(s, aid)} | {c} | " + " | ".join(out) + " |")
    return L + [""]


def section_tinv(hot, cold):
    ph, th, vh = C.corner(hot["corner"])
    pc, tc, vc = C.corner(cold["corner"])
    L = [f"## Temperature inversion: {ph}, {vh:g} V, {tc:g} C ({cold['corner']}) against {th:g} C ({hot['corner']})", "",
         "Per arc and edge: the number of the 49 table points where the delay at -40 C is larger than at 125 C, "
         "the largest difference cold - hot (ps) and where it occurs (input slew ns, load pF), and the cold/hot "
         f"ratio range over the points where both delays are above {MIN_DELAY * 1e3:g} ps.", "",
         "| cell | edge | points cold > hot | max cold - hot (ps) | at (slew, load) | cold/hot min .. max |",
         "|---|---|---|---|---|---|"]
    total, anyc = 0, []
    for s, pin in ARCS:
        h, c = arc(hot["cells"][s], pin), arc(cold["cells"][s], pin)
        for key in ("cell_rise", "cell_fall"):
            diff, ratio = [], []
            for i, (rh, rc) in enumerate(zip(h[key], c[key])):
                for j, (x, y) in enumerate(zip(rh, rc)):
                    diff.append(((y - x) * 1e3, i, j))
                    if x > MIN_DELAY and y > MIN_DELAY:
                        ratio.append(y / x)
            n = sum(1 for d, _, _ in diff if d > 0)
            total += n
            dmax, i, j = max(diff)
            if n:
                anyc.append(f"{label(s, pin)} {key.split('_')[1]} ({n})")
            L.append(f"| {label(s, pin)} | {key} | {n} | {dmax:+.1f} | ({C.sig(h['slews'][i])}, {C.sig(h['loads'][j])}) | "
                     f"{min(ratio):.2f} .. {max(ratio):.2f} |")
    full = [a for a in anyc if a.endswith("(49)")]
    L += ["", (f"Delay is larger at {tc:g} C than at {th:g} C at {total} of {len(ARCS) * 98} table points: "
               + ", ".join(anyc) + ". Slower cold at all 49 points: " + (", ".join(full) or "none") + "."
               if total else f"Delay is never larger at {tc:g} C than at {th:g} C on these tables (no inversion at {vh:g} V).")]
    kc = kit_inversion() if (hot["corner"], cold["corner"]) == ("ss_100C_1v60", "ss_n40C_1v60") else []
    if kc:
        L += ["", "For reference, the kit's own Liberty files (ss_n40C_1v60 against ss_100C_1v60, read in place), "
              "points where the cold delay is larger: " + ", ".join(kc) + "."]
    return L + [""]


def kit_tables(path, cell):
    """{cell_rise: rows, cell_fall: rows} of one kit cell (plain parse of its Liberty text)."""
    txt = open(path).read()
    k = txt.find(f'cell ("{cell}")')
    end = txt.find("\n    cell (", k + 10)
    body = txt[k:end]
    out = {}
    for key in ("cell_rise", "cell_fall"):
        m = re.search(key + r' \("[^"]*"\) \{.*?values\s*\((.*?)\);', body, re.S)
        if m:
            out[key] = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', m.group(1))]
    return out


def kit_inversion():
    d = os.path.join(C.PDK, f"libs.ref/{C.KIT}/lib")
    cold, hot = os.path.join(d, f"{C.KIT}__ss_n40C_1v60.lib"), os.path.join(d, f"{C.KIT}__ss_100C_1v60.lib")
    if not (os.path.exists(cold) and os.path.exists(hot)):
        return []
    out = []
    for s in ("inv_1", "inv_4", "buf_1", "clkinv_2"):
        a, b = kit_tables(cold, C.cell_name(s, C.KIT)), kit_tables(hot, C.cell_name(s, C.KIT))
        for key in ("cell_rise", "cell_fall"):
            if key in a and key in b:
                n = sum(1 for ra, rb in zip(a[key], b[key]) for x, y in zip(ra, rb) if x > y)
                out.append(f"{s} {key.split('_')[1]} {n}/{sum(len(r) for r in a[key])}")
    return out


def section_linear(res):
    L = ["## Linear model against the tables (tt)", "",
         "Model: delay = Rout x (Cwire + sum Cin) = Rd x C_load, with Rd the fitted slope above (per edge) and "
         "C_load the table's load index. Gap = (table - model) / table over the points with a table delay "
         "above 5 ps: mean |gap| over the whole table, and the gap at the largest load for the fastest and the "
         "slowest input slew. The model has no intrinsic delay and no slew term; with the fitted intercept "
         "added (d0 + Rd C) the gap is the last column.", "",
         "| cell | edge | mean abs gap (%) | gap at max load, fastest / slowest slew (%) | mean abs gap with intercept, fastest slew row (%) |",
         "|---|---|---|---|---|"]
    r0 = res["tt_025C_1v80"]["cells"]
    for s, pin in ARCS:
        r = arc(r0[s], pin)
        for key in ("cell_rise", "cell_fall"):
            fr = rd(r, key)
            R = fr["R"] * 1e-3
            gaps = [(d - R * c) / d for row in r[key] for d, c in zip(row, r["loads"]) if d > 0.005]
            g0 = (r[key][0][-1] - R * r["loads"][-1]) / r[key][0][-1]
            g6 = (r[key][-1][-1] - R * r["loads"][-1]) / r[key][-1][-1]
            wi = [abs(d - (fr["d0_ps"] * 1e-3 + R * c)) / d for d, c in zip(r[key][0], r["loads"]) if d > 0.005]
            L.append(f"| {label(s, pin)} | {key} | {100 * sum(map(abs, gaps)) / len(gaps):.1f} | {100 * g0:+.1f} / {100 * g6:+.1f} | "
                     f"{100 * sum(wi) / len(wi):.1f} |")
    return L + [""]


def section_kit(res, kit):
    areas = kit_areas()
    i, j = REF_POINT
    r_tt = res["tt_025C_1v80"]["cells"]
    k_tt = kit["cells"]
    sl, ld = C.SLEWS_NS[i], C.LOADS_FF_PER_DRIVE[j]
    L = ["## Beside the kit (sky130_fd_sc_hd, tt 25 C 1.8 V, same bench)", "",
         "The kit cells' layouts were read in place from `libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds` and "
         "extracted (Magic, the same C + extresist RC flow) into `build/char/kit/`, then simulated on the same "
         "grid as ours (same drive => same load index). Values at the reference point: input slew "
         f"{sl} ns, load {ld:g} fF x drive. The logic cells have a row per arc (input pin and sense; the other "
         "inputs at the values that make the output follow it), the kit's on the same arc (clkmux2 beside the "
         "kit's mux2 of the same drive: the kit has no clock mux). Cin = the arc's pin. Energy = internal energy per "
         "output transition (mean of rise and fall, the C_load VDD^2 part excluded). Leakage = mean over the "
         "input states. Rout = (Rdh + Rdl) / 2. Each cell: ours / kit.", "",
         "| cell | Rdh (ohm) | Rdl (ohm) | delay rise (ps) | delay fall (ps) | trans rise (ps) | trans fall (ps) | "
         "Cin (fF) | energy (fJ) | leakage (nW) | area (um2) | area x Rout (um2 kohm) | ratio ours/kit |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for s, pin in ARCS:
        k, n = s.rsplit("_", 1)
        ks, scale = C.kit_ref(k, int(n))
        if scale != 1:
            continue                  # past the kit's largest drive: reports/hvt.md
        a, b = arc(r_tt[s], pin), arc(k_tt[ks], pin)
        row = [label(s, pin)]
        ar = {"o": C.cell_area(s), "k": areas[ks]}
        rout = {}
        for tag, r in (("o", a), ("k", b)):
            rout[tag] = (rd(r, "cell_rise")["R"] + rd(r, "cell_fall")["R"]) / 2
        row.append(f"{rd(a, 'cell_rise')['R']:.0f} / {rd(b, 'cell_rise')['R']:.0f}")
        row.append(f"{rd(a, 'cell_fall')['R']:.0f} / {rd(b, 'cell_fall')['R']:.0f}")
        for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            row.append(f"{a[key][i][j] * 1e3:.1f} / {b[key][i][j] * 1e3:.1f}")
        row.append(f"{(a['cin_rise_pf'] + a['cin_fall_pf']) * 500:.2f} / {(b['cin_rise_pf'] + b['cin_fall_pf']) * 500:.2f}")
        ea = (a["rise_power"][i][j] + a["fall_power"][i][j]) * 500
        eb = (b["rise_power"][i][j] + b["fall_power"][i][j]) * 500
        row.append(f"{ea:.2f} / {eb:.2f}")
        row.append(f"{C.sig(leak_mean(r_tt[s]), 3)} / {C.sig(leak_mean(k_tt[ks]), 3)}")
        row.append(f"{ar['o']:.3f} / {ar['k']:.3f}")
        ax = {t: ar[t] * rout[t] * 1e-3 for t in ("o", "k")}
        row.append(f"{ax['o']:.2f} / {ax['k']:.2f}")
        row.append(f"{ax['o'] / ax['k']:.2f}")
        L.append("| " + " | ".join(row) + " |")
    L += ["", "Our pfets are `pfet_01v8` (svt) and `pfet_01v8_hvt` in the hvt variants (family + h), the kit's "
          "`pfet_01v8_hvt`, in its drivers and in its nand2, nor2, and2 and mux2 alike (our logic cells are standard-Vt "
          "only): in the standard-Vt cells this is the leakage difference in the states with the pull-ups off. "
          "clkbuf_20 / clkbuf_24, past the kit's largest clock buffer, are beside its clkbuf_16 in reports/hvt.md.", ""]
    return L


def section_static(res):
    cs = [c for c in DETAIL if c in res]
    L = ["## Tie and physical cells", "",
         "Leakage = VPWR current x VDD at DC (VPB = VPWR, VNB = VGND, tie outputs open; gmin 1e-15 S; below "
         f"{C.LEAK_RES_NW:g} nW written as 0). Decap capacitance = small-signal VPWR-VGND capacitance at 1 MHz "
         "on the extracted netlist (also a comment in the Liberty cell).", "",
         "| cell | area (um2) | " + " | ".join(f"{c} leakage (nW)" for c in cs) + " | " +
         " | ".join(f"{c} C (fF)" for c in cs) + " |", "|---|---|" + "---|" * (2 * len(cs))]
    for s in [f"{t}_1" for t, _, _ in C.TIES] + list(C.PHYSICAL):
        row = [s, f"{C.cell_area(s):.4f}"] + [C.sig(res[c]["static"][s]["leak_nW"], 3) for c in cs]
        row += [f"{res[c]['static'][s]['cap_pF'] * 1e3:.2f}" if s.startswith("decap") else "" for c in cs]
        L.append("| " + " | ".join(row) + " |")
    return L + [""]


def section_corners(res):
    """Rdh/Rdl, leakage and clock balance at every corner (one column per corner)."""
    cs = [c for c in C.CORNERS if c in res]
    head = "| cell | " + " | ".join(cs) + " |"
    sep = "|---|" + "---|" * len(cs)
    L = ["## Every corner: Rdh / Rdl, leakage, clock balance", "",
         "Corners (process section of `libs.tech/combined/sky130.lib.spice`, temperature, VDD): " +
         "; ".join(f"`{c}` = {C.corner_label(c)}" for c in cs) + ". The kit's corner names are its "
         "sky130_fd_sc_hd Liberty names with the same conditions.", "",
         f"### Rdh / Rdl (ohm)", "", f"Fitted as above ({C.SLEWS_NS[SLEW_FIT_IDX]} ns input-slew row).", "", head, sep]
    for s, pin in ARCS:
        L.append(f"| {label(s, pin)} | " + " | ".join(f"{rd(arc(res[c]['cells'][s], pin), 'cell_rise')['R']:.0f} / "
                                                     f"{rd(arc(res[c]['cells'][s], pin), 'cell_fall')['R']:.0f}"
                                                     for c in cs) + " |")
    L += ["", "### Leakage (nW)", "", "Logic cells: mean over the input states (the Liberty's cell_leakage_power); "
          "ties and physical cells: VPWR current x VDD at DC.", "", head, sep]
    for s in SHORTS:
        L.append(f"| {s} | " + " | ".join(C.sig(leak_mean(res[c]["cells"][s]), 3) for c in cs) + " |")
    for s in [f"{t}_1" for t, _, _ in C.TIES] + list(C.PHYSICAL):
        L.append(f"| {s} | " + " | ".join(C.sig(res[c]["static"][s]["leak_nW"], 3) for c in cs) + " |")
    L += ["", "### Balance", "", "Per arc: Rdh / Rdl (1 = balanced pull-up and pull-down). Clock cells also: "
          "(cell_rise - cell_fall) / min at the middle point of the table (slew 0.15 ns, load index 4), %.", "",
          head, sep]
    for s, pin in ARCS:
        row = []
        for c in cs:
            r = arc(res[c]["cells"][s], pin)
            x = f"{rd(r, 'cell_rise')['R'] / rd(r, 'cell_fall')['R']:.2f}"
            if s.startswith("clk"):
                a, b = r["cell_rise"][3][3], r["cell_fall"][3][3]
                x += f" ({(a - b) / min(a, b) * 100:+.1f} %)"
            row.append(x)
        L.append(f"| {label(s, pin)} | " + " | ".join(row) + " |")
    return L + [""]


def timing_md(res, kit):
    L = ["# ifpac_12t timing views: fits, balance, temperature, linear model, kit", "",
         "Generated by `python3 flow/characterize.py --reports` from the characterisation results "
         "(`build/char/results/*.json`, the same numbers as `views/lib/*.lib` before rounding). "
         "Delays at 50 %, slews 30-70 %, loads = total output net capacitance.", "",
         "Method, in short: Magic RC extraction of each layout (reports/char_extraction.md); one ngspice session "
         "per cell and corner loops, per arc (one per input pin and sense, the other inputs at the values that "
         "make the output follow it), "
         "over the 7 x 7 grid (input slews "
         + ", ".join(C.sig(x) for x in C.SLEWS_NS) + " ns for every cell; loads "
         + ", ".join(C.sig(x) for x in C.LOADS_FF_PER_DRIVE) + " fF x drive). The input is a linear ramp lasting "
         "slew / 0.4. Internal energy = energy from VPWR over the edge's window minus the static current, minus "
         "C_load x VDD x (output swing) for a rising output. Pin capacitance = charge delivered by the input "
         "source over the whole edge / VDD (rise and fall separately) at the grid point slew 0.15 ns, load "
         "index 4; it includes the Miller charge of the full output swing.", ""]
    L += section_rd(res)
    L += section_clk(res)
    L += section_corners(res)
    L += section_tinv(res["ss_125C_1v62"], res["ss_n40C_1v62"])
    L += section_tinv(res["ss_100C_1v60"], res["ss_n40C_1v60"])
    L += section_linear(res)
    L += section_kit(res, kit)
    L += section_static(res)
    return "\n".join(L)


def cmp_tables(a, b, keys=("cell_rise", "cell_fall", "rise_transition", "fall_transition"), floor=MIN_DELAY):
    """Largest and mean |a-b|/|b| over points with |b| > floor (ns)."""
    d = [abs(x - y) / abs(y) for k in keys for ra, rb in zip(a[k], b[k]) for x, y in zip(ra, rb) if abs(y) > floor]
    return 100 * max(d), 100 * sum(d) / len(d)


def step_errors(a, ref, vdd):
    """a against the fine reference over the whole grid: max relative delay/transition error (%, points above
    MIN_DELAY), max absolute error (ps, all points), max energy error (% of |E| + C_load VDD^2 / 2, the energy
    of the output transition)."""
    rel, _ = cmp_tables(a, ref)
    ab = max(abs(x - y) * 1e3 for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
             for ra, rb in zip(a[k], ref[k]) for x, y in zip(ra, rb))
    en = max(abs(x - y) / (abs(y) + c * vdd * vdd / 2) * 100 for k in ("rise_power", "fall_power")
             for ra, rb in zip(a[k], ref[k]) for x, y, c in zip(ra, rb, ref["loads"]))
    return rel, ab, en


def extraction_md(res, conly, steps):
    res_tt = {s: arc(r) for s, r in res["tt_025C_1v80"]["cells"].items()}
    L = ["# Extraction and step decisions for characterisation", "",
         "Generated by `python3 flow/characterize.py --reports` (tt, 25 C, 1.8 V).", "",
         "## C-only against RC (extresist) netlists, biggest cells", "",
         "Both netlists come from the same Magic run (`flow/charlib/extract_char.tcl`): C = devices + every "
         "coupling/ground capacitance (`ext2spice cthresh 0`); RC = the same plus the `extresist` network "
         "(tolerance 10). Change = |C-only - RC| / RC over the 49 points of cell_rise, cell_fall, rise_transition, "
         "fall_transition (points above 20 ps).", "",
         "| cell | max change (%) | mean change (%) | cell_rise C-only / RC at slew 0.025 ns, load index 4 (ns) |",
         "|---|---|---|---|"]
    worst = 0
    for s in BIG:
        mx, mn = cmp_tables(arc(conly[s]), res_tt[s])
        worst = max(worst, mx)
        L.append(f"| {s} | {mx:.1f} | {mn:.1f} | {C.sig(arc(conly[s])['cell_rise'][1][3])} / "
                 f"{C.sig(res_tt[s]['cell_rise'][1][3])} |")
    L += ["", f"Decision: the largest change is {worst:.0f} % (> 1 %), so every logic cell is characterised on its "
          "RC netlist (`build/char/<cell>/<cell>.pexRC.spice`). The resistance is mostly contacts and diffusion: "
          "the sky130A Magic tech gives licon on p-diffusion 585 ohm and on n-diffusion 185 ohm per cut, poly "
          "contacts 152 ohm, diffusion 120-197 ohm/sq and li1 12.8 ohm/sq, in series with every finger's "
          "source and drain; the kit's own cells show the same size of terminal resistance when extracted the "
          "same way. Tap and fill cells have no devices and get the C netlist (Magic's extresist crashes on a "
          "cell without devices); the decaps get RC.", "",
          "## Transient step", "",
          f"Characterisation (flow/charlib/common.py): ngspice's error control with `.option {C.CHAR_OPTIONS}` and a "
          f"largest step of {C.CHAR_TMAX * 1e12:g} ps. Reference: the same grid with every step bounded by 1/"
          f"{STEP_DIV_FINE:g} of the fastest edge of the point (min of input ramp and estimated output 30-70 % "
          "time) and the same tolerances. Previous rule: the characterisation step used before (1/"
          f"{C.TMAX_DIV:g} of the fastest edge, default tolerances). Whole 7 x 7 grid; delay/transition error "
          f"relative over points above {MIN_DELAY * 1e3:g} ps and absolute over all; energy error as % of the "
          "energy of the output transition (|internal energy| + C_load VDD^2 / 2). CPU = the ngspice session.", "",
          "| cell | corner | characterisation: delay/trans max (%) / max (ps) / energy max (%) | "
          "previous rule: delay/trans max (%) / max (ps) / energy max (%) | CPU characterisation / previous / reference (s) |",
          "|---|---|---|---|---|"]
    for (s, c), d in sorted(steps.items(), key=lambda kv: (STEP_CORNERS.index(kv[0][1]), STEP_CHECK.index(kv[0][0]))):
        vdd = C.corner(c)[2]
        new = step_errors(arc(res[c]["cells"][s]), arc(d["ref"]), vdd)
        old = step_errors(arc(d["prev"]), arc(d["ref"]), vdd)
        L.append(f"| {s} | {c} | {new[0]:.2f} / {new[1]:.2f} / {new[2]:.2f} | {old[0]:.2f} / {old[1]:.2f} / "
                 f"{old[2]:.2f} | {res[c]['cells'][s]['cpu_s']:.1f} / {d['prev']['cpu_s']:.1f} / "
                 f"{d['ref']['cpu_s']:.1f} |")
    L.append("")
    return "\n".join(L)


def make_all(jobs, characterise_corner, save_results, load_results, reuse=False):
    """Run what the reports need beyond the Liberty corners (or, with reuse, load it from the last run) and
    write the two reports. Returns errors."""
    res = {}
    for c in C.CORNERS:
        try:
            res[c] = load_results(c)
        except OSError:
            return [f"reports need the results of every corner: run characterize.py --corners {c} first"]
    if reuse:
        try:
            kit = load_results("kit_tt_025C_1v80")
            extra = load_results("report_extra")
        except OSError as x:
            return [f"--reports-only needs a previous --reports run: {x}"]
        conly = extra["conly"]
        steps = {tuple(k.split("@")): v for k, v in extra["steps"].items()}
    else:
        errs = []
        kit, e, w = characterise_corner("tt_025C_1v80", jobs, lib=C.KIT, cells=C.kit_shorts(C.TIMED), static=False,
                                        progress=False)
        print(f"kit at tt: {w:.1f} s wall", flush=True)
        errs += e
        co, e, w = characterise_corner("tt_025C_1v80", jobs, kind="C", tag="_Conly", cells=list(BIG), static=False,
                                       progress=False)
        print(f"C-only netlists at tt: {w:.1f} s wall", flush=True)
        errs += e
        conly = co["cells"]
        # step check: the whole grid at the fine reference step and at the previous rule
        steps = {}
        from concurrent.futures import ThreadPoolExecutor
        import characterize as CH
        t0 = time.time()
        with ThreadPoolExecutor(max_workers=jobs) as ex:
            futs = {}
            for c in STEP_CORNERS:
                for s in STEP_CHECK:
                    futs[(s, c, "ref")] = ex.submit(CH.grid_task, s, c, tag="_stepref", tmax_div=STEP_DIV_FINE)
                    futs[(s, c, "prev")] = ex.submit(CH.grid_task, s, c, tag="_stepprev", tmax_div=C.TMAX_DIV,
                                                     options="")
            for (s, c, k), fu in futs.items():
                try:
                    steps.setdefault((s, c), {})[k] = fu.result()
                except RuntimeError as x:
                    errs.append(str(x))
        print(f"step check: {time.time() - t0:.1f} s wall", flush=True)
        if errs:
            return errs
        save_results(kit, "kit_tt_025C_1v80")
        save_results(dict(conly=conly, steps={f"{s}@{c}": v for (s, c), v in steps.items()}), "report_extra")
    os.makedirs(C.REPORTS, exist_ok=True)
    with open(os.path.join(C.REPORTS, "timing.md"), "w") as fh:
        fh.write(timing_md(res, kit))
    with open(os.path.join(C.REPORTS, "char_extraction.md"), "w") as fh:
        fh.write(extraction_md(res, conly, steps))
    print("reports: reports/timing.md reports/char_extraction.md", flush=True)
    return []
