"""A small Liberty reader for the checks (tests/flow/test_liberty.py, test_corners.py): groups, simple and
complex attributes, enough for our own files and the kit's, and the units the file states (units()), so that
a check compares its numbers in seconds, farads, volts and watts, never as bare numbers.  It records nothing the
characterisation writes, so it is not one of the inputs of the Liberty digest (provenance.CODE).
"""
import re

from . import common as C

TOKEN = re.compile(r"""\s*(?:
    (?P<head>\w+)\s*\((?P<hargs>(?:"[^"]*"|[^)"])*)\)\s*\{        # group head: name (args) {
  | (?P<close>\})\s*;?                                             # end of group
  | (?P<cname>\w+)\s*\((?P<cargs>(?:"[^"]*"|[^)"])*)\)\s*;         # complex attribute: name (values) ;
  | (?P<sname>\w+)\s*:\s*(?P<sval>"[^"]*"|[^;]*?)\s*;              # simple attribute: name : value ;
)""", re.X)
END = re.compile(r"\s*\Z")


class Group:
    """One Liberty group: type ("cell"), name (its first argument, unquoted), simple attributes
    {name: value, unquoted}, complex attributes {name: [argument text, ...] per occurrence}, child groups."""

    def __init__(self, gtype, args):
        self.type = gtype
        self.name = args.split(",")[0].strip().strip('"') if args.strip() else ""
        self.attrs, self.complex, self.groups = {}, {}, []

    def sub(self, gtype, name=None):
        """Child groups of a type (and name)."""
        return [g for g in self.groups if g.type == gtype and (name is None or g.name == name)]

    def table(self, gtype):
        """(index_1, index_2, rows) of the child table group `gtype` (cell_rise, ...), or None."""
        g = next(iter(self.sub(gtype)), None)
        if g is None:
            return None
        nums = lambda s: [float(x) for x in s.replace(",", " ").split()]
        i1, i2 = (nums(g.complex[k][0].strip('" ')) for k in ("index_1", "index_2"))
        rows = [nums(q) for q in re.findall(r'"([^"]*)"', g.complex["values"][0])]
        return i1, i2, rows


def parse(text):
    """The library group of a Liberty text (ValueError naming the line where it stops making sense)."""
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    text = text.replace("\\\n", " \n")
    stack, root, pos = [], None, 0
    while not END.match(text, pos):
        m = TOKEN.match(text, pos)
        if not m:
            raise ValueError(f"Liberty line {text.count(chr(10), 0, pos) + 1}: cannot read "
                             f"'{text[pos:pos + 40].strip()}'")
        pos = m.end()
        if m.group("head"):
            g = Group(m.group("head"), m.group("hargs"))
            if stack:
                stack[-1].groups.append(g)
            elif root is None:
                root = g
            else:
                raise ValueError("Liberty: a second top-level group")
            stack.append(g)
        elif m.group("close"):
            if not stack:
                raise ValueError(f"Liberty line {text.count(chr(10), 0, pos) + 1}: '}}' without a group")
            stack.pop()
        elif not stack:
            raise ValueError(f"Liberty line {text.count(chr(10), 0, pos) + 1}: attribute outside the library")
        elif m.group("cname"):
            stack[-1].complex.setdefault(m.group("cname"), []).append(m.group("cargs"))
        else:
            stack[-1].attrs[m.group("sname")] = m.group("sval").strip('"')
    if stack or root is None:
        raise ValueError("Liberty: group not closed" if stack else "Liberty: no library group")
    return root


PREFIX = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
# the library's unit attributes: (Liberty attribute, SI base the value ends in)
UNIT_ATTRS = {"time": ("time_unit", "s"), "voltage": ("voltage_unit", "V"), "current": ("current_unit", "A"),
              "resistance": ("pulling_resistance_unit", "ohm"), "leakage_power": ("leakage_power_unit", "W"),
              "capacitance": ("capacitive_load_unit", "F")}


class UnitError(ValueError):
    """A unit the library does not state, or states in a form that is not a unit of its quantity."""


def _unit_value(text, base, attr):
    m = re.fullmatch(r"\s*([0-9.]+(?:[eE][-+]?\d+)?)\s*([kmunpf]?)(\w+)\s*", text)
    if not m or m.group(3).lower() != base.lower():
        raise UnitError(f"{attr} '{text}' is not a unit of {base} (e.g. '1n{base}')")
    value = float(m.group(1)) * PREFIX[m.group(2)]
    if value <= 0:
        raise UnitError(f"{attr} '{text}' is not positive")
    return value


def units(lib):
    """{quantity: SI value of one unit of the file} of a library group: time (s), voltage (V), current (A),
    resistance (ohm), leakage_power (W), capacitance (F) as the file states them, and energy (J), the unit of
    internal_power tables (capacitive_load_unit x voltage_unit^2, as Liberty defines it).  UnitError naming the
    attribute when one is missing or is not a unit of its quantity: a number is right only in the unit its file
    states, so no unit is assumed."""
    out = {}
    for q, (attr, base) in UNIT_ATTRS.items():
        if q == "capacitance":
            args = lib.complex.get(attr)
            if not args:
                raise UnitError(f"{attr} not stated")
            parts = [a.strip().strip('"') for a in args[0].split(",")]
            if len(parts) != 2:
                raise UnitError(f"{attr} ({args[0]}): expected (value, unit)")
            try:
                n = float(parts[0])
            except ValueError:
                raise UnitError(f"{attr} ({args[0]}): '{parts[0]}' is not a number") from None
            out[q] = n * _unit_value("1" + parts[1], base, attr)
        elif attr not in lib.attrs:
            raise UnitError(f"{attr} not stated")
        else:
            out[q] = _unit_value(lib.attrs[attr], base, attr)
    out["energy"] = out["capacitance"] * out["voltage"] ** 2
    return out


def cells(text):
    """{cell name: cell group} of a Liberty text."""
    return {g.name: g for g in parse(text).sub("cell")}


def arcs(cell):
    """{(arc id, output pin): timing group} of a cell group; the id as common.arc_id names it: the related pin, and
    its sense too when that pin has timing groups of both senses to the output (a mux's select)."""
    out = {}
    for p in cell.sub("pin"):
        ts = p.sub("timing")
        for t in ts:
            rel = t.attrs.get("related_pin")
            senses = {u.attrs.get("timing_sense") for u in ts if u.attrs.get("related_pin") == rel}
            out[(C.arc_id(rel, t.attrs.get("timing_sense") == C.SENSES[True], len(senses) > 1), p.name)] = t
    return out


def powers(cell):
    """{(related pin, when or None, output pin): internal_power group} of a cell group (those on output pins)."""
    return {(t.attrs.get("related_pin"), t.attrs.get("when"), p.name): t for p in cell.sub("pin")
            for t in p.sub("internal_power") if "related_pin" in t.attrs}
