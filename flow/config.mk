# pa_ctrl on sky130hd for OpenROAD-flow-scripts; flow/run.sh copies it, the SDC and the RTL
# into the run folder and names it as DESIGN_CONFIG.
PA_CTRL_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pa_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PA_CTRL_DIR)/pa_ctrl.sv
export SDC_FILE = $(PA_CTRL_DIR)/pa_ctrl.sdc
# SystemVerilog through read_slang, which is built into Yosys
export SYNTH_HDL_FRONTEND = slang

# 60 x 60 um die; the core is inset by two rows and ten sites for the pins
export DIE_AREA = 0 0 60 60
export CORE_AREA = 4.6 5.44 55.2 54.4

# repair at both ends of the range: the stock flow repairs one corner otherwise. The kit's
# nearest libraries outside VDDB 1.62-1.92 V are ss 1.60 V and ff 1.95 V. At 1.60 V the ss cells
# are slower cold than hot (ss_n40C_1v60 gave 0.36 ns more clock to BIAS_EN than ss_100C_1v60
# on the routed block), and ff gave less hold slack cold, so both corners are at -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# hold repair aims 0.1 ns past zero, so that timing one corner at a time with the final
# parasitics keeps positive hold at the fast corner
export HOLD_SLACK_MARGIN = 0.1
