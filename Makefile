# keslice: ke12 row cells, their views and their sign-off.

CARGO    ?= cargo
KESLICE  := target/release/keslice
SIGNOFF  ?= signoff
SOURCES  := $(wildcard src/*.rs src/cells/*.rs) Cargo.toml Cargo.lock template/ke12_row.toml

# Budgets of the check stages, in seconds
BUDGET_UNIT    := 300
BUDGET_CELLS   := 60
BUDGET_SIGNOFF := 600

# Runs a stage and prints its elapsed time beside its budget: $(call stage,name,budget,commands)
define stage
	@echo "== stage $(1) (budget $(2) s)"
	@start=$$(date +%s); $(3); status=$$?; \
	  echo "== stage $(1): $$(( $$(date +%s) - start )) s of $(2) s, exit $$status"; exit $$status
endef

.PHONY: all cells signoff check unit views pending clean

all: cells signoff

$(KESLICE): $(SOURCES)
	$(CARGO) build --release --locked

cells: $(KESLICE)
	$(KESLICE) cells

signoff: cells
	$(SIGNOFF) run signoff/ke12.toml

# CHECK STAGES
check: unit views check-signoff pending

unit:
	$(call stage,unit tests,$(BUDGET_UNIT),$(CARGO) test --release --locked)

# Builds the views afresh under build/, so that sign-off's rebuilt check compares them with the committed LEF.
views: $(KESLICE)
	$(call stage,cells and LEF,$(BUDGET_CELLS),$(KESLICE) cells --gds build/gds --lef build/lef)

check-signoff: views
	$(call stage,signoff ke12,$(BUDGET_SIGNOFF),$(SIGNOFF) run signoff/ke12.toml)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build target
