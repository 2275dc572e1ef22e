#!/usr/bin/env python3
"""Band floorplan: sky130_fd_sc_hd rows (SITE unithd, 2.72 um) with bands of ifpac_12t rows (4.08 um).

  bands.py --die W H [--margin M] [--bands N | --band-at Y ...] [--band-rows K] [--design NAME]
           [--tech-lef F --lef F ...] [--def OUT.def] [--tcl OUT.tcl] [--summary OUT.json]

OpenROAD's initialize_floorplan takes one row height (IFP-0054 when the sites are not multiples of each
other: 4.08 = 1.5 x 2.72), so the rows are written directly:
  * the die is 0,0 .. W,H (um); the core starts at the first multiple of the hd row height (which is also a
    multiple of the met1 pitch, 0.34) and of the site width at or above the margin, and holds as many rows
    as fit below H - margin; every row spans the same sites (both sites are 0.46 um wide).
  * bands: --bands N spreads N bands evenly over the core (band i centred at (i + 1/2) / N of the core height,
    snapped to an hd row boundary, never at the core edge); --band-at Y puts one at the hd row boundary
    nearest Y um (repeatable).  Each band is K (default 2) ifpac_12t rows; two of them are as tall as three
    hd rows, so any K keeps every row edge on the met1 grid.
  * rail parity: orientation alternates row by row over the WHOLE stack (row 0 N: VGND at its bottom), so
    every shared edge carries one rail kind on both sides.  Above a band of an even number of rows the hd
    rows are therefore oriented as if the band were absent; parity by height (y / 2.72) would get them wrong.
Outputs: a DEF (DIEAREA and ROWs; ORFS reads it as FLOORPLAN_DEF with read_def -floorplan_initialize),
the same floorplan as OpenROAD Tcl (odb calls, after link_design), and a JSON summary (rows per band).
Site sizes are read from the LEF files when given (else the defaults below).  Bad input: one line on stderr,
exit status 2, nothing written.
"""
import argparse
import json
import os
import re
import sys

DBU = 1000
HD_SITE, BAND_SITE = "unithd", "ifpac_12t"
DEFAULT_SITES = {HD_SITE: (460, 2720), BAND_SITE: (460, 4080)}
TEMPLATE = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "tech",
                        "ifpac_12t.template")


def met1_pitch():
    """The met1 track pitch (nm) of tech/ifpac_12t.template (the kit's, as ORFS sky130hd make_tracks.tcl):
    every row edge must lie on it."""
    m = re.search(r"^met1_pitch\s+([0-9.]+)", open(TEMPLATE).read(), re.M)
    return um(m.group(1))


class BadInput(Exception):
    pass


def um(v):
    return int(round(float(v) * DBU))


def read_sites(lefs):
    """SITE name -> (width, height) in nm from LEF files."""
    sites = {}
    for f in lefs:
        try:
            txt = open(f).read()
        except OSError as e:
            raise BadInput("%s: cannot read (%s)" % (f, e.strerror))
        for m in re.finditer(r"^\s*SITE\s+(\S+)\s*$(.*?)^\s*END\s+\1", txt, re.M | re.S):
            s = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", m.group(2))
            if s:
                sites[m.group(1)] = (um(s.group(1)), um(s.group(2)))
    return sites


