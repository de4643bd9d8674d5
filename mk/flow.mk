FLOW_RUN     := build/flow/run
FLOW_RESULTS := $(FLOW_RUN)/orfs/results/ihp-sg13g2/dpc_logic/base

.PHONY: flow flow-png

# the logic through the stock OpenROAD flow, timed at slow and fast
flow:
	SIGNOFF_DIR=$(CURDIR)/$(FLOW_RUN) bash benches/flow.sh

# committed picture of the routed logic, from the last make flow
flow-png: $(FLOW_RESULTS)/6_final.gds
	PDK_ROOT=$${PDK_ROOT:-/opt/pdk} $(PYTHON_EXE) layout/png.py $< doc/layout_logic.png
