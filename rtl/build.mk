# Icarus image of pa_ctrl that ngspice's d_cosim loads (simulation="ivlng" in cells/pa_ctrl_io.spice).
# Included by the top Makefile; paths are relative to the project's root.
#   make rtl        builds build/rtl/pa_ctrl.vvp
#   make rtl-test   runs the self-checking Icarus bench tests/rtl/tb_pa_ctrl.sv
#   make logic      the command bench `logic` (tests/rtl/logic_bench.py): the random bench
#                   in Icarus and Verilator and the reset test; prints failures and reset_unknown
# d_cosim takes the image's top-level module (pa_ctrl) and its ports in declaration order:
# inputs CLK RST_N EN BIAS_OK, outputs BIAS_EN DRV_EN READY. The image keeps the design's
# `timescale (1ns/1ps).

IVERILOG ?= iverilog
VVP ?= vvp
RTL_BUILD := build/rtl

.PHONY: rtl rtl-test logic

rtl: $(RTL_BUILD)/pa_ctrl.vvp

$(RTL_BUILD)/pa_ctrl.vvp: rtl/pa_ctrl.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s pa_ctrl -o $@ rtl/pa_ctrl.sv

$(RTL_BUILD)/tb_pa_ctrl.vvp: rtl/pa_ctrl.sv tests/rtl/tb_pa_ctrl.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_pa_ctrl -o $@ rtl/pa_ctrl.sv tests/rtl/tb_pa_ctrl.sv

rtl-test: $(RTL_BUILD)/tb_pa_ctrl.vvp
	$(VVP) -n $(RTL_BUILD)/tb_pa_ctrl.vvp

logic:
	$(PYTHON) tests/rtl/logic_bench.py
