# HEIPL: 300 MHz integer-N charge-pump PLL hard macro on SKY130.
#   make lock [CORNER=tt_1v80_27] [N=6]   whole circuit on transistors, lock bench at one corner
#   make test                             pytest, then signoff run on every configuration (CI)
#   make tables                           gm/ID, ID/W, gm/gds, fT and starved-inverter delay tables
SHELL   := /bin/bash
PYTHON  ?= python3
CORNER  ?= tt_1v80_27
N       ?= 6
BUILD   := build
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps tables divider lock test pytest signoff clean

all: divider tables

include rtl/divider.mk

# Python packages the project imports, installed once per machine (stamp in build/)
deps: $(BUILD)/.deps
$(BUILD)/.deps: requirements.txt
	@mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@touch $@

tables: deps
	$(PYTHON) -m heipl.tables $(BUILD)/tables

divider: divider-cosim

lock: deps divider
	$(PYTHON) -m heipl.lockbench --corner $(CORNER) --n $(N)

pytest: deps divider
	$(PYTHON) -m pytest -q tests

signoff: deps divider
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit $$?; done

test: pytest signoff

clean:
	rm -rf $(BUILD)
