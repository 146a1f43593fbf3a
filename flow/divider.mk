# flow/divider.mk: the divider through the stock OpenROAD flow, included from the top Makefile.
#
#   make divider-flow [NUM_CORES=2]   heipl/dividerflow.py: ORFS on sky130hd at 330 and 500 MHz
#                                     (flow/divider/), then the final timing over three Liberty
#                                     files and the power at 300 MHz; prints `name = number`.
#                                     Works in build/divider_flow/; NUM_CORES is what it may use.
.PHONY: divider-flow
divider-flow:
	NUM_CORES=$(or $(NUM_CORES),2) $(PYTHON) -m heipl.dividerflow