def plan(die_w, die_h, margin, n_bands, band_at, band_rows, sites):
    sw, hh = sites[HD_SITE]
    bw, bh = sites[BAND_SITE]
    if sw != bw:
        raise BadInput("sites %s and %s differ in width (%d vs %d nm)" % (HD_SITE, BAND_SITE, sw, bw))
    pitch = met1_pitch()
    if hh % pitch or bh % pitch:
        raise BadInput("row heights %d / %d nm are not multiples of the met1 pitch %d nm" % (hh, bh, pitch))
    x0 = -(-margin // sw) * sw
    y0 = -(-margin // hh) * hh
    nsites = (die_w - margin - x0) // sw
    if nsites < 1:
        raise BadInput("die width %.3f um leaves no site inside the margin %.3f um" % (die_w / DBU, margin / DBU))
    top = die_h - margin
    # hd rows that fit without bands; each band of K rows then replaces ceil(K * bh / hh) hd rows
    n_hd_full = (top - y0) // hh
    if n_hd_full < 2:
        raise BadInput("die height %.3f um holds fewer than 2 hd rows" % (die_h / DBU))
    # band positions as hd row indexes (the number of hd rows below each band)
    if band_at:
        idx = sorted({max(1, min(n_hd_full - 1, int(round((um(y) - y0) / hh)))) for y in band_at})
    else:
        # hd rows left beside n_bands bands; band i goes after (i + 1/2) / n_bands of them
        n_hd = (top - y0 - n_bands * band_rows * bh) // hh
        if n_bands and n_hd < n_bands + 1:
            raise BadInput("%d bands of %d rows leave fewer than %d hd rows" % (n_bands, band_rows, n_bands + 1))
        idx = [max(1, min(n_hd - 1, int(round((i + 0.5) * n_hd / n_bands)))) for i in range(n_bands)]
    # lay the rows out bottom-up; a band's hd rows shift up by its height, rows past the top are dropped
    rows, y, hd_done, band_no = [], y0, 0, 0
    pending = list(idx)
    while True:
        if pending and hd_done == pending[0]:
            pending.pop(0)
            if y + band_rows * bh > top:
                raise BadInput("band %d (%d rows of %s) does not fit below the die top" % (band_no, band_rows, BAND_SITE))
            for _ in range(band_rows):
                rows.append({"site": BAND_SITE, "y": y, "h": bh, "band": band_no})
                y += bh
            band_no += 1
            continue
        if y + hh > top:
            break
        rows.append({"site": HD_SITE, "y": y, "h": hh, "band": None})
        y += hh
        hd_done += 1
    if pending:
        raise BadInput("%d band(s) fall above the last hd row: fewer bands or a taller die" % len(pending))
    if rows[0]["site"] != HD_SITE or rows[-1]["site"] != HD_SITE:
        raise BadInput("a band sits at the core edge: move it inwards")
    for i, r in enumerate(rows):
        r["orient"] = "N" if i % 2 == 0 else "FS"
        r["name"] = "ROW_%d" % i
    return {"die": (0, 0, die_w, die_h), "core": (x0, y0, x0 + nsites * sw, y), "x0": x0, "nsites": nsites,
            "site_w": sw, "rows": rows, "bands": band_no, "band_rows": band_rows}


def write_def(p, design, path):
    L = ["VERSION 5.8 ;", "DIVIDERCHAR \"/\" ;", "BUSBITCHARS \"[]\" ;", "DESIGN %s ;" % design,
         "UNITS DISTANCE MICRONS %d ;" % DBU, "DIEAREA ( %d %d ) ( %d %d ) ;" % p["die"]]
    for r in p["rows"]:
        L.append("ROW %s %s %d %d %s DO %d BY 1 STEP %d 0 ;" % (r["name"], r["site"], p["x0"], r["y"], r["orient"],
                                                              p["nsites"], p["site_w"]))
    L.append("END DESIGN")
    return "\n".join(L) + "\n"


def write_tcl(p, path):
    L = ["# Band floorplan written by flow/spine/bands.py (the same rows as the DEF beside it).",
         "# Source after link_design, instead of initialize_floorplan; then make_tracks, taps, PDN as usual.",
         "set block [ord::get_db_block]",
         "$block setDieArea [odb::new_Rect %d %d %d %d]" % p["die"],
         "proc ifpac_site {name} {",
         "    foreach lib [[ord::get_db] getLibs] { set s [$lib findSite $name] ; if {$s ne \"NULL\"} { return $s } }",
         "    error \"site $name not found: read the LEF that defines it first\"",
         "}",
         "foreach r [$block getRows] { odb::dbRow_destroy $r }",
         "set sites [dict create %s [ifpac_site %s] %s [ifpac_site %s]]" % (HD_SITE, HD_SITE, BAND_SITE, BAND_SITE),
         "foreach {name site y orient} {"]
    for r in p["rows"]:
        L.append("    %s %s %d %s" % (r["name"], r["site"], r["y"], r["orient"]))
    L += ["} {",
          "    set o [expr {$orient eq \"FS\" ? \"MX\" : \"R0\"}]   ;# DEF N / FS are odb R0 / MX",
          "    odb::dbRow_create $block $name [dict get $sites $site] %d $y $o HORIZONTAL %d %d" % (p["x0"], p["nsites"], p["site_w"]),
          "}",
          "$block setCoreArea [odb::new_Rect %d %d %d %d]" % p["core"]]
    return "\n".join(L) + "\n"


def summary(p):
    bands = {}
    for r in p["rows"]:
        if r["band"] is not None:
            bands.setdefault(r["band"], []).append(r)
    sites = {}
    for r in p["rows"]:
        sites[r["site"]] = sites.get(r["site"], 0) + 1
    x0, y0, x1, y1 = p["core"]
    return {"die_um": [v / DBU for v in p["die"]], "core_um": [v / DBU for v in p["core"]],
            "rows": sites, "sites_per_row": p["nsites"],
            "bands": [{"y_um": rs[0]["y"] / DBU, "top_um": (rs[-1]["y"] + rs[-1]["h"]) / DBU, "rows": len(rs)}
                      for _, rs in sorted(bands.items())],
            "row_area_um2": {s: sum((x1 - x0) * r["h"] for r in p["rows"] if r["site"] == s) / DBU / DBU for s in sites}}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--die", nargs=2, type=float, required=True, metavar=("W", "H"), help="die size (um)")
    ap.add_argument("--margin", type=float, default=5.0, help="core margin inside the die (um)")
    g = ap.add_mutually_exclusive_group()
    g.add_argument("--bands", type=int, default=None, help="number of bands, spread evenly")
    g.add_argument("--band-at", type=float, action="append", help="a band at this height (um); repeatable")
    ap.add_argument("--band-rows", type=int, default=2, help="ifpac_12t rows per band")
    ap.add_argument("--design", default="top")
    ap.add_argument("--lef", action="append", default=[], help="LEF files to read SITE sizes from")
    ap.add_argument("--def", dest="def_out")
    ap.add_argument("--tcl")
    ap.add_argument("--summary")
    a = ap.parse_args(argv)
    try:
        sites = dict(DEFAULT_SITES)
        if a.lef:
            found = read_sites(a.lef)
            for s in (HD_SITE, BAND_SITE):
                if s not in found:
                    raise BadInput("SITE %s is in none of %s" % (s, ", ".join(a.lef)))
                sites[s] = found[s]
        n = a.bands if a.bands is not None else (0 if a.band_at else 1)
        if n < 0 or a.band_rows < 1:
            raise BadInput("--bands must be >= 0 and --band-rows >= 1")
        p = plan(um(a.die[0]), um(a.die[1]), um(a.margin), n, a.band_at, a.band_rows, sites)
    except BadInput as e:
        print("bands.py: error: %s" % e, file=sys.stderr)
        return 2
    outs = []
    if a.def_out:
        outs.append((a.def_out, write_def(p, a.design, a.def_out)))
    if a.tcl:
        outs.append((a.tcl, write_tcl(p, a.tcl)))
    s = summary(p)
    if a.summary:
        outs.append((a.summary, json.dumps(s, indent=1, sort_keys=True) + "\n"))
    for path, text in outs:
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        tmp = path + ".tmp"
        open(tmp, "w").write(text)
        os.replace(tmp, path)
    print("bands.py: die %.2f x %.2f um, core %s um, rows %s, %d band(s) of %d %s rows at y = %s um" % (
        s["die_um"][2], s["die_um"][3], " ".join("%.2f" % v for v in s["core_um"]),
        " ".join("%s %d" % kv for kv in sorted(s["rows"].items())), p["bands"], a.band_rows, BAND_SITE,
        ", ".join("%.2f" % b["y_um"] for b in s["bands"]) or "-"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
