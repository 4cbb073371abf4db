# nipcharge: build, the CI sample, tests and sign-off.

CARGO ?= cargo
WORKERS ?= $(shell nproc)
BIN := target/release/nipcharge
CELLS := sg13g2_dlhrq_1 sg13g2_dfrbp_1
CELL_FLAGS := $(foreach c,$(CELLS),--cell $(c))
# every history at tt 27 C, and the first-event history at ss 125 C
TT_SAMPLE := mos_tt,27,1.2:first,second,dss-2,dss-50,dss-98
SS_SAMPLE := mos_ss,125,1.2:first
CONDITIONS := --condition $(TT_SAMPLE) --condition $(SS_SAMPLE)

# all six cells of the specification, run outside CI
ALL_FLAGS := $(foreach c,sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfbbp_1 sg13g2_dlhrq_1 sg13g2_dllrq_1 sg13g2_slgcp_1,--cell $(c))

VENV := build/venv
SHIPPED = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
LIB_tt := sg13g2_stdcell_typ_1p20V_25C
LIB_ss := sg13g2_stdcell_slow_1p08V_125C
LIB_ff := sg13g2_stdcell_fast_1p32V_m40C

.PHONY: all build discover discover-all qcrit qcrit-tests qcrit-all loadclaim findings findings-ci crosscheck liberty-grid liberty-cells liberty liberty-check liberty-tests liberty-signoff library-grid library library-check library-signoff test signoff clean

all: qcrit

build:
	$(CARGO) build --release --quiet

discover: build
	$(BIN) discover $(CELL_FLAGS)

# the main job: the CI sample of the Qcrit table, through the cache in build/cache
qcrit: discover
	$(BIN) qcrit $(CELL_FLAGS) $(CONDITIONS) --workers $(WORKERS)

discover-all: build
	$(BIN) discover $(ALL_FLAGS)

# every history of all six cells at tt 27 C, signed off outside CI
qcrit-all: discover-all
	$(BIN) qcrit $(ALL_FLAGS) --condition $(TT_SAMPLE) --workers $(WORKERS) --out build/qcrit-all
	signoff run signoff/qcrit-27c.toml

# the load claim study, outside CI and outside the cache, so that its CPU-minutes are those of
# a cold run
loadclaim: discover-all $(VENV)/.installed
	$(BIN) loadclaim $(ALL_FLAGS) --workers $(WORKERS) --no-cache --run "make loadclaim at commit $$(git rev-parse --short HEAD)"
	mkdir -p build/plots
	$(VENV)/bin/python python/loadclaim_plot.py build/loadclaim/loadclaim.csv build/plots/loadclaim.png

# the committed findings file, from both Qcrit tables
findings: discover-all
	$(BIN) findings $(ALL_FLAGS) --table build/qcrit/qcrit.csv --table build/qcrit-all/qcrit.csv \
		--out reports/findings.md --run "make findings at commit $$(git rev-parse --short HEAD)"

# the same comparison in CI, with the CI table only
findings-ci: discover-all
	$(BIN) findings $(ALL_FLAGS) --table build/qcrit/qcrit.csv \
		--out build/findings/findings.md --run "CI at commit $$(git rev-parse --short HEAD)"

$(VENV)/.installed: python/requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r python/requirements.txt
	touch $@

