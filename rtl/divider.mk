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

# The divider's own benches, called by signoff's command benches (make -s, from the project's
# root or from a fault's patched copy of it):
#
#   make divider-tb      the self-checking bench rtl/divider_tb.sv, built by Verilator (--binary)
#                        in build/divider_tb/ and run; its last line is `failures = K`
#   make divider-reset   the reset test rtl/divider_reset_tb.sv in Icarus (-g2012), compiled in
#                        build/divider_reset/ and run; it prints `unknown_outputs = K`
#
# Both always rebuild from rtl/ after emptying their folder: a fault's copy of the project keeps
# build/ with its times, so no binary built elsewhere may stand in (a rebuild takes seconds). A
# tool's log is printed only when the tool fails, so stdout holds the bench's lines alone; a
# failed build or a simulator that stops with an error exits non-zero. The bench itself exits 0
# whatever it counts: the figure says that.
DIVIDER_TB_DIR    := build/divider_tb
DIVIDER_RESET_DIR := build/divider_reset

.PHONY: divider-tb divider-reset
divider-tb:
	rm -rf $(DIVIDER_TB_DIR)
	mkdir -p $(DIVIDER_TB_DIR)
	verilator --binary -j 2 --top-module divider_tb -Mdir $(DIVIDER_TB_DIR) -o divider_tb \
	    $(abspath rtl/divider_tb.sv rtl/divider.sv) > $(DIVIDER_TB_DIR)/build.log 2>&1 \
	    || { cat $(DIVIDER_TB_DIR)/build.log; exit 1; }
	$(DIVIDER_TB_DIR)/divider_tb +verilator+quiet

divider-reset:
	rm -rf $(DIVIDER_RESET_DIR)
	mkdir -p $(DIVIDER_RESET_DIR)
	iverilog -g2012 -Wall -Wno-timescale -s divider_reset_tb -o $(DIVIDER_RESET_DIR)/divider_reset.vvp \
	    rtl/divider_reset_tb.sv rtl/divider.sv > $(DIVIDER_RESET_DIR)/build.log 2>&1 \
	    || { cat $(DIVIDER_RESET_DIR)/build.log; exit 1; }
	vvp -n $(DIVIDER_RESET_DIR)/divider_reset.vvp
