# keslice: ke12 row cells, their views and their sign-off.

CARGO    ?= cargo
KESLICE  := target/release/keslice
SIGNOFF  ?= signoff
PYTHON   ?= build/venv/bin/python
SOURCES  := $(wildcard src/*.rs src/cells/*.rs src/char/*.rs) Cargo.toml Cargo.lock template/ke12_row.toml

# Budgets of the check stages, in seconds
BUDGET_UNIT    := 300
BUDGET_CELLS   := 60
BUDGET_STUDIES := 60
BUDGET_CHAR    := 600
BUDGET_SIGNOFF := 900

# Runs a stage and prints its elapsed time beside its budget: $(call stage,name,budget,commands)
define stage
	@echo "== stage $(1) (budget $(2) s)"
	@start=$$(date +%s); $(3); status=$$?; \
	  echo "== stage $(1): $$(( $$(date +%s) - start )) s of $(2) s, exit $$status"; exit $$status
endef

.PHONY: all cells extract char views studies signoff check unit check-cells check-char check-studies check-signoff pending clean

all: signoff studies

$(KESLICE): $(SOURCES)
	$(CARGO) build --release --locked

# MAIN JOB
# Cells and LEF, extraction, Liberty at every corner, Verilog specify delays, then sign-off.
cells: $(KESLICE)
	$(KESLICE) cells

extract: cells
	$(SIGNOFF) extract signoff/ke12.toml

char: extract
	$(KESLICE) char

views: char
	$(KESLICE) views

signoff: views
	$(SIGNOFF) run signoff/ke12.toml

# Device-level studies beside the reference documents' tables; they gate nothing.
studies:
	scripts/study on_current
	scripts/study pseudo_nmos_sweep

# CHECK STAGES
# Views are built afresh under build/, so that sign-off's rebuilt check compares them with the
# committed LEF and Liberty.
check: unit check-cells check-studies check-char check-signoff pending

# The Python tests need a virtual environment with pytest in build/venv, which .ci/run makes.
unit:
	$(call stage,unit tests,$(BUDGET_UNIT),$(CARGO) test --release --locked --lib --test views --test liberty --test taps && $(PYTHON) -m pytest -q tests/python)

check-cells: $(KESLICE)
	$(call stage,cells and LEF,$(BUDGET_CELLS),$(KESLICE) cells --gds build/gds --lef build/lef)

check-studies:
	$(call stage,device studies,$(BUDGET_STUDIES),scripts/study on_current && scripts/study pseudo_nmos_sweep)

check-char: check-cells
	$(call stage,extraction and characterisation,$(BUDGET_CHAR),$(SIGNOFF) extract signoff/ke12.toml && $(CARGO) test --release --locked --test char --test seq && $(KESLICE) char --lib build/lib)

check-signoff: check-char
	$(call stage,signoff ke12,$(BUDGET_SIGNOFF),$(SIGNOFF) run signoff/ke12.toml)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build target
