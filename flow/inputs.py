"""Bad input, handled the same way by every flow script and test: one line on stderr naming the file (and
the line, where there is one), exit status 2, and no partial output file.

  from inputs import ArgumentParser, InputError, guard, need_file, ...
  def main(): ...                       # raise InputError(path, message, line) on bad input
  if __name__ == "__main__": guard(main)

The readers here check what the scripts read: rule tables and the template (tech/, KEY VALUE lines on the
manufacturing grid), cell names, LEF and Liberty syntax, JSON. Outputs go through write_atomic (a
temporary file renamed into place), so a run stopped by an error leaves no half-written file.
"""
import argparse
import json
import math
import os
import re
import sys
import tempfile

# Area rules are the only values of the rule table given in um^2 (as src/tech/tech.cpp).
AREA_RULES = {"nsd.10b", "psd.10b", "li.6", "m1.6", "m2.6"}


class InputError(Exception):
    def __init__(self, path, message, line=None):
        super().__init__(message)
        self.path, self.message, self.line = path, message, line

    def __str__(self):
        return "%s%s: %s" % (self.path, "" if self.line is None else ":%d" % self.line, self.message)


class ArgumentParser(argparse.ArgumentParser):
    """argparse with a one-line error (exit 2), like every other bad input."""

    def error(self, message):
        sys.stderr.write("%s: error: %s\n" % (self.prog, message))
        sys.exit(2)


def guard(main):
    """Run main() and exit with its status; InputError -> one line, exit 2."""
    prog = os.path.basename(sys.argv[0])
    try:
        rc = main()
    except InputError as e:
        sys.stderr.write("%s: error: %s\n" % (prog, e))
        sys.exit(2)
    sys.exit(rc or 0)


def need_file(path, what="file"):
    if not os.path.isfile(path):
        raise InputError(path, "no such %s" % what)
    return path


def need_dir(path, what="directory"):
    if not os.path.isdir(path):
        raise InputError(path, "no such %s" % what)
    return path


def write_atomic(path, text, mode="w"):
    tmp = "%s.tmp%d" % (path, os.getpid())
    with open(tmp, mode) as f:
        f.write(text)
    os.replace(tmp, path)


# ------------------------------------------------------------------------------------------------ tech tables
def read_table(path, grid_um=None, area_keys=()):
    """`KEY VALUE  # comment` lines -> {key: float}. Every line is checked: a key without a value, extra
    words, a value that is no number or negative, a key twice, or (with grid_um) a length off the grid is an
    InputError naming the line."""
    need_file(path)
    out = {}
    for n, raw in enumerate(open(path), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        key = words[0]
        if len(words) == 1:
            raise InputError(path, "'%s' has no value" % key, n)
        if len(words) > 2:
            raise InputError(path, "'%s': unexpected '%s'" % (key, words[2]), n)
        try:
            v = float(words[1])
        except ValueError:
            raise InputError(path, "'%s': '%s' is not a number" % (key, words[1]), n) from None
        if not math.isfinite(v) or v < 0:
            raise InputError(path, "'%s': '%s' is not a non-negative number" % (key, words[1]), n)
        if key in out:
            raise InputError(path, "'%s' defined twice" % key, n)
        if grid_um and key not in area_keys:
            steps = v / grid_um
            if abs(steps - round(steps)) > 1e-6:
                raise InputError(path, "'%s' = %s um is off the %g um grid" % (key, words[1], grid_um), n)
        out[key] = v
    return out


def read_template(path):
    """The row template (tech/ifpac_12t.template): every value on its own grid."""
    t = read_table(path)
    if "grid" not in t:
        raise InputError(path, "no 'grid' line")
    return read_table(path, t["grid"])


def read_rules(path, grid_um):
    return read_table(path, grid_um, AREA_RULES)


def cell_names(names, known, source):
    """Unknown cell names are bad input: `source` says where the list of known cells comes from."""
    bad = [n for n in names if n not in known]
    if bad:
        raise InputError(source, "unknown cell name%s %s" % ("s" if len(bad) > 1 else "", ", ".join(bad)))
    return names


def read_json(path):
    need_file(path)
    try:
        return json.load(open(path))
    except ValueError as e:
        raise InputError(path, "not JSON: %s" % getattr(e, "msg", e), getattr(e, "lineno", None)) from None


# ------------------------------------------------------------------------------------------------ LEF
_LEF_BLOCKS = {"MACRO", "PIN", "SITE", "LAYER", "VIA", "VIARULE", "NONDEFAULTRULE", "UNITS", "PROPERTYDEFINITIONS"}


def lef_syntax(path):
    """Structural check of a LEF file: statements end with ';', every MACRO/PIN/SITE block is closed by
    END <name>, PORT and OBS by END, RECT has four numbers, SIZE is 'w BY h'. Returns the text."""
    need_file(path)
    text = open(path).read()
    stack = []                              # (keyword, name, line)
    pending = None                          # open statement: (first word, line)
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0]
        for stmt in re.split(r"(?<=;)", line):
            w = stmt.split()
            if not w:
                continue
            if pending:
                if stmt.rstrip().endswith(";"):
                    pending = None
                continue
            k = w[0]
            if k == "END":
                if len(w) == 2 and w[1] == "LIBRARY":
                    if stack:
                        raise InputError(path, "END LIBRARY inside %s %s (opened on line %d)" % stack[-1], n)
                    return text
                if not stack:
                    raise InputError(path, "END without an open block", n)
                kw, name, at = stack.pop()
                want = name if kw in _LEF_BLOCKS else None
                if (want is None and len(w) != 1) or (want is not None and (len(w) != 2 or w[1] != want)):
                    raise InputError(path, "'%s' does not close %s %s opened on line %d" % (stmt.strip(), kw, name or "", at), n)
                continue
            if not stmt.rstrip().endswith(";"):
                if k in ("UNITS", "PROPERTYDEFINITIONS"):
                    stack.append((k, k, n))
                elif k in _LEF_BLOCKS:
                    if len(w) < 2:
                        raise InputError(path, "%s needs a name" % k, n)
                    stack.append((k, w[1], n))
                elif k in ("PORT", "OBS") and len(w) == 1:
                    stack.append((k, None, n))
                else:
                    pending = (k, n)
                continue
            args = stmt.rstrip().rstrip(";").split()[1:]
            if k == "RECT":
                nums = [a for a in args if a != "MASK"]
                if len(nums) != 4 or not all(_isnum(a) for a in nums):
                    raise InputError(path, "RECT needs four numbers", n)
            elif k == "SIZE" and (len(args) != 3 or args[1] != "BY" or not _isnum(args[0]) or not _isnum(args[2])):
                raise InputError(path, "SIZE needs 'W BY H'", n)
    if pending:
        raise InputError(path, "statement '%s' opened here has no ';'" % pending[0], pending[1])
    if stack:
        raise InputError(path, "%s %s is never closed" % stack[-1][:2], stack[-1][2])
    raise InputError(path, "no END LIBRARY", len(text.splitlines()))


