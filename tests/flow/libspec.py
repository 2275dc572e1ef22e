"""Issue 1's values for the timing views, and the check that a committed Liberty file states them.

The values come from tests/fixtures/c-04-spec-values/spec.txt (the issue's list, copied unchanged), never from
flow/charlib/common.py, which the characterisation reads: a constant changed there must fail here.
  thresholds   delay at 50 % of input and output; slew 30 % to 70 %
  tables       7 x 7, index_1 the input slew, index_2 the output load
  corners      ours from the spec's `corner` lines (tt 25 C 1.80 V, ss 125 C 1.62 V, ff -40 C 1.98 V) and its
               note of ss at -40 C, 1.62 V; the kit's corners named in its note, each with the conditions of the
               kit's own sky130_fd_sc_hd Liberty file of that name ($PDK_ROOT/$PDK/libs.ref/.../lib), read there
A corner's name encodes its conditions as the kit names its files ("ss_n40C_1v62": process ss, -40 C, 1.62 V).
"""
import os
import re

from charlib import libread as LR
from inputs import InputError, need_file

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SPEC = os.path.join(ROOT, "tests", "fixtures", "c-04-spec-values", "spec.txt")
KIT_LIB_DIR = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                           "libs.ref", "sky130_fd_sc_hd", "lib")
KIT_LIB = "sky130_fd_sc_hd"
LIB = "ifpac_12t"
LEF = os.path.join(ROOT, "views", "lef", "ifpac_12t.lef")

