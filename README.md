# ifpac_12t

A SKY130 standard-cell library of clock-spine drivers on a 12-track row (4.08 um, SITE `ifpac_12t`
0.46 x 4.08 um), and `ifpac`, the C++ generator that draws every layout: PCells directly, library cells
from a z3 model of the row.

## Two commands

```
make          # installs the missing pip packages, builds the generator, generates every layout
make test     # runs every check (unit tests, then the flow regressions); use make -j$(nproc) test
```

`make` needs, on PATH, what the kit's tools need: Magic, KLayout, netgen, ngspice, OpenROAD, with the
SKY130 kit at `$PDK_ROOT/$PDK` (read in place). The pip packages come from `requirements.txt`:
`z3-solver` (its own headers and `libz3`, linked with an rpath; the system z3 is never used),
`ortools` (the CP-SAT cross-check) and `gdstk` (test layouts).

## Layout of the repository

| folder | what |
|---|---|
| `tech/` | `sky130_12t.rules` (rule table, kit rule IDs, um), `ifpac_12t.template` (row template), `sky130.layers` (GDS pairs and Magic types) |
| `src/geom` | integer geometry (1 nm dbu), Boost.Polygon regions, grid snapping |
| `src/tech` | rule table, template and layer map readers |
| `src/io` | the cell model and the writers behind one interface: GDSII and Magic `.mag` |
| `src/pcell` | PCells as defaults / check / draw: `fet`, `tap`, `guard_ring`, `via_stack` |
| `src/cellgen` | library cells: schematic reader, z3 model, solution JSON, drawing from the solution |
| `src/cli` | the `ifpac` command |
| `cells/` | hand-written SPICE schematics (LVS and function references) |
| `flow/` | Magic, KLayout, netgen and ngspice scripts |
| `tests/unit` | ctest unit tests; `tests/golden` golden files; `tests/flow` flow regressions; `tests/cases` inputs we write |

## The generator

```
ifpac pcell fet type=pfet_01v8 w=2 l=0.15 nf=4 gate=both body=tap --out DIR [--name NAME]
ifpac pcell KIND --help                  # parameters and defaults of fet, tap, guard_ring, via_stack
ifpac batch FILE --out DIR               # many PCells, 'NAME KIND key=value ...' per line, with timing
ifpac cell ifpac_12t__inv_4 --out DIR    # solve, save .json/.smt2, draw .gds/.mag from the saved JSON
ifpac library --out DIR -j 4             # every cell in cells/, with progress
```
Any command takes `--rules FILE` (and `--template`, `--layers`) instead of the files in `tech/`.
Bad parameters exit with status 2 and name the parameter and the rule; nothing is written then.
For tests that must see a check fail, `--omit LAYER` drops a layer and `--cut X1,Y1,X2,Y2` clears a box.
