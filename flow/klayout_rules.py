"""Checks one rule of the rule table at a given value on library cells alone and on a three-row
abutment array (N, FS, N rows: both rails shared, every cell also mirrored in x, taps every few um).

Usage: klayout -b -r flow/klayout_rules.py -rd cells=DIR -rd names=A,B,... -rd rule=li.3 -rd value=0.175 \
           -rd out=OUT.json [-rd gds=ARRAY.gds]
       klayout -b -r flow/klayout_rules.py -rd batch=LIST     (one 'DIR NAMES RULE VALUE OUT' a line)
DIR holds NAME.gds for every name and ifpac_12t__tap_1.gds. OUT receives {"rule", "value", "kind",
"counts": {target: violations}, "shapes": {target: shapes the rule applies to}}; targets are each cell and
"array3". `gds` writes the array for inspection. Exit 2 on bad input (unknown rule, missing file).

Each rule is implemented here from its meaning in the kit's rule table, with the kit's layer numbers;
directional enclosures (licon.5c, licon.7, licon.8a, li.5, m1.5) ask, per cut, for the value on both
sides along x or on both sides along y."""
import json
import sys

import pya

L = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
     "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "nsdm": (93, 44), "psdm": (94, 20),
     "npc": (95, 20), "hvtp": (78, 44)}
TAP = "ifpac_12t__tap_1"
TAP_EVERY_UM = 10.0


def fail(msg):
    print("klayout_rules: " + msg)
    sys.exit(2)


class Layers:
    """Regions of one top cell, flattened and merged, with the derived layers the rules speak of."""

    def __init__(self, layout, top):
        self.ly, self.top, self.cache = layout, top, {}

    def __getattr__(self, name):
        if name in ("ly", "top", "cache"):
            raise AttributeError(name)
        if name not in self.cache:
            self.cache[name] = self._make(name)
        return self.cache[name]

    def _make(self, name):
        if name in L:
            idx = self.ly.find_layer(*L[name])
            r = pya.Region() if idx is None else pya.Region(self.top.begin_shapes_rec(idx))
            r.merge()
            return r
        derived = {
            "difftap": lambda: self.diff + self.tap,
            "gate": lambda: self.poly & self.diff,
            "ndiff": lambda: self.diff & self.nsdm,
            "pdiff": lambda: self.diff & self.psdm,
            "ntap": lambda: self.tap & self.nsdm,
            "ptap": lambda: self.tap & self.psdm,
            "licon_diff": lambda: self.licon & self.difftap,
            "licon_tap": lambda: self.licon & self.tap,
            "licon_poly": lambda: (self.licon & self.poly) - self.difftap,
            "field_poly": lambda: self.poly - self.diff,
            "hvt_gate": lambda: self.gate & self.psdm & self.hvtp,
            "svt_pgate": lambda: (self.gate & self.psdm) - self.hvtp,
        }
        return derived[name]()


def um(v, ly):
    return int(round(v / ly.dbu))


def directional(outer, inner, d):
    """Cuts of `inner` that `outer` encloses by d neither on both x sides nor on both y sides."""
    bad = 0
    for p in inner.each():
        one = pya.Region(p)
        if (one.sized(d, 0) - outer).is_empty() or (one.sized(0, d) - outer).is_empty():
            continue
        bad += 1
    return bad


def extension(base_edges, cover, d):
    """Edges of `base_edges` that `cover` does not extend by d outward."""
    return (base_edges.extended_out(d) - cover).count()


def reach(diff, contacts, d, step, well, inside):
    """Pieces of `diff` farther than d from the tie's `contacts`, grown as Magic grows them (LU.2 / LU.3): in
    steps of `step`, each clipped to the nwell (inside=True, n-tap reach) or to outside it (p-tap reach), so
    the reach never crosses a well edge. A cell with no such contacts relies on its row's taps (the array)."""
    if contacts.is_empty():
        return 0
    r, left = contacts.dup(), d
    while left > 0:
        r = r.sized(min(step, left))
        r = r & well if inside else r - well
        left -= step
    return (diff - r).count()


