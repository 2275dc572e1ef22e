#!/usr/bin/env python3
"""Generate the PCell test cases into OUT: the FET sweep (every value of every FET parameter: the three
types with 1 to 16 fingers each, gate top/bottom/both, body tap/ring/none, five gate lengths), the FETs at
the edge of the latch-up reach, the issue cases copied into tests/fixtures/, taps and guard rings of several
sizes, via stacks, and the faulty copies the checks must reject. A body=none FET has no tie of its own, so
it is also written inside a guard ring (NAME_ringed.gds). Writes OUT/cases.json (what each case is and what
it must show) and prints the generation time."""
import json
import os
import shlex
import subprocess
import sys
import time

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "flow"))
from inputs import ArgumentParser, guard, need_file  # noqa: E402

GRID = 0.005
TYPES = (("nfet_01v8", "n"), ("pfet_01v8", "p"), ("pfet_01v8_hvt", "h"))
GATES = ("top", "bottom", "both")
BODIES = ("tap", "ring", "none")
LENGTHS = (0.15, 0.18, 0.25, 0.5, 1.0)
FINGER_WIDTHS = (0.42, 0.555, 0.65, 1.0, 1.37, 2.0)
FIXTURES = os.path.join(ROOT, "tests", "fixtures")
C02 = os.path.join(FIXTURES, "c-02-fet-ring", "batch.txt")
RING_MARGIN = 0.5      # um between a body=none FET's bounding box and the guard ring drawn around it
GAP_FAULT = 0.05       # um the damaged c-02 copy moves the ring's edge toward the gate contact
# The largest finger count whose diffusion stays within LU.2/LU.3 of the tap strips at l = 0.5 um, minimum
# width: one more is refused (tests/flow/test_pcells.py, BAD_PARAMS) and, drawn with the reach raised, is
# flagged by Magic (fault_lu_*).
LU_EDGE_NF = 37


def expect(dev, w, l, nf):
    return dict(model="sky130_fd_pr__" + dev, l=l, w=w, nf=nf)


