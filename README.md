# ifpac_12t

A SKY130 standard-cell library of clock-spine drivers on a 12-track row (4.08 um, SITE `ifpac_12t`
0.46 x 4.08 um), and `ifpac`, the C++ generator that draws every layout: PCells directly, library cells
from a z3 model of the row.

## Cells

`ifpac_12t__<family>_<drive>`, the drive always last:

| family | drives | what |
|---|---|---|
| `inv`, `buf` | 1 2 4 8 12 16 | inverter, two-stage buffer |
| `clkinv` | 2 4 8 16 | clock inverter, rise and fall balanced on the schematic (below: the extracted layouts at tt, ss and ff) |
| `clkbuf` | 2 4 8 16 20 24 | clock buffer, rise and fall balanced on the schematic (below) (20 and 24 beyond the kit's largest, clkbuf_16) |
| `invh`, `bufh`, `clkinvh`, `clkbufh` | as above | the same cells with `pfet_01v8_hvt` pull-ups (an `hvtp` implant), sized on the schematic for leakage within 2 x the kit's and Rdh within 5 % of the standard-Vt cell (below: not every extracted layout holds either) |
| `nand2`, `nor2` | 1 2 4 | two-input NAND and NOR (series stacks), standard-Vt |
| `and2` | 2 4 | two-input AND (a NAND2 into an inverter): the gating AND of a clock spine |
| `clkmux2` | 2 4 | clock multiplexer X = S ? A1 : A0 (an S inverter, an AOI22 core, an output inverter of the drive), standard-Vt; beside the kit's `mux2` (it has no clock mux); its data paths are not yet balanced: at tt, with the other data input high, the output falls 65 to 72 % slower than it rises at the table's middle point (0.15 ns input slew, 7 fF x drive), and from 20 % faster to 242 % slower over the whole table (S: up to 262 % slower, S_pos) |
| `tiehi`, `tielo`, `tap`, `fill`, `decap` | 1; 1; 1; 1 2 4 8; 4 8 | tie cells, well tap, fillers, decaps (each decap one `pfet_01v8` gate capacitor of W 1.72 um and long gate: L = 1.04 um in decap_4, 2.88 um in decap_8; every other transistor of the library has L = 0.15 um) |

What the schematics show and what the layouts give. The balance of the clock cells (|tpLH - tpHL| / min <= 10 %),
the hvt cells' Rdh (within 5 % of the standard-Vt cell) and leakage (within 2 x the kit's) and the drive against
the kit's are gated on the hand schematics (`sizing`: tt, a 50 ps 0-100 % input ramp, 10 / 20 / 40 fF x drive).
The extracted layouts, which the Liberty describes, differ. At 20 fF x drive, the clock cells' imbalance reaches
10.3 % at tt for input slews up to 0.025 ns (clkbufh_24) and 11.9 % up to 0.15 ns (clkinvh_4; clkinvh_2,
clkinvh_16 and clkbufh_24 also past 10 %), 32 % at ss_125C_1v62 (clkinv_2) and 29 % at ff_n40C_1v98 (clkinv_4),
more at slower input slews. The hvt cells' Rdh (slope of cell_rise over the load at 0.025 ns) is outside 5 % of
the standard-Vt cell's for 6 of 22 at tt (clkbufh_2 -10.9 %, clkbufh_20 +9.9 %, clkbufh_24 +6.3 %, invh_8,
bufh_16 and clkinvh_8 -5.4 to -5.8 %) and 6 of 22 at ss_125C_1v62 (up to +12.2 %, clkbufh_20). The hvt clock
inverters leak 2.6 to 3.0 x the kit's clkinv with the input low at tt (up to 3.3 x at ss, clkinvh_2), and
clkbufh_16 2.1 x the kit's clkbuf_16 at ss with the input high (`make hvt-leakage`, which fails on them;
`reports/hvt_leakage.md`). Beside the kit's cells of the same drive, extracted the same way (`reports/timing.md`,
"Beside the kit", tt, 0.06 ns, 7 fF x drive), buf_2, bufh_2, invh_2, clkbuf_2, clkbufh_8, clkbufh_16, nand2_2,
nand2_4 (B), nor2_2, nor2_4, and2_2 and clkmux2_2 have an Rdh or Rdl up to 8.5 % above the kit's.

An hvt cell draws `hvtp` over its full width from the nwell edge to half the hvtp spacing (hvtp.2) below the
top edge, and its pfets stay hvtp.3 inside it: hvt cells merge side by side, end flush beside standard-Vt
ones, and never meet a mirrored row's hvtp (not even at a corner). `reports/hvt.md` puts every hvt cell
beside its standard-Vt cell and the kit's (area, Rdh/Rdl, pin capacitance, internal energy, leakage at tt and
ss) and the x16-and-up clock drivers beside the kit's clkbuf_16; `make hvt-leakage` compares the leakage on the
RC-extracted layouts, ours and the kit's (`reports/hvt_leakage.md`). `make rc-report` measures, per driver and
logic gate (its worst input arc) and beside the kit's cell of the same drive, how much the extracted resistance
adds to the delay (tt, 0.1 ns input slew, 20 fF x drive) and which resistance class adds it
(`reports/rc_extraction.md`).

## Two commands

```
make          # installs the missing pip packages, builds the generator, generates every layout
make test     # runs every check (unit tests, then the flow regressions); use make -j$(nproc) test
```

`make` needs, on PATH, what the kit's tools need: Magic, KLayout, netgen, ngspice, OpenROAD, with the
SKY130 kit at `$PDK_ROOT/$PDK` (read in place). The pip packages come from `requirements.txt`:
`z3-solver` (its own headers and `libz3`, linked with an rpath; the system z3 is never used),
`ortools` (the CP-SAT cross-check), `gdstk` (test layouts) and `matplotlib` (datasheet plots).

## Layout of the repository

