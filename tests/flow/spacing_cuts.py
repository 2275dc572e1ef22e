"""Spacing cuts: the DRC decks' controls just past and just inside each spacing rule of the layers the cells draw.

On a real cell's layout between two taps (tap | cell | tap), one gap per layer kind is brought to G: one grid step
below the kind's spacing rule (both decks that have the rule must flag it) or exactly the rule (both decks must
report 0: the construction breaks nothing else, so the check does not flag everything). Rule values, the grid and
the layer numbers come from tech/ (sky130_12t.rules, ifpac_12t.template, sky130.layers). Only the cell's shapes
change, never the taps'. The constructions:

  grow   a shape grows toward a shape of another net on its layer (its own polygon never comes nearer than the
         rule), in the band where the two face each other clear of what the layer must keep off, until the gap is G
         (li1, met1, poly, npc; diff toward diff or tap);
  move   a cut moves along its row or column toward its neighbour, both inside the same enclosing shapes, so every
         enclosure stays at least what it was (licon, mcon);
  notch  a slot of width G is cut into the edge of a well or implant where nothing it must enclose is near: its
         two sides face each other at G, a spacing within one polygon (nwell, nsdm, psdm, hvtp).

The first construction found in the cells given, in their order, is used (deterministic: candidates in sorted
order). Coordinates in the descriptions are the cell's own."""
import os

import gdstk

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
TECH = os.path.join(ROOT, "tech")
NM = 1000                        # coordinates in integer nm: every edge on the grid, no float drift
GROW_MAX = 4                     # a shape grows across a gap of at most 4 x its rule: a local change


class Kind:
    """A layer kind: the construction, the layers changed and those it is spaced from, the spacing and width rules
    (IDs of the rule table), the rule's name in each deck (None: the deck has no such rule), the layers the change
    must keep off (layer, rule giving the margin) and, for grow, the layers whose side it must stay on (layer, margin
    inside, margin outside: a diffusion inside the nwell stays difftap.8 inside it, one outside difftap.9 away)."""

    def __init__(self, name, how, layers, spaced, rule, width, magic, klayout, keep_off=(), side=()):
        self.name, self.how, self.layers, self.spaced, self.rule, self.width = name, how, layers, spaced, rule, width
        self.magic, self.klayout, self.keep_off, self.side = magic, klayout, keep_off, side


KINDS = (
    Kind("diff", "grow", ("diff",), ("diff", "tap"), "difftap.3", "difftap.1", "diff/tap.3", "difftap.3",
         keep_off=(("poly", "poly.4"), ("licon1", "licon.14")),
         side=(("nwell", "difftap.8", "difftap.9"), ("nsdm", "nsd.5a", None), ("psdm", "psd.5a", None))),
    Kind("poly", "grow", ("poly",), ("poly",), "poly.2", "poly.1a", "poly.2", "poly.2",
         keep_off=(("diff", "poly.4"), ("tap", "poly.5"), ("licon1", "licon.11"))),
    Kind("licon", "move", ("licon1",), ("licon1",), "licon.2", None, "licon.2", "licon.2",
         keep_off=(("poly", "licon.11"),)),
    Kind("li1", "grow", ("li1",), ("li1",), "li.3", "li.1", "li.3", "li.3"),
    Kind("mcon", "move", ("mcon",), ("mcon",), "ct.2", None, "mcon.2", "ct.2"),
    Kind("met1", "grow", ("met1",), ("met1",), "m1.2", "m1.1", "met1.2", "m1.2"),
    Kind("npc", "grow", ("npc",), ("npc",), "npc.2", "npc.1", None, "npc.2",
         keep_off=(("licon1", "licon.4"),)),
    Kind("nsdm", "notch", ("nsdm",), ("nsdm",), "nsd.2", "nsd.1", None, "nsdm.1",
         keep_off=(("diff", "nsd.5a"), ("tap", "nsd.5a"))),
    Kind("psdm", "notch", ("psdm",), ("psdm",), "psd.2", "psd.1", None, "psdm.1",
         keep_off=(("diff", "psd.5a"), ("tap", "psd.5a"), ("licon1", "licon.9"))),
    Kind("hvtp", "notch", ("hvtp",), ("hvtp",), "hvtp.2", "hvtp.1", None, "hvtp.2",
         keep_off=(("diff", "hvtp.3"),)),
    Kind("nwell", "notch", ("nwell",), ("nwell",), "nwell.2a", "nwell.1", "nwell.2a", "nwell.2a",
         keep_off=(("diff", "difftap.8"), ("tap", "difftap.10"))),
)
# the layers a cut is enclosed by (each one that holds it must hold its whole path)
ENCLOSING = {"licon1": ("diff", "tap", "poly", "li1", "npc"), "mcon": ("li1", "met1")}