def fet_sweep():
    """Per type, two FETs for each finger count 1..16; their index k = 0..31 runs through every gate side x
    body tie (k mod 9), the gate lengths and finger widths. Each total W splits onto the grid."""
    cases = []
    for ti, (dev, short) in enumerate(TYPES):
        for nf in range(1, 17):
            for j in range(2):
                k = 2 * (nf - 1) + j
                gate, body = GATES[k % 3], BODIES[(k // 3) % 3]
                l = LENGTHS[(k + ti) % len(LENGTHS)]
                w = round(FINGER_WIDTHS[(5 * k + ti) % len(FINGER_WIDTHS)] * nf, 3)
                name = f"fet_{short}_nf{nf:02d}{'ab'[j]}_l{int(l * 1000):04d}_{gate}_{body}"
                params = dict(type=dev, w=w, l=l, nf=nf, gate=gate, body=body)
                cases.append(dict(name=name, kind="fet", params=params, group="sweep", expect=expect(dev, w, l, nf)))
    return cases


def lu_edge_cases():
    """The longest tap-strip FETs the latch-up reach allows (Magic must find them clean)."""
    cases = []
    for dev, short in TYPES[:2]:
        w = round(0.42 * LU_EDGE_NF, 3)
        params = dict(type=dev, w=w, l=0.5, nf=LU_EDGE_NF, gate="top", body="tap")
        cases.append(dict(name=f"fet_lu_edge_{short}", kind="fet", params=params, group="lu-edge",
                          expect=expect(dev, w, 0.5, LU_EDGE_NF)))
    return cases


def c06_control():
    """A FET whose w splits onto the grid (1.305 um over 3 fingers): its extraction must be told apart from
    the 1.3 um that tests/fixtures/c-06-fet-w asks for (the control of that check)."""
    params = dict(type="nfet_01v8", w=1.305, l=0.15, nf=3, gate="top", body="tap")
    return [dict(name="c06_w1305_nf3", kind="fet", params=params, group="c-06-control",
                 expect=expect("nfet_01v8", 1.305, 0.15, 3))]


def fixture_cases():
    """tests/fixtures/c-02-fet-ring/batch.txt: guard-ring FETs, each clean alone, extracted as asked."""
    cases = []
    for line in open(need_file(C02, "c-02 batch file")):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        params = dict(w.split("=", 1) for w in words[2:])
        for k in ("w", "l"):
            params[k] = float(params[k])
        params["nf"] = int(params["nf"])
        cases.append(dict(name=words[0], kind=words[1], params=params, group="c-02-fet-ring",
                          expect=expect(params["type"], params["w"], params["l"], params["nf"])))
    return cases

def tap_cases():
    cases = []
    for t in ("ptap", "ntap"):
        for length in (0.41, 1.0, 3.35):
            cases.append(dict(name=f"tap_{t}_{int(length * 1000)}", kind="tap", params=dict(type=t, length=length)))
        for w, h in ((0.63, 0.63), (2.0, 1.2), (6.0, 3.3)):
            cases.append(dict(name=f"ring_{t}_{int(w * 100)}x{int(h * 100)}", kind="guard_ring",
                              params=dict(type=t, w=w, h=h), ring=True))
        cases.append(dict(name=f"ring_{t}_wide", kind="guard_ring", params=dict(type=t, w=1.5, h=1.5, width=0.6), ring=True))
    return cases


def via_cases():
    cases = []
    for base in ("poly", "ptap", "ntap"):
        for w, h in ((0.6, 0.6), (1.5, 0.9)):
            cases.append(dict(name=f"via_{base}_{int(w * 100)}x{int(h * 100)}", kind="via_stack",
                              params=dict(base=base, w=w, h=h), continuity=True))
    return cases


def fault_cases():
    """Faulty copies: the via stack without its mcon, a guard ring with a one-site (0.46 um) break, and one
    finger past the latch-up edge, drawn with a rule table whose LU.2 / LU.3 reach is raised by 1 um (Magic
    must flag the reach the generator refuses)."""
    faults = [
        dict(name="fault_via_no_mcon", kind="via_stack", params=dict(base="poly", w=0.6, h=0.6),
             extra=["--omit", "mcon"], continuity=False),
        dict(name="fault_ring_break", kind="guard_ring", params=dict(type="ptap", w=2.0, h=1.2),
             extra=["--cut", "2.0,0.3,2.5,0.76"], ring=False),
    ]
    for (dev, short), rule in zip(TYPES[:2], ("LU.2", "LU.3")):
        nf = LU_EDGE_NF + 1
        faults.append(dict(name=f"fault_lu_{short}", kind="fet",
                           params=dict(type=dev, w=round(0.42 * nf, 3), l=0.5, nf=nf, gate="top", body="tap"),
                           extra=["--rules", "{out}/lu_raised.rules"], drc_rule=rule))
    return faults


def kv(params):
    return [f"{k}={v}" for k, v in params.items()]


def ifpac(args):
    r = subprocess.run(args, capture_output=True, text=True)
    if r.returncode != 0:
        sys.exit(f"pcell_cases: {shlex.join(args)} failed:\n{r.stderr}")
    return r.stdout.strip()


def raised_lu_table(out):
    """The rule table with the latch-up reach raised by 1 um, for the fault_lu_* copies."""
    lines = []
    for line in open(os.path.join(ROOT, "tech", "sky130_12t.rules")):
        w = line.split()
        if w and w[0] in ("LU.2", "LU.3"):
            line = f"{w[0]} {float(w[1]) + 1:.3f}\n"
        lines.append(line)
    with open(os.path.join(out, "lu_raised.rules"), "w") as f:
        f.writelines(lines)


def ring_around(ifp, out, case):
    """NAME_ringed.gds: a body=none FET inside a guard_ring PCell of its body's tap type (its tie), RING_MARGIN
    from the FET's bounding box, flattened into one top cell."""
    name = case["name"]
    fet = gdstk.read_gds(os.path.join(out, name + ".gds"), unit=1e-6).top_level()[0]
    (x1, y1), (x2, y2) = fet.bounding_box()
    snap = lambda v: round(round(v / GRID) * GRID, 3)  # noqa: E731
    w, h = snap(x2 - x1 + 2 * RING_MARGIN), snap(y2 - y1 + 2 * RING_MARGIN)
    tap = "ptap" if case["params"]["type"] == "nfet_01v8" else "ntap"
    ifpac([ifp, "pcell", "guard_ring", f"type={tap}", f"w={w}", f"h={h}", "--out", out, "--name", name + "_ring"])
    ring = gdstk.read_gds(os.path.join(out, name + "_ring.gds"), unit=1e-6).top_level()[0]
    top = gdstk.Cell(name + "_ringed")
    top.add(gdstk.Reference(ring))
    top.add(gdstk.Reference(fet, (snap(RING_MARGIN - x1), snap(RING_MARGIN - y1))))
    top.flatten()
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top)
    lib.write_gds(os.path.join(out, name + "_ringed.gds"))
    return name + "_ringed"


def ring_gap_fault(out, src, name):
    """A copy of the c-02 FET `src` (gate contact on top) whose ring edge above the gate contact is moved
    GAP_FAULT toward it: the gap that issue 21 found (Magic licon.14; the KLayout deck has no licon.14)."""
    cell = gdstk.read_gds(os.path.join(out, src + ".gds"), unit=1e-6).top_level()[0]
    npc = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (95, 20)]
    top_npc = max(npc, key=lambda b: b[1][1])
    (nx1, _), (nx2, ny2) = top_npc
    edge = min(y for p in cell.polygons if (p.layer, p.datatype) == (65, 44) for _, y in p.points if y > ny2)
    damaged = cell.copy(name)
    damaged.add(gdstk.rectangle((nx1, edge - GAP_FAULT), (nx2, edge), layer=65, datatype=44))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(damaged)
    lib.write_gds(os.path.join(out, name + ".gds"))


