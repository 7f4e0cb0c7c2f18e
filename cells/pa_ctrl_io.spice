* pa_ctrl_io: pa_ctrl (rtl/pa_ctrl.sv) in the analog decks, run by Icarus through d_cosim.
*
* Ports: EN CLK RST_N BIAS_OK (inputs, 0 / VDDB), BIAS_EN DRV_EN READY (outputs), VDDB VSS.
* Inputs:  adc_bridge at VDDB/2 (the deck's .param vddb), 50 ps as an input buffer's delay;
*          each pin carries the gate of a minimum inverter, the load of a logic input.
* Logic:   d_cosim with simulation="ivlng" on the Icarus image build/rtl/pa_ctrl.vvp
*          (`make rtl`, from rtl/build.mk). One input vector in pa_ctrl's port order
*          (CLK RST_N EN BIAS_OK) and one output vector (BIAS_EN DRV_EN READY).
* Outputs: dac_bridge with 100 ps edges into a transistor buffer on VDDB for each output, two
*          inverters sized as a sky130hd buf_2 (n 0.65 / p 1.0, then n 1.3 / p 2.0, L 0.15),
*          so that the analog blocks see a real driver.
*
* The deck supplies the logic's model, pa_ctrl_vvp, with this line (copy it as it stands):
*
*   .model pa_ctrl_vvp d_cosim simulation="ivlng" delay=500p sim_args=["$ROOT/build/rtl/pa_ctrl.vvp"]
*
* signoff sim links $ROOT/... of a deck's d_cosim sim_args into the run folder and names the
* link in the deck; it does neither in a cell (a $ROOT here reaches ngspice as it stands, and
* Icarus cannot open it), so the model line stands in the deck, not here.
* delay = 500p: a sky130hd flop's clock-to-output (~0.35-0.45 ns at tt) and the asynchronous
* clear (EN -> AND -> reset of two flops in series, ~0.5-0.8 ns) are of this order.
*
* Power-up: Verilog flops leave their unknown state only on an edge of RST_N or on a clock
* edge with RST_N low; Icarus starts the inputs at 0, so a deck holds RST_N low across a few
* clock edges (the outputs read VDDB/2, unknown, until the first one).

.subckt pa_ctrl_io EN CLK RST_N BIAS_OK BIAS_EN DRV_EN READY VDDB VSS

* ---- inputs: threshold at VDDB/2
ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(EN VSS) %vd(BIAS_OK VSS)] [d_clk d_rst_n d_en d_bias_ok] pa_ctrl_in
.model pa_ctrl_in adc_bridge in_low={vddb/2} in_high={vddb/2} rise_delay=50p fall_delay=50p

* ---- input loads: the bridge draws nothing, so each pin drives the gate of a sky130hd-like
* ---- minimum inverter (n 0.65 / p 1.0, L 0.15), about 2 fF, with its crowbar current on VDDB.
* ---- Each output is a node of its own.
XMNIC l_clk CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPIC l_clk CLK VDDB VDDB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNIR l_rst_n RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPIR l_rst_n RST_N VDDB VDDB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNIE l_en EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPIE l_en EN VDDB VDDB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNIB l_bias_ok BIAS_OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPIB l_bias_ok BIAS_OK VDDB VDDB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- logic (model pa_ctrl_vvp from the deck, see above)
alogic [d_clk d_rst_n d_en d_bias_ok] [d_bias_en d_drv_en d_ready] pa_ctrl_vvp

* ---- outputs: 100 ps edges into the buffers (XSPICE's default is 1 ns)
aout [d_bias_en d_drv_en d_ready] [%vd(b_bias_en VSS) %vd(b_drv_en VSS) %vd(b_ready VSS)] pa_ctrl_out
.model pa_ctrl_out dac_bridge out_low=0 out_high={vddb} out_undef={vddb/2} t_rise=100p t_fall=100p

* ---- output buffers, buf_2-like: first inverter small (light load on the bridge), second
* ---- twice its width to drive the enable wires into pa_ref, pa_predrv and the pad.
* BIAS_EN
XMN1B i_bias_en b_bias_en VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP1B i_bias_en b_bias_en VDDB VDDB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2B BIAS_EN i_bias_en VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMP2B BIAS_EN i_bias_en VDDB VDDB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* DRV_EN
XMN1D i_drv_en b_drv_en VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP1D i_drv_en b_drv_en VDDB VDDB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2D DRV_EN i_drv_en VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMP2D DRV_EN i_drv_en VDDB VDDB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* READY
XMN1R i_ready b_ready VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP1R i_ready b_ready VDDB VDDB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2R READY i_ready VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMP2R READY i_ready VDDB VDDB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends pa_ctrl_io