def tech():
    """(rules {id: um}, grid um, layers {name: (layer, datatype)}) from tech/."""
    import sys
    sys.path.insert(0, os.path.join(ROOT, "flow"))
    from inputs import need_file, read_rules, read_template
    grid = read_template(os.path.join(TECH, "ifpac_12t.template"))["grid"]
    rules = read_rules(os.path.join(TECH, "sky130_12t.rules"), grid)
    layers = {}
    for line in open(need_file(os.path.join(TECH, "sky130.layers"))):
        w = line.split("#", 1)[0].split()
        if len(w) == 4 and w[0] == "gds":
            layers[w[1]] = (int(w[2]), int(w[3]))
    return rules, grid, layers


# ------------------------------------------------------------------------------------------------ rectangles
def nm(v):
    return int(round(v * NM))


def grow_rect(r, m):
    return (r[0] - m, r[1] - m, r[2] + m, r[3] + m)


def overlap(a, b):
    """Interiors intersect."""
    return min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1])


def touch(a, b):
    return min(a[2], b[2]) >= max(a[0], b[0]) and min(a[3], b[3]) >= max(a[1], b[1])


def dist2(a, b):
    """Squared Euclidean distance between two rectangles (0 if they touch)."""
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return dx * dx + dy * dy


def covered(r, rects):
    """r lies inside the union of rects."""
    if r[0] >= r[2] or r[1] >= r[3]:
        return True
    polys = [gdstk.rectangle(q[:2], q[2:]) for q in rects if overlap(q, r)]
    return bool(polys) and not gdstk.boolean(gdstk.rectangle(r[:2], r[2:]), polys, "not")