def main():
    ap = ArgumentParser(description=__doc__)
    ap.add_argument("--ifpac", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    need_file(a.ifpac, "generator")
    os.makedirs(a.out, exist_ok=True)
    good = fet_sweep() + lu_edge_cases() + c06_control() + tap_cases() + via_cases()
    fixtures = fixture_cases()
    batch = os.path.join(a.out, "cases.batch")
    with open(batch, "w") as f:
        for c in good:
            f.write(" ".join([c["name"], c["kind"]] + kv(c["params"])) + "\n")
    t0 = time.time()
    print(ifpac([a.ifpac, "batch", batch, "--out", a.out]))
    print(ifpac([a.ifpac, "batch", C02, "--out", a.out]))   # the fixture's lines as written
    good += fixtures
    raised_lu_table(a.out)
    faults = fault_cases()
    for c in faults:
        ifpac([a.ifpac, "pcell", c["kind"]] + kv(c["params"]) + ["--out", a.out, "--name", c["name"]] +
              [x.format(out=a.out) for x in c["extra"]])
    for c in good:
        if c["kind"] == "fet" and c["params"]["body"] == "none":
            c["ringed"] = ring_around(a.ifpac, a.out, c)
    src = next(c["name"] for c in fixtures if c["params"]["gate"] == "top" and c["params"]["type"] == "nfet_01v8")
    drc_faults = [dict(name="fault_c02_ring_gap", source=src, drc_rule="licon.14")]
    ring_gap_fault(a.out, src, drc_faults[0]["name"])
    n_fet = sum(1 for c in good if c.get("group") == "sweep")
    print(f"pcell_cases: {len(good)} cases and {len(faults) + len(drc_faults)} faulty copies in {time.time() - t0:.2f} s wall "
          f"({n_fet} FET sweep instances, {sum(1 for c in good if 'ringed' in c)} of them also in a guard ring, "
          f"{len(fixtures)} from {os.path.relpath(C02, ROOT)})")
    with open(os.path.join(a.out, "cases.json"), "w") as f:
        json.dump(dict(cases=good, faults=faults, drc_faults=drc_faults), f, indent=1)


if __name__ == "__main__":
    guard(main)
