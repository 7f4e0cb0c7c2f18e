# pa_ctrl through ORFS on sky130hd (flow/run.sh), and the picture of its routed layout.
# Included by the top Makefile; paths are relative to the project's root.
#   make flow        runs the flow in build/flow (about a minute on 2 cores) and prints
#                    setup_slack_ns, hold_slack_ns and violations
#   make flow-plot   doc/pa_ctrl_layout.png from the final GDS (KLayout's Python, layout/plot.py)
FLOW_GDS := build/flow/results/sky130hd/pa_ctrl/base/6_final.gds

.PHONY: flow flow-plot

flow:
	sh flow/run.sh

$(FLOW_GDS): rtl/pa_ctrl.sv flow/config.mk flow/pa_ctrl.sdc flow/run.sh flow/sta.tcl flow/antenna.tcl flow/figures.py
	sh flow/run.sh

flow-plot: $(FLOW_GDS)
	$(PYTHON_EXE) layout/plot.py $(FLOW_GDS) doc/pa_ctrl_layout.png 700
