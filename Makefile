# ifpac_12t: `make` installs what is missing, builds the generator and generates every layout;
# `make test` runs every check. Parallel: make -j$(nproc).
PYTHON   ?= python3
BUILD    := build
IFPAC    := $(BUILD)/ifpac
NPROC    := $(shell nproc)
export OMP_NUM_THREADS := 1

.PHONY: all deps generator FORCE pcells cells views views-test faults test unit pcell-tests cell-tests widths tightening tightening-all crosscheck crosscheck-full solver-comparison sizing determinism bad-input fault-cases clean

all: generator pcells cells

# pip packages the project imports; installed only when an import fails.
deps: $(BUILD)/.deps-ok
$(BUILD)/.deps-ok: requirements.txt
	@mkdir -p $(BUILD)
	@$(PYTHON) -c "import z3, ortools, gdstk, matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

$(BUILD)/Makefile: CMakeLists.txt $(BUILD)/.deps-ok
	cmake -S . -B $(BUILD) -DPython3_EXECUTABLE=$$(command -v $(PYTHON)) -Wno-dev > /dev/null

generator: $(IFPAC)

# The CMake build runs every time (it knows the sources); the recipe makes make read the binary's time
# stamp again afterwards, so the cells are rebuilt in the same run when it was relinked.
$(IFPAC): $(BUILD)/Makefile FORCE
	$(MAKE) -C $(BUILD) -j$(NPROC) --no-print-directory

FORCE:

# The PCell sweep and the other PCell cases the checks run on.
pcells: generator
	$(PYTHON) tests/flow/pcell_cases.py --ifpac $(IFPAC) --out $(BUILD)/pcells

