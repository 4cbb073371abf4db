# nipcharge: build, the CI sample, tests and sign-off.

CARGO ?= cargo
WORKERS ?= $(shell nproc)
BIN := target/release/nipcharge
CELLS := sg13g2_dlhrq_1 sg13g2_dfrbp_1
CELL_FLAGS := $(foreach c,$(CELLS),--cell $(c))
CONDITIONS := --condition mos_tt,27,1.2

.PHONY: all build discover qcrit test signoff clean

all: qcrit

build:
	$(CARGO) build --release --quiet

discover: build
	$(BIN) discover $(CELL_FLAGS)

# the main job: the CI sample of the Qcrit table, through the cache in build/cache
qcrit: discover
	$(BIN) qcrit $(CELL_FLAGS) $(CONDITIONS) --workers $(WORKERS)

test:
	$(CARGO) test --release --quiet -- --test-threads=$(WORKERS)

signoff: qcrit
	signoff run signoff/qcrit.toml

clean:
	rm -rf build