# liberty-parser against the Rust reader, on the dumps that the findings command writes
build/findings/%.crosscheck: build/findings/%.json $(VENV)/.installed
	$(VENV)/bin/python python/liberty_crosscheck.py $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/$(LIB_$*).lib $< > $@.tmp || { cat $@.tmp; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@
	tail -n 1 $@

crosscheck: build/findings/tt.crosscheck build/findings/ss.crosscheck build/findings/ff.crosscheck
	$(VENV)/bin/python -m unittest discover -s python -p 'test_*.py'

# Timing groups and tables whose unseen points missed the bound, left out of the written library;
# each stands in signoff/pending with its measured error.
LEAVE_OUT := --leave-out "sg13g2_dfrbp_1 Q_N from RESET_B preset" \
	--leave-out "sg13g2_dfrbp_1 D from CLK hold_rising fall_constraint" \
	--leave-out "sg13g2_dfrbp_1 D from CLK setup_rising fall_constraint" \
	--leave-out "sg13g2_dlhrq_1 GATE from GATE min_pulse_width" \
	--leave-out "sg13g2_dlhrq_1 RESET_B from GATE removal_falling" \
	--leave-out "sg13g2_dlhrq_1 D from GATE hold_falling" \
	--leave-out "sg13g2_dlhrq_1 D from GATE setup_falling fall_constraint" \
	--leave-out "sg13g2_dlhrq_1 RESET_B from GATE recovery_falling"

# the refinement of the CI cells at tt, run outside CI: the axes of every table, left-out groups
# included, to the committed lib/grids/tt, with its cell models kept apart in build/grid/tt/cells
liberty-grid: discover
	$(BIN) liberty $(CELL_FLAGS) --corner tt --workers $(WORKERS) --write-grid lib/grids/tt \
		--run "make liberty-grid at commit $$(git rev-parse --short HEAD)" --out build/grid/tt/cells

# per-cell Liberty files of the CI cells at tt on the committed axes, build/lib/tt/cells/CELL.lib,
# each with its cell model CELL.json beside it
liberty-cells: discover
	rm -rf build/lib/tt/cells
	$(BIN) liberty $(CELL_FLAGS) --corner tt --workers $(WORKERS) --grid lib/grids/tt $(LEAVE_OUT)

# the per-cell files merged under the header of the shipped tt library
liberty: liberty-cells
	$(BIN) merge --corner tt

# liberty-parser's reading of the merged library against the cell models
liberty-check: liberty $(VENV)/.installed
	$(VENV)/bin/python python/liberty_header_check.py $(SHIPPED)/$(LIB_tt).lib build/lib/tt/nipcharge_tt.lib
	$(VENV)/bin/python python/liberty_written_check.py build/lib/tt/nipcharge_tt.lib build/lib/tt/cells/*.json

# checks of the written library that need its tables, such as review finding DR18
liberty-tests: liberty
	$(CARGO) test --release --quiet --test liberty_written -- --ignored --test-threads=1

# the Liberty sign-off of the CI cells at tt, with the unseen-point, paths and mapping benches
liberty-signoff: liberty
	signoff run signoff/nipcharge.toml

# All six cells at tt, ss and ff, outside CI. The refinement writes the axes of the cells and
# corners that have none yet: the four cells that CI does not run at tt, and all six at ss and
# ff. CI's own tt axes come from liberty-grid.
# Cells not characterised yet stand in signoff/pending by name.
LIBRARY_CELLS := sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfbbp_1 sg13g2_dlhrq_1 sg13g2_dllrq_1 sg13g2_slgcp_1
LIBRARY_LEFT_OUT := sg13g2_sdfbbp_1
LIBRARY_FLAGS := $(foreach c,$(filter-out $(LIBRARY_LEFT_OUT),$(LIBRARY_CELLS)),--cell $(c))
NEW_TT_FLAGS := $(foreach c,$(filter-out $(CELLS) $(LIBRARY_LEFT_OUT),$(LIBRARY_CELLS)),--cell $(c))
GRID_FLAGS_tt := $(NEW_TT_FLAGS)
GRID_FLAGS_ss := $(LIBRARY_FLAGS)
GRID_FLAGS_ff := $(LIBRARY_FLAGS)
LEAVE_OUT_tt := $(LEAVE_OUT)
LEAVE_OUT_ss :=
LEAVE_OUT_ff :=

library-grid-%: discover-all
	$(BIN) liberty $(GRID_FLAGS_$*) --corner $* --workers $(WORKERS) --write-grid lib/grids/$* \
		--run "make library-grid-$* at commit $$(git rev-parse --short HEAD)" --out build/grid/$*/cells

library-grid: library-grid-tt library-grid-ss library-grid-ff

# every cell on the committed axes, then merged under the corner's shipped header; the cell
# folder is emptied first, so that no cell of an earlier run is merged
library-%: discover-all
	rm -rf build/lib/$*/cells
	$(BIN) liberty $(LIBRARY_FLAGS) --corner $* --workers $(WORKERS) --grid lib/grids/$* $(LEAVE_OUT_$*)
	$(BIN) merge --corner $*

library: library-tt library-ss library-ff

# the header of each corner's library against its shipped one, and liberty-parser's reading of
# each library against its cell models
library-check-%: $(VENV)/.installed
	$(VENV)/bin/python python/liberty_header_check.py $(SHIPPED)/$(LIB_$*).lib build/lib/$*/nipcharge_$*.lib
	$(VENV)/bin/python python/liberty_written_check.py build/lib/$*/nipcharge_$*.lib build/lib/$*/cells/*.json

library-check: library-check-tt library-check-ss library-check-ff

# the sign-off of all six cells at the three corners, which a release needs
library-signoff: library library-check
	signoff run signoff/library.toml

# checks that need the rows of the CI Qcrit table, such as the replay with a faithful strike
qcrit-tests: qcrit
	$(CARGO) test --release --quiet --test strike -- --ignored --test-threads=1

test:
	$(CARGO) test --release --quiet -- --test-threads=$(WORKERS)

signoff: qcrit
	signoff run signoff/qcrit.toml

clean:
	rm -rf build
