# ==============================================================================
# Makefile: Bagnar tables, benches, tests and sign-off
# ==============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF    ?= signoff
DRAWN      := lna1_core lna2_core bias
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER     ?= tt

export PYTHON_EXE

.PHONY: all test unit pending layout pictures plots signoff cg budget tables sim bias-vce clean

all: test

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: unit pending layout signoff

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
# Layout
# ------------------------------------------------------------------------------
# The PCells run under the kit's Python, which has the klayout module.

layout:
	$(PYTHON) layout/cores.py

pictures: layout
	$(PYTHON_EXE) layout/snapshot.py $(foreach cell,$(DRAWN),build/gds/$(cell).gds doc/$(cell).png)

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
# Runs lna_sp, lna_noise, rx_band and rx_p1db (about 8 minutes) into
# build/plots and draws the PNG files in doc/.

plots: layout
	PYTHONPATH=. $(PYTHON) doc/plots.py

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
