#!/usr/bin/env python3
"""The solver's widths and its effort, against what the library promised:

  - every logic cell optimal in the model (bound = sites, a core of rule IDs below it) and never below
    the model-independent lower bound;
  - no cell wider than in the first release, and each width target met (tests/cases/cell_widths.tsv);
  - solver effort (z3 resource units of solving each cell, build/cells/solve_times.tsv): every cell of the
    first-release library (the cells of tests/cases/cell_widths.tsv) under PER_CELL_UNITS, and that library
    under TOTAL_UNITS. Effort, not CPU time: z3 counts its units the same way on any machine and under any
    load, so the verdict cannot change with what else runs (CPU time did: the same 28 solves took 9.3 s one
    at a time and 13.0 s eight at once on eight hardware threads). The limits are the first release's 2 s a
    cell and 10 s in all at UNITS_PER_S, the rate of those 28 cells measured one at a time (units over CPU
    seconds in all). CPU times are printed, not judged; cells past the per-cell limit are named.

With --fault-json, each limit's controls: copies of solve_times.tsv and cell_widths.tsv with one value moved just
past the limit (must be flagged) and just inside it (must not), read and judged as the real files are, their
fault-table rows written there as JSON lines; a control not caught fails the run.

Usage: test_widths.py --cells build/cells [--widths tests/cases/cell_widths.tsv] [--fault-json FILE]"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "flow"))
from inputs import ArgumentParser, InputError, guard, need_dir, need_file, read_json, write_atomic  # noqa: E402
from faultrows import write_rows  # noqa: E402
UNITS_PER_S = 8.6e6                # z3 resource units per CPU second of the first-release cells
PER_CELL_UNITS = round(2.0 * UNITS_PER_S)
TOTAL_UNITS = round(10.0 * UNITS_PER_S)
PAST, INSIDE = 1.05, 0.95          # effort controls: 5 % past the limit, 5 % inside it


def mu(units):
    return f"{units / 1e6:.2f} M"


def read_promised(path):
    """{cell: (first-release sites, target sites or None)} from cell_widths.tsv."""
    promised = {}
    for n, line in enumerate(open(need_file(path)), 1):
        if line.startswith("#") or not line.strip():
            continue
        w = line.split()
        if len(w) != 3 or not w[1].isdigit() or not (w[2].isdigit() or w[2] == "-"):
            raise InputError(path, "expected 'cell release1 target' (sites, target or -)", n)
        promised[w[0]] = (int(w[1]), None if w[2] == "-" else int(w[2]))
    return promised


def read_times(path):
    """{cell: (CPU seconds, z3 resource units)} from solve_times.tsv."""
    times = {}
    for n, line in enumerate(open(need_file(path, "solve-time list (ifpac library)")).read().splitlines()[1:], 2):
        w = line.split("\t")
        try:
            times[w[0]] = (float(w[1]), int(w[2]))
        except (IndexError, ValueError):
            raise InputError(path, "expected 'cell<TAB>seconds<TAB>resource units'", n) from None
    return times


def judge(solutions, promised, times, widths_path):
    """[(limit, cell or None, message)] of every failure: "solution" (not optimal, below its bound, no core),
    "release", "target", "effort" (a first-release cell over PER_CELL_UNITS), "total" (the first release over
    TOTAL_UNITS), "missing"."""
    out = []
    for cell in sorted(times):
        s = solutions.get(cell)
        if s is None:
            out.append(("solution", cell, f"{cell}: no solution"))
            continue
        if s["status"] != "optimal" or s["bound"] != s["sites"]:
            out.append(("solution", cell, f"{cell}: {s['status']}, {s['sites']} sites, bound {s['bound']}"))
        if s["sites"] < s["lower_bound"]:
            out.append(("solution", cell, f"{cell}: {s['sites']} sites below the model-independent bound {s['lower_bound']}"))
        if s["kind"] == "logic" and s["bound"] > 1 and not s["unsat_core_below_bound"]:
            out.append(("solution", cell, f"{cell}: no unsat core below the bound"))
        if cell in promised:
            rel, target = promised[cell]
            if s["sites"] > rel:
                out.append(("release", cell, f"{cell}: {s['sites']} sites, wider than the first release ({rel})"))
            if target is not None and s["sites"] > target:
                out.append(("target", cell, f"{cell}: {s['sites']} sites, the target is {target}"))
            if times[cell][1] > PER_CELL_UNITS:
                out.append(("effort", cell, f"{cell}: solver effort {mu(times[cell][1])} > {mu(PER_CELL_UNITS)} units"))
    out += [("missing", c, f"{c}: in {widths_path} but not built") for c in sorted(set(promised) - set(times))]
    first = sum(e for c, (_, e) in times.items() if c in promised)
    if first > TOTAL_UNITS:
        out.append(("total", None, f"first-release library solver effort {mu(first)} > {mu(TOTAL_UNITS)} units"))
    return out


def controls(solutions, promised, times, widths_path, work):
    """Fault-table rows of the limits' controls: each copy written to work/ and read back by the same readers."""
    os.makedirs(work, exist_ok=True)
    first = sorted(c for c in promised if c in times and c in solutions)
    rows = []

    def judged_times(tag, moved):
        path = os.path.join(work, f"solve_times_{tag}.tsv")
        write_atomic(path, "cell\tcpu_s\teffort\n" + "".join(f"{c}\t{s:.6f}\t{e}\n" for c, (s, e) in sorted(moved.items())))
        return judge(solutions, promised, read_times(path), widths_path)

    def judged_widths(tag, moved):
        path = os.path.join(work, f"cell_widths_{tag}.tsv")
        write_atomic(path, "".join(f"{c}\t{r}\t{'-' if t is None else t}\n" for c, (r, t) in sorted(moved.items())))
        return judge(solutions, read_promised(path), times, widths_path)

    def row(fault, check, limit, copies):
        """copies: [(what, cell, failures past the limit, failures just inside)]; caught when every past copy has
        the limit's failure for its cell and no inside copy has it."""
        missed = [w for w, c, past, _ in copies if not any(l == limit and k == c for l, k, _ in past)]
        wrong = [(w, m) for w, c, _, ins in copies for l, k, m in ins if l == limit and k == c]
        hit = next((m for _, c, past, _ in copies for l, k, m in past if l == limit and k == c), "")
        rows.append(dict(fault=fault, check=check, pristine_ok=bool(copies) and not wrong, damaged_ok=bool(missed) or not copies,
                         detail=f"{len(copies) - len(missed)} of {len(copies)} copies flagged" + (f", e.g. {hit}" if hit else "") +
                         (f"; not flagged: {', '.join(missed[:3])}" if missed else ""),
                         pristine_detail=f"{len(copies) - len(wrong)} of {len(copies)} just-inside copies pass" +
                         (f"; {wrong[0][0]}: {wrong[0][1]}" if wrong else "")))
    def effort(c, units):
        return {**times, c: (times[c][0], round(units))}
    copies = []
    for c in first:
        copies.append((f"{c} {mu(PER_CELL_UNITS * PAST)}", c,
                       judged_times(f"{c}_past", effort(c, PER_CELL_UNITS * PAST)),
                       judged_times(f"{c}_inside", effort(c, PER_CELL_UNITS * INSIDE))))
    row(f"solver effort {mu(PER_CELL_UNITS * PAST)} units, one first-release cell (limit {mu(PER_CELL_UNITS)}; "
        f"{mu(PER_CELL_UNITS * INSIDE)} passes)", f"widths: solver effort <= {mu(PER_CELL_UNITS)} units a first-release cell",
        "effort", copies)
    total = sum(times[c][1] for c in first)

    def to_total(goal):
        """The first release's effort brought to `goal` in all: the difference spread evenly when it grows (no cell
        nears PER_CELL_UNITS), every cell's scaled when it shrinks (none below 0)."""
        if goal >= total:
            return {**times, **{c: (times[c][0], times[c][1] + round((goal - total) / len(first))) for c in first}}
        return {**times, **{c: (times[c][0], round(times[c][1] * goal / total)) for c in first}}
    row(f"solver effort {mu(TOTAL_UNITS * PAST)} units, the first release (limit {mu(TOTAL_UNITS)}; "
        f"{mu(TOTAL_UNITS * INSIDE)} passes)", f"widths: solver effort <= {mu(TOTAL_UNITS)} units in all", "total",
        [(f"first release {mu(total)} moved to {mu(TOTAL_UNITS * PAST)}", None,
          judged_times("total_past", to_total(TOTAL_UNITS * PAST)), judged_times("total_inside", to_total(TOTAL_UNITS * INSIDE)))])
    for limit, col, check in (("release", 0, "widths: never wider than the first release"),
                              ("target", 1, "widths: each width target met")):
        copies = []
        for c in first:
            sites = solutions[c]["sites"]

            def at(n):
                return {**promised, c: (n, promised[c][1]) if col == 0 else (promised[c][0], n)}
            copies.append((f"{c} {limit} {sites - 1}", c, judged_widths(f"{c}_{limit}_past", at(sites - 1)),
                           judged_widths(f"{c}_{limit}_inside", at(sites))))
        row(f"a cell one site wider than its {'first-release width' if col == 0 else 'target'} (equal passes)",
            check, limit, copies)
    return rows


