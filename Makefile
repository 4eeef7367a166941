# ==============================================================================
# Makefile: Bagnar tables, benches, tests and sign-off
# ==============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF    ?= signoff
OPENVAF    ?= openvaf
DRAWN      := lna1_core lna2_core bias
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER     ?= tt
NF_CONFIG  := budget/estimate.toml
NF_BENCHES := lna_sp lna_noise down_cg down_zif ifbuf_noise lna_image down_cg_image
NF_RUNS    ?= build/nf/estimate

export PYTHON_EXE

.PHONY: all test unit pending model model-records model-fault layout wiring pictures plots sheet signoff cg budget nf-estimate tables sim crossed bias-loads bias-vce clean

all: test

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: model unit pending layout signoff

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
# Behavioural model
# ------------------------------------------------------------------------------

MODELS := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

model: $(MODELS)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	$(OPENVAF) $< -o $@

# Records through the model at the five corners, outside CI. The CSV tables
# land in build/records for make plots. One corner at a time, because the
# records bench runs two simulations at once itself.
RECORD_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

model-records: model layout
	$(SIGNOFF) sim model/records.toml records --corner $(RECORD_CORNERS) --samples 0 -j 1 --out build/records/sim

# The model's conversion gain at typical with the IF shunt slip applied to a
# copy of the committed tree.
model-fault:
	rm -rf build/fault && mkdir -p build/fault
	git archive HEAD | tar -x -C build/fault
	patch -p1 -d build/fault < tests/faults/if_shunt_slip.patch
	$(MAKE) -C build/fault model layout
	cd build/fault && $(SIGNOFF) sim signoff/bagnar.toml model --corner tt --samples 0 --out build/sim

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# The PCells run under the kit's Python, which has the klayout module.

layout:
	$(PYTHON) layout/cores.py

# LNA rows at tt and ss_hot with the path report's resistances and lead
# inductances at the core pins, recorded in runs/wiring.md (a few minutes).
wiring: layout
	$(PYTHON) tools/wiring.py

pictures: layout
	$(PYTHON_EXE) layout/snapshot.py $(foreach cell,$(DRAWN),build/gds/$(cell).gds doc/$(cell).png)

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
# Runs lna_sp, lna_noise, rx_band and rx_p1db (about 8 minutes) into
# build/plots and draws the PNG files in doc/.

plots: layout
	PYTHONPATH=. $(PYTHON) doc/plots.py

# Receiver rows at the four outer corners, which the specification bounds at
# typical alone, and the LNA's operating point under mismatch, for the
# datasheet. About 40 CPU minutes, outside CI.
SHEET      := build/sheet
SHEET_MADE := make sheet

sheet: layout
	@mkdir -p $(SHEET)
	$(SIGNOFF) sim signoff/bagnar.toml rx_p1db rx_band rx_dc lna_sp --corner ss_cold,ss_hot,ff_cold,ff_hot \
		--samples 0 -j 4 --out $(SHEET)/corners > $(SHEET)/corners.log
	$(SIGNOFF) sim signoff/bagnar.toml lna_dc --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 4 \
		--out $(SHEET)/dc > $(SHEET)/dc.log
	$(SIGNOFF) sim signoff/bagnar.toml lna_dc --corner tt --samples 30 -j 4 \
		--out $(SHEET)/dc_mismatch > $(SHEET)/dc_mismatch.log
	$(foreach run,corners dc dc_mismatch,$(PYTHON) tools/keep.py --made-by "$(SHEET_MADE)" \
		$(SHEET)/$(run).log runs/sheet_$(run).log &&) true

# ------------------------------------------------------------------------------
# Design work
# ------------------------------------------------------------------------------

cg: layout
	$(SIGNOFF) sim signoff/bagnar.toml rx_cg --corner $(CORNER)

sim: layout
	$(SIGNOFF) sim signoff/bagnar.toml $(BENCH) --corner $(CORNER)

budget:
	$(PYTHON) budget/cascade.py budget/blocks.toml

# The LNA benches need the extracted cores, so the layout comes first.
nf-estimate: layout
	$(SIGNOFF) sim $(NF_CONFIG) $(NF_BENCHES) --corner tt,ss_hot --samples 0 -j 2 --out $(NF_RUNS)
	$(PYTHON) budget/cascade.py budget/blocks.toml --measured $(NF_RUNS)

tables:
	$(PYTHON) -m char.characterise

# LNA rows at the twelve crossed corners, outside CI (runs/crossed_nf.md)
crossed: layout
	$(PYTHON) tools/crossed.py --jobs 2

# The bias_loop copy's wire loads from the drawn bias, extracted
bias-loads: layout
	$(PYTHON) tools/bias_loads.py --extract

bias-vce:
	$(PYTHON) tools/bias_vce.py
	$(PYTHON) tools/simdeck.py benches/bias_vce.sp --corner $(CORNER)

clean:
	rm -rf build
