"""The independent bench's own parasitic extraction (tests/flow/libbench.py simulates these netlists, never the
characterisation's): every cell read from its shipped layout, build/cells/<cell>.gds (the characterisation reads
the .mag files), with the kit's magicrc, by a Magic script of its own (libbench_extract.tcl): every coupling and
substrate capacitance and the extresist resistance network of every net, in the cells with a device; the C
netlist alone in a cell without one.  Out: build/char/test/indep_netlists/<cell>/<cell>.spice, the netlist
simulated, with the '**FLOATING' marks ext2spice puts on some capacitor lines (ngspice in hsa mode rejects them)
taken off.  One Magic session per chunk of cells, the chunks in parallel.
"""
import os
import re
import shutil
import subprocess
import time

from charlib import common as C

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "libbench_extract.tcl")
OUT = os.path.join(C.CHAR_DIR, "test", "indep_netlists")


def netlist(cell):
    """The netlist the bench simulates for `cell` (extract() writes it)."""
    return os.path.join(OUT, cell, f"{cell}.spice")


def _chunks(cells, n):
    """`cells` dealt into at most n chunks, largest layouts first, so that the sessions take about as long."""
    size = lambda c: os.path.getsize(os.path.join(C.CELLS_DIR, c + ".gds"))
    out = [[] for _ in range(max(1, min(n, len(cells))))]
    for k, c in enumerate(sorted(cells, key=lambda c: (-size(c), c))):
        out[k % len(out)].append(c)
    return out


def extract(cells, jobs=1):
    """Extract `cells` (full names) into OUT. -> (errors, dict(wall_s, cpu_s, sessions))."""
    t0 = time.time()
    missing = [c for c in cells if not os.path.exists(os.path.join(C.CELLS_DIR, c + ".gds"))]
    if missing:
        return [f"{c}: no layout {os.path.join(C.CELLS_DIR, c + '.gds')}" for c in missing], {}
    procs = []
    for k, chunk in enumerate(_chunks(cells, jobs)):
        for c in chunk:
            shutil.rmtree(os.path.join(OUT, c), ignore_errors=True)     # no netlist of an earlier run is read
        wd = os.path.join(OUT, f"session{k}")
        shutil.rmtree(wd, ignore_errors=True)
        os.makedirs(wd)
        env = dict(os.environ, LB_CELLS=" ".join(chunk), LB_GDS=C.CELLS_DIR, LB_OUT=OUT,
                   LB_RES=os.path.join(wd, "res.txt"))
        log = open(os.path.join(wd, "magic.log"), "w")
        p = subprocess.Popen(["magic", "-dnull", "-noconsole", "-rcfile", C.MAGICRC, SCRIPT], cwd=wd, env=env,
                             stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
        procs.append((p, log, wd, chunk))
    errs, cpu = [], 0.0
    for p, log, wd, chunk in procs:
        _, status, ru = os.wait4(p.pid, 0)
        log.close()
        cpu += ru.ru_utime + ru.ru_stime
        errs += _collect(wd, chunk, os.waitstatus_to_exitcode(status))
    return errs, dict(wall_s=time.time() - t0, cpu_s=cpu, sessions=len(procs))


def _collect(wd, chunk, rc):
    """Errors of one session; each cell's netlist written from its raw output: RC, C in a cell without device."""
    res = os.path.join(wd, "res.txt")
    if not os.path.exists(res):
        return [f"magic produced no result (exit {rc}); see {os.path.join(wd, 'magic.log')}"]
    errs, cur, done, got = [], None, False, {}
    for line in open(res):
        key, _, rest = line.rstrip("\n").partition(" ")
        if key == "CELL":
            cur = rest
        elif key in ("C", "RC", "NODEVICE"):
            got.setdefault(cur, {})[key] = rest
        elif key == "ERROR":
            errs.append(f"{cur}: {rest}")
        elif key == "DONE":
            done = True
    if not done:
        errs.append(f"magic stopped early (exit {rc}); see {os.path.join(wd, 'magic.log')}")
    for c in chunk:
        raw = got.get(c, {})
        src = raw.get("C") if "NODEVICE" in raw else raw.get("RC")
        if src is None or not os.path.exists(src):
            errs.append(f"{c}: no {'C' if 'NODEVICE' in raw else 'RC'} netlist extracted")
            continue
        text = re.sub(r"[ \t]*\*\*FLOATING[ \t]*$", "", open(src).read(), flags=re.M)
        if "NODEVICE" not in raw and not re.search(r"^R", text, re.M):
            errs.append(f"{c}: the RC netlist has no resistance network")     # it would be the C netlist again
            continue
        with open(netlist(c), "w") as f:
            f.write(text)
    return errs
