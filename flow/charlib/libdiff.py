"""Where two Liberty texts differ, said in Liberty's terms: the cell, the group path (pin, timing or
internal_power group with its related pin, sense and `when`), the attribute or table, and for a table the point
(row, column and their index values). Used where a committed Liberty must equal a regenerated one
(tests/flow/test_liberty.py, test_corners.py --regen). It writes no number, so it is not an input of the Liberty
digest (provenance.CODE).
"""
import re

from . import libread as LR

# attributes that tell apart child groups of the same type and name
KEYS = ("related_pin", "timing_sense", "timing_type", "when", "related_pg_pin")


def _label(g):
    keys = [f"{k} {g.attrs[k]}" for k in KEYS if k in g.attrs]
    name = f" {g.name}" if g.name else ""
    return f"{g.type}{name}" + (f" ({', '.join(keys)})" if keys else "")


def _children(g):
    """{(label, occurrence): child group} in file order."""
    out, seen = {}, {}
    for c in g.groups:
        lab = _label(c)
        seen[lab] = seen.get(lab, 0) + 1
        out[(lab, seen[lab])] = c
    return out


def _tokens(s):
    return [t for t in re.split(r"[\s,\"\\]+", s) if t]


def _rows(s):
    return [_tokens(r) for r in re.findall(r'"([^"]*)"', s)]


def _table(path, a, b, out):
    """Point-by-point differences of two table groups (values against index_1 x index_2)."""
    ia = [_tokens(x) for x in a.complex.get("index_1", [""])[:1]] or [[]]
    ib = [_tokens(x) for x in b.complex.get("index_1", [""])[:1]] or [[]]
    ja = [_tokens(x) for x in a.complex.get("index_2", [""])[:1]] or [[]]
    jb = [_tokens(x) for x in b.complex.get("index_2", [""])[:1]] or [[]]
    for k, x, y in (("index_1", ia[0], ib[0]), ("index_2", ja[0], jb[0])):
        if x != y:
            out.append(f"{path}: {k} committed ({', '.join(x)}) vs regenerated ({', '.join(y)})")
    va, vb = _rows(a.complex.get("values", [""])[0]), _rows(b.complex.get("values", [""])[0])
    if [len(r) for r in va] != [len(r) for r in vb]:
        out.append(f"{path}: values {len(va)}x{len(va[0]) if va else 0} committed vs "
                   f"{len(vb)}x{len(vb[0]) if vb else 0} regenerated")
        return
    for i, (ra, rb) in enumerate(zip(va, vb)):
        for j, (x, y) in enumerate(zip(ra, rb)):
            if x != y:
                at = []
                if i < len(ib[0]):
                    at.append(f"index_1 {ib[0][i]}")
                if j < len(jb[0]):
                    at.append(f"index_2 {jb[0][j]}")
                out.append(f"{path} point [{i}][{j}] ({', '.join(at)}): committed {x} vs regenerated {y}")


def _group(path, a, b, out):
    for k in sorted(set(a.attrs) | set(b.attrs)):
        x, y = a.attrs.get(k), b.attrs.get(k)
        if x != y:
            out.append(f"{path}: {k} committed {x if x is not None else '(none)'} vs regenerated "
                       f"{y if y is not None else '(none)'}")
    if "values" in a.complex or "values" in b.complex:
        _table(path, a, b, out)
    for k in sorted(set(a.complex) | set(b.complex)):
        if k in ("values", "index_1", "index_2") and ("values" in a.complex or "values" in b.complex):
            continue
        x, y = a.complex.get(k), b.complex.get(k)
        if x != y:
            out.append(f"{path}: {k} committed {x} vs regenerated {y}")
    ca, cb = _children(a), _children(b)
    for key in list(ca) + [k for k in cb if k not in ca]:
        lab = key[0] + (f" #{key[1]}" if key[1] > 1 else "")
        sub = lab if path == "library" else f"{path} / {lab}"
        if key not in cb:
            out.append(f"{sub}: only in the committed file")
        elif key not in ca:
            out.append(f"{sub}: missing from the committed file")
        else:
            _group(sub, ca[key], cb[key], out)


def _comments(text):
    return [(text.count("\n", 0, m.start()) + 1, m.group(0)) for m in re.finditer(r"/\*.*?\*/", text, re.S)]


def _first_line(a, b):
    """The first differing line, with the cell it lies in."""
    la, lb = a.splitlines(), b.splitlines()
    k = next((i for i, (x, y) in enumerate(zip(la, lb)) if x != y), min(len(la), len(lb)))
    cell = next((m.group(1) for ln in reversed(la[:k + 1]) for m in [re.search(r'^\s*cell \("([^"]+)"\)', ln)] if m),
                "the library header")
    return (f"line {k + 1} (in {cell}): committed {la[k] if k < len(la) else 'EOF'!r} vs regenerated "
            f"{lb[k] if k < len(lb) else 'EOF'!r}")


def differences(committed, regenerated):
    """[] if the two texts are equal byte for byte, else every difference found (strings, file order): in the
    comments (the header with its inputs digest), then group by group; a difference of layout only (the same
    groups and values written otherwise) as its first differing line."""
    if committed == regenerated:
        return []
    out = []
    ca, cb = _comments(committed), _comments(regenerated)
    for (n, x), (_, y) in zip(ca, cb):
        if x != y:
            xl, yl = x.splitlines(), y.splitlines()
            k = next((i for i, (p, q) in enumerate(zip(xl, yl)) if p != q), min(len(xl), len(yl)))
            out.append(f"comment at line {n + k}: committed {xl[k].strip() if k < len(xl) else 'EOF'!r} vs "
                       f"regenerated {yl[k].strip() if k < len(yl) else 'EOF'!r}")
    if len(ca) != len(cb):
        out.append(f"{len(ca)} comments committed vs {len(cb)} regenerated")
    try:
        ga, gb = LR.parse(committed), LR.parse(regenerated)
    except ValueError as e:
        return out + [f"committed file does not parse ({e}); first difference at {_first_line(committed, regenerated)}"]
    _group("library", ga, gb, out)
    if not out:
        out.append(f"layout only, first difference at {_first_line(committed, regenerated)}")
    return out
