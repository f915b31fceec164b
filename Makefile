# keslice: ke12 row cells, their views and their sign-off.

CARGO    ?= cargo
KESLICE  := target/release/keslice
SIGNOFF  ?= signoff
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
SOURCES  := $(wildcard src/*.rs src/bench/*.rs src/cells/*.rs src/char/*.rs) Cargo.toml Cargo.lock template/ke12_row.toml

# rustup's proxies look for their toolchains under HOME, which CI leaves empty. Without
# RUSTUP_HOME the toolchains beside the cargo on PATH are named, where rustup keeps them.
ifeq ($(origin RUSTUP_HOME),undefined)
  RUSTUP_BESIDE := $(abspath $(dir $(shell command -v $(CARGO) 2>/dev/null))/../../.rustup)
  ifneq ($(wildcard $(RUSTUP_BESIDE)/toolchains),)
    ifeq ($(wildcard $(HOME)/.rustup/toolchains),)
      export RUSTUP_HOME := $(RUSTUP_BESIDE)
    endif
  endif
endif

# Allotments of processor seconds (user and system time of every process a stage waits for).
# The plan gives one figure to each group of stages, and a group of several stages is shared
# out here: build and unit tests 300, cells, LEF reads, studies and the slice 60, extraction and
# characterisation 600, sign-off of the library 600, and the characteriser, step and chain
# tests 400.
ALLOT_BUILD     := 150
ALLOT_UNIT      := 150
ALLOT_CELLS     := 5
ALLOT_OPENROAD  := 20
ALLOT_STUDIES   := 25
ALLOT_SLICE     := 10
ALLOT_CHAR      := 600
ALLOT_SIGNOFF   := 600
ALLOT_CHARTESTS := 60
ALLOT_STEPS     := 300
ALLOT_CHAIN     := 40

# Runs a stage and prints its processor and wall time beside its allotment: $(call stage,name,allotment,commands)
stage = @scripts/stage '$(1)' $(2) '$(3)'

.PHONY: all check tools unit cells openroad-views studies slice char signoff char-tests steps chain pending fixtures views clean

# MAIN JOB
# Every view is built afresh under build/, and sign-off's rebuilt check compares the committed
# LEF and Liberty with them. `make check` runs these same stages after the unit tests.
all: tools cells openroad-views studies char slice signoff

tools:
	@scripts/preflight

$(KESLICE): $(SOURCES) | tools
	$(call stage,release build,$(ALLOT_BUILD),$(CARGO) build --release --locked)

# The interpreter in the environment is a link whose time make cannot use, so each install
# stands behind a stamp of its own.
$(VENV)/.solver: solver/requirements.txt | tools
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r solver/requirements.txt
	touch $@

$(VENV)/.pytest: $(VENV)/.solver
	$(VENV)/bin/pip install --quiet --disable-pip-version-check pytest
	touch $@

cells: $(KESLICE)
	$(call stage,cells and LEF,$(ALLOT_CELLS),$(KESLICE) cells --gds build/gds --lef build/lef)

openroad-views:
	$(call stage,LEF and pin access in OpenROAD,$(ALLOT_OPENROAD),python3 scripts/lef_read.py lef/*.lef && python3 scripts/pin_access.py lef/*.lef)

# Device-level studies beside the reference documents' tables. The figures gate nothing, but a
# study or comparison that cannot run fails the stage.
STUDY = mkdir -p build/studies && scripts/study $(1) > build/studies/$(1).out && python3 scripts/reference_compare.py $(1) build/studies/$(1).out

studies:
	$(call stage,device studies,$(ALLOT_STUDIES),$(call STUDY,on_current) && $(call STUDY,pseudo_nmos_sweep))

# The slice is solved afresh, and keslice refuses it unless the committed answer that the blocks
# are drawn from is the same. Its equal-length study reads the blocks that the char stage extracts.
slice: $(KESLICE) $(VENV)/.solver
	$(call stage,slice placement,$(ALLOT_SLICE),mkdir -p build/slice && { $(KESLICE) slice > build/slice/slice.out 2>&1 || { cat build/slice/slice.out; false; }; } && cat build/slice/slice.out)

char: cells
	$(call stage,extraction and characterisation,$(ALLOT_CHAR),$(SIGNOFF) extract signoff/ke12.toml && $(KESLICE) char --lib build/lib)

signoff: char
	$(call stage,signoff ke12,$(ALLOT_SIGNOFF),$(SIGNOFF) run signoff/ke12.toml)

# CHECK
check: tools unit all char-tests steps chain pending

unit: $(KESLICE) $(VENV)/.pytest
	$(call stage,unit tests,$(ALLOT_UNIT),$(CARGO) test --release --locked --lib --test views --test liberty --test libdiff --test taps --test slice --test slow_clock && $(PYTHON) -m pytest -q tests/python solver)

# The characteriser's own tests simulate the extracted netlists that the char stage leaves.
char-tests: char
	$(call stage,characteriser tests,$(ALLOT_CHARTESTS),$(CARGO) test --release --locked --test char --test seq --test chain)

# Each bench and search that finds an instant runs again at half its time step, at the corner
# and points where the step matters most by each test's own rule.
steps: char
	$(call stage,time step tests,$(ALLOT_STEPS),$(CARGO) test --release --locked --test steps --test sampling -- --nocapture)

# The Liberty's delays summed along chains of its own cells, against ngspice. It prints its
# error and gates nothing yet.
chain: char
	$(call stage,Liberty chain check,$(ALLOT_CHAIN),$(KESLICE) chain --lib build/lib)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# REFERENCE FIXTURES
# The reference documents' tables are copied into tests/fixtures once, with REFERENCE naming the
# folder of the documents; CI reads only the copies.
fixtures:
	@[ -n "$(REFERENCE)" ] || { echo "make fixtures needs REFERENCE=folder of the reference documents" >&2; exit 1; }
	python3 scripts/reference_fixtures.py --reference $(REFERENCE) --fixtures tests/fixtures

# COMMITTED VIEWS
# After a change to a cell or the characteriser: `make char views`, then commit lef/, lib/ and cells/.
views:
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	$(KESLICE) views

clean:
	rm -rf build target
