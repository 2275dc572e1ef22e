#!/usr/bin/env python3
"""Bad input: every ifpac subcommand and every flow script that takes input arguments, driven with a missing
file, a malformed rule-table line, an off-grid value, an unknown cell name, and a LEF / Liberty / JSON that
does not parse (inputs in tests/cases/bad_input/). Each run must give

  exit status 2; exactly one line on stderr, naming the file (and FILE:LINE where the fault has a line);
  no output file (the output path given to the run does not exist afterwards).

  test_bad_input.py [--ifpac build/ifpac] [--cells build/cells] [--jobs N]

A control runs each script family once on good input the same way (its exit status is not 2), so a case cannot
pass just because the command line itself is wrong. Prints one row per case; last line 'N passed, M failed'.
"""
import os
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "flow"))
from inputs import ArgumentParser, guard, need_dir, need_file  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "bad_input")
PY = sys.executable
NOFILE = os.path.join(CASES, "no_such_file.gds")
RULES_BAD = (os.path.join(CASES, "rules_malformed.rules"), 3)
RULES_OFF = (os.path.join(CASES, "rules_offgrid.rules"), 3)
TEMPLATE_OFF = (os.path.join(CASES, "template_offgrid.template"), 3)
LAYERS_BAD = (os.path.join(CASES, "layers_malformed.layers"), 2)
LEF_BAD = (os.path.join(CASES, "bad.lef"), 10)
LIB_DIR_BAD = os.path.join(CASES, "lib")
LIB_BAD = (os.path.join(LIB_DIR_BAD, "ifpac_12t__tt_025C_1v80.lib"), 5)
LIB_DIR_DIGEST = os.path.join(CASES, "lib_digest")
DIGEST_BAD = (os.path.join(LIB_DIR_DIGEST, "ifpac_12t__tt_025C_1v80.lib"), 5)
JSON_BAD = (os.path.join(CASES, "solutions", "ifpac_12t__inv_1.json"), 4)
BATCH_BAD = (os.path.join(CASES, "batch_malformed.txt"), 3)
SCHEMATIC_OFF = (os.path.join(CASES, "cells_offgrid", "ifpac_12t__inv_1.spice"), 3)
DIODE_MODEL = (os.path.join(CASES, "cells_diode_model", "ifpac_12t__diode_2.spice"), 4)
# c-03 (tests/fixtures): an inverter whose nfet is a kit device the generator does not draw, and one no kit has
UNKNOWN_DEVICE = [(os.path.join(ROOT, "tests", "fixtures", "c-03-unknown-device", d, "ifpac_12t__inv_1.spice"), 3)
                  for d in ("lvt", "nokit")]
# c-09 (tests/fixtures): an R, C, D or V line inside the inverter's .subckt (line 5); and the other lines a schematic
# may hold that the generator does not draw (tests/cases/bad_input/schematic_lines/<case>, the line each names)
ELEMENT_LINES = [(os.path.join(ROOT, "tests", "fixtures", "c-09-schematic-elements", d, "ifpac_12t__inv_1.spice"), 5)
                 for d in ("res", "cap", "dio", "vsrc")]
SCHEMATIC_LINES = [(os.path.join(CASES, "schematic_lines", d, "ifpac_12t__inv_1.spice"), line) for d, line in (
    ("bipolar", 5), ("lower_case", 5), ("after_continuation", 6), ("param", 5), ("outside", 6), ("second_subckt", 6),
    ("no_ends", 2))]
SCHEMATIC_FORMS = os.path.join(ROOT, "tests", "cases", "schematic_forms")   # comments, continuations: good input
RENDER_BAD = (os.path.join(CASES, "render_jobs_malformed.txt"), 2)
SPACE_BAD = (os.path.join(CASES, "space_list_malformed.txt"), 2)
SMT2_BAD = (os.path.join(CASES, "solutions_smt2", "ifpac_12t__inv_1.smt2"), 3)
WIDTHS_BAD = (os.path.join(CASES, "cell_widths_malformed.tsv"), 3)
NOT_GDS = os.path.join(CASES, "not_gds.txt")       # a text file given as a layout
UNKNOWN = "ifpac_12t__nosuch"


def flow(script):
    return [PY, os.path.join(ROOT, "flow", script)]