| folder | what |
|---|---|
| `tech/` | `sky130_12t.rules` (rule table, kit rule IDs, um), `ifpac_12t.template` (row template), `sky130.layers` (GDS pairs and Magic types) |
| `src/geom` | integer geometry (1 nm dbu), Boost.Polygon regions, grid snapping |
| `src/tech` | rule table, template and layer map readers |
| `src/io` | the cell model and the writers behind one interface: GDSII, Magic `.mag`, LEF and Magic abstract views (maglef), the last two from one cell abstract |
| `src/pcell` | PCells as defaults / check / draw: `fet`, `tap`, `guard_ring`, `via_stack` |
| `src/cellgen` | library cells: schematic reader, z3 model, solution JSON, drawing from the solution; `diode.cpp`: the antenna diode's own small model and drawing |
| `src/cli` | the `ifpac` command |
| `cells/` | hand-written SPICE schematics (LVS and function references) |
| `flow/` | Magic, KLayout, netgen and ngspice scripts |
| `src/drc` | a width/spacing/notch rule check that reads the same rule table (`ifpac check`) |
| `views/` | committed LEF (`views/lef`), Magic abstracts (`views/maglef`), Liberty at nine corners (`views/lib`), SPICE/CDL netlist (`views/spice`), Verilog: functional model and power-pin models `ifpac_12t.pp.v` (`views/verilog`) |
| `platform/ifpac_12t` | the OpenROAD platform a user points a design at (ORFS `PLATFORM_DIR`) |
| `flow/spine` | clock spine in an hd block: band floorplan, taps of both libraries, the ORFS recipe `spine.mk`, designs, checks and report |
| `reports/` | short tables regenerated by the flow: cells, sizing, clock tree |
| `tests/unit` | ctest unit tests; `tests/golden` golden files; `tests/flow` flow regressions; `tests/cases` inputs we write; `tests/fixtures` inputs taken from elsewhere (the issues' cases), run by the gate as they came |

## The generator

```
ifpac pcell fet type=pfet_01v8 w=2 l=0.15 nf=4 gate=both body=tap --out DIR [--name NAME]
ifpac pcell KIND --help                  # parameters and defaults of fet, tap, guard_ring, via_stack
ifpac batch FILE --out DIR               # many PCells, 'NAME KIND key=value ...' per line, with timing
ifpac cell ifpac_12t__inv_4 --out DIR    # solve, save .json/.smt2, draw .gds/.mag from the saved JSON
ifpac library --out DIR -j 4             # every cell in cells/, with progress; CPU times and effort in DIR/solve_times.tsv
```
Any command takes `--rules FILE` (and `--template`, `--layers`) instead of the files in `tech/`.
Bad input (a missing file, a malformed or off-grid line of a rule table, template, layer map, schematic or
batch file, an unknown cell name, a schematic device whose model the generator does not draw, a solution JSON
that does not parse) gives one line naming the file and the line, exit status 2, and nothing is written; bad
parameters name the parameter and the rule. The generator draws `sky130_fd_pr__nfet_01v8`, `pfet_01v8`,
`pfet_01v8_hvt` and the antenna diode's `diode_pw2nd_05v5`; any other model in a schematic (the kit's low-Vt
devices, a name no kit has) is refused with its line and name, never drawn as one of these. A schematic is one
`.subckt` of X and M device lines: every other line inside it (an R, C, D, V, I, Q or any other element, a
`.param`), an element outside it, a second `.subckt` or a missing `.ends` is refused the same way, so no line is
dropped unread; comment lines, inline `;` and `$` comments, `+` continuation lines and a closing `.end` are
read as SPICE reads them (line numbers count the file's own lines). The flow scripts
do the same for their inputs, LEF, Liberty and GDS included (`flow/inputs.py`; a file that is not GDS gives
one line with gdstk's reason in it).
For tests that must see a check fail, `--omit LAYER` drops a layer and `--cut X1,Y1,X2,Y2` clears a box.

A FET's `w` is its total width, drawn as `nf` equal fingers on one rectangular diffusion: a `w` that does not
split onto the 0.005 um grid (`w=1.3 nf=3`) is refused naming `w`, `nf` and x.1b, never rounded, so the
extraction carries the requested W. Its body tie (`tap`: a strip at each end; `ring`) keeps every rule to the
gate contacts on each side (licon.14; licon.9 to a p-tap's psdm) and must reach the whole diffusion within
LU.2/LU.3 (the table holds Magic's 14.915 um), else the FET is refused naming `w`, `l`, `nf`, `body` and the
rule (at l = 0.5 um, 37 fingers between tap strips). Each FET with a tie passes Magic `drc(full)` alone;
`body=none` draws no tie, so alone it fails LU.2 (a pfet LU.3 and nwell.4) by request and needs a tap beside it.

## The cell model

Every shape of a library cell is a rectangle whose edges are z3 terms (grid steps of 5 nm), and every
rule of `tech/sky130_12t.rules` between shapes is an assertion guarded by a literal named after the
rule ID, so an unsat core reads as a list of rules. What the model chooses:

- per stage (the transistors sharing a gate net, from the hand-written schematic in `cells/`): the n and
  p finger counts (they may differ: the shorter row sits at either end of the stage's gate columns, the
  poly bar joins them), the flip and the order of the stages; in a cell with series stacks (a device whose
  source is off the rails, such as a NAND's nfets) each row flips on its own;
- an inner node of a series stack with one terminal in each of two stages (no gate, no pin) is left
  uncontacted, joined in diffusion alone, exactly when the two stages share the column that holds it,
  each with one finger in that row; otherwise it is contacted and routed like any other net;
- a shared contact column between neighbouring stages, also at unequal widths: the wider diffusion
  steps out poly.4 beyond the narrower gate and keeps poly.7 beyond its own (`poly.7` core entry);
- a rail node at a row end contacted in a diffusion pad toward its rail (the diffusion then ends
  poly.7 beyond the gate; a neck clears the endcap by poly.4 and the notch it leaves by difftap.3);
  in a one-stage cell, a poly bar whose gate contact lies between the rows fills the gap between them,
  poly.4 from both diffusions (less series resistance from the contact to the far gates);
- per contact column, the height of its cut range (as many cuts as the strip holds is a secondary
  objective);
- per signal net, a lower li1 trunk (its n strips reach it) and an upper one (its p strips), joined by
  a riser where they differ: a drain may jog around another net's gate contact; a gate contact sits on
  either trunk, anywhere in height (below the n diffusion, between the rows, above the p diffusion),
  its li1 along x or along y; a supply used as a gate drops from its rail;
- per pin, an mcon window on any li1 column (0.46 um grid) and met1 track where li1 of the pin holds it
  with ct.4 and the router's met1 clears the rails.

A cell with series stacks (the multi-input gates: nand, nor, and, the clock mux) also chooses:

- per signal net and trunk, li1 or met1: a met1 trunk is a wire on a met1 track (m1.4 above and below
  its mcons, m1.5 beyond the end ones, m1.6 long, m1.2 from the rails' met1), with an mcon on every li1
  shape that joins it: each contact strip of that row (reaching the track's height), the riser's end, a
  gate contact's li1 (anywhere in its height; that li1 alone then holds li.6). It crosses any li1, so a
  net whose contact columns lie on both sides of another net's strips (a NAND's inner node between the
  output's columns, the AOI22's pull-up node) joins them without an li1 path. A pin may have met1 too:
  its window stays on its li1, and the cell's met1 and mcons keep m1.2 and ct.2 from the router's mcon and
  met1 in every window (m1.5 around it on every side). The in-cell met1 is an OBS of the cell's LEF;
- per stage, the gate contact's poly enclosure: licon.8a across the gate, or along it (licon.8 across):
  a contact bar then clears a neighbouring gate at the column pitch, so neighbouring stages' contacts can
  sit on different levels (below, between, above the rows) without a wider pitch.

The model's own restrictions are asserted under the name `model` (a shared column joins stages with the
same rows and both rows; end pads only at the ends of a full row; a one-stage cell's output pin, and its
riser when the trunks are split, in the middle third of the trunk; a met1 trunk on a met1 track); the
others are its structure: equal fingers within a stage row, one contact range per stage row and role,
top-aligned n and bottom-aligned p diffusions, straight gates, one riser per net, at most one met1 wire
per trunk (two per net), no met1 but trunks (no vertical met1), and in the cells without series stacks
(inverters, buffers, ties) no in-cell met1 and the released contact enclosure: one li1 trunk pair per net
suffices there, and their layouts, views and Liberty stay as they are.

Its reach: every cell of the library solves and proves its width, the buffers (the slowest, clkbuf_24) in
about 3.5 s of CPU. The clock mux `clkmux2` (six stages, nine nets) takes 10 sites at drive 2 and 15 at drive
4, each proven, in about 50 and 75 s of CPU: the width one site narrower is refuted without the routing (the
core: poly.2 and poly.7, the diffusion, contact and well rules, `model`), and a layout at the width is routed
placement by placement (below). `make` pays that solve once and `make test` twice more (the determinism stage
builds the library again twice); `ifpac library` starts the cells with a series stack first, then by stage count,
so that with two jobs the mux does not start last. The two-input gates (nand2, nor2, and2) solve in 0.7 to 4 s
of CPU; the drive-4 NAND (series stacks of two 1.25 um fingers) comes out at its model-independent bound, 5
sites, its inner node on met1 (9 sites with li1 alone); the drive-4 NOR (three fingers a row per input) at 7,
its core one site narrower li.3, m1.2 and poly.2 with the diffusion rules and `model`. The clock gate (a latch of two clocked
inverters with feedback, an inverter pair on CLK, a NAND and an output inverter: ten stages, fourteen nets) is
beyond it: the relaxation refutes 11 sites but is undecided at 12 to 16 within its limit, and at 17 sites none
of a dozen placements routes, or is refuted, within 2 G units each.

Every keep-out from a cell edge is half the spacing rule, rounded up to the grid (li1 keeps li.3 from the
rails' li1 band, whose height holds li.1 and the rail mcons with ct.4), so any cell abuts any cell, itself
and its mirror, in N and FS rows.

The width is scanned upward from one site below the model-independent lower bound (`lower_bound` in the JSON:
the rule distances along x any layout of the netlist must contain, spelled out in `lower_bound_why`); the
first satisfiable width is optimal, the one below is unsat with its core (`unsat_core_below_bound`). In a cell
with series stacks the li1 routing is most of the search, and each width is checked in steps: first the whole
model without the routing and pin rules (li.3, ct.1, ct.2, ct.4, m1.2, m1.5, m1.6; a relaxation, so unsat
there is unsat, with that check's core); then the whole model under the per-call limit; if that runs out, each
placement (stage order, flips, finger splits, shared columns) the relaxation finds is routed in a solver of
its own, the model with the placement substituted and simplified and the pin and met1 track indices as finite
choices, until one routes (that layout, every value held, is then checked in the whole model) or the
relaxation has none left (then the width is unsat only if every placement was proven unroutable, its core the
union of theirs; at most 16 placements a width). Those relaxation and routing calls may spend 20 times the
per-call limit. A first model holds only the finger splits that fit a few sites past the bound (in a cell with
series stacks a site more per stage); if none fits, the whole model takes over. At the optimum, in a one-stage
cell, preferences are tried in turn, each kept if a layout still exists with it and the ones kept before (no
end pads: every rail end in a contact column; n and p drain strips on one trunk; the gate contact between the
rows), then a tidy step pushes the secondary objective, the li1 (and met1 trunk) length of the net routes,
with the scan's discrete choices held (full contact ranges are a constraint of the model, not an objective);
the two share one budget (larger cells: the tidy step only, the probes cost too much solver time; a cell with
series stacks tidies in a solver of its own, the held choices substituted, with the budget of a placement
call). The preferences lower the series resistance the extraction sees (`make rc-report`,
`reports/rc_extraction.md`). Every limit is z3's deterministic resource count (`--rlimit`), never wall time: a
build gives the same bytes whatever the load. The model is written as `NAME.smt2` (self-contained; add
`(assert (= sites N))` to check a width), the solution as `NAME.json` (with every variable's value), and the
layout is drawn only from the saved JSON. The model file ends with the tidy step's objective as a defined
integer `objective.li1` (it constrains nothing). `ifpac library --reuse DIR` keeps a cell's layout from `DIR`
when it satisfies this run's model (the tightening test uses it). `IFPAC_TRACE=1` prints every solver call
with its resource count and its time since the cell's solve began. Solve times (CPU seconds per cell: building
the model, the scan and the tidy step; writing the SMT-LIB2 file is not counted) and solver effort (the z3
resource units of every check of the cell: deterministic, the measure the `widths` limits judge) go to
`build/cells/solve_times.tsv`, never into committed files. z3 runs its legacy simplex (`arith.solver` 2),
about a fifth faster on these models than the default. `ifpac cell` and `ifpac library` start themselves again
with glibc's heap on transparent huge pages (`GLIBC_TUNABLES` `glibc.malloc.hugetlb=1`, unless the variable
already names it): z3 takes the same steps, 5-13 % faster on the large cells.

`tests/flow/cpsat_crosscheck.py` translates each dumped model term by term into OR-Tools CP-SAT and
has CP-SAT find a layout at z3's width, prove none exists one site narrower, and accept z3's layout.
`tests/flow/solver_comparison.py` (`make solver-comparison`) has each solver solve the whole problem on its
own (the narrowest width, then the secondary objective at it) and compares results and times.

The build is deterministic: every solver call has a budget of z3 resource units (`--rlimit`, counted by z3
the same way on any machine), never a wall-clock timeout. A cell whose every check runs out of it stops
with an error (status `unknown`, exit 1, no layout); one whose optimum check ran out but a wider width
was found is `feasible` with its gap, which the `widths` check refuses. The JSON holds no time; solve
times go to `build/cells/solve_times.tsv` only, and the committed reports hold no wall times (except
`reports/solver_comparison.md`, which is about them and written only by its own target).

The antenna diode `ifpac_12t__diode_2` has a model of its own (`src/cellgen/diode.cpp`, like the tap's): its
schematic gives the junction (`sky130_fd_pr__diode_pw2nd_05v5`, area and perimeter in the kit's units), z3
places the n+ diffusion (under `areaid.diode`, 81/23, so Magic extracts a diode), its contacts and the li1 pin
track under the same rule table, and proves the width (2 sites; 1 site is unsat on difftap.3 / licon.5a). It
is checked like every cell (both decks between taps and in the array, LVS against its schematic) and
characterised for its pin capacitance and reverse leakage.

## What `make test` checks

From a clean clone on 2 cores (`taskset -c 0,1`, `make -j2` then `make test -j2` as `.ci/run` runs them, this
machine, nothing else running), `make` took 94 s and `make test` 1001 s (16 min 41 s, under the 20-minute target;
the whole check 18 min 15 s, within the 60-minute goal). The stages' CPU: liberty-tests 755 s (784 s wall, the
longest stage; the byte-for-byte regeneration of tt and ss, 289 + 291 s of ngspice CPU, is most of it),
determinism 228 s (the library built twice more), spine-test 225 s (ORFS's gcd), sizing 154 s, fault-cases 122 s,
tightening 119 s, cell-tests 108 s, crosscheck 95 s, corner-tests 77 s, block-test 58 s, the others under 30 s
each. The same run in an earlier round, on the machine of that round, took 42 min 25 s: the times depend on the
machine and on what else it runs; the results do not. `build/stage_times.txt` is printed at the end with each
stage's wall and CPU time. The long runs are targets of their own with their results in `reports/`: `make tightening-all`, `make crosscheck-full`,
`make solver-comparison`, `make lib-check`, `make corners`, `make lib-reports`, `make rc-report`.

`make solver-comparison` puts z3 and OR-Tools CP-SAT side by side on every logic cell and on a stress set that
grows (`tests/cases/stress/`: x32 and x48 inverters and buffers, chains of three and four inverters; test
inputs, not library cells). z3 runs as the generator does (`ifpac cell`, traced); CP-SAT solves the model that
run dumped, translated term by term: first the narrowest width (minimising `sites` from the same
model-independent bound), then the tidy step's objective (`objective.li1`) at that width over the whole model.
CP-SAT's layout goes back through `ifpac cell --reuse`, so z3 checks it in its own model and it is drawn and
measured like z3's. Per cell and in total: width and proven bound, wall time to a first layout and to the proof,
li1 length (and its optimum with z3's discrete choices held), licon cuts in the GDS, pin access positions, and
which shapes differ; for the stress set, how each solver's time grows (a solver stopped by its deterministic
limit shows the width and bound it reached). It writes `reports/solver_comparison.md` (wall times of that run,
the settings used) and the plot `build/solver_comparison.png`; it fails when the solvers contradict each other
(widths both proved, a bound above the other's layout, a layout the other rejects) or a z3 rerun differs from
`build/cells`. `SOLVER_JOBS` (cells at a time, default half the cores) and `CPSAT_WORKERS` (default 1, the
deterministic single-threaded setting, like z3) change the run; about 4 min on 8 cores.

| target | what |
|---|---|
| `unit` | ctest: rule table, grid, Boost.Polygon, writers against golden files, PCells, cell model, rule check |
| `determinism` | the library built again with `-j1` and with `-j16` pinned to one core (`taskset -c 0`), both at once: every GDS, .mag, JSON, .smt2 and the LEF equal the normal build byte for byte (differing files listed) |
| `bad-input` | every `ifpac` subcommand and flow script (93 cases, `tests/cases/bad_input/`, `tests/fixtures/c-03-unknown-device/`, `tests/fixtures/c-09-schematic-elements/`): missing file, malformed rule-table line, off-grid value, unknown cell name, a schematic device model the generator does not draw (a kit low-Vt nfet, a name no kit has, another diode), a schematic line it does not draw (R, C, D, V, I, Q elements, `.param`, an element outside the `.subckt`, a second `.subckt`, no `.ends`; a control with comments and continuations must draw), a text file given as GDS, LEF / Liberty / JSON that does not parse: exit 2, one stderr line naming FILE:LINE, no output left |
| `pcell-tests` | 96-instance FET sweep (each type, pfet_01v8_hvt included, with 1 to 16 fingers; gate top, bottom, both; body tap, ring, none; L 0.15 to 1 um; W split exactly), the FETs at the latch-up edge and `tests/fixtures/c-02-fet-ring`, taps/rings/via stacks: Magic `drc(full)` 0 on each alone (a `body=none` FET: 0 inside a guard ring, alone only the tie rules LU.2/LU.3/nwell.4) and `sky130A_mr.drc` 0, extracted devices (model, L, nf devices, each W and the total exact), .mag/GDS XOR, continuity, ring check, bad parameters (an off-grid W split, a tie out of latch-up reach), `tests/fixtures/c-06-fet-w` (each line extracts to exactly its W or is refused naming w, nf and x.1b); controls: a ring edge 0.05 um toward the gate contact (Magic licon.14), a finger past the latch-up edge drawn with LU raised (Magic LU.2/LU.3) |
| `cell-tests` | every cell between taps and in an abutment array (every pair adjacent, N and FS rows): both decks 0; netgen LVS against `cells/`; extracted device W per net (gates, sources/drains, per model) equal to the schematic; XOR against every `sky130_fd_sc_hd` cell; the abutment array holds hvt beside standard-Vt |
| `widths` | every cell optimal in the model and at or above its model-independent bound; never wider than the first release (`tests/cases/cell_widths.tsv`), buf_1/buf_2/clkbuf_2 at 4 sites; solver effort of the 28 first-release cells (their solve's z3 resource units, `build/cells/solve_times.tsv`, the same on any machine and under any load; the determinism stage requires it equal in all three builds) under 17.2 M units a cell and 86 M for all of them, the first release's 2 s and 10 s at 8.6 M units per CPU second, the rate of those 28 solves one at a time here (79.6 M units; the largest, buf_12, 14.0 M); CPU time is printed, not judged, as it changes with the load (the same 28 solves: 9.3 s one at a time, 13.0 s eight at once on eight hardware threads); the later cells are not bounded (the library's solve is 4.15 G units, about 3 min of CPU, clkmux2_4 alone 2.23 G, about 100 s); each limit's controls, copies read and judged as the real files: solve_times.tsv with one first-release cell at 18.06 M units (each in turn) and the first release brought to 90.3 M must fail, at 16.34 M and 81.7 M pass; cell_widths.tsv promising one site less than a cell's width, as its first-release width or its target (each cell in turn), must fail, its width passes |
| `tightening` | every length rule of the table raised by 0.005 um: no cell narrower (or refused naming the rule), no violation at the new value in `ifpac check` and in `flow/klayout_rules.py` (each rule as the kit defines it) on every cell and a three-row abutment array with taps; on the cells of `tests/cases/tightening_cells.txt` (every structure the generator draws), and on the whole library with `make tightening-all` (`reports/tightening.md`) |
| `crosscheck` | CP-SAT, on the translated z3 model of every logic cell, accepts z3's layout and proves one site narrower impossible; `make crosscheck-full` also has CP-SAT find a layout at z3's width on its own (`reports/crosscheck.md`) |
| `sizing` | ngspice on the hand schematics, as written and split into their fingers (tt, a 50 ps ramp, 10/20/40 fF x drive; not the extracted layouts, whose figures the cells section gives): drive at least the kit's schematic (Rdh, Rdl; a gate on every arc, beside the kit's gate of the same drive, clkmux2 beside the kit's mux2, with its pin capacitance, rise/fall imbalance and its leakage in every input state), clock balance, tie swing and start-up, decap capacitance at least the kit's, every device's finger split (0.42 um to its row's room, on the grid); hvt cells: Rdh within 5 % of the standard-Vt cell, leakage within 2 x the kit's in both input states at tt and ss, schematics against schematics (`reports/hvt.md`; the extracted layouts: `make hvt-leakage`, not in `make test`); every limit's controls on the run's own measurements (below, `faults`) |
| `lef-test` | committed (`views/lef`) and regenerated LEF against the GDS: pins on their labelled shapes, every li1/met1/met2 shape under a pin or OBS, SIZE = outline; committed LEF = regenerated |
| `template-test` | every cell GDS: areaid.standardc (81/4) = the cell boundary, met1 rails 0.48 um on both edges, nwell lower edge and nsdm/psdm split at y = 1.90 over the full width; every signal pin of `views/lef` on li1 holding an mcon on the 0.46 um pin grid |
| `views-test` | SPICE netlist and pp.v = regenerated from `cells/` and the functional model; pp.v simulates as the functional model with the supplies up, x without; maglef = generator's, read by Magic its LEF equals ours |
| `block-test` | a 64-leaf clock tree (and every other logic cell, hvt ones included, off the tree; the logic gates in one chain whose side inputs sit on the tie cells, the data on A and B in turn, then on clkmux2_2's A0 and clkmux2_4's S and A1; and every cell without a signal pin, tap, decaps and fillers, once more, unconnected, as the filler step never chooses fill_4 or fill_8: the decap of the same width comes first) routed in OpenROAD on our platform with the committed `views/lef` and `views/lib`: every cell of `cells/` placed in the routed DEF (a DEF copy without fill_8 and a `cells/` copy with one cell more must fail), 0 violations, both DRC decks 0, LVS with the SPICE netlist and with the pp.v cells as black boxes, STA at every corner beside the kit at the same PVT names, each figure (leaf latency, the gate chain's delay, report_power's energy per edge) within 0.5 to 2 x the kit tree's at every corner both have (measured 0.70 to 1.23; copies of our record with every figure / 150, or moved 5 % past either end, must fail), every cell of the design with a Liberty cell (OpenROAD and OpenSTA would place, route and black-box one without) and the gate chain timed through every gate; the block routed again with a pin moved in a copy of `views/lef` must fail |
| `liberty-tests` | at tt and ss: the inputs digest in the committed Liberty's header equals that of the current layouts, schematics, characterisation code, kit models, tool versions and corner (else it names what changed: run `make lib`); the corner characterised again from the current layouts (the characterisation's own sessions on this stage's extraction, in its pool) equals the committed file byte for byte, a difference named by cell, group, attribute or table and point (copies of the committed tt file damaged by the c-01 case's `damage.py`, `tests/fixtures/c-01-liberty-edit/`: a cell_fall, a rise_power and a fall_transition value halved, and with a leakage_power value, a cell_leakage_power, a pin capacitance, an area and a max_capacitance changed must each fail, naming the cell and what differs); every cell of `cells/` is in the Liberty with its pins, every input pin of a logic cell has its capacitance and each of its arcs (from the Verilog function: one per sense in which the output follows the pin) a timing arc of that sense and internal power to the output (copies without nand2_2, without nor2_1's B arc and without one of clkmux2_2's two S arcs must fail); extracted (RC) cells against the Verilog in every input state at DC and before and after each arc's edges, tie swing, physical-cell DC tests; an independent bench (`tests/flow/libbench.py`: issue 1's thresholds and corners read from `tests/fixtures/c-04-spec-values/spec.txt`, its own ramp, run windows, energy bookkeeping and measurements, nothing of the characterisation's bench but its conversion of the diode netlist's area units; netlists of its own, never the characterisation's: `tests/flow/libbench_extract.tcl` extracts the shipped GDS, where the characterisation reads the .mag files, with every coupling and substrate capacitance and the extresist resistance network, the C netlist alone in a cell without a device, so a Liberty simulated without the resistance network, without the coupling capacitances or with the capacitances under 0.1 fF dropped fails it (in trial runs at tt: 506, 442 and 296 values out of limit; a test control characterises inv_16, clkbuf_16 and nand2_4 on the C-only netlists and requires the failure); it still shares Magic and the kit's extraction rules with the characterisation, whose errors it cannot see) re-simulates every kind of number the file carries, each read in the unit its file states (`time_unit`, `capacitive_load_unit`, `voltage_unit`, `leakage_power_unit`; internal energy in capacitive_load_unit x voltage_unit^2, as Liberty defines it) and compared in seconds, farads, joules and watts: every arc of every logic cell (one per input pin and sense, the other inputs at the values that make the output follow it) at two points of its tables (one different per arc and corner, and the pin-capacitance point), cell_rise/fall and rise/fall_transition within 10 % (or 0.5 ps) and rise/fall_power (internal energy: the supply's energy less the static power and, on a rising output, C_load VDD^2, the switching energy STA adds) within 5 % (or, where more, 0.05 % of C_load VDD^2 or 0.01 fJ) of the re-simulated value, the timing group compared being the one with the sense the simulated output followed; every input pin's rise, fall and mean capacitance (a mux's select: the mean over its two arcs, as the Liberty defines it) within 5 %; leakage_power in every input state and cell_leakage_power of every cell (the antenna diode's, and its pin capacitance) within 5 % (or 1e-4 nW) (agreement measured at tt and ss: timing 0.4 %, energy 1.8 %, pin capacitance 0.1 %, leakage 1.6 %); copies with every rise_power plus C_load VDD^2, nor2_1's cell_rise and cell_fall swapped, inv_4's rise_power and fall_power swapped, nand2_2's timing_sense swapped and inv_4's leakage doubled must fail, and so must copies with `time_unit "1ps"`, `capacitive_load_unit (1, "ff")`, `voltage_unit "1mV"` or `leakage_power_unit "1pW"` and every number left as it is (the failure names the unit and the factor), and one whose inv_16, clkbuf_16 and nand2_4 the characterisation's own sessions characterised on its C-only netlist (no extresist resistance: issue 29's damage; about 10 s of CPU), and each limit of the stage (delay and transition, energy, pin capacitance, leakage, tie swing, decap and diode capacitance and reverse current, tap/fill/decap leakage) has a copy of the Liberty or of the measured record just past it on each side that must fail and one just inside that must pass, through the same check; one single-threaded ngspice process per session on the trimmed model copy, each copy checked digit for digit against the whole combined lib; OpenSTA reads it with no warning and times a chain through every kind of logic cell |
| `corner-tests` | every corner's Liberty: inputs digest current, every cell of `cells/` and every input pin's arcs in it, OpenSTA reads it with no warning; in seconds and watts: OpenSTA's arrival over a chain of six drivers (`tests/cases/sta_spice_chain.v`, commands in ns and pF whatever the file's units) within 10 % of ngspice on the netlists the independent bench extracts from the cells' GDS (measured 0.1 to 2.6 %; in a trial with all nine corners characterised on the C-only netlists, without the layout's resistance, OpenSTA came out 11.9 to 16.8 % faster than ngspice and the check failed at every corner), and every leakage state of every cell within 5 % of the independent bench's DC (copies of ff_100C_1v95 with `time_unit "1ps"`, `capacitive_load_unit (1, "ff")` or `leakage_power_unit "1pW"` and the numbers left as they are must fail); every unit stated as a unit of its quantity (copies with `voltage_unit "1mV"` and the voltages left in volts, a time_unit that is not a time, no leakage_power_unit, a capacitive_load_unit that is not a capacitance must fail); issue 1's values (`tests/fixtures/c-04-spec-values/spec.txt`, `tests/flow/libspec.py`; never the characterisation's constants): one file per corner of the spec and no other, each with the process, temperature and VDD its name and the spec give (the kit's five corners as the kit's own `sky130_fd_sc_hd` Liberty files of those names state them) in its nominal and operating conditions, supply map and header, delay thresholds 50 % and slew thresholds 30 % and 70 % (rise and fall), every table 7 x 7 with index_1 the input slew and index_2 the load, every area equal to the cell's LEF SIZE, and the entries derived from others agree with them (cell_leakage_power the mean of the leakage_power states, a pin's capacitance the mean of rise and fall, max_capacitance and max_transition the tables' last load and slew; copies of ff_100C_1v95 with one 0.11 % off either way must fail, 0.09 % pass, and with one halved must fail) (copies at 20/80 %, with each threshold 1 % either side, a 6x7, an 8x7 and a 7x6 table, swapped template axes, 1.60, 1.61 or 1.63 V for 1.62 V, 124 or 126 C for 125 C, tt's models named, the tt file under the ss name, an area 1 % off must fail); at tt and ss one random arc of any logic cell (seeded by the date) re-simulated within 10 % (copies with that point halved or 10.5 % off either side must fail, 9.5 % off pass), the trimmed model copy gives the whole lib's numbers |
| `spine-test` | the clock spine in an hd block (below): band floorplan DEF = Tcl in OpenROAD, rail parity, bad input; the antenna diode read by OpenROAD as an antenna cell; ORFS's gcd with an ifpac_12t spine: 0 route violations, both DRC decks 0 and LVS on the whole merged GDS, every cell on its own site's rows, taps/fillers of both libraries, block power pins, tree of our cells with hd flops as sinks, STA at tt and ss; the keep-tree hooks keep a hand-built tree through ORFS (and without them it changes); controls: band taps deleted (Magic nwell.4), a moved clock pin (LVS). The hd-only comparison run and `reports/spine_block.md` are `make spine-gcd` |
| `faults` | damaged copies are each caught by the right check (the table lists fault, check, caught): a spacing cut one grid step below its rule on every layer kind the cells draw (diff toward a tap, poly, licon, li1, mcon, met1, npc, nsdm, psdm, hvtp, nwell), each on a real cell between taps (`tests/flow/spacing_cuts.py` finds the place: a shape grown toward another net's, a cut moved toward its neighbour, a slot cut into a well or implant) and flagged by name by both decks where both have the rule (Magic has none for npc, nsdm, psdm, hvtp: KLayout mr alone), while the same construction at the rule is 0 in both (licon: the cell as drawn, whose contacts sit at licon.2); every numeric limit of the `sizing` and `widths` stages just past it on each side it bounds and just inside (hvt Rdh 5.5 % above and below the standard-Vt cell's / 4.5 %; hvt leakage 2.1 x / 1.9 x; clock cells 10.5 % slower to rise, and to fall / 9.5 %; Rdh and Rdl 1 % weaker than the kit's / equal, on every cell and arc, as written and fingered; tie swing 1.05 mV with no load, 21 mV at 1 uA, 155 mV at 10 uA / 0.95, 19, 145 mV, and start-up 5 % past mid-rail / 5 % inside; decap 1 % below the kit's / equal; a finger one grid step under 0.42 um or over its row's room, a width off the grid / at the limit; solver effort and widths as in `widths`): these are results-record controls, the stage's own measured values (ngspice's output, before any judging code) or a copy of its input file moved to that point and judged by the same code as the real run, while the gross damaged schematics below (a simulated pull-up 20 % narrow, a standard-Vt pull-up) show the measurement path; a table without one of the rows listed in `tests/cases/limit_controls/` (case c-05) fails; lost contact, cut node, stripped drain (LVS and the W shortfall per net), broken ring, via without mcon, moved LEF pin (LEF check, and the routed block), LEF without OBS, 81/4 dropped, narrowed rail, raised nwell edge, moved implant split, pin off the grid, Liberty values just past each limit of liberty-tests and corner-tests on either side (with the copy just inside passing), hand edits of a committed Liberty (c-01), copies breaking issue 1's values (c-04), the bench's damages (C_load VDD^2 in rise_power, swapped rise/fall tables, a swapped timing_sense, doubled leakage, three cells characterised on the C-only netlist), a Liberty without a cell of `cells/` or without an input pin's timing arc, a changed byte in a rebuilt library, the corner spot checks, the maglef and pp.v views, lost hvtp, hvtp up to the shared VPWR edge in mirrored rows, narrow or standard-Vt hvt pull-up, the antenna diode without its marker (LVS), the spine without its band taps (Magic) and with a moved clock pin (LVS), the keep-tree hook dropped, z3's width one site wider than its optimum and a dumped model with its rule guards unasserted (the CP-SAT cross-check); two inputs of an asymmetric cell swapped: A and B in nand2_1 (A gates the nfet beside the output, B the one at the rail: LVS fails pin matching), S and A0 in clkmux2_2 (LVS fails pin matching, and the extracted layout simulated in every input state differs from the Verilog model); with two-input cells in `cells/` a table without a swapped-input row fails the gate, and so does one without the row of a swap case's cell present in `cells/` |

`make views` copies the regenerated LEF and maglef over the committed ones and rewrites the SPICE netlist and the
power-pin Verilog after a deliberate change. `make lib` re-characterises every corner into `views/lib/` (the one
command after a layout change): ours `tt_025C_1v80`, `ss_125C_1v62`, `ff_n40C_1v98`, `ss_n40C_1v62`, and the kit's
main corners with its names and conditions, `tt_100C_1v80`, `ss_100C_1v60`, `ss_n40C_1v60`, `ff_100C_1v95`,
`ff_n40C_1v95` (process sections of `libs.tech/combined/sky130.lib.spice`); one ngspice session per cell and
corner, with a line per cell: per arc the 7 x 7 slew x load grid, then the leakage in every input state
(`leakage_power` with its `when`; `cell_leakage_power` is their mean). An arc is an input pin and a sense in which
the output follows it, with the other inputs at the first state in binary order (1 before 0) that makes it so: one
per pin of a unate gate, two on a mux's select (`S_neg` with A0=1 A1=0, `S_pos` with A0=0 A1=1; a data input of the
mux has the other data input high: A0 with A1=1 S=0). Each arc is a `timing()` with its `timing_sense` (two on S, as
the kit's mux2), each has an `internal_power()` (on S with the arc's side state as `when`), and a pin's capacitance
is the mean over its arcs. On 2 cores a corner took 102-177 s before clkmux2 (`reports/corners.md`; tt the longest,
up to 220 s with other work on the machine; the target is 120 s), the two-input cells about 13 % of its ngspice CPU;
clkmux2 (four arcs each, clkmux2_4 the longest session of the corner) adds about a fifth to it (16 % of the ngspice
CPU of a corner with it, `make lib` on 8 cores).
Magic's extraction follows the addresses of its objects, so it runs with address randomisation off in a
fixed-length temporary folder (`flow/charlib/extract.py`): the netlists, and so the Liberty files, repeat in any
checkout. Each Liberty file's header records a digest of every input of its numbers (`flow/charlib/provenance.py`:
each cell's `.mag` and width, its schematic, the characterisation code, the kit's combined models, the ngspice and
Magic versions, the corner). `make test` (liberty-tests) characterises tt and ss again, on its own extraction,
and requires each committed file to equal its regeneration byte for byte, naming the cell, group and table (and
point) of a difference. For the seven other corners `make test` recomputes the digest, checks issue 1's values,
the areas against the LEF, the entries derived from other numbers, and the file in seconds and watts: OpenSTA over a
six-driver chain against ngspice on the bench's own extraction, every leakage state against a DC re-simulation
(corner-tests). That ties them to
the current layouts, code, models and tools, and their units to what the cells do, but not every number written in
them: a hand edit of a table value or a rise/fall capacitance there (or of a leakage state by under 5 %) is caught
only by `make lib-check`, which characterises every corner again into
`build/char/regen/` and requires each file to equal the committed one byte for byte
(`LIB_CORNERS="tt_025C_1v80 ss_125C_1v62"` for some corners); it is not part of `make test`. `make
lib-reports` also rewrites `reports/timing.md` (fits, the table of every corner, balance, temperature inversion,
linear model, the kit's cells of the same kind and drive beside ours, arc by arc) and `reports/char_extraction.md`
(extraction and step checks). `make corners` characterises every corner again with the time of each cell and
corner, compares with the committed files, runs OpenSTA and one random re-simulated arc per corner
(`reports/corners.md`). `make ff` runs the Liberty checks at ff, `make block` the routed clock tree
(`reports/clock_tree.md`), and `make datasheet` renders each cell, its delay-against-load plot and the routed block
into `build/datasheet/` with the short index `reports/datasheet.md`.

## Using the library in OpenROAD

`platform/ifpac_12t/config.mk` is an ORFS platform: point a design's `PLATFORM_DIR` at it. It reads the kit's
tech LEF in place, `views/lef/ifpac_12t.lef` and `views/lib/*.lib` (STA corners: all nine; `CDL_FILE` is
`views/spice/ifpac_12t.spice`), places our tap every 13 um (latch-up),
fills every gap with `fill_*` (`FILL_CELLS`; the block flow puts `decap_*`, `DECAP_CELLS`, in first: ORFS has
no decap step), and routes signals on met1 and above (never li1: the cells' rails have li1).
Its PDN makes the met5 straps the block's `VDD`/`VSS` pins, so a parent connects to them. Inside the
repository the platform finds the views itself; a copy of the folder elsewhere needs one variable,
`IFPAC_HOME=<this repository>` (views/, cells/, and build/cells for the GDS: run `make` first), or it stops
with a message naming it. `ifpac_12t__diode_2` (LEF `CLASS CORE ANTENNACELL`, `ANTENNADIFFAREA` on `DIODE`) is
the cell `repair_antennas` inserts.

**Keeping a structural tree as written.** ORFS changes a hand-built netlist in three places: synthesis,
the floorplan stage (`eliminate_dead_logic`, then `remove_buffers` or `repair_timing` with unbuffering, which
takes out every buffer including the root) and CTS. With our platform:
`SYNTH_NETLIST_FILES=<netlist>` (yosys is skipped, the netlist is read as written), and
`PRE_FLOORPLAN_TCL=platform/ifpac_12t/keep_tree.tcl`, which puts `set_dont_touch` on the instances named by
`KEEP_TREE_CELLS` (a glob, default every instance) and their nets before any of that runs; CTS then finds the
clock net's loads dont-touch and leaves them. `flow/block/pnr.tcl` (the block flow) never runs those steps.

## Clock spine in an hd block

The clock cells are made to drive the clock of blocks whose logic is `sky130_fd_sc_hd`: same site width
(0.46 um), same met1 pitch (0.34 um), and 4.08 = 1.5 x 2.72, so two of our rows are as tall as three hd rows.
`flow/spine/` puts bands of ifpac_12t rows between the hd rows and runs ORFS on the kit's sky130hd platform
with our clock cells in the bands.

**Reproduce the gcd result** (from a fresh clone, with the tools and `$PDK_ROOT`, `$FLOW_HOME` set):

```
make -j$(nproc)          # builds the generator and every cell layout (build/cells: the GDS ORFS merges)
make spine-gcd           # ORFS's gcd twice (ifpac_12t spine; hd-only tree), checks -> reports/spine_block.md
make spine-large         # the same for tests/cases/spine_lfsr.v (1056 flops, six bands); about 80 min here
```
`make spine-gcd` runs `flow/spine/run_spine.py run --design gcd`: ORFS (synthesis to merged GDS) for both
variants side by side, then on the spine variant Magic `drc(full)` and KLayout `sky130A_mr.drc` on the whole
merged GDS, Magic extraction against the power-aware netlist (netgen, with `cells/*.spice` and the kit's
`sky130_fd_sc_hd.spice`), and for both OpenSTA with the routed SPEF at tt and ss; results in
`build/spine/<design>/<variant>/` (`results.json`, logs, the ORFS tree), pictures `build/spine/<design>_<variant>.png`.
gcd is read in place from `$FLOW_HOME/designs/src/gcd` with ORFS's own SDC; nothing of it is copied.

**Your own design.** Copy `flow/spine/designs/gcd/config.mk`, set `DESIGN_NAME`, `VERILOG_FILES`, `SDC_FILE` and
`SPINE_DIE`, keep the `include` of `flow/spine/spine.mk` (the recipe; set `IFPAC_HOME` when the config is not in
this repository), and run ORFS as usual:
`make -C $FLOW_HOME DESIGN_CONFIG=<your config.mk> WORK_HOME=<dir>`. The recipe's variables:

| variable | default | what |
|---|---|---|
| `PLATFORM` | `sky130hd` | the block's platform: the kit's, read in place from ORFS |
| `IFPAC_HOME` | this repository | where `views/`, `cells/`, `build/cells`, `flow/spine` are |
| `SPINE_CLOCK` | `ifpac` | `ifpac`: tree of our clock cells in bands; `hd`: same flow, no band, hd clock buffers (the comparison) |
| `IFPAC_LEF`, `IFPAC_LIB_DIR`, `IFPAC_CELLS_DIR` | `views/lef/ifpac_12t.lef`, `views/lib`, `build/cells` | our views |
| `ADDITIONAL_LEFS`, `ADDITIONAL_LIBS`, `ADDITIONAL_GDS` | += our LEF, tt Liberty, cell GDS | ORFS's hooks for a second library (synthesis, placement, CTS, merge) |
| `DONT_USE_CELLS` | += `ifpac_12t__*` | synthesis and repair never use our cells (they would need a band row); CTS takes them by name |
| `SPINE_DIE` | (required) | die `W H` in um |
| `SPINE_MARGIN` | 2 | core margin in um (the core starts on the hd row and site grid) |
| `SPINE_BANDS`, `SPINE_BAND_ROWS` | 2, 2 | bands spread evenly over the core, ifpac_12t rows per band (0 bands in `hd`) |
| `FLOORPLAN_DEF` | `$(RESULTS_DIR)/spine_floorplan.def` | the band floorplan ORFS reads (`initialize_floorplan` refuses two row heights: IFP-0054) |
| `PRE_FLOORPLAN_TCL` | `flow/spine/pre_floorplan.tcl` | writes `FLOORPLAN_DEF` with `flow/spine/bands.py` just before ORFS reads it (`SPINE_PYTHON`: its python) |
| `POST_FLOORPLAN_TCL`, `SPINE_PIN_LAYERS` | `flow/spine/post_floorplan.tcl`, `IO_PLACER_H IO_PLACER_V` | places the pins (with `FLOORPLAN_DEF` ORFS expects them in the DEF) |
| `TAPCELL_TCL`, `SPINE_TAPS` | `flow/spine/taps.tcl`, `unithd sky130_fd_sc_hd__tapvpwrvgnd_1 14 ifpac_12t ifpac_12t__tap_1 13` | taps of both libraries, each on its own site's rows, checkerboard over the whole stack (a second `tapcell` call deletes the first call's taps; a band without taps fails Magic's nwell.4 / LU.3) |
| `FILL_CELLS` | hd `fill_8..1` + ours `fill_8..1` | fillers of both libraries; `filler_placement` puts each on its site's rows |
| `ENABLE_DPO` | 0 | `improve_placement` stops on multi-height rows (DPL-0319) |
| `SPINE_CTS_BUFS`, `SPINE_CTS_ROOT` | `ifpac_12t__clkbuf_4 _8 _16`, `ifpac_12t__clkbuf_16` | the clock buffers and the root buffer (hd: the kit's clkbuf_4/8/16) |
| `CTS_ARGS` | `-sink_clustering_enable -repair_clock_nets -buf_list {SPINE_CTS_BUFS} -root_buf SPINE_CTS_ROOT` | ORFS's CTS call; the sinks are the hd flops |
| `SKIP_CTS_REPAIR_TIMING`, `SKIP_INCREMENTAL_REPAIR` | 1 in both designs | ORFS's own switches, for run time: the repair loops only resize hd logic (gcd's 1.1 ns clock cannot be met) |

Rail parity: every row, hd or ours, is oriented by its place in the stack (N, FS, N, ... from the bottom), so
every shared edge has one rail kind on both sides; above a band of 2 rows the hd rows are therefore oriented as
if the band were absent (parity by height would be wrong). Without ORFS, the same floorplan as OpenROAD Tcl:
`python3 flow/spine/bands.py --die W H --bands N --tcl fp.tcl --def fp.def`, then after `link_design`:
`source fp.tcl` (or `read_def -floorplan_initialize fp.def`), `make_tracks`, `SPINE_TAPS=... source flow/spine/taps.tcl`.
Timing at ss uses both libraries at the kit's `ss_100C_1v60` (`views/lib/ifpac_12t__ss_100C_1v60.lib`).

## Packages

`z3-solver`, `ortools`, `gdstk` and `matplotlib` (the datasheet's plots) are served by PyPI as named; nothing
had to be replaced.
