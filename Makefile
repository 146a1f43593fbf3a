# HEIPL: 300 MHz integer-N charge-pump PLL hard macro on SKY130.
#   make lock [CORNER=tt_1v80_27] [N=6]   the lock bench on the extracted macro (signoff sim), then the
#                                         real-number model at the same corner
#   make spur [CORNER=tt_1v80_27]         the reference spur on the model (signoff sim, extracted leaves)
#   make model                            the loop's real-number model (Verilator): build/model/pll_tb
#   make test                             pytest, then signoff run on every configuration (CI)
#   make gds                              every drawn leaf's GDS (layout/NAME.py): build/layout/NAME.gds
#   make layout                           make gds, then signoff's DRC, LVS and extraction on each leaf
#   make layout-plot                      docs/NAME-layout.png from the built GDS (KLayout in batch)
#   make modes [MODES_JOBS=4]             outside CI: the lock at N = 4, 5, 7, 8 (recommended codes) at every
#                                         corner and every code at N = 6, tt; docs/modes.md
#   make relock [MODES_JOBS=4]            outside CI: relock after en low, the reference stopped, N and code
#                                         steps; docs/modes.md
#   make datasheet [ORIGIN='...'] [JOBS=2] docs/datasheet.md from the last signoff run (make test first)
#                                         and make modes' record;
#                                         ORIGIN says what made that run
#   make tables                           gm/ID, ID/W, gm/gds, fT and starved-inverter delay tables
SHELL   := /bin/bash
PYTHON  ?= python3
CORNER  ?= tt_1v80_27
N       ?= 6
BUILD   := build
# the drawn leaves (layout/NAME.py draws build/layout/NAME.gds; signoff/NAME.toml signs it off), which
# are also the small configurations that run beside heipl.toml
LEAVES  := cp vco pfd bias lpf
SMALL   := $(LEAVES)

.PHONY: all deps tables divider gds layout lock spur test pytest signoff clean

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

# each leaf's layout: a gdstk script reading the leaf's schematic, with layout/devices.py's primitives
gds: deps
	@mkdir -p $(BUILD)/layout
	@for leaf in $(LEAVES); do $(PYTHON) layout/$$leaf.py $(BUILD)/layout/$$leaf.gds || exit 1; done

# the drawn leaves, then Magic DRC (and the kit's KLayout deck), netgen LVS and extraction on each,
# by signoff (--only: a check of the layouts, not a sign-off); each configuration's verdict printed
layout: gds
	@rc=0; for leaf in $(LEAVES); do \
	  signoff run signoff/$$leaf.toml --only drc,lvs,pex --out $(BUILD)/layout/signoff-$$leaf \
	    > $(BUILD)/layout/signoff-$$leaf.log 2>&1 || rc=1; \
	  grep -E '^(PASS|FAIL|OPEN|N/A|ERROR) |^figures:|^SIGNOFF' $(BUILD)/layout/signoff-$$leaf.log \
	    | sed "s/^/$$leaf: /"; \
	done; exit $$rc

# the leaves' pictures for the docs: KLayout's renderer in batch, the port names by Pillow
.PHONY: layout-plot
layout-plot: gds
	@for leaf in $(LEAVES); do $(PYTHON) layout/plot.py $(BUILD)/layout/$$leaf.gds docs/$$leaf-layout.png \
	  || exit 1; done

tables: deps
	$(PYTHON) -m heipl.tables $(BUILD)/tables

divider: divider-cosim