def components(rects):
    """Index of the merged polygon (touching rectangles joined) of each rectangle."""
    parent = list(range(len(rects)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    for i in range(len(rects)):
        for j in range(i):
            if touch(rects[i], rects[j]):
                parent[find(i)] = find(j)
    return [find(i) for i in range(len(rects))]


def free_intervals(lo, hi, blocked):
    """[lo, hi] minus the open intervals in blocked, as a sorted list of closed intervals."""
    out, cur = [], lo
    for b0, b1 in sorted(blocked):
        if b1 <= cur or b0 >= hi:
            continue
        if b0 > cur:
            out.append((cur, b0))
        cur = max(cur, b1)
    if cur < hi:
        out.append((cur, hi))
    return out


# ------------------------------------------------------------------------------------------------ the wrapper
class Row:
    """tap | cell | tap: every rectangle (nm, in the row's frame) per layer name, each marked as the cell's own or a
    tap's; the cell's offset in the row."""

    def __init__(self, cells_dir, name, layers):
        import json
        self.name, self.layers = name, layers
        self.lib_cells = {n: gdstk.read_gds(os.path.join(cells_dir, n + ".gds"))[n] for n in ("ifpac_12t__tap_1", name)}
        tw = nm(json.load(open(os.path.join(cells_dir, "ifpac_12t__tap_1.json")))["width"] / NM)
        w = nm(json.load(open(os.path.join(cells_dir, name + ".json")))["width"] / NM)
        self.cell_x, self.width = tw, w
        by_ld = {v: k for k, v in layers.items()}
        self.rects, self.own = {}, {}
        for ref, x0, own in (("ifpac_12t__tap_1", 0, False), (name, tw, True), ("ifpac_12t__tap_1", tw + w, False)):
            for p in self.lib_cells[ref].polygons:
                key = by_ld.get((p.layer, p.datatype))
                if key is None:
                    continue
                (x1, y1), (x2, y2) = p.bounding_box()
                if len(p.points) != 4:
                    raise RuntimeError(f"{ref}: a {key} polygon that is not a rectangle")
                self.rects.setdefault(key, []).append((nm(x1) + x0, nm(y1), nm(x2) + x0, nm(y2)))
                self.own.setdefault(key, []).append(own)

def within(r, rects):
    return any(overlap(r, q) for q in rects)


def grow(row, kind, rules, grid, gaps):
    """The first grow construction: ({G: [("add", layer, piece)]} for each gap G, a description), or None."""
    lay = kind.layers[0]
    rects, own = row.rects.get(lay, []), row.own.get(lay, [])
    spaced = [(n, r) for n in kind.spaced for r in row.rects.get(n, [])]
    comp = components([r for _, r in spaced])
    comp_of = {(n, r): c for (n, r), c in zip(spaced, comp)}
    minw = nm(rules[kind.width])
    g_lo, g_hi = min(gaps), max(gaps)
    cands = []
    for a, mine in zip(rects, own):
        if not mine:
            continue
        ca = comp_of[(lay, a)]
        for n, b in spaced:
            if comp_of[(n, b)] == ca:
                continue
            for axis in (0, 1):
                o = 1 - axis
                lo, hi = max(a[o], b[o]), min(a[o + 2], b[o + 2])
                if hi - lo < minw:
                    continue
                if b[axis] >= a[axis + 2]:
                    gap, sign = b[axis] - a[axis + 2], 1
                elif a[axis] >= b[axis + 2]:
                    gap, sign = a[axis] - b[axis + 2], -1
                else:
                    continue
                if g_hi < gap <= GROW_MAX * g_hi:
                    cands.append((gap, axis, sign, a, b, n, lo, hi))
    for gap, axis, sign, a, b, bn, lo, hi in sorted(cands):
        o = 1 - axis

        def piece(g, lo_, hi_):
            s0, s1 = (a[axis + 2], b[axis] - g) if sign > 0 else (b[axis + 2] + g, a[axis])
            r = [0, 0, 0, 0]
            r[axis], r[axis + 2], r[o], r[o + 2] = s0, s1, lo_, hi_
            return tuple(r)
        sweep = piece(g_lo, lo, hi)
        blocked = []
        for ln, rule in kind.keep_off:
            m = nm(rules[rule])
            for s in row.rects.get(ln, []):
                if ln in ENCLOSING and covered(s, [a]):
                    continue              # a contact the shape holds moves with it
                e = grow_rect(s, m)
                if e[axis + 2] > sweep[axis] and e[axis] < sweep[axis + 2]:
                    blocked.append((e[o], e[o + 2]))
        free = [iv for iv in free_intervals(lo, hi, blocked) if iv[1] - iv[0] >= minw]
        if not free:
            continue
        f0, f1 = max(free, key=lambda iv: (iv[1] - iv[0], -iv[0]))
        pieces = {g: piece(g, f0, f1) for g in gaps}
        if not all(ok_grown(row, kind, rules, a, comp_of, spaced, p, g) for g, p in pieces.items()):
            continue
        at = (b[axis] if sign > 0 else b[axis + 2]) - (row.cell_x if axis == 0 else 0)
        span = (f0 - row.cell_x, f1 - row.cell_x) if axis else (f0, f1)
        return ({g: [("add", lay, p)] for g, p in pieces.items()},
                f"{lay} grown {'+-'[sign < 0]}{'xy'[axis]} toward a {bn} at {'xy'[axis]}={at / NM:g} "
                f"({'yx'[axis]} {span[0] / NM:g}..{span[1] / NM:g})")
    return None


def ok_grown(row, kind, rules, a, comp_of, spaced, p, g):
    """The grown piece p at gap g: no shape of the kind but its own polygon nearer than g, its own polygon never
    nearer than the rule unless joined (no notch), and on the same side of every side layer as the shape."""
    rule = nm(rules[kind.rule])
    ca = comp_of[(kind.layers[0], a)]
    for (n, q) in spaced:
        d2 = dist2(p, q)
        if comp_of[(n, q)] == ca:
            if 0 < d2 < rule * rule:
                return False
        elif d2 < g * g:
            return False
    for ln, m_in, m_out in kind.side:
        L = row.rects.get(ln, [])
        if covered(a, L):
            if not covered(grow_rect(p, nm(rules[m_in])), L):
                return False
        elif within(grow_rect(p, nm(rules[m_out]) if m_out else 0), L):
            return False
    return True


def move(row, kind, rules, grid, gaps):
    """The first move construction: ({G: [("move", layer, cut, cut moved)]} for each gap G, a description), or
    None."""
    lay = kind.layers[0]
    rects, own = row.rects.get(lay, []), row.own.get(lay, [])
    g_hi = max(gaps)
    cands = []
    for a, mine in zip(rects, own):
        if not mine:
            continue
        for b in rects:
            for axis in (0, 1):
                o = 1 - axis
                if b == a or (b[o], b[o + 2]) != (a[o], a[o + 2]):
                    continue
                if b[axis] >= a[axis + 2]:
                    cands.append((b[axis] - a[axis + 2], axis, 1, a, b))
    # a pair farther apart than the rule first (the pass control then moves the cut too); cuts packed at the
    # rule (licon columns) have only the damaged copy's move, and the cell as drawn is the pass control
    for gap, axis, sign, a, b in sorted(cands, key=lambda c: (c[0] == g_hi, c)):
        if gap < g_hi:
            continue
        hull = (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))
        if any(covered(a, row.rects.get(e, [])) and not covered(hull, row.rects.get(e, [])) for e in ENCLOSING[lay]):
            continue
        if any(not within(a, row.rects.get(ln, [])) and within(grow_rect(hull, nm(rules[r])), row.rects.get(ln, []))
               for ln, r in kind.keep_off):
            continue
        moved = {}
        for g in gaps:
            d = gap - g
            moved[g] = tuple(v + d if i % 2 == axis else v for i, v in enumerate(a))
        rule = nm(rules[kind.rule])
        if any(dist2(moved[g], q) < rule * rule for g in gaps for q in rects if q not in (a, b)):
            continue
        dx = row.cell_x if axis == 0 else 0
        return ({g: [("move", lay, a, m)] for g, m in moved.items()},
                f"a {lay} cut at {'xy'[axis]}={(a[axis] - dx) / NM:g} moved +{'xy'[axis]} toward the next at "
                f"{(b[axis] - dx) / NM:g}")
    return None


def notch(row, kind, rules, grid, gaps):
    """The first notch: ({G: [("cut", layer, slot)]} for each gap G, a description), or None. The slot is cut into a
    horizontal edge of the cell's shape, as deep as what the layer must keep off allows (at most G, leaving the
    layer's width beneath), with the layer's width beside it on both sides."""
    lay = kind.layers[0]
    allr, own = row.rects.get(lay, []), row.own.get(lay, [])
    taps = [r for r, mine in zip(allr, own) if not mine]
    mine_r = [r for r, mine in zip(allr, own) if mine]
    minw, step, g_hi = nm(rules[kind.width]), nm(grid), max(gaps)
    x_lo, x_hi = row.cell_x, row.cell_x + row.width
    keep = [grow_rect(s, nm(rules[r])) for ln, r in kind.keep_off for s in row.rects.get(ln, [])]
    best = None
    for r, mine in sorted(zip(allr, own)):
        if not mine:
            continue
        for top in (True, False):
            edge = r[3] if top else r[1]
            outside = (edge, edge + step) if top else (edge - step, edge)
            cap = min(g_hi, r[3] - r[1] - minw)
            for x0 in range(max(r[0], x_lo), min(r[2], x_hi) - g_hi + 1, step):
                x1 = x0 + g_hi
                if within((x0, outside[0], x1, outside[1]), allr) or within((x0, min(outside), x1, max(outside)), taps):
                    continue
                depth = cap
                for k in keep:
                    if k[2] > x0 and k[0] < x1:
                        depth = min(depth, edge - k[3] if top else k[1] - edge)
                depth -= depth % step
                if depth < 2 * step:
                    continue
                y0, y1 = (edge - depth, edge) if top else (edge, edge + depth)
                slot = (x0, y0, x1, y1)
                # the layer's width beside the slot within the cell's own shapes: Magic checks a cell's own
                # geometry as well as the row's
                if within(slot, taps) or not covered(slot, mine_r) or \
                        not covered((x0 - minw, y0, x0, y1), mine_r) or not covered((x1, y0, x1 + minw, y1), mine_r):
                    continue
                if best is None or depth > best[0]:
                    best = (depth, slot, top)
    if best is None:
        return None
    depth, (x0, y0, x1, y1), top = best
    slots = {g: (x0 + (g_hi - g) // 2 // step * step, y0, x0 + (g_hi - g) // 2 // step * step + g, y1) for g in gaps}
    return ({g: [("cut", lay, s)] for g, s in slots.items()},
            f"a slot {depth / NM:g} um deep cut into the {'top' if top else 'bottom'} edge of the {lay} at "
            f"x={(slots[min(gaps)][0] - row.cell_x) / NM:g}")


ROWS = {}                        # (folder, cell) -> Row: each cell read once for every kind


def construct(cells_dir, names, kind, rules, grid, layers):
    """(row, {G: edits}, description) of the first cell of names that has the construction for both gaps; or
    None."""
    rule = nm(rules[kind.rule])
    gaps = (rule - nm(grid), rule)
    fn = {"grow": grow, "move": move, "notch": notch}[kind.how]
    for name in names:
        if (cells_dir, name) not in ROWS:
            ROWS[cells_dir, name] = Row(cells_dir, name, layers)
        row = ROWS[cells_dir, name]
        got = fn(row, kind, rules, grid, gaps)
        if got:
            return row, got[0], got[1]
    return None


def edited_cell(row, edits, new_name):
    """A copy of the row's cell named new_name with the edits applied (in the cell's own frame): ("add", layer,
    rect), ("cut", layer, rect) or ("move", layer, rect from, rect to), rectangles in the row's frame (nm)."""
    cell = row.lib_cells[row.name].copy(new_name)
    x0 = row.cell_x

    def um(r):
        return ((r[0] - x0) / NM, r[1] / NM), ((r[2] - x0) / NM, r[3] / NM)
    for op, name, *rs in edits:
        ld = row.layers[name]
        on = [p for p in cell.polygons if (p.layer, p.datatype) == ld]
        if op == "add":
            cell.add(gdstk.rectangle(*um(rs[0]), layer=ld[0], datatype=ld[1]))
        elif op == "cut":
            for p in on:
                cell.remove(p)
            cell.add(*gdstk.boolean(on, gdstk.rectangle(*um(rs[0])), "not", layer=ld[0], datatype=ld[1]))
        else:
            frm = rs[0]
            hit = [p for p in on if tuple(nm(v) for v in (*p.bounding_box()[0], *p.bounding_box()[1])) ==
                   (frm[0] - x0, frm[1], frm[2] - x0, frm[3])]
            if len(hit) != 1:
                raise RuntimeError(f"{row.name}: the {name} cut to move is not in the layout")
            cell.remove(hit[0])
            cell.add(gdstk.rectangle(*um(rs[1]), layer=ld[0], datatype=ld[1]))
    return cell


def write_rows(cells_dir, names, work):
    """Every kind's construction at both gaps, each cell copy between two taps as a top cell of work/cuts.gds
    (cut_KIND_bad, cut_KIND_ok). Returns [(kind, cell, description, {G: top cell})] and the GDS path; a kind with no
    construction in any of the cells raises (the control would be missing)."""
    rules, grid, layers = tech()
    os.makedirs(work, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    out, tap = [], None
    for kind in KINDS:
        got = construct(cells_dir, names, kind, rules, grid, layers)
        if got is None:
            raise RuntimeError(f"no {kind.name} construction for {kind.rule} in {len(names)} cells")
        row, edits, what = got
        if tap is None:
            tap = row.lib_cells["ifpac_12t__tap_1"]
            lib.add(tap)
        tops = {}
        bad = min(edits)
        for g, e in sorted(edits.items()):
            tag = "bad" if g == bad else "ok"
            cell = edited_cell(row, e, f"{row.name}__{kind.name}_{tag}")
            top = lib.new_cell(f"cut_{kind.name}_{tag}")
            top.add(gdstk.Reference(tap, (0, 0)), gdstk.Reference(cell, (row.cell_x / NM, 0)),
                    gdstk.Reference(tap, ((row.cell_x + row.width) / NM, 0)))
            lib.add(cell)
            tops[g / NM] = top.name
        out.append((kind, row.name, what, tops))
    gds = os.path.join(work, "cuts.gds")
    lib.write_gds(gds)
    return out, gds, rules