def klayout(script, *rd):
    """A script that runs inside KLayout, its inputs given as -rd NAME=VALUE."""
    argv = ["klayout", "-b", "-r", os.path.join(ROOT, "flow", script)]
    for v in rd:
        argv += ["-rd", v]
    return argv


def test(script):
    return [PY, os.path.join(HERE, script)]


def cases(ifpac, cells):
    """[(what, argv with {out}, file named in the error, line or None)]"""
    gds = os.path.join(cells, "ifpac_12t__inv_1.gds")
    fet = ["pcell", "fet", "type=nfet_01v8", "w=0.65", "l=0.15", "--out", "{out}"]
    C = []
    add = lambda what, argv, f, line=None: C.append((what, argv, f, line))  # noqa: E731
    # ifpac
    add("ifpac pcell: rule table line without value", [ifpac] + fet + ["--rules", RULES_BAD[0]], *RULES_BAD)
    add("ifpac pcell: rule off the grid", [ifpac] + fet + ["--rules", RULES_OFF[0]], *RULES_OFF)
    add("ifpac pcell: template value off the grid", [ifpac] + fet + ["--template", TEMPLATE_OFF[0]], *TEMPLATE_OFF)
    add("ifpac pcell: layer map line malformed", [ifpac] + fet + ["--layers", LAYERS_BAD[0]], *LAYERS_BAD)
    add("ifpac pcell: missing rule table", [ifpac] + fet + ["--rules", NOFILE], NOFILE)
    add("ifpac batch: missing file", [ifpac, "batch", NOFILE, "--out", "{out}"], NOFILE)
    add("ifpac batch: malformed line", [ifpac, "batch", BATCH_BAD[0], "--out", "{out}"], *BATCH_BAD)
    add("ifpac cell: unknown cell name", [ifpac, "cell", UNKNOWN, "--out", "{out}"], UNKNOWN)
    add("ifpac cell: schematic W off the grid", [ifpac, "cell", "ifpac_12t__inv_1", "--cells",
                                                 os.path.dirname(SCHEMATIC_OFF[0]), "--out", "{out}"], *SCHEMATIC_OFF)
    for path, line in UNKNOWN_DEVICE:
        for sub, name in (("cell", ["ifpac_12t__inv_1"]), ("library", [])):
            add(f"ifpac {sub}: device model it cannot draw ({os.path.basename(os.path.dirname(path))})",
                [ifpac, sub] + name + ["--cells", os.path.dirname(path), "--out", "{out}"], path, line)
    for path, line in ELEMENT_LINES:
        for sub, name in (("cell", ["ifpac_12t__inv_1"]), ("library", [])):
            add(f"ifpac {sub}: element line it cannot draw ({os.path.basename(os.path.dirname(path))})",
                [ifpac, sub] + name + ["--cells", os.path.dirname(path), "--out", "{out}"], path, line)
    for path, line in SCHEMATIC_LINES:
        add(f"ifpac cell: schematic line it does not draw ({os.path.basename(os.path.dirname(path))})",
            [ifpac, "cell", "ifpac_12t__inv_1", "--cells", os.path.dirname(path), "--out", "{out}"], path, line)
    add("ifpac cell: diode model it cannot draw", [ifpac, "cell", "ifpac_12t__diode_2", "--cells",
                                                   os.path.dirname(DIODE_MODEL[0]), "--out", "{out}"], *DIODE_MODEL)
    add("ifpac cell: rule off the grid", [ifpac, "cell", "ifpac_12t__inv_1", "--rules", RULES_OFF[0], "--out", "{out}"],
        *RULES_OFF)
    add("ifpac library: schematic W off the grid", [ifpac, "library", "--cells", os.path.dirname(SCHEMATIC_OFF[0]),
                                                    "--out", "{out}"], *SCHEMATIC_OFF)
    add("ifpac library: missing cells folder", [ifpac, "library", "--cells", NOFILE, "--out", "{out}"], NOFILE)
    add("ifpac draw: JSON does not parse", [ifpac, "draw", JSON_BAD[0], "--out", "{out}"], *JSON_BAD)
    add("ifpac draw: missing JSON", [ifpac, "draw", NOFILE, "--out", "{out}"], NOFILE)
    add("ifpac check: missing GDS", [ifpac, "check", NOFILE, "--name", "x"], NOFILE)
    add("ifpac check: unknown cell name", [ifpac, "check", gds, "--name", UNKNOWN], gds)
    add("ifpac check: malformed rule table", [ifpac, "check", gds, "--name", "ifpac_12t__inv_1", "--rules", RULES_BAD[0]],
        *RULES_BAD)
    # flow scripts
    add("assemble.py: missing cells folder", flow("assemble.py") + ["--cells", NOFILE, "--out", "{out}"], NOFILE)
    add("cell_report.py: solution JSON does not parse", flow("cell_report.py") + ["--cells", os.path.dirname(JSON_BAD[0]),
                                                                                   "--out", "{out}"], *JSON_BAD)
    add("cell_report.py: missing cells folder", flow("cell_report.py") + ["--cells", NOFILE, "--out", "{out}"], NOFILE)
    add("characterize.py: unknown corner", flow("characterize.py") + ["--corners", "nosuch", "--out", "{out}"], "nosuch")
    add("continuity.py: not a GDS file", flow("continuity.py") + [NOT_GDS, "A", "Y"], NOT_GDS)
    add("continuity.py: missing GDS", flow("continuity.py") + [NOFILE, "A", "Y"], NOFILE)
    add("continuity.py: unknown cell name", flow("continuity.py") + [gds, "A", "Y", "--cell", UNKNOWN], gds)
    add("datasheet.py: LEF does not parse", flow("datasheet.py") + ["--lef", LEF_BAD[0], "--out", "{out}"], *LEF_BAD)
    add("datasheet.py: Liberty does not parse", flow("datasheet.py") + ["--lib-dir", LIB_DIR_BAD, "--out", "{out}"], *LIB_BAD)
    add("datasheet.py: missing cells folder", flow("datasheet.py") + ["--cells", NOFILE, "--out", "{out}"], NOFILE)
    add("kit_xor.py: missing GDS", flow("kit_xor.py") + [NOFILE, "--kit", gds, "-o", "{out}"], NOFILE)
    add("klayout_drc.py: not a GDS file", flow("klayout_drc.py") + [NOT_GDS, "-o", "{out}"], NOT_GDS)
    add("klayout_drc.py: missing GDS", flow("klayout_drc.py") + [NOFILE, "-o", "{out}"], NOFILE)
    add("klayout_drc.py: unknown cell name", flow("klayout_drc.py") + [gds + ":" + UNKNOWN, "-o", "{out}"], gds)
    add("magic_drc.py: not a GDS file", flow("magic_drc.py") + [NOT_GDS, "-o", "{out}"], NOT_GDS)
    add("magic_drc.py: missing GDS", flow("magic_drc.py") + [NOFILE, "-o", "{out}"], NOFILE)
    add("magic_drc.py: unknown cell name", flow("magic_drc.py") + [gds, "--cells", UNKNOWN, "-o", "{out}"], gds)
    add("magic_extract.py: not a GDS file", flow("magic_extract.py") + [NOT_GDS, "-d", "{out}"], NOT_GDS)
    add("magic_extract.py: missing GDS", flow("magic_extract.py") + [NOFILE, "-d", "{out}"], NOFILE)
    add("magic_extract.py: unknown cell name", flow("magic_extract.py") + [gds, "--cells", UNKNOWN, "-d", "{out}"], gds)
    add("ring_check.py: not a GDS file", flow("ring_check.py") + [NOT_GDS], NOT_GDS)
    add("ring_check.py: missing GDS", flow("ring_check.py") + [NOFILE], NOFILE)
    add("ring_check.py: unknown cell name", flow("ring_check.py") + [gds, "--cell", UNKNOWN], gds)
    add("sizing_bench.py: unknown cell name", flow("sizing_bench.py") + [UNKNOWN], UNKNOWN)
    add("xor.py: not a GDS file", flow("xor.py") + [NOT_GDS, NOT_GDS], NOT_GDS)
    add("xor.py: missing GDS", flow("xor.py") + [NOFILE, gds], NOFILE)
    add("xor.py: unknown cell name", flow("xor.py") + [gds, gds, "--cell-a", UNKNOWN], gds)
    add("kit_xor.py: unknown control cell", flow("kit_xor.py") + [gds, "--kit", gds, "--control", UNKNOWN, "-o", "{out}"], gds)
    add("xor.py: missing pairs file", flow("xor.py") + ["--pairs", NOFILE], NOFILE)
    add("klayout_merge.py: missing list", klayout("klayout_merge.py", "files=" + NOFILE, "out={out}", "mapfile={out}"), NOFILE)
    add("klayout_space.py: missing list", klayout("klayout_space.py", "files=" + NOFILE, "layers=66/20", "value=0.2",
                                                  "out={out}"), NOFILE)
    add("klayout_space.py: malformed list line", klayout("klayout_space.py", "files=" + SPACE_BAD[0], "layers=66/20",
                                                         "value=0.2", "out={out}"), *SPACE_BAD)
    add("block/render.py: malformed job line", klayout("block/render.py", "jobs=" + RENDER_BAD[0]), *RENDER_BAD)
    add("block/render.py: missing job list", klayout("block/render.py", "jobs=" + NOFILE), NOFILE)
    add("block/run_block.py: missing design", flow("block/run_block.py") + ["run", "--design", NOFILE, "--out", "{out}"],
        NOFILE)
    add("block/run_block.py: LEF does not parse", flow("block/run_block.py") + [
        "run", "--platform", "ifpac_12t", "--lef", LEF_BAD[0], "--out", "{out}"], *LEF_BAD)
    add("block/gen_clock_tree.py: output folder missing", flow("block/gen_clock_tree.py") + [os.path.join(NOFILE, "x.v")],
        NOFILE)
    # tests that take input arguments
    add("cpsat_crosscheck.py: SMT-LIB2 model does not parse", test("cpsat_crosscheck.py") + [
        "--solutions", os.path.dirname(SMT2_BAD[0])], *SMT2_BAD)
    add("cpsat_crosscheck.py: missing solutions folder", test("cpsat_crosscheck.py") + ["--solutions", NOFILE], NOFILE)
    add("solver_comparison.py: missing generator", test("solver_comparison.py") + ["--ifpac", NOFILE, "--out", "{out}"], NOFILE)
    add("solver_comparison.py: missing stress cases folder", test("solver_comparison.py") + [
        "--ifpac", ifpac, "--stress", NOFILE, "--out", "{out}"], NOFILE)
    add("test_widths.py: missing cells folder", test("test_widths.py") + ["--cells", NOFILE], NOFILE)
    add("test_widths.py: malformed widths line", test("test_widths.py") + ["--cells", cells, "--widths", WIDTHS_BAD[0]],
        *WIDTHS_BAD)
    add("pcell_cases.py: missing generator", test("pcell_cases.py") + ["--ifpac", NOFILE, "--out", "{out}"], NOFILE)
    add("test_cells.py: missing cells folder", test("test_cells.py") + ["--cells", NOFILE, "--schematics", "cells"], NOFILE)
    add("test_determinism.py: missing generator", test("test_determinism.py") + [
        "--ifpac", NOFILE, "--reference", cells, "--out", "{out}"], NOFILE)
    add("test_faults.py: missing cells folder", test("test_faults.py") + ["--cells", NOFILE, "--pcells", NOFILE,
                                                                          "--ifpac", ifpac], NOFILE)
    add("test_lef.py: LEF does not parse", test("test_lef.py") + ["--lef", LEF_BAD[0], "--cells", cells], *LEF_BAD)
    add("test_lef.py: missing LEF", test("test_lef.py") + ["--lef", NOFILE, "--cells", cells], NOFILE)
    add("test_liberty.py: Liberty does not parse", test("test_liberty.py") + ["--corners", "tt", "--lib-dir", LIB_DIR_BAD],
        *LIB_BAD)
    add("test_liberty.py: inputs digest malformed", test("test_liberty.py") + ["--corners", "tt", "--lib-dir",
                                                                                LIB_DIR_DIGEST], *DIGEST_BAD)
    add("test_liberty.py: unknown corner", test("test_liberty.py") + ["--corners", "nosuch"], "nosuch")
    add("test_pcells.py: missing cases folder", test("test_pcells.py") + ["--ifpac", ifpac, "--cases", NOFILE], NOFILE)
    add("test_template.py: LEF does not parse", test("test_template.py") + ["--lef", LEF_BAD[0], "--cells", cells,
                                                                            "--out", "{out}"], *LEF_BAD)
    add("test_tightening.py: missing baseline", test("test_tightening.py") + [
        "--ifpac", ifpac, "--baseline", NOFILE, "--out", "{out}"], NOFILE)
    add("test_tightening.py: unknown rule", test("test_tightening.py") + [
        "--ifpac", ifpac, "--baseline", cells, "--out", "{out}", "--rules", "nosuch.1"], "nosuch.1")
    return C


