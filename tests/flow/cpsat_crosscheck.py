#!/usr/bin/env python3
"""OR-Tools CP-SAT against z3 on the same cell model.

The generator dumps every cell's complete z3 model as SMT-LIB2 (build/cells/<cell>.smt2: placement,
finger splits, sharing, gate contacts, li1 routes and pins, every assertion of every rule, with the
rules' guard literals asserted). This script translates that file into a CP-SAT model, term by term
(linear integer arithmetic with if-then-else, Boolean structure and cardinality constraints, each
reified only in the direction its context needs) and asks CP-SAT:

  - whether z3's layout (the JSON's `assignment`, every variable held) satisfies the translated model:
    a layout exists at z3's width (build/cells/<cell>.json `sites`);
  - for a layout one site narrower: it must prove there is none (a wider cell keeps any layout valid,
    so this is z3's optimum proven again);
  - with --independent (make crosscheck-full), also for a layout at z3's width found on its own.

Limits are deterministic (CP-SAT's deterministic time, one worker): the verdict does not depend on load.
Exit status 1 if CP-SAT disagrees with z3 on any cell or cannot decide within the limit.

Usage: cpsat_crosscheck.py --solutions build/cells [--jobs N] [--cells NAME,...] [--independent] [--md FILE]"""
from __future__ import annotations

import glob
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor

from ortools.sat.python import cp_model

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(HERE)), "flow"))
from inputs import ArgumentParser, InputError, guard, need_dir, read_json  # noqa: E402

BIG = 1 << 20          # bound of every declared integer (grid steps); cells are far smaller
DET_LIMIT = 120.0      # CP-SAT deterministic time per cell
MAX_SITES = 96         # the generator's widest cell (SolveOptions::maxSites)


class ModelError(Exception):
    """What the translation cannot take; the caller names the file."""

    def __init__(self, message, line=None):
        super().__init__(message)
        self.line = line


TOKEN = re.compile(r"[()]|\|[^|]*\||;[^\n]*|[^\s()|;]+|\|")


def parse(text):
    """S-expressions as nested tuples; atoms as str. Line numbers are counted only for an error."""
    line = lambda pos: text.count("\n", 0, pos) + 1
    stack, opened = [[]], []
    for m in TOKEN.finditer(text):
        t = m.group()
        if t == "(":
            stack.append([])
            opened.append(m.start())
        elif t == ")":
            if len(stack) < 2:
                raise ModelError("unbalanced ')'", line(m.start()))
            opened.pop()
            e = tuple(stack.pop())
            stack[-1].append(e)
        elif t == "|":
            raise ModelError("unterminated |symbol|", line(m.start()))
        elif t[0] != ";":
            stack[-1].append(t)
    if len(stack) != 1:
        raise ModelError("'(' never closed", line(opened[-1]))
    return stack[0]


def strip(name):
    return name[1:-1] if name.startswith("|") else name


POS, NEG, BOTH = 1, 2, 3    # a literal l with l => term, with term => l, or l <=> term
# The memo of translated subterms is keyed by the let scope they are read in, as a serial number stored in
# the scope under a key no symbol can have (not id(): a freed scope's id is reused by a later one, which
# made the translation depend on the process's memory history and differ from run to run). When every let
# name of the file means one term wherever it is bound (z3 names a let after its term, though it may print
# the term with other lets inlined), one memo serves every scope (serial 0), and each shared term is
# translated once.
ENV = ("scope",)


def consistent_lets(forms):
    """True when each let name means one term: every binding of a name expands to the same term as its first
    (each term is numbered by its operator and its operands' numbers, a let name by the number of its first
    binding, so by induction on depth every use means that term), and no let name is a declared name."""
    declared = {strip(f[1]) for f in forms if isinstance(f, tuple) and f and f[0] == "declare-fun"}
    table, names = {}, {}

    def number(e):
        if isinstance(e, str):
            return names[e] if e in names else table.setdefault(("atom", strip(e)), len(table))
        if e and e[0] == "let" and len(e) == 3:
            for name, val in e[1]:
                v = number(val)
                if strip(name) in declared or names.setdefault(name, v) != v:
                    raise ValueError(name)
            return number(e[2])
        return table.setdefault(tuple(number(x) if not isinstance(x, tuple) or x[:1] != ("_",) else x for x in e), len(table))

    try:
        for f in forms:
            if isinstance(f, tuple) and f and f[0] == "assert":
                number(f[1])
    except ValueError:
        return False
    return True


