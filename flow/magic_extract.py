#!/usr/bin/env python3
"""Magic extraction of many cells in one session (magic_extract.tcl) + device listing.

Usage:
  magic_extract.py [-d SPICEDIR] [-o out.json] FILE.gds ... [--cells A B ...]
  magic_extract.py [-d SPICEDIR] [-o out.json] --magdir DIR --cells A B ...
  magic_extract.py --parse NAME.spice [...]       (only parse existing netlists)
Writes SPICEDIR/NAME.spice (ext2spice lvs; default SPICEDIR ./spice) and prints JSON
{cell: [{"name", "model", "w", "l", "d", "g", "s", "b", [nf, m, ...]}]} with the devices of
the top subckt, hierarchy flattened (node names of subcell nets get "Xinst/" prefixes).
Devices that are not 4-terminal get "nodes": [...] instead of d/g/s/b. w, l in um.
Exit 0 on success, 2 on tool/input error.
"""
import argparse, json, os, re, subprocess, sys, tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from inputs import ArgumentParser, guard, need_file, need_layout_cells  # noqa: E402
from magic_drc import run_magic  # noqa: E402  (same Magic invocation)

SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def num(v):
    """SPICE number -> float (keeps strings that are not numbers)."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", v.lower())
    if not m:
        return v
    return float(m.group(1)) * SI.get(m.group(2), 1.0)


def parse_spice(text):
    """Return (subckts {name: (ports, [lines])}, toplines, scale)."""
    lines, cur = [], ""
    for raw in text.splitlines():                 # join '+' continuation lines, drop comments
        s = raw.strip()
        if s.startswith("+"):
            cur += " " + s[1:]; continue
        if cur:
            lines.append(cur)
        cur = "" if (not s or s.startswith("*")) else s
    if cur:
        lines.append(cur)
    subs, top, scale, stack = {}, [], 1.0, None
    for ln in lines:
        t = ln.split(); k = t[0].lower()
        if k == ".subckt":
            stack = t[1]; subs[stack] = ([p for p in t[2:] if "=" not in p], [])
        elif k == ".ends":
            stack = None
        elif k == ".option" and "scale=" in ln.lower():
            scale = num(ln.lower().split("scale=")[1].split()[0]) / 1e-6   # to um
        elif k[0] in "xmrcdq":
            (subs[stack][1] if stack else top).append(t)
    return subs, top, scale


def devices(text, cell=None):
    subs, top, scale = parse_spice(text)
    body = subs[cell][1] if cell in subs else top

    def walk(lines, nmap, prefix, out):
        for t in lines:
            pos = [x for x in t if "=" not in x]
            par = {a.split("=", 1)[0].lower(): a.split("=", 1)[1] for a in t if "=" in a}
            model, nodes = pos[-1], [nmap.get(n, prefix + n) for n in pos[1:-1]]
            if t[0][0] in "xX" and model in subs:          # subcell instance: flatten
                ports, sl = subs[model]
                walk(sl, dict(zip(ports, nodes)), prefix + t[0] + "/", out)
                continue
            d = {"name": prefix + t[0], "model": model}
            for k in ("w", "l"):
                if k in par:
                    d[k] = round(num(par[k]) * (scale if not re.search(r"[a-z]$", par[k]) else 1e6), 6)
            for k in ("nf", "m", "mult"):
                if k in par:
                    d[k] = num(par[k])
            if len(nodes) == 4:
                d.update(zip("dgsb", nodes))
            else:
                d["nodes"] = nodes
            out.append(d)
        return out
    return walk(body, {}, "", [])


def _w_sums(devs, nets):
    """{(net, model, 'gate'|'diff'): total W um} over nets (a device counts once per distinct net it touches)."""
    out = {}
    for d in devs:
        if "g" not in d or "w" not in d:
            continue
        w = d["w"] * d.get("m", 1) * d.get("mult", 1)
        for role, ns in (("gate", {d["g"]}), ("diff", {d["d"], d["s"]})):
            for n in ns & set(nets):
                key = (nets[n], d["model"], role)
                out[key] = out.get(key, 0.0) + w
    return out


def _match_internal(sch, lay, snets, lnets):
    """Names the internal nets of the layout after the schematic's (in place: snets, lnets map a net to its
    name): a net's signature is what its devices connect it to, by model: the nets across the channel of
    the fets it gates, and the gate and far side of the fets it is a source or drain of (a net not yet
    named counts as unknown). A signature held by exactly one unnamed net on each side names that pair;
    repeated until nothing changes, so nets behind named ones (a series stack's inner nodes) follow."""
    def sig(n, devs, names):
        def nm(x):
            return names.get(x, "?")
        out = set()
        for d in devs:
            if "g" not in d:
                continue
            if d["g"] == n:
                out.add(("gate", d["model"], tuple(sorted((nm(d["d"]), nm(d["s"]))))))
            for a, b in ((d["d"], d["s"]), (d["s"], d["d"])):
                if a == n:
                    out.add(("diff", d["model"], nm(d["g"]), nm(b)))
        return frozenset(out)

    def unnamed(devs, names):
        return {x for d in devs if "g" in d for x in (d["d"], d["g"], d["s"])} - set(names)
    while True:
        ssig, lsig = {}, {}
        for n in unnamed(sch, snets):
            ssig.setdefault(sig(n, sch, snets), []).append(n)
        for n in unnamed(lay, lnets):
            lsig.setdefault(sig(n, lay, lnets), []).append(n)
        pairs = [(ssig[k][0], lsig[k][0]) for k in ssig if len(ssig[k]) == 1 and len(lsig.get(k, [])) == 1]
        if not pairs:
            return
        for sn, ln in pairs:
            snets[sn], lnets[ln] = sn, sn


def w_per_net(layout_text, cell, schematic_path, tol=1e-3):
    """Extracted device W per net against the schematic: for every net, the summed W of the fets whose gate
    is on it and of those whose source/drain is on it, per model. Ports match by name; an internal net by
    its place among the devices (_match_internal). Returns (ok, [mismatch lines], rows)
    where rows = [(net, model, role, layout W, schematic W)]. A contact lost from a drain strip shows as a
    W shortfall on the output net and a layout net the schematic does not have."""
    lay = devices(layout_text, cell)
    subs, _, _ = parse_spice(open(schematic_path).read())
    ports = subs[cell][0] if cell in subs else []
    sch = devices(open(schematic_path).read(), cell)
    lports = set(parse_spice(layout_text)[0].get(cell, ([], []))[0])

    snets = {n: n for n in ports}
    lnets = {n: n for n in ports if n in lports}
    _match_internal(sch, lay, snets, lnets)
    S, L = _w_sums(sch, snets), _w_sums(lay, lnets)
    rows, bad = [], []
    for key in sorted(set(S) | set(L)):
        ws, wl = S.get(key, 0.0), L.get(key, 0.0)
        rows.append(key + (wl, ws))
        if abs(wl - ws) > tol:
            bad.append("%s %s %s W %.3f um, schematic %.3f um (%+.0f %%)" % (key[0], key[1].split("__")[-1], key[2], wl, ws,
                                                                          100 * (wl - ws) / ws if ws else float("inf")))
    mapped = set(lnets)
    for n in sorted({x for d in lay if "d" in d for x in (d["d"], d["s"])} - mapped):
        w = sum(d["w"] for d in lay if "d" in d and n in (d["d"], d["s"]))
        bad.append("layout net %s (no schematic net): source/drain W %.3f um" % (n, w))
    return not bad, bad, rows


def extract(gds=(), magdir=None, cells=(), spicedir="spice", log=None, extdir=None):
    """Run Magic; return ({cell: spice_path}, [errors]). .ext files go to extdir (default: a temp dir)."""
    with tempfile.TemporaryDirectory(prefix="mext") as tmp:
        out = os.path.join(tmp, "res.txt")
        env = {"FLOW_OUT": out, "FLOW_SPICEDIR": os.path.abspath(spicedir),
               "FLOW_EXTDIR": os.path.abspath(extdir or os.path.join(tmp, "ext"))}
        if gds:
            env["FLOW_GDS"] = " ".join(os.path.abspath(g) for g in gds)
        if magdir:
            env["FLOW_MAGDIR"] = os.path.abspath(magdir)
        if cells:
            env["FLOW_CELLS"] = " ".join(cells)
        p = run_magic(os.path.join(HERE, "magic_extract.tcl"), env)
        if log:
            open(log, "w").write(p.stdout + p.stderr)
        if not os.path.exists(out):
            return {}, ["magic produced no result (rc=%d): %s" % (p.returncode, p.stderr[-2000:])]
        res, errs, cur, done = {}, [], None, False
        for line in open(out):
            key, _, rest = line.rstrip("\n").partition(" ")
            if key == "CELL":
                cur = rest
            elif key == "SPICE":
                res[cur] = rest
            elif key == "ERROR":
                errs.append("%s: %s" % (cur, rest))
            elif key == "DONE":
                done = True
        if not done:
            errs.append("magic stopped early (rc=%d): %s" % (p.returncode, p.stderr[-2000:]))
        return res, errs


def main():
    ap = ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("files", nargs="*", help="GDS files (or .spice files with --parse)")
    ap.add_argument("--magdir")
    ap.add_argument("--cells", nargs="+", default=[])
    ap.add_argument("-d", "--spicedir", default="spice")
    ap.add_argument("-o", "--out")
    ap.add_argument("--log")
    ap.add_argument("--parse", action="store_true", help="parse the given .spice files only")
    a = ap.parse_args()
    errs = []
    if a.parse:
        paths = {os.path.splitext(os.path.basename(f))[0]: need_file(f) for f in a.files}
    else:
        if bool(a.files) == bool(a.magdir) or (a.magdir and not a.cells):
            ap.error("give GDS files, or --magdir DIR with --cells")
        need_layout_cells([need_file(f) for f in a.files], a.magdir, a.cells)
        try:
            paths, errs = extract(a.files, a.magdir, a.cells, a.spicedir, a.log)
        except (OSError, subprocess.SubprocessError) as e:
            print("error: cannot run magic: %s" % e, file=sys.stderr); return 2
    res = {}
    for c, p in paths.items():
        try:
            res[c] = devices(open(p).read(), c)
        except (OSError, IndexError, KeyError) as e:
            errs.append("%s: cannot parse %s: %s" % (c, p, e))
    txt = json.dumps(res, indent=1, sort_keys=True)
    print(txt)
    if a.out:
        open(a.out, "w").write(txt + "\n")
    for e in errs:
        print("error: " + e, file=sys.stderr)
    return 2 if errs else 0


if __name__ == "__main__":
    guard(main)