def main():
    ap = ArgumentParser(description=__doc__)
    ap.add_argument("--cells", required=True)
    ap.add_argument("--widths", default=os.path.join(ROOT, "tests", "cases", "cell_widths.tsv"))
    ap.add_argument("--fault-json", help="run the limits' controls and write their fault-table rows here (JSON lines)")
    a = ap.parse_args()
    need_dir(a.cells, "cells folder")
    promised = read_promised(a.widths)
    times = read_times(os.path.join(a.cells, "solve_times.tsv"))
    solutions = {c: read_json(os.path.join(a.cells, c + ".json")) for c in times
                 if os.path.isfile(os.path.join(a.cells, c + ".json"))}
    failures = [m for _, _, m in judge(solutions, promised, times, a.widths)]
    total = sum(e for _, e in times.values())
    first = sum(e for c, (_, e) in times.items() if c in promised)
    first_s = sum(s for c, (s, _) in times.items() if c in promised)
    slow = max((c for c in times if c in promised), key=lambda c: times[c][1])
    print(f"test_widths: {len(solutions)} cells; solver effort {mu(total)} units in all, {mu(first)} for the {len(promised)} "
          f"cells of the first release (limit {mu(TOTAL_UNITS)}; their CPU time here {first_s:.2f} s, not judged); "
          f"the first release's largest {slow} {mu(times[slow][1])} (limit {mu(PER_CELL_UNITS)} a cell)")
    over = sorted(c for c in times if times[c][1] > PER_CELL_UNITS and c not in promised)
    if over:
        print("later cells over %s (not bounded): %s" % (mu(PER_CELL_UNITS), ", ".join(f"{c[11:]} {mu(times[c][1])}" for c in over)))
    narrower = [(c, promised[c][0], solutions[c]["sites"]) for c in promised if c in solutions]
    print("narrower than the first release: " + (", ".join(f"{c[11:]} {r}->{w}" for c, r, w in narrower if w < r) or "none"))
    if a.fault_json:
        rows = controls(solutions, promised, times, a.widths,
                        os.path.join(os.path.dirname(os.path.abspath(a.cells)), "widths_controls"))
        failures += write_rows(a.fault_json, rows)
    for f in failures:
        print("FAIL " + f)
    print(f"{len(failures)} failure(s)" if failures else "all widths and solver efforts within bounds")
    return 1 if failures else 0


if __name__ == "__main__":
    guard(main)
