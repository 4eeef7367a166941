# ==============================================================================
# Makefile: Bagnar tables, benches, tests and sign-off
# ==============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF    ?= signoff
DRAWN      := lna1_core lna2_core bias
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER     ?= tt
NF_CONFIG  := budget/estimate.toml
NF_BENCHES := lna_sp lna_noise down_cg down_zif ifbuf_noise lna_image down_cg_image
NF_RUNS    ?= build/nf/estimate

export PYTHON_EXE

.PHONY: all test unit pending layout pictures signoff cg budget nf-estimate tables sim bias-vce clean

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
# Design work
# ------------------------------------------------------------------------------

cg:
	$(SIGNOFF) sim signoff/bagnar.toml rx_cg --corner $(CORNER)

sim:
	$(SIGNOFF) sim signoff/bagnar.toml $(BENCH) --corner $(CORNER)

budget:
	$(PYTHON) budget/cascade.py budget/blocks.toml

# The LNA benches need the extracted cores, so the layout comes first.
nf-estimate: layout
	$(SIGNOFF) sim $(NF_CONFIG) $(NF_BENCHES) --corner tt,ss_hot --samples 0 -j 2 --out $(NF_RUNS)
	$(PYTHON) budget/cascade.py budget/blocks.toml --measured $(NF_RUNS)

tables:
	$(PYTHON) char/characterise.py

bias-vce:
	$(PYTHON) tools/bias_vce.py
	$(PYTHON) tools/simdeck.py benches/bias_vce.sp --corner $(CORNER)

clean:
	rm -rf build
