"""Shared pieces of the flow regressions: a stage of checks with its wall time, a timed task runner
that turns a crash into a failed check, and small formatting helpers."""
import subprocess
import time


class Stage:
    def __init__(self, title, key=None):
        self.key, self.title = key, title
        self.checks = []          # (name, ok, count, detail)
        self.t0 = self.t1 = None
        self.notes = []

    def check(self, name, ok, count="", detail=""):
        self.checks.append((name, bool(ok), str(count), detail))
        return ok

    def span(self, t0, t1):
        self.t0 = t0 if self.t0 is None else min(self.t0, t0)
        self.t1 = t1 if self.t1 is None else max(self.t1, t1)

    @property
    def wall(self):
        return (self.t1 - self.t0) if self.t0 is not None else 0.0


def timed(fn, *a, **k):
    t0 = time.time()
    try:
        r = fn(*a, **k)
    except Exception as e:  # a crash in a task is a failed check, never a silent pass
        r = e
    return r, t0, time.time()


def run(cmd, **kw):
    return subprocess.run(cmd, stdin=subprocess.DEVNULL, capture_output=True, text=True, **kw)


def short(lst, n=6):
    lst = list(lst)
    return ", ".join(map(str, lst[:n])) + (" ... (+%d)" % (len(lst) - n) if len(lst) > n else "")


def print_table(stages, check_width):
    """The check table of all stages (stage, wall, PASS/FAIL, count, check, detail), then their notes."""
    rows = []
    for s in stages:
        for i, (name, ok, count, detail) in enumerate(s.checks):
            rows.append((s.title if i == 0 else "", ("%.2f s" % s.wall) if i == 0 and s.t0 is not None else "",
                         "PASS" if ok else "FAIL", count, name, detail))
    w = [max(len(r[i]) for r in rows + [("stage", "wall", "result", "count", "check", "")]) for i in range(5)]
    w[4] = min(w[4], check_width)
    fmt = "%-{}s  %{}s  %-{}s  %{}s  %-{}s  %s".format(*w)
    print(fmt % ("stage", "wall", "result", "count", "check", "detail"))
    print("-" * (sum(w) + 20))
    for r in rows:
        print((fmt % r).rstrip())
    print()
    for s in stages:
        for n in s.notes:
            if n:
                print("%s: %s" % (s.title, n))