CORNER_NAME = re.compile(r"\b(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d+)v(\d+)\b")
# Liberty's names for the two table axes
SLEW_VARS = ("input_net_transition", "input_transition_time")
LOAD_VARS = ("total_output_net_capacitance",)
AXES = {"slew": SLEW_VARS, "load": LOAD_VARS}
THRESHOLDS = {"delay_input_threshold_pct": ("input_threshold_pct_rise", "input_threshold_pct_fall"),
              "delay_output_threshold_pct": ("output_threshold_pct_rise", "output_threshold_pct_fall"),
              "slew_lower_threshold_pct": ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"),
              "slew_upper_threshold_pct": ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")}


def name_conditions(name):
    """(process, temperature C, VDD V) a corner name encodes, or None."""
    m = CORNER_NAME.fullmatch(name)
    if not m:
        return None
    proc, neg, t, v, frac = m.groups()
    return proc, -int(t) if neg else int(t), int(v) + int(frac) / 10 ** len(frac)


def corner_name(proc, temp, vdd):
    t = f"n{-temp:g}" if temp < 0 else f"{int(temp):03d}"
    return f"{proc}_{t}C_{int(vdd)}v{round((vdd - int(vdd)) * 100):02d}"


def kit_conditions(name):
    """(process, temperature, VDD) of the kit's Liberty file of corner `name`: the process from its name, the
    temperature and voltage from its operating_conditions (which must be the file's default and agree with its
    name and its nom_ values)."""
    path = need_file(os.path.join(KIT_LIB_DIR, f"{KIT_LIB}__{name}.lib"))
    with open(path) as f:
        head = f.read(200000)
    default = re.search(r'default_operating_conditions\s*:\s*"?(\w+)"?\s*;', head)
    oc = re.search(r'operating_conditions\s*\(\s*"?(\w+)"?\s*\)\s*\{([^}]*)\}', head)
    if not default or not oc or default.group(1) != name or oc.group(1) != name:
        raise InputError(path, f"no default operating_conditions named {name}")
    val = lambda text, k: float(re.search(rf"\b{k}\s*:\s*([-0-9.eE+]+)\s*;", text).group(1))
    temp, vdd = val(oc.group(2), "temperature"), val(oc.group(2), "voltage")
    if (val(head, "nom_temperature"), val(head, "nom_voltage")) != (temp, vdd):
        raise InputError(path, "nom_temperature / nom_voltage differ from its operating_conditions")
    proc, nt, nv = name_conditions(name)
    if abs(nt - temp) > 1e-9 or abs(nv - vdd) > 1e-9:
        raise InputError(path, f"conditions {temp:g} C, {vdd:g} V differ from its name {name}")
    return proc, temp, vdd


def read_spec(path=SPEC):
    """{thresholds: {spec name: pct}, table: (n_index_1, n_index_2), axes: (index_1 axis, index_2 axis),
    corners: {name: (process, temperature, VDD)}, kit: [names of the kit's corners]}."""
    need_file(path)
    spec = dict(thresholds={}, table=None, axes=None, corners={}, kit=[])
    notes = []
    for n, raw in enumerate(open(path), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("#"):
            notes.append((n, line))
            continue
        words = line.split(None, 1)
        key, rest = words[0], words[1] if len(words) > 1 else ""
        if key in THRESHOLDS:
            spec["thresholds"][key] = float(rest)
        elif key == "table_size":
            m = re.fullmatch(r"(\d+)x(\d+)\s*\(input (slew|load) x output (slew|load)\)", rest)
            if not m:
                raise InputError(path, "table_size: expected 'NxM (input slew x output load)'", n)
            spec["table"], spec["axes"] = (int(m.group(1)), int(m.group(2))), (m.group(3), m.group(4))
        elif key == "corner":
            m = re.fullmatch(r"(\w+)\s+process\s+(\w+),\s*(-?[0-9.]+)\s*C,\s*([0-9.]+)\s*V", rest)
            if not m:
                raise InputError(path, "corner: expected 'NAME process P, T C, V V'", n)
            proc, temp, vdd = m.group(2), float(m.group(3)), float(m.group(4))
            spec["corners"][corner_name(proc, temp, vdd)] = (proc, temp, vdd)
        else:
            raise InputError(path, f"unknown value '{key}'", n)
    for n, line in notes:
        # the kit's corners it names, and ours it names by their conditions ("ss at -40 C, 1.62 V")
        for m in CORNER_NAME.finditer(line):
            if m.group(0) not in spec["kit"]:
                spec["kit"].append(m.group(0))
        for m in re.finditer(r"\b(tt|ss|ff) at (-?[0-9.]+) C, ([0-9.]+) V", line):
            proc, temp, vdd = m.group(1), float(m.group(2)), float(m.group(3))
            spec["corners"][corner_name(proc, temp, vdd)] = (proc, temp, vdd)
    if set(spec["thresholds"]) != set(THRESHOLDS) or not spec["table"] or len(spec["corners"]) < 3 or not spec["kit"]:
        raise InputError(path, "incomplete: needs the four thresholds, table_size, three corners and the kit's corners")
    for k in spec["kit"]:
        spec["corners"][k] = kit_conditions(k)
    return spec


def lef_sizes(path=LEF):
    """{macro: (width, height)} um of a LEF file."""
    out, name = {}, None
    for line in open(need_file(path)):
        w = line.split()
        if w[:1] == ["MACRO"]:
            name = w[1]
        elif w[:1] == ["SIZE"] and name:
            out[name] = (float(w[1]), float(w[3]))
    return out


def _num(g, key):
    try:
        return float(g.attrs[key])
    except (KeyError, ValueError):
        return None


def _index(g, key, templates):
    """The index `key` of a table group: its own, else its template's."""
    src = g if key in g.complex else templates.get(g.name)
    if src is None or key not in src.complex:
        return None
    return [float(x) for x in src.complex[key][0].strip('" ').replace(",", " ").split()]


def problems(filename, text, spec, sizes=None):
    """What a Liberty file named `filename` (ifpac_12t__<corner>.lib) says against the spec: its corner and
    conditions (voltages in volts by its voltage_unit), that every unit is stated as a unit of its quantity,
    thresholds, table templates and every table's size and axes; with `sizes` (lef_sizes) every
    cell's area against its LEF SIZE. [] if it agrees."""
    out = []
    m = re.fullmatch(rf"{LIB}__(\w+)\.lib", os.path.basename(filename))
    corner = m.group(1) if m else None
    if corner not in spec["corners"]:
        return [f"{os.path.basename(filename)}: not a corner of the spec ({', '.join(spec['corners'])})"]
    proc, temp, vdd = spec["corners"][corner]
    if name_conditions(corner) != (proc, temp, vdd):
        out.append(f"file name {corner} does not encode the spec's {proc}, {temp:g} C, {vdd:g} V")
    try:
        lib = LR.parse(text)
    except ValueError as e:
        return out + [str(e)]
    if lib.name != f"{LIB}__{corner}":
        out.append(f"library name {lib.name}, file name says {LIB}__{corner}")
    # every unit stated, each a unit of its quantity; the voltages below are compared in volts
    try:
        volt = LR.units(lib)["voltage"]
    except LR.UnitError as e:
        out.append(f"units: {e}")
        volt = None
    # conditions: nominal, operating_conditions (the default), supply map, and the models section in the header
    for key, want, scale in (("nom_temperature", temp, 1.0), ("nom_voltage", vdd, volt)):
        got = _num(lib, key)
        if got is None or scale is None or abs(got * scale - want) > 1e-9:
            out.append(f"{key} {lib.attrs.get(key)}" + (f" x {scale:g} V" if key == "nom_voltage" and scale else "") +
                       f", spec {want:g}")
    ocs = lib.sub("operating_conditions")
    if lib.attrs.get("default_operating_conditions") != corner or [o.name for o in ocs] != [corner]:
        out.append(f"operating_conditions {[o.name for o in ocs]} (default {lib.attrs.get('default_operating_conditions')}),"
                   f" expected one named {corner}")
    for o in ocs:
        for key, want, scale in (("temperature", temp, 1.0), ("voltage", vdd, volt),
                                 ("process", _num(lib, "nom_process"), 1.0)):
            got = _num(o, key)
            if got is None or want is None or scale is None or abs(got * scale - want) > 1e-9:
                out.append(f"operating_conditions {o.name} {key} {o.attrs.get(key)}, expected {want} (in volts for "
                           f"voltage)")
    maps = {a.split(",")[0].strip('" '): a.split(",")[1].strip() for a in lib.complex.get("voltage_map", [])}
    for pin, want in (("VPWR", vdd), ("VPB", vdd), ("VGND", 0.0), ("VNB", 0.0)):
        if pin not in maps or volt is None or abs(float(maps[pin]) * volt - want) > 1e-9:
            out.append(f"voltage_map {pin} {maps.get(pin)} (voltage_unit x {volt}), expected {want:g} V")
    hdr = re.search(r"section (\w+), (-?[0-9.]+) C, VDD ([0-9.]+) V", text[:2000])
    if not hdr or (hdr.group(1), float(hdr.group(2)), float(hdr.group(3))) != (proc, temp, vdd):
        out.append(f"header says models {hdr.group(0) if hdr else '(none)'}, spec: section {proc}, {temp:g} C, "
                   f"VDD {vdd:g} V")
    # thresholds (both edges of each)
    for key, attrs in THRESHOLDS.items():
        for a in attrs:
            got = _num(lib, a)
            if got is None or abs(got - spec["thresholds"][key]) > 1e-9:
                out.append(f"{a} {lib.attrs.get(a)}, spec {spec['thresholds'][key]:g}")
    derate = _num(lib, "slew_derate_from_library")
    if "slew_derate_from_library" in lib.attrs and derate != 1.0:
        out.append(f"slew_derate_from_library {lib.attrs['slew_derate_from_library']}: the slew indices would not be "
                   f"the {spec['thresholds']['slew_lower_threshold_pct']:g}-"
                   f"{spec['thresholds']['slew_upper_threshold_pct']:g} % times")
    # table templates and every table: n1 x n2, index_1 the slew, index_2 the load
    n1, n2 = spec["table"]
    v1, v2 = (AXES[a] for a in spec["axes"])
    templates = {g.name: g for g in lib.groups if g.type in ("lu_table_template", "power_lut_template")}
    for g in templates.values():
        if g.attrs.get("variable_1") not in v1 or g.attrs.get("variable_2") not in v2:
            out.append(f"{g.type} {g.name}: variables {g.attrs.get('variable_1')} x {g.attrs.get('variable_2')}, "
                       f"spec {spec['axes'][0]} x {spec['axes'][1]}")
    tables = 0

    def walk(g, path):
        nonlocal tables
        for c in g.groups:
            where = " / ".join(x for x in (path, f"{c.type} {c.name}".strip()) if x) + (
                f" ({c.attrs['related_pin']})" if "related_pin" in c.attrs else "")
            if "values" in c.complex:
                tables += 1
                i1, i2 = _index(c, "index_1", templates), _index(c, "index_2", templates)
                rows = [[x for x in r.replace(",", " ").split()] for r in
                        re.findall(r'"([^"]*)"', c.complex["values"][0])]
                size = (len(i1 or []), len(i2 or []), len(rows), sorted({len(r) for r in rows}))
                if c.name not in templates:
                    out.append(f"{where}: template {c.name} not in the library")
                if size != (n1, n2, n1, [n2]):
                    out.append(f"{where}: {size[0]} x {size[1]} index, {size[2]} rows of {size[3]} values; spec "
                               f"{n1} x {n2}")
                for k, idx in (("index_1", i1), ("index_2", i2)):
                    if idx and not (idx[0] > 0 and all(b > a for a, b in zip(idx, idx[1:]))):
                        out.append(f"{where}: {k} not positive and increasing")
            else:
                walk(c, where)
    walk(lib, "")
    if not tables:
        out.append("no table")
    if sizes is not None:
        for cell in lib.sub("cell"):
            w_h = sizes.get(cell.name)
            area = _num(cell, "area")
            if w_h is None or area is None or abs(area - w_h[0] * w_h[1]) > 5e-4:
                out.append(f"{cell.name}: area {cell.attrs.get('area')}, LEF SIZE "
                           f"{'x'.join(f'{v:g}' for v in w_h) if w_h else '(no macro)'}")
    return out


def derived_problems(text, rel=1e-3):
    """The entries a Liberty file derives from its other numbers, recomputed (4 significant digits: within `rel`):
    cell_leakage_power the mean of the cell's leakage_power values (every input state), an input pin's
    capacitance the mean of its rise and fall capacitance, an output pin's max_capacitance the largest load and
    every pin's max_transition the largest slew of its cell's tables. [] if all agree."""
    out = []
    near = lambda a, b: abs(a - b) <= rel * max(abs(a), abs(b)) + 1e-12
    for cell in LR.parse(text).sub("cell"):
        states = [float(w.attrs["value"]) for w in cell.sub("leakage_power") if "value" in w.attrs]
        total = _num(cell, "cell_leakage_power")
        if states and (total is None or not near(total, sum(states) / len(states))):
            out.append(f"{cell.name}: cell_leakage_power {cell.attrs.get('cell_leakage_power')}, the mean of its "
                       f"{len(states)} leakage_power values is {sum(states) / len(states):.4g}")
        tables = [t for p in cell.sub("pin") for g in p.groups for t in g.groups if "values" in t.complex]
        idx = lambda t, k: [float(x) for x in t.complex[k][0].strip('" ').replace(",", " ").split()] if k in t.complex \
            else None
        slews = {i[-1] for i in (idx(t, "index_1") for t in tables) if i}
        loads = {i[-1] for i in (idx(t, "index_2") for t in tables) if i}
        for p in cell.sub("pin"):
            if p.attrs.get("direction") == "input" and "rise_capacitance" in p.attrs:
                r, f, c = (_num(p, k) for k in ("rise_capacitance", "fall_capacitance", "capacitance"))
                if c is None or not near(c, (r + f) / 2):
                    out.append(f"{cell.name} pin {p.name}: capacitance {p.attrs.get('capacitance')}, the mean of rise "
                               f"and fall is {(r + f) / 2:.4g}")
            for key, ends in (("max_capacitance", loads), ("max_transition", slews)):
                if key in p.attrs and ends and (len(ends) != 1 or not near(_num(p, key), next(iter(ends)))):
                    out.append(f"{cell.name} pin {p.name}: {key} {p.attrs[key]}, its tables end at "
                               f"{', '.join(f'{x:g}' for x in sorted(ends))}")
    return out