# Every library cell: z3 solves, the solution is saved, the layout is drawn from it; then the report.
# Built again only when the generator, a schematic or a technology file changed.
CELLS_STAMP := $(BUILD)/.cells-built
cells: $(CELLS_STAMP)
$(CELLS_STAMP): $(IFPAC) $(wildcard cells/*.spice) $(wildcard tech/*)
	$(IFPAC) library --out $(BUILD)/cells -j$(NPROC)
	$(PYTHON) flow/cell_report.py --cells $(BUILD)/cells --out reports
	touch $@

# The committed views (views/) are what `make` regenerates into build/; the tests compare the two.
# After a deliberate change, `make views` copies the regenerated ones over the committed ones (LEF, maglef)
# and rewrites the SPICE netlist and power-pin Verilog from cells/ and the functional model.
views: cells
	cp $(BUILD)/cells/ifpac_12t.lef views/lef/ifpac_12t.lef
	mkdir -p views/maglef && rm -f views/maglef/*.mag && cp $(BUILD)/cells/maglef/*.mag views/maglef/
	$(PYTHON) flow/views.py

# SPICE netlist, power-pin Verilog and maglef views: regenerated = committed, pp.v against the functional
# model, maglef read by Magic = LEF.
views-test: cells
	rm -f $(BUILD)/faults_views.jsonl
	$(STAGE) views-test $(PYTHON) tests/flow/test_views.py --cells $(BUILD)/cells --fault-json $(BUILD)/faults_views.jsonl

STAGE := flow/stage.sh

unit: generator
	$(STAGE) unit sh -c 'cd $(BUILD) && ctest --output-on-failure -j$(NPROC)'

pcell-tests: pcells
	$(STAGE) pcell-tests $(PYTHON) tests/flow/test_pcells.py --ifpac $(IFPAC) --cases $(BUILD)/pcells --jobs $(NPROC)

cell-tests: cells
	$(STAGE) cell-tests $(PYTHON) tests/flow/test_cells.py --cells $(BUILD)/cells --schematics cells --jobs $(NPROC)

# Every length rule raised one grid step: the gate on the cells of tests/cases/tightening_cells.txt,
# tightening-all on the whole library (reports/tightening.md).
tightening: cells
	$(STAGE) tightening $(PYTHON) tests/flow/test_tightening.py --ifpac $(IFPAC) --baseline $(BUILD)/cells --out $(BUILD)/tighten \
	    --jobs $(NPROC) --cells-list tests/cases/tightening_cells.txt

tightening-all: cells
	$(PYTHON) tests/flow/test_tightening.py --ifpac $(IFPAC) --baseline $(BUILD)/cells --out $(BUILD)/tighten-all \
	    --jobs $(NPROC) --md reports/tightening.md

# CP-SAT accepts z3's layout and proves one site narrower impossible; crosscheck-full also has CP-SAT find
# a layout at z3's width on its own (reports/crosscheck.md).
crosscheck: cells
	$(STAGE) crosscheck $(PYTHON) tests/flow/cpsat_crosscheck.py --solutions $(BUILD)/cells --jobs $(NPROC)

crosscheck-full: cells
	$(PYTHON) tests/flow/cpsat_crosscheck.py --solutions $(BUILD)/cells --jobs $(NPROC) --independent --md reports/crosscheck.md

# z3 against CP-SAT on every logic cell and the stress set (tests/cases/stress/): width, proven bound, time to
# a first layout and to the proof, the secondary objective and the layouts' figures (reports/solver_comparison.md,
# plot build/solver_comparison.png). Wall times: its own target, never part of `make` or `make test`.
SOLVER_JOBS ?= $(shell n=$$(( $(NPROC) / 2 )); [ $$n -ge 1 ] && echo $$n || echo 1)
CPSAT_WORKERS ?= 1
solver-comparison: cells
	$(PYTHON) tests/flow/solver_comparison.py --ifpac $(IFPAC) --reference $(BUILD)/cells --out $(BUILD)/solver_comparison \
	    --jobs $(SOLVER_JOBS) --workers $(CPSAT_WORKERS) --md reports/solver_comparison.md --plot $(BUILD)/solver_comparison.png \
	    --json $(BUILD)/solver_comparison/results.json

# Widths against the first release and the targets, optimality and bounds, solver time per cell and in all.
widths: cells
	rm -f $(BUILD)/faults_widths.jsonl
	$(STAGE) widths $(PYTHON) tests/flow/test_widths.py --cells $(BUILD)/cells --fault-json $(BUILD)/faults_widths.jsonl

# The library built again with -j1 and with -j16 on one core: every file equals the normal build byte for byte.
determinism: cells
	rm -f $(BUILD)/faults_determinism.jsonl
	$(STAGE) determinism $(PYTHON) tests/flow/test_determinism.py --ifpac $(IFPAC) --reference $(BUILD)/cells \
	    --out $(BUILD)/determinism --fault-json $(BUILD)/faults_determinism.jsonl

# Bad input to every ifpac subcommand and flow script (tests/cases/bad_input/): one line, exit 2, no output.
bad-input: cells
	$(STAGE) bad-input $(PYTHON) tests/flow/test_bad_input.py --ifpac $(IFPAC) --cells $(BUILD)/cells --jobs $(NPROC)

# Drive strength and balance against the kit, tie swing, decap capacitance (ngspice, one process per cell);
# every limit's controls just past and just inside it, judged on this run's measurements.
sizing:
	rm -f $(BUILD)/faults_sizing.jsonl
	$(STAGE) sizing $(PYTHON) flow/sizing_bench.py --fault-json $(BUILD)/faults_sizing.jsonl

include flow/block/Makefile.inc
include flow/charlib/Makefile.inc
include flow/spine/Makefile.inc

# Faults the gate must catch: this file's damage cases run beside the long gates (fault-cases); every gate
# writes its fault rows as JSON lines, and `faults` prints the one table of them all.
fault-cases: cells pcells
	rm -f $(BUILD)/faults_cells.jsonl
	$(STAGE) fault-cases $(PYTHON) tests/flow/test_faults.py --cells $(BUILD)/cells --pcells $(BUILD)/pcells --ifpac $(IFPAC) \
	    --cases-json $(BUILD)/faults_cells.jsonl

faults: fault-cases liberty-tests corner-tests views-test determinism lef-test template-test block-test spine-test \
        sizing widths
	$(STAGE) faults $(PYTHON) tests/flow/test_faults.py --cells $(BUILD)/cells --pcells $(BUILD)/pcells --ifpac $(IFPAC) \
	    --no-cases --extra-faults $(BUILD)/faults_cells.jsonl --extra-faults $(BUILD)/faults_lef.jsonl \
	    --extra-faults $(BUILD)/faults_template.jsonl --extra-faults $(BUILD)/faults_liberty.jsonl \
	    --extra-faults $(BUILD)/faults_determinism.jsonl --extra-faults $(BUILD)/faults_block.jsonl \
	    --extra-faults $(BUILD)/faults_corners.jsonl --extra-faults $(BUILD)/faults_views.jsonl \
	    --extra-faults $(BUILD)/faults_spine.jsonl --extra-faults $(BUILD)/faults_sizing.jsonl \
	    --extra-faults $(BUILD)/faults_widths.jsonl

# The longest stage (liberty-tests) is listed first, so that with -j it starts first.
test: liberty-tests unit determinism bad-input pcell-tests cell-tests widths tightening crosscheck sizing lef-test template-test \
      views-test block-test spine-test corner-tests fault-cases faults
	@echo "make test: stage wall times"; cat $(BUILD)/stage_times.txt; rm -f $(BUILD)/stage_times.txt
	@echo "make test: all checks passed"

clean:
	rm -rf $(BUILD)
