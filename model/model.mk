# model/model.mk: the loop's real-number model, built by Verilator, included from the top Makefile.
#
#   make model     builds $(MODEL_BIN) from model/pll_tb.sv, model/pll_model.sv and rtl/divider.sv
#                  (verilator --binary; its own flags, no -march=native) in build/model/
#
# The lock bench (--model) and the spur bench run the binary with the parameters of their own block
# simulations (heipl/modelparams.py, heipl/model.py).

MODEL_DIR := build/model
MODEL_SRC := model/pll_tb.sv model/pll_model.sv rtl/divider.sv
MODEL_BIN := $(MODEL_DIR)/pll_tb

.PHONY: model
model: $(MODEL_BIN)

$(MODEL_BIN): $(MODEL_SRC) model/model.mk
	rm -rf $(MODEL_DIR)
	mkdir -p $(MODEL_DIR)
	verilator --binary --timing -O3 -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL --top-module pll_tb \
	    -Mdir $(MODEL_DIR)/obj -o ../pll_tb $(MODEL_SRC) > $(MODEL_DIR)/verilator.log 2>&1 \
	    || { cat $(MODEL_DIR)/verilator.log; exit 1; }
	test -x $@
