# pa_ctrl: CLK at 32 MHz, three asynchronous inputs, enables to the analog blocks
current_design pa_ctrl

# 32 MHz
create_clock -name clk -period 31.25 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.1 [all_outputs]

# 5% on every cell and net, early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# asynchronous inputs
set async_inputs [get_ports {EN RST_N BIAS_OK}]
set_input_delay 0 -clock clk $async_inputs
# EN, RST_N and BIAS_OK have no phase to CLK and end at two-flop synchronisers (BIAS_OK on a
# D pin, EN and RST_N on clear pins). Bound their delay to the first flops at 5 ns rather than
# drop them, so that the wires stay short; their hold and removal checks mean nothing for an
# edge that can come at any time.
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
# BIAS_OK also reaches READY through one gate with no flop, so that READY falls when VG2 droops
# with the clock stopped. That path ends at an output with its 10 ns of output delay: 15 ns
# leaves it the same 5 ns inside the block as the synchronisers' inputs.
set_max_delay 15.0 -ignore_clock_latency -from [get_ports BIAS_OK] -to [get_ports READY]
set_false_path -hold -from $async_inputs

# enables to the analog blocks
# BIAS_EN, DRV_EN and READY are not sampled by a clock on the other side. The output delay
# keeps 10 ns of the period for the enable wires across the PA and the VDDB buffers at their
# ends, so every output settles at a fixed point of the cycle.
set_output_delay -max 10.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