# the lock bench as signoff runs it (the drawn leaves extracted, the divide ratio from -D n=N, the
# reference at 300 MHz / N), its progress shown while it runs and its verdict line last; it exits 0
# when the lock meets the specification's 3 us (signoff's rows at this corner are printed above it)
LOCKDIR = $(BUILD)/lock/$(CORNER)_n$(N)
lock: deps divider model gds
	@rm -rf $(LOCKDIR); mkdir -p $(BUILD)/lock
	@signoff sim -D n=$(N) signoff/heipl.toml lock --corner $(CORNER) --out $(LOCKDIR) \
	  > $(LOCKDIR).log 2>&1 & pid=$$!; log=$(LOCKDIR)/spec/lock/$(CORNER)/command.log; \
	  while kill -0 $$pid 2>/dev/null && [ ! -f $$log ]; do sleep 2; done; \
	  [ -f $$log ] && tail -n +1 --pid=$$pid -f $$log | grep --line-buffered -E 'progress|parameters:'; \
	  wait $$pid; rc=$$?; cat $(LOCKDIR).log; \
	  grep -hE '^(lock_time_us|acquisition_us|match_us|spo_ps|power_mw|model_|time_points)' $$log; \
	  verdict=$$(grep -h '^lock bench: \(lock in\|no lock in\)' $$log); \
	  [ -n "$$verdict" ] || { echo "make lock: the bench printed no verdict (signoff sim exit $$rc; see $$log)"; exit 1; }; \
	  echo "$$verdict"; case "$$verdict" in *" meets "*) exit 0;; *) exit 1;; esac

# the spur bench in signoff at one corner, so that it takes the extracted leaves; figures and run
# folder in build/spur/CORNER/
spur: deps model gds
	signoff sim signoff/heipl.toml spur --corner $(CORNER) --out $(BUILD)/spur/$(CORNER)

pytest: deps divider model
	$(PYTHON) -m pytest -q tests

# heipl.toml (every row of the specification) and, beside it on two cores, the leaves' small
# configurations one after another; heipl.toml's output follows theirs. Exit non-zero if any failed.
SMALL_J ?= 2
signoff: deps divider model gds
	@mkdir -p $(BUILD); t0=$$(date +%s); \
	  ( signoff run signoff/heipl.toml > $(BUILD)/signoff-heipl.log 2>&1; echo $$? > $(BUILD)/signoff-heipl.rc ) & \
	  rc=0; for c in $(SMALL); do echo "== signoff run signoff/$$c.toml (beside heipl.toml)"; t1=$$(date +%s); \
	    signoff run -j $(SMALL_J) signoff/$$c.toml; r=$$?; [ $$r -eq 0 ] || rc=$$r; \
	    echo "== signoff run signoff/$$c.toml: exit $$r after $$(( $$(date +%s) - t1 )) s"; done; \
	  wait; echo "== signoff run signoff/heipl.toml"; cat $(BUILD)/signoff-heipl.log; r=$$(cat $(BUILD)/signoff-heipl.rc); \
	  echo "== signoff run signoff/heipl.toml: exit $$r after $$(( $$(date +%s) - t0 )) s"; \
	  [ $$r -eq 0 ] || rc=$$r; exit $$rc

test: pytest signoff

clean:
	rm -rf $(BUILD)

# the datasheet, from the last finished run of signoff/heipl.toml and the leaves' configurations
# (make test or make signoff first) and the record of make modes: docs/datasheet.md and its plots
# docs/datasheet-*.png, beside the leaves' pictures docs/NAME-layout.png (make layout-plot). Its
# own ngspice runs (VCO tuning, pump currents, PFD/pump transfer; one thread each, JOBS at a time)
# go in build/datasheet/, which it reuses while their decks and cells are unchanged.
JOBS ?= 2
.PHONY: datasheet
datasheet: deps
	$(PYTHON) -m heipl.datasheet --run $(BUILD)/signoff/heipl --out docs --origin "$(ORIGIN)" \
	  --modes $(BUILD)/modes/modes.json --jobs $(JOBS)

# the modes and relock runs, outside CI: signoff's lock bench on the extracted macro with -D n, code and
# disturb, MODES_JOBS runs at a time (one core each); results and failures in docs/modes.md
MODES_JOBS ?= 4
.PHONY: modes relock
modes: deps divider gds
	$(PYTHON) -m heipl.modes modes --jobs $(MODES_JOBS)

relock: deps divider gds
	$(PYTHON) -m heipl.modes relock --jobs $(MODES_JOBS)

# crossed corners, outside CI: each block's shortest bench at crossings of process, supply,
# temperature and R/C corner that the locked corners miss; writes docs/crossed-corners.md
.PHONY: crossed
crossed: deps
	$(PYTHON) -m heipl.crossed