class Translator:
    """SMT-LIB2 (QF_LIA with Booleans, as z3 prints it) into CP-SAT. Integer terms become (expr, lo, hi);
    Boolean terms become literals, reified only in the direction their context needs (a Boolean that
    only occurs positively needs l => term, one that occurs negatively term => l). Asserted terms are
    posted as constraints directly. Shared subterms are translated once per direction."""

    def __init__(self):
        self.m = cp_model.CpModel()
        self.ints, self.bools = {}, {}
        self.memo = {}
        self.true = self.m.NewConstant(1)
        self.n_aux = 0
        self.n_env = 0
        self.scoped = True
        self.asserted = set()

    def declare(self, name, sort):
        name = strip(name)
        if sort == "Int":
            self.ints[name] = self.m.NewIntVar(-BIG, BIG, name)
        elif sort == "Bool":
            self.bools[name] = self.m.NewBoolVar(name)
        else:
            raise ModelError(f"unsupported sort {sort} of {name}")

    def newbool(self):
        self.n_aux += 1
        return self.m.NewBoolVar(f"aux{self.n_aux}")

    # ---------------------------------------------------------------- integers
    def atom(self, e, env):
        if e in env:
            return env[e]
        s = strip(e)
        if s in self.ints:
            return ("int", self.ints[s], -BIG, BIG)
        if s in self.bools:
            return ("bool", self.true if s in self.asserted else self.bools[s])
        if e == "true":
            return ("bool", self.true)
        if e == "false":
            return ("bool", self.true.Not())
        if e.lstrip("-").isdigit():
            v = int(e)
            return ("int", v, v, v)
        raise ModelError(f"unknown symbol {e}")

    def is_bool(self, e, env):
        if isinstance(e, str):
            return self.atom(e, env)[0] in ("bool", "boolterm")
        h = e[0]
        if isinstance(h, tuple) or h in ("not", "and", "or", "=>", "<=", "<", ">=", ">", "=", "distinct"):
            return True
        if h == "let":
            inner = dict(env)
            for name, val in e[1]:
                inner[name] = ("bool", None) if self.is_bool(val, env) else ("int", None, 0, 0)
            return self.is_bool(e[2], inner)
        if h == "ite":
            return self.is_bool(e[2], env)
        return False

    def lin(self, e, env):
        if isinstance(e, str):
            t = self.atom(e, env)
            if t[0] != "int":
                raise ModelError(f"expected an integer: {e}")
            return t[1], t[2], t[3]
        key = ("lin", e, env.get(ENV, 0) if env else 0)
        if key in self.memo:
            return self.memo[key]
        head, args = e[0], e[1:]
        if head == "let":
            r = self.lin(args[1], self.bind(args[0], env))
        elif head == "ite":
            c = self.lit(args[0], env, BOTH)
            (t, tlo, thi), (f, flo, fhi) = self.lin(args[1], env), self.lin(args[2], env)
            lo, hi = min(tlo, flo), max(thi, fhi)
            v = self.m.NewIntVar(lo, hi, "")
            self.m.Add(v == t).OnlyEnforceIf(c)
            self.m.Add(v == f).OnlyEnforceIf(c.Not())
            r = (v, lo, hi)
        elif head == "+":
            ts = [self.lin(x, env) for x in args]
            r = (sum(t[0] for t in ts), sum(t[1] for t in ts), sum(t[2] for t in ts))
        elif head == "-":
            ts = [self.lin(x, env) for x in args]
            if len(ts) == 1:
                r = (-ts[0][0], -ts[0][2], -ts[0][1])
            else:
                expr, lo, hi = ts[0]
                for t in ts[1:]:
                    expr, lo, hi = expr - t[0], lo - t[2], hi - t[1]
                r = (expr, lo, hi)
        elif head == "*":
            ts = [self.lin(x, env) for x in args]
            terms = [t for t in ts if not isinstance(t[0], int)]
            if len(terms) > 1:
                raise ModelError("non-linear product")
            k = 1
            for t in ts:
                if isinstance(t[0], int):
                    k *= t[0]
            if not terms:
                r = (k, k, k)
            else:
                expr, lo, hi = terms[0]
                r = (k * expr, min(k * lo, k * hi), max(k * lo, k * hi))
        else:
            raise ModelError(f"unsupported integer operator {head}")
        self.memo[key] = r
        return r

    def bind(self, bindings, env):
        inner = dict(env)
        if self.scoped:
            self.n_env += 1
            inner[ENV] = self.n_env
        for name, val in bindings:
            if self.is_bool(val, env):
                inner[name] = ("boolterm", val, env)
            else:
                lin = self.lin(val, env)
                inner[name] = ("int", lin[0], lin[1], lin[2])
        return inner

    # ---------------------------------------------------------------- Booleans
    def lit(self, e, env, pol):
        if isinstance(e, str):
            t = self.atom(e, env)
            if t[0] == "boolterm":
                return self.lit(t[1], t[2], pol)
            if t[0] != "bool":
                raise ModelError(f"expected a Boolean: {e}")
            return t[1]
        key = (e, env.get(ENV, 0) if env else 0, pol)
        if key in self.memo:
            return self.memo[key]
        r = self.boolean(e, env, pol)
        self.memo[key] = r
        return r

    def compare(self, head, a, b, pol):
        """A literal for a <head> b in the wanted direction(s)."""
        d = a - b
        cons = {"<=": (d <= 0, d >= 1), "<": (d <= -1, d >= 0), ">=": (d >= 0, d <= -1), ">": (d >= 1, d <= 0),
                "=": (d == 0, d != 0)}[head]
        if isinstance(d, int):
            ok = {"<=": d <= 0, "<": d < 0, ">=": d >= 0, ">": d > 0, "=": d == 0}[head]
            return self.true if ok else self.true.Not()
        b_ = self.newbool()
        if pol & POS:
            self.m.Add(cons[0]).OnlyEnforceIf(b_)
        if pol & NEG:
            self.m.Add(cons[1]).OnlyEnforceIf(b_.Not())
        return b_

    def boolean(self, e, env, pol):
        head = e[0]
        flip = {POS: NEG, NEG: POS, BOTH: BOTH}[pol]
        if isinstance(head, tuple):                     # ((_ at-most k) lits...)
            if head[0] != "_" or head[1] not in ("at-most", "at-least"):
                raise ModelError(f"unsupported operator {head}")
            k = int(head[2])
            lits = [self.lit(x, env, BOTH) for x in e[1:]]
            b = self.newbool()
            s = sum(lits)
            le, gt = (s <= k, s >= k + 1) if head[1] == "at-most" else (s >= k, s <= k - 1)
            if pol & POS:
                self.m.Add(le).OnlyEnforceIf(b)
            if pol & NEG:
                self.m.Add(gt).OnlyEnforceIf(b.Not())
            return b
        args = e[1:]
        if head == "let":
            return self.lit(args[1], self.bind(args[0], env), pol)
        if head == "not":
            return self.lit(args[0], env, flip).Not()
        if head == "=>":
            return self.boolean(("or", ("not", args[0]), args[1]), env, pol)
        if head in ("and", "or"):
            lits = [self.lit(x, env, pol) for x in args]
            b = self.newbool()
            if head == "and":
                if pol & POS:
                    for l in lits:
                        self.m.AddImplication(b, l)
                if pol & NEG:
                    self.m.AddBoolOr([b] + [l.Not() for l in lits])
            else:
                if pol & POS:
                    self.m.AddBoolOr(lits).OnlyEnforceIf(b)
                if pol & NEG:
                    for l in lits:
                        self.m.AddImplication(l, b)
            return b
        if head == "ite":
            c = self.lit(args[0], env, BOTH)
            t, f = self.lit(args[1], env, pol), self.lit(args[2], env, pol)
            b = self.newbool()
            if pol & POS:
                self.m.AddBoolOr([b.Not(), c.Not(), t])
                self.m.AddBoolOr([b.Not(), c, f])
            if pol & NEG:
                self.m.AddBoolOr([b, c.Not(), t.Not()])
                self.m.AddBoolOr([b, c, f.Not()])
            return b
        if head in ("=", "distinct"):
            if self.is_bool(args[0], env):
                if len(args) != 2:
                    raise ModelError("Boolean = of more than two terms")
                x, y = self.lit(args[0], env, BOTH), self.lit(args[1], env, BOTH)
                b = self.newbool()
                self.m.Add(x == y).OnlyEnforceIf(b)
                self.m.Add(x != y).OnlyEnforceIf(b.Not())
                return b if head == "=" else b.Not()
            ts = [self.lin(x, env)[0] for x in args]
            if head == "=":
                if len(ts) != 2:
                    raise ModelError("= of more than two integers")
                return self.compare("=", ts[0], ts[1], pol)
            pairs = [self.compare("=", ts[i], ts[j], flip).Not() for i in range(len(ts)) for j in range(i + 1, len(ts))]
            return self.conj(pairs, pol)
        if head in ("<=", "<", ">=", ">"):
            return self.compare(head, self.lin(args[0], env)[0], self.lin(args[1], env)[0], pol)
        raise ModelError(f"unsupported Boolean operator {head}")

    def conj(self, lits, pol):
        b = self.newbool()
        if pol & POS:
            for l in lits:
                self.m.AddImplication(b, l)
        if pol & NEG:
            self.m.AddBoolOr([b] + [l.Not() for l in lits])
        return b

    def post(self, e, env):
        """Assert e: its structure becomes constraints, without a literal where none is needed."""
        if isinstance(e, tuple) and e:
            head, args = e[0], e[1:]
            if head == "let":
                return self.post(args[1], self.bind(args[0], env))
            if head == "and":
                for x in args:
                    self.post(x, env)
                return
            if head == "=>":
                a = self.lit(args[0], env, NEG)
                if a is self.true:
                    return self.post(args[1], env)
                return self.m.AddBoolOr([a.Not(), self.lit(args[1], env, POS)])
            if head == "or":
                return self.m.AddBoolOr([self.lit(x, env, POS) for x in args])
            if head in ("<=", "<", ">=", ">"):
                a, b = self.lin(args[0], env)[0], self.lin(args[1], env)[0]
                d = a - b
                return self.m.Add({"<=": d <= 0, "<": d <= -1, ">=": d >= 0, ">": d >= 1}[head])
            if head == "=" and not self.is_bool(args[0], env) and len(args) == 2:
                return self.m.Add(self.lin(args[0], env)[0] == self.lin(args[1], env)[0])
        self.m.AddBoolOr([self.lit(e, env, POS)])

    def load(self, forms):
        self.scoped = not consistent_lets(forms)
        # Guard literals asserted on their own (the rule IDs) are true everywhere: fold them first.
        for f in forms:
            if isinstance(f, tuple) and f and f[0] == "assert" and isinstance(f[1], str) and f[1].startswith("|"):
                self.asserted.add(strip(f[1]))
        for f in forms:
            if not isinstance(f, tuple) or not f:
                continue
            if f[0] == "declare-fun":
                if f[2]:
                    raise ModelError(f"function {f[1]} with arguments")
                self.declare(f[1], f[3])
            elif f[0] == "assert":
                self.post(f[1], {})
            elif f[0] in ("set-info", "set-option", "check-sat", "set-logic"):
                continue
            else:
                raise ModelError(f"unsupported command {f[0]}")
        sites = self.ints.get("sites")
        if sites is None:
            raise ModelError("no 'sites' variable")
        self.m.Add(sites <= MAX_SITES)
        return sites