def recipes():
    """rule -> (kind, function(layers, d) -> violations, function(layers) -> shapes it applies to)."""
    sp = lambda r, d: r.space_check(d, False, pya.Region.Euclidian).count()
    wd = lambda r, d: r.width_check(d, False, pya.Region.Euclidian).count()
    sep = lambda a, b, d, m=pya.Region.Euclidian: a.separation_check(b, d, False, m).count()
    enc = lambda a, b, d: b.count() - b.inside(a).count() + a.enclosing_check(b, d, False, pya.Region.Euclidian).count()
    gate_sides = lambda s: s.gate.edges() & s.poly.edges()     # the edges across the channel (length W)
    gate_ends = lambda s: s.gate.edges() & s.diff.edges()      # the edges along the channel (length L)
    return {
        "nwell.1": ("width", lambda s, d: wd(s.nwell, d), lambda s: s.nwell),
        "nwell.2a": ("space", lambda s, d: sp(s.nwell, d), lambda s: s.nwell),
        "difftap.1": ("width", lambda s, d: wd(s.difftap, d), lambda s: s.difftap),
        "difftap.2": ("width", lambda s, d: gate_sides(s).with_length(0, d, False).count(), lambda s: s.gate),
        "difftap.3": ("space", lambda s, d: sp(s.difftap, d), lambda s: s.difftap),
        "difftap.8": ("enclosure", lambda s, d: enc(s.nwell, s.pdiff, d), lambda s: s.pdiff),
        "difftap.9": ("separation", lambda s, d: sep(s.ndiff, s.nwell, d), lambda s: s.ndiff),
        "difftap.10": ("enclosure", lambda s, d: enc(s.nwell, s.ntap, d), lambda s: s.ntap),
        "difftap.11": ("separation", lambda s, d: sep(s.ptap, s.nwell, d), lambda s: s.ptap),
        "nsd.1": ("width", lambda s, d: wd(s.nsdm, d), lambda s: s.nsdm),
        "nsd.2": ("space", lambda s, d: sp(s.nsdm, d), lambda s: s.nsdm),
        "nsd.5a": ("enclosure", lambda s, d: enc(s.nsdm, s.ndiff + s.ntap, d), lambda s: s.ndiff + s.ntap),
        "psd.1": ("width", lambda s, d: wd(s.psdm, d), lambda s: s.psdm),
        "psd.2": ("space", lambda s, d: sp(s.psdm, d), lambda s: s.psdm),
        "psd.5a": ("enclosure", lambda s, d: enc(s.psdm, s.pdiff + s.ptap, d), lambda s: s.pdiff + s.ptap),
        "hvtp.1": ("width", lambda s, d: wd(s.hvtp, d), lambda s: s.hvtp),
        "hvtp.2": ("space", lambda s, d: sp(s.hvtp, d), lambda s: s.hvtp),
        "hvtp.3": ("enclosure", lambda s, d: enc(s.hvtp, s.hvt_gate, d), lambda s: s.hvtp),
        # An hvt pfet gate against a standard-Vt pfet gate (Magic's value; the manual's hvtp to gate is looser).
        "hvtp.4": ("separation", lambda s, d: sep(s.hvt_gate, s.svt_pgate, d), lambda s: s.hvt_gate),
        "poly.1a": ("width", lambda s, d: wd(s.poly, d), lambda s: s.poly),
        "poly.2": ("space", lambda s, d: sp(s.poly, d), lambda s: s.poly),
        # Poly on field to diffusion, not counting where the poly crosses into its gate.
        "poly.4": ("separation", lambda s, d: (s.field_poly.edges() - s.diff.edges()).separation_check(
            s.diff.edges() - s.field_poly.edges(), d).count(), lambda s: s.field_poly),
        "poly.5": ("separation", lambda s, d: sep(s.field_poly, s.tap, d), lambda s: s.tap),
        "poly.7": ("extension", lambda s, d: extension(gate_sides(s), s.diff, d), lambda s: s.gate),
        "poly.8": ("extension", lambda s, d: extension(gate_ends(s), s.poly, d), lambda s: s.gate),
        "licon.1": ("width", lambda s, d: wd(s.licon, d), lambda s: s.licon),
        "licon.2": ("space", lambda s, d: sp(s.licon, d), lambda s: s.licon),
        "licon.4": ("separation", lambda s, d: sep(s.licon_diff, s.npc, d), lambda s: s.licon_diff),
        "licon.5a": ("enclosure", lambda s, d: enc(s.diff, s.licon & s.diff, d), lambda s: s.licon & s.diff),
        "licon.5c": ("enclosure", lambda s, d: directional(s.diff, s.licon_diff - s.tap, d), lambda s: s.licon_diff - s.tap),
        "licon.7": ("enclosure", lambda s, d: directional(s.tap, s.licon_tap, d), lambda s: s.licon_tap),
        "licon.8": ("enclosure", lambda s, d: enc(s.poly, s.licon_poly, d), lambda s: s.licon_poly),
        "licon.8a": ("enclosure", lambda s, d: directional(s.poly, s.licon_poly, d), lambda s: s.licon_poly),
        # licon.9 as Magic checks it: poly contact to p diffusion, licon.9 plus psdm's enclosure of it.
        "licon.9": ("separation", lambda s, d: sep(s.licon_poly, s.pdiff, d + um(0.125, s.ly)), lambda s: s.licon_poly),
        "licon.11": ("separation", lambda s, d: sep(s.licon_diff, s.gate, d), lambda s: s.licon_diff),
        "licon.14": ("separation", lambda s, d: sep(s.licon_poly, s.diff, d), lambda s: s.licon_poly),
        "licon.15": ("enclosure", lambda s, d: enc(s.npc, s.licon_poly, d), lambda s: s.licon_poly),
        "npc.1": ("width", lambda s, d: wd(s.npc, d), lambda s: s.npc),
        "npc.2": ("space", lambda s, d: sp(s.npc, d), lambda s: s.npc),
        # Latch-up: every diffusion within the reach of a tie contact, in Magic's steps (nwell.1 outside the
        # nwell from p-tap contacts, nwell.2a inside it from n-tap contacts: no step crosses a well).
        "LU.2": ("reach", lambda s, d: reach(s.ndiff, s.licon & s.ptap, d, um(0.84, s.ly), s.nwell, False), lambda s: s.ndiff),
        "LU.3": ("reach", lambda s, d: reach(s.pdiff, s.licon & s.ntap, d, um(1.27, s.ly), s.nwell, True), lambda s: s.pdiff),
        "li.1": ("width", lambda s, d: wd(s.li, d), lambda s: s.li),
        "li.3": ("space", lambda s, d: sp(s.li, d), lambda s: s.li),
        "li.5": ("enclosure", lambda s, d: directional(s.li, s.licon, d), lambda s: s.licon),
        "ct.1": ("width", lambda s, d: wd(s.mcon, d), lambda s: s.mcon),
        "ct.2": ("space", lambda s, d: sp(s.mcon, d), lambda s: s.mcon),
        "ct.4": ("enclosure", lambda s, d: enc(s.li, s.mcon, d), lambda s: s.mcon),
        "m1.1": ("width", lambda s, d: wd(s.m1, d), lambda s: s.m1),
        "m1.2": ("space", lambda s, d: sp(s.m1, d), lambda s: s.m1),
        "m1.4": ("enclosure", lambda s, d: enc(s.m1, s.mcon, d), lambda s: s.mcon),
        "m1.5": ("enclosure", lambda s, d: directional(s.m1, s.mcon, d), lambda s: s.mcon),
        "via.1a": ("width", lambda s, d: wd(s.via, d), lambda s: s.via),
        "via.2": ("space", lambda s, d: sp(s.via, d), lambda s: s.via),
        "via.4a": ("enclosure", lambda s, d: enc(s.m1, s.via, d), lambda s: s.via),
        "via.5a": ("enclosure", lambda s, d: directional(s.m1, s.via, d), lambda s: s.via),
        "m2.1": ("width", lambda s, d: wd(s.m2, d), lambda s: s.m2),
        "m2.2": ("space", lambda s, d: sp(s.m2, d), lambda s: s.m2),
        "m2.4": ("enclosure", lambda s, d: enc(s.m2, s.via, d), lambda s: s.via),
        "m2.5": ("enclosure", lambda s, d: directional(s.m2, s.via, d), lambda s: s.via),
    }