def controls(ifpac, cells):
    """The same command lines on good input: no exit 2 (argv shape right, the good path reads the same files)."""
    gds = os.path.join(cells, "ifpac_12t__inv_1.gds")
    return [("ifpac pcell on the tech/ files", [ifpac, "pcell", "fet", "type=nfet_01v8", "w=0.65", "l=0.15", "--out", "{out}"]),
            ("ifpac check on a cell GDS", [ifpac, "check", gds, "--name", "ifpac_12t__inv_1"]),
            ("ifpac cell on a schematic with comments and continuations", [
                ifpac, "cell", "ifpac_12t__inv_1", "--cells", SCHEMATIC_FORMS, "--out", "{out}"]),
            ("test_lef.py on views/lef", test("test_lef.py") + ["--cells", cells]),
            ("test_template.py on views/lef", test("test_template.py") + ["--cells", cells, "--out", "{out}"]),
            ("cell_report.py on the build", flow("cell_report.py") + ["--cells", cells, "--out", "{out}"]),
            ("solver_comparison.py on inv_1", test("solver_comparison.py") + [
                "--ifpac", ifpac, "--cells", "ifpac_12t__inv_1", "--jobs", "1", "--out", "{out}"])]


def run_case(argv, line_file=None, line=None):
    tmp = tempfile.mkdtemp(prefix="badin")
    out = os.path.join(tmp, "out")
    argv = [a.replace("{out}", out) for a in argv]
    try:
        p = subprocess.run(argv, capture_output=True, text=True, stdin=subprocess.DEVNULL, cwd=tmp, timeout=600)
        rc, err = p.returncode, [l for l in p.stderr.splitlines() if l.strip()]
        left = os.path.exists(out) and (not os.path.isdir(out) or os.listdir(out))
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    return rc, err, left