def _isnum(s):
    try:
        float(s)
        return True
    except ValueError:
        return False


# ------------------------------------------------------------------------------------------------ Liberty
def liberty_syntax(path):
    """Structural check of a Liberty file: comments closed, strings closed on their line, braces balanced,
    every line a group head ending in '{', a '}', an attribute ending in ';', or a continued line ending in
    '\\'; numbers in index_*/values strings are numbers. Returns the text."""
    need_file(path)
    text = open(path).read()
    depth = []                                  # lines of open braces
    in_comment = None
    cont = False
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw
        if in_comment:
            end = line.find("*/")
            if end < 0:
                continue
            line, in_comment = line[end + 2:], None
        while "/*" in line:
            a = line.index("/*")
            b = line.find("*/", a + 2)
            if b < 0:
                in_comment, line = n, line[:a]
                break
            line = line[:a] + line[b + 2:]
        s = line.strip()
        if not s:
            continue
        if s.count('"') % 2:
            raise InputError(path, "string not closed on its line", n)
        head = re.match(r"(index_\d|values)\s*\(", s)
        if head or cont:
            for q in re.findall(r'"([^"]*)"', s):
                if (head or cont) and q.strip() and not all(_isnum(x) for x in q.replace(",", " ").split()):
                    raise InputError(path, "'%s' holds something that is no number" % q[:40], n)
        for ch in s:
            if ch == "{":
                depth.append(n)
            elif ch == "}":
                if not depth:
                    raise InputError(path, "'}' without an open group", n)
                depth.pop()
        cont = s.endswith("\\")
        if not (s.endswith("{") or s.endswith("}") or s.endswith(";") or cont):
            raise InputError(path, "statement does not end in ';', '{', '}' or '\\'", n)
    if in_comment:
        raise InputError(path, "comment never closed", in_comment)
    if depth:
        raise InputError(path, "group opened here is never closed", depth[-1])
    if not re.search(r"^\s*library\s*\(", text, re.M):
        raise InputError(path, "no library group", 1)
    return text


# ------------------------------------------------------------------------------------------------ GDS
def gds_cells(path):
    """Names of the structures of a GDS file (read without building the geometry)."""
    need_file(path)
    import gdstk
    # gdstk prints its reasons on the C stderr before raising: keep them for the one error line instead
    with tempfile.TemporaryFile() as caught:
        sys.stderr.flush()
        saved = os.dup(2)
        os.dup2(caught.fileno(), 2)
        try:
            return set(gdstk.read_rawcells(path))
        except (RuntimeError, OSError, ValueError) as e:
            os.dup2(saved, 2)
            caught.seek(0)
            why = [l.strip().replace("[GDSTK] ", "") for l in caught.read().decode(errors="replace").splitlines()]
            why = [l for l in why if l and path not in l]
            raise InputError(path, "not a readable GDS file: %s" % "; ".join(x.rstrip(".") for x in why + [str(e)])) from None
        finally:
            os.dup2(saved, 2)
            os.close(saved)


def need_cells(path, names):
    """Every name must be a structure of the GDS file."""
    cell_names([n for n in names if n], gds_cells(path), path)


def need_layout_cells(gds, magdir, cells):
    """The inputs of the Magic scripts: GDS files holding every named cell, or DIR/NAME.mag for each."""
    if magdir:
        need_dir(magdir)
        for c in cells:
            need_file(os.path.join(magdir, c + ".mag"), "cell layout (unknown cell name %s)" % c)
        return
    known = set()
    for g in gds:
        known |= gds_cells(g)
    cell_names(cells, known, ", ".join(gds))