def outline(ly, cell):
    """The cell's prBoundary (235/4), else its areaid.standardc (81/4): its abutment box."""
    for l, d in ((235, 4), (81, 4)):
        idx = ly.find_layer(l, d)
        if idx is not None and not cell.bbox_per_layer(idx).empty():
            return cell.bbox_per_layer(idx)
    fail(f"{cell.name} has no prBoundary (235/4) or areaid.standardc (81/4)")


def build_array(ly, cells, names):
    """Rows N, FS, N of every cell (every other one mirrored in x), the order rotated by a third each row
    so that other neighbours stack across the rails, with a tap at each end and every TAP_EVERY_UM."""
    tap = cells[TAP]
    H = outline(ly, tap).height()
    top = ly.create_cell("array3")
    step = um(TAP_EVERY_UM, ly)
    for row in range(3):
        k = (len(names) * row) // 3
        order = names[k:] + names[:k]
        x, since = 0, 0
        flip_row = row == 1
        def place(c, x, mirror_x):
            w = outline(ly, c).width()
            if flip_row:
                t = pya.Trans(pya.Trans.R180 if mirror_x else pya.Trans.M0, x + (w if mirror_x else 0), (row + 1) * H)
            else:
                t = pya.Trans(pya.Trans.M90 if mirror_x else pya.Trans.R0, x + (w if mirror_x else 0), row * H)
            top.insert(pya.CellInstArray(c.cell_index(), t))
            return w
        x += place(tap, x, False)
        for i, n in enumerate(order):
            c = cells[n]
            if since + outline(ly, c).width() > step:
                x += place(tap, x, False)
                since = 0
            w = place(c, x, i % 2 == 1)
            x += w
            since += w
        place(tap, x, False)
    return top


