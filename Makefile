# ==============================================================================
# Makefile: Bagnar tables, benches, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

.PHONY: all test unit pending signoff cg budget tables sim bias-vce clean

all: test

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: unit pending signoff

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "---- open items (signoff/pending) ----"
	@cat signoff/pending
	@echo "--------------------------------------"

signoff:
	@for config in $(CONFIGS); do \
		echo "==== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Design work
# ------------------------------------------------------------------------------

cg:
	$(SIGNOFF) sim signoff/bagnar.toml rx_cg --corner $(CORNER)

sim:
	$(SIGNOFF) sim signoff/bagnar.toml $(BENCH) --corner $(CORNER)

budget:
	$(PYTHON) budget/cascade.py budget/blocks.toml

tables:
	$(PYTHON) char/characterise.py

bias-vce:
	$(PYTHON) tools/bias_vce.py
	$(PYTHON) tools/simdeck.py benches/bias_vce.sp --corner $(CORNER)

clean:
	rm -rf build
