# HEIPL: 300 MHz integer-N charge-pump PLL hard macro on SKY130.
#   make lock [CORNER=tt_1v80_27] [N=6]   whole circuit on transistors, lock bench at one corner
#   make test                             pytest, then signoff run on every configuration (CI)
#   make layout                           the drawn pump (layout/cp.py): build/layout/cp.gds
#   make layout-plot                      docs/cp-layout.png from the built GDS (KLayout in batch)
#   make tables                           gm/ID, ID/W, gm/gds, fT and starved-inverter delay tables
SHELL   := /bin/bash
PYTHON  ?= python3
CORNER  ?= tt_1v80_27
N       ?= 6
BUILD   := build
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps tables divider layout lock test pytest signoff clean

all: divider tables

include rtl/divider.mk

# Python packages the project imports, installed once per machine (stamp in build/)
deps: $(BUILD)/.deps
$(BUILD)/.deps: requirements.txt
	@mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@touch $@

# the pump's layout: a gdstk script reading the schematic (signoff checks DRC, LVS and extraction)
layout: deps
	$(PYTHON) layout/cp.py $(BUILD)/layout/cp.gds

# the layout's picture for the docs, drawn by KLayout's renderer in batch ($PYTHON_EXE has klayout)
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
.PHONY: layout-plot
layout-plot: layout
	$(KLAYOUT_PY) layout/plot.py $(BUILD)/layout/cp.gds docs/cp-layout.png

tables: deps
	$(PYTHON) -m heipl.tables $(BUILD)/tables

divider: divider-cosim

lock: deps divider
	$(PYTHON) -m heipl.lockbench --corner $(CORNER) --n $(N)

pytest: deps divider
	$(PYTHON) -m pytest -q tests

signoff: deps divider layout
	@for c in $(CONFIGS); do echo "== signoff run $$c"; t0=$$(date +%s); \
	  signoff run $$c; rc=$$?; echo "== signoff run $$c: exit $$rc after $$(( $$(date +%s) - t0 )) s"; \
	  [ $$rc -eq 0 ] || exit $$rc; done

test: pytest signoff

clean:
	rm -rf $(BUILD)

# crossed corners, outside CI: each block's shortest bench at crossings of process, supply,
# temperature and R/C corner that the locked corners miss; writes docs/crossed-corners.md
.PHONY: crossed
crossed: deps
	$(PYTHON) -m heipl.crossed