def solve(model, extra, hints=None):
    """CP-SAT on `model` with extra constraints (on a copy), one worker, deterministic limit."""
    m = model.clone()
    for c in extra(m):
        m.Add(c)
    fix = hints is not None
    if fix:
        for var, v in hints(m):
            m.AddHint(var, v)
    s = cp_model.CpSolver()
    s.parameters.num_workers = 1
    s.parameters.max_deterministic_time = DET_LIMIT
    s.parameters.fix_variables_to_their_hinted_value = fix
    t0 = time.time()
    st = s.Solve(m)
    return s.StatusName(st), time.time() - t0, s.ResponseProto().deterministic_time


def check_cell(smt2, solution, independent):
    # z3's SMT-LIB2 nests a let per shared term: the larger cells' terms run thousands of lets deep.
    sys.setrecursionlimit(max(sys.getrecursionlimit(), 50000))
    sol = read_json(solution)
    t0 = time.time()
    try:
        tr = Translator()
        sites = tr.load(parse(open(smt2).read()))
    except ModelError as e:
        return dict(cell=sol["cell"], error=(smt2, str(e), e.line))
    t_model = time.time() - t0
    k = sol["sites"]
    idx = sites.Index()
    var = lambda m: m.GetIntVarFromProtoIndex(idx)

    def z3_values(m):
        for name, v in sol["assignment"].items():
            if name in tr.ints:
                yield m.GetIntVarFromProtoIndex(tr.ints[name].Index()), int(v)
            elif name in tr.bools:
                yield m.GetBoolVarFromProtoIndex(tr.bools[name].Index()), bool(v)

    # The z3 layout, every variable held at its value, must satisfy the translated model.
    layout, _, _ = solve(tr.m, lambda m: [], z3_values)
    # CP-SAT on its own: none one site narrower (widening a layout keeps it valid: every constraint on
    # the width is a keep-out from the right edge), and on request a layout at z3's width.
    at, at_s, at_det = solve(tr.m, lambda m: [var(m) == k]) if independent else ("-", 0.0, 0.0)
    below, below_s, below_det = solve(tr.m, lambda m: [var(m) == k - 1]) if k > 1 else ("INFEASIBLE", 0.0, 0.0)
    return dict(cell=sol["cell"], z3=k, translate_s=t_model, layout=layout, at=at, at_s=at_s, below=below, below_s=below_s,
                det=at_det + below_det, vars=len(tr.ints) + len(tr.bools), aux=tr.n_aux)


