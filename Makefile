# nutile: solver-placed SG13G2 cells. `make` builds the default job; `make test` runs the tests.
PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin
OUT    ?= build
# bits of the column (1..64; N = 1, 4, 8 measured in reports/column.md)
N      ?= 4
JOBS   ?= $(shell nproc)   # nproc honours taskset
export PDK_ROOT ?= /opt/pdk
# OpenROAD-flow-scripts: the rails' keep-out is read from its ihp-sg13g2 platform
export FLOW_HOME ?= /opt/orfs/flow
export PDK := ihp-sg13g2


.PHONY: column-report block all column cells signoff drc lvs pex sim abut railvia report cgcpeff-report cml-report converter-report seu window float rings test bench bench-char clean lef char

all: column

$(BIN)/nutile: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e .
	touch $@

# The column: every cell, then the N-bit column tiled and wired, with the kit's DRC and LVS on it.
column: cells
	$(BIN)/nutile column -n $(N) --cells $(OUT)/cells -o $(OUT)/column

# N = 1, 4, 8 columns and the N = 4 post-extraction transient at tt and ss -> reports/column.md
column-report: cells
	$(BIN)/python -m nutile.column.report --cells $(OUT)/cells --out $(OUT)/column --to reports/column.md

cells: $(BIN)/nutile
	$(BIN)/nutile cells -o $(OUT)/cells -j $(JOBS)

signoff: cells
	$(BIN)/nutile signoff -o $(OUT)/cells -j $(JOBS)

drc lvs pex sim: cells
	$(BIN)/nutile signoff -o $(OUT)/cells -j $(JOBS) --only $@

# every row cell beside every other (and beside kit cells), R0/MY/MX, under the kit's DRC; each
# violation printed with the placed cells it lies in
abut: cells
	$(BIN)/python -m nutile.verify.abut --cells $(OUT)/cells

# every row cell in abutted rows under the platform's rail via stacks (OpenROAD pdngen with the
# platform's pdn.tcl) at every site, under the kit's DRC; each violation with the placed cell it lies in
railvia: cells
	$(BIN)/python -m nutile.verify.railvia --cells $(OUT)/cells

# the flip-flop built with guard rings beside the ring-less one, signed off and between kit rows -> reports/rings.md
rings: cells
	$(BIN)/python -m nutile.cells.rings_report --cells $(OUT)/cells --out $(OUT)/rings --to reports/rings.md

report: signoff
	$(BIN)/nutile report -o $(OUT)/cells --to reports/cells.md
	$(BIN)/python -m nutile.views.libcompare --to reports/cells.md

# the flip-flop beside sg13g2_dfrbp_1, schematic and post-extraction (long: ~120 runs per corner)
cgcpeff-report: signoff
	$(BIN)/python -m nutile.cells.cgcpeff_report $(OUT)/cells reports/cgcpeff.md

cml-report: cells
	$(BIN)/python -m nutile.bench.cml_post $(OUT)/cells

# the data converter beside the mirror-loaded converter it replaced, both extracted (docs/slice-spec.md)
converter-report: cells
	$(BIN)/python -m nutile.bench.cml_compare $(OUT)/cells

seu: cells
	$(BIN)/python -m nutile.bench.seu_report --cells $(OUT)/cells

# the flip-flop's pulse window at the column's clock and its Liberty hold at a sharp clock edge,
# extracted, tt/ss/ff -> reports/window.md
window: cells
	$(BIN)/python -m nutile.bench.window --cells $(OUT)/cells --to reports/window.md -j $(JOBS)

# floating and bistable nodes: every static state of every row cell and the flip-flop, schematic
# and Magic extraction, tt/ss/ff, two opposite starts (20 ms transient + DC operating point each)
float: cells
	$(BIN)/python -m nutile.bench.static_state_report --cells $(OUT)/cells --out $(OUT)/float --to reports/float.md -j $(JOBS)

# views: LEF from the built GDS; NLDM Liberty (tt, ss, ff) from ngspice on the extracted cells
lef: cells
	$(BIN)/python -m nutile.views.lef -o views/nutile.lef --cells-dir $(OUT)/cells
	$(BIN)/python -m nutile.views.lef --cml -o views/nutile_cml.lef --cells-dir $(OUT)/cells

char: cells
	$(BIN)/python -m nutile.bench.char -o views --cells-dir $(OUT)/cells --work $(OUT)/char -j $(JOBS)

# the test files in $(JOBS) worker processes, each file whole in one, the longest first
# (tests/conftest.py: what they share, and FIRST)
test: $(BIN)/nutile
	$(BIN)/python -m pytest -q -n $(JOBS) --dist loadfile --no-loadscope-reorder tests

# solve time per cell, then column generation time against N (1..64); not a test
bench: cells
	$(BIN)/python -m nutile.bench.solvetime
	$(BIN)/python -m nutile.column.bench --cells $(OUT)/cells

# the Liberty's runs from scratch, per cell, corner and kind: runs, CPU s, simulated time, time
# points (where characterisation time goes; writes no view); not a test
bench-char: cells
	$(BIN)/python -m nutile.bench.charstats --cells-dir $(OUT)/cells --work $(OUT)/charstats -j $(JOBS)

clean:
	rm -rf $(OUT)

# a real block: every signed-off row cell beside kit cells through OpenROAD-flow-scripts, then the
# kit's DRC and LVS on the merged GDS and OpenSTA with nutile's Liberty (reports/block.md)
block: cells
	$(BIN)/python -m nutile.views.block --cells $(OUT)/cells --out $(OUT)/block --report reports/block.md
