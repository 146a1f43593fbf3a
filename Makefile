# HEIPL: 300 MHz integer-N charge-pump PLL hard macro on SKY130.
#   make lock [CORNER=tt_1v80_27] [N=6]   whole circuit on transistors, lock bench at one corner
#                                         (then the real-number model at the same corner)
#   make spur [CORNER=tt_1v80_27]         the reference spur on the model (signoff sim, extracted pump)
#   make model                            the loop's real-number model (Verilator): build/model/pll_tb
#   make test                             pytest, then signoff run on every configuration (CI)
#   make layout                           the drawn pump (layout/cp.py): build/layout/cp.gds
#   make layout-plot                      docs/cp-layout.png from the built GDS (KLayout in batch)
#   make datasheet [ORIGIN='...']         docs/datasheet.md from the last signoff run (make test first);
#                                         ORIGIN says what made that run
#   make tables                           gm/ID, ID/W, gm/gds, fT and starved-inverter delay tables
SHELL   := /bin/bash
PYTHON  ?= python3
CORNER  ?= tt_1v80_27
N       ?= 6
BUILD   := build
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps tables divider layout lock spur test pytest signoff clean

all: divider model tables

include rtl/divider.mk
include model/model.mk
include flow/divider.mk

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

lock: deps divider model
	$(PYTHON) -m heipl.lockbench --corner $(CORNER) --n $(N) --model

# the spur bench in signoff at one corner, so that it takes the extracted pump (signoff extracts
# build/layout/cp.gds); figures and run folder in build/spur/CORNER/
spur: deps model layout
	signoff sim signoff/heipl.toml spur --corner $(CORNER) --out $(BUILD)/spur/$(CORNER)

pytest: deps divider model
	$(PYTHON) -m pytest -q tests

signoff: deps divider model layout
	@for c in $(CONFIGS); do echo "== signoff run $$c"; t0=$$(date +%s); \
	  signoff run $$c; rc=$$?; echo "== signoff run $$c: exit $$rc after $$(( $$(date +%s) - t0 )) s"; \
	  [ $$rc -eq 0 ] || exit $$rc; done

test: pytest signoff

clean:
	rm -rf $(BUILD)

# the datasheet, from the last finished run of signoff/heipl.toml and signoff/cp.toml (make test
# or make signoff first): docs/datasheet.md and its plots docs/datasheet-*.png, beside the
# layout's picture docs/cp-layout.png (make layout-plot). Its own ngspice runs (VCO tuning, pump
# currents, PFD/pump transfer, pump current per code; one thread each, two at a time) go in
# build/datasheet/, which it reuses while their decks and cells are unchanged.
.PHONY: datasheet
datasheet: deps
	$(PYTHON) -m heipl.datasheet --run $(BUILD)/signoff/heipl --out docs --origin "$(ORIGIN)"

# crossed corners, outside CI: each block's shortest bench at crossings of process, supply,
# temperature and R/C corner that the locked corners miss; writes docs/crossed-corners.md
.PHONY: crossed
crossed: deps
	$(PYTHON) -m heipl.crossed
