"""Parasitic extraction for characterisation (Magic, one session for all cells; extract_char.tcl).

Ours:  build/cells/<cell>.mag  ->  build/char/<cell>/<cell>.pexC.spice, <cell>.pexRC.spice
Kit:   $PDK_ROOT/.../sky130_fd_sc_hd.gds read in place  ->  build/char/kit/<cell>/...
The '**FLOATING' markers ext2spice puts on some C lines (ngspice in hsa mode rejects them) are stripped and
the capacitor lines are put in one canonical order (canonical_caps); nothing else is changed.  The netlist the
characterisation uses is chosen by NETLIST_KIND (see reports/char_extraction.md for the measurement behind that
choice).

Magic's extraction follows the addresses of its objects (hash order): from run to run the terminal nodes of the
extresist network got other numbers in most cells and, in nor2_4, a few resistances and capacitances moved in their
last digit, enough to move table values in their 4th.  So Magic runs with address randomisation off (setarch -R),
in a temporary folder of fixed-length name holding copies of the script, the rc file and the layouts and its own
output, with only the variables it needs: the same layouts give the same netlists, run after run and in any
checkout.
"""
import os
import re
import shutil
import subprocess
import tempfile

from . import common as C

# Which extracted view the characterisation simulates: "RC" = extresist R network + all C (see the report).
NETLIST_KIND = "RC"
HERE = os.path.dirname(os.path.abspath(__file__))


def out_dir(cell, kit=False):
    return os.path.join(C.CHAR_DIR, "kit", cell) if kit else os.path.join(C.CHAR_DIR, cell)


def netlist(cell, kind=None, kit=False):
    return os.path.join(out_dir(cell, kit), f"{cell}.pex{kind or NETLIST_KIND}.spice")


CAP = re.compile(r"^C\d+\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def canonical_caps(text):
    """The capacitor lines in one canonical order, nodes sorted within each and numbered C0.. in that order.
    Magic writes the same capacitors in a different order from run to run; the matrix built in another order
    rounds differently, and with the characterisation's error-controlled steps that moved the 4th digit of
    some table values, so one layout would not give one Liberty file."""
    lines = text.split("\n")
    idx = [k for k, ln in enumerate(lines) if CAP.match(ln)]
    caps = sorted((tuple(sorted(CAP.match(lines[k]).group(1, 2))), CAP.match(lines[k]).group(3)) for k in idx)
    for n, (k, ((a, b), v)) in enumerate(zip(idx, caps)):
        lines[k] = f"C{n} {a} {b} {v}"
    return "\n".join(lines)


def _clean(raw, dst):
    text = open(raw).read()
    text = re.sub(r"[ \t]*\*\*FLOATING[ \t]*$", "", text, flags=re.M)
    text = canonical_caps(text)
    with open(dst + ".tmp", "w") as f:      # a session reading dst never sees a half-written file
        f.write(text)
    os.replace(dst + ".tmp", dst)


def extract(cells, kit=False, log=None, rc_skip=()):
    """Extract C and RC netlists of `cells` (full names). Returns list of error strings."""
    base = os.path.join(C.CHAR_DIR, "kit") if kit else C.CHAR_DIR
    os.makedirs(base, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="ifpac-charx-", dir="/tmp") as tmp:
        shutil.copy(os.path.join(HERE, "extract_char.tcl"), os.path.join(tmp, "extract_char.tcl"))
        shutil.copy(C.MAGICRC, os.path.join(tmp, "magicrc"))
        env = dict(PATH=os.path.dirname(shutil.which("magic") or "") + ":/usr/bin:/bin",
                   HOME=tmp, PDK_ROOT=os.path.dirname(C.PDK), CHAR_RES="res.txt", CHAR_OUT="out", CHAR_RC="1",
                   CHAR_CELLS=" ".join(cells), CHAR_RC_SKIP=" ".join(rc_skip))
        if kit:
            env["CHAR_GDS"] = C.KIT_GDS
        else:
            os.makedirs(os.path.join(tmp, "cells"))
            for c in cells:
                shutil.copy(os.path.join(C.CELLS_DIR, c + ".mag"), os.path.join(tmp, "cells"))
            env["CHAR_MAGDIR"] = "cells"
        p = subprocess.run(["setarch", "-R", "magic", "-dnull", "-noconsole", "-rcfile", "magicrc",
                            "extract_char.tcl"], cwd=tmp, env=env, stdin=subprocess.DEVNULL, capture_output=True,
                           text=True)
        if log:
            with open(log, "w") as f:
                f.write(p.stdout + p.stderr)
        res = os.path.join(tmp, "res.txt")
        if not os.path.exists(res):
            return [f"magic produced no result (rc={p.returncode}): {p.stderr[-1500:]}"]
        errs, cur, done, got = [], None, False, {}
        for line in open(res):
            key, _, rest = line.rstrip("\n").partition(" ")
            if key == "CELL":
                cur = rest
            elif key in ("C", "RC"):
                got.setdefault(cur, set()).add(key)
                os.makedirs(out_dir(cur, kit), exist_ok=True)
                _clean(rest, netlist(cur, key, kit))
            elif key == "ERROR":
                errs.append(f"{cur}: {rest}")
            elif key == "DONE":
                done = True
        if not done:
            errs.append(f"magic stopped early (rc={p.returncode})")
        for c in cells:
            if got.get(c) != ({"C"} if c in rc_skip else {"C", "RC"}):
                errs.append(f"{c}: extraction incomplete ({sorted(got.get(c, []))})")
        return errs