def check(cells_dir, names, rule, value, out, gds=None):
    ly = pya.Layout()
    ly.dbu = 0.001
    cells = {}
    for n in names + [TAP]:
        if n in cells:
            continue
        src = pya.Layout()
        try:
            src.read(f"{cells_dir}/{n}.gds")
        except RuntimeError as e:
            fail(f"cannot read {cells_dir}/{n}.gds: {e}")
        c = src.cell(n)
        if c is None:
            fail(f"{cells_dir}/{n}.gds has no cell {n}")
        target = ly.create_cell(n)
        target.copy_tree(c)
        cells[n] = target
    table = recipes()
    if rule not in table:
        fail(f"no check for rule {rule}")
    kind, count, applies = table[rule]
    d = um(float(value), ly)
    top = build_array(ly, cells, names)
    counts, shapes = {}, {}
    for t in names + ["array3"]:
        s = Layers(ly, top if t == "array3" else cells[t])
        counts[t] = count(s, d)
        shapes[t] = applies(s).count()
    if gds:
        ly.write(gds)
    with open(out, "w") as f:
        json.dump({"rule": rule, "value": float(value), "kind": kind, "counts": counts, "shapes": shapes}, f, indent=1)


args = {k: globals().get(k) for k in ("cells", "names", "rule", "value", "out", "gds", "batch")}
if args["batch"]:
    for line in open(args["batch"]).read().splitlines():
        w = line.split()
        if len(w) != 5:
            fail(f"{args['batch']}: expected 'DIR NAMES RULE VALUE OUT', got '{line}'")
        check(w[0], [n for n in w[1].split(",") if n], w[2], w[3], w[4])
elif all(args[k] for k in ("cells", "names", "rule", "value", "out")):
    check(args["cells"], [n for n in args["names"].split(",") if n], args["rule"], args["value"], args["out"], args["gds"])
else:
    fail("need -rd cells=DIR -rd names=A,B -rd rule=ID -rd value=UM -rd out=FILE, or -rd batch=LIST")
