# rtl/divider.mk: the divider's d_cosim library, included from the top Makefile.
#
#   make divider-cosim     builds $(DIVIDER_SO) from rtl/ with Verilator through ngspice's
#                          vlnggen script, run inside build/divider/ (nothing is written in rtl/),
#                          and $(DIVIDER_MODEL): one line, `.model divider_cosim d_cosim(...)`
#                          with the library's absolute path, for decks to .include
#
# vlnggen names its library after the first *.v argument and ngspice itself parses any --option
# on the command line, so: the wrapper is copied into build/divider/ as divider_cosim.v (Verilator
# reads .v as SystemVerilog by default), giving divider_cosim.so, and no Verilator option is
# passed (divider_cosim is the only top module). Flags are vlnggen's own (-fpic); no
# -march=native (gcc 12.2 miscompiles under it on some hosts).

VLNGGEN     ?= /usr/local/share/ngspice/scripts/vlnggen
DIVIDER_DIR := build/divider
DIVIDER_SRC := rtl/divider.sv rtl/divider_cosim.sv
DIVIDER_SO  := $(abspath $(DIVIDER_DIR))/divider_cosim.so
DIVIDER_MODEL := $(DIVIDER_DIR)/divider_cosim.model.spice

.PHONY: divider-cosim
divider-cosim: $(DIVIDER_SO) $(DIVIDER_MODEL)

$(DIVIDER_MODEL): $(DIVIDER_SO)
	echo '.model divider_cosim d_cosim(simulation="$(DIVIDER_SO)" delay=10p)' > $@

$(DIVIDER_SO): $(DIVIDER_SRC) rtl/divider.mk
	rm -rf $(DIVIDER_DIR)
	mkdir -p $(DIVIDER_DIR)
	cp rtl/divider_cosim.sv $(DIVIDER_DIR)/divider_cosim.v
	cd $(DIVIDER_DIR) && ngspice $(VLNGGEN) divider_cosim.v $(abspath rtl/divider.sv) \
	    < /dev/null > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat $(DIVIDER_DIR)/vlnggen.log; exit 1; }