def main():
    ap = ArgumentParser(description=__doc__)
    ap.add_argument("--solutions", required=True)
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--cells", help="comma-separated cell names (default: every logic cell)")
    ap.add_argument("--independent", action="store_true", help="also find a layout at z3's width without z3's")
    ap.add_argument("--md", help="also write the table as markdown here")
    a = ap.parse_args()
    need_dir(a.solutions, "solutions folder")
    jobs = []
    for j in sorted(glob.glob(os.path.join(a.solutions, "ifpac_12t__*.json"))):
        sol = read_json(j)
        if sol["kind"] != "logic" or (a.cells and sol["cell"] not in a.cells.split(",")):
            continue
        smt2 = j[:-5] + ".smt2"
        if not os.path.isfile(smt2):
            raise InputError(smt2, "no such model (run make)")
        jobs.append((smt2, j))
    if not jobs:
        raise InputError(a.solutions, "no logic cell solutions")
    t0 = time.time()
    with ProcessPoolExecutor(a.jobs) as ex:
        results = list(ex.map(check_cell, *zip(*jobs), [a.independent] * len(jobs)))
    failed = 0
    print(f"{'cell':24} {'sites':>5} {'z3 layout':>10} {'at width':>10} {'s':>6} {'one narrower':>13} {'s':>6} "
          f"{'translate s':>11} {'aux':>7}  result")
    rows = []
    for r in results:
        if "error" in r:
            raise InputError(*r["error"])
        ok = (r["layout"] in ("OPTIMAL", "FEASIBLE") and r["below"] == "INFEASIBLE" and
              (not a.independent or r["at"] in ("OPTIMAL", "FEASIBLE")))
        failed += not ok
        rows.append(r)
        print(f"{r['cell']:24} {r['z3']:5} {r['layout']:>10} {r['at']:>10} {r['at_s']:6.1f} {r['below']:>13} {r['below_s']:6.1f} "
              f"{r['translate_s']:11.1f} {r['aux']:7}  {'ok' if ok else 'FAIL'}")
    print(f"cpsat_crosscheck: {len(results)} cells in {time.time() - t0:.1f} s wall; {len(results) - failed} agree with z3, "
          f"{failed} fail")
    if a.md:
        # No times: the committed report holds only what the run decides.
        L = ["# CP-SAT cross-check", "",
             "`make crosscheck-full`: each logic cell's dumped z3 model translated into OR-Tools CP-SAT, which accepts "
             "z3's layout, finds a layout at z3's width on its own and proves one site narrower infeasible "
             "(deterministic limits, one worker).", "",
             "| cell | z3 sites | z3 layout in CP-SAT | CP-SAT at that width | one site narrower |", "|---|---|---|---|---|"]
        for r in rows:
            L.append(f"| {r['cell']} | {r['z3']} | {r['layout']} | {r['at']} | {r['below']} |")
        L += ["", f"{len(rows) - failed} of {len(rows)} cells agree with z3."]
        open(a.md, "w").write("\n".join(L) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    guard(main)