def judge(rc, err, left, f, line):
    want = f if line is None else "%s:%d" % (f, line)
    bad = []
    if rc != 2:
        bad.append("exit %d" % rc)
    if len(err) != 1:
        bad.append("%d stderr lines" % len(err))
    if not any(want in l for l in err):
        bad.append("'%s' not named" % os.path.relpath(want, ROOT) if os.path.isabs(want) else "'%s' not named" % want)
    if left:
        bad.append("output left behind")
    return not bad, "; ".join(bad)


def main():
    ap = ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--ifpac", default=os.path.join(ROOT, "build", "ifpac"))
    ap.add_argument("--cells", default=os.path.join(ROOT, "build", "cells"))
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    a = ap.parse_args()
    need_file(a.ifpac)
    need_dir(a.cells)
    need_dir(CASES)
    t0 = time.time()
    todo = cases(os.path.abspath(a.ifpac), os.path.abspath(a.cells))
    ctl = controls(os.path.abspath(a.ifpac), os.path.abspath(a.cells))
    with ThreadPoolExecutor(max(1, a.jobs)) as ex:
        res = list(ex.map(lambda c: run_case(c[1]), todo))
        cres = list(ex.map(lambda c: run_case(c[1]), ctl))
    npass = nfail = 0
    w = max(len(c[0]) for c in todo + ctl)
    for (what, argv, f, line), (rc, err, left) in zip(todo, res):
        ok, why = judge(rc, err, left, f, line)
        npass += ok
        nfail += not ok
        print("%s  %-*s  %s" % ("PASS" if ok else "FAIL", w, what, (err[0] if err else "") if ok else why + " | " + " / ".join(err[:2])[:300]))
    for (what, argv), (rc, err, left) in zip(ctl, cres):
        ok = rc != 2
        npass += ok
        nfail += not ok
        print("%s  %-*s  control: exit %d%s" % ("PASS" if ok else "FAIL", w, what, rc, "" if ok else " | " + " / ".join(err[:2])))
    print("%d cases, %d controls in %.1f s" % (len(todo), len(ctl), time.time() - t0))
    print("%d passed, %d failed" % (npass, nfail))
    return 1 if nfail else 0


if __name__ == "__main__":
    guard(main)
